* Threshold monitor

.subckt monitor vdd vss sleep sleep_b vgp vmon

* self-biased inverter
XMP1 vgp vgp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; wide, runs near |Vtp| at 2 uA
XMN1 vgp vgp ns vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow, long channel keeps Vtn off the short-channel roll-off
XRD ns nsw vss rppd w=2u l=960u b=0 ; R_D 125 kOhm, same width as R_O so the ratio holds over the rppd corner
* Stack the source switch, because one device leaked 0.2 uA at ff, 1.32 V, 125 C with vgp at vdd.
XMN2 nsw sleep_b nstack vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; source switch, 2 kOhm with XMN4 beside R_D
XMN4 nstack sleep_b vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; second device of the stack

* mirror into R_O
XMP2 vmon vgp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; 1:1 copy of XMP1
XRO vmon vss vss rppd w=2u l=960u b=0 ; R_O equal to R_D

* power-down
XMP3 vgp sleep_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls vgp to vdd, mirror off
XMN3 vmon sleep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds vmon at vss

* wire estimates
Cvgp vgp vss 20f ; about 60 um of Metal1 to four mirror gates
Cns ns vss 5f ; short strap to R_D
Cnsw nsw vss 2f ; strap from R_D to the switch
Cnstack nstack vss 1f ; shared diffusion of the stack
Cvmon vmon vss 15f ; about 50 um of Metal2 to the scaler
.ends monitor
