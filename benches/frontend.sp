frontend: TIA, replica and post-amplifier loaded by both samplers and the monitor slicer, on power-up transients

* SUPPLIES
vcc vcc 0 pwl(0 0 5n {vcc})
vcc_sum vcc_sum 0 pwl(0 0 5n {vcc})
vcc_post vcc_post 0 pwl(0 0 5n {vcc})
vcc_iir vcc_iir 0 pwl(0 0 5n {vcc})
vcc_samplers vcc_samplers 0 pwl(0 0 5n {vcc})
vcc_monitor vcc_monitor 0 pwl(0 0 5n {vcc})
vcc_bias vcc_bias 0 pwl(0 0 5n {vcc})
vdd vdd 0 pwl(0 0 5n {vdd})
vdd_bias vdd_bias 0 pwl(0 0 5n {vdd})
vdd_dac vdd_dac 0 pwl(0 0 5n {vdd})

* BIAS
* The chip's bandgap reaches iref through a kit rppd, as in the lane.
vbandgap bandgap 0 pwl(0 0 5n 1.2)
xrext bandgap iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc_bias vdd_bias 0 bias

* PHOTODIODE
* The mean light follows the supplies and steps up by 5 uA at 50 ns for the small-signal
* response. It falls to the zero level at 54 ns and gives one 1 UI pulse to 54.6 uA at 56 ns,
* with 18 ps 20-80 edges. 204 fF brings the input to 250 fF with the 46 fF of input_esd.
ipd 0 pd pwl(0 0 5n 29.6u 50n 29.6u 50.01n 34.6u 54n 34.6u 54.03n 4.6u 56n 4.6u 56.03n 54.6u 56.0625n 54.6u 56.0925n 4.6u)
cpd pd 0 204f
xesd pd vcc 0 input_esd

* CODE DACS
* Code pins are plain levels, so a code set by alter holds from the start of a power-up.
xdac_ioff ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6 ioff_dac vgn vcas vdd_dac 0 idac6 unit=0.1
vioff_sense ioff ioff_dac 0
xdac_hp 0 0 0 0 0 hp_5 0 ihp vgn vcas vdd_dac 0 idac6 unit=3  $ mid code 32
xdac_lp 0 0 0 0 0 lp_5 0 ilp vgn vdd_dac 0 idac6_lv unit=0.2  $ mid code 32
vioff_0 ioff_0 0 0
vioff_1 ioff_1 0 0
vioff_2 ioff_2 0 0
vioff_3 ioff_3 0 0
vioff_4 ioff_4 0 0
vioff_5 ioff_5 0 0
vioff_6 ioff_6 0 {vdd}
vhp_5 hp_5 0 {vdd}
vlp_5 lp_5 0 {vdd}

* DECIDED DATA
* Balanced, the mean of random data, through 50 ohm, so the IIR-DFE injects no differential current.
vdata_p data_p 0 pwl(0 0 5n {vcc-0.1})
vdata_n data_n 0 pwl(0 0 5n {vcc-0.1})
rdata_p data_p in_p 50
rdata_n data_n in_n 50

* FRONT END
xesd_rep rep_in vcc 0 input_esd
xsum pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc_sum 0 summing_node
xpost rep_out tia_out out_p out_n vbn vcc_post 0 postamp
xiir in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc_iir 0 iir_dfe

