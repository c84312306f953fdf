.subckt warvolt VIN VDDD VSS VOUT VREF CLK EN TM_CLASSIC TM_DRV

* INPUT BUFFERS
xbuf_clk clk_b CLK VDDD VSS sg13g2_buf_2
xbuf_en en_b EN VDDD VSS sg13g2_buf_1
xbuf_tmc tm_classic_b TM_CLASSIC VDDD VSS sg13g2_buf_1
xbuf_tmd tm_drv_b TM_DRV VDDD VSS sg13g2_buf_1

* REGULATION LOGIC
* The bridges stand for the logic's flops: 150 ps in, 100 ps edges out.
* Both input thresholds sit at mid-rail, because a sample inside a band
* reads as unknown and makes a clock edge count twice.
abridge_in [clk_b en_b cmp tm_drv_b] [clk_d en_d cmp_d tm_drv_d] warvolt_adc
alogic [clk_d en_d cmp_d tm_drv_d] [ph_d drv_en_d cmp_en_d] null warvolt_logic
abridge_out [ph_d drv_en_d cmp_en_d] [ph_l drv_en_l cmp_en_l] warvolt_dac
.model warvolt_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=150p fall_delay=150p
.model warvolt_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p

* LOGIC OUTPUT CELLS
xbuf_ph ph ph_l VDDD VSS sg13g2_buf_2
xbuf_drv drv_en drv_en_l VDDD VSS sg13g2_buf_1
xbuf_cmp cmp_en cmp_en_l VDDD VSS sg13g2_buf_1

* TEST MODE
* TM_CLASSIC is a static pin, so it gates the exchange directly; CS_EN
* follows DRV_EN while TM_CLASSIC is low.
xgate_cs cs_en tm_classic_b drv_en VDDD VSS sg13g2_nor2b_1

* BLOCKS
xpulse VDDD VSS en_b ph phd slot1 slot2 warvolt_edge
xdrv VDDD vmax VSS VIN phd slot1 slot2 drv_en cs_en p1 n1 n2s n2c warvolt_driver
xpower VIN VOUT VSS vmax p1 n1 n2s n2c warvolt_power
xcmp VDDD VSS clk_b cmp_en VREF VOUT cmp warvolt_comp

* ESTIMATED WIRE LOADS
* The gate wiring across the switch array comes with the extracted switches.
cw_phd phd VSS 10f
cw_slot1 slot1 VSS 10f
cw_slot2 slot2 VSS 10f
cw_ph ph VSS 10f
cw_cmp cmp VSS 5f

.ends warvolt
