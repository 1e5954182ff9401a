demux testbench: two 8 Gb/s PRBS7 streams into demux, cml2cmos on all 16 lines and ck1

* SUPPLIES
vsupply vcc 0 {vcc}
vsupply_shift vcc_shift 0 {vcc} $ cml2cmos share of vcc
vsupply_cmos vdd 0 {vdd}

* BIAS
* The buffer carries the base current of every tail, as the bias block does.
ibias vcc bias_ref 100u $ bias block stand-in
xbias bias_ref bias_ref bias_emitter 0 npn13G2 Nx=1
ebias vbn 0 bias_ref 0 1
xbias_r bias_emitter 0 0 rppd w=1u l=5.5u

* STREAMS
* PRBS7 at 16 Gb/s split into even and odd bits. Even bit n changes at 145 + 125n ps,
* just after ckd rising; odd bit n half a period later.
vstream_e stream_e 0 pwl(
+ 0p -1 511p -1 529p 1 636p 1 654p -1 886p -1 904p 1 1011p 1
+ 1029p -1 1261p -1 1279p 1 1511p 1 1529p -1 1636p -1 1654p 1 1886p 1
+ 1904p -1 2011p -1 2029p 1 2136p 1 2154p -1 2261p -1 2279p 1 2511p 1
+ 2529p -1 2636p -1 2654p 1 3136p 1 3154p -1 3261p -1 3279p 1 3511p 1
+ 3529p -1 3886p -1 3904p 1 4136p 1 4154p -1 4261p -1 4279p 1 4386p 1
+ 4404p -1 4636p -1 4654p 1 4761p 1 4779p -1 4886p -1 4904p 1 5261p 1
+ 5279p -1 5386p -1 5404p 1 5761p 1 5779p -1 6011p -1 6029p 1 6261p 1
+ 6279p -1 6511p -1 6529p 1 6636p 1 6654p -1 6761p -1 6779p 1 6886p 1
+ 6904p -1 7011p -1 7029p 1 7136p 1 7154p -1 7261p -1 7279p 1 8136p 1
+ 8154p -1 8886p -1 8904p 1 9011p 1 9029p -1 9636p -1 9654p 1 9886p 1
+ 9904p -1 10386p -1 10404p 1 10511p 1 10529p -1 10636p -1 10654p 1 10761p 1
+ 10779p -1 11136p -1 11154p 1 11636p 1 11654p -1 11886p -1 11904p 1 12011p 1
+ 12029p -1 12386p -1 12404p 1 12511p 1 12529p -1 12636p -1 12654p 1 12886p 1
+ 12904p -1 13136p -1 13154p 1 13511p 1 13529p -1 13636p -1 13654p 1 13761p 1
+ 13779p -1 13886p -1 13904p 1 14011p 1 14029p -1 14261p -1 14279p 1 14886p 1
+ 14904p -1 15011p -1 15029p 1 15136p 1 15154p -1 15636p -1 15654p 1 16011p 1
+ 16029p -1 16386p -1 16404p 1 16511p 1 16529p -1 16761p -1 16779p 1 16886p 1
+ 16904p -1 17136p -1 17154p 1 17386p 1 17404p -1 17511p -1 17529p 1 17761p 1
+ 17779p -1 17886p -1 17904p 1 18011p 1 18029p -1 18136p -1 18154p 1 18386p 1
+ 18404p -1 18511p -1 18529p 1 19011p 1 19029p -1 19136p -1 19154p 1 19386p 1
+ 19404p -1 19761p -1 19779p 1 20011p 1 20029p -1 20136p -1 20154p 1 20261p 1
+ 20279p -1 20511p -1 20529p 1 20636p 1 20654p -1 20761p -1 20779p 1 21136p 1
+ 21154p -1 21261p -1 21279p 1 21636p 1 21654p -1 21886p -1 21904p 1
+ )
vstream_o stream_o 0 pwl(
+ 0p -1 948.5p -1 966.5p 1 1073.5p 1 1091.5p -1 1698.5p -1 1716.5p 1 1948.5p 1
+ 1966.5p -1 2448.5p -1 2466.5p 1 2573.5p 1 2591.5p -1 2698.5p -1 2716.5p 1 2823.5p 1
+ 2841.5p -1 3198.5p -1 3216.5p 1 3698.5p 1 3716.5p -1 3948.5p -1 3966.5p 1 4073.5p 1
+ 4091.5p -1 4448.5p -1 4466.5p 1 4573.5p 1 4591.5p -1 4698.5p -1 4716.5p 1 4948.5p 1
+ 4966.5p -1 5198.5p -1 5216.5p 1 5573.5p 1 5591.5p -1 5698.5p -1 5716.5p 1 5823.5p 1
+ 5841.5p -1 5948.5p -1 5966.5p 1 6073.5p 1 6091.5p -1 6323.5p -1 6341.5p 1 6948.5p 1
+ 6966.5p -1 7073.5p -1 7091.5p 1 7198.5p 1 7216.5p -1 7698.5p -1 7716.5p 1 8073.5p 1
+ 8091.5p -1 8448.5p -1 8466.5p 1 8573.5p 1 8591.5p -1 8823.5p -1 8841.5p 1 8948.5p 1
+ 8966.5p -1 9198.5p -1 9216.5p 1 9448.5p 1 9466.5p -1 9573.5p -1 9591.5p 1 9823.5p 1
+ 9841.5p -1 9948.5p -1 9966.5p 1 10073.5p 1 10091.5p -1 10198.5p -1 10216.5p 1 10448.5p 1
+ 10466.5p -1 10573.5p -1 10591.5p 1 11073.5p 1 11091.5p -1 11198.5p -1 11216.5p 1 11448.5p 1
+ 11466.5p -1 11823.5p -1 11841.5p 1 12073.5p 1 12091.5p -1 12198.5p -1 12216.5p 1 12323.5p 1
+ 12341.5p -1 12573.5p -1 12591.5p 1 12698.5p 1 12716.5p -1 12823.5p -1 12841.5p 1 13198.5p 1
+ 13216.5p -1 13323.5p -1 13341.5p 1 13698.5p 1 13716.5p -1 13948.5p -1 13966.5p 1 14198.5p 1
+ 14216.5p -1 14448.5p -1 14466.5p 1 14573.5p 1 14591.5p -1 14698.5p -1 14716.5p 1 14823.5p 1
+ 14841.5p -1 14948.5p -1 14966.5p 1 15073.5p 1 15091.5p -1 15198.5p -1 15216.5p 1 16073.5p 1
+ 16091.5p -1 16823.5p -1 16841.5p 1 16948.5p 1 16966.5p -1 17573.5p -1 17591.5p 1 17823.5p 1
+ 17841.5p -1 18323.5p -1 18341.5p 1 18448.5p 1 18466.5p -1 18573.5p -1 18591.5p 1 18698.5p 1
+ 18716.5p -1 19073.5p -1 19091.5p 1 19573.5p 1 19591.5p -1 19823.5p -1 19841.5p 1 19948.5p 1
+ 19966.5p -1 20323.5p -1 20341.5p 1 20448.5p 1 20466.5p -1 20573.5p -1 20591.5p 1 20823.5p 1
+ 20841.5p -1 21073.5p -1 21091.5p 1 21448.5p 1 21466.5p -1 21573.5p -1 21591.5p 1 21698.5p 1
+ 21716.5p -1 21823.5p -1 21841.5p 1 21948.5p 1 21966.5p -1
+ )
ee_p ine_src_p 0 vol='vcc-0.1+0.1*v(stream_e)'
ee_n ine_src_n 0 vol='vcc-0.1-0.1*v(stream_e)'
eo_p ino_src_p 0 vol='vcc-0.1+0.1*v(stream_o)'
eo_n ino_src_n 0 vol='vcc-0.1-0.1*v(stream_o)'
rs_ine_p ine_src_p ine_p 50
rs_ine_n ine_src_n ine_n 50
rs_ino_p ino_src_p ino_p 50
rs_ino_n ino_src_n ino_n 50