* SAMPLER LOADS
* Both data samplers and the monitor slicer with its offset DAC at mid code hang on the
* post-amplifier, as in the lane. Clocks and taps are static: the masters track, and the h1
* tails are open.
xeven out_p out_n ck_p ck_n fb_p fb_n even_lat_p even_lat_n even_q_p even_q_n even_h1 vbn vcc_samplers 0 sampler
xodd out_p out_n ck_p ck_n fb_p fb_n odd_lat_p odd_lat_n odd_q_p odd_q_n odd_h1 vbn vcc_samplers 0 sampler
xmon out_p out_n ck_p ck_n fb_p fb_n mon_q_p mon_q_n ioffs_p ioffs_n mon_h1 vbn vcc_monitor 0 monitor_slicer
xmon_dac 0 0 0 0 0 mon_code_5 ioffs_n ioffs_p vgn vcas vdd_dac 0 offset_dac
vmon_code_5 mon_code_5 0 {vdd}
vck_p ck_p 0 pwl(0 0 5n {vcc-0.3})
vck_n ck_n 0 pwl(0 0 5n {vcc})
vfb_p fb_p 0 pwl(0 0 5n {vcc})
vfb_n fb_n 0 pwl(0 0 5n {vcc-0.2})
reven_h1 even_h1 0 1meg
rodd_h1 odd_h1 0 1meg
rmon_h1 mon_h1 0 1meg

