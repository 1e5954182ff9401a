sampler pair and mux21, PRBS with h1 ISI and small bits after large opposite ones
.param h1ch=30m ih1start=120u dphase=-15p rsource=200 small=10m

* SUPPLIES
vcc vcc 0 {vcc}
veven vcc vcc_even 0
vodd vcc vcc_odd 0
vmux vcc vcc_mux 0
vdd vdd 0 {vdd}

* BIAS UNIT
* The follower carries the tails' base current. Without it the base current took a fifth
* of the unit's 100 uA at slow, and every tail ran short by as much.
ibn vcc cbias 100u
vdiode cbias cdiode 0
xqbias cdiode vbn ebias 0 npn13G2 Nx=1
xrbias ebias 0 0 rppd w=1u l=5.5u
xqhelp vcc cbias vbn 0 npn13G2 Nx=1
xrhelp vbn 0 0 rppd w=1u l=30u

* CLOCK 8 GHz
* data_delay's output stage as seen from ckd: 0.55 V a side behind its 250 ohm loads, with the
* clock spine and the divider's input follower as the rest of the load.
vckp cksrc_p 0 pulse({vcc-0.55} {vcc} 2.5p 12p 12p 50.5p 125p)
vckn cksrc_n 0 pulse({vcc} {vcc-0.55} 2.5p 12p 12p 50.5p 125p)
rckp cksrc_p ck_p 250
rckn cksrc_n ck_n 250
cspine_p ck_p 0 20f
cspine_n ck_n 0 20f
xqdivp vcc ck_p fdiv_p 0 npn13G2 Nx=1
xrdivp fdiv_p sdiv_p 0 rppd w=1u l=2.66u
xqsdivp sdiv_p vbn edivp 0 npn13G2 Nx=1 m=2
xredivp edivp 0 0 rppd w=1u l=5.5u m=2
xqdivn vcc ck_n fdiv_n 0 npn13G2 Nx=1
xrdivn fdiv_n sdiv_n 0 rppd w=1u l=2.66u
xqsdivn sdiv_n vbn edivn 0 npn13G2 Nx=1 m=2
xredivn edivn 0 0 rppd w=1u l=5.5u m=2

