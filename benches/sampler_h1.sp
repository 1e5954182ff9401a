sampler summer gain, h1 step and h1 settling
.param ih1a=60u ih1b=120u rsource=200

* SUPPLIES AND BIAS UNIT
* The follower carries the tails' base current, so the unit keeps its whole 100 uA.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibn vcc cbias 100u
xqbias cbias vbn ebias 0 npn13G2 Nx=1
xrbias ebias 0 0 rppd w=1u l=5.5u
xqhelp vcc cbias vbn 0 npn13G2 Nx=1
xrhelp vbn 0 0 rppd w=1u l=30u

* STATIC SAMPLER: clock held high, fb held at a one
vin din 0 0
bsp sin_p 0 v={vcc-0.5}+v(din)/2
bsn sin_n 0 v={vcc-0.5}-v(din)/2
vfb dfb 0 0.2
bfp sfb_p 0 v={vcc-0.1}+v(dfb)/2
bfn sfb_n 0 v={vcc-0.1}-v(dfb)/2
vsck_p sck_p 0 {vcc}
vsck_n sck_n 0 {vcc-0.3}
ihs sih1 0 {ih1a}
ibnstatic vcc cstatic 100u
xqstatic cstatic vbnstatic estatic 0 npn13G2 Nx=1
xrstatic estatic 0 0 rppd w=1u l=5.5u
xqstatich vcc cstatic vbnstatic 0 npn13G2 Nx=1
xrstatich vbnstatic 0 0 rppd w=1u l=30u
xstatic sin_p sin_n sck_p sck_n sfb_p sfb_n slat_p slat_n sq_p sq_n sih1 vbnstatic vcc 0 sampler

* PAIR FOR H1 SETTLING
* The even sampler decides +-20 mV (the smallest eye at slow) with its own tap held
* balanced, so its master latch regenerates from a small value after each edge.
* The odd summer sees a flat input and only the tap.
* data_delay's output stage drives ckd: 0.55 V a side behind 250 ohm, with the clock spine
vckp cksrc_p 0 pulse({vcc-0.55} {vcc} 2.5p 12p 12p 50.5p 125p)
vckn cksrc_n 0 pulse({vcc} {vcc-0.55} 2.5p 12p 12p 50.5p 125p)
rckp cksrc_p ck_p 250
rckn cksrc_n ck_n 250
cspine_p ck_p 0 20f
cspine_n ck_n 0 20f
vde ddata 0 pulse(-0.02 0.02 42.5p 17p 17p 108p 250p)
bep esrc_p 0 v={vcc-0.5}+v(ddata)/2
ben esrc_n 0 v={vcc-0.5}-v(ddata)/2
rep esrc_p ein_p {rsource}
ren esrc_n ein_n {rsource}
rop osrc ein_p2 {rsource}
ron osrc ein_n2 {rsource}
vosrc osrc 0 {vcc-0.5}
cep ein_p 0 15f
cen ein_n 0 15f
cop ein_p2 0 15f
con ein_n2 0 15f
iheven ih1_even 0 {ih1b}
ihodd ih1_odd 0 {ih1b}
cdeven ih1_even 0 30f
cdodd ih1_odd 0 30f
vbal bal 0 {vcc-0.1}
xeven ein_p ein_n ck_p ck_n bal bal late_p late_n qe_p qe_n ih1_even vbn vcc 0 sampler
xodd ein_p2 ein_n2 ck_n ck_p late_p late_n lato_p lato_n qo_p qo_n ih1_odd vbn vcc 0 sampler
* mux21 inputs on lat
cmux_p late_p 0 10f
cmux_n late_n 0 10f
cmuxo_p lato_p 0 10f
cmuxo_n lato_n 0 10f

* MONITOR ON THE ODD MASTER LATCH
* As in the lane, the monitor's h1 pair hears lato, and at mid scan code the monitor decides with
* the even sampler, on its input. Its scan clock is a copy of the ckd source.
vcksp ckssrc_p 0 pulse({vcc-0.55} {vcc} 2.5p 12p 12p 50.5p 125p)
vcksn ckssrc_n 0 pulse({vcc} {vcc-0.55} 2.5p 12p 12p 50.5p 125p)
rcksp ckssrc_p cks_p 250
rcksn ckssrc_n cks_n 250
ccks_p cks_p 0 20f                                $ mon_capture clock pair and matching load
ccks_n cks_n 0 20f
ihmon ih1_mon 0 {ih1b}                            $ its own h1 DAC at the samplers' code
cdmon ih1_mon 0 30f
xmon ein_p ein_n cks_p cks_n lato_p lato_n qm_p qm_n moff_p moff_n ih1_mon vbn vcc 0 monitor_slicer
cqm_p qm_p 0 20f                                  $ mon_capture input pair
cqm_n qm_n 0 20f

