* Starved ring oscillator

* Starved stage
* The starving PMOS sits between the pull-up and the output, so its channel is cut off while the
* output is low and shares no charge into the output at the next rising edge.
.subckt ring_stage vdd vss vbp in out
xup rail in vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long gate is the stage load
xstarve out vbp rail vdd sg13_lv_pmos w=0.8u l=1.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; starves rising edges, 1.3 um2 for matching
xdown out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, least leakage, falls unstarved
crail rail vss 0.2f ; about 2 um of Metal1
.ends ring_stage

.subckt ring vdd vss sleep sleep_b bias_ok vctrl vbp clk

* Bias branch
xbias bias_drain vctrl vss vss sg13_lv_nmos w=3u l=33u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 99 um2 for matching, about 1.6 uA at vctrl 0.5 V
xbias_switch vbp sleep_b bias_drain vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on the drain side, so its drop does not move the current
xdiode vbp vbp diode_source vdd sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 100 um2 for matching
xdiode_switch diode_source sleep vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide for a drop of about 2.5 mV, long for low leakage in sleep
xclamp vbp sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the rails fully on in sleep
cbias_drain bias_drain vss 1f ; about 5 um of Metal1 and a junction
cdiode_source diode_source vss 2f ; about 10 um of Metal1 and a junction
cvbp vbp vss 10f ; about 60 um of Metal2 along the stages

* First stage, a NAND of n17 with sleep_b and bias_ok
* Holding stage 1 until bias_ok also rises gives the others time to settle to alternate levels
* after a supply ramp with en tied to vdd, where sleep never rises, so one edge launches.
xup1 rail1 n17 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same load as a ring stage
xwake1 rail1 sleep_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls stage 1 high in sleep
xhold1 rail1 bias_ok vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls stage 1 high until the bias is up
xstarve1 n1 vbp rail1 vdd sg13_lv_pmos w=0.8u l=1.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as in a ring stage
xdown1 n1 n17 nand_mid vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times a stage, for a stack of three
xwake_down1 nand_mid sleep_b nand_low vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times a stage, for a stack of three
xhold_down1 nand_low bias_ok vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times a stage, for a stack of three
crail1 rail1 vss 0.4f ; about 4 um of Metal1
cnand_mid nand_mid vss 0.2f ; about 1 um of Metal1 and a junction
cnand_low nand_low vss 0.2f ; about 1 um of Metal1 and a junction

* Stages 2 to 17
x2 vdd vss vbp n1 n2 ring_stage
x3 vdd vss vbp n2 n3 ring_stage
x4 vdd vss vbp n3 n4 ring_stage
x5 vdd vss vbp n4 n5 ring_stage
x6 vdd vss vbp n5 n6 ring_stage
x7 vdd vss vbp n6 n7 ring_stage
x8 vdd vss vbp n7 n8 ring_stage
x9 vdd vss vbp n8 n9 ring_stage
x10 vdd vss vbp n9 n10 ring_stage
x11 vdd vss vbp n10 n11 ring_stage
x12 vdd vss vbp n11 n12 ring_stage
x13 vdd vss vbp n12 n13 ring_stage
x14 vdd vss vbp n13 n14 ring_stage
x15 vdd vss vbp n14 n15 ring_stage
x16 vdd vss vbp n15 n16 ring_stage
x17 vdd vss vbp n16 n17 ring_stage

* Stage wiring
cn1 n1 vss 0.5f ; about 5 um of Metal1
cn2 n2 vss 0.5f ; about 5 um of Metal1
cn3 n3 vss 0.5f ; about 5 um of Metal1
cn4 n4 vss 0.5f ; about 5 um of Metal1
cn5 n5 vss 0.5f ; about 5 um of Metal1
cn6 n6 vss 0.5f ; about 5 um of Metal1
cn7 n7 vss 0.5f ; about 5 um of Metal1
cn8 n8 vss 0.5f ; about 5 um of Metal1
cn9 n9 vss 0.5f ; about 5 um of Metal1
cn10 n10 vss 0.5f ; about 5 um of Metal1
cn11 n11 vss 0.5f ; about 5 um of Metal1
cn12 n12 vss 0.5f ; about 5 um of Metal1
cn13 n13 vss 0.5f ; about 5 um of Metal1
cn14 n14 vss 0.5f ; about 5 um of Metal1
cn15 n15 vss 0.5f ; about 5 um of Metal1
cn16 n16 vss 0.5f ; about 5 um of Metal1
cn17 n17 vss 1f ; about 10 um of Metal1, back to stage 1 and the buffer

* Output buffer
* The first inverter is starved like a ring stage, so its late rising edge stretches the high phase
* of clk by half a stage and the duty lands near 50%.
xbuffer_up1 buffer_rail n17 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, light load on n17
xbuffer_starve buffer_mid vbp buffer_rail vdd sg13_lv_pmos w=0.8u l=1.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as in a ring stage
xbuffer_down1 buffer_mid n17 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in a ring stage
xbuffer_up2 clk buffer_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sharp clk edges into about 10 fF
xbuffer_down2 clk buffer_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sharp clk edges into about 10 fF
cbuffer_rail buffer_rail vss 0.2f ; about 2 um of Metal1
cbuffer_mid buffer_mid vss 0.5f ; about 5 um of Metal1
.ends ring
