#!/usr/bin/env python3
"""Model bench

Runs the block benches of the model's parameters at one sign-off corner, runs the real-number
model in Icarus with them, and compares its frequency with one transistor clock run of the whole
macro at the same corner. signoff runs it from the project's root, with the corner's header and
the cells' netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_CELLS = ("monitor", "scaler", "ring", "nonoverlap", "powerdown")
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_SOURCES = ("model/clkgen_model.sv", "model/clkgen_model_tb.sv", "rtl/sequencer.sv")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUPPLY_WINDOW_S = (300e-9, 400e-9)
IDLE_AT_S = 390e-9
SETTLED_FROM_S = 1.4e-6
SETTLED_PERIODS = 10

# Model parameters and the block run that gives each
PARAMETERS = {
    "PERIOD_NS": ("core", "period_ns"),
    "DUTY": ("core", "duty"),
    "RING_START_NS": ("core", "ring_start_ns"),
    "CLK_IDLE": ("core", "clk_idle_high"),
    "PHASE1_EDGE_NS": ("core", "phase1_edge_ns"),
    "PHASE2_EDGE_NS": ("core", "phase2_edge_ns"),
    "DEAD12_NS": ("core", "dead12_ns"),
    "DEAD21_NS": ("core", "dead21_ns"),
    "BIAS_NS": ("bias", "bias_ns"),
    "SLEEP_NS": ("bias", "sleep_ns"),
    "CLEAR_NS": ("bias", "clear_ns"),
}


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def figures(text, where):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"{where}: unparsed line '{line.strip()}'") from None
    return found


def stdcells(text):
    """The kit cells that a deck instantiates, as subcircuits from the kit's netlist."""
    names = set(re.findall(r"(?im)^x\S*\s.*\s(sg13g2_\w+)\s*$", text))
    if not names:
        return ""
    library = Path(os.environ["PDK_ROOT"], STDCELL_SPICE).read_text()
    kept = []
    for name in sorted(names):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library)
        if not match:
            raise BenchError(f"the kit has no subcircuit {name}")
        kept.append(match[0])
    return "\n".join(kept)


def compose(deck, folder):
    """The deck with the corner's header and the cells' netlist in place of the schematics."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if include:
            path = (deck.parent / include[1]).resolve()
            if path.parent == ROOT / "circuits" and path.stem in LIBRARY_CELLS:
                continue
            text = path.read_text()
            if "d_cosim" in text:
                # ngspice lowers the case of a path in sim_args, so the logic is linked here
                link = folder / "sequencer.vvp"
                link.unlink(missing_ok=True)
                link.symlink_to(ROOT / "build/rtl/sequencer.vvp")
                text = text.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp")
            body.append(text)
        elif re.match(r"(?i)^\.param\s+vdd\s*=", line) or re.match(r"(?i)^\.end\s*$", line):
            continue
        else:
            body.append(line)
    body = "\n".join(body)
    return "\n".join([
        lines[0],
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        stdcells(body),
        body,
        ".end",
        "",
    ])


def simulate(name, deck):
    """One ngspice run in its own folder, and the figures that it printed."""
    folder = Path(os.environ["SIGNOFF_DIR"], name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(ROOT / deck, folder))
    say(f"{name}: ngspice on {deck} in {folder}")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*failed!|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {done.returncode}'}), see {folder}/run.log")
    say(f"{name}: done in {time.monotonic() - started:.0f} s")
    return folder, figures(text, f"{folder}/run.log")


def crossings(time, signal, level, rising):
    """Times at which a signal crosses a level in one direction, by linear interpolation."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def after(times, moment, what):
    later = times[times > moment]
    if not len(later):
        raise BenchError(f"the core record has no {what} after {moment * 1e9:.1f} ns")
    return later[0]


