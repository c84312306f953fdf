Warvolt start-up from enable at 200 uW
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_power.spice
.include benches/converter_sources.inc
.include benches/converter_controls.inc
.model warvolt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/warvolt_logic.vvp"]

.param vdd=1.2 vddd=1.2 vref_level=0.32

* The run at ss_cold stopped with "timestep too small" 4.74 us in, after the
* start-up, with the drawn pulse generator. A 1 Tohm shunt on every node,
* 1 pA at 1 V, lets it finish with the same figures.
.options rshunt=1e12


xdut vin vddd 0 vout vref clk en tm_classic tm_drv warvolt

* LOAD, 200 uW at the setpoint
rload vout 0 512
cload vout 0 2n

.ic v(vout)=0 v(xdut.xpower.c1t)=0 v(xdut.xpower.c1b)=0 v(xdut.xpower.c2t)=0 v(xdut.xpower.c2b)=0

.control
set num_threads=1
save v(vout) v(en) v(xdut.slot1) v(xdut.slot2) v(xdut.ph)
tran 1n 5.2u
meas tran t_en when v(en)=0.6 rise=1

* SETTLING
* The start-up time runs to the last moment VOUT lies outside the band.
* The run must show VOUT inside for its last 1.5 us, more than ten packet
* periods at this load; otherwise the start-up is not shown and the run fails.
let outside = (v(vout) lt 0.295) + (v(vout) gt 0.345)
let t_last_out = vecmax(time*(outside gt 0))
if t_last_out > 3.7e-6
  echo ERROR VOUT has not stayed inside 0.295 to 0.345 V for the last 1.5 us of the run
  quit 1
end
let t_start_us = (t_last_out - t_en)*1e6

* The two slots must never be high together, least of all while the bias
* is still starting.
let both = (v(xdut.slot1) gt 0.6) * (v(xdut.slot2) gt 0.6)
meas tran overlap integ both from=0 to=5.2u
let slot_overlap_ns = overlap*1e9
print t_start_us slot_overlap_ns
.endc
.end
