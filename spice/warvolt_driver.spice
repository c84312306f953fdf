.subckt warvolt_driver VDDD VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C

* VMAX SELECTOR
* An NMOS pair compares VIN with VDDD, so VMAX follows the higher supply
* without the threshold gap of a plain cross-coupled pair. Tail current
* comes from a long device on VDDD (well under 1 uA).
xsel_a sel_d VIN sel_t VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_b sel_o VDDD sel_t VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_ld sel_d sel_d VMAX VMAX sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_lo sel_o sel_d VMAX VMAX sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_tail sel_t VDDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gain stage: sel_o only falls to the tail node, so a PMOS against a sink
* restores a full swing; sel_lo is high while VDDD is the higher supply
xsel_cs sel_lo sel_o VMAX VMAX sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_cl sel_lo VDDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel_i1p sel_n sel_lo VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_i1n sel_n sel_lo VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_i2p sel_g1 sel_n VMAX VMAX sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel_i2n sel_g1 sel_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_i3p sel_g2 sel_g1 VMAX VMAX sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel_i3n sel_g2 sel_g1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* switches carry the P1 pull-up charge, under 1 pC an edge
xsel_vin VMAX sel_g1 VIN VMAX sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsel_vddd VMAX sel_g2 VDDD VMAX sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* reservoir, 15 pF of inverted gate against about 0.6 pF on P1
xsel_cap VSS VMAX VSS VSS sg13_lv_nmos w=100u l=10u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* DECODE
* States from PHD, SLOT1 and SLOT2: idle 1, idle 2, and the two slots of
* each edge. In exchange mode a net floats while an exchange switch joins it.
xinv_a ph_n PHD VDDD VSS sg13g2_inv_1
xand_ex ex CS_EN DRV_EN VDDD VSS sg13g2_and2_1
xnor_i1 idle1 ph_n SLOT1 SLOT2 VDDD VSS sg13g2_nor3_1
xnor_i2 idle2 PHD SLOT1 SLOT2 VDDD VSS sg13g2_nor3_1
xor_busy busy PHD SLOT1 SLOT2 VDDD VSS sg13g2_or3_1
xxor_as1 ph_xs1 PHD SLOT1 VDDD VSS sg13g2_xor2_1
xmux_p1 p1_hold PHD ph_xs1 CS_EN VDDD VSS sg13g2_mux2_1

* P1: pull-up released during the X1 slots and, in classic mode, from the
* rising edge; pull-down only in idle 1
xand_p1u p1_pu_b_lo DRV_EN p1_hold VDDD VSS sg13g2_and2_1
xand_p1d p1_pd_pre DRV_EN idle1 VDDD VSS sg13g2_and2_1
xbuf_p1d p1_pd p1_pd_pre VDDD VSS sg13g2_buf_2

* N1: pull-down in idle 2 only when exchanging, from the falling edge when classic
xor_n1m n1_mode CS_EN PHD VDDD VSS sg13g2_or2_1
xnand_n1d n1_pd_pre DRV_EN busy n1_mode VDDD VSS sg13g2_nand3_1
xbuf_n1d n1_pd n1_pd_pre VDDD VSS sg13g2_buf_2
xnand_n1u n1_pu_b_pre DRV_EN idle1 VDDD VSS sg13g2_nand2_1
xbuf_n1u n1_pu_b n1_pu_b_pre VDDD VSS sg13g2_buf_2

* N2S: mirror of P1 on the other phase
xnand_n2su n2s_pu_b_pre DRV_EN idle2 VDDD VSS sg13g2_nand2_1
xbuf_n2su n2s_pu_b n2s_pu_b_pre VDDD VSS sg13g2_buf_2
xinv_de de_n DRV_EN VDDD VSS sg13g2_inv_1
xor_n2sd n2s_pd_pre de_n p1_hold VDDD VSS sg13g2_or2_1
xbuf_n2sd n2s_pd n2s_pd_pre VDDD VSS sg13g2_buf_2

