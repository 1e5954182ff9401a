* idac6 testbench
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vbg bg 0 1.2

* BIAS
xrext bg iref 0 rppd w=1u l=78u
xbias iref vbn vgn vcas vcc vdd 0 bias
xtail tcol vbn tail 0 npn13G2 Nx=1
xrtail tail 0 0 rppd w=1u l=5.5u
vtcol tcol 0 1.2
cw_vbn vbn 0 2p

* CODE
* The bits count up one code every microsecond with 1 ns edges, through about 1 kOhm
* of driver, and each code is sampled 970 ns after it starts.
vc0 c0 0 pulse(0 {vdd} 1020n 1n 1n 999n 2000n)
vc1 c1 0 pulse(0 {vdd} 2020n 1n 1n 1999n 4000n)
vc2 c2 0 pulse(0 {vdd} 4020n 1n 1n 3999n 8000n)
vc3 c3 0 pulse(0 {vdd} 8020n 1n 1n 7999n 16000n)
vc4 c4 0 pulse(0 {vdd} 16020n 1n 1n 15999n 32000n)
vc5 c5 0 pulse(0 {vdd} 32020n 1n 1n 31999n 64000n)
vc6 c6 0 pulse(0 {vdd} 64020n 1n 1n 63999n 128000n)
rc0 c0 b0 1k
rc1 c1 b1 1k
rc2 c2 b2 1k
rc3 c3 b3 1k
rc4 c4 b4 1k
rc5 c5 b5 1k
rc6 c6 b6 1k

* DACS
* one LSB of a vgn unit, held at 1.0 V and 2.3 V
xunit1 b0 b1 b2 b3 b4 b5 b6 ounit1 vgn vcas vdd 0 idac6 unit=1
vounit1 ounit1 0 1.0
xunit2 b0 b1 b2 b3 b4 b5 b6 ounit2 vgn vcas vdd 0 idac6 unit=1
vounit2 ounit2 0 2.3
* ioff, 7 bits, 0.5 uA LSB
xoff1 b0 b1 b2 b3 b4 b5 b6 ooff1 vgn vcas vdd 0 idac6 unit=0.1
vooff1 ooff1 0 1.0 ac 1
xoff2 b0 b1 b2 b3 b4 b5 b6 ooff2 vgn vcas vdd 0 idac6 unit=0.1
vooff2 ooff2 0 2.3
* h1, 6 bits, 20 uA LSB
xh11 b0 b1 b2 b3 b4 b5 0 oh11 vgn vcas vdd 0 idac6 unit=4
voh11 oh11 0 1.0
xh12 b0 b1 b2 b3 b4 b5 0 oh12 vgn vcas vdd 0 idac6 unit=4
voh12 oh12 0 2.3

* At the default reltol the slow corner's transient stalls on an HBT at a code edge.
.options reltol=1e-4
.control
set num_threads=1
tran 1u 128u 0 10n
let codes = vector(128)
let yunit1 = vector(128)
let yunit2 = vector(128)
let yoff1 = vector(128)
let yoff2 = vector(128)
let yh11 = vector(128)
let yh12 = vector(128)
let k = 0
while k < 128
  let at = (k + 1)*1e-6 - 10e-9
  meas tran sample find i(vounit1) at=$&at
  let yunit1[k] = -sample
  meas tran sample find i(vounit2) at=$&at
  let yunit2[k] = -sample
  meas tran sample find i(vooff1) at=$&at
  let yoff1[k] = -sample
  meas tran sample find i(vooff2) at=$&at
  let yoff2[k] = -sample
  meas tran sample find i(voh11) at=$&at
  let yh11[k] = -sample
  meas tran sample find i(voh12) at=$&at
  let yh12[k] = -sample
  let k = k + 1
