.subckt idac6_lv b0 b1 b2 b3 b4 b5 b6 sum vgn vdd vss unit=1
* A whole unit is one w=1u l=1u device at vgn, as in the bias block. The two fractional LSBs in
* use get their own narrow, long device (w=0.2u l=1.25u gives 0.2 of a unit, w=0.15u l=2.5u
* about 0.1), because a longer device alone does not scale at this overdrive.
.param wu={unit >= 1 ? 1e-6 : (unit >= 0.15 ? 0.2e-6 : 0.15e-6)}
.param lu={unit >= 1 ? 1e-6 : (unit >= 0.15 ? 1.25e-6 : 2.5e-6)}
.param mu={max(1, floor(unit + 0.5))}
.param au={wu*0.34e-6}
.param pu={2*wu + 0.68e-6}

* BRANCHES
* Gate area is about 1 um2 a unit, so the five DACs load vgn with a few pF.
xmu0 d0 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*1} ad={au} as={au} pd={pu} ps={pu}
xms0 sum b0 d0 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*1+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; a switch per unit, equal drop
xmu1 d1 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*2} ad={au} as={au} pd={pu} ps={pu}
xms1 sum b1 d1 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*2+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu2 d2 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*4} ad={au} as={au} pd={pu} ps={pu}
xms2 sum b2 d2 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*4+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3 d3 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*8} ad={au} as={au} pd={pu} ps={pu}
xms3 sum b3 d3 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*8+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4 d4 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*16} ad={au} as={au} pd={pu} ps={pu}
xms4 sum b4 d4 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*16+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5 d5 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*32} ad={au} as={au} pd={pu} ps={pu}
xms5 sum b5 d5 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*32+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6 d6 vgn vss vss sg13_lv_nmos w={wu} l={lu} m={mu*64} ad={au} as={au} pd={pu} ps={pu}
xms6 sum b6 d6 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*64+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STEERING
* A branch left without current collapses its drain and is slow to recover, so each branch
* steers its current to vdd while its bit is low.
xmip0 bn0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin0 bn0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd0 vdd bn0 d0 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*1+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip1 bn1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin1 bn1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd1 vdd bn1 d1 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*2+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip2 bn2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin2 bn2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd2 vdd bn2 d2 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*4+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip3 bn3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin3 bn3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd3 vdd bn3 d3 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*8+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip4 bn4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin4 bn4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd4 vdd bn4 d4 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*16+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip5 bn5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin5 bn5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd5 vdd bn5 d5 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*32+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip6 bn6 b6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin6 bn6 b6 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd6 vdd bn6 d6 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(unit*64+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WIRES
cw_vgn vgn vss 5f
.ends idac6_lv

* The lv switches and sources above sink through an npn cascode, so no lv drain sees the HBT node.
* The LP DAC takes idac6_lv alone, because the LP pair above it is its cascode.
.subckt idac6 b0 b1 b2 b3 b4 b5 b6 out vgn vcas vdd vss unit=1
.param mu={max(1, floor(unit + 0.5))}
xcore b0 b1 b2 b3 b4 b5 b6 sum vgn vdd vss idac6_lv unit={unit}
xqc out vcas sum vss npn13G2 Nx={mu}  ; 0.3 mA an emitter unit at full scale
cw_vcas vcas vss 5f
.ends idac6
