# Luce — hybrid ring-oscillator clock multiplier on ASAP7

Luce makes the 5.0 GHz half-rate clock of a 10 Gb/s serializer's transmitter from a 312.5 MHz
reference (ratio 16); ratios 12 and 14 give 3.75 and 4.375 GHz for 7.5 and 8.75 Gb/s. It is a
pre-layout design on the ASAP7 0.7 V FinFET predictive models, 0.7 V ± 5 %, −40 to 125 °C, drawn
as hand-written ngspice subcircuits (`ip/`), with SystemVerilog control logic (`rtl/`) that
calibrates it from reset, and a C++ event-driven loop model (`model/`) that runs that logic
(Verilated) around blocks measured on their transistors at each corner.

Its loop is hybrid: a fast linear proportional path and a slow bang-bang integral path.

```
 ref 312.5M ──┬──────────────► PFD ──up/dn──► CP ──► vprop (R to vbref, Cr) ─┐
              │                 ▲                                            ▼
              └─► StrongARM BB ─┼─ early/late ─► accumulator ─► DAC 8b ─► ring (3 starved stages,
                  (clk = ref)   │   (logic, ref-clocked)          iint    4-bit bands) ──► buf ─► 30 fF
                                │                                                     └─► ÷2 ─► ÷6/7/8
                                └────────────────────────── fb (f/N) ◄────────────────────────┘
 bias: beta multiplier ─► nbias, pbias, vbref        logic (luce_ctrl): sequencer, fb counter,
                                                     trim, lock detector, registers, accumulator + ΔΣ
```

- Proportional path: a tri-state PFD of kit flip-flops and a current-steering pump into a resistor
  returned to vbref with only a ripple capacitor; vprop drives a parallel starving device of the
  ring, so each reference cycle moves the feedback edge by G·e, G = Kvp·Icp·R/f_vco ≈ 0.16.
- Integral path: a StrongARM samples fb at each reference edge; its decision, retimed on the
  falling edge, steps an 8.8 accumulator (F = 2, then F = 7 after four reversals) whose fraction a
  first-order ΔΣ dithers onto the 8-bit current DAC's LSB. The accumulator alone sets the steady
  frequency, so pump and PFD offsets become a constant DAC correction.
- Calibration (`luce_ctrl`, clocked by ref): after reset and bias settling, a binary band search
  at DAC mid-code by counting fb over 64 reference cycles, the chosen band's reach at DAC 0 and
  255 (a neighbour while the target lies outside it), a two-sided pump trim at ±Icp/2 that sets
  G ≈ 0.16, the DAC preset by interpolation, then the loop closed at F = 2, the gear shift and
  lock. Loss of lock regears and relocks without a new calibration; a DAC rail steps the band.
  Registers: [doc/registers.md](doc/registers.md). The model and its parameter files:
  [doc/model.md](doc/model.md).

Blocks, ports and conventions: [doc/blocks.md](doc/blocks.md). Design review: 
[doc/design_review.rst](doc/design_review.rst). Design failures met: [doc/failures.md](doc/failures.md).

## Results

