Warvolt driver energy by part, exchange against classic, TM_DRV conditions
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_driver.spice
.include spice/warvolt_switches.spice
.include spice/warvolt_power.spice
.param vdd=1.2 vddd=1.2

* SLOT WIDTHS
* Ideal slots in place of the pulse generator. The defaults are the widths
* planned at ss_cold: the X1 slots (slot 1 of the falling edge, slot 2 of
* the rising edge) 3.1 ns, the X2 slots 1.0 ns.
.param x1_slot=3.1n x2_slot=1.0n
.csparam vddd_v={vddd}
.csparam x1_slot_v={x1_slot}
.csparam x2_slot_v={x2_slot}

* SUPPLIES, VIN held at 0 V as in TM_DRV
vvin vin_s 0 0
rvin vin_s vin 0.5
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 0.5

* PART SUPPLY METERS
* Each part of the driver has its own supply pin here, joined to VDDD or
* VMAX through a 0 V source that reads its current. With VIN at 0 V the
* selector passes all VMAX charge from VDDD, so every part is charged the
* VDDD energy of the charge it draws, and the selector keeps the rest.
vm_dec vddd vddd_dec 0
vm_fin vddd vddd_fin 0
vm_det vddd vddd_det 0
vm_ex vddd vddd_ex 0
vm_sel vddd vddd_sel 0
vm_vfin vmax vmax_fin 0
vm_vls vmax vmax_ls 0
vm_vex vmax vmax_ex 0
vm_well vmax vmax_sw 0

* SLOT STIMULUS
* PH at 25 MHz with its rising edges at 20 ns + k 40 ns. The 50% points of
* adjacent slots coincide. CS_EN falls in idle 1 at 110 ns, so the cycle
* from 58 ns exchanges and the one from 138 ns is classic.
.param tr=20n tf=40n
vph ph_s 0 pulse(0 {vddd} {tr} 100p 100p 19.9n 40n)
rph ph_s phd 50
vs1r s1_r 0 pulse(0 {vddd} {tr} 100p 100p {x2_slot-0.1n} 40n)
vs1f s1_s s1_r pulse(0 {vddd} {tf} 100p 100p {x1_slot-0.1n} 40n)
rs1 s1_s slot1 50
vs2r s2_r 0 pulse(0 {vddd} {tr+x2_slot} 100p 100p {x1_slot-0.1n} 40n)
vs2f s2_s s2_r pulse(0 {vddd} {tf+x1_slot} 100p 100p {x2_slot-0.1n} 40n)
rs2 s2_s slot2 50
ven en_s 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_s drv_en 50
vcs cs_s 0 pwl(0 {vddd} 110n {vddd} 110.1n 0)
rcs cs_s cs_en 50

* DRIVER BY PARTS
xdrv vddd_dec vddd_fin vddd_det vddd_ex vddd_sel vmax vmax_fin vmax_ls vmax_ex 0 vin
+ phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver_parts

* GATE NET METERS
* The loads beyond these meters are the switch gates and the estimated
* wiring, as in the top level.
vm_p1 p1 p1_load 0
vm_n1 n1 n1_load 0
vm_n2s n2s n2s_load 0
vm_n2c n2c n2c_load 0
cw_p1 p1_load 0 60f
cw_n1 n1_load 0 60f
cw_n2s n2s_load 0 60f
cw_n2c n2c_load 0 60f

* SWITCHES AND NEXT STAGE
xsw vin vout 0 vmax_sw p1_load n1_load n2s_load n2c_load c1t c1b c2t c2b warvolt_switches
xc1 c1t c1b warvolt_flycap
xc2 c2t c2b warvolt_flycap
cload vout 0 2n

.control
set num_threads=1
save v(vddd) v(vmax) v(phd) v(slot1) v(slot2) i(vvddd)
+ i(vm_dec) i(vm_fin) i(vm_det) i(vm_ex) i(vm_sel)
+ i(vm_vfin) i(vm_vls) i(vm_vex) i(vm_well)
+ v(p1) v(n1) v(n2s) v(n2c) i(vm_p1) i(vm_n1) i(vm_n2s) i(vm_n2c)
+ v(xdrv.p1_pu_b) v(xdrv.n1_pu_b) v(xdrv.n2s_pu_b) v(xdrv.n2c_pu_b)
+ i(vs1f) i(vs2f) i(vph) v(s1_s) v(s2_s) v(ph_s)
tran 20p 180n

* PART POWERS
let p_total = -v(vddd)*i(vvddd)
let p_dec = v(vddd)*i(vm_dec)
let p_fin = v(vddd)*(i(vm_fin) + i(vm_vfin))
let p_det = v(vddd)*i(vm_det)
let p_ls = v(vddd)*i(vm_vls)
let p_ex = v(vddd)*(i(vm_ex) + i(vm_vex))
let p_well = v(vddd)*i(vm_well)
let p_sel = v(vddd)*(i(vm_sel) - i(vm_vfin) - i(vm_vls) - i(vm_vex) - i(vm_well))

