.subckt mux21 ine_p ine_n ino_p ino_n ck_p ck_n out_p out_n vbn vcc vss
.func soft(x) {max(x, 0) + ln(1 + exp(-abs(x)))}
.func unit(x) {23.43u*soft((x - 0.767)/0.041)}
.func sat(x) {tanh(max(x, 0)/0.1)}
.func side(x) {0.5*(1 + tanh(x/0.0514))}

* CLOCK FOLLOWERS
bckl_p ckl_p_set vss v = v(ck_p, vss) - 0.98
bckl_n ckl_n_set vss v = v(ck_n, vss) - 0.98
rckl_p ckl_p_set ckl_p 750
rckl_n ckl_n_set ckl_n 750
cckl_p ckl_p vss 10f
cckl_n ckl_n vss 10f
bfollowers vcc vss i = 4*unit(v(vbn, vss))*sat(v(vcc, vss) - 1)
cb_ck_p ck_p vss 2f
cb_ck_n ck_n vss 2f

* SELECT
* Even while ck is high, odd while it is low.
rop vcc out_p 250.9
ron vcc out_n 250.9
cop out_p vss 20f
con out_n vss 20f
bo_n out_n vss i = 8*unit(v(vbn, vss))*(side(v(ckl_p, ckl_n))*side(v(ine_p, ine_n))
+ + (1 - side(v(ckl_p, ckl_n)))*side(v(ino_p, ino_n)))*sat(v(out_n, vss))
bo_p out_p vss i = 8*unit(v(vbn, vss))*(side(v(ckl_p, ckl_n))*(1 - side(v(ine_p, ine_n)))
+ + (1 - side(v(ckl_p, ckl_n)))*(1 - side(v(ino_p, ino_n))))*sat(v(out_p, vss))
cb_ine_p ine_p vss 2f
cb_ine_n ine_n vss 2f
cb_ino_p ino_p vss 2f
cb_ino_n ino_n vss 2f

* BIAS LOAD
bvbn vbn vss i = 12*unit(v(vbn, vss))/814
cvbn vbn vss 29f

* WIRE LOADS
cw_out_p out_p vss 15f
cw_out_n out_n vss 15f
cw_ck_p ck_p vss 10f
cw_ck_n ck_n vss 10f
.ends mux21
