"""Compensation budget: the ring's need against the chain's delivery"""

import argparse
import math
import re
import sys

NEED_FIGURES = ("need_ua", "slope")
CHAIN_FIGURES = ("vmon_v", "vctrl_v", "delivered_ua")
DEVICE_FIGURES = ("margin_{}_mv", "sigma_vt_{}_mv", "sens_{}_pct_mv")


class BudgetError(Exception):
    pass


def parse_number(text):
    number = float(text)
    if not math.isfinite(number):
        raise ValueError(text)
    return number


def parse_figures(text):
    """Figures of one run line, or None where any item is not a name and a number.

    signoff prints a figure that a run printed more than once as its range, low..high.
    """
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            return None
        try:
            if ".." in value:
                low, high = value.split("..")
                figures[name] = (parse_number(low), parse_number(high))
            else:
                figures[name] = parse_number(value)
        except ValueError:
            return None
    return figures


def read_runs(path, bench, points):
    """Figures of each needed run of a signoff sim log, by corner and supply."""
    pattern = re.compile(rf"^{bench} (\S+) vdd=(\S+): (.*)$")
    runs = {}
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as failure:
        raise BudgetError(f"{path}: {failure.strerror}")
    for number, line in enumerate(lines, 1):
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            point = (match.group(1), round(float(match.group(2)), 4))
        except ValueError:
            raise BudgetError(f"{path}:{number}: unreadable supply in '{line.strip()}'")
        if point not in points:
            continue
        if point in runs:
            raise BudgetError(f"{path}:{number}: a second {bench} run at {describe(point)}")
        figures = parse_figures(match.group(3))
        if figures is None:
            raise BudgetError(f"{path}:{number}: unparsed {bench} run at {describe(point)}: "
                              f"{match.group(3)}")
        runs[point] = figures
    missing = [describe(point) for point in points if point not in runs]
    if missing:
        raise BudgetError(f"{path}: no {bench} run at {', '.join(missing)}")
    return runs


def describe(point):
    return f"{point[0]}, {point[1]:g} V"


def chain_devices(chain):
    """Device names of the chain runs, in the order the bench prints them."""
    devices = []
    for figures in chain.values():
        for name in figures:
            match = re.fullmatch(r"margin_(\w+)_mv", name)
            if match and match.group(1) not in devices:
                devices.append(match.group(1))
    if not devices:
        raise BudgetError("the chain runs print no device margins")
    return devices


def figure(figures, name, point):
    if name not in figures:
        raise BudgetError(f"no figure {name} at {describe(point)}")
    if isinstance(figures[name], tuple):
        raise BudgetError(f"figure {name} printed more than once at {describe(point)}")
    return figures[name]


def budget_row(point, wanted, delivered, devices):
    """Predicted error, least margin and frequency sigma at one point."""
    need_ua, slope = (figure(wanted, name, point) for name in NEED_FIGURES)
    vmon, vctrl, delivered_ua = (figure(delivered, name, point) for name in CHAIN_FIGURES)
    if need_ua <= 0 or delivered_ua <= 0:
        raise BudgetError(f"a current that is not positive at {describe(point)}")

    # Margins and the variance that each device's threshold adds to the rail current
    margins, variances = {}, {}
    for device in devices:
        margin, sigma_vt, sensitivity = (
            figure(delivered, name.format(device), point) for name in DEVICE_FIGURES)
        margins[device] = margin
        variances[device] = (sensitivity * sigma_vt) ** 2
    least = min(margins, key=margins.get)
    current_variance = sum(variances.values())
    largest = max(variances, key=variances.get)

    return {
        "point": point,
        "need_ua": need_ua,
        "slope": slope,
        "vmon_v": vmon,
        "vctrl_v": vctrl,
        "delivered_ua": delivered_ua,
        "error_pct": 100 * ((delivered_ua / need_ua) ** slope - 1),
        "least_margin_mv": margins[least],
        "least_margin_device": least,
        "sigma_pct": slope * math.sqrt(current_variance),
        "largest_device": largest,
        "largest_share": variances[largest] / current_variance if current_variance else 0.0,
    }


