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
              └─► StrongARM BB ─┼─ early/late ─► accumulator ─► DAC 4+4 ─► ring (3 starved stages,
                  (clk = ref)   │   (logic, ref-clocked)           iint    4-bit bands) ──► buf ─► 30 fF
                                │                                                      └─► ÷2 ─► ÷6/7/8
                                └────────────────────────── fb (f/N) ◄────────────────────────┘
 bias: resistorless ─► nbias, pbias, vbref (to vss) logic (luce_ctrl): sequencer, fb counter,
                                                     trim, lock detector, registers, accumulator + ΔΣ
```

- Proportional path: a tri-state PFD of kit flip-flops and a current-steering pump into a resistor
  returned to vbref with only a ripple capacitor; vprop drives a parallel starving device of the
  ring, so each reference cycle moves the feedback edge by G·e, G = Kvp·Icp·R/f_vco ≈ 0.16.
- Integral path: a StrongARM samples fb at each reference edge; its decision, retimed on the
  falling edge, steps an 8.10 accumulator (F = 2, then F = 7 after four reversals, F = 9 while
  locked) whose fraction a first-order ΔΣ, its quantiser dithered by a 16-bit LFSR (±5/8 LSB,
  the error register keeping the undithered error), puts onto the 8-bit current DAC; the DAC
  sinks from the ring's starved node through an R·C low-pass that keeps the ring's ripple off its
  switches, so every code step in the ring is one LSB. The accumulator alone sets the steady
  frequency, so pump and PFD offsets become a constant DAC correction.
- Bands: each band pin drives a small inverter inside the ring, whose second inverter drives and
  holds its switch's gate, so the logic's drivers do not move the ring and a band switches within
  tens of ps.
- Calibration (`luce_ctrl`, clocked by ref): after reset and bias settling, a binary band search
  at DAC mid-code by counting fb over 64 reference cycles, the chosen band's reach at DAC 0 and
  255 (a neighbour while the target lies outside it), a two-sided pump trim at ±Icp/2 that sets
  G ≈ 0.16, the DAC preset by interpolation, then the loop closed at F = 2, the gear shift (which
  loads the midpoint of the last two reversals) and lock. Loss of lock regears and relocks
  without a new calibration; a DAC rail while locked steps the band with the loop closed, the new
  band's code preset from a learned table of band steps; a run of one sign that F = 9 cannot
  follow steps the gear down to F = 7 before lock is lost; a watchdog in fb's domain drops lock
  when the reference stops and restarts calibration when it returns.
  Registers: [doc/registers.md](doc/registers.md). The model and its parameter files:
  [doc/model.md](doc/model.md).

Blocks, ports and conventions: [doc/blocks.md](doc/blocks.md). Design review: 
[doc/design_review.rst](doc/design_review.rst). Design failures met: [doc/failures.md](doc/failures.md).

## Results

Every figure below names its run and says whether it comes from the schematic (transistors,
pre-layout, estimated wire loads) or from the model (the C++ loop model with the Verilated logic,
its blocks measured on their transistors at that corner by the same bench). No figure comes from an
extracted layout (ASAP7 draws nothing analog here). Jitter figures are estimates from simulated
sensitivities (the ring's ISF) and device noise (.noise), not a noise simulation. The runs, all of
2026-12-23 on the blocks with the DAC isolated from iint, the ring's local band drivers and the
dithered delta-sigma:

- ring: `signoff sim signoff/luce.toml ring --corner tt,ss,ff` and the four crossings, each at
  wire loads as estimated and doubled, on this tree's ring bench;
- model: the model bench in the clean-clone `.ci/run` of tree 0ddd5f1 (the same blocks and model
  bench as this tree);
- loop: `make loop` at tt and ss (loop bench, 96 closed cycles at 2 ps; delta-sigma dither ±1/2
  LSB, before its widening to ±5/8), ff from the clean-clone `.ci/run` below;
- agree: the clean-clone `.ci/run` below;
- logic: the logic bench on this tree (`signoff sim build/corners/luce.toml logic`);
- band step: `make bandstep` (doc/crossings.md).

The clean-clone `.ci/run` of tree 64ca6be (2026-12-23, 8 cores) had not ended when these lines were written: its unit tests gave 1118 passed, 0 failed; its agree bench figures are given below; its loop bench at tt and ss gave lock_err 2.51 / 3.24 ps, spe 2.22 / 3.49 ps, spur −56.0 / −53.5 dBc, power 2.40 / 1.76 mW, TIE 1.70 / 2.08 ps (stretch missed), each row met; the loop at ff had not ended, and the ff loop cells read "CI".

| row (limit) | tt | ss | ff | bench, source |
|---|---|---|---|---|
| range_low: band 0 at DAC 0 ≤ 3.75 GHz (wire 1× / 2×) | 2.657 / 2.654 | 2.872 / 2.867 | 2.424 / 2.422 | ring, schematic |
| range_high: band 15 at DAC 255 ≥ 5.0 GHz (wire 1× / 2×) | 6.697 / 6.690 | 6.507 / 6.498 | 6.483 / 6.479 | ring, schematic |
| band_overlap ≥ 20 % of a step (wire 1×) | 58.4 | 78.9 | 52.4 | ring, schematic |
| the same three rows at the four crossings (slow cold, fast hot, R and C ∓20 %) | least margins 20.1 % under 3.75 GHz (ss, R and C −20 %), 26.7 % over 5.0 GHz (ff, R and C +20 %), overlap ≥ 50.0 % (ss cold) | | | ring, schematic |
| dac_carry_max / dac_carry_min: every thermometer carry in the ring within 0.5–1.5 LSB (wire 1×) | 1.002 / 0.960 | 1.032 / 0.984 | 1.003 / 0.930 | ring, schematic |
| band_pin_move: a kit INVx1 on each band pin against the pins tied, within ±0.1 % (wire 1×) | −0.004 | −0.016 | +0.001 | ring, schematic |
| lock_tt, lock_corners: peak \|fb − ref\| ≤ 20 ps (16 held cycles) | 2.20 | 2.94 | CI | loop, schematic |
| static_phase_error ≤ 10 ps (16 held cycles' mean + StrongARM 3σ offset, 32 seeds) | 2.31 | 4.21 | CI | loop, schematic |
| ref_spur at 5.0 GHz ≤ −35 dBc (stretch −42) | −55.4 | −52.2 | CI | loop, schematic |
| power at 5.0 GHz into 30 fF ≤ 20 mW (tt) | 2.40 mW | 1.76 mW | CI | loop, schematic |
| tie_stretch: TIE p-p, noiseless ≤ 1.5 ps (stretch, tt) | 1.40 | 1.36 | CI | loop, schematic |
| bandwidth 5–12 MHz after trim (every ratio, target position and amplitude: least / greatest) | 8.24 / 11.55 | 8.24 / 10.83 | 8.40 / 10.99 | model |
| peaking ≤ 1.5 dB (worst over every ratio, a whole code, ¼ and ½ LSB from one and the 127/128 carry, 0.5, 2 and 10 ps) | 0.95 (N = 14, carry, 0.5 ps) | 1.10 (N = 12, carry, 0.5 ps) | 0.96 (N = 12, ½ LSB, 0.5 ps) | model, noiseless |
| jitter ≤ 4 ps rms, 10 kHz–100 MHz, 5 GHz (row at ss) | 3.21 | 3.49 | 2.73 | model, estimate |
| lock_time ≤ 8 µs from reset (worst ratio) | 4.62 | 4.42 | 4.42 | model |
| relock_time ≤ 8 µs, worst of 16 → 12 → 14 → 16 | 4.32 | 4.32 | 4.32 | model |
| model_peak ≤ 20 %: phase step / frequency step | 0.14 / 1.00 | 1.14 / 2.20 | 0.36 / 4.93 | agree, model against schematic |
| model_settle ≤ 20 % (into ± 5 ps) | 0.26 | 2.01 | 2.77 | agree, model against schematic |
| logic_bench: failed checks = 0 (554 checks, three corners' fits; 2 listed misses) | 0 | | | logic, model |
| logic_reset: unknown outputs after reset = 0 | 0 | | | logic, Icarus |
| flow_route, flow_setup, flow_hold | not built (flow) | | | — |

Misses and parts not built, with their reasons, are on `signoff/pending`: the flow and the
faults, the factorial's overlap at bands 7–8 and the corners' runs owed again on these blocks
(doe, wire2, crossings), the logic bench's listed first-fill band step at ff with the legs at +3σ,
and budgets of the plan (PFD reset with wire loads doubled, pump trim range, StrongARM hysteresis,
ring, model, loop and agree bench CPU, the ring's noise, the bias core's current).

Holding lock (logic bench and `make bandstep`; model unless said):

| figure | tt | ss | ff |
|---|---|---|---|
| band step with the loop closed, first-fill preset: largest \|phase error\| over 0, ±1σ, ±3σ of the legs (bound) | 545 ps (617) | 414 ps (640) | 707 ps (613), a listed miss at +3σ |
| band step, learned preset: largest \|phase error\| (bound) | 20.1 ps (107) | 26.6 ps (113) | 14.2 ps (106) |
| band step on transistors (`make bandstep`; schematic): largest phase error | +5.26 ps (8 → 9, 12 °C) | +6.10 ps (7 → 8), −12.61 ps (8 → 7), both at 0.70 V | |
| 35 mV supply step at ss: lock lost after (cycles) | | 1090 (+35 mV), 1092 (−35 mV) | |
| reference stops: lock low after (ns) | 14.07 | 14.12 | 14.09 |

Open cycles across every band step: 0.

![tuning curves](doc/plots/tuning.png)

![lock transient at tt](doc/plots/lock_tt.png)

(Plots by `tools/plots.py` from the runs named in [doc/plots/README.md](doc/plots/README.md); they
are of an earlier release's loop run, before the resistorless bias and the segmented DAC.)

Other figures of the same runs:

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| Kvp at vbref ± 10 mV (GHz/V) | 4.63 | 4.19 | 4.66 | ring, schematic |
| supply pushing inside 0.665–0.735 V, up / down (MHz/mV) | +1.26 / +1.27 | +3.11 / – | – / −0.05 | ring, schematic |
| temperature drift at the 5 GHz point (MHz/°C; LSB/°C), over 10 °C | 2.43; 1.62 | 3.45; 2.29 | 1.41; 0.98 | ring, schematic |
| tracking range without a band step, warm / cool from the 5 GHz code (°C) | 89 / 69 | 64 / 47 | 144 / 116 | ring, schematic |
| DAC after its isolation: worst carry 3σ / worst DNL (LSB; 40 seeds) | | 0.35 / 0.32 | | dacmm, schematic |
| loop: gear shift at cycle / held window (of 96 closed) | 63 / 64–79 | 62 / 63–78 | CI | loop, schematic |
| loop: settle_ns (into ± 5 ps of the held mean) | 83.2 | 80.0 | CI | loop, schematic |
| loop bench CPU (s, whole bench; closed run 96 cycles at 2 ps) | 2543 (1800) | 2207 (1456) | CI | loop |
| model bench CPU (s, ngspice) | 523 | 533 | 632 | model |
| jitter terms: ring / vprop / pump / DAC dither (ps rms) | 3.17 / 0.63 / 0.49 / 0.37 | 3.41 / 0.71 / 0.57 / 0.38 | 2.70 / 0.52 / 0.43 / 0.36 | model, estimate |

## Using it

Two commands set up and run everything:

```
make          # builds the C++ tools, the logic's images and the loop model, then runs the main
              # job: the model bench at ss, the corner where the jitter row is stated (blocks
              # measured on transistors, then the IP from reset through calibration to lock:
              # bandwidth, peaking, lock and relock times, jitter), its progress shown as it runs;
              # make MAIN_CORNER=tt runs it at another corner
