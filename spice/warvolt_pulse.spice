* REPLICA UNIT
* Seven series copies of the NMOS half of X1, scaled to 0.15/0.3 um, gates
* fully on. Every diffusion here is shared with a neighbour, so z2 is used
* on both sides.
.subckt warvolt_pulse_rep7 TOP BOT VDDD VSS
xn1 TOP VDDD n1 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xn2 n1 VDDD n2 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xn3 n2 VDDD n3 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xn4 n3 VDDD n4 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xn5 n4 VDDD n5 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xn6 n5 VDDD n6 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xn7 n6 VDDD BOT VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
.ends warvolt_pulse_rep7

.subckt warvolt_pulse VDDD VSS EN PH PB PHD SLOT1 SLOT2 MID REP NB KICK

* ENABLE
xeninv ENB EN VDDD VSS sg13g2_inv_1
xpboff PB EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off when EN is low
xnboff NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off when EN is low

* MID-RAIL DIVIDER
* Each PMOS sits in its own well at its own source, so the two halves match and MID is VDDD/2.
xdivhi MID MID VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, tens of nA at ff_hot
xdivlo DIVB DIVB MID MID sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdiven DIVB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REPLICA LEG
* The loop holds REP at mid-rail, so the replica string spans the lower half of the exchange.
* 56 NMOS units carry about 1 uA at tt.
xmref REP PB VDDD VDDD sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ Iref about 1 uA, 8x the PB diode
xrep1 REP R1 VDDD VSS warvolt_pulse_rep7
xrep2 R1 R2 VDDD VSS warvolt_pulse_rep7
xrep3 R2 R3 VDDD VSS warvolt_pulse_rep7
xrep4 R3 R4 VDDD VSS warvolt_pulse_rep7
xrep5 R4 R5 VDDD VSS warvolt_pulse_rep7
xrep6 R5 R6 VDDD VSS warvolt_pulse_rep7
xrep7 R6 R7 VDDD VSS warvolt_pulse_rep7
xrep8 R7 VSS VDDD VSS warvolt_pulse_rep7

* NMOS BIAS LINE
xmnb NB PB VDDD VDDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half the reference current
xnbd NB NB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Decouple NB and PB so that the delay cells cannot kick the starving current.
xcnb NB VSS cap_cmim w=26u l=26u $ 1 pF against delay-cell kick

* START-UP
* KICK turns on the amplifier's kick device while NB is low. Once NB is up, its mirror holds
* KICK at VSS, and the kick device is off.
xsuup KICK ENB VDDD VDDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak always-on pull-up, tens of nA
xsudn KICK NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks several times the pull-up once running
xsuen KICK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAP 0
xtap0 T0 PH VDDD VSS sg13g2_buf_1

* DELAY CELL 1
xs1p S1P PB VDDD VDDD sg13_lv_pmos w=7.2u l=0.5u ng=4 as=1.91p ad=1.37p ps=5.72u pd=1.52u $ 6x Iref
xs1pw S1 T0 S1P VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1nw S1 T0 S1N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1n S1N NB VSS VSS sg13_lv_nmos w=7.2u l=1u ng=4 as=1.91p ad=1.37p ps=5.72u pd=1.52u $ 12x the NB diode, about 6 uA
xc1 S1 VSS cap_cmim w=1.45u l=1.45u $ sets slot 1 with the starving current
xr1 T1 S1 VDDD VSS sg13g2_inv_1

* DELAY CELL 2
xs2p S2P PB VDDD VDDD sg13_lv_pmos w=7.2u l=0.5u ng=4 as=1.91p ad=1.37p ps=5.72u pd=1.52u $ 6x Iref
xs2pw S2 T1 S2P VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2nw S2 T1 S2N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n S2N NB VSS VSS sg13_lv_nmos w=7.2u l=1u ng=4 as=1.91p ad=1.37p ps=5.72u pd=1.52u $ 12x the NB diode, about 6 uA
xc2 S2 VSS cap_cmim w=1.8u l=1.8u $ evens slot 2 with slot 1, cell 2 runs about 20% faster at equal size
xr2 T2 S2 VDDD VSS sg13g2_inv_1

* SLOT DECODE
* PHD goes through the same XOR and AND as the slots so that all three outputs line up.
xx0 D0 T0 VSS VDDD VSS sg13g2_xor2_1
xx1 D1 T0 T1 VDDD VSS sg13g2_xor2_1
xx2 D2 T1 T2 VDDD VSS sg13g2_xor2_1
xa0 PHD D0 VDDD VDDD VSS sg13g2_and2_1
xa1 SLOT1 D1 EN VDDD VSS sg13g2_and2_1
xa2 SLOT2 D2 EN VDDD VSS sg13g2_and2_1

.ends warvolt_pulse
