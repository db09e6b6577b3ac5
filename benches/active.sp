Active bench: supply current at the typical corner with the sequencer as kit cells

.include ../circuits/clkgen.sp
.include ../build/rtl/sequencer_cells.sp
.param vdd=1.2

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

* Average over ten whole periods that start well after ready, which rises near 1.1 us.
* Step at most 0.1 ns, because the placed sequencer stalled the solver at 570 ns with 0.2 ns.
.tran 0.1n 3u 0 0.1n uic
.save v(supply) v(ready) v(phi1) i(Vsupply)

.control
run
* half of the settled supply, taken from the last point of the record
let half = v(supply)[length(v(supply))-1]/2
meas tran ready_s when v(ready)=$&half rise=1
meas tran start when v(phi1)=$&half rise=2 from=1.5u
meas tran stop when v(phi1)=$&half rise=12 from=1.5u
meas tran idd_avg avg i(Vsupply) from=$&start to=$&stop
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
