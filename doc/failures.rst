Design failures
===============

Each failure met while the lane was designed, with its cause and the fix that was kept. Block
benches are named by their file in ``benches/``.

Front end
---------

- **TIA at 1.72 GHz.** 56 Ω of emitter degeneration left an open-loop gain of about 9.5, too little
  for the 2.5 kΩ feedback resistor and 250 fF. Fix: 16 Ω, for a gain of about 16 (2.67 GHz at typical).
- **Post-amplifier gain 0.63 instead of 2.** 500 Ω Cherry-Hooper feedback is too small for the finite
  loop gain of small transistors. Fix: 800 and 930 Ω.
- **LP time constant matched to the TIA tail left 3 % residual ISI at a code near zero.** The injection
  enters the TIA input, so the TIA supplies the tail itself. Fix: a 17 ps LP time constant with 1/24
  differential attenuation, which needs a mid-range code and leaves 0.4 % in the fit.
- **HP coupler needed only 73 µA, a low code.** Fix: a 3 fF coupler and a 200 Ω driver load.
- **Singular matrix at the slow corner.** An rppd strap between the ioff and pd pins left a resistor
  node fed only by a current source. Fix: an rsil strap.
- **TIA bandwidth leaves its 2.4 to 3.0 GHz window at slow (2.15 GHz) and fast (3.29 GHz).** Taken
  one factor at a time, the HBT corner moved it −9/+10 % (almost all through the npn's emitter
  resistance), vcc −6/+5 % (the input device's collector drop is vcc less two Vbe), the resistor
  corner −4/+4.5 % and temperature −3/+1 %. A TIA current that follows 1/R_F holds the loop gain but
  leaves the bandwidth proportional to 1/R_F, and a regulated collector drop alone still left
  −13/+15 %. Fix: the input device is Nx = 2 with 22 Ω of degeneration, which halves the HBT share; the
  collector load is rsil, whose +3100 ppm/K lifts the gain when hot; and a sink npn on each output,
  biased at vcc less 1.47 V, takes what vcc adds. The bandwidth is 2.73, 2.60 and 2.80 GHz at typical,
  slow and fast (``benches/frontend.sp``).
- **Post-amplifier gain 1.85 to 2.47 over corners.** Fix: Nx = 2 signal devices, a quarter of each
  feedback resistor in rsil and 360 Ω of degeneration (2.09 to 2.27).
- **Tuning against a lightly loaded bias.** Without the DACs on vgn the iref servo sat at 0.178 V
  instead of 0.207 V, and the bandwidth came out 12 % off in the loaded bench. Fix: tune with every
  DAC on vgn, and balance ioff in every run, since a fixed code moved tia_out by 35 mV at the outer
  corners.
- **No operating point for the loaded front-end bench.** With the samplers, the monitor, the DACs and
  the bias block, gmin stepping, source stepping and the transient operating point all stop at the
  bias block's vcas diode. Fix: ``benches/frontend.sp`` is a power-up from zero, and reads bandwidth,
  gain and peaking from the Fourier sum of a 5 µA step response, which agrees with ``ac`` within 0.5 %
  where ``op`` works (``benches/frontend_ac.sp`` leaves the latch loads out).
- **The LP pair saturated when heat met high vcc.** Its base common mode came from the input
  followers through a 3.5k and 18k divider, so it rose with vcc, while the TIA input falls with heat.
  At typical process, 85 °C and 2.625 V the pair held V_CE 0.02 V with its collector junction 0.68 V
  forward on the TIA input, the TIA bandwidth read 3.15 GHz and the LP transfer 0.067 against 0.124
  (``benches/frontend_ac.sp`` by hand). The LP DAC's cascode under it had only 0.26 V at typical.
  Fix: the 300 Ω shunt is split, and its mid point sits on a 1.3 Vbe multiplier that sinks both
  series legs. The LP DAC lost its cascode (``idac6_lv``), because the pair itself is one. The pair
  now holds V_CE 0.43 to 0.56 V and its collector junction 0.21 to 0.24 V forward at every corner
  and at either end of both supplies, and the LP transfer moves by under 1.4 % with the supplies.
  The iir_dfe draws 0.35 mW more at typical.

Decision circuits
-----------------

- **h1 tap stalled for tens of picoseconds.** The tap pair's emitters follow the fb common mode, which
  moves 100 mV between track and hold, and a 60 µA tail could not slew the pin capacitance. Fix: an npn
  cascode inside the sampler keeps the DAC's capacitance off those emitters.
- **Master latch memory.** At 0.8 mA and 250 Ω the latch could not clear a 150 mV bit within the track
  half-period, so a following 10 mV bit was decided wrong. Fix: 1.2 mA and 167 Ω.
- **Summer gain of 1.04.** 375 Ω degeneration left about 10 mV at the latch. Fix: 150 Ω with a 1.2 mA
  tail and a 300 Ω load.
- **Slow regeneration.** An Nx=1 hold pair regenerated with a 10 ps time constant (17 ps at slow).
  Fix: an Nx=2 hold pair, 7.6 ps (11.8 ps at slow).
- **Mux select 3.5 ps ahead of the latch hold edge.** The mux clock node carried less load. Fix: mux
  followers at 2/3 of the sampler's current through 1.5 times its resistor; skew within ±1.1 ps.
- **Follower sinks at Vce 1.5 to 1.7 V at fast, near breakdown.** Fix: series rppd ahead of each.
- **Sampler marginal at slow.** The stressed pattern in ``benches/sampler.sp`` left one wrong bit of
  44 at the best phase. Mended with the next entry.

- **Samplers wrong at slow with a 34 mV eye open.** Three causes, found with the stressed pattern, a
  step test of the sampling instant and a replay of the slow lane's recorded input and clock. The
  sampler sampled 3 to 5 ps ahead of the ckd crossing while the lane placed data for 21 ps ahead,
  because a 500 Ω resistor after each clock follower put the hold edge 9 to 12 ps behind ckd. The
  summer and master could not clear a 150 mV bit to decide a 10 mV one within the half period, and the
  track pair's Cbc kicked the summer back toward the last decision. And the h1 tap ran 12 to 17 %
  strong at the decision, because its cascode base followed the fb common mode through Cbc. Fix: the
  clock followers drive the clock pairs directly, 100 Ω of summer degeneration (gain 1.7), a 1.6 mA,
  125 Ω master, base-emitter-shorted pairs that cancel the track pairs' Cbc, and 150 fF on the tap's
  cascode base. The stressed pattern has no wrong bit at any corner and the lane's aperture constant
  is −7 ps.
- **Sampler and mux21 tails at 0.30 to 0.39 V at the clock crossings.** The 0.15 V drop after each
  clock follower, with ckd at 0.5 V a side. Fix: the same direct drive; the tails keep 0.49 V or more.
- **A faster master latch first made the slow window worse.** It exposed the tap's dynamic
  over-cancellation; with the cap on the cascode base the faster latch widened the window.
- **A hole in the slow pass window once the monitor hung on the odd latch.** The sampler carried
  10 fF for the monitor's h1 pair until the monitor existed. With the real monitor slicer in the
  sampler benches in its place, the stressed pattern at slow fails at −6 and −7.5 ps (bit 45, a −10 mV
  bit after another, decided by the odd sampler) while −3 and −4.5 ps pass, so the unbroken window
  shrinks from 15 to 12 ps (−9 to −19.5 ps). One-phase runs put the cause in the lighter late node
  and the monitor's input load on the shared input, not in the monitor latch's kickback. The centre
  phase passes at every corner. Open.

Clocks
------

- **data_delay output at 0.42 Vppd.** 1.5 mA into 100 fF is slew-limited. Fix: a 2.2 mA, 250 Ω output
  stage and a 0.5 mA predriver.
- **Three loaded stages gave only 19 ps at mid code, and larger loads reduced it.** Each stage saturates
  near a quarter period. Fix: seven loaded stages with 25 fF per half.
- **Divider reset released 8 ps from losing a cycle.** The release flip-flop was too slow. Fix: a
  1.5 kΩ, 0.4 mA flip-flop output and a 0.4 mA follower.
- **Divider outputs at 0.43 and 0.48 Vppd.** The output latches had not settled into their loads.
  Fix: tails of 0.5, 0.4 and 0.3 mA.
- **Switched-out delay loads floated their switch drains to about 2.2 V.** A cap_cmim whose switch
  is off has no DC path, so the switch's drain follows the stage's common mode. The lv device then
  sees nearly twice its rating, and the node's value depends on how the run started. Fix: a weak
  bleeder (w = 0.15 µm, l = 5 µm, gate on the switch-on level) holds each switched-out node at vss,
  about 100 kΩ, an open at 8 GHz.
- **The clock stopped in the data delay after a power-up.** ``benches/clock.sp`` runs the delay line
  from an operating point with an ideal vbn, and there it passes the clock. Fed from the bias block,
  the line's last stages sat at one rail after the first clock edge, for square and sine clocks
  and with the clock present from the start of the ramp. The tails' base charge kicks vbn at the
  clock rate, and the line's DC gain of about 5.8 a stage turns that ripple into an offset larger
  than the 8 GHz swing it carries. 5 pF of cap_cmim on vbn in the bias block restarted the clock in
  a clock-path run, but not in the lane (next item), so the cause was mended in the line itself. The
  cap stays, and holds the ripple to a few mV.
- **The data delay dropped clock pulses in the lane.** Each stage's 1.5 kΩ load and about 45 fF
  gave a time constant longer than half a clock period, so a stage gained about 1.3 at 8 GHz
  against 5.8 at DC. The clock shrank to about 0.1 V a side by the last stages, and offsets from vbn
  ripple and self-heating, amplified by the DC gain, stopped it or swallowed pulses (ckd's mean period
  was 284 ps in the first lane run). Fix: 750 Ω loads at 0.4 mA, the same swing, so each stage gains
  about 3 at 8 GHz and limits. The insertion delay fell from 163 to 121 ps and the block now draws
  14 mW at typical, against a plan of 5 mW.
- **Reset pulse length moves with corner (5, 6 and 4 ck8 cycles).** It comes from CMOS delay gates.
  Open, together with the release margin of 15 to 20 ps at slow.
- **The delay lines' logic supply rose over vdd.** The scan line had no vdd pin, and its decode
  and tail switches ran on a follower from 0.78 vcc, about 1.1 V at typical but 1.33 V at 85 °C and
  2.625 V. Fix: both delay lines take vdd for the decode and the switches' on level, with a 1 pF
  cap on vdd in the scan line for a code step's gate charge. At fast the scan delay still reads
  steps of 0.23 to 3.29 ps and a 77.6 ps range (delay bench by hand). A first reading of the lv
  voltages at the other supply end counted the standard cells' own stack nodes, which a code edge
  leaves floating up to 0.2 V over vdd or under ground, and reported 0.25 V over vdd. Those nets
  are left out, and the rest sit within 0.2 mV of vdd.

- **The clock receiver drew 19 mW.** Most of it was not the receiver: the clock source rests 0.3 V
  below vcc and drove that offset through the two 50 Ω termination legs, about 6 mA, in the clock
  bench and in the lane. Fix: a 2 pF cap_cmim on each input ahead of the termination, and the
  followers and limiter cut to their loads (3.5 mW at typical).

Demux and CMOS
--------------

- **cml2cmos at 375 ps.** A flat divider halved the swing, so the NMOS pair only partly switched. Fix:
  a bridging cap_cmim across the top divider resistor and an 80 µA tail (200 ps).
- **Demux at 60 mW against a 10 mW budget.** Five latches per demux12 at the tails of the first plan.
  First fix: 0.6, 0.2 and 0.1 mA per latch at 4, 2 and 1 GHz (about 46 mW), still over budget.
- **Demux at 46 mW.** Tails were chosen by habit in 0.1 mA units, with a 0.1 mA floor per follower.
  Fix: 50 µA latch units and 25 µA follower units, each stage sized for its load and half period at
  slow (0.2, 0.1 and 0.05 mA latches at 4, 2 and 1 GHz), 19.4 mW at typical in ``benches/demux.sp``.
- **2 GHz outputs at 324 mVppd at slow.** 27 µA clock followers opened the output latches about 20 ps
  late. Fix: 54 µA (341 mVppd at the sampling edge).
- **cml2cmos output 34 mV over vdd.** Before the output inverter switches, its gate edge couples
  through the gate-drain capacitance and pushes the output past the rail. Slower edges shrank the kick
  but never removed it. Fix: a 30 kΩ rhigh from the first inverter's output to the line, whose 40 µA
  holds both nodes about 20 mV inside the rails (worst lv voltage 1.179 V at typical, 1.241 V at fast,
  ``benches/demux.sp``).
- **NaN in the demux bench's power-up at a 10 ps step.** With the divider free-running, the HBT
  self-heating limiter met NaN, with the old cells and the new. Fix: the bench runs at a 2 ps step.
- **ck1 fan-out.** One cml2cmos drives the tree clock and all 16 tree clock pins, about 100 fF, so the
  CMOS ck1 lands 150 to 210 ps after the data lines. The tree's window (data may change from −0.47 to
  +0.43 ns about ck1 rising) still holds. Open: a clock buffer.
