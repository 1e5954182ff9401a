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
xdd ckr_p ckr_n ckd_p ckd_n vbn vdd vcc_dd 0 data_delay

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
* The delay is summed stage by stage from one input edge, so it never aliases by a whole period.
meas tran t_in when vin=0 rise=1 td=58n
let vrx1 = v(xrx.ap) - v(xrx.an)
meas tran t_rx1 when vrx1=0 rise=1 td=$&t_in
meas tran t_rx when vrx=0 rise=1 td=$&t_rx1
let vdd_i = v(xdd.i_p) - v(xdd.i_n)
let vdd_c1 = v(xdd.c1_p) - v(xdd.c1_n)
let vdd_c2 = v(xdd.c2_p) - v(xdd.c2_n)
let vdd_a = v(xdd.a_p) - v(xdd.a_n)
let vdd_c4 = v(xdd.c4_p) - v(xdd.c4_n)
let vdd_c5 = v(xdd.c5_p) - v(xdd.c5_n)
let vdd_b = v(xdd.b_p) - v(xdd.b_n)
let vdd_mx = v(xdd.mx_p) - v(xdd.mx_n)
meas tran t_dd_i when vdd_i=0 rise=1 td=$&t_rx
meas tran t_dd_c1 when vdd_c1=0 rise=1 td=$&t_dd_i
meas tran t_dd_c2 when vdd_c2=0 rise=1 td=$&t_dd_c1
meas tran t_dd_a when vdd_a=0 rise=1 td=$&t_dd_c2
meas tran t_dd_c4 when vdd_c4=0 rise=1 td=$&t_dd_a
meas tran t_dd_c5 when vdd_c5=0 rise=1 td=$&t_dd_c4
meas tran t_dd_b when vdd_b=0 rise=1 td=$&t_dd_c5
meas tran t_dd_mx when vdd_mx=0 rise=1 td=$&t_dd_b
meas tran t_dd when vdd_out=0 rise=1 td=$&t_dd_mx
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
