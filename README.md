# MADIR

MADIR is a 16 Gb/s NRZ optical receiver lane for the electronic die of a co-packaged optical engine,
in IHP SG13G2: npn13G2 HBTs on 2.5 V and sg13_lv CMOS on 1.2 V. Photodiode current enters a
deliberately slow shunt-feedback HBT TIA (about 2.7 GHz, 0.17 of the bit rate). A second-order
IIR decision-feedback equaliser injects the decided data back into the TIA input through a
cap_cmim coupler (HP path) and a transconductance pair (LP path), and so cancels the TIA's own tail
from the second postcursor on. Two half-rate CML samplers carry a direct one-tap DFE for the first
postcursor. A clock-less 2:1 mux rebuilds the full-rate decisions for the IIR loop, and a CML 1:8
demux, 16 CML-to-CMOS converters and a CMOS 1:4 tree deliver 64 lines at 250 MHz.

```
 light ─► PD + pad ─► input_esd ─► summing_node ─► postamp ─┬─► sampler (even) ─┬─► demux ─► cml2cmos x16 ─► d1g[15:0] ─► tree x16 ─► d250[63:0]
                                   TIA + replica            └─► sampler (odd)  ─┘   (retimer, 14 demux12)
                                   HP coupler, LP pair              │  h1 cross-fed
                                   ioff sink ◄─ iir_dfe ◄─ mux21 ◄──┘
 ck8 ─► clock_rx ─► data_delay ─┬─► samplers, mux21 select, retimer
                                └─► divider (4, 2, 1 GHz) ─► demux ─► cml2cmos ─► tree_clock (500, 250, 125 MHz)
 iref ─► bias (vbn, vgn, vcas) ─► every tail and the idac6 code DACs (h1, hp, lp, ioff)
 clock_rx ─► scan_delay (mon_dly) ─► monitor_slicer (postamp output, offset_dac on mon_off) ─► mon_capture ─► cml2cmos ─► mon
 d250, mon ─► rtl/ (gearbox, PRBS7 check, training, LMS, eye scan, registers) ─► codes
```

## Results

Every figure below names the run that made it and whether it comes from the model, the schematic
(the transistor netlists of `circuits/` with estimated wire loads) or the extraction. The summing
node is drawn: every bench that holds it simulates its extracted netlist, with the schematics of the
other blocks, and those figures are marked "extracted". The runs:

- "CI run": a clean clone's `.ci/run` on e3cb208 with an empty HOME, 8 cores, one ngspice thread a
  run. Both configurations ended SIGNOFF PASS. `doc/datasheet.md` and the plots in `doc/plots/`
  (all but the layout and the BIST map) are drawn from it by `make datasheet`.
- "hand runs": the runs named in `doc/crossed_corners.rst`, `doc/bist.rst` and `doc/failures.rst`.

