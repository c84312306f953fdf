# Run from the project root, as in the Makefile's layout target
source layout/drawing.tcl
set out build/layout
file mkdir $out
cd $out
load warvolt_driver -silent
tech unlock *
box values 0 0 0 0

# DEVICES
# The schematic's devices, with every VDDD_* and VMAX_* pin taken as the
# wrapper's VDDD and VMAX. A single finger lists its strips as drawn, left
# and right. With more fingers, left is the net of the even strips and right
# that of the odd ones. The reservoir is drawn as two halves of five fingers,
# each in a row of its own.
#   name type w l nf left gate right bulk
set devices {
    xsel_a      n 1    1    1  sel_d     VIN       sel_t     VSS
    xsel_b      n 1    1    1  sel_o     VDDD      sel_t     VSS
    xsel_ld     p 1    1    1  sel_d     sel_d     VMAX      VMAX
    xsel_lo     p 1    1    1  sel_o     sel_d     VMAX      VMAX
    xsel_tail   n 0.15 20   1  sel_t     VDDD      VSS       VSS
    xsel_cs     p 1    0.5  1  sel_lo    sel_o     VMAX      VMAX
    xsel_cl     n 0.15 20   1  sel_lo    VDDD      VSS       VSS
    xsel_i1p    p 0.3  0.13 1  VMAX      sel_lo    sel_n     VMAX
    xsel_i1n    n 0.3  0.13 1  VSS       sel_lo    sel_n     VSS
    xsel_i2p    p 0.5  0.13 1  VMAX      sel_n     sel_g1    VMAX
    xsel_i2n    n 0.3  0.13 1  VSS       sel_n     sel_g1    VSS
    xsel_i3p    p 0.5  0.13 1  VMAX      sel_g1    sel_g2    VMAX
    xsel_i3n    n 0.3  0.13 1  VSS       sel_g1    sel_g2    VSS
    xsel_vin    p 16   0.13 4  VMAX      sel_g1    VIN       VMAX
    xsel_vddd   p 16   0.13 4  VMAX      sel_g2    VDDD      VMAX
    xsel_cap1   p 50   10   5  VMAX      VSS       VMAX      VMAX
    xsel_cap2   p 50   10   5  VMAX      VSS       VMAX      VMAX

    xen_bp      p 0.45 0.13 1  en_b      DRV_EN    VDDD      VDDD
    xen_bn      n 0.3  0.13 1  en_b      DRV_EN    VSS       VSS
    xex_bp2     p 0.45 0.13 1  VDDD      DRV_EN    ex_b      VDDD
    xex_bn2     n 0.3  0.13 1  VSS       DRV_EN    xex_b_1   VSS
    xex_bp1     p 0.45 0.13 1  ex_b      CS_EN     VDDD      VDDD
    xex_bn1     n 0.3  0.13 1  xex_b_1   CS_EN     ex_b      VSS
    xexp        p 0.45 0.13 1  VDDD      ex_b      ex        VDDD
    xexn        n 0.3  0.13 1  ex        ex_b      VSS       VSS

    xph_np      p 1.2  0.13 1  VDDD      PHD       ph_n      VDDD
    xph_nn      n 0.6  0.13 1  VSS       PHD       ph_n      VSS
    xidlep1     p 0.6  0.13 1  VDDD      SLOT1     xidle_1   VDDD
    xidlen1     n 0.3  0.13 1  VSS       SLOT1     idle      VSS
    xidlep2     p 0.6  0.13 1  xidle_1   SLOT2     idle      VDDD
    xidlen2     n 0.3  0.13 1  idle      SLOT2     VSS       VSS

    xn1up1      p 0.8  0.13 1  VDDD      DRV_EN    n1_pu_b   VDDD
    xn1un1      n 0.8  0.13 1  n1_pu_b   DRV_EN    xn1u_1    VSS
    xn1up2      p 0.8  0.13 1  n1_pu_b   PHD       VDDD      VDDD
    xn1un2      n 0.8  0.13 1  xn1u_1    PHD       xn1u_2    VSS
    xn1up3      p 0.8  0.13 1  VDDD      idle      n1_pu_b   VDDD
    xn1un3      n 0.8  0.13 1  xn1u_2    idle      VSS       VSS
    xp1dp       p 1    0.13 1  VDDD      n1_pu_b   p1_pd     VDDD
    xp1dn       n 0.5  0.13 1  VSS       n1_pu_b   p1_pd     VSS

    xn2sup1     p 0.8  0.13 1  VDDD      DRV_EN    n2s_pu_b  VDDD
    xn2sun1     n 0.8  0.13 1  n2s_pu_b  DRV_EN    xn2su_1   VSS
    xn2sup2     p 0.8  0.13 1  n2s_pu_b  ph_n      VDDD      VDDD
    xn2sun2     n 0.8  0.13 1  xn2su_1   ph_n      xn2su_2   VSS
    xn2sup3     p 0.8  0.13 1  VDDD      idle      n2s_pu_b  VDDD
    xn2sun3     n 0.8  0.13 1  xn2su_2   idle      VSS       VSS

    xn1dbp2     p 0.45 0.13 1  n1_pd_b_1 ph_n      n1_pd_b   VDDD
    xn1dbn2     n 0.3  0.13 1  n1_pd_b   ph_n      n1_pd_b_3 VSS
    xn1dbp4     p 0.45 0.13 1  n1_pd_b   idle      n1_pd_b_2 VDDD
    xn1dbn4     n 0.3  0.13 1  n1_pd_b_3 idle      VSS       VSS
    xn1dbp3     p 0.45 0.13 1  n1_pd_b_2 ex_b      n1_pd_b_1 VDDD
    xn1dbn3     n 0.3  0.13 1  n1_pd_b_3 ex_b      VSS       VSS
    xn1dbp1     p 0.45 0.13 1  n1_pd_b_1 en_b      VDDD      VDDD
    xn1dbn1     n 0.3  0.13 1  VSS       en_b      n1_pd_b   VSS
    xn1dp       p 0.8  0.13 1  VDDD      n1_pd_b   n1_pd     VDDD
    xn1dn       n 0.4  0.13 1  VSS       n1_pd_b   n1_pd     VSS

    xgate_bp1   p 0.6  0.13 1  VDDD      SLOT2     xgate_b_1 VDDD
    xgate_bn1   n 1    0.13 2  VSS       SLOT2     gate_b    VSS
    xgate_bp2   p 0.6  0.13 1  xgate_b_1 ex_b      gate_b    VDDD
    xgate_bn2   n 0.3  0.13 1  gate_b    ex_b      VSS       VSS
    xgatep      p 0.45 0.13 1  VDDD      gate_b    gate      VDDD
    xgaten      n 0.3  0.13 1  VSS       gate_b    gate      VSS

    xhkp1       p 0.3  0.13 1  VDDD      h         h_b_4     VDDD
    xhkn2       n 0.3  0.13 1  VSS       h         h_b_5     VSS
    xhbp2       p 2    0.13 2  h_b_1     gate_b    h_b       VDDD
    xhkn1       n 0.3  0.13 1  h_b_5     gate_b    h_b       VSS
    xhkp2       p 0.3  0.13 1  h_b       gate      h_b_4     VDDD
    xhbn1       n 0.6  0.13 1  h_b       gate      h_b_2     VSS
    xhbp1       p 2    0.13 2  VDDD      PHD       h_b_1     VDDD
    xhbn2       n 0.6  0.13 1  h_b_2     PHD       h_b_3     VSS
    xhbp3       p 0.3  0.13 1  VDDD      DRV_EN    h_b       VDDD
    xhbn3       n 0.6  0.13 1  h_b_3     DRV_EN    VSS       VSS
    xhp         p 0.9  0.13 1  VDDD      h_b       h         VDDD
    xhn         n 0.6  0.13 1  VSS       h_b       h         VSS
    xn2sdp1     p 0.6  0.13 1  VDDD      h_b       n2s_pd    VDDD
    xn2sdn1     n 0.6  0.13 1  n2s_pd    h_b       xn2sd_1   VSS
    xn2sdp2     p 0.6  0.13 1  n2s_pd    DRV_EN    VDDD      VDDD
    xn2sdn2     n 0.6  0.13 1  xn2sd_1   DRV_EN    VSS       VSS

    xls1pa      p 0.22 0.13 1  VMAX      ls1_b     ls1_a     VMAX
    xls1na      n 0.6  0.13 1  VSS       h         ls1_a     VSS
    xls1pb      p 0.22 0.13 1  VMAX      ls1_a     ls1_b     VMAX
    xls1nb      n 0.6  0.13 1  VSS       h_b       ls1_b     VSS
    xls1op      p 1.2  0.13 1  VMAX      ls1_a     p1_pu_b   VMAX
    xls1on      n 0.6  0.13 1  VSS       ls1_a     p1_pu_b   VSS

    xx1hp       p 0.3  0.13 1  x1_h      h_b       VDDD      VDDD
    xx1hn       n 0.15 0.13 1  x1_h      h_b       VSS       VSS
    xx1bp2      p 0.45 0.13 1  VDDD      SLOT1     x1_b_1    VDDD
    xx1bn3      n 0.4  0.13 1  x1_b      SLOT1     x1_b_3    VSS
    xx1bp1      p 0.45 0.13 1  x1_b_1    x1_h      VDDD      VDDD
    xx1bn2      n 0.4  0.13 1  x1_b_3    x1_h      x1_b_2    VSS
    xx1bp3      p 0.45 0.13 1  x1_b      PHD       x1_b_1    VDDD
    xx1bn4      n 0.4  0.13 1  x1_b_2    PHD       x1_b_4    VSS
    xx1bp4      p 0.45 0.13 1  x1_b_1    SLOT2     x1_b      VDDD
    xx1bn5      n 0.4  0.13 1  x1_b_4    SLOT2     x1_b      VSS
    xx1bp5      p 0.3  0.13 1  x1_b      ex        VDDD      VDDD
    xx1bn1      n 0.4  0.13 1  x1_b_2    ex        VSS       VSS
    xx1ip       p 0.45 0.13 1  VDDD      x1_b      x1        VDDD
    xx1in       n 0.3  0.13 1  VSS       x1_b      x1        VSS
    xls2pa      p 0.22 0.13 1  VMAX      ls2_b     ls2_a     VMAX
    xls2na      n 0.4  0.13 1  VSS       x1        ls2_a     VSS
    xls2pb      p 0.22 0.13 1  VMAX      ls2_a     ls2_b     VMAX
    xls2nb      n 0.4  0.13 1  VSS       x1_b      ls2_b     VSS
    xls2op      p 0.8  0.13 1  VMAX      ls2_b     x1p_b     VMAX
    xls2on      n 1    0.13 1  VSS       ls2_b     x1p_b     VSS

    xr1bp1      p 0.45 0.13 1  VDDD      ex        r1_b      VDDD
    xr1bn1      n 0.45 0.13 1  r1_b      ex        xr1b_1    VSS
    xr1bp2      p 0.45 0.13 1  r1_b      PHD       VDDD      VDDD
    xr1bn2      n 0.45 0.13 1  xr1b_1    PHD       xr1b_2    VSS
    xr1bp3      p 0.45 0.13 1  VDDD      SLOT1     r1_b      VDDD
    xr1bn3      n 0.45 0.13 1  xr1b_2    SLOT1     VSS       VSS
    xx2bp1      p 0.45 0.13 1  VDDD      x2_arm    x2_on_b_1 VDDD
    xx2bn1      n 1    0.13 1  VSS       x2_arm    x2_on_b   VSS
    xx2bp2      p 0.45 0.13 1  x2_on_b_1 ex        x2_on_b   VDDD
    xx2bn2      n 0.4  0.13 1  x2_on_b   ex        x2_on_b_2 VSS
    xx2bp3      p 0.45 0.13 1  x2_on_b   ph_n      x2_on_b_1 VDDD
    xx2bn3      n 0.4  0.13 1  x2_on_b_2 ph_n      x2_on_b_3 VSS
    xx2bp4      p 0.45 0.13 1  x2_on_b_1 SLOT2     x2_on_b   VDDD
    xx2bn4      n 0.4  0.13 1  x2_on_b_3 SLOT2     VSS       VSS
    xx2dp       p 1.5  0.13 1  VDDD      x2_on_b   x2_on     VDDD
    xx2dn       n 0.5  0.13 1  VSS       x2_on_b   x2_on     VSS

    xdn2p2      p 1    0.13 1  xdn2_1    N2C       x2_arm    VDDD
    xdn2n1      n 6    0.13 2  VSS       N2C       x2_arm    VSS
    xdn2p1      p 1    0.13 1  VDDD      r1_b      xdn2_1    VDDD
    xdn2n2      n 0.3  0.13 1  x2_arm    r1_b      VSS       VSS
    xdn1p1      p 0.45 0.13 1  VDDD      n2s_pu_b  xdn1_1    VDDD
    xdn1n3      n 0.45 0.13 1  VSS       PHD       n2c_arm   VSS
    xdn1p2      p 0.3  0.13 1  xdn1_1    n1_low_b  n2c_arm   VDDD
    xdn1n2      n 0.3  0.13 1  n2c_arm   n2s_pu_b  VSS       VSS
    xdn1n1      n 0.3  0.13 1  VSS       n1_low_b  n2c_arm   VSS
    xdn1n7      n 0.3  0.13 1  n2c_arm   N1        VSS       VSS
    xdn1p3      p 0.15 0.5  1  xdn1_1    n2c_arm   n1_ref    VDDD
    xdn1n4      n 1    0.5  1  VSS       n1_ref    n1_ref    VSS
    xdn1p4      p 0.15 1.5  1  n1_low_b  n2c_arm   VDDD      VDDD
    xdn1n5      n 1    0.5  1  N1        n1_ref    n1_low_b  VSS
    xdn1n6      n 0.15 0.13 1  n1_low_b  n2c_arm   N1        VSS
    xn2cup1     p 1    0.13 1  n2c_pu_b  n2c_arm   VDDD      VDDD
    xn2cun1     n 1    0.13 1  xn2cu_1   n2c_arm   n2c_pu_b  VSS
    xn2cup2     p 1    0.13 1  VDDD      ph_n      n2c_pu_b  VDDD
    xn2cun2     n 1    0.13 1  VSS       ph_n      xn2cu_1   VSS

    xp1_pu      p 6    0.13 2  VMAX      p1_pu_b   P1        VMAX
    xp1_pd      n 3    0.13 2  VSS       p1_pd     P1        VSS
    xn1_pu      p 4    0.13 2  VDDD      n1_pu_b   N1        VDDD
    xn1_pd      n 2    0.13 1  VSS       n1_pd     N1        VSS
    xn2s_pu     p 3    0.13 2  VDDD      n2s_pu_b  N2S       VDDD
    xn2s_pd     n 1.5  0.13 1  N2S       n2s_pd    VSS       VSS
    xn2c_pu     p 3    0.13 2  VDDD      n2c_pu_b  N2C       VDDD
    xn2c_pd     n 2    0.13 1  VSS       n2s_pu_b  N2C       VSS
    xn2c_pf     n 8    0.13 2  VSS       PHD       N2C       VSS
    xx1_p       p 10   0.3  4  P1        x1p_b     N1        VMAX
    xx2         n 8    0.13 4  N2S       x2_on     N1        VSS
}

