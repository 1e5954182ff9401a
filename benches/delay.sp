scan delay over all 64 codes at the monitor's clock input

* TIMING
* madir.delay_bench writes lane.CLOCK_START here, and the pin clock, the step guard, the code
* changes and the read windows follow it. The first change comes at sweep, and each code is read
* over the last 0.4 ns of its hold, which madir.delay_bench sets by the bits its change toggles.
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
* windows' ends (madir.delay_bench does).
.param entry_code=1 first_code=0 last_code=63 span=204.200n
.param tstop={sweep + span}
.csparam entry_code={entry_code}
.csparam first_code={first_code}
.csparam last_code={last_code}
.csparam tstop={tstop}
.csparam sweep={sweep}
.csparam read={read}
vcode0 code0_src 0 pwl(
+ 0 {vdd} {sweep} {vdd} {sweep + 50p} 0 {sweep + 2.300n} 0 {sweep + 2.300n + 50p} {vdd}
+ {sweep + 4.600n} {vdd} {sweep + 4.600n + 50p} 0 {sweep + 7.900n} 0 {sweep + 7.900n + 50p} {vdd}
+ {sweep + 10.200n} {vdd} {sweep + 10.200n + 50p} 0 {sweep + 14.500n} 0
+ {sweep + 14.500n + 50p} {vdd} {sweep + 16.800n} {vdd} {sweep + 16.800n + 50p} 0
+ {sweep + 20.100n} 0 {sweep + 20.100n + 50p} {vdd} {sweep + 22.400n} {vdd}
+ {sweep + 22.400n + 50p} 0 {sweep + 27.700n} 0 {sweep + 27.700n + 50p} {vdd}
+ {sweep + 30.000n} {vdd} {sweep + 30.000n + 50p} 0 {sweep + 33.300n} 0
+ {sweep + 33.300n + 50p} {vdd} {sweep + 35.600n} {vdd} {sweep + 35.600n + 50p} 0
+ {sweep + 39.900n} 0 {sweep + 39.900n + 50p} {vdd} {sweep + 42.200n} {vdd}
+ {sweep + 42.200n + 50p} 0 {sweep + 45.500n} 0 {sweep + 45.500n + 50p} {vdd}
+ {sweep + 47.800n} {vdd} {sweep + 47.800n + 50p} 0 {sweep + 54.100n} 0
+ {sweep + 54.100n + 50p} {vdd} {sweep + 56.400n} {vdd} {sweep + 56.400n + 50p} 0
+ {sweep + 59.700n} 0 {sweep + 59.700n + 50p} {vdd} {sweep + 62.000n} {vdd}
+ {sweep + 62.000n + 50p} 0 {sweep + 66.300n} 0 {sweep + 66.300n + 50p} {vdd}
+ {sweep + 68.600n} {vdd} {sweep + 68.600n + 50p} 0 {sweep + 71.900n} 0
+ {sweep + 71.900n + 50p} {vdd} {sweep + 74.200n} {vdd} {sweep + 74.200n + 50p} 0
+ {sweep + 79.500n} 0 {sweep + 79.500n + 50p} {vdd} {sweep + 81.800n} {vdd}
+ {sweep + 81.800n + 50p} 0 {sweep + 85.100n} 0 {sweep + 85.100n + 50p} {vdd}
+ {sweep + 87.400n} {vdd} {sweep + 87.400n + 50p} 0 {sweep + 91.700n} 0
+ {sweep + 91.700n + 50p} {vdd} {sweep + 94.000n} {vdd} {sweep + 94.000n + 50p} 0
+ {sweep + 97.300n} 0 {sweep + 97.300n + 50p} {vdd} {sweep + 99.600n} {vdd}
+ {sweep + 99.600n + 50p} 0 {sweep + 106.900n} 0 {sweep + 106.900n + 50p} {vdd}
+ {sweep + 109.200n} {vdd} {sweep + 109.200n + 50p} 0 {sweep + 112.500n} 0
+ {sweep + 112.500n + 50p} {vdd} {sweep + 114.800n} {vdd} {sweep + 114.800n + 50p} 0
+ {sweep + 119.100n} 0 {sweep + 119.100n + 50p} {vdd} {sweep + 121.400n} {vdd}
+ {sweep + 121.400n + 50p} 0 {sweep + 124.700n} 0 {sweep + 124.700n + 50p} {vdd}
+ {sweep + 127.000n} {vdd} {sweep + 127.000n + 50p} 0 {sweep + 132.300n} 0
+ {sweep + 132.300n + 50p} {vdd} {sweep + 134.600n} {vdd} {sweep + 134.600n + 50p} 0
+ {sweep + 137.900n} 0 {sweep + 137.900n + 50p} {vdd} {sweep + 140.200n} {vdd}
+ {sweep + 140.200n + 50p} 0 {sweep + 144.500n} 0 {sweep + 144.500n + 50p} {vdd}
+ {sweep + 146.800n} {vdd} {sweep + 146.800n + 50p} 0 {sweep + 150.100n} 0
+ {sweep + 150.100n + 50p} {vdd} {sweep + 152.400n} {vdd} {sweep + 152.400n + 50p} 0
+ {sweep + 158.700n} 0 {sweep + 158.700n + 50p} {vdd} {sweep + 161.000n} {vdd}
+ {sweep + 161.000n + 50p} 0 {sweep + 164.300n} 0 {sweep + 164.300n + 50p} {vdd}
+ {sweep + 166.600n} {vdd} {sweep + 166.600n + 50p} 0 {sweep + 170.900n} 0
+ {sweep + 170.900n + 50p} {vdd} {sweep + 173.200n} {vdd} {sweep + 173.200n + 50p} 0
+ {sweep + 176.500n} 0 {sweep + 176.500n + 50p} {vdd} {sweep + 178.800n} {vdd}
+ {sweep + 178.800n + 50p} 0 {sweep + 184.100n} 0 {sweep + 184.100n + 50p} {vdd}
+ {sweep + 186.400n} {vdd} {sweep + 186.400n + 50p} 0 {sweep + 189.700n} 0
+ {sweep + 189.700n + 50p} {vdd} {sweep + 192.000n} {vdd} {sweep + 192.000n + 50p} 0
+ {sweep + 196.300n} 0 {sweep + 196.300n + 50p} {vdd} {sweep + 198.600n} {vdd}
+ {sweep + 198.600n + 50p} 0 {sweep + 201.900n} 0 {sweep + 201.900n + 50p} {vdd})
rcode0 code0_src code_0 1k
vcode1 code1_src 0 pwl(
+ 0 0 {sweep + 4.600n} 0 {sweep + 4.600n + 50p} {vdd} {sweep + 10.200n} {vdd}
+ {sweep + 10.200n + 50p} 0 {sweep + 16.800n} 0 {sweep + 16.800n + 50p} {vdd}
+ {sweep + 22.400n} {vdd} {sweep + 22.400n + 50p} 0 {sweep + 30.000n} 0
+ {sweep + 30.000n + 50p} {vdd} {sweep + 35.600n} {vdd} {sweep + 35.600n + 50p} 0
+ {sweep + 42.200n} 0 {sweep + 42.200n + 50p} {vdd} {sweep + 47.800n} {vdd}
+ {sweep + 47.800n + 50p} 0 {sweep + 56.400n} 0 {sweep + 56.400n + 50p} {vdd}
+ {sweep + 62.000n} {vdd} {sweep + 62.000n + 50p} 0 {sweep + 68.600n} 0
+ {sweep + 68.600n + 50p} {vdd} {sweep + 74.200n} {vdd} {sweep + 74.200n + 50p} 0
+ {sweep + 81.800n} 0 {sweep + 81.800n + 50p} {vdd} {sweep + 87.400n} {vdd}
+ {sweep + 87.400n + 50p} 0 {sweep + 94.000n} 0 {sweep + 94.000n + 50p} {vdd}
+ {sweep + 99.600n} {vdd} {sweep + 99.600n + 50p} 0 {sweep + 109.200n} 0
+ {sweep + 109.200n + 50p} {vdd} {sweep + 114.800n} {vdd} {sweep + 114.800n + 50p} 0
+ {sweep + 121.400n} 0 {sweep + 121.400n + 50p} {vdd} {sweep + 127.000n} {vdd}
+ {sweep + 127.000n + 50p} 0 {sweep + 134.600n} 0 {sweep + 134.600n + 50p} {vdd}
+ {sweep + 140.200n} {vdd} {sweep + 140.200n + 50p} 0 {sweep + 146.800n} 0
+ {sweep + 146.800n + 50p} {vdd} {sweep + 152.400n} {vdd} {sweep + 152.400n + 50p} 0
+ {sweep + 161.000n} 0 {sweep + 161.000n + 50p} {vdd} {sweep + 166.600n} {vdd}
+ {sweep + 166.600n + 50p} 0 {sweep + 173.200n} 0 {sweep + 173.200n + 50p} {vdd}
+ {sweep + 178.800n} {vdd} {sweep + 178.800n + 50p} 0 {sweep + 186.400n} 0
+ {sweep + 186.400n + 50p} {vdd} {sweep + 192.000n} {vdd} {sweep + 192.000n + 50p} 0
+ {sweep + 198.600n} 0 {sweep + 198.600n + 50p} {vdd})
rcode1 code1_src code_1 1k
vcode2 code2_src 0 pwl(
+ 0 0 {sweep + 10.200n} 0 {sweep + 10.200n + 50p} {vdd} {sweep + 22.400n} {vdd}
+ {sweep + 22.400n + 50p} 0 {sweep + 35.600n} 0 {sweep + 35.600n + 50p} {vdd}
+ {sweep + 47.800n} {vdd} {sweep + 47.800n + 50p} 0 {sweep + 62.000n} 0
+ {sweep + 62.000n + 50p} {vdd} {sweep + 74.200n} {vdd} {sweep + 74.200n + 50p} 0
+ {sweep + 87.400n} 0 {sweep + 87.400n + 50p} {vdd} {sweep + 99.600n} {vdd}
+ {sweep + 99.600n + 50p} 0 {sweep + 114.800n} 0 {sweep + 114.800n + 50p} {vdd}
+ {sweep + 127.000n} {vdd} {sweep + 127.000n + 50p} 0 {sweep + 140.200n} 0
+ {sweep + 140.200n + 50p} {vdd} {sweep + 152.400n} {vdd} {sweep + 152.400n + 50p} 0
+ {sweep + 166.600n} 0 {sweep + 166.600n + 50p} {vdd} {sweep + 178.800n} {vdd}
+ {sweep + 178.800n + 50p} 0 {sweep + 192.000n} 0 {sweep + 192.000n + 50p} {vdd})
rcode2 code2_src code_2 1k
vcode3 code3_src 0 pwl(
+ 0 0 {sweep + 22.400n} 0 {sweep + 22.400n + 50p} {vdd} {sweep + 47.800n} {vdd}
+ {sweep + 47.800n + 50p} 0 {sweep + 74.200n} 0 {sweep + 74.200n + 50p} {vdd}
+ {sweep + 99.600n} {vdd} {sweep + 99.600n + 50p} 0 {sweep + 127.000n} 0
+ {sweep + 127.000n + 50p} {vdd} {sweep + 152.400n} {vdd} {sweep + 152.400n + 50p} 0
+ {sweep + 178.800n} 0 {sweep + 178.800n + 50p} {vdd})
rcode3 code3_src code_3 1k
vcode4 code4_src 0 pwl(
+ 0 0 {sweep + 47.800n} 0 {sweep + 47.800n + 50p} {vdd} {sweep + 99.600n} {vdd}
+ {sweep + 99.600n + 50p} 0 {sweep + 152.400n} 0 {sweep + 152.400n + 50p} {vdd})
rcode4 code4_src code_4 1k
vcode5 code5_src 0 pwl(
+ 0 0 {sweep + 99.600n} 0 {sweep + 99.600n + 50p} {vdd})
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
compose ends values 0.000 2.300 4.600 7.900 10.200 14.500 16.800 20.100 22.400 27.700 30.000 33.300 35.600 39.900 42.200 45.500 47.800 54.100 56.400 59.700 62.000 66.300 68.600 71.900 74.200 79.500 81.800 85.100 87.400 91.700 94.000 97.300 99.600 106.900 109.200 112.500 114.800 119.100 121.400 124.700 127.000 132.300 134.600 137.900 140.200 144.500 146.800 150.100 152.400 158.700 161.000 164.300 166.600 170.900 173.200 176.500 178.800 184.100 186.400 189.700 192.000 196.300 198.600 201.900 204.200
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

* POWER
meas tran scan_current avg i(vsense_scan) from=$&sweep to=$&tstop
meas tran vcc_level avg v(vcc) from=$&sweep to=$&tstop
let scan_power_mw = scan_current * vcc_level * 1e3
print step_max_ps step_min_ps range_ps reversals swing_min_mv scan_power_mw
.endc
.end
