# Luce at the crossings of the specification's ranges

The corners pair R and C with temperature (ss hot with +20 %, ff cold with −20 %). The ranges also
allow the crossings: slow devices cold at high supply (ss, −40 °C, 0.735 V), fast devices hot at
low supply (ff, 125 °C, 0.665 V), and passives against transistors (ss with R and C −20 %, ff with
R and C +20 %). This page gives what each bench printed there, and what stopped and was mended.
Every figure is from the schematic (transistors, pre-layout, estimated wire loads, and for the
ring also doubled); none is from an extracted layout.

Two sets of runs stand here:

- On the current blocks (tree 812ebe4: the DAC isolated from iint, the ring's local band drivers,
  its band legs of `nmos_lvt l=168n`, 25 fins a step): the ring, dacmm and loop benches, runs of
  2026-12-23 and 2026-12-24, one each, with
  `signoff sim build/corners/luce.toml BENCH --corner C --at ... -j 1` (the configuration less
  its crossing rows, which the Makefile writes with tools/wire2.py), each crossing given as the
  configuration's crossing rows give it: `--at temp=-40 --at vdd=0.735` (ss), `--at temp=125 --at vdd=0.665` (ff),
  `--at rfac=0.8 --at cfac=0.8` (ss), `--at rfac=1.2 --at cfac=1.2` (ff).
- The bias, cp, pfd, sabb, div and buf benches: the runs of 2026-12-23 recorded with commit
  9b8bb4f (`signoff sim signoff/luce.toml BENCH --corner C --at ...`, one run each; a bench whose
  deck has no resistor ran the passives' crossings with `cfac` alone: signoff refuses a parameter
  that a deck never uses). None of these blocks or benches has changed since.

## The ring's range: rows of the project's configuration

The ring bench at the four crossings is a set of rows in `signoff/luce.toml` (`range_low_*`,
`range_high_*`, `band_overlap_*`, wire 1 and 2), with the locked rows' limits, so CI holds them.
Figures of the ring bench on the resized legs (wire 1 / wire 2; the rest at wire 1):

| crossing | f_low GHz (≤ 3.75) | f_high GHz (≥ 5.0) | least overlap % (≥ 20) | Kvp GHz/V | I_u µA | vbref V | 5 GHz at band, code | run (ngspice CPU s, wire 1 / 2) |
|---|---|---|---|---|---|---|---|---|
| ss, −40 °C, 0.735 V (R and C +20 %) | 2.502 / 2.498 | 5.984 / 5.975 | 82.2 / 82.2 | 4.37 | 9.33 | 0.376 | 11, 80 | 2026-12-24 (320 / 302) |
| ff, 125 °C, 0.665 V (R and C −20 %) | 2.954 / 2.952 | 6.301 / 6.297 | 140.5 / 140.5 | 4.85 | 10.61 | 0.317 | 9, 101 | 2026-12-24 (327 / 292) |
| ss with R and C −20 % (125 °C, 0.665 V) | 2.991 / 2.988 | 6.071 / 6.065 | 128.7 / 128.8 | 5.71 | 7.45 | 0.336 | 9, 181 | 2026-12-24 (304 / 257) |
| ff with R and C +20 % (−40 °C, 0.735 V) | 2.319 / 2.316 | 5.822 / 5.815 | 82.2 / 82.2 | 3.30 | 13.03 | 0.355 | 12, 64 | 2026-12-23 / 2026-12-24 (306 / 286) |

Runs: `signoff sim build/corners/luce.toml ring --corner C --at ... --at wire=1,2 -j 1`, one
each; at ff with R and C +20 % wire 1 is the run of 2026-12-23 on the same ring and bench,
`signoff sim signoff/luce.toml ring --corner ff --at rfac=1.2 --at cfac=1.2 --at wire=1`, and wire 2
`signoff sim build/corners/luce.toml ring --corner ff --at rfac=1.2 --at cfac=1.2 --at wire=2 -j 1`.
Every run of the bench completed at its first step; every row of the ring bench is met at every
crossing and both wire loads, the DAC's carries (`dac_carry_max`, `dac_carry_min`: 0.93–1.03 LSB)
and the band pins' pull (`band_pin_move`, within ±0.01 %) with them. The smallest margins are
16.3 % over 5.0 GHz (ff with R and C +20 %, wire 2) and 20.2 % under 3.75 GHz (ss with R and C
−20 %, wire 1). Doubling the wire loads moves f_low and f_high by less than 0.2 %.