def summarise(rows, locked):
    """Error ranges, the worst error with three sigma, and the worst sigma."""
    locked_errors = [row["error_pct"] for row in rows if row["point"][0] in locked]
    errors = [row["error_pct"] for row in rows]
    worst_spread = max(rows, key=lambda row: abs(row["error_pct"]) + 3 * row["sigma_pct"])
    worst_sigma = max(rows, key=lambda row: row["sigma_pct"])
    return {
        "locked_range": (min(locked_errors), max(locked_errors)),
        "range": (min(errors), max(errors)),
        "worst_spread_pct": abs(worst_spread["error_pct"]) + 3 * worst_spread["sigma_pct"],
        "worst_spread_point": worst_spread["point"],
        "worst_sigma_pct": worst_sigma["sigma_pct"],
        "worst_sigma_point": worst_sigma["point"],
        "worst_sigma_device": worst_sigma["largest_device"],
        "worst_sigma_share": worst_sigma["largest_share"],
    }


def print_table(rows, summary, locked_count, count):
    print(f"{'corner':<14} {'vdd':>5} {'need uA':>8} {'slope':>6} {'vmon V':>7} {'vctrl V':>8} "
          f"{'deliv. uA':>9} {'error %':>8} {'least margin mV':>24} {'sigma f %':>9}")
    for row in rows:
        corner, vdd = row["point"]
        margin = f"{row['least_margin_mv']:.0f} {row['least_margin_device']}"
        print(f"{corner:<14} {vdd:>5.2f} {row['need_ua']:>8.3f} {row['slope']:>6.3f} "
              f"{row['vmon_v']:>7.3f} {row['vctrl_v']:>8.3f} {row['delivered_ua']:>9.3f} "
              f"{row['error_pct']:>+8.1f} {margin:>24} {row['sigma_pct']:>9.2f}")
    low, high = summary["locked_range"]
    all_low, all_high = summary["range"]
    print(f"predicted error {low:+.1f} to {high:+.1f}% over the {locked_count} locked points, "
          f"{all_low:+.1f} to {all_high:+.1f}% over all {count}; "
          f"worst |error| + 3 sigma {summary['worst_spread_pct']:.1f}% at "
          f"{describe(summary['worst_spread_point'])}; "
          f"worst sigma {summary['worst_sigma_pct']:.2f}% at {describe(summary['worst_sigma_point'])}, "
          f"{100 * summary['worst_sigma_share']:.0f}% of its variance from {summary['worst_sigma_device']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predicted frequency error of the bias chain")
    parser.add_argument("need", help="log of signoff sim ... ring_need")
    parser.add_argument("chain", help="log of signoff sim ... chain")
    parser.add_argument("--locked", required=True, help="locked corners, with commas between them")
    parser.add_argument("--crossings", default="", help="crossing corners, with commas between them")
    parser.add_argument("--vdd", required=True, help="supplies, with commas between them")
    args = parser.parse_args(argv)

    try:
        locked = [name for name in args.locked.split(",") if name]
        crossings = [name for name in args.crossings.split(",") if name]
        supplies = [round(float(value), 4) for value in args.vdd.split(",") if value]
        if not locked or not supplies:
            raise BudgetError("no locked corner or no supply to judge")
        points = [(corner, vdd) for corner in locked + crossings for vdd in supplies]

        # Read both logs at every point
        print(f"budget: reading {len(points)} points from {args.need} and {args.chain}")
        need = read_runs(args.need, "ring_need", points)
        chain = read_runs(args.chain, "chain", points)
        devices = chain_devices(chain)
        print(f"budget: chain devices {', '.join(devices)}")

        # Compare the delivery with the need at each point
        rows = [budget_row(point, need[point], chain[point], devices) for point in points]
        summary = summarise(rows, set(locked))
    except (BudgetError, ValueError) as failure:
        print(f"error: budget: {failure}", file=sys.stderr)
        return 1

    print_table(rows, summary, len(locked) * len(supplies), len(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