# ROWS
# Bottom up. Each row has a VSS p-tap strip at its foot, NMOS above it, a
# channel of Metal3 tracks, then PMOS under their n-tap strip. A column is
# one PMOS over one NMOS, "-" where a side is empty, and a well name starts
# a new n-well for the PMOS that follow.
set rows {
    finals {
        VDDD xn2cup2/xn2cun2 xn2cup1/xn2cun1 -/xdn1n3 xdn1p1/xdn1n2 xdn1p2/xdn1n1 -/xdn1n7
        xdn1p3/xdn1n4 xdn1p4/xdn1n5 -/xdn1n6
        xn1_pu/xn1_pd -/xx2 xn2s_pu/xn2s_pd xdn2p1/xdn2n2 xdn2p2/xdn2n1 -/xn2c_pf xn2c_pu/xn2c_pd
        VMAX xx1_p/- xp1_pu/xp1_pd
    }
    decode {
        VDDD xen_bp/xen_bn xex_bp2/xex_bn2 xex_bp1/xex_bn1 xexp/xexn
        xn1dbp2/xn1dbn2 xn1dbp4/xn1dbn4 xn1dbp3/xn1dbn3 xn1dbp1/xn1dbn1 xn1dp/xn1dn
        xn1up1/xn1un1 xn1up2/xn1un2 xn1up3/xn1un3 xp1dp/xp1dn
        xn2sup1/xn2sun1 xn2sup2/xn2sun2 xn2sup3/xn2sun3 xph_np/xph_nn
        xx2bp1/xx2bn1 xx2bp2/xx2bn2 xx2bp3/xx2bn3 xx2bp4/xx2bn4 xx2dp/xx2dn
        xidlep1/xidlen1 xidlep2/xidlen2 xr1bp1/xr1bn1 xr1bp2/xr1bn2 xr1bp3/xr1bn3
    }
    latch {
        VDDD xx1hp/xx1hn xn2sdp2/xn2sdn2 xn2sdp1/xn2sdn1 xgate_bp1/xgate_bn1 xgate_bp2/xgate_bn2 xgatep/xgaten
        xhbp3/xhbn3 xhbp1/xhbn2 xhkp2/xhbn1 xhbp2/xhkn1 xhkp1/xhkn2 xhp/xhn
        VMAX xls1pa/xls1na xls1pb/xls1nb xls1op/xls1on
    }
    exchange {
        VDDD xx1bp2/xx1bn3 xx1bp1/xx1bn2 xx1bp3/xx1bn4 xx1bp4/xx1bn5 xx1bp5/xx1bn1 xx1ip/xx1in
        VMAX xls2pa/xls2na xls2pb/xls2nb xls2op/xls2on
    }
    selector {
        VMAX xsel_ld/xsel_a xsel_lo/xsel_b xsel_cs/- xsel_i1p/xsel_i1n
        xsel_i2p/xsel_i2n xsel_i3p/xsel_i3n xsel_vin/xsel_tail xsel_vddd/xsel_cl
    }
    reservoir {
        VMAX xsel_cap1/-
    }
    reservoir_top {
        VMAX xsel_cap2/-
    }
}

