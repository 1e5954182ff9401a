.subckt postamp in_p in_n out_p out_n vbn vcc vss

* STAGE 1 TRANSCONDUCTOR
xq1_gm_p x1_n in_p e1_p vss npn13G2 Nx=2  $ Nx=2 halves re, so the gain rests on resistor ratios
xq1_gm_n x1_p in_n e1_n vss npn13G2 Nx=2
xr1_degen_p e1_p t1_gm vss rppd w=1u l=1.12u  $ 360 ohm, linear to about 0.15 Vppd
xr1_degen_n e1_n t1_gm vss rppd w=1u l=1.12u
xq1_gm_tail t1_gm vbn f1_gm vss npn13G2 Nx=1 m=10  $ 1 mA
xr1_gm_tail f1_gm vss vss rppd w=1u l=5.5u m=10

* STAGE 1 TRANSIMPEDANCE
xr1_load_p vcc x1_p vss rppd w=1u l=1.88u
xr1_load_n vcc x1_n vss rppd w=1u l=1.88u
xq1_tz_p mid_n x1_p t1_tz vss npn13G2 Nx=2
xq1_tz_n mid_p x1_n t1_tz vss npn13G2 Nx=2
* A quarter of each feedback resistor is rsil, whose +3100 ppm/K holds the gain up when hot.
xr1_feedback_p mid_p feedback1_p vss rppd w=1u l=2.1u  $ 610 ohm
xr1_feedsil_p feedback1_p x1_n vss rsil w=0.5u l=14u  $ 210 ohm, stage gain about 1.5
xr1_feedback_n mid_n feedback1_n vss rppd w=1u l=2.1u
xr1_feedsil_n feedback1_n x1_p vss rsil w=0.5u l=14u
xr1_out_p vcc mid_p vss rppd w=1u l=4.12u  $ common mode vcc - 0.5 V
xr1_out_n vcc mid_n vss rppd w=1u l=4.12u
xq1_tz_tail t1_tz vbn f1_tz vss npn13G2 Nx=1 m=12  $ 1.2 mA
xr1_tz_tail f1_tz vss vss rppd w=1u l=5.5u m=12

* STAGE 2 TRANSCONDUCTOR
xq2_gm_p x2_n mid_p e2_p vss npn13G2 Nx=2
xq2_gm_n x2_p mid_n e2_n vss npn13G2 Nx=2
xr2_degen_p e2_p t2_gm vss rppd w=1u l=1.12u  $ 360 ohm, linear to about 0.3 Vppd
xr2_degen_n e2_n t2_gm vss rppd w=1u l=1.12u
xq2_gm_tail t2_gm vbn f2_gm vss npn13G2 Nx=1 m=10  $ 1 mA
xr2_gm_tail f2_gm vss vss rppd w=1u l=5.5u m=10

* STAGE 2 TRANSIMPEDANCE
xr2_load_p vcc x2_p vss rppd w=1u l=1.88u
xr2_load_n vcc x2_n vss rppd w=1u l=1.88u
xq2_tz_p out_n x2_p t2_tz vss npn13G2 Nx=2
xq2_tz_n out_p x2_n t2_tz vss npn13G2 Nx=2
xr2_feedback_p out_p feedback2_p vss rppd w=1u l=2.48u  $ 710 ohm
xr2_feedsil_p feedback2_p x2_n vss rsil w=0.5u l=16u  $ 240 ohm, stage gain about 1.5
xr2_feedback_n out_n feedback2_n vss rppd w=1u l=2.48u
xr2_feedsil_n feedback2_n x2_p vss rsil w=0.5u l=16u
xr2_out_p vcc out_p vss rppd w=1u l=4.12u  $ common mode vcc - 0.5 V
xr2_out_n vcc out_n vss rppd w=1u l=4.12u
xq2_tz_tail t2_tz vbn f2_tz vss npn13G2 Nx=1 m=12  $ 1.2 mA
xr2_tz_tail f2_tz vss vss rppd w=1u l=5.5u m=12

* WIRE LOADS
* Route to the monitor slicer only; the lane carries the monitor's input devices themselves.
cw_mon_p out_p vss 3f
cw_mon_n out_n vss 3f
.ends postamp
