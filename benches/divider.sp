divider reset requests and restart phase

* SUPPLIES
* The supplies and vbn ramp up from zero, because the operating point of the bistable latches and
* the CMOS edge detector together does not converge at every corner. The reference diode stays
* biased throughout, since at zero current its operating point is singular.
vcc vcc 0 pwl(0 0 1n {vcc})
vdd vdd 0 pwl(0 0 1n {vdd})
vsense_cc vcc vcc_div 0
vsense_dd vdd vdd_div 0

* BIAS
* The reference current is a large voltage over an rppd, so the tail currents track 1/R at every
* corner as the bias block makes them. The buffer stands for the bias block's output stage.
vbandgap bandgap 0 10
xrref bandgap vref 0 rppd w=1u l=349u
xqref vref vref eref 0 npn13G2 Nx=1
xrunit eref 0 0 rppd w=1u l=5.5u
bvbn vbn 0 v = v(vref) * (time < 1n ? time / 1n : 1)

* CLOCK
* CML clock as data_delay gives it: vcc / vcc-0.3 V a side, 20 ps edges, through 50 ohm.
* Its grid starts at 0, so a phase taken modulo a clock period is a phase against ckd.
vckp ckp_src vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
vckn ckn_src vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
rckp ckp_src ckd_p 50
rckn ckn_src ckd_n 50
cckp ckd_p 0 15f
cckn ckd_n 0 15f

* RESET REQUESTS
* Launched from the word clock, so each one rises at the same point of the 1 ns grid. The first is
* short, the second held for 20 ns, the third one word clock long.
vrst rst_src 0 pwl(0 0 8.30n 0 8.33n {vdd} 10.30n {vdd} 10.33n 0
+ 16.30n 0 16.33n {vdd} 36.30n {vdd} 36.33n 0
+ 40.30n 0 40.33n {vdd} 48.30n {vdd} 48.33n 0)
rrst rst_src rst_div 200

* DIVIDER
xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd_div vcc_div 0 divider

* LOADS
* about 10 fF a side for each clock input
cl4p ck4_p 0 20f
cl4n ck4_n 0 20f
cl2p ck2_p 0 40f
cl2n ck2_n 0 40f
cl1p ck1_p 0 90f
cl1n ck1_n 0 90f

.control
set num_threads=1
tran 1p 50n 0 2.5p
let vckd = v(ckd_p) - v(ckd_n)
let v4 = v(ck4_p) - v(ck4_n)
let v2 = v(ck2_p) - v(ck2_n)
let v1 = v(ck1_p) - v(ck1_n)
let vrst = v(xdiv.rst_e) - (v(xdiv.c8p) + v(xdiv.c8n)) / 2

* POWER AND SWING
meas tran icc avg i(vsense_cc) from=3n to=8n
meas tran idd avg i(vsense_dd) from=3n to=8n
meas tran vcc_level avg v(vcc) from=3n to=8n
meas tran vdd_level avg v(vdd) from=3n to=8n
let power_vcc_mw = icc * vcc_level * 1e3
let power_vdd_mw = idd * vdd_level * 1e3
meas tran ck4_max max v4 from=4n to=8n
meas tran ck4_min min v4 from=4n to=8n
meas tran ck2_max max v2 from=4n to=8n
meas tran ck2_min min v2 from=4n to=8n
meas tran ck1_max max v1 from=4n to=8n
meas tran ck1_min min v1 from=4n to=8n
let ck4_swing_vppd = ck4_max - ck4_min
let ck2_swing_vppd = ck2_max - ck2_min
let ck1_swing_vppd = ck1_max - ck1_min
print power_vcc_mw power_vdd_mw ck4_swing_vppd ck2_swing_vppd ck1_swing_vppd

* REQUESTS
* A failed measure keeps its old value, so every time is cleared first and checked after.
let resume_ok = 1

let t_on = 0
let t_off = 0
let t4 = 0
let t2 = 0
let t1 = 0
let t1b = 0
meas tran t_on when vrst=0 rise=1 td=8.3n
meas tran t_off when vrst=0 fall=1 td=$&t_on
meas tran t4 when v4=0 rise=1 td=$&t_off
meas tran t2 when v2=0 rise=1 td=$&t_off
meas tran t1 when v1=0 rise=1 td=$&t_off
let t1_next = t1 + 10p
meas tran t1b when v1=0 rise=1 td=$&t1_next
if (t_on = 0) | (t_off = 0) | (t4 = 0) | (t2 = 0) | (t1 = 0) | (t1b = 0)
  let resume_ok = 0
end
if (t1b - t1 > 1.05n) | (t1 - t_off > 3n)
  let resume_ok = 0
