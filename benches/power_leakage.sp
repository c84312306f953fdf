Power stage leakage
.include spice/warvolt_power.spice

.param vmax={max(vdd,vddd)}
.csparam vddd_level={vddd}

* SUPPLIES
* VOUT is held at the setpoint
vin vin 0 {vdd}
vout vout 0 0.32
vmax vmax 0 {vmax}

* GATES, EVERY SWITCH OPEN
vp1 p1 0 {vmax}
vn1 n1 0 0
vn2s n2s 0 0
vn2c n2c 0 0

xpower vin vout 0 vmax p1 n1 n2s n2c warvolt_power

* A separate CDEC on its own source gives its share of the leakage
vcdec cdec 0 0.32
xcdec cdec 0 warvolt_cdec

.control
* Currents are positive into VOUT from the stage
op
let off_vout_ua = i(vout)*1e6
let off_vin_ua = -i(vin)*1e6
let cdec_ua = i(vcdec)*1e6
print off_vout_ua
print off_vin_ua
print cdec_ua

* PHASE-2 IDLE STATE
alter vn2s dc=$&vddd_level
alter vn2c dc=$&vddd_level
op
let idle_vout_ua = i(vout)*1e6
let idle_vin_ua = -i(vin)*1e6
print idle_vout_ua
print idle_vin_ua
.endc
.end
