.subckt sampler in_p in_n ck_p ck_n fb_p fb_n lat_p lat_n q_p q_n ih1 vbn vcc vss

* CLOCK FOLLOWERS
* The clock pairs hang on the follower emitters with no series resistor. Their tails then keep
* about 0.5 V at the clock crossings at slow, and the hold edge trails ckd by 3 to 4 ps.
xqfp vcc ck_p ckl_p vss npn13G2 Nx=1
xqfn vcc ck_n ckl_n vss npn13G2 Nx=1
xrcp ckl_p csp vss rppd w=1u l=8.44u              $ 2.25 kohm, sink Vce under 1.3 V at fast
xrcn ckl_n csn vss rppd w=1u l=8.44u
xqsp csp vbn esp vss npn13G2 Nx=1 m=2             $ 0.2 mA follower sink
xrep esp vss vss rppd w=1u l=5.5u m=2
xqsn csn vbn esn vss npn13G2 Nx=1 m=2
xren esn vss vss rppd w=1u l=5.5u m=2

* SUMMER
* Input-referred tap weight is ih1 x (100 ohm + 2 Vt / 1.2 mA), 0.17 mV/uA at typical.
xrlp vcc sum_p vss rppd w=2u l=2.05u              $ 300 ohm load, gain 1.7
xrln vcc sum_n vss rppd w=2u l=2.05u
xqip sum_n in_p sep vss npn13G2 Nx=1
xqin sum_p in_n sen vss npn13G2 Nx=1
xrdp sep stail vss rppd w=2u l=0.5u               $ 100 ohm, gain within 7 % to +-150 mV
xrdn sen stail vss rppd w=2u l=0.5u
xqst stail vbn est vss npn13G2 Nx=1 m=12          $ 1.2 mA summer tail
xrst est vss vss rppd w=1u l=5.5u m=12

* H1 TAP
* The monitor slicer copies this tap. The cascode keeps the pin capacitance off the pair's
* emitters, which follow the common mode of fb; slewing it from ih1 alone would stall the
* tap for tens of ps.
* The cap holds the cascode's base. On its divider alone the base followed hcom through the
* cascode's Cbc, the pin capacitance was charged through the tap after all, and the tap ran
* 17 % strong at the decision at slow.
xqhp sum_p fb_p hcom vss npn13G2 Nx=1
xqhn sum_n fb_n hcom vss npn13G2 Nx=1
xqhc hcom hbase ih1 vss npn13G2 Nx=1
xrhb vcc hbase vss rppd w=1u l=55.1u              $ 14.3 kohm, base 0.8 V below vcc
xchb vcc hbase cap_cmim w=10u l=10u               $ about 150 fF
xrhd hbase hsink vss rppd w=1u l=41.2u            $ 10.7 kohm, sink Vce under 1.3 V at fast
xqhb hsink vbn ehb vss npn13G2 Nx=1               $ half unit, 50 uA
xrhe ehb vss vss rppd w=1u l=11.27u

* MASTER LATCH
* xqnp and xqnn have base and emitter joined, so only their Cbc is left. It couples each lat
* to its own side of the summer and cancels the track pair's Cbc, which would otherwise
* pull the summer toward the previous decision while the latch tracks.
xrmp vcc lat_p vss rppd w=2u l=0.7u               $ 125 ohm, 0.2 V at 1.6 mA
xrmn vcc lat_n vss rppd w=2u l=0.7u
xqmtp lat_n sum_p mtrack vss npn13G2 Nx=1
xqmtn lat_p sum_n mtrack vss npn13G2 Nx=1
xqnp lat_p sum_p sum_p vss npn13G2 Nx=1
xqnn lat_n sum_n sum_n vss npn13G2 Nx=1
xqmhp lat_n lat_p mhold vss npn13G2 Nx=2          $ lower rb, faster regeneration
xqmhn lat_p lat_n mhold vss npn13G2 Nx=2
xqmct mtrack ckl_n mtail vss npn13G2 Nx=1
xqmch mhold ckl_p mtail vss npn13G2 Nx=1
xqmt mtail vbn emt vss npn13G2 Nx=1 m=16          $ 1.6 mA, tracking speed at slow
xrmt emt vss vss rppd w=1u l=5.5u m=16

* SLAVE LATCH
* xqnsp and xqnsn cancel the track pair's Cbc in the same way, so q does not kick the master
* while it regenerates.
xrsqp vcc q_p vss rppd w=1u l=1.28u               $ 400 ohm, 0.2 V at 0.5 mA
xrsqn vcc q_n vss rppd w=1u l=1.28u
xqstp q_n lat_p strack vss npn13G2 Nx=1
xqstn q_p lat_n strack vss npn13G2 Nx=1
xqnsp q_p lat_p lat_p vss npn13G2 Nx=1
xqnsn q_n lat_n lat_n vss npn13G2 Nx=1
xqshp q_n q_p shold vss npn13G2 Nx=1
xqshn q_p q_n shold vss npn13G2 Nx=1
xqsct strack ckl_p stail2 vss npn13G2 Nx=1
xqsch shold ckl_n stail2 vss npn13G2 Nx=1
xqsl stail2 vbn esl vss npn13G2 Nx=1 m=5          $ 0.5 mA
xrsl esl vss vss rppd w=1u l=5.5u m=5

* WIRE LOADS
cw_lat_p lat_p vss 10f                            $ to the other sampler and mux21
cw_lat_n lat_n vss 10f
cw_q_p q_p vss 15f                                $ route to the demux
cw_q_n q_n vss 15f
cw_ck_p ck_p vss 10f                              $ branch of the ckd tree
cw_ck_n ck_n vss 10f
cw_in_p in_p vss 6f                               $ short branch from the postamp
cw_in_n in_n vss 6f
cw_ih1 ih1 vss 10f                                $ route from idac6
.ends sampler