def core_figures(folder):
    """The ring's start, settled period and duty, and the generator's edges, from the core record."""
    path = folder / "core.txt"
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError(f"{path}: expected six columns")
    time, supply, bias_ok, clk, phi1, phi2 = data.T
    window = (time >= SUPPLY_WINDOW_S[0]) & (time <= SUPPLY_WINDOW_S[1])
    half = supply[window].mean() / 2

    # Start of the ring after bias_ok
    bias_rise = crossings(time, bias_ok, half, True)
    if not len(bias_rise):
        raise BenchError("bias_ok never rises in the core record")
    clk_edges = np.sort(np.concatenate([crossings(time, clk, half, True), crossings(time, clk, half, False)]))
    start = after(clk_edges, bias_rise[0], "clk edge")

    # Settled period over the last ten periods, and the last whole cycle
    rises = crossings(time, clk, half, True)
    rises = rises[rises > SETTLED_FROM_S][-(SETTLED_PERIODS + 1):]
    if len(rises) < 4:
        raise BenchError(f"the ring gives {max(len(rises) - 1, 0)} periods after {SETTLED_FROM_S * 1e6:.1f} us")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    edge = rises[-2]
    fall = after(crossings(time, clk, half, False), edge, "clk fall")
    phi1_fall = after(crossings(time, phi1, half, False), edge, "phi1 fall")
    phi2_rise = after(crossings(time, phi2, half, True), phi1_fall, "phi2 rise")
    phi2_fall = after(crossings(time, phi2, half, False), phi2_rise, "phi2 fall")
    phi1_rise = after(crossings(time, phi1, half, True), phi2_fall, "phi1 rise")
    return {
        "period_ns": period * 1e9,
        "duty": (fall - edge) / period,
        "ring_start_ns": (start - bias_rise[0]) * 1e9,
        "clk_idle_high": float(np.interp(IDLE_AT_S, time, clk) > half),
        "phase1_edge_ns": (phi1_fall - edge) * 1e9,
        "phase2_edge_ns": (phi2_fall - fall) * 1e9,
        "dead12_ns": (phi2_rise - phi1_fall) * 1e9,
        "dead21_ns": (phi1_rise - phi2_fall) * 1e9,
    }


def run_model(parameters):
    """Compile the model with the block parameters and run its testbench."""
    folder = Path(os.environ["SIGNOFF_DIR"], "model")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} {float(value)!r} from the {PARAMETERS[name][0]} run" for name, value in parameters.items()]
    (folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    overrides = []
    for name, value in parameters.items():
        given = str(int(round(value))) if name == "CLK_IDLE" else repr(float(value))
        overrides.append(f"-Pclkgen_model_tb.{name}={given}")
    compile_command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *overrides, *(str(ROOT / source) for source in MODEL_SOURCES)]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    say("running the model's testbench in Icarus")
    before = os.times()
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], capture_output=True, text=True, cwd=folder)
    after = os.times()
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"the model's testbench failed, see {folder}/model.log")
    say(f"the model ran in {after.elapsed - before.elapsed:.2f} s of wall time and "
        f"{after.children_user - before.children_user:.2f} s of user time")
    for line in done.stdout.splitlines():
        if line.startswith("model: "):
            print(line, flush=True)
    found = figures(done.stdout, f"{folder}/model.log")
    missing = [name for name in ("freq_mhz", "dead12_ns", "dead21_ns", "wake_us", "cycles_failed") if name not in found]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    return found


def transistor_frequency():
    """The whole macro's settled frequency from the clock bench."""
    folder, _ = simulate("clock", "benches/clock.sp")
    done = subprocess.run([sys.executable, "-m", "clkgen.measure", "clock", str(folder / "phases.txt"),
                           "--vdd", os.environ["SIGNOFF_VDD"]], capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise BenchError(f"the clock record gives no figures: {done.stderr.strip()}")
    found = figures(done.stdout, "clkgen.measure")
    if "freq_mhz" not in found:
        raise BenchError("clkgen.measure printed no freq_mhz")
    return found["freq_mhz"]


def main():
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ['SIGNOFF_VDD']} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
    runs = {"core": core_figures(simulate("core", "benches/model_core.sp")[0]),
            "bias": simulate("bias", "benches/model_bias.sp")[1]}
    parameters = {}
    for name, (run, figure) in PARAMETERS.items():
        if figure not in runs[run]:
            raise BenchError(f"the {run} run printed no {figure}")
        parameters[name] = runs[run][figure]
    say("parameters " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()))
    model = run_model(parameters)
    transistors = transistor_frequency()
    say(f"whole macro on transistors: {transistors:.4f} MHz, model: {model['freq_mhz']:.4f} MHz")
    print(f"freq_error_pct = {abs(model['freq_mhz'] - transistors) / transistors * 100:.4f}")
    for name in ("freq_mhz", "dead12_ns", "dead21_ns", "wake_us"):
        print(f"{name} = {model[name]:.5g}")
    print(f"cycles_failed = {int(model['cycles_failed'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