* DATA: y plus channel h1 times d[n-1], common mode vcc-0.5, behind the post-amplifier's
* output impedance (165 to 195 ohm)
* y holds 34 bits (4 preamble and 30 of PRBS7) at 20 to 60 mV with 4 mV of h2, then
* +-small bit pairs after +-120 mV pairs, so each sampler decides a small bit against its
* own large opposite decision in both directions. Bit k is centred on clock edge k.
vy ydata 0 pwl(
+ 0.00p 0.04 31.25p 0.04 48.25p -0.04 93.75p -0.04
+ 110.75p 0.044 156.25p 0.044 173.25p -0.044 218.75p -0.044
+ 235.75p 0.044 281.25p 0.044 298.25p 0.026 343.75p 0.026
+ 360.75p -0.046 406.25p -0.046 423.25p 0.024 468.75p 0.024
+ 485.75p 0.016 531.25p 0.016 548.25p 0.064 593.75p 0.064
+ 610.75p 0.024 656.25p 0.024 673.25p -0.036 718.75p -0.036
+ 735.75p 0.064 781.25p 0.064 798.25p 0.016 843.75p 0.016
+ 860.75p -0.056 906.25p -0.056 923.25p -0.026 968.75p -0.026
+ 985.75p -0.024 1031.25p -0.024 1048.25p 0.016 1093.75p 0.016
+ 1110.75p 0.046 1156.25p 0.046 1173.25p -0.046 1218.75p -0.046
+ 1235.75p 0.024 1281.25p 0.024 1298.25p -0.034 1343.75p -0.034
+ 1360.75p -0.016 1406.25p -0.016 1423.25p 0.056 1468.75p 0.056
+ 1485.75p -0.054 1531.25p -0.054 1548.25p 0.024 1593.75p 0.024
+ 1610.75p 0.056 1656.25p 0.056 1673.25p 0.024 1718.75p 0.024
+ 1735.75p -0.026 1781.25p -0.026 1798.25p 0.064 1843.75p 0.064
+ 1860.75p 0.016 1906.25p 0.016 1923.25p 0.064 1968.75p 0.064
+ 1985.75p -0.056 2031.25p -0.056 2048.25p -0.046 2093.75p -0.046
+ 2110.75p 0.12 2156.25p 0.12 2173.25p 0.12 2218.75p 0.12
+ 2235.75p {-small} 2281.25p {-small} 2298.25p {-small} 2343.75p {-small}
+ 2360.75p -0.12 2406.25p -0.12 2423.25p -0.12 2468.75p -0.12
+ 2485.75p {small} 2531.25p {small} 2548.25p {small} 2593.75p {small}
+ 2610.75p 0.12 2656.25p 0.12 2673.25p 0.12 2718.75p 0.12
+ 2735.75p {-small} 2781.25p {-small} 2798.25p {-small} 2843.75p {-small}
+ ) td={dphase}
vprev dprev 0 pwl(
+ 0.00p 0 31.25p 0 48.25p 1 93.75p 1
+ 110.75p -1 156.25p -1 173.25p 1 218.75p 1
+ 235.75p -1 281.25p -1 298.25p 1 343.75p 1
+ 360.75p 1 406.25p 1 423.25p -1 468.75p -1
+ 485.75p 1 531.25p 1 548.25p 1 593.75p 1
+ 610.75p 1 656.25p 1 673.25p 1 718.75p 1
+ 735.75p -1 781.25p -1 798.25p 1 843.75p 1
+ 860.75p 1 906.25p 1 923.25p -1 968.75p -1
+ 985.75p -1 1031.25p -1 1048.25p -1 1093.75p -1
+ 1110.75p 1 1156.25p 1 1173.25p 1 1218.75p 1
+ 1235.75p -1 1281.25p -1 1298.25p 1 1343.75p 1
+ 1360.75p -1 1406.25p -1 1423.25p -1 1468.75p -1
+ 1485.75p 1 1531.25p 1 1548.25p -1 1593.75p -1
+ 1610.75p 1 1656.25p 1 1673.25p 1 1718.75p 1
+ 1735.75p 1 1781.25p 1 1798.25p -1 1843.75p -1
+ 1860.75p 1 1906.25p 1 1923.25p 1 1968.75p 1
+ 1985.75p 1 2031.25p 1 2048.25p -1 2093.75p -1
+ 2110.75p -1 2156.25p -1 2173.25p 1 2218.75p 1
+ 2235.75p 1 2281.25p 1 2298.25p -1 2343.75p -1
+ 2360.75p -1 2406.25p -1 2423.25p -1 2468.75p -1
+ 2485.75p -1 2531.25p -1 2548.25p 1 2593.75p 1
+ 2610.75p 1 2656.25p 1 2673.25p 1 2718.75p 1
+ 2735.75p 1 2781.25p 1 2798.25p -1 2843.75p -1
+ ) td={dphase}
bsp dsrc_p 0 v={vcc-0.5}+(v(ydata)+h1ch*v(dprev))/2
bsn dsrc_n 0 v={vcc-0.5}-(v(ydata)+h1ch*v(dprev))/2
rsp dsrc_p in_p {rsource}
rsn dsrc_n in_n {rsource}
cpp in_p 0 15f
cpn in_n 0 15f

* H1 SINKS (idac6 stand-in)
iheven ih1_even 0 {ih1start}
ihodd ih1_odd 0 {ih1start}
cdeven ih1_even 0 30f                             $ idac6 cascode collector
cdodd ih1_odd 0 30f

* SAMPLERS AND MUX
xeven in_p in_n ck_p ck_n lato_p lato_n late_p late_n qe_p qe_n ih1_even vbn vcc_even 0 sampler
xodd in_p in_n ck_n ck_p late_p late_n lato_p lato_n qo_p qo_n ih1_odd vbn vcc_odd 0 sampler
xmux late_p late_n lato_p lato_n ck_p ck_n out_p out_n vbn vcc_mux 0 mux21

* LOADS: demux12 inputs on q, iir_dfe input on out
cqe_p qe_p 0 10f
cqe_n qe_n 0 10f
cqo_p qo_p 0 10f
cqo_n qo_n 0 10f
cout_p out_p 0 25f
cout_n out_n 0 25f

