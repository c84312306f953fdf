.subckt warvolt_driver VDDD VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C
* Every part runs from VDDD or VMAX. The parts have their own supply pins
* only so that a testbench can meter each one.
xparts VDDD VDDD VDDD VDDD VDDD VMAX VMAX VMAX VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN
+ P1 N1 N2S N2C warvolt_driver_parts
.ends warvolt_driver

.subckt warvolt_driver_parts VDDD_DEC VDDD_FIN VDDD_DET VDDD_EX VDDD_SEL VMAX VMAX_FIN VMAX_LS
+ VMAX_EX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C

* VMAX SELECTOR
* An NMOS pair compares VIN with VDDD, so VMAX follows the higher supply
* without the threshold gap of a plain cross-coupled pair. Tail current
* comes from a long device on VDDD (about 0.6 uA at tt).
xsel_a sel_d VIN sel_t VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_b sel_o VDDD_SEL sel_t VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_ld sel_d sel_d VMAX VMAX sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_lo sel_o sel_d VMAX VMAX sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_tail sel_t VDDD_SEL VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gain stage: sel_o only falls to the tail node, so a PMOS against a sink
* restores a full swing; sel_lo is high while VDDD is the higher supply
xsel_cs sel_lo sel_o VMAX VMAX sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel_cl sel_lo VDDD_SEL VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsel_i1p sel_n sel_lo VMAX VMAX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_i1n sel_n sel_lo VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_i2p sel_g1 sel_n VMAX VMAX sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel_i2n sel_g1 sel_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_i3p sel_g2 sel_g1 VMAX VMAX sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsel_i3n sel_g2 sel_g1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* switches carry the P1 pull-up charge, under 1 pC an edge
xsel_vin VMAX sel_g1 VIN VMAX sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsel_vddd VMAX sel_g2 VDDD_SEL VMAX sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* reservoir, 15 pF of inverted gate against about 0.8 pF on P1. A PMOS with
* its gate on VSS leaks a tenth of the gate current of an NMOS with its gate
* on VMAX (0.44 against 4.3 uA at ff_hot).
xsel_cap VMAX VSS VMAX VMAX sg13_lv_pmos w=100u l=10u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* ENABLES
* DRV_EN and CS_EN are static while the phases run.
xen_bp en_b DRV_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xen_bn en_b DRV_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xex_bp1 ex_b CS_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xex_bp2 ex_b DRV_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xex_bn1 ex_b CS_EN xex_b_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xex_bn2 xex_b_1 DRV_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xexp ex ex_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xexn ex ex_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PHASE AND SLOT DECODE
* Minimum-size static gates. idle is high in idle 1 and idle 2.
xph_np ph_n PHD VDDD_DEC VDDD_DEC sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph_nn ph_n PHD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xidlep1 xidle_1 SLOT1 VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xidlep2 idle SLOT2 xidle_1 VDDD_DEC sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xidlen1 idle SLOT1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidlen2 idle SLOT2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* N1 pull-up and P1 pull-down, both in idle 1
xn1up1 n1_pu_b DRV_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn1up2 n1_pu_b PHD VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn1up3 n1_pu_b idle VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn1un1 n1_pu_b DRV_EN xn1u_1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn1un2 xn1u_1 PHD xn1u_2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn1un3 xn1u_2 idle VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp1dp p1_pd n1_pu_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1dn p1_pd n1_pu_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* N2S pull-up in idle 2; the same node holds N2C low outside idle 2
xn2sup1 n2s_pu_b DRV_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2sup2 n2s_pu_b ph_n VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2sup3 n2s_pu_b idle VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2sun1 n2s_pu_b DRV_EN xn2su_1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2sun2 xn2su_1 ph_n xn2su_2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2sun3 xn2su_2 idle VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* N1 pull-down: idle 2 when exchanging, from the falling edge when classic
xn1dbp1 n1_pd_b_1 en_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1dbp2 n1_pd_b ph_n n1_pd_b_1 VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1dbp3 n1_pd_b_2 ex_b n1_pd_b_1 VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1dbp4 n1_pd_b idle n1_pd_b_2 VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1dbn1 n1_pd_b en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1dbn2 n1_pd_b ph_n n1_pd_b_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1dbn3 n1_pd_b_3 ex_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1dbn4 n1_pd_b_3 idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1dp n1_pd n1_pd_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn1dn n1_pd n1_pd_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* P1 pull-up release and N2S pull-down
* h is high from slot 2 of the rising edge to slot 2 of the falling edge
* when exchanging, and while PHD is high when classic. It is latched from
* PHD during slot 2, because a gate on PHD and SLOT1 would glitch at the
* falling edge, where both change at once.
xgate_bp1 xgate_b_1 SLOT2 VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_bp2 gate_b ex_b xgate_b_1 VDDD_DEC sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_bn1 gate_b SLOT2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ opens the set path early in the short falling-edge slot 2
xgate_bn2 gate_b ex_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgatep gate gate_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xgaten gate gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhbp1 h_b_1 PHD VDDD_DEC VDDD_DEC sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 um: sets h in the falling edge's slot 2, 0.41 ns at ss, -40 C, VDDD 1.32 V
xhbp2 h_b gate_b h_b_1 VDDD_DEC sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ as xhbp1, in series with it
xhbp3 h_b DRV_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds h low while the drivers are off
xhbn1 h_b gate h_b_2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.6 um against the drawn h_b wiring
xhbn2 h_b_2 PHD h_b_3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.6 um against the drawn h_b wiring
xhbn3 h_b_3 DRV_EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.6 um against the drawn h_b wiring
xhkp1 h_b_4 h VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhkp2 h_b gate h_b_4 VDDD_DEC sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhkn1 h_b gate_b h_b_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhkn2 h_b_5 h VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2sdp1 n2s_pd h_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2sdp2 n2s_pd DRV_EN VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2sdn1 n2s_pd h_b xn2sd_1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2sdn2 xn2sd_1 DRV_EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhp h h_b VDDD_DEC VDDD_DEC sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ h follows h_b inside slot 2, against its drawn wiring
xhn h h_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xhp

