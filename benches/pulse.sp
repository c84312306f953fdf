Edge-pulse generator slots, edge time, slot overlap, idle current and energy per phase cycle
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_pulse.spice
.include spice/warvolt_bias_amp.spice
.include spice/warvolt_edge.spice

* SUPPLIES
* Both supplies ramp from zero so that the run starts from a clean operating point.
vblk vsrc 0 pwl(0 0 100n {vddd})
rblk vsrc vddd 10
vlog lsrc 0 pwl(0 0 100n {vddd})
rlog lsrc vlogic 10
vhalf half 0 {vddd/2}

* DUT AND LOADS
* Each output carries about four standard-cell inputs of the driver.
xdut vddd 0 en ph phd slot1 slot2 warvolt_edge
ren vddd en 100k
cphd phd 0 20f
cs1 slot1 0 20f
cs2 slot2 0 20f

* PHASE SOURCE
* PH is held low until 3 us, then toggles with a 20 ns phase for four cycles.
vph phin 0 pulse(0 {vddd} 3000n 150p 150p 19.85n 40n)
rph phin phbuf 1k
xph ph phbuf vlogic 0 sg13g2_buf_2

.save v(ph) v(phd) v(slot1) v(slot2) v(half) i(vblk)

.control
set num_threads=1
tran 10p 3160n 0 100p

* IDLE CURRENT, PH HELD STILL
let idle = -1
meas tran idle avg i(vblk) from=2700n to=2900n > /dev/null
if idle > 0
  echo ERROR idle current has the wrong sign
  quit 1
end

* RISING PH EDGE AT 3040 NS
let pr = -1
let s1r_on = -1
let s1r_off = -1
let s2r_on = -1
let s2r_off = -1
let dr = -1
meas tran pr when v(ph)=v(half) rise=1 td=3035n > /dev/null
meas tran s1r_on when v(slot1)=v(half) rise=1 td=3035n > /dev/null
meas tran s1r_off when v(slot1)=v(half) fall=1 td=3035n > /dev/null
meas tran s2r_on when v(slot2)=v(half) rise=1 td=3035n > /dev/null
meas tran s2r_off when v(slot2)=v(half) fall=1 td=3035n > /dev/null
meas tran dr when v(phd)=v(half) rise=1 td=3035n > /dev/null

* FALLING PH EDGE AT 3060 NS
let pf = -1
let s1f_on = -1
let s1f_off = -1
let s2f_on = -1
let s2f_off = -1
let df = -1
meas tran pf when v(ph)=v(half) fall=1 td=3055n > /dev/null
meas tran s1f_on when v(slot1)=v(half) rise=1 td=3055n > /dev/null
meas tran s1f_off when v(slot1)=v(half) fall=1 td=3055n > /dev/null
meas tran s2f_on when v(slot2)=v(half) rise=1 td=3055n > /dev/null
meas tran s2f_off when v(slot2)=v(half) fall=1 td=3055n > /dev/null
meas tran df when v(phd)=v(half) fall=1 td=3055n > /dev/null

* A missed crossing leaves -1 or an earlier time behind, so every one is checked in order.
if pr < 3040n | dr < pr | s1r_on < pr | s1r_off < s1r_on | s2r_on < s1r_off | s2r_off < s2r_on | s2r_off > 3055n
  echo ERROR slot sequence after the rising PH edge is incomplete
  quit 1
end
if pf < 3060n | df < pf | s1f_on < pf | s1f_off < s1f_on | s2f_on < s1f_off | s2f_off < s2f_on | s2f_off > 3080n
  echo ERROR slot sequence after the falling PH edge is incomplete
  quit 1
end

* OVERLAP OVER ALL EIGHT EDGES
* As on the converter, the time with both slots above 0.6 V counts. The gap
* is the least time from SLOT1 falling to SLOT2 rising through mid-rail.
let both = (v(slot1) gt 0.6) * (v(slot2) gt 0.6)
let ovl = -1
meas tran ovl integ both from=2990n to=3160n > /dev/null
if ovl < 0
  echo ERROR overlap measure failed
  quit 1
end
let gap = 1
let k = 1
while k < 9
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(slot1)=v(half) fall=$&k td=2990n > /dev/null
  meas tran t2 when v(slot2)=v(half) rise=$&k td=2990n > /dev/null
  if t1 < 3000n | t2 < 3000n
    echo ERROR slot edge $&k missing
    quit 1
  end
  if t2 - t1 < gap
    let gap = t2 - t1
  end
  let k = k + 1
end

* ENERGY OVER THREE WHOLE PHASE CYCLES, IDLE CURRENT REMOVED
* The output loads take 5 C VDDD^2 a cycle of it (two pulses on each slot, one on PHD).
let q = 1
meas tran q integ i(vblk) from=3030n to=3150n > /dev/null
if q > 0
  echo ERROR energy measure failed
  quit 1
end
let vd = v(half)[0]*2
let ecycle = (-q + idle*120n)*vd/3*1e12
let eedge = ecycle/2*1000
let eload = 5*20e-15*vd*vd*1e12

let s1r = (s1r_off - s1r_on)*1e9
let s2r = (s2r_off - s2r_on)*1e9
let s1f = (s1f_off - s1f_on)*1e9
let s2f = (s2f_off - s2f_on)*1e9
let x1 = s1f
if s2r < x1
  let x1 = s2r
end
let x2 = s1r
if s2f > x2
  let x2 = s2f
end
let er = s2r_off - pr
let ef = s2f_off - pf
let edge = er*1e9
if ef > er
  let edge = ef*1e9
end
let ovl_ns = ovl*1e9
let gap_ps = gap*1e12
let idd = -idle*1e6
let skr = (s1r_on - dr)*1e12
let skf = (s1f_on - df)*1e12
echo "slot1_rise_ns = $&s1r"
echo "slot2_rise_ns = $&s2r"
echo "slot1_fall_ns = $&s1f"
echo "slot2_fall_ns = $&s2f"
echo "x1_slot_ns = $&x1"
echo "x2_slot_ns = $&x2"
echo "edge_ns = $&edge"
echo "overlap_ns = $&ovl_ns"
echo "gap_ps = $&gap_ps"
echo "idd_static_ua = $&idd"
echo "e_edge_fj = $&eedge"
echo "e_cycle_pj = $&ecycle"
echo "e_load_pj = $&eload"
echo "phd_to_slot1_rise_ps = $&skr"
echo "phd_to_slot1_fall_ps = $&skf"
quit 0
.endc
.end