* CLOCKS
* ckd rises at 125 + 125n ps. Each divided clock toggles 15 ps after the falling edge
* of the clock above it, as the divider would.
vckd ckd 0 pulse(-1 1 116p 18p 18p 44.5p 125p)
vck4 ck4 0 pulse(-1 1 193.5p 18p 18p 107p 250p)
vck2 ck2 0 pulse(-1 1 333.5p 18p 18p 232p 500p)
vck1 ck1 0 pulse(-1 1 598.5p 18p 18p 482p 1000p)
eckd_p ckd_src_p 0 vol='vcc-0.15+0.15*v(ckd)'
eckd_n ckd_src_n 0 vol='vcc-0.15-0.15*v(ckd)'
rs_ckd_p ckd_src_p ckd_p 50
rs_ckd_n ckd_src_n ckd_n 50
eck4_p ck4_src_p 0 vol='vcc-0.15+0.15*v(ck4)'
eck4_n ck4_src_n 0 vol='vcc-0.15-0.15*v(ck4)'
rs_ck4_p ck4_src_p ck4_p 50
rs_ck4_n ck4_src_n ck4_n 50
eck2_p ck2_src_p 0 vol='vcc-0.15+0.15*v(ck2)'
eck2_n ck2_src_n 0 vol='vcc-0.15-0.15*v(ck2)'
rs_ck2_p ck2_src_p ck2_p 50
rs_ck2_n ck2_src_n ck2_n 50
eck1_p ck1_src_p 0 vol='vcc-0.15+0.15*v(ck1)'
eck1_n ck1_src_n 0 vol='vcc-0.15-0.15*v(ck1)'
rs_ck1_p ck1_src_p ck1_p 50
rs_ck1_n ck1_src_n ck1_n 50

