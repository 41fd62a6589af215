# Luce — hybrid ring-oscillator clock multiplier on ASAP7

Luce makes the 5.0 GHz half-rate clock of a 10 Gb/s serializer's transmitter from a 312.5 MHz
reference (ratio 16); ratios 12 and 14 give 3.75 and 4.375 GHz for 7.5 and 8.75 Gb/s. It is a
pre-layout design on the ASAP7 0.7 V FinFET predictive models, 0.7 V ± 5 %, −40 to 125 °C, drawn
as hand-written ngspice subcircuits (`ip/`), with SystemVerilog control logic (`rtl/`) and a C++
loop model (`model/`, not yet built).

Its loop is hybrid: a fast linear proportional path and a slow bang-bang integral path.

```
 ref 312.5M ──┬──────────────► PFD ──up/dn──► CP ──► vprop (R to vbref, Cr) ─┐
              │                 ▲                                            ▼
              └─► StrongARM BB ─┼─ early/late ─► accumulator ─► DAC 8b ─► ring (3 starved stages,
                  (clk = ref)   │   (logic, ref-clocked)          iint    4-bit bands) ──► buf ─► 30 fF
                                │                                                     └─► ÷2 ─► ÷6/7/8
                                └────────────────────────── fb (f/N) ◄────────────────────────┘
 bias: beta multiplier ─► nbias, pbias, vbref        logic: accumulator + ΔΣ (built); sequencer,
                                                     counter, trim, lock, registers (not yet)
```

- Proportional path: a tri-state PFD of kit flip-flops and a current-steering pump into a resistor
  returned to vbref with only a ripple capacitor; vprop drives a parallel starving device of the
  ring, so each reference cycle moves the feedback edge by G·e, G = Kvp·Icp·R/f_vco ≈ 0.16.
- Integral path: a StrongARM samples fb at each reference edge; its decision, retimed on the
  falling edge, steps an 8.8 accumulator (F = 2, then F = 7 after four reversals) whose fraction a
  first-order ΔΣ dithers onto the 8-bit current DAC's LSB. The accumulator alone sets the steady
  frequency, so pump and PFD offsets become a constant DAC correction.

Blocks, ports and conventions: [doc/blocks.md](doc/blocks.md). Design review: 
[doc/design_review.rst](doc/design_review.rst). Design failures met: [doc/failures.md](doc/failures.md).

## Results

RESULTS_TABLE

## Using it

Two commands set up and run everything:

```
make          # builds the C++ tools and the logic's simulation image, then runs the loop at tt
make check    # unit tests (measurements, tables tool, integral-path logic), then signoff run
```

`make bench BENCH=ring CORNER=ss` runs one bench at one corner; `make lut` writes the gm/ID and
stage-delay tables of the kit's models into `build/lut/CORNER/`.

The project needs these tools on the machine: ngspice 45 with OSDI and XSPICE d_cosim, Icarus
Verilog, cmake and g++, Python 3, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the project's
sign-off tool, which runs the benches at the specification's corners and holds every figure to the
locked limits (`signoff/luce.limits.toml`). Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every miss is listed in `signoff/pending`, which CI prints.

## Layout

| folder | what |
|---|---|
| `ip/` | one block a file: bias, ring, dac, pfd, cp, sabb, div2, div678, buf; `luce.sp` wires them |
| `rtl/` | integral path logic: `luce_accum`, `luce_dsm`, `luce_ipath` |
| `benches/` | ring, loop, sabb (command benches) and block decks; `cosim/` the d_cosim smoke run |
| `meas/` | C++ measurement library and CLI: period, TIE, phase error, spur, charge |
| `tools/` | `lut` (gm/ID and stage-delay tables), `kitcells.py` (kit cells for standalone decks) |
| `signoff/` | the locked limits' copy, `luce.toml` (cells, benches), `pending` |
| `tests/` | unit tests runner, logic bench, cases written here (`cases/`) |
| `doc/` | blocks, design review, failures |
