.subckt scan_delay ckin_p ckin_n ck_p ck_n code_0 code_1 code_2 code_3 code_4 code_5 vbn vdd vcc vss

* LOGIC SUPPLY
* The decode runs on vdd, whose level is also the on level of every tail switch. A follower from
* a vcc divider reached 1.33 V at 85 C and high vcc, over vdd.
xcs vdd vss cap_cmim w=26u l=26u                $ 1 pF, carries the gate charge of a code step

* CODE DECODE
* code_5 and code_4 pick the segment, and code_3 to code_0 give j. Of the mixer's 17 units the
* segment's later vector takes j and the earlier one 17 - j. The five vectors are I, A, B,
* I inverted and A inverted, so the segments run I to A, A to B, B to I inverted and I inverted
* to A inverted. The decode drives the tail switches directly. Through 7 kohm filters into 46 fF
* the lines settled with time constants of 0.5 to 0.9 ns at slow, and the switches' on-resistance
* carried that tail into the unit currents for about 2 ns after a carry.
xseg0 seg_0 code_4 code_5 vdd vss sg13g2_nor2_1
xseg1 seg_1 code_5 code_4 vdd vss sg13g2_nor2b_1
xseg2 seg_2 code_4 code_5 vdd vss sg13g2_nor2b_1
xseg3 seg_3 code_4 code_5 vdd vss sg13g2_and2_1
xdec0_0 w0_0 code_5 code_4 code_0 vdd vss sg13g2_nor3_1
xdec60_0 w60_0 seg_1 seg_0 code_0 vdd vss sg13g2_mux2_1
xdec120_0 w120_0 seg_2 seg_1 code_0 vdd vss sg13g2_mux2_1
xdec180_0 w180_0 seg_3 seg_2 code_0 vdd vss sg13g2_mux2_1
xdec240_0 w240_0 code_5 code_4 code_0 vdd vss sg13g2_and3_1
xdec0_1 w0_1 code_5 code_4 code_1 vdd vss sg13g2_nor3_1
xdec60_1 w60_1 seg_1 seg_0 code_1 vdd vss sg13g2_mux2_1
xdec120_1 w120_1 seg_2 seg_1 code_1 vdd vss sg13g2_mux2_1
xdec180_1 w180_1 seg_3 seg_2 code_1 vdd vss sg13g2_mux2_1
xdec240_1 w240_1 code_5 code_4 code_1 vdd vss sg13g2_and3_1
xdec0_2 w0_2 code_5 code_4 code_2 vdd vss sg13g2_nor3_1
xdec60_2 w60_2 seg_1 seg_0 code_2 vdd vss sg13g2_mux2_1
xdec120_2 w120_2 seg_2 seg_1 code_2 vdd vss sg13g2_mux2_1
xdec180_2 w180_2 seg_3 seg_2 code_2 vdd vss sg13g2_mux2_1
xdec240_2 w240_2 code_5 code_4 code_2 vdd vss sg13g2_and3_1
xdec0_3 w0_3 code_5 code_4 code_3 vdd vss sg13g2_nor3_1
xdec60_3 w60_3 seg_1 seg_0 code_3 vdd vss sg13g2_mux2_1
xdec120_3 w120_3 seg_2 seg_1 code_3 vdd vss sg13g2_mux2_1
xdec180_3 w180_3 seg_3 seg_2 code_3 vdd vss sg13g2_mux2_1
xdec240_3 w240_3 code_5 code_4 code_3 vdd vss sg13g2_and3_1

* DELAY CHAIN
* Vector I leaves the first stage, A the fourth and B the seventh. At typical the chain spaces
* them 60 degrees apart, and I inverted closes the span at exactly half a period, so only
* the segment from B to I inverted widens or narrows with the corner.
xs0 ckin_p ckin_n i_p i_n vbn vcc vss delay_stage
xs1 i_p i_n c1_p c1_n vbn vcc vss delay_stage
xs2 c1_p c1_n c2_p c2_n vbn vcc vss delay_stage
xs3 c2_p c2_n a_p a_n vbn vcc vss delay_stage
xs4 a_p a_n c4_p c4_n vbn vcc vss delay_stage
xs5 c4_p c4_n c5_p c5_n vbn vcc vss delay_stage
xs6 c5_p c5_n b_p b_n vbn vcc vss delay_stage

* PHASE MIXER
xmix i_p i_n a_p a_n b_p b_n mx_p mx_n
+ w0_0 w0_1 w0_2 w0_3 seg_0 w60_0 w60_1 w60_2 w60_3 seg_1
+ w120_0 w120_1 w120_2 w120_3 seg_2 w180_0 w180_1 w180_2 w180_3 seg_3
+ w240_0 w240_1 w240_2 w240_3 vbn vcc vss phase_mixer

* OUTPUT
xqop ck_n mx_p to vss npn13G2 Nx=1
xqon ck_p mx_n to vss npn13G2 Nx=1
xrlop ck_p vcc vss rppd w=1u l=2.07u            $ 600 ohm, 0.36 V at 0.6 mA
xrlon ck_n vcc vss rppd w=1u l=2.07u
xqto to vbn eo vss npn13G2 Nx=1 m=6             $ monitor slicer and mon_capture clock inputs
xrto eo vss vss rppd w=1u l=5.5u m=6
cw_ck_p ck_p vss 10f                            $ route to the monitor
cw_ck_n ck_n vss 10f
* Matching load: the output RC equals data_delay's, so both lines agree at mid code.
xcm_p ck_p vss cap_cmim w=2.55u l=2.55u         $ 10 fF
xcm_n ck_n vss cap_cmim w=2.55u l=2.55u
.ends scan_delay
