Brown-out trip: supply at which bias_ok rises on a slow ramp

* Bench settings
.param vdd=1.2 ramp=20u

* Supply ramp to the corner supply, en tied to it
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
ren vdd en 1k
vrun run 0 0
vready ready 0 0

* Monitor and power-down control
xmonitor vdd 0 sleep sleep_b vgp vmon monitor
xpower vdd 0 en run ready vgp en_rx sleep sleep_b hold bias_ok vdd_logic powerdown

* bias_ok against half the rising supply
bmargin margin 0 v = v(bias_ok) - 0.5*v(vdd)

.tran 1n {ramp} uic

.control
run
meas tran t_trip when v(margin)=0 rise=last
meas tran trip_v find v(vdd) at=t_trip
print trip_v
.endc

.end
