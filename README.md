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
          │  hold = sleep or not ready ────────┐     │        │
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

The table is spec/table.md of the sign-off run `signoff run signoff/clkgen.toml` that `.ci/run` made
on a clean clone of commit a938781, 2026-12-26, which ended in SIGNOFF OPEN. The ring and the
non-overlap generator are simulated from their extracted layouts with the schematic monitor, scaler
and power-down block (the run notes the schematic blocks); signoff's status column calls such a
mixed netlist "schematic", and the rows of the logic and flow benches "configured". Every row that
is missed is listed, with its reason, in `signoff/pending`, and none is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency, typical corner | at least 8.5, at most 11.5 | 9.838 | MHz | typ | 9.838 | 9.838 | met on the schematic |
| Frequency, every corner at 1.08 and 1.32 V | at least 8.5, at most 11.5 | 11.277 | MHz | fast_cold vdd=1.08 | 8.7385 | 11.277 | met on the schematic |
| Frequency within 10%, every corner at 1.08 and 1.32 V | at least 9, at most 11 | 11.277 | MHz | fast_cold vdd=1.08 | 8.7385 | 11.277 | missed on the schematic (stretch) |
| Frequency, mismatch at the typical corner | at least 8.5, at most 11.5 | 9.4078 | MHz | typ sample 8 | 9.4078 | 10.162 | met on the schematic |
| Dead time, phi1 falling to phi2 rising | at least 2.5, at most 6 | 3.1303 | ns | fast_hot vdd=1.32 | 3.1303 | 4.5211 | met on the schematic |
| Dead time, phi2 falling to phi1 rising | at least 2.5, at most 6 | 3.3345 | ns | fast_hot vdd=1.32 | 3.3345 | 4.8049 | met on the schematic |
| Dead time phi1 to phi2, mismatch at the typical corner | at least 2.5, at most 6 | 3.4984 | ns | typ sample 6 | 3.4984 | 3.8022 | met on the schematic |
| Dead time phi2 to phi1, mismatch at the typical corner | at least 2.5, at most 6 | 3.863 | ns | typ sample 6 | 3.863 | 4.1609 | met on the schematic |
| Wake-up, enable to ready with settled frequency | at most 1.5 | 1.2096 | us | slow_cold | 0.79503 | 1.2096 | met on the schematic |
| Frequency after a supply ramp with enable high | at least 8.5, at most 11.5 | 11.392 | MHz | fast_hot | 8.7429 | 11.392 | met on the schematic |
| Power-down supply current, 125 C fast corner | at most 1000 | 870.15 | nA | fast_hot | 870.15 | 870.15 | met on the schematic |
| Power-down supply current within 100 nA, 125 C fast corner | at most 100 | 870.15 | nA | fast_hot | 870.15 | 870.15 | missed on the schematic (stretch) |
| Active supply current, 1.2 V and 27 C, 200 fF on each phase | at most 120 | 53.793 | uA | typ | 53.793 | 53.793 | met on the schematic |
| Model frequency against transistors | at most 2 | 0.1655 | % | fast_hot | 0.0862 | 0.1655 | met on the schematic |
| Sequencer bench failures | at most 0 | 0 |  | typ | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 | 0.7085 | ns | typ | 0.7085 | 0.7085 | met |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 | 0.1349 | ns | typ | 0.1349 | 0.1349 | met |
| Sequencer routing violations | at most 0 | 0 |  | typ | 0 | 0 | met |
| Wake-up after a 10 or 20 ns dip of en late in the count, valid phases only | at most 1.5 | 0.79497 | us | fast_hot dip_width=10n | 0.089447 | 0.79497 | met on the schematic |
| Wake-up when en rises again just after the stop, valid phases only | at most 1.5 | 1.2086 | us | slow_cold | 0.79469 | 1.2086 | met on the schematic |
| Narrowest phase pulse through a stop, against the median pulse | at least 90 | 99.843 | % | typ stop_at=1.95u | 99.843 | 99.845 | met on the schematic |
| Periods from en falling to ready falling | at most 4 | 3.9914 |  | typ stop_at=1.925u | 3.237 | 3.9914 | met on the schematic |
| Falls of ready after a 5 ns low pulse of en across a clk edge | at most 0 | 0 |  | typ glitch_lead=2.5n | 0 | 0 | met on the schematic |
| Narrowest phase pulse through a 5 ns low pulse of en, against the median pulse | at least 90 | 99.839 | % | typ glitch_lead=2.5n | 99.839 | 99.839 | met on the schematic |
| Model frequency, typical corner | at least 8.5, at most 11.5 | 9.829 | MHz | typ | 9.829 | 9.829 | met on the schematic |
| Model sleep and wake cycles with an overlap, a runt phase, a dead time outside 2.5 to 6 ns or a wake-up over 1.5 us | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Rises of ready on a 20 us supply ramp with en tied to vdd | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Supply when ready rises on a 20 us supply ramp with en tied to vdd | at least 1 | 0.74123 | V | typ | 0.74123 | 0.74123 | missed on the schematic |
| Dead time, phi1 falling to phi2 rising, after ready on a 20 us supply ramp | at least 2.5, at most 6 | 6.003 | ns | typ | 3.5986 | 6.003 | missed on the schematic |
| Dead time, phi2 falling to phi1 rising, after ready on a 20 us supply ramp | at least 2.5, at most 6 | 6.272 | ns | typ | 3.9395 | 6.272 | missed on the schematic |
| Dead time, phi1 falling to phi2 rising, typical corner | at least 2.5, at most 6 | 3.6265 | ns | typ | 3.6265 | 3.632 | met on the schematic |

