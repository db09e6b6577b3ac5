Sleep bench: power-down supply current with the sequencer as kit cells

.include ../circuits/clkgen.sp
.include ../build/rtl/sequencer_cells.sp
.param vdd=1.2

* supply and enable held low
* Ramp the supply from zero, because the operating point in sleep does not always converge at -40 C.
* Step at most 2 ns: with 5 ns steps the solver stalled at fast_hot when bias_ok fell at 100 ns.
Vsupply supply 0 PWL(0 0 10n {vdd})
Rsupply supply vdd 0.5
Ven en_source 0 0
Ren en_source en 1k

* macro and its phase loads
xdut vdd 0 en phi1 phi2 ready clkgen
XC1 phi1 0 cap_cmim w=11.5u l=11.5u
XC2 phi2 0 cap_cmim w=11.5u l=11.5u

.tran 1n 2u 0 2n uic
.meas tran idd_avg avg i(Vsupply) from=1.5u to=2u
.meas tran idd_na param='-idd_avg*1e9'
