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
spread is 7.42 to 14.73 MHz, so the tuned bias is worse than a fixed one. ``make bias-sweep`` of the first cut showed the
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

Compensation evidence of the first cut
--------------------------------------

These are the recorded results of the characterisation targets of the first cut. They are not
sign-off runs, and each names the command that gave it. The bias bench and ``make bias-sweep`` of
the first cut have since been replaced by ``make chain``, and ``make ring-sweep`` now runs from
``characterisation/budget.toml``.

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

The monitor and scaler (``make bias-sweep`` of the first cut). Gains are small-signal, from 10 mV steps. The scaler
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
Compensation budget
-------------------

The bias tuning of the first cut made the corner spread worse than a fixed bias (see "Scaler gain
lost in a triode common-source device" above), so the chain was redesigned from a budget, block by
block, before any whole-macro run. Two characterisation targets give it:

- ``make ring-need`` runs the drawn ring and non-overlap generator, extracted, with the bias NMOS
  held off and an ideal current drawn from vbp (a characterisation device only), stepping the
  current and measuring four periods at each level, and prints the diode current for 10 MHz and
  d ln f / d ln I.
- ``make chain`` runs the schematic monitor, scaler and ring bias branch at their operating point
  and prints vmon, vctrl, the delivered current and the saturation margin of every chain device (the
  monitor's sense PMOS, sense NMOS and mirror, the follower, the common-source device, the bias NMOS
  and the diode). It then shifts the threshold of each chain device by 1 mV in turn (``alter`` of
  the kit's delvto) and prints the change of a replica rail device's current, in %/mV.

Both run at eighteen points: the five locked corners and the four crossings of the passive corners
(ss with bcs, ff with wcs, at -40 and 125 C), each at 1.08 and 1.32 V. ``make budget`` runs both and
prints at each point the predicted frequency error, (I_delivered / I_needed)^(d ln f / d ln I) - 1,
the least saturation margin with its device, and the frequency sigma of the chain's offsets: each
device's sensitivity times its threshold sigma from the kit's mismatch constants (3.9 mV um for
NMOS and 2.2 mV um for PMOS over the square root of its gate area), summed in quadrature and taken
to frequency through the slope. The attempts 1 to 4 below ran at the ten locked points only, on the
schematic ring.

Attempt 1, a strong pull-up and 0.8/1.6 um rail devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring stage took a strong 1/0.13 um pull-up switch, a 0.15/0.6 um pull-down and a 1/1 um PMOS
gate as node load, with the diode made of four rail devices (3.2/1.6 um) so the mirror ratio holds
over process and heat. Its need (``make ring-need`` on that netlist):

.. list-table::
   :header-rows: 1

   * - Corner
     - Need at 1.08 / 1.32 V (uA)
     - d ln f / d ln I
   * - typ
     - 7.81 / 8.10
     - 0.72
   * - slow_cold
     - 8.47 / 9.28
     - 0.76 to 0.79
   * - slow_hot
     - 8.76 / 9.26
     - 0.69
   * - fast_cold
     - 6.90 / 7.21
     - 0.73 to 0.75
   * - fast_hot
     - 6.82 / 7.52
     - 0.69 to 0.70

The need is flat with heat and 1.26 times larger at ss than at ff. The bias branch could not
deliver it: at 8.5 uA the diode leaves vbp near 0.33 V at slow_cold, 1.08 V, so a sweep of twelve
bias NMOS sizes with 0 to 45 kOhm of degeneration kept at most 60 mV of saturation margin at the
slow corners, and none with degeneration kept any. A population search over 21 sizes of the whole
chain (monitor, follower, common-source stage, tap, bias branch) stalled at -36 to +31% predicted.
The headroom, not the fit, was the limit.

Attempt 2, wider rail devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rail devices of 3.2/1.6 um lower the diode's source-gate voltage by about 0.1 V at slow_cold (0.553
against about 0.66 V at 2.1 uA, from a DC run of the single devices), but their drain junctions
loaded every node: the need rose to 8.9 uA at typ and 10.5 to 11 uA at ss, a spread of 1.41 from ff
to ss. The attempt was dropped before the sweep finished.

Attempt 3, rail devices of 1.6/0.8 um, and a chain fitted to the need
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A W/L of 2 at the same 1.3 um2 lowers the source-gate voltage as much as the wide device (0.561 V)
without the junction load. The ring's need (``make ring-need``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Need at 1.08 / 1.32 V (uA)
     - d ln f / d ln I
   * - typ
     - 6.96 / 7.47
     - 0.77
   * - slow_cold
     - 7.57 / 8.40
     - 0.80 to 0.85
   * - slow_hot
     - 7.59 / 8.37
     - 0.75 to 0.77
   * - fast_cold
     - 6.28 / 6.68
     - 0.77 to 0.78
   * - fast_hot
     - 6.28 / 7.01
     - 0.72 to 0.73

The need is flat with heat, 1.20 times larger at ss than at ff, and rises 7 to 11% from 1.08 to
1.32 V. A constant current would give about -11 to +12%. The bias NMOS now keeps 130 mV or more
with up to 10 kOhm of degeneration. The chain was sized by a population search whose inner step
fits c and R_L to the need exactly. With an ideal tap it reached -20 to +21%; with the tap as an
rppd divider and R_L in rsil it reached -24 to +23%, and the netlist built from it gave -13.7 to
+34.3% (``make budget``), because the search held the common-source drain at a fixed voltage.

Attempt 4, the same ring, searched on the full chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search was then run on a model of the whole chain with every switch, which agrees with the
netlist within 1 mV on vctrl and 1% on the bias current. The best set at margins of 110 mV gave
-21.9 to +18.6% (``make budget``) and, run as a whole macro (``signoff sim signoff/clkgen.toml clock
--corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0`` on the schematic core), 7.82 MHz at slow_hot, 1.08 V to 11.86 MHz at fast_cold, 1.32 V. A sweep
of R_L and c about it showed that more gain narrows the spread until the common-source margin
falls under 100 mV, and a last search from that edge gave the present chain:

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Need (uA)
     - Delivered (uA)
     - vctrl (V)
     - Predicted error
     - Least margin (mV)
   * - typ, 1.08 / 1.32 V
     - 6.96 / 7.47
     - 6.60 / 6.99
     - 0.496 / 0.504
     - -4.1 / -4.9%
     - 176 / 229
   * - slow_cold, 1.08 / 1.32 V
     - 7.57 / 8.40
     - 6.59 / 6.97
     - 0.555 / 0.562
     - -11.1 / -13.9%
     - 127 / 328
   * - slow_hot, 1.08 / 1.32 V
     - 7.59 / 8.37
     - 6.04 / 6.80
     - 0.512 / 0.537
     - -16.2 / -14.4%
     - 116 / 247
   * - fast_cold, 1.08 / 1.32 V
     - 6.28 / 6.68
     - 7.58 / 7.56
     - 0.483 / 0.477
     - +15.5 / +10.1%
     - 221 / 205
   * - fast_hot, 1.08 / 1.32 V
     - 6.28 / 7.01
     - 7.52 / 8.33
     - 0.464 / 0.487
     - +13.9 / +13.3%
     - 192 / 169

This is ``make budget`` on the netlists with the bias NMOS at 4.6/4.2 um; it now stands at
5.1/4.2 um, about 2% more current (below). The predicted error is -16.2 to +15.5%, over the ±12%
at which the architecture (section Compensation) runs the whole macro. The macro was run anyway, because three recorded attempts
had not closed the gap and the drawn core had to be judged.

Frequency row still missed after four attempts
----------------------------------------------

On the drawn core (``signoff sim signoff/clkgen.toml clock wake startup --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0``,
with the extracted ring and non-overlap generator and the schematic bias blocks) the clock runs at
8.31 MHz at slow_hot, 1.08 V, 8.47 MHz at slow_hot, 1.32 V, 8.52 MHz at slow_cold, 1.32 V,
9.45 to 9.61 MHz at typ and 10.98 to 11.53 MHz at the fast corners. The row misses by 2.3% at
slow_hot, 1.08 V and by 0.2% at fast_cold, 1.08 V. The ratio of the fastest to the slowest point is
1.39, while the row allows 1.35, so no single shift of the bias current closes both ends. The
extracted core runs about 5% slower than the schematic without wire loads (9.60 against 10.1 MHz at
typ, 1.08 V), which the bias NMOS width (4.6 to 5.1 um) takes back.

The analysis behind the miss:

- The ring's need spans 6.28 to 8.40 uA (1.34 times), and the chain must supply a current that is
  1.2 times larger at ss than at ff. The bias NMOS alone, at a fixed vctrl, gives 1.5 to 2 times
  more current at ff than at ss, so the chain has to undo that and then add the ring's own spread.
- The monitor's process signal is small against its heat and supply signals, as in the first cut.
  Every search that raised vmon (R_O/R_D from 0.5 to 6) widened the spread, because the monitor's
  heat signal grew with it. The searches settled on vmon of 30 to 110 mV and took most of the
  process signal from the short common-source NMOS, whose threshold the PMOS follower's threshold
  partly cancels.
- More common-source gain narrows the spread (29.7% at 1.2 times R_L against 40.5%) until the
  common-source margin falls under 100 mV, so the margin rule sets the last few percent.
- At the resistor crossings the same chain lands within ±12% (ss with bcs, ff with wcs), against
  -16 to +16% at the locked corners, because R_B and R_S carry the resistor corner into the current
  in the direction that the locked corners, which pair wcs with ss, do not want.

The open routes are a bias branch whose current does not follow its own resistor (R_B near zero, at
the cost of its heat slope), a follower whose threshold does not cancel the common-source
device's, and a ring need with a smaller ss to ff spread. The row stays in ``signoff/pending`` with
these figures.

Wake-up counted from the first sample
-------------------------------------

The sequencer first let the enable pass its two-flop synchroniser and then counted eight more clk
edges, so ready rose about ten periods after the edge that first sampled en, and the wake-up at
slow_cold read 1.479 us against the 1.5 us limit. It now counts the eight cycles from that edge,
the synchroniser's two among them, and raises ready right after the eighth (LAST_COUNT is 5). run
still rises with the first synchronised sample, at the third edge, and the stop still needs two
successive low samples. The logic bench, the reset test and the cell-netlist smoke run pass, and the
count-of-seven fault gives 2,158 failures in the logic bench. The flow gives 0.709 ns of setup and
0.135 ns of hold slack with no violation.

On the drawn core (``signoff sim signoff/clkgen.toml wake --corner slow_cold,slow_hot,typ``) the
wake-up is 1.261 us at slow_cold, 1.212 us at slow_hot and 0.991 us at typ. The time that the period
does not set is 1.261 - 8 x 0.1154 = 0.34 us at slow_cold, over the 0.2 us that the wake budget
gives the bias start.

On the 20 us supply ramp with en tied to vdd, ready now rises two periods sooner, at 0.741 V at typ
(``.ci/run`` of commit 3d80502), where the ring and the delay cells still run slow, so the first
periods after ready carry 6.18 ns of dead time from phi1 to phi2 and 6.35 ns from phi2 to phi1.
Row ramp_dead12, met at 5.94 ns with the longer count, now misses with ramp_dead21. Both follow
from the trip that lets ready rise below 1.0 V (section "Brown-out trip"), and both are listed in
``signoff/pending`` until the brown-out detector is keyed to what makes the phases invalid.

``make wake-seeds`` (20 mismatch samples at slow_cold, commit 3d80502) gives
1.197 to 1.325 us, every sample within 1.35 us, with the samples' clock at 8.11 to 9.24 MHz.
With the ring's node load doubled (commit a938781) it gives 1.171 to 1.271 us, with the samples'
clock at 8.82 to 9.63 MHz.

Quarter-size bias_ok copy delayed the wake-up
---------------------------------------------

The bias_ok copy on vgp is a full copy of the sense PMOS (12.8/13.8 um, two fingers), so it doubles
the monitor's gate on vgp. A copy of a quarter of its width with the 0.15/40 um sink stacked four
times kept the trip within 11 mV (``make trip``: 0.674 V at typ, 0.939 V at slow_cold), but the
wake-up at slow_cold rose to 1.456 us (``signoff sim signoff/clkgen.toml wake --corner slow_cold``).
At slow_cold, 1.08 V the copy only just exceeds its sink, and the node it charges then moves on a
quarter of the difference current, so bias_ok rose later than vgp settled sooner. The full copy is
back. A start-up pull-down on vgp that bias_ok releases is the lever left for the bias start, and it
was not tried.

The monitor's share of the correction
------------------------------------

``make monitor-share`` (commit 3d80502, drawn core) runs the clock three ways at the ten points:
tuned, with vctrl held at its typical value (0.504 V), and with vmon held at its typical value
(69.7 mV, from the chain bench at typ, 1.2 V), so that the scaler still tracks process, heat and
supply with its own devices and the tap but the monitor no longer does.

.. list-table::
   :header-rows: 1

   * - Span
     - vctrl held
     - vmon held
     - Tuned
   * - Process, ff over ss, 1.08 V, -40 / 125 C
     - 1.76 / 1.54
     - 1.73 / 1.53
     - 1.32 / 1.36
   * - Process, ff over ss, 1.32 V, -40 / 125 C
     - 1.78 / 1.52
     - 1.63 / 1.47
     - 1.29 / 1.33
   * - Heat, 125 over -40 C, 1.08 V, ss / ff
     - 1.15 / 1.01
     - 1.16 / 1.03
     - 0.95 / 0.98
   * - Supply, 1.32 over 1.08 V, typ
     - 0.97
     - 1.30
     - 0.99
   * - All ten points (MHz)
     - 6.71 to 12.38
     - 6.26 to 14.29
     - 8.22 to 11.41

The monitor carries most of each correction. The scaler's follower and common-source device take
only 0.03 to 0.15 off the process ratio, and nothing off the heat, while the monitor takes the
process ratio from about 1.7 to 1.3 and turns the 15% by which the ss ring slows when hot into a 5%
rise. The tap puts the supply into vctrl (the clock with vmon held moves 30% from 1.08 to 1.32 V),
and the monitor's own supply signal cancels it to within 1%. vmon is only 30 to 110 mV, but the
scaler's gain of about 4.5 carries it to vctrl.

After attempt 10 (``make monitor-share`` on commit a938781, vctrl held at 0.486 V and vmon at
87.2 mV, the chain bench's values at typ, 1.2 V):

.. list-table::
   :header-rows: 1

   * - Span
     - vctrl held
     - vmon held
     - Tuned
   * - Process, ff over ss, 1.08 V, -40 / 125 C
     - 1.67 / 1.47
     - 1.65 / 1.46
     - 1.22 / 1.29
   * - Process, ff over ss, 1.32 V, -40 / 125 C
     - 1.71 / 1.47
     - 1.55 / 1.41
     - 1.20 / 1.27
   * - Heat, 125 over -40 C, 1.08 V, ss / ff
     - 1.11 / 0.98
     - 1.20 / 1.06
     - 0.94 / 1.00
   * - Supply, 1.32 over 1.08 V, typ
     - 0.95
     - 1.31
     - 0.97
   * - All ten points (MHz)
     - 7.09 to 12.59
     - 6.38 to 14.23
     - 8.74 to 11.28

The doubled node load takes about 0.1 off the ring's own process ratio (1.67 against 1.76 with
vctrl held, -40 C), and the monitor still carries the rest of the process and heat corrections and
cancels the tap's supply signal. vmon is now 40 to 150 mV over the eighteen points, and the scaler's
gain R_L over R_S is 2.76.

Budget at eighteen points
-------------------------

``make budget`` on the landed chain (bias NMOS 5.1/4.2 um with R_B, R_D and R_S of two materials,
the tap in rppd), with the need of the drawn ring and the chain on the schematic, gives:

=============  =====  ========  =========  =======  ===================  ========
Point          vdd    Need uA   Given uA   Error    Least margin mV      Sigma f
=============  =====  ========  =========  =======  ===================  ========
typ            1.08   7.42      6.99       -4.6%    169 bias             3.1%
typ            1.32   7.98      7.40       -5.6%    229 common source    3.2%
slow_cold      1.08   8.13      6.95       -12.4%   121 bias             3.6%
slow_cold      1.32   8.97      7.34       -14.9%   328 common source    3.7%
slow_hot       1.08   8.17      6.43       -16.8%   107 bias             2.4%
slow_hot       1.32   9.01      7.23       -15.2%   247 common source    2.4%
fast_cold      1.08   6.66      7.99       +15.1%   215 bias             3.4%
fast_cold      1.32   7.08      7.97       +9.4%    205 common source    3.7%
fast_hot       1.08   6.68      8.00       +14.0%   136 sense NMOS       2.2%
fast_hot       1.32   7.46      8.85       +12.9%   169 common source    2.2%
ss, bcs, -40   1.08   8.13      9.07       +9.7%    79 bias              3.1%
ss, bcs, -40   1.32   8.97      10.41      +12.7%   269 bias             3.0%
ss, bcs, 125   1.08   8.17      8.20       +0.3%    61 bias              2.1%
ss, bcs, 125   1.32   9.01      9.75       +6.1%    234 bias             2.1%
ff, wcs, -40   1.08   6.66      5.55       -13.2%   217 common source    4.2%
ff, wcs, -40   1.32   7.08      4.83       -25.3%   127 common source    4.9%
ff, wcs, 125   1.08   6.68      5.92       -8.3%    134 sense NMOS       2.6%
ff, wcs, 125   1.32   7.46      6.10       -13.3%   88 common source     2.7%
=============  =====  ========  =========  =======  ===================  ========

The need at a crossing equals that of the locked corner with the same transistors and heat to three
or four digits, since nothing in the ring's path carries a passive corner. The predicted error runs
from -16.8 to +15.1% at the ten locked points and from -25.3 to +15.1% over all eighteen, and the
worst |error| + 3 sigma is 40% (ff with wcs, -40 C, 1.32 V). The common-source NMOS (2.4/0.51 um,
3.5 mV of threshold sigma) carries 85 to 87% of the current variance at every point. The bias NMOS
keeps only 61 and 79 mV of margin at ss with bcs, 1.08 V.

Attempts 5 to 9, one material per ratio and no R_B
--------------------------------------------------

The chain was searched again with its ratios in one material each (R_O and R_D in rppd, R_L, R_S
and the tap in rsil) and no resistor in the bias branch. A scratch model of the chain with every
switch ran the eighteen operating points and the 1 mV threshold shifts in ngspice, and a damped
Gauss-Newton search moved every size and resistor, weighing the locked points, the crossings, a
100 mV margin at every point, the frequency sigma at typ and the chain current. The search model was
checked against ``make chain`` on the netlist of attempt 9, and the predicted errors agree within
0.7 points.
Each line gives the predicted error with the drawn ring's need, the frequency sigma of the chain's
offsets, the least margin over the eighteen points, the chain current at typ (1.08 / 1.32 V) and the
rsil it holds. None of these chains was committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Locked points
     - Crossings
     - Sigma f, typ / locked worst
     - Least margin
     - Chain uA
     - rsil
   * - 5, the landed sizes in one material, bias NMOS 2/4.2 um
     - -26.1 to +14.1%
     - -33.1 to +20.4%
     - 4.7 / 5.9%
     - 108 mV
     - 39 / 50
     - 589 kOhm
   * - 6, searched with the crossings weighted
     - -20.3 to +11.4%
     - -26.2 to +17.8%
     - 5.1 / 6.6%
     - 103 mV
     - 40 / 51
     - 455 kOhm
   * - 7, searched with the locked points weighted
     - -13.8 to +14.8%
     - -37.3 to +23.0%
     - 4.2 / 5.7%
     - 74 mV
     - 43 / 55
     - 642 kOhm
   * - 8, as 7 with the follower in a well of its own on vfol
     - -13.6 to +13.4%
     - -25.0 to +25.2%
     - 5.3 / 7.4%
     - 73 mV
     - 35 / 46
     - 488 kOhm
   * - 9, as 8 with R_F in rppd and under 60 kOhm of rsil
     - -14.9 to +17.4%
     - -25.5 to +29.1%
     - 4.8 / 6.6%
     - 82 mV
     - 61 / 79
     - 55 kOhm

Attempts 5 to 8 kept the follower's load in rsil, 0.4 to 0.6 MOhm of it (60,000 to 90,000 squares),
which cannot be drawn. Attempt 9 is the drawable one: ``make chain`` on its netlist gave -15.3 to
+16.7% at the locked points, -25.9 to +28.2% at the crossings, 4.4 to 6.8% of frequency sigma at
the locked points, and at ss with bcs, 125 C, 1.08 V a bias NMOS with 46 mV of margin, where a
1 mV offset of the sense NMOS moved the current by tens of percent. It draws twice the landed
chain's current, because an rsil tap of 29 kOhm is what keeps the rsil under 60 kOhm.

What limits every one of them:

- The conversion from vctrl to current is the bias NMOS alone. At a fixed vctrl it gives about
  twice as much current at ff as at ss, and the ring needs 1.22 times more at ss, so vctrl must
  rise 110 to 170 mV from ff to ss. Only the threshold difference of the common-source NMOS and the
  follower PMOS, and the monitor's small vmon, carry a process signal into vctrl, so the gain R_L
  over R_S runs at 4 to 5 and multiplies the common-source device's offset.
- A short common-source device gives that signal through its threshold roll-off. A longer or
  larger one, which would have a quarter of the offset, loses the signal, and every search that
  bounded its length or its sigma ended at -16 to +20%.
- The resistor corner moves the follower's and the common-source device's currents by 1.33 times
  from bcs to wcs. Their gate-source voltages then move by about nVT ln 1.33 each, and the
  difference, times the gain, is the 40 to 70 mV of vctrl that separates a crossing from its
  locked corner. It cancels only where both devices sit at the same inversion level, which the
  locked points do not allow.
- The need at ss, 125 C is met only with the bias NMOS near the edge of saturation at 1.08 V, which
  the crossing ss with bcs then takes below 100 mV.

No chain with one material per ratio and no R_B met the locked points better than the landed chain
(-16.8 to +15.1%), and each was worse at the crossings or in its offsets, or could not be drawn.
The landed chain therefore stays, with R_B and its two-material R_D and R_S, and rows freq,
freq_stretch and startup, and the items crossings and mismatch_extremes, stay in
``signoff/pending`` with the figures of the sign-off run. The findings of the design review that
ask for one material per ratio and no R_B (E1, F5) stay open. What would change the trade is a
conversion whose own process spread is small, so that the chain's correction and its gain fall
together (for example a bias device that a device of the scaler replicates in type, length and
current density), or a ring whose need spreads less from ff to ss. Neither fits the five blocks as
they are.

The ring's pull-down as a lever
------------------------------

The ring's need was measured with other pull-downs in its sixteen plain stages (``signoff sim
characterisation/budget.toml ring_need --schematic`` on scratch copies of the ring, at 1.08 V; none
was committed or drawn):

