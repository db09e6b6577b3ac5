#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from clkgen.measure import MeasureError, crossings, read_record  # noqa: E402

GENERATOR = "scripts/plot_datasheet.py"

FREQ_LIMITS_MHZ = (8.5, 11.5)
DEAD_LIMITS_NS = (2.5, 6.0)
WAKE_LIMIT_US = 1.5

# Process, supply (V) and temperature (C) of each locked corner
CORNERS = {
    "typ": ("tt", 1.2, 27),
    "slow_cold": ("ss", 1.08, -40),
    "slow_hot": ("ss", 1.08, 125),
    "fast_cold": ("ff", 1.32, -40),
    "fast_hot": ("ff", 1.32, 125),
}
SIGNOFF_SUPPLIES = (1.08, 1.32)
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
DEAD_ROWS = ("dead12", "dead21")
SWEEP_BENCHES = {"clock": "tuned", "fixed": "fixed vctrl"}
SWEEP_ROWS = {"freq_tuned": "clock", "freq_fixed": "fixed"}

PROCESS_COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
LIMIT_STYLE = {"color": "0.35", "linestyle": ":", "linewidth": 1.2}
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100

plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                     "axes.grid": True, "grid.color": "0.9", "grid.linewidth": 0.6})


class DatasheetError(Exception):
    """An input that cannot give a complete curve."""


def progress(message):
    print(f"plot_datasheet: {message}", flush=True)


def project_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror or error})") from None


def parse_where(where, source):
    """Split "typ vdd=1.08" into the corner and its swept values."""
    corner, *settings = where.split()
    if corner not in CORNERS:
        raise DatasheetError(f"{source}: unknown corner in \"{where}\"")
    point = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        try:
            if not equals:
                raise ValueError
            point[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{source}: cannot read \"{setting}\" in \"{where}\"") from None
    return corner, point


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit, netlist), every line checked."""
    progress(f"reading {path}")
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None:
        raise DatasheetError(f"{path}: empty file")
    missing = [column for column in VALUES_COLUMNS if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} in the header ({','.join(header)})")
    index = {column: header.index(column) for column in VALUES_COLUMNS}

    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields where the header has {len(header)}")
        try:
            value = float(fields[index["value"]])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a non-number value: {','.join(fields)}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} holds a value that is not finite: {','.join(fields)}")
        rows.append((fields[index["row"]], fields[index["where"]], value,
                     fields[index["unit"]], fields[index["netlist"]]))
    if not rows:
        raise DatasheetError(f"{path}: a header but no rows")
    return rows


def dead_times(path):
    """Least and greatest dead time of each row at every corner and supply of the sign-off run."""
    found = {}
    netlists = set()
    for row, where, value, unit, netlist in read_values(path):
        if row not in DEAD_ROWS:
            continue
        source = f"{path}: {row} at \"{where}\""
        if unit != "ns":
            raise DatasheetError(f"{source}: unit {unit!r} where ns is expected")
        corner, point = parse_where(where, path)
        if set(point) != {"vdd"}:
            raise DatasheetError(f"{source}: expected a vdd point alone")
        found.setdefault((row, corner, point["vdd"]), []).append(value)
        netlists.add(netlist)

    # Check the full set of points
    missing = [f"{row} {corner} vdd={vdd}" for row in DEAD_ROWS for corner in CORNERS for vdd in SIGNOFF_SUPPLIES
               if (row, corner, vdd) not in found]
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    extra = sorted(set(found) - {(row, corner, vdd) for row in DEAD_ROWS for corner in CORNERS
                                 for vdd in SIGNOFF_SUPPLIES})
    if extra:
        raise DatasheetError(f"{path}: dead time at an unexpected point {extra[0]}")
    ranges = {key: (min(values), max(values)) for key, values in found.items()}
    return ranges, netlists


def read_sweep(path, corners, temperatures):
    """Frequency of each bench, corner and temperature from the sweep's values.csv."""
    figures = {}
    netlists = set()
    for row, where, value, unit, netlist in read_values(path):
        bench = SWEEP_ROWS.get(row)
        if bench is None:
            raise DatasheetError(f"{path}: unexpected row {row!r}")
        source = f"{path}: {row} at \"{where}\""
        if unit != "MHz":
            raise DatasheetError(f"{source}: unit {unit!r} where MHz is expected")
        corner, point = parse_where(where, path)
        if set(point) != {"temp"}:
            raise DatasheetError(f"{source}: not a temperature point")
        key = (bench, corner, point["temp"])
        if key in figures:
            raise DatasheetError(f"{source}: repeated")
        figures[key] = value
        netlists.add(netlist)

    # Check the full set of points
    expected = {(bench, corner, temperature) for bench in SWEEP_BENCHES for corner in corners
                for temperature in temperatures}
    missing = sorted(expected - set(figures))
    if missing:
        raise DatasheetError(f"{path}: no frequency for " + ", ".join(f"{b} {c} temp={t:g}" for b, c, t in missing))
    extra = sorted(set(figures) - expected)
    if extra:
        raise DatasheetError(f"{path}: unexpected point " + ", ".join(f"{b} {c} temp={t:g}" for b, c, t in extra))
    return figures, f"Netlists as signoff names them: {', '.join(sorted(netlists))}."


