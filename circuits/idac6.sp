.subckt stack10 top g vss
xm1 top g n1 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; ten in series carry about 0.1 of a unit
xm2 n1 g n2 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm3 n2 g n3 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm4 n3 g n4 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm5 n4 g n5 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm6 n5 g n6 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm7 n6 g n7 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm8 n7 g n8 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9 n8 g n9 vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm10 n9 g vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends stack10

.subckt idac6 b0 b1 b2 b3 b4 b5 b6 out vgn vcas vdd vss unit=1
* Every branch is built from stacks of ten unit devices in series, each about a tenth of a unit:
* a single longer device does not scale (l = 10u carries 0.17 of a unit, not 0.1). unit is
* therefore a multiple of 0.1.
.param tenths={max(1,floor(10*unit+0.5))} nx={max(1,floor(unit+0.5))}

* BRANCHES
xmu0 d0 vgn vss stack10 m={tenths*1}
xms0 sum b0 d0 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*1/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; a switch per unit, equal drop
xmu1 d1 vgn vss stack10 m={tenths*2}
xms1 sum b1 d1 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*2/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu2 d2 vgn vss stack10 m={tenths*4}
xms2 sum b2 d2 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*4/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu3 d3 vgn vss stack10 m={tenths*8}
xms3 sum b3 d3 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*8/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu4 d4 vgn vss stack10 m={tenths*16}
xms4 sum b4 d4 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*16/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu5 d5 vgn vss stack10 m={tenths*32}
xms5 sum b5 d5 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*32/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu6 d6 vgn vss stack10 m={tenths*64}
xms6 sum b6 d6 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*64/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STEERING
* A stack left without current collapses and is slow to recover, so each branch steers its
* current to vdd while its bit is low.
xmip0 bn0 b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin0 bn0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd0 vdd bn0 d0 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*1/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip1 bn1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin1 bn1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd1 vdd bn1 d1 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*2/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip2 bn2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin2 bn2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd2 vdd bn2 d2 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*4/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip3 bn3 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin3 bn3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd3 vdd bn3 d3 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*8/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip4 bn4 b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin4 bn4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd4 vdd bn4 d4 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*16/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip5 bn5 b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin5 bn5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd5 vdd bn5 d5 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*32/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip6 bn6 b6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.26u ps=1.26u
xmin6 bn6 b6 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xmd6 vdd bn6 d6 vss sg13_lv_nmos w=1u l=0.13u m={max(1,floor(tenths*64/10+0.5))} ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CASCODE
xqc out vcas sum vss npn13G2 Nx={nx}  ; 0.3 mA an emitter unit at full scale

* WIRES
cw_vgn vgn vss 5f
cw_vcas vcas vss 5f
.ends idac6
