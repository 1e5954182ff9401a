.subckt scan_delay ckin_p ckin_n ck_p ck_n code_0 code_1 code_2 code_3 code_4 code_5 vbn vcc vss

* LOGIC SUPPLY
* The block has no vdd pin. A follower from a vcc divider gives about 1.1 V, under vdd at
* every corner, and that level is also the on level of every load switch.
xrsa vcc sbase vss rppd w=0.5u l=106u
xrsb sbase vss vss rppd w=0.5u l=374u           $ base at 0.78 vcc, 10 uA
xqs vcc sbase vlogic vss npn13G2 Nx=1
xrss vlogic vss vss rppd w=0.5u l=42u           $ about 50 uA
xcs vlogic vss cap_cmim w=26u l=26u             $ 1 pF, carries the gate charge of a code step

* CODE DECODE
xdec1 tx_1 code_3 code_4 code_5 vlogic vss sg13g2_or3_1
xdec2 tx_2 code_4 code_5 vlogic vss sg13g2_or2_1
xdec3 tx_3 code_4 code_3 code_5 vlogic vss sg13g2_a21o_1
xdec4 tx_4 code_5 vlogic vss sg13g2_buf_1
xdec5a any43 code_4 code_3 vlogic vss sg13g2_or2_1
xdec5 tx_5 code_5 any43 vlogic vss sg13g2_and2_1
xdec6 tx_6 code_5 code_4 vlogic vss sg13g2_and2_1
xdec7 tx_7 code_5 code_4 code_3 vlogic vss sg13g2_and3_1
xbuf0 bx_0 code_0 vlogic vss sg13g2_buf_1
xbuf1 bx_1 code_1 vlogic vss sg13g2_buf_1
xbuf2 bx_2 code_2 vlogic vss sg13g2_buf_1

* GATE FILTERS
* Each gate line charges through about 7 kohm into 46 fF plus its switch gates, so a code
* step reaches the loads over a few hundred ps. With steps straight onto the gates the line
* dropped clock pulses at the slow corner.
xrg1 tx_1 therm_1 vss rppd w=0.5u l=14u
xcg1 therm_1 vss cap_cmim w=5.5u l=5.5u
xrg2 tx_2 therm_2 vss rppd w=0.5u l=14u
xcg2 therm_2 vss cap_cmim w=5.5u l=5.5u
xrg3 tx_3 therm_3 vss rppd w=0.5u l=14u
xcg3 therm_3 vss cap_cmim w=5.5u l=5.5u
xrg4 tx_4 therm_4 vss rppd w=0.5u l=14u
xcg4 therm_4 vss cap_cmim w=5.5u l=5.5u
xrg5 tx_5 therm_5 vss rppd w=0.5u l=14u
xcg5 therm_5 vss cap_cmim w=5.5u l=5.5u
xrg6 tx_6 therm_6 vss rppd w=0.5u l=14u
xcg6 therm_6 vss cap_cmim w=5.5u l=5.5u
xrg7 tx_7 therm_7 vss rppd w=0.5u l=14u
xcg7 therm_7 vss cap_cmim w=5.5u l=5.5u
xrb0 bx_0 bin_0 vss rppd w=0.5u l=14u
xcb0 bin_0 vss cap_cmim w=5.5u l=5.5u
xrb1 bx_1 bin_1 vss rppd w=0.5u l=14u
xcb1 bin_1 vss cap_cmim w=5.5u l=5.5u
xrb2 bx_2 bin_2 vss rppd w=0.5u l=14u
xcb2 bin_2 vss cap_cmim w=5.5u l=5.5u

