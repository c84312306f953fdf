.subckt warvolt_power VIN VOUT VSS VMAX P1 N1 N2S N2C
* SWITCH ARRAY
xsw VIN VOUT VSS VMAX P1 N1 N2S N2C C1T C1B C2T C2B warvolt_switches

* FLYING CAPACITORS
* Bottom plates (MINUS) go on C1B and C2B, the nodes that swing less.
xc1 C1T C1B warvolt_flycap
xc2 C2T C2B warvolt_flycap

* PLATE PARASITICS
* cap_cmim models none. An extracted MIM unit inside a 3 x 3 tile puts 0.57
* to 0.61% of C from the Metal5 bottom plate to the substrate and 0.08 to
* 0.13% from the top plate, so 0.6% and 0.1% are used.
cp_c1t C1T VSS {0.2p*cap_cpara}
cp_c1b C1B VSS {1.2p*cap_cpara}
cp_c2t C2T VSS {0.2p*cap_cpara}
cp_c2b C2B VSS {1.2p*cap_cpara}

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
