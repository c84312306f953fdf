Warvolt output capability at 0.32 V and the full fire rate
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_power.spice
.include benches/converter_sources.inc
.include benches/converter_controls.inc
.model warvolt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/warvolt_logic.vvp"]

* VREF above the held output keeps the comparator asking for packets, so a
* cycle fires every second clock.
.param vdd=1.2 vddd=1.2 vref_level=0.40

* At reltol=1e-3 the ff_hot run stopped with "timestep too small" 252 ns in,
* while the slot bias was still starting and the delay cells' stacked
* inverters sat near their threshold, so this deck runs tighter.
.options reltol=1e-4


xdut vin vddd 0 vout vref clk en tm_classic tm_drv warvolt

* OUTPUT HELD AT THE SETPOINT
vhold hold_src 0 0.32
rhold hold_src vout 0.2
cload vout 0 2n

.ic v(xdut.xpower.c1t)=0.32 v(xdut.xpower.c1b)=0 v(xdut.xpower.c2t)=0.32 v(xdut.xpower.c2b)=0

.control
set num_threads=1
save i(vhold) v(vout) v(xdut.ph) v(xdut.n2c) v(xdut.xpower.c2b) @n.xdut.xpower.xsw.xs3.nsg13_lv_nmos[ids]
tran 1n 3.6u

* TEN FIRED CYCLES
meas tran t_first when v(xdut.ph)=0.6 rise=1 td=3.0u
let t_last = t_first + 400n
meas tran q_out integ i(vhold) from=$&t_first to=$&t_last
let capability_ma = q_out/400n*1e3

* S3 CONDUCTING FROM VOUT WHILE S7 IS ON
* The model reports the channel current without its direction, so the
* direction is taken from the terminal voltages.
let reverse = @n.xdut.xpower.xsw.xs3.nsg13_lv_nmos[ids] * (v(vout) gt v(xdut.xpower.c2b)) * (v(xdut.n2c) gt 0.3)
meas tran q_shoot integ reverse from=$&t_first to=$&t_last
let shoot_through_fc = q_shoot/10*1e15
print capability_ma shoot_through_fc
.endc
.end
