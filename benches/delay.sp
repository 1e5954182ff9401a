scan delay over all 64 codes at the monitor's clock input

* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias
vsense_scan vcc vcc_scan 0

* CLOCK SOURCE
* 8 GHz, 0.3 V a side through 50 ohm with 20 ps edges, common mode ramped with vcc. The pins rest
* at zero differential until the bias has settled, so every pair powers up balanced.
vckcm ckcm 0 pwl(0 0 5n {vcc-0.3})
vckp ckp_pulse ckcm pulse(-0.3 0.3 45.3n 20p 20p 42.5p 125p)
vckp_hold ckp_src ckp_pulse pwl(0 0.3 45.3n 0.3 45.32n 0)
rckp ckp_src ck8_p 50
vckn ckn_pulse ckcm pulse(0.3 -0.3 45.3n 20p 20p 42.5p 125p)
vckn_hold ckn_src ckn_pulse pwl(0 -0.3 45.3n -0.3 45.32n 0)
rckn ckn_src ck8_n 50

* CLOCK RECEIVER
xckrx ck8_p ck8_n ckr_p ckr_n vbn vcc 0 clock_rx
* data_delay's first pair stands here as its base capacitance
cdd_p ckr_p 0 5f
cdd_n ckr_n 0 5f

* SCAN CODES
* Register outputs through 1 kohm. Code k is held from 50 ns + k x 2.5 ns.
vcode0 code0_src 0 pwl(
+ 0.000n 0 52.500n 0 52.550n {vdd} 55.000n {vdd} 55.050n 0 57.500n 0 57.550n {vdd} 60.000n {vdd}
+ 60.050n 0 62.500n 0 62.550n {vdd} 65.000n {vdd} 65.050n 0 67.500n 0 67.550n {vdd} 70.000n {vdd}
+ 70.050n 0 72.500n 0 72.550n {vdd} 75.000n {vdd} 75.050n 0 77.500n 0 77.550n {vdd} 80.000n {vdd}
+ 80.050n 0 82.500n 0 82.550n {vdd} 85.000n {vdd} 85.050n 0 87.500n 0 87.550n {vdd} 90.000n {vdd}
+ 90.050n 0 92.500n 0 92.550n {vdd} 95.000n {vdd} 95.050n 0 97.500n 0 97.550n {vdd}
+ 100.000n {vdd} 100.050n 0 102.500n 0 102.550n {vdd} 105.000n {vdd} 105.050n 0 107.500n 0
+ 107.550n {vdd} 110.000n {vdd} 110.050n 0 112.500n 0 112.550n {vdd} 115.000n {vdd} 115.050n 0
+ 117.500n 0 117.550n {vdd} 120.000n {vdd} 120.050n 0 122.500n 0 122.550n {vdd} 125.000n {vdd}
+ 125.050n 0 127.500n 0 127.550n {vdd} 130.000n {vdd} 130.050n 0 132.500n 0 132.550n {vdd}
+ 135.000n {vdd} 135.050n 0 137.500n 0 137.550n {vdd} 140.000n {vdd} 140.050n 0 142.500n 0
+ 142.550n {vdd} 145.000n {vdd} 145.050n 0 147.500n 0 147.550n {vdd} 150.000n {vdd} 150.050n 0
+ 152.500n 0 152.550n {vdd} 155.000n {vdd} 155.050n 0 157.500n 0 157.550n {vdd} 160.000n {vdd}
+ 160.050n 0 162.500n 0 162.550n {vdd} 165.000n {vdd} 165.050n 0 167.500n 0 167.550n {vdd}
+ 170.000n {vdd} 170.050n 0 172.500n 0 172.550n {vdd} 175.000n {vdd} 175.050n 0 177.500n 0
+ 177.550n {vdd} 180.000n {vdd} 180.050n 0 182.500n 0 182.550n {vdd} 185.000n {vdd} 185.050n 0
+ 187.500n 0 187.550n {vdd} 190.000n {vdd} 190.050n 0 192.500n 0 192.550n {vdd} 195.000n {vdd}
+ 195.050n 0 197.500n 0 197.550n {vdd} 200.000n {vdd} 200.050n 0 202.500n 0 202.550n {vdd}
+ 205.000n {vdd} 205.050n 0 207.500n 0 207.550n {vdd})
rcode0 code0_src code_0 1k
vcode1 code1_src 0 pwl(
+ 0.000n 0 55.000n 0 55.050n {vdd} 60.000n {vdd} 60.050n 0 65.000n 0 65.050n {vdd} 70.000n {vdd}
+ 70.050n 0 75.000n 0 75.050n {vdd} 80.000n {vdd} 80.050n 0 85.000n 0 85.050n {vdd} 90.000n {vdd}
+ 90.050n 0 95.000n 0 95.050n {vdd} 100.000n {vdd} 100.050n 0 105.000n 0 105.050n {vdd}
+ 110.000n {vdd} 110.050n 0 115.000n 0 115.050n {vdd} 120.000n {vdd} 120.050n 0 125.000n 0
+ 125.050n {vdd} 130.000n {vdd} 130.050n 0 135.000n 0 135.050n {vdd} 140.000n {vdd} 140.050n 0
+ 145.000n 0 145.050n {vdd} 150.000n {vdd} 150.050n 0 155.000n 0 155.050n {vdd} 160.000n {vdd}
+ 160.050n 0 165.000n 0 165.050n {vdd} 170.000n {vdd} 170.050n 0 175.000n 0 175.050n {vdd}
+ 180.000n {vdd} 180.050n 0 185.000n 0 185.050n {vdd} 190.000n {vdd} 190.050n 0 195.000n 0
+ 195.050n {vdd} 200.000n {vdd} 200.050n 0 205.000n 0 205.050n {vdd})
rcode1 code1_src code_1 1k
vcode2 code2_src 0 pwl(
+ 0.000n 0 60.000n 0 60.050n {vdd} 70.000n {vdd} 70.050n 0 80.000n 0 80.050n {vdd} 90.000n {vdd}
+ 90.050n 0 100.000n 0 100.050n {vdd} 110.000n {vdd} 110.050n 0 120.000n 0 120.050n {vdd}
+ 130.000n {vdd} 130.050n 0 140.000n 0 140.050n {vdd} 150.000n {vdd} 150.050n 0 160.000n 0
+ 160.050n {vdd} 170.000n {vdd} 170.050n 0 180.000n 0 180.050n {vdd} 190.000n {vdd} 190.050n 0
+ 200.000n 0 200.050n {vdd})
rcode2 code2_src code_2 1k
vcode3 code3_src 0 pwl(
+ 0.000n 0 70.000n 0 70.050n {vdd} 90.000n {vdd} 90.050n 0 110.000n 0 110.050n {vdd}
+ 130.000n {vdd} 130.050n 0 150.000n 0 150.050n {vdd} 170.000n {vdd} 170.050n 0 190.000n 0
+ 190.050n {vdd})
rcode3 code3_src code_3 1k
vcode4 code4_src 0 pwl(
+ 0.000n 0 90.000n 0 90.050n {vdd} 130.000n {vdd} 130.050n 0 170.000n 0 170.050n {vdd})
rcode4 code4_src code_4 1k
vcode5 code5_src 0 pwl(
+ 0.000n 0 130.000n 0 130.050n {vdd})
rcode5 code5_src code_5 1k

