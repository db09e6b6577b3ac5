#!/usr/bin/env python3
"""Synthetic records for the measurement tests"""

import sys
from pathlib import Path

import numpy as np

VDD = 1.2
EDGE_PS = 1000
NS = 1000
US = 1000 * NS

NAMES = ("v(en)", "v(phi1)", "v(phi2)", "v(ready)")
SETTLED = (100 * NS, 3000, 4500)


class Trace:
    """Piecewise-linear signal given by its vdd/2 crossings, each a linear ramp of EDGE_PS."""

    def __init__(self, level=0.0):
        self.initial = level
        self.edges = []

    def step(self, at, level):
        self.edges.append((at, level))
        return self

    def pulses(self, pulses):
        for rise, fall in pulses:
            self.step(rise, VDD).step(fall, 0.0)
        return self

    def points(self):
        points = [(0, self.initial)]
        level = self.initial
        for at, new in sorted(self.edges):
            start, stop = at - EDGE_PS // 2, at + EDGE_PS // 2
            if start < points[-1][0]:
                raise ValueError(f"edges closer than {EDGE_PS} ps at {at} ps")
            points += [(start, level), (stop, new)]
            level = new
        return points


def phase_pulses(first_rise, cycles):
    """Pulses of phi1 and phi2 for cycles of (period, dead12, dead21), and the next phi1 rise."""
    phi1, phi2 = [], []
    at = first_rise
    for period, dead12, dead21 in cycles:
        high = period - dead12 - dead21
        width1 = high // 2
        width2 = high - width1
        phi1.append((at, at + width1))
        rise2 = at + width1 + dead12
        phi2.append((rise2, rise2 + width2))
        at += period
    return phi1, phi2, at


def clock(first_rise, cycles, final_rise=True):
    """phi1 and phi2 traces, ending on a phi1 rise unless told otherwise."""
    pulses1, pulses2, next_rise = phase_pulses(first_rise, cycles)
    phi1, phi2 = Trace().pulses(pulses1), Trace().pulses(pulses2)
    if final_rise:
        phi1.step(next_rise, VDD)
    return phi1, phi2, next_rise


def columns(en, phi1, phi2, ready, names=NAMES):
    return [(name, trace) for name, trace in zip(names, (en, phi1, phi2, ready)) if trace is not None]


def render(signals, end, layout="compact"):
    """Text of a wrdata file: the union of every signal's breakpoints, each signal sampled on it."""
    grid = {0, end}
    tables = []
    for _, trace in signals:
        points = trace.points()
        grid.update(at for at, _ in points if 0 <= at <= end)
        tables.append(points)
    times = np.array(sorted(grid))
    values = [np.interp(times, [at for at, _ in points], [level for _, level in points]) for points in tables]
    names = ["time"] + [name for name, _ in signals]

    # Write in ngspice's own layout, or compact to keep the files small
    if layout == "ngspice":
        lines = [" " + " ".join(f"{name:<15}" for name in names)]
        for index, at in enumerate(times):
            row = [at * 1e-12] + [column[index] for column in values]
            lines.append("".join(f" {value:.8e} " for value in row))
    else:
        lines = [" ".join(names)]
        for index, at in enumerate(times):
            lines.append(" ".join([f"{at * 1e-12:.9g}"] + [f"{column[index]:.4g}" for column in values]))
    return "\n".join(lines) + "\n"


def replace_field(text, row, field, token):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[field] = token
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


def clean_clock(cycles=(SETTLED,) * 6, names=NAMES, drop=()):
    phi1, phi2, next_rise = clock(170 * NS, cycles)
    traces = {"en": Trace().step(20 * NS, VDD), "phi1": phi1, "phi2": phi2,
              "ready": Trace().step(150 * NS, VDD)}
    for key in drop:
        traces[key] = None
    return columns(traces["en"], traces["phi1"], traces["phi2"], traces["ready"], names), next_rise + 30 * NS


def with_cycle(index, cycle, count=6, base=SETTLED):
    cycles = [base] * count
    cycles[index] = cycle
    return cycles


