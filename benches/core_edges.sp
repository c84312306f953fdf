Warvolt driver core edges, X1 slot margin and edge time under mismatch
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_pulse.spice
.include spice/warvolt_bias_amp.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_driver.spice
.include spice/warvolt_switches.spice
.include spice/warvolt_power.spice
.param vdd=1.2 vddd=1.2
.csparam vddd_v={vddd}

* At reltol=1e-3 two of 20 mismatch samples stopped with "timestep too
* small" at node vddd during an exchange, so this deck runs tighter, as the
* drive decks do.
.options reltol=1e-4

* SUPPLIES
* VIN is held at 0 V from the start, as in TM_DRV once the tester has pulled
* it down, so VMAX follows VDDD.
vvin vin 0 0
vvddd vddd_src 0 pwl(0 0 10n {vddd})
rvddd vddd_src vddd 0.5

* CONTROLS
* DRV_EN rises once the slot bias has settled (0.92 us at tt in the
* bias_start bench); the drivers exchange throughout.
ven en_src 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_src en 50
vdrv drv_src 0 pwl(0 0 1.5u 0 1.5001u {vddd})
rdrv drv_src drv_en 50
vcs cs_en 0 {vddd}

* PH, toggled every 20 ns clock, from a 50 ohm source with 100 ps edges
vph ph_src 0 pulse(0 {vddd} 1.51u 100p 100p 19.9n 40n)
rph ph_src ph 50

xpulse vddd 0 en ph phd slot1 slot2 warvolt_edge
xdrv vddd vmax 0 vin phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver
xsw vin vout 0 vmax p1 n1 n2s n2c c1t c1b c2t c2b warvolt_switches

* NEXT STAGE
xc1 c1t c1b warvolt_flycap
xc2 c2t c2b warvolt_flycap
cload vout 0 2n

* ESTIMATED WIRE LOADS between the pulse generator and the drivers, as in the top level
cw_phd phd 0 10f
cw_slot1 slot1 0 10f
cw_slot2 slot2 0 10f

.control
set num_threads=1
save v(ph) v(slot1) v(slot2) v(n1) v(p1)
tran 1n 1.75u

* FIFTH WHOLE PHASE CYCLE
let edge_from = 1.68e-6
let edge_ph = v(ph)
let edge_slot1 = v(slot1)
let edge_slot2 = v(slot2)
let edge_n1 = v(n1)
let edge_p1 = v(p1)
.include benches/x1_exchange.inc

* The worse edge is the figure
let slot_exchange_ratio = min(ratio_fall, ratio_rise)
let edge_ns = max(edge_fall_ns, edge_rise_ns)
print ratio_fall ratio_rise slot_exchange_ratio edge_fall_ns edge_rise_ns edge_ns
.endc
.end