The ring of the earlier table (runs of 2026-12-23, before the DAC's isolation from iint, the
band drivers and the legs' resize to 0.8 of the step; 10 fins at l=42n a step) gave at the same
crossings f_high 6.359 / 6.764 / 6.523 / 6.163 GHz, f_low 2.346 / 2.920 / 2.936 / 2.181 GHz
and least overlap 57.9 / 95.3 / 85.4 / 58.8 %. Before the bias became resistorless, ff with R and
C +20 % reached only 3.63 GHz at band 15, DAC 255, and ss with R and C −20 % started band 0 at
3.62 GHz (design review C1). Pushing, drift and tracking at each crossing are in each run's log (Luce blocks, ring, names the
figures).

## Each block's shortest bench

Each block's own bench once at each crossing, loaded by its next stage as at the corners. The
budget column is the architecture's first-cut budget for the block.

| bench | figure | ss, −40 °C, 0.735 V | ff, 125 °C, 0.665 V | ss, R and C −20 % | ff, R and C +20 % | budget |
|---|---|---|---|---|---|---|
| bias | I_u (i_ref_ua, µA) | 9.33 | 10.61 | 7.45 | 13.03 | |
| bias | vbref (V) | 0.376 | 0.317 | 0.336 | 0.356 | |
| bias | start-up (ns; from the supply's ramp) | 0.94 (9.06) | 0.72 (9.29) | 1.00 (9.41) | 0.66 (8.93) | ≤ 100 |
| bias | Rref (Ω) | 84.5 | 85.2 | 124.6 | 56.6 | ≤ R/10: 240 / 160 / 160 / 240 |
| cp | Icp up at trim 8 (µA) | 90.8 | 106.1 | 73.0 | 128.3 | |
| cp | up/dn mismatch over vbref ± 0.15 V (%) | 1.00 | 1.41 | 1.01 | 0.60 | ≤ 5 |
| cp | trim reach (× Icp at code 8) | 0.445–1.462 | 0.454–1.444 | 0.458–1.431 | 0.444–1.468 | 0.5–1.5 (top missed: `cp_trim_range`) |
| cp | largest trim step (%) | 7.14 | 7.11 | 7.13 | 7.13 | ≤ 8 |
| pfd | reset pulse (ps) | 44.6 | 39.8 | 55.8 | 32.3 | 30–60 |
| pfd | up/dn window skew with the pump's gates (ps) | 0.761 | 1.290 | 0.708 | 0.830 | ≤ 2 |
| sabb | flip t50 / hysteresis (ps) | 1.60 / 0.34 | 1.10 / 0.46 | 1.64 / 0.40 | 0.98 / 0.35 | |
| sabb | offset σ (ps) | 0.138 | 0.137 | 0.172 | 0.108 | |
| sabb | decision (ps) | 42.7 | 38.5 | 68.2 | 28.2 | ≤ 150 |
| sabb | aperture + 3σ offset (ps) | 2.17 | 1.74 | 2.38 | 1.48 | ≤ 6 |
| div | fb rise / fbb fall, 20–80 % (ps) | 6.42 / 9.48 | 5.86 / 8.50 | 7.97 / 11.26 | 4.77 / 7.27 | ≤ 30 |
| div | fb − fbb skew (ps); highest input (GHz) | 0.40; ≥ 16 | 0.06; ≥ 16 | 0.28; ≥ 16 | 0.16; ≥ 16 | |
| buf | rise / fall into 30 fF (ps) | 23.0 / 26.0 | 14.3 / 14.8 | 22.6 / 22.5 | 14.8 / 16.9 | ≤ 40 |
| buf | duty (%) | 51.1 | 50.3 | 50.7 | 50.6 | 50 ± 3 |
| dacmm | worst carry 3σ / worst DNL (LSB, 40 seeds) | 0.60 / 0.47 | 0.35 / 0.28 | 0.35 / 0.32 | 0.60 / 0.47 | < 1 |
| dacmm | power-up settling to 1 % (ns) | 7.76 | 4.06 | 5.83 | 5.97 | ≤ 10 |
| dacmm | 127 ↔ 128 settling (settle_ns, ns) | 1.10 | 1.05 | 0.74 | 0.93 | |

dacmm: the current DAC (its output isolated from iint through 80 Ω·rfac and 1 pF·cfac; the ring
is not in its deck, so the legs' resize does not touch it), 40 seeds a run, schematic. At ff with R
and C +20 % the run of 2026-12-23 (`signoff sim ... dacmm --corner ff --at rfac=1.2 --at cfac=1.2`;
worst seed 24); at the other three the runs of 2026-12-24
(`signoff sim build/corners/luce.toml dacmm --corner C --at ... -j 1`, the bench's two decks at
once; 1157, 1148 and 1268 CPU-seconds at ss cold, ff hot and ss with R and C −20 %, worst seeds
24, 2 and 2; no seed stopped, none non-monotonic). The DAC before its isolation (runs of
2026-12-23 recorded with commit 9b8bb4f) gave the same carry 3σ and worst DNL to 0.01 LSB, and
power-up settling of 7.65, 4.03 and 5.77 ns at those three.

Every block works at every crossing, and every budget holds there except the pump's trim top
(1.43–1.47 ×, on `signoff/pending` as `cp_trim_range` since the corners). Three benches stopped
before they were mended (design failures, "Crossings and wire loads doubled"):

- sabb at ff, 125 °C, 0.665 V: its decks' start from 0 V raced in the divider's toggle, leaving
  runts on fb and fbb in the first cycle. Mended in the decks (benches/sabb_lib.py), which the
  loop bench's offset step shares; kept as row `sabb_aperture_ff_hot`.
- div at ss with C −20 %: a float count of fb's edges took both branches and measured nothing.
  Mended in benches/div.sp; kept as row `div_edges_ss_c_low`.
- dacmm at ss with R and C −20 % (the DAC before its isolation from iint): seed 28's DC sweep met
  a zero pivot at xdac.d1n at its cold first point (the same at plain ss at DC, where the crossing
  changes nothing). Mended in benches/dacmm.py: each sweep starts from its seed's operating point
  as .nodeset; at tt carry 3σ 0.47 LSB, worst DNL 0.37 LSB, as before.

## The whole transistor loop

`signoff sim build/corners/luce.toml loop --corner C --at ... -j 1`, one run each on tree 812ebe4
(2026-12-23 from 23:34 UTC at ss cold and ff hot, 2026-12-24 from 00:08 UTC at the passives'
crossings), schematic, 96 closed cycles, every run at its first 2 ps step. The loop closes at the
trim code that the logic sets from the bench's own trim windows; the preset is the swept code
less 6 LSB, as at the corners.

| crossing | G at code 8; trim code | band, swept code | lock_err ps (≤ 20) | spe ps (≤ 10) | spur dBc (≤ −35) | power mW | tie_pp ps (stretch ≤ 1.5) | gear / held from cycle | held − swept code (LSB) | settle ns | CPU s (closed run / bench) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, −40 °C, 0.735 V | 0.181; 6 | 11, 78 | 2.73 | 3.44 (2.95 + 0.49) | −53.0 | 2.38 | 1.74 | 59 / 60 | −0.31 | 80.0 | 1387 / 2056 |
| ff, 125 °C, 0.665 V | 0.165; 8 | 9, 100 | 2.40 | 3.25 (2.86 + 0.40) | −52.4 | 2.41 | 2.12 | 59 / 60 | −0.31 | 112.0 | 1358 / 1970 |
| ss with R and C −20 % | 0.139; 10 | 9, 179 | 2.79 | 3.47 (2.91 + 0.56) | −51.2 | 1.73 | 2.48 | 65 / 66 | +0.13 | 124.8 | 1408 / 2070 |
| ff with R and C +20 % | 0.174; 7 | 12, 63 | 2.09 | 2.06 (1.73 + 0.33) | −56.2 | 3.32 | 1.54 | 60 / 61 | −0.07 | 76.8 | 1495 / 2156 |

spe is the mean error over the 16 held cycles plus the StrongARM's 3σ offset (32 seeds at the
crossing). Every specification row is met at all four, and ref_spur_stretch (≤ −42 dBc) too.
tie_stretch, a stretch row stated at tt for the noiseless typical run, is read at every run:
1.54–2.48 ps here, over its 1.5 ps at all four crossings. No run stopped. Against the runs of the blocks before the DAC's isolation and the
ring's resize (2026-12-23, the bench of commits 6543823 and d334550): lock_err 2.41 / 3.49 / 2.94
/ 1.76 ps and spe 2.70 / 2.95 / 4.05 / 0.37 ps at ss cold, ff hot, ss with R and C −20 % and ff
with R and C +20 %, tie_pp 1.52 / 1.32 / 1.43 / 2.83 ps.

What stopped on the earlier blocks, before it was mended:

- ff, 125 °C, 0.665 V: the bench's StrongARM offset step (shared decks with the sabb bench)
  stopped on its first deck, as above. After the mend its 32 seeds gave 0.40 ps (3σ).
- ss with R and C −20 %: with the pump at code 8, G was 0.135 and the gear shifted at cycle 72 of
  80; at the logic's code 10 it shifted at cycle 66, still leaving 14 cycles at F = 7, fewer than
  the 16 held cycles. The run was too short for that crossing's acquisition (a preset 6 LSB off,
  then F = 2's limit cycle): the bench now runs 96 closed cycles at every corner.

Both are kept as rows of the project's configuration (`lock_ff_hot`, `static_phase_error_ff_hot`,
`ref_spur_ff_hot`, `lock_ss_rc_low`, `static_phase_error_ss_rc_low`, `ref_spur_ss_rc_low`), so CI
runs the loop there. On the blocks before those (beta multiplier with R, binary DAC; 2026-12-22)
the same crossings gave lock_err 5.85 / 5.61 / 7.93 ps at ss cold, ff hot and ss with R and C
−20 %, and ff with R and C +20 % no figure (no band reached 5.0 GHz).

