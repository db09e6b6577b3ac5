Ramp bench: slow supply ramp from 0 with en tied to vdd

.include ../circuits/clkgen.sp
.include sequencer_cosim.inc
.param vdd=1.2
.param ramp=20u

* supply ramp, en tied to the supply
* The co-simulated sequencer senses its inputs at half of {vdd}, not of the ramping supply, so it
* counts no clock below 0.6 V and times a ready far below 1.08 V only roughly.
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 0.5
Ren vdd en 1k

* macro and its phase loads
xdut vdd 0 en phi1 phi2 ready clkgen
XC1 phi1 0 cap_cmim w=11.5u l=11.5u
XC2 phi2 0 cap_cmim w=11.5u l=11.5u

.tran 0.1n {ramp+2u} 0 0.2n uic
.save v(en) v(phi1) v(phi2) v(ready) v(vdd)

.control
set wr_singlescale
set wr_vecnames
set numdgt=17
run
wrdata phases.txt v(en) v(phi1) v(phi2) v(ready) v(vdd)
.endc
