Warvolt input current with no load
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt.spice
.include spice/warvolt_edge.spice
.include spice/warvolt_power.spice
.include benches/converter_sources.inc
.include benches/converter_controls.inc
.model warvolt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/warvolt_logic.vvp"]

.param vdd=1.2 vddd=1.2 vref_level=0.32

* LOGIC POWER ESTIMATE, as in the regulation bench
.param p_logic={36f*50meg*(vddd/1.2)**2}
.csparam i_logic={p_logic/vddd}


xdut vin vddd 0 vout vref clk en tm_classic tm_drv warvolt
cload vout 0 2n

.ic v(vout)=0.32 v(xdut.xpower.c1t)=0.32 v(xdut.xpower.c1b)=0 v(xdut.xpower.c2t)=0.32 v(xdut.xpower.c2b)=0

.control
set num_threads=1
save v(vout) i(vvin) i(vvddd)
tran 1n 4.6u
meas tran q_in integ i(vvin) from=3.0u to=4.5u
meas tran q_ddd integ i(vvddd) from=3.0u to=4.5u
let iin_ua = (-(q_in + q_ddd)/1.5u + i_logic)*1e6
print iin_ua
.endc
.end
