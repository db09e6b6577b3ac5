* Clock and dead-time generator

.subckt clkgen vdd vss en phi1 phi2 ready
xpower vdd vss en run ready vgp en_rx sleep sleep_b hold bias_ok vdd_logic powerdown
xmonitor vdd vss sleep sleep_b vgp vmon monitor
xscaler vdd vss sleep sleep_b vmon vctrl scaler
xring vdd vss sleep sleep_b bias_ok vctrl vbp clk ring
xnonoverlap vdd vss clk hold vbp phi1 phi2 nonoverlap
xsequencer vdd_logic vss clk en_rx bias_ok run ready sequencer

* wire estimates
Cclk clk vss 5f ; about 50 um of Metal2 to the non-overlap generator and the sequencer
.ends clkgen
