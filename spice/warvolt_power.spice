.subckt warvolt_power VIN VOUT VSS VMAX P1 N1 N2S N2C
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

* FLYING CAPACITORS
* Bottom plates (MINUS) go on C1B and C2B, the nodes that swing less.
xc1 C1T C1B warvolt_flycap
xc2 C2T C2B warvolt_flycap

* PLATE PARASITICS
* cap_cmim models none, so these are estimates from the layer stack: 0.5% of C
* from each Metal5 bottom plate to the substrate and 0.1% from each top plate.
cp_c1t C1T VSS {0.2p*cap_cpara}
cp_c1b C1B VSS {1p*cap_cpara}
cp_c2t C2T VSS {0.2p*cap_cpara}
cp_c2b C2B VSS {1p*cap_cpara}

* ESTIMATED WIRE LOADS
* About 300 um of 10 um wide Metal5 from the switches to each capacitor array
cw_c1t C1T VSS 30f
cw_c1b C1B VSS 30f
cw_c2t C2T VSS 30f
cw_c2b C2B VSS 30f

* OUTPUT DECOUPLING
xcdec VOUT VSS warvolt_cdec
.ends warvolt_power

.subckt warvolt_flycap PLUS MINUS
* 148 units of 1.355 pF, 200.5 pF in all
xu1 PLUS MINUS cap_cmim w=30u l=30u
xu2 PLUS MINUS cap_cmim w=30u l=30u
xu3 PLUS MINUS cap_cmim w=30u l=30u
xu4 PLUS MINUS cap_cmim w=30u l=30u
xu5 PLUS MINUS cap_cmim w=30u l=30u
xu6 PLUS MINUS cap_cmim w=30u l=30u
xu7 PLUS MINUS cap_cmim w=30u l=30u
xu8 PLUS MINUS cap_cmim w=30u l=30u
xu9 PLUS MINUS cap_cmim w=30u l=30u
xu10 PLUS MINUS cap_cmim w=30u l=30u
xu11 PLUS MINUS cap_cmim w=30u l=30u
xu12 PLUS MINUS cap_cmim w=30u l=30u
xu13 PLUS MINUS cap_cmim w=30u l=30u
xu14 PLUS MINUS cap_cmim w=30u l=30u
xu15 PLUS MINUS cap_cmim w=30u l=30u
xu16 PLUS MINUS cap_cmim w=30u l=30u
xu17 PLUS MINUS cap_cmim w=30u l=30u
xu18 PLUS MINUS cap_cmim w=30u l=30u
xu19 PLUS MINUS cap_cmim w=30u l=30u
xu20 PLUS MINUS cap_cmim w=30u l=30u
xu21 PLUS MINUS cap_cmim w=30u l=30u
xu22 PLUS MINUS cap_cmim w=30u l=30u
xu23 PLUS MINUS cap_cmim w=30u l=30u
xu24 PLUS MINUS cap_cmim w=30u l=30u
xu25 PLUS MINUS cap_cmim w=30u l=30u
xu26 PLUS MINUS cap_cmim w=30u l=30u
xu27 PLUS MINUS cap_cmim w=30u l=30u
xu28 PLUS MINUS cap_cmim w=30u l=30u
xu29 PLUS MINUS cap_cmim w=30u l=30u
xu30 PLUS MINUS cap_cmim w=30u l=30u
xu31 PLUS MINUS cap_cmim w=30u l=30u
xu32 PLUS MINUS cap_cmim w=30u l=30u
xu33 PLUS MINUS cap_cmim w=30u l=30u
xu34 PLUS MINUS cap_cmim w=30u l=30u
xu35 PLUS MINUS cap_cmim w=30u l=30u
xu36 PLUS MINUS cap_cmim w=30u l=30u
xu37 PLUS MINUS cap_cmim w=30u l=30u
xu38 PLUS MINUS cap_cmim w=30u l=30u
xu39 PLUS MINUS cap_cmim w=30u l=30u
xu40 PLUS MINUS cap_cmim w=30u l=30u
xu41 PLUS MINUS cap_cmim w=30u l=30u
xu42 PLUS MINUS cap_cmim w=30u l=30u
xu43 PLUS MINUS cap_cmim w=30u l=30u
xu44 PLUS MINUS cap_cmim w=30u l=30u
xu45 PLUS MINUS cap_cmim w=30u l=30u
xu46 PLUS MINUS cap_cmim w=30u l=30u
xu47 PLUS MINUS cap_cmim w=30u l=30u
xu48 PLUS MINUS cap_cmim w=30u l=30u
xu49 PLUS MINUS cap_cmim w=30u l=30u
xu50 PLUS MINUS cap_cmim w=30u l=30u
xu51 PLUS MINUS cap_cmim w=30u l=30u
xu52 PLUS MINUS cap_cmim w=30u l=30u
xu53 PLUS MINUS cap_cmim w=30u l=30u
xu54 PLUS MINUS cap_cmim w=30u l=30u
xu55 PLUS MINUS cap_cmim w=30u l=30u
xu56 PLUS MINUS cap_cmim w=30u l=30u
xu57 PLUS MINUS cap_cmim w=30u l=30u
xu58 PLUS MINUS cap_cmim w=30u l=30u
xu59 PLUS MINUS cap_cmim w=30u l=30u
xu60 PLUS MINUS cap_cmim w=30u l=30u
xu61 PLUS MINUS cap_cmim w=30u l=30u
xu62 PLUS MINUS cap_cmim w=30u l=30u
xu63 PLUS MINUS cap_cmim w=30u l=30u
xu64 PLUS MINUS cap_cmim w=30u l=30u
xu65 PLUS MINUS cap_cmim w=30u l=30u
xu66 PLUS MINUS cap_cmim w=30u l=30u
xu67 PLUS MINUS cap_cmim w=30u l=30u
xu68 PLUS MINUS cap_cmim w=30u l=30u
xu69 PLUS MINUS cap_cmim w=30u l=30u
xu70 PLUS MINUS cap_cmim w=30u l=30u
xu71 PLUS MINUS cap_cmim w=30u l=30u
xu72 PLUS MINUS cap_cmim w=30u l=30u
xu73 PLUS MINUS cap_cmim w=30u l=30u
xu74 PLUS MINUS cap_cmim w=30u l=30u
xu75 PLUS MINUS cap_cmim w=30u l=30u
xu76 PLUS MINUS cap_cmim w=30u l=30u
xu77 PLUS MINUS cap_cmim w=30u l=30u
xu78 PLUS MINUS cap_cmim w=30u l=30u
xu79 PLUS MINUS cap_cmim w=30u l=30u
xu80 PLUS MINUS cap_cmim w=30u l=30u
xu81 PLUS MINUS cap_cmim w=30u l=30u
xu82 PLUS MINUS cap_cmim w=30u l=30u
xu83 PLUS MINUS cap_cmim w=30u l=30u
xu84 PLUS MINUS cap_cmim w=30u l=30u
xu85 PLUS MINUS cap_cmim w=30u l=30u
xu86 PLUS MINUS cap_cmim w=30u l=30u
xu87 PLUS MINUS cap_cmim w=30u l=30u
xu88 PLUS MINUS cap_cmim w=30u l=30u
xu89 PLUS MINUS cap_cmim w=30u l=30u
xu90 PLUS MINUS cap_cmim w=30u l=30u
xu91 PLUS MINUS cap_cmim w=30u l=30u
xu92 PLUS MINUS cap_cmim w=30u l=30u
xu93 PLUS MINUS cap_cmim w=30u l=30u
xu94 PLUS MINUS cap_cmim w=30u l=30u
xu95 PLUS MINUS cap_cmim w=30u l=30u
xu96 PLUS MINUS cap_cmim w=30u l=30u
xu97 PLUS MINUS cap_cmim w=30u l=30u
xu98 PLUS MINUS cap_cmim w=30u l=30u
xu99 PLUS MINUS cap_cmim w=30u l=30u
xu100 PLUS MINUS cap_cmim w=30u l=30u
xu101 PLUS MINUS cap_cmim w=30u l=30u
xu102 PLUS MINUS cap_cmim w=30u l=30u
xu103 PLUS MINUS cap_cmim w=30u l=30u
xu104 PLUS MINUS cap_cmim w=30u l=30u
xu105 PLUS MINUS cap_cmim w=30u l=30u
xu106 PLUS MINUS cap_cmim w=30u l=30u
xu107 PLUS MINUS cap_cmim w=30u l=30u
xu108 PLUS MINUS cap_cmim w=30u l=30u
xu109 PLUS MINUS cap_cmim w=30u l=30u
xu110 PLUS MINUS cap_cmim w=30u l=30u
xu111 PLUS MINUS cap_cmim w=30u l=30u
xu112 PLUS MINUS cap_cmim w=30u l=30u
xu113 PLUS MINUS cap_cmim w=30u l=30u
xu114 PLUS MINUS cap_cmim w=30u l=30u
xu115 PLUS MINUS cap_cmim w=30u l=30u
xu116 PLUS MINUS cap_cmim w=30u l=30u
xu117 PLUS MINUS cap_cmim w=30u l=30u
xu118 PLUS MINUS cap_cmim w=30u l=30u
xu119 PLUS MINUS cap_cmim w=30u l=30u
xu120 PLUS MINUS cap_cmim w=30u l=30u
xu121 PLUS MINUS cap_cmim w=30u l=30u
xu122 PLUS MINUS cap_cmim w=30u l=30u
xu123 PLUS MINUS cap_cmim w=30u l=30u
xu124 PLUS MINUS cap_cmim w=30u l=30u
xu125 PLUS MINUS cap_cmim w=30u l=30u
xu126 PLUS MINUS cap_cmim w=30u l=30u
xu127 PLUS MINUS cap_cmim w=30u l=30u
xu128 PLUS MINUS cap_cmim w=30u l=30u
xu129 PLUS MINUS cap_cmim w=30u l=30u
xu130 PLUS MINUS cap_cmim w=30u l=30u
xu131 PLUS MINUS cap_cmim w=30u l=30u
xu132 PLUS MINUS cap_cmim w=30u l=30u
xu133 PLUS MINUS cap_cmim w=30u l=30u
xu134 PLUS MINUS cap_cmim w=30u l=30u
xu135 PLUS MINUS cap_cmim w=30u l=30u
xu136 PLUS MINUS cap_cmim w=30u l=30u
xu137 PLUS MINUS cap_cmim w=30u l=30u
xu138 PLUS MINUS cap_cmim w=30u l=30u
xu139 PLUS MINUS cap_cmim w=30u l=30u
xu140 PLUS MINUS cap_cmim w=30u l=30u
xu141 PLUS MINUS cap_cmim w=30u l=30u
xu142 PLUS MINUS cap_cmim w=30u l=30u
xu143 PLUS MINUS cap_cmim w=30u l=30u
xu144 PLUS MINUS cap_cmim w=30u l=30u
xu145 PLUS MINUS cap_cmim w=30u l=30u
xu146 PLUS MINUS cap_cmim w=30u l=30u
xu147 PLUS MINUS cap_cmim w=30u l=30u
xu148 PLUS MINUS cap_cmim w=30u l=30u
.ends warvolt_flycap

