BIST margin map on the transistor lane
======================================

The lane's eye scan steps the monitor's threshold (mon_off) and phase (mon_dly) and counts where
the monitor's decision differs from the data sampler's, split by the previous bit d[n-1]. The
monitor's h1 tap stays on as the logic runs it, so both halves of the map see the eye with the h1
term removed, as the lane bench's transistor eye does.

In CI the lane bench runs the RTL's eye-scan engine (Icarus under cocotb) against the corner's
model with the trained codes, beside the transistor lane. At the trained mon_dly it searches each
edge of the open run by bisection from the trained mon_off, 256 counted word clocks a point, so
every PRBS7 pattern is counted twice. The map's eye height is the number of mon_off codes in the
unbroken run around the trained zero where the monitor disagreed with the data neither after a 0
nor after a 1, times the offset DAC's step from the monitor's block run of the same bench. It lies
within one step of the true opening. ``bist_eye_error_pct`` compares the map drawn with the
model's noise and jitter off with ``eye_height_mv`` of the same lane run, and
``bist_eye_noisy_min_mv`` and ``bist_eye_noisy_max_mv`` give the map with the model's stated noise
and jitter over seeds 1 to 5.

A map on the transistor lane itself costs about a CPU second a bit, so ``make bist``
(``madir/bist.py``) draws a coarse one at one corner outside CI.

It makes the corner's block runs, trains the logic on the corner's model, and scans every mon_off
code of three mon_dly columns on the model without noise and jitter, as the transistor lane runs:
the trained column and 8 codes either side. It then runs the transistor lane once for
each point of a small grid, with the trained codes and that point's mon_off and mon_dly held
static: in each column the trained zero and the model's outermost open code on either side, where
the model's eye is open by the least. Three lane runs go side by side, one ngspice thread each.

Each lane run compares 254 PRBS7 bits at the demux lines after a 32-bit preamble. The monitor's
decisions are read at its slave latch, one for every other bit, because the mon pin keeps only
one in sixteen; the 127 odd bits of the window hold every PRBS7 pattern once. Each is compared with
the decided bit at the demux lines, and counted after a 0 or a 1. The model map counts every
pattern twice a point (256 word clocks), and its column gives disagreements in samples.

Run
---

``make bist CORNER=typical`` on 6dde70a with the scan delay's netlist changed in the working tree,
every block schematic (the summing node without the wire loads that its extraction now carries),
schematic lane and RTL on the model, 32 minutes
wall and 79 CPU minutes in ngspice. Trained codes h1 31, hp 21, lp 38, ioff 58, mon_off 32
(zero 32.00), mon_dly 32; offset DAC step 3.49 mV from the monitor's block run.
The transistor eye at the trained codes, with the h1 term removed, is 114.0 mV.

=======  =======  ==============  ===========  ==================  =======================  ========================  =========
mon_dly  mon_off  threshold (mV)  guard (GHz)  PRBS7 at the demux  monitor bits after 0, 1  disagreements after 0, 1  model map
=======  =======  ==============  ===========  ==================  =======================  ========================  =========
24       19       -45.3           50           0 in 254            62, 64                   0, 14                     0 in 256
24       32       +0.0            50           0 in 254            62, 64                   0, 0                      0 in 256
24       45       +45.3           50           0 in 254            62, 64                   28, 0                     0 in 256
32       15       -59.3           50           0 in 254            62, 64                   15, 16                    0 in 256
32       32       +0.0            50           0 in 254            62, 64                   0, 0                      0 in 256
32       49       +59.3           50           0 in 254            62, 64                   17, 16                    0 in 256
40       19       -45.3           50           0 in 254            62, 64                   5, 0                      0 in 256
40       32       +0.0            50           0 in 254            62, 64                   0, 0                      0 in 256
40       44       +41.9           100          0 in 254            62, 64                   0, 0                      0 in 256
=======  =======  ==============  ===========  ==================  =======================  ========================  =========

The threshold column is (mon_off - zero) times the step. The figure below draws the model's map
(lines) and the lane runs (circles) against the threshold.

.. image:: plots/bist_typical.png

At the trained codes the transistor monitor agreed with the data at all 126 decisions in each
column, which also checks the bit mapping. At the model's outermost open codes it disagreed in 5
to 33 of 126 decisions: the transistor eye is about two codes narrower on each side than the
model's map (35 codes, 122.1 mV, against 114.0 mV at the data sampler in the trained run). In the
side columns the disagreements fall after one value of d[n-1] only. Eight codes (about 10 ps) off
the data phase the first postcursor at the monitor's phase differs from the h1 term that its tap
removes, so the eye splits by the previous bit, as the model's map shows in its steps. The run at
mon_dly 40, mon_off 44 stopped on the lane's 50 GHz guard 10.8 ns after the clock start and ran
again on the 100 GHz pair.

Lane bench comparison
---------------------

``signoff sim signoff/madir.toml lane`` at each corner on the same state, the summing node from its
extraction and every other block schematic, one ngspice thread a run. The scan ran beside the lane
transient and finished inside it.

=======  ==============  =========  ======  =======================  ====================
corner   transistor eye  quiet map  apart   noisy map, seeds 1 to 5  scan CPU (simulator)
=======  ==============  =========  ======  =======================  ====================
typical  111.5 mV        122.1 mV   9.4 %   94.2 to 101.1 mV         51 s
slow     96.0 mV         106.1 mV   10.6 %  78.7 to 89.0 mV          42 s
fast     116.8 mV        119.9 mV   2.6 %   98.7 to 102.2 mV         47 s
=======  ==============  =========  ======  =======================  ====================
