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
xdac_lp 0 0 0 0 0 lp_5 0 ilp vgn vdd 0 idac6_lv unit=0.2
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
xesd_rep rep_in vcc 0 input_esd
xsum pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc 0 summing_node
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
let vcc_level = 0
let corner_lp_vce_v = 0
let corner_lp_vbc_v = 0
let lp_gain_corner = 0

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
let vcc_level = v(vcc)
let corner_lp_vce_v = v(pd) - v(ilp)
let corner_lp_vbc_v = (v(lp_p) + v(lp_n))/2 - v(pd)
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
let lp_gain_corner = lp_feedback_sign_gain

* OTHER SUPPLY END
* The corner again with both supplies at the other end of their range: high at slow, low at fast
* and both at typical, where the range crosses the locked corners' pairing of temperature and
* supply. The ioff code stays the one found at the corner.
setplot const
let lp_vce_min_v = corner_lp_vce_v
let lp_vbc_max_v = corner_lp_vbc_v
let bandwidth_other_min_ghz = 100
let bandwidth_other_max_ghz = 0
let lp_sign_other_min = 100
let lp_gain_change_pct = 0
let vcc_end = 0
let vdd_end = 0
let data_end = 0
let lp_vce_now = 0
let lp_vbc_now = 0
let bandwidth_now = 0
let lp_gain_now = 0
let change_now = 0
foreach end 2.375 2.625
  let vcc_end = $end
  if abs(vcc_end - vcc_level) > 0.01
    let vdd_end = 1.14 + (vcc_end - 2.375)*0.12/0.25
    let data_end = vcc_end - 0.1
    alter vcc dc = $&vcc_end
    alter vdd dc = $&vdd_end
    alter vhp_5 dc = $&vdd_end
    alter vlp_5 dc = $&vdd_end
    alter vmon_code_5 dc = $&vdd_end
    alter vdata_p dc = $&data_end
    alter vdata_n dc = $&data_end
    let k = 0
    let weight = 1
    while k < 7
      let level = vdd_end*(floor(ioff_code/weight) - 2*floor(ioff_code/(2*weight)))
      alter vioff_$&k = $&level
      let k = k + 1
      let weight = 2*weight
    end

    op
    let lp_vce_now = v(pd) - v(ilp)
    let lp_vbc_now = (v(lp_p) + v(lp_n))/2 - v(pd)
    if lp_vce_now < lp_vce_min_v
      let lp_vce_min_v = lp_vce_now
    end
    if lp_vbc_now > lp_vbc_max_v
      let lp_vbc_max_v = lp_vbc_now
    end

    alter @ipd[acmag] = 1
    alter @vdata_p[acmag] = 0
    alter @vdata_n[acmag] = 0
    ac dec 40 1e5 1e11
    let z_tia_db = db(mag(v(rep_out) - v(tia_out)))
    meas ac z_ref_dbohm find z_tia_db at=1e8
    let tia_cut = z_ref_dbohm - 3
    meas ac bw_end_hz when z_tia_db=tia_cut fall=last
    let bandwidth_now = bw_end_hz/1e9
    if bandwidth_now < bandwidth_other_min_ghz
      let bandwidth_other_min_ghz = bandwidth_now
    end
    if bandwidth_now > bandwidth_other_max_ghz
      let bandwidth_other_max_ghz = bandwidth_now
    end

    alter @ipd[acmag] = 0
    alter @vdata_p[acmag] = 0.5
    alter @vdata_n[acmag] = 0.5
    ac lin 1 1e8 1e8
    let lp_gain_now = -real(v(out_p) - v(out_n))
    let change_now = 100*abs(lp_gain_now/lp_gain_corner - 1)
    if lp_gain_now < lp_sign_other_min
      let lp_sign_other_min = lp_gain_now
    end
    if change_now > lp_gain_change_pct
      let lp_gain_change_pct = change_now
    end
    echo "supply end vcc $&vcc_end vdd $&vdd_end: lp_vce $&lp_vce_now lp_vbc $&lp_vbc_now bandwidth_ghz $&bandwidth_now lp_gain $&lp_gain_now"
  end
end
echo "lp_vce_min_v = $&lp_vce_min_v"
echo "lp_vbc_max_v = $&lp_vbc_max_v"
echo "bandwidth_other_min_ghz = $&bandwidth_other_min_ghz"
echo "bandwidth_other_max_ghz = $&bandwidth_other_max_ghz"
echo "lp_feedback_sign_other_gain = $&lp_sign_other_min"
echo "lp_gain_change_pct = $&lp_gain_change_pct"
.endc
.end
