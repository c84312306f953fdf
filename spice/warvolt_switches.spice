.subckt warvolt_switches VIN VOUT VSS VMAX P1 N1 N2S N2C C1T C1B C2T C2B
.param wf=4u z1=0.34u z2=0.38u

* PHASE 1 SWITCHES
xs1 C1T P1 VIN VMAX sg13_lv_pmos w=192u l=0.13u ng=48 ad={24*wf*z2} as={wf*(2*z1+23*z2)} pd={48*(wf+z2)} ps={2*(wf*25+2*z1+23*z2)}
* S2's n-well is tied to C2T. On VMAX the back bias raises its on-resistance by
* almost half at ss_cold, and on C1B the C2T junction is forward biased whenever
* S5 grounds C1B before S6 and S7 bring C2T down to VOUT.
xs2 C1B P1 C2T C2T sg13_lv_pmos w=352u l=0.13u ng=88 ad={44*wf*z2} as={wf*(2*z1+43*z2)} pd={88*(wf+z2)} ps={2*(wf*45+2*z1+43*z2)}
xs3 C2B N1 VOUT VSS sg13_lv_nmos w=432u l=0.15u ng=108 ad={54*wf*z2} as={wf*(2*z1+53*z2)} pd={108*(wf+z2)} ps={2*(wf*55+2*z1+53*z2)}

* PHASE 2 SWITCHES
xs4 C1T N2S VOUT VSS sg13_lv_nmos w=176u l=0.15u ng=44 ad={22*wf*z2} as={wf*(2*z1+21*z2)} pd={44*(wf+z2)} ps={2*(wf*23+2*z1+21*z2)}
xs5 C1B N2S VSS VSS sg13_lv_nmos w=88u l=0.13u ng=22 ad={11*wf*z2} as={wf*(2*z1+10*z2)} pd={22*(wf+z2)} ps={2*(wf*12+2*z1+10*z2)}
xs6 C2T N2C VOUT VSS sg13_lv_nmos w=176u l=0.15u ng=44 ad={22*wf*z2} as={wf*(2*z1+21*z2)} pd={44*(wf+z2)} ps={2*(wf*23+2*z1+21*z2)}
xs7 C2B N2C VSS VSS sg13_lv_nmos w=88u l=0.13u ng=22 ad={11*wf*z2} as={wf*(2*z1+10*z2)} pd={22*(wf+z2)} ps={2*(wf*12+2*z1+10*z2)}
.ends warvolt_switches