def clock_cases():
    cases = {}

    # Known answers
    cases["clock_clean"] = render(*clean_clock(), layout="ngspice")
    cases["clock_swapped"] = render(*clean_clock(names=("v(en)", "v(phi2)", "v(phi1)", "v(ready)")),
                                    layout="ngspice")
    cases["clock_three_periods"] = render(*clean_clock(cycles=(SETTLED,) * 3))
    cases["clock_no_en"] = render(*clean_clock(drop=("en",)))

    # Fast phases before ready must not count
    prelude = [(80 * NS, 1000, 1200)] * 3 + [(80 * NS, 1000, 10 * NS)]
    phi1, phi2, next_rise = clock(60 * NS, prelude + [SETTLED] * 6)
    names = ("V(XDUT.EN)", "v(xdut.phi1)", "V(xdut.PHI2)", "v(xdut.ready)")
    cases["clock_prelude"] = render(columns(Trace().step(20 * NS, VDD), phi1, phi2,
                                            Trace().step(375 * NS, VDD), names), next_rise + 30 * NS)

    # Dead times that vary, smallest first and smallest last
    dead12 = [2800 + 200 * step for step in range(8)]
    dead21 = [5400 - 200 * step for step in range(8)]
    rising = [(100 * NS, d12, d21) for d12, d21 in zip(dead12, dead21)]
    cases["clock_dead_rising"] = render(*clean_clock(cycles=rising))
    cases["clock_dead_falling"] = render(*clean_clock(cycles=rising[::-1]))

    # Overlap, on samples, between samples and with no gap
    cases["clock_overlap"] = render(*clean_clock(cycles=with_cycle(2, (100 * NS, -2000, 4500))))
    cases["clock_overlap_between"] = render(*clean_clock(cycles=with_cycle(2, (100 * NS, -300, 4500))))
    cases["clock_zero_dead"] = render(*clean_clock(cycles=with_cycle(2, (100 * NS, 0, 4500))))

    # Phases that do not alternate
    pulses1, pulses2, next_rise = phase_pulses(170 * NS, [SETTLED] * 6)
    en, ready = Trace().step(20 * NS, VDD), Trace().step(150 * NS, VDD)
    phi1 = Trace().pulses(pulses1).step(next_rise, VDD)
    cases["clock_missing_pulse"] = render(
        columns(en, phi1, Trace().pulses(pulses2[:2] + pulses2[3:]), ready), next_rise + 30 * NS)
    cases["clock_phi2_stuck"] = render(columns(en, phi1, Trace(), ready), next_rise + 30 * NS)
    swapped1 = Trace().pulses(pulses1[:3] + pulses2[3:])
    swapped2 = Trace().pulses(pulses2[:3] + pulses1[3:]).step(next_rise, VDD)
    cases["clock_swap_midrecord"] = render(columns(en, swapped1, swapped2, ready), next_rise + 30 * NS)

    # Too few periods, and phases that stop before the record ends
    cases["clock_short"] = render(*clean_clock(cycles=(SETTLED,) * 2))
    phi1, phi2, next_rise = clock(170 * NS, [SETTLED] * 5, final_rise=False)
    phi1.step(next_rise, VDD).step(next_rise + 46250, 0.0)
    cases["clock_phases_stop"] = render(columns(en, phi1, phi2, ready), next_rise + 600 * NS)

    # Damaged files
    clean = render(*clean_clock())
    lines = clean.splitlines()
    cases["clock_cut_midline"] = "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:2])])
    middle = len(lines) // 2
    cases["clock_garbled_word"] = replace_field(clean, middle, 2, "1.2e+0x")
    cases["clock_garbled_nan"] = replace_field(clean, middle, 3, "-nan")
    rows = clean.splitlines()
    rows[middle], rows[middle + 1] = rows[middle + 1], rows[middle]
    cases["clock_time_backwards"] = "\n".join(rows) + "\n"
    rows = clean.splitlines()
    cases["clock_time_repeats"] = "\n".join(rows[:middle + 1] + rows[middle:]) + "\n"
    cases["empty"] = ""
    cases["header_only"] = " ".join(["time", *NAMES]) + "\n"

    # Missing, ambiguous and idle columns
    cases["clock_no_phi2"] = render(*clean_clock(drop=("phi2",)))
    cases["clock_no_ready"] = render(*clean_clock(drop=("ready",)))
    signals, end = clean_clock()
    signals.append(("v(xdut.phi1)", signals[1][1]))
    cases["clock_ambiguous"] = render(signals, end)
    signals, end = clean_clock()
    signals[3] = ("v(ready)", Trace())
    cases["clock_ready_low"] = render(signals, end)
    signals[3] = ("v(ready)", Trace().step(150 * NS, VDD).step(500 * NS, 0.0))
    cases["clock_ready_falls"] = render(signals, end)
    return cases


