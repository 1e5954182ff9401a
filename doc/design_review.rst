Design review
=============

The plan was reviewed before any circuit existed, by hand calculation and worked cases, and again
later by reading the plan against the specification. Each row below is a fault that a concrete case
showed, with its fix and the test or run that covers it. Rows marked open are not covered yet and
stand in ``signoff/pending``.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 4 GHz HBT demux stage at a 2.4 V common mode drives a CMOS stage on 1.14 V. Its pair sits in
       triode and the thin gate oxide sees twice its rating.
     - high
     - The whole 1:8 demux, the dividers and the monitor capture are HBT CML on vcc. The domains
       cross once, at 1 Gb/s, in ``cml2cmos``. DAC outputs into HBT nodes have an npn13G2 cascode.
     - ``lane.lv_vmax_v`` (worst voltage across any lv device over the lane run)
   * - R2
     - With data_delay on the sampler clock alone, the mux select and the dividers run ahead of the
       latches by the line's insertion delay, which moves about 0.77 UI over corners. The mux then
       passes a transparent latch for part of every UI and the HP coupler turns the glitch into a
       data-dependent tail.
     - high
     - ``data_delay`` sits ahead of the branch to the samplers, the mux select, the retimer and the
       divider. The scan delay takes the undelayed clock.
     - ``model.mux_skew_ps`` and ``lane.mux_skew_ps``; residual ISI row (open)
   * - R3
     - Without a DC term the model's ones density does not depend on ioff, so the trained code ends at
       a rail and the 29.6 µA mean leaves about 148 mV of offset at the sampler.
     - high
     - The model carries Z_dc·(I_mean − ioff·I_lsb), measured per code on transistors.
     - ``tests/test_model.py`` (ioff within 1 LSB of the balance point from both sides); the lane
       bench fails when ioff ends at a rail; the too-much-light logic case is open
   * - R4
     - Holding the dividers in reset also stops the word clock that the sequencer needs to release
       it, so the slice hangs with no flag.
     - high
     - ``rst_div`` is a request. A self-timed pulse of a fixed number of ck8 cycles resets the
       dividers and releases on a ck8 edge.
     - ``benches/divider.sp`` on transistors: clocks resume and keep their phase after each request
   * - R5
     - A monitor slicer without an h1 tap sees h1·d[n−1] uncancelled, so sign-sign LMS drives the h1
       code to full scale and the BIST eye shrinks.
     - high
     - The monitor copies the sampler's summer and h1 pair, fed from the opposite master latch.
     - ``adaptation_settle`` on the model at each corner (model bench); the model bench prints both
       input-referred h1 steps (``h1_step_mv``, ``monitor_h1_step_mv``); the BIST agreement row is open
   * - R6
     - With iref = (V − V_BE)/R the offset DAC step moves 14 % at slow, and no step satisfies both
       the 4 mV step and the ±100 mV range over corners.
     - high
     - The bias block servoes its iref pin to a fixed voltage, so every current is V/R and every
       swing a resistor ratio.
     - ``benches/bias.sp`` at the three corners; ``offset_dac_step`` and ``offset_dac_range`` at 0 and
       85 °C at every corner (``benches/dac.sp``)
   * - R7
     - One CML stage at 8 GHz saturates below 31 ps of delay, so 140 ps of scan range in 4 mW is out
       of reach.
     - medium
     - Aim for 90 to 100 ps at typical with progressive unit loads, up to 5 mW per line.
     - ``scan_delay_step``, ``scan_delay_range`` and ``scan_delay_monotonic`` at slow and fast
       (``benches/delay.sp``, which also prints the swing at full code)
   * - R8
     - The replica input had about 35 fF against 280 fF at the TIA, so the replica half of the
       pseudo-differential injection rang near 18 GHz and added most of h0 to h1.
     - medium
     - A 250 fF cap_cmim dummy with matching ESD on the replica input.
     - ``model.h1_code`` stays inside its range at each corner
   * - R9
     - PRBS7 has 64 ones in 127, so a 50 % ones bisection on ioff walks to the inner edge of the one
       level and leaves up to 33 mV of offset.
     - medium
     - ioff balances the upper and lower data levels that the monitor finds.
     - ``lane.eye_centre_mv``; the logic bench's ``training_frontend_offset`` case (ioff within 1 LSB
       of the eye centre with a 15 mV front-end offset)
   * - R10
     - The lane bench repeats the model bench's characterisation, so a CI run takes 140 to 190 CPU
       minutes against a budget of 100.
     - medium
     - Budget 160 CPU minutes. Faults aim at short benches, never at lane rows.
     - ``.ci/run`` prints its wall and CPU time
   * - R11
     - Level shifters, tree clocks and a full-rate HBT demux put the energy at 7.2 to 7.8 pJ/b.
     - medium
     - CML tails scale with rate (0.6, 0.3 and 0.2 mA at 4, 2 and 1 GHz).
     - ``lane.energy_pj_per_bit`` with ``lane.power_vcc_mw`` and ``lane.power_vdd_mw``

