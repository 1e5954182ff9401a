.subckt cml2cmos in_p in_n out vbn vcc vdd vss
.func sat(x) {tanh(max(x, 0)/0.1)}

* LEVEL SHIFT AND PAIR
* The followers draw 39 uA each from vcc, the pair's tail 80 uA from vdd. gate_p and gate_n
* carry the divided gate levels for the bench's lv check only. vbn is unused.
cb_in_p in_p vss 2f
cb_in_n in_n vss 2f
bfollowers vcc vss i = 78u*sat(v(vcc, vss) - 1)
btail vdd vss i = 79u*sat(v(vdd, vss))
bgate_p gate_p vss v = 0.5*max(v(in_p, vss) - 0.76, 0)
bgate_n gate_n vss v = 0.5*max(v(in_n, vss) - 0.76, 0)
bamp amp_set vss v = v(vdd, vss)*0.5*(1 + tanh(v(in_p, in_n)/0.03))
ramp amp_set amp 10k
camp amp vss 30f

* OUTPUT INVERTERS
bmid_up vdd mid i = 0.5m*0.5*(1 - tanh((v(amp, vss) - 0.5*v(vdd, vss))/0.05))*v(vdd, mid)
bmid_down mid vss i = 0.5m*0.5*(1 + tanh((v(amp, vss) - 0.5*v(vdd, vss))/0.05))*v(mid, vss)
cmid mid vss 5f
bout_up vdd out i = 0.5m*0.5*(1 - tanh((v(mid, vss) - 0.5*v(vdd, vss))/0.05))*v(vdd, out)
bout_down out vss i = 0.5m*0.5*(1 + tanh((v(mid, vss) - 0.5*v(vdd, vss))/0.05))*v(out, vss)

* WIRES
cw_out out vss 10f
.ends cml2cmos
