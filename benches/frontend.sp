frontend: TIA, replica, post-amplifier and IIR-DFE paths

* SUPPLIES
vcc_sum vcc_sum 0 {vcc}
vcc_post vcc_post 0 {vcc}
vcc_iir vcc_iir 0 {vcc}
vcc vcc 0 {vcc}

* BIAS UNIT
ibias vcc vbn 100u
xbias vbn vbn bias_emitter 0 npn13G2 Nx=1
xr_bias bias_emitter 0 0 rppd w=1u l=5.5u

* PHOTODIODE
* 4.6 uA zero level, one 1 UI pulse to 54.6 uA at 1 ns, 18 ps 20-80 edges.
* 204 fF brings the input to 250 fF with the 46 fF of input_esd.
ipd 0 pd dc 29.6u ac 1 pwl(0 4.6u 1n 4.6u 1.03n 54.6u 1.0625n 54.6u 1.0925n 4.6u)
cpd pd 0 204f
xesd pd vcc 0 input_esd

* DAC STAND-INS
ioff ioff 0 29.6u
* Mid codes for op and ac: ilp 32 uA of 64, ihp 320 uA of 640.
ilp ilp 0 32u
ihp ihp 0 320u

* DECIDED DATA
* Balanced for op and ac, the mean of random data. In tran a zero, then a 1 UI one
* centred at 3.0 ns with 15 ps 20-80 edges, through 50 ohm.
vdata_p data_p 0 dc {vcc-0.1} pwl(0 {vcc-0.2} 2.9625n {vcc-0.2} 2.9875n {vcc} 3.025n {vcc} 3.05n {vcc-0.2})
vdata_n data_n 0 dc {vcc-0.1} pwl(0 {vcc} 2.9625n {vcc} 2.9875n {vcc-0.2} 3.025n {vcc-0.2} 3.05n {vcc})
rdata_p data_p in_p 50
rdata_n data_n in_n 50

* FRONT END
xsum pd tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc_sum 0 summing_node
xpost rep_out tia_out out_p out_n vbn vcc_post 0 postamp
xiir in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc_iir 0 iir_dfe

* ESD CAPACITANCE PROBE
* A second input_esd at the TIA input level, driven alone, gives the diodes' capacitance.
vesd_probe esd_probe 0 dc 0.89 ac 1
xesd_probe esd_probe vcc 0 input_esd

* SAMPLER LOADS
cs_p out_p 0 30f
cs_n out_n 0 30f

.control
set num_threads=1

* DC BALANCE
op
let tia_in_v = v(pd)
let tia_out_v = v(tia_out)
let lp_cm_v = (v(lp_p) + v(lp_n))/2
let ilp_pin_v = v(ilp)
let ihp_pin_v = v(ihp)
let hp_cm_v = (v(hp_p) + v(hp_n))/2
let out_cm_v = (v(out_p) + v(out_n))/2
let dc_balance_mv = abs(1000*(v(out_p) - v(out_n)))
let p_sum_mw = -1000*{vcc}*i(vcc_sum)
let p_post_mw = -1000*{vcc}*i(vcc_post)
let p_iir_mw = -1000*{vcc}*i(vcc_iir)
echo "tia_in_v = $&tia_in_v"
echo "tia_out_v = $&tia_out_v"
echo "lp_cm_v = $&lp_cm_v"
echo "ilp_pin_v = $&ilp_pin_v"
echo "ihp_pin_v = $&ihp_pin_v"
echo "hp_cm_v = $&hp_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "dc_balance_mv = $&dc_balance_mv"
echo "p_sum_mw = $&p_sum_mw"
echo "p_post_mw = $&p_post_mw"
echo "p_iir_mw = $&p_iir_mw"
alter @ioff[dc] = 30.6u
op
let z_dc_mv_per_ua = abs(v(out_p) - v(out_n) - op1.v(out_p) + op1.v(out_n))*1000
echo "z_dc_mv_per_ua = $&z_dc_mv_per_ua"