Faults found after the first lane's blocks existed
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - A BIST margin map on the transistor lane needs every PRBS7 pattern at each of 64 monitor
       codes, about 36 CPU hours a corner, and each code change disturbs the bias.
     - high
     - CI draws the map with the logic's eye scan on the corner's model, whose monitor terms are
       measured on transistors in the same run; ``make bist`` draws a coarse transistor map at one
       corner outside CI.
     - ``bist_eye_agreement`` at three corners (9.4, 10.6 and 2.6 % in the CI run on e3cb208) and
       the ``make bist`` map at typical beside the model's (``doc/bist.rst``). The monitor's h1 stays
       on as the logic runs it and the map is counted for each value of d[n−1]
   * - R13
     - The block benches sum to 115 mW before the monitor path (8.2 pJ/b with it), and the demux
       alone measures 46 mW against a budget that allowed one latch tail per cell.
     - high
     - Demux budget 20 mW with tails sized for each stage's load and half period at slow; the lane
       at typical, monitor and tree included, is held to about 120 mW from its own supplies.
     - ``lane.energy_pj_per_bit`` with the power of each supply and the tree; the demux resizing is
       open
   * - R14
     - Fitting the model and closing slow and fast on an untracked TIA (2.15 GHz at slow, 3.29 GHz
       at fast) would reopen every corner row once the bandwidth is made to track.
     - medium
     - Bandwidth tracking comes first in the corners work, on the schematic at three corners.
     - ``benches/frontend.sp`` at the three corners (2.73, 2.60 and 2.80 GHz), held by the project row
       ``tia_bandwidth_schematic``
   * - R15
     - The replica input's ESD sat inside the summing node, and the sign-off's extraction does not
       take IHP ESD devices, so DRC, LVS and extraction could not all come from one run.
     - medium
     - The replica's ``input_esd`` moves to lane level on a ``rep_in`` port; the drawn cell holds
       only HBTs, rppd, rsil and cap_cmim.
     - ``xesd_rep`` in ``circuits/lane.sp``; DRC, the LVS match and the extraction of the summing
       node in ``signoff/summing_node.toml``
   * - R16
     - Benches share no results, so a fault meant to move a model row had no row that could show it.
     - medium
     - The fault names ``adaptation_settle``: a circuit slip in a block that the model is
       characterised from, so training no longer settles.
     - ``tests/faults/iir_lp_crossed.patch`` with ``fails = "spec:adaptation_settle"``
   * - R17
     - The five code DACs put 425 pF of gate on vgn, which the reference servo's few microamperes
       charged in microseconds. In a power-up of the lane vgn was 0.02 V after 60 ns and every HBT
       tail ran near twice its current.
     - high
     - One 1 µm² device a whole DAC unit and a narrow, long device for fractional LSBs (about
       290 µm² on vgn), a 100 µA servo output stage, and a start-up device on vgn.
     - ``lane.bias_settle_ns`` from the lane's own power-up at each corner (28, 34 and 21 ns at
       typical, slow and fast in the CI run)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The monitor's divide-by-2 has no reset, so its 250 ps hold window can start in either state
       and ck1 then captures on the changeover half of the time.
     - high
     - The monitor's divide-by-2 is reset by the same self-timed pulse as the data dividers, with the
       scan code at mid code during release. Both start states are simulated.
     - open: ``mon_capture`` is built without the reset; its start state is not yet simulated both ways
   * - C2
     - OFFSET runs before TRIM, so a 25 mV raw monitor offset is left in ioff and the data sits off
       centre at the data slicers.
     - high
     - OFFSET runs again after TRIM, about the trimmed monitor zero. A logic-bench case with 25 mV of
       monitor offset checks the centring.
     - the logic bench's ``training_monitor_offset`` case
   * - C3
     - The monitor and data summers may differ in transconductance, so one mirrored h1 current
       cancels a different tap in each.
     - high
     - The monitor uses the sampler's summer, degeneration and h1 pair unchanged. Both input-referred
       h1 steps are measured at each corner, and the lane bench fails if they differ.
     - the project row ``monitor_h1_match``: the two steps within 5 % at each corner (model bench). The
       monitor keeps its own 352 Ω degeneration, because the offset DAC's step is set by it, and
       matches the step by its tap point on the load
   * - C4
     - mon changes every 1 ns but the logic reads it once per 8 ns word, with no agreed bit and a clock
       path that moves 0.7 ns over corners.
     - high
     - mon is captured once per word beside the tree, held for a whole ck125 period, and its bit
       index in the 128-bit word is defined and constrained.
     - open: the logic keeps one monitor decision a word at its ``mon_bit`` register; the constraint
       waits for the logic's flow
   * - C5
     - The monitor's h1 tap is valid only near the data sampling edge, so off-centre columns of the
       eye scan see a wrong or unsettled tap.
     - medium
     - During the eye scan the monitor's h1 current is switched off, the map is counted for each
       value of d[n−1] and shifted by h1 in logic, and off-centre columns are checked on transistors.
     - ``bist_eye_agreement`` at three corners (9.4, 10.6 and 2.6 % in the CI run on e3cb208) and
       the ``make bist`` map at typical beside the model's (``doc/bist.rst``). The monitor's h1 stays
       on as the logic runs it and the map is counted for each value of d[n−1]