end
let y = yunit1[0,127]
let lsb = (y[127] - y[0])/127
let dnl = (y[1,127] - y[0,126])/lsb - 1
let inl = (y - y[0])/lsb - codes[0,127]
let unit1_lsb_ua = lsb*1e6
let unit1_fs_ua = y[127]*1e6
let unit1_zero_na = y[0]*1e9
let unit1_dnl_max_lsb = vecmax(abs(dnl))
let unit1_inl_max_lsb = vecmax(abs(inl))
let unit1_steps_min_lsb = vecmin(dnl) + 1
print unit1_lsb_ua unit1_fs_ua unit1_zero_na unit1_dnl_max_lsb unit1_inl_max_lsb unit1_steps_min_lsb
let y = yunit2[0,127]
let lsb = (y[127] - y[0])/127
let dnl = (y[1,127] - y[0,126])/lsb - 1
let inl = (y - y[0])/lsb - codes[0,127]
let unit2_lsb_ua = lsb*1e6
let unit2_fs_ua = y[127]*1e6
let unit2_zero_na = y[0]*1e9
let unit2_dnl_max_lsb = vecmax(abs(dnl))
let unit2_inl_max_lsb = vecmax(abs(inl))
let unit2_steps_min_lsb = vecmin(dnl) + 1
print unit2_lsb_ua unit2_fs_ua unit2_zero_na unit2_dnl_max_lsb unit2_inl_max_lsb unit2_steps_min_lsb
let y = yoff1[0,127]
let lsb = (y[127] - y[0])/127
let dnl = (y[1,127] - y[0,126])/lsb - 1
let inl = (y - y[0])/lsb - codes[0,127]
let off1_lsb_ua = lsb*1e6
let off1_fs_ua = y[127]*1e6
let off1_zero_na = y[0]*1e9
let off1_dnl_max_lsb = vecmax(abs(dnl))
let off1_inl_max_lsb = vecmax(abs(inl))
let off1_steps_min_lsb = vecmin(dnl) + 1
print off1_lsb_ua off1_fs_ua off1_zero_na off1_dnl_max_lsb off1_inl_max_lsb off1_steps_min_lsb
let y = yoff2[0,127]
let lsb = (y[127] - y[0])/127
let dnl = (y[1,127] - y[0,126])/lsb - 1
let inl = (y - y[0])/lsb - codes[0,127]
let off2_lsb_ua = lsb*1e6
let off2_fs_ua = y[127]*1e6
let off2_zero_na = y[0]*1e9
let off2_dnl_max_lsb = vecmax(abs(dnl))
let off2_inl_max_lsb = vecmax(abs(inl))
let off2_steps_min_lsb = vecmin(dnl) + 1
print off2_lsb_ua off2_fs_ua off2_zero_na off2_dnl_max_lsb off2_inl_max_lsb off2_steps_min_lsb
let y = yh11[0,63]
let lsb = (y[63] - y[0])/63
let dnl = (y[1,63] - y[0,62])/lsb - 1
let inl = (y - y[0])/lsb - codes[0,63]
let h11_lsb_ua = lsb*1e6
let h11_fs_ua = y[63]*1e6
let h11_zero_na = y[0]*1e9
let h11_dnl_max_lsb = vecmax(abs(dnl))
let h11_inl_max_lsb = vecmax(abs(inl))
let h11_steps_min_lsb = vecmin(dnl) + 1
print h11_lsb_ua h11_fs_ua h11_zero_na h11_dnl_max_lsb h11_inl_max_lsb h11_steps_min_lsb
let y = yh12[0,63]
let lsb = (y[63] - y[0])/63
let dnl = (y[1,63] - y[0,62])/lsb - 1
let inl = (y - y[0])/lsb - codes[0,63]
let h12_lsb_ua = lsb*1e6
let h12_fs_ua = y[63]*1e6
let h12_zero_na = y[0]*1e9
let h12_dnl_max_lsb = vecmax(abs(dnl))
let h12_inl_max_lsb = vecmax(abs(inl))
let h12_steps_min_lsb = vecmin(dnl) + 1
print h12_lsb_ua h12_fs_ua h12_zero_na h12_dnl_max_lsb h12_inl_max_lsb h12_steps_min_lsb
let off_mid_ua = yoff1[59]*1e6
print off_mid_ua
ac lin 1 100meg 100meg
let off_out_ff = abs(imag(i(vooff1)))/(2*3.14159265*100e6)*1e15
print off_out_ff
.endc
.end
