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
* Drawn as 148 units of 30 x 30 um (200.5 pF). Simulated as one instance of
* the same capacitance, which spares 147 subcircuits in every run.
xu PLUS MINUS cap_cmim w=365.5u l=365.5u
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
* 36 MIM units of 30 x 30 um above the NMOS, simulated as one instance of
* the same capacitance
xmim VOUT VSS cap_cmim w=180.3u l=180.3u
.ends warvolt_cdec_tile
