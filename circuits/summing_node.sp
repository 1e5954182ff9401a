.subckt summing_node pd tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc vss

* TIA
xq_in tia_out pd tia_emitter vss npn13G2 Nx=1  $ 0.95 mA, open-loop gain about 16
xr_emitter tia_emitter vss vss rppd w=4u l=0.12u  $ 16 ohm
xr_collector vcc tia_out vss rppd w=1u l=3u  $ 850 ohm, takes vcc less two Vbe
xq_follow vcc tia_out tia_feedback vss npn13G2 Nx=1
xq_follow_tail tia_feedback vbn follow_emitter vss npn13G2 Nx=1 m=3  $ 0.3 mA
xr_follow_tail follow_emitter vss vss rppd w=1u l=5.5u m=3
xr_feedback tia_feedback pd vss rppd w=1u l=9.5u  $ R_F 2.5k, 2.3 kohm and 2.7 GHz closed

* REPLICA
xq_rep_in rep_out rep_in rep_emitter vss npn13G2 Nx=1
xr_rep_emitter rep_emitter vss vss rppd w=4u l=0.12u
xr_rep_collector vcc rep_out vss rppd w=1u l=3u
xq_rep_follow vcc rep_out rep_feedback vss npn13G2 Nx=1
xq_rep_follow_tail rep_feedback vbn rep_follow_emitter vss npn13G2 Nx=1 m=3
xr_rep_follow_tail rep_follow_emitter vss vss rppd w=1u l=5.5u m=3
xr_rep_feedback rep_feedback rep_in vss rppd w=1u l=9.5u
xc_dummy rep_in vss cap_cmim w=11.6u l=11.6u  $ 204 fF, 250 fF with its ESD
xesd_rep rep_in vcc vss input_esd

* HP COUPLER
xc_hp_p hp_p pd cap_cmim w=1.4u l=1.4u  $ 3 fF, mid code near 320 uA
xc_hp_n hp_n rep_in cap_cmim w=1.4u l=1.4u

* LP INJECTION
* Each side sinks ilp/2 on average through R_F, which lowers both outputs by ilp/2 times
* R_F. Keep the ilp full scale near 64 uA.
xq_lp_p pd lp_p ilp vss npn13G2 Nx=1  $ undegenerated, gain follows ilp
xq_lp_n rep_in lp_n ilp vss npn13G2 Nx=1

* OFFSET SINK
xr_offset ioff pd vss rsil w=1u l=1u  $ strap, pin joins the TIA input

* WIRE LOADS
cw_pd pd vss 5f
cw_rep_in rep_in vss 5f
cw_tia_out tia_out vss 10f
cw_rep_out rep_out vss 10f
.ends summing_node
