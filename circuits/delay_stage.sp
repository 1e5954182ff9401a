.subckt delay_stage in_p in_n out_p out_n vbn vcc vss
xqp out_n in_p tail vss npn13G2 Nx=1
xqn out_p in_n tail vss npn13G2 Nx=1
xrlp out_p vcc vss rppd w=1u l=2.66u            $ 750 ohm, 0.3 V at 0.4 mA, settles into a stage and two mixer pairs at slow
xrln out_n vcc vss rppd w=1u l=2.66u
xqt tail vbn et vss npn13G2 Nx=1 m=4            $ 0.4 mA, the least that keeps the swing through 750 ohm
xrt et vss vss rppd w=1u l=5.5u m=4
.ends delay_stage
