.subckt tree_clock ck1 ck500 ck250 ck125 vdd vss
* 500 MHZ
* Toggles on ck1 falling, together with the tree samplers. The divider and buffer delay then
* puts each ck500 edge 0.2 ns (fast) to 0.4 ns (slow) into the 1 ns sampled bit. Toggling on
* ck1 rising left under 0.1 ns of hold at slow.
xinv1 n1n ck1 vdd vss sg13g2_inv_1
xdiv500 n500 n500b n1n n500b vdd vdd vss sg13g2_dfrbp_1
xbuf500 ck500 n500 vdd vss sg13g2_buf_8       ; 16 lines x 10 clock gates and spine, about 0.3 pF

* 250 MHZ
xdiv250 n250 n250b ck500 n250b vdd vdd vss sg13g2_dfrbp_1
xbuf250 ck250 n250 vdd vss sg13g2_buf_8       ; 16 lines x 20 clock gates, spine and logic route, 0.4 pF

* 125 MHZ
* Toggles on ck250 falling, so the word clock edges sit 2 ns from every ck250 rising edge.
xinv250 n250n ck250 vdd vss sg13g2_inv_1
xdiv125 n125 n125b n250n n125b vdd vdd vss sg13g2_dfrbp_1
xbuf125 ck125 n125 vdd vss sg13g2_buf_2       ; logic clock root only

* WIRE LOADS
cw_ck250 ck250 vss 20f                        ; route to the logic clock root
cw_ck125 ck125 vss 20f                        ; route to the logic clock root
.ends
