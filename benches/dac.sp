monitor offset DAC step and range referred to the monitor input

* SUPPLIES AND BIAS
* Every source rises from zero with the supplies, so the deck needs no operating point. The bias
* settles within 60 ns at every corner and temperature, slowest at slow and 0 C.
vcc vcc 0 pwl(0 0 5n {vcc})
vdd vdd 0 pwl(0 0 5n {vdd})
vsense_cc vcc vcc_mon 0
vsense_dd vdd vdd_dac 0
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias

* INPUT
* +10 mV and -10 mV at code 32 set the summer's gain, then zero for the code ramp.
* 300 ohm stands for the postamp's output.
vcm dcm 0 pwl(0 0 5n {vcc-0.5})
vdp dcm dsp pwl(0 -5m 70n -5m 70.1n 5m 76n 5m 76.1n 0)
vdn dcm dsn pwl(0 5m 70n 5m 70.1n -5m 76n -5m 76.1n 0)
rin_p dsp in_p 300
rin_n dsn in_n 300

* CODES
* Code 32 up to 76 ns, code 0 up to 110 ns so that the HBTs' self-heating settles, then one code
* up every 2 ns, so code k holds from 108 + 2k ns to 110 + 2k ns. Drivers of about 1 kohm.
vc0 c0 0 pulse(0 {vdd} 110n 100p 100p 1.9n 4n)
vc1 c1 0 pulse(0 {vdd} 112n 100p 100p 3.9n 8n)
vc2 c2 0 pulse(0 {vdd} 116n 100p 100p 7.9n 16n)
vc3 c3 0 pulse(0 {vdd} 124n 100p 100p 15.9n 32n)
vc4 c4 0 pulse(0 {vdd} 140n 100p 100p 31.9n 64n)
vc5 c5 0 pwl(0 0 5n {vdd} 76n {vdd} 76.1n 0 172n 0 172.1n {vdd})
rc0 c0 code_0 1k
rc1 c1 code_1 1k
rc2 c2 code_2 1k
rc3 c3 code_3 1k
rc4 c4 code_4 1k
rc5 c5 code_5 1k

* MONITOR
* The clock is held with the master latch tracking, so sum_p - sum_n is the summer's DC output.
* The h1 tap carries no current, and q drives the 20 fF input pair of mon_capture. The DAC's
* outputs cross as in the lane, so the threshold rises with the code.
vckp ck_p 0 pwl(0 0 5n {vcc-0.3})
vckn ck_n 0 pwl(0 0 5n {vcc})
vfbp fb_p 0 pwl(0 0 5n {vcc})
vfbn fb_n 0 pwl(0 0 5n {vcc-0.2})
rih1 ih1 0 1meg
xmon in_p in_n ck_p ck_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc_mon 0 monitor_slicer
xdac code_0 code_1 code_2 code_3 code_4 code_5 ioffs_n ioffs_p vgn vcas vdd_dac 0 offset_dac
cq_p q_p 0 20f
cq_n q_n 0 20f

* STEP GUARD
* A 5 GHz sine pair on its own RC node holds the step near 28 ps over the supply ramp and the
* bias start-up. At a 100 ps step the DAC cascode met NaN in the HBT self-heating limiter at 7 ns,
* at fast and 85 C, once the bias start-up follower brought the tails up within nanoseconds. The
* pair took the place of a 100 GHz one (2.5 ps): at the six corners and temperatures every printed
* figure stayed within 0.01 %, and at fast and 85 C the steps fell from 5473 to 3266 and the CPU
* from 21.9 to 17.5 s.
bguard_s guard_s 0 v = (time < 16n) ? sin(2*pi*5e9*time) : 0
bguard_c guard_c 0 v = (time < 16n) ? cos(2*pi*5e9*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.control
set num_threads=1
tran 50p 236n 0 100p uic

* POWER
meas tran icc avg i(vsense_cc) from=60n to=70n
meas tran idd avg i(vsense_dd) from=60n to=70n
meas tran vcc_level avg v(vcc) from=60n to=70n
meas tran vdd_level avg v(vdd) from=60n to=70n
let monitor_power_mw = (icc * vcc_level + idd * vdd_level) * 1e3
print monitor_power_mw

* THRESHOLDS
* Each level is the mean of the last 0.5 ns of its hold on a 50 ps grid. The threshold is the input
* that brings the summer to zero.
linearize v(xmon.sum_p) v(xmon.sum_n)
let s = v(xmon.sum_p) - v(xmon.sum_n)
let grid = 50p
let level_up = mean(s[1390,1400])
let level_down = mean(s[1510,1520])
let summer_gain = (level_up - level_down) / 20m
let threshold = vector(64)
let k = 0
while k < 64
  let last = (110n + 2n * k) / grid
  let threshold[k] = -mean(s[last - 11,last - 1]) / summer_gain
  let k = k + 1
end

* STEP AND RANGE
let steps = threshold[1,63] - threshold[0,62]
let step_mean = (threshold[63] - threshold[0]) / 63
let step_max_mv = vecmax(abs(steps)) * 1e3
let step_min_mv = vecmin(steps) * 1e3
let step_mean_mv = step_mean * 1e3
let dnl_max_lsb = vecmax(abs(steps / step_mean - 1))
let ends = vector(2)
let ends[0] = -threshold[0] * 1e3
let ends[1] = threshold[63] * 1e3
let range_min_mv = vecmin(ends)
let range_low_mv = ends[0]
let range_high_mv = ends[1]

* BALANCE
* code where the threshold crosses zero, interpolated
let balance_code = -1
let k = 0
while k < 63
  if (threshold[k] <= 0) & (threshold[k + 1] > 0)
    let balance_code = k - threshold[k] / steps[k]
  end
  let k = k + 1
end
print summer_gain step_max_mv step_min_mv step_mean_mv dnl_max_lsb range_min_mv range_low_mv range_high_mv balance_code
.endc
.end
