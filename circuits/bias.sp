.subckt bias iref vbn vgn vcas vcc vdd vss

* REFERENCE SERVO
* The OTA draws its own bias from a resistor, so no loop here can rest at zero current.
xrb pb vss vss rppd w=0.5u l=30u  ; about 40 uA, a fast start for the tail mirror
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpt tail pb vdd vdd sg13_lv_pmos w=4u l=1u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 100 uA, slews vgn and its DAC gates

* iref pin held at vdd/6
xrs1 vdd set1 vss rppd w=0.5u l=39u
xrs2 set1 set2 vss rppd w=0.5u l=39u
xrs3 set2 set3 vss rppd w=0.5u l=39u
xrs4 set3 set4 vss rppd w=0.5u l=39u
xrs5 set4 vset vss rppd w=0.5u l=39u
xrs6 vset vss vss rppd w=0.5u l=39u

* degenerated pmos pair
xrda tail sa vss rppd w=0.5u l=2u  ; 1 kOhm, keeps the tail out of triode at full imbalance
xrdb tail sb vss rppd w=0.5u l=2u
xmpa da iref sa vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u  ; low Vsg, the tail keeps 0.2 V at slow
xmpo vgn vset sb vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
* Wide, short loads sit near 0.5 V, so the pair keeps its drain headroom when hot; with
* w=3u l=2u they rose to 0.7 V and the iref pin fell to 0.13 V at 85 C.
xmla da da vss vss sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmlo vgn da vss vss sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xcgn vgn vss cap_cmim w=40u l=40u  ; dominant pole of the iref loop, with the DAC gates

* START-UP
* Conducts only while the iref pin sits a threshold above vgn, as it does before the servo
* has started, and charges vgn from vdd in a few nanoseconds. Off by 0.2 V once settled.
xmsu vdd iref vgn vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* iref sink, ten vgn units at the pin voltage
xmref iref vgn vss vss sg13_lv_nmos w=1u l=1u m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CASCODE BASE
* DAC drains sit about 0.27 V above vss, clear of the knee at the slow corner.
xrct vcc vcas vss rppd w=1u l=27.5u  ; 200 uA
xrcu vcas vcasi vss rppd w=2u l=2.5u  ; 70 mV
xqcd vcasi vcasi ecd vss npn13G2 Nx=2
xrcd ecd vss vss rppd w=2u l=7.5u  ; 1 kOhm, 0.2 V above one vbe
xccas vcas vss cap_cmim w=30u l=30u  ; holds vcas while DAC codes switch

* VBN SERVO
* The reference unit's collector current and twenty vgn units are compared as drops over equal resistors.
* Their sink sits on vcasi, so its drain matches the iref pin voltage.
xqref xa vbn eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=1u l=5.5u
xra vcc xa vss rppd w=1u l=47u  ; 1.2 V at 100 uA
xrr vcc xr vss rppd w=1u l=47u
xqrc xr vcasi sr vss npn13G2 Nx=1
xmrs sr vgn vss vss sg13_lv_nmos w=1u l=1u m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* error amplifier
xqea ca xa ct vss npn13G2 Nx=1
xqeb amp xr ct vss npn13G2 Nx=1
xrla vcc ca vss rppd w=1u l=53u  ; 13.5 kOhm, output near vbn plus one vbe
xrlb vcc amp vss rppd w=1u l=53u
xmet ct vgn vss vss sg13_lv_nmos w=1u l=1u m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrz amp cz vss rppd w=1u l=4u
xcz cz vss cap_cmim w=40u l=40u  ; dominant pole of the vbn loop

* vbn follower
xqfo vcc amp vbn vss npn13G2 Nx=1
xmfo vbn vgn vss vss sg13_lv_nmos w=1u l=1u m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The tails' base charge kicks vbn at the clock rate. The decoupling holds that ripple to a few
* mV, which CML stages with high DC gain would otherwise carry as an offset.
xcbn vbn vss cap_cmim w=58u l=58u  ; 5 pF

* WIRES
cw_iref iref vss 10f
cw_vgn vgn vss 20f
cw_vcas vcas vss 20f
.ends bias
