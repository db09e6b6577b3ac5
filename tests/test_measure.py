"""Tests of the period and dead-time measurement"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from clkgen.measure import (MeasureError, measure_clock, measure_glitch, measure_ramp, measure_stop, measure_wake,
                            signal_key)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2

# Cases that give a wrong answer or pass a fault stay in as listed misses (name: reason).
KNOWN_MISSES = {}

CLOCK_ANSWERS = {
    # name: freq_mhz, period_ns, periods, dead12_ns (min, max), dead21_ns (min, max)
    "clock_clean": (10.0, 100.0, 6, (3.0, 3.0), (4.5, 4.5)),
    "clock_swapped": (10.0, 100.0, 5, (4.5, 4.5), (3.0, 3.0)),
    "clock_prelude": (10.0, 100.0, 6, (3.0, 3.0), (4.5, 4.5)),
    "clock_three_periods": (10.0, 100.0, 3, (3.0, 3.0), (4.5, 4.5)),
    "clock_no_en": (10.0, 100.0, 6, (3.0, 3.0), (4.5, 4.5)),
    "clock_dead_rising": (10.0, 100.0, 8, (2.8, 4.2), (4.0, 5.4)),
    "clock_dead_falling": (10.0, 100.0, 8, (2.8, 4.2), (4.0, 5.4)),
    "wake_clean": (10.0, 100.0, 20, (3.0, 3.0), (4.5, 4.5)),
}

CLOCK_FAULTS = {
    # name: what the error must say
    "clock_overlap": "phases overlap at 0.4173 us: phi1 and phi2 both above",
    "clock_overlap_between": "phi2 rises at 0.4176 us while phi1 is high",
    "clock_zero_dead": "dead time of 0.000 ns",
    "clock_missing_pulse": "do not alternate",
    "clock_phi2_stuck": "do not alternate",
    "clock_swap_midrecord": "do not alternate",
    "clock_short": "2 whole periods",
    "clock_phases_stop": "phi1 stops",
    "clock_cut_midline": "has 2 fields",
    "clock_garbled_word": "non-number",
    "clock_garbled_nan": "not finite",
    "clock_time_backwards": "goes backwards at line 30",
    "clock_time_repeats": "repeats at line 30",
    "empty": "empty",
    "header_only": "no data",
    "clock_no_phi2": "no phi2 column",
    "clock_no_ready": "no ready column",
    "clock_ambiguous": "more than one column",
    "clock_ready_low": "never rises",
    "clock_ready_falls": "stays low",
    "no_such_record": "cannot read",
}

WAKE_ANSWERS = {
    # name: wake_us, freq_mhz, periods
    "wake_clean": (1.05, 10.0, 20),
    "wake_settling": (1.07, 10.0, 20),
    "wake_rewake": (1.00, 10.0, 20),
}

WAKE_FAULTS = {
    "wake_pulse_before_ready": "phi1 pulses at 0.8000 us, before ready",
    "wake_running_before_ready": "before ready",
    "wake_rewake_pulse": "phi1 pulses at 1.5000 us, before ready",
    "wake_rewake_stuck": "phi2 is already high when ready rises",
    "wake_high_at_start": "phi2 is high at the start",
    "wake_fast_start": "lies 6.0% from the settled period",
    "wake_period_middle": "103.000 ns from 1.9700 us",
    "wake_dead_narrow": "dead12 of 2.200 ns",
    "wake_dead_wide": "dead21 of 6.500 ns",
    "wake_drift_up": "drift by 0.90%",
    "wake_drift_down": "drift by 0.90%",
    "wake_short": "shorter than",
    "wake_few_periods": "11 periods after ready",
    "wake_no_en": "no en column",
    "clock_clean": "shorter than",
}

STOP_ANSWERS = {
    # name: stop_periods, pulse_min_pct
    "stop_clean": (2.665, 100.0),
    "stop_clean_phi1": (2.1725, 100.0),
    "stop_runt_phi2": (2.31625, 30.0),
    "stop_runt_phi1": (1.82375, 30.0),
}

STOP_FAULTS = {
    "stop_rise_after_ready": "phi1 rises at 1.0245 us, after ready falls at 1.0210 us",
    "stop_high_at_end": "phi2 is still high when the record ends",
    "stop_en_high": "en never falls after ready rises at 0.1500 us",
    "stop_ready_high": "ready does not fall after en falls at 0.7545 us",
    "stop_short": "ends 0.5000 us after en falls",
    "stop_few_periods": "2 whole periods of phi1 before en falls",
    "stop_phases_stop": "2.5 periods before en falls",
    "clock_no_en": "no en column",
}

GLITCH_ANSWERS = {
    # name: ready_falls, pulse_min_pct
    "glitch_clean": (0, 100.0),
    "glitch_ready_falls": (1, 100.0),
    "glitch_runt": (0, 30.0),
}

GLITCH_FAULTS = {
    "glitch_phases_stop": "phi1 stops at 0.9708 us, 6.8 periods before the record ends at 1.6495 us, with ready high",
    "glitch_short": "ends 3.0 periods after en rises again at 0.7895 us",
    "glitch_cut_midline": "has 2 fields",
    "glitch_garbled_word": "non-number",
    "clock_clean": "en never falls after ready rises at 0.1500 us",
    "stop_clean": "en falls at 0.7545 us and does not rise again",
    "clock_no_en": "no en column",
}

RAMP_ANSWERS = {
    # name: ready_rises, vdd_at_ready, dead12_ns (min, max), dead21_ns (min, max), freq_first_mhz, freq_last_mhz
    "ramp_clean": (1, 1.05, (2.8, 4.7), (3.5, 5.4), 9.615, 10.0),
    "ramp_clean_reversed": (1, 1.05, (2.8, 4.7), (3.5, 5.4), 9.615, 10.0),
    "ramp_ready_low": (1, 0.48, (3.0, 3.0), (4.5, 4.5), 10.0, 10.0),
    "ramp_ready_twice": (2, 1.05, (3.0, 3.0), (4.5, 4.5), 10.0, 10.0),
}

RAMP_FAULTS = {
    "ramp_overlap_first": "phases overlap at 1.8717 us",
    "ramp_overlap_last": "phases overlap at 3.0250 us",
    "ramp_phi1_before_ready": "phi1 pulses at 1.2000 us while ready is low",
    "ramp_phi2_before_ready": "phi2 pulses at 1.7000 us while ready is low",
    "ramp_few_periods": "9 whole periods of phi1 after ready rises at 1.7500 us",
    "ramp_phases_stop": "phi1 stops at 3.0245 us, 5.0 periods before the record ends at 3.5245 us",
    "ramp_no_supply": "no vdd column",
    "ramp_ready_falls": "ready falls at 3.0210 us and stays low",
    "ramp_cut_midline": "has 2 fields",
    "ramp_garbled_word": "non-number",
    "clock_clean": "no vdd column",
    "clock_swap_midrecord": "no vdd column",
    "empty": "empty",
    "header_only": "no data",
    "no_such_record": "cannot read",
}

# Clock faults in records that hold no fall of en, which the stop and glitch modes report first
READS_OTHERWISE = {
    "clock_short": "en never falls",
    "clock_phases_stop": "en never falls",
    "clock_ready_falls": "en never falls",
}

MEASURES = {"clock": measure_clock, "wake": measure_wake, "stop": measure_stop, "glitch": measure_glitch,
            "ramp": measure_ramp}


def case(name):
    return CASES / f"{name}.txt"


def cases(table):
    params = []
    for name, value in table.items():
        marks = [pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True)] if name in KNOWN_MISSES else []
        params.append(pytest.param(name, value, id=name, marks=marks))
    return params


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "clkgen.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# Clock known answers

@pytest.mark.parametrize("name, answer", cases(CLOCK_ANSWERS))
def test_clock_answer(name, answer):
    freq, period, periods, dead12, dead21 = answer
    figures = measure_clock(case(name), VDD)
    print(f"{name}: {figures}")
    assert figures.freq_mhz == pytest.approx(freq, rel=0.01)
    assert figures.period_ns == pytest.approx(period, rel=0.01)
    assert figures.periods == periods
    assert figures.dead12_ns == pytest.approx(dead12, rel=0.01)
    assert figures.dead21_ns == pytest.approx(dead21, rel=0.01)


def test_threshold_is_half_supply():
    # A 0.6 V supply puts the threshold at a quarter of the 1 ns ramps, so every gap shrinks by 0.5 ns
    figures = measure_clock(case("clock_clean"), 0.6)
    print(f"clock_clean at 0.6 V: {figures}")
    assert figures.dead12_ns == pytest.approx((2.5, 2.5), rel=0.01)
    assert figures.dead21_ns == pytest.approx((4.0, 4.0), rel=0.01)
    with pytest.raises(MeasureError, match="never rises"):
        measure_clock(case("clock_clean"), 2.4)


@pytest.mark.parametrize("vdd", [0.0, -1.2, math.nan, math.inf])
def test_bad_supply(vdd):
    with pytest.raises(MeasureError, match="positive number of volts"):
        measure_clock(case("clock_clean"), vdd)


@pytest.mark.parametrize("name, expected", [
    ("v(phi1)", "phi1"), ("v(xdut.phi1)", "phi1"), ("PHI1", "phi1"), ("V(XDUT.X1.PHI1)", "phi1"),
    ("v(phi1b)", "phi1b"), ("time", "time"),
])
def test_signal_key(name, expected):
    assert signal_key(name) == expected


# Faults of every mode

@pytest.mark.parametrize("mode", ["clock", "wake", "stop", "glitch"])
@pytest.mark.parametrize("name, message", cases({**CLOCK_FAULTS, "cases_folder": "cannot read"}))
def test_clock_fault(mode, name, message):
    path = CASES if name == "cases_folder" else case(name)
    if mode in ("stop", "glitch"):
        message = READS_OTHERWISE.get(name, message)
    with pytest.raises(MeasureError, match=message) as error:
        MEASURES[mode](path, VDD)
    print(f"{name} ({mode}): {error.value}")


# Wake-up

@pytest.mark.parametrize("name, answer", cases(WAKE_ANSWERS))
def test_wake_answer(name, answer):
    wake, freq, periods = answer
    figures = measure_wake(case(name), VDD)
    print(f"{name}: {figures}")
    assert figures.wake_us == pytest.approx(wake, rel=0.01)
    assert figures.clock.freq_mhz == pytest.approx(freq, rel=0.01)
    assert figures.clock.periods == periods
    assert figures.clock.dead12_ns == pytest.approx((3.0, 3.0), rel=0.01)
    assert figures.clock.dead21_ns == pytest.approx((4.5, 4.5), rel=0.01)


@pytest.mark.parametrize("name, message", cases(WAKE_FAULTS))
def test_wake_fault(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure_wake(case(name), VDD)
    print(f"{name}: {error.value}")


# Stop

@pytest.mark.parametrize("name, answer", cases(STOP_ANSWERS))
def test_stop_answer(name, answer):
    periods, pulse = answer
    figures = measure_stop(case(name), VDD)
    print(f"{name}: {figures}")
    assert figures.stop_periods == pytest.approx(periods, rel=0.02)
    assert figures.pulse_min_pct == pytest.approx(pulse, rel=0.01)
    assert figures.dead12_ns == pytest.approx((3.0, 3.0), rel=0.01)
    assert figures.dead21_ns == pytest.approx((4.5, 4.5), rel=0.01)


@pytest.mark.parametrize("name, message", cases(STOP_FAULTS))
def test_stop_fault(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure_stop(case(name), VDD)
    print(f"{name}: {error.value}")


# Glitch

@pytest.mark.parametrize("name, answer", cases(GLITCH_ANSWERS))
def test_glitch_answer(name, answer):
    falls, pulse = answer
    figures = measure_glitch(case(name), VDD)
    print(f"{name}: {figures}")
    assert figures.ready_falls == falls
    assert figures.pulse_min_pct == pytest.approx(pulse, rel=0.01)


@pytest.mark.parametrize("name, message", cases(GLITCH_FAULTS))
def test_glitch_fault(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure_glitch(case(name), VDD)
    print(f"{name}: {error.value}")


# Supply ramp

@pytest.mark.parametrize("name, answer", cases(RAMP_ANSWERS))
def test_ramp_answer(name, answer):
    rises, supply, dead12, dead21, first, last = answer
    figures = measure_ramp(case(name), VDD)
    print(f"{name}: {figures}")
    assert figures.ready_rises == rises
    assert figures.vdd_at_ready == pytest.approx(supply, rel=0.001)
    assert figures.dead12_ns == pytest.approx(dead12, rel=0.01)
    assert figures.dead21_ns == pytest.approx(dead21, rel=0.01)
    assert figures.freq_first_mhz == pytest.approx(first, rel=0.001)
    assert figures.freq_last_mhz == pytest.approx(last, rel=0.001)


@pytest.mark.parametrize("name, message", cases(RAMP_FAULTS))
def test_ramp_fault(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure_ramp(case(name), VDD)
    print(f"{name}: {error.value}")


def test_ramp_supply_given():
    # The supply column must end at the supply given, within 2%
    with pytest.raises(MeasureError, match="ends at 1.2 V, more than 2% from the 1.32 V given") as error:
        measure_ramp(case("ramp_clean"), 1.32)
    print(f"ramp_clean at 1.32 V: {error.value}")
    with pytest.raises(MeasureError, match="positive number of volts"):
        measure_ramp(case("ramp_clean"), 0.0)


# Command line

def run_ok(mode, name):
    """Run the command on a case that must measure, and return its lines split at ' = '."""
    result = run(mode, case(name), "--vdd", VDD)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return [line.split(" = ") for line in result.stdout.splitlines()]


def test_command_clock():
    lines = run_ok("clock", "clock_clean")
    assert [name for name, _ in lines] == ["freq_mhz", "period_ns", "periods",
                                           "dead12_ns", "dead12_ns", "dead21_ns", "dead21_ns"]
    values = [float(value) for _, value in lines]
    assert values == pytest.approx([10.0, 100.0, 6, 3.0, 3.0, 4.5, 4.5], rel=0.01)


def test_command_wake():
    figures = dict(run_ok("wake", "wake_clean"))
    assert float(figures["wake_us"]) == pytest.approx(1.05, rel=0.01)
    assert float(figures["freq_mhz"]) == pytest.approx(10.0, rel=0.01)


def test_command_stop():
    lines = run_ok("stop", "stop_runt_phi2")
    assert [name for name, _ in lines] == ["stop_periods", "pulse_min_pct",
                                           "dead12_ns", "dead12_ns", "dead21_ns", "dead21_ns"]
    values = [float(value) for _, value in lines]
    assert values == pytest.approx([2.31625, 30.0, 3.0, 3.0, 4.5, 4.5], rel=0.01)


def test_command_glitch():
    lines = run_ok("glitch", "glitch_ready_falls")
    assert lines == [["ready_falls", "1"], ["pulse_min_pct", "100"]]


def test_command_ramp():
    lines = run_ok("ramp", "ramp_clean")
    assert [name for name, _ in lines] == ["ready_rises", "vdd_at_ready", "dead12_ns", "dead12_ns",
                                           "dead21_ns", "dead21_ns", "freq_first_mhz", "freq_last_mhz"]
    assert lines[0] == ["ready_rises", "1"]
    values = [float(value) for _, value in lines]
    assert values == pytest.approx([1, 1.05, 2.8, 4.7, 3.5, 5.4, 9.615, 10.0], rel=0.01)


@pytest.mark.parametrize("arguments", [
    ("clock", case("no_such_record"), "--vdd", VDD),
    ("clock", case("clock_cut_midline"), "--vdd", VDD),
    ("clock", case("clock_garbled_word"), "--vdd", VDD),
    ("clock", case("clock_no_phi2"), "--vdd", VDD),
    ("clock", case("clock_overlap"), "--vdd", VDD),
    ("wake", case("wake_fast_start"), "--vdd", VDD),
    ("wake", case("wake_drift_up"), "--vdd", VDD),
    ("stop", case("stop_rise_after_ready"), "--vdd", VDD),
    ("glitch", case("glitch_short"), "--vdd", VDD),
    ("glitch", case("glitch_garbled_word"), "--vdd", VDD),
    ("ramp", case("ramp_overlap_last"), "--vdd", VDD),
    ("ramp", case("ramp_no_supply"), "--vdd", VDD),
    ("ramp", case("ramp_clean"), "--vdd", "1.32"),
    ("clock", case("clock_clean")),
    ("clock", case("clock_clean"), "--vdd", "high"),
    ("clock", case("clock_clean"), "--vdd", "-1.2"),
    ("period", case("clock_clean"), "--vdd", VDD),
    (),
], ids=lambda arguments: " ".join(Path(str(item)).name for item in arguments) or "none")
def test_command_fault(arguments):
    result = run(*arguments)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("error: ")


# Committed cases

def test_cases_are_current(tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    made = {path.name: path.read_text() for path in tmp_path.glob("*.txt")}
    committed = {path.name: path.read_text() for path in CASES.glob("*.txt")}
    print(f"{len(made)} records generated, {len(committed)} committed")
    assert sorted(made) == sorted(committed)
    stale = [name for name in made if made[name] != committed[name]]
    assert not stale, f"regenerate with tests/cases/make_cases.py: {stale}"
