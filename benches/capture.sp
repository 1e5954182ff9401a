monitor capture on the word clock and the scan line at mid code

* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})
vbg bg 0 pwl(0 0 5n 1.2)
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias
vsense_data vcc vcc_data 0
vsense_capture vcc vcc_capture 0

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
xckrx ck8_p ck8_n ckr_p ckr_n vbn vcc 0 clock_rx

* DATA CLOCK AND DIVIDER
xdd ckr_p ckr_n ckd_p ckd_n vbn vdd vcc_data 0 data_delay
xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc 0 divider
* both samplers, mux21 and the retimer, about 15 fF a side each
cckd_p ckd_p 0 60f
cckd_n ckd_n 0 60f
cck4_p ck4_p 0 20f
cck4_n ck4_n 0 20f
cck2_p ck2_p 0 40f
cck2_n ck2_n 0 40f
* eight demux12 cells and the ck1 cml2cmos
cck1_p ck1_p 0 80f
cck1_n ck1_n 0 80f

* DIVIDER RESET REQUESTS
* The second request comes 125 ps later on the 1 ns grid than the first, so the divider
* restarts one ck8 period later and ck1 changes its parity against the free-running divide-by-2
* in mon_capture. The two windows after each request cover both start states.
vrst rst_src 0 pwl(0 0 47.30n 0 47.33n {vdd} 49.30n {vdd} 49.33n 0
+ 59.425n 0 59.455n {vdd} 61.425n {vdd} 61.455n 0)
rrst rst_src rst_div 200

* SCAN CODES
* Code 32 from 50 ns, code 0 from 53 ns, code 63 from 56 ns, then code 63 again after the
* second request and code 0 from 65 ns.
vcode0 code0_src 0 pwl(0 0 56n 0 56.05n {vdd} 65n {vdd} 65.05n 0)
vcode1 code1_src 0 pwl(0 0 56n 0 56.05n {vdd} 65n {vdd} 65.05n 0)
vcode2 code2_src 0 pwl(0 0 56n 0 56.05n {vdd} 65n {vdd} 65.05n 0)
vcode3 code3_src 0 pwl(0 0 56n 0 56.05n {vdd} 65n {vdd} 65.05n 0)
vcode4 code4_src 0 pwl(0 0 56n 0 56.05n {vdd} 65n {vdd} 65.05n 0)
vcode5 code5_src 0 pwl(0 0 5n {vdd} 53n {vdd} 53.05n 0 56n 0 56.05n {vdd} 65n {vdd} 65.05n 0)
rcode0 code0_src code_0 1k
rcode1 code1_src code_1 1k
rcode2 code2_src code_2 1k
rcode3 code3_src code_3 1k
rcode4 code4_src code_4 1k
rcode5 code5_src code_5 1k

* SCAN LINE, MONITOR AND CAPTURE
xscan ckr_p ckr_n cks_p cks_n code_0 code_1 code_2 code_3 code_4 code_5 vbn vdd vcc 0 scan_delay
* The monitor's input is a 2 GHz sine, so each held decision differs from the one before it.
vincm incm 0 pwl(0 0 5n {vcc-0.5})
vinp in_src_p incm sin(0 0.1 2g 46n)
vinn in_src_n incm sin(0 -0.1 2g 46n)
rinp in_src_p din_p 100
rinn in_src_n din_n 100
xmon din_p din_n cks_p cks_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc 0 monitor_slicer
vfb_p fb_p 0 pwl(0 0 5n {vcc})
vfb_n fb_n 0 pwl(0 0 5n {vcc-0.2})
rih1 ih1 0 1meg
xcap q_p q_n cks_p cks_n ck1_p ck1_n mon_p mon_n vbn vcc_capture 0 mon_capture
xmon2cmos mon_p mon_n mon vbn vcc vdd 0 cml2cmos

* STEP GUARD
* A 100 GHz sine pair on its own RC node holds the time step near 2.5 ps during the supply ramp
* and from the clock start, without the breakpoints that a PWL grid would add.
bguard_s guard_s 0 v = (time < 5n || time > 44.9n) ? sin(2*pi*1e11*time) : 0
bguard_c guard_c 0 v = (time < 5n || time > 44.9n) ? cos(2*pi*1e11*time) - 1 : 0
rguard_s guard_s guard_s_rc 1k
rguard_c guard_c guard_c_rc 1k
cguard_s guard_s_rc 0 10f
cguard_c guard_c_rc 0 10f

.tran 1p 68n 45n 5p uic

.control
set num_threads=1
run
let vref = v(ckr_p) - v(ckr_n)
let vscan = v(cks_p) - v(cks_n)
let vdata = v(ckd_p) - v(ckd_n)
let vword = v(xcap.f1p) - v(xcap.f1n)
let vload = v(xcap.fhp) - v(xcap.fhn)

