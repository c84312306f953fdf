Gate charge of the switch nets
.include spice/warvolt_power.spice

.param vmax={max(vdd,vddd)}

* SUPPLIES
* VOUT is held at the setpoint
vin vin 0 {vdd}
vout vout 0 0.32
vmax vmax 0 {vmax}
vddd vddd 0 {vddd}

* GATE DRIVE
* One cycle of the stage with each net moved on its own, 10 ns from the others
vp1 p1 0 pwl(0 {vmax} 30n {vmax} 30.5n 0 70n 0 70.5n {vmax})
vn1 n1 0 pwl(0 0 40n 0 40.5n {vddd} 80n {vddd} 80.5n 0)
vn2s n2s 0 pwl(0 {vddd} 10n {vddd} 10.5n 0 90n 0 90.5n {vddd})
vn2c n2c 0 pwl(0 {vddd} 20n {vddd} 20.5n 0 100n 0 100.5n {vddd})

xpower vin vout 0 vmax p1 n1 n2s n2c warvolt_power

.control
tran 10p 110n

* CHARGE ON EACH RISING EDGE OVER THE SWING
meas tran q_p1 integ i(vp1) from=69n to=79n
meas tran q_n1 integ i(vn1) from=39n to=49n
meas tran q_n2s integ i(vn2s) from=89n to=99n
meas tran q_n2c integ i(vn2c) from=99n to=109n
meas tran vmax_v find v(vmax) at=1n
meas tran vddd_v find v(vddd) at=1n
let cg_p1_pf = -q_p1/vmax_v*1e12
let cg_n1_pf = -q_n1/vddd_v*1e12
let cg_n2s_pf = -q_n2s/vddd_v*1e12
let cg_n2c_pf = -q_n2c/vddd_v*1e12
print cg_p1_pf
print cg_n1_pf
print cg_n2s_pf
print cg_n2c_pf
.endc
.end