.. list-table::
   :header-rows: 1

   * - Pull-down
     - Need at ss, -40 C (uA)
     - ss over ff, -40 C
     - ss, 125 over -40 C
   * - 0.15/0.6 um (drawn)
     - 7.57
     - 1.21
     - 1.00
   * - 0.3/0.6 um
     - 7.33
     - 1.21
     - 0.96
   * - 0.15/0.3 um
     - 7.15
     - 1.25
     - 0.93
   * - 0.15/1.2 um
     - 8.73
     - 1.12
     - 1.10

A longer pull-down cuts the ring's process spread, because its trip point moves further above the
threshold, but the need then rises when hot by as much. With the landed chain's delivery the
ratio of the fastest to the slowest point stays at 1.52 in current for both 0.6 and 1.2 um, so the
lever helps only together with a chain whose current rises with heat at ss, and was not taken.

Attempt 10, the ring's node load doubled
----------------------------------------

Attempts 1 to 9 pulled on the chain's gain. This one changed the ring's need instead. Each ring
stage's node load went from a 1/1 um to a 2/1 um PMOS gate, and its rail device from 1.6/0.8 um
to 3.2/0.8 um in two fingers, so the mirror gives twice the diode current at the diode's own
density and the bias branch keeps its margins. The diode stays at four 1.6/0.8 um fingers. The
delay cells of the non-overlap generator follow with a 3.2/0.8 um rail device and a 0.6/1 um load,
0.3 of the ring node's as before. The delay cell's rail device is drawn in one finger, because two
fingers in the cell's row shorted nets in the first layout (LVS failed, nothing else did).

