frontend_ac: operating point and small-signal response of the TIA and post-amplifier, with bias and DACs

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* BIAS
* The chip's bandgap reaches iref through a kit rppd, as in the lane.
vbandgap bandgap 0 1.2
xrext bandgap iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias

* PHOTODIODE
* Mean light. 204 fF brings the input to 250 fF with the 46 fF of input_esd.
ipd 0 pd dc 29.6u ac 1
cpd pd 0 204f
xesd pd vcc 0 input_esd

* CODE DACS
* ioff is set by the balance search below; hp and lp sit at mid code.
xdac_ioff ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6 ioff vgn vcas vdd 0 idac6 unit=0.1
xdac_hp 0 0 0 0 0 hp_5 0 ihp vgn vcas vdd 0 idac6 unit=3
xdac_lp 0 0 0 0 0 lp_5 0 ilp vgn vcas vdd 0 idac6 unit=0.2
xmon_dac 0 0 0 0 0 mon_code_5 ioffs_p ioffs_n vgn vcas vdd 0 offset_dac
vioff_0 ioff_0 0 0
vioff_1 ioff_1 0 0
vioff_2 ioff_2 0 0
vioff_3 ioff_3 0 0
vioff_4 ioff_4 0 0
vioff_5 ioff_5 0 0
vioff_6 ioff_6 0 0
vhp_5 hp_5 0 {vdd}
vlp_5 lp_5 0 {vdd}
vmon_code_5 mon_code_5 0 {vdd}

* MONITOR SUMMER STAND-IN
* The offset DAC loads vgn and vcas as in the lane; its outputs go to vcc through the monitor
* summer's 352 ohm emitter resistors instead of the summer itself.
xrmon_p vcc ioffs_p 0 rppd w=2u l=2.45u
xrmon_n vcc ioffs_n 0 rppd w=2u l=2.45u

* DECIDED DATA
* Balanced, the mean of random data, through 50 ohm.
vdata_p data_p 0 {vcc-0.1}
vdata_n data_n 0 {vcc-0.1}
rdata_p data_p in_p 50
rdata_n data_n in_n 50

* FRONT END
* The samplers and the monitor slicer are left out: with their latches in the deck no operating
* point converges. benches/frontend.sp carries them on power-up transients.
xsum pd tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc 0 summing_node
xpost rep_out tia_out out_p out_n vbn vcc 0 postamp
xiir in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc 0 iir_dfe

* ESD CAPACITANCE PROBE
* A second input_esd at the TIA input level, driven alone, gives the diodes' capacitance.
vesd_probe esd_probe 0 dc 0.84 ac 1
xesd_probe esd_probe vcc 0 input_esd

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
let z_dc_kohm = 0
let z_tia_dc_kohm = 0

* IOFF BALANCE
* Successive approximation on the 7-bit ioff code against the mean light, MSB first.
op
let vdd_level = v(vdd)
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
let sink_base_v = v(xsum.supply_sense)
let dc_offset_mv = abs(1000*out_diff)
echo "tia_in_v = $&tia_in_v"
echo "tia_out_v = $&tia_out_v"
echo "sink_base_v = $&sink_base_v"
echo "dc_offset_mv = $&dc_offset_mv"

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
op
ac dec 40 1e5 1e11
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
let tia_self_heating_ratio = z_tia_dc_kohm/z_tia_kohm
let fe_self_heating_ratio = z_dc_kohm/z_fe_kohm
let tia_peaking_db = peak_tia_dbohm - z_tia_dbohm
let fe_peaking_db = peak_fe_dbohm - z_fe_dbohm
let gain_post = z_fe_kohm/z_tia_kohm
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "z_tia_kohm = $&z_tia_kohm"
echo "tia_peaking_db = $&tia_peaking_db"
echo "fe_bandwidth_ghz = $&fe_bandwidth_ghz"
echo "z_fe_kohm = $&z_fe_kohm"
echo "z_fe_10m_kohm = $&z_fe_10m_kohm"
echo "fe_peaking_db = $&fe_peaking_db"
echo "gain_post = $&gain_post"
echo "tia_self_heating_ratio = $&tia_self_heating_ratio"
echo "fe_self_heating_ratio = $&fe_self_heating_ratio"
let c_esd = -imag(i(vesd_probe))/(2*pi*frequency)
meas ac c_esd_f find c_esd at=1e8

* LP FEEDBACK SIGN
* The LP path must answer a decided one by pulling the sampler input down, against the TIA's
* slow tail. Its 100 MHz transfer from the decided data, sign turned, is positive when it does.
alter @ipd[acmag] = 0
alter @vesd_probe[acmag] = 0
alter @vdata_p[acmag] = 0.5
alter @vdata_n[acmag] = 0.5
alter @vdata_n[acphase] = 180
ac lin 1 1e8 1e8
let lp_feedback_sign_gain = -real(v(out_p) - v(out_n))
print lp_feedback_sign_gain
.endc
.end
