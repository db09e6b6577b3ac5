Model parameters: period and dead times of the drawn core, biased by the schematic monitor and scaler

.include ../circuits/monitor.sp
.include ../circuits/scaler.sp
.include ../circuits/ring.sp
.include ../circuits/nonoverlap.sp
.param vdd=1.2

* Supply ramp through the source resistance
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.5

* Sleep until 50 ns, bias_ok from 400 ns, hold until 500 ns, each through 1 kOhm
vsleep sleep_drive 0 pwl(0 0 10n {vdd} 50n {vdd} 51n 0)
rsleep sleep_drive sleep 1k
vsleep_b sleep_b_drive 0 pwl(0 0 50n 0 51n {vdd})
rsleep_b sleep_b_drive sleep_b 1k
vbias_ok bias_ok_drive 0 pwl(0 0 400n 0 401n {vdd})
rbias_ok bias_ok_drive bias_ok 1k
vhold hold_drive 0 pwl(0 0 10n {vdd} 500n {vdd} 501n 0)
rhold hold_drive hold 1k

* Bias chain, ring and generator, with the sequencer's clock load as in the macro
xmonitor vdd 0 sleep sleep_b vgp vmon monitor
xscaler vdd 0 sleep sleep_b vmon vctrl scaler
xring vdd 0 sleep sleep_b bias_ok vctrl vbp clk ring
cclk clk 0 10.5f ; 50 um of Metal2 and the placed sequencer's clock input (5.5 fF)
xnonoverlap vdd 0 clk hold vbp phi1 phi2 nonoverlap
xload1 phi1 0 cap_cmim w=11.5u l=11.5u
xload2 phi2 0 cap_cmim w=11.5u l=11.5u

* Start from zero, because the operating point in sleep does not always converge at -40 C
.tran 0.1n 2.8u 0 0.2n uic
.save v(vdd) v(clk) v(phi1) v(phi2) v(bias_ok)

* Record the clock and phases; the model bench takes its figures from the record
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata core.txt v(vdd) v(bias_ok) v(clk) v(phi1) v(phi2)
.endc

.end