The need of the drawn ring (``ring_need`` of ``characterisation/budget.toml`` at the ten locked
points, extracted, in a scratch copy whose ring differs from the committed one only in its bias
branch, which that bench holds off) spreads 1.17 from ff to ss at -40 C and 1.08 V (the landed
ring: 1.22), but rises with heat by 6% at ss and 4% at ff. The landed chain falls with heat at ss,
so against this ring's schematic need it spanned 1.34 before re-tuning. The two-finger rail device needs 7% less
current than one finger of 3.2 um (schematic, same bench), because its drain is half as large.

The chain kept its structure (R_B, R_D of rppd and rsil, R_S of rsil and rppd, the rppd tap). A
damped search on the chain bench, with finite-difference sensitivities of the delivered current
and every margin to nine resistors and the bias NMOS's width, first against the schematic need
and then against the drawn ring's, weighed the worst error at the
locked points and 105 mV of margin there. It lowered the rsil share of R_D (2.80 of 55.5 kOhm),
raised R_O to 129 kOhm, lowered c to 0.770 and R_L to 26.1 kOhm (R_L/R_S of 2.76 against 4.11),
and re-centred the current with a 5.72/4.2 um bias NMOS on 11.9 kOhm of R_B. ``make budget`` on commit
a938781 (the need measured on the drawn ring at all eighteen points):

