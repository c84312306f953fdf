Warvolt driver guard detectors, trip points of N1 and N2C
.lib cornerMOSlv.lib mos_tt
.include spice/warvolt_driver.spice

.param vdd=1.2 vddd=1.2
.csparam vddd_level={vddd}

* SUPPLIES
vvin vin 0 pwl(0 0 10n {vdd})
vvddd vddd 0 pwl(0 0 10n {vddd})
von on 0 pwl(0 0 10n {vddd})
voff off 0 0

* N1 GUARD
* Idle 2, where N2C may rise only once N1 has fallen below the trip point.
* N1 is forced down slowly from VDDD.
vn1 n1a 0 pwl(0 {vddd} 100n {vddd} 600n 0)
xdrva vddd vmaxa 0 vin off off off on on p1a n1a n2sa n2ca warvolt_driver
cn2ca n2ca 0 100f

* N2C GUARD
* Slot 1 of the rising edge, where X2 may close only once N2C has fallen
* below the trip point. N2C is forced down slowly from VDDD.
vn2c n2cb 0 pwl(0 {vddd} 100n {vddd} 600n 0)
xdrvb vddd vmaxb 0 vin on on off on on p1b n1b n2sb n2cb warvolt_driver
cn1b n1b 0 100f

.control
set num_threads=1
save v(n1a) v(n2cb) v(xdrva.xparts.n2c_arm) v(xdrvb.xparts.x2_arm)
tran 0.2n 620n
let half = vddd_level/2
let t_n1 = -1
let t_n2c = -1
meas tran t_n1 when v(xdrva.xparts.n2c_arm)=$&half rise=1 from=100n
meas tran t_n2c when v(xdrvb.xparts.x2_arm)=$&half rise=1 from=100n
if t_n1 < 0
  echo "guard_trip: the N1 guard never released N2C"
  quit 1
end
if t_n2c < 0
  echo "guard_trip: the N2C guard never released X2"
  quit 1
end
meas tran n1_trip_v find v(n1a) at=$&t_n1
meas tran n2c_trip_v find v(n2cb) at=$&t_n2c
print n1_trip_v n2c_trip_v
.endc
.end
