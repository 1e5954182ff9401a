.subckt clock_rx ckin_p ckin_n ck_p ck_n vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}

* TERMINATION
rtp ckin_p vcc 50.6
rtn ckin_n vcc 50.6
cw_ckin_p ckin_p vss 15f
cw_ckin_n ckin_n vss 15f
cb_ckin_p ckin_p vss 2f
cb_ckin_n ckin_n vss 2f

* LIMITER
rl1p vcc ap 501.7
rl1n vcc an 501.7
c1p ap vss 14f
c1n an vss 14f
b1n an vss i = 6*unit(v(vbn, vss))*side(v(ckin_p, ckin_n))*sat(v(an, vss))
b1p ap vss i = 6*unit(v(vbn, vss))*(1 - side(v(ckin_p, ckin_n)))*sat(v(ap, vss))
bfollowers vcc vss i = 4*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)

* OUTPUT BUFFER
rl2p vcc ck_p 378.7
rl2n vcc ck_n 378.7
c2p ck_p vss 14f
c2n ck_n vss 14f
b2n ck_n vss i = 8*unit(v(vbn, vss))*side(v(ap, an))*sat(v(ck_n, vss))
b2p ck_p vss i = 8*unit(v(vbn, vss))*(1 - side(v(ap, an)))*sat(v(ck_p, vss))
cw_ck_p ck_p vss 15f
cw_ck_n ck_n vss 15f

* BIAS LOAD
bvbn vbn vss i = 18*unit(v(vbn, vss))/814
cvbn vbn vss 43f
.ends clock_rx
