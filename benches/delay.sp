scan delay over all 64 codes at the monitor's clock input

* TIMING
* madir.delay_bench writes lane.CLOCK_START here, and the pin clock, the step guard, the code
* changes and the read windows follow it. The first change comes at sweep, and each code is read
* over the last 0.4 ns of its hold, which madir.delay_bench sets.
.param clock_start=45n
.param wait=1n read=0.4n
.param sweep={clock_start + wait}

* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias
vsense_scan vcc vcc_scan 0

* BIAS LOAD
* The rest of the lane on vbn, vgn and vcas, lumped as in benches/sequence.sp. With the scan path
* alone on it the vbn loop rang with a 5.5 ns period, still 2.5 mV at the clock start and 1.8 mV
* 6 ns later, and the scan phase followed vbn by about 0.07 ps a mV.
ecollector collector 0 vcc 0 0.48
xtail collector vbn etail 0 npn13G2 Nx=1 m=290
xrtail etail 0 0 rppd w=1u l=5.5u m=290
xhalf collector vbn ehalf 0 npn13G2 Nx=1 m=151
xrhalf ehalf 0 0 rppd w=1u l=13u m=151
xquarter collector vbn equarter 0 npn13G2 Nx=1 m=48
xrquarter equarter 0 0 rppd w=1u l=26u m=48
xon collector vbn eon 0 npn13G2 Nx=1 m=34
xron eon son 0 rppd w=1u l=13.5u m=34
xmon_on son vdd 0 0 sg13_lv_nmos w=1u l=0.13u m=34 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoff collector vbn eoff 0 npn13G2 Nx=1 m=132
xroff eoff soff 0 rppd w=1u l=13.5u m=132
xmoff soff 0 0 0 sg13_lv_nmos w=1u l=0.13u m=132 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_vbn vbn 0 2p
xgn dac vgn 0 0 sg13_lv_nmos w=1u l=1u m=275 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgnsteer vdd vgn 0 0 sg13_lv_nmos w=1u l=1u m=552 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgnlp vdd vgn 0 0 sg13_lv_nmos w=0.2u l=1.25u m=127 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xgnioff vdd vgn 0 0 sg13_lv_nmos w=0.15u l=2.5u m=127 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcas collector vcas dac 0 npn13G2 Nx=1 m=9
cw_vgn vgn 0 1p

* CLOCK SOURCE
* 8 GHz, 0.3 V a side through 50 ohm with 20 ps edges, common mode ramped with vcc. The pins rest
* at zero differential until 0.3 ns after the clock start, so every pair powers up balanced.
vckcm ckcm 0 pwl(0 0 5n {vcc-0.3})
vckp ckp_pulse ckcm pulse(-0.3 0.3 {clock_start + 0.3n} 20p 20p 42.5p 125p)
vckp_hold ckp_src ckp_pulse pwl(0 0.3 {clock_start + 0.3n} 0.3 {clock_start + 0.32n} 0)
rckp ckp_src ck8_p 50
vckn ckn_pulse ckcm pulse(0.3 -0.3 {clock_start + 0.3n} 20p 20p 42.5p 125p)
vckn_hold ckn_src ckn_pulse pwl(0 -0.3 {clock_start + 0.3n} -0.3 {clock_start + 0.32n} 0)
rckn ckn_src ck8_n 50

* CLOCK RECEIVER
xckrx ck8_p ck8_n ckr_p ckr_n vbn vcc 0 clock_rx
* data_delay's first pair stands here as its base capacitance
cdd_p ckr_p 0 5f
cdd_n ckr_n 0 5f

