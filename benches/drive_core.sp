Warvolt driver core in TM_DRV conditions, classic against exchange
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_pulse.spice
.include spice/warvolt_bias_amp.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_driver.spice
.include spice/warvolt_switches.spice
.include spice/warvolt_power.spice
.param vdd=1.2 vddd=1.2
.csparam vddd_v={vddd}

* The saving is a difference of two energy integrals. At reltol=1e-3 it moved
* by up to 2 points at ss_cold, and the extracted coupling across S1 stopped
* the run there with "timestep too small", so this deck runs tighter.
.options reltol=1e-4

* SUPPLIES
* The part powers up from VIN, and the tester pulls VIN to 0 V before the
* drivers start, as in TM_DRV.
vvin vin_src 0 pwl(0 0 10n {vdd} 1.5u {vdd} 1.6u 0)
rvin vin_src vin 0.5
vvddd vddd_src 0 pwl(0 0 10n {vddd})
rvddd vddd_src vddd 0.5

* CONTROLS
* DRV_EN stands for the logic's start-up hold and rises once the slot bias
* has settled at every corner. CS_EN is the inverse of TM_CLASSIC: the
* first window is classic, the second exchanges.
ven en_src 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_src en 50
vdrv drv_src 0 pwl(0 0 2.0u 0 2.0001u {vddd})
rdrv drv_src drv_en 50
vcs cs_src 0 pwl(0 0 2.65u 0 2.6501u {vddd})
rcs cs_src cs_en 50

* PH, toggled every 20 ns clock, from a 50 ohm source with 100 ps edges
vph ph_src 0 pulse(0 {vddd} 2.01u 100p 100p 19.9n 40n)
rph ph_src ph 50

xpulse vddd 0 en ph phd slot1 slot2 warvolt_edge
xdrv vddd vmax 0 vin phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver
xsw vin vout 0 vmax p1 n1 n2s n2c c1t c1b c2t c2b warvolt_switches

* NEXT STAGE
* The flying capacitors and the bench load on VOUT, as in the converter
xc1 c1t c1b warvolt_flycap
xc2 c2t c2b warvolt_flycap
cload vout 0 2n

* ESTIMATED WIRE LOADS between the pulse generator and the drivers, as in the top level
cw_phd phd 0 10f
cw_slot1 slot1 0 10f
cw_slot2 slot2 0 10f

.control
set num_threads=1
save v(vddd) i(vvddd) v(ph) v(slot1) v(slot2) v(n1) v(p1)
tran 1n 3.12u

* TEN WHOLE PHASE CYCLES A MODE
let p_ddd = -v(vddd)*i(vvddd)
meas tran e_classic integ p_ddd from=2.2u to=2.6u
meas tran e_exchange integ p_ddd from=2.7u to=3.1u
let e_classic_pj = e_classic/10*1e12
let e_exchange_pj = e_exchange/10*1e12
let saving_pct = 100*(1 - e_exchange/e_classic)

* LAST FALLING AND RISING EDGES
let edge_from = 3.06e-6
let edge_ph = v(ph)
let edge_slot1 = v(slot1)
let edge_slot2 = v(slot2)
let edge_n1 = v(n1)
let edge_p1 = v(p1)
.include benches/x1_exchange.inc
let slot_exchange_ratio = ratio_fall
let slot_exchange_ratio_rise = ratio_rise
print e_classic_pj e_exchange_pj saving_pct slot_exchange_ratio slot_exchange_ratio_rise x1_exchange_fall_ns x1_exchange_rise_ns
.endc
.end