def read_wake(path):
    """Wake-up record in us and V, with the rise of en and the last rise of ready."""
    progress(f"reading {path}")
    try:
        record = read_record(path)
        signals = {name: record.signal(name) for name in ("en", "phi1", "phi2", "ready")}
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None
    time_us = record.time * 1e6
    supply = float(signals["en"].max())
    if supply <= 0:
        raise DatasheetError(f"{path}: en never rises")

    # Find the edges at half the supply
    en_times, en_rising = crossings(time_us, signals["en"], supply / 2)
    ready_times, ready_rising = crossings(time_us, signals["ready"], supply / 2)
    if not en_rising.any():
        raise DatasheetError(f"{path}: en never rises")
    if not ready_rising.any():
        raise DatasheetError(f"{path}: ready never rises")
    en_rise = float(en_times[en_rising][0])
    ready_rise = float(ready_times[ready_rising][-1])
    return time_us, signals, supply, en_rise, ready_rise


def save(figure, path, title, inputs, notes=""):
    sources = ", ".join(project_path(name) for name in inputs)
    metadata = {
        "Title": title,
        "Description": f"Generated by {GENERATOR} from {sources}{notes}",
        "Source": sources,
        "Software": f"{GENERATOR} with matplotlib {matplotlib.__version__}",
    }
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    plt.close(figure)
    progress(f"wrote {path} ({Path(path).stat().st_size / 1000:.0f} kB)")


def limit_lines(axes, values, unit, side):
    # Label each limit outside the allowed band
    lower, upper = values
    place = {"left": (0, 3, "left"), "right": (1, -3, "right")}[side]
    for value, shift, align in ((lower, -2, "top"), (upper, 2, "bottom")):
        axes.axhline(value, **LIMIT_STYLE, zorder=1)
        axes.annotate(f"limit {value:g} {unit}", (place[0], value), xycoords=("axes fraction", "data"),
                      xytext=(place[1], shift), textcoords="offset points", ha=place[2], va=align,
                      fontsize=7.5, color="0.3")


def plot_frequency(figures, corners, temperatures, path, inputs, trailer):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    limit_lines(axes, FREQ_LIMITS_MHZ, "MHz", "left")

    # Draw tuned and fixed at each process
    for corner in corners:
        process, supply, _ = CORNERS[corner]
        colour = PROCESS_COLOURS[process]
        for bench, style in zip(SWEEP_BENCHES, ("-", "--")):
            frequency = [figures[(bench, corner, temperature)] for temperature in temperatures]
            axes.plot(temperatures, frequency, style, color=colour, marker="o", markersize=4, linewidth=1.5)

    # Leave room for the limit labels
    values = list(figures.values()) + list(FREQ_LIMITS_MHZ)
    axes.set_ylim(min(values) - 0.4, max(values) + 0.4)

    # List the colours and line styles apart
    handles = [Line2D([], [], color=PROCESS_COLOURS[CORNERS[corner][0]], marker="o", markersize=4,
                      label=f"{CORNERS[corner][0]}, {CORNERS[corner][1]:.2f} V") for corner in corners]
    handles += [Line2D([], [], color="0.2", linestyle=style, label=label)
                for style, label in zip(("-", "--"), SWEEP_BENCHES.values())]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=len(handles),
                frameon=False, handlelength=2.2, columnspacing=1.2)

    axes.set_xticks(temperatures)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Frequency of phi1 (MHz)")
    title = "Frequency against temperature, tuned and with vctrl fixed"
    axes.set_title(title)
    points = (f". Benches {' and '.join(SWEEP_BENCHES)} of characterisation/fixed.toml at {', '.join(corners)}, "
              f"{', '.join(f'{temperature:g}' for temperature in temperatures)} C. {trailer}")
    save(figure, path, title, inputs, points)


