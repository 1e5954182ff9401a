clock receiver and data delay at 8 GHz

* SUPPLIES
vcc vcc 0 {vcc}
vsense_rx vcc vcc_rx 0
vsense_dd vcc vcc_dd 0

* BIAS
* The reference current is a large voltage over an rppd, so the tail currents track 1/R at every
* corner as the bias block makes them. The buffer stands for the bias block's output stage.
vbandgap bandgap 0 10
xrref bandgap vref 0 rppd w=1u l=349u
xqref vref vref eref 0 npn13G2 Nx=1
xrunit eref 0 0 rppd w=1u l=5.5u
evbn vbn 0 vref 0 1

* CLOCK SOURCE
* 8 GHz sine, 1.2 Vppd open circuit through 50 ohm a side (0.6 Vppd at the pins), common mode vcc
* (AC coupled). It rests at zero differential until 1 ns, so every pair starts balanced. The
* measurements wait until 28 ns because the duty cycle takes about 10 ns to settle.
vsrcp srcp 0 sin({vcc} 0.3 8g 1n)
vsrcn srcn 0 sin({vcc} -0.3 8g 1n)
rsrcp srcp ckin_p 50
rsrcn srcn ckin_n 50
cpadp ckin_p 0 40f
cpadn ckin_n 0 40f

* DEVICES
xrx ckin_p ckin_n ckr_p ckr_n vbn vcc_rx 0 clock_rx
cscan_p ckr_p 0 10f
cscan_n ckr_n 0 10f
xdd ckr_p ckr_n ckd_p ckd_n vbn vcc_dd 0 data_delay
* two samplers, mux21, retimer and divider: six clock inputs of about 15 fF a side
cfan_p ckd_p 0 100f
cfan_n ckd_n 0 100f

.control
set num_threads=1
tran 0.5p 30n 0 0.5p
let vin = v(ckin_p) - v(ckin_n)
let vrx = v(ckr_p) - v(ckr_n)
let vdd_out = v(ckd_p) - v(ckd_n)

* DELAY CHAIN
* Every stage is shorter than a clock period, so the delay is summed stage by stage from one
* input edge and never aliases by a whole period.
meas tran tin when vin=0 rise=1 td=29n
let vrx1 = v(xrx.ap) - v(xrx.an)
meas tran trx1 when vrx1=0 rise=1 td=$&tin
meas tran trx when vrx=0 rise=1 td=$&trx1
let vdd1 = v(xdd.d1p) - v(xdd.d1n)
meas tran tdd1 when vdd1=0 rise=1 td=$&trx
let vdd2 = v(xdd.d2p) - v(xdd.d2n)
meas tran tdd2 when vdd2=0 rise=1 td=$&tdd1
let vdd3 = v(xdd.d3p) - v(xdd.d3n)
meas tran tdd3 when vdd3=0 rise=1 td=$&tdd2
let vdd4 = v(xdd.d4p) - v(xdd.d4n)
meas tran tdd4 when vdd4=0 rise=1 td=$&tdd3
let vdd5 = v(xdd.d5p) - v(xdd.d5n)
meas tran tdd5 when vdd5=0 rise=1 td=$&tdd4
let vdd6 = v(xdd.d6p) - v(xdd.d6n)
meas tran tdd6 when vdd6=0 rise=1 td=$&tdd5
let vdd7 = v(xdd.d7p) - v(xdd.d7n)
meas tran tdd7 when vdd7=0 rise=1 td=$&tdd6
let vdd8 = v(xdd.d8p) - v(xdd.d8n)
meas tran tdd8 when vdd8=0 rise=1 td=$&tdd7
meas tran tdd when vdd_out=0 rise=1 td=$&tdd8
meas tran tddfall when vdd_out=0 fall=1 td=$&tdd
meas tran tddnext when vdd_out=0 rise=1 td=$&tddfall
meas tran vrx_max max vrx from=28n to=30n
meas tran vrx_min min vrx from=28n to=30n
meas tran vdd_max max vdd_out from=28n to=30n
meas tran vdd_min min vdd_out from=28n to=30n
meas tran ckd_p_high max v(ckd_p) from=28n to=30n
meas tran ckd_p_low min v(ckd_p) from=28n to=30n
meas tran irx avg i(vsense_rx) from=28n to=30n
meas tran idd avg i(vsense_dd) from=28n to=30n
meas tran vcc_level avg v(vcc) from=28n to=30n

let rx_delay_ps = (trx - tin) * 1e12
let dd_delay_ps = (tdd - trx) * 1e12
let total_delay_ps = rx_delay_ps + dd_delay_ps
let ck_period_ps = (tddnext - tdd) * 1e12
let duty_error_pct = abs((tddfall - tdd) / (tddnext - tdd) - 0.5) * 100
let rx_swing_vppd = vrx_max - vrx_min
let ck_swing_vppd = vdd_max - vdd_min
let rx_power_mw = irx * vcc_level * 1e3
let dd_power_mw = idd * vcc_level * 1e3
print rx_delay_ps dd_delay_ps total_delay_ps rx_swing_vppd ck_swing_vppd ck_period_ps duty_error_pct
print ckd_p_high ckd_p_low rx_power_mw dd_power_mw
.endc
.end
