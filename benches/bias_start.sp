Warvolt pulse-generator bias start-up from a VDDD ramp with EN high
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_power.spice
.model warvolt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/warvolt_logic.vvp"]

.param vdd=1.2 vddd=1.2

* SUPPLIES
* VIN is up first; VDDD ramps from 0 V in 100 ns.
vvin vin_src 0 pwl(0 0 10n {vdd})
rvin vin_src vin 0.5
vvddd vddd_src 0 pwl(0 0 100n {vddd})
rvddd vddd_src vddd 0.5

* CONTROLS
* EN is pulled up to VDDD through an RC, so it follows the ramp a little
* behind the clock.
ren vddd en 10k
cen en 0 10p
vclk clk_src 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50
vref vref_src 0 0.32
rref vref_src vref 10k
vtmc tmc_src 0 0
rtmc tmc_src tm_classic 1k
vtmd tmd_src 0 0
rtmd tmd_src tm_drv 1k

xdut vin vddd 0 vout vref clk en tm_classic tm_drv warvolt
rload vout 0 512
cload vout 0 2n

.control
set num_threads=1
save v(vddd) @n.xdut.xpulse.xgen.xmref.nsg13_lv_nmos[ids] @n.xdut.xpulse.xgen.xncd.nsg13_lv_nmos[ids]
tran 1n 2.4u

* REFERENCE CURRENT
* The final value is the mean over the last 200 ns, before the start-up
* hold of the logic ends. The start-up time is the last moment the current
* lies more than 10% from it.
let iref = abs(@n.xdut.xpulse.xgen.xmref.nsg13_lv_nmos[ids])
let late = time ge 2.2u
let iref_end = mean(iref*late)/mean(late)
if iref_end < 100n
  echo ERROR bias never started after the VDDD ramp
  quit 1
end
let outside = abs(iref - iref_end) gt 0.1*iref_end
let t_start_ns = vecmax(time*outside)*1e9
let iref_ua = iref_end*1e6

* NMOS STARVING LINE
* NC follows PB through its own capacitor, so it is timed the same way.
let inc = abs(@n.xdut.xpulse.xgen.xncd.nsg13_lv_nmos[ids])
let inc_end = mean(inc*late)/mean(late)
if inc_end < 100n
  echo ERROR the NMOS starving line never started
  quit 1
end
let outside_nc = abs(inc - inc_end) gt 0.1*inc_end
let t_start_nc_ns = vecmax(time*outside_nc)*1e9
print t_start_ns iref_ua t_start_nc_ns
.endc
.end
