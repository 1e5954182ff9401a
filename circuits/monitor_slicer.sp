.subckt monitor_slicer in_p in_n ck_p ck_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc vss

* CLOCK FOLLOWERS
xqfp vcc ck_p cke_p vss npn13G2 Nx=1
xqfn vcc ck_n cke_n vss npn13G2 Nx=1
xrsp cke_p ckl_p vss rppd w=1u l=1.67u            $ 500 ohm, as in the sampler
xrsn cke_n ckl_n vss rppd w=1u l=1.67u
xrcp ckl_p csp vss rppd w=1u l=3.62u              $ 1 kohm
xrcn ckl_n csn vss rppd w=1u l=3.62u
xqsp csp vbn esp vss npn13G2 Nx=1 m=3             $ 0.3 mA follower sink
xrep esp vss vss rppd w=1u l=5.5u m=3
xqsn csn vbn esn vss npn13G2 Nx=1 m=3
xren esn vss vss rppd w=1u l=5.5u m=3

* SUMMER
* The offset DAC sinks its current at the emitters, so the input-referred step is exactly
* 2 x I_unit x R_E and tracks the bias's rppd reference. Full scale is 0.32 mA, about a quarter of
* the tail.
xrlp vcc tap_p vss rppd w=2u l=1.43u              $ 400 ohm in all, gain near 1
xrlq tap_p sum_p vss rppd w=2u l=1.12u
xrln vcc tap_n vss rppd w=2u l=1.43u
xrlo tap_n sum_n vss rppd w=2u l=1.12u
xqip sum_n in_p ioffs_p vss npn13G2 Nx=1
xqin sum_p in_n ioffs_n vss npn13G2 Nx=1
xrdp ioffs_p stail vss rppd w=2u l=2.45u          $ 352 ohm, 3.5 mV per code with 5 uA units
xrdn ioffs_n stail vss rppd w=2u l=2.45u
xqst stail vbn est vss npn13G2 Nx=1 m=12          $ 1.2 mA summer tail
xrst est vss vss rppd w=1u l=5.5u m=12

* H1 TAP
* The summer's input-referred weight per tap current is 1.8 times the sampler's, so the tap
* drives a point 220 ohm down the 400 ohm load, and the same h1 code gives the same step.
xqhp tap_p fb_p hcom vss npn13G2 Nx=1
xqhn tap_n fb_n hcom vss npn13G2 Nx=1
xqhc hcom hbase ih1 vss npn13G2 Nx=1
xrhb vcc hbase vss rppd w=1u l=30.8u              $ 8 kohm, base 0.8 V below vcc
xrhd hbase hsink vss rppd w=1u l=23u              $ 6 kohm
xqhb hsink vbn ehb vss npn13G2 Nx=1               $ 0.1 mA
xrhe ehb vss vss rppd w=1u l=5.5u

* MASTER LATCH
xrmp vcc lat_p vss rppd w=2u l=2.31u              $ 333 ohm, 0.2 V at 0.6 mA
xrmn vcc lat_n vss rppd w=2u l=2.31u
xqmtp lat_n sum_p mtrack vss npn13G2 Nx=1
xqmtn lat_p sum_n mtrack vss npn13G2 Nx=1
xqmhp lat_n lat_p mhold vss npn13G2 Nx=2
xqmhn lat_p lat_n mhold vss npn13G2 Nx=2
xqmct mtrack ckl_n mtail vss npn13G2 Nx=1
xqmch mhold ckl_p mtail vss npn13G2 Nx=1
xqmt mtail vbn emt vss npn13G2 Nx=1 m=6           $ 0.6 mA, the slave is its only load
xrmt emt vss vss rppd w=1u l=5.5u m=6

* SLAVE LATCH
xrsqp vcc q_p vss rppd w=1u l=1.67u               $ 500 ohm, 0.2 V at 0.4 mA
xrsqn vcc q_n vss rppd w=1u l=1.67u
xqstp q_n lat_p strack vss npn13G2 Nx=1
xqstn q_p lat_n strack vss npn13G2 Nx=1
xqshp q_n q_p shold vss npn13G2 Nx=1
xqshn q_p q_n shold vss npn13G2 Nx=1
xqsct strack ckl_p stail2 vss npn13G2 Nx=1
xqsch shold ckl_n stail2 vss npn13G2 Nx=1
xqsl stail2 vbn esl vss npn13G2 Nx=1 m=4          $ 0.4 mA
xrsl esl vss vss rppd w=1u l=5.5u m=4

* KICKBACK NEUTRALISERS
* When the slave starts to track, q swings back through the track pair's Cbc into lat and pushes
* the new decision toward the last one, about 4 mV of input hysteresis with a static input. A
* base-emitter shorted dummy from each lat to the q of its own side cancels the kick. At twice the
* device it also cancels the master's own memory. What is left is a 0.7 mV window at typical and
* 2 mV at slow, and at fast a 2 mV band in which the decisions alternate.
xqkp q_p lat_p lat_p vss npn13G2 Nx=1 m=2
xqkn q_n lat_n lat_n vss npn13G2 Nx=1 m=2

* WIRE LOADS
cw_q_p q_p vss 15f                                $ route to mon_capture
cw_q_n q_n vss 15f
cw_ck_p ck_p vss 10f                              $ scan clock branch
cw_ck_n ck_n vss 10f
cw_in_p in_p vss 6f                               $ branch from the postamp
cw_in_n in_n vss 6f
cw_fb_p fb_p vss 10f                              $ from the odd sampler's master latch
cw_fb_n fb_n vss 10f
cw_ioffs_p ioffs_p vss 5f                         $ from offset_dac
cw_ioffs_n ioffs_n vss 5f
cw_ih1 ih1 vss 10f                                $ route from idac6
.ends monitor_slicer
