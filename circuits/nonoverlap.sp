* Non-overlap generator

* Starved delay inverter
* The starving PMOS is the ring stage's device at the same vbp, so the rising edge here tracks the
* ring. The pull-up and its light load set about 2.4 ns of the gap at typical.
.subckt nonoverlap_delay vdd vss vbp in out
xup rail in vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fast when the rail is fully on, gate sets the load
xstarve out vbp rail vdd sg13_lv_pmos w=0.8u l=1.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as in a ring stage, starves rising edges
xdown out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; quick falls into the next gate
crail rail vss 0.3f ; about 3 um of Metal1
.ends nonoverlap_delay

* Three-input NOR
* The input a is nearest the output, because it arrives last on the rising edge.
.subckt nonoverlap_nor3 vdd vss a b c y
xup_c top_c c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of three, about 0.15 ns of delay
xup_b top_b b top_c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of three, about 0.15 ns of delay
xup_a y a top_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack of three, about 0.15 ns of delay
xdown_a y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one device pulls the pre-driver alone
xdown_b y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one device pulls the pre-driver alone
xdown_c y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one device pulls the pre-driver alone
ctop_c top_c vss 0.3f ; about 2 um of Metal1 and two junctions
ctop_b top_b vss 0.3f ; about 2 um of Metal1 and two junctions
.ends nonoverlap_nor3

* Phase driver
.subckt nonoverlap_driver vdd vss in out
xpre_up mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the output stage
xpre_down mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of the output stage
xout_up out mid vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rises in about 0.5 ns into 200 fF, longer than minimum for a third of the leakage
xout_down out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; falls in about 0.3 ns into 200 fF
cmid mid vss 1f ; about 8 um of Metal1
.ends nonoverlap_driver

.subckt nonoverlap vdd vss clk hold vbp phi1 phi2

* Inverted clock
xclk_up clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; skew to clk about 0.1 ns
xclk_down clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; skew to clk about 0.1 ns

* Cross-coupled NOR gates and drivers
xnor1 vdd vss delay2 clk hold phi1_gate nonoverlap_nor3
xnor2 vdd vss delay1 clk_b hold phi2_gate nonoverlap_nor3
xdriver1 vdd vss phi1_gate phi1 nonoverlap_driver
xdriver2 vdd vss phi2_gate phi2 nonoverlap_driver

* Delay chains from the loaded phases
xdelay1a vdd vss vbp phi1 chain1 nonoverlap_delay
xdelay1b vdd vss vbp chain1 delay1 nonoverlap_delay
xdelay2a vdd vss vbp phi2 chain2 nonoverlap_delay
xdelay2b vdd vss vbp chain2 delay2 nonoverlap_delay

* Wiring
cclk_b clk_b vss 1f ; about 10 um of Metal1 to the far NOR
cphi1_gate phi1_gate vss 1f ; about 8 um of Metal1
cphi2_gate phi2_gate vss 1f ; about 8 um of Metal1
cchain1 chain1 vss 0.5f ; about 5 um of Metal1
cchain2 chain2 vss 0.5f ; about 5 um of Metal1
cdelay1 delay1 vss 1f ; about 10 um of Metal1, across to the other NOR
cdelay2 delay2 vss 1f ; about 10 um of Metal1, across to the other NOR
.ends nonoverlap
