.subckt warvolt_edge VDDD VSS EN PH PHD SLOT1 SLOT2
xamp VDDD VSS mid rep nb kick pb warvolt_bias_amp
xgen VDDD VSS EN PH pb PHD SLOT1 SLOT2 mid rep nb kick warvolt_pulse
.ends warvolt_edge
