Power stage, open loop
.include spice/warvolt_power.spice

.param period=100n t0=5n vmax={max(vdd,vddd)}
.csparam rload={0.32*0.32/100u}

* SUPPLIES
vin_src vin_s 0 {vdd}
rin vin_s vin 1
vmax_src vmax_s 0 {vmax}
rmax vmax_s vmax 1

* GATE DRIVE
* One 20 ns phase 1 every 100 ns with 1.5 ns of dead time on each side
vp1 p1_s 0 pulse({vmax} 0 {t0+2n} 0.5n 0.5n 19.5n {period})
vn1 n1_s 0 pulse(0 {vddd} {t0+2n} 0.5n 0.5n 19.5n {period})
vn2s n2s_s 0 pulse({vddd} 0 {t0} 0.5n 0.5n 23.5n {period})
vn2c n2c_s 0 pulse({vddd} 0 {t0} 0.5n 0.5n 23.5n {period})
rp1 p1_s p1 50
rn1 n1_s n1 50
rn2s n2s_s n2s 50
rn2c n2c_s n2c 50

* POWER STAGE AND LOAD
* 100 uW at 0.32 V and the 2 nF bench load, from VOUT = 0.32 V
xpower vin vout 0 vmax p1 n1 n2s n2c warvolt_power
rload vout 0 {0.32*0.32/100u}
cload vout 0 2n
.ic v(vout)=0.32

.save v(vin_s) v(vin) v(vout) v(xpower.c1t) v(xpower.c2t) i(vin_src)

.control
tran 50p 6u

* SETTLED WINDOW, THE LAST TEN CYCLES
meas tran vout_v avg v(vout) from=5u to=6u
meas tran vout_max max v(vout) from=5u to=6u
meas tran vout_min min v(vout) from=5u to=6u
let ripple_mv = (vout_max - vout_min)*1e3
let pin_w = -v(vin_s)*i(vin_src)
let pout_w = v(vout)*v(vout)/rload
meas tran pin avg pin_w from=5u to=6u
meas tran pout avg pout_w from=5u to=6u
* VIN power only, because the pulse sources take back most of the gate energy
let stage_efficiency_pct = 100*pout/pin

* SETTLING IN THE LAST CYCLE
* Each loop current decays as one exponential, so the ratio of a switch's
* voltage drop 3 ns and 9 ns after its gate edge gives the time constant.
let drop1 = v(vin) - v(xpower.c1t)
let drop2 = v(xpower.c1t) - v(vout)
let drop3 = v(xpower.c2t) - v(vout)
meas tran d1a find drop1 at=5.910u
meas tran d1b find drop1 at=5.916u
meas tran d2a find drop2 at=5.93225u
meas tran d2b find drop2 at=5.93825u
meas tran d3a find drop3 at=5.93225u
meas tran d3b find drop3 at=5.93825u
let tau1_ns = 6/ln(d1a/d1b)
let tau2_c1_ns = 6/ln(d2a/d2b)
let tau2_c2_ns = 6/ln(d3a/d3b)

print vout_v
print ripple_mv
print stage_efficiency_pct
print tau1_ns
print tau2_c1_ns
print tau2_c2_ns
.endc
.end