- **Standard-cell tree too slow to simulate.** About 290 MOS a line took 30 CPU minutes a corner. Fix:
  own single-phase flip-flops and latches, 89 MOS a line.
- **Tree hold failure at slow.** With ck500 toggling on ck1 rising, only 59 ps remained. Fix: ck500
  toggles on ck1 falling.

Bias and DACs
-------------

- **npn13G2 avalanche.** Base current reverses above about 1.7 V of Vce. Fix: the reference unit and
  error amplifier stay at 1.0 to 1.3 V.
- **A longer device does not scale a DAC unit.** l = 10 µm carries 0.17 of a unit, not 0.1. Fix: series
  stacks of unit devices for fractional LSBs.
- **DAC drain at the knee.** A 63-unit DAC's drain sat at 0.15 V at slow. Fix: vcas at one Vbe plus
  0.27 V.
- **Simultaneous MSB changes on several DACs disturb vgn for about 1 µs.** Open; the lane's codes are
  static.
- **The code DACs loaded vgn with 425 pF, and the bias took microseconds to start.** Every whole unit
  was ten stacks of ten 1 µm² devices, so the five DACs hung 27,700 µm² of gate on vgn, and the
  reference servo's 10 µA output stage charged it at about 0.06 V/µs. In a power-up ramp of the lane
  vgn was 0.02 V 60 ns after the supplies and every HBT tail ran near twice its current. Fix: a whole
  unit is one w = 1 µm, l = 1 µm device, and the two fractional LSBs have their own narrow, long
  device (0.2 unit at w = 0.2 µm, l = 1.25 µm; about 0.1 unit at w = 0.15 µm, l = 2.5 µm), which
  leaves about 290 µm² on vgn. The servo's output stage runs at 100 µA with wide, short input
  devices, so its tail keeps headroom at slow, and a start-up device charges vgn while the iref pin
  still sits a threshold above it. With the five DACs at lane codes and the lumped lane tails, vgn is
  within 1 % of its final value 40 ns after the supply ramp at typical and fast, and 60 ns at slow.
  An ac run of the five lane DACs at their codes now reads 4.95 pF on vgn (416 pF for the stacks).
  In the lane vbn is the slowest net, 28 to 34 ns, set by the vbn servo's 2.4 pF pole capacitor.
- **The iref servo lost regulation at 85 °C.** Its pMOS pair had about 0.1 V across it, because the
  nMOS mirror load (w = 3 µm, l = 2 µm) sat at 0.66 to 0.72 V. At typical and 85 °C the iref pin fell
  to 0.13 V instead of 0.2 V, and at fast and 85 °C to 0.08 V with every tail unit near 735 µA, which
  the offset DAC's step showed first (4.6 and 7.3 mV). Fix: the loads are w = 12 µm, l = 1 µm; the pin
  now holds 0.198 to 0.215 V at every corner and temperature, and the DAC step 3.5 to 3.6 mV.
- **Offset DAC switches.** One switch per element gave the four-unit element about 7 % less current
  per unit. Fix: one switch per unit. At codes 0 and 63 one output cascode carried no current and its
  emitter floated up 0.3 V, so the first step read 3.18 mV after 2 ns. Fix: one fixed unit on each
  side.
- **The servo's tail mirror started through 62 kΩ.** Its reference node took about 40 ns. Fix: 40 µA
  through a quarter of the resistor.
