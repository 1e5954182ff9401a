sequence: the bias and its lane load powered up with vcc first and with vdd first, 1 us apart

.subckt powered vcc vdd bandgap
xrext bandgap iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias

* LOAD SUPPLY
* The tails' collectors sit at 0.48 vcc, where the lane's pairs hold them. Straight on vcc, 1.6 V
* across 656 base-collector junctions lifted vbn to 1.4 V. The sense sources add their current to
* the vcc current.
ecollector collector 0 vcc 0 0.48

* VBN LOAD
* The lane's 656 tail devices on vbn, lumped by emitter resistor.
* Of the two phase mixers' 166 units, 34 conduct at any code, their switches on at vdd, and 132
* sit behind open switches.
vtails collector coltail 0
xtail coltail vbn etail 0 npn13G2 Nx=1 m=290
xrtail etail 0 0 rppd w=1u l=5.5u m=290
xhalf coltail vbn ehalf 0 npn13G2 Nx=1 m=151
xrhalf ehalf 0 0 rppd w=1u l=13u m=151  ; 50 uA latches and followers
xquarter coltail vbn equarter 0 npn13G2 Nx=1 m=48
xrquarter equarter 0 0 rppd w=1u l=26u m=48  ; demux clock follower sinks
xon coltail vbn eon 0 npn13G2 Nx=1 m=34
xron eon son 0 rppd w=1u l=13.5u m=34
xmon son vdd 0 0 sg13_lv_nmos w=1u l=0.13u m=34 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff coltail vbn eoff 0 npn13G2 Nx=1 m=132
xroff eoff soff 0 rppd w=1u l=13.5u m=132
xmoff soff 0 0 0 sg13_lv_nmos w=1u l=0.13u m=132 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_vbn vbn 0 2p

* VGN AND VCAS LOAD
* The DACs' gate area on vgn. At lane codes 275 whole units flow through the cascodes from vcc
* and the rest steer to vdd.
xgn dac vgn 0 0 sg13_lv_nmos w=1u l=1u m=275 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgnsteer vdd vgn 0 0 sg13_lv_nmos w=1u l=1u m=552 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgnlp vdd vgn 0 0 sg13_lv_nmos w=0.2u l=1.25u m=127 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgnioff vdd vgn 0 0 sg13_lv_nmos w=0.15u l=2.5u m=127 ad=0.051p as=0.051p pd=0.98u ps=0.98u
vdac collector cascode 0
xcas cascode vcas dac 0 npn13G2 Nx=1 m=9
cw_vgn vgn 0 1p
.ends powered

* SUPPLIES
* The bandgap runs on vcc, so it rises with vcc in both orders.
vcc_first_vcc a_vcc 0 pwl(0 0 5n {vcc})
vcc_first_vdd a_vdd 0 pwl(0 0 1u 0 1.005u {vdd})
vcc_first_bandgap a_bandgap 0 pwl(0 0 5n 1.2)
vdd_first_vcc b_vcc 0 pwl(0 0 1u 0 1.005u {vcc})
vdd_first_vdd b_vdd 0 pwl(0 0 5n {vdd})
vdd_first_bandgap b_bandgap 0 pwl(0 0 1u 0 1.005u 1.2)

xvcc_first a_vcc a_vdd a_bandgap powered
xvdd_first b_vcc b_vdd b_bandgap powered

* STEP GUARD
* A 5 GHz sine pair on its own RC node holds the step near 28 ps through both ramps and the
* settling after them, and lets the run stride through the microsecond between. A 2 ns step
* limit alone stopped at the second ramp with a time step too small. Both windows open and
* close on whole periods, where the sines are zero.
bguard_s guard_s 0 v = (time < 60n || time > 1u) ? sin(2*pi*5e9*time) : 0
bguard_c guard_c 0 v = (time < 60n || time > 1u) ? cos(2*pi*5e9*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.control
set num_threads=1
tran 10p 1.06u 0 2n uic

* PEAKS
* Settled currents are read over the last 5 ns, 50 ns after the second supply.
let late = time ge 1.055u
let vcc_first_i = -i(vcc_first_vcc) + i(v.xvcc_first.vtails) + i(v.xvcc_first.vdac)
let vdd_first_i = -i(vdd_first_vcc) + i(v.xvdd_first.vtails) + i(v.xvdd_first.vdac)
let vcc_first_settled_ma = 1e3*vecmax(vcc_first_i*late)
let vdd_first_settled_ma = 1e3*vecmax(vdd_first_i*late)
let vcc_first_peak_ma = 1e3*vecmax(vcc_first_i)
let vdd_first_peak_ma = 1e3*vecmax(vdd_first_i)
let vcc_first_peak_ratio = vcc_first_peak_ma/vcc_first_settled_ma
let vdd_first_peak_ratio = vdd_first_peak_ma/vdd_first_settled_ma
let vcc_peak_ratio = vcc_first_peak_ratio
if vdd_first_peak_ratio > vcc_peak_ratio
  let vcc_peak_ratio = vdd_first_peak_ratio
end

* VCC ALONE
let alone = time ge 10n and time le 1u
let vbn_alone_max_v = vecmax(v(xvcc_first.vbn)*alone)
let vcc_alone_ma = 1e3*vecmax(vcc_first_i*alone)
let tails_alone_ma = 1e3*vecmax(i(v.xvcc_first.vtails)*alone)
let vbn_settled_v = v(xvcc_first.vbn)[length(time) - 1]
let vbn_vdd_first_max_v = vecmax(v(xvdd_first.vbn))

print vcc_first_settled_ma vcc_first_peak_ma vcc_first_peak_ratio
print vdd_first_settled_ma vdd_first_peak_ma vdd_first_peak_ratio vcc_peak_ratio
print vbn_alone_max_v vcc_alone_ma tails_alone_ma vbn_settled_v vbn_vdd_first_max_v
.endc
.end