* MONITOR OFFSET DAC
* Mid code, outputs crossed as in the lane. vgn and vcas come from copies of the bias block's iref
* sink and cascode base, because with the block itself the operating point failed.
vmoff_5 moff_5 0 {vdd}
xdac_mon 0 0 0 0 0 moff_5 moff_n moff_p vgn vcas vdd 0 offset_dac
ivgn vdd vgn 50u                                  $ iref
xmref vgn vgn 0 0 sg13_lv_nmos w=1u l=1u m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrct vcc vcas 0 rppd w=1u l=27.5u
xrcu vcas vcasi 0 rppd w=2u l=2.5u
xqcd vcasi vcasi ecd 0 npn13G2 Nx=2
xrcd ecd 0 0 rppd w=2u l=7.5u
* The cascode emitters are seeded at the drains' working level. From zero the operating point
* ended in NaN at all three corners.
.nodeset v(xdac_mon.sp)=0.26 v(xdac_mon.sn)=0.26

.control
set num_threads=1

* SUMMER GAIN AND H1 STEP
op
let sum_cm = (v(xstatic.sum_p) + v(xstatic.sum_n)) / 2
let vccv = v(vcc)
let sum_cm_below_vcc_mv = (vccv - sum_cm) * 1e3
let ih1_pin_v = v(sih1)
print sum_cm_below_vcc_mv ih1_pin_v
dc vin -0.2 0.2 0.002
let s = v(xstatic.sum_p) - v(xstatic.sum_n)
meas dc thr_a when s=0
set thr_a = $&thr_a
meas dc s_lo find s at=-0.01
meas dc s_hi find s at=0.01
meas dc s_m150 find s at=-0.15
meas dc s_p150 find s at=0.15
let summer_gain = (s_hi - s_lo) / 0.02
let summer_gain_150mv = (s_p150 - s_m150) / 0.3 / summer_gain
print summer_gain summer_gain_150mv
alter ihs dc = 120u
dc vin -0.2 0.2 0.002
let s = v(xstatic.sum_p) - v(xstatic.sum_n)
meas dc thr_b when s=0
set thr_b = $&thr_b
alter vfb dc = -0.2
dc vin -0.2 0.2 0.002
let s = v(xstatic.sum_p) - v(xstatic.sum_n)
meas dc thr_c when s=0
meas dc s_zero find s at=0
set h1_level = $&s_zero
* c_h1: tap weight per uA for d = +-1; the flip moves the summer by twice that
let c_h1_mv_per_ua = ($thr_b - $thr_a) * 1e3 / 60
let h1_flip_mv_per_ua = ($thr_b - thr_c) * 1e3 / 120
let c_h1_mv_at_120ua = $thr_b * 1e3
print c_h1_mv_per_ua h1_flip_mv_per_ua c_h1_mv_at_120ua

* H1 SETTLING AT THE ODD SUMMER
* 90 % of the full step, from -level to +level with level from the static summer
tran 0.25p 1.6n
let cke = v(ck_p) - v(ck_n)
let sumo = v(xodd.sum_p) - v(xodd.sum_n)
let level = abs($h1_level)
let h1_level_mv = level * 1e3
print h1_level_mv
meas tran t_edge when cke=0 rise=9
let v_up = 0.8 * level
meas tran t_90 when sumo=$&v_up rise=1 from=$&t_edge
let h1_settle_rise_ps = (t_90 - t_edge) * 1e12
meas tran t_edge2 when cke=0 rise=10
let v_down = -0.8 * level
meas tran t_902 when sumo=$&v_down fall=1 from=$&t_edge2
let h1_settle_fall_ps = (t_902 - t_edge2) * 1e12
print h1_settle_rise_ps h1_settle_fall_ps

* TAP AT THE DECISION: the odd summer's tap term at the odd master's next hold edge,
* as a fraction of the static level
let cklo = v(xodd.ckl_p) - v(xodd.ckl_n)
meas tran t_hold_rise when cklo=0 rise=1 from=$&t_edge
meas tran t_hold_fall when cklo=0 rise=1 from=$&t_edge2
meas tran tap_rise find sumo at=t_hold_rise
meas tran tap_fall find sumo at=t_hold_fall
let h1_hold_ratio_rise = tap_rise / level
let h1_hold_ratio_fall = -tap_fall / level
print h1_hold_ratio_rise h1_hold_ratio_fall
.endc
.end
