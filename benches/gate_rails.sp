Warvolt driver core, gate nets at their rails at the end of each phase
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_pulse.spice
.include spice/warvolt_bias_amp.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_driver.spice
.include spice/warvolt_switches.spice
.include spice/warvolt_power.spice
.param vdd=1.2 vddd=1.2
.csparam vddd_v={vddd}

* As in the other core decks, which stopped with "timestep too small" at
* reltol=1e-3 during exchanges.
.options reltol=1e-4

* TIMING
* DRV_EN rises once the slot bias has settled, as in the drive_core deck.
* PH then toggles every clock for ten cycles; cycle N rises at t_ph + N 40 ns
* (N from 0), and cycles 1 to 9 are judged.
.param t_drv=2.0u t_ph=2.01u
.csparam t_ph={t_ph}
.csparam t_stop={t_ph+400n}

* SUPPLIES AND OUTPUT
* VIN is the corner's, and VOUT is held at the setpoint, so every phase
* cycle moves a packet as it does in regulation and a switch left half on
* in the wrong phase carries real current.
vvin vin_src 0 pwl(0 0 10n {vdd})
rvin vin_src vin 0.5
vvddd vddd_src 0 pwl(0 0 10n {vddd})
rvddd vddd_src vddd 0.5
vvout vout_src 0 pwl(0 0 10n 0.32)
rvout vout_src vout 0.5

* CONTROLS, through the top level's output cells of the logic
* DRV_EN stands for the end of the start-up hold; TM_CLASSIC is low, so
* CS_EN follows DRV_EN and the drivers exchange.
ven en_src 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_src en_l 50
xbuf_en en en_l vddd 0 sg13g2_buf_1
vdrv drv_src 0 pwl(0 0 {t_drv} 0 {t_drv+0.1n} {vddd})
rdrv drv_src drv_en_l 50
xbuf_drv drv_en drv_en_l vddd 0 sg13g2_buf_1
vtmc tmc 0 0
xgate_cs cs_en tmc drv_en vddd 0 sg13g2_nor2b_1
vph ph_src 0 pulse(0 {vddd} {t_ph} 100p 100p 19.9n 40n 10)
rph ph_src ph_l 50
xbuf_ph ph ph_l vddd 0 sg13g2_buf_2

xpulse vddd 0 en ph phd slot1 slot2 warvolt_edge
xdrv vddd vmax 0 vin phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver
xpower vin vout 0 vmax p1 n1 n2s n2c warvolt_power

* ESTIMATED WIRE LOADS, as in the top level
cw_phd phd 0 10f
cw_slot1 slot1 0 10f
cw_slot2 slot2 0 10f
cw_ph ph 0 10f

.control
set num_threads=1
save v(vddd) v(vmax) v(p1) v(n1) v(n2s) v(n2c) v(slot2) v(xdrv.xparts.h)
tran 1n $&t_stop

* GATE NETS AT THE END OF EACH PHASE
* PH high is phase 1: P1 and N2S low, N1 high, N2C low. Phase 2: P1 at
* VMAX, N2S and N2C at VDDD, N1 low. Each net is read 1 ns before the PH
* edge that ends its phase, as a percentage of the way to its rail; the
* figure is the lowest over cycles 1 to 9 and the four nets.
let rail_pct = 100
let p1_ph2_pct = 100
let n2s_ph2_pct = 100
let cycle = 1
while cycle < 10
  let end1 = t_ph + cycle*40n + 19n
  let end2 = end1 + 20n
  meas tran p1_a find v(p1) at=$&end1
  meas tran n1_a find v(n1) at=$&end1
  meas tran n2s_a find v(n2s) at=$&end1
  meas tran n2c_a find v(n2c) at=$&end1
  meas tran dd_a find v(vddd) at=$&end1
  meas tran mx_a find v(vmax) at=$&end1
  meas tran p1_b find v(p1) at=$&end2
  meas tran n1_b find v(n1) at=$&end2
  meas tran n2s_b find v(n2s) at=$&end2
  meas tran n2c_b find v(n2c) at=$&end2
  meas tran dd_b find v(vddd) at=$&end2
  meas tran mx_b find v(vmax) at=$&end2
  let ph1 = 100*min(min(1 - p1_a/mx_a, n1_a/dd_a), min(1 - n2s_a/dd_a, 1 - n2c_a/dd_a))
  let p1_2 = 100*p1_b/mx_b
  let n2s_2 = 100*n2s_b/dd_b
  let ph2 = min(min(p1_2, n2s_2), min(100*n2c_b/dd_b, 100*(1 - n1_b/dd_b)))
  let rail_pct = min(rail_pct, min(ph1, ph2))
  let p1_ph2_pct = min(p1_ph2_pct, p1_2)
  let n2s_ph2_pct = min(n2s_ph2_pct, n2s_2)
  let cycle = cycle + 1
end

* THE LATCHED PHASE h IN SLOT 2
* h must reach its new level inside slot 2 of each edge: low after the
* falling edge, high after the rising edge. h_miss_pct reads h where SLOT2
* falls through mid-rail at the driver, as a percentage of VDDD away from
* that level. h_flip_pct is the time from SLOT2 rising through mid-rail to
* h crossing mid-rail, as a percentage of the slot's width; a latch that
* does not flip before the next edge reads far over 100. Both are the worst
* over cycles 1 to 9 and both edges.
let half = 0.5*vddd_v
let h_high = v(xdrv.xparts.h) gt half
let h_low = v(xdrv.xparts.h) le half
let h_miss_pct = 0
let h_flip_pct = 0
let slot2_fall_ns = 100
let cycle = 1
while cycle < 10
  let from_rise = t_ph + cycle*40n - 1n
  let from_fall = from_rise + 20n
  let to_fall = from_rise + 40n
  meas tran s2r_on when v(slot2)=$&half rise=1 td=$&from_rise
  meas tran s2r_off when v(slot2)=$&half fall=1 td=$&s2r_on
  meas tran s2f_on when v(slot2)=$&half rise=1 td=$&from_fall
  meas tran s2f_off when v(slot2)=$&half fall=1 td=$&s2f_on
  meas tran h_r find v(xdrv.xparts.h) at=$&s2r_off
  meas tran h_f find v(xdrv.xparts.h) at=$&s2f_off
  meas tran dd_r find v(vddd) at=$&s2r_off
  meas tran late_r integ h_low from=$&s2r_on to=$&from_fall
  meas tran late_f integ h_high from=$&s2f_on to=$&to_fall
  let h_miss_pct = max(h_miss_pct, max(100*(1 - h_r/dd_r), 100*h_f/dd_r))
  let flip_r = 100*late_r/(s2r_off - s2r_on)
  let flip_f = 100*late_f/(s2f_off - s2f_on)
  let h_flip_pct = max(h_flip_pct, max(flip_r, flip_f))
  let slot2_fall_ns = min(slot2_fall_ns, (s2f_off - s2f_on)*1e9)
  let cycle = cycle + 1
end

print rail_pct p1_ph2_pct n2s_ph2_pct h_miss_pct h_flip_pct slot2_fall_ns
.endc
.end