## The loop's two runs against the whole transistor lock

The loop bench (`loop`, the rows' bench) runs the specification's two runs: the settling run, from
preset codes and voltages with a phase error, every block transistors but the ring and the two
dividers, which are phase-domain models fitted at the corner from the bench's own ring runs (band,
DAC current and vprop) and which emit fb alone; then ten reference cycles of the whole transistor
deck started in lock at the settled run's band, trim, DAC code, vprop and phase. lock_err, spe and
spur come from the settling run's 16 held cycles, power and TIE from the transistor run. The whole
transistor lock from preset (`make loop`, bench `loopfull`, the loop bench's earlier form) runs 96
closed cycles on transistors and reads every figure from them.

Two-run figures: the clean-clone CI run of tree 20cec09 (2026-12-25, 8 cores). Whole-lock figures:
`make loop` at tt, ss and ff on tree 985b4a0 (2026-12-25, one run each, under a load of 8 to 10;
the blocks and the logic are those of 20cec09, and the loopfull bench is unchanged since), equal
to the CI run of 11c9f76 to the digit printed. Schematic, both.

| corner | form | lock_err ps (≤ 20) | spe ps (≤ 10) | spur dBc (≤ −35) | power mW (≤ 20) | tie_pp ps | gear at cycle | settle ns | held DAC code | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | two runs | 2.01 | 2.81 | −53.5 | 2.400 | 2.03 | 63 | 86.4 | 128.11 | 1172 |
| tt | whole lock | 2.20 | 2.08 | −55.5 | 2.400 | 2.44 | 61 | 73.6 | 128.17 | 3120 |
| ss | two runs | 3.48 | 2.54 | −54.6 | 1.758 | 2.39 | 54 | 89.6 | 148.94 | 1174 |
| ss | whole lock | 3.18 | 3.10 | −54.9 | 1.758 | 1.61 | 60 | 70.4 | 149.06 | 3188 |
| ff | two runs | 1.34 | 1.61 | −58.8 | 3.253 | 1.32 | 59 | 80.0 | 109.56 | 1173 |
| ff | whole lock | 1.62 | 1.43 | −58.8 | 3.253 | 1.47 | 59 | 80.0 | 109.56 | 3373 |

The two forms hold the same DAC code within 0.12 LSB and the same power to the digit; lock_err
differs by up to 0.3 ps, spe by up to 0.7 ps, spur by up to 2 dB and TIE by up to 0.8 ps, each
far inside its limit in both forms. No run was made to bound that difference by its noise (16
held cycles in the settling run, ten cycles of TIE in the transistor run against 16 in the whole
lock). At the two crossings that CI runs, the two runs gave lock_err 2.50 / 3.47 ps, spe 3.45 /
2.60 ps, spur −51.8 / −52.5 dBc, power 2.415 / 1.731 mW and TIE 2.03 / 1.51 ps (ff hot, ss with
R and C −20 %; CI run of 20cec09, 897 and 900 s of CPU), against the whole lock's figures in the
table above this section.

## Band step with the loop closed (make bandstep)

`make bandstep` runs benches/bandstep.py three times side by side (one ngspice thread each, each in
its own folder): the one-bit step 11 → 10 at tt and 12 °C, and the three-bit steps 12 → 11 at ss,
65 °C and 11 → 12 at ss, 10 °C (both at the ss supply, 0.665 V). The loop bench's deck, its
integral path (rtl/luce_ipath.sv in d_cosim) wrapped by benches/cosim/luce_bandstep_cosim.sv,
which stands in for the sequencer: a band register clocked by ref and, on one reference edge,
the band moved and the accumulator loaded with its own value moved by the band step, at F = 2.
The step loaded is the bench's step_lsb, the difference of the two bands' codes that hold
5.0 GHz (open-loop ring runs at whole codes, interpolated), rounded to whole LSB: the aim of the
step that calibration now measures from two settled codes (doc/registers.md, Sequence, step 5a),
whose error against it the logic bench gives as 0.7 to 3.4 LSB (model); a step off by that much
was not run here. Band and DAC bits leave the logic's flops through d_cosim's bridge and one kit
inverter each (INVx1) into the ring's pins, whose local drivers drive the switches' gates
(ip/ring.sp).

**The ss pair.** On the resized legs (25 fins a step at l=168n) no pair whose four band bits
change holds 5.0 GHz at ss in the specification's ranges: band 7 falls far short of it, so the
earlier 7 ↔ 8 steps at 0.70 V no longer happen. The next most bits change across 11 ↔ 12 (three).
The bench's own sweep (`BANDSTEP_PAIR=11:12` or `12:11`, `signoff sim signoff/luce.toml
bandstep --corner ss --at temp=T -j 1`, 2026-12-25, tree 0eb52d9, schematic; each open-loop ring
run about 25 CPU-s), at 0.665 V, the supply that slows the ring most:

| ss, 0.665 V | band 11 at DAC 0 / 255 (GHz) | band 12 at DAC 0 / 255 (GHz) | 5.0 GHz at code: band 11 / band 12 |
|---|---|---|---|
| −40 °C | 4.7885 / 5.1522 | not run (the sweep was stopped before it) | — |
| 10 °C | 4.7462 / 5.1054 | 4.9302 / 5.2859 | 179.78 / 49.71 |
| 60 °C | 4.7916 / 5.1543 | 4.9670 / 5.3255 | about 146 / about 24 (interpolated between the rails; code 147 of band 11 ran at 5.0016 GHz) |
| 65 °C | 4.7999 / 5.1637 | 4.9746 / 5.3340 | 139.59 / 17.85 |
| 125 °C | 4.9336 / 5.3271 | 5.1005 / 5.4885 | 42.5 / none (band 12 above 5.0 GHz) |

The ring runs slowest near 10 °C and faster both colder and hotter. Band 12 holds 5.0 GHz within
the bench's RAIL_NEAR (32 LSB) of DAC 0 from about 60 °C until its bottom passes 5.0 GHz
(between 65 and 125 °C), with band 11 in its middle: the step
12 → 11 that a warming ring takes in service, run at 65 °C (band 12 at code 17.85). Band 11 holds
it at code 179.78 at best (10 °C), 75 LSB from DAC 255, at none of the temperatures swept within
RAIL_NEAR of it; a higher supply runs the ring faster (at −40 °C band 11 holds 5.0 GHz near
code 148 at 0.665 V, interpolated between its rails, and at code 78 at 0.735 V, the whole loop's
run above). So at ss the step up across this pair does not happen in service; it was run forced, from band 11 where it holds 5.0 GHz nearest its top (10 °C). The
sweeps at −40, 60 and 125 °C were stopped after their ring runs (125 °C by the bench itself:
band 12 does not hold 5.0 GHz there).

**Runs of 2026-12-25** (tree 0eb52d9, schematic, on transistors, 2 ps step, each completed at
its first step; the two ss runs side by side, one ngspice thread each, `BANDSTEP_PAIR=12:11
signoff sim signoff/luce.toml bandstep --corner ss --at temp=65 -j 1` and `BANDSTEP_PAIR=11:12
... --at temp=10`, as make bandstep runs them). Crossing times after the step's reference edge.
The tt column is the run of 2026-12-23 on the earlier legs (tree 7c8b6ee: 10 fins a step at
l=42n); the tt step was not run on the resized legs, only its setting checked with the sweep
(below).

| figure | ss 12 → 11, 65 °C (in service) | ss 11 → 12, 10 °C (forced) | tt 8 → 9, 12 °C (earlier legs) |
|---|---|---|---|
| start: band, code holding 5.0 GHz; the other band's | 12, 17.85; 11, 139.59 | 11, 179.78; 12, 49.71 | — |
| step_lsb (bench) / loaded | −121.74 / +122 | +130.07 / −130 | — |
| DAC code at the step (code loaded) | 19 → 141 | 181 → 51 | 161 → 3 |
| phase error over the 16 cycles before the step: mean / largest | −1.02 / 1.48 ps | −4.56 / 8.59 ps | — |
| largest phase error after the step (signed) | +4.73 ps (cycle 14) | −7.56 ps (cycle 1) | +5.26 ps (cycle 11) |
| cycles to return within ±5 ps / within ±5 ps of the last 16 cycles' mean | 0 / 0 (never outside ±5 ps) | 15 / 4 | 11 / 2 |
| mean phase error over the last 16 cycles | +2.61 ps | +2.59 ps | — |
| preset error against the step learned from the run | −1.25 LSB (learned −120.75) | −0.94 LSB (learned +130.94) | −0.56 LSB |
| gear shifts again (cycles after the step) | 34 | 36 | 35 |
| band pins / switch gates / DAC bits cross vdd/2 | 15.0–16.2 / 26.4–43.6 / 13.9–23.6 ps | 15.0–16.2 / 27.5–35.7 / 14.3–22.9 ps | 14.3 / 22.9 / 13.1–19.3 ps |
| CPU (step run / whole bench) | 1412 / 1762 s | 1364 / 1734 s | 1683 / 2055 s |

The 11 → 12 run entered the step with the loop not yet at rest in band 11 (−4.6 ps mean, 8.6 ps
at most over the 16 cycles before it, 24 closed cycles after its start at code 180), and its
preset was 0.94 LSB off the step learned from the run (about 5 ps held on the proportional
path: doc/registers.md, Sequence, step 5a); what of its −7.6 ps in the step's first cycle is
each of these, and what the legs' order (bits 0 and 1 off at 27.5 and 32.6 ps, bit 2 on at 35.7 ps), was not separated
here. In 12 → 11 bits 0 and 1 switch on first and bit 2 off last (43.6 ps), and the error stays
within ±5 ps throughout. Both lie far inside a learned entry's bound of about 90 ps, where a gate
held by 200 fF alone had landed 124 ps early (design review H9).

**The tt setting.** The earlier 8 → 9 at 12 °C no longer holds on the resized legs: the bench's
sweep (`BANDSTEP_PAIR=8:9 signoff sim signoff/luce.toml bandstep --corner tt --at temp=12 -j 1`,
2026-12-25, tree 0eb52d9) found band 8 at 4.3876–4.7809 GHz and band 9 at 4.5875–4.9749 GHz
(DAC 0–255), neither holding 5.0 GHz, and stopped there. At the same temperature
(`BANDSTEP_PAIR=11:10`, same tree and date, stopped after the sweep) band 11 spans
4.9775–5.3546 GHz and holds 5.0 GHz at code 15.03, within RAIL_NEAR of DAC 0, and band 10 spans
4.7842–5.1661 GHz, holding it at code 143.30 (step_lsb −128.27, loaded +128): the one-bit step
11 → 10 (1011 → 1010) of a warming ring, make bandstep's tt setting now. Run on transistors
(`BANDSTEP_PAIR=11:10 signoff sim signoff/luce.toml bandstep --corner tt --at temp=12 -j 1`,
2026-12-25, tree 38c995b, which holds the bench and logic of 0eb52d9; schematic, 2 ps step,
completed at its first step; beside a CI run on the same machine): the loop at code 15 in band
11 (mean +1.20 ps, largest 2.41 ps over the 16 cycles before the step), code 144 loaded, the
largest phase error after the step +4.29 ps (cycle 2), never outside ±5 ps (return 0 cycles),
the step learned from the run −128 LSB (preset error 0), +1.84 ps mean over the last 16 cycles;
one DAC bit changed at 18.6 ps and band bit 0's gate crossed vdd/2 at 23.6 ps after the edge; CPU
1444 s for the step run, 1703 s for the bench. The tt column above is the earlier legs' 8 → 9.

**The earlier legs** (runs of 2026-12-23, tree 7c8b6ee, 0.70 V at ss, where band 7 then held
5.0 GHz at code 223.9 and band 8 at 89.4): 7 → 8 peaked at +6.10 ps (cycle 31) and returned
within ±5 ps in 32 cycles, 8 → 7 at −12.61 ps (cycle 1), 36 cycles, with bit 3's gate crossing
54 ps (rising) and 76 ps (falling) after the edge; CPU 1808 / 2244 s and 1875 / 2311 s.

## The loop at the DAC's 127/128 carry (tt)

The loop bench at tt at a temperature where its lock code lands within half a code of the
127/128 carry (`signoff sim build/corners/luce.toml loop --corner tt --at temp=T`, one run each,
2026-12-23, schematic, 96 closed cycles at 2 ps, every run at its first step). Before: the blocks
before the DAC's isolation from iint (tree fcf86fe, band pins tied in the bench). After: the DAC
isolated from iint, the ring's local band drivers, the band pins driven through kit inverters
(tree 7e3dc0a, with the delta-sigma's ±1/2 LSB dither; the ±5/8 LSB dither came after).

| figure | before, 21 °C | after, 34.5 °C | after, 33.5 °C |
|---|---|---|---|
| DAC mean over the held cycles (acc at the end) | 126.93 (127.12) | 127.16 (127.19) | 128.94 (128.81) |
| lock_err_ps (≤ 20) | 6.72 | 2.21 | 2.26 |
| spe_ps (≤ 10; mean + StrongARM 3σ) | 6.80 (6.44 + 0.37) | 2.90 (2.58 + 0.32) | 2.34 (2.00 + 0.33) |
| spur_dbc (≤ −35) | −45.2 | −52.9 | −54.6 |
| tie_pp_ps (stretch ≤ 1.5) | 2.08 | 1.57 | 1.68 |
| settle_ns | 163.2 | 73.6 | 80.0 |
| net pump charge a cycle over Icp | 7.33 ps | 3.26 ps | 2.62 ps |
| gear shift at cycle | 54 | 57 | 62 |
| CPU (closed run / whole bench) | 1149 / 1709 s | 1350 / 1963 s | 1336 / 2004 s |

Before the mend the carry cost about 4.3 ps of static phase error and 8 dB of spur against a lock
away from it (design review H1); after it the loop at the carry reads as it does a code and a half
away. The ring bench's rows `dac_carry_max` and `dac_carry_min` hold the cause in CI.
