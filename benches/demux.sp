demux testbench: PRBS7 at 16 Gb/s through the demux on divider clocks, to 16 cml2cmos lines

* SUPPLIES
* Every source starts from zero and the supplies ramp over 5 ns, so no operating point is solved.
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})
vsense_demux vcc vcc_demux 0
vsense_divider vcc vcc_divider 0
vsense_divider_cmos vdd vdd_divider 0
vsense_shift vcc vcc_shift 0
vsense_cmos vdd vdd_shift 0

* BIAS
* The reference current is a large voltage over an rppd, so every tail tracks 1/R at each corner
* as the bias block makes it. The buffer, its 250 ohm and the 5 pF stand for the bias block's vbn
* follower and decoupling, so the tails' base charge ripples vbn as it does in the lane.
vbandgap bandgap 0 10
xrref bandgap vref 0 rppd w=1u l=349u
xqref vref vref eref 0 npn13G2 Nx=1
xrunit eref 0 0 rppd w=1u l=5.5u
bvbn vbn_buffer 0 v = v(vref) * (time < 5n ? time / 5n : 1)
rvbn vbn_buffer vbn 250
cvbn vbn 0 5p

* CLOCK
* ckd as data_delay's output stage drives it, 0.55 V a side from 250 ohm, rising at 125 ps + k x 125 ps
* at the source. The capacitors stand for the sampler and mux21 clock pins on the same spine.
vckd_p ckd_src_p vcc pulse(-0.55 0 115p 20p 20p 42.5p 125p)
vckd_n ckd_src_n vcc pulse(0 -0.55 115p 20p 20p 42.5p 125p)
rckd_p ckd_src_p ckd_p 250
rckd_n ckd_src_n ckd_n 250
cckd_p ckd_p 0 40f
cckd_n ckd_n 0 40f
vrst rst_div 0 0
xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd_divider vcc_divider 0 divider