# Row offsets: room left of the N1 detector for its devices to grow, the
# decode row over the final stages that it drives, and the level shifters'
# rows flush with the decode row's right end, next to the slot inputs and
# the VMAX spine. The decode offset follows the detector's width, so that
# the risers keep their columns when the detector changes.
set starts {finals 3.0 decode 4.39 latch decode exchange decode}

# TRACKS
# One Metal3 track per net and row, numbered up from the NMOS side of the
# channel. Nets on one track must not overlap.
#   net row track
set tracks {
    ph_n       finals    8
    PHD        finals    0
    P1         finals    0
    n1_pd      finals    1
    x2_on      finals    1
    p1_pd      finals    1
    n2c_arm    finals    6
    n2s_pd     finals    2
    x2_arm     finals    2
    x1p_b      finals    2
    n1_pu_b    finals    3
    N2S        finals    3
    r1_b       finals    3
    N2C        finals    3
    p1_pu_b    finals    3
    N1         finals    4
    n2s_pu_b   finals    5
    xdn1_1     finals    2
    n1_low_b   finals    1
    n1_ref     finals    3
    n2c_pu_b   finals    7
    CS_EN      decode    0
    n1_pd_b_3  decode    0
    n1_pd      decode    0
    PHD        decode    0
    ph_n       decode    1
    idle       decode    2
    en_b       decode    3
    x2_on      decode    3
    ex_b       decode    4
    p1_pd      decode    4
    x2_arm     decode    4
    SLOT2      decode    4
    n1_pd_b    decode    5
    n1_pu_b    decode    5
    SLOT1      decode    5
    n2s_pu_b   decode    6
    x2_on_b    decode    6
    DRV_EN     decode    7
    r1_b       decode    7
    ex         decode    8
    n1_pd_b_1  decode    9
    x2_on_b_1  decode    9
    xn2sd_1    latch     0
    h_b_3      latch     0
    h_b_5      latch     0
    p1_pu_b    latch     0
    ex_b       latch     1
    h_b_2      latch     1
    h          latch     1
    h_b        latch     2
    SLOT2      latch     3
    ls1_b      latch     3
    n2s_pd     latch     7
    gate_b     latch     4
    ls1_a      latch     4
    gate       latch     5
    x1_h       latch     5
    DRV_EN     latch     6
    PHD        latch     6
    h_b_4      latch     6
    h_b_1      latch     7
    SLOT1      exchange  0
    x1_b_2     exchange  0
    x1         exchange  0
    x1_b       exchange  1
    PHD        exchange  2
    SLOT2      exchange  2
    ex         exchange  2
    x1p_b      exchange  2
    x1_h       exchange  3
    ls2_b      exchange  3
    x1_b_1     exchange  4
    ls2_a      exchange  4
    sel_t      selector  0
    VIN        selector  1
    sel_lo     selector  2
    sel_o      selector  3
    sel_n      selector  3
    VDDD       selector  4
    sel_d      selector  6
    sel_g1     selector  6
    sel_g2     selector  7
    VSS        reservoir 0
    VSS        reservoir_top 0
}

