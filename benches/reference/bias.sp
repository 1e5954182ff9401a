.subckt bias iref vbn vgn vcas vcc vdd vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func tail_v(x) {0.767 + 0.041*ln(exp(max(x, 1n)/23.43u) - 1)}
.func gate_v(x) {0.24 + 0.057*ln(exp(sqrt(max(x, 1p)/0.42u)) - 1)}
.func iref_of(pin, supply) {100m*(pin - 0.1486*supply)}

* REFERENCE
* The pin is held at 0.178 V at vdd 1.2 V, as the transistor servo holds it, and sinks what the
* external resistor delivers.
biref iref vss i = iref_of(v(iref, vss), v(vdd, vss))

* OUTPUTS
* A unit tail carries 2.02 iref and a vgn unit 0.102 iref, the ratios of circuits/bias.sp at
* typical. The output resistors let the nets follow the supply ramp within a few nanoseconds.
bvbn vbn_set vss v = 0.05*soft(tail_v(2.02*iref_of(v(iref, vss), v(vdd, vss)))/0.05)
rvbn vbn_set vbn 10
bvgn vgn_set vss v = 0.05*soft(gate_v(0.102*iref_of(v(iref, vss), v(vdd, vss)))/0.05)
rvgn vgn_set vgn 100
bvcas vcas_set vss v = 1.065 - 0.05*soft((1.065 - v(vcc, vss))/0.05)
rvcas vcas_set vcas 100

* SUPPLY CURRENTS
bicc vcc vss i = 0.705m*min(1, max(0, iref_of(v(iref, vss), v(vdd, vss))/50.8u))
bidd vdd vss i = 0.146m*min(1, max(0, iref_of(v(iref, vss), v(vdd, vss))/50.8u))

* WIRES
cw_iref iref vss 10f
cw_vgn vgn vss 20f
cw_vcas vcas vss 20f
.ends bias
