.subckt divider ck_p ck_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc vss

* REQUEST EDGE
* Only the rising edge of rst_div makes a pulse, so a request held high never keeps the clocks stopped.
* The pulse lasts two delay gates (about 0.6 ns); the flip-flop below retimes both of its edges.
xdelay1 rd1 rst_div vdd vss sg13g2_dlygate4sd3_1
xdelay2 rd2 rd1 vdd vss sg13g2_dlygate4sd3_1
xedge pulse rd2 rst_div vdd vss sg13g2_nor2b_1
xinv pulse_n pulse vdd vss sg13g2_inv_1

* LEVEL SHIFT TO CML
xqsp req_n vbn sep vss npn13G2 Nx=1
xrsp sep swp vss rppd w=1u l=12.7u
xmsp swp pulse vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6   $ 50 uA switched tail
xqsn req_p vbn sen vss npn13G2 Nx=1
xrsn sen swn vss rppd w=1u l=12.7u
xmsn swn pulse_n vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6
xrreqp req_p vcc vss rppd w=1u l=23.28u         $ 6 kohm, 0.3 V, one pair of bases
xrreqn req_n vcc vss rppd w=1u l=23.28u

* CLOCK FOLLOWERS
* Each clock input is shifted one Vbe plus 0.15 V, so the reset level clears both clock levels by 0.15 V.
* A cap across each shift resistor carries the edges past it, so followers of 0.1 mA at 8 GHz and
* 50 uA below are enough.
xqf8p vcc ck_p fe8p vss npn13G2 Nx=1
xrd8p fe8p c8p vss rppd w=1u l=5.61u            $ 0.15 V drop at 0.1 mA
xcb8p fe8p c8p cap_cmim w=5u l=5u               $ about 37 fF
xqtf8p c8p vbn etf8p vss npn13G2 Nx=1
xrtf8p etf8p vss vss rppd w=1u l=5.5u
xqf8n vcc ck_n fe8n vss npn13G2 Nx=1
xrd8n fe8n c8n vss rppd w=1u l=5.61u
xcb8n fe8n c8n cap_cmim w=5u l=5u
xqtf8n c8n vbn etf8n vss npn13G2 Nx=1
xrtf8n etf8n vss vss rppd w=1u l=5.5u
xqf4p vcc ck4_p fe4p vss npn13G2 Nx=1
xrd4p fe4p c4p vss rppd w=1u l=11.5u            $ 0.15 V drop at 50 uA
xcb4p fe4p c4p cap_cmim w=5u l=5u
xqtf4p c4p vbn etf4p vss npn13G2 Nx=1
xrtf4p etf4p vss vss rppd w=1u l=12.7u          $ 50 uA, two clock pairs at 4 GHz
xqf4n vcc ck4_n fe4n vss npn13G2 Nx=1
xrd4n fe4n c4n vss rppd w=1u l=11.5u
xcb4n fe4n c4n cap_cmim w=5u l=5u
xqtf4n c4n vbn etf4n vss npn13G2 Nx=1
xrtf4n etf4n vss vss rppd w=1u l=12.7u
xqf2p vcc ck2_p fe2p vss npn13G2 Nx=1
xrd2p fe2p c2p vss rppd w=1u l=11.5u
xcb2p fe2p c2p cap_cmim w=5u l=5u
xqtf2p c2p vbn etf2p vss npn13G2 Nx=1
xrtf2p etf2p vss vss rppd w=1u l=12.7u
xqf2n vcc ck2_n fe2n vss npn13G2 Nx=1
xrd2n fe2n c2n vss rppd w=1u l=11.5u
xcb2n fe2n c2n cap_cmim w=5u l=5u
xqtf2n c2n vbn etf2n vss npn13G2 Nx=1
xrtf2n etf2n vss vss rppd w=1u l=12.7u

