Ring need: frequency against an ideal current drawn from vbp

* Bench settings
* The ideal current source is a characterisation device only. The bias NMOS is held off (vctrl at
* vss), so the diode carries exactly the drawn current.
.param vdd=1.2 level=3u

* Supply, with the ring on its own meter
vdd vdd 0 pwl(0 0 5n {vdd})
vring_meter vdd ring_vdd 0

* Awake from the start, stage 1 released at 20 ns
vsleep sleep 0 0
vsleep_b sleep_b_drive 0 pwl(0 0 5n {vdd})
rsleep_b sleep_b_drive sleep_b 1k
vbias_ok bias_ok_drive 0 pwl(0 0 20n 0 21n {vdd})
rbias_ok bias_ok_drive bias_ok 1k
vhold hold_drive 0 pwl(0 0 5n {vdd} 200n {vdd} 201n 0)
rhold hold_drive hold 1k
vreset reset_drive 0 pwl(0 0 30n 0 31n {vdd})
rreset reset_drive reset_b 1k
vcontrol vctrl 0 0

* Ideal bias current
ineed vbp 0 dc {level}

* Ring and the loads on clk
xring ring_vdd 0 sleep sleep_b bias_ok vctrl vbp clk ring
xnonoverlap vdd 0 clk hold vbp phi1 phi2 nonoverlap
xflop flop_q flop_q_n clk flop_q_n reset_b vdd 0 sg13g2_dfrbp_1
cclk clk 0 5f ; about 50 um of Metal2 to the non-overlap generator and the sequencer
xload1 phi1 0 cap_cmim w=11.5u l=11.5u
xload2 phi2 0 cap_cmim w=11.5u l=11.5u

.tran 0.1n 1.4u uic

* Step the current and measure four periods after two at each level
.control
set level_list = ( 5u 6u 7u 8u 9u 10u 11u )
let index = 0
foreach level $level_list
  alter ineed dc = $level
  run
  meas tran supply avg v(vdd) from=100n to=200n
  let half = supply/2
  meas tran t_first when v(clk)=$&half rise=2
  meas tran t_last when v(clk)=$&half rise=6
  let freq = 4/(t_last-t_first)*1e-6
  echo level_point $level $&freq
  destroy all
  let index = index + 1
end
.endc

.end
