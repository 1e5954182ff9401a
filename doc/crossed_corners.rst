Crossed corners
===============

The locked corners pair slow devices with low supply and heat, and fast devices with high supply and
cold. We also run each block's shortest bench, outside CI, where the specification's ranges cross:

======================  =====  =================  ===========  ============  ======
corner                  MOS    resistors, caps    HBT          vdd, vcc      temp
======================  =====  =================  ===========  ============  ======
slow_cold               ss     wcs                wcs          1.14, 2.375   0 °C
fast_hot_low            ff     bcs                bcs          1.14, 2.375   85 °C
slow_bcs_passives       ss     bcs                wcs          1.14, 2.375   85 °C
fast_wcs_passives       ff     wcs                bcs          1.26, 2.625   0 °C
======================  =====  =================  ===========  ============  ======

``python3 -m madir.crossed [--bench NAME,...] [CORNER ...]`` runs them one ngspice at a time into
``build/crossed/`` and prints one line a bench and corner.

Bias, DACs, divider, trim and tree
----------------------------------

Run for the bias, the code and offset DACs, the divider, the monitor trim and the tree (schematic,
one ngspice thread, 24 runs). The trim bench ran as one sample without mismatch. These runs came
before the monitor slicer was made to follow the mended sampler, so the offset DAC and trim rows
hold the earlier monitor slicer.

==================  ============================  =====================  =====================  =====================
bench               slow_cold                     fast_hot_low           slow_bcs_passives      fast_wcs_passives
==================  ============================  =====================  =====================  =====================
bias: iref, pin     45.5 µA, 0.198 V              54.8 µA, 0.197 V       54.7 µA, 0.200 V       44.8 µA, 0.215 V
bias: unit tail     88.3 µA                       108.5 µA               106.7 µA               89.3 µA
idac: unit=1 DNL    0.10 LSB                      0.59 LSB               0.26 LSB               0.18 LSB
idac: unit=4 DNL    0.05 LSB                      0.06 LSB               0.07 LSB               0.04 LSB
idac: ioff DNL      0.06 LSB                      0.33 LSB               0.10 LSB               0.09 LSB
divider             resumes, 0.04 ps              resumes, 0.03 ps       resumes, 0.02 ps       resumes, 0.05 ps
offset DAC step     3.55 mV, ±110 mV              3.63 mV, ±113 mV       3.56 mV, ±110 mV       3.56 mV, ±111 mV
monitor trim        1.3 mV                        1.3 mV                 1.1 mV                 1.3 mV
tree PRBS7          0 in 2176 bits                0 in 2176 bits         0 in 2176 bits         0 in 2176 bits
==================  ============================  =====================  =====================  =====================

The idac bench's unit=1 DAC runs on 7 bits and its unit=4 DAC on 6. Every block run here works at
every crossing. The one figure that moves is the DNL of the 7-bit DACs at fast_hot_low.

Code DAC linearity at fast_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We reran the idac bench at fast_hot_low with every code's current and the DAC's inner nodes printed
(schematic, 38 CPU s). The 0.59 LSB lies at one step, the carry from code 63 to code 64, which gives
0.41 LSB. Every other step is within 0.1 LSB.

- Each unit's current depends on its drain voltage at this crossing. The drains sit one switch
  drop under the npn cascode's emitter, and fall from 0.35 V at code 1 to 0.20 V at code 127 as
  the cascode's Vbe grows with the current.
- At the carry the 64 units of bit 6 take over from the 63 lower units at a drain 13 mV lower. The
  shortfall over 64 units is 0.6 of an LSB.
- A second run with this DAC's cascode base held 150 mV higher by a diagnostic source (schematic,
  48 CPU s) cut the DNL to 0.27 LSB and raised the LSB from 5.51 to 5.95 µA, so the units still sit
  on the slope of their output curve there. The ioff DAC on the same raised base fell from 0.33 to
  0.15 LSB, while the unchanged copies in the same run (outputs at 2.3 V) stayed at 0.51 and
  0.29 LSB.
- The unit current is largest at this crossing (5.51 µA against 4.49 µA at slow_cold) and the
  devices are hot. Both raise the knee of the output curve, and we have not separated the two.

