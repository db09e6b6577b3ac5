Non-overlap generator alone

* Bench settings
* The default vctrl gives close to 10 MHz at the typical corner. Give the value found for
* 10 MHz at each other corner.
.param vctrl=0.5 tstop=1.2u

* Supply, with the generator on its own meter
vdd vdd 0 pwl(0 0 5n {vdd})
vnonoverlap_meter vdd nonoverlap_vdd 0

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

* Clock and vbp from the ring, which also drives a sequencer flop
* bias_ok rises with sleep_b, since the bias here is driven, not built up
xring vdd 0 sleep sleep_b sleep_b vctrl vbp clk ring
xflop flop_q flop_q_n clk flop_q_n reset_b vdd 0 sg13g2_dfrbp_1
cclk clk 0 5f ; about 50 um of Metal2 to the non-overlap generator and the sequencer

* Generator and its 200 fF loads
xnonoverlap nonoverlap_vdd 0 clk hold vbp phi1 phi2 nonoverlap
xload1 phi1 0 cap_cmim w=11.5u l=11.5u
xload2 phi2 0 cap_cmim w=11.5u l=11.5u

* Start from zero, because the operating point in sleep does not always converge at -40 C
.option method=gear reltol=1e-4
.tran 0.1n {tstop} uic

* Measure both gaps after the sixth phi1 pulse, at half the supply
.control
run
meas tran supply avg v(vdd) from=100n to=200n
let half = supply/2
meas tran t_clk_first when v(clk)=$&half rise=3 td=200n
meas tran t_clk_last when v(clk)=$&half rise=8 td=200n
meas tran t_phi1_fall when v(phi1)=$&half fall=6
meas tran t_phi2_rise when v(phi2)=$&half rise=1 td=$&t_phi1_fall
meas tran t_phi2_fall when v(phi2)=$&half fall=1 td=$&t_phi2_rise
meas tran t_phi1_rise when v(phi1)=$&half rise=1 td=$&t_phi2_fall
meas tran t_phi1_next when v(phi1)=$&half fall=7
meas tran nonoverlap_current avg i(vnonoverlap_meter) from=$&t_phi1_fall to=$&t_phi1_next
let freq_mhz = 5/(t_clk_last-t_clk_first)*1e-6
let idd_ua = nonoverlap_current*1e6
let dead12_ns = (t_phi2_rise-t_phi1_fall)*1e9
let dead21_ns = (t_phi1_rise-t_phi2_fall)*1e9
print freq_mhz dead12_ns dead21_ns idd_ua
.endc

.end
