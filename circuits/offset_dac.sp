.subckt offset_dac code_0 code_1 code_2 code_3 code_4 code_5 out_p out_n vgn vcas vdd vss

* BINARY LOWER BITS
* Each unit is one w=1u l=1u device at vgn, the bias block's own reference unit, so a unit carries
* a tenth of iref (5 uA) and the 65 units put about 0.6 pF on vgn.
xmu0 d0 vgn vss vss sg13_lv_nmos w=1u l=1u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu1 d1 vgn vss vss sg13_lv_nmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu2 d2 vgn vss vss sg13_lv_nmos w=1u l=1u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* THERMOMETER UPPER BITS
* seven elements of eight units each, for code_5 to code_3
xmt1 e1 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt2 e2 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt3 e3 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt4 e4 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt5 e5 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt6 e6 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt7 e7 vgn vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STEERING
* A high bit steers its current to out_p. The lane crosses the outputs at the monitor, so code 63
* gives the highest threshold.
* Every element always conducts on one side, which keeps its drain out of the knee.
xsp0 sp b0 d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ one switch a unit, so every unit sees the same drop
xsn0 sn b0n d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp1 sp b1 d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn1 sn b1n d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp2 sp b2 d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn2 sn b2n d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp3 sp t1 e1 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn3 sn t1n e1 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp4 sp t2 e2 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn4 sn t2n e2 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp5 sp t3 e3 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn5 sn t3n e3 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp6 sp t4 e4 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn6 sn t4n e4 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp7 sp t5 e5 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn7 sn t5n e5 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp8 sp t6 e6 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn8 sn t6n e6 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp9 sp t7 e7 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn9 sn t7n e7 vss sg13_lv_nmos w=0.5u l=0.13u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* KEEP-ALIVE
* One fixed unit on each side, so neither cascode is cut off at code 0 or 63. Cut off, its emitter
* floats up by 0.3 V and the next LSB needs about 2 ns to pull it back.
xmkp sp vgn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmkn sn vgn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CASCODES
* The outputs sit on the monitor summer's emitters near 1.1 V, so the switches see only vcas less a vbe.
xqcp out_p vcas sp vss npn13G2 Nx=1
xqcn out_n vcas sn vss npn13G2 Nx=1

* LOWER BIT DRIVERS
xib0p b0n code_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ minimum, static levels
xib0n b0n code_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbb0p b0 b0n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbb0n b0 b0n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib1p b1n code_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xib1n b1n code_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbb1p b1 b1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbb1n b1 b1n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xib2p b2n code_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xib2n b2n code_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbb2p b2 b2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbb2n b2 b2n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* THERMOMETER DECODER
* Each gate gives an inverted level t1n to t7n for code_5 to code_3, and an inverter the true one.
* t1n = nor(code_3, code_4, code_5)
xd1pa d1a code_5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ stacked devices wider
xd1pb d1b code_4 d1a vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd1pc t1n code_3 d1b vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd1na t1n code_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd1nb t1n code_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd1nc t1n code_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* t2n = nor(code_4, code_5)
xd2pa d2a code_5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd2pb t2n code_4 d2a vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd2na t2n code_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd2nb t2n code_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* t3n = not(code_5 or (code_4 and code_3))
xd3pa d3a code_5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3pb t3n code_4 d3a vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3pc t3n code_3 d3a vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd3na t3n code_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd3nb t3n code_4 d3b vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd3nc d3b code_3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* t4n = not(code_5)
xd4p t4n code_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd4n t4n code_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* t5n = not(code_5 and (code_4 or code_3))
xd5pa t5n code_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd5pb t5n code_4 d5a vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd5pc d5a code_3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xd5na t5n code_5 d5b vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd5nb d5b code_4 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd5nc d5b code_3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* t6n = nand(code_4, code_5)
xd6pa t6n code_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd6pb t6n code_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd6na t6n code_5 d6a vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd6nb d6a code_4 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* t7n = nand(code_3, code_4, code_5)
xd7pa t7n code_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd7pb t7n code_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd7pc t7n code_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd7na t7n code_5 d7a vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xd7nb d7a code_4 d7b vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xd7nc d7b code_3 vss vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* true levels
xit1p t1 t1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit1n t1 t1n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xit2p t2 t2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit2n t2 t2n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xit3p t3 t3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit3n t3 t3n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xit4p t4 t4n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit4n t4 t4n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xit5p t5 t5n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit5n t5 t5n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xit6p t6 t6n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit6n t6 t6n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xit7p t7 t7n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xit7n t7 t7n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WIRES
cw_vgn vgn vss 5f
cw_vcas vcas vss 5f
.ends offset_dac