The lane's h1 DACs are unit=1 cells with bit 6 tied low, so they never reach the carry. Over codes 0
to 63 the first run gives 0.06 LSB. The ioff DAC does cross it (codes 44 to 82 in the front-end runs
below) and stays monotonic. No row of the specification holds the code DACs' linearity, so we keep
these as listed figures.

Front end, samplers and demux
-----------------------------

Run on the circuits of this commit, schematic, one ngspice thread, 16 runs. Each table gives the
figures of one bench at the four crossings, with the project's row where there is one. At the
locked corners the frontend bench gives 2.60 to 2.80 GHz and 61.1 to 65.3 mV (schematic, 143 to
157 CPU s each), and the sampler and demux benches decide every bit.

frontend bench
~~~~~~~~~~~~~~

===================  =========  ============  =================  =================  ==============
figure               slow_cold  fast_hot_low  slow_bcs_passives  fast_wcs_passives  row
===================  =========  ============  =================  =================  ==============
TIA bandwidth        2.42 GHz   **3.15 GHz**  2.81 GHz           2.61 GHz           2.4 to 3.0 GHz
TIA transimpedance   2.56 kΩ    2.17 kΩ       2.15 kΩ            2.58 kΩ
post-amplifier gain  2.20       2.14          1.86               2.50
main cursor h0       65.0 mV    63.7 mV       **49.9 mV**        77.5 mV            50 to 80 mV
first postcursor p1  37.8 mV    30.2 mV       26.9 mV            42.2 mV
ioff code            82         44            66                 48
CPU seconds          166        159           167                158
===================  =========  ============  =================  =================  ==============

sampler bench
~~~~~~~~~~~~~

The stressed 44-bit pattern is decided by both samplers and the mux at the centre of the passing
phases. The phase sweep runs from 0 to −25.5 ps in 1.5 ps steps.

=====================  =========  =============  =================  ======================
figure                 slow_cold  fast_hot_low   slow_bcs_passives  fast_wcs_passives
=====================  =========  =============  =================  ======================
wrong bits, q and mux  0, 0       0, 0           0, 0               0, 0 (copy, see below)
passing phases of 18   9          14             13                 11
pass window            13.5 ps    21 ps or more  19.5 ps or more    16.5 ps
centre phase           −13.5 ps   −9.75 ps       −9.0 ps            −13.5 ps
smallest bit decided   0.5 mV     0.5 mV         0.5 mV             0.5 mV
h1 current at cancel   164 µA     182 µA         167 µA             180 µA
lowest tail collector  0.39 V     0.58 V         0.54 V             0.67 V
master latch swing     0.50 Vppd  0.42 Vppd      0.42 Vppd          0.50 Vppd
CPU seconds            232        471            326                221
=====================  =========  =============  =================  ======================

At fast_hot_low and slow_bcs_passives the window reaches the sweep's first phase, so the true window
is wider.

sampler_h1 bench
~~~~~~~~~~~~~~~~

At the locked corners this bench gives a summer gain of 1.67 to 1.76 and an h1 settling of 13.2 to
26.4 ps (schematic, 6 to 9 CPU s each).

==========================  =============  =============  =================  =================
figure                      slow_cold      fast_hot_low   slow_bcs_passives  fast_wcs_passives
==========================  =============  =============  =================  =================
summer gain                 1.76           1.64           1.50               1.93
h1 step                     0.183 mV/µA    0.165 mV/µA    0.180 mV/µA        0.167 mV/µA
h1 settling, rise and fall  16.4, 18.8 ps  19.5, 21.6 ps  27.4, 30.0 ps      11.3, 13.0 ps
tap at the next hold edge   1.05, 1.07     1.04, 1.05     1.05, 1.06         1.05, 1.08
CPU seconds                 6              12             11                 10
==========================  =============  =============  =================  =================

demux bench
~~~~~~~~~~~

