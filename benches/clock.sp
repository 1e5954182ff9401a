clock receiver and data delay at 8 GHz from a power-up

* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias
vsense_rx vcc vcc_rx 0
vsense_dd vcc vcc_dd 0

* CLOCK SOURCE
* 8 GHz, 0.3 V a side through 50 ohm with 20 ps edges, common mode ramped with vcc. The pins rest
* at zero differential until the bias has settled, so every pair powers up balanced.
vckcm ckcm 0 pwl(0 0 5n {vcc-0.3})
vckp ckp_pulse ckcm pulse(-0.3 0.3 45.3n 20p 20p 42.5p 125p)
vckp_hold ckp_src ckp_pulse pwl(0 0.3 45.3n 0.3 45.32n 0)
rckp ckp_src ck8_p 50
vckn ckn_pulse ckcm pulse(0.3 -0.3 45.3n 20p 20p 42.5p 125p)
vckn_hold ckn_src ckn_pulse pwl(0 -0.3 45.3n -0.3 45.32n 0)
rckn ckn_src ck8_n 50

* CLOCK PATH
xrx ck8_p ck8_n ckr_p ckr_n vbn vcc_rx 0 clock_rx
* scan_delay's first pair stands here as its base capacitance
cscan_p ckr_p 0 5f
cscan_n ckr_n 0 5f
xdd ckr_p ckr_n ckd_p ckd_n vbn vcc_dd 0 data_delay

* DATA CLOCK LOADS
* Both samplers, mux21 and the divider as in the lane. The samplers decide a static input.
xse din_p din_n ckd_p ckd_n lato_p lato_n late_p late_n qe_p qe_n ih1e vbn vcc 0 sampler
xso din_p din_n ckd_n ckd_p late_p late_n lato_p lato_n qo_p qo_n ih1o vbn vcc 0 sampler
xmux late_p late_n lato_p lato_n ckd_p ckd_n mx_p mx_n vbn vcc 0 mux21
xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc 0 divider
vdin_p din_p 0 pwl(0 0 5n {vcc-0.45})
vdin_n din_n 0 pwl(0 0 5n {vcc-0.55})
rh1e ih1e 0 1meg
rh1o ih1o 0 1meg
vrst rst_div 0 0
* the retimer's clock pair and the spine to it
cret_p ckd_p 0 15f
cret_n ckd_n 0 15f
cl4_p ck4_p 0 20f
cl4_n ck4_n 0 20f
cl2_p ck2_p 0 40f
cl2_n ck2_n 0 40f
cl1_p ck1_p 0 90f
cl1_n ck1_n 0 90f