* MONITOR ON THE ODD MASTER LATCH
* As in the lane, the monitor's h1 pair hears lato, and at mid scan code the monitor decides with
* the even sampler. Its scan clock is a copy of the ckd source, so the two edges coincide.
vcksp ckssrc_p 0 pulse({vcc-0.55} {vcc} 2.5p 12p 12p 50.5p 125p)
vcksn ckssrc_n 0 pulse({vcc} {vcc-0.55} 2.5p 12p 12p 50.5p 125p)
rcksp ckssrc_p cks_p 250
rcksn ckssrc_n cks_n 250
ccks_p cks_p 0 20f                                $ mon_capture clock pair and matching load
ccks_n cks_n 0 20f
ihmon ih1_mon 0 {ih1start}                        $ its own h1 DAC at the samplers' code
cdmon ih1_mon 0 30f
xmon in_p in_n cks_p cks_n lato_p lato_n qm_p qm_n moff_p moff_n ih1_mon vbn vcc 0 monitor_slicer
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

* H1 PROBE: a third summer with static fb and its own bias unit, for the h1 working point
vprobe probe 0 0
bpp pin_p 0 v={vcc-0.5}+v(probe)/2
bpn pin_n 0 v={vcc-0.5}-v(probe)/2
vfbp pfb_p 0 {vcc}
vfbn pfb_n 0 {vcc-0.2}
vpck_p pck_p 0 {vcc}
vpck_n pck_n 0 {vcc-0.3}
ihprobe pih1 0 {ih1start}
ibnprobe vcc cprobe 100u
xqprobe cprobe vbnprobe eprobe 0 npn13G2 Nx=1
xrprobe eprobe 0 0 rppd w=1u l=5.5u
xqprobeh vcc cprobe vbnprobe 0 npn13G2 Nx=1
xrprobeh vbnprobe 0 0 rppd w=1u l=30u
xprobe pin_p pin_n pck_p pck_n pfb_p pfb_n plat_p plat_n pq_p pq_n pih1 vbnprobe vcc 0 sampler

.control
set num_threads=1

* H1 WORKING POINT: scale ih1 so the tap cancels the channel h1
* The 0.03 and 120e-6 below are h1ch and ih1start.
dc vprobe -0.1 0.1 0.001
let s = v(xprobe.sum_p) - v(xprobe.sum_n)
meas dc thr_probe when s=0
meas dc s_lo find s at=-0.02
meas dc s_hi find s at=0.02
let summer_gain = (s_hi - s_lo) / 0.04
let ih1_set = 120e-6 * 0.03 / thr_probe
let c_h1_mv_per_ua = thr_probe * 1e3 / 120
print summer_gain c_h1_mv_per_ua
let ih1_ua = ih1_set * 1e6
print ih1_ua

set ih1_value = $&ih1_set

* DATA PHASE SWEEP: the pass window, then every figure at its centre
* The window is the longest unbroken run of passing phases. A phase that fails inside the span
* of passing ones splits it, and the span alone would overstate the window.
set pass_min = 1
set pass_max = -1
set fewest = 1000
set passing = 0
set run_top = 1
set run_count = 0
set best_count = 0
set fewest_phase = -15e-12
foreach phase 0 -1.5e-12 -3e-12 -4.5e-12 -6e-12 -7.5e-12 -9e-12 -10.5e-12 -12e-12 -13.5e-12 -15e-12 -16.5e-12 -18e-12 -19.5e-12 -21e-12 -22.5e-12 -24e-12 -25.5e-12
  alterparam dphase = $phase
  reset
  alter iheven dc = $ih1_value
  alter ihodd dc = $ih1_value
  alter ihmon dc = $ih1_value
  tran 0.25p 2983p
  let qe = v(qe_p) - v(qe_n)
  let qo = v(qo_p) - v(qo_n)
  let outd = v(out_p) - v(out_n)
  compose bits values 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 0 0 1 1 1 1 0 0
  let nbits = length(bits)
  let errors = 0
  let k = 2
  while k < nbits
    let tq = 8.5e-12 + k * 62.5e-12 + 100e-12
    let tm = 8.5e-12 + k * 62.5e-12 + 55e-12
    if k - 2 * floor(k / 2) = 0
      meas tran qv find qe at=$&tq
    else
      meas tran qv find qo at=$&tq
    end
    meas tran mv find outd at=$&tm
    let expect = 2 * bits[k] - 1
    if qv * expect < 0
      let errors = errors + 1
      echo phase $phase q error at bit $&k
    end
    if mv * expect < 0
      let errors = errors + 1
      echo phase $phase mux error at bit $&k
    end
    let k = k + 1
  end
  echo phase $phase errors $&errors
  if errors < $fewest
    set fewest = $&errors
    set fewest_phase = $phase
  end
  if errors = 0
    let count = $passing + 1
    set passing = $&count
    if $run_count = 0
      set run_top = $phase
    end
    let count = $run_count + 1
    set run_count = $&count
    if $run_count > $best_count
      set best_count = $run_count
      set pass_max = $run_top
      set pass_min = $phase
    end
  else
    set run_count = 0
  end
