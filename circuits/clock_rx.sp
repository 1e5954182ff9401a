.subckt clock_rx ckin_p ckin_n ck_p ck_n vbn vcc vss

* TERMINATION
* The clock arrives AC coupled, so the centre tap sits on vcc and sets the input common mode.
xrtp ckin_p vcc vss rppd w=6u l=0.9u            $ 50 ohm
xrtn ckin_n vcc vss rppd w=6u l=0.9u            $ 50 ohm
cw_ckin_p ckin_p vss 15f                        $ pad to receiver route
cw_ckin_n ckin_n vss 15f

* INPUT FOLLOWERS
xqfp vcc ckin_p fp vss npn13G2 Nx=1
xqfn vcc ckin_n fn vss npn13G2 Nx=1
xqtfp fp vbn tfp vss npn13G2 Nx=1 m=2           $ 0.2 mA follower
xrtfp tfp vss vss rppd w=1u l=5.5u m=2
xqtfn fn vbn tfn vss npn13G2 Nx=1 m=2
xrtfn tfn vss vss rppd w=1u l=5.5u m=2

* LIMITER
xq1p an fp t1 vss npn13G2 Nx=1
xq1n ap fn t1 vss npn13G2 Nx=1
xrl1p ap vcc vss rppd w=1u l=1.68u              $ 500 ohm, 0.3 V at 0.6 mA
xrl1n an vcc vss rppd w=1u l=1.68u
xqt1 t1 vbn e1 vss npn13G2 Nx=1 m=6
xrt1 e1 vss vss rppd w=1u l=5.5u m=6

* OUTPUT BUFFER
xq2p ck_n ap t2 vss npn13G2 Nx=2
xq2n ck_p an t2 vss npn13G2 Nx=2
xrl2p ck_p vcc vss rppd w=2u l=2.66u            $ 375 ohm, 0.3 V at 0.8 mA
xrl2n ck_n vcc vss rppd w=2u l=2.66u
xqt2 t2 vbn e2 vss npn13G2 Nx=1 m=8             $ two delay line inputs and 15 fF
xrt2 e2 vss vss rppd w=1u l=5.5u m=8
cw_ck_p ck_p vss 15f                            $ route to both delay lines
cw_ck_n ck_n vss 15f
.ends
