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
  falling edge, selects one of the next states that the accumulator and the ΔΣ worked out for
  each decision from ref's rising edge; the 8.10 accumulator steps at F = 2, then F = 7 after
  four reversals, F = 9 while locked, and a long run of one sign in lock steps it down (9 → 7 →
  5 → 3 → 2) only while the run lasts; its fraction a first-order ΔΣ, its quantiser dithered by a 16-bit LFSR (±5/8 LSB,
  the error register keeping the undithered error), puts onto the 8-bit current DAC; the DAC
  sinks from the ring's starved node through an R·C low-pass that keeps the ring's ripple off its
  switches, so every code step in the ring is one LSB. The accumulator alone sets the steady
  frequency, so pump and PFD offsets become a constant DAC correction.
- Bands: each band pin drives a small inverter inside the ring, whose second inverter drives and
  holds its switch's gate, so the logic's drivers do not move the ring and a band switches within
  tens of ps. The band legs are `nmos_lvt` l=168n, 25 fins a step, and the DAC spans about two
  band steps, so that the binary code's 7 → 8 carry, which carries the mismatch of 15 steps of
  legs, keeps adjacent bands overlapping by at least 20 % of a step over the factorial's supply,
  process, temperature, wire and mismatch ([doc/doe.md](doc/doe.md)).
- Calibration (`luce_ctrl`, clocked by ref): after reset and bias settling, a binary band search
  at DAC mid-code by counting fb over 64 reference cycles, the chosen band's reach at DAC 0 and
  255 (a neighbour while the target lies outside it), a two-sided pump trim at ±Icp/2 that sets
  G ≈ 0.16, the DAC preset by interpolation, then the loop closed at F = 2, the gear shift (which
  loads the midpoint of the last two reversals) and lock. Calibration then measures the band step
  toward the nearer DAC rail: the neighbour band, closed at F = 2, settles, and the step is the
  difference of the two settled codes (a neighbour that cannot reach the target gives it from the
  two bands' beat periods against ref, open loop at the rail code). Loss of lock regears and
  relocks without a new calibration; a DAC rail while locked steps the band with the loop closed,
  the new band's code preset from the table of band steps (the measured one, then each step
  learned in service); a run of one sign in lock steps the integral gear down while it lasts,
  and its second reversal loads the midpoint and returns F to 9; lock is lost on a count off, at a
  rail, or on a run that F = 2 cannot follow. A failed calibration parks the ring at band 0, DAC 0.
  A watchdog in fb's domain drops lock when the reference stops and restarts calibration when it
  returns. The logic is timed for a reference of 45 to 55 % duty.
  Registers: [doc/registers.md](doc/registers.md). The model and its parameter files:
  [doc/model.md](doc/model.md).

Blocks, ports and conventions: [doc/blocks.md](doc/blocks.md). Design review: 
[doc/design_review.rst](doc/design_review.rst). Design failures met: [doc/failures.md](doc/failures.md). Planted faults that the
sign-off must catch: [doc/faults.md](doc/faults.md).

## Results