end
let centre = ($pass_max + $pass_min) / 2
let phases_passing = $passing
print phases_passing
if $pass_max < $pass_min
  let centre = $fewest_phase
  echo no phase passes, figures at the phase with the fewest errors
else
  let phase_pass_early_ps = $pass_max * 1e12
  let phase_pass_late_ps = $pass_min * 1e12
  let window_ps = (phase_pass_early_ps - phase_pass_late_ps) + 1.5
  print phase_pass_early_ps phase_pass_late_ps window_ps
end
set centre = $&centre
alterparam dphase = $centre
reset
alter iheven dc = $ih1_value
alter ihodd dc = $ih1_value
alter ihmon dc = $ih1_value
tran 0.25p 2983p
let dphase_ps = $centre * 1e12
let phase_errors_fewest = $fewest
print dphase_ps phase_errors_fewest
let cke = v(ck_p) - v(ck_n)
let ckle = v(xeven.ckl_p) - v(xeven.ckl_n)
let cklm = v(xmux.ckl_p) - v(xmux.ckl_n)
let qe = v(qe_p) - v(qe_n)
let qo = v(qo_p) - v(qo_n)
let late = v(late_p) - v(late_n)
let outd = v(out_p) - v(out_n)

* DECISIONS
compose bits values 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 0 0 1 1 1 1 0 0
let nbits = length(bits)
let qerr = 0
let muxerr = 0
let k = 2
while k < nbits
  let tq = 8.5e-12 + k * 62.5e-12 + 100e-12
  let tm = 8.5e-12 + k * 62.5e-12 + 55e-12
  if k - 2 * floor(k / 2) = 0
    meas tran qv find qe at=$&tq
  else
    meas tran qv find qo at=$&tq
  end
  meas tran mv find outd at=$&tm
  let expect = 2 * bits[k] - 1
  if qv * expect < 0
    let qerr = qerr + 1
    echo q error at bit $&k
  end
  if mv * expect < 0
    let muxerr = muxerr + 1
    echo mux error at bit $&k
  end
  let k = k + 1
end
let bits_checked = nbits - 2
print bits_checked qerr muxerr

* MASTER LATCH ON A SMALL BIT
* Bit 36 is a zero of -small after two +120 mV bits, decided by the even master at the
* rising ckl crossing. Its output is printed with the sign of the right decision, at the
* hold edge and 40 ps later, by when the odd summer's tap must have settled.
meas tran t_hold36 when ckle=0 rise=1 from=2250p
let t_later36 = t_hold36 + 40e-12
meas tran lat_hold36 find late at=t_hold36
meas tran lat_later36 find late at=t_later36
let lat_hold_mv = -lat_hold36 * 1e3
let lat_40ps_mv = -lat_later36 * 1e3
print lat_hold_mv lat_40ps_mv

