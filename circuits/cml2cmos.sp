.subckt cml2cmos in_p in_n out vbn vcc vdd vss

* LEVEL SHIFT
* Each follower drives a divider to vss instead of a vbn sink, so it draws 39 uA rather than
* 100 uA. The divider ratio holds the lv gates near 0.8 V at every corner, below vdd. It halves
* the steady swing, and the bridging capacitors pass the whole swing at each edge. vbn is unused.
* Self-heating is off in the followers: at 39 uA they warm by under 1 K, and when a falling edge
* cuts one off, the model's temperature limiter meets NaN and stops the transient.
xfollow_p vcc in_p shift_p vss npn13G2 Nx=1 selft=0
xfollow_n vcc in_n shift_n vss npn13G2 Nx=1 selft=0
xtop_p shift_p gate_p vss rppd w=0.5u l=38u $ 20 kohm
xtop_n shift_n gate_n vss rppd w=0.5u l=38u
xbottom_p gate_p vss vss rppd w=0.5u l=38u $ 20 kohm, 39 uA from 1.55 V
xbottom_n gate_n vss vss rppd w=0.5u l=38u
xspeed_p shift_p gate_p cap_cmim w=5u l=5u $ about 37 fF, several times the gate side
xspeed_n shift_n gate_n cap_cmim w=5u l=5u

* DIFFERENTIAL TO SINGLE ENDED
xpair_p mirror gate_p common vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ low overdrive for the 0.2 Vppd input
xpair_n amp gate_n common vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload_in mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_out amp mirror vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtail common vss vss rppd w=0.5u l=6.5u $ 3.5 kohm, about 80 uA

* OUTPUT INVERTERS
* Before an inverter turns, its fast gate edge couples charge through the gate to drain capacitance
* and lifts its output past the rail, by up to 35 mV over vdd. The rhigh across the output inverter
* holds mid and out some 20 mV inside the rails, so the coupled charge never takes a device past vdd.
xinv1_n mid amp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv1_p mid amp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv2_n out mid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv2_p out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbleed mid out vss rhigh w=0.5u l=10u $ 30 kohm, 40 uA through the conducting devices

* WIRES
cw_out out vss 10f $ route to the tree flip-flop
.ends cml2cmos