* GATE NETS
* Charge that flows into the switch gates and wiring while each net's
* pull-up is on, at VDDD. The rest of the final stages' energy is their own
* drains, the exchange switches' junctions and crossover current.
let half = 0.5*vddd_v
let q_p1 = i(vm_p1)*(i(vm_p1) gt 0)*(v(xdrv.p1_pu_b) lt half)
let q_n1 = i(vm_n1)*(i(vm_n1) gt 0)*(v(xdrv.n1_pu_b) lt half)
let q_n2s = i(vm_n2s)*(i(vm_n2s) gt 0)*(v(xdrv.n2s_pu_b) lt half)
let q_n2c = i(vm_n2c)*(i(vm_n2c) gt 0)*(v(xdrv.n2c_pu_b) lt half)
let p_nets = v(vddd)*(q_p1 + q_n1 + q_n2s + q_n2c)
let p_net_p1 = v(vddd)*q_p1
let p_net_n1 = v(vddd)*q_n1
let p_net_n2s = v(vddd)*q_n2s
let p_net_n2c = v(vddd)*q_n2c
let p_stage = p_fin - p_nets
* The two sources of each slot are in series and carry one current.
let p_in = -v(ph_s)*i(vph) - v(s1_s)*i(vs1f) - v(s2_s)*i(vs2f)

* ONE PHASE CYCLE A MODE
meas tran e_total_x integ p_total from=58n to=98n
meas tran e_nets_x integ p_nets from=58n to=98n
meas tran e_stage_x integ p_stage from=58n to=98n
meas tran e_dec_x integ p_dec from=58n to=98n
meas tran e_ls_x integ p_ls from=58n to=98n
meas tran e_det_x integ p_det from=58n to=98n
meas tran e_sel_x integ p_sel from=58n to=98n
meas tran e_well_x integ p_well from=58n to=98n
meas tran e_ex_x integ p_ex from=58n to=98n
meas tran e_in_x integ p_in from=58n to=98n
meas tran e_total_c integ p_total from=138n to=178n
meas tran e_nets_c integ p_nets from=138n to=178n
meas tran e_stage_c integ p_stage from=138n to=178n
meas tran e_dec_c integ p_dec from=138n to=178n
meas tran e_ls_c integ p_ls from=138n to=178n
meas tran e_det_c integ p_det from=138n to=178n
meas tran e_sel_c integ p_sel from=138n to=178n
meas tran e_well_c integ p_well from=138n to=178n
meas tran e_ex_c integ p_ex from=138n to=178n
meas tran e_in_c integ p_in from=138n to=178n

let gate_nets_exchange_pj = e_nets_x*1e12
let final_stages_exchange_pj = e_stage_x*1e12
let decode_exchange_pj = e_dec_x*1e12
let shifters_exchange_pj = e_ls_x*1e12
let detectors_exchange_pj = e_det_x*1e12
let selector_exchange_pj = e_sel_x*1e12
let switch_well_exchange_pj = e_well_x*1e12
let exchange_drive_exchange_pj = e_ex_x*1e12
let common_exchange_pj = (e_dec_x + e_ls_x + e_det_x + e_sel_x)*1e12
let total_exchange_pj = e_total_x*1e12
let parts_error_exchange_pj = (e_total_x - e_nets_x - e_stage_x - e_dec_x - e_ls_x - e_det_x - e_sel_x - e_well_x - e_ex_x)*1e12
let inputs_exchange_pj = e_in_x*1e12
let gate_nets_classic_pj = e_nets_c*1e12
let final_stages_classic_pj = e_stage_c*1e12
let decode_classic_pj = e_dec_c*1e12
let shifters_classic_pj = e_ls_c*1e12
let detectors_classic_pj = e_det_c*1e12
let selector_classic_pj = e_sel_c*1e12
let switch_well_classic_pj = e_well_c*1e12
let exchange_drive_classic_pj = e_ex_c*1e12
let common_classic_pj = (e_dec_c + e_ls_c + e_det_c + e_sel_c)*1e12
let total_classic_pj = e_total_c*1e12
let parts_error_classic_pj = (e_total_c - e_nets_c - e_stage_c - e_dec_c - e_ls_c - e_det_c - e_sel_c - e_well_c - e_ex_c)*1e12
let inputs_classic_pj = e_in_c*1e12
let saving_pct = 100*(1 - e_total_x/e_total_c)
print gate_nets_exchange_pj final_stages_exchange_pj decode_exchange_pj shifters_exchange_pj
print detectors_exchange_pj selector_exchange_pj switch_well_exchange_pj exchange_drive_exchange_pj
print common_exchange_pj total_exchange_pj parts_error_exchange_pj inputs_exchange_pj
print gate_nets_classic_pj final_stages_classic_pj decode_classic_pj shifters_classic_pj
print detectors_classic_pj selector_classic_pj switch_well_classic_pj exchange_drive_classic_pj
print common_classic_pj total_classic_pj parts_error_classic_pj inputs_classic_pj
print saving_pct

