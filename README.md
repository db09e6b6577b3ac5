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

The table is spec/table.md of the sign-off run `signoff run signoff/clkgen.toml` on commit becc4cc,
2026-12-25, which ended in SIGNOFF OPEN. All figures are on schematic netlists; none is signed off.
Every row that is missed or not measured is listed, with its reason, in `signoff/pending`. The wake
row has figures at four corners (0.76 us at fast_hot to 1.595 us at slow_hot) and none at fast_cold,
where the dead time after ready is 2.18 ns, so the run gives it no single worst figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency, typical corner | at least 8.5, at most 11.5 | 10.125 | MHz | typ | 10.125 | 10.125 | met on the schematic |
| Frequency, every corner at 1.08 and 1.32 V | at least 8.5, at most 11.5 | 16.546 | MHz | fast_cold vdd=1.32 | 6.4723 | 16.546 | missed on the schematic |
| Frequency within 10%, every corner at 1.08 and 1.32 V | at least 9, at most 11 | 16.546 | MHz | fast_cold vdd=1.32 | 6.4723 | 16.546 | missed on the schematic (stretch) |
| Frequency, mismatch at the typical corner | at least 8.5, at most 11.5 | 10.25 | MHz | typ sample 14 | 10.052 | 10.25 | met on the schematic |
| Dead time, phi1 falling to phi2 rising | at least 2.5, at most 6 | 2.1776 | ns | fast_cold vdd=1.32 | 2.1776 | 5.7287 | missed on the schematic |
| Dead time, phi2 falling to phi1 rising | at least 2.5, at most 6 | 2.1968 | ns | fast_cold vdd=1.32 | 2.1968 | 5.8224 | missed on the schematic |
| Dead time phi1 to phi2, mismatch at the typical corner | at least 2.5, at most 6 | 3.4989 | ns | typ sample 8 | 3.4989 | 3.716 | met on the schematic |
| Dead time phi2 to phi1, mismatch at the typical corner | at least 2.5, at most 6 | 3.5042 | ns | typ sample 3 | 3.5042 | 3.8336 | met on the schematic |
| Wake-up, enable to ready with settled frequency | at most 1.5 |  | us |  |  |  | not measured |
| Frequency after a supply ramp with enable high | at least 8.5, at most 11.5 | 16.545 | MHz | fast_cold | 6.4727 | 16.545 | missed on the schematic |
| Power-down supply current, 125 C fast corner | at most 1000 | 497.21 | nA | fast_hot | 497.21 | 497.21 | met on the schematic |
| Power-down supply current within 100 nA, 125 C fast corner | at most 100 | 497.21 | nA | fast_hot | 497.21 | 497.21 | missed on the schematic (stretch) |
| Active supply current, 1.2 V and 27 C, 200 fF on each phase | at most 120 | 58.041 | uA | typ | 58.041 | 58.041 | met on the schematic |
| Model frequency against transistors | at most 2 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| Frequency with vctrl held at its typical value, every corner at 1.08 and 1.32 V | no limit | 9.7488 | MHz | typ vdd=1.08 | 7.4087 | 14.7 | measured on the schematic (stretch) |
| Wake-up after a 10 or 20 ns dip of en late in the count, valid phases only | at most 1.5 | 1.1759 | us | slow_cold dip_width=10n | 0.80659 | 1.1759 | met on the schematic |
| Wake-up when en rises again just after the stop, valid phases only | at most 1.5 | 1.111 | us | slow_cold | 0.75436 | 1.111 | met on the schematic |
| Narrowest phase pulse through a stop, against the median pulse | at least 90 | 99.985 | % | typ stop_at=1.925u | 99.985 | 99.991 | met on the schematic |
| Periods from en falling to ready falling | at most 4 | 2.8429 |  | typ stop_at=1.975u | 2.096 | 2.8429 | met on the schematic |
| Dead time, phi1 falling to phi2 rising, typical corner | at least 2.5, at most 6 | 3.62 | ns | typ | 3.62 | 3.6228 | met on the schematic |

The monitor's benefit is not shown yet. With vctrl held at its typical value (row "Frequency with
vctrl held", bench `fixed`) the frequency spans 7.41 to 14.70 MHz over the corners and supplies; with
the bias tuning it spans 6.47 to 16.55 MHz, because the scaler's common-source device is in triode
(see the design notes, "Scaler gain lost in a triode common-source device").

## Using the project

You need the project's sign-off command `signoff`, which is installed on the design machines and in
CI. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the clock bench once at typ (1.2 V, 27 C, no mismatch) on the drawn core and prints `freq_mhz`, `period_ns`, `dead12_ns` and `dead21_ns`, then the rows that this one run judges |
| `make test` | runs the measurement and rule-script tests, draws the core, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the ring and the non-overlap generator into `build/layout/` |
| `make rule-check` | measures LU.b and the spacing beside wide lines on both drawn blocks |

`make rtl` builds the sequencer's co-simulation model and its cell netlist, which the benches use.
The characterisation targets below run outside CI, and their results are recorded in
`doc/design_notes.rst`.

| Command | What it does |
|---|---|
| `make budget` | the ring's need for 10 MHz (`make ring-need`), the bias chain's delivery (`make chain`) and the predicted frequency error at the ten corner points |
| `make trip` | the supply at which bias_ok rises on a 20 us ramp, at every corner |
| `make fixed-compare` | the clock with the bias tuning and with vctrl held at its typical value, at the ten points |
| `make crossings` | the bias chain and the clock at the crossings of the passive and transistor corners |
| `make crossing-seeds` | the clock with 20 mismatch samples at slow_cold and fast_hot |
| `make ring-sweep`, `make startup-check` | the ring alone against vctrl, supply and heat, and the start-up with en tied to vdd |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `clkgen.sp`, which connects them |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice benches of the whole macro and of the drawn blocks |
| `characterisation/` | the budget, trip, crossing and fixed-bias benches and configurations, run by make targets outside CI |
| `clkgen/` | the period, dead-time, wake-up, stop, glitch and ramp measurement |
| `scripts/` | synthesis of the sequencer, the layout scripts of the drawn blocks, their pictures and the rule measurement |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | measurement and rule-script tests, their synthetic cases and the planted faults |
| `doc/` | design review, design notes and the layout pictures |