* DECISIONS
* PRBS7 at 16 Gb/s from 6 ns, bit 2n on qe and bit 2n+1 on qo, as the sampler slave latches give
* them: 0.2 V a side from 400 ohm, crossing about 24 ps after ckd (the sampler's clock to q at
* typical, 21 ps at fast and 29 ps at slow). qe follows ckd rising and qo ckd falling.
vqe_p qe_src_p vcc pwl(
+ 0p -0.2 6391p -0.2 6411p 0 6516p 0 6536p -0.2 6766p -0.2 6786p 0 6891p 0
+ 6911p -0.2 7141p -0.2 7161p 0 7391p 0 7411p -0.2 7516p -0.2 7536p 0 7766p 0
+ 7786p -0.2 7891p -0.2 7911p 0 8016p 0 8036p -0.2 8141p -0.2 8161p 0 8391p 0
+ 8411p -0.2 8516p -0.2 8536p 0 9016p 0 9036p -0.2 9141p -0.2 9161p 0 9391p 0
+ 9411p -0.2 9766p -0.2 9786p 0 10016p 0 10036p -0.2 10141p -0.2 10161p 0 10266p 0
+ 10286p -0.2 10516p -0.2 10536p 0 10641p 0 10661p -0.2 10766p -0.2 10786p 0 11141p 0
+ 11161p -0.2 11266p -0.2 11286p 0 11641p 0 11661p -0.2 11891p -0.2 11911p 0 12141p 0
+ 12161p -0.2 12391p -0.2 12411p 0 12516p 0 12536p -0.2 12641p -0.2 12661p 0 12766p 0
+ 12786p -0.2 12891p -0.2 12911p 0 13016p 0 13036p -0.2 13141p -0.2 13161p 0 14016p 0
+ 14036p -0.2 14766p -0.2 14786p 0 14891p 0 14911p -0.2 15516p -0.2 15536p 0 15766p 0
+ 15786p -0.2 16266p -0.2 16286p 0 16391p 0 16411p -0.2 16516p -0.2 16536p 0 16641p 0
+ 16661p -0.2 17016p -0.2 17036p 0 17516p 0 17536p -0.2 17766p -0.2 17786p 0 17891p 0
+ 17911p -0.2 18266p -0.2 18286p 0 18391p 0 18411p -0.2 18516p -0.2 18536p 0 18766p 0
+ 18786p -0.2 19016p -0.2 19036p 0 19391p 0 19411p -0.2 19516p -0.2 19536p 0 19641p 0
+ 19661p -0.2 19766p -0.2 19786p 0 19891p 0 19911p -0.2 20141p -0.2 20161p 0 20766p 0
+ 20786p -0.2 20891p -0.2 20911p 0 21016p 0 21036p -0.2 21516p -0.2 21536p 0 21891p 0
+ 21911p -0.2 22266p -0.2 22286p 0 22391p 0 22411p -0.2 22641p -0.2 22661p 0 22766p 0
+ 22786p -0.2 23016p -0.2 23036p 0 23266p 0 23286p -0.2 23391p -0.2 23411p 0 23641p 0
+ 23661p -0.2 23766p -0.2 23786p 0 23891p 0 23911p -0.2 24016p -0.2 24036p 0 24266p 0
+ 24286p -0.2 24391p -0.2 24411p 0 24891p 0 24911p -0.2 25016p -0.2 25036p 0 25266p 0
+ 25286p -0.2 25641p -0.2 25661p 0 25891p 0 25911p -0.2 26016p -0.2 26036p 0 26141p 0
+ 26161p -0.2 26391p -0.2 26411p 0 26516p 0 26536p -0.2 26641p -0.2 26661p 0 27016p 0
+ 27036p -0.2 27141p -0.2 27161p 0 27516p 0 27536p -0.2 27766p -0.2 27786p 0 28016p 0
+ 28036p -0.2 28266p -0.2 28286p 0 28391p 0 28411p -0.2 28516p -0.2 28536p 0 28641p 0
+ 28661p -0.2 28766p -0.2 28786p 0 28891p 0 28911p -0.2 29016p -0.2 29036p 0 29891p 0
+ 29911p -0.2
+ )
vqe_n qe_src_n vcc pwl(
+ 0p 0 6391p 0 6411p -0.2 6516p -0.2 6536p 0 6766p 0 6786p -0.2 6891p -0.2
+ 6911p 0 7141p 0 7161p -0.2 7391p -0.2 7411p 0 7516p 0 7536p -0.2 7766p -0.2
+ 7786p 0 7891p 0 7911p -0.2 8016p -0.2 8036p 0 8141p 0 8161p -0.2 8391p -0.2
+ 8411p 0 8516p 0 8536p -0.2 9016p -0.2 9036p 0 9141p 0 9161p -0.2 9391p -0.2
+ 9411p 0 9766p 0 9786p -0.2 10016p -0.2 10036p 0 10141p 0 10161p -0.2 10266p -0.2
+ 10286p 0 10516p 0 10536p -0.2 10641p -0.2 10661p 0 10766p 0 10786p -0.2 11141p -0.2
+ 11161p 0 11266p 0 11286p -0.2 11641p -0.2 11661p 0 11891p 0 11911p -0.2 12141p -0.2
+ 12161p 0 12391p 0 12411p -0.2 12516p -0.2 12536p 0 12641p 0 12661p -0.2 12766p -0.2
+ 12786p 0 12891p 0 12911p -0.2 13016p -0.2 13036p 0 13141p 0 13161p -0.2 14016p -0.2
+ 14036p 0 14766p 0 14786p -0.2 14891p -0.2 14911p 0 15516p 0 15536p -0.2 15766p -0.2
+ 15786p 0 16266p 0 16286p -0.2 16391p -0.2 16411p 0 16516p 0 16536p -0.2 16641p -0.2
+ 16661p 0 17016p 0 17036p -0.2 17516p -0.2 17536p 0 17766p 0 17786p -0.2 17891p -0.2
+ 17911p 0 18266p 0 18286p -0.2 18391p -0.2 18411p 0 18516p 0 18536p -0.2 18766p -0.2
+ 18786p 0 19016p 0 19036p -0.2 19391p -0.2 19411p 0 19516p 0 19536p -0.2 19641p -0.2
+ 19661p 0 19766p 0 19786p -0.2 19891p -0.2 19911p 0 20141p 0 20161p -0.2 20766p -0.2
+ 20786p 0 20891p 0 20911p -0.2 21016p -0.2 21036p 0 21516p 0 21536p -0.2 21891p -0.2
+ 21911p 0 22266p 0 22286p -0.2 22391p -0.2 22411p 0 22641p 0 22661p -0.2 22766p -0.2
+ 22786p 0 23016p 0 23036p -0.2 23266p -0.2 23286p 0 23391p 0 23411p -0.2 23641p -0.2
+ 23661p 0 23766p 0 23786p -0.2 23891p -0.2 23911p 0 24016p 0 24036p -0.2 24266p -0.2
+ 24286p 0 24391p 0 24411p -0.2 24891p -0.2 24911p 0 25016p 0 25036p -0.2 25266p -0.2
+ 25286p 0 25641p 0 25661p -0.2 25891p -0.2 25911p 0 26016p 0 26036p -0.2 26141p -0.2
+ 26161p 0 26391p 0 26411p -0.2 26516p -0.2 26536p 0 26641p 0 26661p -0.2 27016p -0.2
+ 27036p 0 27141p 0 27161p -0.2 27516p -0.2 27536p 0 27766p 0 27786p -0.2 28016p -0.2
+ 28036p 0 28266p 0 28286p -0.2 28391p -0.2 28411p 0 28516p 0 28536p -0.2 28641p -0.2
+ 28661p 0 28766p 0 28786p -0.2 28891p -0.2 28911p 0 29016p 0 29036p -0.2 29891p -0.2
+ 29911p 0
+ )
vqo_p qo_src_p vcc pwl(
+ 0p -0.2 6828.5p -0.2 6848.5p 0 6953.5p 0 6973.5p -0.2 7578.5p -0.2 7598.5p 0 7828.5p 0
+ 7848.5p -0.2 8328.5p -0.2 8348.5p 0 8453.5p 0 8473.5p -0.2 8578.5p -0.2 8598.5p 0 8703.5p 0
+ 8723.5p -0.2 9078.5p -0.2 9098.5p 0 9578.5p 0 9598.5p -0.2 9828.5p -0.2 9848.5p 0 9953.5p 0
+ 9973.5p -0.2 10328.5p -0.2 10348.5p 0 10453.5p 0 10473.5p -0.2 10578.5p -0.2 10598.5p 0 10828.5p 0
+ 10848.5p -0.2 11078.5p -0.2 11098.5p 0 11453.5p 0 11473.5p -0.2 11578.5p -0.2 11598.5p 0 11703.5p 0
+ 11723.5p -0.2 11828.5p -0.2 11848.5p 0 11953.5p 0 11973.5p -0.2 12203.5p -0.2 12223.5p 0 12828.5p 0
+ 12848.5p -0.2 12953.5p -0.2 12973.5p 0 13078.5p 0 13098.5p -0.2 13578.5p -0.2 13598.5p 0 13953.5p 0
+ 13973.5p -0.2 14328.5p -0.2 14348.5p 0 14453.5p 0 14473.5p -0.2 14703.5p -0.2 14723.5p 0 14828.5p 0
+ 14848.5p -0.2 15078.5p -0.2 15098.5p 0 15328.5p 0 15348.5p -0.2 15453.5p -0.2 15473.5p 0 15703.5p 0
+ 15723.5p -0.2 15828.5p -0.2 15848.5p 0 15953.5p 0 15973.5p -0.2 16078.5p -0.2 16098.5p 0 16328.5p 0
+ 16348.5p -0.2 16453.5p -0.2 16473.5p 0 16953.5p 0 16973.5p -0.2 17078.5p -0.2 17098.5p 0 17328.5p 0
+ 17348.5p -0.2 17703.5p -0.2 17723.5p 0 17953.5p 0 17973.5p -0.2 18078.5p -0.2 18098.5p 0 18203.5p 0
+ 18223.5p -0.2 18453.5p -0.2 18473.5p 0 18578.5p 0 18598.5p -0.2 18703.5p -0.2 18723.5p 0 19078.5p 0
+ 19098.5p -0.2 19203.5p -0.2 19223.5p 0 19578.5p 0 19598.5p -0.2 19828.5p -0.2 19848.5p 0 20078.5p 0
+ 20098.5p -0.2 20328.5p -0.2 20348.5p 0 20453.5p 0 20473.5p -0.2 20578.5p -0.2 20598.5p 0 20703.5p 0
+ 20723.5p -0.2 20828.5p -0.2 20848.5p 0 20953.5p 0 20973.5p -0.2 21078.5p -0.2 21098.5p 0 21953.5p 0
+ 21973.5p -0.2 22703.5p -0.2 22723.5p 0 22828.5p 0 22848.5p -0.2 23453.5p -0.2 23473.5p 0 23703.5p 0
+ 23723.5p -0.2 24203.5p -0.2 24223.5p 0 24328.5p 0 24348.5p -0.2 24453.5p -0.2 24473.5p 0 24578.5p 0
+ 24598.5p -0.2 24953.5p -0.2 24973.5p 0 25453.5p 0 25473.5p -0.2 25703.5p -0.2 25723.5p 0 25828.5p 0
+ 25848.5p -0.2 26203.5p -0.2 26223.5p 0 26328.5p 0 26348.5p -0.2 26453.5p -0.2 26473.5p 0 26703.5p 0
+ 26723.5p -0.2 26953.5p -0.2 26973.5p 0 27328.5p 0 27348.5p -0.2 27453.5p -0.2 27473.5p 0 27578.5p 0
+ 27598.5p -0.2 27703.5p -0.2 27723.5p 0 27828.5p 0 27848.5p -0.2 28078.5p -0.2 28098.5p 0 28703.5p 0
+ 28723.5p -0.2 28828.5p -0.2 28848.5p 0 28953.5p 0 28973.5p -0.2 29453.5p -0.2 29473.5p 0 29828.5p 0
+ 29848.5p -0.2
+ )
vqo_n qo_src_n vcc pwl(
+ 0p 0 6828.5p 0 6848.5p -0.2 6953.5p -0.2 6973.5p 0 7578.5p 0 7598.5p -0.2 7828.5p -0.2
+ 7848.5p 0 8328.5p 0 8348.5p -0.2 8453.5p -0.2 8473.5p 0 8578.5p 0 8598.5p -0.2 8703.5p -0.2
+ 8723.5p 0 9078.5p 0 9098.5p -0.2 9578.5p -0.2 9598.5p 0 9828.5p 0 9848.5p -0.2 9953.5p -0.2
+ 9973.5p 0 10328.5p 0 10348.5p -0.2 10453.5p -0.2 10473.5p 0 10578.5p 0 10598.5p -0.2 10828.5p -0.2
+ 10848.5p 0 11078.5p 0 11098.5p -0.2 11453.5p -0.2 11473.5p 0 11578.5p 0 11598.5p -0.2 11703.5p -0.2
+ 11723.5p 0 11828.5p 0 11848.5p -0.2 11953.5p -0.2 11973.5p 0 12203.5p 0 12223.5p -0.2 12828.5p -0.2
+ 12848.5p 0 12953.5p 0 12973.5p -0.2 13078.5p -0.2 13098.5p 0 13578.5p 0 13598.5p -0.2 13953.5p -0.2
+ 13973.5p 0 14328.5p 0 14348.5p -0.2 14453.5p -0.2 14473.5p 0 14703.5p 0 14723.5p -0.2 14828.5p -0.2
+ 14848.5p 0 15078.5p 0 15098.5p -0.2 15328.5p -0.2 15348.5p 0 15453.5p 0 15473.5p -0.2 15703.5p -0.2
+ 15723.5p 0 15828.5p 0 15848.5p -0.2 15953.5p -0.2 15973.5p 0 16078.5p 0 16098.5p -0.2 16328.5p -0.2
+ 16348.5p 0 16453.5p 0 16473.5p -0.2 16953.5p -0.2 16973.5p 0 17078.5p 0 17098.5p -0.2 17328.5p -0.2
+ 17348.5p 0 17703.5p 0 17723.5p -0.2 17953.5p -0.2 17973.5p 0 18078.5p 0 18098.5p -0.2 18203.5p -0.2
+ 18223.5p 0 18453.5p 0 18473.5p -0.2 18578.5p -0.2 18598.5p 0 18703.5p 0 18723.5p -0.2 19078.5p -0.2
+ 19098.5p 0 19203.5p 0 19223.5p -0.2 19578.5p -0.2 19598.5p 0 19828.5p 0 19848.5p -0.2 20078.5p -0.2
+ 20098.5p 0 20328.5p 0 20348.5p -0.2 20453.5p -0.2 20473.5p 0 20578.5p 0 20598.5p -0.2 20703.5p -0.2
+ 20723.5p 0 20828.5p 0 20848.5p -0.2 20953.5p -0.2 20973.5p 0 21078.5p 0 21098.5p -0.2 21953.5p -0.2
+ 21973.5p 0 22703.5p 0 22723.5p -0.2 22828.5p -0.2 22848.5p 0 23453.5p 0 23473.5p -0.2 23703.5p -0.2
+ 23723.5p 0 24203.5p 0 24223.5p -0.2 24328.5p -0.2 24348.5p 0 24453.5p 0 24473.5p -0.2 24578.5p -0.2
+ 24598.5p 0 24953.5p 0 24973.5p -0.2 25453.5p -0.2 25473.5p 0 25703.5p 0 25723.5p -0.2 25828.5p -0.2
+ 25848.5p 0 26203.5p 0 26223.5p -0.2 26328.5p -0.2 26348.5p 0 26453.5p 0 26473.5p -0.2 26703.5p -0.2
+ 26723.5p 0 26953.5p 0 26973.5p -0.2 27328.5p -0.2 27348.5p 0 27453.5p 0 27473.5p -0.2 27578.5p -0.2
+ 27598.5p 0 27703.5p 0 27723.5p -0.2 27828.5p -0.2 27848.5p 0 28078.5p 0 28098.5p -0.2 28703.5p -0.2
+ 28723.5p 0 28828.5p 0 28848.5p -0.2 28953.5p -0.2 28973.5p 0 29453.5p 0 29473.5p -0.2 29828.5p -0.2
+ 29848.5p 0
+ )
rqe_p qe_src_p qe_p 400
rqe_n qe_src_n qe_n 400
rqo_p qo_src_p qo_p 400
rqo_n qo_src_n qo_n 400
cqe_p qe_p 0 15f
cqe_n qe_n 0 15f
cqo_p qo_p 0 15f
cqo_n qo_n 0 15f

