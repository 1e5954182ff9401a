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
"Lane runs" are `python3 -m madir.bench lane` by hand at typical, slow and fast on the commit that
added the monitor's load to the injection runs, one ngspice thread each.

| figure | typical | slow | fast | source | run |
|---|---|---|---|---|---|
| PRBS7 errors at the 16 demux lines | 0 in 254 bits | 0 in 254 bits | 0 in 254 bits | schematic lane | lane runs |
| eye at the data sampler input, h1 term removed | 100.4 mV, 0.90 UI | 80.6 mV, 0.88 UI | 101.4 mV, 0.84 UI | schematic lane | lane runs |
| residual postcursors 2 to 8, trained codes | 1.8 % of h0 | 7.4 % | 4.6 % | schematic lane | lane runs |
| trained codes h1, hp, lp, ioff | 38, 35, 39, 58 | 49, 45, 58, 79 | 21, 42, 31, 42 | RTL on the model | lane runs |
| model eye against the transistor eye, same bits and codes | 105.2 against 100.4 mV (4.8 %) | 88.6 against 80.6 mV (9.9 %) | 104.1 against 101.4 mV (2.6 %) | model and schematic lane | lane runs |
| adaptation settle, word clocks | 5379 | 6403 | 8963 | RTL on the model | lane runs |
| energy per bit | 7.82 pJ/b (vcc 117.4 mW, vdd 6.7 mW, tree 1.1 mW) | | | schematic lane and tree | lane runs |
| power by block group | front 20.1, decide 21.8, clock 25.6, demux 19.2, monitor 25.2, cml2cmos 6.2, bias 1.7, DACs 4.1 mW | | | schematic lane | lane runs |
| worst voltage across an lv device | 1.200 V | 1.150 V | 1.271 V | schematic lane | lane runs |
| bias within 1 % after the supply ramp | 26 ns | 41 ns | 20 ns | schematic lane | lane runs |
| lane transient, CPU | 778 s | 902 s | 918 s | schematic lane | lane runs |
| statistical eye at 1e-12 (4.9 mV rms noise, 1 ps rms jitter assumed) | 38.2 mV, 0.42 UI | 22.9 mV, 0.31 UI | 39.7 mV, 0.40 UI | model | lane runs |
| BER estimate at 30 µApp (same noise and jitter) | 2.2e-13 | 1.3e-10 | 3.7e-14 | model | lane runs |
| TIA bandwidth | 2.73 GHz | 2.60 GHz | 2.80 GHz | schematic | `benches/frontend.sp` |
| LP feedback, 100 MHz transfer with its sign turned | 0.123 | 0.082 | 0.169 | schematic | `benches/frontend_ac.sp` |
| monitor h1 step against the sampler's | 1.001 | 0.969 | 1.020 | schematic | block runs of the lane runs |
| monitor offset after trim, 20 mismatch samples | 4.1 mV worst | | | schematic | trim bench |
| offset DAC step and range at 0 and 85 °C | 3.52 to 3.63 mV, ±109 mV or more | | | schematic | dac bench |
| scan delay step, range, reversals | | 2.7 ps, 87.4 ps, 0 | 3.18 ps, 88.6 ps, 0 | schematic | delay bench |
| sampler decisions, stressed 44-bit pattern, centre phase | 0 errors | 0 errors | 0 errors | schematic | `benches/sampler.sp` |
| demux: 16 lines, PRBS7 | 0 errors in 256 bits, 19.4 mW | 0 errors | 0 errors | schematic | `benches/demux.sp` |
| CMOS tree: PRBS7 on 16 lines | 0 errors in 2176 bits | 0 errors | 0 errors | schematic | tree bench |
| logic bench | 0 failures; dark input flagged; no unknown output after reset | | | RTL on the model | logic bench |

The slow column comes from a second run after the light was aligned to the settled data clock
(`doc/failures.rst`, Lane); the first had given 41.8 mV against the model's 88.6 mV.

The PRBS row compares 2 x 127 bits after a settling preamble. That is a functional check of the
lane and says nothing about its error rate, which the model estimates.

## Operating point

No bench asks ngspice for a DC operating point. Every block run and the lane run are power-up
transients from zero (`uic`): the supplies, the bandgap and the code levels rise over 5 ns, the
light sits at its mean, and the 8 GHz clock rests at zero differential until 45 ns, after the bias
has settled. The step is held at 5 ps during the power-up. From the clock start on, a 100 GHz sine pair on its
own RC node holds it near 2.5 ps in the lane run, and a PWL source whose corners fall every 2 ps
holds it near 2 ps in the block runs.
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

The behavioural reference lane (`benches/reference/`, never read by a signoff row) runs with any set
of blocks in transistors, at typical:

```
python3 -m madir.reference steps                          # the swap ladder, one block at a time
python3 -m madir.reference run NAME --transistor idac6,postamp
```

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `demux.sp` and `lane.sp` are the levels above the leaves |
| `benches/` | plain ngspice block benches; `benches/reference/` holds the behavioural stand-ins |
| `madir/` | characterisation, bit-by-bit model, lane bench, measurements, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurements and the model; `tests/cases/` holds inputs the project writes |
| `doc/` | interfaces, design review, failures, plots |