# RISERS
# Metal4 verticals that join a net's tracks in the rows listed, placed at
# the named device's column with an offset in um
#   net device offset rows
set risers {
    p1_pu_b    xp1_pu    0.00  {finals latch}
    x1p_b      xx1_p     0.31  {finals exchange}
    p1_pd      xp1dn     0.26  {finals decode}
    n1_pu_b    xn1_pu    0.00  {finals decode}
    n1_pd      xn1dn     -0.05 {finals decode}
    n2s_pu_b   xn2sun1   -0.26 {finals decode}
    ph_n       xn1dbn2   0.00  {finals decode}
    PHD        xhbn2     0.31  {finals decode latch exchange}
    SLOT1      xx1bn3    -0.31 {decode exchange}
    SLOT2      xx1bn5    0.00  {decode latch exchange}
    x2_arm     xdn2n1    0.25  {finals decode}
    r1_b       xdn2n2    0.62  {finals decode}
    x2_on      xx2       0.31  {finals decode}
    n2s_pd     xn2s_pd   -0.78 {finals latch}
    DRV_EN     xn2sdn2   0.00  {decode latch}
    ex         xx1bn1    0.00  {decode exchange}
    ex_b       xn1dbn3   0.00  {decode latch}
    x1_h       xx1hn     0.00  {latch exchange}
}

# Slot inputs enter at the right edge on their decode tracks
#   net row
set inputs {
    PHD   decode
    SLOT1 decode
    SLOT2 decode
}

set ports {VDDD VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C}

# Pitches and clearances (um)
set track_pitch 0.62
set pad_gap 0.45
set joined_gap 0.21
set well_break 2.8
set row_gap 1.25

# Coordinates on the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    rect $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc via {layer x y} {
    cut $layer [snap $x] [snap $y]
}

# DEVICE CELLS
# Guard 0, one gate contact on the channel's side. Under 0.3 um a finger
# gets its gate contact moved out, since the generator otherwise puts it too
# close to the dogbone's source and drain Metal1.
proc shape {type w l nf} {
    global shapes
    set key [list $type $w $l $nf]
    if {[info exists shapes($key)]} {return $shapes($key)}
    set finger [expr {double($w) / $nf}]
    if {$type eq "n"} {
        set device sg13_lv_nmos
        set sides {topc 1 botc 0}
        set active ndiff
        set contact ndiffc
    } else {
        set device sg13_lv_pmos
        set sides {topc 0 botc 1}
        set active pdiff
        set contact pdiffc
    }
    set options {}
    if {$finger < 0.3} {set options {gate_to_polycont 0.32}}
    set cell [magic::gencell_makecell sg13g2::$device w $finger l $l nf $nf m 1 \
        guard 0 conn_gates 1 {*}$sides viasrc 0 viadrn 0 viagate 0 doports 0 {*}$options]
    lassign [extent $cell $active] ax1 ay1 ax2 ay2
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    lassign [extent $cell pc] px1 py1 px2 py2
    set ax1 [expr {min($ax1, $cx1 - 0.07)}]
    set ax2 [expr {max($ax2, $cx2 + 0.07)}]
    set ay1 [expr {min($ay1, $cy1 - 0.07)}]
    set ay2 [expr {max($ay2, $cy2 + 0.07)}]

    # Relative to the centre of the active area's foot
    set ox [expr {-($ax1 + $ax2) / 2.0}]
    set strips {}
    set first [expr {$cx1 + 0.08}]
    set pitch [expr {($cx2 - $cx1 - 0.16) / $nf}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {$first + $strip * $pitch + $ox}]
    }
    set shapes($key) [dict create cell $cell ox $ox oy [expr {-$ay1}] \
        half [expr {($ax2 - $ax1) / 2.0}] height [expr {$ay2 - $ay1}] \
        strips $strips cy1 [expr {$cy1 - $ay1}] cy2 [expr {$cy2 - $ay1}] \
        py1 [expr {$py1 - $ay1}] py2 [expr {$py2 - $ay1}]]
    return $shapes($key)
}

