.subckt iir_dfe in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}

* INPUT FOLLOWERS
* One Vbe at 0.2 mA below the input, behind the follower's emitter resistance.
bfollow_p follow_p_set vss v = 0.026*soft((v(in_p, vss) - 0.81)/0.026)
bfollow_n follow_n_set vss v = 0.026*soft((v(in_n, vss) - 0.81)/0.026)
rfollow_p follow_p_set follow_p 130
rfollow_n follow_n_set follow_n 130
cfollow_p follow_p vss 20f
cfollow_n follow_n vss 20f
bfollowers vcc vss i = 4*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_in_p in_p vss 2f
cb_in_n in_n vss 2f

* HP COUPLER DRIVER
bhp_emitter hp_emitter vss v = 0.026*soft((0.5*(v(follow_p, vss) + v(follow_n, vss)) - 0.817)/0.026)
vhp_sense hp_emitter ihp 0
bhp_p hp_p vss i = i(vhp_sense)*side(v(follow_p, follow_n))*sat(v(hp_p, vss))
bhp_n hp_n vss i = i(vhp_sense)*(1 - side(v(follow_p, follow_n)))*sat(v(hp_n, vss))
rhp_load_p vcc hp_p 199.2
rhp_load_n vcc hp_n 199.2
chp_p hp_p vss 5f
chp_n hp_n vss 5f

* LP FILTER
rlp_series_p follow_p lp_p 3460
rlp_series_n follow_n lp_n 3460
rlp_shunt lp_p lp_n 293.5
rlp_bleed_p lp_p vss 17552
rlp_bleed_n lp_n vss 17552
clp lp_p lp_n 58.65f

* BIAS LOAD
bvbn vbn vss i = 4*unit(v(vbn, vss))/814
cvbn vbn vss 10f

* WIRE LOADS
cw_hp_p hp_p vss 10f
cw_hp_n hp_n vss 10f
cw_lp_p lp_p vss 10f
cw_lp_n lp_n vss 10f
.ends iir_dfe