=============  =====  ========  =========  =======  ===================  ========
Point          vdd    Need uA   Given uA   Error    Least margin mV      Sigma f
=============  =====  ========  =========  =======  ===================  ========
typ            1.08   7.93      7.79       -1.3%    173 bias             2.8%
typ            1.32   8.71      8.26       -3.9%    193 common source    2.8%
slow_cold      1.08   8.40      7.60       -7.3%    131 bias             3.1%
slow_cold      1.32   9.42      7.98       -12.1%   288 common source    3.4%
slow_hot       1.08   8.92      7.35       -12.4%   105 bias             2.0%
slow_hot       1.32   9.87      8.36       -11.2%   221 common source    2.1%
fast_cold      1.08   7.20      8.45       +12.6%   230 common source    3.3%
fast_cold      1.32   7.66      8.20       +5.1%    153 common source    3.5%
fast_hot       1.08   7.49      9.00       +13.4%   136 sense NMOS       1.9%
fast_hot       1.32   8.35      10.00      +13.1%   132 common source    1.9%
ss, bcs, -40   1.08   8.40      9.75       +11.9%   95 bias              2.8%
ss, bcs, -40   1.32   9.42      11.11      +13.7%   288 bias             2.9%
ss, bcs, 125   1.08   8.92      9.17       +1.9%    63 bias              1.7%
ss, bcs, 125   1.32   9.87      11.00      +8.2%    236 bias             1.8%
ff, wcs, -40   1.08   7.20      5.96       -13.0%   182 common source    3.9%
ff, wcs, -40   1.32   7.66      5.03       -26.4%   82 common source     4.6%
ff, wcs, 125   1.08   7.49      6.83       -6.2%    113 common source    2.2%
ff, wcs, 125   1.32   8.35      7.10       -10.5%   58 common source     2.3%
=============  =====  ========  =========  =======  ===================  ========

