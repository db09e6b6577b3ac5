"""Period and dead-time measurement"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_PERIODS = 3
STOP_PERIODS = 2

WAKE_RECORD_S = 3e-6
WAKE_PERIODS = 12
SETTLED_PERIODS = 10
PERIOD_TOLERANCE = 0.02
DRIFT_LIMIT = 0.005
DEAD_MIN_S = 2.5e-9
DEAD_MAX_S = 6e-9
STOP_RECORD_S = 1e-6
GLITCH_PERIODS = 6
RAMP_PERIODS = 10
SUPPLY_TOLERANCE = 0.02


class MeasureError(Exception):
    """A record that gives no valid figure."""


def _us(seconds):
    return f"{seconds * 1e6:.4f} us"


def _ns(seconds):
    return f"{seconds * 1e9:.3f} ns"


def signal_key(name):
    """Net name of a wrdata column: v(xdut.phi1), v(phi1) and phi1 all give phi1."""
    name = name.strip().lower()
    inner = re.fullmatch(r"v\((.*)\)", name)
    if inner:
        name = inner.group(1)
    return name.rsplit(".", 1)[-1]


@dataclass
class Record:
    names: list
    data: np.ndarray

    @property
    def time(self):
        return self.data[:, 0]

    def signal(self, key):
        matches = [index for index, name in enumerate(self.names)
                   if index > 0 and signal_key(name) == key]
        if not matches:
            raise MeasureError(f"no {key} column in the header ({' '.join(self.names)})")
        if len(matches) > 1:
            found = ", ".join(self.names[index] for index in matches)
            raise MeasureError(f"{key} matches more than one column ({found})")
        return self.data[:, matches[0]]


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the record: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError("the record is not a text file") from None

    # Split into header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError("the record is empty")
    header_number, names = lines[0]
    if names[0].lower() != "time":
        raise MeasureError(f"line {header_number} is not a header starting with time: {' '.join(names)[:60]}")

    # Parse every row
    numbers, rows = [], []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"line {number} has {len(fields)} fields where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} holds a non-number: {' '.join(fields)[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"line {number} holds a value that is not finite: {' '.join(fields)[:80]}")
        numbers.append(number)
        rows.append(row)
    if not rows:
        raise MeasureError("the record has a header but no data")
    data = np.array(rows)

    # Check the time axis
    # ngspice steps finer than wrdata prints by default, so a repeated time names the fix.
    step = np.diff(data[:, 0])
    faults = np.flatnonzero(step <= 0)
    if faults.size:
        first = faults[0]
        number = numbers[first + 1]
        if step[first] < 0:
            raise MeasureError(f"time does not increase: it goes backwards at line {number}")
        raise MeasureError(f"time does not increase: it repeats at line {number} "
                           f"(set numdgt=17 before wrdata to print every time step apart)")
    return Record(names, data)


def crossings(time, values, threshold):
    """Interpolated threshold crossings of one signal, and whether each one rises."""
    high = values > threshold
    index = np.flatnonzero(high[1:] != high[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), high[index + 1]


def _threshold(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"the supply must be a positive number of volts, not {vdd}")
    return vdd / 2


@dataclass
class Clock:
    """Edges of the phases after ready has risen for the last time."""
    ready: float
    ready_fall: float | None
    rises: np.ndarray
    dead12: np.ndarray
    dead21: np.ndarray

    @property
    def periods(self):
        return np.diff(self.rises)


def _ready_rise(record, threshold):
    ready = record.signal("ready")
    at, rising = crossings(record.time, ready, threshold)
    if not rising.any():
        raise MeasureError("ready never rises above vdd/2")
    if ready[-1] <= threshold:
        raise MeasureError(f"ready falls at {_us(at[-1])} and stays low to the end of the record")
    falls = at[:-1][~rising[:-1]]
    return at[-1], (falls[-1] if falls.size else None)


def phase_edges(record, phases, threshold, ready, until=math.inf):
    """Check the phase edges from ready to until for overlap and alternation, and collect the dead times."""
    time = record.time

    # Reject samples with both phases high
    both = (time >= ready) & (time < until) & (phases[1] > threshold) & (phases[2] > threshold)
    if both.any():
        raise MeasureError(f"phases overlap at {_us(time[np.argmax(both)])}: phi1 and phi2 both above vdd/2")

    # Merge the edges of both phases after ready
    events = []
    for phase, values in phases.items():
        at, rising = crossings(time, values, threshold)
        keep = (at > ready) & (at < until)
        events += [(float(t), bool(r), phase) for t, r in zip(at[keep], rising[keep])]
    events.sort(key=lambda event: (event[0], event[1]))

    # Start from the levels at ready
    high = {phase: np.interp(ready, time, values) > threshold for phase, values in phases.items()}
    if high[1] and high[2]:
        raise MeasureError(f"phases overlap when ready rises at {_us(ready)}")
    previous = next((phase for phase in high if high[phase]), None)
    last_rise = {1: ready, 2: ready}
    last_fall = None
    dead = {1: [], 2: []}

    # Walk the edges in time order
    for at, rising, phase in events:
        other = 3 - phase
        if not rising:
            high[phase] = False
            last_fall = (phase, at)
            continue
        if high[other]:
            raise MeasureError(f"phases overlap: phi{phase} rises at {_us(at)} while phi{other} is high")
        if previous == phase:
            raise MeasureError(f"phases do not alternate: phi{phase} rises at {_us(last_rise[phase])} "
                               f"and at {_us(at)} with no phi{other} pulse between")
        if last_fall is not None and last_fall[0] == other:
            gap = at - last_fall[1]
            if gap <= 0:
                raise MeasureError(f"phases overlap: dead time of {_ns(gap)} at {_us(at)}")
            dead[other].append((last_fall[1], gap))
        high[phase] = True
        previous = phase
        last_rise[phase] = at
        last_fall = None
    return events, np.array(dead[1]), np.array(dead[2])


def settled_clock(record, vdd):
    """Check the phases after ready and collect their periods and dead times."""
    threshold = _threshold(vdd)
    phases = {1: record.signal("phi1"), 2: record.signal("phi2")}
    ready, ready_fall = _ready_rise(record, threshold)
    events, dead12, dead21 = phase_edges(record, phases, threshold, ready)
    time = record.time

    # Count whole periods of phi1
    rises = np.array([at for at, rising, phase in events if rising and phase == 1])
    if rises.size < MIN_PERIODS + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole periods of phi1 after ready, "
                           f"at least {MIN_PERIODS} are needed")
    period = np.diff(rises).mean()

    # Reject a record whose phases stop early
    last_edge = max(at for at, rising, phase in events if phase == 1)
    if time[-1] - last_edge > STOP_PERIODS * period:
        raise MeasureError(f"phi1 stops at {_us(last_edge)}, {(time[-1] - last_edge) / period:.1f} periods "
                           f"before the record ends at {_us(time[-1])}")
    return Clock(ready, ready_fall, rises, dead12, dead21)


def pulse_min_pct(time, phases, threshold, start):
    """Narrowest pulse after start against the median pulse of its phase, in percent."""
    ratios = []
    for values in phases.values():
        at, rising = crossings(time, values, threshold)
        starts = np.flatnonzero(rising & (at > start))
        starts = starts[starts + 1 < at.size]
        if not starts.size:
            raise MeasureError(f"no whole phase pulse after {_us(start)}")
        widths = at[starts + 1] - at[starts]
        ratios.append(widths.min() / np.median(widths))
    return float(100 * min(ratios))


def _extremes_ns(dead):
    return float(dead[:, 1].min() * 1e9), float(dead[:, 1].max() * 1e9)


@dataclass(frozen=True)
class ClockFigures:
    freq_mhz: float
    period_ns: float
    periods: int
    dead12_ns: tuple
    dead21_ns: tuple

    def lines(self):
        return [("freq_mhz", self.freq_mhz), ("period_ns", self.period_ns), ("periods", self.periods),
                *(("dead12_ns", value) for value in self.dead12_ns),
                *(("dead21_ns", value) for value in self.dead21_ns)]


@dataclass(frozen=True)
class WakeFigures:
    wake_us: float
    clock: ClockFigures

    def lines(self):
        return [("wake_us", self.wake_us), *self.clock.lines()]


@dataclass(frozen=True)
class StopFigures:
    stop_periods: float
    pulse_min_pct: float
    dead12_ns: tuple
    dead21_ns: tuple

    def lines(self):
        return [("stop_periods", self.stop_periods), ("pulse_min_pct", self.pulse_min_pct),
                *(("dead12_ns", value) for value in self.dead12_ns),
                *(("dead21_ns", value) for value in self.dead21_ns)]


@dataclass(frozen=True)
class GlitchFigures:
    ready_falls: int
    pulse_min_pct: float

    def lines(self):
        return [("ready_falls", self.ready_falls), ("pulse_min_pct", self.pulse_min_pct)]


@dataclass(frozen=True)
class RampFigures:
    ready_rises: int
    vdd_at_ready: float
    dead12_ns: tuple
    dead21_ns: tuple
    freq_first_mhz: float
    freq_last_mhz: float

    def lines(self):
        return [("ready_rises", self.ready_rises), ("vdd_at_ready", self.vdd_at_ready),
                *(("dead12_ns", value) for value in self.dead12_ns),
                *(("dead21_ns", value) for value in self.dead21_ns),
                ("freq_first_mhz", self.freq_first_mhz), ("freq_last_mhz", self.freq_last_mhz)]


def measure_clock(path, vdd):
    """Frequency and dead times of the settled clock after ready."""
    clock = settled_clock(read_record(path), vdd)
    period = float(clock.periods.mean())
    return ClockFigures(freq_mhz=1e-6 / period, period_ns=period * 1e9, periods=int(clock.periods.size),
                        dead12_ns=_extremes_ns(clock.dead12), dead21_ns=_extremes_ns(clock.dead21))


def measure_wake(path, vdd):
    """Time from en to ready, given only when the phases after ready are valid and settled."""
    record = read_record(path)
    en = record.signal("en")
    clock = settled_clock(record, vdd)
    threshold = vdd / 2
    time = record.time

    # Reject phase pulses ahead of ready
    # Pulses before an earlier fall of ready belong to the previous run, so the search starts there.
    start = time[0] if clock.ready_fall is None else clock.ready_fall
    for key in ("phi1", "phi2"):
        values = record.signal(key)
        at, rising = crossings(time, values, threshold)
        early = at[rising & (at > start) & (at < clock.ready)]
        if early.size:
            raise MeasureError(f"{key} pulses at {_us(early[0])}, before ready rises at {_us(clock.ready)}")
        if clock.ready_fall is None and values[0] > threshold:
            raise MeasureError(f"{key} is high at the start of the record, before ready rises")
        if np.interp(clock.ready, time, values) > threshold:
            raise MeasureError(f"{key} is already high when ready rises at {_us(clock.ready)}")

    # Find the enable that ready answers
    at, rising = crossings(time, en, threshold)
    enables = at[rising & (at < clock.ready)]
    if not enables.size:
        raise MeasureError(f"en does not rise before ready rises at {_us(clock.ready)}")
    wake = clock.ready - enables[-1]

    # Check the length of the record
    if time[-1] - time[0] < WAKE_RECORD_S:
        raise MeasureError(f"the record lasts {_us(time[-1] - time[0])}, "
                           f"shorter than {_us(WAKE_RECORD_S)}")
    periods = clock.periods
    if periods.size < WAKE_PERIODS:
        raise MeasureError(f"{periods.size} periods after ready, at least {WAKE_PERIODS} are needed")

    # Hold every period to the settled one
    settled = float(periods[-SETTLED_PERIODS:].mean())
    error = np.abs(periods / settled - 1)
    worst = int(np.argmax(error))
    if error[worst] > PERIOD_TOLERANCE:
        raise MeasureError(f"the period of {_ns(periods[worst])} from {_us(clock.rises[worst])} lies "
                           f"{100 * error[worst]:.1f}% from the settled period of {_ns(settled)}")

    # Hold every dead time to its range
    for key, dead in (("dead12", clock.dead12), ("dead21", clock.dead21)):
        outside = (dead[:, 1] < DEAD_MIN_S) | (dead[:, 1] > DEAD_MAX_S)
        if outside.any():
            at_fall, gap = dead[np.argmax(outside)]
            raise MeasureError(f"{key} of {_ns(gap)} at {_us(at_fall)} lies outside "
                               f"{DEAD_MIN_S * 1e9:g} to {DEAD_MAX_S * 1e9:g} ns")

    # Reject a clock still drifting at the end
    last = periods[-SETTLED_PERIODS:]
    drift = (last.max() - last.min()) / settled
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"the last {SETTLED_PERIODS} periods drift by {100 * drift:.2f}%, "
                           f"more than {100 * DRIFT_LIMIT:g}%")

    settled_figures = ClockFigures(freq_mhz=1e-6 / settled, period_ns=settled * 1e9, periods=int(periods.size),
                                   dead12_ns=_extremes_ns(clock.dead12), dead21_ns=_extremes_ns(clock.dead21))
    return WakeFigures(wake_us=float(wake * 1e6), clock=settled_figures)


def measure_stop(path, vdd):
    """Delay from en falling to ready falling, and the narrowest phase pulse of the run."""
    record = read_record(path)
    threshold = _threshold(vdd)
    time = record.time
    en = record.signal("en")
    phases = {1: record.signal("phi1"), 2: record.signal("phi2")}

    # Find the last rise of ready and any fall after it
    at, rising = crossings(time, record.signal("ready"), threshold)
    if not rising.any():
        raise MeasureError("ready never rises above vdd/2")
    ready = at[rising][-1]
    ready_falls = at[~rising & (at > ready)]

    # Check the phases over the whole run, the stop included
    events, dead12, dead21 = phase_edges(record, phases, threshold, ready)

    # Find the fall of en that stops the run
    at, rising = crossings(time, en, threshold)
    en_falls = at[~rising & (at > ready)]
    if not en_falls.size:
        raise MeasureError(f"en never falls after ready rises at {_us(ready)}")
    en_fall = en_falls[0]
    if time[-1] - en_fall < STOP_RECORD_S:
        raise MeasureError(f"the record ends {_us(time[-1] - en_fall)} after en falls at {_us(en_fall)}, "
                           f"short of {_us(STOP_RECORD_S)}")
    ready_falls = ready_falls[ready_falls > en_fall]
    if not ready_falls.size:
        raise MeasureError(f"ready does not fall after en falls at {_us(en_fall)}")
    ready_fall = ready_falls[0]

    # Count whole periods of phi1 before en falls
    rises = np.array([at for at, rising, phase in events if rising and phase == 1 and at < en_fall])
    if rises.size < MIN_PERIODS + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole periods of phi1 before en falls at {_us(en_fall)}, "
                           f"at least {MIN_PERIODS} are needed")
    period = np.diff(rises).mean()

    # Reject phases that stop before en falls
    last_edge = max(at for at, rising, phase in events if phase == 1 and at < en_fall)
    if en_fall - last_edge > STOP_PERIODS * period:
        raise MeasureError(f"phi1 stops at {_us(last_edge)}, {(en_fall - last_edge) / period:.1f} periods "
                           f"before en falls at {_us(en_fall)}")

    # Reject phase pulses after ready falls
    # A phase can still fall after ready does, because hold ends the pulse that is high when run falls.
    late = [(at, phase) for at, rising, phase in events if rising and at > ready_fall]
    if late:
        at, phase = late[0]
        raise MeasureError(f"phi{phase} rises at {_us(at)}, after ready falls at {_us(ready_fall)}")
    for phase, values in phases.items():
        if values[-1] > threshold:
            raise MeasureError(f"phi{phase} is still high when the record ends at {_us(time[-1])}")

    return StopFigures(stop_periods=float((ready_fall - en_fall) / period),
                       pulse_min_pct=pulse_min_pct(time, phases, threshold, ready),
                       dead12_ns=_extremes_ns(dead12), dead21_ns=_extremes_ns(dead21))


def measure_glitch(path, vdd):
    """Falls of ready after a short low pulse of en, and the narrowest phase pulse of the run."""
    record = read_record(path)
    threshold = _threshold(vdd)
    time = record.time
    en = record.signal("en")
    phases = {1: record.signal("phi1"), 2: record.signal("phi2")}
    ready_values = record.signal("ready")

    # Find every rise of ready and the falls after the first
    at, rising = crossings(time, ready_values, threshold)
    if not rising.any():
        raise MeasureError("ready never rises above vdd/2")
    ready_rises = at[rising]
    ready = ready_rises[0]
    ready_falls = at[~rising & (at > ready)]

    # Check the phases of each run on its own
    # A run that ready ends restarts with phi2 after the fresh count, so one run does not alternate into the next.
    events = []
    for start, until in zip(ready_rises, [*ready_rises[1:], math.inf]):
        events += phase_edges(record, phases, threshold, start, until)[0]

    # Find the low pulse of en after ready
    at, rising = crossings(time, en, threshold)
    en_falls = at[~rising & (at > ready)]
    if not en_falls.size:
        raise MeasureError(f"en never falls after ready rises at {_us(ready)}")
    en_fall = en_falls[0]
    en_rises = at[rising & (at > en_fall)]
    if not en_rises.size:
        raise MeasureError(f"en falls at {_us(en_fall)} and does not rise again")
    en_rise = en_rises[0]

    # Count whole periods of phi1 before the pulse
    rises = np.array([at for at, rising, phase in events if rising and phase == 1 and at < en_fall])
    if rises.size < MIN_PERIODS + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole periods of phi1 before en falls at {_us(en_fall)}, "
                           f"at least {MIN_PERIODS} are needed")
    period = np.diff(rises).mean()

    # Check the length of the record after the pulse
    after = (time[-1] - en_rise) / period
    if after < GLITCH_PERIODS:
        raise MeasureError(f"the record ends {after:.1f} periods after en rises again at {_us(en_rise)}, "
                           f"short of {GLITCH_PERIODS}")

    # Reject phases that stop while ready is high
    last_edge = max(at for at, rising, phase in events if phase == 1)
    if ready_values[-1] > threshold and time[-1] - last_edge > STOP_PERIODS * period:
        raise MeasureError(f"phi1 stops at {_us(last_edge)}, {(time[-1] - last_edge) / period:.1f} periods "
                           f"before the record ends at {_us(time[-1])}, with ready high")

    return GlitchFigures(ready_falls=int(ready_falls.size),
                         pulse_min_pct=pulse_min_pct(time, phases, threshold, ready))


def measure_ramp(path, vdd):
    """Rises of ready, the supply at the first, and the phases after it, on a supply ramp."""
    record = read_record(path)
    time = record.time
    supply = record.signal("vdd")

    # Refer every signal to half the instantaneous supply
    # The logic threshold follows the supply while it ramps, so every crossing is taken at zero.
    half = supply / 2
    ready_values = record.signal("ready") - half
    phases = {1: record.signal("phi1") - half, 2: record.signal("phi2") - half}

    # Check that the supply ends at the value given
    _threshold(vdd)
    if abs(supply[-1] / vdd - 1) > SUPPLY_TOLERANCE:
        raise MeasureError(f"the supply ends at {supply[-1]:.4g} V, more than {100 * SUPPLY_TOLERANCE:g}% "
                           f"from the {vdd:g} V given")

    # Find every rise of ready
    at, rising = crossings(time, ready_values, 0.0)
    if not rising.any():
        raise MeasureError("ready never rises above half the supply")
    if ready_values[-1] <= 0:
        raise MeasureError(f"ready falls at {_us(at[-1])} and stays low to the end of the record")
    ready_rises = at[rising]
    ready = ready_rises[0]

    # Reject phase pulses while ready is low
    for phase, values in phases.items():
        if values[0] > 0:
            raise MeasureError(f"phi{phase} is high at the start of the record, before ready rises")
        at, rising = crossings(time, values, 0.0)
        early = at[rising & (np.interp(at, time, ready_values) <= 0)]
        if early.size:
            raise MeasureError(f"phi{phase} pulses at {_us(early[0])} while ready is low")

    # Check the phases of each run on its own
    # A run that ready ends restarts with phi2 after the fresh count, so one run does not alternate into the next.
    periods, dead12, dead21 = [], [], []
    last_edge = ready
    for start, until in zip(ready_rises, [*ready_rises[1:], math.inf]):
        events, run_dead12, run_dead21 = phase_edges(record, phases, 0.0, start, until)
        rises = [at for at, rising, phase in events if rising and phase == 1]
        periods += list(np.diff(rises))
        dead12 += list(run_dead12)
        dead21 += list(run_dead21)
        last_edge = max([last_edge] + [at for at, rising, phase in events if phase == 1])

    # Count whole periods of phi1 after ready
    if len(periods) < RAMP_PERIODS:
        raise MeasureError(f"{len(periods)} whole periods of phi1 after ready rises at {_us(ready)}, "
                           f"at least {RAMP_PERIODS} are needed")
    periods = np.array(periods)
    first = periods[:RAMP_PERIODS].mean()
    last = periods[-RAMP_PERIODS:].mean()

    # Reject phases that stop before the record ends
    if time[-1] - last_edge > STOP_PERIODS * last:
        raise MeasureError(f"phi1 stops at {_us(last_edge)}, {(time[-1] - last_edge) / last:.1f} periods "
                           f"before the record ends at {_us(time[-1])}")

    return RampFigures(ready_rises=int(ready_rises.size), vdd_at_ready=float(np.interp(ready, time, supply)),
                       dead12_ns=_extremes_ns(np.array(dead12)), dead21_ns=_extremes_ns(np.array(dead21)),
                       freq_first_mhz=float(1e-6 / first), freq_last_mhz=float(1e-6 / last))


def _format(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    modes = {"clock": measure_clock, "wake": measure_wake, "stop": measure_stop, "glitch": measure_glitch,
             "ramp": measure_ramp}
    parser = _Parser(prog="python3 -m clkgen.measure",
                     description="Period, dead time, wake-up, stop, glitch and supply ramp "
                                 "of an ngspice wrdata record.")
    parser.add_argument("mode", choices=tuple(modes))
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in volts; the logic threshold is half of it, "
                             "or half of the supply column in ramp mode")
    args = parser.parse_args(argv)

    try:
        figures = modes[args.mode](args.file, args.vdd)
    except MeasureError as error:
        print(f"error: {args.file}: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {_format(value)}" for name, value in figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
