Crossed corners
===============

The locked corners pair slow devices with low supply and heat, and fast devices with high supply and
cold. We also run each block's shortest bench, outside CI, where the specification's ranges cross:

======================  =====  =================  ===========  ==========  ======
corner                  MOS    resistors, caps    HBT          vdd, vcc    temp
======================  =====  =================  ===========  ==========  ======
slow_cold               ss     wcs                wcs          1.14, 2.375  0 °C
fast_hot_low            ff     bcs                bcs          1.14, 2.375  85 °C
slow_bcs_passives       ss     bcs                wcs          1.14, 2.375  85 °C
fast_wcs_passives       ff     wcs                bcs          1.26, 2.625  0 °C
======================  =====  =================  ===========  ==========  ======

``python3 -m madir.crossed [--bench NAME,...] [CORNER ...]`` runs them one ngspice at a time into
``build/crossed/`` and prints one line a bench and corner.

Results
-------

Run on the circuits of this commit for the bias, the code and offset DACs, the divider, the monitor
trim and the tree (schematic, one ngspice thread, 24 runs). The trim bench ran as one sample
without mismatch.

==================  ============================  =====================  =====================  =====================
bench               slow_cold                     fast_hot_low           slow_bcs_passives      fast_wcs_passives
==================  ============================  =====================  =====================  =====================
bias: iref, pin     45.5 µA, 0.198 V              54.8 µA, 0.197 V       54.7 µA, 0.200 V       44.8 µA, 0.215 V
bias: unit tail     88.3 µA                       108.5 µA               106.7 µA               89.3 µA
idac: h1 DNL        0.10 LSB                      0.59 LSB               0.26 LSB               0.18 LSB
idac: ioff DNL      0.06 LSB                      0.33 LSB               0.10 LSB               0.09 LSB
divider             resumes, 0.04 ps              resumes, 0.03 ps       resumes, 0.02 ps       resumes, 0.05 ps
offset DAC step     3.55 mV, ±110 mV              3.63 mV, ±113 mV       3.56 mV, ±110 mV       3.56 mV, ±111 mV
monitor trim        1.3 mV                        1.3 mV                 1.1 mV                 1.3 mV
tree PRBS7          0 in 2176 bits                0 in 2176 bits         0 in 2176 bits         0 in 2176 bits
==================  ============================  =====================  =====================  =====================

Every block run here works at every crossing. The one figure that moves is the code DAC's DNL at
fast and hot with low supply: the h1 DAC's smallest step falls to 0.41 LSB (0.59 LSB DNL), still
monotonic. Its cause has not been looked for yet. We keep it as a listed figure rather than a row,
since no row of the specification holds the code DACs' linearity.

Not run yet
-----------

The front end, the sampler and h1 benches, the clock and delay benches, the demux and the monitor
capture have not been run at the crossed corners. Their circuits changed in the same work, and the
CPU went to the lane at the locked corners. They stand in ``signoff/pending`` as ``crossed_corners``.