* DEMUX
xdemux ine_p ine_n ino_p ino_n ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ d8_p d8_n d9_p d9_n d10_p d10_n d11_p d11_n d12_p d12_n d13_p d13_n d14_p d14_n d15_p d15_n
+ vbn vcc 0 demux

* LEVEL SHIFTERS
* Each output carries one tree flip-flop pin (5 fF). cml2cmos holds its own wire load.
xshift0 d0_p d0_n line0 vbn vcc_shift vdd 0 cml2cmos
xshift1 d1_p d1_n line1 vbn vcc_shift vdd 0 cml2cmos
xshift2 d2_p d2_n line2 vbn vcc_shift vdd 0 cml2cmos
xshift3 d3_p d3_n line3 vbn vcc_shift vdd 0 cml2cmos
xshift4 d4_p d4_n line4 vbn vcc_shift vdd 0 cml2cmos
xshift5 d5_p d5_n line5 vbn vcc_shift vdd 0 cml2cmos
xshift6 d6_p d6_n line6 vbn vcc_shift vdd 0 cml2cmos
xshift7 d7_p d7_n line7 vbn vcc_shift vdd 0 cml2cmos
xshift8 d8_p d8_n line8 vbn vcc_shift vdd 0 cml2cmos
xshift9 d9_p d9_n line9 vbn vcc_shift vdd 0 cml2cmos
xshift10 d10_p d10_n line10 vbn vcc_shift vdd 0 cml2cmos
xshift11 d11_p d11_n line11 vbn vcc_shift vdd 0 cml2cmos
xshift12 d12_p d12_n line12 vbn vcc_shift vdd 0 cml2cmos
xshift13 d13_p d13_n line13 vbn vcc_shift vdd 0 cml2cmos
xshift14 d14_p d14_n line14 vbn vcc_shift vdd 0 cml2cmos
xshift15 d15_p d15_n line15 vbn vcc_shift vdd 0 cml2cmos
xshift_ck1 ck1_p ck1_n ck1_cmos vbn vcc_shift vdd 0 cml2cmos
c_pin0 line0 0 5f
c_pin1 line1 0 5f
c_pin2 line2 0 5f
c_pin3 line3 0 5f
c_pin4 line4 0 5f
c_pin5 line5 0 5f
c_pin6 line6 0 5f
c_pin7 line7 0 5f
c_pin8 line8 0 5f
c_pin9 line9 0 5f
c_pin10 line10 0 5f
c_pin11 line11 0 5f
c_pin12 line12 0 5f
c_pin13 line13 0 5f
c_pin14 line14 0 5f
c_pin15 line15 0 5f
c_pin_ck1 ck1_cmos 0 5f