- **The bias bench's load was an older lane.** ``benches/bias_powerup.sp`` lumped 396 tails on vbn and
  290 µm² of DAC gate on vgn, while the lane hangs 656 tail devices on vbn and 906 µm² of gate (about
  13 pF) on vgn from the six idac6 cells and the offset DAC. On that load the bias settled 25, 46 and
  16 ns after the supply ramp at typical, slow and fast, with bands of 1 mV on vgn and 1.5 mV on vbn
  (1 % of a unit's current). Fix: the bench carries the counted load and judges each net in its own
  band.
- **A stronger start-up device on vgn overshot it.** With xmsu widened, the iref pin still swung to
  1 V and took about 5 ns to fall back through 12 kΩ, and the OTA pushed vgn 20 to 30 mV past its
  value meanwhile. Fix: a diode clamp holds the pin near 0.5 V, and twenty times the clamp current
  charges vgn, fading as the DAC units take the pin current over.
- **The OTA tail starved during the supply ramp.** The tail mirror's gates coupled the vdd ramp onto
  pb, and the tail reached its current only near 8 ns. Fix: 0.35 pF from pb to vss.
- **The iref loop could not be made fast enough for 10 ns at every corner.** Three designs were
  tried. A doubled OTA with a wider start-up device and a lead resistor on vgn settled in 14.8 ns
  (vgn) and 15.8 ns (vbn) at typical with 28 mV of vbn overshoot, and a tripled OTA rang. A shunt
  regulator at the pin with a mirrored boost took 29 to 35 ns, its tail starved during the ramp, and
  overshot vbn by up to 200 mV. The pin clamp with a mirrored boost and a doubled OTA (kept) settles
  in 13.7, 20.3 and 10.5 ns with 14 to 22 mV of vbn overshoot. The last few mV follow the pin's own
  pole, 60 to 100 fF behind the external resistor, at about 50 MHz of loop bandwidth; a faster OTA
  would have to hold its pin offset within 0.4 mV at every corner. Open (``bias_settle`` in the
  pending list).
- **vbn rose to 1.63 V with vcc up and vdd absent.** The vbn servo's amplifier tail and follower sink
  take their gates from vgn. Fix: a follower on the reference leg's collector drives a clamp across
  the vbn loop's pole capacitor until vgn draws the reference current. With vdd 1 µs late vbn stays
  at or under 0.33 V at every corner, and xmet sits under a cascode on vcas, so no lv device passes
  its rating during the power-up (both by hand with ``benches/bias_powerup.sp``).
- **The sequencing bench lifted vbn itself.** With the lumped tails' collectors straight on vcc,
  656 collector junctions at about 1.6 V lifted vbn to 1.41 V and the load drew 152 mA in both
  supply orders. Fix: the collectors sit at 0.48 vcc, where the lane's pairs hold them, and their
  current is added to the vcc current. A 2 ns step limit then stopped at the second supply ramp
  with a time step too small, so a 5 GHz guard pair holds the step near 28 ps through both ramps
  and lets the run stride through the microsecond between (5 CPU s a run).

Monitor
-------

- **The scan delay's readings drifted with the clock started at 30 ns.** Once the bias settled by
  25 ns, the clock start moved from 45 to 30 ns. The delay bench at fast then read the first codes
  of each segment up to 0.6 ps off a run started at 45 ns, and one step came to 4.15 ps against
  the row's 4 ps. The HBTs' own heating settles with a time constant near 6 ns and the readings
  compare sub-ps steps across separately powered runs. Fix: every clocked run starts its clock at
  45 ns again, which costs only 50 ps steps.
- **The delay bench read a carry before it had settled.** At slow a change of one bit reads within
  0.02 ps 1.9 ns after it, while code 8 still read 1.31 ps high, because a change that toggles more
  bits swaps more mixer units and its weight lines settle longer. Equal 2.3 and 2.5 ns holds gave
  a 0.03 to 0.07 ps reversal at fast. Fix: each further toggled bit adds 1 ns to the hold.
- **The delay readings depended on the time step.** Without a guard they moved by up to 4.6 ps, and
  with a 50 GHz pair over the settling part of each hold by up to 0.4 ps in a pattern that repeated
  every three codes. Fix: a 100 GHz pair over the whole sweep. The readings then lie about 0.4 ps
  above a run at 1 ps steps, and their steps within 0.03 ps.
- **Three side-by-side runs of the jitter bench, one a level, cost twice the CPU.** Each run pays
  its own power-up, so the CPU went from 287 to 587 s at fast while the wall time under load went
  from 4.8 to 4.5 minutes. Kept: one run with the three levels in turn.

- **Monitor hysteresis of about 4 mV with a static input.** When the slave starts to track, its input
  pair kicks charge back into the master's outputs. A stronger master did not help. Fix: a dummy
  transistor with base and emitter shorted from each master output to the slave output on the same
  side, at twice the size. About 0.7 mV of window is left at typical and 2 mV at slow.
- **Monitor h1 step 9 % low.** Sending half of ih1 to vcc gave 0.91 of the data sampler's step, and a
  5:4 split wasted current. Fix: the tap pair drives a point 220 Ω down the 400 Ω load, 1.00 to 1.02
  of the sampler's step at every corner.
- **Trim search without a threshold in 3 of 20 samples.** Decisions alternated near the threshold, so
  no single change of decision could be found. Fix: the trim bench counts decisions per input sweep.
- **NaN at the slave tail with a 10 ps step once the clock runs.** Fix: the trim bench carries the
  step guard of the lane runs.

Scan code settling
------------------

The delay bench held each scan code 2.3 ns plus 1 ns for each further bit toggled, because at slow
the scan phase still moved by up to 1.3 ps 1.9 ns after a change, and cost 21 to 22 CPU minutes a
corner. We read the phase of single code changes at slow in 0.25 ns windows for up to 9 ns after
the change, each in a copy of ``benches/delay.sp`` with one change (schematic, 24 to 44 CPU s a
run, hand runs).

- **Self-heating was not the cause.** With the self-heating of the mixer's tail HBTs switched off
  (``selft=0``), of its pairs, or of every HBT in the deck, the carry from code 31 to 32 read
  within 0.02 ps of the run with heating at every time. The Monitor note on the delay bench's
  holds, which put the tail down to the switched units' heating, is wrong on this point.
- **The slow part was vbn, ringing from the power-up.** It rang with a period of about 5.5 ns,
  18 mV high at 19 ns, still 2.5 mV at the clock start and 1.8 mV 6 ns later, and the scan phase
  followed it by about −0.07 ps a mV. It rang the same with the scan delay on an ideal vbn, so the
  code change did not start it. With only the scan path, the monitor and its converter on it, the
  bias carries a small part of its lane load. Fix: the delay deck carries the rest of the lane on
  vbn, vgn and vcas, lumped as in ``benches/sequence.sp``. vbn then moved by at most 0.4 mV after
  the carry, and the phase stayed within 0.01 ps of its final value from 2.5 ns on. The bias loop
  itself is not changed.
- **The weight lines settled with 0.5 to 0.9 ns, not 0.3 ns.** With vbn quiet, the carry from 7
  to 8 still read 9 ps off at 1 ns and 0.5 ps at 2 ns. Each gate filter (7 kΩ into 46 fF) is fed
  by a decode cell, and the rising lines, pulled up through the cells' series pmos, were slowest.
  The tail switch's on-resistance, about 850 Ω against 3.55 kΩ of degeneration at slow, turns the
  remaining gate voltage into unit current. A 10 fF filter cap gave 0.07 ps at 1 ns. Fix: the
  decode drives the tail switches directly. The carry from 7 to 8 then reads within 0.04 ps from
  0.5 ns on, and the carry from 31 to 32 within 0.07 ps from 0.75 ns. The filters had not held vbn
  or the clock either. On the jump from code 63 to 0, vbn dipped by 2.5 mV with them and 2.3 mV
  without, and the smallest half period of the scan clock reached 52 mV with them against 83 mV
  without.
- **A change that leaves a mixer vector idle or wakes it settles more slowly.** This is the step
  into or out of j = 0 (codes 0, 16, 32 and 48). At slow the step from 1 to 0 read 0.08 ps high at
  1 ns and 0.02 ps at 2 ns. The idle pair's emitter node floats on its clock inputs: vector A's
  climbed from 1.641 V by 56 mV in 0.5 ns, 87 mV in 1 ns and 113 mV in 2 ns, still rising, charged
  through the pair on the peaks of its inputs, and that current reaches the mixer's outputs. Not
  mended in the mixer. The bench holds these eight changes 2 ns and every other change 1 ns.

- **Two segments joined at code 32 read the step across the join 0.15 ps short.** An idle
  vector's state depends on how long it has been idle. The second segment powered up at code 32
  with vectors I and A idle from the start, where the first had left them idle 18 and 4 ns before,
  and its reading of code 32 lay 0.155 ps under the first's at slow (0.123 ps at fast). The step
  from 32 to 33 read 0.70 ps against 0.85 ps in one run of the whole sweep (``benches/delay.sp``
  by hand, 283 CPU s). Fix: the segments join at code 15, where the same three vectors have been
  idle since the power-up in both runs. The entry then reads +0.015 and 0.000 ps against the
  earlier reading, and the step from 15 to 16 lies within 0.02 ps of the single run.

With two segments of 17 and 48 codes, and two codes over 3 ns at the other supply end in place of
three over 12.9 ns, the delay bench took 292 and 353 CPU s at slow and fast (3.3 and 4.1 minutes
wall, three runs side by side beside other benches' runs), against 21 and 22 CPU minutes. Its
figures agree with those of the CI run on seven segments: at slow 2.09 and 0.34 ps for the largest
and smallest step and an 86.7 ps range (against 2.08, 0.32 and 86.6), at fast 3.21 ps and 77.8 ps
(against 3.29 and 77.6), with no reversal. The smallest step at fast is 0.64 ps against 0.23 ps, a
difference we have not traced. Each run's log now prints the carry from code 31 to 32 read as if
held 0.5 to 4 ns. From 1 ns on it lies within 0.055 ps of its 4 ns reading at slow and within
0.003 ps at fast (``signoff sim`` of the delay bench, schematic).

The other users of the scan delay hold with the decode driving the switches (schematic). The jitter
bench (``signoff sim``, slow and fast) gives scan clock jitter gains of 1.09 and 0.93, data clock
gains of 1.16 and 0.92 and no lost edge. The capture bench at slow (by hand, 218 CPU s) keeps every
window open, the tightest a 29.3 ps setup at code 0. The model bench at fast (by hand) reads
1.69 ps a code with the data phase at code 31.4, and the lane bench at slow (by hand, 631 CPU s)
0.82 ps a code with the data phase at code 31.0, 0 errors in 254 bits and a 99.5 mV, 0.93 UI eye.

Model and logic
---------------

- **A precursor the model did not have.** A least-squares fit of the transistor lane's samples on the
  sent bits matched the model's cursors within 2 mV but left ±13 mV that followed the next bit
  exactly. The front end's 1 UI pulse peaks 93 ps after the bit's edge, so 1 UI before the data phase
  it is already 11 mV. Without it the model's eye was 137 mV against 108 mV on transistors, and the
  phase search, which maximised that eye, sampled late. Fix: the model carries p₋₁·d[n+1] in every
  figure and the phase search counts it.
- **ioff missed its 1 LSB target from OFFSET alone.** Before equalisation a monitor sample spreads by
  about ±14 mV (precursor and noise). Fix: ioff is adapted in ADAPT as well and leaves as its mean
  over the last block.
- **A dark input passed SIGNAL.** With the feedback taps on, random decisions in the dark fed back as a
  signal. Fix: SIGNAL turns the taps off.
- **A stuck stream passed the PRBS check.** A self-synchronising checker sees no error in an all-zero
  stream. Fix: an all-zero or all-one word counts as 128 errors.
- **hp ran to its rail at fast, and training ended in FAIL.** The LMS took hp's update from d[n−2]
  alone. At fast the HP path lands mostly on the first postcursor (0.44 mV a code) and lifts the
  second (0.22 mV a code), so every update on d[n−2] raised hp further, while h1 fell to zero. Fix:
  hp and lp are updated on the sign of d[n−1] to d[n−4] weighted like each path's cursors at typical
  (hp 7, 0, −5, −2; lp 0, 7, 6, 2). On the model of each corner the logic then reaches READY (RTL by
  hand on the parameter sets of the lane and model benches).
- **The model put the monitor 20 ps off the data phase at slow.** The clock run read the scan delay
  at codes 63, 32 and 0, 2 ns apart. A jump across the phase mixer's segments still moved the phase by
  tens of ps 2 ns later, so the fit gave 0.68 ps a code and the data phase at code 1.9 at slow, and
  training at mon_dly 32 adapted on a sample 20 ps late (h1 26, hp 18, lp 17, and a 39 mV eye in the
  lane at slow). Fix: code 32 is held from the power-up and code 40, a step within one segment that
  settles in 1.5 ns, is read 2.5 ns after its change. The data phase lies at code 31.0 to 31.4.
- **Cursors 5 to 12 of the pulse were mostly drift.** After the light steps from its mean to the zero
  level, the front end's own heating still settles with a time constant near 6 ns, and the pulse was
  read against one baseline sample. Fix: the pulse is the difference of two runs with the same light
  step, with and without the one; the model bench prints the drift and the tail's amplitude and time
  constant from a long step.
- **No operating point for the noise run.** gmin and source stepping both failed on the front end with
  its samplers, whose holding slave latches have no unique DC state under a static clock. Fix: every
  node is set from the end of a power-up transient, then ``op`` and ``.noise`` run from there.

Logic flow
----------

The logic goes through the kit's stock OpenROAD flow (``flow/``, the flow bench) with the slow and
fast libraries in one session. Each item below was seen in a run of that flow on two threads.

- **Hold at the monitor register was not repaired (−1.33 ns at slow, −0.67 ns at fast, after the
  clock tree).** The window of ``mon`` was counted from the ck125 pin, and the logic's ck125 tree
  brings the edge to that register 0.7 to 1.3 ns later, so the input path needed that much delay.
  Timing repair put no hold buffer on the path from the input (RSZ-0064). A minimum and a maximum
  source latency on ck125 (0.2 and 0.5 ns) also charged 0.3 ns to each side of every path within
  ck125. Fix: the window is counted from the clock pin of the register that takes ``mon``
  (``-reference_pin``), and ck125 has one source latency, 0.35 ns, with the spread as uncertainty
  between the two clocks alone.
- **prdata missed setup by 1.1 ns at slow.** prdata is decoded from paddr within the cycle, which
  takes about 2.3 ns at slow with its buffers, and the first budgets left the host 40 % of the period
  on each side. Fix: a quarter of the period on each side. This path is still the worst setup path
  of the run, with 0.10 ns to spare.
- **Detailed routing takes most of the run.** The router's first three passes left 6,231, 3,027 and
  2,508 violations, nearly all Metal2 shorts and spacing, at 5 to 6 minutes each. The fourth pass
  left 61, and the route was clean after seven, but antenna repair added five diodes and a second
  route. Detailed routing took 24.0 of the 29.9 minutes and 46 of the 55 CPU minutes. The global
  router had put 42 % of Metal2's and 37 % of Metal3's capacity to use and left Metal4 and Metal5
  under 5 %, while every pin is reached on Metal2. Fix: the global router's adjustment is 0.75 on
  Metal2, 0.6 on Metal3 and 0.3 above (``flow/fastroute.tcl``), which moves the long wires up. From
  the same clock-tree database the first pass then left 2,749 violations and the route was clean
  after five passes, 13.6 CPU minutes of detailed routing against 46. The whole flow bench then took
  16.9 minutes wall and 30.5 CPU minutes (``signoff sim signoff/madir.toml flow``, beside three
  lane runs), with every flow row met.

Lane
----

- **Supplies inside the lane read 0 V in the operating point.** ngspice mangles pins near the end of a
  very long subcircuit line when their names equal a parameter (vcc, vdd), so the lane's supply pins
  became new nodes. Fix: the supply pins come first in ``lane``.
- **Sampler loads with a voltage source on the h1 pin.** Holding the pin at 0.8 V forward-biased the h1
  pair by 1.7 V and sent the HBT self-heating to NaN. Fix: a 1 MΩ bench resistor, since the pin is a
  current sink.
- **The whole lane has no operating point.** From zero, ngspice's gmin stepping, source stepping and
  transient operating point all end in NaN, reported first as the HBT self-heating temperature
  limiter and last as trouble in the bias block's vcas diode. Seeds for every node only move where
  the stepping starts, because the devices' internal and thermal nodes are what diverge, and the
  CMOS tree's dynamic latch nodes have no DC solution under a static clock. Staged seeds reached the
  whole lane once in about 20 CPU minutes and failed on the next run. Fix: no bench asks for an
  operating point. Every block run and the lane run start from zero (``uic``) with the supplies,
  the bandgap and the code levels ramped over 5 ns, the clock at zero differential and the light at
  its mean, so ngspice integrates the power-up instead of solving it. The lane deck ends at the 16
  cml2cmos outputs, each loaded by a tree sampler's input gates, and the tree keeps its own PRBS run
  at the same corner. This needed the bias block to start in tens of nanoseconds (see Bias and DACs).
- **The model bench's DC balance run had no operating point.** Same cause. Fix: one power-up run
  steps the ioff code every 6 ns and reads the sampler input's mean over the last 2 ns of each code,
  first at the rails, then at nine codes around the crossing.
- **The power-up stopped at 32 ns in the ck1 cml2cmos follower.** With the 8 GHz clock at zero
  differential, the divider runs free at its own rate once vbn is up, as a CML divider does, and
  the 20 ps maximum step could not follow the follower's edges ("timestep too small"; gear
  integration failed the same way). Fix: a 10 ps maximum step during the power-up, 67 CPU s for the
  first 42 ns of the lane at typical.
- **The injection runs lost their isolated one when the data delay changed.** The one was placed
  for a fixed clock insertion delay, and at 111 ps the sampling instant fell on its edge, so no
  decision reached mux21. Fix: a short run of the clock path with its sampler and mux21 loads
  measures the sampling instants first, and the one is centred on one of them at every corner.
- **The power-up stopped in the ck1 cml2cmos follower at the fast corner.** With a 10 ps step the
  HBT temperature limiter met NaN when the follower cut off under the free-running divider. Fix:
  self-heating off in the cml2cmos followers (selft = 0), which warm by under 1 K at 39 µA.
- **A coarse time step during the data changed the decisions.** A 20 ps maximum step during the
  power-up saves most of the run's cost, and a PWL source whose corners fall every 5 ps held the
  step near 5 ps afterwards. That matched a 2 ps run within 0.1 mV on the linear front end, but the
  samplers then missed the isolated one of the injection run. Fix: corners every 2 ps, which keeps
  the decisions of a 2 ps run at half its cost.
- **The 2 ps corners cost five steps each.** ngspice cuts the step after every breakpoint, so the
  lane's data window ran at a mean step of 0.37 ps and the lane transient took 930 CPU s at
  typical. Fix: the reference lane's step guard, a 100 GHz sine pair in quadrature on its own RC
  node, holds the step near 2.5 ps by truncation error alone. The lane transient then takes about
  370 CPU s, with the same decisions at typical and fast and an eye within 0.4 mV. The block runs
  keep the corners: with the guard the front-end pulse run stopped at its first light edge
  ("timestep too small" at the LP pair, whose emitter node has no current at lp code 0).
- **idac6 stacks lost under signoff.** The fractional DAC units were chosen with ``.if`` and ``.else``
  branches, and the cell netlist that signoff writes keeps only one device of each name, so the stacks
  lost their ``.else`` devices. Fix: every branch is built from a fixed stack of ten unit devices, and
  the LSB is a multiple of 0.1 unit (the LP DAC moved from 0.25 to 0.2 unit, 1.0 µA). With every
  branch steering, ``benches/idac.sp`` at typical reads a largest DNL of 1.4 LSB (0.14 to 0.28 before),
  still monotonic with a smallest step of 0.81 LSB. The bench samples each code 970 ns after it
  changes, and vgn's slow recovery after a major carry is the suspected cause. Open.
- **Demux tails cut for power.** The 2 GHz and 1 GHz demux12 cells now run 0.2 and 0.1 mA per latch
  (0.3 and 0.2 mA in the first plan); ``benches/demux.sp`` passed with these tails at the three corners.
- **Training did not settle at slow and fast, so the lane ran at typical only.** In the CI run the
  least-squares hp code was 63 at slow and fast (57 at typical), and the logic's LMS took hp to its rail,
  which never counts as settled. Moving the lane's aperture constant from −21 to −7 ps, to the mended
  sampler's measured instant, reads the sharp HP response later, where it is smaller. Fix: the hp
  DAC's unit from 2 to 3, which leaves the least-squares hp code at 41 at slow.
- **The model's monitor met the data phase at mon_dly 66 at slow.** The clock run read the scan
  delay at codes 32, 0 and 63, each held 2 ns, and gave a step of 0.54 ps against the delay bench's
  1.4 ps. A code jump that switches loads in settles over a few ns at slow, through the gate lines'
  filters, while one that switches them out settles in a few hundred ps: 1.5 to 3 ns after the
  jump from 0 to 63, the delay was still climbing from 3 to 32 ps. So the LMS adapted against a
  monitor that sampled away from the data phase, and lp ran to its rail. Fix: the clock run holds
  each code 4 ns and reads code 63 before code 0. The model bench at slow then reads 1.36 ps and
  mon_dly 34, and the logic settles in 5891 word clocks (by hand).
- **A slow limit cycle of hp and lp at fast.** With the fixes above the logic settles at fast, but
  only after hp has run from 16 to its rail, back to 29 and up again to 58 (model bench by hand,
  READY after 21474 word clocks, settle 15107). The HP path lands on the first postcursor at typical
  and fast (per code 0.44, −0.23 and −0.16 mV at cursors 1 to 3 at fast) and on the second at slow
  (0.08, 0.18, −0.13 mV), because its pulse is the TIA's answer to the coupler's charge at each
  decided transition. The LMS takes hp's error from d[n−2], where hp's own effect is negative at
  fast, and lp's from d[n−3] to d[n−5]; over those cursors hp and lp act nearly in proportion
  (determinant 0.025 against products near 0.1), so the pair wanders along that valley. A regressor
  weighted by each path's measured cursors would follow the gradient. With the monitor's load on the
  odd master latch in the injection runs, the next fast run settled in 8963 word clocks (hp 42, lp
  31) without the excursion, so the margin depends on small changes of the responses. Open.
- **The slow lane's eye was half the model's.** At slow the lane gave 41.8 mV against 88.6 mV from
  the model with the same bits and codes, and 12 % of residual ISI. A least-squares fit of the lane's
  samples put the precursor at 18.7 mV (model 5.5) and the first postcursor 14 mV low, as if the lane
  sampled 15 to 20 ps late. The data clock's phase at slow still moves by about 25 ps over the first
  2.5 ns after the clock starts (7 ps at typical), and the light was aligned to the first clock
  instant 2 ns after the start, 16 ps before the phase settled. Fix: the light is aligned to an
  instant 3.5 ns after the start and moved back by whole periods. The slow lane then gives 80.6 mV,
  0.88 UI, 7.4 % residual ISI and 9.9 % between model and transistors (by hand); typical and fast
  move by less than 0.1 ps.
- **The block runs were not shared in CI.** The model and lane benches of a corner were meant to share
  one characterisation through a cache keyed by the header and the netlist, but signoff writes the
  bench's name into the netlist's first comment line, so the keys differed and every corner was
  characterised twice (193 CPU min). Fix: the key leaves comment lines out.
- **NaN in the power-up at a 10 ps step.** With the new sampler, data delay and monitor capture, the
  HBT self-heating limiter met NaN in an h1 DAC cascode and in mon_capture's output latch while ck1 was
  still static. Fix: a 5 ps power-up step in every run, which roughly doubles the cost of the
  power-up.

- **CI past its time, with every block run made twice.** A clean clone's CI took 64 minutes and
  237 CPU minutes and ended in a fail. Each corner's block runs cost about 41 CPU minutes one after
  another (the clock run 13, each injection run 9), the cache that was to share them between the
  model and lane benches is gone because benches share no results, and the lane bench passed its
  60 minutes at every corner. Fix: runs with no clock path (DC balance, h1 step, monitor terms, the
  noise run's power-up and the front-end pulse) have the step guard over the supply ramp and a 50 ps
  step after it. At typical the monitor levels agree within 0.01 mV at 14 CPU s against 73, the DC
  balance within 0.06 mV at 58 s against 326 and the noise run takes 57 s against 124. The clocked
  runs take the step guard in place of the 2 ps breakpoint grid, 496 CPU s against 1205 for the
  clock run, with the data clock 0.9 ps later and the scan delays within 0.4 ps. The injection runs
  no longer wait for the clock run: each sends two isolated ones 40.5 UI apart and reads the one
  nearer a sampling instant (10 to 11 ps off centre at typical), and the cursors agree within
  2 µV. The scan run sets mon_dly 63 from the power-up and only switches loads out after it, so each
  code is held 2 ns (step 1.51 ps, mid code 34.6, against 1.50 ps and 34.7). Together these take a
  corner's block runs from about 41 to 24 CPU minutes (1420 CPU s at typical, one run at a time).
- **More runs than cores in CI.** With four block runs side by side in each lane and model bench,
  a clean clone's CI put about 30 ngspice runs on 8 cores. Every run slowed on the shared caches as
  well as by its share of the cores: a lane transient that takes 778 CPU s alone took 2785 CPU s on
  a loaded machine, the lane benches were on course to pass their 60 minutes, and the delay bench at
  fast passed its 20 (the slow corner took 19.6). The run was stopped. Fix: block runs side by side
  only in the lane bench, and the model bench, which has time to spare, at a lower priority than the
  lane bench.
- **The lane bench at fast passed its 60 minutes.** In the next clean-clone CI, with two block runs
  at a time in the lane bench, the block runs and training took 19 to 20 minutes and the three lane
  transients, side by side, 2242 and 2336 CPU s at slow and typical (778 s alone at typical in an
  earlier run). Slow and typical ended 1 to 3 minutes inside the 60, fast did not. The delay bench
  took 12 and 15 minutes. Fix: three block runs at a time in the lane bench, so the scan run no
  longer holds back an injection run (about 990 to 590 CPU s on the block runs' longest chain). Not
  yet run in CI. The lane transient itself is the larger share and is open (``ci_time``).
- **The delay bench passed its 20 minutes at fast.** One transient holds each of the 64 scan codes
  2.5 ns after a 45 ns power-up, about 31 CPU minutes at fast and 23 at slow with other runs beside
  it, and neither the holds nor the step can be cut (a carry code is still about 1 ps short 1.8 ns
  after it changes at slow, and a breakpoint-free clock moved every reading by 0.5 to 1.8 ps).
  Fix: the bench runs the deck as three overlapping segments of codes side by side and joins them on
  the shared codes, 13.5 minutes wall at fast against 37 for the single run on a loaded machine,
  every code within 0.14 ps at fast and within 0.35 ps at slow, for 7 % more CPU at fast. A code set
  from the power-up reads 0.5 to 1.0 ps longer at slow than the same code read 2.5 ns after a
  change, so a shared code keeps the reading taken after a change. The deck's per-code echo had
  printed seconds under a ps label. Fixed with it.
- **A larger power-up step in the clocked runs.** With the step above 5 ps before the clock start,
  the HBT self-heating limiter met NaN in mon_capture's output latch tail, in an h1 DAC cascode and
  in the demux tails, between 32 and 38 ns at typical. It did so at 50 ps even from 40 ns on, with
  the bias settled, and with a static offset at the clock receiver's input. Kept: a 5 ps step
  until the clock starts, so the power-up is still about 60 % of a clocked run. Open.
- **The landing CI took 115 minutes and 417 CPU minutes.** signoff gives every bench run one core
  and starts eight at a time, while each lane bench ran three ngspice and each delay bench three, so
  the machine carried up to twice as many runs as cores, and the lane transients slowed about three
  times on the shared caches. The lane bench at fast passed its 60 minutes, and the faults, whose
  longest plants the crossed-LP patch into the model bench at three corners, took 54 minutes. Each injection run also carried its own
  clock path (clock receiver, 24-stage data delay, two samplers and mux21) through the 45 ns power-up
  at a 5 ps step, beside the front end. Fix: one clocked decision run holds the clock path, the
  samplers on bench data with the two isolated ones, mux21 into an iir_dfe, and the scan path. It
  gives the scan delays and mux21's output around the decided one, and the HP and LP injection runs
  replay that output, as a PWL within 0.5 mV of the recording, into the front end with no clock path.
  At typical the replayed front end follows the old combined run within 0.33 mV on a 45 mV response,
  and the model's figures moved by less than a code (h1, hp, lp 32, 35, 39 against 33, 36, 41, the
  sampling phase 94 against 92 ps, the least-squares eye 112.2 against 112.8 mV). A corner's block
  runs fell from 1420 to 717 CPU s at typical, one run at a time (decision run 491, DC balance 66,
  injection runs 61 and 54, pulse 38, h1 6, without the monitor and noise runs). The lane bench runs
  two block runs at a time, the model bench one.
- **An earlier clock start left the slow lane 17 % off its model.** With the bias start-up follower,
  vbn, vgn and vcas settle within 1 % by 13, 20.5 and 14.5 ns at typical, slow and fast, and the
  clock was moved from 45 to 30 ns. The lane bench at slow then read 0 errors in 254 bits but a
  75.6 mV eye against 80.6 mV before, and the model 17.1 % off against 9.9 %, while the model's own
  eye did not move. The HBTs' self-heating settles with a time constant near 5 ns (rth times cth of
  an Nx = 1 device), and the compared bits began 8 ns after the lane's bias had settled. Fix: the
  clock starts at 45 ns again, and the start-up follower stays, so the slow lane's bias settles
  before the clock rather than a nanosecond after it.
- **A longer power-up step with the faster bias start-up.** The NaN of the clocked runs' power-up
  was thought to come from the old bias, which held vbn near 1.2 V for tens of nanoseconds. With the
  start-up follower a 20 ps step passed the decision run at slow to 45 ns, but the lane deck and the
  delay deck met NaN at 10 to 20 ns in the demux tails and in mon_capture's output latch tail at
  every corner, and so did 10 ps. Kept: 5 ps.
- **Four delay segments cost more CPU than three.** Moving the delay bench's sweep from 50 to 35 ns
  and cutting it into four segments gave 2394 CPU s at fast against 2127 s for three segments in CI,
  about 10 minutes wall, with the readings within 0.14 ps (step_max 3.218 against 3.083 ps, range
  88.555 against 88.55 ps). Every segment pays the power-up once, and the 64 holds of 2.5 ns at a
  2.5 ps step are the bulk. With the clock start back at 45 ns the four segments stay, for the wall
  time, and the shorter delay lines are the fix that is left (``ci_time``).
- **The lane bench passed its 60 minutes with its block runs one at a time.** In the next clean-clone
  CI (block runs one at a time in both benches, four delay segments, the decision run and the
  replayed injection runs) a corner's block runs cost 816 to 887 CPU s and took about 22 minutes
  beside the delay benches' eight segments, and the lane transients had passed 2070 CPU s, with the
  machine otherwise lightly loaded, when the 60 minutes ran out at every corner. A lane transient
  holds about 9000 steps of the 45 ns power-up and 10000 of the 2.5 ps guard, near 0.1 CPU s a step
  alone, so it costs about 35 CPU minutes on its own, not the 13 that an older lane took. The model
  bench, the delay bench (1908 and 2433 CPU s at slow and fast, 17 minutes wall) and every other
  bench finished. Fix: the lane bench's block runs two at a time again, so the decision run goes
  beside the others. The lane transient itself is open (``ci_time``).
- **The delay bench passed half its minutes with the other-supply run added.** In the clean-clone
  CI on 9357723 the delay bench at fast took 10.8 of its 20 minutes (9.5 and 9.7 in the two runs
  before, with the same figures). Its segments cost 172 to 206 CPU s each but spent up to 460 s
  waiting for a core slot, which the lane bench's chains and the model bench's block runs, two at a
  time at each corner, held. A niced run only asks for a slot less often, and keeps it as long once
  it has one. The model bench with one block run at a time gave 10.1 minutes at fast (CI on
  39b09bb). Fix: the lane bench runs niced as well, so every bench with a 60-minute limit yields
  the cores to the delay bench's segments, and the model bench keeps one block run at a time. In
  the CI on a93d232 the delay bench took 4.2 and 9.6 minutes at slow and fast, and the lane bench
  at slow, now the last to get its cores, 19.6 of its 60.
- **The offset DAC's cascode met NaN at fast and 85 °C.** With the bias start-up follower, the dac
  bench's 100 ps step met NaN in the HBT self-heating limiter at 7 ns, as the tails came up within
  nanoseconds. Fix: a step guard over the first 16 ns. The bench then reads a 3.62 mV worst step and
  112.7 mV range at fast and 85 °C (3.63 mV and 113.3 mV at 0 °C).
- **A longer step after the bias has settled.** A 5 ps step (a 50 GHz guard) until 25 ns and up to
  40 ps from there to the clock start met NaN in a demux tail (xodd1d, fall side) within 0.4 ns of
  the guard's end, at all three corners, with vbn long settled. The power-up step stays at 5 ps.
- **The clock path chattered before the clock started.** With the pins at zero differential the
  AC-coupled clock receiver sits exactly balanced, and the gain behind it turned numerical noise
  into a free-running clock: the old 25-stage data delay swung 0.37 V at about 5 GHz by 18 ns, and
  with the seven-stage chain the divider ran on its own (ck4 about 0.19 V at 5.5 GHz), clocking the
  demux and mon_capture. Those were the tails that met NaN at any step above 5 ps. Fix: 100 kΩ from
  the receiver's tn leg to vss, a 1.25 mV idle offset that the limiting chain carries to a static
  level (ckr 39 mV, ckd 0.36 V, every divided clock static at fast), which moves a crossing of the
  30 V/ns pin clock by about 0.04 ps. The clocked runs then take 50 ps steps from 12 ns to the clock
  start: the lane's 45 ns power-up passed at every corner in 141 to 143 CPU s with the guard to 10 ns
  (50 ps from 6 ns still met NaN at 8.2 ns at fast), and the decision run fell from 291 to 141 to 173
  CPU s.
- **KLU in an operating point.** The KLU solver gives the same time points as Sparse at about 30 %
  less CPU in the lane's power-up, but it cannot place a .nodeset on a node without a matrix entry
  (the noise run's operating point aborted) and it found the tree deck's operating point singular
  at a PSP noise node. Fix: KLU only in the power-ups from zero (uic); every deck with an operating
  point keeps Sparse.
- **A fault patch that no longer applied.** The first clean-clone CI on the short clock path ended
  SIGNOFF FAIL only because the h1-sign test bug (``tests/faults/logic_h1_sign.patch``) was written
  against the LMS before its hp and lp regressors became weighted sums, and its hunk no longer
  matched ``rtl/lms.sv``. Fix: the patch rewritten on the present source; the logic bench on a
  patched copy reads 3 failures, so the fault is caught.
- **The delay bench past half its time in CI.** In the same CI the four delay segments ran beside
  the three lane transients and the model benches, and took 845 s at fast and 710 s at slow against
  half of 20 minutes (2284 and 1766 CPU s). Fix: seven segments of nine or ten codes, joined at
  codes 9, 18, 27, 36, 45 and 54, where the steps are mid-range at slow and fast. By ``signoff sim``
  beside two lane runs: 2353 CPU s and about 6.6 minutes at fast (step 3.31 ps, range 77.5 ps, no
  reversal), 1944 CPU s and about 5.5 minutes at slow (2.05 ps, 86.6 ps, none). Single codes read up
  to 0.75 ps apart from the four-segment run, so a code's reading carries a few tenths of a
  picosecond of the run's history, which the rows' margins hold. In the next clean-clone CI (on
  f5ccf88) the seven segments ran beside the three lane transients and the model benches, fourteen
  ngspice runs at once, and still took 11.7 minutes at fast and 10.3 at slow (2295 and 1817 CPU s):
  open (``ci_time``).
- **Shorter holds in the delay bench.** To cut the delay bench's CPU, each code was also read 1.3 to
  1.7 ns after its change, beside the reading 1.9 to 2.3 ns after it, in the same run (a copy of the
  bench deck, seven segments, slow). A change of one bit read 0.03 to 0.07 ps apart, and the carries
  read up to 4.8 ps apart (code 8) even with their longer holds, because the early window sits at a
  fixed 1.3 ns. One-bit errors of 0.07 ps are a quarter of the smallest step at slow (0.29 ps), so
  the holds stay.
- **The lane bench past half its time at fast.** The same CI took 33 minutes for the lane bench at
  fast (block runs and training 6.8 minutes, the transient 1298 CPU s at 83 % of a core), 30 at
  typical and slow. On a copy of the fast lane deck a 50 GHz guard pair after the clock start cut
  the steps from 13804 to 11612 and the CPU by 7.5 %, with the sampler input at the sampling instants
  within 0.58 mV, the data clock within 1.05 ps and every demux bit the same; a current tolerance of
  100 pA in place of 1 pA changed neither the steps (13807) nor the figures. Fix: the lane transient
  takes the 50 GHz pair; the block runs keep 100 GHz. Alone (``signoff sim``) the fast lane bench
  then took 17.6 minutes, its transient 825 CPU s; in the next clean-clone CI (on f5ccf88) it took
  32.0 minutes, its transient 1161 CPU s at 77 % of a core, because with every core busy each run
  costs about 1.4 times its CPU alone. Open (``ci_time``).
- **The power-up paid a 2.5 ps step over the supply ramp.** In a clocked run the 100 GHz pair to
  8 ns and the 10 GHz pair from 8 to 26 ns took 1412 and 1262 of the 3059 steps to the clock start
  (copies of the lane deck, the same at every corner, 267 CPU s with eight runs at once). Fix: one
  5 GHz pair from zero to 26 ns, 1344 steps and about 115 CPU s at each corner, vbn at the clock
  start within 2 uV and every bias settling time within 0.2 ns. The whole fast lane transient then
  took 9898 steps in place of 11612, with the sampler input at the sampling instants within
  0.002 mV, the data clock within 0.003 ps and every demux bit the same; the typical decision run
  141 CPU s in place of 185, with every data and scan clock crossing within 0.07 ps. The runs with
  no clock path take the same pair to 6 ns: the fast HP and DC runs fell from 60 and 52 to 39 and
  27 CPU s with their outputs within 1 uV; the offset DAC bench took it to 16 ns with every figure
  within 0.01 % at its six corners and temperatures. Tried and kept out: a 25 GHz pair, or none,
  after the clock start in the lane transient stopped at fast with "Timestep too small" in a demux
  tail 0.5 and 1.0 ns after the clock start; the trim bench's 50 GHz pair met NaN in the HBT
  temperature limiter in one of four mismatch samples; a 50 GHz pair on the decision run moved its
  crossings by up to 0.79 ps, too much for the model's scan terms. In the next clean-clone CI (on
  c1d3a41, with the noise fix below) the lane bench's block runs took 371 to 397 CPU s in place of
  547 to 603 and its transients 785 to 999 in place of 922 to 1161; the run took 42.2 minutes and
  260 CPU minutes in place of 46.5 and 291, the lane bench 26.1, 25.1 and 28.8 minutes.
- **The noise run solved its operating point twice, the slow way.** From the nodeset a plain Newton
  solve failed and dynamic gmin stepping met NaN in the HBT temperature limiter before true gmin
  stepping converged, 34 CPU s at slow, and the noise analysis computes the operating point again.
  Fix: gmin stepping at once (``noopiter``), 20 s each, with every checked node and both noise
  totals the same at the three corners.
- **The delay bench's holds are the circuit's settling.** The scan clock's delay, read every
  0.25 ns through a segment at slow, still moved by 0.014 ps per 0.25 ns at the end of a one-bit
  hold, and after the carries into codes 4 and 8 it fell by 0.11 ps over the last 1.8 ns and by
  0.01 to 0.015 ps per 0.25 ns at 5.3 ns, a tail of several nanoseconds: the mixer units that switch
  heat and cool with their own thermal time constant, so the weights settle after the weight lines
  have. Shorter holds would read that tail into steps as small as 0.23 ps. The 100 GHz pair stays
  too (Monitor, "The delay readings depended on the time step"). A 5 GHz pair and 50 ps steps over the
  power-up cut about 5 % of the steps, with the readings of two segments at slow and at fast within
  0.02 ps. In a loaded CI the bench took about 30 CPU minutes a corner, more than the 8-core
  machine gave it in its 10-minute half; the next note has the cause, which was the load.
- **Every run slowed by the runs beyond the cores.** In the CI on c1d3a41 the delay, tree and
  jitter benches still passed half their minutes, and the tree bench took 13.7 minutes for a single
  run. Copies of its deck at typical, outside CI: 213 CPU s alone, the same with a 100 or 200 ps
  print step in place of 50 ps, and 217 to 225 s each with eight copies at once on the eight cores;
  in that CI it had cost 478 s. One segment of the delay bench at fast cost 123 CPU s alone against
  about 320 s a segment there, and the whole sweep at slow_cold 855 s alone. signoff starts one
  bench a core, but the lane, model and delay benches start several ngspice runs each, so that CI
  held about thirty runs on eight cores, and each run's CPU grew about 2.2 times on the shared
  caches, a larger share than the 1.3 to 1.4 seen before with fewer runs. Fix: every ngspice run
  first takes one of as many machine-wide slots as there are cores, a file lock that the kernel
  frees when its holder exits; niced runs look for a free slot ten times less often. The next
  clean-clone CI (7157adb) took 18.9 minutes and 113 CPU minutes against 42.2 and 260, with every
  bench inside half its minutes and the same figures. A run started by hand beside CI takes a slot
  from it.
- **The delay bench's 100 GHz pair only around its read windows.** Tried on one segment at fast
  before the slots: with the pair switched on 0.3 ns before each read window and off 0.35 ns after
  it, the run stopped after 30 CPU s with a singular matrix in a code decoder's gate and "Timestep
  too small" in the bias, 7 ns into the sweep. Not kept; with the slots the bench is inside half its
  time on the pair it has.
- **The lane's 50 GHz guard at fast process, hot and at low supply.** ``make phase`` ran the lane at
  ff, 85 °C, vdd 1.14 V and vcc 2.375 V with the codes found at the locked fast corner. Twice the
  transient stopped 0.46 ns after the clock start, with NaN in the HBT temperature limiter and
  "Timestep too small" in a demux tail, as a 25 GHz guard had at the locked fast corner. On the
  block runs' 100 GHz guard it ran (0 errors in 254 bits, ``doc/phase.rst``). The locked corners
  pass on 50 GHz, so the lane bench keeps it; its margin there is thin.


Behavioural lane and block swaps
--------------------------------

The lane was closed on behavioural stand-ins first (one file a block with the transistor block's
pins and levels), then each block was
swapped for its transistor subcircuit in signal-path order, keeping the earlier swaps, at typical.
Every run starts from zero, with the codes h1 = 30, hp = 20, lp = 30 and ioff = 57 set by hand on
the behavioural lane, and compares 254 PRBS7 bits at the demux lines. No signoff row read these
runs. The stand-ins were retired once the monitor path, the new data delay and the AC-coupled clock
receiver had left them behind, and the table below is their record.

=====================================  ======================  ===========  ==============
blocks in transistors                  bias settled (ns)       CPU s        bit errors
=====================================  ======================  ===========  ==============
none                                   5                       121          0 of 254
idac6                                  5                       161          0 of 254
+ summing_node, input_esd              5                       167          0 of 254
+ postamp                              5                       174          0 of 254
+ sampler                              5                       178          0 of 254
+ mux21                                5                       182          0 of 254
+ iir_dfe                              5                       188          0 of 254
+ clock_rx                             5                       205          0 of 254
+ data_delay                           5                       224          0 of 254
+ divider                              5                       258          0 of 254
+ retimer                              5                       247          0 of 254
+ demux12                              5                       364          0 of 254
+ cml2cmos                             5                       409          0 of 254
+ bias (every block)                   33 (vbn), 20 (vgn)      419          0 of 254
=====================================  ======================  ===========  ==============

The demux12 cells cost most (117 CPU s of 88 ns). Three swaps broke the run on the way, and each
fix is in the ladder above.

- **Sampler and mux21 tails at a 20 ps step.** Once the clock ran, ngspice met NaN in the slave
  tail of the sampler (node stail2). That collector falls to 0.39 V at each clock crossing when ckd
  swings 0.5 V a side, under the 0.45 V a vbn tail needs, and the mux21 tail does the same. Fix for
  the run: a step near 2.5 ps from the clock start. The headroom itself is open.
- **demux12 tails during the supply ramp at a 20 ps step.** NaN at 3.57 ns with vcc near 1.8 V.
  Fix for the run: the fine step also over the ramp.
- **The first data delay passed no clock.** This is the data delay failure of the Clocks section,
  found here as the swap that stopped the lane, with no message from ngspice.
- **Behavioural demux12 drew 30 A from vbn.** ngspice pastes a brace expression into a B-source
  without parentheses, so ``{5*units + 2*followers}*unit(...)`` read as 30 + 4*unit(...). Fix: a
  ``.param`` for the sum.

The stand-ins agree with the transistor block benches within a few per cent (TIA 2.38 against
2.33 kΩ at 2.67 GHz, h0 65.3 against 65.9 mV, summer gain 1.328 against 1.329), except that the
injection paths are 4 to 13 % stronger, the sampler's pass window is wider (−15 to −33 ps against
−18 to −24 ps), and the data delay stand-in was fitted to the 156 ps line, not the present 111 ps.

