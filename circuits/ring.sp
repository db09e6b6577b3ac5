* Starved ring oscillator

* Starved stage
* The starving PMOS sits between the pull-up and the output, so its channel is cut off while the
* output is low and shares no charge into the output at the next rising edge.
.subckt ring_stage vdd vss vbp in out
xup rail in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong switch, so the rising edge follows the rail current
xstarve out vbp rail vdd sg13_lv_pmos w=3.2u l=0.8u ng=2 as=1.088p ad=0.544p ps=7.08u pd=3.88u ; starves rising edges, two fingers of the diode's size, so the mirror gives twice the diode current at the diode's density; drain shared between the fingers
xdown out in vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; sets the next trip point, long for a need flat with heat and supply
xload vdd out vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; node load, a gate that moves with the devices over process, large so the need spreads 1.17 from ff to ss
.ends ring_stage

.subckt ring vdd vss sleep sleep_b bias_ok vctrl vbp clk

* Bias branch
xbias bias_drain vctrl bias_source vss sg13_lv_nmos w=5.72u l=4.2u ng=1 as=1.945p ad=1.945p ps=12.12u pd=12.12u ; about 24 um2 for matching, saturated by 105 mV or more at slow_hot, 1.08 V
xdegenerate bias_source vss vss rppd w=1u l=45.6u b=0 ; R_B, 11.9 kOhm, takes part of the bias device's own process and heat off the current
xbias_switch vbp sleep_b bias_drain vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on the drain side, so its drop does not move the current
xdiode vbp vbp diode_source vdd sg13_lv_pmos w=6.4u l=0.8u ng=4 as=2.18p ad=1.22p ps=15.5u pd=7.9u ; four fingers of the rail devices' width and length, drawn among the stages so the ratio holds over process, heat and gradients
xdiode_switch diode_source sleep vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; wide for a drop of a few mV, long for low leakage in sleep
xclamp vbp sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the rails fully on in sleep

* First stage, a NAND of n17 with sleep_b and bias_ok
* Holding stage 1 until bias_ok also rises gives the others time to settle to alternate levels
* after a supply ramp with en tied to vdd, where sleep never rises, so one edge launches.
xup1 rail1 n17 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in a ring stage
xwake1 rail1 sleep_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls stage 1 high in sleep
xhold1 rail1 bias_ok vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls stage 1 high until the bias is up
xstarve1 n1 vbp rail1 vdd sg13_lv_pmos w=3.2u l=0.8u ng=2 as=1.088p ad=0.544p ps=7.08u pd=3.88u ; as in a ring stage
xdown1 n1 n17 nand_mid vss sg13_lv_nmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times a stage, for a stack of three
xwake_down1 nand_mid sleep_b nand_low vss sg13_lv_nmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times a stage, for a stack of three
xhold_down1 nand_low bias_ok vss vss sg13_lv_nmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times a stage, for a stack of three
xload1 vdd n1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as in a ring stage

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

* Output buffer
* The first inverter is starved like a ring stage, so its late rising edge stretches the high phase
* of clk by half a stage and the duty lands near 50%.
xbuffer_up1 buffer_rail n17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on n17
xbuffer_starve buffer_mid vbp buffer_rail vdd sg13_lv_pmos w=3.2u l=0.8u ng=2 as=1.088p ad=0.544p ps=7.08u pd=3.88u ; as in a ring stage
xbuffer_down1 buffer_mid n17 vss vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as in a ring stage
xbuffer_up2 clk buffer_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sharp clk edges into about 30 fF
xbuffer_down2 clk buffer_mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sharp clk edges into about 30 fF
.ends ring
