.subckt data_delay ckin_p ckin_n ck_p ck_n vbn vcc vss

* CODE LEVELS
* The switch gates take a vcc divider below vdd, because the block has no vdd pin.
xrg1 vcc von vss rppd w=0.5u l=52u              $ 57 uA, von = 0.4 vcc, so a bleeder gate stays under vdd from a negative drain
xrg2 von vss vss rppd w=0.5u l=35u

* STAGE 1
xq1p d1n ckin_p t1 vss npn13G2 Nx=1
xq1n d1p ckin_n t1 vss npn13G2 Nx=1
xrl1p d1p vcc vss rppd w=1u l=2.8u              $ 750 ohm, 0.3 V at 0.4 mA
xrl1n d1n vcc vss rppd w=1u l=2.8u
xqt1 t1 vbn e1 vss npn13G2 Nx=1 m=4
xrt1 e1 vss vss rppd w=1u l=5.5u m=4
* LOADS 1
* Held at mid code: the on half stands for the thermometer units in, the off half for the
* units and binary group out, each behind its own switch as in the scan line.
xc1pon d1p s1pon cap_cmim w=4.2u l=4.2u           $ on half, 25 fF
xm1pon s1pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc1poff d1p s1poff cap_cmim w=4.2u l=4.2u           $ off half, 25 fF
xm1poff s1poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
* A switched-out cap would float its switch drain up to the stage's level, about 2.2 V,
* past the lv rating. A weak bleeder holds it at vss, near 100 kOhm, an open at 8 GHz.
xb1poff s1poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc1non d1n s1non cap_cmim w=4.2u l=4.2u
xm1non s1non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc1noff d1n s1noff cap_cmim w=4.2u l=4.2u
xm1noff s1noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb1noff s1noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* STAGE 2
xq2p d2n d1p t2 vss npn13G2 Nx=1
xq2n d2p d1n t2 vss npn13G2 Nx=1
xrl2p d2p vcc vss rppd w=1u l=2.8u
xrl2n d2n vcc vss rppd w=1u l=2.8u
xqt2 t2 vbn e2 vss npn13G2 Nx=1 m=4
xrt2 e2 vss vss rppd w=1u l=5.5u m=4
* LOADS 2
xc2pon d2p s2pon cap_cmim w=4.2u l=4.2u
xm2pon s2pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc2poff d2p s2poff cap_cmim w=4.2u l=4.2u
xm2poff s2poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb2poff s2poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc2non d2n s2non cap_cmim w=4.2u l=4.2u
xm2non s2non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc2noff d2n s2noff cap_cmim w=4.2u l=4.2u
xm2noff s2noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb2noff s2noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* STAGE 3
xq3p d3n d2p t3 vss npn13G2 Nx=1
xq3n d3p d2n t3 vss npn13G2 Nx=1
xrl3p d3p vcc vss rppd w=1u l=2.8u
xrl3n d3n vcc vss rppd w=1u l=2.8u
xqt3 t3 vbn e3 vss npn13G2 Nx=1 m=4
xrt3 e3 vss vss rppd w=1u l=5.5u m=4
* LOADS 3
xc3pon d3p s3pon cap_cmim w=4.2u l=4.2u
xm3pon s3pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc3poff d3p s3poff cap_cmim w=4.2u l=4.2u
xm3poff s3poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb3poff s3poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc3non d3n s3non cap_cmim w=4.2u l=4.2u
xm3non s3non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc3noff d3n s3noff cap_cmim w=4.2u l=4.2u
xm3noff s3noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb3noff s3noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* STAGE 4
xq4p d4n d3p t4 vss npn13G2 Nx=1
xq4n d4p d3n t4 vss npn13G2 Nx=1
xrl4p d4p vcc vss rppd w=1u l=2.8u
xrl4n d4n vcc vss rppd w=1u l=2.8u
xqt4 t4 vbn e4 vss npn13G2 Nx=1 m=4
xrt4 e4 vss vss rppd w=1u l=5.5u m=4
* LOADS 4
xc4pon d4p s4pon cap_cmim w=4.2u l=4.2u
xm4pon s4pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc4poff d4p s4poff cap_cmim w=4.2u l=4.2u
xm4poff s4poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb4poff s4poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc4non d4n s4non cap_cmim w=4.2u l=4.2u
xm4non s4non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc4noff d4n s4noff cap_cmim w=4.2u l=4.2u
xm4noff s4noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb4noff s4noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* STAGE 5
xq5p d5n d4p t5 vss npn13G2 Nx=1
xq5n d5p d4n t5 vss npn13G2 Nx=1
xrl5p d5p vcc vss rppd w=1u l=2.8u
xrl5n d5n vcc vss rppd w=1u l=2.8u
xqt5 t5 vbn e5 vss npn13G2 Nx=1 m=4
xrt5 e5 vss vss rppd w=1u l=5.5u m=4
* LOADS 5
xc5pon d5p s5pon cap_cmim w=4.2u l=4.2u
xm5pon s5pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc5poff d5p s5poff cap_cmim w=4.2u l=4.2u
xm5poff s5poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb5poff s5poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc5non d5n s5non cap_cmim w=4.2u l=4.2u
xm5non s5non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc5noff d5n s5noff cap_cmim w=4.2u l=4.2u
xm5noff s5noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb5noff s5noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* STAGE 6
xq6p d6n d5p t6 vss npn13G2 Nx=1
xq6n d6p d5n t6 vss npn13G2 Nx=1
xrl6p d6p vcc vss rppd w=1u l=2.8u
xrl6n d6n vcc vss rppd w=1u l=2.8u
xqt6 t6 vbn e6 vss npn13G2 Nx=1 m=4
xrt6 e6 vss vss rppd w=1u l=5.5u m=4
* LOADS 6
xc6pon d6p s6pon cap_cmim w=4.2u l=4.2u
xm6pon s6pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc6poff d6p s6poff cap_cmim w=4.2u l=4.2u
xm6poff s6poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb6poff s6poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc6non d6n s6non cap_cmim w=4.2u l=4.2u
xm6non s6non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc6noff d6n s6noff cap_cmim w=4.2u l=4.2u
xm6noff s6noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb6noff s6noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* STAGE 7
xq7p d7n d6p t7 vss npn13G2 Nx=1
xq7n d7p d6n t7 vss npn13G2 Nx=1
xrl7p d7p vcc vss rppd w=1u l=2.8u
xrl7n d7n vcc vss rppd w=1u l=2.8u
xqt7 t7 vbn e7 vss npn13G2 Nx=1 m=4
xrt7 e7 vss vss rppd w=1u l=5.5u m=4
* LOADS 7
xc7pon d7p s7pon cap_cmim w=4.2u l=4.2u
xm7pon s7pon von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc7poff d7p s7poff cap_cmim w=4.2u l=4.2u
xm7poff s7poff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb7poff s7poff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xc7non d7n s7non cap_cmim w=4.2u l=4.2u
xm7non s7non von vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xc7noff d7n s7noff cap_cmim w=4.2u l=4.2u
xm7noff s7noff vss vss vss sg13_lv_nmos w=2.0u l=0.13u ad=6.800e-13 as=6.800e-13 pd=4.680e-06 ps=4.680e-06
xb7noff s7noff von vss vss sg13_lv_nmos w=0.15u l=5u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* PREDRIVER
xq8p d8n d7p t8 vss npn13G2 Nx=1
xq8n d8p d7n t8 vss npn13G2 Nx=1
xrl8p d8p vcc vss rppd w=1u l=2.07u             $ 600 ohm, 0.3 V at 0.5 mA
xrl8n d8n vcc vss rppd w=1u l=2.07u
xqt8 t8 vbn e8 vss npn13G2 Nx=1 m=5
xrt8 e8 vss vss rppd w=1u l=5.5u m=5

* OUTPUT DRIVER
xqop ck_n d8p to vss npn13G2 Nx=2
xqon ck_p d8n to vss npn13G2 Nx=2
* The static swing is 0.55 V a side on purpose. At 8 GHz the 100 fF fan-out holds it near 0.3 V.
xrlop ck_p vcc vss rppd w=3u l=2.66u            $ 250 ohm
xrlon ck_n vcc vss rppd w=3u l=2.66u
xqto to vbn eo vss npn13G2 Nx=1 m=22            $ 2.2 mA for 100 fF a side
xrto eo vss vss rppd w=1u l=5.5u m=22
cw_ck_p ck_p vss 20f                            $ clock spine to the samplers
cw_ck_n ck_n vss 20f
.ends