* CLOCK TO MUX OUTPUT, after each change of the bit sequence
let delays = 0
let count = 0
let dsum = 0
let dmin = 1
let dmax = 0
let k = 3
while k < nbits
  if bits[k] <> bits[k - 1]
    let tk = 8.5e-12 + k * 62.5e-12
    let tw = tk - 5e-12
    meas tran tc when outd=0 cross=1 from=$&tw
    let dl = tc - tk
    let dsum = dsum + dl
    let count = count + 1
    if dl < dmin
      let dmin = dl
    end
    if dl > dmax
      let dmax = dl
    end
  end
  let k = k + 1
end
let ck_to_out_ps = dsum / count * 1e12
let ck_to_out_min_ps = dmin * 1e12
let ck_to_out_max_ps = dmax * 1e12
print ck_to_out_ps ck_to_out_min_ps ck_to_out_max_ps

* SELECT TO HOLD SKEW at ck rising, measured on the lower clock pairs
meas tran t_latch when ckle=0 rise=10
meas tran t_mux when cklm=0 rise=10
meas tran t_pin when cke=0 rise=10
let skew_ps = (t_mux - t_latch) * 1e12
let ck_to_ckl_ps = (t_latch - t_pin) * 1e12
print skew_ps ck_to_ckl_ps

* SWINGS after start-up
meas tran ck_max max cke from=0.5n
meas tran ck_min min cke from=0.5n
meas tran lat_max max late from=0.5n
meas tran lat_min min late from=0.5n
meas tran q_max max qe from=0.5n
meas tran q_min min qe from=0.5n
meas tran out_max max outd from=0.5n
meas tran out_min min outd from=0.5n
let ck_vppd = ck_max - ck_min
let lat_vppd = lat_max - lat_min
let q_vppd = q_max - q_min
let out_vppd = out_max - out_min
print ck_vppd lat_vppd q_vppd out_vppd

* TAIL HEADROOM: lowest collector of each vbn tail under a clock pair
meas tran stail2_min min v(xeven.stail2) from=0.5n
meas tran mtail_min min v(xeven.mtail) from=0.5n
meas tran mux_tail_min min v(xmux.tail) from=0.5n
let tail_min_v = stail2_min
if mtail_min < tail_min_v
  let tail_min_v = mtail_min
end
if mux_tail_min < tail_min_v
  let tail_min_v = mux_tail_min
end
print stail2_min mtail_min mux_tail_min tail_min_v

* POWER
meas tran i_even avg i(veven) from=0.5n
meas tran i_odd avg i(vodd) from=0.5n
meas tran i_mux avg i(vmux) from=0.5n
meas tran vcc_value avg v(vcc) from=0.5n
let i_even_ma = i_even * 1e3
let i_mux_ma = i_mux * 1e3
let p_even_mw = i_even * vcc_value * 1e3
let p_odd_mw = i_odd * vcc_value * 1e3
let p_mux_mw = i_mux * vcc_value * 1e3
meas tran i_diode avg i(vdiode) from=0.5n
let i_ref_ua = i_diode * 1e6
print i_even_ma i_mux_ma p_even_mw p_odd_mw p_mux_mw i_ref_ua

* SENSITIVITY: the smallest +-small pairs decided right at the centre phase, with every
* larger amplitude also right
set smallest = 10
set failed = 0
foreach amplitude 8 4 2 1 0.5
  alterparam small = {$amplitude * 1e-3}
  reset
  alter iheven dc = $ih1_value
  alter ihodd dc = $ih1_value
  alter ihmon dc = $ih1_value
  tran 0.25p 2983p
  let qe = v(qe_p) - v(qe_n)
  let qo = v(qo_p) - v(qo_n)
  let errors = 0
  let k = 2
  while k < nbits
    let tq = 8.5e-12 + k * 62.5e-12 + 100e-12
    if k - 2 * floor(k / 2) = 0
      meas tran qv find qe at=$&tq
    else
      meas tran qv find qo at=$&tq
    end
    if qv * (2 * bits[k] - 1) < 0
      let errors = errors + 1
    end
    let k = k + 1
  end
  echo small $amplitude mV errors $&errors
  if errors > 0
    set failed = 1
  end
  if $failed = 0
    set smallest = $amplitude
  end
end
if $pass_max < $pass_min
  echo no sensitivity figure, no phase passes at 10 mV
else
  let sensitivity_mv = $smallest
  print sensitivity_mv
end
.endc
.end
