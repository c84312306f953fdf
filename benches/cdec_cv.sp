CDEC C-V

.include spice/warvolt_power.spice
xcdec vout 0 warvolt_cdec
vbias vout 0 dc 0.32 ac 1

.control
let cdec_nf = 0
let cdec_min_nf = 1e30
let pass = 0

* CAPACITANCE AT 10 MHZ, 0.30 TO 0.35 V
* The first pass keeps the corner's temperature. 'option temp' then sets -40 C
* and 105 C, which the PSP and MIM models take up at the next analysis.
repeat 3
  if const.pass = 1
    option temp=-40
  end
  if const.pass = 2
    option temp=105
  end
  foreach bias 0.30 0.31 0.32 0.33 0.34 0.35
    alter vbias dc=$bias
    ac lin 1 10meg 10meg
    let cap_nf = -imag(i(vbias))/(2*pi*10e6)*1e9
    if cap_nf < const.cdec_min_nf
      let const.cdec_min_nf = cap_nf
    end
    if const.pass = 0 & $bias = 0.32
      let const.cdec_nf = cap_nf
    end
  end
  let const.pass = const.pass + 1
end

setplot const
print cdec_nf
print cdec_min_nf
.endc
.end