* RELEASE FLIP-FLOP
* Both reset edges follow ck falling. The release lands while ck is low, with stage 1's slave
* transparent on the forced state, so the first toggle is always on the second falling edge after it.
xqdamp amn req_p tram vss npn13G2 Nx=1
xqdamn amp req_n tram vss npn13G2 Nx=1
xqhamp amn amp hoam vss npn13G2 Nx=1
xqhamn amp amn hoam vss npn13G2 Nx=1
xqcamt tram c8p taam vss npn13G2 Nx=1
xqcamh hoam c8n taam vss npn13G2 Nx=1
xrlamp amp vcc vss rppd w=1u l=11.5u
xrlamn amn vcc vss rppd w=1u l=11.5u
xqtam taam vbn etam vss npn13G2 Nx=1
xrtam etam vss vss rppd w=1u l=5.5u
xqdasp asn amp tras vss npn13G2 Nx=1
xqdasn asp amn tras vss npn13G2 Nx=1
xqhasp asn asp hoas vss npn13G2 Nx=1
xqhasn asp asn hoas vss npn13G2 Nx=1
xqcast tras c8n taas vss npn13G2 Nx=1
xqcash hoas c8p taas vss npn13G2 Nx=1
xrlasp asp vcc vss rppd w=1u l=11.5u            $ 0.6 V swing for the reset level at 0.2 mA
xrlasn asn vcc vss rppd w=1u l=11.5u
xqtas taas vbn etas vss npn13G2 Nx=1 m=2
xrtas etas vss vss rppd w=1u l=5.5u m=2
xqfr vcc asp rst_e vss npn13G2 Nx=1
xqtfr rst_e vbn etfr vss npn13G2 Nx=1 m=2       $ 0.2 mA into six reset bases
xrtfr etfr vss vss rppd w=1u l=5.5u m=2

* Every latch below has a reset transistor beside its clock pair. During reset rst_e sits 0.15 V
* above the high clock level, takes the tail and pulls the p output low; otherwise it sits 0.15 V
* below the low clock level. Masters track while their clock is high and slaves while it is low,
* so each stage toggles on the falling edge of its clock.

* STAGE 1
xqd1mp m1n ck4_n tr1m vss npn13G2 Nx=1
xqd1mn m1p ck4_p tr1m vss npn13G2 Nx=1
xqh1mp m1n m1p ho1m vss npn13G2 Nx=1
xqh1mn m1p m1n ho1m vss npn13G2 Nx=1
xqc1mt tr1m c8p ta1m vss npn13G2 Nx=1
xqc1mh ho1m c8n ta1m vss npn13G2 Nx=1
xqr1m m1p rst_e ta1m vss npn13G2 Nx=1
xrl1mp m1p vcc vss rppd w=1u l=7.57u            $ 2 kohm, 0.3 V at 0.15 mA
xrl1mn m1n vcc vss rppd w=1u l=7.57u
xqt1m ta1m vbn et1m vss npn13G2 Nx=1 m=3
xrt1m et1m vss vss rppd w=1u l=12.7u m=3
xqd1sp ck4_n m1p tr1s vss npn13G2 Nx=1
xqd1sn ck4_p m1n tr1s vss npn13G2 Nx=1
xqh1sp ck4_n ck4_p ho1s vss npn13G2 Nx=1
xqh1sn ck4_p ck4_n ho1s vss npn13G2 Nx=1
xqc1st tr1s c8n ta1s vss npn13G2 Nx=1
xqc1sh ho1s c8p ta1s vss npn13G2 Nx=1
xqr1s ck4_p rst_e ta1s vss npn13G2 Nx=1
xrl1sp ck4_p vcc vss rppd w=1u l=2.34u          $ 667 ohm, 0.3 V at 0.45 mA
xrl1sn ck4_n vcc vss rppd w=1u l=2.34u
xqt1s ta1s vbn et1s vss npn13G2 Nx=1 m=9        $ least that keeps ck4 near 0.55 Vppd at slow
xrt1s et1s vss vss rppd w=1u l=12.7u m=9