* DEMUX
xdemux qe_p qe_n qo_p qo_n ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ d8_p d8_n d9_p d9_n d10_p d10_n d11_p d11_n d12_p d12_n d13_p d13_n d14_p d14_n d15_p d15_n
+ vbn vcc_demux 0 demux

* CML TO CMOS
xline0 d0_p d0_n line0 vbn vcc_shift vdd_shift 0 cml2cmos
xline1 d1_p d1_n line1 vbn vcc_shift vdd_shift 0 cml2cmos
xline2 d2_p d2_n line2 vbn vcc_shift vdd_shift 0 cml2cmos
xline3 d3_p d3_n line3 vbn vcc_shift vdd_shift 0 cml2cmos
xline4 d4_p d4_n line4 vbn vcc_shift vdd_shift 0 cml2cmos
xline5 d5_p d5_n line5 vbn vcc_shift vdd_shift 0 cml2cmos
xline6 d6_p d6_n line6 vbn vcc_shift vdd_shift 0 cml2cmos
xline7 d7_p d7_n line7 vbn vcc_shift vdd_shift 0 cml2cmos
xline8 d8_p d8_n line8 vbn vcc_shift vdd_shift 0 cml2cmos
xline9 d9_p d9_n line9 vbn vcc_shift vdd_shift 0 cml2cmos
xline10 d10_p d10_n line10 vbn vcc_shift vdd_shift 0 cml2cmos
xline11 d11_p d11_n line11 vbn vcc_shift vdd_shift 0 cml2cmos
xline12 d12_p d12_n line12 vbn vcc_shift vdd_shift 0 cml2cmos
xline13 d13_p d13_n line13 vbn vcc_shift vdd_shift 0 cml2cmos
xline14 d14_p d14_n line14 vbn vcc_shift vdd_shift 0 cml2cmos
xline15 d15_p d15_n line15 vbn vcc_shift vdd_shift 0 cml2cmos
xck1c ck1_p ck1_n ck1c vbn vcc_shift vdd_shift 0 cml2cmos

