Pulse-generator bias start-up, block alone, from a VDDD ramp and from EN
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_pulse.spice
.include spice/warvolt_bias_amp.spice
.include spice/warvolt_edge.spice

* SUPPLY RAMP, EN TIED HIGH
vramp vsrc 0 pwl(0 0 100n {vddd})
rsup vsrc vdd1 10
xdut1 vdd1 0 en1 ph1 phd1 s1a s2a warvolt_edge
ren1 vdd1 en1 100k
vph1 phsrc1 0 0
xph1 ph1 phsrc1 vdd1 0 sg13g2_buf_2
cl1a phd1 0 20f
cl1b s1a 0 20f
cl1c s2a 0 20f

* EN STEP AFTER VDDD HAS SETTLED
vfix vsrc2 0 pwl(0 0 100n {vddd})
rsup2 vsrc2 vdd2 10
xdut2 vdd2 0 en2 ph2 phd2 s1b s2b warvolt_edge
ven2 ensrc 0 pwl(0 0 500n 0 500.15n {vddd})
ren2 ensrc en2 1k
vph2 phsrc2 0 0
xph2 ph2 phsrc2 vdd2 0 sg13g2_buf_2
cl2a phd2 0 20f
cl2b s1b 0 20f
cl2c s2b 0 20f

.save v(vdd1) v(en2) @n.xdut1.xgen.xmref.nsg13_lv_nmos[ids] @n.xdut2.xgen.xmref.nsg13_lv_nmos[ids] v(xdut1.kick) v(xdut2.kick)

.control
set num_threads=1
let i1end = 0
let i2end = 0
let kick1 = 1
let kick2 = 1
tran 1n 3000n

* FINAL VALUES OVER THE LAST 200 NS
let i1 = abs(@n.xdut1.xgen.xmref.nsg13_lv_nmos[ids])
let i2 = abs(@n.xdut2.xgen.xmref.nsg13_lv_nmos[ids])
let late = time ge 2800n
let i1end = mean(i1*late)/mean(late)
let i2end = mean(i2*late)/mean(late)
let kick1 = vecmax(v(xdut1.kick)*late)
let kick2 = vecmax(v(xdut2.kick)*late)
if i1end < 100n
  echo ERROR bias never started after the VDDD ramp
  quit 1
end
if i2end < 100n
  echo ERROR bias never started after EN rose
  quit 1
end
if kick1 > 0.1
  echo ERROR start-up device still on after the VDDD ramp
  quit 1
end
if kick2 > 0.1
  echo ERROR start-up device still on after EN rose
  quit 1
end

* LAST EXCURSION OUTSIDE 10 PERCENT
let out1 = abs(i1 - i1end) gt 0.1*i1end
let out2 = (abs(i2 - i2end) gt 0.1*i2end) * (time gt 500n)
let t1 = vecmax(time*out1)*1e9
let t2 = (vecmax(time*out2) - 500n)*1e9
let iref = i1end*1e6
echo "t_start_ns = $&t1"
echo "t_start_en_ns = $&t2"
echo "iref_ua = $&iref"
quit 0
.endc
.end
