* Threshold monitor

.subckt monitor vdd vss sleep sleep_b vgp vmon

* Self-biased inverter
xsense_p vgp vgp vdd vdd sg13_lv_pmos w=12.8u l=13.8u ng=2 as=4.35p ad=4.35p ps=27u pd=27u ; wide, so vgp sits near the PMOS threshold
xsense_n vgp vgp sense_source vss sg13_lv_nmos w=0.4u l=1.6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow, at a high current density, so its threshold carries more process than heat
xdegenerate sense_source degenerate_mid vss rppd w=1u l=202.8u b=0 ; R_D, rppd part, 52.7 kOhm
xdegenerate_rsil degenerate_mid switch_top vss rsil w=0.5u l=200u b=0 ; R_D, rsil part, 2.80 kOhm, whose +3100 ppm/K offsets part of the monitor's heat signal
* Stack the source switch, because one device leaked 0.2 uA at ff, 1.32 V, 125 C with vgp at vdd.
xswitch_top switch_top sleep_b switch_mid vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; source switch, under 1 kOhm with xswitch_bottom
xswitch_bottom switch_mid sleep_b vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; second device of the stack

* Mirror into R_O
xmirror vmon vgp vdd vdd sg13_lv_pmos w=3.7u l=13.8u ng=1 as=1.26p ad=1.26p ps=8.08u pd=8.08u ; 0.29 of xsense_p, so vgp carries less gate and R_O less current
xoutput vmon vss vss rppd w=1u l=496.4u b=0 ; R_O, 129 kOhm, 0.67 times R_D over the mirror ratio, rppd like R_D

* Power-down
xrelease vgp sleep_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls vgp to vdd, mirror off
xclamp vmon sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds vmon at vss

* Wire estimates
Cvgp vgp vss 20f ; about 60 um of Metal1 to the mirror, the bias_ok copy and the release switch
Csense_source sense_source vss 5f ; short strap to R_D
Cdegenerate_mid degenerate_mid vss 5f ; strap between the two parts of R_D
Cswitch_top switch_top vss 2f ; strap from R_D to the switch
Cswitch_mid switch_mid vss 1f ; shared diffusion of the stack
Cvmon vmon vss 15f ; about 50 um of Metal2 to the scaler
.ends monitor
