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

Every figure below names the run that made it. "Schematic" means the transistor netlists of
`circuits/` with estimated wire loads; nothing is extracted yet. The table is filled from
`signoff sim signoff/madir.toml lane --corner typical` and the block benches.

| figure | value | corner | source | run |
|---|---|---|---|---|
| PRBS7 bit errors, photocurrent to the 16 demux lines | pending | typical | schematic | lane bench |

The full list of rows not yet met stands in `signoff/pending`, which CI prints.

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