# DEVICE TABLE
foreach {name type w l nf left gate right bulk} $devices {
    set nets {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend nets [expr {$strip % 2 ? $right : $left}]
    }
    dict set device $name [dict create type $type nf $nf gate $gate bulk $bulk \
        nets $nets shape [shape $type $w $l $nf]]
}

# ROW SEQUENCES
# Each band's devices in order, with a hole where a column is empty, and the
# well net of every PMOS
set order {}
dict for {row items} $rows {
    set columns {}
    set well ""
    foreach item $items {
        if {$item in {VDDD VMAX}} {
            set well $item
            lappend columns [list well $item]
            continue
        }
        lassign [split $item /] p n
        lappend columns [list column $p $n]
        foreach inst [list $p $n] type {p n} net [list $well VSS] {
            if {$inst eq "-"} continue
            if {![dict exists $device $inst]} {error "$inst is not in the device table"}
            if {[info exists placed($inst)]} {error "$inst placed twice"}
            if {[dict get $device $inst type] ne $type || [dict get $device $inst bulk] ne $net} {
                error "$inst does not belong on the $type side of a $net well"
            }
            dict set device $inst well $net
            set placed($inst) $row
        }
    }
    dict set order $row $columns
}
foreach name [dict keys $device] {
    if {![info exists placed($name)]} {error "$name is not placed"}
}

# BRIDGES
# Facing strips of neighbours on one net are joined on Metal1. A group of
# joined strips takes one via, on its leftmost strip.
proc leader {strip} {
    global parent
    while {$parent($strip) ne $strip} {set strip $parent($strip)}
    return $strip
}

proc rail_net {inst} {
    global device
    return [dict get $device $inst well]
}

foreach name [dict keys $device] {
    set count [llength [dict get $device $name nets]]
    for {set index 0} {$index < $count} {incr index} {set parent($name:$index) $name:$index}
}
set bridges {}
dict for {row columns} $order {
    foreach band {0 1} {
        set previous ""
        foreach column $columns {
            if {[lindex $column 0] eq "well"} {
                if {$band == 0} {set previous ""}
                continue
            }
            set inst [lindex $column [expr {$band + 1}]]
            if {$inst eq "-"} {
                set previous ""
                continue
            }
            if {$previous ne ""} {
                set last [expr {[llength [dict get $device $previous nets]] - 1}]
                set net [lindex [dict get $device $previous nets] $last]
                if {$net eq [lindex [dict get $device $inst nets] 0]} {
                    lappend bridges [list $previous:$last $inst:0 $net]
                    set parent([leader $inst:0]) [leader $previous:$last]
                }
            }
            set previous $inst
        }
    }
}

# Where each net is used: gates and strip groups off the rails, per row
set units {}
dict for {name info} $device {
    set row $placed($name)
    dict lappend units [dict get $info gate] [list $row gate $name]
    set index 0
    foreach net [dict get $info nets] {
        if {$net ne [rail_net $name]} {
            set unit [list $row strip [leader $name:$index]]
            if {[dict get $info nf] > 1} {set unit [list $row bar $name]}
            if {![dict exists $units $net] || $unit ni [dict get $units $net]} {
                dict lappend units $net $unit
            }
        }
        incr index
    }
}

# A net needs a track in a row unless it is one group of joined strips
proc local {net} {
    global units ports
    return [expr {[llength [dict get $units $net]] == 1 && $net ni $ports &&
        [lindex [dict get $units $net] 0 1] eq "strip"}]
}

proc pad {inst index} {
    global device
    set nets [dict get $device $inst nets]
    set net [lindex $nets $index]
    if {[dict get $device $inst nf] > 1 || $net eq [rail_net $inst]} {return 0}
    if {[leader $inst:$index] ne "$inst:$index" || [local $net]} {return 0}
    return 1
}

# COLUMNS
# Each band keeps its devices at the minimum gap: 0.21 um of active where
# the facing strips are joined or carry no via, more where a via pad faces
# the gap, and the well spacing between wells.
dict for {row columns} $order {
    set end(0) ""
    set end(1) ""
    set neighbour(0) ""
    set neighbour(1) ""
    set split 0
    set centres {}
    foreach column $columns {
        if {[lindex $column 0] eq "well"} {
            if {$end(0) ne ""} {set split 1}
            set neighbour(0) ""
            continue
        }
        set centre 0.0
        foreach band {0 1} {
            set inst [lindex $column [expr {$band + 1}]]
            if {$inst eq "-"} continue
            set half [dict get $device $inst shape half]
            if {$end($band) eq ""} {
                set need $half
            } else {
                set gap $pad_gap
                if {$band == 0 && $split} {
                    set gap $well_break
                } elseif {$neighbour($band) ne ""} {
                    set previous $neighbour($band)
                    set tail [expr {[llength [dict get $device $previous nets]] - 1}]
                    set joined [expr {[lindex [dict get $device $previous nets] $tail] eq \
                        [lindex [dict get $device $inst nets] 0]}]
                    if {$joined || (![pad $previous $tail] && ![pad $inst 0])} {
                        set gap $joined_gap
                    }
                }
                set need [expr {$end($band) + $gap + $half}]
            }
            set centre [expr {max($centre, $need)}]
        }
        set centre [expr {ceil($centre * 100.0 - 1e-6) / 100.0}]
        foreach band {0 1} {
            set inst [lindex $column [expr {$band + 1}]]
            if {$inst eq "-"} {
                set neighbour($band) ""
                continue
            }
            dict set device $inst x $centre
            set end($band) [expr {$centre + [dict get $device $inst shape half]}]
            set neighbour($band) $inst
            if {$band == 0} {set split 0}
        }
    }
    set width($row) [expr {max($end(0) eq "" ? 0 : $end(0), $end(1) eq "" ? 0 : $end(1))}]
}