The predicted error runs from -12.4 to +13.4% at the locked points (a span of 1.29), with every
chain device at least 105 mV into saturation there. The worst crossing is no better than before: the
resistor term of the scaler's 1/R currents still gives -26.4% at ff with wcs, -40 C, 1.32 V, and
ss with bcs, 125 C, 1.08 V leaves the bias NMOS 63 mV. The active current at typ is 53.8 uA
(55.0 before): the chain bench gives 38.1 uA for the chain at typ, 1.2 V, against about 42 uA for
the landed chain (between its 36.9 and 47.6 uA at 1.08 and 1.32 V), which outweighs the ring's rise.

The whole macro on the drawn core (``signoff sim signoff/clkgen.toml clock --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot --at vdd=1.08,1.32 --samples 0`` on commit 09352cf) ran
from 8.74 MHz (slow_hot, 1.08 V) to 11.28 MHz (fast_cold, 1.08 V), within 0.5% of the prediction at
both ends, with 3.13 to 4.80 ns of dead time. Row freq is met, with 2.8% and 1.9% to its limits.

Two slips of this attempt were caught before the sign-off run. The shorter R_B moved its right
end to the left of the bias NMOS, and the Metal2 link from the bias source to R_B then stopped at
the source column's near edge, so DRC found a notch of Metal2 under 0.2 um (M2.a) at the corner.
The link now spans both ends whichever side R_B ends on. The planted mirror fault's patch carried
R_O's old line as context, so ``signoff run`` reported the fault as an error (the patch did not
apply) rather than as caught. The patch now carries the new line, and the fault fails row
model_freq at 5.34 MHz.

A shorter pull-down was measured with the doubled load and not taken. With 0.15/0.45 um in place
of 0.15/0.6 um (schematic need, same bench) the need's heat slope fell from +6 to +2.4% at ss and
from +3.6 to -1.4% at ff, but its spread from ff to ss at -40 C grew from 1.15 to 1.17 on the schematic, and the
chain above was tuned to the longer device's heat slope.

Drawn core: wire load and dead time
-----------------------------------