* MID CODE
* Both lines are summed stage by stage from the same clock_rx edge at code 32, so neither
* reading aliases by a clock period.
meas tran t_ref when vref=0 rise=1 td=52n
let v_data_i = v(xdd.i_p) - v(xdd.i_n)
meas tran t_data_i when v_data_i=0 rise=1 td=$&t_ref
let v_data_c1 = v(xdd.c1_p) - v(xdd.c1_n)
meas tran t_data_c1 when v_data_c1=0 rise=1 td=$&t_data_i
let v_data_c2 = v(xdd.c2_p) - v(xdd.c2_n)
meas tran t_data_c2 when v_data_c2=0 rise=1 td=$&t_data_c1
let v_data_a = v(xdd.a_p) - v(xdd.a_n)
meas tran t_data_a when v_data_a=0 rise=1 td=$&t_data_c2
let v_data_c4 = v(xdd.c4_p) - v(xdd.c4_n)
meas tran t_data_c4 when v_data_c4=0 rise=1 td=$&t_data_a
let v_data_c5 = v(xdd.c5_p) - v(xdd.c5_n)
meas tran t_data_c5 when v_data_c5=0 rise=1 td=$&t_data_c4
let v_data_b = v(xdd.b_p) - v(xdd.b_n)
meas tran t_data_b when v_data_b=0 rise=1 td=$&t_data_c5
let v_data_mx = v(xdd.mx_p) - v(xdd.mx_n)
meas tran t_data_mx when v_data_mx=0 rise=1 td=$&t_data_b
meas tran t_data when vdata=0 rise=1 td=$&t_data_mx
let v_scan_i = v(xscan.i_p) - v(xscan.i_n)
meas tran t_scan_i when v_scan_i=0 rise=1 td=$&t_ref
let v_scan_c1 = v(xscan.c1_p) - v(xscan.c1_n)
meas tran t_scan_c1 when v_scan_c1=0 rise=1 td=$&t_scan_i
let v_scan_c2 = v(xscan.c2_p) - v(xscan.c2_n)
meas tran t_scan_c2 when v_scan_c2=0 rise=1 td=$&t_scan_c1
let v_scan_a = v(xscan.a_p) - v(xscan.a_n)
meas tran t_scan_a when v_scan_a=0 rise=1 td=$&t_scan_c2
let v_scan_c4 = v(xscan.c4_p) - v(xscan.c4_n)
meas tran t_scan_c4 when v_scan_c4=0 rise=1 td=$&t_scan_a
let v_scan_c5 = v(xscan.c5_p) - v(xscan.c5_n)
meas tran t_scan_c5 when v_scan_c5=0 rise=1 td=$&t_scan_c4
let v_scan_b = v(xscan.b_p) - v(xscan.b_n)
meas tran t_scan_b when v_scan_b=0 rise=1 td=$&t_scan_c5
let v_scan_mx = v(xscan.mx_p) - v(xscan.mx_n)
meas tran t_scan_mx when v_scan_mx=0 rise=1 td=$&t_scan_b
meas tran t_scan when vscan=0 rise=1 td=$&t_scan_mx
let data_delay_ps = (t_data - t_ref) * 1e12
let scan_mid_delay_ps = (t_scan - t_ref) * 1e12
let mid_code_skew_ps = scan_mid_delay_ps - data_delay_ps

* CAPTURE WINDOWS
* setup: from the last load edge of the held decision to the ck1 capture edge; hold: from the
* capture edge to the next load edge. The decision itself changes a latch delay after its load
* edge.
meas tran t_capture_code0_first when vword=0 rise=1 td=55.0n
let before_code0_first = t_capture_code0_first - 250p
meas tran t_load_code0_first when vload=0 rise=1 td=$&before_code0_first
meas tran t_next_code0_first when vload=0 rise=1 td=$&t_capture_code0_first
let setup_code0_first_ps = (t_capture_code0_first - t_load_code0_first) * 1e12
let hold_code0_first_ps = (t_next_code0_first - t_capture_code0_first) * 1e12
meas tran t_capture_code63_first when vword=0 rise=1 td=58.0n
let before_code63_first = t_capture_code63_first - 250p
meas tran t_load_code63_first when vload=0 rise=1 td=$&before_code63_first
meas tran t_next_code63_first when vload=0 rise=1 td=$&t_capture_code63_first
let setup_code63_first_ps = (t_capture_code63_first - t_load_code63_first) * 1e12
let hold_code63_first_ps = (t_next_code63_first - t_capture_code63_first) * 1e12
meas tran t_capture_code63_second when vword=0 rise=1 td=64.0n
let before_code63_second = t_capture_code63_second - 250p
meas tran t_load_code63_second when vload=0 rise=1 td=$&before_code63_second
meas tran t_next_code63_second when vload=0 rise=1 td=$&t_capture_code63_second
let setup_code63_second_ps = (t_capture_code63_second - t_load_code63_second) * 1e12
let hold_code63_second_ps = (t_next_code63_second - t_capture_code63_second) * 1e12
meas tran t_capture_code0_second when vword=0 rise=1 td=67.0n
let before_code0_second = t_capture_code0_second - 250p
meas tran t_load_code0_second when vload=0 rise=1 td=$&before_code0_second
meas tran t_next_code0_second when vload=0 rise=1 td=$&t_capture_code0_second
let setup_code0_second_ps = (t_capture_code0_second - t_load_code0_second) * 1e12
let hold_code0_second_ps = (t_next_code0_second - t_capture_code0_second) * 1e12
print setup_code0_first_ps hold_code0_first_ps setup_code63_first_ps hold_code63_first_ps setup_code63_second_ps hold_code63_second_ps setup_code0_second_ps hold_code0_second_ps

* POWER
meas tran i_data avg i(vsense_data) from=50n to=68n
meas tran i_capture avg i(vsense_capture) from=50n to=68n
meas tran vcc_level avg v(vcc) from=50n to=68n
let data_delay_power_mw = i_data * vcc_level * 1e3
let capture_power_mw = i_capture * vcc_level * 1e3
print data_delay_ps scan_mid_delay_ps mid_code_skew_ps data_delay_power_mw capture_power_mw
.endc
.end
