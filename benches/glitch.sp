Glitch bench: a 5 ns low pulse of en across a rising clk edge after ready

.include ../circuits/clkgen.sp
.include sequencer_cosim.inc
.param vdd=1.2
.param glitch_lead=2.5n
.csparam threshold={vdd/2}
.csparam lead={glitch_lead}

* supply and enable
* Ramp the supply from zero, because the operating point in sleep does not always converge at -40 C.
Vsupply supply 0 PWL(0 0 10n {vdd})
Rsupply supply vdd 0.5
Ven en_rise 0 PWL(0 0 50n 0 51n {vdd})
Ren en_source en 1k

* glitch of en
* The pulse starts at the time that Vglitch gives in volts. The control section sets it from the
* running clock, so that the pulse spans a clk edge wherever the edges fall. Until then it holds
* 1 V (1 s), past the end of the run.
Vglitch glitch_start 0 1
* The edges are written as clamped ramps, because the B-source pwl function stops the run at 50 ns
* with 'timestep too small' while its argument lies far below its first point.
Bglitch en_source 0 V = v(en_rise) * (1 - min(1, max(0, time - v(glitch_start)) / 1n)
+ + min(1, max(0, time - v(glitch_start) - 5n) / 1n))

* macro and its phase loads
xdut vdd 0 en phi1 phi2 ready clkgen
XC1 phi1 0 cap_cmim w=11.5u l=11.5u
XC2 phi2 0 cap_cmim w=11.5u l=11.5u

.tran 0.1n 3.2u 0 0.2n uic
.save v(en) v(phi1) v(phi2) v(ready) v(xdut.clk)

.control
set wr_singlescale
set wr_vecnames
set numdgt=17
set threshold = $&threshold

* Run to ready
stop when v(ready) > $threshold
run
delete all

* Time five rising clk edges after ready at half supply
let edges = vector(5)
let index = 0
repeat 5
  stop when v(xdut.clk) < $threshold
  resume
  delete all
  stop when v(xdut.clk) > $threshold
  resume
  delete all
  let last = length(time) - 1
  let clk = v(xdut.clk)
  let edges[index] = time[last - 1] + (threshold - clk[last - 1]) * (time[last] - time[last - 1]) / (clk[last] - clk[last - 1])
  let index = index + 1
end

* Let en cross half supply glitch_lead ahead of the next edge
let glitch_start = 2 * edges[4] - edges[3] - lead - 0.5n
alter vglitch dc = $&glitch_start
resume
wrdata phases.txt v(en) v(phi1) v(phi2) v(ready)
.endc
