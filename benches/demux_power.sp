demux cell power: one of each cell on its own supply, inputs and clock held at CML levels

* SUPPLIES
* Every source starts from zero and the supplies ramp over 5 ns, so no operating point is solved.
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})
vsense_retimer vcc vcc_retimer 0
vsense_4g vcc vcc_4g 0
vsense_2g vcc vcc_2g 0
vsense_1g vcc vcc_1g 0
vsense_shift vcc vcc_shift 0
vsense_cmos vdd vdd_shift 0

* BIAS
* The same stand-in for the bias block's vbn as in the demux testbench.
vbandgap bandgap 0 10
xrref bandgap vref 0 rppd w=1u l=349u
xqref vref vref eref 0 npn13G2 Nx=1
xrunit eref 0 0 rppd w=1u l=5.5u
bvbn vbn_buffer 0 v = v(vref) * (time < 5n ? time / 5n : 1)
rvbn vbn_buffer vbn 250
cvbn vbn 0 5p

* INPUTS
* Static CML levels through the source impedances of the demux testbench.
vdata_p data_src_p vcc 0
vdata_n data_src_n vcc -0.2
vclock_p clock_src_p vcc 0
vclock_n clock_src_n vcc -0.3
rdata_p data_src_p data_p 400
rdata_n data_src_n data_n 400
rclock_p clock_src_p clock_p 250
rclock_n clock_src_n clock_n 250

* CELLS
* Tails and sinks as circuits/demux.sp sets them for each rate.
xretimer data_p data_n clock_p clock_n retimed_p retimed_n vbn vcc_retimer 0 retimer
x4g data_p data_n clock_p clock_n q0_4g_p q0_4g_n q1_4g_p q1_4g_n vbn vcc_4g 0 demux12 tail=4 sink=4
x2g data_p data_n clock_p clock_n q0_2g_p q0_2g_n q1_2g_p q1_2g_n vbn vcc_2g 0 demux12 tail=2 sink=2
x1g data_p data_n clock_p clock_n q0_1g_p q0_1g_n q1_1g_p q1_1g_n vbn vcc_1g 0 demux12 tail=1 sink=1
xshift data_p data_n line vbn vcc_shift vdd_shift 0 cml2cmos
xload_n load line 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xload_p load line vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u

.csparam vcc_value={vcc}
.csparam vdd_value={vdd}

.control
set num_threads=1
tran 10p 12n 0 10p uic
meas tran i_retimer avg i(vsense_retimer) from=10n to=12n
meas tran i_4g avg i(vsense_4g) from=10n to=12n
meas tran i_2g avg i(vsense_2g) from=10n to=12n
meas tran i_1g avg i(vsense_1g) from=10n to=12n
meas tran i_shift avg i(vsense_shift) from=10n to=12n
meas tran i_cmos avg i(vsense_cmos) from=10n to=12n
let retimer_mw = i_retimer * vcc_value * 1e3
let demux12_4g_mw = i_4g * vcc_value * 1e3
let demux12_2g_mw = i_2g * vcc_value * 1e3
let demux12_1g_mw = i_1g * vcc_value * 1e3
let cml2cmos_vcc_static_mw = i_shift * vcc_value * 1e3
let cml2cmos_vdd_static_mw = i_cmos * vdd_value * 1e3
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
