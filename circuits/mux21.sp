.subckt mux21 ine_p ine_n ino_p ino_n ck_p ck_n out_p out_n vbn vcc vss

* CLOCK FOLLOWERS
xqfp vcc ck_p cke_p vss npn13G2 Nx=1
xqfn vcc ck_n cke_n vss npn13G2 Nx=1
* Two thirds of the sampler's follower current through 1.5 times its resistor: the
* same 0.15 V drop, and an edge that matches the sampler's heavier clock load.
xrsp cke_p ckl_p vss rppd w=1u l=2.65u            $ 750 ohm
xrsn cke_n ckl_n vss rppd w=1u l=2.65u
xrcp ckl_p csp vss rppd w=1u l=5.5u              $ 1.5 kohm, sink Vce under BVceo
xrcn ckl_n csn vss rppd w=1u l=5.5u
xqsp csp vbn esp vss npn13G2 Nx=1 m=2             $ 0.2 mA follower sink
xrep esp vss vss rppd w=1u l=5.5u m=2
xqsn csn vbn esn vss npn13G2 Nx=1 m=2
xren esn vss vss rppd w=1u l=5.5u m=2

* SELECT
xrop vcc out_p vss rppd w=2u l=1.67u              $ 250 ohm
xron vcc out_n vss rppd w=2u l=1.67u
xqep out_n ine_p even vss npn13G2 Nx=1
xqen out_p ine_n even vss npn13G2 Nx=1
xqop out_n ino_p odd vss npn13G2 Nx=1
xqon out_p ino_n odd vss npn13G2 Nx=1
xqce even ckl_p tail vss npn13G2 Nx=1
xqco odd ckl_n tail vss npn13G2 Nx=1
xqt tail vbn et vss npn13G2 Nx=1 m=8              $ 0.8 mA, 0.4 Vppd into iir_dfe
xrt et vss vss rppd w=1u l=5.5u m=8

* WIRE LOADS
cw_out_p out_p vss 15f                            $ route to iir_dfe
cw_out_n out_n vss 15f
cw_ck_p ck_p vss 10f                              $ branch of the ckd tree
cw_ck_n ck_n vss 10f
.ends mux21
