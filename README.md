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
```

## Results

Every figure below names the run that made it. All are from schematics (the transistor netlists of
`circuits/` with estimated wire loads); nothing is extracted yet and none comes from the model unless
the row says so. The lane figures are from the lane bench in one CI run (`signoff run`), the same
bench that `make lane CORNER=typical` runs through `signoff sim`.

| figure | value | source | run |
|---|---|---|---|
| PRBS7 errors at the 16 demux lines | 0 errors in 254 bits | schematic lane | lane bench, CI run, typical |
| eye at the data sampler input, h1 term removed | 109.3 mV, 0.85 UI | schematic lane | lane bench, CI run, typical |
| eye centre offset | 0.5 mV | schematic lane | lane bench, CI run, typical |
| residual postcursors 2 to 8, least-squares codes | 2.0 % of h0 | schematic lane | lane bench, CI run, typical |
| codes h1, hp, lp, ioff | 26, 23, 23, 56 | solved from the block runs | lane bench, CI run, typical |
| model eye against the transistor eye, same bits and codes | 137.3 mV against 109.3 mV (26 % apart) | model and schematic | lane bench, CI run, typical |
| power of vcc, vdd and the tree | 136.4 mW, 5.2 mW, 1.1 mW | schematic lane and tree | lane bench, CI run, typical |
| energy per bit | 8.92 pJ/b | schematic lane and tree | lane bench, CI run, typical |
| worst voltage across an lv device during the data | 1.235 V (cml2cmos output inverter, switching overshoot) | schematic lane | lane bench, CI run, typical |
| mux select to latch hold edge skew | 1.0 ps | schematic lane | lane bench, CI run, typical |
| bias within 1 % of its final value after the supply ramp | 28 ns (slow 34, fast 21) | schematic lane | lane bench, CI run |
| main cursor h0 at the sampler input | 70.5 mV (slow 57.0, fast 81.5) | schematic block runs | lane bench, CI run |
| CPU time of the lane bench at typical | 639 s of ngspice, 358 s of it the lane transient | | lane bench, CI run |
| lane at slow: errors, eye | 26 errors in 254 bits, 33.8 mV, 0.68 UI | schematic lane | lane bench, CI run |
| lane at fast: errors, eye, energy | 0 errors in 254 bits, 131.9 mV, 0.86 UI, 10.4 pJ/b | schematic lane | lane bench, CI run |
| TIA transimpedance, bandwidth | 2.33 kΩ, 2.67 GHz (slow 2.15, fast 3.29 GHz) | schematic | `benches/frontend.sp` |
| sampler decisions, stressed 44-bit pattern | 0 errors (slow: 1 error) | schematic | `benches/sampler.sp` |
| h1 tap step, input-referred | 0.224 mV/µA | schematic | `benches/sampler_h1.sp` |
| h1 settling to 90 % at the other summer | 25 to 27 ps (slow 39 to 41 ps) | schematic | `benches/sampler_h1.sp` |
| clock_rx plus data_delay insertion delay, data_delay power | 128 ps, 14.1 mW | schematic | `benches/clock.sp` |
| divider: clocks resume, phase held over three reset requests | yes, 0.04 ps spread (all three corners) | schematic | `benches/divider.sp` |
| demux: 16 lines against two 8 Gb/s PRBS streams | 0 errors in 288 bits, each corner | schematic | `benches/demux.sp` |
| CMOS tree: PRBS7 on 16 lines | 0 errors in 2176 bits, each corner | schematic | `madir/tree_bench.py` (signoff `tree`) |
| ioff DAC LSB, full scale, largest DNL | 0.528 µA, 67.1 µA, 0.10 LSB | schematic | `benches/idac.sp` |
| h1 DAC (unit 1) LSB, full scale, largest DNL | 5.20 µA, 661 µA (7 bits), 0.18 LSB | schematic | `benches/idac.sp` |

The PRBS row compares 2 x 127 bits after a settling preamble. That is a functional check of the
lane and says nothing about its error rate.

One CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 762 s of wall time and
58.4 CPU minutes. Its last line was `SIGNOFF OPEN`, with 9 of 30 specification rows met: both typical
PRBS rows, `prbs_bits` at every corner, `eye_width` and `residual_isi` on the schematic, the tree rows
and the divider rows.

## Operating point

No bench asks ngspice for a DC operating point. Every block run and the lane run are power-up
transients from zero (`uic`): the supplies, the bandgap and the code levels rise over 5 ns, the
light sits at its mean, and the 8 GHz clock rests at zero differential until 45 ns, after the bias
has settled. The step is held at 10 ps during the power-up. From the clock start on, a 100 GHz sine pair on its
own RC node holds it near 2.5 ps in the lane run, and a PWL source whose corners fall every 2 ps
holds it near 2 ps in the block runs.
The lane deck ends at the 16 cml2cmos outputs, each loaded by the input gates of a tree sampler,
because the tree's latches hold dynamic nodes with no DC solution under a static clock. The same
lane script runs the 16-line tree at the corner with PRBS data and adds its supply power to the
energy. `doc/failures.rst` keeps what failed on the way, with the behavioural lane and the block swaps
that found the data delay as the block that stopped the lane.

## Codes

In this first lane the codes h1, hp, lp and ioff are not trained by logic. The lane bench measures the
block responses at its corner (front-end pulse response at the sampler input, the HP and LP paths'
unit-code responses through the real samplers and mux, the h1 step of the sampler's summer, and the
DC transfer of the ioff DAC at the mean photocurrent) and solves the codes from them: hp and lp by
least squares on postcursors 2 to 8 over every code pair, h1 from what remains of the first
postcursor, ioff at the balance point of the measured DC transfer. The RTL trained on the model
replaces this solution later, so the residual ISI figure above is for least-squares codes, not
for adapted ones.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the SG13G2 kit under `$PDK_ROOT` (OSDI models for PSP and the kit's resistors).
- Python 3.11 with `venv`; `make setup` installs numpy, pytest and matplotlib into `.venv`.

## Use

```
make lane CORNER=typical    # the lane bench at one corner, through signoff sim, with its plots
make check                  # pytest, then signoff run signoff/madir.toml
```

`make bist`, `make layout` and `make datasheet` are not built yet and fail with a message.

Block benches run by hand on one corner:

```
python3 -m madir.spice benches/frontend.sp typical input_esd summing_node postamp iir_dfe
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
