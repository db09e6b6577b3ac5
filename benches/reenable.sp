Re-enable bench: en falls after ready and rises again just after the stop

.include ../circuits/clkgen.sp
.include sequencer_cosim.inc
.param vdd=1.2
.param rise_delay=20n
.csparam threshold={vdd/2}
.csparam delay={rise_delay}

* supply and enable
* Ramp the supply from zero, because the operating point in sleep does not always converge at -40 C.
Vsupply supply 0 PWL(0 0 10n {vdd})
Rsupply supply vdd 0.5
Ven en_rise 0 PWL(0 0 50n 0 51n {vdd})
Ren en_source en 1k

* stop and rise of en
* The stop takes two low samples of en, so the fall of ready follows the clock. The control section
* times that fall and sets the rise of en from it, in volts on Vrise. Until then Vrise holds 1 V
* (1 s), past the end of the run.
Vrise rise_start 0 1
* The edges are scaled by v(en_rise), because a ramp term that is not zero at time zero stops the
* run at its initial time point with 'timestep too small'.
Ben en_source 0 V = v(en_rise) * (1 - min(1, max(0, time - 1.6u) / 1n)
+ + min(1, max(0, time - v(rise_start)) / 1n))

* macro and its phase loads
xdut vdd 0 en phi1 phi2 ready clkgen
XC1 phi1 0 cap_cmim w=11.5u l=11.5u
XC2 phi2 0 cap_cmim w=11.5u l=11.5u

.tran 0.1n 6u 0 0.2n uic
.save v(en) v(phi1) v(phi2) v(ready)

.control
set wr_singlescale
set wr_vecnames
set numdgt=17
set threshold = $&threshold

* Run to ready, then to its fall
stop when v(ready) > $threshold
run
delete all
stop when v(ready) < $threshold
resume
delete all

* Time the fall of ready at half supply
let last = length(time) - 1
let ready_level = v(ready)
let ready_fall = time[last - 1] + (threshold - ready_level[last - 1]) * (time[last] - time[last - 1]) / (ready_level[last] - ready_level[last - 1])

* Let en cross half supply the delay after it
let rise_start = ready_fall + delay - 0.5n
alter vrise dc = $&rise_start
resume
wrdata phases.txt v(en) v(phi1) v(phi2) v(ready)
.endc