end
let reset_cycles_1 = floor((t_off - t_on) / 125p + 0.5)
let phase_ck4_ps_1 = (t4 - floor(t4 / 250p) * 250p) * 1e12
let phase_ck2_ps_1 = (t2 - floor(t2 / 500p) * 500p) * 1e12
let phase_ck1_ps_1 = (t1 - floor(t1 / 1n) * 1n) * 1e12
let restart_ck1_ps_1 = (t1 - 8.3n) * 1e12
let release_phase_ps_1 = (t_off - floor(t_off / 125p) * 125p) * 1e12
print reset_cycles_1 phase_ck4_ps_1 phase_ck2_ps_1 phase_ck1_ps_1 restart_ck1_ps_1 release_phase_ps_1

let t_on = 0
let t_off = 0
let t4 = 0
let t2 = 0
let t1 = 0
let t1b = 0
meas tran t_on when vrst=0 rise=1 td=16.3n
meas tran t_off when vrst=0 fall=1 td=$&t_on
meas tran t4 when v4=0 rise=1 td=$&t_off
meas tran t2 when v2=0 rise=1 td=$&t_off
meas tran t1 when v1=0 rise=1 td=$&t_off
let t1_next = t1 + 10p
meas tran t1b when v1=0 rise=1 td=$&t1_next
if (t_on = 0) | (t_off = 0) | (t4 = 0) | (t2 = 0) | (t1 = 0) | (t1b = 0)
  let resume_ok = 0
end
if (t1b - t1 > 1.05n) | (t1 - t_off > 3n)
  let resume_ok = 0
end
let reset_cycles_2 = floor((t_off - t_on) / 125p + 0.5)
let phase_ck4_ps_2 = (t4 - floor(t4 / 250p) * 250p) * 1e12
let phase_ck2_ps_2 = (t2 - floor(t2 / 500p) * 500p) * 1e12
let phase_ck1_ps_2 = (t1 - floor(t1 / 1n) * 1n) * 1e12
let restart_ck1_ps_2 = (t1 - 16.3n) * 1e12
let release_phase_ps_2 = (t_off - floor(t_off / 125p) * 125p) * 1e12
print reset_cycles_2 phase_ck4_ps_2 phase_ck2_ps_2 phase_ck1_ps_2 restart_ck1_ps_2 release_phase_ps_2

let t_on = 0
let t_off = 0
let t4 = 0
let t2 = 0
let t1 = 0
let t1b = 0
meas tran t_on when vrst=0 rise=1 td=40.3n
meas tran t_off when vrst=0 fall=1 td=$&t_on
meas tran t4 when v4=0 rise=1 td=$&t_off
meas tran t2 when v2=0 rise=1 td=$&t_off
meas tran t1 when v1=0 rise=1 td=$&t_off
let t1_next = t1 + 10p
meas tran t1b when v1=0 rise=1 td=$&t1_next
if (t_on = 0) | (t_off = 0) | (t4 = 0) | (t2 = 0) | (t1 = 0) | (t1b = 0)
  let resume_ok = 0
end
if (t1b - t1 > 1.05n) | (t1 - t_off > 3n)
  let resume_ok = 0
end
let reset_cycles_3 = floor((t_off - t_on) / 125p + 0.5)
let phase_ck4_ps_3 = (t4 - floor(t4 / 250p) * 250p) * 1e12
let phase_ck2_ps_3 = (t2 - floor(t2 / 500p) * 500p) * 1e12
let phase_ck1_ps_3 = (t1 - floor(t1 / 1n) * 1n) * 1e12
let restart_ck1_ps_3 = (t1 - 40.3n) * 1e12
let release_phase_ps_3 = (t_off - floor(t_off / 125p) * 125p) * 1e12
print reset_cycles_3 phase_ck4_ps_3 phase_ck2_ps_3 phase_ck1_ps_3 restart_ck1_ps_3 release_phase_ps_3

let reset_pulse_ck8_cycles = reset_cycles_1
let reset_cycles_spread = abs(reset_cycles_2 - reset_cycles_1) + abs(reset_cycles_3 - reset_cycles_1)
let phase_spread_ps = abs(phase_ck1_ps_2 - phase_ck1_ps_1) + abs(phase_ck1_ps_3 - phase_ck1_ps_1)
let phase_spread_ps = phase_spread_ps + abs(phase_ck2_ps_2 - phase_ck2_ps_1) + abs(phase_ck2_ps_3 - phase_ck2_ps_1)
let phase_spread_ps = phase_spread_ps + abs(phase_ck4_ps_2 - phase_ck4_ps_1) + abs(phase_ck4_ps_3 - phase_ck4_ps_1)
print resume_ok reset_pulse_ck8_cycles reset_cycles_spread phase_spread_ps
.endc
.end