* STAGE 1
* Every stage is this pair: 0.2 mA in two tails, 1.5 kohm loads and 2 kohm between the
* emitters, bypassed by 100 fF. The DC gain stays near 1, so an offset cannot build up
* along the line, while the pair keeps its full gain at 8 GHz.
xq1p d1n ckin_p t1p vss npn13G2 Nx=1
xq1n d1p ckin_n t1n vss npn13G2 Nx=1
xrl1p d1p vcc vss rppd w=1u l=5.6u              $ 1.5 kohm, 0.3 V at 0.2 mA
xrl1n d1n vcc vss rppd w=1u l=5.6u
xre1 t1p t1n vss rppd w=1u l=7.4u               $ 2 kohm
xce1 t1p t1n cap_cmim w=8u l=8u                 $ 100 fF
xqt1p t1p vbn e1p vss npn13G2 Nx=1
xrt1p e1p vss vss rppd w=1u l=5.5u
xqt1n t1n vbn e1n vss npn13G2 Nx=1
xrt1n e1n vss vss rppd w=1u l=5.5u
* A load is a cap_cmim behind an lv switch. The switched-out plate would float up to the
* stage's common mode, past the lv rating, so a weak bleeder with its gate on vbn holds it
* at vss. Its tens of kohm are an open at 8 GHz.
xcb0p d1p sb0p cap_cmim w=1.65u l=1.65u         $ 1 LSB
xmb0p sb0p bin_0 vss vss sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xbb0p sb0p vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb0n d1n sb0n cap_cmim w=1.65u l=1.65u
xmb0n sb0n bin_0 vss vss sg13_lv_nmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
xbb0n sb0n vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb1p d1p sb1p cap_cmim w=2.32u l=2.32u         $ 2 LSB
xmb1p sb1p bin_1 vss vss sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u
xbb1p sb1p vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb1n d1n sb1n cap_cmim w=2.32u l=2.32u
xmb1n sb1n bin_1 vss vss sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u
xbb1n sb1n vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 2
xq2p d2n d1p t2p vss npn13G2 Nx=1
xq2n d2p d1n t2n vss npn13G2 Nx=1
xrl2p d2p vcc vss rppd w=1u l=5.6u
xrl2n d2n vcc vss rppd w=1u l=5.6u
xre2 t2p t2n vss rppd w=1u l=7.4u
xce2 t2p t2n cap_cmim w=8u l=8u
xqt2p t2p vbn e2p vss npn13G2 Nx=1
xrt2p e2p vss vss rppd w=1u l=5.5u
xqt2n t2n vbn e2n vss npn13G2 Nx=1
xrt2n e2n vss vss rppd w=1u l=5.5u
xcb2ap d2p sb2ap cap_cmim w=2.18u l=2.18u       $ half of 4 LSB
xmb2ap sb2ap bin_2 vss vss sg13_lv_nmos w=1.9u l=0.13u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xbb2ap sb2ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb2an d2n sb2an cap_cmim w=2.18u l=2.18u
xmb2an sb2an bin_2 vss vss sg13_lv_nmos w=1.9u l=0.13u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xbb2an sb2an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 3
xq3p d3n d2p t3p vss npn13G2 Nx=1
xq3n d3p d2n t3n vss npn13G2 Nx=1
xrl3p d3p vcc vss rppd w=1u l=5.6u
xrl3n d3n vcc vss rppd w=1u l=5.6u
xre3 t3p t3n vss rppd w=1u l=7.4u
xce3 t3p t3n cap_cmim w=8u l=8u
xqt3p t3p vbn e3p vss npn13G2 Nx=1
xrt3p e3p vss vss rppd w=1u l=5.5u
xqt3n t3n vbn e3n vss npn13G2 Nx=1
xrt3n e3n vss vss rppd w=1u l=5.5u
xcb2bp d3p sb2bp cap_cmim w=2.18u l=2.18u
xmb2bp sb2bp bin_2 vss vss sg13_lv_nmos w=1.9u l=0.13u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xbb2bp sb2bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcb2bn d3n sb2bn cap_cmim w=2.18u l=2.18u
xmb2bn sb2bn bin_2 vss vss sg13_lv_nmos w=1.9u l=0.13u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xbb2bn sb2bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 4
xq4p d4n d3p t4p vss npn13G2 Nx=1
xq4n d4p d3n t4n vss npn13G2 Nx=1
xrl4p d4p vcc vss rppd w=1u l=5.6u
xrl4n d4n vcc vss rppd w=1u l=5.6u
xre4 t4p t4n vss rppd w=1u l=7.4u
xce4 t4p t4n cap_cmim w=8u l=8u
xqt4p t4p vbn e4p vss npn13G2 Nx=1
xrt4p e4p vss vss rppd w=1u l=5.5u
xqt4n t4n vbn e4n vss npn13G2 Nx=1
xrt4n e4n vss vss rppd w=1u l=5.5u
* Each thermometer line switches one load on each of three stages. The loads were sized
* at the slow corner for equal steps, and the last line's are smaller because its stages
* already see the slowest edges.
xct1ap d4p st1ap cap_cmim w=2.8u l=2.8u         $ 8 LSB over three stages
xmt1ap st1ap therm_1 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt1ap st1ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct1an d4n st1an cap_cmim w=2.8u l=2.8u
xmt1an st1an therm_1 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt1an st1an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 5
xq5p d5n d4p t5p vss npn13G2 Nx=1
xq5n d5p d4n t5n vss npn13G2 Nx=1
xrl5p d5p vcc vss rppd w=1u l=5.6u
xrl5n d5n vcc vss rppd w=1u l=5.6u
xre5 t5p t5n vss rppd w=1u l=7.4u
xce5 t5p t5n cap_cmim w=8u l=8u
xqt5p t5p vbn e5p vss npn13G2 Nx=1
xrt5p e5p vss vss rppd w=1u l=5.5u
xqt5n t5n vbn e5n vss npn13G2 Nx=1
xrt5n e5n vss vss rppd w=1u l=5.5u
xct1bp d5p st1bp cap_cmim w=2.8u l=2.8u
xmt1bp st1bp therm_1 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt1bp st1bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct1bn d5n st1bn cap_cmim w=2.8u l=2.8u
xmt1bn st1bn therm_1 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt1bn st1bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 6
xq6p d6n d5p t6p vss npn13G2 Nx=1
xq6n d6p d5n t6n vss npn13G2 Nx=1
xrl6p d6p vcc vss rppd w=1u l=5.6u
xrl6n d6n vcc vss rppd w=1u l=5.6u
xre6 t6p t6n vss rppd w=1u l=7.4u
xce6 t6p t6n cap_cmim w=8u l=8u
xqt6p t6p vbn e6p vss npn13G2 Nx=1
xrt6p e6p vss vss rppd w=1u l=5.5u
xqt6n t6n vbn e6n vss npn13G2 Nx=1
xrt6n e6n vss vss rppd w=1u l=5.5u
xct1cp d6p st1cp cap_cmim w=2.8u l=2.8u
xmt1cp st1cp therm_1 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt1cp st1cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct1cn d6n st1cn cap_cmim w=2.8u l=2.8u
xmt1cn st1cn therm_1 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt1cn st1cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 7
xq7p d7n d6p t7p vss npn13G2 Nx=1
xq7n d7p d6n t7n vss npn13G2 Nx=1
xrl7p d7p vcc vss rppd w=1u l=5.6u
xrl7n d7n vcc vss rppd w=1u l=5.6u
xre7 t7p t7n vss rppd w=1u l=7.4u
xce7 t7p t7n cap_cmim w=8u l=8u
xqt7p t7p vbn e7p vss npn13G2 Nx=1
xrt7p e7p vss vss rppd w=1u l=5.5u
xqt7n t7n vbn e7n vss npn13G2 Nx=1
xrt7n e7n vss vss rppd w=1u l=5.5u
xct2ap d7p st2ap cap_cmim w=2.8u l=2.8u
xmt2ap st2ap therm_2 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt2ap st2ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct2an d7n st2an cap_cmim w=2.8u l=2.8u
xmt2an st2an therm_2 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt2an st2an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 8
xq8p d8n d7p t8p vss npn13G2 Nx=1
xq8n d8p d7n t8n vss npn13G2 Nx=1
xrl8p d8p vcc vss rppd w=1u l=5.6u
xrl8n d8n vcc vss rppd w=1u l=5.6u
xre8 t8p t8n vss rppd w=1u l=7.4u
xce8 t8p t8n cap_cmim w=8u l=8u
xqt8p t8p vbn e8p vss npn13G2 Nx=1
xrt8p e8p vss vss rppd w=1u l=5.5u
xqt8n t8n vbn e8n vss npn13G2 Nx=1
xrt8n e8n vss vss rppd w=1u l=5.5u
xct2bp d8p st2bp cap_cmim w=2.8u l=2.8u
xmt2bp st2bp therm_2 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt2bp st2bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct2bn d8n st2bn cap_cmim w=2.8u l=2.8u
xmt2bn st2bn therm_2 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt2bn st2bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 9
xq9p d9n d8p t9p vss npn13G2 Nx=1
xq9n d9p d8n t9n vss npn13G2 Nx=1
xrl9p d9p vcc vss rppd w=1u l=5.6u
xrl9n d9n vcc vss rppd w=1u l=5.6u
xre9 t9p t9n vss rppd w=1u l=7.4u
xce9 t9p t9n cap_cmim w=8u l=8u
xqt9p t9p vbn e9p vss npn13G2 Nx=1
xrt9p e9p vss vss rppd w=1u l=5.5u
xqt9n t9n vbn e9n vss npn13G2 Nx=1
xrt9n e9n vss vss rppd w=1u l=5.5u
xct2cp d9p st2cp cap_cmim w=2.8u l=2.8u
xmt2cp st2cp therm_2 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt2cp st2cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct2cn d9n st2cn cap_cmim w=2.8u l=2.8u
xmt2cn st2cn therm_2 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt2cn st2cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 10
xq10p d10n d9p t10p vss npn13G2 Nx=1
xq10n d10p d9n t10n vss npn13G2 Nx=1
xrl10p d10p vcc vss rppd w=1u l=5.6u
xrl10n d10n vcc vss rppd w=1u l=5.6u
xre10 t10p t10n vss rppd w=1u l=7.4u
xce10 t10p t10n cap_cmim w=8u l=8u
xqt10p t10p vbn e10p vss npn13G2 Nx=1
xrt10p e10p vss vss rppd w=1u l=5.5u
xqt10n t10n vbn e10n vss npn13G2 Nx=1
xrt10n e10n vss vss rppd w=1u l=5.5u
xct3ap d10p st3ap cap_cmim w=2.8u l=2.8u
xmt3ap st3ap therm_3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt3ap st3ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct3an d10n st3an cap_cmim w=2.8u l=2.8u
xmt3an st3an therm_3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt3an st3an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 11
xq11p d11n d10p t11p vss npn13G2 Nx=1
xq11n d11p d10n t11n vss npn13G2 Nx=1
xrl11p d11p vcc vss rppd w=1u l=5.6u
xrl11n d11n vcc vss rppd w=1u l=5.6u
xre11 t11p t11n vss rppd w=1u l=7.4u
xce11 t11p t11n cap_cmim w=8u l=8u
xqt11p t11p vbn e11p vss npn13G2 Nx=1
xrt11p e11p vss vss rppd w=1u l=5.5u
xqt11n t11n vbn e11n vss npn13G2 Nx=1
xrt11n e11n vss vss rppd w=1u l=5.5u
xct3bp d11p st3bp cap_cmim w=2.8u l=2.8u
xmt3bp st3bp therm_3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt3bp st3bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct3bn d11n st3bn cap_cmim w=2.8u l=2.8u
xmt3bn st3bn therm_3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt3bn st3bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 12
xq12p d12n d11p t12p vss npn13G2 Nx=1
xq12n d12p d11n t12n vss npn13G2 Nx=1
xrl12p d12p vcc vss rppd w=1u l=5.6u
xrl12n d12n vcc vss rppd w=1u l=5.6u
xre12 t12p t12n vss rppd w=1u l=7.4u
xce12 t12p t12n cap_cmim w=8u l=8u
xqt12p t12p vbn e12p vss npn13G2 Nx=1
xrt12p e12p vss vss rppd w=1u l=5.5u
xqt12n t12n vbn e12n vss npn13G2 Nx=1
xrt12n e12n vss vss rppd w=1u l=5.5u
xct3cp d12p st3cp cap_cmim w=2.8u l=2.8u
xmt3cp st3cp therm_3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt3cp st3cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct3cn d12n st3cn cap_cmim w=2.8u l=2.8u
xmt3cn st3cn therm_3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt3cn st3cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 13
xq13p d13n d12p t13p vss npn13G2 Nx=1
xq13n d13p d12n t13n vss npn13G2 Nx=1
xrl13p d13p vcc vss rppd w=1u l=5.6u
xrl13n d13n vcc vss rppd w=1u l=5.6u
xre13 t13p t13n vss rppd w=1u l=7.4u
xce13 t13p t13n cap_cmim w=8u l=8u
xqt13p t13p vbn e13p vss npn13G2 Nx=1
xrt13p e13p vss vss rppd w=1u l=5.5u
xqt13n t13n vbn e13n vss npn13G2 Nx=1
xrt13n e13n vss vss rppd w=1u l=5.5u
xct4ap d13p st4ap cap_cmim w=2.82u l=2.82u
xmt4ap st4ap therm_4 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt4ap st4ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct4an d13n st4an cap_cmim w=2.82u l=2.82u
xmt4an st4an therm_4 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt4an st4an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 14
xq14p d14n d13p t14p vss npn13G2 Nx=1
xq14n d14p d13n t14n vss npn13G2 Nx=1
xrl14p d14p vcc vss rppd w=1u l=5.6u
xrl14n d14n vcc vss rppd w=1u l=5.6u
xre14 t14p t14n vss rppd w=1u l=7.4u
xce14 t14p t14n cap_cmim w=8u l=8u
xqt14p t14p vbn e14p vss npn13G2 Nx=1
xrt14p e14p vss vss rppd w=1u l=5.5u
xqt14n t14n vbn e14n vss npn13G2 Nx=1
xrt14n e14n vss vss rppd w=1u l=5.5u
xct4bp d14p st4bp cap_cmim w=2.82u l=2.82u
xmt4bp st4bp therm_4 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt4bp st4bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct4bn d14n st4bn cap_cmim w=2.82u l=2.82u
xmt4bn st4bn therm_4 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt4bn st4bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 15
xq15p d15n d14p t15p vss npn13G2 Nx=1
xq15n d15p d14n t15n vss npn13G2 Nx=1
xrl15p d15p vcc vss rppd w=1u l=5.6u
xrl15n d15n vcc vss rppd w=1u l=5.6u
xre15 t15p t15n vss rppd w=1u l=7.4u
xce15 t15p t15n cap_cmim w=8u l=8u
xqt15p t15p vbn e15p vss npn13G2 Nx=1
xrt15p e15p vss vss rppd w=1u l=5.5u
xqt15n t15n vbn e15n vss npn13G2 Nx=1
xrt15n e15n vss vss rppd w=1u l=5.5u
xct4cp d15p st4cp cap_cmim w=2.82u l=2.82u
xmt4cp st4cp therm_4 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt4cp st4cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct4cn d15n st4cn cap_cmim w=2.82u l=2.82u
xmt4cn st4cn therm_4 vss vss sg13_lv_nmos w=3.1u l=0.13u ad=1.05p as=1.05p pd=6.88u ps=6.88u
xbt4cn st4cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 16
xq16p d16n d15p t16p vss npn13G2 Nx=1
xq16n d16p d15n t16n vss npn13G2 Nx=1
xrl16p d16p vcc vss rppd w=1u l=5.6u
xrl16n d16n vcc vss rppd w=1u l=5.6u
xre16 t16p t16n vss rppd w=1u l=7.4u
xce16 t16p t16n cap_cmim w=8u l=8u
xqt16p t16p vbn e16p vss npn13G2 Nx=1
xrt16p e16p vss vss rppd w=1u l=5.5u
xqt16n t16n vbn e16n vss npn13G2 Nx=1
xrt16n e16n vss vss rppd w=1u l=5.5u
xct5ap d16p st5ap cap_cmim w=2.78u l=2.78u
xmt5ap st5ap therm_5 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt5ap st5ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct5an d16n st5an cap_cmim w=2.78u l=2.78u
xmt5an st5an therm_5 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt5an st5an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 17
xq17p d17n d16p t17p vss npn13G2 Nx=1
xq17n d17p d16n t17n vss npn13G2 Nx=1
xrl17p d17p vcc vss rppd w=1u l=5.6u
xrl17n d17n vcc vss rppd w=1u l=5.6u
xre17 t17p t17n vss rppd w=1u l=7.4u
xce17 t17p t17n cap_cmim w=8u l=8u
xqt17p t17p vbn e17p vss npn13G2 Nx=1
xrt17p e17p vss vss rppd w=1u l=5.5u
xqt17n t17n vbn e17n vss npn13G2 Nx=1
xrt17n e17n vss vss rppd w=1u l=5.5u
xct5bp d17p st5bp cap_cmim w=2.78u l=2.78u
xmt5bp st5bp therm_5 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt5bp st5bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct5bn d17n st5bn cap_cmim w=2.78u l=2.78u
xmt5bn st5bn therm_5 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt5bn st5bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 18
xq18p d18n d17p t18p vss npn13G2 Nx=1
xq18n d18p d17n t18n vss npn13G2 Nx=1
xrl18p d18p vcc vss rppd w=1u l=5.6u
xrl18n d18n vcc vss rppd w=1u l=5.6u
xre18 t18p t18n vss rppd w=1u l=7.4u
xce18 t18p t18n cap_cmim w=8u l=8u
xqt18p t18p vbn e18p vss npn13G2 Nx=1
xrt18p e18p vss vss rppd w=1u l=5.5u
xqt18n t18n vbn e18n vss npn13G2 Nx=1
xrt18n e18n vss vss rppd w=1u l=5.5u
xct5cp d18p st5cp cap_cmim w=2.78u l=2.78u
xmt5cp st5cp therm_5 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt5cp st5cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct5cn d18n st5cn cap_cmim w=2.78u l=2.78u
xmt5cn st5cn therm_5 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt5cn st5cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 19
xq19p d19n d18p t19p vss npn13G2 Nx=1
xq19n d19p d18n t19n vss npn13G2 Nx=1
xrl19p d19p vcc vss rppd w=1u l=5.6u
xrl19n d19n vcc vss rppd w=1u l=5.6u
xre19 t19p t19n vss rppd w=1u l=7.4u
xce19 t19p t19n cap_cmim w=8u l=8u
xqt19p t19p vbn e19p vss npn13G2 Nx=1
xrt19p e19p vss vss rppd w=1u l=5.5u
xqt19n t19n vbn e19n vss npn13G2 Nx=1
xrt19n e19n vss vss rppd w=1u l=5.5u
xct6ap d19p st6ap cap_cmim w=2.78u l=2.78u
xmt6ap st6ap therm_6 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt6ap st6ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct6an d19n st6an cap_cmim w=2.78u l=2.78u
xmt6an st6an therm_6 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt6an st6an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 20
xq20p d20n d19p t20p vss npn13G2 Nx=1
xq20n d20p d19n t20n vss npn13G2 Nx=1
xrl20p d20p vcc vss rppd w=1u l=5.6u
xrl20n d20n vcc vss rppd w=1u l=5.6u
xre20 t20p t20n vss rppd w=1u l=7.4u
xce20 t20p t20n cap_cmim w=8u l=8u
xqt20p t20p vbn e20p vss npn13G2 Nx=1
xrt20p e20p vss vss rppd w=1u l=5.5u
xqt20n t20n vbn e20n vss npn13G2 Nx=1
xrt20n e20n vss vss rppd w=1u l=5.5u
xct6bp d20p st6bp cap_cmim w=2.78u l=2.78u
xmt6bp st6bp therm_6 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt6bp st6bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct6bn d20n st6bn cap_cmim w=2.78u l=2.78u
xmt6bn st6bn therm_6 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt6bn st6bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 21
xq21p d21n d20p t21p vss npn13G2 Nx=1
xq21n d21p d20n t21n vss npn13G2 Nx=1
xrl21p d21p vcc vss rppd w=1u l=5.6u
xrl21n d21n vcc vss rppd w=1u l=5.6u
xre21 t21p t21n vss rppd w=1u l=7.4u
xce21 t21p t21n cap_cmim w=8u l=8u
xqt21p t21p vbn e21p vss npn13G2 Nx=1
xrt21p e21p vss vss rppd w=1u l=5.5u
xqt21n t21n vbn e21n vss npn13G2 Nx=1
xrt21n e21n vss vss rppd w=1u l=5.5u
xct6cp d21p st6cp cap_cmim w=2.78u l=2.78u
xmt6cp st6cp therm_6 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt6cp st6cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct6cn d21n st6cn cap_cmim w=2.78u l=2.78u
xmt6cn st6cn therm_6 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbt6cn st6cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 22
xq22p d22n d21p t22p vss npn13G2 Nx=1
xq22n d22p d21n t22n vss npn13G2 Nx=1
xrl22p d22p vcc vss rppd w=1u l=5.6u
xrl22n d22n vcc vss rppd w=1u l=5.6u
xre22 t22p t22n vss rppd w=1u l=7.4u
xce22 t22p t22n cap_cmim w=8u l=8u
xqt22p t22p vbn e22p vss npn13G2 Nx=1
xrt22p e22p vss vss rppd w=1u l=5.5u
xqt22n t22n vbn e22n vss npn13G2 Nx=1
xrt22n e22n vss vss rppd w=1u l=5.5u
xct7ap d22p st7ap cap_cmim w=2.51u l=2.51u
xmt7ap st7ap therm_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xbt7ap st7ap vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct7an d22n st7an cap_cmim w=2.51u l=2.51u
xmt7an st7an therm_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xbt7an st7an vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 23
xq23p d23n d22p t23p vss npn13G2 Nx=1
xq23n d23p d22n t23n vss npn13G2 Nx=1
xrl23p d23p vcc vss rppd w=1u l=5.6u
xrl23n d23n vcc vss rppd w=1u l=5.6u
xre23 t23p t23n vss rppd w=1u l=7.4u
xce23 t23p t23n cap_cmim w=8u l=8u
xqt23p t23p vbn e23p vss npn13G2 Nx=1
xrt23p e23p vss vss rppd w=1u l=5.5u
xqt23n t23n vbn e23n vss npn13G2 Nx=1
xrt23n e23n vss vss rppd w=1u l=5.5u
xct7bp d23p st7bp cap_cmim w=2.51u l=2.51u
xmt7bp st7bp therm_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xbt7bp st7bp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct7bn d23n st7bn cap_cmim w=2.51u l=2.51u
xmt7bn st7bn therm_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xbt7bn st7bn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* STAGE 24
xq24p d24n d23p t24p vss npn13G2 Nx=1
xq24n d24p d23n t24n vss npn13G2 Nx=1
xrl24p d24p vcc vss rppd w=1u l=5.6u
xrl24n d24n vcc vss rppd w=1u l=5.6u
xre24 t24p t24n vss rppd w=1u l=7.4u
xce24 t24p t24n cap_cmim w=8u l=8u
xqt24p t24p vbn e24p vss npn13G2 Nx=1
xrt24p e24p vss vss rppd w=1u l=5.5u
xqt24n t24n vbn e24n vss npn13G2 Nx=1
xrt24n e24n vss vss rppd w=1u l=5.5u
xct7cp d24p st7cp cap_cmim w=2.51u l=2.51u
xmt7cp st7cp therm_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xbt7cp st7cp vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xct7cn d24n st7cn cap_cmim w=2.51u l=2.51u
xmt7cn st7cn therm_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xbt7cn st7cn vbn vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OUTPUT
xqop ck_n d24p to vss npn13G2 Nx=1
xqon ck_p d24n to vss npn13G2 Nx=1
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
