.subckt bias iref vbn vgn vcas vcc vdd vss

* REFERENCE SERVO
* The OTA draws its own bias from a resistor, so no loop here can rest at zero current.
* Every OTA device is doubled with m. That doubles the loop's bandwidth into the DAC gates and
* keeps every node voltage, so the pin keeps its offset.
xrb pb vss vss rppd w=0.5u l=30u  ; about 40 uA, a fast start for the tail mirror
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpt tail pb vdd vdd sg13_lv_pmos w=4u l=1u m=20 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 200 uA, slews vgn and its DAC gates
* The mirror gates couple the vdd ramp onto pb, which starved the tail until about 8 ns. The
* capacitor to vss balances that coupling.
xcpb pb vss cap_cmim w=15u l=15u  ; 0.35 pF, pb within 10 % of its value at the end of the ramp

* iref pin held at vdd/6
xrs1 vdd set1 vss rppd w=0.5u l=39u
xrs2 set1 set2 vss rppd w=0.5u l=39u
xrs3 set2 set3 vss rppd w=0.5u l=39u
xrs4 set3 set4 vss rppd w=0.5u l=39u
xrs5 set4 vset vss rppd w=0.5u l=39u
xrs6 vset vss vss rppd w=0.5u l=39u

* degenerated pmos pair
xrda tail sa vss rppd w=0.5u l=2u m=2  ; 1 kOhm a device, keeps the tail out of triode at full imbalance
xrdb tail sb vss rppd w=0.5u l=2u m=2
xmpa da iref sa vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.7u ps=32.7u  ; low Vsg, the tail keeps 0.2 V at slow
xmpo vgn vset sb vdd sg13_lv_pmos w=16u l=0.5u m=2 ad=5.44p as=5.44p pd=32.7u ps=32.7u
* Wide, short loads sit near 0.5 V, so the pair keeps its drain headroom when hot; with
* w=3u l=2u they rose to 0.7 V and the iref pin fell to 0.13 V at 85 C.
xmla da da vss vss sg13_lv_nmos w=12u l=1u m=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmlo vgn da vss vss sg13_lv_nmos w=12u l=1u m=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* The lane's DAC gates, about 13 pF, are the dominant pole of the iref loop, so vgn has no
* capacitor of its own.

* START-UP
* The clamp keeps the iref pin near 0.5 V while vgn is short, and twenty times its current
* charges vgn from vdd, fading as the DAC units take the pin current over. A pin left to swing
* to 1 V took 5 ns to fall back, and the OTA overshot vgn meanwhile.
xmcl iref iref vss vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; leaks 0.2 to 0.5 % of iref once settled
xmcm bx iref vss vss sg13_lv_nmos w=1.5u l=0.5u m=2 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmbx bx bx vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdz bx pb vdd vdd sg13_lv_pmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; dead zone, boost off under 10 uA of clamp current
xmbo vgn bx vdd vdd sg13_lv_pmos w=2u l=0.25u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; up to 0.6 mA, more overshoots vgn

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
* The cascode keeps xmet's drain near 0.27 V. Without it the drain followed the pair's emitters
* to vcc less a Vbe, 1.6 V, before vbn was up.
xqct ct vcas ctm vss npn13G2 Nx=1
xmet ctm vgn vss vss sg13_lv_nmos w=1u l=1u m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrz amp cz vss rppd w=1u l=4u
xcz cz vss cap_cmim w=40u l=40u  ; dominant pole of the vbn loop

* VBN START-UP
* The follower charges the pole capacitor from vcc while a comparator on the servo's own
* collectors finds vbn short of its target. The comparator's tail is a tail replica on vbn, so
* nothing is sensed until vbn lifts, and without vgn (xr at vcc) any lift stops the follower.
* Once settled, xqsb takes four fifths of the tail and holds su 0.25 V or more below a Vbe above cz.
xqsu vcc su esu vss npn13G2 Nx=4
xrsue esu cz vss rppd w=1u l=4u  ; 1 kOhm, without it vbn overshot 8 % at 85 C
xrsu vcc su vss rppd w=0.5u l=115u  ; 60 kOhm
xqsa vcc xa se vss npn13G2 Nx=1
xqsb su xr se vss npn13G2 Nx=4  ; 36 mV offset, off side at balance
xqst se vbn est vss npn13G2 Nx=1
xrst est vss vss rppd w=0.5u l=37u  ; about 10 uA once settled

* VBN HOLD
* Until vgn draws the reference leg's current, xr sits at vcc and its follower drives hold, which
* shorts the pole capacitor. vbn then stays low even with vdd absent, while the start-up follower
* pushes 1 to 2 mA from vcc into the clamp. Clamping the follower's base as well held vbn up to 2 ns longer
* as its 60 kOhm pull-up recovered.
xqhf vcc xr hx vss npn13G2 Nx=1
xrh1 hx hold vss rppd w=0.5u l=48u  ; 25 kOhm, about 20 uA of base drive without vgn
xrh2 hold vss vss rppd w=0.5u l=192u  ; hold 0.45 to 0.55 V, 5 uA once settled
xqhz cz hold vss vss npn13G2 Nx=2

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