======================  =============  =============  =================  =================
figure                  slow_cold      fast_hot_low   slow_bcs_passives  fast_wcs_passives
======================  =============  =============  =================  =================
PRBS7 on 16 lines       0 in 256 bits  0 in 256 bits  0 in 256 bits      0 in 256 bits
smallest sampled level  339 mVppd      364 mVppd      352 mVppd          345 mVppd
retimer hold margin     22.8 ps        23.0 ps        22.7 ps            23.0 ps
CMOS setup, hold        378, 565 ps    478, 489 ps    380, 539 ps        460, 526 ps
slowest cml2cmos edge   117 ps         104 ps         209 ps             66 ps
demux power             16.5 mW        20.9 mW        20.2 mW            18.6 mW
worst lv voltage        1.126 V        1.101 V        1.080 V            1.257 V
CPU seconds             200            195            186                205
======================  =============  =============  =================  =================

The smallest level is at the 16 demux lines at every crossing, and the tightest margin is the
retimer's hold, as at the locked corners. The worst lv voltage stays below the crossing's vdd
(1.14 V and 1.26 V).

What misses, and why
~~~~~~~~~~~~~~~~~~~~

- **TIA bandwidth at fast_hot_low, 3.15 GHz against at most 3.0 GHz (3.10 GHz since the LP base
  moved).** h0 (63.7 mV) is unharmed.
  The mirror case, slow_cold, keeps 2.42 GHz, 0.02 GHz inside the lower bound. We split the cause
  with the frontend_ac bench at this crossing (schematic, 5 to 9 CPU s each). It gives 3.17 GHz
  where the frontend bench gives 3.15 GHz.

  - The bandwidth rises with the collector resistance of the TIA's input stage, an rsil of
    +3100 ppm/K that goes from 653 Ω at 0 °C to 842 Ω at 85 °C. This lift holds the bandwidth at
    slow, where heat comes with slow HBTs. At fast_hot_low it comes with fast HBTs and low
    resistors. With the collector replaced by a plain 653 Ω resistor in a diagnostic netlist the
    bandwidth is 2.74 GHz at 85 °C, although xq_in then carries 922 µA against 681 µA, and with a
    plain 842 Ω it is 3.11 GHz.
  - The supply sense overcorrects. At 0 °C with fast devices, xq_in carries 743 µA at low supply
    against 672 µA at high supply, because its sink falls from 675 to 211 µA. The bandwidth is then
    2.95 GHz against 2.80 GHz.
  - Typical HBTs bring fast_hot_low to 2.98 GHz and typical resistors to 3.02 GHz. The MOS corner
    does not move it.

- **h0 at slow_bcs_passives, 49.9 mV against at least 50 mV (50.3 mV since the LP base moved).**
  With the earlier monitor slicer as
  load the same run gave 50.02 mV, so the crossing sits on the limit. R_F at bcs sets the
  transimpedance to 2.15 kΩ, and the post-amplifier's gain falls to 1.86 (2.09 at slow). In the
  frontend_ac bench the gain is 1.87 at this crossing, 1.99 with typical resistors and 2.00 with
  typical HBTs. Both stages of the post-amplifier and the sampler's summer (1.50 here against 1.67
  at slow) are pairs degenerated in rppd. Their gain drops most where slow HBTs meet low resistors,
  most likely because the HBTs' own emitter and base resistance then weigh more against the smaller
  degeneration.

- **h0 at fast_wcs_passives, 77.5 mV against at most 80 mV.** This is the opposite pairing, with
  fast HBTs and high resistors. The post-amplifier's gain rises to 2.50.

