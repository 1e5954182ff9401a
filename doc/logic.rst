Lane logic
==========

The logic in ``rtl/`` (top ``madir_logic``) runs on the 125 MHz word clock ck125. Its input half runs
on the 250 MHz tree clock ck250, of which ck125 is a synchronous divide. It builds the 128-bit word,
checks PRBS7, trains the lane and scans its eye, and drives the lane's static codes h1, hp, lp, ioff,
mon_off and mon_dly and the divider's reset request rst_div.

Modules
-------

=================  ==================================================================================
module             function
=================  ==================================================================================
madir_logic        top: reset synchronisers, the engine that owns mon_off, registered code outputs
reset_sync         reset asserted at once and released on a clock edge, one for each clock
gearbox            undoes the tree's line order (d250[4i+j] holds bit 16j+i) and pairs two 64-bit
                   beats into ``word``; the ck125 phase is sampled on ck250's falling edge
prbs7_generator    x^7 + x^6 + 1, 128 bits a word clock, for loopback
prbs7_checker      self-synchronising, so it locks at any word alignment; counts errors per word and
                   in total. An all-zero or all-one word counts 128 errors, since a stuck stream
                   would otherwise pass a self-synchronising check
monitor_sample     pairs each monitor decision with d[n] to d[n−7] at bit ``mon_bit`` of the word,
                   and with the threshold that was in force ``mon_delay`` word clocks earlier
sequencer          the training states below, a time-out on every waiting state, the settle count
calibration        SIGNAL, OFFSET and TRIM
lms                sign-sign LMS on h1, hp, lp, dLev and ioff, codes held to 0 to 63 (ioff 0 to 127)
code_settle        one code's span over a block, with a rail check
eye_scan           steps mon_off and mon_dly over a grid, counts monitor against data
                   disagreements and samples, split by d[n−1]
registers          APB-style block, 8-bit address, 32-bit data
=================  ==================================================================================

Training
--------

The sequencer runs RESET, DIVIDER, SIGNAL, OFFSET, TRIM, OFFSET again, ADAPT, LOCK and READY. Every
waiting state has its own time-out, and any time-out ends in FAIL with a sticky cause code.

- DIVIDER requests the divider's self-timed reset pulse and waits for the word clock to resume.
- SIGNAL turns the feedback taps off and sets ioff to zero, then needs the monitor, 8 codes above its
  zero, to see ones. With the taps on, random decisions in the dark would feed back as a signal. A
  dark input therefore times out here and flags.
- OFFSET centres ioff between the upper and lower data levels that the monitor finds, rather than
  at 50 % ones, which PRBS7 cannot give inside an open eye. Too much light drives ioff to full scale
  and OFFSET times out.
- TRIM walks ioff up and down until the PRBS checker sees errors, which finds the data slicer's two
  edges in half codes, and sets the monitor zero midway between them to a quarter code. The zero
  keeps two fraction bits and is applied by dithering between adjacent codes. OFFSET then runs again
  about the trimmed zero.
- ADAPT runs sign-sign LMS with the monitor at ±dLev as the error slicer. ioff is adapted as well,
  because a monitor sample carries little information before equalisation, and it leaves ADAPT as its
  rounded mean over the last block. READY needs every code to stay inside a small window, off the
  rails, for a set number of blocks. A code at a rail is never settled.
  h1 is updated on d[n−1]. Each injection path reaches several cursors, so the hp and lp updates use
  the sign of the decided bits d[n−1] to d[n−4] weighted like that path's cursors. The reset weights
  follow the paths' cursors at typical and hold at slow and fast. A single regressor bit is not
  enough: at fast the HP path lands mostly on d[n−1] and lifts d[n−2], so an update on d[n−2] alone
  drove hp to its rail.
- LOCK needs zero PRBS errors over a window, then READY is asserted.

The settle count runs from the start of ADAPT to READY. Its least value is set by the settle rule
(five blocks of 512 word clocks and the LOCK window of 256), 2819 word clocks.

Registers
---------

=======  =============  ======  =====================================================================
address  name           access  fields (reset value)
=======  =============  ======  =====================================================================
0x00     CONTROL        RW      [0] enable (0), [1] scan_start, [2] scan_ack, [3] error_clear (these
                                three clear themselves), [4] prbs_loopback
0x04     STATUS         RO      [3:0] state (0 RESET to 7 READY, 8 FAIL), [7:4] fail cause, [8] ready,
                                [9] fail, [10] aligned, [11] prbs_locked, [12] trimmed,
                                [13] scan_busy, [14] scan_valid, [15] scan_finished
