* Power-down control

.subckt powerdown vdd vss en run ready vgp en_rx sleep sleep_b hold bias_ok vdd_logic

* enable receiver
xreceive_up enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the one receiver of en
xreceive_down enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; trip near vdd/2 with xreceive_up
xbuffer_up en_rx enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the sequencer and the NOR
xbuffer_down en_rx enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pair of xbuffer_up

* set term: NOR of en_rx and run
xset_up_en ns1 en_rx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the width
xset_up_run set run ns1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the width
xset_down_en set en_rx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum pull-down
xset_down_run set run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum pull-down

* Latch sleep until bias_ok falls, so that a short dip of en always ends in a full power-down and a fresh count.
* sleep_b = not (set or (sleep and bias_ok))
xlatch_up_set np1 set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; AOI21 pull-up, series with the pair
xlatch_up_sleep sleep_b sleep np1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; AOI21 pull-up
xlatch_up_bias_ok sleep_b bias_ok np1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; AOI21 pull-up
xlatch_down_set sleep_b set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; AOI21 pull-down
xlatch_down_sleep sleep_b sleep nn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the width
xlatch_down_bias_ok nn1 bias_ok vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the width
xsleep_up sleep sleep_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives every sleep gate
xsleep_down sleep sleep_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives every sleep gate

* hold = not (sleep_b and ready)
xhold_up_sleep hold sleep_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND2 pull-up
xhold_up_ready hold ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND2 pull-up
xhold_down_sleep hold sleep_b nn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the width
xhold_down_ready nn2 ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the width

* bias_ok: a copy of the monitor current against a small sink
xcopy nb vgp vdd vdd sg13_lv_pmos w=12.8u l=13.8u ng=2 as=2.18p ad=2.18p ps=14.2u pd=14.2u ; full copy of xsense_p, so the trip sits near 1.0 V at slow_cold
xsink nb vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long-channel sink, about 0.6 uA near the trip, so the trip follows the monitor's thresholds (0.95 V at slow_cold)
xclear nb sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears bias_ok at once in sleep, so the latch lets go and a re-enable waits only for the bias
xsquare_up nbb nb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; squares the slow sink node
xsquare_down nbb nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; squares the slow sink node
xbias_ok_up bias_ok nbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the sequencer reset
xbias_ok_down bias_ok nbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the sequencer reset

* sequencer supply header
* Cut the sequencer's supply in sleep, because its kit cells leaked 0.53 uA of the 1 uA at fast_hot.
* The stack of two keeps the header's own leakage low, and run and ready are clamped low while the
* cells have no supply.
xheader_top nh sleep vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; header, with xheader_bottom about 100 Ohm by hand estimate, so about 0.1 V at a 1 mA peak
xheader_bottom vdd_logic sleep nh vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; second device of the stack
xclamp_run run sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds run low without supply
xclamp_ready ready sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds ready low without supply
xclamp_logic vdd_logic sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the cut supply at vss, a floating one stalled the solver at fast_hot

* wire estimates
Cenb enb vss 2f ; local Metal1
Cen_rx en_rx vss 20f ; about 80 um of Metal2 to the sequencer
Cns1 ns1 vss 1f ; shared diffusion of the series pair
Cnp1 np1 vss 1f ; shared diffusion of the series pair
Cnn1 nn1 vss 1f ; shared diffusion of the series pair
Cnn2 nn2 vss 1f ; shared diffusion of the series pair
Cnbb nbb vss 2f ; local Metal1
Cset set vss 2f ; local Metal1
Csleep sleep vss 40f ; about 150 um of Metal2 to every block
Csleepb sleep_b vss 40f ; about 150 um of Metal2 to every block
Chold hold vss 15f ; about 50 um of Metal2 to the non-overlap NORs
Cnb nb vss 3f ; local Metal1
Cbias bias_ok vss 12f ; about 20 um of Metal1 to the sequencer and 40 um of Metal2 to the ring's first stage
Cnh nh vss 3f ; shared diffusion of the header stack
Clogic vdd_logic vss 20f ; about 60 um of Metal2 over the sequencer
xdecap_logic vdd_logic vss cap_cmim w=16u l=16u ; about 0.4 pF of decoupling behind the header (the 11.5 um square of the phase load is 200 fF), vdd_logic fell to 1.10 V at the lowest in the active bench at typ
.ends powerdown
