.subckt summing_node pd tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func input(x) {0.512m*soft((x - 0.839)/0.032)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0532))}
.func follow(x) {0.026*soft((x - 0.8245)/0.026)}

* TIA
* Input device as npn13G2 with its 25 ohm emitter strap, follower one Vbe at 0.3 mA.
bq_in tia_out vss i = input(v(pd, vss))*sat(v(tia_out, vss))
cq_in_be pd vss 12f
cq_in_bc pd tia_out 6f
rcollector vcc tia_out 840.7
cq_in_c tia_out vss 8f
bfollow tia_follow vss v = follow(v(tia_out, vss))
rfollow tia_follow tia_feedback 87
rfeedback tia_feedback pd 2510

* REPLICA
bq_rep_in rep_out vss i = input(v(rep_in, vss))*sat(v(rep_out, vss))
cq_rep_be rep_in vss 12f
cq_rep_bc rep_in rep_out 6f
rrep_collector vcc rep_out 840.7
cq_rep_c rep_out vss 8f
brep_follow rep_follow vss v = follow(v(rep_out, vss))
rrep_follow rep_follow rep_feedback 87
rrep_feedback rep_feedback rep_in 2510
cdummy rep_in vss 203.7f
xesd_rep rep_in vcc vss input_esd

* FOLLOWER TAILS
bfollow_tails vcc vss i = 6*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)

* HP COUPLER
chp_p hp_p pd 3.16f
chp_n hp_n rep_in 3.16f

* LP INJECTION
* The pin sits one Vbe below the lp common mode. The DAC current is split between pd and
* rep_in by an undegenerated pair, with the 26.6 mV slope of npn13G2 at 16 uA.
blp_emitter lp_emitter vss v = 0.026*soft((0.5*(v(lp_p, vss) + v(lp_n, vss)) - 0.742)/0.026)
vlp_sense lp_emitter ilp 0
blp_p pd vss i = i(vlp_sense)*side(v(lp_p, lp_n))
blp_n rep_in vss i = i(vlp_sense)*(1 - side(v(lp_p, lp_n)))
cb_lp_p lp_p vss 2f
cb_lp_n lp_n vss 2f

* OFFSET SINK
rstrap ioff pd 15.77

* BIAS LOAD
bvbn vbn vss i = 6*unit(v(vbn, vss))/814
cvbn vbn vss 14f

* WIRE LOADS
cw_pd pd vss 5f
cw_rep_in rep_in vss 5f
cw_tia_out tia_out vss 10f
cw_rep_out rep_out vss 10f
.ends summing_node