* LEVEL SHIFTERS TO VMAX
* P1 and X1's PMOS must turn fully off at VMAX, which can exceed VDDD.
xls1na ls1_a h VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xls1nb ls1_b h_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xls1pa ls1_a ls1_b VMAX_LS VMAX_LS sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xls1pb ls1_b ls1_a VMAX_LS VMAX_LS sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xls1op p1_pu_b ls1_a VMAX_LS VMAX_LS sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xls1on p1_pu_b ls1_a VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* EXCHANGE SWITCH DRIVE
* X1 is a PMOS, on in slot 1 of the falling edge and slot 2 of the rising
* edge; its gate is shifted to VMAX
* X1's falling-edge term takes x1_h, a copy of the latched phase h, in place
* of ph_n, because PHD and ph_n reach this gate after SLOT1 while h settles
* half a period earlier. The copy has an inverter of its own off h_b, so that
* its wiring stays off h, which is on P1's release path.
xx1hp x1_h h_b VDDD_EX VDDD_EX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of h, timing not critical
xx1hn x1_h h_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of h, timing not critical
xx1bp1 x1_b_1 x1_h VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ latched phase
xx1bp2 x1_b_1 SLOT1 VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx1bp3 x1_b PHD x1_b_1 VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx1bp4 x1_b SLOT2 x1_b_1 VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx1bp5 x1_b ex VDDD_EX VDDD_EX sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xx1bn1 x1_b_2 ex VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx1bn2 x1_b_3 x1_h x1_b_2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ latched phase
xx1bn3 x1_b SLOT1 x1_b_3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx1bn4 x1_b_4 PHD x1_b_2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx1bn5 x1_b SLOT2 x1_b_4 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx1ip x1 x1_b VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx1in x1 x1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls2na ls2_a x1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xls2nb ls2_b x1_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xls2pa ls2_a ls2_b VMAX_EX VMAX_EX sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xls2pb ls2_b ls2_a VMAX_EX VMAX_EX sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xls2op x1p_b ls2_b VMAX_EX VMAX_EX sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xls2on x1p_b ls2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* X2 in slot 1 of the rising edge once N2C is low, and in slot 2 of the
* falling edge
xr1bp1 r1_b ex VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xr1bp2 r1_b PHD VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xr1bp3 r1_b SLOT1 VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xr1bn1 r1_b ex xr1b_1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xr1bn2 xr1b_1 PHD xr1b_2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xr1bn3 xr1b_2 SLOT1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx2bp1 x2_on_b_1 x2_arm VDDD_EX VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx2bp2 x2_on_b ex x2_on_b_1 VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx2bp3 x2_on_b ph_n x2_on_b_1 VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx2bp4 x2_on_b SLOT2 x2_on_b_1 VDDD_EX sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xx2bn1 x2_on_b x2_arm VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx2bn2 x2_on_b ex x2_on_b_2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx2bn3 x2_on_b_2 ph_n x2_on_b_3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx2bn4 x2_on_b_3 SLOT2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xx2dp x2_on x2_on_b VDDD_EX VDDD_EX sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xx2dn x2_on x2_on_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* GUARD DETECTORS
* Enabled only while their answer is needed, so they draw no static current.
* x2_arm rises in slot 1 of the rising edge once N2C is below S7's threshold.
* The wide NMOS of this skewed NOR pulls its trip point well below mid-rail.
xdn2p1 xdn2_1 r1_b VDDD_DET VDDD_DET sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2p2 x2_arm N2C xdn2_1 VDDD_DET sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2n1 x2_arm N2C VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 6 um, so that the trip stays under 0.5 V on every mismatch sample
xdn2n2 x2_arm r1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* n2c_arm rises in idle 2 once N1 is within a few tens of millivolts of VSS.
* A gate on N1 cannot trip that low, because S3's threshold is close to its
* own. xdn1n5 takes N1 on its source and its gate from the matched diode
* xdn1n4, so it sinks the diode's current with N1 at VSS and overcomes the
* load xdn1p4 once N1 is within one to two thermal voltages of VSS. Both
* currents stop when n2c_arm rises, and xdn1n6 then holds n1_low_b at N1
* without current.
xdn1p1 xdn1_1 n2s_pu_b VDDD_DET VDDD_DET sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xdn1p3 n1_ref n2c_arm xdn1_1 VDDD_DET sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 9 uA at tt, for a 1.5 ns decision
xdn1n4 n1_ref n1_ref VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um2 against mismatch
xdn1n5 n1_low_b n1_ref N1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xdn1n4
xdn1p4 n1_low_b n2c_arm VDDD_DET VDDD_DET sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a third of the bias current
xdn1n6 n1_low_b n2c_arm N1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, a hold
xdn1p2 n2c_arm n1_low_b xdn1_1 VDDD_DET sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, drives the N2C pull-up gate
xdn1n1 n2c_arm n1_low_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum
xdn1n2 n2c_arm n2s_pu_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn1n3 n2c_arm PHD VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ turns N2C's pull-up off at the rising edge with no gate delay
* A supply ramp in idle 2 can start the detector tripped with N1 high and
* both currents off, and xdn1n7 clears that state. It is off well before the
* trip on a real edge.
xdn1n7 n2c_arm N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum
xn2cup1 n2c_pu_b n2c_arm VDDD_DET VDDD_DET sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2cup2 n2c_pu_b ph_n VDDD_DET VDDD_DET sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2cun1 n2c_pu_b n2c_arm xn2cu_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2cun2 xn2cu_1 ph_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FINAL STAGES
* Sized for about 1 ns finish edges on the 0.4 to 0.8 pF gate nets
xp1_pu P1 p1_pu_b VMAX_FIN VMAX_FIN sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp1_pd P1 p1_pd VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn1_pu N1 n1_pu_b VDDD_FIN VDDD_FIN sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn1_pd N1 n1_pd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2s_pu N2S n2s_pu_b VDDD_FIN VDDD_FIN sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn2s_pd N2S n2s_pd VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn2c_pu N2C n2c_pu_b VDDD_FIN VDDD_FIN sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xn2c_pd N2C n2s_pu_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PHD pulls N2C down with no gate delay, so that X2 can start early in its slot
xn2c_pf N2C PHD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* EXCHANGE SWITCHES
* With VIN at 0 V, N1 and P1 meet at 0.65 to 0.7 VDDD on both edges, where an
* NMOS is nearly off at ss_cold. X1 is therefore a PMOS alone, switched in
* both X1 slots, in L = 0.3 um like the slot bias replica. 10 um exchanges to
* within 10% of VDDD in 2.2 ns at ss_cold.
xx1_p N1 x1p_b P1 VMAX_EX sg13_lv_pmos w=10u l=0.3u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* X2 joins N1 and N2S at 0.45 to 0.5 VDDD, where an NMOS conducts well
xx2 N1 x2_on N2S VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.ends warvolt_driver_parts