| figure | typical | slow | fast | source | run |
|---|---|---|---|---|---|
| PRBS7 errors at the 16 demux lines | 0 in 254 bits | 0 in 254 bits | 0 in 254 bits | extracted lane | CI run |
| eye at the data sampler input, h1 term removed | 111.5 mV, 0.95 UI | 96.0 mV, 0.92 UI | 116.8 mV, 0.95 UI | extracted lane | CI run |
| residual postcursors 2 to 8, trained codes | 4.7 % of h0 | 7.4 % | 2.9 % | extracted lane | CI run |
| model eye against the transistor eye, same bits and codes | 118.7 against 111.5 mV (6.4 %) | 104.8 against 96.0 mV (9.2 %) | 121.1 against 116.8 mV (3.7 %) | model and extracted lane | CI run |
| BIST map on the model without noise and jitter against the transistor eye | 122.1 mV (9.4 %) | 106.1 mV (10.6 %) | 119.9 mV (2.6 %) | RTL on the model, extracted lane | CI run |
| BIST map with the model's noise and jitter, seeds 1 to 5 | 94.2 to 101.1 mV | 78.7 to 89.0 mV | 98.7 to 102.2 mV | RTL on the model | CI run |
| energy per bit | 7.43 pJ/b (vcc 110.6 mW, vdd 7.2 mW, tree 1.0 mW) | | | extracted lane and schematic tree | CI run |
| power per block group, vcc: front end, decisions, clock path, demux, level shift, bias, monitor; vdd: DACs and bias, CMOS | 19.9, 21.7, 22.4, 19.3, 3.8, 1.7, 21.8 mW; 4.7, 2.4 mW | | | extracted lane | CI run |
| worst voltage across an lv device, data window | 1.200 V | 1.140 V | 1.260 V | extracted lane | CI run |
| bias settled after the supply ramp (vbn 1.5 mV, vgn 1 mV, vcas 1 %); vbn above its settled value on the way | 16.4 ns; 12.9 mV | 19.5 ns; 14.3 mV | 12.8 ns; 20.7 mV | extracted lane | CI run |
| trained codes h1, hp, lp, ioff (mon_off, mon_dly) | 32, 20, 36, 59 (32, 32) | 43, 23, 48, 79 (32, 32) | 24, 16, 27, 42 (32, 32) | RTL on the model | CI run |
| adaptation settle, word clocks | 3843 | 4355 | 2819 | RTL on the model | CI run |
| main cursor h0, 1 UI light pulse (`benches/frontend.sp`) | 67.0 mV | 63.5 mV | 64.9 mV | extracted | CI run |
| baseline drift in the pulse window; heating tail after a light step | −45 µV/UI; 5.2 mV, 6.0 ns | −38 µV/UI; 4.2 mV, 5.9 ns | −48 µV/UI; 5.7 mV, 6.0 ns | extracted | CI run |
| monitor h1 step against the sampler's | 0.45 % apart | 2.8 % | 2.2 % | extracted | CI run |
| scan delay per mon_dly code near the mid code, code meeting the data phase | 1.26 ps, 31.4 | 0.82 ps, 31.0 | 1.69 ps, 31.4 | schematic | CI run |
| statistical eye at 1e-12 (noise from the `.noise` run, 1 ps rms jitter assumed) | 48.0 mV, 0.44 UI (5.27 mV rms) | 34.8 mV, 0.38 UI (5.20 mV rms) | 50.7 mV, 0.47 UI (5.18 mV rms) | model | CI run |
| BER estimate at 30 µApp (same noise and jitter) | 5.1e-13 | 5.8e-11 | 2.2e-13 | model | CI run |
| scan delay over 64 codes: largest and smallest step, range, reversals | | 2.09 and 0.34 ps, 86.7 ps, 0 | 3.21 and 0.64 ps, 77.8 ps, 0 | schematic | CI run (two segments) |
| scan code settling, carry 31 to 32, worst reading from 1 ns on against 4 ns | | 0.055 ps | 0.003 ps | schematic | CI run (delay bench) |
| clock-path jitter gain to the data clock and the scan clock, worst of 0.25 to 1 ps; lost edges | 0.99, 0.99; 0 | 1.16, 1.09; 0 | 0.92, 0.93; 0 | schematic | CI run |
| lane with the phase and codes found at the other end of temperature and supply (`make phase`) | | 0 in 254 bits each way; 82.3 and 92.0 mV | 0 in 254 bits each way; 104.4 and 102.3 mV | schematic lane, before the summing node was drawn | `doc/phase.rst` |
| CMOS tree: PRBS7 on 16 lines | 0 errors in 2176 bits | 0 errors in 2176 bits | 0 errors in 2176 bits | schematic | CI run |
| logic bench | 0 failures; dark input flagged; no unknown output after reset | | | RTL on the model | CI run |
| logic flow at the kit's slow and fast libraries, 5 % derate: setup and hold slack, violations | slow 0.109 and 0.073 ns, fast 0.425 and 0.058 ns; 0 violations | | | routed logic | CI run (flow bench) |
| logic flow size | 14,702 cells, 227,174 µm² of cells, 54.3 % of the core | | | routed logic | CI run (flow bench) |
| TIA bandwidth of the drawn summing node alone (`benches/tia.sp`) | 2.605 GHz | 2.521 GHz | 2.672 GHz | extracted | CI run (summing node) |
| TIA bandwidth, h0 with the lane's loads (`benches/frontend.sp`) | 2.615 GHz | 2.529 GHz | 2.676 GHz | extracted | CI run |
| LP feedback, 100 MHz transfer with its sign turned (`benches/frontend_ac.sp`) | 0.126 | 0.084 | 0.172 | extracted | CI run |
| the same corner with both supplies at the other end (low and high at typical, high at slow, low at fast): LP pair V_CE, lowest with the corner's; LP transfer and its change; TIA bandwidth | 0.50 V; 0.125, 0.6 %; 2.57 and 2.64 GHz | 0.43 V; 0.083, 1.3 %; 2.51 GHz | 0.53 V; 0.174, 1.3 %; 2.80 GHz | extracted | CI run (`benches/frontend_ac.sp`) |
| highest net at an lv device over vdd, scan path at the other supply end, settled | | 0.89 mV | 0.24 mV | schematic | CI run (delay bench) |
| supply sequence, vdd 1 µs after vcc and the reverse: peak vcc current over settled; vbn with vdd at zero | 1.085; 0.27 V | 1.074; 0.33 V | 1.124; 0.24 V | schematic bias and lumped lane load | CI run (`benches/sequence.sp`) |
| monitor offset after trim, 20 mismatch samples | 4.1 mV worst | | | schematic | CI run (trim bench) |
| offset DAC worst step and smaller range, 0 and 85 °C | 3.73 and 3.58 mV; 111.7 and 110.3 mV | 3.79 and 3.60 mV; 110.4 and 109.1 mV | 3.70 and 3.54 mV; 112.7 and 109.9 mV | schematic | CI run (dac bench) |
| BIST margin map on transistors, 9 points around the trained codes | 0 disagreements in 126 monitor bits at the trained codes; 5 to 33 in 126 at the model's outermost open codes | | | schematic lane and RTL on the model | `make bist` (`doc/bist.rst`) |
| front end at the crossings of `doc/crossed_corners.rst` | slow_cold 2.368 GHz, fast_hot_low 2.928 GHz, fast_wcs_passives h0 80.3 mV | | | schematic without estimated loads | hand runs |
| sampler decisions, stressed 44-bit pattern, centre phase | 0 errors | 0 errors | 0 errors | schematic | `benches/sampler.sp` (earlier hand runs) |
| demux: 16 lines, PRBS7 | 0 errors in 256 bits, 19.4 mW | 0 errors | 0 errors | schematic | `benches/demux.sp` (earlier hand runs) |