Every figure below names its run and says whether it comes from the schematic (transistors,
pre-layout, estimated wire loads) or from the model (the C++ loop model with the Verilated logic,
its blocks measured on their transistors at that corner by the same bench). No analog figure comes
from an extracted layout (ASAP7 draws nothing analog here); the control logic's flow figures come
from its routed layout on the kit's standard cells, with the flow's extracted parasitics. Jitter figures are estimates from simulated
sensitivities (the ring's ISF) and device noise (.noise), not a noise simulation. Every run is on
the blocks with the DAC isolated from iint, the ring's local band drivers, its band legs of
`nmos_lvt` l=168n (25 fins a step) and the dithered delta-sigma:

- ring, loop, model, agree, logic and flow at tt, ss and ff, and the ring's and the loop's
  crossing rows: the clean-clone `.ci/run` of tree f7048fd (2026-12-25, 8 cores; below), and of
  trees 941c0a3 and 20cec09 before it;
- the loop's two runs against the whole transistor lock (`make loop`), and the crossings (every
  block's bench and the whole loop at the four crossings): [doc/crossings.md](doc/crossings.md);
  wire loads doubled: [doc/wire2.md](doc/wire2.md);
- the ring's factorial sizing: [doc/doe.md](doc/doe.md);
- the control logic through the kit's OpenROAD flow: the flow bench in that run (below); the
  planted faults: [doc/faults.md](doc/faults.md).

The clean-clone `.ci/run` of tree 20cec09 (2026-12-25, CI=true, an empty HOME, a machine of 8
cores; another job shared the machine for about ten of its minutes) printed at its end "wall 53
minutes (3206 s) on 8 cores; CPU 255.7 minutes (15340 s)": unit tests 1155 passed, 0 failed; lock
PASS; spec 43 of 43 items passed (2352 s); faults 4 of 4 caught (588 s); last line SIGNOFF PASS
luce. No transient stopped. The clean-clone `.ci/run` of tree 941c0a3 (2026-12-25, the same
settings; the logic's band-step probe, edges and gear ladder, and make bandstep's new pairs) printed
"wall 51 minutes (3077 s) on 8 cores; CPU 250.1 minutes (15007 s)": unit tests 1201 passed, 0
failed; lock PASS; spec 45 of 45 items passed (2054 s); faults 4 of 4 caught (750 s); SIGNOFF PASS
luce. Its ring, loop and agree figures equal those of 20cec09 to the digit printed; the model's and
the logic's moved with the logic. Three helpers' design work shared the machine's last minutes of
it. The clean-clone `.ci/run` of tree f7048fd (2026-12-25, the same settings; the lock port from
one flop of ref's domain) printed "wall 50 minutes (3029 s) on 8 cores; CPU 269.7 minutes
(16180 s)": unit tests 1206 passed, 0 failed; lock PASS; spec 45 of 45 items passed (2061 s); faults 4 of
4 caught (601 s); SIGNOFF PASS luce. Its ring, loop and agree figures equal 941c0a3's to the digit
printed; the table gives f7048fd's model, logic and flow figures. The plan's 30 minutes and 200
CPU-minutes are not met (`signoff/pending`, with each bench's budget). The loop bench runs the
specification's two runs: lock_err, static phase error and spur come from the settling run (every
block transistors but the ring and the two dividers, phase-domain models fitted at the corner by
the bench's own ring and divider runs; 16 held cycles after the gear shift), power and TIE from ten
reference cycles of the whole transistor deck started in lock at the settled state. The settling
run gives the held cycles that the rows read without the transistor ring's 2 ps steps; the
transistor run gives what only the whole deck carries (every block's current, the ring's own
edges).

| row (limit) | tt | ss | ff | bench, source |
|---|---|---|---|---|
| range_low: band 0 at DAC 0 ≤ 3.75 GHz (wire 1× / 2×) | 2.653 / 2.650 | 2.837 / 2.833 | 2.425 / 2.423 | ring, schematic |
| range_high: band 15 at DAC 255 ≥ 5.0 GHz (wire 1× / 2×) | 6.094 / 6.088 | 5.951 / 5.943 | 5.957 / 5.953 | ring, schematic |
| band_overlap ≥ 20 % of a step (wire 1×) | 94.5 | 121.3 | 82.1 | ring, schematic |
| the same three rows at the four crossings (slow cold, fast hot, R and C ∓20 %) | least margins 20.4 % under 3.75 GHz (ss, R and C −20 %), 16.3 % over 5.0 GHz (ff, R and C +20 %), overlap ≥ 81.5 % | | | ring, schematic |
| dac_carry_max / dac_carry_min: every thermometer carry in the ring within 0.5–1.5 LSB (worst of wire 1× and 2×) | 1.049 / 0.918 (worst over the corners) | | | ring, schematic |
| band_pin_move: a kit INVx1 on each band pin against the pins tied, within ±0.1 % (wire 1×) | −0.0003 | 0.0000 | −0.0022 | ring, schematic |
| lock_tt, lock_corners: peak \|fb − ref\| ≤ 20 ps (16 held cycles) | 2.01 | 3.48 | 1.34 | loop, settling run (schematic, phase-domain ring and dividers) |
| static_phase_error ≤ 10 ps (16 held cycles' mean + StrongARM 3σ offset, 32 seeds by sensitivities) | 2.81 | 2.54 | 1.61 | loop, settling run |
| ref_spur at 5.0 GHz ≤ −35 dBc (stretch −42) | −53.5 | −54.6 | −58.8 | loop, settling run |
| power at 5.0 GHz into 30 fF ≤ 20 mW (tt) | 2.40 mW | 1.76 mW | 3.25 mW | loop, transistor run (schematic) |
| tie_stretch: TIE p-p, noiseless ≤ 1.5 ps (stretch, tt) | 2.03 (stretch missed) | 2.39 | 1.32 | loop, transistor run (schematic) |
| bandwidth 5–12 MHz after trim (every ratio, target position and amplitude: least / greatest; tree f7048fd) | 8.25 / 11.36 | 8.07 / 11.20 | 8.54 / 10.81 | model |
| peaking ≤ 1.5 dB (worst over every ratio, a whole code, ¼ and ½ LSB from one and the 127/128 carry, 0.5, 2 and 10 ps; tree f7048fd) | 0.89 | 1.41 | 0.85 | model, noiseless |
| jitter ≤ 4 ps rms, 10 kHz–100 MHz, 5 GHz (row at ss) | 3.36 | 3.73 | 2.87 | model, estimate |
| lock_time ≤ 8 µs from reset (worst ratio; tree f7048fd, with the band-step probe) | 4.93 | 5.04 | 5.02 | model |
| relock_time ≤ 8 µs, worst of 16 → 12 → 14 → 16 (tree f7048fd) | 4.76 | 4.89 | 4.90 | model |
| model_peak ≤ 20 %: phase step / frequency step | 0.05 / 6.99 | 1.24 / 4.07 | 0.35 / 4.49 | agree, model against schematic |
| model_settle ≤ 20 % (into ± 5 ps) | 6.14 | 1.77 | 9.78 | agree, model against schematic |
| logic_bench: failed checks = 0 (610 checks on tree f7048fd, three corners' fits; no listed miss) | 0 | | | logic, model |
| first_band_step ≤ 30 ps: the first closed-loop band step after calibration toward the nearer rail, legs at 0, ±1σ, ±3σ, three fits (tree f7048fd) | 19.4 | | | logic, model |
| supply_step_recovery ≤ 1 µs: ±5 mV at tt, ss and ff, the phase back within ±5 ps, no loss (tree f7048fd) | 0.72 | | | logic, model |
| logic_reset: unknown outputs after reset = 0 | 0 | | | logic, Icarus |
| flow_route: routing violations = 0; flow_setup, flow_hold ≥ 0 ns (worst of the slow and fast libraries, 5 % derate; tree f7048fd, below) | 0; 0.0565; 0.0198 | | | flow, routed logic |

With the logic of tree 941c0a3 the model bench's peaking at ss rose from 1.18 dB (tree 20cec09)
to 1.37 dB, bandwidth's greatest at tt from 10.65 to 11.49 MHz, and lock and relock times by
0.3 to 0.6 µs (the probe's step in calibration); the integral path's gear ladder alone gave
1.18 dB at ss (model bench on its branch). Which change of the sequencer moved peaking and
bandwidth was not run. With the lock port from one flop (tree f7048fd) peaking at ss read 1.41 dB
and bandwidth's greatest 11.36 MHz at tt: the loop's logic is the same but for that flop, and the
model bench times its windows from the lock port, which rises a reference cycle later; no run
separated the two. Both rows are met, with 6 % and 5 % of margin.

The control logic through the kit's stock OpenROAD flow on the ASAP7 standard cells (the flow
bench in the clean-clone CI run of tree f7048fd, 2026-12-25, NUM_CORES = 3: the sequencer's
band-step probe and edges, the integral path's precomputed next states and gear ladder, the lock
port from one flop; the routed layout with the flow's extracted parasitics, read with one
library corner at a time and a 5 % derate early and late; the SDC times every half-cycle path in
45 % of ref's period and holds fb's Gray bus into ref's flops within 1.5 ns with fb's tree skew;
constraints in [doc/blocks.md](doc/blocks.md)):

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.0565 | 0.2074 |
| worst hold slack (ns) | 0.0638 | 0.0198 |
| routing violations | 0 | |
| standard cells; their area | 7315; 960.71 µm² | |
| fb's tree skew; left of the Gray bus's 100 ps allowance | 10.9 ps; 89.1 ps | |
| flow bench CPU (user + sys, the whole flow, 3 threads) | 1340 s | |

Tree 941c0a3, before the lock port's flop, gave 7127 cells, 951.80 µm², setup 0.0312 ns and hold
0.0196 ns in its CI run. The flop and its gate are a few cells; synthesis gave 127 more (7312
against 7185 before placement). Run alone on one machine the same afternoon, the flow took 1750 s
of CPU on f7048fd against 1784 s on the tree before it.

The CI run of tree 20cec09 (before the probe and the ladder, 50 % duty assumed) gave 5902 cells,
803.75 µm², setup 0.0339 ns and hold 0.0187 ns; the probe's logic is most of the growth.

The TIE stretch at tt read 1.40–1.70 ps on the blocks before the band legs' resize; why it rose
was not run. In the CI run of tree 20cec09 the model bench's operating point dax_b10_c224 at ss
met a singular matrix again and ran with the bench's other option set (`signoff/pending`). Misses
and parts not built, with their reasons, are on `signoff/pending`: make bandstep's settings owed
on the resized legs, that operating point, the parts of the sixth design review not built yet,
CI's time and the benches' CPU against the plan's budgets, and budgets of the plan (PFD reset with
wire loads doubled, pump trim range, StrongARM hysteresis, the ring's noise, the bias core's
current).

What each bench cost, as the benches printed it (user + system CPU of the bench and every
ngspice or tool it started). Before: the clean-clone CI run of tree 7f148a7 (2026-12-24, 8 cores,
a load of 10 to 13, two ngspice at once in the model and agree benches); after: the clean-clone CI
run of tree 20cec09 above (8 cores, one ngspice at a time in every bench). The plan's budget is a
first cut (the plan, Benches, CI economy).

| bench (runs in CI) | before, CPU-minutes a run | after (20cec09), CPU-minutes a run | after (941c0a3) | f7048fd | the plan's budget |
|---|---|---|---|---|---|
| ring (14: three corners and four crossings, wire 1× and 2×) | 8–11 | 1.5–2.4 (27.5 in all) | 25.1 in all | 27.9 in all (ngspice) | 2.5 |
| loop (5: three corners, two crossings) | 32.2 / 32.3 / 35.0 at tt, ss, ff (tree 11c9f76); 50 at each crossing | 19.5 at tt, ss, ff; 15.0 at the crossings | 16.1 / 16.0 / 16.5; 16.8 / 17.3 | 21.9 / 21.3 / 21.2; 16.3 / 13.7 | 12 |
| model (3) | 20–24 | 8.9 / 8.9 / 9.6 | 7.5 / 7.6 / 7.9 | 8.9 / 9.6 / 9.7 | 5 |
| agree (3) | 70–74 | 14.6 / 14.6 / 13.7 | 11.9 / 11.7 / 13.1 | 16.8 / 16.5 / 13.8 | 12 |
| flow (1, 3 threads) | not finished (its time-out); 29.4 on tree 11c9f76 | 22.1 | 24.3 (7127 cells against 5902) | 22.3 (7315 cells) | 10 |
| sabb (1, ff at 125 °C and 0.665 V) | not recorded | 7.9 | 8.4 | 7.2 | 3 |
| faults' reruns (4) | not judged in full | about 32 (flow 19.7, model 6.9, ring 3.3, logic a rebuild and one run) | about 42 (flow 26.8, model 8.4, ring 4.4, logic) | about 31 (flow 21.0, model 6.7, ring 3.3, logic) | 25 |
| the whole `.ci/run` | 150 minutes, unfinished | 53 minutes, 255.7 CPU-minutes | 51 minutes, 250.1 CPU-minutes | 50 minutes, 269.7 CPU-minutes | 30 minutes, 200 CPU-minutes |

The same bench's CPU moves with the machine's load by more than the two trees' differences in
ring, loop, model and agree (the ring's, loop's and agree's figures did not move between the two
trees). Between the runs of 941c0a3 and f7048fd each bench's CPU moved by -15 to +42 %, the loop
bench's by +37 % at tt, though no bench but model, logic and flow runs the changed lock port.

Margins of the binding rows, worst over each row's corners and both wire loads (generated by
`tools/wire2.py` from the CI run above at wire 1 and the wire-2 runs of
[doc/wire2.md](doc/wire2.md), copied unchanged; schematic, but bandwidth, peaking, jitter,
lock_time, relock_time from the model and model_peak, model_settle from the agree bench):


| row | worst corner | figure | limit | margin % |
|---|---|---|---|---|
| range_low | ss, wire 1 | 2.868 GHz | <= 3.75 | 23.5 |
| range_high | ss, wire 2 | 5.935 GHz | >= 5 | 18.7 |
| band_overlap | ff, wire 1 | 82.31 % | >= 20 | 311.6 |
| lock_tt | tt, wire 2 | 3.232 ps | <= 20 | 83.8 |
| lock_corners | ss, wire 2 | 4.328 ps | <= 20 | 78.4 |
| ref_spur | ss, wire 2 | -52.69 dBc | <= -35 | 50.5 |
| static_phase_error | ss, wire 2 | 4.332 ps | <= 10 | 56.7 |
| power | tt, wire 2 | 2.407 mW | <= 20 | 88.0 |
| bandwidth | tt, wire 2 | 11.42 MHz | 5 to 12 | 4.9 |
| peaking | ss, wire 1 | 1.182 dB | <= 1.5 | 21.2 |
| jitter | ss, wire 1 | 3.736 ps | <= 4 | 6.6 |
| lock_time | ff, wire 2 | 5.354 us | <= 8 | 33.1 |
| relock_time | tt, wire 2 | 4.523 us | <= 8 | 43.5 |
| model_peak | ff, wire 2 | 3.795 % | <= 20 | 81.0 |
| model_settle | ss, wire 2 | 8.813 % | <= 20 | 55.9 |
| ref_spur_stretch (stretch) | ss, wire 2 | -52.69 dBc | <= -42 | 25.4 |
| tie_stretch (stretch) | tt, wire 1 | 2.435 ps | <= 1.5 | -62.4 |
| dac_carry_max | ss, wire 1 | 1.035 LSB | <= 1.5 | 31.0 |
| dac_carry_min | ff, wire 2 | 0.9023 LSB | >= 0.5 | 80.5 |
| band_pin_move | ss, wire 2 | -0.02396 % | -0.1 to 0.1 | 76.0 |

Rows with less than 20 % margin: range_high, bandwidth, jitter, tie_stretch (stretch).

At the crossings (rows of the project's configuration): range_high keeps 16.3 % (ff with R and C
+20 %, wire 2) and range_low 20.2 % (ss with R and C −20 %); every loop row there keeps 46 % or
more ([doc/crossings.md](doc/crossings.md)).

Holding lock (logic bench, `python3 benches/logic.py` on tree 94978d4 with the sequencer's band-step
probe and the integral gear's ladder, 2026-12-25, model; 610 checks, 0 failures):

| figure | tt | ss | ff |
|---|---|---|---|
| first_band_step: the first closed-loop band step after calibration toward the nearer rail, largest \|phase error\| over 0, ±1σ, ±3σ of the legs and the three fits (row, ≤ 30 ps) | 19.3 ps (worst: ss, +3σ, up) | | |
| the same toward the far rail, whose step is learned in service (printed, no row) | 303.7 ps (worst: ff, +3σ, down) | | |
| supply_step_recovery: ±5 mV, the phase back within ±5 ps of its mean (row, ≤ 1 µs, worst) | 0.72 µs | | |
| ±5 mV: largest phase offset; back within ±5 ps; losses | 28.4 ps; 0.61 / 0.69 µs; 0 | 55.5 ps; 0.67 / 0.72 µs; 0 | 3.4 ps; 0; 0 |
| ±10 mV: largest phase offset; back within ±5 ps; losses | 57.1 ps; 0.68 µs; 0 | 111.6 ps; 1.08 µs; 1 each (relocks) | 6.2 ps; 0.35 / 0.36 µs; 0 |
| 35 mV supply step at ss: lock lost after (cycles) | | 246 (+35 mV), 247 (−35 mV) | |

Before the probe and the ladder (tree 06c2f79): the first band step from the first fill (123.0
LSB) peaked at 263 / 281 / 404 ps at tt / ss / ff, a step from a learned entry at 14.9 / 23.0 /
10.2 ps, a ±5 mV step at ss lost lock, and the 35 mV step at ss lost it after about 1090 cycles.

Band steps on transistors (`make bandstep`'s three settings, schematic, tree 0eb52d9 and its bench,
2026-12-25; doc/crossings.md): at ss, 12 → 11 at 65 °C peaked at +4.73 ps and 11 → 12 at 10 °C
at −7.56 ps; at tt, 11 → 10 at 12 °C at +4.29 ps; each preset moved by the two bands' difference
at 5.0 GHz (the aim of the step that calibration measures). On the band
legs before their resize: +5.26 ps (8 → 9 at tt, 12 °C), +6.10 and −12.61 ps (7 → 8 and 8 → 7 at
ss, 0.70 V).

Open cycles across every band step: 0.

![tuning curves](doc/plots/tuning.png)

![lock transient at tt](doc/plots/lock_tt.png)

(Plots by `tools/plots.py` from the runs named in [doc/plots/README.md](doc/plots/README.md); they
are of an earlier release's loop run, before the resistorless bias and the segmented DAC.)

Other figures of the same runs (the clean-clone `.ci/run` of tree 20cec09 above):

| figure | tt | ss | ff | bench, source |
|---|---|---|---|---|
| Kvp at vbref ± 10 mV (GHz/V) | 4.66 | 4.30 | 4.66 | ring, schematic |
| supply pushing inside 0.665–0.735 V, up / down (MHz/mV) | +1.25 / +1.32 | +2.52 / – | – / +0.15 | ring, schematic |
| temperature drift at the 5 GHz point (MHz/°C; LSB/°C), over 10 °C | 2.03; 1.35 | 3.45; 2.24 | 0.72; 0.50 | ring, schematic |
| tracking range without a band step, warm / cool from the 5 GHz code (°C) | 96 / 92 | 67 / 46 | 220 / 291 | ring, schematic |
| loop: gear shift at cycle / first held cycle (of the settling run's closed cycles) | 63 / 64 | 54 / 55 | 59 / 60 | loop, settling run |
| loop: settle_ns (into ± 5 ps of the held mean) | 86.4 | 89.6 | 80.0 | loop, settling run |
| jitter terms: ring / vprop / pump / DAC dither (ps rms) | 3.31 / 0.63 / 0.49 / 0.37 | 3.66 / 0.73 / 0.57 / 0.38 | 2.84 / 0.53 / 0.43 / 0.36 | model, estimate |

Pushing at ss read +3.28 MHz/mV in the run of tree 11c9f76, whose ring bench started the bias
from another point; the ring bench as one plain deck a setting reads +2.52 (design failures).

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

`make flow` runs the control logic through the kit's OpenROAD flow (the flow bench; its CPU in the
results above). `make bench BENCH=ring CORNER=ss` runs one bench at one corner. `make loop CORNER=ss` runs the
whole transistor lock from preset at one corner (bench loopfull, `benches/loop.py --full`; tt by
default), about 52 to 56 CPU-minutes a corner by its runs on tree 985b4a0 (2026-12-25; doc/crossings.md sets its
figures beside the two runs'); `make bandstep` three band steps
with the loop closed on transistors side by side: 11 → 10 at tt and 12 °C, 12 → 11 at ss and
65 °C, 11 → 12 at ss and 10 °C, each about 29 CPU-minutes by the ss runs of 2026-12-25).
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
| `flow/` | the control logic through the kit's OpenROAD flow: `config.mk`, the SDC `luce_ctrl.sdc`, `flow.py` (the flow bench) |
| `rtl/` | control logic: `luce_ctrl` (top), `luce_seq`, `luce_fcount`, `luce_lockdet`, `luce_refwd`, `luce_regs`, and the integral path `luce_ipath` (`luce_accum`, `luce_dsm`) |
| `model/` | C++ event-driven loop model with the Verilated logic: library, `luce_model` command, logic bench |
| `benches/` | ring, loop, model, agree, logic, dacmm, sabb (command benches) and block decks; the ring bench's deck `ring.sp` and the loop's `loop_ring.sp`, `loop_settle.sp`, `loop_tran.sp`; `luce_bench.py` the shared ngspice runner; `cosim/` the d_cosim smoke run |
| `meas/` | C++ measurement library and CLI: period, TIE, phase error, spur, charge |
| `tools/` | `lut` (gm/ID and stage-delay tables), `kitcells.py` (kit cells for standalone decks) |
| `signoff/` | the locked limits' copy, `luce.toml` (cells, benches), `pending` |
| `tests/` | unit tests runner, the logic's Icarus benches (`rtl/`), python tests (`py/`), cases written here (`cases/`), the planted faults' patches (`faults/`, [doc/faults.md](doc/faults.md)) |
| `doc/` | blocks, registers, model, design review, failures |
