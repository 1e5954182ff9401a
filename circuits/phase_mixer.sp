.subckt phase_mixer i_p i_n a_p a_n b_p b_n out_p out_n w0_0 w0_1 w0_2 w0_3 w0_base w60_0 w60_1 w60_2 w60_3
+ w60_base w120_0 w120_1 w120_2 w120_3 w120_base w180_0 w180_1 w180_2 w180_3 w180_base w240_0 w240_1 w240_2 w240_3 vbn vcc vss

* LOAD
* Every tail group switches in its emitter leg, with the switch scaled like the group, so the
* units match. The angles hold at typical, where the chain spaces I, A and B 60 degrees apart.
xrlp out_p vcc vss rppd w=1u l=2.4u             $ 690 ohm, 0.47 V at 0.68 mA
xrln out_n vcc vss rppd w=1u l=2.4u
* The b input drives no chain stage, so it carries that stage's load here and its edge
* matches the i and a inputs.
xcbp b_p vss cap_cmim w=2.3u l=2.3u             $ 8 fF
xcbn b_n vss cap_cmim w=2.3u l=2.3u

* VECTOR I, 0 DEGREES
xq0p out_n i_p e0 vss npn13G2 Nx=1
xq0n out_p i_n e0 vss npn13G2 Nx=1
xqt0_0 e0 vbn s0_0 vss npn13G2 Nx=1 m=1
xrt0_0 s0_0 d0_0 vss rppd w=1u l=13.5u m=1   $ 40 uA unit, 17 in use at every code
xmt0_0 d0_0 w0_0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt0_1 e0 vbn s0_1 vss npn13G2 Nx=1 m=2
xrt0_1 s0_1 d0_1 vss rppd w=1u l=13.5u m=2
xmt0_1 d0_1 w0_1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt0_2 e0 vbn s0_2 vss npn13G2 Nx=1 m=4
xrt0_2 s0_2 d0_2 vss rppd w=1u l=13.5u m=4
xmt0_2 d0_2 w0_2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt0_3 e0 vbn s0_3 vss npn13G2 Nx=1 m=8
xrt0_3 s0_3 d0_3 vss rppd w=1u l=13.5u m=8
xmt0_3 d0_3 w0_3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt0_base e0 vbn s0_base vss npn13G2 Nx=1 m=2
xrt0_base s0_base d0_base vss rppd w=1u l=13.5u m=2   $ two units stay on the first vector up to j = 15
xmt0_base d0_base w0_base vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VECTOR A, 60 DEGREES
xq60p out_n a_p e60 vss npn13G2 Nx=1
xq60n out_p a_n e60 vss npn13G2 Nx=1
xqt60_0 e60 vbn s60_0 vss npn13G2 Nx=1 m=1
xrt60_0 s60_0 d60_0 vss rppd w=1u l=13.5u m=1
xmt60_0 d60_0 w60_0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt60_1 e60 vbn s60_1 vss npn13G2 Nx=1 m=2
xrt60_1 s60_1 d60_1 vss rppd w=1u l=13.5u m=2
xmt60_1 d60_1 w60_1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt60_2 e60 vbn s60_2 vss npn13G2 Nx=1 m=4
xrt60_2 s60_2 d60_2 vss rppd w=1u l=13.5u m=4
xmt60_2 d60_2 w60_2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt60_3 e60 vbn s60_3 vss npn13G2 Nx=1 m=8
xrt60_3 s60_3 d60_3 vss rppd w=1u l=13.5u m=8
xmt60_3 d60_3 w60_3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt60_base e60 vbn s60_base vss npn13G2 Nx=1 m=2
xrt60_base s60_base d60_base vss rppd w=1u l=13.5u m=2
xmt60_base d60_base w60_base vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VECTOR B, 120 DEGREES
xq120p out_n b_p e120 vss npn13G2 Nx=1
xq120n out_p b_n e120 vss npn13G2 Nx=1
xqt120_0 e120 vbn s120_0 vss npn13G2 Nx=1 m=1
xrt120_0 s120_0 d120_0 vss rppd w=1u l=13.5u m=1
xmt120_0 d120_0 w120_0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt120_1 e120 vbn s120_1 vss npn13G2 Nx=1 m=2
xrt120_1 s120_1 d120_1 vss rppd w=1u l=13.5u m=2
xmt120_1 d120_1 w120_1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt120_2 e120 vbn s120_2 vss npn13G2 Nx=1 m=4
xrt120_2 s120_2 d120_2 vss rppd w=1u l=13.5u m=4
xmt120_2 d120_2 w120_2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt120_3 e120 vbn s120_3 vss npn13G2 Nx=1 m=8
xrt120_3 s120_3 d120_3 vss rppd w=1u l=13.5u m=8
xmt120_3 d120_3 w120_3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt120_base e120 vbn s120_base vss npn13G2 Nx=1 m=2
xrt120_base s120_base d120_base vss rppd w=1u l=13.5u m=2
xmt120_base d120_base w120_base vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VECTOR I INVERTED, 180 DEGREES
xq180p out_p i_p e180 vss npn13G2 Nx=1
xq180n out_n i_n e180 vss npn13G2 Nx=1
xqt180_0 e180 vbn s180_0 vss npn13G2 Nx=1 m=1
xrt180_0 s180_0 d180_0 vss rppd w=1u l=13.5u m=1
xmt180_0 d180_0 w180_0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt180_1 e180 vbn s180_1 vss npn13G2 Nx=1 m=2
xrt180_1 s180_1 d180_1 vss rppd w=1u l=13.5u m=2
xmt180_1 d180_1 w180_1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt180_2 e180 vbn s180_2 vss npn13G2 Nx=1 m=4
xrt180_2 s180_2 d180_2 vss rppd w=1u l=13.5u m=4
xmt180_2 d180_2 w180_2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt180_3 e180 vbn s180_3 vss npn13G2 Nx=1 m=8
xrt180_3 s180_3 d180_3 vss rppd w=1u l=13.5u m=8
xmt180_3 d180_3 w180_3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt180_base e180 vbn s180_base vss npn13G2 Nx=1 m=2
xrt180_base s180_base d180_base vss rppd w=1u l=13.5u m=2
xmt180_base d180_base w180_base vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VECTOR A INVERTED, 240 DEGREES
xq240p out_p a_p e240 vss npn13G2 Nx=1
xq240n out_n a_n e240 vss npn13G2 Nx=1
xqt240_0 e240 vbn s240_0 vss npn13G2 Nx=1 m=1
xrt240_0 s240_0 d240_0 vss rppd w=1u l=13.5u m=1
xmt240_0 d240_0 w240_0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt240_1 e240 vbn s240_1 vss npn13G2 Nx=1 m=2
xrt240_1 s240_1 d240_1 vss rppd w=1u l=13.5u m=2
xmt240_1 d240_1 w240_1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt240_2 e240 vbn s240_2 vss npn13G2 Nx=1 m=4
xrt240_2 s240_2 d240_2 vss rppd w=1u l=13.5u m=4
xmt240_2 d240_2 w240_2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqt240_3 e240 vbn s240_3 vss npn13G2 Nx=1 m=8
xrt240_3 s240_3 d240_3 vss rppd w=1u l=13.5u m=8
xmt240_3 d240_3 w240_3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends phase_mixer
