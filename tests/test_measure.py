"""Tests of the period and dead-time measurement"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from clkgen.measure import MeasureError, measure_clock, measure_stop, measure_wake, signal_key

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

# Clock faults in records that hold no stop, so the stop mode reports the missing fall of en first
STOP_READS_OTHERWISE = {
    "clock_short": "en never falls",
    "clock_phases_stop": "en never falls",
    "clock_ready_falls": "en never falls",
}

MEASURES = {"clock": measure_clock, "wake": measure_wake, "stop": measure_stop}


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


# Faults of both modes

@pytest.mark.parametrize("mode", ["clock", "wake", "stop"])
@pytest.mark.parametrize("name, message", cases({**CLOCK_FAULTS, "cases_folder": "cannot read"}))
def test_clock_fault(mode, name, message):
    path = CASES if name == "cases_folder" else case(name)
    if mode == "stop":
        message = STOP_READS_OTHERWISE.get(name, message)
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


@pytest.mark.parametrize("arguments", [
    ("clock", case("no_such_record"), "--vdd", VDD),
    ("clock", case("clock_cut_midline"), "--vdd", VDD),
    ("clock", case("clock_garbled_word"), "--vdd", VDD),
    ("clock", case("clock_no_phi2"), "--vdd", VDD),
    ("clock", case("clock_overlap"), "--vdd", VDD),
    ("wake", case("wake_fast_start"), "--vdd", VDD),
    ("wake", case("wake_drift_up"), "--vdd", VDD),
    ("stop", case("stop_rise_after_ready"), "--vdd", VDD),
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