def wake(en_at, ready_at, cycles, drop=(), extra1=()):
    """A single wake: en rises, ready rises, the phases start 20 ns later."""
    pulses1, pulses2, next_rise = phase_pulses(ready_at + 20 * NS, cycles)
    phi1 = Trace().pulses(sorted(pulses1 + list(extra1))).step(next_rise, VDD)
    traces = {"en": Trace().step(en_at, VDD), "phi1": phi1, "phi2": Trace().pulses(pulses2),
              "ready": Trace().step(ready_at, VDD)}
    for key in drop:
        traces[key] = None
    return render(columns(traces["en"], traces["phi1"], traces["phi2"], traces["ready"]),
                  next_rise + 30 * NS)


def rewake(extra1=(), extra2=()):
    """Two wakes: the first run stops cleanly, en rises again and the second run settles."""
    first1, first2, _ = phase_pulses(520 * NS, [SETTLED] * 5)
    second1, second2, next_rise = phase_pulses(2120 * NS, [SETTLED] * 20)
    phi1 = Trace().pulses(sorted(first1 + list(extra1) + second1)).step(next_rise, VDD)
    phi2 = Trace().pulses(sorted(first2 + list(extra2) + second2))
    en = Trace().step(100 * NS, VDD).step(950 * NS, 0.0).step(1100 * NS, VDD)
    ready = Trace().step(500 * NS, VDD).step(1018 * NS, 0.0).step(2100 * NS, VDD)
    return render(columns(en, phi1, phi2, ready), next_rise + 30 * NS)


def wake_cases():
    cases = {}
    settled = [SETTLED] * 20

    # Known answers
    cases["wake_clean"] = wake(100 * NS, 1150 * NS, settled)
    settling = [(period, 3000, 4500) for period in (101500, 101000, 100600, 100300, 100100)]
    cases["wake_settling"] = wake(250 * NS, 1320 * NS, settling + [SETTLED] * 15)
    cases["wake_rewake"] = rewake()
    cases["wake_no_en"] = wake(100 * NS, 1150 * NS, settled, drop=("en",))

    # Phases ahead of ready
    cases["wake_pulse_before_ready"] = wake(100 * NS, 1150 * NS, settled, extra1=[(800 * NS, 840 * NS)])
    cases["wake_rewake_pulse"] = rewake(extra1=[(1500 * NS, 1540 * NS)])
    cases["wake_rewake_stuck"] = rewake(extra2=[(1017 * NS, 2105 * NS)])
    pulses1, pulses2, next_rise = phase_pulses(1170 * NS, [SETTLED] * 20)
    phi1 = Trace().pulses(pulses1).step(next_rise, VDD)
    phi2 = Trace(VDD).step(300 * NS, 0.0).pulses(pulses2)
    cases["wake_high_at_start"] = render(
        columns(Trace().step(100 * NS, VDD), phi1, phi2, Trace().step(1150 * NS, VDD)), next_rise + 30 * NS)
    phi1, phi2, next_rise = clock(600 * NS, [SETTLED] * 26)
    cases["wake_running_before_ready"] = render(
        columns(Trace().step(100 * NS, VDD), phi1, phi2, Trace().step(1150 * NS, VDD)), next_rise + 30 * NS)

    # Ready over fast phases with narrow gaps until 0.90 us
    phi1, phi2, next_rise = clock(618 * NS, [(94 * NS, 1500, 1500)] * 3 + [SETTLED] * 24)
    cases["wake_fast_start"] = render(
        columns(Trace().step(1 * NS, VDD), phi1, phi2, Trace().step(600 * NS, VDD)), next_rise + 30 * NS)

    # One bad period or dead time, early or late
    cases["wake_period_middle"] = wake(100 * NS, 1150 * NS, with_cycle(8, (103 * NS, 3000, 4500), 20))
    narrow = [(100 * NS, 2200, 4500)] * 2 + [SETTLED] * 18
    cases["wake_dead_narrow"] = wake(100 * NS, 1150 * NS, narrow)
    cases["wake_dead_wide"] = wake(100 * NS, 1150 * NS, with_cycle(18, (100 * NS, 3000, 6500), 20))

    # Still drifting at the end, upward and downward
    drift = [(99000 + 100 * step, 3000, 4500) for step in range(20)]
    cases["wake_drift_up"] = wake(100 * NS, 1150 * NS, drift)
    cases["wake_drift_down"] = wake(100 * NS, 1150 * NS, drift[::-1])

    # Too short, or too few periods after ready
    cases["wake_short"] = wake(100 * NS, 600 * NS, [SETTLED] * 19)
    cases["wake_few_periods"] = wake(100 * NS, 2000 * NS, [SETTLED] * 11)
    return cases


