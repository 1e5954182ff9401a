.subckt data_delay ckin_p ckin_n ck_p ck_n vbn vdd vcc vss

* DELAY CHAIN
* The scan line's chain and mixer, held at mid code 32, where vector B alone carries all 17
* units on switches at vdd, as in the scan line. The monitor's mid code then meets the data
* phase at every corner.
xs0 ckin_p ckin_n i_p i_n vbn vcc vss delay_stage
xs1 i_p i_n c1_p c1_n vbn vcc vss delay_stage
xs2 c1_p c1_n c2_p c2_n vbn vcc vss delay_stage
xs3 c2_p c2_n a_p a_n vbn vcc vss delay_stage
xs4 a_p a_n c4_p c4_n vbn vcc vss delay_stage
xs5 c4_p c4_n c5_p c5_n vbn vcc vss delay_stage
xs6 c5_p c5_n b_p b_n vbn vcc vss delay_stage

* PHASE MIXER
xmix i_p i_n a_p a_n b_p b_n mx_p mx_n
+ vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vss vss vss vss vss
+ vss vss vss vss vbn vcc vss phase_mixer

* OUTPUT
* A three-times copy of the scan line's output stage for three times its load, so the RC and
* the delay stay those of the scan line.
xqop ck_n mx_p to vss npn13G2 Nx=3
xqon ck_p mx_n to vss npn13G2 Nx=3
xrlop ck_p vcc vss rppd w=3u l=2.07u            $ 200 ohm, 0.36 V at 1.8 mA
xrlon ck_n vcc vss rppd w=3u l=2.07u
xqto to vbn eo vss npn13G2 Nx=1 m=18            $ samplers, mux21, divider and retimer
xrto eo vss vss rppd w=1u l=5.5u m=18
cw_ck_p ck_p vss 20f                            $ clock spine to the samplers
cw_ck_n ck_n vss 20f
.ends data_delay