* STEP GUARD
* A 100 GHz sine pair on its own RC node holds the step near 2.5 ps over both read windows, with
* none of the breakpoints that a pulse grid adds, and leaves the power-up coarse.
bguard_s guard_s 0 v = time > 49.8n ? sin(2*pi*1e11*time) : 0
bguard_c guard_c 0 v = time > 49.8n ? cos(2*pi*1e11*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.control
set num_threads=1

* No operating point converges with the latches of the samplers and the monitor, the code DACs
* and the bias together: gmin and source stepping, and ngspice's transient op, all stop at the
* bias's vcas diode. Every run here is a power-up from zero, as in the lane.

* Loop and result vectors live in the const plot, so every later analysis can read them.
setplot const
let vdd_level = 0
let vcc_level = 0
let ioff_code = 0
let k = 0
let weight = 1
let level = 0
let frequency_now = 0
let re_tia = 0
let im_tia = 0
let re_fe = 0
let im_fe = 0
let ref_tia = 0
let ref_fe = 0
let gain_tia = 0
let gain_fe = 0
let last_tia = 1
let last_fe = 1
let bandwidth_ghz = 0
let fe_bandwidth_ghz = 0
let peak_tia = 1
let peak_fe = 1
let samples = 0

* IOFF CODE
* The ioff DAC's current at code 64 gives its step, and the code nearest the mean light.
save i(vioff_sense) v(vdd) v(vcc)
tran 20p 48n 44n 20p uic
meas tran ioff_64 avg i(vioff_sense) from=46n to=48n
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let vcc_level = v(vcc)[length(v(vcc)) - 1]
let ioff_code = floor(64*29.6e-6/abs(ioff_64) + 0.5)
echo "ioff_code = $&ioff_code"
destroy all
let k = 0
let weight = 1
while k < 7
  let level = vdd_level*(floor(ioff_code/weight) - 2*floor(ioff_code/(2*weight)))
  alter vioff_$&k = $&level
  let k = k + 1
  let weight = 2*weight
end

* MAIN RUN
save v(out_p) v(out_n) v(tia_out) v(rep_out) v(pd) v(lp_p) v(lp_n) v(ilp) v(ihp) v(vcas) i(vioff_sense) i(vcc_sum) i(vcc_post) i(vcc_iir) i(vcc_samplers) i(vcc_monitor) i(vcc_bias) i(vdd_bias) i(vdd_dac)
tran 0.5p 56.8n 49n 20p uic

* DC LEVELS AND POWER
* Averages over the last nanosecond before the small-signal step.
meas tran i_sum avg i(vcc_sum) from=49n to=49.95n
meas tran i_post avg i(vcc_post) from=49n to=49.95n
meas tran i_iir avg i(vcc_iir) from=49n to=49.95n
meas tran i_samplers avg i(vcc_samplers) from=49n to=49.95n
meas tran i_monitor avg i(vcc_monitor) from=49n to=49.95n
meas tran i_bias_vcc avg i(vcc_bias) from=49n to=49.95n
meas tran i_bias_vdd avg i(vdd_bias) from=49n to=49.95n
meas tran i_dac avg i(vdd_dac) from=49n to=49.95n
meas tran ioff_ua avg i(vioff_sense) from=49n to=49.95n
meas tran tia_in_avg avg v(pd) from=49n to=49.95n
meas tran tia_out_avg avg v(tia_out) from=49n to=49.95n
meas tran ilp_pin_avg avg v(ilp) from=49n to=49.95n
meas tran ihp_pin_avg avg v(ihp) from=49n to=49.95n
meas tran vcas_avg avg v(vcas) from=49n to=49.95n
let lp_common = (v(lp_p) + v(lp_n))/2
meas tran lp_cm_avg avg lp_common from=49n to=49.95n
let out_common = (v(out_p) + v(out_n))/2
meas tran out_cm_avg avg out_common from=49n to=49.95n
let tia_in_v = tia_in_avg
let tia_out_v = tia_out_avg
let ilp_pin_v = ilp_pin_avg
let ihp_pin_v = ihp_pin_avg
let lp_cm_v = lp_cm_avg
let out_cm_v = out_cm_avg
let out_differential = v(out_p) - v(out_n)
meas tran dc_offset avg out_differential from=49n to=49.95n
let dc_offset_mv = abs(1000*dc_offset)
let lp_pair_vbc_v = lp_cm_v - tia_in_v
let ioff_cascode_vbc_v = vcas_avg - tia_in_v
let p_sum_mw = -1000*vcc_level*i_sum
let p_post_mw = -1000*vcc_level*i_post
let p_iir_mw = -1000*vcc_level*i_iir
let p_samplers_mw = -1000*vcc_level*i_samplers
let p_monitor_mw = -1000*vcc_level*i_monitor
let p_bias_mw = -1000*(vcc_level*i_bias_vcc + vdd_level*i_bias_vdd)
let p_dac_mw = -1000*vdd_level*i_dac
echo "tia_in_v = $&tia_in_v"
echo "tia_out_v = $&tia_out_v"
echo "lp_cm_v = $&lp_cm_v"
echo "lp_pair_vbc_v = $&lp_pair_vbc_v"
echo "ioff_cascode_vbc_v = $&ioff_cascode_vbc_v"
echo "ilp_pin_v = $&ilp_pin_v"
echo "ihp_pin_v = $&ihp_pin_v"
echo "out_cm_v = $&out_cm_v"
echo "dc_offset_mv = $&dc_offset_mv"
echo "p_sum_mw = $&p_sum_mw"
echo "p_post_mw = $&p_post_mw"
echo "p_iir_mw = $&p_iir_mw"
echo "p_samplers_mw = $&p_samplers_mw"
echo "p_monitor_mw = $&p_monitor_mw"
echo "p_bias_mw = $&p_bias_mw"
echo "p_dac_mw = $&p_dac_mw"

* SMALL SIGNAL
* The response to the 5 uA step, differentiated, is the impulse response; its Fourier sum over
* 4 ns gives the gain per frequency. The 100 MHz reference lies inside the data band: below
* about 10 MHz self-heating of the HBTs lifts the gain towards DC, which random data hardly sees.
linearize v(out_p) v(out_n) v(tia_out) v(rep_out)
let since_step = time - 50e-9
let in_window = since_step ge -0.1e-9 and since_step le 3.9e-9
let tia_step = v(rep_out) - v(tia_out)
let fe_step = v(out_p) - v(out_n)
let tia_impulse = deriv(tia_step)*in_window*0.5e-12/5e-6
let fe_impulse = deriv(fe_step)*in_window*0.5e-12/5e-6
let samples = length(since_step)
let frequency_now = 1e8
let re_tia = mean(tia_impulse*cos(2*pi*frequency_now*since_step))*samples
let im_tia = mean(tia_impulse*sin(2*pi*frequency_now*since_step))*samples
let re_fe = mean(fe_impulse*cos(2*pi*frequency_now*since_step))*samples
let im_fe = mean(fe_impulse*sin(2*pi*frequency_now*since_step))*samples
let ref_tia = sqrt(re_tia^2 + im_tia^2)
let ref_fe = sqrt(re_fe^2 + im_fe^2)
let frequency_now = 0.5e9
while frequency_now < 10e9
  let re_tia = mean(tia_impulse*cos(2*pi*frequency_now*since_step))*samples
  let im_tia = mean(tia_impulse*sin(2*pi*frequency_now*since_step))*samples
  let re_fe = mean(fe_impulse*cos(2*pi*frequency_now*since_step))*samples
  let im_fe = mean(fe_impulse*sin(2*pi*frequency_now*since_step))*samples
  let gain_tia = sqrt(re_tia^2 + im_tia^2)/ref_tia
  let gain_fe = sqrt(re_fe^2 + im_fe^2)/ref_fe
  if gain_tia > peak_tia
    let peak_tia = gain_tia
  end
  if gain_fe > peak_fe
    let peak_fe = gain_fe
  end
  if bandwidth_ghz = 0
    if gain_tia < 0.7071
      let bandwidth_ghz = (frequency_now - 10e6*(0.7071 - gain_tia)/(last_tia - gain_tia))/1e9
    end
  end
  if fe_bandwidth_ghz = 0
    if gain_fe < 0.7071
      let fe_bandwidth_ghz = (frequency_now - 10e6*(0.7071 - gain_fe)/(last_fe - gain_fe))/1e9
    end
  end
  let last_tia = gain_tia
  let last_fe = gain_fe
  let frequency_now = frequency_now + 10e6
end
let z_tia_kohm = ref_tia/1e3
let z_fe_kohm = ref_fe/1e3
let gain_post = ref_fe/ref_tia
let tia_peaking_db = db(peak_tia)
let fe_peaking_db = db(peak_fe)
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "z_tia_kohm = $&z_tia_kohm"
echo "tia_peaking_db = $&tia_peaking_db"
echo "fe_bandwidth_ghz = $&fe_bandwidth_ghz"
echo "z_fe_kohm = $&z_fe_kohm"
echo "gain_post = $&gain_post"
echo "fe_peaking_db = $&fe_peaking_db"

* PULSE RESPONSE
* Cursors in mV, halved: the model's symbols are +-1, so p_k is half the response
* to a full zero-to-one pulse. Index 0 of the linearized run is 49 ns.
let vd = 500*(v(out_p) - v(out_n))
let dvd = deriv(vd)
meas tran t_peak when dvd=0 fall=1 from=56.05n to=56.4n
let index_peak = floor((t_peak - 49e-9)/0.5e-12 + 0.5)
let base_light = vd[13900]
let k = 0
while k < 11
  let p_now = vd[index_peak + 125*k] - base_light
  echo "p$&k = $&p_now"
  let k = k + 1
end
let settle_drift_mv = 2*abs(vd[1800] - vd[0])
let pulse_peak_mv = 2*(vd[index_peak] - base_light)
let p1 = vd[index_peak + 125] - base_light
let p2 = vd[index_peak + 250] - base_light
let p4 = vd[index_peak + 500] - base_light
let tau_early_ps = 1e12*62.5e-12/ln(abs(p1/p2))
let tau_late_ps = 1e12*2*62.5e-12/ln(abs(p2/p4))
let t_peak_ps = 1e12*(t_peak - 56.015e-9)
let light_base_mv = 2*base_light
let h0_mv = vd[index_peak] - base_light
echo "h0_mv = $&h0_mv"
echo "pulse_peak_mv = $&pulse_peak_mv"
echo "tau_early_ps = $&tau_early_ps"
echo "tau_late_ps = $&tau_late_ps"
echo "t_peak_ps = $&t_peak_ps"
echo "light_base_mv = $&light_base_mv"
echo "settle_drift_mv = $&settle_drift_mv"
.endc
.end