* SCAN CODES
* Register outputs through 1 kohm. entry_code is applied from the power-up, first_code from sweep
* and each later code after the hold of the one before, all over span. The sources below run the
* whole sweep, so a run over fewer codes must rewrite them along with the codes, span and the read
* windows' ends (madir.delay_bench does). settle_windows readings of the code entered at change
* settle_change (ends counts from 0) follow the sweep.
.param entry_code=1 first_code=0 last_code=63 span=74.000n
.param tstop={sweep + span}
.param settle_change=32 settle_windows=15 settle_step=250p
.csparam settle_change={settle_change}
.csparam settle_windows={settle_windows}
.csparam settle_step={settle_step}
.csparam entry_code={entry_code}
.csparam first_code={first_code}
.csparam last_code={last_code}
.csparam tstop={tstop}
.csparam sweep={sweep}
.csparam read={read}
vcode0 code0_src 0 pwl(
+ 0 {vdd} {sweep} {vdd} {sweep + 50p} 0 {sweep + 2.000n} 0 {sweep + 2.000n + 50p} {vdd}
+ {sweep + 4.000n} {vdd} {sweep + 4.000n + 50p} 0 {sweep + 5.000n} 0 {sweep + 5.000n + 50p} {vdd}
+ {sweep + 6.000n} {vdd} {sweep + 6.000n + 50p} 0 {sweep + 7.000n} 0 {sweep + 7.000n + 50p} {vdd}
+ {sweep + 8.000n} {vdd} {sweep + 8.000n + 50p} 0 {sweep + 9.000n} 0 {sweep + 9.000n + 50p} {vdd}
+ {sweep + 10.000n} {vdd} {sweep + 10.000n + 50p} 0 {sweep + 11.000n} 0
+ {sweep + 11.000n + 50p} {vdd} {sweep + 12.000n} {vdd} {sweep + 12.000n + 50p} 0
+ {sweep + 13.000n} 0 {sweep + 13.000n + 50p} {vdd} {sweep + 14.000n} {vdd}
+ {sweep + 14.000n + 50p} 0 {sweep + 15.000n} 0 {sweep + 15.000n + 50p} {vdd}
+ {sweep + 16.000n} {vdd} {sweep + 16.000n + 50p} 0 {sweep + 17.000n} 0
+ {sweep + 17.000n + 50p} {vdd} {sweep + 18.000n} {vdd} {sweep + 18.000n + 50p} 0
+ {sweep + 20.000n} 0 {sweep + 20.000n + 50p} {vdd} {sweep + 22.000n} {vdd}
+ {sweep + 22.000n + 50p} 0 {sweep + 23.000n} 0 {sweep + 23.000n + 50p} {vdd}
+ {sweep + 24.000n} {vdd} {sweep + 24.000n + 50p} 0 {sweep + 25.000n} 0
+ {sweep + 25.000n + 50p} {vdd} {sweep + 26.000n} {vdd} {sweep + 26.000n + 50p} 0
+ {sweep + 27.000n} 0 {sweep + 27.000n + 50p} {vdd} {sweep + 28.000n} {vdd}
+ {sweep + 28.000n + 50p} 0 {sweep + 29.000n} 0 {sweep + 29.000n + 50p} {vdd}
+ {sweep + 30.000n} {vdd} {sweep + 30.000n + 50p} 0 {sweep + 31.000n} 0
+ {sweep + 31.000n + 50p} {vdd} {sweep + 32.000n} {vdd} {sweep + 32.000n + 50p} 0
+ {sweep + 33.000n} 0 {sweep + 33.000n + 50p} {vdd} {sweep + 34.000n} {vdd}
+ {sweep + 34.000n + 50p} 0 {sweep + 35.000n} 0 {sweep + 35.000n + 50p} {vdd}
+ {sweep + 36.000n} {vdd} {sweep + 36.000n + 50p} 0 {sweep + 40.000n} 0
+ {sweep + 40.000n + 50p} {vdd} {sweep + 42.000n} {vdd} {sweep + 42.000n + 50p} 0
+ {sweep + 43.000n} 0 {sweep + 43.000n + 50p} {vdd} {sweep + 44.000n} {vdd}
+ {sweep + 44.000n + 50p} 0 {sweep + 45.000n} 0 {sweep + 45.000n + 50p} {vdd}
+ {sweep + 46.000n} {vdd} {sweep + 46.000n + 50p} 0 {sweep + 47.000n} 0
+ {sweep + 47.000n + 50p} {vdd} {sweep + 48.000n} {vdd} {sweep + 48.000n + 50p} 0
+ {sweep + 49.000n} 0 {sweep + 49.000n + 50p} {vdd} {sweep + 50.000n} {vdd}
+ {sweep + 50.000n + 50p} 0 {sweep + 51.000n} 0 {sweep + 51.000n + 50p} {vdd}
+ {sweep + 52.000n} {vdd} {sweep + 52.000n + 50p} 0 {sweep + 53.000n} 0
+ {sweep + 53.000n + 50p} {vdd} {sweep + 54.000n} {vdd} {sweep + 54.000n + 50p} 0
+ {sweep + 55.000n} 0 {sweep + 55.000n + 50p} {vdd} {sweep + 56.000n} {vdd}
+ {sweep + 56.000n + 50p} 0 {sweep + 58.000n} 0 {sweep + 58.000n + 50p} {vdd}
+ {sweep + 60.000n} {vdd} {sweep + 60.000n + 50p} 0 {sweep + 61.000n} 0
+ {sweep + 61.000n + 50p} {vdd} {sweep + 62.000n} {vdd} {sweep + 62.000n + 50p} 0
+ {sweep + 63.000n} 0 {sweep + 63.000n + 50p} {vdd} {sweep + 64.000n} {vdd}
+ {sweep + 64.000n + 50p} 0 {sweep + 65.000n} 0 {sweep + 65.000n + 50p} {vdd}
+ {sweep + 66.000n} {vdd} {sweep + 66.000n + 50p} 0 {sweep + 67.000n} 0
+ {sweep + 67.000n + 50p} {vdd} {sweep + 68.000n} {vdd} {sweep + 68.000n + 50p} 0
+ {sweep + 69.000n} 0 {sweep + 69.000n + 50p} {vdd} {sweep + 70.000n} {vdd}
+ {sweep + 70.000n + 50p} 0 {sweep + 71.000n} 0 {sweep + 71.000n + 50p} {vdd}
+ {sweep + 72.000n} {vdd} {sweep + 72.000n + 50p} 0 {sweep + 73.000n} 0
+ {sweep + 73.000n + 50p} {vdd})
rcode0 code0_src code_0 1k
vcode1 code1_src 0 pwl(
+ 0 0 {sweep + 4.000n} 0 {sweep + 4.000n + 50p} {vdd} {sweep + 6.000n} {vdd}
+ {sweep + 6.000n + 50p} 0 {sweep + 8.000n} 0 {sweep + 8.000n + 50p} {vdd} {sweep + 10.000n} {vdd}
+ {sweep + 10.000n + 50p} 0 {sweep + 12.000n} 0 {sweep + 12.000n + 50p} {vdd}
+ {sweep + 14.000n} {vdd} {sweep + 14.000n + 50p} 0 {sweep + 16.000n} 0
+ {sweep + 16.000n + 50p} {vdd} {sweep + 18.000n} {vdd} {sweep + 18.000n + 50p} 0
+ {sweep + 22.000n} 0 {sweep + 22.000n + 50p} {vdd} {sweep + 24.000n} {vdd}
+ {sweep + 24.000n + 50p} 0 {sweep + 26.000n} 0 {sweep + 26.000n + 50p} {vdd}
+ {sweep + 28.000n} {vdd} {sweep + 28.000n + 50p} 0 {sweep + 30.000n} 0
+ {sweep + 30.000n + 50p} {vdd} {sweep + 32.000n} {vdd} {sweep + 32.000n + 50p} 0
+ {sweep + 34.000n} 0 {sweep + 34.000n + 50p} {vdd} {sweep + 36.000n} {vdd}
+ {sweep + 36.000n + 50p} 0 {sweep + 42.000n} 0 {sweep + 42.000n + 50p} {vdd}
+ {sweep + 44.000n} {vdd} {sweep + 44.000n + 50p} 0 {sweep + 46.000n} 0
+ {sweep + 46.000n + 50p} {vdd} {sweep + 48.000n} {vdd} {sweep + 48.000n + 50p} 0
+ {sweep + 50.000n} 0 {sweep + 50.000n + 50p} {vdd} {sweep + 52.000n} {vdd}
+ {sweep + 52.000n + 50p} 0 {sweep + 54.000n} 0 {sweep + 54.000n + 50p} {vdd}
+ {sweep + 56.000n} {vdd} {sweep + 56.000n + 50p} 0 {sweep + 60.000n} 0
+ {sweep + 60.000n + 50p} {vdd} {sweep + 62.000n} {vdd} {sweep + 62.000n + 50p} 0
+ {sweep + 64.000n} 0 {sweep + 64.000n + 50p} {vdd} {sweep + 66.000n} {vdd}
+ {sweep + 66.000n + 50p} 0 {sweep + 68.000n} 0 {sweep + 68.000n + 50p} {vdd}
+ {sweep + 70.000n} {vdd} {sweep + 70.000n + 50p} 0 {sweep + 72.000n} 0
+ {sweep + 72.000n + 50p} {vdd})
rcode1 code1_src code_1 1k
vcode2 code2_src 0 pwl(
+ 0 0 {sweep + 6.000n} 0 {sweep + 6.000n + 50p} {vdd} {sweep + 10.000n} {vdd}
+ {sweep + 10.000n + 50p} 0 {sweep + 14.000n} 0 {sweep + 14.000n + 50p} {vdd}
+ {sweep + 18.000n} {vdd} {sweep + 18.000n + 50p} 0 {sweep + 24.000n} 0
+ {sweep + 24.000n + 50p} {vdd} {sweep + 28.000n} {vdd} {sweep + 28.000n + 50p} 0
+ {sweep + 32.000n} 0 {sweep + 32.000n + 50p} {vdd} {sweep + 36.000n} {vdd}
+ {sweep + 36.000n + 50p} 0 {sweep + 44.000n} 0 {sweep + 44.000n + 50p} {vdd}
+ {sweep + 48.000n} {vdd} {sweep + 48.000n + 50p} 0 {sweep + 52.000n} 0
+ {sweep + 52.000n + 50p} {vdd} {sweep + 56.000n} {vdd} {sweep + 56.000n + 50p} 0
+ {sweep + 62.000n} 0 {sweep + 62.000n + 50p} {vdd} {sweep + 66.000n} {vdd}
+ {sweep + 66.000n + 50p} 0 {sweep + 70.000n} 0 {sweep + 70.000n + 50p} {vdd})
rcode2 code2_src code_2 1k
vcode3 code3_src 0 pwl(
+ 0 0 {sweep + 10.000n} 0 {sweep + 10.000n + 50p} {vdd} {sweep + 18.000n} {vdd}
+ {sweep + 18.000n + 50p} 0 {sweep + 28.000n} 0 {sweep + 28.000n + 50p} {vdd}
+ {sweep + 36.000n} {vdd} {sweep + 36.000n + 50p} 0 {sweep + 48.000n} 0
+ {sweep + 48.000n + 50p} {vdd} {sweep + 56.000n} {vdd} {sweep + 56.000n + 50p} 0
+ {sweep + 66.000n} 0 {sweep + 66.000n + 50p} {vdd})
rcode3 code3_src code_3 1k
vcode4 code4_src 0 pwl(
+ 0 0 {sweep + 18.000n} 0 {sweep + 18.000n + 50p} {vdd} {sweep + 36.000n} {vdd}
+ {sweep + 36.000n + 50p} 0 {sweep + 56.000n} 0 {sweep + 56.000n + 50p} {vdd})
rcode4 code4_src code_4 1k
vcode5 code5_src 0 pwl(
+ 0 0 {sweep + 36.000n} 0 {sweep + 36.000n + 50p} {vdd})
rcode5 code5_src code_5 1k

