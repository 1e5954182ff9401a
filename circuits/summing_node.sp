.subckt summing_node pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc vss

* TIA
xq_in tia_out pd tia_emitter vss npn13G2 Nx=2  $ 0.6 mA, Nx=2 halves the share of the HBT's own re
xr_emitter tia_emitter vss vss rppd w=9.2u l=0.5u  $ 22 ohm at the kit's least length
xr_collector vcc tia_out vss rsil w=0.5u l=60u  $ 860 ohm, +3100 ppm/K lifts the gain when hot
xq_follow vcc tia_out tia_feedback vss npn13G2 Nx=1
xq_follow_tail tia_feedback vbn follow_emitter vss npn13G2 Nx=1 m=3  $ 0.3 mA
xr_follow_tail follow_emitter vss vss rppd w=1u l=5.5u m=3
xr_feedback tia_feedback pd vss rppd w=1u l=9.5u  $ R_F 2.5k, 2.35 kohm and 2.7 GHz closed
xq_sink tia_out supply_sense sink_emitter vss npn13G2 Nx=1
xr_sink sink_emitter vss vss rsil w=0.5u l=38u  $ 550 ohm

* REPLICA
xq_rep_in rep_out rep_in rep_emitter vss npn13G2 Nx=2
xr_rep_emitter rep_emitter vss vss rppd w=9.2u l=0.5u
xr_rep_collector vcc rep_out vss rsil w=0.5u l=60u
xq_rep_follow vcc rep_out rep_feedback vss npn13G2 Nx=1
xq_rep_follow_tail rep_feedback vbn rep_follow_emitter vss npn13G2 Nx=1 m=3
xr_rep_follow_tail rep_follow_emitter vss vss rppd w=1u l=5.5u m=3
xr_rep_feedback rep_feedback rep_in vss rppd w=1u l=9.5u
xq_rep_sink rep_out supply_sense rep_sink_emitter vss npn13G2 Nx=1
xr_rep_sink rep_sink_emitter vss vss rsil w=0.5u l=38u
xc_dummy rep_in vss cap_cmim w=11.6u l=11.6u  $ 204 fF, 250 fF with the lane's replica ESD

* SUPPLY SENSE
* The sinks take what vcc leaves above a fixed 1.47 V drop and a Vbe, so the current of xq_in,
* and with it the loop gain and bandwidth, no longer follows vcc. The drop is one vbn unit in
* rppd, so a 1 % error in that unit current moves the bandwidth by about 1.5 %.
xr_sense vcc supply_sense vss rppd w=1u l=57.8u  $ 15k
xq_sense supply_sense vbn sense_emitter vss npn13G2 Nx=1  $ 0.1 mA
xr_sense_tail sense_emitter vss vss rppd w=1u l=5.5u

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

.ends summing_node
