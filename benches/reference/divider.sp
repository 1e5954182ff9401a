.subckt divider ck_p ck_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}
.func high(x, supply) {0.5*(1 + tanh((x - supply/2)/0.05))}

* REQUEST EDGE
* Only the rising edge of rst_div makes a pulse, as long as the two delay gates, about 0.6 ns.
cb_rst rst_div vss 3f
brd rd_set vss v = v(rst_div, vss)
rrd rd_set rd 10k
crd rd vss 100f
bpulse pulse vss v = high(v(rst_div, vss), v(vdd, vss))*(1 - high(v(rd, vss), v(vdd, vss)))

* LEVEL SHIFT TO CML
rreqp vcc req_p 3024
rreqn vcc req_n 3024
breqn req_n vss i = unit(v(vbn, vss))*v(pulse, vss)*sat(v(req_n, vss))
breqp req_p vss i = unit(v(vbn, vss))*(1 - v(pulse, vss))*sat(v(req_p, vss))

* CLOCK FOLLOWERS
bf_c8p c8p_set vss v = v(ck_p, vss) - 0.98
rf_c8p c8p_set c8p 500
cf_c8p c8p vss 25f
bf_c8n c8n_set vss v = v(ck_n, vss) - 0.98
rf_c8n c8n_set c8n 500
cf_c8n c8n vss 25f
bf_c4p c4p_set vss v = v(ck4_p, vss) - 0.98
rf_c4p c4p_set c4p 1k
cf_c4p c4p vss 6f
bf_c4n c4n_set vss v = v(ck4_n, vss) - 0.98
rf_c4n c4n_set c4n 1k
cf_c4n c4n vss 6f
bf_c2p c2p_set vss v = v(ck2_p, vss) - 0.98
rf_c2p c2p_set c2p 1k
cf_c2p c2p vss 6f
bf_c2n c2n_set vss v = v(ck2_n, vss) - 0.98
rf_c2n c2n_set c2n 1k
cf_c2n c2n vss 6f
bfollowers vcc vss i = 8*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_ck_p ck_p vss 2f
cb_ck_n ck_n vss 2f

* RELEASE FLIP-FLOP
* Both reset edges follow ck falling. A 1 % share of each tail on the reset side stands for the
* reset devices' leakage and gives every latch a defined state at power-up.
brst_floor rst_floor vss v = 0.01
rl_am_p vcc amp 3024
rl_am_n vcc amn 3024
c_am_p amp vss 8f
c_am_n amn vss 8f
b_am_n amn vss i = 1*unit(v(vbn, vss))*(1 - v(rst_floor, vss))*(side(v(c8p, c8n))*side(v(req_p, req_n))
+ + (1 - side(v(c8p, c8n)))*side(v(amp, amn)))*sat(v(amn, vss))
b_am_p amp vss i = 1*unit(v(vbn, vss))*(v(rst_floor, vss) + (1 - v(rst_floor, vss))*(side(v(c8p, c8n))*(1 - side(v(req_p, req_n)))
+ + (1 - side(v(c8p, c8n)))*(1 - side(v(amp, amn)))))*sat(v(amp, vss))
rl_as_p vcc asp 1508
rl_as_n vcc asn 1508
c_as_p asp vss 30f
c_as_n asn vss 30f
b_as_n asn vss i = 4*unit(v(vbn, vss))*(1 - v(rst_floor, vss))*((1 - side(v(c8p, c8n)))*side(v(amp, amn))
+ + side(v(c8p, c8n))*side(v(asp, asn)))*sat(v(asn, vss))
b_as_p asp vss i = 4*unit(v(vbn, vss))*(v(rst_floor, vss) + (1 - v(rst_floor, vss))*((1 - side(v(c8p, c8n)))*(1 - side(v(amp, amn)))
+ + side(v(c8p, c8n))*(1 - side(v(asp, asn)))))*sat(v(asp, vss))
brst rst vss v = 0.01 + 0.99*0.5*(1 + tanh(v(asp, asn)/0.1))
brst_e rst_e vss v = 0.5*(v(c8p, vss) + v(c8n, vss)) + 0.3*tanh(v(asp, asn)/0.15)
bfollow_rst vcc vss i = 4*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)

* Masters track while their clock is high and slaves while it is low, so each stage toggles on
* the falling edge of its clock. The reset takes the tail and pulls the p output low.