Faults of the third review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The data clock path was 333 ps long at typical, 317 ps of it in ``data_delay``, and grew from
       326 ps at 0 °C with high supplies to 352 ps at 85 °C with low ones, while the front end's
       group delay moved 12 ps. The sampling instant slid about 14 ps against the data, more than the
       12 ps pass window at slow. Each corner's light was aligned to its own clock, so no row saw it.
     - high
     - ``data_delay`` keeps only what the scan line's own insertion leaves: a copy of its seven-stage
       chain and mixer held at mid code. The clock path reads 80 to 109 ps at the four crossings of
       temperature and supply. ``make phase`` holds the phase and codes found at one end of
       temperature and supply at the other end. The lane's own phase training is open.
     - ``make phase`` (0 errors in 254 bits in all four cases, recorded with the lane's eyes in the
       ``doc/phase.rst``); the crossed-corner clock runs
   * - R19
     - The TIA input, the LP pair and the LP DAC's npn cascode shared about 0.53 V, and the LP base
       was a fraction of vcc. At typical process, 85 °C and 2.625 V the pair sat at V_CE 0.02 V with
       its collector junction 0.68 V forward on the TIA input. The TIA bandwidth read 3.15 GHz and the
       LP transfer fell from 0.124 to 0.067. The delay lines' logic supply, a follower from a vcc
       divider, reached 1.33 V there, over vdd.
     - high
     - The LP base sits on the mid point of the LP filter's shunt, held at 1.3 Vbe by a Vbe
       multiplier that sinks both series legs, so the base stays about 0.24 V above the TIA input at
       any temperature and vcc. The LP DAC has no cascode of its own (``idac6_lv``), because the LP
       pair is its cascode, and its switches sit near 0.3 V. The scan and data delay lines take vdd
       for their decode and tail switches. In hand runs of ``benches/frontend_ac.sp`` at typical
       process, 85 °C and high supplies the pair holds V_CE 0.43 V, the bandwidth reads 2.76 GHz and
       the LP transfer 0.100.
     - ``lp_pair_headroom``, ``lp_feedback_sign_other_supply``, ``lp_gain_supply_change`` and the two
       ``tia_bandwidth_other_supply`` rows (``frontend_ac`` at each corner and at the other end of
       both supplies); ``lv_other_supply`` (a delay segment at the other end). The power-up bench
       ``benches/frontend.sp`` is not run at the other end, and h0 has no figure there
   * - R20
     - The vbn servo's amplifier tail and follower sink took their gates from ``vgn``, which exists
       only once vdd is up. With vcc at 2.5 V and vdd at zero, vbn rose to 1.66 V and ten unit tails
       drew 5.49 mA against 1.01 mA.
     - high
     - Until ``vgn`` draws the servo's reference leg, that leg's collector sits at vcc and drives a
       follower that shorts the vbn loop's pole capacitor, so vbn stays low without vdd.
     - ``benches/sequence.sp``: the bias and its lumped lane load powered up with vdd 1 µs after vcc
       and the reverse; ``supply_sequence_peak`` and ``vbn_without_vdd`` (CI on 9af4dc3: peak 1.07
       to 1.12 times the settled vcc current, vbn 0.24 to 0.33 V without vdd)
   * - R23
     - A clock whose half periods spread by 0.70 ps rms at the pins left ``data_delay`` with 3.33 ps,
       and 1.41 ps with 6.95 ps. With more input jitter the data clock lost 8 of 224 edges in 10 ns.
       Every bench drove an ideal clock.
     - high
     - The short clock path of R18, with the delay stage written once. The jitter bench drives a
       seeded clock with Gaussian edge noise at 0.25, 0.5 and 1 ps rms of half-period spread and
       counts the edges at the data clock and at the scan clock.
     - ``data_clock_jitter_gain``, ``scan_clock_jitter_gain`` (at most 1.2), ``data_clock_edges`` and
       ``scan_clock_edges`` (none lost) at every corner (CI on 9af4dc3: worst gains 1.16 and 1.09 at
       slow)
   * - R21
     - The model and lane benches of a corner shared their block runs through a cache under
       ``build/``, keyed on the netlist, the header and the scripts. A change that the key missed (a
       bench deck, an environment setting) would then be judged on an earlier run, and on a working
       copy the cache outlived the checkout.
     - medium
     - The cache is gone. Each bench makes its own block runs from the corner's header and netlist,
       and the runs were made cheaper: levels held at a 50 ps step after a guarded supply ramp, the
       step guard in place of a breakpoint grid, one clocked decision run whose mux21 output the
       injection runs replay into a front end with no clock path, and the lane bench's independent
       runs two at a time, over power-ups guarded at about 28 ps, each run holding one of as many
       machine-wide slots as there are cores. The clean-clone CI on 7157adb took 18.9 minutes and
       113 CPU minutes, against an aim of 30 and 160.
     - each bench's log prints its own block-run CPU; nothing is written under ``build/`` outside a
       bench's own run folder
   * - R22
     - The circuit fault meant to move a model row named ``lp_feedback_sign``, a row of the
       ``frontend_ac`` block bench, while this table named ``adaptation_settle``.
     - medium
     - The crossed LP series resistors carry two fault entries, one on ``lp_feedback_sign`` and one
       on ``adaptation_settle``, which the model bench must miss at every corner.
     - the ``[[fault]]`` entries of ``signoff/madir.toml``

