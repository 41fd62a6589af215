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
  locked) whose fraction a first-order ΔΣ dithers onto the 8-bit current DAC's LSB. The accumulator alone sets the steady
  frequency, so pump and PFD offsets become a constant DAC correction.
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

The figures below come from `signoff sim signoff/luce.toml BENCH --corner tt,ss,ff` runs on
2026-12-22 of the tree that this README describes (benches `loop`, `model`, `agree`, `logic`; the
ring rows from the same day's ring runs with the 40-cell bias). Each names its bench and says
whether it comes from the schematic (transistors, pre-layout, estimated wire loads) or from the
model (the C++ loop model with the Verilated logic, its blocks measured on their transistors at
that corner by the same bench). No figure comes from an extracted layout (ASAP7 draws nothing
analog here). Jitter figures are estimates from simulated sensitivities (the ring's ISF) and
device noise (.noise), not a noise simulation. The whole `signoff run` of `.ci/run` on a clean
clone of this tree was started but had not finished when this was written; the previous one
(before the third gear, the 40-cell bias and the agree bench) ended SIGNOFF OPEN with 12 of 20
rows met.

| row (limit) | tt | ss | ff | bench, source |
|---|---|---|---|---|
| range_low: band 0 at DAC 0 ≤ 3.75 GHz (wire 1× / 2×) | 2.723 / 2.720 | 3.054 / 3.048 | 2.363 / 2.361 | ring, schematic |
| range_high: band 15 at DAC 255 ≥ 5.0 GHz (wire 1× / 2×) | 6.393 / 6.385 | 6.377 / 6.367 | 5.607 / 5.602 | ring, schematic |
| band_overlap ≥ 20 % of a step (wire 1× / 2×) | 66.0 / 65.9 | 65.8 / 65.9 | 68.4 / 68.4 | ring, schematic |
| lock_tt, lock_corners: peak \|fb − ref\|, 16 held cycles at F = 7 ≤ 20 ps | 5.18 | 8.32 | 3.98 | loop, schematic |
| static_phase_error ≤ 10 ps (16-cycle mean + StrongARM 3σ offset, 32 seeds) | 5.48 (4.74 + 0.74) | 8.86 (7.78 + 1.08) | 4.07 (3.59 + 0.47) | loop, schematic |
| ref_spur at 5.0 GHz ≤ −35 dBc (stretch −42) | −43.3 | −43.7 | −44.8 | loop, schematic |
| power at 5.0 GHz into 30 fF ≤ 20 mW (tt) | 2.26 mW | 1.85 mW | 2.88 mW | loop, schematic |
| tie_stretch: TIE p-p, noiseless ≤ 1.5 ps (stretch, tt) | 1.75 (missed) | 1.96 | 1.46 | loop, schematic |
| bandwidth 5–12 MHz after trim (every ratio) | 9.18–9.36 | 8.69–8.99 | 8.57–9.30 | model |
| peaking ≤ 1.5 dB (every ratio) | 0.88–0.92 | 0.94–1.04 | 0.88–1.00 | model, noiseless |
| jitter ≤ 4 ps rms, 10 kHz–100 MHz, 5 GHz (row at ss) | 3.26 | 2.32 | 3.74 | model, estimate |
| lock_time ≤ 8 µs from reset (every ratio) | 4.42–4.62 | 4.62–4.83 | 4.62–5.03 | model |
| relock_time ≤ 8 µs, worst of 16 → 12 → 14 → 16 | 4.52 | 4.73 | 4.93 | model |
| model_peak ≤ 20 %: phase step / frequency step | 0.006 / 1.78 | 0.010 / 2.15 | 0.098 / 4.72 | agree, model against schematic |
| model_settle ≤ 20 % (settling into ± 5 ps, transistors / model) | 0 (35.2 / 35.2 ns) | 8.3 (38.4 / 41.6 ns) | 0 (38.4 / 38.4 ns) | agree, model against schematic |
| logic_bench: failed checks = 0 (148 checks, three corners' fits) | 1 (missed: the listed miss b5/tt/no_false_loss) | | | logic, model |
| logic_reset: unknown outputs after reset = 0 | 0 | | | logic, Icarus |
| flow_route, flow_setup, flow_hold | not built (flow) | | | — |

Misses, with their reasons, are on `signoff/pending`: the logic bench's B5 case (the binary DAC's
worst mismatch seed holds one sign past the loss limit; two segmented DACs met the mismatch budget
and were not adopted: [doc/failures.md](doc/failures.md)), the flow, and budgets of the plan
(DAC monotonic, PFD reset and skew at ss, pump trim range, StrongARM hysteresis, loop and agree
bench CPU, the DAC mean after the gear shift, the ring's noise, the bias core's current).
Jitter-transfer peaking is met by a third gear, F = 9 while locked; jitter by the bias core as 40
cells (0.57 mW at tt).

![tuning curves](doc/plots/tuning.png)

![lock transient at tt](doc/plots/lock_tt.png)

(Plots by `tools/plots.py` from the runs named in [doc/plots/README.md](doc/plots/README.md); they
are of the previous release's loop run, before the DAC preset moved 6 LSB off.)

Other figures of the same runs (the ring's Kvp, pushing, drift and tracking are from the previous
clean-clone CI run, before the 40-cell bias, which left nbias, pbias and every mirror current
unchanged):

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| Kvp at vbref ± 10 mV / ±0.1 V chord (GHz/V) | 4.74 / 4.36 | 3.66 / 3.30 | 5.15 / 4.84 | ring, schematic |
| supply pushing at the 5 GHz point (MHz/mV, vdd → vdd + 35 mV) | 1.64 | 5.40 | 0.24 | ring, schematic |
| temperature drift at the 5 GHz point (MHz/°C; LSB/°C), over +10 °C | 10.0; 7.1 | 3.5; 2.7 | 15.8; 12.9 | ring, schematic |
| tracking range without a band step, up / down from the 5 GHz code (°C) | 14.4 / 21.5 | 21.0 / 74.5 | 14.6 / 5.1 | ring, schematic |
| loop: gear shift at cycle (of 80 closed; 63 is the last that leaves 16 held cycles) | 52 | 60 | 56 | loop, schematic |
| loop: DAC mean over the held cycles − swept code (LSB; preset 6 LSB below) | −2.38 | −2.43 | −1.40 | loop, schematic |
| G from the trim windows, (f+ − f−)/f with the pump forced ±Icp/2 | 0.176 | 0.143 | 0.171 | loop, schematic |
| pump current measured (µA, up / down) | 98.9 / 98.5 | 89.5 / 83.8 | 106.2 / 105.9 | loop, schematic |
| net pump charge a cycle over the measured Icp (ps) | 8.71 | 11.55 | 7.21 | loop, schematic |
| loop bench CPU (s, whole bench; closed run 80 cycles at 2 ps) | 1827 (1528) | 1579 (1318) | 1870 (1536) | loop |
| agree bench CPU (s, whole bench, with the reruns at 1.5 and 1 ps) | 6694 | 4411 | 3008 | agree |
| ring L(1 MHz) with the bias devices (dBc/Hz) | −76.7 | −80.1 | −75.6 | model bench, schematic, estimate |
| jitter terms: ring / vprop / pump / DAC dither (ps rms) | 3.22 / 0.48 / 0.40 / 0.15 | 2.24 / 0.49 / 0.46 / 0.15 | 3.72 / 0.44 / 0.34 / 0.22 | model, estimate |

The DAC mismatch bench (`dacmm`, 40 seeds, σ = 10 mV/√nfin on every device; not a row, run
at tt with `signoff sim`) gives for the binary DAC a worst DNL of 10.9 LSB, a largest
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
| `rtl/` | control logic: `luce_ctrl` (top), `luce_seq`, `luce_fcount`, `luce_lockdet`, `luce_refwd`, `luce_regs`, and the integral path `luce_ipath` (`luce_accum`, `luce_dsm`) |
| `model/` | C++ event-driven loop model with the Verilated logic: library, `luce_model` command, logic bench |
| `benches/` | ring, loop, model, logic, dacmm, sabb (command benches) and block decks; `luce_bench.py` the shared ngspice runner; `cosim/` the d_cosim smoke run |
| `meas/` | C++ measurement library and CLI: period, TIE, phase error, spur, charge |
| `tools/` | `lut` (gm/ID and stage-delay tables), `kitcells.py` (kit cells for standalone decks) |
| `signoff/` | the locked limits' copy, `luce.toml` (cells, benches), `pending` |
| `tests/` | unit tests runner, the logic's Icarus benches (`rtl/`), python tests (`py/`), cases written here (`cases/`) |
| `doc/` | blocks, registers, model, design review, failures |
