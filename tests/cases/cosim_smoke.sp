* Sequencer smoke test

.param edge=1n

* Supply
vsupply vdd 0 {vdd}

* Drive clock, enable and bias_ok through 1 kOhm
* The enable has a 5 ns low glitch across the clock edge at 1525 ns, which must not stop the run.
vclock clock_source 0 pwl(0 0 25n 0 {25n+edge} {vdd} 75n {vdd} {75n+edge} 0 125n 0) r=25n
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 50n 0 {50n+edge} {vdd} 1522n {vdd} {1522n+edge} 0 1527n 0 {1527n+edge} {vdd}
+ 2u {vdd} {2u+edge} 0)
renable enable_source en_rx 1k
vbias bias_source 0 pwl(0 0 100n 0 {100n+edge} {vdd})
rbias bias_source bias_ok 1k

* Sequencer, loaded by a kit inverter on each output
xsequencer vdd 0 clk en_rx bias_ok run ready sequencer
xload_run run_load run vdd 0 sg13g2_inv_1
xload_ready ready_load ready vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 0.1n 2.5u

.control
echo "sequencer smoke: running the transient"
run
let vdd_full = v(vdd)[0]
let vdd_half = vdd_full / 2

* Preset every measure so that one which finds nothing fails its check
let t_edge8 = -1
let t_edge_run = -1
let t_stop = -1
let t_ready_rise = -1
let t_ready_fall = -1
let t_run_rise = -1
let t_run_fall = -1
let ready_wait_max = 1e3
let run_wait_max = 1e3
let ready_high_min = -1e3
let run_high_min = -1e3
let ready_low_max = 1e3
let run_low_max = 1e3

* Find the edge that raises run, the eighth counted edge and the edge that reads the stop
* bias_ok releases the reset at 100 ns and the edge at 125 ns first samples the enable, so the
* count runs from that edge, the synchroniser's edges among it. run rises at the fourth rising
* edge (325 ns), and the eighth counted edge is the ninth rising edge (825 ns). The enable falls
* at 2 us and is read low through the synchroniser on the edges at 2225 and 2325 ns, and the
* second low sample stops the run.
meas tran t_edge_run when v(clk)=$&vdd_half rise=4
meas tran t_edge8 when v(clk)=$&vdd_half rise=9
meas tran t_stop when v(clk)=$&vdd_half rise=24
meas tran t_ready_rise when v(ready)=$&vdd_half rise=1
meas tran t_ready_fall when v(ready)=$&vdd_half fall=1
meas tran t_run_rise when v(run)=$&vdd_half rise=1
meas tran t_run_fall when v(run)=$&vdd_half fall=1

* Measure the outputs between their edges
let t_wait_end = t_edge8 - 1n
let t_run_wait_end = t_edge_run - 1n
let t_run_high_start = t_run_rise + 2n
let t_high_start = t_ready_rise + 2n
let t_high_end = t_stop - 1n
let t_low_start = t_ready_fall + 2n
meas tran ready_wait_max max v(ready) from=0 to=$&t_wait_end
meas tran run_wait_max max v(run) from=0 to=$&t_run_wait_end
meas tran ready_high_min min v(ready) from=$&t_high_start to=$&t_high_end
meas tran run_high_min min v(run) from=$&t_run_high_start to=$&t_high_end
meas tran ready_low_max max v(ready) from=$&t_low_start to=2.5u
meas tran run_low_max max v(run) from=$&t_low_start to=2.5u

* Judge the sequence
let rise_delay = t_ready_rise - t_edge8
let fall_delay = t_ready_fall - t_stop
let run_delay = t_run_rise - t_edge_run
let skew_fall = abs(t_run_fall - t_ready_fall)
let low_level = 0.1 * vdd_full
let high_level = 0.9 * vdd_full
let failures = 0
if rise_delay <= 0 or rise_delay > 2n
  echo "sequencer smoke: ready does not rise right after the eighth counted edge"
  let failures = failures + 1
end
if fall_delay <= 0 or fall_delay > 2n
  echo "sequencer smoke: ready does not fall right after the synchronised stop"
  let failures = failures + 1
end
if run_delay <= 0 or run_delay > 2n
  echo "sequencer smoke: run does not rise right after the first synchronised high sample"
  let failures = failures + 1
end
if skew_fall > 0.2n
  echo "sequencer smoke: run and ready do not fall together"
  let failures = failures + 1
end
if ready_wait_max > low_level or run_wait_max > low_level
  echo "sequencer smoke: an output leaves low before the count ends"
  let failures = failures + 1
end
if ready_high_min < high_level or run_high_min < high_level
  echo "sequencer smoke: an output drops before the stop, or on the glitch"
  let failures = failures + 1
end
if ready_low_max > low_level or run_low_max > low_level
  echo "sequencer smoke: an output rises again after the stop"
  let failures = failures + 1
end
echo "sequencer smoke: ready rises $&rise_delay s after the eighth counted edge"
echo "sequencer smoke: ready falls $&fall_delay s after the edge that reads the stop"
if failures = 0
  echo "sequencer smoke: PASS"
  quit 0
end
echo "sequencer smoke: FAIL"
quit 1
.endc
