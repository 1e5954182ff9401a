.subckt demux ine_p ine_n ino_p ino_n ck_p ck_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n
+ d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n
+ d8_p d8_n d9_p d9_n d10_p d10_n d11_p d11_n d12_p d12_n d13_p d13_n d14_p d14_n d15_p d15_n
+ vbn vcc vss

* BIT ORDER
* Each divided clock toggles on the falling edge of the clock above it. The outputs that
* change after ck1 rising edge j then carry 16 consecutive bits of the 16 Gb/s stream, d0 the
* earliest. e[n] and o[n] are the even and odd decisions, o[n] one UI after e[n]. e[8j] is
* taken 3.5 ckd periods before the ckd falling edge from which ck1 rising edge j is divided.
*
*   line  bit         path        line  bit         path
*   d0    o[8j-8]     odd 0-0-0   d8    o[8j-4]     odd 0-0-1
*   d1    e[8j-7]     even 0-0-0  d9    e[8j-3]     even 0-0-1
*   d2    o[8j-7]     odd 1-0-0   d10   o[8j-3]     odd 1-0-1
*   d3    e[8j-6]     even 1-0-0  d11   e[8j-2]     even 1-0-1
*   d4    o[8j-6]     odd 0-1-0   d12   o[8j-2]     odd 0-1-1
*   d5    e[8j-5]     even 0-1-0  d13   e[8j-1]     even 0-1-1
*   d6    o[8j-5]     odd 1-1-0   d14   o[8j-1]     odd 1-1-1
*   d7    e[8j-4]     even 1-1-0  d15   e[8j]       even 1-1-1
*
* The path gives the demux12 output taken at 4, 2 and 1 GHz (0 for q0, 1 for q1).

* CELL CURRENTS
* Each rate's latch tail is the least that settles about 0.4 Vppd into its own load (the next
* cell's data pairs, or cml2cmos) within half a clock period at the slow corner: 0.2 mA at 4 GHz,
* 0.1 mA at 2 GHz and 50 uA at 1 GHz. The clock followers sink 0.1 mA, 54 uA and 27 uA. At 27 uA
* the 2 GHz followers would open the output latches 20 ps later and cut their settling short.

* ODD RETIMING
xretime ino_p ino_n ck_p ck_n odd_p odd_n vbn vcc vss retimer

* 4 GHZ
xeven4 ine_p ine_n ck4_p ck4_n e0_p e0_n e1_p e1_n vbn vcc vss demux12 tail=4 sink=4
xodd4 odd_p odd_n ck4_p ck4_n o0_p o0_n o1_p o1_n vbn vcc vss demux12 tail=4 sink=4

* 2 GHZ
xeven2a e0_p e0_n ck2_p ck2_n e00_p e00_n e01_p e01_n vbn vcc vss demux12 tail=2 sink=2
xeven2b e1_p e1_n ck2_p ck2_n e10_p e10_n e11_p e11_n vbn vcc vss demux12 tail=2 sink=2
xodd2a o0_p o0_n ck2_p ck2_n o00_p o00_n o01_p o01_n vbn vcc vss demux12 tail=2 sink=2
xodd2b o1_p o1_n ck2_p ck2_n o10_p o10_n o11_p o11_n vbn vcc vss demux12 tail=2 sink=2

* 1 GHZ
xeven1a e00_p e00_n ck1_p ck1_n d1_p d1_n d9_p d9_n vbn vcc vss demux12 tail=1 sink=1
xeven1b e01_p e01_n ck1_p ck1_n d5_p d5_n d13_p d13_n vbn vcc vss demux12 tail=1 sink=1
xeven1c e10_p e10_n ck1_p ck1_n d3_p d3_n d11_p d11_n vbn vcc vss demux12 tail=1 sink=1
xeven1d e11_p e11_n ck1_p ck1_n d7_p d7_n d15_p d15_n vbn vcc vss demux12 tail=1 sink=1
xodd1a o00_p o00_n ck1_p ck1_n d0_p d0_n d8_p d8_n vbn vcc vss demux12 tail=1 sink=1
xodd1b o01_p o01_n ck1_p ck1_n d4_p d4_n d12_p d12_n vbn vcc vss demux12 tail=1 sink=1
xodd1c o10_p o10_n ck1_p ck1_n d2_p d2_n d10_p d10_n vbn vcc vss demux12 tail=1 sink=1
xodd1d o11_p o11_n ck1_p ck1_n d6_p d6_n d14_p d14_n vbn vcc vss demux12 tail=1 sink=1

* CLOCK WIRES
cw_ckp ck_p vss 10f $ one retimer
cw_ckn ck_n vss 10f
cw_ck4p ck4_p vss 15f $ two cells
cw_ck4n ck4_n vss 15f
cw_ck2p ck2_p vss 20f $ four cells
cw_ck2n ck2_n vss 20f
cw_ck1p ck1_p vss 30f $ eight cells across the row
cw_ck1n ck1_n vss 30f
.ends demux
