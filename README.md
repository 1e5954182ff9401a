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

- "CI run": a clean clone's `.ci/run` on 786a03b, one ngspice thread a run, in which every bench
  finished but the lane bench, which passed its 60 minutes at every corner, and the dac bench at
  fast and 85 °C, which met NaN in its power-up and has been mended since (see CI below);
- "lane run": `python3 -m madir.bench lane` by hand at typical on 1081bec, before the decision run
  and the bias start-up follower;
- "earlier lane runs": the same bench at slow and fast on the commit that added the monitor's load
  to the injection runs.

| figure | typical | slow | fast | source | run |
|---|---|---|---|---|---|
| PRBS7 errors at the 16 demux lines | 0 in 254 bits | 0 in 254 bits | 0 in 254 bits | schematic lane | lane run; earlier lane runs |
| eye at the data sampler input, h1 term removed | 104.0 mV, 0.94 UI | 80.6 mV, 0.88 UI | 101.4 mV, 0.84 UI | schematic lane | lane run; earlier lane runs |
| residual postcursors 2 to 8, trained codes | 1.8 % of h0 | 7.4 % | 4.6 % | schematic lane | lane run; earlier lane runs |
| model eye against the transistor eye, same bits and codes | 105.4 against 104.0 mV (1.3 %) | 88.6 against 80.6 mV (9.9 %) | 104.1 against 101.4 mV (2.6 %) | model and schematic lane | lane run; earlier lane runs |
| energy per bit | 7.82 pJ/b (vcc 117.3 mW, vdd 6.7 mW, tree 1.1 mW) | | | schematic lane and tree | lane run |
| worst voltage across an lv device, data window | 1.200 V | 1.150 V | 1.271 V | schematic lane | lane run; earlier lane runs |
| bias within 1 % after the supply ramp | 26.6 ns | 41 ns | 20 ns | schematic lane | lane run; earlier lane runs |
| lane transient, CPU | 2785 s on a loaded machine (778 s alone in an earlier run) | 902 s | 918 s | schematic lane | lane run; earlier lane runs |
| trained codes h1, hp, lp, ioff | 35, 35, 37, 58 | 49, 42, 56, 79 | 13, 58, 39, 42 | RTL on the model | CI run |
| adaptation settle, word clocks | 4867 | 6403 | 14595 | RTL on the model | CI run |
| main cursor h0, 1 UI light pulse | 65.8 mV | 59.1 mV | 65.1 mV | schematic | CI run |
| monitor h1 step against the sampler's | 0.34 % apart | 2.7 % | 2.2 % | schematic | CI run |
| scan delay per mon_dly code, code meeting the data phase | 1.51 ps, 34.6 | 1.43 ps, 33.8 | 1.41 ps, 35.3 | schematic | CI run |
| statistical eye at 1e-12 (4.9 mV rms noise, 1 ps rms jitter assumed) | 39.3 mV, 0.41 UI | 26.7 mV, 0.38 UI | 36.8 mV, 0.34 UI | model | CI run |
| BER estimate at 30 µApp (same noise and jitter) | 3.3e-13 | 9.0e-11 | 5.0e-14 | model | CI run |
| block runs of one corner, CPU | 828 s | 824 s | 896 s | schematic | CI run (model bench) |
| TIA bandwidth, h0 | 2.73 GHz | 2.60 GHz | 2.80 GHz, 64.1 mV | schematic | `benches/frontend.sp` (fast on the present bench) |
| LP feedback, 100 MHz transfer with its sign turned | 0.123 | 0.082 | 0.169 | schematic | `benches/frontend_ac.sp` |
| monitor offset after trim, 20 mismatch samples | 4.1 mV worst | | | schematic | trim bench |
| offset DAC step and range at 0 and 85 °C | 3.52 to 3.63 mV, ±109 mV or more | | | schematic | dac bench |
| scan delay step, range, reversals | | 3.00 ps, 86.8 ps, 0 | 3.26 ps, 88.6 ps, 0 | schematic | CI run (four segments) |
| sampler decisions, stressed 44-bit pattern, centre phase | 0 errors | 0 errors | 0 errors | schematic | `benches/sampler.sp` |
| demux: 16 lines, PRBS7 | 0 errors in 256 bits, 19.4 mW | 0 errors | 0 errors | schematic | `benches/demux.sp` |
| CMOS tree: PRBS7 on 16 lines | 0 errors in 2176 bits | 0 errors in 2176 bits | 0 errors in 2176 bits | schematic | CI run |
| logic bench | 0 failures; dark input flagged; no unknown output after reset | | | RTL on the model | logic bench |

