frontend: TIA, replica and post-amplifier loaded by both samplers and the monitor slicer, with bias, DACs and IIR-DFE paths

* SUPPLIES
* Every source has its DC value for op and ac, and a ramp from zero for the power-up transients.
vcc vcc 0 dc {vcc} pwl(0 0 5n {vcc})
vcc_sum vcc_sum 0 dc {vcc} pwl(0 0 5n {vcc})
vcc_post vcc_post 0 dc {vcc} pwl(0 0 5n {vcc})
vcc_iir vcc_iir 0 dc {vcc} pwl(0 0 5n {vcc})
vcc_samplers vcc_samplers 0 dc {vcc} pwl(0 0 5n {vcc})
vcc_monitor vcc_monitor 0 dc {vcc} pwl(0 0 5n {vcc})
vcc_bias vcc_bias 0 dc {vcc} pwl(0 0 5n {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 5n {vdd})
vdd_bias vdd_bias 0 dc {vdd} pwl(0 0 5n {vdd})
vdd_dac vdd_dac 0 dc {vdd} pwl(0 0 5n {vdd})

* BIAS
* The chip's bandgap reaches iref through a kit rppd, as in the lane.
vbandgap bandgap 0 dc 1.2 pwl(0 0 5n 1.2)
xrext bandgap iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc_bias vdd_bias 0 bias

* PHOTODIODE
* In the transients the mean light follows the supplies, falls to the zero level at 44 ns and
* gives one 1 UI pulse to 54.6 uA at 46 ns, with 18 ps 20-80 edges. 204 fF brings the input to
* 250 fF with the 46 fF of input_esd.
ipd 0 pd dc 29.6u ac 1 pwl(0 0 5n 29.6u 44n 29.6u 44.03n 4.6u 46n 4.6u 46.03n 54.6u 46.0625n 54.6u 46.0925n 4.6u)
cpd pd 0 204f
xesd pd vcc 0 input_esd

* CODE DACS
* Code pins are plain levels, so a code set by alter holds from the start of a power-up.
xdac_ioff ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6 ioff vgn vcas vdd_dac 0 idac6 unit=0.1
xdac_hp hp_0 hp_1 hp_2 hp_3 hp_4 hp_5 0 ihp vgn vcas vdd_dac 0 idac6 unit=2
xdac_lp lp_0 lp_1 lp_2 lp_3 lp_4 lp_5 0 ilp vgn vcas vdd_dac 0 idac6 unit=0.2
vioff_0 ioff_0 0 0
vioff_1 ioff_1 0 0
vioff_2 ioff_2 0 0
vioff_3 ioff_3 0 0
vioff_4 ioff_4 0 0
vioff_5 ioff_5 0 0
vioff_6 ioff_6 0 0
vhp_0 hp_0 0 0
vhp_1 hp_1 0 0
vhp_2 hp_2 0 0
vhp_3 hp_3 0 0
vhp_4 hp_4 0 0
vhp_5 hp_5 0 0
vlp_0 lp_0 0 0
vlp_1 lp_1 0 0
vlp_2 lp_2 0 0
vlp_3 lp_3 0 0
vlp_4 lp_4 0 0
vlp_5 lp_5 0 {vdd}

* DECIDED DATA
* Balanced for op and ac, the mean of random data. In the transients a zero, then a 1 UI one
* centred at 48 ns with 15 ps 20-80 edges, through 50 ohm.
vdata_p data_p 0 dc {vcc-0.1} pwl(0 0 5n {vcc-0.2} 47.9625n {vcc-0.2} 47.9875n {vcc} 48.025n {vcc} 48.05n {vcc-0.2})
vdata_n data_n 0 dc {vcc-0.1} pwl(0 0 5n {vcc} 47.9625n {vcc} 47.9875n {vcc-0.2} 48.025n {vcc-0.2} 48.05n {vcc})
rdata_p data_p in_p 50
rdata_n data_n in_n 50

* FRONT END
xsum pd tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc_sum 0 summing_node
xpost rep_out tia_out out_p out_n vbn vcc_post 0 postamp
xiir in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc_iir 0 iir_dfe

* SAMPLER LOADS
* Both data samplers and the monitor slicer hang on the post-amplifier, as in the lane. Their
* clocks and taps are static: the masters track, and the h1 tails are open. The monitor's
* offset DAC is left out because it sinks at the monitor summer's emitters, not at its input,
* and with it in the deck no operating point converges.
xeven out_p out_n ck_p ck_n fb_p fb_n even_lat_p even_lat_n even_q_p even_q_n even_h1 vbn vcc_samplers 0 sampler
xodd out_p out_n ck_p ck_n fb_p fb_n odd_lat_p odd_lat_n odd_q_p odd_q_n odd_h1 vbn vcc_samplers 0 sampler
xmon out_p out_n ck_p ck_n fb_p fb_n mon_q_p mon_q_n ioffs_p ioffs_n mon_h1 vbn vcc_monitor 0 monitor_slicer
vck_p ck_p 0 dc {vcc-0.3} pwl(0 0 5n {vcc-0.3})
vck_n ck_n 0 dc {vcc} pwl(0 0 5n {vcc})
vfb_p fb_p 0 dc {vcc} pwl(0 0 5n {vcc})
vfb_n fb_n 0 dc {vcc-0.2} pwl(0 0 5n {vcc-0.2})
reven_h1 even_h1 0 1meg
rodd_h1 odd_h1 0 1meg
rmon_h1 mon_h1 0 1meg

* ESD CAPACITANCE PROBE
* A second input_esd at the TIA input level, driven alone, gives the diodes' capacitance.
vesd_probe esd_probe 0 dc 0.84 ac 1 pwl(0 0 5n 0.84)
xesd_probe esd_probe vcc 0 input_esd

* TIME GRID
* Edges every 1 ps over the read window keep the step fine there and coarse in the power-up.
vgrid grid 0 pulse(0 1m 45.5n 0.5p 0.5p 0.5p 2p 1650)
rgrid grid 0 1k

.control
set num_threads=1

* Loop and result vectors live in the const plot, so every later analysis can read them.
setplot const
let vdd_level = 0
let ioff_code = 0
let step = 0
let trial = 0
let k = 0
let weight = 1
let level = 0
let out_diff = 0
let tia_diff = 0

* OPERATING POINT
* op and ac run with the hp DAC at code 0. At mid code its cascode, 0.3 V from saturation, takes
* the bias's vcas diode out of the Newton solve once latches are in the deck, and gmin and
* source stepping both fail. The HP driver meets the TIA only through the 3 fF couplers.
op
let vdd_level = v(vdd)

* IOFF BALANCE
* Successive approximation on the 7-bit ioff code against the mean light, MSB first.
let step = 64
while step > 0.5
  let trial = ioff_code + step
  let k = 0
  let weight = 1
  while k < 7
    let level = vdd_level*(floor(trial/weight) - 2*floor(trial/(2*weight)))
    alter vioff_$&k = $&level
    let k = k + 1
    let weight = 2*weight
  end
  op
  if v(out_p) - v(out_n) > 0
    let ioff_code = trial
  end
  let step = step/2
end
let k = 0
let weight = 1
while k < 7
  let level = vdd_level*(floor(ioff_code/weight) - 2*floor(ioff_code/(2*weight)))
  alter vioff_$&k = $&level
  let k = k + 1
  let weight = 2*weight
end
echo "ioff_code = $&ioff_code"

* DC LEVELS
op
let out_diff = v(out_p) - v(out_n)
let tia_diff = v(rep_out) - v(tia_out)
let tia_in_v = v(pd)
let tia_out_v = v(tia_out)
let lp_cm_v = (v(lp_p) + v(lp_n))/2
let lp_pair_vbc_v = lp_cm_v - v(pd)
let ioff_cascode_vbc_v = v(vcas) - v(pd)
let ilp_pin_v = v(ilp)
let out_cm_v = (v(out_p) + v(out_n))/2
let dc_balance_mv = abs(1000*out_diff)
echo "tia_in_v = $&tia_in_v"
echo "tia_out_v = $&tia_out_v"
echo "lp_cm_v = $&lp_cm_v"
echo "lp_pair_vbc_v = $&lp_pair_vbc_v"
echo "ioff_cascode_vbc_v = $&ioff_cascode_vbc_v"
echo "ilp_pin_v = $&ilp_pin_v"
echo "out_cm_v = $&out_cm_v"
echo "dc_balance_mv = $&dc_balance_mv"

* DC TRANSIMPEDANCE
* One more microampere of light, self-heating included.
alter ipd dc = 30.6u
op
let z_dc_kohm = abs(v(out_p) - v(out_n) - out_diff)*1e3
let z_tia_dc_kohm = abs(v(rep_out) - v(tia_out) - tia_diff)*1e3
echo "z_dc_kohm = $&z_dc_kohm"
echo "z_tia_dc_kohm = $&z_tia_dc_kohm"
alter ipd dc = 29.6u

* SMALL SIGNAL
* Gains are referred to 100 MHz, inside the data band. Self-heating of the HBTs lifts the gain
* below about 10 MHz towards its DC value, where random data has almost no energy.
ac dec 40 1e6 1e11
let z_tia = mag(v(rep_out) - v(tia_out))
let z_fe = mag(v(out_p) - v(out_n))
let z_tia_db = db(z_tia)
let z_fe_db = db(z_fe)
meas ac z_tia_dbohm find z_tia_db at=1e8
meas ac z_fe_dbohm find z_fe_db at=1e8
meas ac z_fe_10m_dbohm find z_fe_db at=1e7
let tia_cut = z_tia_dbohm - 3
let fe_cut = z_fe_dbohm - 3
meas ac bw_tia_hz when z_tia_db=tia_cut fall=last
meas ac bw_fe_hz when z_fe_db=fe_cut fall=last
meas ac peak_tia_dbohm max z_tia_db from=1e8 to=1e11
meas ac peak_fe_dbohm max z_fe_db from=1e8 to=1e11
let bandwidth_ghz = bw_tia_hz/1e9
let fe_bandwidth_ghz = bw_fe_hz/1e9
let z_tia_kohm = 1e-3*10^(z_tia_dbohm/20)
let z_fe_kohm = 1e-3*10^(z_fe_dbohm/20)
let z_fe_10m_kohm = 1e-3*10^(z_fe_10m_dbohm/20)
let self_heating_ratio = z_dc_kohm/z_fe_kohm
let tia_peaking_db = peak_tia_dbohm - z_tia_dbohm
let fe_peaking_db = peak_fe_dbohm - z_fe_dbohm
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "z_tia_kohm = $&z_tia_kohm"
echo "tia_peaking_db = $&tia_peaking_db"
echo "fe_bandwidth_ghz = $&fe_bandwidth_ghz"
echo "z_fe_kohm = $&z_fe_kohm"
echo "z_fe_10m_kohm = $&z_fe_10m_kohm"
echo "fe_peaking_db = $&fe_peaking_db"
echo "self_heating_ratio = $&self_heating_ratio"
let gain_post_db = z_fe_db - z_tia_db
meas ac gain_post_band find gain_post_db at=1e8
let post_cut = gain_post_band - 3
meas ac bw_post_hz when gain_post_db=post_cut fall=last
let gain_post = 10^(gain_post_band/20)
let post_bandwidth_ghz = bw_post_hz/1e9
echo "gain_post = $&gain_post"
echo "post_bandwidth_ghz = $&post_bandwidth_ghz"
let c_esd = -imag(i(vesd_probe))/(2*pi*frequency)
meas ac c_esd_f find c_esd at=1e8

* PULSE RESPONSES
* Each run powers up from zero with the real codes, since no operating point converges with the
* hp DAC at mid code. The light pulse comes at 46 ns and the data pulse at 48 ns, with hp or lp
* stepped from mid code. The injection is sampled k UI after a sampling instant 30 ps (latch and
* mux) ahead of the data edge.
save v(out_p) v(out_n) v(ihp) v(hp_p) v(hp_n) i(vcc_sum) i(vcc_post) i(vcc_iir) i(vcc_samplers) i(vcc_monitor) i(vcc_bias) i(vdd_bias) i(vdd_dac)
foreach run 0 1 2 3 4
  set hp_code = 32
  set lp_code = 32
  set label = mid_q
  if $run = 1
    set hp_code = 20
    set label = hp20_q
  end
  if $run = 2
    set hp_code = 44
    set label = hp44_q
  end
  if $run = 3
    set lp_code = 20
    set label = lp20_q
  end
  if $run = 4
    set lp_code = 44
    set label = lp44_q
  end
  let k = 0
  let weight = 1
  while k < 6
    let level = vdd_level*(floor($hp_code/weight) - 2*floor($hp_code/(2*weight)))
    alter vhp_$&k = $&level
    let level = vdd_level*(floor($lp_code/weight) - 2*floor($lp_code/(2*weight)))
    alter vlp_$&k = $&level
    let k = k + 1
    let weight = 2*weight
  end
  tran 0.5p 48.8n 45.5n 10p uic

  if $run = 0
    meas tran i_sum avg i(vcc_sum) from=45.5n to=45.95n
    meas tran i_post avg i(vcc_post) from=45.5n to=45.95n
    meas tran i_iir avg i(vcc_iir) from=45.5n to=45.95n
    meas tran i_samplers avg i(vcc_samplers) from=45.5n to=45.95n
    meas tran i_monitor avg i(vcc_monitor) from=45.5n to=45.95n
    meas tran i_bias_vcc avg i(vcc_bias) from=45.5n to=45.95n
    meas tran i_bias_vdd avg i(vdd_bias) from=45.5n to=45.95n
    meas tran i_dac avg i(vdd_dac) from=45.5n to=45.95n
    meas tran ihp_pin_v avg v(ihp) from=45.5n to=45.95n
    let hp_common = (v(hp_p) + v(hp_n))/2
    meas tran hp_cm_v avg hp_common from=45.5n to=45.95n
    let p_sum_mw = -1000*{vcc}*i_sum
    let p_post_mw = -1000*{vcc}*i_post
    let p_iir_mw = -1000*{vcc}*i_iir
    let p_samplers_mw = -1000*{vcc}*i_samplers
    let p_monitor_mw = -1000*{vcc}*i_monitor
    let p_bias_mw = -1000*({vcc}*i_bias_vcc + {vdd}*i_bias_vdd)
    let p_dac_mw = -1000*{vdd}*i_dac
    echo "p_sum_mw = $&p_sum_mw"
    echo "p_post_mw = $&p_post_mw"
    echo "p_iir_mw = $&p_iir_mw"
    echo "p_samplers_mw = $&p_samplers_mw"
    echo "p_monitor_mw = $&p_monitor_mw"
    echo "p_bias_mw = $&p_bias_mw"
    echo "p_dac_mw = $&p_dac_mw"
  end
  linearize v(out_p) v(out_n)

* Cursors in mV, halved: the model's symbols are +-1, so p_k is half the response
* to a full zero-to-one pulse.
  let vd = 500*(v(out_p) - v(out_n))
  let dvd = deriv(vd)
  meas tran t_peak when dvd=0 fall=1 from=46.05n to=46.4n
  let index_peak = floor((t_peak - 45.5e-9)/0.5e-12 + 0.5)
  let index_data = floor((47.975e-9 - 30e-12 - 45.5e-9)/0.5e-12 + 0.5)
  let base_light = vd[900]
  let base_data = vd[4800]
  let k = 0
  while k < 11
    let p_now = vd[index_peak + 125*k] - base_light
    let q_now = vd[index_data + 125*k] - base_data
    if $run = 0
      echo "p$&k = $&p_now"
    end
    echo "$label$&k = $&q_now"
    let k = k + 1
  end
  if $run = 0
    let settle_drift_mv = 2*abs(vd[900] - vd[0])
    let pulse_peak_mv = 2*(vd[index_peak] - base_light)
    let p1 = vd[index_peak + 125] - base_light
    let p2 = vd[index_peak + 250] - base_light
    let p4 = vd[index_peak + 500] - base_light
    let tau_early_ps = 1e12*62.5e-12/ln(abs(p1/p2))
    let tau_late_ps = 1e12*2*62.5e-12/ln(abs(p2/p4))
    let t_peak_ps = 1e12*(t_peak - 46.015e-9)
    let light_base_mv = 2*base_light
    let h0_mv = vd[index_peak] - base_light
    echo "h0_mv = $&h0_mv"
    echo "pulse_peak_mv = $&pulse_peak_mv"
    echo "tau_early_ps = $&tau_early_ps"
    echo "tau_late_ps = $&tau_late_ps"
    echo "t_peak_ps = $&t_peak_ps"
    echo "light_base_mv = $&light_base_mv"
    echo "settle_drift_mv = $&settle_drift_mv"
  end
  destroy all
end
.endc
.end