* GATE NETS ONE BY ONE
meas tran e_p1_x integ p_net_p1 from=58n to=98n
meas tran e_n1_x integ p_net_n1 from=58n to=98n
meas tran e_n2s_x integ p_net_n2s from=58n to=98n
meas tran e_n2c_x integ p_net_n2c from=58n to=98n
meas tran e_p1_c integ p_net_p1 from=138n to=178n
meas tran e_n1_c integ p_net_n1 from=138n to=178n
meas tran e_n2s_c integ p_net_n2s from=138n to=178n
meas tran e_n2c_c integ p_net_n2c from=138n to=178n
let net_p1_exchange_pj = e_p1_x*1e12
let net_n1_exchange_pj = e_n1_x*1e12
let net_n2s_exchange_pj = e_n2s_x*1e12
let net_n2c_exchange_pj = e_n2c_x*1e12
let net_p1_classic_pj = e_p1_c*1e12
let net_n1_classic_pj = e_n1_c*1e12
let net_n2s_classic_pj = e_n2s_c*1e12
let net_n2c_classic_pj = e_n2c_c*1e12
print net_p1_exchange_pj net_n1_exchange_pj net_n2s_exchange_pj net_n2c_exchange_pj
print net_p1_classic_pj net_n1_classic_pj net_n2s_classic_pj net_n2c_classic_pj

* GATE LEVELS AT EACH SLOT'S END, EXCHANGE CYCLE
let t_r1 = 60n + x2_slot_v
let t_r2 = t_r1 + x1_slot_v
let t_f1 = 80n + x1_slot_v
let t_f2 = t_f1 + x2_slot_v
meas tran rise_slot1_p1_v find v(p1) at=$&t_r1
meas tran rise_slot1_n1_v find v(n1) at=$&t_r1
meas tran rise_slot1_n2s_v find v(n2s) at=$&t_r1
meas tran rise_slot1_n2c_v find v(n2c) at=$&t_r1
meas tran rise_slot2_p1_v find v(p1) at=$&t_r2
meas tran rise_slot2_n1_v find v(n1) at=$&t_r2
meas tran rise_slot2_n2s_v find v(n2s) at=$&t_r2
meas tran rise_slot2_n2c_v find v(n2c) at=$&t_r2
meas tran fall_slot1_p1_v find v(p1) at=$&t_f1
meas tran fall_slot1_n1_v find v(n1) at=$&t_f1
meas tran fall_slot1_n2s_v find v(n2s) at=$&t_f1
meas tran fall_slot1_n2c_v find v(n2c) at=$&t_f1
meas tran fall_slot2_p1_v find v(p1) at=$&t_f2
meas tran fall_slot2_n1_v find v(n1) at=$&t_f2
meas tran fall_slot2_n2s_v find v(n2s) at=$&t_f2
meas tran fall_slot2_n2c_v find v(n2c) at=$&t_f2

* EXCHANGE TIMES
* From each slot's start to the joined nets within 10% of VDDD
let gap = 0.1*vddd_v
let n2s_over_n1 = v(n2s) - v(n1)
let p1_over_n1 = v(p1) - v(n1)
let n1_over_p1 = v(n1) - v(p1)
let n1_over_n2s = v(n1) - v(n2s)
let t_rs2 = 60n + x2_slot_v
let t_fs2 = 80n + x1_slot_v
meas tran t_x2_rise when n2s_over_n1=$&gap fall=1 td=60n
meas tran t_x1_rise when p1_over_n1=$&gap fall=1 td=$&t_rs2
meas tran t_x1_fall when n1_over_p1=$&gap fall=1 td=80n
meas tran t_x2_fall when n1_over_n2s=$&gap fall=1 td=$&t_fs2
let x2_rise_ns = (t_x2_rise - 60n)*1e9
let x1_rise_ns = (t_x1_rise - t_rs2)*1e9
let x1_fall_ns = (t_x1_fall - 80n)*1e9
let x2_fall_ns = (t_x2_fall - t_fs2)*1e9
print x2_rise_ns x1_rise_ns x1_fall_ns x2_fall_ns

* FINISH EDGES, CLASSIC CYCLE
* From the slot edge that starts each rising net's pull-up to 90% of VDDD
let v90 = 0.9*vddd_v
meas tran t_start_p1 when v(phd)=$&half fall=1 td=158n
meas tran t_start_n1 when v(slot2)=$&half fall=1 td=140n
meas tran t_start_n2 when v(slot2)=$&half fall=1 td=162n
meas tran t_end_p1 when v(p1)=$&v90 rise=1 td=$&t_start_p1
meas tran t_end_n1 when v(n1)=$&v90 rise=1 td=$&t_start_n1
meas tran t_end_n2s when v(n2s)=$&v90 rise=1 td=$&t_start_n2
meas tran t_end_n2c when v(n2c)=$&v90 rise=1 td=$&t_start_n2
let finish_p1_ns = (t_end_p1 - t_start_p1)*1e9
let finish_n1_ns = (t_end_n1 - t_start_n1)*1e9
let finish_n2s_ns = (t_end_n2s - t_start_n2)*1e9
let finish_n2c_ns = (t_end_n2c - t_start_n2)*1e9
print finish_p1_ns finish_n1_ns finish_n2s_ns finish_n2c_ns
.endc
.end
