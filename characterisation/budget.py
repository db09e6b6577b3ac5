"""Compensation budget: the ring's need against the chain's delivery"""

import argparse
import re
import sys

MARGINS = ("margin_mirror_mv", "margin_follower_mv", "margin_common_source_mv", "margin_bias_mv")


def read_runs(path, bench):
    """Figures of each run of a signoff sim log, by corner and supply."""
    runs = {}
    pattern = re.compile(rf"^{bench} (\S+) vdd=(\S+): (.*)$")
    for line in open(path, encoding="utf-8"):
        match = pattern.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                continue
        runs[(match.group(1), float(match.group(2)))] = figures
    if not runs:
        raise SystemExit(f"error: {path}: no {bench} runs")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predicted frequency error of the bias chain")
    parser.add_argument("need", help="log of signoff sim ... ring_need")
    parser.add_argument("chain", help="log of signoff sim ... chain")
    args = parser.parse_args(argv)
    need = read_runs(args.need, "ring_need")
    chain = read_runs(args.chain, "chain")

    # Compare at every point that both logs hold
    print(f"{'corner':<11} {'vdd':>5} {'need uA':>8} {'slope':>6} {'vmon V':>7} {'vctrl V':>8} "
          f"{'bias uA':>8} {'error %':>8} {'least margin mV':>16}")
    errors = []
    for point in sorted(need, key=lambda p: (p[0] != "typ", p)):
        if point not in chain:
            raise SystemExit(f"error: {args.chain}: no chain run at {point[0]}, {point[1]} V")
        wanted, delivered = need[point], chain[point]
        try:
            error = (delivered["bias_ua"] / wanted["need_ua"]) ** wanted["slope"] - 1
            margin = min(delivered[name] for name in MARGINS)
        except KeyError as missing:
            raise SystemExit(f"error: no figure {missing} at {point[0]}, {point[1]} V")
        errors.append(error)
        print(f"{point[0]:<11} {point[1]:>5.2f} {wanted['need_ua']:>8.3f} {wanted['slope']:>6.3f} "
              f"{delivered['vmon_v']:>7.3f} {delivered['vctrl_v']:>8.3f} {delivered['bias_ua']:>8.3f} "
              f"{100 * error:>+8.1f} {margin:>16.0f}")
    print(f"predicted error from {100 * min(errors):+.1f} to {100 * max(errors):+.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
