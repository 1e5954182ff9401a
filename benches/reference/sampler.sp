.subckt sampler in_p in_n ck_p ck_n fb_p fb_n lat_p lat_n q_p q_n ih1 vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}
.func lin(x) {tanh(x + x*x*x/3.5)}
* Master pairs at their measured large-signal slopes: the track pair gives a tracking gain of
* about 2, the Nx=2 hold pair regenerates with a 7.6 ps time constant.
.func track(x) {0.5*(1 + tanh(x/0.2))}
.func hold(x) {0.5*(1 + tanh(x/0.077))}

* CLOCK FOLLOWERS
bckl_p ckl_p_set vss v = v(ck_p, vss) - 0.98
bckl_n ckl_n_set vss v = v(ck_n, vss) - 0.98
rckl_p ckl_p_set ckl_p 500
rckl_n ckl_n_set ckl_n 500
cckl_p ckl_p vss 16f
cckl_n ckl_n vss 16f
bfollowers vcc vss i = 6*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_ck_p ck_p vss 2f
cb_ck_n ck_n vss 2f

* SUMMER
* The degenerated pair keeps its gain of 1.33 into 300 ohm at any tail current.
rlp vcc sum_p 299.9
rln vcc sum_n 299.9
csum_p sum_p vss 20f
csum_n sum_n vss 20f
bsum_n sum_n vss i = 6*unit(v(vbn, vss))*(1 + lin(v(in_p, in_n)/(225.9*12*max(unit(v(vbn, vss)), 1n))))*sat(v(sum_n, vss))
bsum_p sum_p vss i = 6*unit(v(vbn, vss))*(1 - lin(v(in_p, in_n)/(225.9*12*max(unit(v(vbn, vss)), 1n))))*sat(v(sum_p, vss))
cb_in_p in_p vss 2f
cb_in_n in_n vss 2f

* H1 TAP
* The pin sits at the cascode emitter, 1.54 V below vcc, and the DAC current is steered by fb.
bh1_emitter h1_emitter vss v = 0.05*soft((v(vcc, vss) - 1.543)/0.05)
vh1_sense h1_emitter ih1 0
bh1_p sum_p vss i = i(vh1_sense)*side(v(fb_p, fb_n))
bh1_n sum_n vss i = i(vh1_sense)*(1 - side(v(fb_p, fb_n)))
bh1_base vcc vss i = unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_fb_p fb_p vss 2f
cb_fb_n fb_n vss 2f

* MASTER LATCH
* Tracks while ck is low, regenerates while it is high.
rmp vcc lat_p 166.9
rmn vcc lat_n 166.9
cmp lat_p vss 50f
cmn lat_n vss 50f
bm_n lat_n vss i = 12*unit(v(vbn, vss))*((1 - side(v(ckl_p, ckl_n)))*track(v(sum_p, sum_n))
+ + side(v(ckl_p, ckl_n))*hold(v(lat_p, lat_n)))*sat(v(lat_n, vss))
bm_p lat_p vss i = 12*unit(v(vbn, vss))*((1 - side(v(ckl_p, ckl_n)))*(1 - track(v(sum_p, sum_n)))
+ + side(v(ckl_p, ckl_n))*(1 - hold(v(lat_p, lat_n))))*sat(v(lat_p, vss))

* SLAVE LATCH
* Passes the master while ck is high, holds while it is low.
rsqp vcc q_p 399
rsqn vcc q_n 399
csqp q_p vss 10f
csqn q_n vss 10f
bs_n q_n vss i = 5*unit(v(vbn, vss))*(side(v(ckl_p, ckl_n))*side(v(lat_p, lat_n))
+ + (1 - side(v(ckl_p, ckl_n)))*side(v(q_p, q_n)))*sat(v(q_n, vss))
bs_p q_p vss i = 5*unit(v(vbn, vss))*(side(v(ckl_p, ckl_n))*(1 - side(v(lat_p, lat_n)))
+ + (1 - side(v(ckl_p, ckl_n)))*(1 - side(v(q_p, q_n))))*sat(v(q_p, vss))

* BIAS LOAD
bvbn vbn vss i = 36*unit(v(vbn, vss))/814
cvbn vbn vss 86f

* WIRE LOADS
cw_lat_p lat_p vss 10f
cw_lat_n lat_n vss 10f
cw_mon_p lat_p vss 10f
cw_mon_n lat_n vss 10f
cw_q_p q_p vss 15f
cw_q_n q_n vss 15f
cw_ck_p ck_p vss 10f
cw_ck_n ck_n vss 10f
cw_in_p in_p vss 6f
cw_in_n in_n vss 6f
cw_ih1 ih1 vss 10f
.ends sampler
