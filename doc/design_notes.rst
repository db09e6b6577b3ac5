Design notes
============

Each entry is a failure met while the macro was designed, with its cause and its fix. Figures name
the run that gave them.

Sequencer never reset in co-simulation
--------------------------------------

In the first clock run at fast_hot (``signoff sim signoff/clkgen.toml clock --corner fast_hot``),
ready never rose although bias_ok rose at 99 ns and clk ran from 109 ns. bias_ok is low from time
zero, and Icarus sees no falling edge on a reset input that starts low, so the flops stayed unknown.
At typ the first clk edge came before bias_ok rose, so the clocked branch of the reset cleared the
flops and hid the fault. The kit flops reset on the level of RESET_B, so the silicon was never at
fault. The co-simulation view now holds the logic's reset input high for the first nanosecond, and
the reset input falls with bias_ok still low. A smoke run with no clk edge before bias_ok rises
(clk from 125 ns, bias_ok at 100 ns) failed before the fix and passes after it.

Rail device of the ring stage dumped charge into the output
-----------------------------------------------------------

The first ring stage had the starving PMOS between vdd and the inverter's pull-up, as the block plan
draws it. In hand runs at tt, 1.2 V, 27 C the rail node charged to vdd while the output was low, and at
each rising edge its channel charge jumped the output from 0 to 0.43 V. The ring ran at 28 to 31 MHz
whatever the length of the rail device (2, 6 and 8 um), so no rail device could be made large enough
for matching. The starving PMOS now sits between the pull-up and the output. Its channel is cut off
while the output is low, and the frequency follows the rail current (3.0 MHz at vctrl = 0.3 V to
17.2 MHz at 0.7 V, ``make ring-sweep``).

Operating point in sleep did not converge at -40 C
--------------------------------------------------

In the first full sign-off run (``signoff run signoff/clkgen.toml``), the clock bench at slow_cold,
1.32 V stopped with "Transient op failed, timestep too small". In sleep most bias nodes sit between
two devices that are both off, and at -40 C their leakage is too small for the operating-point
solver. Every bench of the whole macro now ramps the supply from zero in 10 ns and starts the
transient with ``uic``. The macro then powers up in sleep, as it does on silicon when en is low.

Power-down current over the limit at fast_hot
---------------------------------------------

The first sleep run read 1,099 nA at fast_hot against the 1,000 nA limit. A breakdown by block, with
a 0 V meter in each block's supply, gave: sequencer cells 529 nA, monitor 228 nA, powerdown 193 nA,
non-overlap generator 81 nA, ring 47 nA, scaler 21 nA. In the monitor, vgp is pulled to vdd in sleep,
so the diode NMOS is on and the single source switch carried 208 nA of subthreshold current. The
switch is now a stack of two devices, and the next full run read 953 nA. That was still over the
0.7 uA at which the power-down budget calls for its fallback, so the powerdown block now holds a
stacked PMOS header that cuts the sequencer's supply (vdd_logic) in sleep, with run and ready clamped
low while the cells have no supply, and a small NMOS that holds vdd_logic at vss. The sequencer stays
reset by bias_ok until well after the header has turned on. With the header the sleep bench reads
498 nA at fast_hot, 15 nA at typ and 4 nA at slow_cold (``signoff sim signoff/clkgen.toml sleep
--corner <corner>``), under 0.7 uA, so the phase drivers stay on vdd. At typ the active current is
58.0 uA and the wake time 0.98 us, as before the header.

The first sleep run with the header stopped at fast_hot with "Timestep too small" at 100 ns, as
bias_ok fell, with a 5 ns step limit. With the step limit at 2 ns (or 1 ns) the run completes; the
sleep bench now steps at most 2 ns.

Active current averaged from the wrong threshold
------------------------------------------------

The active bench took its half-supply threshold from the tenth point of the record, taken during the
supply ramp, so the threshold was 0.06 V and ready seemed to rise at 0.75 ns. The bench now takes the
threshold from the last point of the record, and ready rises at 1.07 us at typ. The active figure
moved from 58.04 to 57.99 uA, because the averaging window is still ten whole periods.

Scaler gain lost in a triode common-source device
-------------------------------------------------

The compensation did not work in the first cut. At typ the clock runs at 10.14 MHz, but over supply
it moves from 8.34 MHz (1.08 V) to 12.09 MHz (1.32 V), and over the corners from 6.48 MHz (slow_hot,
1.08 V) to 16.57 MHz (fast_cold, 1.32 V). With vctrl held at its typical value (row freq_fixed) the
spread is 7.42 to 14.73 MHz, so the tuned bias is worse than a fixed one. ``make bias-sweep`` shows the
cause. The common-source device of the scaler is in triode at nine of ten corner points (its
drain-source voltage is 90 to 300 mV under its saturation voltage), so the scaler's small-signal gain
from vmon to vctrl is only -0.06 to -0.82 V/V where about -1.5 was meant. The supply slope of vctrl is
therefore +0.29 to +0.39 V/V, where the ring alone at a fixed bias current needs about -0.1 V/V
(it runs 5% faster from 1.08 to 1.32 V at vctrl = 0.5 V). The monitor's own supply slope is 0.66 to
0.78 V/V.

