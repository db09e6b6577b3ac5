Held-monitor bench: the clock bench with vmon held at its typical value

.include ../circuits/clkgen.sp
.include sequencer_cosim.inc
.param vdd=1.2
* Hold vmon at vmon_v of characterisation/chain.sp at typ, 1.2 V (signoff sim
* characterisation/budget.toml chain --schematic --corner typ --at vdd=1.2), through a resistor well
* under the monitor's 129 kOhm R_O. The scaler keeps its own process and heat response, so beside
* the tuned clock the run gives the monitor's share of the compensation.
.param vmon_held=0.0872

* supply and enable
* Ramp the supply from zero, because the operating point in sleep does not always converge at -40 C.
Vsupply supply 0 PWL(0 0 10n {vdd})
Rsupply supply vdd 0.5
Ven en_source 0 PWL(0 0 50n 0 51n {vdd})
Ren en_source en 1k

* macro and its phase loads
xdut vdd 0 en phi1 phi2 ready clkgen
XC1 phi1 0 cap_cmim w=11.5u l=11.5u
XC2 phi2 0 cap_cmim w=11.5u l=11.5u

* held monitor output
Vhold hold 0 {vmon_held}
Rhold hold xdut.vmon 1k

.tran 0.1n 2.8u 0 0.2n uic
.save v(en) v(phi1) v(phi2) v(ready)

.control
set wr_singlescale
set wr_vecnames
set numdgt=17
run
wrdata phases.txt v(en) v(phi1) v(phi2) v(ready)
.endc
