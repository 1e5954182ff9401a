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

Every figure below names the run that made it and whether it comes from the schematic (the
transistor netlists of `circuits/` with estimated wire loads) or the model. Nothing is extracted yet.
The runs:

- "CI run": a clean clone's `.ci/run` on a93d232 with an empty HOME, 8 cores, one ngspice thread a
  run, ending SIGNOFF OPEN (every failed item stands in `signoff/pending`); the plots in
  `doc/plots/` are drawn from its lane bench at typical. Its figures equal those of the CI runs on
  9af4dc3, bdf9324, 9357723 and 39b09bb, which ran the same circuits and decks and differ only in
  how the benches share the cores.

| figure | typical | slow | fast | source | run |
|---|---|---|---|---|---|
| PRBS7 errors at the 16 demux lines | 0 in 254 bits | 0 in 254 bits | 0 in 254 bits | schematic lane | CI run |
| eye at the data sampler input, h1 term removed | 108.2 mV, 0.96 UI | 87.9 mV, 0.91 UI | 114.7 mV, 0.96 UI | schematic lane | CI run |
| residual postcursors 2 to 8, trained codes | 5.0 % of h0 | 9.6 % | 3.3 % | schematic lane | CI run |
| model eye against the transistor eye, same bits and codes | 113.1 against 108.2 mV (4.6 %) | 93.5 against 87.9 mV (6.4 %) | 116.5 against 114.7 mV (1.6 %) | model and schematic lane | CI run |
| energy per bit | 7.44 pJ/b (vcc 111.0 mW, vdd 7.0 mW, tree 1.0 mW) | | | schematic lane and tree | CI run |
| power per block group, vcc: front end, decisions, clock path, demux, level shift, bias, monitor; vdd: DACs and bias, CMOS | 20.1, 21.8, 22.4, 19.3, 3.8, 1.7, 21.9 mW; 4.5, 2.4 mW | | | schematic lane | CI run |
| worst voltage across an lv device, data window | 1.200 V | 1.140 V | 1.260 V | schematic lane | CI run |
| bias settled after the supply ramp (vbn 1.5 mV, vgn 1 mV, vcas 1 %) | 16.5 ns | 19.7 ns | 12.9 ns | schematic lane | CI run |
| vbn above its settled value during the start-up | 13.2 mV | 14.6 mV | 20.7 mV | schematic lane | CI run |
| trained codes h1, hp, lp, ioff (mon_off, mon_dly) | 35, 33, 38, 58 (32, 32) | 46, 39, 57, 80 (32, 32) | 14, 46, 36, 42 (32, 32) | RTL on the model | CI run |
| adaptation settle, word clocks | 3843 | 5379 | 2819 | RTL on the model | CI run |
| main cursor h0, 1 UI light pulse | 64.5 mV | 59.1 mV | 65.0 mV | schematic | CI run |
| baseline drift in the pulse window; heating tail after a light step | −44 µV/UI; 5.2 mV, 6.0 ns | −38 µV/UI; 4.2 mV, 5.9 ns | −48 µV/UI; 5.7 mV, 6.0 ns | schematic | CI run |
| monitor h1 step against the sampler's | 0.45 % apart | 2.8 % | 2.2 % | schematic | CI run |
| scan delay per mon_dly code near the mid code, code meeting the data phase | 1.25 ps, 31.3 | 0.81 ps, 31.0 | 1.68 ps, 31.4 | schematic | CI run |
| statistical eye at 1e-12 (4.9 mV rms noise, 1 ps rms jitter assumed) | 46.8 mV, 0.45 UI | 28.8 mV, 0.35 UI | 50.8 mV, 0.49 UI | model | CI run |
| BER estimate at 30 µApp (same noise and jitter) | 1.2e-13 | 6.1e-11 | 1.8e-14 | model | CI run |
| scan delay over 64 codes: largest and smallest step, range, reversals | | 2.08 and 0.32 ps, 86.6 ps, 0 | 3.29 and 0.23 ps, 77.6 ps, 0 | schematic | CI run (seven segments) |
| clock-path jitter gain to the data clock and the scan clock, worst of 0.25 to 1 ps; lost edges | 0.99, 0.99; 0 | 1.16, 1.09; 0 | 0.92, 0.93; 0 | schematic | CI run |
| lane with the phase and codes found at the other end of temperature and supply (`make phase`) | | 0 in 254 bits each way; 82.3 and 92.0 mV | 0 in 254 bits each way; 104.4 and 102.3 mV | schematic lane | `doc/phase.rst` |
| CMOS tree: PRBS7 on 16 lines | 0 errors in 2176 bits | 0 errors in 2176 bits | 0 errors in 2176 bits | schematic | CI run |
| logic bench | 0 failures; dark input flagged; no unknown output after reset | | | RTL on the model | CI run |
| lane bench: block runs, training, lane transient (CPU s), wall | 192, 21, 465; 13.4 min | 189, 29, 400; 19.6 min | 195, 20, 547; 14.7 min | schematic | CI run |
| TIA bandwidth, h0 (`benches/frontend.sp`) | 2.74 GHz, 65.7 mV | 2.62 GHz, 61.6 mV | 2.81 GHz, 64.3 mV | schematic | CI run |
| LP feedback, 100 MHz transfer with its sign turned (`benches/frontend_ac.sp`) | 0.126 | 0.084 | 0.172 | schematic | CI run |
| the same corner with both supplies at the other end (low and high at typical, high at slow, low at fast): LP pair V_CE, lowest with the corner's; LP transfer and its change; TIA bandwidth | 0.50 V; 0.125, 0.6 %; 2.69 and 2.76 GHz | 0.43 V; 0.083, 1.3 %; 2.59 GHz | 0.53 V; 0.174, 1.3 %; 2.95 GHz | schematic | CI run (`benches/frontend_ac.sp`) |
| highest net at an lv device over vdd, scan path at the other supply end, settled | | 0.13 mV | 0.17 mV | schematic | CI run (delay bench) |
| supply sequence, vdd 1 µs after vcc and the reverse: peak vcc current over settled; vbn with vdd at zero | 1.085; 0.27 V | 1.074; 0.33 V | 1.124; 0.24 V | schematic bias and lumped lane load | CI run (`benches/sequence.sp`) |
| monitor offset after trim, 20 mismatch samples | 4.1 mV worst | | | schematic | CI run (trim bench) |
| offset DAC worst step and smaller range, 0 and 85 °C | 3.73 and 3.58 mV; 111.7 and 110.3 mV | 3.79 and 3.60 mV; 110.4 and 109.1 mV | 3.70 and 3.54 mV; 112.7 and 109.9 mV | schematic | CI run (dac bench) |
| sampler decisions, stressed 44-bit pattern, centre phase | 0 errors | 0 errors | 0 errors | schematic | `benches/sampler.sp` (earlier hand runs) |
| demux: 16 lines, PRBS7 | 0 errors in 256 bits, 19.4 mW | 0 errors | 0 errors | schematic | `benches/demux.sp` (earlier hand runs) |

