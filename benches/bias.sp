* bias testbench
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* The block's own supplies and the reference ramp up from zero in the transient.
vccb vccb 0 dc {vcc} pwl(0 0 2u {vcc})
vddb vddb 0 dc {vdd} pwl(0 0 2u {vdd})
vbg bg 0 dc 1.2 pwl(0 0 2u 1.2)

* REFERENCE
xrext bg iref 0 rppd w=1u l=78u

xbias iref vbn vgn vcas vccb vddb 0 bias

* VBN LOAD
* 396 lane tails lumped, four measured ones
xtail col vbn etail 0 npn13G2 Nx=1 m=396
xrtail etail 0 0 rppd w=1u l=5.5u m=396
vcol col 0 1.2
xunit1 u1 vbn e1 0 npn13G2 Nx=1
xre1 e1 0 0 rppd w=1u l=5.5u
vu1 u1 0 0.5
xunit2 u2 vbn e2 0 npn13G2 Nx=1
xre2 e2 0 0 rppd w=1u l=5.5u
vu2 u2 0 1.5
xunit3 swing vbn e3 0 npn13G2 Nx=1
xre3 e3 0 0 rppd w=1u l=5.5u
xrload vcc swing 0 rppd w=1u l=7.5u
cw_vbn vbn 0 2p

* about a tenth of the lane's base current, switched
iload vbn 0 dc 0 pulse(0 10u 20u 1n 1n 5u 10u)

* VGN LOAD
xgn1 g1 vgn 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vg1 g1 0 0.2
xgn2 g2 vgn 0 0 sg13_lv_nmos w=1u l=1u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
vg2 g2 0 0.3
xgn3 g3 vgn 0 0 sg13_lv_nmos w=1u l=1u m=63 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcas3 c3 vcas g3 0 npn13G2 Nx=1
vc3 c3 0 1.5
cw_vgn vgn 0 1p

.control
set num_threads=1
op
let iref_ua = -i(vbg)*1e6
let vpin = v(iref)
let tail_ua = -i(vu1)*1e6
let tail_vce1v5_ua = -i(vu2)*1e6
let tail_ratio = tail_ua/(2*iref_ua)
let vgn_unit_ua = -i(vg1)*1e6
let vgn_unit_vd0v3_ua = -i(vg2)/4*1e6
let dac_unit_ua = -i(vc3)/63*1e6
let vbn_v = v(vbn)
let vgn_v = v(vgn)
let vcas_v = v(vcas)
let dac_drain_v = v(g3)
let swing_mv = (v(vcc) - v(swing))*1e3
let swing_error_pct = (swing_mv/200 - 1)*100
let power_vcc_mw = -i(vccb)*v(vccb)*1e3
let power_vdd_mw = -i(vddb)*v(vddb)*1e3
let power_mw = power_vcc_mw + power_vdd_mw
print iref_ua vpin tail_ua tail_vce1v5_ua tail_ratio vgn_unit_ua vgn_unit_vd0v3_ua dac_unit_ua vbn_v vgn_v vcas_v dac_drain_v swing_mv swing_error_pct power_vcc_mw power_vdd_mw power_mw
tran 5n 30u 0 2n
meas tran tail_startup find i(vu1) at=19.9u
meas tran vbn_startup_peak max v(vbn) from=0 to=19u
meas tran vbn_before find v(vbn) at=19.9u
meas tran vbn_step_min min v(vbn) from=20u to=21u
meas tran vbn_step_max max v(vbn) from=20u to=25u
meas tran vbn_settled find v(vbn) at=24.9u
meas tran vbn_release_max max v(vbn) from=25u to=26u
let tail_startup_ua = -tail_startup*1e6
let vbn_step_mv = (vbn_before - vbn_step_min)*1e3
let vbn_overshoot_mv = (vbn_step_max - vbn_settled)*1e3
let vbn_load_reg_mv = (vbn_before - vbn_settled)*1e3
print tail_startup_ua vbn_step_mv vbn_overshoot_mv vbn_load_reg_mv
print v(xbias.xa) v(xbias.xr) v(xbias.amp) v(xbias.ca) v(xbias.ct) v(xbias.vset) v(xbias.sr)
.endc
.end
