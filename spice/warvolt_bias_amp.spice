.subckt warvolt_bias_amp VDDD VSS MID REP NB KICK PB

* DIFFERENTIAL PAIR
* The pair steers its tail into the PB diode only while REP is below MID, so start-up cannot
* drive REP far past mid-rail. The tail follows PB through NB, which makes the current level
* integrate on PB. The 1 pF on PB is what damps the loop against the replica string's pole.
xota1 PB MID TAIL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and long to lower the loop gain
xota2 VDDD REP TAIL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbd PB PB VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1/8 of the reference device
xtail TAIL NB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 Iref/8 so the pair balances at REP = MID
xcpb VDDD PB cap_cmim w=32u l=32u $ 1.5 pF dominant pole

* START-UP INJECTION
* KICK stays high until NB is up, and the pair passes this current to PB only while REP is low.
xkick TAIL KICK VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, the pair limits what reaches PB

.ends warvolt_bias_amp
