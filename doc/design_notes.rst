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
switch is now a stack of two devices. The sequencer's share is as the budget expected, and the header
that cuts the sequencer's supply in sleep is the next step if the margin is not enough.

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