The PRBS row compares 2 x 127 bits after a settling preamble. That is a functional check of the
lane and says nothing about its error rate, which the model estimates.

The crossed LP resistors (`tests/faults/iir_lp_crossed.patch`) leave the model bench unsettled at
every corner, and the logic ends in FAIL from ADAPT (a fault of the CI run, caught).

## CI

`.ci/run` installs what is missing, runs pytest, draws the summing node's GDS (`make layout`), and
runs `signoff run` on `signoff/summing_node.toml` and then on `signoff/madir.toml`, and prints its
wall and CPU time. The CI run took 34.3 minutes wall and 136 CPU minutes, within the 45 minutes
and under the aim of 160 CPU minutes, with every bench inside half its minutes. It misses the
30-minute aim because the flow bench, whose rows come last in the locked file, started 8 minutes
into the spec check and took 17.3 minutes, and the faults run after every other check.
Later clean-clone CIs of the same benches took 46.8 minutes and 196 CPU minutes (22faeda) and
49.3 minutes and 209 CPU minutes (41ad0c6), both SIGNOFF PASS with every bench inside half its
minutes, because every run cost 1.3 to 1.9 times its CPU on the loaded machine. The budget is
therefore not held (`ci_time` in `signoff/pending`).
No bench shares results with another: the lane and model benches each make their own block runs
at each corner. Times are wall minutes from a bench's first file to its last log; half a bench's
limit is its aim.

