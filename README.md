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

The figures below come from `signoff sim signoff/luce.toml BENCH --corner ...` runs on 2026-12-23
of the blocks of this tree (benches `ring` (corners and the four crossings), `loop`, `model`,
`agree`, `logic`, `dacmm`, `pfd`). Each names its bench and says whether it comes from the
schematic (transistors, pre-layout, estimated wire loads) or from the model (the C++ loop model
with the Verilated logic, its blocks measured on their transistors at that corner by the same
bench). No figure comes from an extracted layout (ASAP7 draws nothing analog here). Jitter figures
are estimates from simulated sensitivities (the ring's ISF) and device noise (.noise), not a noise
simulation. The whole `.ci/run` on a clean clone of this tree (2026-12-23, 8 cores, 2622 s): 822
unit tests passed, 0 failed; `signoff run` 28 of 32 specification items met, ending SIGNOFF OPEN:
every row not met (peaking, the flow's three) is on `signoff/pending` with its figure and reason.

| row (limit) | tt | ss | ff | bench, source |
|---|---|---|---|---|
| range_low: band 0 at DAC 0 ≤ 3.75 GHz (wire 1× / 2×) | 2.537 / 2.534 | 2.775 / 2.771 | 2.308 / 2.306 | ring, schematic |
| range_high: band 15 at DAC 255 ≥ 5.0 GHz (wire 1× / 2×) | 6.520 / 6.515 | 6.410 / 6.403 | 6.261 / 6.258 | ring, schematic |
| band_overlap ≥ 20 % of a step (wire 1×) | 63.4 | 84.8 | 59.4 | ring, schematic |
| the same three rows at the four crossings (slow cold, fast hot, R and C ∓20 %) | least margins 21.7 % under 3.75 GHz, 23.3 % over 5.0 GHz, overlap ≥ 57.9 % ([doc/crossings.md](doc/crossings.md)) | | | ring, schematic |
| lock_tt, lock_corners: peak \|fb − ref\| ≤ 20 ps (80 closed cycles) | 2.10 | 3.69 | 1.74 | loop, schematic |
| static_phase_error ≤ 10 ps (16 settled cycles' mean + StrongARM 3σ offset, 32 seeds) | 2.05 (1.70 + 0.35) | 3.65 (2.98 + 0.68) | 1.87 (1.63 + 0.23) | loop, schematic |
| ref_spur at 5.0 GHz ≤ −35 dBc (stretch −42) | −54.7 | −53.9 | −54.2 | loop, schematic |
| power at 5.0 GHz into 30 fF ≤ 20 mW (tt) | 2.44 mW | 1.78 mW | 3.32 mW | loop, schematic |
| tie_stretch: TIE p-p, noiseless ≤ 1.5 ps (stretch, tt) | 1.23 | 1.47 | 1.33 | loop, schematic |
| bandwidth 5–12 MHz after trim (every ratio; 2 ps of modulation) | 9.15–9.61 | 8.50–9.40 | 8.66–9.67 | model |
| peaking ≤ 1.5 dB (every ratio; worst of 0.5, 2, 10 ps) | 0.89–2.93 (missed: N = 14, 0.5 ps) | 0.94–1.13 | 0.97–1.17 | model, noiseless |
| jitter ≤ 4 ps rms, 10 kHz–100 MHz, 5 GHz (row at ss) | 3.13 | 3.55 | 2.83 | model, estimate |
| lock_time ≤ 8 µs from reset (every ratio) | 4.42 | 4.42 | 4.42 | model |
| relock_time ≤ 8 µs, worst of 16 → 12 → 14 → 16 | 4.32 | 5.25 | 5.25 | model |
| model_peak ≤ 20 %: phase step (from cycle 1) / frequency step | 1.61 / 0.43 | 0.75 / 0.35 | 2.22 / 3.79 | agree, model against schematic |
| model_settle ≤ 20 % (into ± 5 ps, interpolated; transistors / model) | 3.89 (35.92 / 37.32 ns) | 7.42 (41.33 / 44.39 ns) | 1.33 (35.76 / 36.24 ns) | agree, model against schematic |
| logic_bench: failed checks = 0 (552 checks, three corners' fits) | 0 | | | logic, model |
| logic_reset: unknown outputs after reset = 0 | 0 | | | logic, Icarus |
| flow_route, flow_setup, flow_hold | not built (flow) | | | — |

Runs: ring of `signoff sim ... ring --corner tt,ss,ff` (corners and crossings); loop of the loop
bench with its held window after the DAC's mean settles; model of `signoff sim ... model --corner
tt,ss,ff` on this tree; agree at tt, ss and ff after its fix (every step run at its first 2 ps step);
logic of the logic bench with band steps at 0, ±1σ and ±3σ of the band legs' mismatch, F = 9
supply steps and carries with noise, and the reference stopping.

Misses, with their reasons, are on `signoff/pending`: peaking at 0.5 ps of modulation (2.93 dB at
tt, N = 14; four attempts in [doc/failures.md](doc/failures.md)), the flow, and budgets of the
plan (PFD reset with wire loads doubled, pump trim range, StrongARM hysteresis, loop and agree
bench CPU, the ring's noise, the bias core's current, the DAC's 127 → 128 step in the ring, the
band pins' drive).

Holding lock (logic bench and `make bandstep`; model unless said):

| figure | tt | ss | ff |
|---|---|---|---|
| band step with the loop closed, first-fill preset: largest \|phase error\| over 0, ±1σ, ±3σ of the legs (bound) | 491 ps (639) | 428 ps (653) | 565 ps (591) |
| band step, learned preset: largest \|phase error\| (bound) | 5.6 ps (107) | 6.9 ps (109) | 22.0 ps (99) |
| band step on transistors (`make bandstep`, tt at 12 °C, band 8 → 9, preset from the bench's sweep; schematic) | 3.86 ps, never outside ± 5 ps | | |
| the same step in the model (band 9 → 10, preset the ring table's step) | 5.6 ps (5.2 before the step), within ± 5 ps after 3 cycles | | |
| 35 mV supply step at ss: lock lost after (cycles) | | 1092 (+35 mV), 1089 (−35 mV) | |
| reference stops: lock low after (ns) | 14.12 | 14.06 | 14.03 |

Open cycles across every band step: 0. Supply steps of ±0.5, ±1, ±2 mV and DAC carries of 0 and
−0.3 LSB at F = 9, noiseless and with two noise seeds, lose lock 0 times at every corner.

![tuning curves](doc/plots/tuning.png)

![lock transient at tt](doc/plots/lock_tt.png)

(Plots by `tools/plots.py` from the runs named in [doc/plots/README.md](doc/plots/README.md); they
are of an earlier release's loop run, before the resistorless bias and the segmented DAC.)

Other figures of the same runs:

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| Kvp at vbref ± 10 mV (GHz/V) | 4.53 | 4.20 | 4.50 | ring, schematic |
| supply pushing inside 0.665–0.735 V, up / down (MHz/mV) | +0.93 / +0.91 | +2.29 / – | – / −0.23 | ring, schematic |
| temperature drift at the 5 GHz point (MHz/°C; LSB/°C), over 10 °C | 2.96; 1.91 | 3.70; 2.38 | 1.86; 1.25 | ring, schematic |
| tracking range without a band step, warm / cool from the 5 GHz code (°C) | 63 / 71 | 35 / 72 | 115 / 90 | ring, schematic |
| DAC worst carry 3σ / worst DNL (LSB; 40 seeds, 0 % non-monotonic) | 0.47 / 0.37 | 0.35 / 0.33 | 0.60 / 0.47 | dacmm, schematic |
| PFD and pump: up and down window skew (ps, limit 2) | 0.634 | 0.618 | 0.812 | pfd, schematic |
| loop: gear shift at cycle / held window from cycle (of 80 closed) | 55 / 56 | 61 / 62 | 56 / 57 | loop, schematic |
| loop: DAC mean at the shift / at the end; held mean − swept code (LSB) | 120.50 / 120.50; −0.51 | 83.31 / 83.31; −0.69 | 140.75 / 140.81; −0.29 | loop, schematic |
| loop: settle_ns (into ± 5 ps of the held mean) | 73.6 | 76.8 | 76.8 | loop, schematic |
| loop bench CPU (s, whole bench; closed run 80 cycles at 2 ps) | 1749 (1066) | 1624 (972) | 1988 (1078) | loop |
| agree bench CPU (s, whole bench) | 2590 | 2243 | 2043 | agree |
| jitter terms: ring / vprop / pump / DAC dither (ps rms) | 3.08 / 0.55 / 0.42 / 0.27 | 3.47 / 0.68 / 0.50 / 0.27 | 2.80 / 0.46 / 0.35 / 0.26 | model, estimate |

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
about 31 CPU-minutes by the loop bench runs of 2026-12-23 at the crossings (80 closed cycles; the bench now runs 96); `make bandstep` a band step with the loop closed on transistors, at tt).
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