* SCAN DELAY AND ITS LOADS
xscan ckr_p ckr_n cks_p cks_n code_0 code_1 code_2 code_3 code_4 code_5 vbn vdd vcc_scan 0 scan_delay
xmon din_p din_n cks_p cks_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc 0 monitor_slicer
vdin_p din_p 0 pwl(0 0 5n {vcc-0.45})
vdin_n din_n 0 pwl(0 0 5n {vcc-0.55})
vfb_p fb_p 0 pwl(0 0 5n {vcc})
vfb_n fb_n 0 pwl(0 0 5n {vcc-0.2})
rih1 ih1 0 1meg
* The word clock is held static, because this run looks at the scan clock alone.
xcap q_p q_n cks_p cks_n ck1_p ck1_n mon_p mon_n vbn vcc 0 mon_capture
vck1_p ck1_p 0 pwl(0 0 5n {vcc})
vck1_n ck1_n 0 pwl(0 0 5n {vcc-0.3})
xmon2cmos mon_p mon_n mon vbn vcc vdd 0 cml2cmos

* STEP GUARD
* A 5 GHz sine pair on bare capacitors holds the step near 28 ps while the devices turn on and the
* bias settles, as in the lane's runs. The clock receiver's idle offset keeps the clock path static
* until the clock starts, so the power-up then takes steps of up to 50 ps. In place of a 10 GHz
* pair to 12 ns and 30 ps steps, on copies of two segments at slow and at fast, this cut the
* steps by about 5 % and moved no reading by more than 0.02 ps.
bramp_s ramp_s 0 v = time < 26n ? sin(2*pi*5e9*time) : 0
bramp_c ramp_c 0 v = time < 26n ? cos(2*pi*5e9*time) - 1 : 0
cramp_s ramp_s 0 10f
cramp_c ramp_c 0 10f
* Once the clock runs, its edges hold the step near 2.4 ps, but a 100 GHz pair on an RC node
* still moves the readings. Without it they moved by up to 4.6 ps, and with a 50 GHz pair in its
* place by up to 0.4 ps. With it the readings lie about 0.4 ps above a run at 1 ps steps, and
* their steps within 0.03 ps.
bguard_s guard_s 0 v = time > {clock_start - 0.1n} ? sin(2*pi*1e11*time) : 0
bguard_c guard_c 0 v = time > {clock_start - 0.1n} ? cos(2*pi*1e11*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

* The default 1 pA current tolerance nearly doubles the Newton iterations of the power-up and moves
* no reading by more than 0.003 ps.
.options abstol=1e-10
.tran 1p {tstop} {clock_start} 50p uic
.save v(ckr_p) v(ckr_n) v(cks_p) v(cks_n) v(xmon.ckl_p) v(xmon.ckl_n) i(vsense_scan) v(vcc)

.control
set num_threads=1
run
let vref = v(ckr_p) - v(ckr_n)
let vout = v(cks_p) - v(cks_n)
let vlatch = v(xmon.ckl_p) - v(xmon.ckl_n)
let period = 125p

* DELAY AT EACH CODE
* Each code is read over the last 0.4 ns of its hold, on two rising and two falling edges, as the
* time from the clock_rx output to the scan output. Each reading is known modulo one clock period,
* so the edges are folded next to the first, and each code is unwrapped against the one before,
* starting from the entry code. Steps are well under half a period, so this never slips.
* ends of the entry code's hold and of each code's, in ns after sweep
compose ends values 0.000 2.000 4.000 5.000 6.000 7.000 8.000 9.000 10.000 11.000 12.000 13.000 14.000 15.000 16.000 17.000 18.000 20.000 22.000 23.000 24.000 25.000 26.000 27.000 28.000 29.000 30.000 31.000 32.000 33.000 34.000 35.000 36.000 40.000 42.000 43.000 44.000 45.000 46.000 47.000 48.000 49.000 50.000 51.000 52.000 53.000 54.000 55.000 56.000 58.000 60.000 61.000 62.000 63.000 64.000 65.000 66.000 67.000 68.000 69.000 70.000 71.000 72.000 73.000 74.000
let count = last_code - first_code + 1
let index = 0
let previous = 0
let first = 0
let step_max_ps = -1e3
let step_min_ps = 1e3
let reversals = 0
let swing_min_mv = 1e4
while index <= count
  let window = sweep + ends[index] * 1n - read
  let window_end = window + read - 50p
  meas tran ref_rise1 when vref=0 rise=1 td=$&window
  meas tran out_rise1 when vout=0 rise=1 td=$&ref_rise1
  meas tran ref_rise2 when vref=0 rise=2 td=$&window
  meas tran out_rise2 when vout=0 rise=1 td=$&ref_rise2
  meas tran ref_fall1 when vref=0 fall=1 td=$&window
  meas tran out_fall1 when vout=0 fall=1 td=$&ref_fall1
  meas tran ref_fall2 when vref=0 fall=2 td=$&window
  meas tran out_fall2 when vout=0 fall=1 td=$&ref_fall2
  meas tran latch_max max vlatch from=$&window to=$&window_end
  meas tran latch_min min vlatch from=$&window to=$&window_end
  let rising = out_rise1 - ref_rise1
  let reading = out_rise2 - ref_rise2
  let rising = (rising + reading + period * floor((rising - reading) / period + 0.5)) / 2
  let falling = out_fall1 - ref_fall1
  let falling = falling + period * floor((rising - falling) / period + 0.5)
  let reading = out_fall2 - ref_fall2
  let falling = (falling + reading + period * floor((falling - reading) / period + 0.5)) / 2
  let delay = (rising + falling) / 2
  if index > 0
    let delay = delay + period * floor((previous - delay) / period + 0.5)
  end
  let delay_ps = delay * 1e12
  if index < 1
    echo "entry code $&entry_code delay_ps $&delay_ps"
  else
    let code = first_code + index - 1
    if index > 1
      let step = (delay - previous) * 1e12
      if step > step_max_ps
        let step_max_ps = step
      end
      if step < step_min_ps
        let step_min_ps = step
      end
      if step <= 0
        let reversals = reversals + 1
      end
    else
      let first = delay
    end
    let swing = (latch_max - latch_min) * 1e3
    if swing < swing_min_mv
      let swing_min_mv = swing
    end
    echo "scan code $&code delay_ps $&delay_ps swing_mv $&swing"
  end
  let previous = delay
  let index = index + 1
end
let range_ps = (previous - first) * 1e12

* SETTLING
* One code is read again as if held 0.5 ns, then one settle_step longer each time up to its
* whole hold.
let settle_index = 0
let settle_start = sweep + ends[settle_change] * 1n
let code = first_code + settle_change
while settle_index < settle_windows
  let window = settle_start + 0.5n + settle_index * settle_step - read
  meas tran ref_rise1 when vref=0 rise=1 td=$&window
  meas tran out_rise1 when vout=0 rise=1 td=$&ref_rise1
  meas tran ref_rise2 when vref=0 rise=2 td=$&window
  meas tran out_rise2 when vout=0 rise=1 td=$&ref_rise2
  meas tran ref_fall1 when vref=0 fall=1 td=$&window
  meas tran out_fall1 when vout=0 fall=1 td=$&ref_fall1
  meas tran ref_fall2 when vref=0 fall=2 td=$&window
  meas tran out_fall2 when vout=0 fall=1 td=$&ref_fall2
  let rising = out_rise1 - ref_rise1
  let reading = out_rise2 - ref_rise2
  let rising = (rising + reading + period * floor((rising - reading) / period + 0.5)) / 2
  let falling = out_fall1 - ref_fall1
  let falling = falling + period * floor((rising - falling) / period + 0.5)
  let reading = out_fall2 - ref_fall2
  let falling = (falling + reading + period * floor((falling - reading) / period + 0.5)) / 2
  let delay_ps = (rising + falling) / 2 * 1e12
  let after_ns = (window + read - settle_start) * 1e9
  echo "settle code $&code after_ns $&after_ns delay_ps $&delay_ps"
  let settle_index = settle_index + 1
end

* POWER
meas tran scan_current avg i(vsense_scan) from=$&sweep to=$&tstop
meas tran vcc_level avg v(vcc) from=$&sweep to=$&tstop
let scan_power_mw = scan_current * vcc_level * 1e3
print step_max_ps step_min_ps range_ps reversals swing_min_mv scan_power_mw
.endc
.end
