# clkgen

clkgen is a hard macro in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C) that makes the
10 MHz two-phase, non-overlapping clock and the dead time of a buck controller. It has no trim. A
threshold monitor senses process, supply and temperature, and a scaling stage turns the monitor
voltage into the control voltage of a current-starved ring oscillator, so that the drifts of the
monitor and of the ring cancel. The same bias starves the delay inverters that set the dead time.
The macro wakes from power-down to valid phases within 1.5 us.

```
 en ──► powerdown ──en_rx──────────────────────────► sequencer ──► ready
          │  sleep, sleep_b (every block), vdd_logic ▲  clk   │ run
          │  hold = sleep or not run ──────────┐     │        │
          │  bias_ok ◄── vgp (ring, sequencer) ▼     │        ▼
 monitor ──vmon──► scaler ──vctrl──► ring ──clk──► nonoverlap ──► phi1, phi2 (200 fF each)
                                       └── vbp ──► ▲
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | 1 runs the macro, 0 stops it and powers it down; asynchronous; may be tied to vdd |
| phi1, phi2 | output | non-overlapping phases, 200 fF each |
| ready | output | 1 while the phases run at the settled frequency |

## Results

RESULTS_TABLE

## Using the project

You need the project's sign-off command `signoff`, which is installed on the design machines and in
CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the clock bench at the typical corner and prints its figures |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make rtl` builds the sequencer's co-simulation model and its cell netlist, which the benches use.
The other make targets are characterisation sweeps whose results are recorded in
`doc/design_notes.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `clkgen.sp`, which connects them |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice benches of the whole macro and of single blocks |
| `clkgen/` | the period, dead-time, wake-up and stop measurement |
| `scripts/` | synthesis of the sequencer and the script that types out its cell netlist |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | measurement tests, their synthetic cases and the planted faults |
| `doc/` | design review and design notes |