The PRBS row compares 2 x 127 bits after a settling preamble. That is a functional check of the
lane and says nothing about its error rate, which the model estimates.

The crossed LP resistors (`tests/faults/iir_lp_crossed.patch`) leave the model bench at typical
unsettled: the logic ends in FAIL from ADAPT, and settle_word_clocks reads the run's bound of 37760
(model bench by hand on the patched copy).

## CI

CI runs three lane and three model benches, each with its own block runs, and then the model bench
three more times for the crossed-LP fault. One clocked decision run per corner gives the scan delays
and mux21's output around an isolated decided one, and the HP and LP injection runs replay that
output into a front end with no clock path, so a corner's block runs cost about 830 to 900 CPU s
(1420 before). The latest clean-clone CI (CI run) took 93 minutes and 292 CPU minutes and failed. Its spec
check ended after 60 minutes with 16 of 34 items passed: the lane benches passed their 60 minutes at
every corner, their transients at about 2070 CPU s each when stopped, and the dac bench met NaN at
fast and 85 °C. The faults took 32 minutes: the crossed-LP patch failed `adaptation_settle` and
`lp_feedback_sign` at every corner and the h1 sign patch failed the logic bench, while the offset DAC
patch could catch nothing, as the clean dac bench had failed too. signoff gives each fault a quarter
of the cores, so the crossed-LP model benches ran in two waves. The model benches, the
delay benches (1908 and 2433 CPU s, 17 minutes each in four segments) and the tree benches (563 to
638 CPU s) finished. A lane transient costs about 35 CPU minutes on its own: about 9000 steps of
power-up at 5 ps (every longer step tried met NaN) and 10000 steps at the 2.5 ps guard. The lane
bench now runs two block runs at a time, and at fast it still passed its 60 minutes alone (`signoff sim`, block runs 11 minutes, the lane transient past 2574 CPU s). Since then the clock
receiver's idle offset lets the clocked power-ups take 50 ps steps, and the power-ups from zero use
KLU: by `signoff sim`, the lane bench at typical took 1709 CPU s (block runs 370, the lane transient
beside its tree run 1080) and the delay bench at fast 1826 CPU s. No whole CI has run on this state
yet, so its time against the aim of 30 minutes and 160 CPU minutes is open (`ci_time` in
`signoff/pending`).

## Operating point

No bench asks ngspice for a DC operating point. Every block run and the lane run are power-up
transients from zero (`uic`): the supplies, the bandgap and the code levels rise over 5 ns, the
light sits at its mean, and the 8 GHz clock rests at zero differential until 45 ns
(`lane.CLOCK_START`, the one start time of every clocked run), when the HBTs' own heating, with a
time constant near 6 ns, has settled as well as the bias. The bias brings vgn and vcas up first
and holds vbn low until vgn is up, so no HBT tail runs above its current while vdd lags. In the lane
the three nets are within about 1 % of the current they set 17.4, 19.8 and 12.9 ns after the supply
ramp at typical, slow and fast, with vbn at most 13 to 20 mV above its value on the way (lane
runs by hand with the clock at 30 ns). A 1.25 mV idle offset in the clock receiver holds the clock path and the dividers
static until the clock starts.

The time step follows the circuit's state. A run with a clock path has a 100 GHz sine pair on its
own RC node over the first 8 ns, which holds the step near 2.5 ps while the devices turn on, a
10 GHz pair (about 25 ps) while vbn rises and turns the tails on, up to 26 ns, a 50 ps step up to
the clock start, and the 100 GHz pair again from then on. Runs with no clock path (the DC balance,
the h1 step, the monitor terms, the front-end pulse, the heating tail and the noise run's power-up)
take the 100 GHz pair over the supply ramp and a 50 ps step after it, and the pulse runs take the
pair again over their read window. Clocked runs and power-ups use KLU, the `.noise` run Sparse.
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
make check                  # pytest, then signoff run signoff/madir.toml
```

`make bist`, `make layout` and `make datasheet` are not built yet and fail with a message.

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