# A row starts at its offset, or ends where the named row ends
dict for {row columns} $order {
    set shift 0.0
    if {[dict exists $starts $row]} {
        set start [dict get $starts $row]
        if {[string is double $start]} {
            set shift $start
        } else {
            set shift [expr {$width($start) - $width($row)}]
        }
    }
    set shift [expr {round($shift * 100.0) / 100.0}]
    foreach column $columns {
        lassign $column kind p n
        if {$kind eq "well"} continue
        foreach inst [list $p $n] {
            if {$inst ne "-"} {dict set device $inst x [expr {[dict get $device $inst x] + $shift}]}
        }
    }
    set origin($row) $shift
    set width($row) [expr {$width($row) + $shift}]
}

# ROW HEIGHTS
# NMOS stand on their p-tap strip and PMOS hang from their n-tap strip. The
# tracks fill the channel between the NMOS gate contacts and the PMOS ones.
foreach {net row track} $tracks {
    if {[info exists lane($row,$net)]} {error "$net has two tracks in $row"}
    set lane($row,$net) $track
    set depth($row) [expr {max([info exists depth($row)] ? $depth($row) : 0, $track + 1)}]
}
set y0 0.0
dict for {row columns} $order {
    set foot [expr {$y0 + 0.53}]
    set bottom $foot
    set reach 0.0
    foreach column $columns {
        lassign $column kind p n
        if {$kind eq "well"} continue
        if {$n ne "-"} {
            set bottom [expr {max($bottom, $foot + [dict get $device $n shape py2])}]
        }
        if {$p ne "-"} {
            dict with device $p shape {}
            set reach [expr {max($reach, $height - $py1)}]
        }
    }
    set levels {}
    set tracks_in_row [expr {[info exists depth($row)] ? $depth($row) : 0}]
    for {set track 0} {$track < $tracks_in_row} {incr track} {
        lappend levels [snap [expr {$bottom + 0.4 + $track * $track_pitch}]]
    }
    set top [expr {$bottom + 0.4 + max(0, $tracks_in_row - 1) * $track_pitch + 0.4}]
    set ceiling [snap [expr {$top + $reach}]]
    set supply [expr {$ceiling + 0.53}]
    dict set level $row [dict create rail $y0 foot $foot ceiling $ceiling supply $supply tracks $levels]
    set y0 [expr {$supply + $row_gap}]
}

proc track_y {row net} {
    global lane level
    if {![info exists lane($row,$net)]} {error "$net has no track in $row"}
    return [lindex [dict get $level $row tracks] $lane($row,$net)]
}

# Taps on a track: {row net x}. Drops onto it: {row net x y layer}.
set taps {}
set drops {}
set metal2 {}
set metal1 {}
set metal4 {}

proc drop {row net x y layer} {
    global taps drops
    lappend taps [list $row $net $x]
    lappend drops [list $row $net $x $y $layer]
}

# DEVICES
foreach name [dict keys $device] {
    set info [dict get $device $name]
    dict with info {}
    dict with shape {}
    set row $placed($name)
    set rail [dict get $level $row rail]
    set supply [dict get $level $row supply]
    if {$type eq "n"} {
        set y [dict get $level $row foot]
    } else {
        set y [expr {[dict get $level $row ceiling] - $height}]
    }
    load warvolt_driver
    box values {*}[um [expr {$x + $ox}] [expr {$y + $oy}] [expr {$x + $ox}] [expr {$y + $oy}]]
    getcell $cell child 0 0
    identify $name
    set low [expr {$y + $cy1}]
    set high [expr {$y + $cy2}]
    dict set device $name contacts [list $low $high]

    # Strips on the rail go straight to it. A single finger takes its via
    # on a pad beside the strip, on the side away from the gate contact.
    set index 0
    foreach net $nets {
        set sx [expr {$x + [lindex $strips $index]}]
        if {$net eq $well} {
            if {$type eq "n"} {
                paint_box m1 [expr {$sx - 0.13}] $rail [expr {$sx + 0.13}] [expr {$low + 0.1}]
            } else {
                paint_box m1 [expr {$sx - 0.13}] [expr {$high - 0.1}] [expr {$sx + 0.13}] $supply
            }
        } elseif {$nf == 1 && [pad $name $index]} {
            set side [expr {$index == 0 ? -1 : 1}]
            set px [expr {$sx + $side * 0.165}]
            set py [expr {$type eq "n" ? $high - 0.145 : $low + 0.145}]
            paint_box m1 [expr {min($sx, $px - 0.105)}] [expr {$py - 0.145}] \
                [expr {max($sx, $px + 0.105)}] [expr {$py + 0.145}]
            via via1 $px $py
            drop $row $net $px $py m2
        }
        incr index
    }

    # Strips of more fingers join on Metal2 bars, the drain nearest the
    # channel. A source bar off the rail drops to its track on Metal4.
    if {$nf > 1} {
        set bars {}
        foreach parity {1 0} {
            set net [lindex $nets $parity]
            if {$net ne $well} {lappend bars $parity $net}
        }
        set place 0
        foreach {parity net} $bars {
            if {$place == 0} {
                set by [expr {$type eq "n" ? $high - 0.2 : $low + 0.2}]
                set bx [expr {$x + 0.42}]
            } else {
                set by [expr {$type eq "n" ? $low + 0.2 : $high - 0.2}]
                set bx [expr {$x - 0.42}]
            }
            set xs [list [expr {$bx - 0.055}] [expr {$bx + 0.055}]]
            for {set index $parity} {$index <= $nf} {incr index 2} {
                set sx [expr {$x + [lindex $strips $index]}]
                via via1 $sx $by
                lappend xs $sx
            }
            paint_box m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$by - 0.1}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$by + 0.1}]
            if {$place == 0} {
                drop $row $net $bx $by m2
            } else {
                via via2 $bx $by
                paint_box m3 [expr {$bx - 0.1}] [expr {$by - 0.36}] [expr {$bx + 0.1}] [expr {$by + 0.36}]
                via via3 $bx $by
                drop $row $net $bx $by m4
            }
            incr place
        }
    }

    # Gate contact to its track on Metal1, with a stacked via there
    set ty [track_y $row $gate]
    if {$type eq "n"} {
        if {$ty < $y + $py2} {error "$name gate track below its contact"}
        paint_box m1 [expr {$x - 0.13}] [expr {$y + $py1}] [expr {$x + 0.13}] [expr {$ty + 0.145}]
        lappend metal1 [list $row $gate $x [expr {$y + $py1}] [expr {$ty + 0.145}]]
    } else {
        if {$ty > $y + $py1} {error "$name gate track above its contact"}
        paint_box m1 [expr {$x - 0.13}] [expr {$ty - 0.145}] [expr {$x + 0.13}] [expr {$y + $py2}]
        lappend metal1 [list $row $gate $x [expr {$ty - 0.145}] [expr {$y + $py2}]]
    }
    # The Metal2 of the stack reaches back toward the device for its
    # minimum area, so that a gate of the other band can stand two tracks
    # away in the same column.
    via via1 $x $ty
    via via2 $x $ty
    if {$type eq "n"} {
        set y1 [expr {$ty - 0.575}]
    } else {
        set y1 [expr {$ty - 0.145}]
    }
    paint_box m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 0.72}]
    lappend metal2 [list $row $gate $x $y1 [expr {$y1 + 0.72}]]
    lappend taps [list $row $gate $x]
}

