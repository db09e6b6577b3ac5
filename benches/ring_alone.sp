Ring oscillator alone

* Bench settings
* Set vbp_held to 1 to hold vbp at vbp_typ through 1 kOhm, against the ring's own bias branch.
.param vctrl=0.5 vbp_held=0 vbp_typ=0.658 tstop=2u

* Supply, with the ring on its own meter
vdd vdd 0 pwl(0 0 5n {vdd})
vring_meter vdd ring_vdd 0

* Control voltage through the scaler's output resistance
vcontrol control_drive 0 {vctrl}
rcontrol control_drive vctrl 10k

* Sleep until 20 ns, hold until 200 ns
vsleep sleep_drive 0 pwl(0 0 5n {vdd} 20n {vdd} 21n 0)
rsleep sleep_drive sleep 1k
vsleep_b sleep_b_drive 0 pwl(0 0 20n 0 21n {vdd})
rsleep_b sleep_b_drive sleep_b 1k
vhold hold_drive 0 pwl(0 0 5n {vdd} 200n {vdd} 201n 0)
rhold hold_drive hold 1k
vreset reset_drive 0 pwl(0 0 30n 0 31n {vdd})
rreset reset_drive reset_b 1k

* Optional hold of vbp
* The hold resistor is 1 kOhm with vbp_held = 1 and 1 TOhm, an open, with vbp_held = 0.
vbias bias_drive 0 {vbp_typ}
rbias bias_drive vbp {1k + (1 - vbp_held)*1e12}

* Ring and the loads on clk
* bias_ok rises with sleep_b, since the bias here is driven, not built up
xring ring_vdd 0 sleep sleep_b sleep_b vctrl vbp clk ring
xnonoverlap vdd 0 clk hold vbp phi1 phi2 nonoverlap
xflop flop_q flop_q_n clk flop_q_n reset_b vdd 0 sg13g2_dfrbp_1
cclk clk 0 5f ; about 50 um of Metal2 to the non-overlap generator and the sequencer
xload1 phi1 0 cap_cmim w=11.5u l=11.5u
xload2 phi2 0 cap_cmim w=11.5u l=11.5u

* Start from zero, because the operating point in sleep does not always converge at -40 C
.option method=gear reltol=1e-4
.tran 0.1n {tstop} uic

* Measure ten periods after four, at half the supply
.control
run
meas tran supply avg v(vdd) from=100n to=200n
let half = supply/2
meas tran t_first when v(clk)=$&half rise=5
meas tran t_last when v(clk)=$&half rise=15
meas tran t_fall when v(clk)=$&half fall=1 td=$&t_last
meas tran ring_current avg i(vring_meter) from=$&t_first to=$&t_last
let freq_mhz = 10/(t_last-t_first)*1e-6
let duty_pct = 100*(t_fall-t_last)*freq_mhz*1e6
let idd_ua = ring_current*1e6
print freq_mhz idd_ua duty_pct
.endc

.end