* TREE INPUTS
* Each line drives the gates of a tree sampler's first stage, and ck1c the clock gates of the
* sixteen samplers and the tree clock's first inverter.
xload0_n load0 line0 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload0_p load0 line0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload1_n load1 line1 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload1_p load1 line1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload2_n load2 line2 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload2_p load2 line2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload3_n load3 line3 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload3_p load3 line3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload4_n load4 line4 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload4_p load4 line4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload5_n load5 line5 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload5_p load5 line5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload6_n load6 line6 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload6_p load6 line6 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload7_n load7 line7 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload7_p load7 line7 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload8_n load8 line8 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload8_p load8 line8 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload9_n load9 line9 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload9_p load9 line9 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload10_n load10 line10 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload10_p load10 line10 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload11_n load11 line11 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload11_p load11 line11 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload12_n load12 line12 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload12_p load12 line12 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload13_n load13 line13 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload13_p load13 line13 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload14_n load14 line14 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload14_p load14 line14 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload15_n load15 line15 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload15_p load15 line15 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload_ck1_n load_ck1 ck1c 0 0 sg13_lv_nmos w=0.84u l=0.13u m=16 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xload_ck1_p load_ck1 ck1c vdd vdd sg13_lv_pmos w=1.68u l=0.13u m=16 ad=0.571p as=0.571p pd=4.04u ps=4.04u
xload_ck1_inv load_ck1_inv ck1c vdd 0 sg13g2_inv_1

