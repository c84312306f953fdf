* REPLICA STRING
* X1's PMOS as it conducts in the exchange, scaled to 16 series units of
* 0.15/0.3 um with the gates at VSS and the well on VDDD. Every diffusion is
* shared with a neighbour, so z2 is used on both sides.
.subckt warvolt_pulse_replica TOP BOT VDDD VSS
xp1 p1 VSS TOP VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u $ X1's L, 0.15 um so that 16 units carry about 1 uA
xp2 p2 VSS p1 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp3 p3 VSS p2 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp4 p4 VSS p3 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp5 p5 VSS p4 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp6 p6 VSS p5 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp7 p7 VSS p6 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp8 p8 VSS p7 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp9 p9 VSS p8 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp10 p10 VSS p9 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp11 p11 VSS p10 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp12 p12 VSS p11 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp13 p13 VSS p12 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp14 p14 VSS p13 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp15 p15 VSS p14 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
xp16 BOT VSS p15 VDDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0285p ad=0.0285p ps=0.38u pd=0.38u
.ends warvolt_pulse_replica

.subckt warvolt_pulse_xor X A B VDDD VSS
* The kit's XOR2 at twice near-minimum widths. Each output drives about 6 fF of wiring in the
* drawn cell, which made the minimum taps the slowest step after a phase edge.
xn0 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp0 n6 A VDDD VDDD sg13_lv_pmos w=0.44u l=0.13u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
xp1 n1 B n6 VDDD sg13_lv_pmos w=0.44u l=0.13u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
xn4 n3 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3 X B n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 X n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 n5 A VDDD VDDD sg13_lv_pmos w=0.44u l=0.13u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
xp4 n5 B VDDD VDDD sg13_lv_pmos w=0.44u l=0.13u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
xp3 X n1 n5 VDDD sg13_lv_pmos w=0.44u l=0.13u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
.ends warvolt_pulse_xor

.subckt warvolt_pulse VDDD VSS EN PH PB PHD SLOT1 SLOT2 MID REP NB KICK

* ENABLE
xeninvn ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xeninvp ENB EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpboff PB EN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off when EN is low
xnboff NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off when EN is low

* MID-RAIL DIVIDER
* Each PMOS sits in its own well at its own source, so the two halves match and MID is VDDD/2.
xdivhi MID MID VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, tens of nA at ff_hot
xdivlo DIVB DIVB MID MID sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdiven DIVB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REPLICA LEG
* The string runs from VDDD down to REP, which the loop holds at mid-rail, so each unit sees
* the gate drive of X1 from the start of the exchange to past its end. The sink copies NB.
xrep VDDD REP VDDD VSS warvolt_pulse_replica
xmref REP NB VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ Iref, two fingers of the NB diode

* NMOS BIAS LINE
xmnb NB PB VDDD VDDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half the reference current
xnbd NB NB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnb NB VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF, so that NB and the kick settle with PB

* NMOS STARVING LINE
* A diode of narrow fingers runs denser than NB, so that the starving devices and the nodes they
* precharge stay small.
xmnc NC PB VDDD VDDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ Iref/2, as xmnb
xncd NC NC VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u $ 0.15 um fingers, as in the starving devices
xcnc NC VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF against delay-cell kick, small enough to settle with PB

* START-UP
* KICK turns on the amplifier's kick device while NB is low. Once NB is up, its mirror holds
* KICK at VSS, and the kick device is off.
xsuup KICK ENB VDDD VDDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak always-on pull-up, tens of nA
xsudn KICK NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks several times the pull-up once running
xsuen KICK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DELAY CELL 1
* PH falls into X1's slot and rises into X2's, so the PMOS side sets the X1 slot here.
xs1p S1P PB VDDD VDDD sg13_lv_pmos w=6.3u l=0.5u ng=5 as=1.386p ad=1.386p ps=9.76u pd=9.76u $ X1 slot, 5.3 Iref against S1's 4 fF of wiring, 3.1 ns at ss_cold
xs1pw S1 PH S1P VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1nw S1 PH S1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs1n S1N NC VSS VSS sg13_lv_nmos w=5.5u l=1u ng=11 as=1.12p ad=1.12p ps=10.48u pd=10.48u $ X2 slot, 9.2 Iref against the wiring, long enough for the N2C guard too
xc1 S1 VSS cap_cmim w=1.15u l=1.15u $ 2.2 fF, the smallest square MIM the kit allows (MIM.a, MIM.f)
* The inverters are stacked two high, because the slow ramp on S1 and S2 drew crossover current
* through both sides, about 60 fJ a cycle at ff_hot with single devices.
xr1p T1 S1 r1p VDDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three times the first cut, for T1's 10 fF of wiring
xr1p2 r1p S1 VDDD VDDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xr1n T1 S1 r1n VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xr1n2 r1n S1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* DELAY CELL 2
* T1 rises into X1's slot and falls into X2's, so here the NMOS side sets the X1 slot.
xs2p S2P PB VDDD VDDD sg13_lv_pmos w=39.6u l=0.5u ng=15 as=7.92p ad=7.92p ps=48.24u pd=48.24u $ X2 slot, 33 Iref, so that the falling edge ends within 5 ns at ss_cold
xs2pw S2 T1 S2P VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2nw S2 T1 S2N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2n S2N NC VSS VSS sg13_lv_nmos w=5.31u l=1u ng=9 as=1.0974p ad=1.0974p ps=9.62u pd=9.62u $ X1 slot, 8.9 Iref against the wiring, 1.3 times the rising exchange at ss_cold
xc2 S2 VSS cap_cmim w=1.15u l=1.15u $ as cell 1
xr2p T2 S2 r2p VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ five times the first cut, to end the falling edge sooner
xr2p2 r2p S2 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr2n T2 S2 r2n VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xr2n2 r2n S2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* SLOT DECODE
* PHD runs through the same XOR and AND as SLOT1, so that the two line up.
xx0 D0 PH VSS VDDD VSS warvolt_pulse_xor
xx1 D1 PH T1 VDDD VSS warvolt_pulse_xor
xx2 D2 T1 T2 VDDD VSS warvolt_pulse_xor
xa0n1 A0B D0 a0m VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ twice SLOT1's AND gate, which keeps PHD with SLOT1 in the drawn cell
xa0n2 a0m VDDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xa0p1 A0B D0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa0p2 A0B VDDD VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1n1 A1B D1 a1m VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1n2 a1m EN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1p1 A1B D1 VDDD VDDD sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xa1p2 A1B EN VDDD VDDD sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xa2n1 A2B D2 a2m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xa2n2 a2m EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xa2p1 A2B D2 VDDD VDDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2p2 A2B EN VDDD VDDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* OUTPUTS
* Each drives about 20 fF. PHD and SLOT1 are balanced so that PHD falls as SLOT1 rises. SLOT1
* keeps its drive, because a slower SLOT1 edge turns X1 on later and the falling exchange grew by
* 4 to 6%. In the drawn cell PHD's path is twice as wide instead, since SLOT1 runs ahead of it there.
xo0n PHD A0B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice SLOT1's, as its AND gate
xo0p PHD A0B VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo1n SLOT1 A1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1p SLOT1 A1B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* SLOT2 is a NOR with SLOT1 itself, so it rises only once SLOT1 has fallen. Its NMOS and gate are
* smaller than SLOT1's, and its series PMOS stay wide to hold the gap after SLOT1.
xo2n1 SLOT2 A2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo2n2 SLOT2 SLOT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo2p1 o2m SLOT1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo2p2 SLOT2 A2B o2m VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends warvolt_pulse
