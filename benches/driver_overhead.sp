Warvolt drivers on the power stage, classic against exchange, TM_DRV conditions
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_driver.spice
.include spice/warvolt_power.spice
.param vdd=1.2 vddd=1.2 slot=1.1n
.csparam vddd_v={vddd}

* SUPPLIES, VIN held at 0 V as in TM_DRV
vin vin_s 0 0
rin vin_s vin 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5

* SLOT STIMULUS
* PH at 25 MHz, slots of the pulse generator's tt width after each edge.
* CS_EN falls at 100 ns, so the first two cycles exchange and the last two
* are classic.
vph ph_s 0 pulse(0 {vddd} 20n 100p 100p 20n 40n)
rph ph_s phd 50
vs1 s1_s 0 pulse(0 {vddd} 20n 100p 100p {slot-0.1n} 20n)
rs1 s1_s slot1 50
vs2 s2_s 0 pulse(0 {vddd} {20n+slot} 100p 100p {slot-0.1n} 20n)
rs2 s2_s slot2 50
ven en_s 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_s drv_en 50
vcs cs_s 0 pwl(0 {vddd} 99.9n {vddd} 100n 0)
rcs cs_s cs_en 50

xdrv vddd vmax 0 vin phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver
* no power stage
* no output

* ESTIMATED WIRE LOADS, as in the top level
cw_p1 p1 0 1f
cw_n1 n1 0 1f
cw_n2s n2s 0 1f
cw_n2c n2c 0 1f

.control
set num_threads=1
save v(vddd) i(vddd) v(p1) v(n1) v(n2s) v(n2c) v(slot1)
tran 0.1n 180n
let p_ddd = -v(vddd)*i(vddd)
meas tran e_exchange integ p_ddd from=58n to=98n
meas tran e_classic integ p_ddd from=138n to=178n
let e_exchange_pj = e_exchange*1e12
let e_classic_pj = e_classic*1e12
let saving_pct = 100*(1 - e_exchange/e_classic)

* X1 exchange on the falling edge at 80 ns
let gap = 0.1*vddd_v
let n1_over_p1 = v(n1) - v(p1)
let t_joined = 81n
let x1_exchange_ns = (t_joined - 80n)*1e9
print e_exchange_pj e_classic_pj saving_pct x1_exchange_ns
.endc
.end
