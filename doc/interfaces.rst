Block interfaces
================

This note fixes the levels, bias nets, clock phases and ports that the blocks in ``circuits/`` share.
Every block keeps to it, so each can be designed and benched alone and then dropped into ``lane``.

Supplies and levels
-------------------

The HBT circuits run on ``vcc`` (2.5 V) and the CMOS on ``vdd`` (1.2 V), each ±5 %, over 0 to 85 °C.
``vss`` is the common ground. No lv MOS device may see more than ``vdd`` across any pair of its terminals.

Every CML signal that passes between blocks is a resistor-loaded pair hanging from ``vcc``:

==================  ============================  =================================
signal class        high level / low level        swing
==================  ============================  =================================
CML data            vcc / vcc − 0.2 V             0.4 Vppd (at least 0.3 Vppd)
CML clock           vcc / vcc − 0.25 to 0.3 V     0.5 to 0.6 Vppd
sampler input       common mode vcc − 0.5 V       linear, about ±0.15 V differential
CMOS                vdd / vss                     rail to rail
==================  ============================  =================================

A block that needs a lower level, for example a clock pair under a data pair, makes it internally with
emitter followers. A CML input therefore accepts any common mode between vcc − 0.3 V and vcc.

Polarity: ``in_p − in_n`` at the sampler is positive when the light is high (a one), and every CML
data signal downstream keeps that sense, so ``out_p − out_n`` of the mux is positive for a one.

Bias nets
---------

The ``bias`` block holds its ``iref`` pin near vdd/6 and turns the current into it into three voltages.
Every bench of this project that holds the bias block, the lane among them, feeds the pin from 1.2 V
through a kit rppd of w = 1 µm, l = 78 µm, sized for 50 µA. The reference then tracks rppd over
process and temperature, and each swing and DAC step is a resistor ratio. A fixed 50 µA into the pin
moves the slow and fast figures.
Every block builds its currents from the three voltages with the unit devices below, scaled by ``m``
(or ``Nx`` with the emitter resistor divided by the same factor), so each current is a ratio of the
reference.

======  ============================================  ==========================================
net     unit device                                   unit current
======  ============================================  ==========================================
vbn     npn13G2 Nx=1, base on vbn, emitter through    100 µA (emitter drop about 0.15 V)
        rppd w=1u l=5.5u (about 1.5 kΩ) to vss
vgn     sg13_lv_nmos w=1u l=1u, gate on vgn,          5 µA
        source on vss
vcas    base of npn13G2 cascodes above lv devices     vcas ≈ 1.0 V, so the lv drain stays
                                                      near 0.2 V and below vdd
======  ============================================  ==========================================

A tail on vbn needs about 0.45 V from its collector to ``vss``.

Clock phases
------------

The bench's 8 GHz clock enters ``clock_rx`` and then ``data_delay``; its output ``ckd`` is the only
clock of the data path. Rising means ``ck_p − ck_n`` crossing zero upwards.

=================  ==========================================================================
consumer           timing
=================  ==========================================================================
sampler (even)     ck = ckd. The master latch tracks while ck is low and holds from ck rising.
                   The slave passes the held value while ck is high, so q changes just after
                   ck rising and stays for a whole 125 ps period.
sampler (odd)      ck = ckd inverted (ck_p and ck_n swapped). Decides one UI after the even one.
mux21              out follows lat_even while ckd is high and lat_odd while ckd is low, so each
                   decision reaches the IIR-DFE right after the edge that made it.
retimer            a single CML latch on ckd, transparent while ckd is high. It moves the odd
                   stream's changes from ckd falling to ckd rising, so both streams change on
                   the same edge before the demux.
divider            every ÷2 toggles on the falling edge of its input clock (ck4 on ckd falling,
                   ck2 on ck4 falling, ck1 on ck2 falling), so each clock edge sits mid-bit on
                   the outputs of the demux level above it.
demux12            samples d on both edges of ck. Both outputs change just after ck rising:
                   q0 holds the bit taken at ck falling (the earlier bit) and q1 the bit taken
                   at ck rising.
cml2cmos, tree     d1g changes just after ck1 rising (CML ck1 through its own cml2cmos), so the
                   tree samples d1g on ck1 falling.
=================  ==========================================================================

Ports
-----

Pins are listed in subcircuit order. Codes are CMOS levels; a DAC bit is 1 at ``vdd``.

