Warvolt regulation comparator, input offset by binary search of VOUT around VREF
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_comp.spice

.param vddd=1.2
.param vcm=0.32
.param period=20n

* SUPPLIES
vsup vddd 0 {vddd}
vlog vlog 0 {vddd}

* CLOCK, 50 MHz behind 50 ohm, first falling edge at 10 ns
vclk clk_src 0 pulse({vddd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* ENABLE
ven en_src 0 {vddd}
ren en_src en 1k

* REFERENCE behind 10 kohm
vref ref_src 0 {vcm}
rref ref_src vref 10k

* VOUT, moved by alter between runs
vout out_src 0 {vcm}
rout out_src vout 1
cout vout 0 2n

* DEVICE UNDER TEST
xdut vddd 0 clk en vref vout cmp warvolt_comp

* CMP LOAD, one logic input
xload cmp_buf cmp vlog 0 sg13g2_buf_1

.save v(ref_src) v(cmp)

.control
set num_threads=1

* Each step runs eight clocks so that the kickback on VREF reaches its periodic
* state, then reads the last two decisions. CMP high means VOUT below VREF.
let vcm = -1
let low = -16m
let high = 16m
let steps = 0

while steps < 11
  let middle = (low + high) / 2
  if steps > 0
    let vtest = vcm + middle
    alter vout dc = $&vtest
  end
  tran 10p 160n
  if steps = 0
    meas tran vcm find v(ref_src) at=1n
    if vcm < 0
      echo "comp_offset: no reference level"
      quit 1
    end
  end
  let first = -1
  let second = -1
  meas tran first find v(cmp) at=139.8n
  meas tran second find v(cmp) at=159.8n
  if first < 0
    echo "comp_offset: no CMP sample"
    quit 1
  end
  if second < 0
    echo "comp_offset: no CMP sample"
    quit 1
  end
  if first > 0.6 and second > 0.6
    let low = middle
  else
    if first < 0.6 and second < 0.6
      let high = middle
    else
      let low = middle
    end
  end
  let steps = steps + 1
end

* A trip point stuck at either end of the window is no measurement.
if low < -15.9m
  echo "comp_offset: offset below the search window"
  quit 1
end
if high > 15.9m
  echo "comp_offset: offset above the search window"
  quit 1
end
let offset_mv = 1e3 * (low + high) / 2
print offset_mv
.endc

.end