Every figure below was made by the whole `signoff run signoff/luce.toml` of `.ci/run` in a clean
clone on 2026-12-22 (benches `ring`, `loop`, `model`, `logic`); it names its bench and says whether
it comes from the schematic (transistors, pre-layout, estimated wire loads) or from the model (the
C++ loop model with the Verilated logic, its blocks measured on their transistors at that corner
by the same bench). No figure comes from an extracted layout (ASAP7 draws nothing analog here).
Jitter figures are estimates from simulated sensitivities (the ring's ISF) and device noise
(.noise), not a noise simulation. The run ended SIGNOFF OPEN: 12 of the 20 rows met, the other 8 on `signoff/pending` (unit tests:
719 passed, 0 failed; spec check 2277 s on 8 cores shared with other work, the whole `.ci/run`
about 42 minutes).

| row (limit) | tt | ss | ff | bench, source |
|---|---|---|---|---|
| range_low: band 0 at DAC 0 ≤ 3.75 GHz (wire 1× / 2×) | 2.726 / 2.723 | 3.056 / 3.051 | 2.367 / 2.365 | ring, schematic |
| range_high: band 15 at DAC 255 ≥ 5.0 GHz (wire 1× / 2×) | 6.417 / 6.408 | 6.399 / 6.386 | 5.625 / 5.620 | ring, schematic |
| band_overlap ≥ 20 % of a step (wire 1× / 2×) | 65.2 / 65.1 | 65.1 / 65.2 | 66.6 / 66.4 | ring, schematic |
| lock_tt, lock_corners: peak \|fb − ref\|, 16 held cycles at F = 7 ≤ 20 ps | 5.83 | 7.38 | 5.09 | loop, schematic |
| static_phase_error ≤ 10 ps (16-cycle mean + StrongARM 3σ offset, 32 seeds) | 6.19 (5.45 + 0.74) | 7.89 (6.81 + 1.08) | 4.92 (4.45 + 0.47) | loop, schematic |
| ref_spur at 5.0 GHz ≤ −35 dBc (stretch −42) | −42.3 | −44.6 | −45.1 | loop, schematic |
| power at 5.0 GHz into 30 fF ≤ 20 mW (tt) | 1.69 mW | 1.33 mW | 2.26 mW | loop, schematic |
| tie_stretch: TIE p-p, noiseless ≤ 1.5 ps (stretch, tt) | 1.82 (missed) | 1.68 | 2.13 | loop, schematic |
| bandwidth 5–12 MHz after trim (N = 12 / 14 / 16) | 10.6 / 10.6 / 10.2 | 10.5 / 9.6 / 9.7 | 10.2 / 10.3 / 10.1 | model |
| peaking ≤ 1.5 dB (N = 12 / 14 / 16) | 2.23 / 2.10 / 1.98 (missed) | 2.43 / 2.07 / 1.94 (missed) | 2.00 / 1.96 / 1.82 (missed) | model, noiseless |
| jitter ≤ 4 ps rms, 10 kHz–100 MHz, 5 GHz (row at ss) | 19.6 | 12.4 (missed) | 22.4 | model, estimate |
| lock_time ≤ 8 µs from reset (N = 12 / 14 / 16) | 4.62 / 4.83 / 4.83 | 5.76 / 4.62 / 4.62 | 5.35 / 4.83 / 4.83 | model |
| relock_time ≤ 8 µs, worst of 16 → 12 → 14 → 16 | 4.73 | 5.25 | 4.73 | model |
| logic_bench: failed checks = 0 (139 checks, three corners' fits) | 1 (missed: the listed miss b5/tt/no_false_loss) | | | logic, model |
| logic_reset: unknown outputs after reset = 0 | 0 | | | logic, Icarus |
| model_peak, model_settle | not run (agree bench not finished) | | | — |
| flow_route, flow_setup, flow_hold | not built (flow) | | | — |

Misses, with their reasons and the fixes owed, are on `signoff/pending`: peaking (F = 7 is the
largest step the F_LOCK register allows), jitter (the bias reference's noise, mirrored into the
starving legs unfiltered, is 99 % of the ring's phase noise: ring L(1 MHz) −65.4 dBc/Hz at ss,
−86.3 without the bias devices), the B5 fold of the binary DAC (the segmented DAC that fixes its
mismatch did not start fast enough to adopt: [doc/failures.md](doc/failures.md)).

![tuning curves](doc/plots/tuning.png)

![lock transient at tt](doc/plots/lock_tt.png)

(Plots by `tools/plots.py` from the runs named in [doc/plots/README.md](doc/plots/README.md); they
are of the previous release's loop run, before the DAC preset moved 6 LSB off.)

Other figures of the same run:

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| Kvp at vbref ± 10 mV / ±0.1 V chord (GHz/V) | 4.74 / 4.36 | 3.66 / 3.30 | 5.15 / 4.84 | ring, schematic |
| supply pushing at the 5 GHz point (MHz/mV, vdd → vdd + 35 mV) | 1.64 | 5.40 | 0.24 | ring, schematic |
| temperature drift at the 5 GHz point (MHz/°C; LSB/°C), over +10 °C | 10.0; 7.1 | 3.5; 2.7 | 15.8; 12.9 | ring, schematic |
| tracking range without a band step, up / down from the 5 GHz code (°C) | 14.4 / 21.5 | 21.0 / 74.5 | 14.6 / 5.1 | ring, schematic |
| loop: gear shift at cycle (of 80 closed; 63 is the last that leaves 16 held cycles) | 62 | 61 | 63 | loop, schematic |
| loop: DAC mean over the held cycles − swept code (LSB; preset 6 LSB below) | −0.94 | −1.69 | −0.21 | loop, schematic |
| G from the trim windows, (f+ − f−)/f with the pump forced ±Icp/2 | 0.176 | 0.143 | 0.171 | loop, schematic |
| pump current measured (µA, up / down) | 98.9 / 98.5 | 89.5 / 83.6 | 106.2 / 105.9 | loop, schematic |
| net pump charge a cycle over the measured Icp (ps) | 9.75 | 10.5 | 7.05 | loop, schematic |
| loop bench CPU (s, whole bench; closed run 80 cycles at 2 ps) | 2029 (1723) | 1907 (1578) | 2094 (1798) | loop |
| ring L(1 MHz), 1/f² region (dBc/Hz); flicker corner (kHz) | −61.2; 519 | −65.4; 577 | −59.9; 388 | model bench, schematic, estimate |
| jitter terms: vprop / pump / DAC and bang-bang dither (ps rms) | 0.53 / 0.46 / 0.25 | 0.54 / 0.52 / 0.23 | 0.42 / 0.33 / 0.13 | model, estimate |
| ngspice CPU of the model bench's block runs (s) | 226 | 243 | 237 | model |

The DAC mismatch bench (`dacmm`, 40 seeds, σ = 10 mV/√nfin on every device; not a row, run by
hand at tt with `signoff sim`) gives for the binary DAC a worst DNL of 10.9 LSB, a largest
carry-step σ of 4.84 LSB and 92.5 % of seeds not monotonic somewhere (design review B5, open).

## Using it

Two commands set up and run everything:

```
make          # builds the C++ tools, the logic's images and the loop model, then runs the main
              # job: the model bench at tt (blocks measured on transistors, then the IP from reset
              # through calibration to lock: bandwidth, peaking, lock and relock times, jitter)
make check    # unit tests (measurements, tables tool, logic, model, bench self-tests), then
              # signoff run
```

`make bench BENCH=ring CORNER=ss` runs one bench at one corner (`make loop` the transistor loop,
about 30 CPU-minutes); `build/model/luce_model bench PARAMS` runs the model alone on a parameter
file (`tests/cases/model/params_CORNER.txt`), `luce_model step` a phase or frequency step from a
locked state, `luce_model gears` the integral step's sweep; `make lut` writes the gm/ID and
stage-delay tables of the kit's models into `build/lut/CORNER/`.

The project needs these tools on the machine: ngspice 45 with OSDI and XSPICE d_cosim, Icarus
Verilog, Verilator, cmake and g++, Python 3, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the project's
sign-off tool, which runs the benches at the specification's corners and holds every figure to the
locked limits (`signoff/luce.limits.toml`). Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every miss is listed in `signoff/pending`, which CI prints.

## Layout

| folder | what |
|---|---|
| `ip/` | one block a file: bias, ring, dac, pfd, cp, sabb, div2, div678, buf; `luce.sp` wires them |
| `rtl/` | control logic: `luce_ctrl` (top), `luce_seq`, `luce_fcount`, `luce_lockdet`, `luce_regs`, and the integral path `luce_ipath` (`luce_accum`, `luce_dsm`) |
| `model/` | C++ event-driven loop model with the Verilated logic: library, `luce_model` command, logic bench |
| `benches/` | ring, loop, model, logic, dacmm, sabb (command benches) and block decks; `luce_bench.py` the shared ngspice runner; `cosim/` the d_cosim smoke run |
| `meas/` | C++ measurement library and CLI: period, TIE, phase error, spur, charge |
| `tools/` | `lut` (gm/ID and stage-delay tables), `kitcells.py` (kit cells for standalone decks) |
| `signoff/` | the locked limits' copy, `luce.toml` (cells, benches), `pending` |
| `tests/` | unit tests runner, the logic's Icarus benches (`rtl/`), python tests (`py/`), cases written here (`cases/`) |
| `doc/` | blocks, registers, model, design review, failures |
