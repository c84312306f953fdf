* POWER INPUT
vvin vin_src 0 pwl(0 0 10n {vdd})
rvin vin_src vin 0.5

* CONTROLS
* EN rises after the first clock edge, so the logic sees its reset. Both
* test pins are held low.
ven en_src 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_src en 50
vtmc tmc_src 0 0
rtmc tmc_src tm_classic 1k
vtmd tmd_src 0 0
rtmd tmd_src tm_drv 1k