| bench | typical | slow | fast | limit |
|---|---|---|---|---|
| lane (block runs, training, transient; BIST beside it) | 11.0 min, 732 CPU s (179, 27, 423; BIST 46; tree 62) | 10.7 min, 651 CPU s (184, 26, 396; BIST 44) | 13.8 min, 778 CPU s (179, 19, 535; BIST 45) | 60 min |
| model (block runs one at a time) | 4.6 min, 203 CPU s | 5.0 min, 216 CPU s | 4.4 min, 204 CPU s | 60 min |
| delay (two segments and the other supply end side by side) | | 3.0 min, 265 CPU s | 3.9 min, 334 CPU s | 20 min |
| flow (synthesis to detailed route, two threads) | 17.3 min, 1846 CPU s | | | 60 min |
| jitter | 1.9 min, 113 CPU s | 1.7 min, 100 CPU s | 2.2 min, 129 CPU s | 10 min |
| tree | 3.8 min, 227 CPU s | 4.7 min, 218 CPU s | 4.3 min, 257 CPU s | 20 min |
| logic | 1.3 min, 75 CPU s in the simulator | | | 20 min |
| divider, front end, front end AC, sequence | 0.6, 0.6, 0.2, 0.1 min | 0.6, 0.6, 0.3, 0.1 min | 0.6, 0.6, 0.2, 0.1 min | 20, 10, 5, 5 min |
| trim (20 samples), dac (6 runs) | under 0.5 min a sample; 0.1 min a run | | | 10 min |
| summing node: DRC, LVS, extraction, tia | DRC 5 s, LVS and extraction under 1 s; tia 0.1 min | 0.1 min | 0.1 min | 5 min |

The summing node's configuration took under a minute, its LVS fault 2 s. The spec check of
`signoff/madir.toml` ended after 25.2 minutes, and its four faults ran after it, 7.8 minutes in all:
the crossed-LP patch on `adaptation_settle` reran the model bench at three corners, the h1-sign patch
the logic bench, the crossed-LP patch on `lp_feedback_sign` the AC front end and the offset DAC patch
the dac bench; each was caught.

Every ngspice run takes one of as many machine-wide slots as there are cores (`madir/spice.py`,
"Core slots"), because signoff starts one bench a core while the lane, model and delay benches
start several runs side by side. The lane, model and logic benches, whose 60 and 20 minute limits
leave them the most room, run niced, so the delay bench's segments take the cores first. The flow
bench's two OpenROAD threads take no slot.

## Operating point

Only the noise run asks ngspice for a DC operating point, from a nodeset taken at the end of a
power-up of the front end (gmin stepping at once). Every other block run and the lane run are power-up
transients from zero (`uic`): the supplies, the bandgap and the code levels rise over 5 ns, the
light sits at its mean, and the 8 GHz clock rests at zero differential until 45 ns
(`lane.CLOCK_START`, the one start time of every clocked run), when the HBTs' own heating, with a
time constant near 6 ns, has settled as well as the bias. The bias brings vgn and vcas up first
and holds vbn low until vgn is up, so no HBT tail runs above its current while vdd lags. In the lane
the three nets are within about 1 % of the current they set 16.4, 19.5 and 12.8 ns after the supply
ramp at typical, slow and fast, with vbn at most 13 to 21 mV above its value on the way (CI run),
against an aim of about 10 ns (`bias_settle` in `signoff/pending`). Either supply may come first:
`benches/sequence.sp` powers the bias and a lumped lane load with vdd 1 µs after vcc and the
reverse, and vbn stays at or under 0.33 V while vdd is absent, with the vcc current at most 12 %
over its settled value on the way (CI run). A 1.25 mV idle offset in the
clock receiver holds the clock path and the dividers static until the clock starts.