.save v(stream_e) v(stream_o) v(ine_p) v(ine_n) v(ino_p) v(ino_n)
.save v(ck1_cmos) vsupply#branch vsupply_shift#branch vsupply_cmos#branch v(xdemux.odd_p) v(xdemux.odd_n)
.save v(xdemux.e0_p) v(xdemux.e0_n) v(xdemux.e1_p) v(xdemux.e1_n) v(xdemux.o0_p) v(xdemux.o0_n)
.save v(xdemux.o1_p) v(xdemux.o1_n) v(xdemux.e00_p) v(xdemux.e00_n) v(xdemux.e01_p) v(xdemux.e01_n)
.save v(xdemux.e10_p) v(xdemux.e10_n) v(xdemux.e11_p) v(xdemux.e11_n) v(xdemux.o00_p) v(xdemux.o00_n)
.save v(xdemux.o01_p) v(xdemux.o01_n) v(xdemux.o10_p) v(xdemux.o10_n) v(xdemux.o11_p) v(xdemux.o11_n)
.save v(line0) v(line1) v(line2) v(line3) v(line4) v(line5)
.save v(line6) v(line7) v(line8) v(line9) v(line10) v(line11)
.save v(line12) v(line13) v(line14) v(line15) v(xshift0.gate_p) v(xshift1.gate_p)
.save v(xshift2.gate_p) v(xshift3.gate_p) v(xshift4.gate_p) v(xshift5.gate_p) v(xshift6.gate_p) v(xshift7.gate_p)
.save v(xshift8.gate_p) v(xshift9.gate_p) v(xshift10.gate_p) v(xshift11.gate_p) v(xshift12.gate_p) v(xshift13.gate_p)
.save v(xshift14.gate_p) v(xshift15.gate_p) v(xshift0.gate_n) v(xshift1.gate_n) v(xshift2.gate_n) v(xshift3.gate_n)
.save v(xshift4.gate_n) v(xshift5.gate_n) v(xshift6.gate_n) v(xshift7.gate_n) v(xshift8.gate_n) v(xshift9.gate_n)
.save v(xshift10.gate_n) v(xshift11.gate_n) v(xshift12.gate_n) v(xshift13.gate_n) v(xshift14.gate_n) v(xshift15.gate_n)
.save v(xshift_ck1.gate_p) v(xshift_ck1.gate_n)

.csparam half={vdd/2}
.csparam vcc_value={vcc}
.csparam vdd_value={vdd}

.control
set num_threads=1
tran 1p 20.5n
linearize
let last = length(time) - 1
let prev = last - 1
let tt = time[1,$&last]
let settled = tt gt 3n
meas tran ck1_fall when v(ck1_cmos)=half fall=3
meas tran ck1_rise when v(ck1_cmos)=half rise=3
let ck1_duty_pct = 100 * (ck1_fall - ck1_rise) / 1n
let shift_delay_rise_ps = (ck1_rise - 2607.5p) * 1e12
let shift_delay_fall_ps = (ck1_fall - 3107.5p) * 1e12
echo "ck1_cmos_duty_pct = $&ck1_duty_pct"
echo "cml2cmos_delay_rise_ps = $&shift_delay_rise_ps"
echo "cml2cmos_delay_fall_ps = $&shift_delay_fall_ps"

* MARGINS
* Every data transition after 3 ns is placed against the sampling edges of its level. Hold is
* the shortest time from an edge to the next transition, setup the shortest time from a
* transition to the next edge. Edges are the bench clock crossings at the demux pins.
let dif_ine = v(ine_p) - v(ine_n)
let dif_ino = v(ino_p) - v(ino_n)
let dif_odd = v(xdemux.odd_p) - v(xdemux.odd_n)
let dif_e0 = v(xdemux.e0_p) - v(xdemux.e0_n)
let dif_e1 = v(xdemux.e1_p) - v(xdemux.e1_n)
let dif_o0 = v(xdemux.o0_p) - v(xdemux.o0_n)
let dif_o1 = v(xdemux.o1_p) - v(xdemux.o1_n)
let dif_e00 = v(xdemux.e00_p) - v(xdemux.e00_n)
let dif_e01 = v(xdemux.e01_p) - v(xdemux.e01_n)
let dif_e10 = v(xdemux.e10_p) - v(xdemux.e10_n)
let dif_e11 = v(xdemux.e11_p) - v(xdemux.e11_n)
let dif_o00 = v(xdemux.o00_p) - v(xdemux.o00_n)
let dif_o01 = v(xdemux.o01_p) - v(xdemux.o01_n)
let dif_o10 = v(xdemux.o10_p) - v(xdemux.o10_n)
let dif_o11 = v(xdemux.o11_p) - v(xdemux.o11_n)

* retimer input against ckd falling
let t0 = 187.5p
let tb = 125p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
foreach net ino
  let high = dif_$net gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "setup_retimer_ps = $&setup_ps"
echo "hold_retimer_ps = $&hold_ps"