* SCAN DELAY AND ITS LOADS
xscan ckr_p ckr_n cks_p cks_n code_0 code_1 code_2 code_3 code_4 code_5 vbn vcc_scan 0 scan_delay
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
* A 100 GHz sine pair on its own RC node holds the time step near 2.5 ps during the supply ramp
* and from the clock start, without the breakpoints that a PWL grid would add.
bguard_s guard_s 0 v = (time < 5n || time > 44.9n) ? sin(2*pi*1e11*time) : 0
bguard_c guard_c 0 v = (time < 5n || time > 44.9n) ? cos(2*pi*1e11*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.tran 1p 210.0n 45n 5p uic
.save v(ckr_p) v(ckr_n) v(cks_p) v(cks_n) v(xmon.ckl_p) v(xmon.ckl_n) i(vsense_scan) v(vcc)

.control
set num_threads=1
run
let vref = v(ckr_p) - v(ckr_n)
let vout = v(cks_p) - v(cks_n)
let vlatch = v(xmon.ckl_p) - v(xmon.ckl_n)
let period = 125p
let hold = 2.5n
let sweep = 50n

* DELAY AT EACH CODE
* Each code is read over its last 0.6 ns, on two rising and two falling edges, as the time from
* the clock_rx output to the scan output. Each reading is known modulo one clock period, so every
* reading is folded next to the first, and each code is unwrapped against the code before it.
* Steps are well under half a period, so this never slips.
let code = 0
let previous = 0
let first = 0
let step_max_ps = -1e3
let step_min_ps = 1e3
let reversals = 0
let swing_min_mv = 1e4
while code < 64
  let window = sweep + (code + 1) * hold - 0.6n
  let window_end = window + 0.55n
  meas tran ref_rise1 when vref=0 rise=1 td=$&window
  meas tran out_rise1 when vout=0 rise=1 td=$&ref_rise1
  meas tran ref_rise2 when vref=0 rise=3 td=$&window
  meas tran out_rise2 when vout=0 rise=1 td=$&ref_rise2
  meas tran ref_fall1 when vref=0 fall=1 td=$&window
  meas tran out_fall1 when vout=0 fall=1 td=$&ref_fall1
  meas tran ref_fall2 when vref=0 fall=3 td=$&window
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
  if code > 0
    let delay = delay + period * floor((previous - delay) / period + 0.5)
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
  echo "scan code $&code delay_ps $&delay swing_mv $&swing"
  let previous = delay
  let code = code + 1
end
let range_ps = (previous - first) * 1e12

* POWER
meas tran scan_current avg i(vsense_scan) from=50n to=210.0n
meas tran vcc_level avg v(vcc) from=50n to=210.0n
let scan_power_mw = scan_current * vcc_level * 1e3
print step_max_ps step_min_ps range_ps reversals swing_min_mv scan_power_mw
.endc
.end
