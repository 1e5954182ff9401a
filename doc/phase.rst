Sampling phase held across temperature and supply
==================================================

The lane bench aligns the light to each corner's own data clock, so no CI row sees the sampling
instant drift against the data as the clock path and the front end move with temperature and
supply. ``make phase`` (``madir/phase.py``) holds that relation instead: at slow and at fast process
it measures the blocks and trains the logic on the model at one end of temperature and supply, then
runs the transistor lane at the other end with those codes, the light starting at the same time
against the same pin clock. The ends are 0 °C with vdd 1.26 V and vcc 2.625 V (``cold_high``) and
85 °C with vdd 1.14 V and vcc 2.375 V (``hot_low``); slow process at ``hot_low`` and fast at
``cold_high`` are the locked slow and fast corners.

Each case compares 254 PRBS7 bits at the 16 demux lines after a 32-bit preamble. That is a
functional check of the held phase and says nothing about the error rate. The eye is read at the
data sampler input with the h1 term removed, at the lane's own sampling instants and within half a
UI of them (the lane bench's measure), so an instant that slides towards an edge of the eye shows
as a lower height and a narrower width.

Run of 2026-12-23 on the schematic (the circuits of c1d3a41), one ngspice thread a run, the four
cases side by side on 8 cores and the last again alone on the 100 GHz guard (below):

==================================  =============  ==================  ======================  ===========================
case (process, found at, run at)    PRBS7          eye at the instant  codes h1, hp, lp, ioff  same corner, own phase (CI)
==================================  =============  ==================  ======================  ===========================
slow, cold_high, hot_low            0 in 254 bits  82.3 mV, 0.907 UI   43, 27, 50, 83          88.2 mV, 0.909 UI
slow, hot_low, cold_high            0 in 254 bits  92.0 mV, 0.916 UI   47, 29, 52, 79          not run
fast, hot_low, cold_high            0 in 254 bits  104.4 mV, 0.942 UI  31, 21, 28, 45          114.3 mV, 0.967 UI
fast, cold_high, hot_low (100 GHz)  0 in 254 bits  102.3 mV, 0.972 UI  27, 19, 25, 43          not run
==================================  =============  ==================  ======================  ===========================

mon_dly trained to 32 in every case, and mon_off to 32 but for 31 in the fast case found at
cold_high. The last column is the lane bench's own figure at that corner in the clean-clone CI on
c1d3a41, where the phase and the codes are found at the corner itself.

At fast process, hot and at low supply the lane transient on the lane's 50 GHz guard stopped
0.46 ns after the clock start with "Timestep too small" in a demux tail (the HBT temperature
limiter met NaN), the failure that a 25 GHz guard met at the locked fast corner
(``doc/failures.rst``, Lane), twice with the same codes. That case ran again on the block runs'
100 GHz guard, which its row names; the other three ran on the lane's 50 GHz guard.

In all four cases the held phase carried the PRBS pattern without an error, and the eye at the
sampling instant kept 0.91 to 0.97 UI of its half-UI window: the sampling instant did not slide to
an edge of the eye between the ends of temperature and supply. The eye heights at the locked
corners came out 5.9 mV (slow) and 9.9 mV (fast) under those with the corner's own phase and codes.
The lane's own phase training is not built.
