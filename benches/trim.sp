monitor slicer offset after the mon_off trim search

* SUPPLIES AND BIAS
vcc vcc 0 pwl(0 0 5n {vcc})
vdd vdd 0 pwl(0 0 5n {vdd})
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias

* INPUT
* Zero at the sampler common mode through the postamp's 300 ohm. After the search the input
* sweeps from +3 mV to -6 mV and back at the last code that decides one, then from -3 mV to
* +6 mV and back at the first code that decides zero, so each threshold is crossed in both
* directions, at 3 mV/ns or 0.375 mV a decision.
vcm dcm 0 pwl(0 0 5n {vcc-0.5})
vdp dcm dsp pwl(0 0 51n 0 51.5n -1.5m 54.5n 3m 57.5n -1.5m 58n 1.5m 61n -3m 64n 1.5m)
vdn dcm dsn pwl(0 0 51n 0 51.5n 1.5m 54.5n -3m 57.5n 1.5m 58n -1.5m 61n 3m 64n -1.5m)
rin_p dsp in_p 300
rin_n dsn in_n 300

* CODES
* Static levels from the logic, altered by the search in the control block. Code 32, its first
* trial, is set from the start.
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc {vdd}
rc0 c0 code_0 1k
rc1 c1 code_1 1k
rc2 c2 code_2 1k
rc3 c3 code_3 1k
rc4 c4 code_4 1k
rc5 c5 code_5 1k

* CLOCK
* 8 GHz from the scan delay line, vcc to vcc - 0.3 V a side through 50 ohm, held with the master
* latch tracking until 45 ns, when the bias has settled. Rising edges of ck_p cross at 45.01 ns
* plus whole periods.
vckcm ckcm 0 pwl(0 0 5n {vcc})
vckp ckp_src ckcm pulse(-0.3 0 45n 20p 20p 42.5p 125p)
vckn ckn_src ckcm pulse(0 -0.3 45n 20p 20p 42.5p 125p)
rck_p ckp_src ck_p 50
rck_n ckn_src ck_n 50

* MONITOR
* The h1 tap carries no current during the trim. q drives the 20 fF input pair of mon_capture. The
* DAC's outputs cross as in the lane, so the threshold rises with mon_off.
vfbp fb_p 0 pwl(0 0 5n {vcc})
vfbn fb_n 0 pwl(0 0 5n {vcc-0.2})
rih1 ih1 0 1meg
xmon in_p in_n ck_p ck_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc 0 monitor_slicer
xdac code_0 code_1 code_2 code_3 code_4 code_5 ioffs_n ioffs_p vgn vcas vdd 0 offset_dac
cq_p q_p 0 20f
cq_n q_n 0 20f

