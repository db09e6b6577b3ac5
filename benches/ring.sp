Drawn ring with the schematic monitor and scaler

.include ../circuits/monitor.sp
.include ../circuits/scaler.sp
.include ../circuits/nonoverlap.sp
.param vdd=1.2 tstop=2.4u

* Supply ramp through the source resistance
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.5

* Sleep until 50 ns, bias_ok from 300 ns, hold until 400 ns, each through 1 kOhm
vsleep sleep_drive 0 pwl(0 0 10n {vdd} 50n {vdd} 51n 0)
rsleep sleep_drive sleep 1k
vsleep_b sleep_b_drive 0 pwl(0 0 50n 0 51n {vdd})
rsleep_b sleep_b_drive sleep_b 1k
vbias_ok bias_ok_drive 0 pwl(0 0 300n 0 301n {vdd})
rbias_ok bias_ok_drive bias_ok 1k
vhold hold_drive 0 pwl(0 0 10n {vdd} 400n {vdd} 401n 0)
rhold hold_drive hold 1k
vreset reset_drive 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_drive reset_b 1k

* Bias chain and the ring
xmonitor vdd 0 sleep sleep_b vgp vmon monitor
xscaler vdd 0 sleep sleep_b vmon vctrl scaler
xring vdd 0 sleep sleep_b bias_ok vctrl vbp clk ring

* Loads on clk: the non-overlap generator with its phase loads, and the sequencer's clock pin
xnonoverlap vdd 0 clk hold vbp phi1 phi2 nonoverlap
xload1 phi1 0 cap_cmim w=11.5u l=11.5u
xload2 phi2 0 cap_cmim w=11.5u l=11.5u
xflop flop_q flop_q_n clk flop_q_n reset_b vdd 0 sg13g2_dfrbp_1
cclk clk 0 5f ; about 50 um of Metal2 to the non-overlap generator and the sequencer

* Start from zero, because the operating point in sleep does not always converge at -40 C
.option method=gear reltol=1e-4
.tran 0.1n {tstop} uic
.save v(vdd) v(clk)

* Measure ten periods after three, at half the supply
.control
run
meas tran supply avg v(vdd) from=200n to=300n
let half = supply/2
meas tran t_first when v(clk)=$&half rise=4 td=300n
meas tran t_last when v(clk)=$&half rise=14 td=300n
let freq_mhz = 10/(t_last-t_first)*1e-6
print freq_mhz
.endc

.end
