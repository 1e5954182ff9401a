.subckt iir_dfe in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc vss

* INPUT FOLLOWERS
xq_follow_p vcc in_p follow_p vss npn13G2 Nx=1
xq_follow_n vcc in_n follow_n vss npn13G2 Nx=1
xq_follow_tail_p follow_p vbn follow_emitter_p vss npn13G2 Nx=1 m=2  $ 0.2 mA
xr_follow_tail_p follow_emitter_p vss vss rppd w=1u l=5.5u m=2
xq_follow_tail_n follow_n vbn follow_emitter_n vss npn13G2 Nx=1 m=2
xr_follow_tail_n follow_emitter_n vss vss rppd w=1u l=5.5u m=2

* HP COUPLER DRIVER
xq_hp_p hp_p follow_p ihp vss npn13G2 Nx=1
xq_hp_n hp_n follow_n ihp vss npn13G2 Nx=1
xr_hp_load_p vcc hp_p vss rppd w=2u l=1.27u  $ 200 ohm, swing is ihp times load
xr_hp_load_n vcc hp_n vss rppd w=2u l=1.27u

* LP FILTER
xr_lp_series_p follow_p lp_p vss rppd w=1u l=13.2u  $ 3.5k, differential loss 1/24
xr_lp_series_n follow_n lp_n vss rppd w=1u l=13.2u
xr_lp_shunt_p lp_p lp_level vss rppd w=4u l=2.0u  $ 150 ohm, half of the 300 ohm shunt
xr_lp_shunt_n lp_n lp_level vss rppd w=4u l=2.0u
xc_lp lp_p lp_n cap_cmim w=6.2u l=6.2u  $ 59 fF, tau 17 ps

* LP BASE LEVEL
* The shunt's mid point sits at 1.3 Vbe, a Vbe multiplier that sinks both series legs. The LP
* pair's base then stays 0.3 Vbe above the TIA input, itself a Vbe, at any temperature and vcc,
* and its emitters sit near 0.3 V on the LP DAC's switches.
xq_lp_level lp_level lp_level_base vss vss npn13G2 Nx=2
xr_lp_level_top lp_level lp_level_base vss rppd w=0.5u l=11.4u  $ 6k
xr_lp_level_bottom lp_level_base vss vss rppd w=0.5u l=38u  $ 20k

* WIRE LOADS
cw_hp_p hp_p vss 10f
cw_hp_n hp_n vss 10f
cw_lp_p lp_p vss 10f
cw_lp_n lp_n vss 10f
.ends iir_dfe
