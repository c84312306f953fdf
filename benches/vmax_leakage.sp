Warvolt S1 leakage with VDDD below VIN, phase-2 idle
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_power.spice

.param vdd=1.2 vddd=1.2
* VDDD sits 0.24 V under VIN at every corner, as the worst supply crossing
* does at ff and 105 C, so the selector must lift P1 and S1's well to VIN.
.param vddd_low={vdd-0.24}

* SUPPLIES
vvin vin_src 0 pwl(0 0 10n {vdd})
rvin vin_src vin 0.5
vvddd vddd_src 0 pwl(0 0 10n {vddd_low})
rvddd vddd_src vddd 0.5
vvout vout 0 0.32

* DRIVER INPUTS, PHASE-2 IDLE
* DRV_EN rises after the supplies, as the logic's start-up hold has it, because
* DRV_EN low is what resets the latch that releases P1's pull-up.
vphd phd 0 0
vslot1 slot1 0 0
vslot2 slot2 0 0
vdrv drv_en 0 pwl(0 0 200n 0 210n {vddd_low})
vcs cs_en 0 pwl(0 0 200n 0 210n {vddd_low})

xdrv vddd vmax 0 vin phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver
xpower vin vout 0 vmax p1 n1 n2s n2c warvolt_power

.ic v(xpower.c1t)=0.32 v(xpower.c1b)=0 v(xpower.c2t)=0.32 v(xpower.c2b)=0

.control
set num_threads=1
save v(vmax) v(p1) v(vin) v(vddd) i(vvin) @n.xpower.xsw.xs1.nsg13_lv_pmos[ids]
tran 1n 3u
* The PSP device's ids is positive for a PMOS conducting from source to
* drain (checked on a single device against its drain source), so it is
* the current from VIN into C1T.
let s1_into_stage = @n.xpower.xsw.xs1.nsg13_lv_pmos[ids]
meas tran s1_mean avg s1_into_stage from=2u to=3u
meas tran vin_mean avg i(vvin) from=2u to=3u
meas tran vmax_min min v(vmax) from=2u to=3u
meas tran p1_min min v(p1) from=2u to=3u
let s1_ua = s1_mean*1e6
let vin_ua = -vin_mean*1e6
let p1_below_vin_mv = (v(vin)[length(v(vin))-1] - p1_min)*1e3
print s1_ua vin_ua vmax_min p1_min p1_below_vin_mv
.endc
.end
