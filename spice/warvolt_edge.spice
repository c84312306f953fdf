.subckt warvolt_edge VDDD VSS EN PH PHD SLOT1 SLOT2
* The replica sits above REP, so the amplifier reads REP on its MID input to keep the loop inverting.
xamp VDDD VSS rep mid nb kick pb warvolt_bias_amp
xgen VDDD VSS EN PH pb PHD SLOT1 SLOT2 mid rep nb kick warvolt_pulse
.ends warvolt_edge
