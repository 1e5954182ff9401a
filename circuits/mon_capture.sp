.subckt mon_capture q_p q_n cks_p cks_n ck1_p ck1_n mon_p mon_n vbn vcc vss

* SCAN CLOCK FOLLOWERS
xqfsp vcc cks_p fsp vss npn13G2 Nx=1
xqfsn vcc cks_n fsn vss npn13G2 Nx=1
xqssp fsp vbn essp vss npn13G2 Nx=1 m=2           $ 0.2 mA, four clock bases at 8 GHz
xressp essp vss vss rppd w=1u l=5.5u m=2
xqssn fsn vbn essn vss npn13G2 Nx=1 m=2
xressn essn vss vss rppd w=1u l=5.5u m=2

* DIVIDE BY TWO
* Masters track while cks is high and slaves while it is low, so h toggles on the falling
* edge of cks, half a period after the monitor's slave has taken its new decision.
* It has no reset, because the divider keeps its retimed reset pulse inside. The power-up
* therefore sets which of two successive decisions the word capture holds.
xqdmp mn hn trm vss npn13G2 Nx=1
xqdmn mp hp trm vss npn13G2 Nx=1
xqhmp mn mp hom vss npn13G2 Nx=1
xqhmn mp mn hom vss npn13G2 Nx=1
xqcmt trm fsp tam vss npn13G2 Nx=1
xqcmh hom fsn tam vss npn13G2 Nx=1
xrlmp mp vcc vss rppd w=1u l=5.6u               $ 1.5 kohm, 0.3 V at 0.2 mA
xrlmn mn vcc vss rppd w=1u l=5.6u
xqtm tam vbn etm vss npn13G2 Nx=1 m=2
xrtm etm vss vss rppd w=1u l=5.5u m=2
xqdsp hn mp trs vss npn13G2 Nx=1
xqdsn hp mn trs vss npn13G2 Nx=1
xqhsp hn hp hos vss npn13G2 Nx=1
xqhsn hp hn hos vss npn13G2 Nx=1
xqcst trs fsn tas vss npn13G2 Nx=1
xqcsh hos fsp tas vss npn13G2 Nx=1
xrlsp hp vcc vss rppd w=1u l=5.6u
xrlsn hn vcc vss rppd w=1u l=5.6u
xqts tas vbn ets vss npn13G2 Nx=1 m=2
xrts ets vss vss rppd w=1u l=5.5u m=2

* HALF-RATE FOLLOWERS
xqfhp vcc hp fhp vss npn13G2 Nx=1
xqfhn vcc hn fhn vss npn13G2 Nx=1
xqshp fhp vbn eshp vss npn13G2 Nx=1             $ 0.1 mA, four clock bases at 4 GHz
xreshp eshp vss vss rppd w=1u l=5.5u
xqshn fhn vbn eshn vss npn13G2 Nx=1
xreshn eshn vss vss rppd w=1u l=5.5u

* ONE BRANCH OF THE 1:2
* Only the branch that the word capture reads is built. It takes q on the rising edge of h,
* so each held decision lasts 250 ps.
xqdap an q_p tra vss npn13G2 Nx=1
xqdan ap q_n tra vss npn13G2 Nx=1
xqhap an ap hoa vss npn13G2 Nx=1
xqhan ap an hoa vss npn13G2 Nx=1
xqcat tra fhn taa vss npn13G2 Nx=1
xqcah hoa fhp taa vss npn13G2 Nx=1
xrlap ap vcc vss rppd w=1u l=5.6u
xrlan an vcc vss rppd w=1u l=5.6u
xqta taa vbn eta vss npn13G2 Nx=1 m=2
xrta eta vss vss rppd w=1u l=5.5u m=2
xqdbp bn ap trb vss npn13G2 Nx=1
xqdbn bp an trb vss npn13G2 Nx=1
xqhbp bn bp hob vss npn13G2 Nx=1
xqhbn bp bn hob vss npn13G2 Nx=1
xqcbt trb fhp tab vss npn13G2 Nx=1
xqcbh hob fhn tab vss npn13G2 Nx=1
xrlbp bp vcc vss rppd w=1u l=11.5u              $ 3 kohm, 0.3 V at 0.1 mA
xrlbn bn vcc vss rppd w=1u l=11.5u
xqtb tab vbn etb vss npn13G2 Nx=1
xrtb etb vss vss rppd w=1u l=5.5u

* WORD CLOCK FOLLOWERS
* Each follower reaches the capture clock pairs through an RC of about 70 ps. It moves the
* capture edge to the middle of the held decision's window over the scan range and corners.
xqf1p vcc ck1_p e1p vss npn13G2 Nx=1
xqf1n vcc ck1_n e1n vss npn13G2 Nx=1
xqs1p e1p vbn es1p vss npn13G2 Nx=1             $ about 50 uA at 1 GHz
xres1p es1p vss vss rppd w=1u l=12.3u
xqs1n e1n vbn es1n vss npn13G2 Nx=1
xres1n es1n vss vss rppd w=1u l=12.3u
xrd1p e1p f1p vss rppd w=0.5u l=14u             $ 7 kohm
xrd1n e1n f1n vss rppd w=0.5u l=14u
xcd1p f1p vss cap_cmim w=1.9u l=1.9u            $ 6 fF beside the two clock bases
xcd1n f1n vss cap_cmim w=1.9u l=1.9u

* CAPTURE ON CK1
* The master holds on the rising edge of ck1, so mon changes once per ck1 period.
xqdcp cn bp trc vss npn13G2 Nx=1
xqdcn cp bn trc vss npn13G2 Nx=1
xqhcp cn cp hoc vss npn13G2 Nx=1
xqhcn cp cn hoc vss npn13G2 Nx=1
xqcct trc f1n tac vss npn13G2 Nx=1
xqcch hoc f1p tac vss npn13G2 Nx=1
xrlcp cp vcc vss rppd w=1u l=11.5u
xrlcn cn vcc vss rppd w=1u l=11.5u
xqtc tac vbn etc vss npn13G2 Nx=1
xrtc etc vss vss rppd w=1u l=5.5u
xqdop mon_n cp tro vss npn13G2 Nx=1
xqdon mon_p cn tro vss npn13G2 Nx=1
xqhop mon_n mon_p hoo vss npn13G2 Nx=1
xqhon mon_p mon_n hoo vss npn13G2 Nx=1
xqcot tro f1p tao vss npn13G2 Nx=1
xqcoh hoo f1n tao vss npn13G2 Nx=1
xrlop mon_p vcc vss rppd w=2u l=15.2u           $ 2 kohm, 0.2 V at 0.1 mA as a 1 GHz demux line
xrlon mon_n vcc vss rppd w=2u l=15.2u
xqto tao vbn eto vss npn13G2 Nx=1
xrto eto vss vss rppd w=1u l=5.5u

* WIRE LOADS
cw_q_p q_p vss 5f                                 $ short hop from the monitor
cw_q_n q_n vss 5f
cw_ck1_p ck1_p vss 15f                            $ branch of the ck1 spine
cw_ck1_n ck1_n vss 15f
cw_mon_p mon_p vss 15f                            $ route to cml2cmos
cw_mon_n mon_n vss 15f
.ends mon_capture