.save v(ckd_p) v(ckd_n) v(ck4_p) v(ck4_n) v(ck2_p) v(ck2_n) v(ck1_p) v(ck1_n) v(ck1c)
.save v(qe_p) v(qe_n) v(qo_p) v(qo_n) v(qe_src_p) v(qe_src_n) v(qo_src_p) v(qo_src_n)
.save i(vsense_demux) i(vsense_divider) i(vsense_divider_cmos) i(vsense_shift) i(vsense_cmos)
.save v(vcc) v(vdd) v(vdd_shift)
.save v(xdemux.odd_p) v(xdemux.odd_n) v(xdemux.e0_p) v(xdemux.e0_n) v(xdemux.e1_p) v(xdemux.e1_n)
.save v(xdemux.o0_p) v(xdemux.o0_n) v(xdemux.o1_p) v(xdemux.o1_n) v(xdemux.e00_p) v(xdemux.e00_n)
.save v(xdemux.e01_p) v(xdemux.e01_n) v(xdemux.e10_p) v(xdemux.e10_n) v(xdemux.e11_p) v(xdemux.e11_n)
.save v(xdemux.o00_p) v(xdemux.o00_n) v(xdemux.o01_p) v(xdemux.o01_n) v(xdemux.o10_p) v(xdemux.o10_n)
.save v(xdemux.o11_p) v(xdemux.o11_n)
.save v(d0_p) v(d0_n) v(d1_p) v(d1_n) v(d2_p) v(d2_n) v(d3_p) v(d3_n) v(d4_p) v(d4_n) v(d5_p) v(d5_n) v(d6_p) v(d6_n) v(d7_p) v(d7_n)
.save v(d8_p) v(d8_n) v(d9_p) v(d9_n) v(d10_p) v(d10_n) v(d11_p) v(d11_n) v(d12_p) v(d12_n) v(d13_p) v(d13_n) v(d14_p) v(d14_n) v(d15_p) v(d15_n)
.save v(line0) v(xline0.amp) v(xline0.common) v(xline0.gate_n) v(xline0.gate_p) v(xline0.mid) v(xline0.mirror)
.save v(line1) v(xline1.amp) v(xline1.common) v(xline1.gate_n) v(xline1.gate_p) v(xline1.mid) v(xline1.mirror)
.save v(line2) v(xline2.amp) v(xline2.common) v(xline2.gate_n) v(xline2.gate_p) v(xline2.mid) v(xline2.mirror)
.save v(line3) v(xline3.amp) v(xline3.common) v(xline3.gate_n) v(xline3.gate_p) v(xline3.mid) v(xline3.mirror)
.save v(line4) v(xline4.amp) v(xline4.common) v(xline4.gate_n) v(xline4.gate_p) v(xline4.mid) v(xline4.mirror)
.save v(line5) v(xline5.amp) v(xline5.common) v(xline5.gate_n) v(xline5.gate_p) v(xline5.mid) v(xline5.mirror)
.save v(line6) v(xline6.amp) v(xline6.common) v(xline6.gate_n) v(xline6.gate_p) v(xline6.mid) v(xline6.mirror)
.save v(line7) v(xline7.amp) v(xline7.common) v(xline7.gate_n) v(xline7.gate_p) v(xline7.mid) v(xline7.mirror)
.save v(line8) v(xline8.amp) v(xline8.common) v(xline8.gate_n) v(xline8.gate_p) v(xline8.mid) v(xline8.mirror)
.save v(line9) v(xline9.amp) v(xline9.common) v(xline9.gate_n) v(xline9.gate_p) v(xline9.mid) v(xline9.mirror)
.save v(line10) v(xline10.amp) v(xline10.common) v(xline10.gate_n) v(xline10.gate_p) v(xline10.mid) v(xline10.mirror)
.save v(line11) v(xline11.amp) v(xline11.common) v(xline11.gate_n) v(xline11.gate_p) v(xline11.mid) v(xline11.mirror)
.save v(line12) v(xline12.amp) v(xline12.common) v(xline12.gate_n) v(xline12.gate_p) v(xline12.mid) v(xline12.mirror)
.save v(line13) v(xline13.amp) v(xline13.common) v(xline13.gate_n) v(xline13.gate_p) v(xline13.mid) v(xline13.mirror)
.save v(line14) v(xline14.amp) v(xline14.common) v(xline14.gate_n) v(xline14.gate_p) v(xline14.mid) v(xline14.mirror)
.save v(line15) v(xline15.amp) v(xline15.common) v(xline15.gate_n) v(xline15.gate_p) v(xline15.mid) v(xline15.mirror)
.save v(ck1c) v(xck1c.amp) v(xck1c.common) v(xck1c.gate_n) v(xck1c.gate_p) v(xck1c.mid) v(xck1c.mirror)