def run_pulses(cycles, start=170 * NS):
    """Pulses of a run: a wider first phi2 pulse released by hold, then whole cycles."""
    width = (SETTLED[0] - SETTLED[1] - SETTLED[2]) // 2
    first = (start, start + width + 3750)
    phi1, phi2, _ = phase_pulses(first[1] + SETTLED[2], [SETTLED] * cycles)
    return phi1, [first] + phi2


def stop(phi1, phi2, en_fall, ready_fall, end=None):
    """A run that en stops: en rises at 20 ns, ready at 150 ns, each falls if given a time."""
    en, ready = Trace().step(20 * NS, VDD), Trace().step(150 * NS, VDD)
    if en_fall is not None:
        en.step(en_fall, 0.0)
    if ready_fall is not None:
        ready.step(ready_fall, 0.0)
    return render(columns(en, phi1, phi2, ready), end or en_fall + 1200 * NS)


def stop_cases():
    cases = {}
    phi1, phi2 = run_pulses(8)
    en_fall = phi1[5][0] + 30 * NS
    width = phi1[0][1] - phi1[0][0]
    runt = 3 * width // 10

    # Clean stops after phi2 and after phi1
    cases["stop_clean"] = stop(Trace().pulses(phi1), Trace().pulses(phi2), en_fall, phi2[-1][1] + 1000)
    cases["stop_clean_phi1"] = stop(Trace().pulses(phi1), Trace().pulses(phi2[:-1]), en_fall,
                                    phi1[-1][1] + 1000)

    # Runts of 30% cut by hold shortly after ready falls
    rise = phi2[-1][0]
    cases["stop_runt_phi2"] = stop(Trace().pulses(phi1), Trace().pulses(phi2[:-1] + [(rise, rise + runt)]),
                                   en_fall, rise + runt - 1500)
    rise = phi1[-1][0]
    cases["stop_runt_phi1"] = stop(Trace().pulses(phi1[:-1] + [(rise, rise + runt)]),
                                   Trace().pulses(phi2[:-1]), en_fall, rise + runt - 1500)

    # A phase that rises after ready falls, and one left high
    rise = phi2[-1][1] + SETTLED[2]
    cases["stop_rise_after_ready"] = stop(Trace().pulses(phi1 + [(rise, rise + width)]), Trace().pulses(phi2),
                                          en_fall, phi2[-1][1] + 1000)
    cases["stop_high_at_end"] = stop(Trace().pulses(phi1), Trace().pulses(phi2[:-1]).step(phi2[-1][0], VDD),
                                     en_fall, phi2[-1][0] + 1000)

    # en or ready that never falls, and a record cut short
    cases["stop_en_high"] = stop(Trace().pulses(phi1), Trace().pulses(phi2), None, phi2[-1][1] + 1000,
                                 end=en_fall + 1200 * NS)
    cases["stop_ready_high"] = stop(Trace().pulses(phi1), Trace().pulses(phi2), en_fall, None)
    cases["stop_short"] = stop(Trace().pulses(phi1), Trace().pulses(phi2), en_fall, phi2[-1][1] + 1000,
                               end=en_fall + 500 * NS)

    # Too few periods before en falls, and phases that stop before it
    phi1, phi2 = run_pulses(5)
    cases["stop_few_periods"] = stop(Trace().pulses(phi1), Trace().pulses(phi2), phi1[2][0] + 30 * NS,
                                     phi2[-1][1] + 1000)
    phi1, phi2 = run_pulses(4)
    en_fall = phi1[-1][0] + 300 * NS
    cases["stop_phases_stop"] = stop(Trace().pulses(phi1), Trace().pulses(phi2), en_fall, en_fall + 250 * NS)
    return cases


