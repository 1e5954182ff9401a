.subckt idac6 b0 b1 b2 b3 b4 b5 b6 out vgn vcas vdd vss unit=1
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func gate_i(x) {0.42u*soft((x - 0.24)/0.057)^2}
.func bit(x, supply) {0.5*(1 + tanh((x - supply/2)/0.05))}
* Gate area a unit as in circuits/idac6.sp, the fractional LSBs on narrow long devices.
.param area={unit >= 1 ? unit : (unit >= 0.15 ? 0.25 : 0.375)}

* CODE
bcode code vss v = bit(v(b0, vss), v(vdd, vss)) + 2*bit(v(b1, vss), v(vdd, vss))
+ + 4*bit(v(b2, vss), v(vdd, vss)) + 8*bit(v(b3, vss), v(vdd, vss)) + 16*bit(v(b4, vss), v(vdd, vss))
+ + 32*bit(v(b5, vss), v(vdd, vss)) + 64*bit(v(b6, vss), v(vdd, vss))

* SINK
* Code times unit times a vgn unit, cut off below about 0.1 V at the pin and while vcas is low.
bout out vss i = {unit}*gate_i(v(vgn, vss))*v(code, vss)*tanh(max(v(out, vss), 0)/0.1)
+ *0.5*(1 + tanh((v(vcas, vss) - 0.75)/0.05))
bsteer vdd vss i = {unit}*gate_i(v(vgn, vss))*(127 - v(code, vss))*tanh(max(v(vdd, vss), 0)/0.1)
bbase vcas vss i = {unit}*gate_i(v(vgn, vss))*v(code, vss)/814

* GATE LOAD
* 4 fF a unit of gate area, the charge the transistor DAC draws from vgn between 0 and 0.44 V.
cgate vgn vss {127*area*4f}

* WIRES
cw_vgn vgn vss 5f
cw_vcas vcas vss 5f
.ends idac6