The time step follows the circuit's state. A run with a clock path has a 5 GHz sine pair on its
own RC node up to 26 ns, which holds the step near 28 ps while the devices turn on and vbn rises
and turns the tails on, a 50 ps step up to the clock start, and a 100 GHz pair (about 2.5 ps) from
then on; the lane transient takes a 50 GHz pair there, which moved its sampler input by at most
0.58 mV. Runs with no clock path (the DC balance, the h1 step, the monitor terms, the front-end
pulse, the heating tail and the noise run's power-up) take the 5 GHz pair over the first 6 ns and
a 50 ps step after it, and the pulse runs take the 100 GHz pair again over their read window.
Clocked runs and power-ups use KLU, the `.noise` run Sparse.
The lane deck ends at the 16 cml2cmos outputs, each loaded by the input gates of a tree sampler,
because the tree's latches hold dynamic nodes with no DC solution under a static clock. The same
lane script runs the 16-line tree at the corner with PRBS data and adds its supply power to the
energy. `doc/failures.rst` keeps what failed on the way, with the behavioural lane and the block swaps
that found the data delay as the block that stopped the lane.

## Training

The lane is trained by its own logic. At each corner the lane bench measures the blocks on
transistors (the front end's pulse response and precursor at the sampler input, the HP and LP paths'
unit-code responses through the real samplers and mux, the data sampler's and the monitor's h1 steps,
the monitor's gain, threshold step and offset, the scan delay's step and the code that meets the data
phase, the DC transfer of the ioff DAC at the mean light, and the `.noise` spectrum at the sampler
input). It builds the bit-by-bit model of the corner from them (`madir/model.py`), runs the RTL in
Icarus under cocotb against that model until READY (`madir/training.py`), and puts the trained codes
h1, hp, lp, ioff, mon_off and mon_dly into the transistor deck. The model bench does the same without
the transistor lane and prints the settle time, the statistical eye and the BER estimates. The logic
is described in `doc/logic.rst`.

The front end's pulse is half the difference of two runs with the same light step, with and without
the one, because the front end's own heating still settles after the light leaves its mean. A long
step gives that tail's amplitude and time constant (about 5 mV and 6 ns at the sampler input), which
the model does not yet carry as a term of its own. The scan delay is read at code 32, held from the
power-up, and at code 40, so the model knows where the monitor samples at the mon_dly of training.
The LMS updates hp and lp on the decided bits d[n−1] to d[n−4] weighted like each injection path's
cursors at typical, because at fast the HP path lands mostly on the first postcursor.

The model's rates are estimates. They assume the noise of the `.noise` run, integrated to 32 GHz at
the sampler input, and 1 ps rms of sampling jitter, which is not simulated.

## Drawn summing node

`layout/summing_node.py` draws the TIA summing node from the kit's pcells (`make layout`): 19
npn13G2, 17 rppd, 5 rsil and 3 cap_cmim in a 128 by 78 µm cell. The TIA and its replica are one
drawn half and its mirror image, so both inputs and both outputs carry the same wires, and the
supply-sense devices sit on the centre line between them. R_F runs under the input device and the
follower, from the input's base to the follower's emitter, which keeps the feedback loop as short
as the devices allow. The replica's `input_esd` sits at lane level on the `rep_in` port, because the
sign-off does not extract the kit's ESD devices. The extraction holds 139.5 fF of wiring, 2.6 fF of
it on each output and 5.6 fF on the TIA input. Every bench of `signoff/madir.toml` that holds the
summing node simulates that extraction, and the block's estimated wire loads are gone from its
schematic. `benches/tia.sp` benches the block alone with its real input and the post-amplifier as
load. A planted slip (`tests/faults/summing_node_feedback_via.patch`, the Via1 between the
follower's emitter and R_F left out) must fail LVS.

![summing node layout](doc/plots/summing_node_layout.png)

## Logic flow

The logic goes through the kit's stock OpenROAD flow (`flow/`, `madir/flow_bench.py`) with the
kit's slow and fast libraries in one session, a 5 % derate early and late and a hold margin of
50 ps. The flow bench prints the setup and hold slack at each corner, the violations after detailed
routing and the derate read back from the constraints the last step timed with. The global router
keeps three quarters of Metal2 and 60 % of Metal3 free, because every cell pin is reached on Metal2
and the detailed router otherwise spends most of the run clearing Metal2 shorts. The SDC's port
budgets follow `doc/interfaces.rst`; `mon`'s window is counted from the clock pin of the register
that takes it.

## BIST

The lane bench runs the logic's eye scan (Icarus under cocotb) against the corner's model with the
trained codes, beside the transistor lane, and compares the map's eye height with the transistor
eye of the same run (`bist_eye_agreement`). The compared map is drawn with the model's noise and
jitter off, as the transistor lane has none, with every PRBS7 pattern counted twice a point. The
map with the model's stated noise and jitter, the one a user would read, is printed beside it over
seeds 1 to 5. `make bist` draws a coarse map on the transistor lane itself at one corner; its last
run is in `doc/bist.rst`.

## Use

```
make lane CORNER=typical    # the lane bench at one corner, through signoff sim, with its plots
make layout                 # the summing node's GDS (build/gds) and its picture in doc/plots
make bist CORNER=typical    # a coarse margin map on the transistor lane beside the model's
make datasheet              # doc/datasheet.md from the last signoff run of each configuration
make phase                  # the lane with its phase and codes held across temperature and supply
make check                  # pytest, make layout, then signoff run on both configurations
```

`make bist` and `make phase` run outside CI. `make bist` takes about half an hour on 3 cores and
records its map in `doc/bist.rst`; `make phase` runs four lanes side by side in about half an hour on
8 cores and records them in `doc/phase.rst`. `make datasheet` needs a `signoff run` of
`signoff/madir.toml` and of `signoff/summing_node.toml` under `build/signoff`.

Every ngspice run that the project's Python starts waits for one of as many slots as the machine has
cores (file locks under the system's temporary folder, shared by every checkout of one user), so
runs started by hand beside a CI run share its cores rather than slow every run.

Block benches run by hand on one corner:

```
python3 -m madir.spice benches/sampler.sp slow sampler mux21 monitor_slicer offset_dac
python3 -m madir.logic_bench                              # the logic bench on the typical model
python3 -m madir.crossed                                  # block benches at the crossed corners
```

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `demux.sp` and `lane.sp` are the levels above the leaves |
| `benches/` | plain ngspice block benches |
| `madir/` | characterisation, bit-by-bit model, lane bench, measurements, plots |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | pytest of the measurements and the model; `tests/cases/` holds inputs the project writes |
| `layout/` | the summing node's layout script |
| `flow/` | the logic's OpenROAD flow configuration, constraints and hooks |
| `doc/` | datasheet, interfaces, logic, BIST, design review, failures, crossed corners, plots |

## Tools

The project needs these on the machine:

- ngspice 45 with the SG13G2 kit under `$PDK_ROOT` (OSDI models for PSP and the kit's resistors,
  and the kit's KLayout pcells).
- Python 3.11 with `venv`; `make setup` installs numpy, scipy, matplotlib, pytest and cocotb into
  `.venv`.
- Icarus Verilog 12 or later on PATH, for the logic bench and the training (`.ci/run` installs the
  distribution's package when none is found).
- A Python with KLayout's module as `$PYTHON_EXE`, for `make layout`.
- Magic and netgen, which the sign-off runs for the drawn block's LVS and extraction.
- Yosys with `read_slang`, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, for the flow
  bench.
- `signoff`, the project's sign-off command.

## Sign-off

`signoff run signoff/summing_node.toml` judges the drawn summing node (DRC, LVS, extraction and
`tia_bandwidth` on the extraction) and `signoff run signoff/madir.toml` every other row of the
specification, with the summing node's extraction in every bench that holds it. `make check` runs
both, and `.ci/run` runs `make check` on a clean clone. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its
reason, and is not signed off.

`signoff run signoff/madir.toml --release`, run once on a clean clone of e3cb208 after its CI,
ended SIGNOFF PASS: spec 46 of 46 items and faults 4 of 4, 33.6 minutes wall and 134 CPU minutes.
No row of the specification stands open or out of reach. What `signoff/pending` still lists are the
project's own rows: the crossed-corner misses of the front end, the bias settling against its aim,
the idle mixer vector's settling, the monitor's power against its plan, the sampler's window at
slow, the lane's own phase training, three review items, the front end's slow heating tail in the
model, two bench notes and the eight-lane array, each with its reason. The stretch rows stay
missed: 7.43 pJ/b against 4.0, and an estimated BER at 30 µApp of 5.8e-11 at slow (5.1e-13 at
typical, 2.2e-13 at fast) against 1e-12, with the noise of the `.noise` run and 1 ps rms jitter.