The drawn blocks have their own configurations. `signoff run signoff/nonoverlap.toml` ends in SIGNOFF
PASS (zero DRC errors, LVS match, both dead times within 2.5 to 6 ns at the ten points), and
`signoff run signoff/ring.toml` ends in SIGNOFF PASS too (zero DRC errors, LVS match, the frequency
row met, the dropped vbp via caught), in the same run. The ring's diode sits among the stages, in
their well beside their rail devices.

The bias tuning narrows the corner spread of the clock from 7.09 to 12.59 MHz with vctrl held at its
typical value to 8.74 to 11.28 MHz (`make monitor-share` on commit a938781, on the drawn core at the
five corners and both supply ends). The monitor carries most of the process and heat corrections
and cancels the supply signal of the scaler's tap: with vmon held at its typical value the clock
spans 6.38 to 14.23 MHz. The ring's own node load, a PMOS gate on each stage, takes a further part
of the process spread, so the tuned clock spans 1.29 from its slowest to its fastest point, inside
the 1.35 that ±15% allows. The design notes give the budget at the ten locked points and the eight
crossings of the passive corners, ten recorded attempts and the analysis. Seven of the eight
crossings run inside 8.5 to 11.5 MHz, and ff with wcs passives at -40 C, 1.32 V runs at 7.34 MHz
(`make crossings`, listed in `signoff/pending`). At the skewed transistor corners (sf and fs), which
are not sign-off corners, the clock leaves 8.5 to 11.5 MHz, slow at fs and fast at sf, most at
-40 C. Forty mismatch samples at slow_cold and fast_hot run at 8.82 to 11.49 MHz
(`make crossing-seeds`), and twenty mismatch samples of the wake-up at slow_cold lie within 1.17 to
1.27 us (`make wake-seeds`), all on commit a938781.

bias_ok, the sequencer's reset, rises only when a copy of the monitor current exceeds a sink, so it
acts as a brown-out trip that follows the thresholds rather than a fixed voltage. On a 20 us ramp
(`make trip`) it trips at 0.93 V at slow_cold, 0.68 V at typ and 0.30 V at fast_hot. Ready at 1.0 V or
more on the typical ramp needs a trip that spreads 70 mV or less between typ and slow_cold, which a
trip that follows the thresholds cannot give (design notes, "Brown-out trip").

The real-number model (`model/clkgen_model.sv`) takes its parameters from block runs at each corner
and is compared with a transistor clock run of the whole macro at the same corner (bench `model`).
It agrees with the transistors within 0.09 to 0.17% over the five corners (row
model_agreement, limit 2%), and its thousand sleep and wake cycles at typ have no fault. The sequencer's self-checking testbench and its reset test in Icarus (bench `logic`) and the
stock OpenROAD flow of the sequencer (bench `flow`, `flow/`) run in the same sign-off run, and the
sleep and active benches simulate the flow's routed netlist. The datasheet, `doc/datasheet.rst`, is
the user guide of the macro.

![Ring oscillator layout](doc/ring.png)

![Non-overlap generator layout](doc/nonoverlap.png)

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
| `make logic` | runs the sequencer's self-checking testbench and its reset test in Icarus |
| `make flow-figures` | runs the OpenROAD flow on the sequencer (only when its sources changed) and prints its slacks and routing violations |

`make rtl` builds the sequencer's co-simulation model and, through the flow, its routed cell netlist,
which the sleep and active benches simulate.
The characterisation targets below run outside CI, and their results are recorded in
`doc/design_notes.rst`.

| Command | What it does |
|---|---|
| `make budget` | the ring's need for 10 MHz on the drawn ring (`make ring-need`), the bias chain's delivery (`make chain`), and the predicted frequency error with its mismatch sigma at the ten locked points and the eight crossings |
| `make chain` | the bias chain's operating point at the same eighteen points, with vmon, vctrl, the delivered current, the saturation margin of every chain device and the rail current's sensitivity to its threshold |
| `make trip` | the supply at which bias_ok rises on a 20 us ramp, at every corner |
| `make fixed-compare` | the clock with the bias tuning and with vctrl held at its typical value, at the ten points |
| `make monitor-share` | the clock with the bias tuning, with vctrl held and with vmon held at their typical values, at the ten points, into `build/budget/monitor_share.log` |
| `make crossings` | the clock on the drawn core at the crossings of the passive and transistor corners |
| `make crossing-seeds` | the clock with 20 mismatch samples at slow_cold and fast_hot |
| `make wake-seeds` | the wake-up with 20 mismatch samples at slow_cold, the corner with the longest wake-up |
| `make ring-sweep`, `make startup-check` | the ring alone against vctrl, supply and heat, and the start-up with en tied to vdd |
| `make temp-sweep` | the clock with the bias tuning and with vctrl held, at tt, ss and ff over five temperatures |
| `make datasheet-plots` | the datasheet's curves in `doc/`, from the sign-off run, the temperature sweep and the wake record (needs matplotlib, from `requirements.txt`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `clkgen.sp`, which connects them |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number model of the macro and its testbench |
| `flow/` | the OpenROAD flow settings, constraints and power grid of the sequencer |
| `benches/` | ngspice benches of the whole macro, of the drawn blocks and of the model's parameters, and the sequencer's testbenches |
| `characterisation/` | the budget, trip, crossing and fixed-bias benches and configurations, run by make targets outside CI |
| `clkgen/` | the period, dead-time, wake-up, stop, glitch and ramp measurement |
| `scripts/` | the model bench, the flow and logic benches, the cell netlist of the sequencer, the layout scripts of the drawn blocks, their pictures, the rule measurement and the datasheet's curves |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | measurement and rule-script tests, their synthetic cases and the planted faults |
| `doc/` | the datasheet, design review, design notes and the pictures |
