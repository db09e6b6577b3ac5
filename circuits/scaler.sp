* Monitor-to-control scaler

.subckt scaler vdd vss sleep sleep_b vmon vctrl

* PMOS source follower
xfollower_switch follower_top sleep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; load switch, under 1% of R_F
xfollower_load follower_top vfol vss rppd w=1u l=1893.2u b=0 ; R_F, 492 kOhm, a few uA through the follower
xfollower vss vmon vfol vdd sg13_lv_pmos w=32.4u l=0.55u ng=4 as=11p ad=11p ps=67.5u pd=67.5u ; levels vmon up by its source-gate voltage, weakly inverted, wide for offset

* Tap of the load
xtap_switch tap_supply sleep vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; cuts the divider in sleep, about 0.3 kOhm in the top leg
xtap_top tap_supply tap vss rppd w=1u l=63.7u b=0 ; with xtap_bottom, c = 0.770 of vdd and 12.8 kOhm in series with R_L
xtap_bottom tap vss vss rppd w=1u l=213.4u b=0 ; lower leg of the tap, rppd like the upper

* Degenerated common-source stage
xload tap vctrl vss rsil w=0.5u l=1865u b=0 ; R_L, 26.1 kOhm of rsil, whose +3100 ppm/K raises the gain when hot
xcommon_source vctrl vfol source vss sg13_lv_nmos w=2.4u l=0.51u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; short, so its threshold adds to the process signal, saturated by 110 mV or more
xsource source source_mid vss rsil w=0.5u l=424.7u b=0 ; R_S, rsil part, 5.95 kOhm
xsource_rppd source_mid source_switch vss rppd w=1u l=13.5u b=0 ; R_S, rppd part, 3.51 kOhm, sets the gain's temperature slope against R_L
xsource_switch source_switch sleep_b vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u ; source switch, about 0.1 kOhm

* Power-down clamp
xclamp vctrl sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds vctrl at vss

* Wire estimates
Cfollower_top follower_top vss 2f ; strap from the switch to R_F
Cvfol vfol vss 10f ; about 30 um of Metal1
Ctap_supply tap_supply vss 2f ; strap from the switch to the divider
Ctap tap vss 5f ; strap from the divider to R_L
Csource source vss 5f ; short strap to R_S
Csource_mid source_mid vss 3f ; strap between the two parts of R_S
Csource_switch source_switch vss 2f ; strap from R_S to the switch
Cvctrl vctrl vss 30f ; about 100 um of Metal2 to the ring bias
.ends scaler