0x08     CODES          RW      [5:0] h1 (24), [13:8] hp (16), [21:16] lp (16), [30:24] ioff (64)
0x0C     MONITOR        RW      [7:0] mon_zero in quarter codes (128), [13:8] dlev (16),
                                [21:16] mon_dly at the data phase (32)
0x10     SAMPLE         RW      [6:0] mon_bit (64), [10:8] mon_delay (1), [13:12] dwell_log2 (0)
0x14     STEP           RW      LMS steps as 2^−n codes an update for h1, hp, lp and dlev (4 each)
0x18     SETTLE         RW      [3:0] block_log2 (9), [7:4] window (3), [15:8] blocks (4),
                                [19:16] lock_window_log2 (8)
0x1C     SIGNAL_OFFSET  RW      [5:0] signal_level (8), [15:8] signal_min (64 in 256 words),
                                [18:16] decimation_log2 (4), [23:20] deadband (0)
0x20     CAL_SETTLE     RW      [3:0] block_log2 (8), [7:4] window (3), [15:8] blocks (4),
                                [23:16] settle_words (16)
0x24     EDGE           RW      [3:0] edge_window_log2 (6), [15:8] edge_errors (16)
0x28     TIMEOUT0       RW      divider (2), signal (8), offset (32), trim (48), in units of 128
                                word clocks
0x2C     TIMEOUT1       RW      adapt (156), lock (8), in units of 128 word clocks
0x30     SCAN_OFFSET    RW      start, stop, step, [27:24] points_log2 (7)
0x34     SCAN_DELAY     RW      start, stop, step (32, 32, 1)
0x38     SCAN_POINT     RO      mon_off and mon_dly of the present result
0x3C     SCAN_ERRORS    RO      [15:0] disagreements after d[n−1] = 0, [31:16] after d[n−1] = 1
0x40     SCAN_SAMPLES   RO      sample counts, split the same way
0x44     PRBS_ERRORS    RO      32-bit saturating total
0x48     SETTLE_COUNT   RO      word clocks from the start of ADAPT to READY
0x4C     EDGES          RO      TRIM's low and high edges, in half codes
0x50     ADAPT_OFFSET   RW      [3:0] ioff step (5), [8] track_ioff (1)
0x54     REGRESSOR      RW      signed 4-bit weights of d[n−1] to d[n−4], hp in [15:0] (7, 0, −5, −2),
                                lp in [31:16] (0, 7, 6, 2)
=======  =============  ======  =====================================================================

An access to an unmapped address sets ``pslverr``; ``pready`` is always high.

Testbench
---------

``tests/logic/test_logic.py`` runs the RTL in Icarus under cocotb and closes its loops around the
bit-by-bit model (``madir.model.LaneModel``) with the typical parameter set in
``tests/cases/model_typical.json``. The harness feeds the model's decided bits to ``d250`` in 64-bit
beats with a fixed rotation standing for the demux phase, feeds the monitor decision at bit
``mon_bit`` of each word, passes the RTL's codes back to the model every word clock, and stops both
clocks for three word periods after each rst_div request, as the divider's reset pulse does. Sent
data is PRBS7.

=======================  ==========================================================================
test                     checks
=======================  ==========================================================================
reset_outputs_known      no output bit is X or Z during or after reset
registers_read_back      two patterns on every writable field, pslverr on an unmapped address
checker_any_alignment    zero errors at five rotations, one wrong bit a word counted, loopback
training_typical         READY within 20,000 word clocks, zero PRBS errors over 1024 words after
                         READY, and an eye map open near mid codes and closed at codes 0 and 63
training_frontend_offset a known front-end offset of 15 mV: ioff within 1 LSB of the eye centre
training_monitor_offset  a 25 mV monitor offset: the trimmed zero within a code, OFFSET run again
too_much_light           three times the mean photocurrent: ioff at full scale, FAIL in OFFSET
dark_input               no light: FAIL with the SIGNAL cause, and the cause stays
=======================  ==========================================================================

``python3 -m madir.logic_bench`` runs every test and prints ``failures``, ``dark_timeout_flag``,
``reset_unknown_outputs`` and ``settle_word_clocks``. ``madir.training.train`` runs the same harness
against a corner's parameter set until READY and returns the codes; the model and lane benches call
it at each corner.
