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

Every figure below names the bench that made it. All are from schematics (the transistor netlists of
`circuits/` with estimated wire loads) at the typical corner unless a corner is named; nothing is
extracted yet. None comes from the model.

The transistor lane itself has not run yet: its DC operating point does not converge (see
`doc/failures.rst`), so no PRBS bit has been compared on the whole lane and the lane rows stand in
`signoff/pending` unmeasured.

| figure | value | source | bench |
|---|---|---|---|
| TIA transimpedance, bandwidth | 2.33 kΩ, 2.67 GHz (slow 2.15, fast 3.29 GHz) | schematic | `benches/frontend.sp` |
| front end at the sampler input, transimpedance and bandwidth | 4.70 kΩ, 2.90 GHz | schematic | `benches/frontend.sp` |
| main cursor h0 of a 1 UI pulse at the sampler input | 65.9 mV (slow 51.8, fast 73.1) | schematic | `benches/frontend.sp` |
| postcursors 2 to 8 after a least-squares HP and LP fit, 30 ps loop delay | 0.4 % of h0 (slow 1.0 %, fast 0.1 %) | schematic responses, fit by hand | `benches/frontend.sp` |
| h1 left for the direct tap after the IIR-DFE | 40 % of h0 (slow 52 %, fast 29 %) | schematic | `benches/frontend.sp` |
| sampler decisions, stressed 44-bit pattern | 0 errors (slow: 1 error) | schematic | `benches/sampler.sp` |
| h1 tap step, input-referred | 0.224 mV/µA | schematic | `benches/sampler_h1.sp` |
| h1 settling to 90 % at the other summer | 25 to 27 ps (slow 39 to 41 ps) | schematic | `benches/sampler_h1.sp` |
| clock to mux21 output | 22.1 ps mean | schematic | `benches/sampler.sp` |
| mux select to latch hold edge skew | 0.9 ps (slow 1.1, fast 0.7 ps) | schematic | `benches/sampler.sp` |
| clock_rx plus data_delay insertion delay | 173 ps (slow 184, fast 159 ps) | schematic | `benches/clock.sp` |
| divider: clocks resume, phase held over three reset requests | yes, 0.04 ps spread (all three corners) | schematic | `benches/divider.sp` |
| demux: 16 lines against two 8 Gb/s PRBS streams | 0 errors in 288 bits, each corner | schematic | `benches/demux.sp` |
| CMOS tree: PRBS7 on 16 lines | 0 errors in 2176 bits, each corner | schematic | `madir/tree_bench.py` (signoff `tree`) |
| iref, unit tail, vgn unit | 49.8 µA, 98.8 µA, 4.98 µA | schematic | `benches/bias.sp` |
| ioff DAC LSB, full scale | 0.497 µA, 63.1 µA, monotonic (smallest step 0.81 LSB, largest DNL 1.4 LSB) | schematic | `benches/idac.sp` |
| h1 DAC LSB, full scale | 4.91 µA, 623 µA, monotonic | schematic | `benches/idac.sp` |
| power, sum of block benches | about 115 mW, 7.2 pJ/b at 16 Gb/s | schematic, by block | block benches |

One CI run (`.ci/run` on a clean clone, 8 cores) took 609 s of wall time and 41.5 CPU minutes; its
last line was `SIGNOFF OPEN`, with the tree and divider rows met at the three corners.

The energy figure is a sum of block benches, not the lane's supply currents, and the demux part of
it (about 46 mW) comes from a run with the 2 GHz and 1 GHz tails at 0.2 and 0.1 mA.

## Codes

In this first lane the codes h1, hp, lp and ioff are not trained by logic. The lane bench measures the
block responses at its corner (front-end pulse response at the sampler input, the HP and LP paths'
unit-code responses through the real samplers and mux, the h1 step of the sampler's summer, and the
DC transfer of the ioff DAC at the mean photocurrent) and solves the codes from them: hp and lp by
least squares on postcursors 2 to 8 over every code pair, h1 from what remains of the first
postcursor, ioff at the balance point of the measured DC transfer. The RTL trained on the model
replaces this solution later.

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

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `demux.sp` and `lane.sp` are the levels above the leaves |
| `benches/` | plain ngspice block benches |
| `madir/` | characterisation, bit-by-bit model, lane bench, measurements, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest of the measurements and the model; `tests/cases/` holds inputs the project writes |
| `doc/` | interfaces, design review, failures, plots |