The PRBS row compares 2 x 127 bits after a settling preamble. That is a functional check of the
lane and says nothing about its error rate, which the model estimates.

The crossed LP resistors (`tests/faults/iir_lp_crossed.patch`) leave the model bench unsettled at
every corner: the logic ends in FAIL from ADAPT after about 26000 word clocks, and
settle_word_clocks reads the run's bound of 37760 (faults of the CI run).

## CI

`.ci/run` installs what is missing, runs pytest and then `signoff run signoff/madir.toml`, and
prints its wall and CPU time. The CI run took 28.9 minutes wall and 133 CPU minutes, inside the aim
of 30 and 160 (45 and 200 at most), with every bench inside half its minutes. No bench shares
results with another: the lane and model benches each make their own block runs at each corner.
Times are wall minutes from a bench's first file to its last log; half a bench's limit is its aim.

| bench | typical | slow | fast | limit |
|---|---|---|---|---|
| lane (block runs, training, transient) | 13.4 min, 746 CPU s (192, 21, 465; tree 68) | 19.6 min, 618 CPU s (189, 29, 400) | 14.7 min, 762 CPU s (195, 20, 547) | 60 min |
| model (block runs one at a time) | 4.8 min, 211 CPU s | 5.0 min, 221 CPU s | 4.6 min, 213 CPU s | 60 min |
| delay (seven segments and the other supply end side by side) | | 4.2 min, 893 CPU s | 9.6 min, 1132 CPU s | 20 min |
| jitter | 2.2 min, 131 CPU s | 2.1 min, 122 CPU s | 2.7 min, 157 CPU s | 10 min |
| tree | 5.8 min, 269 CPU s | 5.8 min, 248 CPU s | 5.8 min, 287 CPU s | 20 min |
| logic | 2.2 min, 86 CPU s in the simulator | | | 20 min |
| divider, front end, front end AC, sequence | 0.6, 0.7, 0.2, 0.1 min | 0.7, 0.6, 0.3, 0.1 min | 0.6, 0.6, 0.2, 0.1 min | 20, 10, 5, 5 min |
| trim (20 samples), dac (6 runs) | under 0.5 min a sample; 0.1 min a run | | | 10 min |

