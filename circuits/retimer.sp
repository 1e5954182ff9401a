.subckt retimer d_p d_n ck_p ck_n q_p q_n vbn vcc vss

* CLOCK FOLLOWERS
* The clock pair sits under the data pair, so its bases come one VBE down.
xfollow_p vcc ck_p ck_shift_p vss npn13G2 Nx=1
xfollow_n vcc ck_n ck_shift_n vss npn13G2 Nx=1
xsink_p ck_shift_p vbn sink_p vss npn13G2 Nx=1 $ 0.1 mA
xdegen_p sink_p vss vss rppd w=1u l=5.5u
xsink_n ck_shift_n vbn sink_n vss npn13G2 Nx=1
xdegen_n sink_n vss vss rppd w=1u l=5.5u

* LATCH
xload_p vcc q_p vss rppd w=1u l=1.68u $ 500 ohm, 0.2 V at 0.4 mA
xload_n vcc q_n vss rppd w=1u l=1.68u
xdata_p q_n d_p data vss npn13G2 Nx=1
xdata_n q_p d_n data vss npn13G2 Nx=1
xhold_p q_n q_p hold vss npn13G2 Nx=1
xhold_n q_p q_n hold vss npn13G2 Nx=1
xtrack data ck_shift_p tail vss npn13G2 Nx=1
xlatch hold ck_shift_n tail vss npn13G2 Nx=1
xtail tail vbn degen vss npn13G2 Nx=1 m=4 $ 0.4 mA settles the 4 GHz cell's input in 62 ps
xdegen degen vss vss rppd w=1u l=5.5u m=4

* WIRES
cw_q_p q_p vss 10f $ route to the 4 GHz cell
cw_q_n q_n vss 10f
.ends retimer
