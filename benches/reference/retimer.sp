.subckt retimer d_p d_n ck_p ck_n q_p q_n vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}

* CLOCK FOLLOWERS
bshift_p ck_shift_p_set vss v = v(ck_p, vss) - 0.82
bshift_n ck_shift_n_set vss v = v(ck_n, vss) - 0.82
rshift_p ck_shift_p_set ck_shift_p 500
rshift_n ck_shift_n_set ck_shift_n 500
cshift_p ck_shift_p vss 10f
cshift_n ck_shift_n vss 10f
bfollowers vcc vss i = 2*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_ck_p ck_p vss 2f
cb_ck_n ck_n vss 2f

* LATCH
* Transparent while ck is high.
rload_p vcc q_p 498
rload_n vcc q_n 498
cq_p q_p vss 40f
cq_n q_n vss 40f
bq_n q_n vss i = 4*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*side(v(d_p, d_n))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*side(v(q_p, q_n)))*sat(v(q_n, vss))
bq_p q_p vss i = 4*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*(1 - side(v(d_p, d_n)))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*(1 - side(v(q_p, q_n))))*sat(v(q_p, vss))
cb_d_p d_p vss 2f
cb_d_n d_n vss 2f

* BIAS LOAD
bvbn vbn vss i = 6*unit(v(vbn, vss))/814
cvbn vbn vss 24f

* WIRES
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f
.ends retimer