============  ========================================================================================
block         subcircuit pins
============  ========================================================================================
input_esd     pd vcc vss
summing_node  pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioff vbn vcc vss
postamp       in_p in_n out_p out_n vbn vcc vss
sampler       in_p in_n ck_p ck_n fb_p fb_n lat_p lat_n q_p q_n ih1 vbn vcc vss
mux21         ine_p ine_n ino_p ino_n ck_p ck_n out_p out_n vbn vcc vss
iir_dfe       in_p in_n hp_p hp_n lp_p lp_n ihp vbn vcc vss
idac6         b0 b1 b2 b3 b4 b5 b6 out vgn vcas vdd vss (``b6`` tied low for a 6-bit code;
              parameter ``unit`` is the LSB in vgn units)
idac6_lv      b0 b1 b2 b3 b4 b5 b6 sum vgn vdd vss (idac6 without its npn cascode; the LP DAC,
              whose cascode is the LP pair)
clock_rx      ckin_p ckin_n ck_p ck_n vbn vcc vss
data_delay    ckin_p ckin_n ck_p ck_n vbn vdd vcc vss
divider       ck_p ck_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd vcc vss
retimer       d_p d_n ck_p ck_n q_p q_n vbn vcc vss
demux12       d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n vbn vcc vss
demux         ine_p ine_n ino_p ino_n ck_p ck_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n
              d0_p d0_n ... d15_p d15_n vbn vcc vss (level above retimer and demux12)
cml2cmos      in_p in_n out vbn vcc vdd vss
tree          d ck1 ck500 ck250 q0 q1 q2 q3 vdd vss
tree_clock    ck1 ck500 ck250 ck125 vdd vss
bias          iref vbn vgn vcas vcc vdd vss
monitor_slicer in_p in_n ck_p ck_n fb_p fb_n q_p q_n ioffs_p ioffs_n ih1 vbn vcc vss
offset_dac    code_0 code_1 code_2 code_3 code_4 code_5 out_p out_n vgn vcas vdd vss
scan_delay    ckin_p ckin_n ck_p ck_n code_0 code_1 code_2 code_3 code_4 code_5 vbn vdd vcc vss
mon_capture   q_p q_n cks_p cks_n ck1_p ck1_n mon_p mon_n vbn vcc vss
lane_core     the lane up to the 16 cml2cmos outputs: lane's pins less d250, ck250 and ck125,
              with ck1c (the CMOS ck1) and mon last; the lane benches simulate this level
lane          see the README
============  ========================================================================================

``ioff``, ``ihp`` and ``ih1`` are current sinks fed by an ``idac6`` output, and ``ilp`` by the
``idac6_lv`` switches directly.

Wire loads and parasitics
-------------------------

Each block carries its own estimated wire loads as capacitors named ``cw_*`` on the nets that leave
it or cross it, and every MOS device has its junction areas and perimeters. The summing node is
drawn, so it has none, and every bench that holds it simulates its extraction. Its replica input
``rep_in`` takes its own ``input_esd`` at lane level, beside the TIA's, because the sign-off does not
extract the kit's ESD devices. The monitor slicer is a real load
on the post-amplifier output and on the odd sampler's master latch; ``cw_mon*`` capacitors stand
only for the route to it.

Monitor path
------------

The monitor slicer samples the post-amplifier output on the scan-delayed clock ``cks``, which
``scan_delay`` takes from clock_rx ahead of data_delay, so a mid scan code meets the data phase. Its
summer and h1 pair follow the data sampler's, its h1 pair hears the odd sampler's master latch as the
even sampler's does, and a third ``idac6`` on the h1 code feeds its tap. The offset DAC's outputs are
crossed at the monitor, so the monitor's threshold rises with mon_off: ``mon`` is 1 when the input
lies above (mon_off − 32) times the step, less the monitor's own offset. mon_capture holds each
monitor decision for 250 ps on a divide-by-2 of ``cks`` and takes one a ns on ck1; a cml2cmos makes
``mon`` for the logic, which keeps one decision a word at a fixed bit.

These rules come from the design review (C1 to C5):

- The monitor uses the sampler's summer, degeneration and h1 pair. Both input-referred h1 steps are
  measured at each corner by the model bench (``h1_step_mv``, ``monitor_h1_step_mv``).
- mon_capture's divide-by-2 start state is open (C1).
- mon is captured once per word beside the tree; its bit index in the 128-bit word is the logic's
  ``mon_bit`` register.
- The sequencer runs OFFSET again after TRIM, about the trimmed monitor zero.
- During the eye scan the monitor's h1 stays on, since the lane has no switch for it, and the map is
  counted for each value of d[n−1].