* STAGE 2
xqd2mp m2n ck2_n tr2m vss npn13G2 Nx=1
xqd2mn m2p ck2_p tr2m vss npn13G2 Nx=1
xqh2mp m2n m2p ho2m vss npn13G2 Nx=1
xqh2mn m2p m2n ho2m vss npn13G2 Nx=1
xqc2mt tr2m c4p ta2m vss npn13G2 Nx=1
xqc2mh ho2m c4n ta2m vss npn13G2 Nx=1
xqr2m m2p rst_e ta2m vss npn13G2 Nx=1
xrl2mp m2p vcc vss rppd w=1u l=11.5u
xrl2mn m2n vcc vss rppd w=1u l=11.5u
xqt2m ta2m vbn et2m vss npn13G2 Nx=1            $ 0.1 mA, at 50 uA m2 reaches only 0.34 Vppd at slow
xrt2m et2m vss vss rppd w=1u l=5.5u
xqd2sp ck2_n m2p tr2s vss npn13G2 Nx=1
xqd2sn ck2_p m2n tr2s vss npn13G2 Nx=1
xqh2sp ck2_n ck2_p ho2s vss npn13G2 Nx=1
xqh2sn ck2_p ck2_n ho2s vss npn13G2 Nx=1
xqc2st tr2s c4n ta2s vss npn13G2 Nx=1
xqc2sh ho2s c4p ta2s vss npn13G2 Nx=1
xqr2s ck2_p rst_e ta2s vss npn13G2 Nx=1
xrl2sp ck2_p vcc vss rppd w=1u l=3.08u          $ 857 ohm, 0.3 V at 0.35 mA
xrl2sn ck2_n vcc vss rppd w=1u l=3.08u
xqt2s ta2s vbn et2s vss npn13G2 Nx=1 m=7        $ four demux12 cells; at 0.3 mA ck2 drops 10 % at slow
xrt2s et2s vss vss rppd w=1u l=12.7u m=7

* STAGE 3
xqd3mp m3n ck1_n tr3m vss npn13G2 Nx=1
xqd3mn m3p ck1_p tr3m vss npn13G2 Nx=1
xqh3mp m3n m3p ho3m vss npn13G2 Nx=1
xqh3mn m3p m3n ho3m vss npn13G2 Nx=1
xqc3mt tr3m c2p ta3m vss npn13G2 Nx=1
xqc3mh ho3m c2n ta3m vss npn13G2 Nx=1
xqr3m m3p rst_e ta3m vss npn13G2 Nx=1
xrl3mp m3p vcc vss rppd w=1u l=23.28u           $ 6 kohm, 0.3 V at 50 uA
xrl3mn m3n vcc vss rppd w=1u l=23.28u
xqt3m ta3m vbn et3m vss npn13G2 Nx=1
xrt3m et3m vss vss rppd w=1u l=12.7u
xqd3sp ck1_n m3p tr3s vss npn13G2 Nx=1
xqd3sn ck1_p m3n tr3s vss npn13G2 Nx=1
xqh3sp ck1_n ck1_p ho3s vss npn13G2 Nx=1
xqh3sn ck1_p ck1_n ho3s vss npn13G2 Nx=1
xqc3st tr3s c2n ta3s vss npn13G2 Nx=1
xqc3sh ho3s c2p ta3s vss npn13G2 Nx=1
xqr3s ck1_p rst_e ta3s vss npn13G2 Nx=1
xrl3sp ck1_p vcc vss rppd w=1u l=3.64u          $ 1 kohm, 0.3 V at 0.3 mA
xrl3sn ck1_n vcc vss rppd w=1u l=3.64u
xqt3s ta3s vbn et3s vss npn13G2 Nx=1 m=3        $ drives nine cells
xrt3s et3s vss vss rppd w=1u l=5.5u m=3

* OUTPUT ROUTES
cw_ck4_p ck4_p vss 10f                            $ to two demux12 cells
cw_ck4_n ck4_n vss 10f
cw_ck2_p ck2_p vss 15f                            $ to four demux12 cells
cw_ck2_n ck2_n vss 15f
cw_ck1_p ck1_p vss 25f                            $ to eight demux12 cells and cml2cmos
cw_ck1_n ck1_n vss 25f
.ends