BIST eye scan
-------------

- **A noisy map against a noiseless transistor eye.** The model adds its Gaussian noise (4.9 mV rms
  at typical) and 1 ps rms of jitter, and the monitor shares the noise sample with the data
  sampler, while the ngspice lane has neither. In the lane bench at typical the RTL's scan on the
  model with its noise read 90.7 to 101.1 mV over seeds 1 to 5 against a transistor eye of
  108.2 mV. The noise took 14 to 24 mV off the map and the seed alone moved it by 10 mV, while the
  model itself reads a few per cent high, so the two errors partly cancelled. Fix: the compared
  map runs with the model's noise and jitter off (115.1 mV, 6.4 % off), and the noisy maps are
  printed beside it as their lowest and highest height over the five seeds.
- **A coarse pass over the whole DAC cost most of the CPU allowance.** Every fourth code and the
  three codes past each edge made 22 points, 6383 word clocks and about 12 CPU s a map in Icarus,
  so the six maps of a corner would take about 75 s. Fix: each edge is found by bisection from
  the trained zero and both ends of the DAC, with one point on each side in a single scan. That is
  13 points and 3892 word clocks a map, 48 CPU s for the six at typical, run beside the lane
  transient.
- **The mon pin keeps one monitor decision in sixteen.** A transistor map point read at the pin
  sees every PRBS7 pattern only after 2032 bits, about 35 CPU minutes of lane. Fix: ``make bist``
  reads the monitor's decisions at its slave latch, one for each odd bit, so the lane's 254-bit
  window holds each pattern once.