Faults of the fourth review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - The lane bench did about 46 CPU minutes of serial work against its 60-minute limit. Its block
       runs ran one after another, the DC-holding runs took a 5 ps step, the clocked runs a 2 ps
       breakpoint grid, and every clocked run paid a 45 ns power-up, because the bias settled in up
       to 41 ns. With signoff giving each bench one core, a clean-clone CI timed out at every corner.
     - high
     - Runs without a clock path take 50 ps steps after the supply ramp and read where the bias has
       settled. Clocked runs use the step guard and KLU. The bias brings vgn and vcas up before vbn
       and holds vbn low until then. Every clocked run starts its clock from one constant
       (``lane.CLOCK_START``), which stays at 45 ns because the HBTs' own heating settles with a
       time constant near 6 ns, and the wait costs only 50 ps steps. The scan delay is read at the
       two codes the model needs. The lane bench's block runs go two at a time and the model
       bench's one at a time, the lane, model and logic benches run niced, so the delay bench's
       seven segments, side by side, take the cores first, the jitter runs are queued before the
       small decks, and the lane transient takes a 50 GHz guard. Every power-up
       takes one 5 GHz guard pair (about 28 ps) in place of a 2.5 ps one over the supply ramp, and
       the noise run's operating point goes to gmin stepping at once. The tree's power run goes
       with the lane at typical only, where the energy row stands. Every ngspice run takes one of as
       many machine-wide slots as there are cores, so a CI never holds more runs than cores: with
       about thirty runs on eight cores each run's CPU had grown about 2.2 times. In the CI on
       7157adb the lane bench took 8.6 to 10.1 minutes, the model bench 3.4 to 10.9, the delay bench
       6.3 and 8.0, the tree bench 4.5 to 7.2 and the jitter bench 1.9 to 2.3, each inside half its
       limit. The bias settles in 16.6 ns at typical, against an aim of 10 ns (open).
     - ``.ci/run`` prints its wall and CPU time; each bench's log prints every run's CPU; the lane
       bench prints ``bias_settle_ns`` and ``vbn_overshoot_mv``
   * - R25
     - The front end's pulse was read against one baseline sample 0.2 ns before the bit, while the
       sampler input still drifted by about −0.03 to −0.05 mV a UI after the light stepped from its
       mean to the zero level, so cursors 5 to 12 were mostly drift.
     - medium
     - The pulse is half the difference of two runs with the same light step, with and without the
       one. A long step gives the slow heating tail's amplitude and time constant (about 5 mV and
       6 ns at the sampler input). The tail is printed but not yet a term of the model (open).
     - the model and lane benches print ``pulse_drift_uv_per_ui``, ``heating_tail_mv`` and
       ``heating_tail_ns``; ``test_pulse_difference_removes_a_drifting_baseline``
   * - R26
     - Without shared results and with a fault on a model row, one CI run makes the block runs nine
       times, and the model-row fault's three model benches run after every other check.
     - medium
     - The model bench's chain (its decision run, an injection run, the noise runs and training)
       stays near 5.5 minutes. In the CI on 7157adb the fault's three model benches took 5.3
       minutes, and the faults added 5.4 minutes at the end and were each caught, the model-row
       fault at every corner. The fault names ``adaptation_settle`` only, never a lane row.
     - ``.ci/run`` prints its CPU; the CI table of the README lists each bench's CPU at each corner
       and the faults'

