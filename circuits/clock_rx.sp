.subckt clock_rx ckin_p ckin_n ck_p ck_n vbn vcc vss

* COUPLING AND TERMINATION
* The clock is AC coupled on chip, and the centre tap on vcc sets the input common mode. A source
* that rests below vcc would otherwise drive its offset through the 50 ohm legs, some 6 mA from vcc.
* The bottom plates face the pins, so their substrate capacitance sits with the pad's.
xcin_p tp ckin_p cap_cmim w=36u l=36u           $ about 2 pF, corner near 0.8 GHz with a 50 ohm source
xcin_n tn ckin_n cap_cmim w=36u l=36u
xrtp tp vcc vss rppd w=6u l=0.9u                $ 50 ohm
xrtn tn vcc vss rppd w=6u l=0.9u                $ 50 ohm
cw_ckin_p ckin_p vss 15f                        $ pad to receiver route
cw_ckin_n ckin_n vss 15f
xridle tn vss vss rhigh w=0.5u l=33u           $ 100 kohm: 25 uA, 1.25 mV of idle offset

* IDLE STATE
* With no clock at the pins the receiver and the delay chains behind it sit balanced, and their
* gain turns noise into a chattering clock that runs the dividers on their own. The pull on tn
* puts 1.25 mV of offset on the input, which the limiting chain carries to a static level; on
* the pin clock's 30 V/ns edge it moves a crossing by about 0.04 ps.
* INPUT FOLLOWERS
xqfp vcc tp fp vss npn13G2 Nx=1
xqfn vcc tn fn vss npn13G2 Nx=1
xqtfp fp vbn tfp vss npn13G2 Nx=1               $ 0.1 mA follower
xrtfp tfp vss vss rppd w=1u l=5.5u
xqtfn fn vbn tfn vss npn13G2 Nx=1
xrtfn tfn vss vss rppd w=1u l=5.5u

* LIMITER
xq1p an fp t1 vss npn13G2 Nx=1
xq1n ap fn t1 vss npn13G2 Nx=1
xrl1p ap vcc vss rppd w=1u l=2.66u              $ 750 ohm, 0.3 V at 0.4 mA
xrl1n an vcc vss rppd w=1u l=2.66u
xqt1 t1 vbn e1 vss npn13G2 Nx=1 m=4
xrt1 e1 vss vss rppd w=1u l=5.5u m=4

* OUTPUT BUFFER
xq2p ck_n ap t2 vss npn13G2 Nx=2
xq2n ck_p an t2 vss npn13G2 Nx=2
xrl2p ck_p vcc vss rppd w=2u l=2.66u            $ 375 ohm, 0.3 V at 0.8 mA
xrl2n ck_n vcc vss rppd w=2u l=2.66u
xqt2 t2 vbn e2 vss npn13G2 Nx=1 m=8             $ at 0.6 mA the scan delay's largest step grows 0.3 ps at fast
xrt2 e2 vss vss rppd w=1u l=5.5u m=8
cw_ck_p ck_p vss 15f                            $ route to both delay lines
cw_ck_n ck_n vss 15f
.ends