* STEP GUARD
* A 100 GHz sine pair on its own RC node holds the time step near 2.5 ps once the clock runs. The
* latches hang on the clock followers, and at 5 ps the HBT temperature limiter met NaN at the
* offset DAC's cascode in 4 of 20 mismatch samples. Both switch on at a zero. The lane's 50 GHz
* pair cut a sample's CPU by about a quarter with the same figures, but met NaN in the temperature
* limiter in sample 13 of four tried, so the pair stays at 100 GHz.
bguard_s guard_s 0 v = time > 44.9n ? sin(2*pi*100e9*time) : 0
bguard_c guard_c 0 v = time > 44.9n ? cos(2*pi*100e9*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.control
set num_threads=1

* TRIM SEARCH
* Successive approximation as the logic runs it: each trial code is held 1 ns, eight decisions,
* and the slave output over its last 0.5 ns decides. A one means the threshold lies below zero,
* so the bit stays set, and the search ends at the highest code that still decides one.
let code = 0
let trial = 32
let bit = 32
let until = 46n
stop when time > $&until
tran 125p 64n 0 50p uic
while bit >= 1
  let q = v(q_p) - v(q_n)
  let last = length(q) - 1
  let from = until - 0.5n
  meas tran decision avg q from=$&from to=$&until
  if decision > 0
    let code = trial
  end
  let bit = bit / 2
  let trial = code + bit
  if bit < 1
    let trial = code
  end
  let level = v(vdd)[last]
  let value = floor(trial / 32) * level
  alter vc5 dc = $&value
  let value = (floor(trial / 16) - 2 * floor(trial / 32)) * level
  alter vc4 dc = $&value
  let value = (floor(trial / 8) - 2 * floor(trial / 16)) * level
  alter vc3 dc = $&value
  let value = (floor(trial / 4) - 2 * floor(trial / 8)) * level
  alter vc2 dc = $&value
  let value = (floor(trial / 2) - 2 * floor(trial / 4)) * level
  alter vc1 dc = $&value
  let value = (trial - 2 * floor(trial / 2)) * level
  alter vc0 dc = $&value
  delete all
  let until = until + 1n
  if bit < 1
    let until = 57.5n
  end
  stop when time > $&until
  resume
end

* first code that decides zero, for the second ramp
let trim_code = code + 1
let applied = trim_code
if applied > 63
  let applied = 63
end
let level = v(vdd)[length(v(vdd)) - 1]
let value = floor(applied / 32) * level
alter vc5 dc = $&value
let value = (floor(applied / 16) - 2 * floor(applied / 32)) * level
alter vc4 dc = $&value
let value = (floor(applied / 8) - 2 * floor(applied / 16)) * level
alter vc3 dc = $&value
let value = (floor(applied / 4) - 2 * floor(applied / 8)) * level
alter vc2 dc = $&value
let value = (floor(applied / 2) - 2 * floor(applied / 4)) * level
alter vc1 dc = $&value
let value = (applied - 2 * floor(applied / 2)) * level
alter vc0 dc = $&value
delete all
resume
set trim_code = $&trim_code

* DECISIONS ON THE RAMPS
* On a 125 ps grid each point lies 10 ps ahead of a rising ck_p crossing, where the slave holds
* the decision of the edge before, whose input is the previous grid point to within 10 ps of ramp.
* Near its threshold a sample may alternate its decisions, so each sweep counts its decisions
* rather than looking for the first change: n of them on one side of the threshold place it
* n - 0.5 decisions into the sweep. Each sweep must start and end on opposite decisions.
linearize v(q_p) v(q_n) v(dsp) v(dsn)
let q = v(q_p) - v(q_n)
let din = v(dsp) - v(dsn)
let grid = 125p

* threshold at the last code deciding one
let first = floor(51.5n / grid) + 1
let turn = floor(54.5n / grid)
let final = floor(57.5n / grid)
let ones_out = 0
let zeros_back = 0
let k = first
while k <= final
  if (k <= turn) & (q[k] > 0)
    let ones_out = ones_out + 1
  end
  if (k > turn) & (q[k] < 0)
    let zeros_back = zeros_back + 1
  end
  let k = k + 1
end
let pitch_out = (din[turn - 1] - din[first - 1]) / (turn - first)
let pitch_back = (din[final - 1] - din[turn]) / (final - 1 - turn)
let cross_out = din[first - 1] + (ones_out - 0.5) * pitch_out
let cross_back = din[turn] + (zeros_back - 0.5) * pitch_back
let threshold_one = (cross_out + cross_back) / 2
let found_one = (q[first] gt 0) & (q[turn] lt 0) & (q[turn + 1] lt 0) & (q[final] gt 0)

* threshold at the trimmed code
let first = floor(58n / grid) + 1
let turn = floor(61n / grid)
let final = floor(64n / grid)
let zeros_out = 0
let ones_back = 0
let k = first
while k <= final
  if (k <= turn) & (q[k] < 0)
    let zeros_out = zeros_out + 1
  end
  if (k > turn) & (q[k] > 0)
    let ones_back = ones_back + 1
  end
  let k = k + 1
end
let pitch_out = (din[turn - 1] - din[first - 1]) / (turn - first)
let pitch_back = (din[final - 1] - din[turn]) / (final - 1 - turn)
let cross_out = din[first - 1] + (zeros_out - 0.5) * pitch_out
let cross_back = din[turn] + (ones_back - 0.5) * pitch_back
let threshold_trim = (cross_out + cross_back) / 2
let found_trim = (q[first] lt 0) & (q[turn] gt 0) & (q[turn + 1] gt 0) & (q[final] lt 0)
let hysteresis_trim = cross_out - cross_back

* RESULT
* A search that ends at a rail or a threshold not crossed in both directions leaves the
* figure unprinted, so the row fails.
let trim_code = $trim_code
print trim_code
if found_one & found_trim & (trim_code < 64)
  let trim_step_mv = (threshold_trim - threshold_one) * 1e3
  let offset_abs_mv = abs(threshold_trim) * 1e3
  let residual_lsb = abs(threshold_trim / (threshold_trim - threshold_one))
  let hysteresis_mv = hysteresis_trim * 1e3
  print offset_abs_mv trim_step_mv residual_lsb hysteresis_mv
else
  echo "trim failed: code $trim_code, thresholds not found at both codes"
end
.endc
.end