Faults of the fifth review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - The TIA's and the replica's emitter resistors were rppd w=8u l=0.4u, under the kit's least
       rppd length of 0.5 µm. The pcell redraws such a device at 0.5 µm without a word, 25 Ω
       against 21.7 Ω, which took the bandwidth at slow process and 0 °C from 2.47 to 2.38 GHz.
     - medium
     - Both resistors are rppd w=9.2u l=0.5u, the same 21.7 Ω.
     - ``tests/test_kit_sizes.py`` holds every rppd, rsil and cap_cmim in ``circuits/`` at or above
       the minima of the kit's technology file; DRC and ``tia_bandwidth`` on the extraction in
       ``signoff/summing_node.toml`` (2.605, 2.521 and 2.672 GHz in the CI run on e3cb208)
   * - R28
     - The BIST map on the model carried the model's noise and jitter while the transistor eye it
       is compared with has none, so the comparison passed by two errors cancelling and failed on
       a seed (14 to 20 % off at fast in an emulation of the eye scan).
     - medium
     - The compared map is drawn with the model's noise and jitter off, every PRBS7 pattern counted
       twice a point; the noisy map is printed beside it as its lowest and highest height over five
       seeds.
     - ``bist_eye_agreement`` at three corners with ``bist_eye_noisy_min_mv`` and
       ``bist_eye_noisy_max_mv`` (9.4, 10.6 and 2.6 % apart, noisy maps 94 to 101, 79 to 89 and 99
       to 102 mV in the CI run on e3cb208); ``tests/test_bist.py``
   * - R29
     - The CI had no room for the flow, the drawn block and the BIST. The delay bench alone cost
       21 and 22 CPU minutes at slow and fast, because every scan code was held 2.3 ns and more
       for a phase that still moved 1.9 ns after a change.
     - medium
     - The slow tail was the bench's lightly loaded bias ringing from the power-up and the
       weight-line filters, not the HBTs' heating: the decode drives the tail switches directly,
       the deck carries the lane's bias load, and a code is held 1 ns (2 ns where a mixer vector
       goes idle or wakes), in two segments. The flow's detailed routing fell from 46 to about 14
       CPU minutes once the global router moved the long wires off Metal2. The analog
       configuration costs about a minute.
     - ``.ci/run`` prints its wall and CPU (34.3 minutes and 136 CPU minutes in the CI run on
       e3cb208, every bench inside half its minutes, the delay bench 265 and 334 CPU s, the flow
       1846 CPU s); the README's CI table; the delay bench's log prints the carry from 31 to 32
       read as if held 0.5 to 4 ns
   * - R30
     - The interfaces note named a 50 µA reference, but the benches feed iref from 1.2 V through an
       rppd, and a fixed 50 µA moves the slow and fast figures.
     - medium
     - The note and the datasheet name the source.
     - ``tests/test_datasheet.py``
