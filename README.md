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

All figures are from the schematic (transistors, pre-layout, estimated wire loads), made by the
whole `signoff run signoff/luce.toml` of `.ci/run` in a clean clone on 2026-12-21 (benches `ring`
and `loop`; `signoff sim` runs of the same benches gave the same figures). That sign-off ran 22.5
minutes on 8 cores (its spec check: 1350 s), and the whole `.ci/run` about 30 minutes; it ended
SIGNOFF OPEN, with 8 of the 20 rows met and the other 12 on `signoff/pending` (not built yet). No figure here comes from the model
(not built yet) or from an extracted layout (ASAP7 draws nothing analog here).

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| range_low: band 0 at DAC 0 ≤ 3.75 GHz (wire 1× / 2×) | 2.726 / 2.723 | 3.056 / 3.051 | 2.367 / 2.365 | ring |
| range_high: band 15 at DAC 255 ≥ 5.0 GHz (wire 1× / 2×) | 6.417 / 6.408 | 6.399 / 6.386 | 5.625 / 5.620 | ring |
| band_overlap ≥ 20 % of a step (wire 1× / 2×) | 65.2 / 65.1 | 65.1 / 65.2 | 66.6 / 66.4 | ring |
| lock_tt, lock_corners: peak \|fb − ref\|, last 16 cycles ≤ 20 ps | 4.30 | 5.93 | 4.33 | loop |
| static_phase_error ≤ 10 ps (16-cycle mean + StrongARM 3σ offset, 32 seeds) | 1.96 (1.22 + 0.74) | 4.05 (2.96 + 1.08) | 1.22 (0.75 + 0.47) | loop |
| ref_spur at 5.0 GHz ≤ −35 dBc (stretch −42) | −48.6 | −47.1 | −62.0 | loop |
| power at 5.0 GHz into 30 fF ≤ 20 mW (tt) | 1.69 mW | 1.33 mW | 2.26 mW | loop |
| tie_stretch: TIE p-p, noiseless ≤ 1.5 ps (stretch, tt) | 5.61 (missed) | 3.23 | 2.67 | loop |
| bandwidth, peaking, jitter, lock_time, relock_time | not built (model) | | | — |
| model_peak, model_settle | not built (agree) | | | — |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | not built (logic, flow) | | | — |

![tuning curves](doc/plots/tuning.png)

![lock transient at tt](doc/plots/lock_tt.png)

(Plots by `tools/plots.py` from the runs named in [doc/plots/README.md](doc/plots/README.md).)

Other figures of the same runs (schematic):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| Kvp at vbref ± 10 mV / ±0.1 V chord (GHz/V) | 4.74 / 4.36 | 3.66 / 3.30 | 5.15 / 4.84 | ring |
| G from the trim windows, (f+ − f−)/f with the pump forced ±Icp/2 | 0.176 | 0.144 | 0.171 | loop |
| DAC LSB at 5 GHz (MHz) | 1.42 | 1.32 | 1.23 | loop |
| presets found: band, DAC code | 9, 101 | 8, 55 | 12, 188 | loop |
| net pump charge a cycle over Icp (ps) | 5.5 | 5.4 | 1.8 | loop |
| ngspice CPU of the closed-loop run (s) / points / 20 ns slice (s) | 926 / 55698 / 168 | 837 / 55727 / 151 | 938 / 55659 / 170 | loop |

The loop starts from the presets that its own open-loop sweep finds, with fb 50 ps behind ref when
it closes; it settles and holds 16 reference cycles (110 ns simulated). In those 16 cycles the
integral path is still at F = 2 (the gear shift needs four reversals), so the phase wanders by a
few ps: that is the TIE of the noiseless run, and the reason tie_stretch is missed at tt.

Open budgets of the plan (not rows; on `signoff/pending`): the binary DAC is monotonic only without
mismatch; the PFD's reset pulse is 72 ps at ss (30–60 ps budget); the pump's trim tops out at
1.41× at ss (1.5× planned); the loop bench takes about 23 CPU-minutes a corner (20 planned).
Block benches run once at the crossings of the ranges (slow-cold, fast-hot at low supply):
[doc/crossings.md](doc/crossings.md).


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