# Joined strips
foreach bridge $bridges {
    lassign $bridge first second
    lassign [split $first :] a ia
    lassign [split $second :] b ib
    set xa [expr {[dict get $device $a x] + [lindex [dict get $device $a shape strips] $ia]}]
    set xb [expr {[dict get $device $b x] + [lindex [dict get $device $b shape strips] $ib]}]
    lassign [dict get $device $a contacts] la ha
    lassign [dict get $device $b contacts] lb hb
    paint_box m1 $xa [expr {max($la, $lb)}] $xb [expr {min($ha, $hb)}]
}

# EDGES
# The supplies run on Metal5 spines past the rows' ends, VSS and VDDD on the
# left and VMAX on the right, with a via stack on every rail.
set right_edge 0.0
foreach row {finals decode latch exchange} {set right_edge [expr {max($right_edge, $width($row))}]}
set spine_x [dict create VSS -1.5 VDDD -2.8 VMAX [expr {$right_edge + 1.5}]]
set spine_width 1.0

# RISERS
set riser {}
foreach {net anchor offset reach} $risers {
    lappend riser [list $net [snap [expr {[dict get $device $anchor x] + $offset}]] $reach]
}

# A via stack from the given metal up to a Metal5 spine
proc stack {net from y} {
    global spine_x
    set sx [dict get $spine_x $net]
    for {set metal $from} {$metal < 5} {incr metal} {
        paint_box m$metal [expr {$sx - 0.4}] [expr {$y - 0.22}] [expr {$sx + 0.4}] [expr {$y + 0.22}]
        via via$metal [expr {$sx - 0.22}] $y
        via via$metal [expr {$sx + 0.22}] $y
    }
    dict lappend ::spine_ys $net $y
}

set riser_ys {}

# TRACKS
# Every tap, drop, riser and spine of a net in a row lands on its track
set spans {}
foreach tap $taps {
    lassign $tap row net tx
    dict lappend spans "$row $net" $tx
}
foreach {net row track} $tracks {
    foreach item $riser {
        lassign $item rnet rx reach
        if {$rnet eq $net && $row in $reach} {dict lappend spans "$row $net" $rx}
    }
    if {[dict exists $spine_x $net]} {dict lappend spans "$row $net" [dict get $spine_x $net]}
}
foreach {net row} $inputs {
    dict lappend spans "$row $net" $right_edge
}
dict for {key xs} $spans {
    lassign $key row net
    set ty [track_y $row $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.8)}]
    paint_box m3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    lappend extents [list $row [lindex [dict get $level $row tracks] $lane($row,$net)] $net $x1 $x2]
    if {[dict exists $spine_x $net]} {
        stack $net 3 $ty
    }
    set index 0
    foreach item $riser {
        lassign $item rnet rx reach
        if {$rnet eq $net && $row in $reach} {
            via via3 $rx $ty
            dict lappend riser_ys $index $ty
        }
        incr index
    }
}

# Stubs from pads and bars, and drops on Metal4
set landed {}
foreach drop $drops {
    lassign $drop row net dx dy layer
    set ty [track_y $row $net]
    set y1 [expr {min($dy, $ty) - 0.145}]
    set y2 [expr {max($dy, $ty) + 0.145}]
    if {$y2 - $y1 < 0.72} {
        if {$dy < $ty} {set y1 [expr {$y2 - 0.72}]} else {set y2 [expr {$y1 + 0.72}]}
    }
    paint_box $layer [expr {$dx - 0.1}] $y1 [expr {$dx + 0.1}] $y2
    if {$layer eq "m2"} {
        # Stubs of one net that meet their track from both sides within a
        # pitch share one via, joined on Metal2 at the track
        set shared ""
        foreach landing [expr {[dict exists $landed "$row $net"] ? [dict get $landed "$row $net"] : {}}] {
            if {abs($landing - $dx) < 0.41} {set shared $landing}
        }
        if {$shared eq ""} {
            via via2 $dx $ty
            dict lappend landed "$row $net" $dx
        } else {
            paint_box m2 [expr {min($dx, $shared) - 0.1}] [expr {$ty - 0.145}] \
                [expr {max($dx, $shared) + 0.1}] [expr {$ty + 0.145}]
        }
        lappend metal2 [list $row $net $dx $y1 $y2]
    } else {
        via via3 $dx $ty
        lappend metal4 [list $net $dx $y1 $y2]
    }
}

