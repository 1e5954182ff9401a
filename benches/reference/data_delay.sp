.subckt data_delay ckin_p ckin_n ck_p ck_n vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}

* CODE LEVELS
* The divider to the switch gates is kept for its current.
rg1 vcc von 26.54k
rg2 von vss 24.25k
cb_ckin_p ckin_p vss 2f
cb_ckin_n ckin_n vss 2f

* STAGES
* Seven loaded stages at mid code, the switched loads folded into each node.
rl1p vcc d1p 1508
rl1n vcc d1n 1508
c1p d1p vss 20f
c1n d1n vss 20f
b1n d1n vss i = 2*unit(v(vbn, vss))*side(v(ckin_p, ckin_n))*sat(v(d1n, vss))
b1p d1p vss i = 2*unit(v(vbn, vss))*(1 - side(v(ckin_p, ckin_n)))*sat(v(d1p, vss))

rl2p vcc d2p 1508
rl2n vcc d2n 1508
c2p d2p vss 20f
c2n d2n vss 20f
b2n d2n vss i = 2*unit(v(vbn, vss))*side(v(d1p, d1n))*sat(v(d2n, vss))
b2p d2p vss i = 2*unit(v(vbn, vss))*(1 - side(v(d1p, d1n)))*sat(v(d2p, vss))

rl3p vcc d3p 1508
rl3n vcc d3n 1508
c3p d3p vss 20f
c3n d3n vss 20f
b3n d3n vss i = 2*unit(v(vbn, vss))*side(v(d2p, d2n))*sat(v(d3n, vss))
b3p d3p vss i = 2*unit(v(vbn, vss))*(1 - side(v(d2p, d2n)))*sat(v(d3p, vss))

rl4p vcc d4p 1508
rl4n vcc d4n 1508
c4p d4p vss 20f
c4n d4n vss 20f
b4n d4n vss i = 2*unit(v(vbn, vss))*side(v(d3p, d3n))*sat(v(d4n, vss))
b4p d4p vss i = 2*unit(v(vbn, vss))*(1 - side(v(d3p, d3n)))*sat(v(d4p, vss))

rl5p vcc d5p 1508
rl5n vcc d5n 1508
c5p d5p vss 20f
c5n d5n vss 20f
b5n d5n vss i = 2*unit(v(vbn, vss))*side(v(d4p, d4n))*sat(v(d5n, vss))
b5p d5p vss i = 2*unit(v(vbn, vss))*(1 - side(v(d4p, d4n)))*sat(v(d5p, vss))

rl6p vcc d6p 1508
rl6n vcc d6n 1508
c6p d6p vss 20f
c6n d6n vss 20f
b6n d6n vss i = 2*unit(v(vbn, vss))*side(v(d5p, d5n))*sat(v(d6n, vss))
b6p d6p vss i = 2*unit(v(vbn, vss))*(1 - side(v(d5p, d5n)))*sat(v(d6p, vss))

rl7p vcc d7p 1508
rl7n vcc d7n 1508
c7p d7p vss 20f
c7n d7n vss 20f
b7n d7n vss i = 2*unit(v(vbn, vss))*side(v(d6p, d6n))*sat(v(d7n, vss))
b7p d7p vss i = 2*unit(v(vbn, vss))*(1 - side(v(d6p, d6n)))*sat(v(d7p, vss))

* PREDRIVER
rl8p vcc d8p 601.9
rl8n vcc d8n 601.9
c8p d8p vss 10f
c8n d8n vss 10f
b8n d8n vss i = 5*unit(v(vbn, vss))*side(v(d7p, d7n))*sat(v(d8n, vss))
b8p d8p vss i = 5*unit(v(vbn, vss))*(1 - side(v(d7p, d7n)))*sat(v(d8p, vss))

* OUTPUT DRIVER
rlop vcc ck_p 252.9
rlon vcc ck_n 252.9
cop ck_p vss 20f
con ck_n vss 20f
bon ck_n vss i = 22*unit(v(vbn, vss))*side(v(d8p, d8n))*sat(v(ck_n, vss))
bop ck_p vss i = 22*unit(v(vbn, vss))*(1 - side(v(d8p, d8n)))*sat(v(ck_p, vss))
cw_ck_p ck_p vss 20f
cw_ck_n ck_n vss 20f

* BIAS LOAD
bvbn vbn vss i = 41*unit(v(vbn, vss))/814
cvbn vbn vss 98f
.ends