- **sampler bench at fast_wcs_passives, no figure from the bench itself.** Its first analysis, the
  dc sweep of the h1 probe summer in 1 mV steps, stops at its second point (the HBT temperature limit
  meets NaN in the bench's own bias unit). The bench then goes on with the tap at its 120 µA start
  and finds wrong bits at 15 of its 18 phases, so ``madir.crossed`` reports it as failed. The sweep
  converges in 0.5 mV steps or run from +0.1 V down (schematic, 1 to 2 CPU s). The sampler row
  above is from a copy of the bench with the 0.5 mV step and no other change.

- **sampler_h1 at fast_hot_low.** The bench ran to its end. ngspice warned of a singular matrix in
  one gmin step of an operating point that true gmin stepping then solved, and ``madir.crossed``
  counts that warning as a failed run. The figures above are read from the bench's log.

The lowest tail collector in the sampler is 0.39 V at slow_cold (the master latch's tail), since
the HBTs' Vbe is largest when cold. The sampler still decides every bit there, and the even sampler
draws 3.88 mA against 3.91 mA at fast_hot_low, so no tail is starved.

One more point inside the specification's ranges was run once by hand: fast devices at 85 °C with
high supply. There the LP injection pair's base sat 0.69 V above its collector, the TIA input. The
frontend bench gave 2.89 GHz, 1.97 kΩ and 57.6 mV (schematic, 176 CPU s). The frontend_ac bench
gave 3.63 GHz and 1.66 kΩ at its operating point, and 3.07 GHz and 2.15 kΩ with the pair's bases
moved 150 mV lower by a diagnostic source, so the forward-biased junction loaded the TIA input in
the small-signal run.

Headroom after the LP base was moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LP pair's base now sits on a 1.3 Vbe multiplier and the LP DAC has no cascode of its own (see
the design failures, front end). We ran the front-end benches again on those circuits (schematic,
one ngspice thread a run, 33 to 40 CPU s for the frontend bench, under 15 s for frontend_ac).

=========================================  ===============  ==============  =========================
case                                       TIA bandwidth    h0              LP pair V_CE, LP transfer
=========================================  ===============  ==============  =========================
fast devices, 85 °C, high supplies         2.84 GHz         57.8 mV         0.47 V, 0.117 (ac bench)
typical devices, 85 °C, high supplies      2.76 GHz (ac)                    0.43 V, 0.100
slow_cold                                  2.48 GHz         65.5 mV
fast_hot_low                               **3.10 GHz**     62.4 mV         0.43 V, 0.121 (ac bench)
slow_bcs_passives                          2.82 GHz         50.3 mV
fast_wcs_passives                          2.61 GHz         77.7 mV
=========================================  ===============  ==============  =========================

Where the two benches both ran, they now agree within 0.03 GHz, and the fast, hot, high-supply
point reads 2.87 GHz in frontend_ac against 3.63 GHz before. h0 at slow_bcs_passives is back over
its bound. The TIA bandwidth at fast_hot_low still misses, for the reasons given below, which have
nothing to do with the LP pair.

Once the TIA's and the replica's emitter resistors were redrawn as rppd w=9.2u l=0.5u (the kit's
least length, the same 21.7 Ω), we ran ``python3 -m madir.crossed --bench frontend`` again on the
schematic (34 to 37 CPU s a crossing). It reads 2.474, 3.104, 2.823 and 2.612 GHz and h0 of 65.5,
62.4, 50.3 and 77.6 mV at slow_cold, fast_hot_low, slow_bcs_passives and fast_wcs_passives, the
figures of the table within 0.01 GHz and 0.1 mV.

The drawn summing node then took the schematic's estimated wire loads away, since its extraction
gives them. The estimated 10 fF on each TIA output had lifted the bandwidth by about 5 %, and the
drawn output nets carry 2.6 fF. The same command on the schematic without those loads, which reads
within 0.01 GHz of the extraction at the locked corners:

=====================  ==============  ==============
crossing               TIA bandwidth   h0
=====================  ==============  ==============
slow_cold              **2.368 GHz**   67.9 mV
fast_hot_low           2.928 GHz       64.2 mV
slow_bcs_passives      2.699 GHz       52.1 mV
fast_wcs_passives      2.478 GHz       **80.3 mV**
=====================  ==============  ==============

fast_hot_low now meets its bound, and slow_cold falls 0.03 GHz under 2.4 GHz. The crossings now
span a ratio of 1.24 in bandwidth, inside the 1.25 of the 2.4 to 3.0 GHz window, so a 1.4 to 2.5 %
faster TIA would meet both. h0 at fast_wcs_passives, where slow low-value passives meet fast HBTs
and cold, sits 0.3 mV over its 80 mV bound. A copy with both feedback resistors 3.2 % shorter
(rppd l=9.2u) read 2.454 GHz at slow_cold, 3.037 GHz at fast_hot_low and 79.9 mV at
fast_wcs_passives. The bandwidth follows R_F almost one for one while h0 barely moves, so R_F
alone cannot bring the three cases inside together, and h0 would need a lower post-amplifier gain
at every corner. Neither case is mended.

Clock path, scan delay and monitor capture
------------------------------------------

Run on the short clock path (one delay stage and a phase mixer in each delay line), schematic, one
ngspice thread a run, with ``python3 -m madir.crossed --bench clock,capture,delay``. The clock
bench holds the clock receiver, the data delay, both samplers, mux21 and the divider as loads; the
capture bench the data and scan delays, the divider, the monitor slicer and mon_capture. The scan
delay rows come from a later run, below. At typical the clock bench gives 90.37 ps (15.38 ps in the receiver, 74.99 ps in
the data delay), a duty error of 0.34 % and 0.775 Vppd at the latch clock.

======================  =============  =============  =================  =================
figure                  slow_cold      fast_hot_low   slow_bcs_passives  fast_wcs_passives
======================  =============  =============  =================  =================
clock path delay        108.5 ps       79.75 ps       99.57 ps           86.69 ps
clock receiver alone    19.07 ps       13.45 ps       16.92 ps           15.04 ps
data delay alone        89.44 ps       66.30 ps       82.65 ps           71.65 ps
latch clock swing       0.704 Vppd     0.714 Vppd     0.698 Vppd         0.792 Vppd
duty error              0.48 %         0.31 %         0.43 %             0.33 %
clock bench CPU         203 to 233 s
mid-code skew           −1.22 ps       −1.44 ps       −1.76 ps           −0.82 ps
capture, code 0         147.6, 100.4   76.99, 173.0   228.4, 21.45       113.7, 136.4
capture, code 63        195.1, 55.42   122.8, 127.3   18.63, 231.4       157.5, 91.22
capture bench CPU       658 to 705 s
======================  =============  =============  =================  =================

Clock periods lie within 124.6 to 125.3 ps at all four crossings. The capture rows give setup and
hold of the word capture about the held monitor decision in picoseconds, at mon_dly 0 and 63.

Against the long clock path that stood here before, the clock bench now finishes at fast_hot_low
(it had not finished in 50 CPU minutes), the path is 80 to 109 ps long where it was 335 to 373 ps,
and the capture's tightest window is 18.6 ps (slow_bcs_passives, setup at code 63) where the hold
at code 63 was 2.35 ps at fast_hot_low. Every window stays open.

Scan delay
~~~~~~~~~~

Run with ``python3 -m madir.crossed --bench delay CORNER``, one crossing a process and three side
by side, on the scan delay whose decode drives the tail switches directly (schematic, one ngspice
thread a run). The deck is ``benches/delay.sp``, the whole 64-code sweep in one run with the holds
of the CI's two-segment bench (1 ns a code, 2 ns where a mixer vector goes idle or wakes, 4 ns for
code 32, which is read again as it settles) and the lane's lumped bias load.

