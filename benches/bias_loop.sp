Warvolt slot-bias replica loop gain, broken at the amplifier output by double injection
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_pulse.spice
.include spice/warvolt_bias_amp.spice

* SUPPLY
* The block runs from VDDD alone. The locked corners hold VDDD equal to VIN,
* so it is fed from the corner's supply, as the row's corners define it.
vsup vddd 0 {vdd}
ven en 0 {vdd}
vph ph 0 0

* LOOP BREAK
* The amplifier drives PBA and the rest of the generator reads PB. VINJ
* carries the voltage injection and IINJ the current injection. Both are zero
* at DC, so the loop stays closed there and keeps its operating point.
xamp vddd 0 rep mid nb kick pba warvolt_bias_amp
vinj pb pba dc 0 ac 0
iinj 0 pb dc 0 ac 0
xgen vddd 0 en ph pb phd slot1 slot2 mid rep nb kick warvolt_pulse
cphd phd 0 20f
cs1 slot1 0 20f
cs2 slot2 0 20f

.control
set num_threads=1

* OPERATING POINT
* The loop must sit at its working point, with REP held at MID and the
* reference device carrying current, before its gain means anything.
op
let iref_ua = abs(@n.xgen.xmref.nsg13_lv_nmos[ids])*1e6
let rep_error_mv = (v(rep) - v(mid))*1000
let kick_v = v(kick)
print iref_ua rep_error_mv kick_v
if iref_ua < 0.1
  echo ERROR the loop sits in its zero-current state
  quit 1
end
if abs(rep_error_mv) > 20
  echo ERROR the loop does not hold REP at MID
  quit 1
end
if kick_v > 0.1
  echo ERROR the start-up device is still on
  quit 1
end

* VOLTAGE INJECTION
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 20 1 10g
let tv = -v(pba)/v(pb)

* CURRENT INJECTION
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 10g
let iv = i(vinj)
let ti = iv/(1 - iv)

* RETURN RATIO (MIDDLEBROOK)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(t)
let phase_deg = cph(t)*180/pi
let n = length(mag)
let dc_gain_db = db(mag[0])

* A figure is printed only if the loop has negative feedback at the lowest
* frequency and crosses unity inside the sweep.
if abs(phase_deg[0]) > 30
  echo ERROR the loop gain is not inverting at low frequency
  quit 1
end
if mag[0] < 1
  echo ERROR the loop gain never reaches unity
  quit 1
end
if mag[n-1] > 1
  echo ERROR the loop gain is still above unity at the end of the sweep
  quit 1
end

* Every crossing of unity counts, and the least margin among them is kept.
let pm = 1000
let fu = 0
let k = 1
while k < n
  if mag[k-1] >= 1 & mag[k] < 1
    let x = (0 - db(mag[k-1]))/(db(mag[k]) - db(mag[k-1]))
    let p = phase_deg[k-1] + x*(phase_deg[k] - phase_deg[k-1])
    let fk = exp(ln(real(frequency[k-1])) + x*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
    if 180 + p < pm
      let pm = 180 + p
      let fu = fk
    end
  end
  let k = k + 1
end
if pm > 999
  echo ERROR no crossing of unity was found
  quit 1
end
let phase_margin_deg = pm
let unity_khz = fu/1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_khz = $&unity_khz"
echo "dc_gain_db = $&dc_gain_db"
quit 0
.endc
.end
