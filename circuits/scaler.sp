* Monitor-to-control scaler

.subckt scaler vdd vss sleep sleep_b vmon vctrl

* PMOS source follower
XMP1 fs sleep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; load switch
XRF fs vfol vss rppd w=1u l=200u b=0 ; follower load about 50 kOhm
XMP2 vss vmon vfol vdd sg13_lv_pmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u ; levels vmon up by |Vgs|, 40 um2 for offset

* degenerated common-source stage
XMP3 ld sleep vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u ; load switch, under 1% of R_L
XRL ld vctrl vss rsil w=0.5u l=1430u b=0 ; R_L 20 kOhm
XMN1 vctrl vfol cs vss sg13_lv_nmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u ; 40 um2 for offset
XRS cs csw vss rsil w=0.5u l=960u b=0 ; R_S 13.4 kOhm, gain R_L/R_S of 1.5 puts vctrl near 0.5 V at typical
XMN2 csw sleep_b vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u ; source switch

* power-down clamp
XMN3 vctrl sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds vctrl at vss

* wire estimates
Cfs fs vss 2f ; strap from the switch to R_F
Cvfol vfol vss 10f ; about 30 um of Metal1
Cld ld vss 3f ; strap from the switch to R_L
Ccs cs vss 5f ; short strap to R_S
Ccsw csw vss 2f ; strap from R_S to the switch
Cvctrl vctrl vss 30f ; about 100 um of Metal2 to the ring bias
.ends scaler
