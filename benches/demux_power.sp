demux cell power: one of each cell on its own supply, inputs held at CML levels

* SUPPLIES
vsupply_retimer vcc_retimer 0 {vcc}
vsupply_4g vcc_4g 0 {vcc}
vsupply_2g vcc_2g 0 {vcc}
vsupply_1g vcc_1g 0 {vcc}
vsupply_shift vcc_shift 0 {vcc}
vsupply_cmos vdd 0 {vdd}
vsupply_drive vcc 0 {vcc}

* BIAS
* The buffer carries the base current of every tail, as the bias block does.
ibias vcc bias_ref 100u $ bias block stand-in
xbias bias_ref bias_ref bias_emitter 0 npn13G2 Nx=1
ebias vbn 0 bias_ref 0 1
xbias_r bias_emitter 0 0 rppd w=1u l=5.5u

* The operating point leaves gmin stepping with a singular matrix at slow and fast without
* the starting value and the shunt.
.nodeset v(bias_ref)=0.9
.options rshunt=1e12

* INPUTS
vdata_p data_p 0 {vcc}
vdata_n data_n 0 {vcc-0.2}
vclock_p clock_p 0 {vcc}
vclock_n clock_n 0 {vcc-0.3}

* CELLS
xretimer data_p data_n clock_p clock_n retimed_p retimed_n vbn vcc_retimer 0 retimer
x4g data_p data_n clock_p clock_n q0_4g_p q0_4g_n q1_4g_p q1_4g_n vbn vcc_4g 0 demux12 units=6
x2g data_p data_n clock_p clock_n q0_2g_p q0_2g_n q1_2g_p q1_2g_n vbn vcc_2g 0 demux12 units=3
x1g data_p data_n clock_p clock_n q0_1g_p q0_1g_n q1_1g_p q1_1g_n vbn vcc_1g 0 demux12 units=2
xshift data_p data_n line vbn vcc_shift vdd 0 cml2cmos
c_pin line 0 5f

.csparam vcc_value={vcc}
.csparam vdd_value={vdd}

.control
set num_threads=1
op
let retimer_mw = -i(vsupply_retimer) * vcc_value * 1e3
let demux12_4g_mw = -i(vsupply_4g) * vcc_value * 1e3
let demux12_2g_mw = -i(vsupply_2g) * vcc_value * 1e3
let demux12_1g_mw = -i(vsupply_1g) * vcc_value * 1e3
let cml2cmos_vcc_static_mw = -i(vsupply_shift) * vcc_value * 1e3
let cml2cmos_vdd_static_mw = -i(vsupply_cmos) * vdd_value * 1e3
let demux_total_mw = retimer_mw + 2 * demux12_4g_mw + 4 * demux12_2g_mw + 8 * demux12_1g_mw
echo "retimer_mw = $&retimer_mw"
echo "demux12_4g_mw = $&demux12_4g_mw"
echo "demux12_2g_mw = $&demux12_2g_mw"
echo "demux12_1g_mw = $&demux12_1g_mw"
echo "demux_total_mw = $&demux_total_mw"
echo "cml2cmos_vcc_static_mw = $&cml2cmos_vcc_static_mw"
echo "cml2cmos_vdd_static_mw = $&cml2cmos_vdd_static_mw"
.endc
.end