The spec check ended after 19.7 minutes. The faults ran after every other check, 8.8 minutes in
all: the crossed-LP patch on `adaptation_settle` reran the model bench at three corners (8.8
minutes), the h1-sign patch the logic bench (2.8 minutes), the crossed-LP patch on
`lp_feedback_sign` the AC front end (0.5 minutes) and the offset DAC patch the dac bench (0.4
minutes); each was caught.

Every ngspice run takes one of as many machine-wide slots as there are cores (`madir/spice.py`,
"Core slots"), because signoff starts one bench a core while the lane, model and delay benches
start several runs side by side. The lane, model and logic benches, whose 60 and 20 minute limits
leave them the most room, run niced, so their runs look for a free slot ten times less often and
the delay bench's segments take the cores first. With the lane and model benches at normal
priority the delay bench at fast had taken 9.5 to 10.8 minutes in four CI runs of the same
circuits; the lane bench at slow now waits longest, at 19.6 of its 60 minutes.

The next clean-clone CI, on 792fdd2 with the same code, took 35.5 minutes wall and 184 CPU minutes,
ending SIGNOFF OPEN with the same figures. Every run cost 30 to 50 % more CPU there (a delay
segment at fast 203 to 241 CPU s against 140 to 156), and the delay bench took 11.1 and 11.3 of its
20 minutes and the tree bench at typical 12.8 of 20, past half (`ci_time` in `signoff/pending`).

## Operating point

Only the noise run asks ngspice for a DC operating point, from a nodeset taken at the end of a
power-up of the front end (gmin stepping at once). Every other block run and the lane run are power-up
transients from zero (`uic`): the supplies, the bandgap and the code levels rise over 5 ns, the
light sits at its mean, and the 8 GHz clock rests at zero differential until 45 ns
(`lane.CLOCK_START`, the one start time of every clocked run), when the HBTs' own heating, with a
time constant near 6 ns, has settled as well as the bias. The bias brings vgn and vcas up first
and holds vbn low until vgn is up, so no HBT tail runs above its current while vdd lags. In the lane
the three nets are within about 1 % of the current they set 16.5, 19.7 and 12.9 ns after the supply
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

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the SG13G2 kit under `$PDK_ROOT` (OSDI models for PSP and the kit's resistors).
- Python 3.11 with `venv`; `make setup` installs numpy, scipy, matplotlib, pytest and cocotb into
  `.venv`.
- Icarus Verilog 12 or later on PATH, for the logic bench and the training (`.ci/run` installs the
  distribution's package when none is found).

## Use

```
make lane CORNER=typical    # the lane bench at one corner, through signoff sim, with its plots
make phase                  # the lane with its phase and codes held across temperature and supply
make check                  # pytest, then signoff run signoff/madir.toml
```

`make phase` runs outside CI, four lanes side by side in about half an hour on 8 cores;
`doc/phase.rst` holds its last results.

`make bist`, `make layout` and `make datasheet` are not built yet and fail with a message.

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
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurements and the model; `tests/cases/` holds inputs the project writes |
| `doc/` | interfaces, design review, failures, plots |
