.subckt mux21 ine_p ine_n ino_p ino_n ck_p ck_n out_p out_n vbn vcc vss

* CLOCK FOLLOWERS
* Half the sampler's follower current into a lighter clock load, so the select edge
* lands within a ps of the latches' hold edge. No series resistor, as in the sampler.
xqfp vcc ck_p ckl_p vss npn13G2 Nx=1
xqfn vcc ck_n ckl_n vss npn13G2 Nx=1
xrcp ckl_p csp vss rppd w=1u l=17.1u              $ 4.5 kohm, sink Vce under 1.3 V at fast
xrcn ckl_n csn vss rppd w=1u l=17.1u
xqsp csp vbn esp vss npn13G2 Nx=1                 $ 0.1 mA follower sink
xrep esp vss vss rppd w=1u l=5.5u
xqsn csn vbn esn vss npn13G2 Nx=1
xren esn vss vss rppd w=1u l=5.5u

* SELECT
* The four dummies with base and emitter joined cancel the input pairs' Cbc, so the output
* swing does not kick the master latches as they regenerate.
xrop vcc out_p vss rppd w=2u l=1.67u              $ 250 ohm
xron vcc out_n vss rppd w=2u l=1.67u
xqep out_n ine_p even vss npn13G2 Nx=1
xqen out_p ine_n even vss npn13G2 Nx=1
xqop out_n ino_p odd vss npn13G2 Nx=1
xqon out_p ino_n odd vss npn13G2 Nx=1
xqnep out_p ine_p ine_p vss npn13G2 Nx=1
xqnen out_n ine_n ine_n vss npn13G2 Nx=1
xqnop out_p ino_p ino_p vss npn13G2 Nx=1
xqnon out_n ino_n ino_n vss npn13G2 Nx=1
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
