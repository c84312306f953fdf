.subckt warvolt_comp VDDD VSS CLK CMP_EN VREF VOUT CMP

* CLOCK GATE
* ck is high (reset) while CLK is high or the comparator is disabled
xgate ck CLK CMP_EN VDDD VSS sg13g2_nand2b_1

* STRONGARM LATCH
* PMOS inputs, because both inputs sit near 0.32 V. Evaluates while ck is low.
xtail tail ck tsrc VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcut tsrc done VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 um2 per side; with the 2 um2 latch devices below, the offset sigma is
* 1.8 mV over 12 mismatch samples at tt
xin1 x1 VOUT tail VDDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xin2 x2 VREF tail VDDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xpc1 o1 o2 x1 VDDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpc2 o2 o1 x2 VDDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnc1 o1 o2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnc2 o2 o1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrx1 x1 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrx2 x2 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xro1 o1 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xro2 o2 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAIL CUT
* Once either latch output has tripped its inverter, done turns xcut off,
* so the tail, the pair's drains and the winning output stop charging
* towards VDDD for the rest of the evaluation.
xdone_p1 done o1_n VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdone_p2 done o2_n VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdone_n1 done o1_n dmid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdone_n2 dmid o2_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR LATCH
* Equal inverters on both outputs keep the latch loads matched. o1 wins
* when VOUT is below VREF, which sets CMP.
xinv_o1 o1_n o1 VDDD VSS sg13g2_inv_1
xinv_o2 o2_n o2 VDDD VSS sg13g2_inv_1
xsr_set CMP o1_n cmp_n VDDD VSS sg13g2_nand2_1
xsr_reset cmp_n o2_n CMP VDDD VSS sg13g2_nand2_1

* REFERENCE DECOUPLING
* The tail edge couples tens of femtocoulombs into each input through the
* pair's gate capacitance. VOUT carries nanofarads, so VREF gets 20 pF here,
* which leaves a kick of about a millivolt with a 10 kohm reference source.
xcref VREF VSS cap_cmim w=115u l=115u

.ends warvolt_comp
