Switch length sweep

.param lsw=0.13u vsrc={2*vdd/3} vmax={max(vdd,vddd)}

* NMOS AS S3, S4, S6
* Source at VOUT and body at VSS
xn nd ng ns 0 sg13_lv_nmos w=40u l={lsw} ng=10
vns ns 0 0.32
vnd nd 0 0.33
vng ng 0 pwl(0 0 1n 0 1.5n {vddd})

* PMOS AS S2
* Source at 2 VIN/3 and the well on the source side, as C2T is while S2 conducts
xp pd pg ps ps sg13_lv_pmos w=40u l={lsw} ng=10
vps ps 0 {vsrc}
vpd pd 0 {vsrc-0.01}
vpg pg 0 pwl(0 {vmax} 1n {vmax} 1.5n 0)

.control
* RESISTANCE AND GATE CHARGE AGAINST LENGTH
* Ron W at VDS = 10 mV and the gate charge per um over the full swing. The
* length is chosen on Ron W at ss_cold times the charge at tt.
echo "length nmos_ron_ohm_um nmos_qg_fc_um nmos_product pmos_ron_ohm_um pmos_qg_fc_um pmos_product"
foreach length 0.13u 0.14u 0.15u 0.16u 0.18u 0.20u 0.25u 0.30u 0.40u 0.50u
  alterparam lsw=$length
  reset
  tran 10p 5n
  meas tran n_qg integ i(vng) from=0.5n to=4.5n
  meas tran p_qg integ i(vpg) from=0.5n to=4.5n
  meas tran n_i find i(vnd) at=4.9n
  meas tran p_i find i(vpd) at=4.9n
  let n_ron = 0.01/abs(n_i)*40
  let p_ron = 0.01/abs(p_i)*40
  let n_q = abs(n_qg)/40e-15
  let p_q = abs(p_qg)/40e-15
  let n_product = n_ron*n_q
  let p_product = p_ron*p_q
  echo "$length $&n_ron $&n_q $&n_product $&p_ron $&p_q $&p_product"
end
.endc
.end