# Risers
set index 0
foreach item $riser {
    lassign $item net rx reach
    if {![dict exists $riser_ys $index] || [llength [dict get $riser_ys $index]] != [llength $reach]} {
        error "riser of $net misses a track in $reach"
    }
    set ys [dict get $riser_ys $index]
    incr index
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.145, $y1 + 0.8)}]
    paint_box m4 [expr {$rx - 0.1}] $y1 [expr {$rx + 0.1}] $y2
    lappend metal4 [list $net $rx $y1 $y2]
    if {$net in $ports} {
        dict set pin $net [list metal4 [expr {$rx - 0.1}] [expr {$y2 - 0.6}] [expr {$rx + 0.1}] $y2]
    }
}

# RAILS, TAPS AND WELLS
# One p-tap strip under every row, and one n-tap strip and n-well over each
# run of PMOS on one well net. Rails reach their spines on Metal1.
dict for {row columns} $order {
    dict with level $row {}
    set x1 $origin($row)
    set x2 $width($row)
    set sx [dict get $spine_x VSS]
    paint_box psd [expr {$x1 - 0.3}] [expr {$rail - 0.18}] [expr {$x2 + 0.3}] [expr {$rail + 0.18}]
    paint_box psc [expr {$x1 - 0.2}] [expr {$rail - 0.08}] [expr {$x2 + 0.2}] [expr {$rail + 0.08}]
    paint_box m1 [expr {min($x1 - 0.3, $sx - 0.4)}] [expr {$rail - 0.22}] \
        [expr {max($x2 + 0.3, $sx + 0.4)}] [expr {$rail + 0.22}]
    stack VSS 1 $rail

    set segments {}
    foreach column $columns {
        lassign $column kind p n
        if {$kind eq "well"} {
            lappend segments [list $p "" "" ""]
            continue
        }
        if {$p eq "-"} continue
        set px [dict get $device $p x]
        set half [dict get $device $p shape half]
        set foot [expr {$ceiling - [dict get $device $p shape height]}]
        lassign [lindex $segments end] net sx1 sx2 sfoot
        if {$sx1 eq ""} {set sx1 [expr {$px - $half}]}
        set sx2 [expr {$px + $half}]
        if {$sfoot eq ""} {set sfoot $foot}
        lset segments end [list $net $sx1 $sx2 [expr {min($sfoot, $foot)}]]
    }
    foreach segment $segments {
        lassign $segment net sx1 sx2 sfoot
        if {$sx1 eq ""} continue
        paint_box nwell [expr {$sx1 - 0.4}] [expr {$sfoot - 0.31}] [expr {$sx2 + 0.4}] [expr {$supply + 0.42}]
        paint_box nsd [expr {$sx1 - 0.1}] [expr {$supply - 0.18}] [expr {$sx2 + 0.1}] [expr {$supply + 0.18}]
        paint_box nsc $sx1 [expr {$supply - 0.08}] $sx2 [expr {$supply + 0.08}]
        set sx [dict get $spine_x $net]
        set rx1 [expr {min($sx1 - 0.1, $sx - 0.4)}]
        set rx2 [expr {max($sx2 + 0.1, $sx + 0.4)}]
        paint_box m1 $rx1 [expr {$supply - 0.22}] $rx2 [expr {$supply + 0.22}]
        stack $net 1 $supply
    }
}

# SPINES AND PORTS
dict for {net ys} $spine_ys {
    set sx [dict get $spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.35}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
    paint_box m5 [expr {$sx - $spine_width / 2.0}] $y1 [expr {$sx + $spine_width / 2.0}] $y2
    dict set pin $net [list metal5 [expr {$sx - $spine_width / 2.0}] [expr {$y2 - 1.0}] \
        [expr {$sx + $spine_width / 2.0}] $y2]
}
foreach extent $extents {
    lassign $extent row ty net x1 x2
    if {$net in $ports && ![dict exists $pin $net]} {
        dict set pin $net [list metal3 $x1 [expr {$ty - 0.1}] [expr {$x1 + 0.6}] [expr {$ty + 0.1}]]
    }
}

# CHECKS
# Wires of different nets that this drawing could bring too close
set clashes 0
proc clash {kind a b} {
    puts "clash on $kind: $a against $b"
    incr ::clashes
}
foreach list {metal1 metal2} limit {0.44 0.41} {
    set items [set $list]
    for {set i 0} {$i < [llength $items]} {incr i} {
        lassign [lindex $items $i] row net x y1 y2
        for {set j [expr {$i + 1}]} {$j < [llength $items]} {incr j} {
            lassign [lindex $items $j] row2 net2 x2 y3 y4
            if {$row ne $row2 || $net eq $net2} continue
            if {abs($x - $x2) < $limit && $y1 < $y4 + 0.21 && $y3 < $y2 + 0.21} {
                clash $list [lindex $items $i] [lindex $items $j]
            }
        }
    }
}
for {set i 0} {$i < [llength $metal4]} {incr i} {
    lassign [lindex $metal4 $i] net x y1 y2
    for {set j [expr {$i + 1}]} {$j < [llength $metal4]} {incr j} {
        lassign [lindex $metal4 $j] net2 x2 y3 y4
        if {$net ne $net2 && abs($x - $x2) < 0.41 && $y1 < $y4 + 0.21 && $y3 < $y2 + 0.21} {
            clash metal4 [lindex $metal4 $i] [lindex $metal4 $j]
        }
    }
}
for {set i 0} {$i < [llength $extents]} {incr i} {
    lassign [lindex $extents $i] row ty net x1 x2
    for {set j [expr {$i + 1}]} {$j < [llength $extents]} {incr j} {
        lassign [lindex $extents $j] row2 ty2 net2 x3 x4
        if {$row eq $row2 && $ty == $ty2 && $x1 < $x4 + 0.21 && $x3 < $x2 + 0.21} {
            clash track [lindex $extents $i] [lindex $extents $j]
        }
    }
}

if {$clashes > 0} {error "$clashes clashes"}

label_ports $ports $pin

# CHECK AND WRITE
finish warvolt_driver
