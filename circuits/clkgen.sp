* Clock and dead-time generator

.subckt clkgen vdd vss en phi1 phi2 ready
xpower vdd vss en run ready_core vgp en_rx sleep sleep_b hold bias_ok vdd_logic powerdown
xmonitor vdd vss sleep sleep_b vgp vmon monitor
xscaler vdd vss sleep sleep_b vmon vctrl scaler
xring vdd vss sleep sleep_b bias_ok vctrl vbp clk ring
xnonoverlap vdd vss clk hold vbp phi1 phi2 nonoverlap
xsequencer vdd_logic vss clk en_rx bias_ok run ready_core sequencer

* Drive the ready pin from a buffer of its own
* hold takes ready ahead of this buffer, so a load on the pin cannot delay the stop of the phases.
xready_pin ready ready_core vdd vss sg13g2_buf_1

* wire estimates
Cclk clk vss 5f ; about 50 um of Metal2 to the non-overlap generator and the sequencer
Cready ready vss 5f ; about 50 um of Metal2 to the pin
.ends clkgen