make check    # unit tests (measurements, tables tool, logic, model, bench self-tests), then
              # signoff run
```

`make bench BENCH=ring CORNER=ss` runs one bench at one corner (`make loop` the transistor loop,
about 37 to 42 CPU-minutes by the loop bench runs of 2026-12-23 at ss and tt; `make bandstep` three band steps
with the loop closed on transistors side by side: 8 → 9 at tt, 7 → 8 and 8 → 7 at ss with the supply at
0.70 V, each about 35 to 39 CPU-minutes).
`make wire2` runs every bench that has corners at tt, ss and ff with wire loads as estimated and
doubled and writes each row's margin at both and every figure into `build/wire2/wire2.md` (about
eight CPU-hours, summed from the benches' CPU in the runs of 2026-12-23; `WIRE2_RUNS="1:DIR"` takes the wire-1 figures from a `signoff run` of the same
tree). `make doe` runs the ring's factorial sizing and its plain Monte Carlo (320 runs of the ring
bench's deck over DOE_JOBS cores; [doc/doe.md](doc/doe.md)). `build/model/luce_model bench PARAMS` runs the model alone on a parameter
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
| `rtl/` | control logic: `luce_ctrl` (top), `luce_seq`, `luce_fcount`, `luce_lockdet`, `luce_refwd`, `luce_regs`, and the integral path `luce_ipath` (`luce_accum`, `luce_dsm`) |
| `model/` | C++ event-driven loop model with the Verilated logic: library, `luce_model` command, logic bench |
| `benches/` | ring, loop, model, logic, dacmm, sabb (command benches) and block decks; `luce_bench.py` the shared ngspice runner; `cosim/` the d_cosim smoke run |
| `meas/` | C++ measurement library and CLI: period, TIE, phase error, spur, charge |
| `tools/` | `lut` (gm/ID and stage-delay tables), `kitcells.py` (kit cells for standalone decks) |
| `signoff/` | the locked limits' copy, `luce.toml` (cells, benches), `pending` |
| `tests/` | unit tests runner, the logic's Icarus benches (`rtl/`), python tests (`py/`), cases written here (`cases/`) |
| `doc/` | blocks, registers, model, design review, failures |
