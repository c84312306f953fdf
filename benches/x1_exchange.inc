* X1 EXCHANGE AGAINST ITS SLOTS
* Read inside .control once the bench has set edge_from, a time just before
* a falling PH edge that is followed by a rising one, and the vectors
* edge_ph, edge_slot1, edge_slot2, edge_n1 and edge_p1. Falling edge: X1
* joins N1 (at VDDD) and P1 (at 0 V) in slot 1, and the exchange ends once
* they are within 10% of VDDD. Rising edge: X1 joins N1, low after X2, and
* P1 (at VDDD) in slot 2.
let half = 0.5*vddd_v
let gap = 0.1*vddd_v
meas tran t_fall when edge_ph=$&half fall=1 td=$&edge_from
meas tran t_s1_on when edge_slot1=$&half rise=1 td=$&t_fall
meas tran t_s1_off when edge_slot1=$&half fall=1 td=$&t_s1_on
meas tran t_s2f_off when edge_slot2=$&half fall=1 td=$&t_s1_off
let n1_over_p1 = edge_n1 - edge_p1
meas tran t_joined_fall when n1_over_p1=$&gap fall=1 td=$&t_s1_on
meas tran t_rise when edge_ph=$&half rise=1 td=$&t_fall
meas tran t_s2_on when edge_slot2=$&half rise=1 td=$&t_rise
meas tran t_s2_off when edge_slot2=$&half fall=1 td=$&t_s2_on
let p1_over_n1 = edge_p1 - edge_n1
meas tran t_joined_rise when p1_over_n1=$&gap fall=1 td=$&t_s2_on

let ratio_fall = (t_s1_off - t_s1_on)/(t_joined_fall - t_s1_on)
let ratio_rise = (t_s2_off - t_s2_on)/(t_joined_rise - t_s2_on)
let x1_exchange_fall_ns = (t_joined_fall - t_s1_on)*1e9
let x1_exchange_rise_ns = (t_joined_rise - t_s2_on)*1e9
let edge_fall_ns = (t_s2f_off - t_fall)*1e9
let edge_rise_ns = (t_s2_off - t_rise)*1e9
