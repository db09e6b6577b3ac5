Model parameters: bias start-up and power-down of the power-down block and the schematic monitor

.include ../circuits/powerdown.sp
.include ../circuits/monitor.sp
.include ../circuits/scaler.sp
.param vdd=1.2

* Supply ramp through the source resistance
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.5

* Enable from a settled sleep at 400 ns, off again at 1.9 us, with a 1 ns edge through 1 kOhm
ven en_source 0 pwl(0 0 400n 0 401n {vdd} 1.9u {vdd} 1.901u 0)
ren en_source en 1k

* Sequencer outputs held low through their buffers
vrun run_drive 0 0
rrun run_drive run 1k
vready ready_drive 0 0
rready ready_drive ready 1k

* Power-down block, monitor and scaler, with the sequencer's reset input and the ring's first stage on bias_ok
xpower vdd 0 en run ready vgp en_rx sleep sleep_b hold bias_ok vdd_logic powerdown
xmonitor vdd 0 sleep sleep_b vgp vmon monitor
xscaler vdd 0 sleep sleep_b vmon vctrl scaler
cbias_ok bias_ok 0 6f ; the placed sequencer's input (2.7 fF) and the ring's first-stage gates (about 3 fF)

* Start from zero, because the operating point in sleep does not always converge at -40 C
.tran 0.1n 2.1u 0 0.2n uic
.save v(vdd) v(en) v(sleep) v(bias_ok)

* Measure sleep falling to bias_ok rising, and en falling to sleep and to bias_ok falling
.control
run
meas tran supply avg v(vdd) from=300n to=400n
let half = supply/2
meas tran t_wake when v(sleep)=$&half fall=1 td=400n
meas tran t_bias_ok when v(bias_ok)=$&half rise=1 td=$&t_wake
meas tran t_en_fall when v(en)=$&half fall=1 td=1.8u
meas tran t_sleep when v(sleep)=$&half rise=1 td=$&t_en_fall
meas tran t_clear when v(bias_ok)=$&half fall=1 td=$&t_en_fall
let bias_ns = (t_bias_ok-t_wake)*1e9
let sleep_ns = (t_sleep-t_en_fall)*1e9
let clear_ns = (t_clear-t_sleep)*1e9
print bias_ns sleep_ns clear_ns
.endc

.end