* N2C: driven classically; it rises only after the finish delay and once
* N1 has left S3's conduction, to avoid a short of VOUT through S3 and S7
xdly_i2 idle2_dly idle2 VDDD VSS sg13g2_dlygate4sd1_1
xbuf_n2cd n2c_pd n2s_pu_b_pre VDDD VSS sg13g2_buf_2
xnand_n2cu n2c_pu_b_pre DRV_EN idle2_dly n1_low VDDD VSS sg13g2_nand3_1
xand_n2cu n2c_pu_b_g n2c_pu_b_pre idle2 VDDD VSS sg13g2_nand2b_1
xbuf_n2cu n2c_pu_b n2c_pu_b_g VDDD VSS sg13g2_buf_2

* X1: NMOS half on the falling edge (N1 high, P1 low), PMOS half on the rising one
xand_x1n x1n_pre ex ph_n SLOT1 VDDD VSS sg13g2_and3_1
xbuf_x1n x1n_on x1n_pre VDDD VSS sg13g2_buf_2
xnand_x1p x1p_b_lo ex PHD SLOT2 VDDD VSS sg13g2_nand3_1

* X2: slot 1 of the rising edge waits for N2C to fall below S7's threshold
xand_r1 x2_rise PHD SLOT1 n2c_low VDDD VSS sg13g2_and3_1
xand_f2 x2_fall ph_n SLOT2 VDDD VSS sg13g2_and2_1
xor_x2 x2_any x2_rise x2_fall VDDD VSS sg13g2_or2_1
xand_x2 x2_pre ex x2_any VDDD VSS sg13g2_and2_1
xbuf_x2 x2_on x2_pre VDDD VSS sg13g2_buf_2

* GUARD DETECTORS
* Ratioed inverters. A weak PMOS against a wide NMOS pulls each trip point
* well below mid-rail.
xdet_n1p n1_low_b N1 VDDD VDDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdet_n1n n1_low_b N1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdet_n1i n1_low n1_low_b VDDD VSS sg13g2_buf_1
xdet_n2p n2c_low_b N2C VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdet_n2n n2c_low_b N2C VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdet_n2i n2c_low n2c_low_b VDDD VSS sg13g2_buf_1

* LEVEL SHIFTERS TO VMAX
* P1 and X1's PMOS must turn fully off at VMAX, which can exceed VDDD.
xinv_p1s p1_s_n p1_pu_b_lo VDDD VSS sg13g2_inv_1
xls1_na ls1_a p1_pu_b_lo VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls1_nb ls1_b p1_s_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls1_pa ls1_a ls1_b VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls1_pb ls1_b ls1_a VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ls1_b follows p1_pu_b_lo; two VMAX inverters buffer it onto the 12 um gate
xls1_i1p ls1_c ls1_b VMAX VMAX sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls1_i1n ls1_c ls1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls1_i2p p1_pu_b ls1_c VMAX VMAX sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls1_i2n p1_pu_b ls1_c VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinv_x1s x1p_s_n x1p_b_lo VDDD VSS sg13g2_inv_1
xls2_na ls2_a x1p_b_lo VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls2_nb ls2_b x1p_s_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls2_pa ls2_a ls2_b VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls2_pb ls2_b ls2_a VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls2_i1p ls2_c ls2_b VMAX VMAX sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls2_i1n ls2_c ls2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls2_i2p x1p_b ls2_c VMAX VMAX sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xls2_i2n x1p_b ls2_c VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FINAL STAGES
* Sized for about 0.5 ns finish edges on the 0.35 to 0.6 pF switch gates
xp1_pu P1 p1_pu_b VMAX VMAX sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xp1_pd P1 p1_pd VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn1_pu N1 n1_pu_b VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xn1_pd N1 n1_pd VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn2s_pu N2S n2s_pu_b VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xn2s_pd N2S n2s_pd VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn2c_pu N2C n2c_pu_b VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xn2c_pd N2C n2c_pd VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* EXCHANGE SWITCHES
* X1 joins N1 and P1 near mid-rail, in L = 0.3 um like the slot bias
* replica. The NMOS half carries the falling edge, where the nets meet at
* 0.5 VDDD and must settle well inside the 1.1 ns slot.
xx1_n N1 x1n_on P1 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xx1_p N1 x1p_b P1 VMAX sg13_lv_pmos w=16u l=0.3u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* X2 joins N1 and N2S at 0.3 to 0.4 VDDD, where an NMOS conducts well
xx2 N1 x2_on N2S VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.ends warvolt_driver