- **A margin-map run stopped on the lane's 50 GHz guard.** At typical with mon_dly 40 and
  mon_off 44 the lane transient stopped 10.8 ns after the clock start with "Timestep too small"
  in a demux tail (``xdemux.xodd1d.xtail_fall3``), the failure of the Lane section. Fix: a grid
  point that stops so runs again on the block runs' 100 GHz pair, as ``make phase`` does, and
  its row names the guard.

Summing node layout
-------------------

``layout/summing_node.py`` draws the summing node from the kit's pcells (``make layout``). The TIA
and its replica are one drawn half and that half's mirror image, with the supply-sense devices on
the centre line between them, so both inputs and both outputs carry the same wires. The 1.4 µm HP
couplers' TopMetal1 plates, 1.26 µm wide as the pcell draws them, are widened to the 1.64 µm that
TM1.a asks. In ``signoff run signoff/summing_node.toml`` DRC is clean, LVS matches 27 devices and
13 ports, and the extraction holds 139.5 fF of wiring, 2.6 fF of it on tia_out and 5.6 fF on pd.

- **LVS refused the schematic.** Its estimated wire loads ``cw_*`` are ideal capacitors, which
  cannot be drawn. Fix: they left ``circuits/summing_node.sp``, and the extraction gives the wire
  loads now.
- **The TIA's bandwidth fell by 0.13 GHz when the estimated loads went.** The ideal 10 fF on
  tia_out and on rep_out had raised it. On the schematic at typical (``benches/tia.sp``, hand runs)
  it reads 2.734 GHz with all five estimated loads, 2.599 GHz with none and 2.785 GHz with only
  those two. The drawn output nets carry 2.6 fF. Extracted, the bandwidth is 2.605, 2.521 and
  2.672 GHz at typical, slow and fast, inside its 2.4 to 3.0 GHz window, and the schematic front-end
  benches lose as much (at slow, hand runs: 2.526 GHz in ``benches/frontend.sp``, 2.527 GHz and
  2.507 GHz at the other supply end in ``benches/frontend_ac.sp``). Not mended: the devices keep
  their sizes.
- **``make lane`` stopped on a fresh clone.** Once ``signoff/madir.toml`` gave the summing node its
  layout, the lane bench needs ``build/gds/summing_node.gds``, which only ``make layout`` and
  ``make check`` drew. Fix: ``make lane`` draws it first.
