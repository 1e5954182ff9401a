tia: closed-loop bandwidth of the drawn TIA with its real input, bias and next stage

.include $ROOT/circuits/input_esd.sp
.include $ROOT/circuits/postamp.sp
.include $ROOT/circuits/iir_dfe.sp
.include $ROOT/circuits/idac6.sp
.include $ROOT/circuits/bias.sp

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* BIAS
vbandgap bandgap 0 1.2
xrext bandgap iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias

* INPUTS
* 204 fF of photodiode, bump and pad bring the TIA input to 250 fF with input_esd; the replica
* input takes its own input_esd beside the cell's dummy capacitor, as in the lane.
ipd 0 pd dc 29.6u ac 1
cpd pd 0 204f
xesd pd vcc 0 input_esd
xesd_rep rep_in vcc 0 input_esd

* CODE DACS
xdac_ioff ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6 ioff vgn vcas vdd 0 idac6 unit=0.1
xdac_hp 0 0 0 0 0 hp_5 0 ihp vgn vcas vdd 0 idac6 unit=3
xdac_lp 0 0 0 0 0 lp_5 0 ilp vgn vdd 0 idac6_lv unit=0.2
vioff_0 ioff_0 0 0
vioff_1 ioff_1 0 0
vioff_2 ioff_2 0 0
vioff_3 ioff_3 0 0
vioff_4 ioff_4 0 0
vioff_5 ioff_5 0 0
vioff_6 ioff_6 0 0
vhp_5 hp_5 0 {vdd}
vlp_5 lp_5 0 {vdd}

* DECIDED DATA
vdata_p data_p 0 {vcc-0.1}
vdata_n data_n 0 {vcc-0.1}
rdata_p data_p in_p 50
rdata_n data_n in_n 50

* FRONT END
xsum pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc 0 summing_node
xpost rep_out tia_out out_p out_n vbn vcc 0 postamp
xiir in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc 0 iir_dfe

.control
set num_threads=1
setplot const
let vdd_level = 0
let ioff_code = 0
let step = 0
let trial = 0
let k = 0
let weight = 1
let level = 0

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

* SMALL SIGNAL
* The gain is referred to 100 MHz, above the HBTs' self-heating and inside the data band.
op
let sink_base_v = v(xsum.supply_sense)
echo "sink_base_v = $&sink_base_v"
ac dec 40 1e7 2e10
let z_tia_db = db(mag(v(rep_out) - v(tia_out)))
meas ac z_tia_dbohm find z_tia_db at=1e8
let tia_cut = z_tia_dbohm - 3
meas ac bw_tia_hz when z_tia_db=tia_cut fall=last
meas ac peak_tia_dbohm max z_tia_db from=1e8 to=2e10
let bandwidth_ghz = bw_tia_hz/1e9
let z_tia_kohm = 1e-3*10^(z_tia_dbohm/20)
let tia_peaking_db = peak_tia_dbohm - z_tia_dbohm
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "z_tia_kohm = $&z_tia_kohm"
echo "tia_peaking_db = $&tia_peaking_db"
.endc
.end
