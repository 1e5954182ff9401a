.subckt tree d ck1 ck500 ck250 q0 q1 q2 q3 vdd vss
* SAMPLER ON CK1 FALLING
* True single-phase flops and latches throughout, so no line carries a clock inverter.
* Each flop output is the inverse of its input. Flop and latch outputs are dynamic for up to
* half a clock period (2 ns on ck250), which leakage at 85 C does not disturb.
xsample_n1 sample_a d vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 ; 0.42u n, 0.84u p: small clock load, stages far inside 1 ns
xsample_n2 sample_x ck1 sample_a vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xsample_p1 sample_x d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xsample_n3 sample_y ck1 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xsample_p2 sample_y sample_x sample_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xsample_p3 sample_b ck1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xsample_n4 sn sample_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xsample_p4 sn ck1 sample_c vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xsample_p5 sample_c sample_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06

* 1:2 ON CK500
* The lockup latch holds the rising-edge bit, so both of the pair change at ck500 falling.
* even bit, ck500 rising
xeven500_p1 even500_a sn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven500_p2 even500_x ck500 even500_a vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven500_n1 even500_x sn vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven500_p3 even500_y ck500 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven500_n2 even500_y even500_x even500_b vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven500_n3 even500_b ck500 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven500_p4 e500 even500_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven500_n4 e500 ck500 even500_c vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven500_n5 even500_c even500_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
* odd bit, ck500 falling
xodd500_n1 odd500_a sn vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd500_n2 odd500_x ck500 odd500_a vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd500_p1 odd500_x sn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd500_n3 odd500_y ck500 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd500_p2 odd500_y odd500_x odd500_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd500_p3 odd500_b ck500 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd500_n4 p1 odd500_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd500_p4 p1 ck500 odd500_c vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd500_p5 odd500_c odd500_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
* lockup latch, open while low
xlock500_p1 lock500_a e500 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock500_p2 lock500_x ck500 lock500_a vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock500_n1 lock500_x e500 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xlock500_p3 lock500_b lock500_x vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock500_p4 p0 ck500 lock500_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock500_n2 p0 lock500_x vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* 1:2 ON CK250
* q0 to q3 change together just after ck250 falling and hold for a whole ck250 period.
* q0 holds the earliest bit and q3 the latest.
* earlier pair, ck250 rising
xeven250a_p1 even250a_a p0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250a_p2 even250a_x ck250 even250a_a vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250a_n1 even250a_x p0 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250a_p3 even250a_y ck250 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250a_n2 even250a_y even250a_x even250a_b vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250a_n3 even250a_b ck250 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250a_p4 e250a even250a_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250a_n4 e250a ck250 even250a_c vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250a_n5 even250a_c even250a_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250b_p1 even250b_a p1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250b_p2 even250b_x ck250 even250b_a vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250b_n1 even250b_x p1 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250b_p3 even250b_y ck250 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250b_n2 even250b_y even250b_x even250b_b vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250b_n3 even250b_b ck250 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250b_p4 e250b even250b_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xeven250b_n4 e250b ck250 even250b_c vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xeven250b_n5 even250b_c even250b_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
* later pair, ck250 falling
xodd250a_n1 odd250a_a p0 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250a_n2 odd250a_x ck250 odd250a_a vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250a_p1 odd250a_x p0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250a_n3 odd250a_y ck250 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250a_p2 odd250a_y odd250a_x odd250a_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250a_p3 odd250a_b ck250 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250a_n4 o250a odd250a_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250a_p4 o250a ck250 odd250a_c vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250a_p5 odd250a_c odd250a_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250b_n1 odd250b_a p1 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250b_n2 odd250b_x ck250 odd250b_a vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250b_p1 odd250b_x p1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250b_n3 odd250b_y ck250 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250b_p2 odd250b_y odd250b_x odd250b_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250b_p3 odd250b_b ck250 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250b_n4 o250b odd250b_y vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xodd250b_p4 o250b ck250 odd250b_c vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xodd250b_p5 odd250b_c odd250b_y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
* lockup latches, open while low
xlock250a_p1 lock250a_a e250a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250a_p2 lock250a_x ck250 lock250a_a vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250a_n1 lock250a_x e250a vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xlock250a_p3 lock250a_b lock250a_x vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250a_p4 l250a ck250 lock250a_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250a_n2 l250a lock250a_x vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xlock250b_p1 lock250b_a e250b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250b_p2 lock250b_x ck250 lock250b_a vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250b_n1 lock250b_x e250b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xlock250b_p3 lock250b_b lock250b_x vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250b_p4 l250b ck250 lock250b_b vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xlock250b_n2 l250b lock250b_x vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* OUTPUT INVERTERS
xout0_p q0 l250a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 ; static drive for the logic route
xout0_n q0 l250a vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xout1_p q1 l250b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xout1_n q1 l250b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xout2_p q2 o250a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xout2_n q2 o250a vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xout3_p q3 o250b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06
xout3_n q3 o250b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* WIRE LOADS
cw_ck1 ck1 vss 8f ; share of each 16-line clock spine
cw_ck500 ck500 vss 8f
cw_ck250 ck250 vss 8f
cw_q0 q0 vss 10f ; route to the logic input register
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_q3 q3 vss 10f
.ends
