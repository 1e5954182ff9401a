.subckt monitor_slicer in_p in_n ck_p ck_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc vss

* CLOCK FOLLOWERS
* The clock drive copies the sampler's, with the clock pairs on the follower emitters and no
* series resistor, so the two slicers see the same edges.
xqfp vcc ck_p ckl_p vss npn13G2 Nx=1
xqfn vcc ck_n ckl_n vss npn13G2 Nx=1
xrcp ckl_p csp vss rppd w=1u l=8.44u              $ 2.25 kohm, sink Vce under 1.3 V at fast
xrcn ckl_n csn vss rppd w=1u l=8.44u
xqsp csp vbn esp vss npn13G2 Nx=1 m=2             $ 0.2 mA follower sink
xrep esp vss vss rppd w=1u l=5.5u m=2
xqsn csn vbn esn vss npn13G2 Nx=1 m=2
xren esn vss vss rppd w=1u l=5.5u m=2

* SUMMER
* The offset DAC sinks its current at the emitters, so the input-referred step is exactly
* 2 x I_unit x R_E and tracks the bias's rppd reference. Full scale is 0.32 mA, about a quarter of
* the tail.
xrlp vcc tap_p vss rppd w=2u l=1.045u             $ 400 ohm in all, gain near 1
xrlq tap_p sum_p vss rppd w=2u l=1.51u
xrln vcc tap_n vss rppd w=2u l=1.045u
xrlo tap_n sum_n vss rppd w=2u l=1.51u
xqip sum_n in_p ioffs_p vss npn13G2 Nx=1
xqin sum_p in_n ioffs_n vss npn13G2 Nx=1
xrdp ioffs_p stail vss rppd w=2u l=2.45u          $ 352 ohm, 3.5 mV per code with 5 uA units
xrdn ioffs_n stail vss rppd w=2u l=2.45u
xqst stail vbn est vss npn13G2 Nx=1 m=12          $ 1.2 mA summer tail
xrst est vss vss rppd w=1u l=5.5u m=12

* H1 TAP
* The sampler's tap, its cascode, base cap and bias unchanged. The degeneration stays at 352 ohm
* for the offset DAC, which puts the summer's gain near 1 against the sampler's 1.7, so the tap
* drives a point 170 ohm down the 400 ohm load, and the same h1 code gives the same step to
* within 3 % at every corner.
xqhp tap_p fb_p hcom vss npn13G2 Nx=1
xqhn tap_n fb_n hcom vss npn13G2 Nx=1
xqhc hcom hbase ih1 vss npn13G2 Nx=1
xrhb vcc hbase vss rppd w=1u l=55.1u              $ 14.3 kohm, base 0.8 V below vcc
xchb vcc hbase cap_cmim w=10u l=10u               $ about 150 fF, holds the base against hcom
xrhd hbase hsink vss rppd w=1u l=41.2u            $ 10.7 kohm, sink Vce under 1.3 V at fast
xqhb hsink vbn ehb vss npn13G2 Nx=1               $ half unit, 50 uA
xrhe ehb vss vss rppd w=1u l=11.27u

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
* device it also cancels the master's own memory. On the trim bench's 0.375 mV ramp steps what is
* left is 1.5 mV of hysteresis at slow, none at typical, and at fast one or two decisions that
* alternate at each crossing.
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