Scratch sweeps of the monitor and scaler outside the project, against the vctrl that the ring needs
for 10 MHz at each corner (from runs of the ring with vctrl held), gave these findings for the next
step:

- The vctrl needed for 10 MHz is 0.50 V at typ, 0.53 V at slow_cold, 0.61 V at slow_hot, 0.43 V at
  fast_cold and fast_hot (each at the corner's own supply).
- The monitor's process signal is small against its supply and temperature signals. With L = 2 um,
  vmon moves by 56 mV from tt to ff at 27 C, by 106 mV from -40 to 125 C, and by 0.72 V/V with
  supply. Shorter or longer devices change the ratio of process to supply by at most 25%.
- The monitor reads heat as a fast process (its thresholds fall), while the ring slows when hot, so
  the inverted monitor voltage moves vctrl the wrong way with temperature. Long, narrow monitor
  devices near their zero-temperature-coefficient current cut the temperature signal to about a
  quarter and keep the process signal.
- With only c = 1 (load from vdd), a process gain large enough for the fast and slow corners gives a
  supply slope of -0.5 V/V or worse. A load that returns to a tap near 0.7 vdd is needed, and the
  common-source device must stay saturated, which bounds the voltage on R_S.

Run time
--------

One clock run at slow_cold, 1.08 V took 70 s of one core and one startup run at slow_cold took 86 s
(ngspice on the decks that ``signoff run signoff/clkgen.toml`` wrote, timed with ``/usr/bin/time``).
A whole sign-off run holds about 67 such runs, so it needs about 90 core-minutes: about 15 minutes on
8 cores and about 45 minutes on 2. Measured later, with the sequencer's header and the 4 us wake
record, a whole ``signoff run signoff/clkgen.toml`` on this 8-thread machine took 35 minutes and 235
CPU-minutes, since each ngspice run takes three to five times longer when eight run at once. The
extracted core will add the clock bench's 31 runs (1 typical, 10 corner and 20 mismatch) with the
extracted ring and non-overlap generator, each longer than a schematic run by the extracted
parasitics; that budget is not measured yet.

``.ci/run`` on a clean clone of commit 26a0410 with an empty HOME, held to two cores with
``taskset -c 0,1``, took 107 minutes (190 CPU-minutes): 82 minutes for the sign-off rows, 25 for the
two planted-fault reruns, and the rest for installing and the measurement tests. That leaves 13
minutes of the 120-minute budget, so the extracted core's runs need time found elsewhere, for
example by running the fault that cannot yet show at fast_cold only where its row is met. The transient step is capped at 0.2 ns and each record ends a few
periods after the figures that it gives, and no row was shortened for time.

Compensation evidence
---------------------

These are the recorded results of the characterisation targets. They are not sign-off runs, and each
names the command that gave it.

The ring alone (``make ring-sweep``), at tt with vctrl held through 10 kOhm:

.. list-table::
   :header-rows: 1

   * - Condition
     - Frequency (MHz)
     - Ring and bias current (uA)
   * - vctrl 0.3 / 0.4 / 0.5 / 0.6 / 0.7 V at 1.2 V, 27 C
     - 3.00 / 6.22 / 9.91 / 13.66 / 17.23
     - 1.10 / 2.09 / 3.61 / 5.61 / 8.03
   * - vctrl 0.5 V at 1.08 / 1.2 / 1.32 V
     - 9.66 / 9.91 / 10.16
     - 3.25 / 3.61 / 4.08
   * - vctrl 0.5 V at -40 / 27 / 125 C
     - 10.77 / 9.91 / 9.38
     - 3.86 / 3.61 / 3.61

With the bias current held, the ring runs 5% faster from 1.08 to 1.32 V and 13% slower from -40 to
125 C, so vctrl must fall slightly with supply and rise with heat. With vbp held at 0.658 V instead,
the rail devices' gate drive follows the supply and the ring runs 9.92 MHz at 1.2 V and 16.8 MHz at
1.32 V, which is why the bias is set by a current and not by a voltage.

The monitor and scaler (``make bias-sweep``). Gains are small-signal, from 10 mV steps. The scaler
gain is the change of vctrl for a change of its input, and c is 1 because R_L returns to vdd.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - vmon (V)
     - vctrl (V)
     - Monitor slope (V/V)
     - Scaler gain (V/V)
     - vctrl slope (V/V)
     - Common-source margin (mV)
   * - typ, 1.08 V
     - 0.335
     - 0.464
     - 0.70
     - -0.22
     - +0.34
     - -125
   * - typ, 1.32 V
     - 0.508
     - 0.550
     - 0.74
     - -0.10
     - +0.37
     - -192
   * - slow_cold, 1.08 V
     - 0.238
     - 0.522
     - 0.70
     - -0.82
     - +0.12
     - +26
   * - slow_hot, 1.08 V
     - 0.356
     - 0.464
     - 0.66
     - -0.15
     - +0.37
     - -176
   * - fast_cold, 1.32 V
     - 0.534
     - 0.545
     - 0.78
     - -0.10
     - +0.37
     - -183
   * - fast_hot, 1.32 V
     - 0.624
     - 0.550
     - 0.72
     - -0.06
     - +0.39
     - -297

The designed k = (R_O/R_D)(R_L/R_S) is 1.49, but the common-source device leaves saturation, so the
chain's gain from the monitor's sum of thresholds to vctrl is only 0.04 to 0.6. The mirror and the
follower keep more than 470 mV of margin at every point.

The crossings of the passive corners (``make crossings``), with the clock bench:

.. list-table::
   :header-rows: 1

   * - Crossing
     - vctrl (V)
     - Frequency (MHz)
     - Dead time 12 (ns)
   * - ss, bcs, 1.08 V, -40 C
     - 0.537
     - 10.21
     - 3.83
   * - ss, bcs, 1.08 V, 125 C
     - 0.473
     - 6.70
     - 5.47
   * - ff, wcs, 1.32 V, -40 C
     - 0.541
     - 16.38
     - 2.22
   * - ff, wcs, 1.32 V, 125 C
     - 0.545
     - 13.34
     - 2.59

The crossings land close to the locked corners (slow_cold 9.51, slow_hot 6.48, fast_cold 16.58 and
fast_hot 13.48 MHz at the same supplies), so the resistor ratios hold their values over the resistor
corners. The misses come from the gain and the temperature sign above, not from the resistors.

Ring not held at power-up with en tied to vdd
---------------------------------------------

With en tied to vdd, sleep never rises, so the NAND of the ring's first stage never held the ring
before the supply came up, and all stages rose together from 0 V. A second reading of the plan
pointed out that device offsets could then launch three edges instead of one. ``make startup-check``
(five mismatch samples at typ with the 10 ns ramp, and a 0.2 us ramp at typ, slow_cold and fast_hot)
showed the fundamental mode in every run, before and after the fix, so no failing case was seen. The
first stage is now a NAND of n17, sleep_b and bias_ok, so it holds stage 1 high until the bias is
up, whatever en does. After the fix (``make startup-check``): 9.98 to 10.33 MHz over the five
samples at typ, and 10.13, 9.48 and 13.47 MHz with the 0.2 us ramp at typ, slow_cold and fast_hot
(the last is the frequency miss of row freq). The ring now starts when bias_ok rises, not when sleep
falls, and the typical wake time moved from 0.981 to 0.989 us (``signoff sim signoff/clkgen.toml wake
--corner typ``); the typical frequency moved from 10.14 to 10.13 MHz with the larger first stage.

Sequencer supply stalled the solver at the first clk edges
----------------------------------------------------------

After the first stage of the ring was held by bias_ok, the active bench at typ stopped with
"Timestep too small" at 725 ns (``signoff run signoff/clkgen.toml``), at a falling clk edge, while
vdd_logic behind the header sagged to 1.18 V: the header's only load capacitance was the 20 fF wire
estimate, so each flop's switching current pulled the cut supply down. The powerdown block now holds
about 0.4 pF (16 um square) of MIM decoupling on vdd_logic. The run then completes, with vdd_logic at 1.10 V at its
lowest, when run and ready rise at 1.07 us, and the active current is 58.0 uA (``signoff sim
signoff/clkgen.toml active --corner typ``). The sleep bench reads 497 nA at fast_hot with the
decoupling.

Wake bench too short at slow_hot
--------------------------------

The same full run gave no wake figure at slow_hot: the 3.6 us record held 11 periods after ready,
and the measurement needs 12. At slow_hot the ring runs at 6.47 MHz, and ready comes ten clk periods
after bias_ok (two for the synchronizer and eight for the count), so the wake time cannot be under
1.55 us there until the frequency row is met. The record is now 4 us long, and the wake row reads
1.595 us at slow_hot (``signoff sim signoff/clkgen.toml wake --corner slow_hot``), a miss that follows
the frequency miss. At power-up with en low, bias_ok is high for the first 137 ns, until the small sink
discharges the copy node, and the sleep latch then holds sleep until bias_ok has fallen; an en that
rises earlier than that waits for it.
