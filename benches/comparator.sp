Warvolt regulation comparator, decisions at 1 mV overdrive, delay and VDDD current
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_comp.spice

.param vddd=1.2
.param vcm=0.32
.param step=1m
.param period=20n

* SUPPLIES
vsup vddd 0 {vddd}
* The clock source, the enable and the CMP load run from their own supply, so that
* i(vsup) holds the comparator alone.
vlog vlog 0 {vddd}

* CLOCK, 50 MHz behind 50 ohm, first falling edge at 10 ns
vclk clk_src 0 pulse({vddd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* ENABLE, dropped during cycle 36 to read the gated current
ven en_src 0 pwl(0 {vddd} 726n {vddd} 726.2n 0)
ren en_src en 1k

* REFERENCE behind 10 kohm
vref ref_src 0 {vcm}
rref ref_src vref 10k
.ic v(vref)={vcm}

* VOUT, one sign per cycle, each step 1 ns after a rising clock edge. Ten cycles
* above VREF let the kickback on VREF settle, then the pattern runs:
* + + + + - - - - + - + - + + - - + - - + + + - + - -
vout out_src 0 pwl(
+ 0       {vcm+step}
+ 281n {vcm+step}  281.1n {vcm-step}
+ 361n {vcm-step}  361.1n {vcm+step}
+ 381n {vcm+step}  381.1n {vcm-step}
+ 401n {vcm-step}  401.1n {vcm+step}
+ 421n {vcm+step}  421.1n {vcm-step}
+ 441n {vcm-step}  441.1n {vcm+step}
+ 481n {vcm+step}  481.1n {vcm-step}
+ 521n {vcm-step}  521.1n {vcm+step}
+ 541n {vcm+step}  541.1n {vcm-step}
+ 581n {vcm-step}  581.1n {vcm+step}
+ 641n {vcm+step}  641.1n {vcm-step}
+ 661n {vcm-step}  661.1n {vcm+step}
+ 681n {vcm+step}  681.1n {vcm-step} )
* Decoupled output rail of the converter (bench load and on-chip decoupling)
rout out_src vout 1
cout vout 0 2n

* DEVICE UNDER TEST
xdut vddd 0 clk en vref vout cmp warvolt_comp

* CMP LOAD, one logic input
xload cmp_buf cmp vlog 0 sg13g2_buf_1

.save v(vddd) v(clk) v(cmp) v(vout) v(vref) v(en) i(vsup)

.control
set num_threads=1
tran 5p 820n

let period = 20n
let vsupply = -1
meas tran vsupply find v(vddd) at=1n
if vsupply < 0.5
  echo "comparator: no supply level"
  quit 1
end
let vh = vsupply / 2
* 1 for VOUT above VREF, 0 for VOUT below
compose above values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 0 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0
let ncycles = length(above)

* DECISIONS, CMP read 0.2 ns before each rising edge, after the ten settling cycles
let errors = 0
let k = 10
while k < ncycles
  let tsample = (k + 1) * period - 0.2n
  let level = -1
  meas tran level find v(cmp) at=$&tsample
  if level < -0.5
    echo "comparator: no CMP sample at $&tsample"
    quit 1
  end
  let expected = above[k]
  if expected = 0
    if level < 0.8 * vsupply
      let errors = errors + 1
    end
  else
    if level > 0.2 * vsupply
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* DELAY, every cycle in which the decision changes
let delay_rise = 0
let delay_fall = 0
let k = 11
while k < ncycles
  let previous = k - 1
  let now = above[k]
  let before = above[previous]
  if now ne before
    let tstart = k * period + 1n
    let tstop = (k + 1) * period
    let tclk = -1
    let tcmp = -1
    meas tran tclk when v(clk)=$&vh fall=1 from=$&tstart to=$&tstop
    meas tran tcmp when v(cmp)=$&vh cross=1 from=$&tstart to=$&tstop
    if tclk < 0
      echo "comparator: no falling clock edge in cycle $&k"
      quit 1
    end
    if tcmp < 0
      echo "comparator: CMP did not switch in cycle $&k"
      quit 1
    end
    let delay = tcmp - tclk
    if now = 0
      if delay > delay_rise
        let delay_rise = delay
      end
    else
      if delay > delay_fall
        let delay_fall = delay
      end
    end
  end
  let k = k + 1
end
if delay_rise = 0
  echo "comparator: no rising decision measured"
  quit 1
end
if delay_fall = 0
  echo "comparator: no falling decision measured"
  quit 1
end
let delay_ns = 1e9 * max(delay_rise, delay_fall)

* CURRENT, 20 clocked cycles and 3 gated ones
let iclk = 1
let igated = 1
meas tran iclk avg i(vsup) from=280n to=680n
meas tran igated avg i(vsup) from=760n to=820n
if iclk > 0
  echo "comparator: no clocked current"
  quit 1
end
if igated > 0.5
  echo "comparator: no gated current"
  quit 1
end
let idd_ua = -1e6 * iclk
let idd_gated_ua = -1e6 * igated

print delay_ns errors idd_ua idd_gated_ua
.endc

.end