* STAGE 1
rl_m1_p vcc m1p 1508
rl_m1_n vcc m1n 1508
c_m1_p m1p vss 8f
c_m1_n m1n vss 8f
b_m1_n m1n vss i = 2*unit(v(vbn, vss))*(1 - v(rst, vss))*(side(v(c8p, c8n))*side(v(ck4_n, ck4_p))
+ + (1 - side(v(c8p, c8n)))*side(v(m1p, m1n)))*sat(v(m1n, vss))
b_m1_p m1p vss i = 2*unit(v(vbn, vss))*(v(rst, vss) + (1 - v(rst, vss))*(side(v(c8p, c8n))*(1 - side(v(ck4_n, ck4_p)))
+ + (1 - side(v(c8p, c8n)))*(1 - side(v(m1p, m1n)))))*sat(v(m1p, vss))
rl_s1_p vcc ck4_p 601.9
rl_s1_n vcc ck4_n 601.9
c_s1_p ck4_p vss 30f
c_s1_n ck4_n vss 30f
b_s1_n ck4_n vss i = 5*unit(v(vbn, vss))*(1 - v(rst, vss))*((1 - side(v(c8p, c8n)))*side(v(m1p, m1n))
+ + side(v(c8p, c8n))*side(v(ck4_p, ck4_n)))*sat(v(ck4_n, vss))
b_s1_p ck4_p vss i = 5*unit(v(vbn, vss))*(v(rst, vss) + (1 - v(rst, vss))*((1 - side(v(c8p, c8n)))*(1 - side(v(m1p, m1n)))
+ + side(v(c8p, c8n))*(1 - side(v(ck4_p, ck4_n)))))*sat(v(ck4_p, vss))

* STAGE 2
rl_m2_p vcc m2p 3024
rl_m2_n vcc m2n 3024
c_m2_p m2p vss 8f
c_m2_n m2n vss 8f
b_m2_n m2n vss i = 1*unit(v(vbn, vss))*(1 - v(rst, vss))*(side(v(c4p, c4n))*side(v(ck2_n, ck2_p))
+ + (1 - side(v(c4p, c4n)))*side(v(m2p, m2n)))*sat(v(m2n, vss))
b_m2_p m2p vss i = 1*unit(v(vbn, vss))*(v(rst, vss) + (1 - v(rst, vss))*(side(v(c4p, c4n))*(1 - side(v(ck2_n, ck2_p)))
+ + (1 - side(v(c4p, c4n)))*(1 - side(v(m2p, m2n)))))*sat(v(m2p, vss))
rl_s2_p vcc ck2_p 753.4
rl_s2_n vcc ck2_n 753.4
c_s2_p ck2_p vss 40f
c_s2_n ck2_n vss 40f
b_s2_n ck2_n vss i = 4*unit(v(vbn, vss))*(1 - v(rst, vss))*((1 - side(v(c4p, c4n)))*side(v(m2p, m2n))
+ + side(v(c4p, c4n))*side(v(ck2_p, ck2_n)))*sat(v(ck2_n, vss))
b_s2_p ck2_p vss i = 4*unit(v(vbn, vss))*(v(rst, vss) + (1 - v(rst, vss))*((1 - side(v(c4p, c4n)))*(1 - side(v(m2p, m2n)))
+ + side(v(c4p, c4n))*(1 - side(v(ck2_p, ck2_n)))))*sat(v(ck2_p, vss))

* STAGE 3
rl_m3_p vcc m3p 3024
rl_m3_n vcc m3n 3024
c_m3_p m3p vss 8f
c_m3_n m3n vss 8f
b_m3_n m3n vss i = 1*unit(v(vbn, vss))*(1 - v(rst, vss))*(side(v(c2p, c2n))*side(v(ck1_n, ck1_p))
+ + (1 - side(v(c2p, c2n)))*side(v(m3p, m3n)))*sat(v(m3n, vss))
b_m3_p m3p vss i = 1*unit(v(vbn, vss))*(v(rst, vss) + (1 - v(rst, vss))*(side(v(c2p, c2n))*(1 - side(v(ck1_n, ck1_p)))
+ + (1 - side(v(c2p, c2n)))*(1 - side(v(m3p, m3n)))))*sat(v(m3p, vss))
rl_s3_p vcc ck1_p 1005
rl_s3_n vcc ck1_n 1005
c_s3_p ck1_p vss 36f
c_s3_n ck1_n vss 36f
b_s3_n ck1_n vss i = 3*unit(v(vbn, vss))*(1 - v(rst, vss))*((1 - side(v(c2p, c2n)))*side(v(m3p, m3n))
+ + side(v(c2p, c2n))*side(v(ck1_p, ck1_n)))*sat(v(ck1_n, vss))
b_s3_p ck1_p vss i = 3*unit(v(vbn, vss))*(v(rst, vss) + (1 - v(rst, vss))*((1 - side(v(c2p, c2n)))*(1 - side(v(m3p, m3n)))
+ + side(v(c2p, c2n))*(1 - side(v(ck1_p, ck1_n)))))*sat(v(ck1_p, vss))

* BIAS LOAD
bvbn vbn vss i = 34*unit(v(vbn, vss))/814
cvbn vbn vss 82f

* OUTPUT ROUTES
cw_ck4_p ck4_p vss 10f
cw_ck4_n ck4_n vss 10f
cw_ck2_p ck2_p vss 15f
cw_ck2_n ck2_n vss 15f
cw_ck1_p ck1_p vss 25f
cw_ck1_n ck1_n vss 25f
.ends
