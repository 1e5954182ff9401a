* bias power-up testbench
* SUPPLIES
* Supplies and the bandgap rise from zero over 5 ns, as in every block run and the lane run.
vccb vccb 0 pwl(0 0 5n {vcc})
vddb vddb 0 pwl(0 0 5n {vdd})
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u

xbias iref vbn vgn vcas vccb vddb 0 bias

* VBN LOAD
* The lane's 656 tail devices on vbn, lumped by emitter resistor, one full unit measured.
* Of the two phase mixers' 166 units, 34 conduct at any code and 132 sit behind open switches.
vcol col 0 pwl(0 0 5n 1.2)
vtails col coltail 0
xtail coltail vbn etail 0 npn13G2 Nx=1 m=290
xrtail etail 0 0 rppd w=1u l=5.5u m=290
xhalf coltail vbn ehalf 0 npn13G2 Nx=1 m=185
xrhalf ehalf 0 0 rppd w=1u l=13u m=185  ; 50 uA latches, followers and mixer units
xquarter coltail vbn equarter 0 npn13G2 Nx=1 m=48
xrquarter equarter 0 0 rppd w=1u l=26u m=48  ; demux clock follower sinks
xoff coltail vbn eoff 0 npn13G2 Nx=1 m=132
xroff eoff soff 0 rppd w=1u l=13.5u m=132
xmoff soff 0 0 0 sg13_lv_nmos w=1u l=0.13u m=132 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xunit u1 vbn e1 0 npn13G2 Nx=1
xre1 e1 0 0 rppd w=1u l=5.5u
vu1 u1 0 pwl(0 0 5n 1.2)
cw_vbn vbn 0 2p

* VGN AND VCAS LOAD
* The six idac6 and the offset DAC hang 906 um2 of gate on vgn, 827 whole units and the lp and
* ioff DACs' 127 fractional devices each. At lane codes 275 whole units flow through the nine cascode
* emitters and the rest steer to vdd.
xgn dac vgn 0 0 sg13_lv_nmos w=1u l=1u m=275 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgnsteer vddb vgn 0 0 sg13_lv_nmos w=1u l=1u m=552 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgnlp vddb vgn 0 0 sg13_lv_nmos w=0.2u l=1.25u m=127 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgnioff vddb vgn 0 0 sg13_lv_nmos w=0.15u l=2.5u m=127 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcas cdac vcas dac 0 npn13G2 Nx=1 m=9
vcdac cdac 0 pwl(0 0 5n 1.5)
cw_vgn vgn 0 1p

* DAC UNIT GM
* Two units 1 mV either side of vgn give the unit's gm/Id, and with it the vgn band.
bgnup gnup 0 v = v(vgn) + 1m
bgndown gndown 0 v = v(vgn) - 1m
vunitup dac dunitup 0
vunitdown dac dunitdown 0
xunitup dunitup gnup 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xunitdown dunitdown gndown 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set num_threads=1
tran 1p 40n 0 5p uic

* SETTLING
* The vbn and vgn bands are one percent of the current that the net sets, the vcas band one
* percent of its voltage. Final values are taken at 40 ns, where a 200 ns run agrees with them
* within 0.1 mV.
let last = length(time) - 1
let ramp_end = 5n
let unit_gm_id_per_v = ln(i(vunitup)[last]/i(vunitdown)[last])/2m
let vgn_band_mv = 0.01/unit_gm_id_per_v*1e3
let vbn_band_mv = 1.5
let vcas_band_mv = 0.01*v(vcas)[last]*1e3
foreach net vbn vgn vcas
  let wave = v($net)
  let final = wave[last]
  let outside = abs(wave - final) gt {$net}_band_mv*1e-3
  let {$net}_final_v = final
  let {$net}_settle_ns = (vecmax(time*outside) - ramp_end)*1e9
end
let bias_settle_ns = vbn_settle_ns
if vgn_settle_ns > bias_settle_ns
  let bias_settle_ns = vgn_settle_ns
end
if vcas_settle_ns > bias_settle_ns
  let bias_settle_ns = vcas_settle_ns
end
let vbn_overshoot_mv = (vecmax(v(vbn)) - vbn_final_v)*1e3
let vpin_final_v = v(iref)[last]
let tail_final_ua = -i(vu1)[last]*1e6
let tail_peak_ua = -vecmin(i(vu1))*1e6
let tails_peak_ma = vecmax(i(vtails))*1e3
let tails_final_ma = i(vtails)[last]*1e3
let vcc_peak_ma = -vecmin(i(vccb))*1e3
let vcc_final_ma = -i(vccb)[last]*1e3
let vdd_final_ma = -i(vddb)[last]*1e3

* LV DEVICES
* Worst voltage between any two terminals of the block's lv devices
let lv_vmax_v = 0
foreach pair v(xbias.pb)-v(vddb) v(xbias.tail)-v(xbias.pb) v(xbias.tail)-v(vddb)
+ v(xbias.da)-v(iref) v(xbias.da)-v(xbias.sa) v(xbias.da)-v(vddb) v(iref)-v(xbias.sa) v(iref)-v(vddb) v(xbias.sa)-v(vddb)
+ v(vgn)-v(xbias.vset) v(vgn)-v(xbias.sb) v(vgn)-v(vddb) v(xbias.vset)-v(xbias.sb) v(xbias.vset)-v(vddb) v(xbias.sb)-v(vddb)
+ v(xbias.da) v(vgn)-v(xbias.da) v(vgn) v(vddb) v(iref)-v(vgn) v(iref)
+ v(xbias.bx) v(xbias.bx)-v(iref) v(xbias.bx)-v(vddb) v(xbias.bx)-v(xbias.pb) v(xbias.bx)-v(vgn)
+ v(xbias.sr)-v(vgn) v(xbias.sr) v(xbias.ctm)-v(vgn) v(xbias.ctm) v(vbn)-v(vgn) v(vbn) v(dac)-v(vgn) v(dac)
  let peak = vecmax(abs($pair))
  if peak > lv_vmax_v
    let lv_vmax_v = peak
  end
end

* START-UP CURRENTS
* The boost is off with its gate near vdd, and hold sits well under a Vbe.
let boost_gate_final_v = v(vddb)[last] - v(xbias.bx)[last]
let hold_final_v = v(xbias.hold)[last]
let startup_follower_na = (v(xbias.esu)[last] - v(xbias.cz)[last])*1e6
let startup_su_drop_v = v(vccb)[last] - v(xbias.su)[last]

print vbn_final_v vgn_final_v vcas_final_v vpin_final_v tail_final_ua
print unit_gm_id_per_v vgn_band_mv vbn_band_mv vcas_band_mv
print vgn_settle_ns vcas_settle_ns vbn_settle_ns bias_settle_ns
print vbn_overshoot_mv tail_peak_ua tails_peak_ma tails_final_ma vcc_peak_ma vcc_final_ma vdd_final_ma lv_vmax_v
print boost_gate_final_v hold_final_v startup_follower_na startup_su_drop_v
.endc
.end