.csparam half={vdd/2}
.csparam vcc_value={vcc}
.csparam vdd_value={vdd}

.control
set num_threads=1
tran 1p 30n 0 2p uic
linearize
let last = length(time) - 1
let prev = last - 1
let tt = time[1,$&last]
let settled = tt gt 10n
let dif_ckd = v(ckd_p) - v(ckd_n)
let dif_ck4 = v(ck4_p) - v(ck4_n)
let dif_ck2 = v(ck2_p) - v(ck2_n)
let dif_ck1 = v(ck1_p) - v(ck1_n)

* DECISION TIMING
* qe against ckd at the demux pins, so the launch above can be checked.
let dif_qe = v(qe_p) - v(qe_n)
let t_ckd = 0
let t_qe = 0
meas tran t_ckd when dif_ckd=0 rise=1 td=10n
meas tran t_qe when dif_qe=0 cross=1 td=$&t_ckd
if (t_ckd = 0) | (t_qe = 0)
  echo "error: no ckd or qe crossing after 10 ns"
  quit 1
end
let launch_ps = (t_qe - t_ckd) * 1e12
echo "qe_after_ckd_ps = $&launch_ps"

* CLOCK PHASES
* One rising crossing of each divided clock; the divider is locked to ckd, so every later
* crossing lies a whole number of half periods away.
let t_ck4 = 0
let t_ck2 = 0
let t_ck1 = 0
let t_ck1c = 0
meas tran t_ck4 when dif_ck4=0 rise=1 td=10n
meas tran t_ck2 when dif_ck2=0 rise=1 td=10n
meas tran t_ck1 when dif_ck1=0 rise=1 td=10n
meas tran t_ck1c when v(ck1c)=half fall=1 td=10n
let t_ckd_fall = 0
let t_ck1_fall = 0
meas tran t_ckd_fall when dif_ckd=0 fall=1 td=10n
meas tran t_ck1_fall when dif_ck1=0 fall=1 td=10n
if (t_ck4 = 0) | (t_ck2 = 0) | (t_ck1 = 0) | (t_ck1c = 0) | (t_ckd_fall = 0) | (t_ck1_fall = 0)
  echo "error: a divided clock does not toggle after 10 ns"
  quit 1
end

* MARGINS
* Each data transition after 10 ns is placed against the sampling edges of its level at the
* demux pins. Setup is the shortest time from a transition to the next edge, hold the shortest
* time from an edge to the next transition. The level is the smallest differential voltage that
* a net holds at an edge, doubled to peak-to-peak.
* retimer input against ckd falling
let ck_high = dif_ckd gt 0
let ck_edge = ((ck_high[0,$&prev] - ck_high[1,$&last]) gt 0) * settled
let t0 = t_ckd_fall
let tb = 125p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
let level = 10
let swing = 10
foreach net qo
  let dif = v({$net}_p) - v({$net}_n)
  let high = dif gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  let seen = vecmin(abs(dif[1,$&last]) * ck_edge + 10 * (1 - ck_edge))
  let span = vecmax(dif[1,$&last] * settled) - vecmin(dif[1,$&last] * settled)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
  if seen lt level
    let level = seen
  end
  if span lt swing
    let swing = span
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let level_mvppd = 2e3 * level
let swing_mvppd = 1e3 * swing
echo "setup_retimer_ps = $&setup_ps"
echo "hold_retimer_ps = $&hold_ps"
echo "level_retimer_mvppd = $&level_mvppd"
echo "swing_retimer_mvppd = $&swing_mvppd"

