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