.subckt warvolt_cdec VOUT VSS
* 16 tiles in a 4 x 4 array
xt1 VOUT VSS warvolt_cdec_tile
xt2 VOUT VSS warvolt_cdec_tile
xt3 VOUT VSS warvolt_cdec_tile
xt4 VOUT VSS warvolt_cdec_tile
xt5 VOUT VSS warvolt_cdec_tile
xt6 VOUT VSS warvolt_cdec_tile
xt7 VOUT VSS warvolt_cdec_tile
xt8 VOUT VSS warvolt_cdec_tile
xt9 VOUT VSS warvolt_cdec_tile
xt10 VOUT VSS warvolt_cdec_tile
xt11 VOUT VSS warvolt_cdec_tile
xt12 VOUT VSS warvolt_cdec_tile
xt13 VOUT VSS warvolt_cdec_tile
xt14 VOUT VSS warvolt_cdec_tile
xt15 VOUT VSS warvolt_cdec_tile
xt16 VOUT VSS warvolt_cdec_tile
.ends warvolt_cdec

.subckt warvolt_cdec_tile VOUT VSS
.param wf=44u z1=0.34u z2=0.38u
* An inversion-mode NMOS (160 fingers of 44 um in four rows) under 6 x 6 MIM
* units. L = 4 um keeps the channel's own charging time under 1 ns in weak
* inversion, slow and cold. The MIM's Metal5 plate sits on VSS, so its plate
* parasitics only add to the decoupling and are left out.
xmos VSS VOUT VSS VSS sg13_lv_nmos w=7040u l=4u ng=160 ad={80*wf*z2} as={wf*(2*z1+79*z2)} pd={160*(wf+z2)} ps={2*(wf*81+2*z1+79*z2)}
xmim1 VOUT VSS cap_cmim w=30u l=30u
xmim2 VOUT VSS cap_cmim w=30u l=30u
xmim3 VOUT VSS cap_cmim w=30u l=30u
xmim4 VOUT VSS cap_cmim w=30u l=30u
xmim5 VOUT VSS cap_cmim w=30u l=30u
xmim6 VOUT VSS cap_cmim w=30u l=30u
xmim7 VOUT VSS cap_cmim w=30u l=30u
xmim8 VOUT VSS cap_cmim w=30u l=30u
xmim9 VOUT VSS cap_cmim w=30u l=30u
xmim10 VOUT VSS cap_cmim w=30u l=30u
xmim11 VOUT VSS cap_cmim w=30u l=30u
xmim12 VOUT VSS cap_cmim w=30u l=30u
xmim13 VOUT VSS cap_cmim w=30u l=30u
xmim14 VOUT VSS cap_cmim w=30u l=30u
xmim15 VOUT VSS cap_cmim w=30u l=30u
xmim16 VOUT VSS cap_cmim w=30u l=30u
xmim17 VOUT VSS cap_cmim w=30u l=30u
xmim18 VOUT VSS cap_cmim w=30u l=30u
xmim19 VOUT VSS cap_cmim w=30u l=30u
xmim20 VOUT VSS cap_cmim w=30u l=30u
xmim21 VOUT VSS cap_cmim w=30u l=30u
xmim22 VOUT VSS cap_cmim w=30u l=30u
xmim23 VOUT VSS cap_cmim w=30u l=30u
xmim24 VOUT VSS cap_cmim w=30u l=30u
xmim25 VOUT VSS cap_cmim w=30u l=30u
xmim26 VOUT VSS cap_cmim w=30u l=30u
xmim27 VOUT VSS cap_cmim w=30u l=30u
xmim28 VOUT VSS cap_cmim w=30u l=30u
xmim29 VOUT VSS cap_cmim w=30u l=30u
xmim30 VOUT VSS cap_cmim w=30u l=30u
xmim31 VOUT VSS cap_cmim w=30u l=30u
xmim32 VOUT VSS cap_cmim w=30u l=30u
xmim33 VOUT VSS cap_cmim w=30u l=30u
xmim34 VOUT VSS cap_cmim w=30u l=30u
xmim35 VOUT VSS cap_cmim w=30u l=30u
xmim36 VOUT VSS cap_cmim w=30u l=30u
.ends warvolt_cdec_tile
