warvolt driver block with lumped gate loads
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_driver.spice
.param vdd=1.2 vddd=1.2 cs=0

* SUPPLIES
vin vin_s 0 {vdd}
rin vin_s vin 1
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1

* SLOT STIMULUS
* PH at 25 MHz with 1.5 ns slots after each edge
vph ph_s 0 pulse(0 {vddd} 20n 100p 100p 20n 40n)
rph ph_s phd 50
vs1 s1_s 0 pulse(0 {vddd} 20n 100p 100p 1.4n 20n)
rs1 s1_s slot1 50
vs2 s2_s 0 pulse(0 {vddd} 21.5n 100p 100p 1.4n 20n)
rs2 s2_s slot2 50
ven en_s 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_s drv_en 50
vcs cs_s 0 {cs*vddd}
rcs cs_s cs_en 50

xdut vddd vmax 0 vin phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver

* GATE LOADS
cp1 p1 0 1p
cn1 n1 0 1p
cn2s n2s 0 0.7p
cn2c n2c 0 0.7p

.control
set num_threads=1
save all
tran 50p 140n
meas tran e_ddd integ i(vddd) from=99n to=139n
meas tran e_in integ i(vin) from=99n to=139n
let e_cycle_pj = -(e_ddd*1.2 + e_in*1.2)*1e12
print e_cycle_pj
wrdata /tmp/wv_drv_cs.txt v(p1) v(n1) v(n2s) v(n2c) v(vmax) v(xdut.x2_on) v(xdut.n2c_low) v(xdut.x1n_on) v(xdut.x1p_b) v(xdut.n1_low)
.endc
.end
