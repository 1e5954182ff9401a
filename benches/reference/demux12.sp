.subckt demux12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n vbn vcc vss tail=1 sink=1
.param load={3900/tail} units={0.49*tail} followers={0.26*sink} tails={5*0.49*tail + 2*0.26*sink}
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
bfollowers vcc vss i = {2*followers}*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_ck_p ck_p vss 2f
cb_ck_n ck_n vss 2f
cb_d_p d_p vss 4f
cb_d_n d_n vss 4f

* RISING-EDGE BRANCH
* rise1, transparent while ck low
rload_rise1_p vcc rise1_p {load}
rload_rise1_n vcc rise1_n {load}
crise1_p rise1_p vss 25f
crise1_n rise1_n vss 25f
brise1_n rise1_n vss i = {units}*unit(v(vbn, vss))*((1 - side(v(ck_shift_p, ck_shift_n)))*side(v(d_p, d_n))
+ + side(v(ck_shift_p, ck_shift_n))*side(v(rise1_p, rise1_n)))*sat(v(rise1_n, vss))
brise1_p rise1_p vss i = {units}*unit(v(vbn, vss))*((1 - side(v(ck_shift_p, ck_shift_n)))*(1 - side(v(d_p, d_n)))
+ + side(v(ck_shift_p, ck_shift_n))*(1 - side(v(rise1_p, rise1_n))))*sat(v(rise1_p, vss))

* rise2, transparent while ck high
rload_rise2_p vcc q1_p {load}
rload_rise2_n vcc q1_n {load}
crise2_p q1_p vss 25f
crise2_n q1_n vss 25f
brise2_n q1_n vss i = {units}*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*side(v(rise1_p, rise1_n))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*side(v(q1_p, q1_n)))*sat(v(q1_n, vss))
brise2_p q1_p vss i = {units}*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*(1 - side(v(rise1_p, rise1_n)))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*(1 - side(v(q1_p, q1_n))))*sat(v(q1_p, vss))

* FALLING-EDGE BRANCH
* fall1, transparent while ck high
rload_fall1_p vcc fall1_p {load}
rload_fall1_n vcc fall1_n {load}
cfall1_p fall1_p vss 25f
cfall1_n fall1_n vss 25f
bfall1_n fall1_n vss i = {units}*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*side(v(d_p, d_n))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*side(v(fall1_p, fall1_n)))*sat(v(fall1_n, vss))
bfall1_p fall1_p vss i = {units}*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*(1 - side(v(d_p, d_n)))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*(1 - side(v(fall1_p, fall1_n))))*sat(v(fall1_p, vss))

* fall2, transparent while ck low
rload_fall2_p vcc fall2_p {load}
rload_fall2_n vcc fall2_n {load}
cfall2_p fall2_p vss 25f
cfall2_n fall2_n vss 25f
bfall2_n fall2_n vss i = {units}*unit(v(vbn, vss))*((1 - side(v(ck_shift_p, ck_shift_n)))*side(v(fall1_p, fall1_n))
+ + side(v(ck_shift_p, ck_shift_n))*side(v(fall2_p, fall2_n)))*sat(v(fall2_n, vss))
bfall2_p fall2_p vss i = {units}*unit(v(vbn, vss))*((1 - side(v(ck_shift_p, ck_shift_n)))*(1 - side(v(fall1_p, fall1_n)))
+ + side(v(ck_shift_p, ck_shift_n))*(1 - side(v(fall2_p, fall2_n))))*sat(v(fall2_p, vss))

* fall3, transparent while ck high
rload_fall3_p vcc q0_p {load}
rload_fall3_n vcc q0_n {load}
cfall3_p q0_p vss 25f
cfall3_n q0_n vss 25f
bfall3_n q0_n vss i = {units}*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*side(v(fall2_p, fall2_n))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*side(v(q0_p, q0_n)))*sat(v(q0_n, vss))
bfall3_p q0_p vss i = {units}*unit(v(vbn, vss))*(side(v(ck_shift_p, ck_shift_n))*(1 - side(v(fall2_p, fall2_n)))
+ + (1 - side(v(ck_shift_p, ck_shift_n)))*(1 - side(v(q0_p, q0_n))))*sat(v(q0_p, vss))

* BIAS LOAD
bvbn vbn vss i = {tails}*unit(v(vbn, vss))/814
cvbn vbn vss {tails*2.4f}

* WIRES
cw_q0_p q0_p vss 10f
cw_q0_n q0_n vss 10f
cw_q1_p q1_p vss 10f
cw_q1_n q1_n vss 10f
.ends demux12
