.subckt postamp in_p in_n out_p out_n vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func lin(x) {tanh(x + x*x*x/3.5)}

* INPUTS
cb_in_p in_p vss 2f
cb_in_n in_n vss 2f

* STAGE 1
* Each node holds a differential voltage, a gain of 1.45 a stage that limits at its linear range.
bstage1 mid vss i = -1.447m*0.25*lin(v(in_p, in_n)/0.25)
rstage1 mid vss 1k
cstage1 mid vss 3.8f

* DELAY
* A first-order all-pass of 7 ps, the transistor stages' excess phase, with a flat gain.
bdelay delay_in vss v = v(mid, vss)
rdelay delay_in delay 1k
cdelay delay vss 3.5f

* STAGE 2
bstage2 out vss i = -1.447m*0.4*lin((2*v(delay, vss) - v(mid, vss))/0.4)
rstage2 out vss 1k
cstage2 out vss 2f

* OUTPUT
* Common mode vcc - 0.47 V behind the output resistance of the transimpedance stage.
bout_p out_p_set vss v = v(vcc, vss) - 0.473*tanh(max(v(vcc, vss), 0)/0.5) + 0.5*v(out, vss)
bout_n out_n_set vss v = v(vcc, vss) - 0.473*tanh(max(v(vcc, vss), 0)/0.5) - 0.5*v(out, vss)
rout_p out_p_set out_p 100
rout_n out_n_set out_n 100
cout_p out_p vss 8f
cout_n out_n vss 8f
bsupply vcc vss i = 44*unit(v(vbn, vss))*0.939*tanh(max(v(vcc, vss) - 1, 0)/0.2)

* BIAS LOAD
bvbn vbn vss i = 44*unit(v(vbn, vss))/814
cvbn vbn vss 106f

* WIRE LOADS
cw_mon_p out_p vss 15f
cw_mon_n out_n vss 15f
.ends postamp