def plot_dead_time(ranges, netlists, path, inputs):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    limit_lines(axes, DEAD_LIMITS_NS, "ns", "right")

    # Place each row and supply beside the others at every corner
    offsets = {("dead12", 1.08): -0.24, ("dead12", 1.32): -0.08, ("dead21", 1.08): 0.08, ("dead21", 1.32): 0.24}
    colours = {"dead12": "tab:blue", "dead21": "tab:orange"}
    markers = {1.08: "o", 1.32: "s"}
    for (row, supply), offset in offsets.items():
        x = [index + offset for index in range(len(CORNERS))]
        low = [ranges[(row, corner, supply)][0] for corner in CORNERS]
        high = [ranges[(row, corner, supply)][1] for corner in CORNERS]
        middle = [(least + most) / 2 for least, most in zip(low, high)]
        spread = [[centre - least for least, centre in zip(low, middle)],
                  [most - centre for most, centre in zip(high, middle)]]
        axes.errorbar(x, middle, yerr=spread, fmt=markers[supply], color=colours[row], markersize=5,
                      markerfacecolor=colours[row] if supply == 1.08 else "white", capsize=2,
                      label=f"{row}, {supply:.2f} V", zorder=3)

    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([f"{corner}\n{CORNERS[corner][0]}, {CORNERS[corner][2]} °C" for corner in CORNERS])
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylim(0, 7)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Dead time (ns)")
    axes.legend(loc="lower center", ncol=4, frameon=True, framealpha=0.9, handletextpad=0.3)
    title = "Dead times: dead12 (phi1 fall to phi2 rise), dead21 (phi2 fall to phi1 rise)"
    axes.set_title(title, fontsize=9.5)
    save(figure, path, title, inputs, f". Netlists: {', '.join(sorted(netlists))}. "
         "Each bar spans the least and greatest dead time over the settled periods.")


def plot_wake(wake, path, inputs):
    time_us, signals, supply, en_rise, ready_rise = wake
    figure, rows = plt.subplots(len(signals), 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                layout="constrained")
    limit = en_rise + WAKE_LIMIT_US

    # Draw one trace per signal
    colours = {"en": "0.2", "phi1": "tab:blue", "phi2": "tab:orange", "ready": "tab:green"}
    for axes, (name, values) in zip(rows, signals.items()):
        axes.plot(time_us, values, color=colours[name], linewidth=0.9)
        axes.set_ylim(-0.15 * supply, 1.25 * supply)
        axes.set_yticks([0, supply])
        axes.set_yticklabels(["0", f"{supply:.1f}"])
        axes.set_ylabel(f"{name} (V)", rotation=0, ha="right", va="center")
        axes.axvline(en_rise, color="0.5", linewidth=0.8)
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1.2)
        axes.grid(axis="y", visible=False)

    # Mark the limit and the rise of ready
    rows[0].annotate(f"limit, en + {WAKE_LIMIT_US:g} us", (limit, 0.5 * supply), xytext=(4, 0),
                     textcoords="offset points", va="center", color="tab:red", fontsize=8)
    rows[-1].annotate(f"ready at en + {ready_rise - en_rise:.2f} us", (ready_rise, 0.5 * supply),
                      xytext=(-4, 0), textcoords="offset points", ha="right", va="center", fontsize=8)
    rows[-1].set_xlim(time_us[0], time_us[-1])
    rows[-1].set_xlabel("Time (us)")
    title = "Wake-up at typical (tt, 1.2 V, 27 °C)"
    rows[0].set_title(title)
    save(figure, path, title, inputs)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves as PNG files.")
    parser.add_argument("--values", required=True, help="values.csv of the sign-off run")
    parser.add_argument("--wake", required=True, help="phases.txt of the sign-off run's wake bench at typ")
    parser.add_argument("--sweep", required=True, help="values.csv of the temperature sweep")
    parser.add_argument("--sweep-corners", required=True, help="corners of the sweep, with commas between them")
    parser.add_argument("--sweep-temps", required=True, help="temperatures of the sweep in C, with commas between them")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()

    try:
        corners = args.sweep_corners.split(",")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise DatasheetError(f"unknown sweep corner {', '.join(unknown)}")
        try:
            temperatures = sorted(float(value) for value in args.sweep_temps.split(","))
        except ValueError:
            raise DatasheetError(f"cannot read the sweep temperatures {args.sweep_temps!r}") from None

        # Read every input before drawing anything.
        # A bad input then leaves the PNG files of the last good run in place.
        figures, trailer = read_sweep(args.sweep, corners, temperatures)
        ranges, netlists = dead_times(args.values)
        wake = read_wake(args.wake)

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_frequency(figures, corners, temperatures, out / "datasheet_frequency.png", [args.sweep], trailer)
        plot_dead_time(ranges, netlists, out / "datasheet_dead_time.png", [args.values])
        plot_wake(wake, out / "datasheet_wake.png", [args.wake])
    except DatasheetError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