* SMALL SIGNAL
alter @ioff[dc] = 29.6u
ac dec 40 1e7 1e11
let z_tia = mag(v(rep_out) - v(tia_out))
let z_fe = mag(v(out_p) - v(out_n))
let z_tia_db = db(z_tia)
let z_fe_db = db(z_fe)
meas ac z_tia_dbohm find z_tia_db at=1e7
meas ac z_fe_dbohm find z_fe_db at=1e7
let tia_cut = z_tia_dbohm - 3
let fe_cut = z_fe_dbohm - 3
meas ac bw_tia_hz when z_tia_db=tia_cut fall=1
meas ac bw_fe_hz when z_fe_db=fe_cut fall=1
meas ac peak_tia_dbohm max z_tia_db
meas ac peak_fe_dbohm max z_fe_db
let z_tia_kohm = 1e-3*10^(z_tia_dbohm/20)
let z_fe_kohm = 1e-3*10^(z_fe_dbohm/20)
echo "z_tia_kohm = $&z_tia_kohm"
echo "z_fe_kohm = $&z_fe_kohm"
let tia_peaking_db = peak_tia_dbohm - z_tia_dbohm
echo "tia_peaking_db = $&tia_peaking_db"
let gain_post_db = z_fe_db - z_tia_db
meas ac gain_post_low find gain_post_db at=1e7
let post_cut = gain_post_low - 3
meas ac bw_post_hz when gain_post_db=post_cut fall=1
let gain_post = 10^(gain_post_low/20)
echo "gain_post = $&gain_post"
let c_esd = -imag(i(vesd_probe))/(2*pi*frequency)
meas ac c_esd_f find c_esd at=1e8

* PULSE RESPONSES
* Each run carries the light pulse at 1 ns and the data pulse at 3 ns, at mid codes
* and with ihp or ilp stepped. The injection is sampled k UI after a sampling
* instant 30 ps (latch and mux) ahead of the data edge.
foreach run 0 1 2 3 4
  set ihp_now = 320e-6
  set ilp_now = 32e-6
  set label = mid_q
  if $run = 1
    set ihp_now = 200e-6
    set label = hp200u_q
  end
  if $run = 2
    set ihp_now = 440e-6
    set label = hp440u_q
  end
  if $run = 3
    set ilp_now = 20e-6
    set label = lp20u_q
  end
  if $run = 4
    set ilp_now = 44e-6
    set label = lp44u_q
  end
  alter @ihp[dc] = $ihp_now
  alter @ilp[dc] = $ilp_now
  tran 0.5p 3.8n 0 0.5p
  linearize

* Cursors in mV, halved: the model's symbols are +-1, so p_k is half the response
* to a full zero-to-one pulse.
  let vd = 500*(v(out_p) - v(out_n))
  let dvd = deriv(vd)
  meas tran t_peak when dvd=0 fall=1 from=1.05n to=1.4n
  let index_peak = floor(t_peak/0.5e-12 + 0.5)
  let index_data = floor((2.975e-9 - 30e-12)/0.5e-12 + 0.5)
  let base_light = vd[1900]
  let base_data = vd[5800]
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
    let pulse_peak_mv = 2*(vd[index_peak] - base_light)
    let p1 = vd[index_peak + 125] - base_light
    let p2 = vd[index_peak + 250] - base_light
    let p4 = vd[index_peak + 500] - base_light
    let tau_early_ps = 1e12*62.5e-12/ln(abs(p1/p2))
    let tau_late_ps = 1e12*2*62.5e-12/ln(abs(p2/p4))
    let t_peak_ps = 1e12*(t_peak - 1.015e-9)
    let light_base_mv = 2*base_light
    let h0_mv = vd[index_peak] - base_light
    echo "h0_mv = $&h0_mv"
    echo "pulse_peak_mv = $&pulse_peak_mv"
    echo "tau_early_ps = $&tau_early_ps"
    echo "tau_late_ps = $&tau_late_ps"
    echo "t_peak_ps = $&t_peak_ps"
    echo "light_base_mv = $&light_base_mv"
  end
  destroy
end
.endc
.end