The first extracted runs of the non-overlap generator (``signoff run signoff/nonoverlap.toml``, delay
cells with half the ring node's gate load) gave 3.91 to 6.74 ns of dead time, over 6 ns at slow_hot,
1.08 V. The drawn wiring adds about 1 ns to each gap at typ, 1.08 V (5.33 ns against 4.32 ns on the
schematic without wire loads). The delay cells' node load is now 0.3 of the ring node's, and the
extracted core gives 3.28 to 5.13 ns over the ten points (the run above).

Brown-out trip
--------------

bias_ok rises when a full copy of the monitor PMOS carries more than a long-channel sink (0.15/40 um,
gate on vdd). The monitor current starts where the supply passes its sum of thresholds, so the trip
follows them. ``make trip`` (a 20 us ramp of the supply with en tied to it, monitor and power-down
block only) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply at which bias_ok rises (V)
   * - typ
     - 0.68
   * - slow_cold
     - 0.93
   * - slow_hot
     - 0.54
   * - fast_cold
     - 0.69
   * - fast_hot
     - 0.30

The architecture (section Blocks, powerdown) asks for at most 1.05 V at slow_cold and about 0.8 V at
fast_hot. The slow_cold end is
held, but the monitor of the present chain conducts well below its threshold sum at the other
corners, so the trip spreads 0.63 V instead of 0.21 V. A stronger sink raises the typ trip, but
with a 0.15/20 um sink bias_ok did not rise at slow_cold, 1.08 V at all, a 0.15/28 um sink raised
it at 0.99 V there, and with 0.15/36 um the slow_cold wake-up still read 1.505 us, because bias_ok
rose late where the copy only just exceeds the sink. With 0.15/40 um and 2% more bias current the
slow_cold wake-up is 1.480 us. The sink is therefore set for the
slow_cold end, and the row ramp_ready_supply (ready at 1.0 V or more on a 20 us ramp at typ) stays
in ``signoff/pending``.

The four sinks above are the recorded attempts at the trip (0.15/20, 0.15/28, 0.15/36 and
0.15/40 um). Each stronger sink moves the trip up by about the same step at every corner, because
the copy current starts at the sum of the two thresholds and the sink only adds a fixed overdrive to
it. Row ramp_ready_supply needs bias_ok at 0.93 V or more at typ, since ready follows bias_ok by the
bias start-up and eleven periods (about 66 mV of a 20 us ramp). Row wake needs the trip at about
1.0 V or less at slow_cold, where bias_ok already rises late at 1.08 V. The threshold sum is
0.25 V higher at slow_cold than at typ (0.93 against 0.68 V of trip), so a trip that follows the
thresholds would have to spread by 70 mV or less between the two corners, and no sink of this kind
can do it. Meeting the row needs a trip from a reference that does not follow the thresholds, such as
a bandgap comparator, which is outside the present architecture. Row ramp_dead21 (6.09 ns on the
first periods after ready) misses for the same reason, because the ring and the delay cells still run
slow at 0.76 V. Both rows stay in ``signoff/pending`` with their figures.

Stop filter latency
-------------------

The sequencer now stops after two successive low samples of the synchronised en_rx, so a 5 ns
glitch of en costs no stop (rows glitch_ready and glitch_runt). The stop takes one more period than
before: 3.09 to 3.87 periods at the four offsets of row stop_periods (``signoff sim
signoff/clkgen.toml stop --corner typ``). At an offset the row does not sample, 1.7985 us, en falls
just after a clk edge and the stop takes 4.004 periods, 0.4 ns over the row's four periods. That
case is the sum of the synchroniser, the filter and the output delay, and is recorded here, not
gated.

The re-enable bench raised en again before ready fell once the stop took a period longer, so it no
longer tested a re-enable after a stop. It now waits for ready to fall and raises en 20 ns later.

Delay-chain fault on the drawn core
-----------------------------------

The planted fault first tied the delay cells' rail gates to vss in ``circuits/nonoverlap.sp``. Once
the generator was drawn, every bench of ``signoff/clkgen.toml`` simulates its extracted netlist, and
the patched schematic no longer reached any simulation: dead12_typ read 3.997 ns with the fault in
place (``signoff run signoff/clkgen.toml --only faults``). The same slip is now planted where it
still reaches the drawn core, in the macro's wiring, which connects the generator's vbp input to
vss.

Drawn blocks
------------

``make layout`` draws both blocks with the kit's PCells, one at a time, and straight wires. The ring
(62.6 by 12.7 um, 795 um2 of area in LVS) folds its seventeen identical stages into two rows, with
stage 1 and the buffer at one end and the bias NMOS at the other, and R_B runs along the bottom
edge. The non-overlap generator (41.1 by 5.0 um, 204 um2) has two mirror-image halves about the clk
inverter, with the drivers at the outer ends beside the phase pins. Both are clean in the kit's DRC
and match their schematics in LVS (``signoff run signoff/ring.toml`` and
``signoff/nonoverlap.toml``). The planted layout fault drops the via that joins the rail devices'
gates to the vbp strap, and LVS of the ring fails with it.

The diode that mirrors the bias current onto vbp first sat at the far end of the rows, about 60 um
from the middle stages and beside a well edge, so a gradient or the well edge's threshold shift
between it and the rail devices would move every stage's current. It now has a column of the row
pitch between stages 5 and 6 (row A) and 13 and 14 (row B), two fingers in each row, in the
stages' own n-well, turned as the rail devices are and with its first finger where a stage's rail
device sits. Its centre lies 2.5 um along the row from the centre of the eighteen rail devices. The
column adds 4.45 um of Metal1 to n5 and n13, about 0.9 fF each in extraction, and moves no other
stage node by more than 0.04 fF. The source switch is split in two halves beside the fingers.

``make rule-check`` measures the kit's two rules with the project's own script: the farthest part of
an N+ area outside a well lies 5.38 um from a substrate tie in the ring and 4.20 um in the
non-overlap generator (LU.b allows 20 um), and the least margin beside a wide Metal1 line is
0.050 um in the ring and 0.130 um in the generator. Neither block has a wide line on Metal2 or above
with a neighbour within twice its rule.

The layout scripts take every size that the budget may still move (rail device, diode, bias NMOS
and its fingers, R_B, node loads) from named constants, and the bias NMOS sits at the end of the
ring where a change of its size moves nothing in the rows.

Crossings of the passive corners
--------------------------------

``make crossings`` runs the clock on the drawn core with the transistor corners against the
opposite resistor and capacitor corners, at both supply ends, and ``make budget`` gives the chain's
current and least margin at the same points. After the ring was redrawn with its diode among the
stages (``make crossings`` on commit 3d80502):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Clock at 1.08 / 1.32 V (MHz)
     - Bias current at 1.08 / 1.32 V (uA)
     - Least margin at 1.08 / 1.32 V (mV)
   * - ss, bcs, -40 C
     - 10.85 / 11.17
     - 9.07 / 10.41
     - 79 / 269
   * - ss, bcs, 125 C
     - 9.93 / 10.51
     - 8.20 / 9.75
     - 61 / 234
   * - ff, wcs, -40 C
     - 8.61 / 7.34
     - 5.55 / 4.83
     - 217 / 127
   * - ff, wcs, 125 C
     - 9.00 / 8.50
     - 5.92 / 6.10
     - 134 / 88

The locked corners pair wcs with ss, and the chain leans on that pairing: the bias current follows
1/R_B and the tap's rppd part, so at ff with wcs the current falls to 4.8 uA and the clock to
7.34 MHz (-27%) at -40 C, 1.32 V, and at ss with bcs the bias NMOS keeps only 61 mV of margin at
125 C, 1.08 V. Both cases are listed in ``signoff/pending`` (item crossings). The chains without
R_B and with one material per ratio that were searched (section "Attempts 5 to 9, one material per
ratio and no R_B") moved the same crossing by as much, through the currents of the follower and
the common-source device.

With the ring's node load doubled and the chain re-tuned (``make crossings`` on commit a938781), the
clock runs at 11.19 / 11.37 MHz (ss, bcs, -40 C), 10.19 / 10.81 MHz (ss, bcs, 125 C), 8.70 /
7.34 MHz (ff, wcs, -40 C) and 9.31 / 8.87 MHz (ff, wcs, 125 C), at 1.08 / 1.32 V. Seven of the eight
crossings lie inside 8.5 to 11.5 MHz. The re-tuning left the resistor term of the chain's 1/R
currents as it was, so ff with wcs at -40 C, 1.32 V still runs at 7.34 MHz (budget -26.4%), and
ss with bcs at 125 C, 1.08 V leaves the bias NMOS 63 mV. Item crossings stays listed.

Skewed transistor corners
-------------------------

The chain corrects a shift that moves both device types together. The monitor senses the sum of
the NMOS and PMOS thresholds, which hardly moves at the skewed corners (sf and fs), while the
scaler's NMOS common-source stage follows the NMOS alone: at fs it lowers vctrl, so the slow PMOS
rail devices of the ring get less current, and at sf it raises vctrl, so the fast PMOS rail
devices get more. The clock leaves 8.5 to 11.5 MHz there, slow at fs and fast at sf, most at -40 C. No run of
the project's benches or make targets covers a skewed corner, and no figure is given here. sf and fs
are not sign-off corners of row freq, so no circuit change is made for them; the datasheet and the
README state the case.

Mismatch at the extreme corners
-------------------------------

``make crossing-seeds`` runs the clock on the drawn core with 20 mismatch samples at slow_cold and at
fast_hot (fixed seeds). On commit 3d80502 the frequency spreads 8.11 to 9.24 MHz at slow_cold (3.1%
sigma about 8.63 MHz) and 10.73 to 11.58 MHz at fast_hot (1.9% sigma), so 7 of the 40 samples leave
8.5 to 11.5 MHz (5 of 40 before the ring was redrawn, when slow_cold ran 1% faster). The dead time
stays within 3.19 to 5.15 ns. The budget's mismatch term gives 3.6% at slow_cold and 2.2% at
fast_hot, against the 3.1% and 1.9% measured, and puts 85% of the variance on the common-source
NMOS (2.4/0.51 um, 3.5 mV of threshold sigma), whose offset reaches the current through the
chain's gain of about 4.5. Larger devices at the same current density are the mend, and they lose
the short device's process signal (section "Attempts 5 to 9, one material per ratio and no R_B").
The case is listed in ``signoff/pending`` (item mismatch_extremes).

With the ring's node load doubled and the chain re-tuned (``make crossing-seeds`` on commit
a938781), the 20 samples run at 8.82 to 9.64 MHz at slow_cold (0.23 MHz, 2.5% sigma) and 10.88 to
11.49 MHz at fast_hot (0.18 MHz, 1.6% sigma), so all 40 lie inside 8.5 to 11.5 MHz, the nearest
15 kHz under the upper limit (fast_hot, sample 16). The dead time stays within 3.05 to 4.78 ns. The
item mismatch_extremes is off ``signoff/pending``. The margin is thin at fast_hot: the budget gives
+13.0% there with 1.9% sigma, so a larger sample would find a few above 11.5 MHz.

Slow supply ramp at typ and at the extreme corners
--------------------------------------------------

The ramp bench raises the supply from 0 to its corner value in 20 us with en tied to it through
1 kOhm. At typ (``signoff sim signoff/clkgen.toml ramp --corner typ`` on commit 7ad38f3) ready rises
once, at 0.741 V, and the frequency moves from 8.58 MHz over the first ten periods after ready to
9.84 MHz over the last ten, 15% in all, while the supply climbs the last 0.46 V. No phase pulses
before ready, and the phases alternate from the first period. The first periods carry up to 6.00 ns
(phi1 to phi2) and 6.27 ns (phi2 to phi1) of dead time, so rows ramp_ready_supply, ramp_dead12 and
ramp_dead21 miss with the trip where it is.

The bench co-simulates the RTL sequencer, which senses its inputs at half the final supply and
drives its outputs to the final supply, so it counts no clock below 0.6 V, while the kit cells
switch at half the supply of the moment and count from the trip of bias_ok. At typ bias_ok trips at
0.68 V, above the 0.6 V at which the co-simulated view starts to count, and the rows run there
alone. At the extreme corners the co-simulated view does not give the cells' timing, so its
outcomes there (``signoff sim signoff/clkgen.toml ramp --corner slow_cold,fast_hot``) are not
figures of the design. With the sequencer's cell netlist the case fails at slow_hot and fast_hot,
where bias_ok trips lower (0.54 and 0.30 V): ready rises at a lower supply still, and the first dead
times lie far outside 2.5 to 6 ns. The case waits for a trip that holds the sequencer in reset up to
about 1.0 V at every corner; it is listed with rows ramp_ready_supply, ramp_dead12 and ramp_dead21.

Run time of the drawn core
--------------------------

One extracted clock run at slow_cold, 1.08 V (``signoff sim signoff/clkgen.toml clock --corner
slow_cold --samples 0 --at vdd=1.08``, timed with ``/usr/bin/time``) took 92 s of wall time and 83 s
of one core, against 70 s for the first cut's schematic run at the same corner.

``.ci/run`` on a clean clone of commit 10427bd with an empty HOME, held to two cores with
``taskset -c 0,1``, took 72 minutes (4,329 s, 134 CPU-minutes) and exited 0 with SIGNOFF OPEN on
clkgen and ring and SIGNOFF PASS on nonoverlap. Of that, the spec rows of clkgen took 57 minutes,
its fault 1.5 minutes, the ring's configuration 10.5 minutes (DRC 110 s) and the non-overlap
generator's 5 minutes. The other processes of the machine ran on its other cores during that run.
The savings came from aiming the delay-chain fault at its one-corner row (one run instead of ten),
moving the fixed-vctrl comparison to ``make fixed-compare`` and placing the glitch of row
glitch_ready once. The next commits shorten the ring bench to 2.4 us, the wake bench to 3.6 us and
the ramp bench's record after the ramp to 2 us, which the figures allow; their two-core time was not
measured.

Race of en against the edge that ends the count
-----------------------------------------------

The first thousand-cycle run of the real-number model (``signoff sim signoff/clkgen.toml model
--corner typ``) counted two failing cycles, each with a phi2 pulse of 0.2 to 0.5 ns. In both, en fell
less than 1.4 ns before the clk edge that completed the count. run and ready were one flop, and the
power-down block slept whenever en_rx and run were both low. So the fall of en started a sleep, the
edge then raised run and released the phases, and the sleep that followed cut the first phi2 pulse.
A transistor run at typ (the clock bench with en falling at 1239.0, 1239.6 and 1240.2 ns, around the
edge at about 1240.5 ns) showed the same race at the 1239.6 ns point as a 0.15 ns pulse on ready and
on run, which the hold gate happened to swallow, with a full power-down after it.

ready is now a flop of its own that gates the phases (hold = sleep or not ready), and run rises at
the edge after the first synchronised high sample of en and stays high through the count and while
ready is high. The power-down block sleeps only while en and run are both low, so once the count has
begun a fall of en is left to the synchronous stop. The same three transistor points now give a clean
ready at 1241.8 ns and running phases, with no sleep. The model's thousand cycles give no failure at
any corner, and the logic bench has a case of its own for the race (en falling at 27 offsets
around the edge). With the earlier logic the logic bench counts failures in that case, and the
model counts two failing cycles at typ. A dip of en during the count that an edge samples now
restarts the count without a power-down if en is back by the time run falls.

Real-number model
-----------------

``model/clkgen_model.sv`` models the macro at its pins, with the sequencer's own RTL inside. Its
parameters come from two block runs at the corner under test, made by the model bench
(``scripts/model_bench.py``) through the corner's header and the cells' netlist that signoff gives:
``benches/model_core.sp`` (the drawn ring and non-overlap generator, biased by the schematic monitor
and scaler and loaded as in the macro) gives the period, duty, the ring's start after bias_ok, the
clock-to-phase delays and both dead times. ``benches/model_bias.sp`` (power-down block, monitor and
scaler) gives the bias start-up from sleep falling to bias_ok, and the delays from en falling to
sleep and to bias_ok falling. The bench then runs one transistor clock run of the whole macro at the
same corner and compares the frequencies.

``signoff sim signoff/clkgen.toml model --samples 0 -j 4`` on the present circuits:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model frequency (MHz)
     - Error against transistors (%)
     - Dead times (ns)
     - Wake-up (us)
   * - typ
     - 9.597
     - 0.10
     - 3.96 / 4.19
     - 1.243
   * - slow_cold
     - 8.767
     - 0.08
     - 4.63 / 4.78
     - 1.499
   * - slow_hot
     - 8.297
     - 0.10
     - 4.89 / 5.12
     - 1.480
   * - fast_cold
     - 10.966
     - 0.14
     - 3.32 / 3.47
     - 1.053
   * - fast_hot
     - 11.249
     - 0.11
     - 3.28 / 3.40
     - 1.037

The model's wake-up is the bias start-up, the ring's start and eleven periods. It leaves out the
settling of vctrl during the first periods, which the transistor wake-up row includes.
The thousand sleep and wake cycles (en high and low for 20 ns to 5 us, evenly on a log scale, with
the fixed seed CYCLE_SEED) took 0.07 s of wall time in Icarus at typ and found no overlap, runt, dead
time outside 2.5 to 6 ns or wake-up over 1.5 us at any corner. With the monitor mirror at twice its
ratio (the planted fault) the model runs at 5.57 MHz at typ, 0.08% from the transistors, and 488 of
the cycles fail.

Buffer of the ready pin
-----------------------

hold took ready from the pin, so a load on the pin slowed the stop of the phases (design review,
case L3). The ready pin now has its own sg13g2_buf_1 from vdd, and hold and the clamp take ready
ahead of it. The first active run at fast_hot with the buffer (``signoff sim signoff/clkgen.toml
active --corner fast_hot``, outside the row's corner) stopped at 2.31 us with "Timestep too small"
on vdd, with nothing but the buffer's own output on the pin. With a 5 fF wire estimate on the pin
the run completes (72.4 uA), as it did without the buffer, and typ reads 55.1 uA.

Solver stall in the active bench with the placed sequencer
----------------------------------------------------------

With the sequencer's netlist from the flow, the active bench at typ stopped at 570 ns with
"Timestep too small" on vdd in the ``.ci/run`` of commit 32d648c, during the count, with every
node at rest. The netlist holds the same logic cells as the one that had passed (the flow's
placement moved only the filler), so the stall follows the order of the matrix, not the circuit. The
bench now steps at most 0.1 ns instead of 0.2 ns, and the same run then completes with 55.13 uA
(``signoff sim`` of a copy of the bench with the smaller step). A copy with ``maxord=1`` and the
0.2 ns step also completed, with 55.36 uA and ready 9 ns earlier, so the smaller step was kept as the
change that leaves the integration method alone.

Run time with the model, the logic and the flow
-----------------------------------------------

``.ci/run`` on a clean clone of commit 80641cf with an empty HOME, held to two cores with
``taskset -c 0,1``, took 73 minutes (4,380 s, 138 CPU-minutes) and exited 0 with SIGNOFF OPEN on
clkgen and ring and SIGNOFF PASS on nonoverlap. The model bench adds three ngspice runs at each of
the five corners (the core record of about 50 s, the bias record of about 5 s and one whole-macro
clock run), the flow of the sequencer about 2 minutes, and the three planted faults of clkgen took
99 s together. The same clone of commit 32d648c took 71 minutes and failed only on the active
bench's solver stall (section "Solver stall in the active bench with the placed sequencer").

Run time with the eighteen-point budget
---------------------------------------

This work adds no simulation to CI (the budget's tests read typed logs), shortens the clock record
from 2.8 to 2.6 us, which the earlier ready allows (ten settled periods at the slowest corner
still fit), and moves every new run to make targets outside CI. ``.ci/run`` on a clean clone of
commit 3d80502 with an empty HOME, held to cores 0 and 1, took 69.6 minutes (4,176 s, 129
CPU-minutes). The other six cores ran ``make monitor-share``, ``make crossings``, ``make
wake-seeds`` and ``make crossing-seeds`` for its first 26 minutes, twelve ring-need runs in minutes
35 to 42, and the next clone's ``.ci/run`` for its last 8. The spec rows of clkgen took 3,330 s.
That run failed on row ramp_dead12 alone (section "Wake-up counted from the first sample"). The
clean clone of commit 5d0bd9a, held to cores 2 and 3 while the first clone ran on cores 0 and 1
for its first 8 minutes and the rest of the machine was then idle, took 69.9 minutes (4,195 s, 130
CPU-minutes, the spec rows of clkgen 3,386 s) and exited 0 with SIGNOFF OPEN on clkgen and ring
and SIGNOFF PASS on nonoverlap.

Loads of the model's block benches
----------------------------------

The model's core bench loaded clk with a kit flop and 24.4 fF, and its bias bench loaded bias_ok
with 37 fF, the pin loads of the sequencer before the flow placed it. The placed block has one input
buffer on each pin (5.5 fF on clk and 2.7 fF on bias_ok, with its wire), so the benches now carry
10.5 fF on clk (with the 50 um wire estimate of the macro) and 6 fF on bias_ok (with the ring's
first-stage gates). ``signoff sim signoff/clkgen.toml model --corner typ,slow_cold,fast_hot`` then
gives 9.597, 8.767 and 11.249 MHz, 0.09, 0.08 and 0.10% from the transistors, and no failing cycle,
against 9.597, 8.767 and 11.249 MHz before the change.

Run time with the doubled node load
-----------------------------------

This work adds no simulation to CI. ``.ci/run`` on a clean clone of commit a938781 with an empty
HOME, held to cores 0 and 1, took 83.7 minutes (5,024 s) and exited 0, with SIGNOFF OPEN on clkgen
and SIGNOFF PASS on ring and nonoverlap. The other six cores ran ``make crossings``, ``make
crossing-seeds``, ``make wake-seeds``, ``make monitor-share``, ``make budget``, ``make trip`` and
``make temp-sweep`` for its first 63 minutes and were idle after. The spec rows of clkgen took
4,093 s (3,386 s on commit 5d0bd9a with the machine mostly idle). The whole-macro runs of those
rows added up to 118 CPU-minutes, of which the 31 clock runs took 50 (96 s each) and the six dip
runs 16.

``.ci/run`` on a clean clone of commit a8cddbf, which adds only documents and two project rows of
``signoff/pending``, ran on all eight cores of an otherwise idle machine in 30.4 minutes (1,822 s)
and exited 0 with the same verdicts.

In the same two-core run, row stop_periods read 3.991 periods (en falling at 1.925 us, limit 4), against
3.820 before: the clock at typ is now 3.4% faster, which moves the edges against the fixed times at
which the bench lowers en. The stop logic is unchanged.


Two-core run time over 100 minutes
----------------------------------

``.ci/run`` on a clean clone of commit 113ec4a, whose circuits and benches are those of commit
a938781, with an empty HOME, held to cores 0 and 1 of an otherwise idle machine, took 133.2 minutes
(7,989 s) and exited 0 with SIGNOFF OPEN on clkgen and SIGNOFF PASS on ring and nonoverlap. That is
over the 100 minutes that CI allows on two cores, and over the 120 at which CI stops. The spec rows
of clkgen took 6,394 s (4,093 s on commit a938781), and their whole-macro runs added up to 184
CPU-minutes against 118: the 31 clock runs took 137 s each against 96 s. On all eight cores the same
circuits and benches took 50.3 minutes (commit 7ad38f3) against 30.4 minutes (commit a8cddbf) on
the machine of the earlier runs.

Cause: each run of that session took 1.4 to 1.6 times as long as on the machine of the earlier
runs, and the 83.7 minutes measured on commit a938781 left room for a machine only 1.2 times
slower. The 23 us ramp run at typ also starts last, so for about 12 minutes of the spec rows one
core ran alone.

Outcome: the same circuits and benches (clean clone of commit 625aa50, empty HOME, cores 0 and 1)
later took 83.0 minutes (4,980 s) and exited 0, with the spec rows of clkgen at 4,003 s, so the slow
runs came from the host's speed in that session and not from the design. No change was made for
it. The margin is 17 minutes; starting the ramp run first and shorter records where the figures
allow remain the levers, neither tried.
