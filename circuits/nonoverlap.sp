* Non-overlap generator

* Starved delay inverter
* The ring stage's devices at the same vbp, with a fixed share of its node load of the same kind, so each
* gap is a fixed share of the ring's period and follows it over process, supply and heat.
.subckt nonoverlap_delay vdd vss vbp in out
xup rail in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in a ring stage
xstarve out vbp rail vdd sg13_lv_pmos w=3.2u l=0.8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; the ring stage's current, in one finger, which the cell's row height allows
xdown out in vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in a ring stage
xload vdd out vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3 of the ring node's gate load, as the drawn wiring adds about 1 ns to each gap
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
.ends nonoverlap_nor3

* Phase driver
.subckt nonoverlap_driver vdd vss in out
xpre_up mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the output stage
xpre_down mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of the output stage
xout_up out mid vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; rises in about 0.5 ns into 200 fF, longer than minimum for a third of the leakage
xout_down out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; falls in about 0.3 ns into 200 fF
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

.ends nonoverlap