* 4 GHz inputs against both ck4 edges
let ck_high = dif_ck4 gt 0
let ck_edge = abs(ck_high[1,$&last] - ck_high[0,$&prev]) * settled
let t0 = t_ck4
let tb = 125p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
let level = 10
let swing = 10
foreach net qe xdemux.odd
  let dif = v({$net}_p) - v({$net}_n)
  let high = dif gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  let seen = vecmin(abs(dif[1,$&last]) * ck_edge + 10 * (1 - ck_edge))
  let span = vecmax(dif[1,$&last] * settled) - vecmin(dif[1,$&last] * settled)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
  if seen lt level
    let level = seen
  end
  if span lt swing
    let swing = span
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let level_mvppd = 2e3 * level
let swing_mvppd = 1e3 * swing
echo "setup_ck4_ps = $&setup_ps"
echo "hold_ck4_ps = $&hold_ps"
echo "level_ck4_mvppd = $&level_mvppd"
echo "swing_ck4_mvppd = $&swing_mvppd"

* 2 GHz inputs against both ck2 edges
let ck_high = dif_ck2 gt 0
let ck_edge = abs(ck_high[1,$&last] - ck_high[0,$&prev]) * settled
let t0 = t_ck2
let tb = 250p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
let level = 10
let swing = 10
foreach net xdemux.e0 xdemux.e1 xdemux.o0 xdemux.o1
  let dif = v({$net}_p) - v({$net}_n)
  let high = dif gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  let seen = vecmin(abs(dif[1,$&last]) * ck_edge + 10 * (1 - ck_edge))
  let span = vecmax(dif[1,$&last] * settled) - vecmin(dif[1,$&last] * settled)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
  if seen lt level
    let level = seen
  end
  if span lt swing
    let swing = span
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let level_mvppd = 2e3 * level
let swing_mvppd = 1e3 * swing
echo "setup_ck2_ps = $&setup_ps"
echo "hold_ck2_ps = $&hold_ps"
echo "level_ck2_mvppd = $&level_mvppd"
echo "swing_ck2_mvppd = $&swing_mvppd"

* 1 GHz inputs against both ck1 edges
let ck_high = dif_ck1 gt 0
let ck_edge = abs(ck_high[1,$&last] - ck_high[0,$&prev]) * settled
let t0 = t_ck1
let tb = 500p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
let level = 10
let swing = 10
foreach net xdemux.e00 xdemux.e01 xdemux.e10 xdemux.e11 xdemux.o00 xdemux.o01 xdemux.o10 xdemux.o11
  let dif = v({$net}_p) - v({$net}_n)
  let high = dif gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  let seen = vecmin(abs(dif[1,$&last]) * ck_edge + 10 * (1 - ck_edge))
  let span = vecmax(dif[1,$&last] * settled) - vecmin(dif[1,$&last] * settled)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
  if seen lt level
    let level = seen
  end
  if span lt swing
    let swing = span
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let level_mvppd = 2e3 * level
let swing_mvppd = 1e3 * swing
echo "setup_ck1_ps = $&setup_ps"
echo "hold_ck1_ps = $&hold_ps"
echo "level_ck1_mvppd = $&level_mvppd"
echo "swing_ck1_mvppd = $&swing_mvppd"

* demux lines against ck1 falling, mid-bit
let ck_high = dif_ck1 gt 0
let ck_edge = ((ck_high[0,$&prev] - ck_high[1,$&last]) gt 0) * settled
let t0 = t_ck1_fall
let tb = 1n
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
let level = 10
let swing = 10
foreach net d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
  let dif = v({$net}_p) - v({$net}_n)
  let high = dif gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  let seen = vecmin(abs(dif[1,$&last]) * ck_edge + 10 * (1 - ck_edge))
  let span = vecmax(dif[1,$&last] * settled) - vecmin(dif[1,$&last] * settled)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
  if seen lt level
    let level = seen
  end
  if span lt swing
    let swing = span
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
let level_mvppd = 2e3 * level
let swing_mvppd = 1e3 * swing
echo "level_lines_mvppd = $&level_mvppd"
echo "swing_lines_mvppd = $&swing_mvppd"

* CMOS lines against ck1c falling
let t0 = t_ck1c
let tb = 1n
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = v(line$k) gt half
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "setup_cmos_ps = $&setup_ps"
echo "hold_cmos_ps = $&hold_ps"