* 4 GHz inputs against both ck4 edges
let t0 = 202.5p
let tb = 125p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
foreach net ine odd
  let high = dif_$net gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "setup_ck4_ps = $&setup_ps"
echo "hold_ck4_ps = $&hold_ps"

* 2 GHz inputs against both ck2 edges
let t0 = 342.5p
let tb = 250p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
foreach net e0 e1 o0 o1
  let high = dif_$net gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "setup_ck2_ps = $&setup_ps"
echo "hold_ck2_ps = $&hold_ps"

* 1 GHz inputs against both ck1 edges
let t0 = 607.5p
let tb = 500p
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
foreach net e00 e01 e10 e11 o00 o01 o10 o11
  let high = dif_$net gt 0
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "setup_ck1_ps = $&setup_ps"
echo "hold_ck1_ps = $&hold_ps"

* CMOS lines against the CMOS ck1 falling edge
let t0 = ck1_fall
let tb = 1n
let phase = (tt - t0) - tb * floor((tt - t0) / tb)
let setup = tb
let hold = tb
foreach net line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
  let high = v($net) gt half
  let edges = abs(high[1,$&last] - high[0,$&prev]) * settled
  let early = vecmin(phase * edges + tb * (1 - edges))
  let late = tb - vecmax(phase * edges)
  if early lt hold
    let hold = early
  end
  if late lt setup
    let setup = late
  end
end
let setup_ps = setup * 1e12
let hold_ps = hold * 1e12
echo "setup_cmos_ps = $&setup_ps"
echo "hold_cmos_ps = $&hold_ps"

* BIT CHECK
* Each line is read at the CMOS ck1 falling edge, where the tree samples it, from the third
* ck1 period on, and compared with the stream bit that the bit-order table of demux puts there.
let errors = 0
let compared = 0
let j = 2
while j lt 20
  let index = floor((ck1_fall + (j - 2) * 1n) / 1p + 0.5)
  let k = 0
  while k lt 16
    let i = floor(k / 2)
    if k eq 2 * i
      let n = 8 * j - 8 + i
      let bit_index = floor((270p + 125p * n) / 1p + 0.5)
      let want = v(stream_o)[$&bit_index] gt 0
    else
      let n = 8 * j - 7 + i
      let bit_index = floor((207.5p + 125p * n) / 1p + 0.5)
      let want = v(stream_e)[$&bit_index] gt 0
    end
    let got = v(line$&k)[$&index] gt half
    let errors = errors + abs(got - want)
    let compared = compared + 1
    let k = k + 1
  end
  let j = j + 1
end
echo "bit_errors = $&errors"
echo "bits_compared = $&compared"

* LEVELS AND POWER
let gate_max = vecmax(v(xshift_ck1.gate_p))
foreach node xshift_ck1.gate_n xshift0.gate_p xshift0.gate_n xshift1.gate_p xshift1.gate_n
+ xshift2.gate_p xshift2.gate_n xshift3.gate_p xshift3.gate_n xshift4.gate_p xshift4.gate_n
+ xshift5.gate_p xshift5.gate_n xshift6.gate_p xshift6.gate_n xshift7.gate_p xshift7.gate_n
+ xshift8.gate_p xshift8.gate_n xshift9.gate_p xshift9.gate_n xshift10.gate_p xshift10.gate_n
+ xshift11.gate_p xshift11.gate_n xshift12.gate_p xshift12.gate_n xshift13.gate_p xshift13.gate_n
+ xshift14.gate_p xshift14.gate_n xshift15.gate_p xshift15.gate_n
  let peak = vecmax(v($node))
  if peak gt gate_max
    let gate_max = peak
  end
end
echo "lv_gate_max_v = $&gate_max"
let start = floor(4n / 1p)
let demux_mw = -mean(i(vsupply)[$&start,$&last]) * vcc_value * 1e3
let shift_vcc_mw = -mean(i(vsupply_shift)[$&start,$&last]) * vcc_value * 1e3 / 17
let shift_vdd_mw = -mean(i(vsupply_cmos)[$&start,$&last]) * vdd_value * 1e3 / 17
let shift_mw = shift_vcc_mw + shift_vdd_mw
echo "demux_power_mw = $&demux_mw"
echo "cml2cmos_vcc_mw = $&shift_vcc_mw"
echo "cml2cmos_vdd_mw = $&shift_vdd_mw"
echo "cml2cmos_power_mw = $&shift_mw"
.endc
.end
