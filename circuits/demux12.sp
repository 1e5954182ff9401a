.subckt demux12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n vbn vcc vss tail=1 sink=1
.param load={3900/tail} $ tail counts 50 uA latch units, sink 25 uA follower units

* CLOCK FOLLOWERS
* The clock pair sits under the data pair, so its bases come one VBE down.
xfollow_p vcc ck_p ck_shift_p vss npn13G2 Nx=1
xfollow_n vcc ck_n ck_shift_n vss npn13G2 Nx=1
xsink_p ck_shift_p vbn sink_p vss npn13G2 Nx=1 m={sink}
xdegen_p sink_p vss vss rppd w=1u l=26u m={sink} $ 27 uA a unit at typical
xsink_n ck_shift_n vbn sink_n vss npn13G2 Nx=1 m={sink}
xdegen_n sink_n vss vss rppd w=1u l=26u m={sink}

* RISING-EDGE BRANCH
* rise1, transparent while ck low
xload_rise1_p vcc rise1_p vss rppd w=1u l={(load-70)/255*1u} $ 0.2 V at the tail current
xload_rise1_n vcc rise1_n vss rppd w=1u l={(load-70)/255*1u}
xdata_rise1_p rise1_n d_p data_rise1 vss npn13G2 Nx=1
xdata_rise1_n rise1_p d_n data_rise1 vss npn13G2 Nx=1
xhold_rise1_p rise1_n rise1_p hold_rise1 vss npn13G2 Nx=1
xhold_rise1_n rise1_p rise1_n hold_rise1 vss npn13G2 Nx=1
xtrack_rise1 data_rise1 ck_shift_n tail_rise1 vss npn13G2 Nx=1
xlatch_rise1 hold_rise1 ck_shift_p tail_rise1 vss npn13G2 Nx=1
xtail_rise1 tail_rise1 vbn degen_rise1 vss npn13G2 Nx=1 m={tail}
xdegen_rise1 degen_rise1 vss vss rppd w=1u l=13u m={tail} $ 51 uA a unit at typical

* rise2, transparent while ck high
xload_rise2_p vcc q1_p vss rppd w=1u l={(load-70)/255*1u}
xload_rise2_n vcc q1_n vss rppd w=1u l={(load-70)/255*1u}
xdata_rise2_p q1_n rise1_p data_rise2 vss npn13G2 Nx=1
xdata_rise2_n q1_p rise1_n data_rise2 vss npn13G2 Nx=1
xhold_rise2_p q1_n q1_p hold_rise2 vss npn13G2 Nx=1
xhold_rise2_n q1_p q1_n hold_rise2 vss npn13G2 Nx=1
xtrack_rise2 data_rise2 ck_shift_p tail_rise2 vss npn13G2 Nx=1
xlatch_rise2 hold_rise2 ck_shift_n tail_rise2 vss npn13G2 Nx=1
xtail_rise2 tail_rise2 vbn degen_rise2 vss npn13G2 Nx=1 m={tail}
xdegen_rise2 degen_rise2 vss vss rppd w=1u l=13u m={tail}

* FALLING-EDGE BRANCH
* fall1, transparent while ck high
xload_fall1_p vcc fall1_p vss rppd w=1u l={(load-70)/255*1u}
xload_fall1_n vcc fall1_n vss rppd w=1u l={(load-70)/255*1u}
xdata_fall1_p fall1_n d_p data_fall1 vss npn13G2 Nx=1
xdata_fall1_n fall1_p d_n data_fall1 vss npn13G2 Nx=1
xhold_fall1_p fall1_n fall1_p hold_fall1 vss npn13G2 Nx=1
xhold_fall1_n fall1_p fall1_n hold_fall1 vss npn13G2 Nx=1
xtrack_fall1 data_fall1 ck_shift_p tail_fall1 vss npn13G2 Nx=1
xlatch_fall1 hold_fall1 ck_shift_n tail_fall1 vss npn13G2 Nx=1
xtail_fall1 tail_fall1 vbn degen_fall1 vss npn13G2 Nx=1 m={tail}
xdegen_fall1 degen_fall1 vss vss rppd w=1u l=13u m={tail}

* fall2, transparent while ck low
xload_fall2_p vcc fall2_p vss rppd w=1u l={(load-70)/255*1u}
xload_fall2_n vcc fall2_n vss rppd w=1u l={(load-70)/255*1u}
xdata_fall2_p fall2_n fall1_p data_fall2 vss npn13G2 Nx=1
xdata_fall2_n fall2_p fall1_n data_fall2 vss npn13G2 Nx=1
xhold_fall2_p fall2_n fall2_p hold_fall2 vss npn13G2 Nx=1
xhold_fall2_n fall2_p fall2_n hold_fall2 vss npn13G2 Nx=1
xtrack_fall2 data_fall2 ck_shift_n tail_fall2 vss npn13G2 Nx=1
xlatch_fall2 hold_fall2 ck_shift_p tail_fall2 vss npn13G2 Nx=1
xtail_fall2 tail_fall2 vbn degen_fall2 vss npn13G2 Nx=1 m={tail}
xdegen_fall2 degen_fall2 vss vss rppd w=1u l=13u m={tail}

* fall3, transparent while ck high
xload_fall3_p vcc q0_p vss rppd w=1u l={(load-70)/255*1u}
xload_fall3_n vcc q0_n vss rppd w=1u l={(load-70)/255*1u}
xdata_fall3_p q0_n fall2_p data_fall3 vss npn13G2 Nx=1
xdata_fall3_n q0_p fall2_n data_fall3 vss npn13G2 Nx=1
xhold_fall3_p q0_n q0_p hold_fall3 vss npn13G2 Nx=1
xhold_fall3_n q0_p q0_n hold_fall3 vss npn13G2 Nx=1
xtrack_fall3 data_fall3 ck_shift_p tail_fall3 vss npn13G2 Nx=1
xlatch_fall3 hold_fall3 ck_shift_n tail_fall3 vss npn13G2 Nx=1
xtail_fall3 tail_fall3 vbn degen_fall3 vss npn13G2 Nx=1 m={tail}
xdegen_fall3 degen_fall3 vss vss rppd w=1u l=13u m={tail}

* WIRES
cw_q0_p q0_p vss 10f $ route to the next cell
cw_q0_n q0_n vss 10f
cw_q1_p q1_p vss 10f
cw_q1_n q1_n vss 10f
.ends demux12