* CMOS edges
* The mean 10 to 90 % transition time of each line, the slowest line printed.
let edge = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = v(line$k) gt half
  let count = mean(abs(high[1,$&last] - high[0,$&prev]) * settled) * length(tt)
  let between = (v(line$k)[1,$&last] gt 0.1 * vdd_value) * (v(line$k)[1,$&last] lt 0.9 * vdd_value)
  let spent = mean(between * settled) * length(tt) * 1p / count
  if spent gt edge
    let edge = spent
  end
end
let edge_ps = edge * 1e12
echo "cml2cmos_edge_ps = $&edge_ps"

* BIT CHECK
* Each line is read at ck1c falling, where the tree samples it, and the 16 lines of a capture
* are bits 16j-15 to 16j of the stream in line order. The stream's offset is found by search,
* since the divider's phase after the power-up is not fixed.
let captures = 16
let received = vector(16 * captures)
let m = 0
while m lt captures
  let t_cap = t_ck1c + m * 1n
  let index = floor(t_cap / 1p + 0.5)
  let k = 0
  while k lt 16
    let received[16 * m + k] = v(line$&k)[$&index] gt half
    let k = k + 1
  end
  let m = m + 1
end
let bits_sent = 384
let sent = vector(bits_sent)
let n = 0
while n lt bits_sent / 2
  let index_e = floor((6000p + 26p + 62.5p + n * 125p) / 1p + 0.5)
  let index_o = index_e + 62
  let sent[2 * n] = v(qe_src_p)[$&index_e] gt v(qe_src_n)[$&index_e]
  let sent[2 * n + 1] = v(qo_src_p)[$&index_o] gt v(qo_src_n)[$&index_o]
  let n = n + 1
end
let count = length(received)
let errors = count
let offset = -1
let shift = 0
while shift le bits_sent - count
  let stop = shift + count - 1
  let wrong = mean(abs(received - sent[$&shift,$&stop])) * count
  if wrong lt errors
    let errors = wrong
    let offset = shift
  end
  let shift = shift + 1
end
let bit_errors = floor(errors + 0.5)
echo "bit_errors = $&bit_errors"
echo "bits_compared = $&count"
echo "stream_offset = $&offset"

* POWER
* Mean supply power over 16 ck1 periods, with the cml2cmos shares given a line.
let start = floor(12n / 1p)
let stop = floor(28n / 1p)
let demux_mw = mean(i(vsense_demux)[$&start,$&stop]) * vcc_value * 1e3
let divider_vcc_mw = mean(i(vsense_divider)[$&start,$&stop]) * vcc_value * 1e3
let divider_vdd_mw = mean(i(vsense_divider_cmos)[$&start,$&stop]) * vdd_value * 1e3
let shift_vcc_mw = mean(i(vsense_shift)[$&start,$&stop]) * vcc_value * 1e3
let shift_vdd_mw = mean(i(vsense_cmos)[$&start,$&stop]) * vdd_value * 1e3
let line_vcc_mw = shift_vcc_mw / 17
let line_vdd_mw = shift_vdd_mw / 17
let line_mw = line_vcc_mw + line_vdd_mw
echo "demux_vcc_mw = $&demux_mw"
echo "cml2cmos_vcc_mw = $&shift_vcc_mw"
echo "cml2cmos_vdd_mw = $&shift_vdd_mw"
echo "cml2cmos_line_vcc_mw = $&line_vcc_mw"
echo "cml2cmos_line_vdd_mw = $&line_vdd_mw"
echo "cml2cmos_line_mw = $&line_mw"
echo "divider_vcc_mw = $&divider_vcc_mw"
echo "divider_vdd_mw = $&divider_vdd_mw"

* LV DEVICES
* The largest voltage between any two terminals of any lv device in the 17 cml2cmos cells, after
* the power-up, against vdd of the corner.
let lv_vmax = 0
let start = floor(10n / 1p)
foreach out line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 ck1c
  set inst = x$out
  let pair = vecmax(abs(v({$inst}.amp)[$&start,$&last] - v({$inst}.common)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.amp)[$&start,$&last] - v({$inst}.gate_n)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.amp)[$&start,$&last] - v({$inst}.mid)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.amp)[$&start,$&last] - v({$inst}.mirror)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.amp)[$&start,$&last] - v(vdd_shift)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.amp)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.common)[$&start,$&last] - v({$inst}.gate_n)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.common)[$&start,$&last] - v({$inst}.gate_p)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.common)[$&start,$&last] - v({$inst}.mirror)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.common)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.gate_n)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.gate_p)[$&start,$&last] - v({$inst}.mirror)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.gate_p)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.mid)[$&start,$&last] - v($out)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.mid)[$&start,$&last] - v(vdd_shift)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.mid)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.mirror)[$&start,$&last] - v(vdd_shift)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v({$inst}.mirror)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v($out)[$&start,$&last] - v(vdd_shift)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
  let pair = vecmax(abs(v($out)[$&start,$&last]))
  let lv_vmax = lv_vmax + (pair - lv_vmax) * (pair gt lv_vmax)
end
echo "lv_vmax_v = $&lv_vmax"
echo "vdd_v = $&vdd_value"
.endc
.end