======================  =============  =============  =================  =================
figure                  slow_cold      fast_hot_low   slow_bcs_passives  fast_wcs_passives
======================  =============  =============  =================  =================
largest step            1.93 ps        2.41 ps        1.73 ps            2.14 ps
smallest step           0.48 ps        0.75 ps        0.80 ps            0.80 ps
range                   85.08 ps       78.91 ps       83.55 ps           80.19 ps
reversals               0              0              0                  0
smallest latch swing    532.0 mV       567.0 mV       584.2 mV           528.4 mV
code 32 from 1 ns on    0.013 ps       0.005 ps       0.035 ps           0.035 ps
CPU seconds             318            281            287                320
======================  =============  =============  =================  =================

The code 32 row gives the largest deviation of the carry from code 31 to 32, read as if held 1 to
4 ns, from its reading at 4 ns.

The earlier run of this sweep, with the gate filters, no bias load and holds of 2.3 ns plus 1 ns
for each further toggled bit, read three reversals at slow_cold (codes 29, 34 and 45, down by 0.60,
0.475 and 0.20 ps), a worst step of 3.63 ps and an 84.8 ps range (schematic, 1066 CPU s). Those
readings carried the bias's ringing from the power-up and the weight lines' slow settling (Design
failures, "Scan code settling"). With the bias load in the deck and the decode driving the switches
directly none of the four crossings reverses. We have not run the two changes apart at slow_cold.