def glitch(phi1, phi2, ready, end=None):
    """A run with a 5 ns low pulse of en 60 ns after the sixth phi1 rise; the record ends 0.865 us after it."""
    en_fall = 784500
    en = Trace().step(20 * NS, VDD).step(en_fall, 0.0).step(en_fall + 5 * NS, VDD)
    return render(columns(en, Trace().pulses(phi1), Trace().pulses(phi2), ready), end or en_fall + 865 * NS)


def glitch_cases():
    cases = {}
    phi1, phi2 = run_pulses(14)
    ready = Trace().step(150 * NS, VDD)

    # Clean runs through the glitch, and with ready falling and rising again
    cases["glitch_clean"] = glitch(phi1, phi2, ready)
    first1, first2 = run_pulses(8)
    ready_fall = first2[-1][1] + 1000
    second1, second2 = run_pulses(6, start=ready_fall + 920 * NS)
    cases["glitch_ready_falls"] = glitch(first1 + second1, first2 + second2,
                                         Trace().step(150 * NS, VDD).step(ready_fall, 0.0)
                                         .step(ready_fall + 900 * NS, VDD), end=second2[-1][1] + 30 * NS)

    # A phi1 pulse cut to 30% after the glitch, and phases that stop under ready
    rise = phi1[6][0]
    runt = 3 * (phi1[0][1] - phi1[0][0]) // 10
    cases["glitch_runt"] = glitch(phi1[:6] + [(rise, rise + runt)] + phi1[7:], phi2, ready)
    cases["glitch_phases_stop"] = glitch(phi1[:8], phi2[:9], ready)

    # Records cut short or damaged
    cases["glitch_short"] = glitch(phi1, phi2, ready, end=1090 * NS)
    clean = cases["glitch_clean"]
    lines = clean.splitlines()
    cases["glitch_cut_midline"] = "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:2])])
    cases["glitch_garbled_word"] = replace_field(clean, len(lines) // 2, 2, "1.2e+0x")
    return cases


class Supply:
    """Supply that ramps linearly from 0 to VDD."""

    def __init__(self, ramp):
        self.ramp = ramp

    def points(self):
        return [(0, 0.0), (self.ramp, VDD)]


class Scaled:
    """A trace that swings to the instantaneous supply rather than to VDD."""

    def __init__(self, trace, supply):
        self.trace, self.supply = trace, supply

    def points(self):
        own, rail = self.trace.points(), self.supply.points()
        times = sorted({at for at, _ in own} | {at for at, _ in rail})
        levels = np.interp(times, *zip(*own)) * np.interp(times, *zip(*rail)) / VDD
        return list(zip(times, levels))


RAMP = 2 * US


def ramp_run(ready_at, cycles):
    """A run 20 ns after ready: a wider first phi2 pulse released by hold, then cycles, and the next phi1 rise."""
    width = (SETTLED[0] - SETTLED[1] - SETTLED[2]) // 2
    first = (ready_at + 20 * NS, ready_at + 20 * NS + width + 3750)
    phi1, phi2, next_rise = phase_pulses(first[1] + SETTLED[2], cycles)
    return phi1, [first] + phi2, next_rise


def ramp(phi1, phi2, ready, final_rise, end=None, drop=()):
    """A record over a supply ramp of 2 us with en tied to the supply, every signal swinging to it."""
    supply = Supply(RAMP)
    phi1 = Trace().pulses(sorted(phi1))
    if final_rise is not None:
        phi1.step(final_rise, VDD)
    traces = (Trace(VDD), phi1, Trace().pulses(sorted(phi2)), ready)
    signals = [(name, Scaled(trace, supply)) for name, trace in zip(NAMES, traces)]
    if "vdd" not in drop:
        signals.append(("v(vdd)", supply))
    return render(signals, end or final_rise + 30 * NS)


def ramp_cases():
    cases = {}

    # Ready at 1.05 V, ten periods of 104 ns, then ten of 100 ns
    periods = [104 * NS] * 10 + [100 * NS] * 10
    dead12 = [2800 + 100 * step for step in range(20)]
    dead21 = [5400 - 100 * step for step in range(20)]
    for name, order in (("ramp_clean", 1), ("ramp_clean_reversed", -1)):
        phi1, phi2, next_rise = ramp_run(1750 * NS, list(zip(periods, dead12[::order], dead21[::order])))
        cases[name] = ramp(phi1, phi2, Trace().step(1750 * NS, VDD), next_rise)

    # Ready at 0.48 V, which a fixed threshold of 0.6 V would never see
    phi1, phi2, next_rise = ramp_run(800 * NS, [SETTLED] * 12)
    cases["ramp_ready_low"] = ramp(phi1, phi2, Trace().step(800 * NS, VDD), next_rise)

    # Ready rises, falls after a clean stop, and rises again after a fresh count
    first1, first2, _ = ramp_run(1750 * NS, [SETTLED] * 12)
    ready_fall = first2[-1][1] + 1000
    second1, second2, next_rise = ramp_run(ready_fall + 900 * NS, [SETTLED] * 12)
    ready = Trace().step(1750 * NS, VDD).step(ready_fall, 0.0).step(ready_fall + 900 * NS, VDD)
    cases["ramp_ready_twice"] = ramp(first1 + second1, first2 + second2, ready, next_rise)

    # Overlap in the first cycle after ready, and in the last
    settled = [SETTLED] * 12
    ready = Trace().step(1750 * NS, VDD)
    for name, index, cycle in (("ramp_overlap_first", 0, (100 * NS, -2000, 4500)),
                               ("ramp_overlap_last", 11, (100 * NS, 3000, -2000))):
        cycles = list(settled)
        cycles[index] = cycle
        phi1, phi2, next_rise = ramp_run(1750 * NS, cycles)
        cases[name] = ramp(phi1, phi2, ready, next_rise)

    # A phase pulse before ready, early on phi1 and late on phi2
    phi1, phi2, next_rise = ramp_run(1750 * NS, settled)
    cases["ramp_phi1_before_ready"] = ramp(phi1 + [(1200 * NS, 1240 * NS)], phi2, ready, next_rise)
    cases["ramp_phi2_before_ready"] = ramp(phi1, phi2 + [(1700 * NS, 1740 * NS)], ready, next_rise)

    # Nine periods after ready, phases that stop under ready, no supply column, ready that falls for good
    short1, short2, short_rise = ramp_run(1750 * NS, [SETTLED] * 9)
    cases["ramp_few_periods"] = ramp(short1, short2, ready, short_rise)
    cases["ramp_phases_stop"] = ramp(phi1, phi2, ready, next_rise, end=next_rise + 500 * NS)
    cases["ramp_no_supply"] = ramp(phi1, phi2, ready, next_rise, drop=("vdd",))
    ready_fall = phi2[-1][1] + 1000
    cases["ramp_ready_falls"] = ramp(phi1, phi2, Trace().step(1750 * NS, VDD).step(ready_fall, 0.0), None,
                                     end=ready_fall + 200 * NS)

    # Records cut short or damaged
    clean = cases["ramp_clean"]
    lines = clean.splitlines()
    cases["ramp_cut_midline"] = "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:2])])
    cases["ramp_garbled_word"] = replace_field(clean, len(lines) // 2, 3, "1.2e+0x")
    return cases


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    folder.mkdir(parents=True, exist_ok=True)
    cases = {**clock_cases(), **wake_cases(), **stop_cases(), **glitch_cases(), **ramp_cases()}
    for name, text in cases.items():
        path = folder / f"{name}.txt"
        path.write_text(text)
        print(f"wrote {path.name} ({len(text) / 1000:.1f} kB)")
    print(f"{len(cases)} records in {folder}")


if __name__ == "__main__":
    main()