* STEP GUARD
* A 100 GHz sine pair on its own RC node holds the time step near 2.5 ps during the supply ramp
* and from the clock start, without the breakpoints that a PWL grid would add.
bguard_s guard_s 0 v = (time < 5n || time > 44.9n) ? sin(2*pi*1e11*time) : 0
bguard_c guard_c 0 v = (time < 5n || time > 44.9n) ? cos(2*pi*1e11*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.tran 1p 60n 45n 5p uic

.control
set num_threads=1
run
let vin = v(ck8_p) - v(ck8_n)
let vrx = v(ckr_p) - v(ckr_n)
let vdd_out = v(ckd_p) - v(ckd_n)
let vlatch = v(xse.ckl_p) - v(xse.ckl_n)

* DELAY CHAIN
* Every stage is shorter than a clock period, so the delay is summed stage by stage from one
* input edge and never aliases by a whole period.
meas tran t_in when vin=0 rise=1 td=58n
let vrx1 = v(xrx.ap) - v(xrx.an)
meas tran t_rx1 when vrx1=0 rise=1 td=$&t_in
meas tran t_rx when vrx=0 rise=1 td=$&t_rx1
let vdd1 = v(xdd.d1p) - v(xdd.d1n)
let vdd2 = v(xdd.d2p) - v(xdd.d2n)
let vdd3 = v(xdd.d3p) - v(xdd.d3n)
let vdd4 = v(xdd.d4p) - v(xdd.d4n)
let vdd5 = v(xdd.d5p) - v(xdd.d5n)
let vdd6 = v(xdd.d6p) - v(xdd.d6n)
let vdd7 = v(xdd.d7p) - v(xdd.d7n)
let vdd8 = v(xdd.d8p) - v(xdd.d8n)
let vdd9 = v(xdd.d9p) - v(xdd.d9n)
let vdd10 = v(xdd.d10p) - v(xdd.d10n)
let vdd11 = v(xdd.d11p) - v(xdd.d11n)
let vdd12 = v(xdd.d12p) - v(xdd.d12n)
let vdd13 = v(xdd.d13p) - v(xdd.d13n)
let vdd14 = v(xdd.d14p) - v(xdd.d14n)
let vdd15 = v(xdd.d15p) - v(xdd.d15n)
let vdd16 = v(xdd.d16p) - v(xdd.d16n)
let vdd17 = v(xdd.d17p) - v(xdd.d17n)
let vdd18 = v(xdd.d18p) - v(xdd.d18n)
let vdd19 = v(xdd.d19p) - v(xdd.d19n)
let vdd20 = v(xdd.d20p) - v(xdd.d20n)
let vdd21 = v(xdd.d21p) - v(xdd.d21n)
let vdd22 = v(xdd.d22p) - v(xdd.d22n)
let vdd23 = v(xdd.d23p) - v(xdd.d23n)
let vdd24 = v(xdd.d24p) - v(xdd.d24n)
meas tran t_dd1 when vdd1=0 rise=1 td=$&t_rx
meas tran t_dd2 when vdd2=0 rise=1 td=$&t_dd1
meas tran t_dd3 when vdd3=0 rise=1 td=$&t_dd2
meas tran t_dd4 when vdd4=0 rise=1 td=$&t_dd3
meas tran t_dd5 when vdd5=0 rise=1 td=$&t_dd4
meas tran t_dd6 when vdd6=0 rise=1 td=$&t_dd5
meas tran t_dd7 when vdd7=0 rise=1 td=$&t_dd6
meas tran t_dd8 when vdd8=0 rise=1 td=$&t_dd7
meas tran t_dd9 when vdd9=0 rise=1 td=$&t_dd8
meas tran t_dd10 when vdd10=0 rise=1 td=$&t_dd9
meas tran t_dd11 when vdd11=0 rise=1 td=$&t_dd10
meas tran t_dd12 when vdd12=0 rise=1 td=$&t_dd11
meas tran t_dd13 when vdd13=0 rise=1 td=$&t_dd12
meas tran t_dd14 when vdd14=0 rise=1 td=$&t_dd13
meas tran t_dd15 when vdd15=0 rise=1 td=$&t_dd14
meas tran t_dd16 when vdd16=0 rise=1 td=$&t_dd15
meas tran t_dd17 when vdd17=0 rise=1 td=$&t_dd16
meas tran t_dd18 when vdd18=0 rise=1 td=$&t_dd17
meas tran t_dd19 when vdd19=0 rise=1 td=$&t_dd18
meas tran t_dd20 when vdd20=0 rise=1 td=$&t_dd19
meas tran t_dd21 when vdd21=0 rise=1 td=$&t_dd20
meas tran t_dd22 when vdd22=0 rise=1 td=$&t_dd21
meas tran t_dd23 when vdd23=0 rise=1 td=$&t_dd22
meas tran t_dd24 when vdd24=0 rise=1 td=$&t_dd23
meas tran t_dd when vdd_out=0 rise=1 td=$&t_dd24
meas tran t_dd_fall when vdd_out=0 fall=1 td=$&t_dd
meas tran t_dd_next when vdd_out=0 rise=1 td=$&t_dd_fall

* PERIODS
* Every period of ckd over the last 10 ns must stay within 5 ps of 125 ps.
let period_min_ps = 1e3
let period_max_ps = 0
let t_edge = 50n
meas tran t_last when vdd_out=0 rise=1 td=$&t_edge
while t_last < 59.8n
  meas tran t_next when vdd_out=0 rise=1 td=$&t_last
  let period = (t_next - t_last) * 1e12
  if period < period_min_ps
    let period_min_ps = period
  end
  if period > period_max_ps
    let period_max_ps = period
  end
  let t_last = t_next
end

* SWING AND POWER
meas tran rx_max max vrx from=58n to=60n
meas tran rx_min min vrx from=58n to=60n
meas tran dd_max max vdd_out from=58n to=60n
meas tran dd_min min vdd_out from=58n to=60n
meas tran latch_max max vlatch from=58n to=60n
meas tran latch_min min vlatch from=58n to=60n
meas tran i_rx avg i(vsense_rx) from=50n to=60n
meas tran i_dd avg i(vsense_dd) from=50n to=60n
meas tran vcc_level avg v(vcc) from=50n to=60n

let rx_delay_ps = (t_rx - t_in) * 1e12
let dd_delay_ps = (t_dd - t_rx) * 1e12
let total_delay_ps = rx_delay_ps + dd_delay_ps
let duty_error_pct = abs((t_dd_fall - t_dd) / (t_dd_next - t_dd) - 0.5) * 100
let rx_swing_vppd = rx_max - rx_min
let ck_swing_vppd = dd_max - dd_min
let latch_swing_vppd = latch_max - latch_min
let rx_power_mw = i_rx * vcc_level * 1e3
let dd_power_mw = i_dd * vcc_level * 1e3
print rx_delay_ps dd_delay_ps total_delay_ps rx_swing_vppd ck_swing_vppd latch_swing_vppd
print period_min_ps period_max_ps duty_error_pct rx_power_mw dd_power_mw
.endc
.end
