# Design failures

Each failure met while designing Luce: what happened, its cause, and the fix. Newest last.

## tools/lut

- **Inverter-chain operating point did not converge.** The first table runs logged a singular
  matrix at a device's internal temperature node during gmin stepping; at l = 42 nm FO4 both gmin
  methods failed and only source stepping recovered. Cause: an undetermined chain with every node
  free at the operating point. Fix: `.nodeset` of every chain node to its logic state; the log
  check rejects any run with those messages.
- **Starved-ring operating point.** The same warning with one ring node held at start. Fix: all
  three nodes held (0 / vdd / 0) by `.ic`.
- **Table run over its CPU budget** (about 60 s a corner). Fix: chain step 0.5 → 1 ps (within 0.4 %
  of a 0.1 ps run), six bias points, ring runs 6 → 4 ns with a check that the period has settled:
  27 s a corner.

## Integral path logic (rtl/)

- **Outputs unknown until the first clock in the logic bench.** rst_n started at 0, so Icarus saw
  no falling edge and the asynchronous reset never acted. Fix: rst_n starts unknown and is driven
  low 1 ps later, as a real reset input does at power-up.
- **The R6 check could not see the bug it is for.** With zero-delay flops, bb wired straight into
  the adder passed the DAC-step check. Fix: the bench also fails when the adder's result moves
  between a rising edge and the next falling edge.
- **The d_cosim smoke stimulus told few DAC bits apart.** Toggling 127 ↔ 128 let a swap of q0 and
  q1 show as one mismatch. Fix: loads of 0x0F, 0x33 and 0x55 give each bit its own signature.
- **Icarus read a valid word as unknown** in `$isunknown(rows[nrow-1])` with a longint index.
  Fix: copy the word to a variable first.
- **The dithered delta-sigma's first two forms fell short** (design review H3). The dither added
  before a plain floor, the error register keeping the undithered error, reaches two codes above
  the accumulator's integer part (its error spans two LSB). Held to the integer part n and n ± 1,
  it must send n + 1 nearly every cycle just below n + 1: at 100 + 1023/1024, 64 of 2^16 codes
  were not 101 (Icarus bench on that RTL, commit 81a478f), and the model bench at tt on it
  (luce_model bench params_tt.txt, model; ratio 14 locked at 168.99 LSB) read 11.61 MHz of
  bandwidth at 0.5 ps. Fix: centre the quantiser on the nearest code m (codes m − 1, m, m + 1);
  the Icarus bench fails if the code stays put at 100 + 1023/1024.
- **The model's proportional-path test failed with the dither** (transfer_matches_proportional_path:
  −6.25 dB against −6.41 dB at 15.76 MHz). It holds the accumulator on a whole code and expected a
  constant code; the dither ran with the loop open. Fix in the logic: no dither while hold is 1 (the
  loop open), which also lets calibration count the loaded code itself rather than a mean over
  three codes weighted by the DAC's steps.
- **The model's Verilated resets never asserted** (design review H8). Verilator starts every input
  at 0, so reset() lowering rst_n gave no falling edge: luce_ipath kept Verilator's zeros
  (accumulator 0, DAC 0), and luce_ctrl's blocks waited for ref's first edge on the synchronised
  reset. Fix: rst_n is raised first (luce_ctrl's synchroniser clocked high), then lowered and
  raised; the ctest case verilated_resets_assert checks both at once after reset().

## Control logic (rtl/luce_ctrl and its modules)

- **Window count wrapped wrongly.** `16'(now - s0)` widened the subtraction to 16 bits, so a
  12-bit counter that had wrapped read about 62000. Fix: the difference is taken in 12 bits first.
  Found by the unit bench's free-running counter case at a fast fb.
- **Lock flickered at F = 2.** Lock could be declared while the current run of one sign was already
  past the loss limit, so loss fired on the next cycle. Fix: lock also needs the run within the
  limit (lock-detector cases of tests/rtl/tb_luce_ctrl.sv).
- **A ratio write with every override on left the loop closed.** With band, trim and DAC all
  overridden, the restart went from closed straight to closed and lock stayed high at the old
  rate (found by reading the sequencer). Fix: every restart opens the loop for at least 25 cycles;
  a unit-bench case writes the ratio with every override on.

- **Jitter-transfer peaking 1.82–2.43 dB at F = 7 (model bench).** The integral gain was too
  high against the proportional gain (damping about 0.75), worst at N = 12, where one DAC LSB is
  the largest share of the ring's frequency. More proportional gain (the trim's target raised
  from 41 to 46 and 51 counts) gave 1.49–2.22 dB and took bandwidth over 12 MHz; F = 8 alone gave
  1.29–1.76 dB. Fix: a third gear, F = 9 while locked (0.85–1.04 dB on the committed fits).
- **A single finer step slowed lock.** F = 9 from the gear shift on took lock to 7 µs (ss,
  N = 12), and F = 10 did not lock within 20 µs at two points: the residue left at the gear shift
  is taken up at 1.6 µs a LSB or slower. Fix: F = 7 until lock is declared, F = 9 after. Cost,
  no row: the logic bench's supply steps regain lock 6.8–9.3 µs after the step (1.9–4.2 µs
  before), and a 2 LSB/µs drift drops lock 8–10 times on its way to the rail (1–2 before).

## Measurements (meas/, sabb_lib)

- **fb at twice the reference rate read as locked.** `meas phase` paired each reference edge with
  the nearest fb edge, so fb at 2x (or 1/2x, or a missing edge) gave spe 0 and lock_err 0. Fix:
  each paired reference edge's window (midpoints to its neighbours) must hold exactly one fb edge,
  the paired one; otherwise the command fails and names the edge.
- **Figures that the tests could not tell apart.** tie_pp/tie_rms, lock_err/spe and e_peak/e_mean
  had equal values in the CLI tests, so a swap or a factor of 2 passed. Fix: a case whose figures
  all differ, in both orders and both signs.
- **NaN and time running backwards were accepted** by meas's crossings, tools/lut's and sabb_lib's
  readers. Fix: every reader and crossing routine checks its samples and fails.
- **The StrongARM's decision time dropped cycles silently.** A cycle whose decision equalled the
  latch's held state has no q edge, and those are the cycles nearest the flip. Fix: the time is
  taken from the StrongARM's own outputs (a, b) before the SR latch, plus the latch delay; a cycle
  left undecided at 150 ps fails.

## dac (segmented, second attempt, not adopted)

- **It met the mismatch budget but the loop could not start with it.** Seven thermometer units of
  32 LSB and binary units of 16..1 LSB, every source a weak-inversion nmos_lvt at 42 nm and 160
  fins a LSB, cascoded and steered to iint or a dump rail (60 devices). Mismatch bench at tt (40
  seeds): worst carry 3σ 0.79 LSB, worst DNL 0.82 LSB, no seed non-monotonic; ring rows met at tt
  (overlap 58.8 %). But from power-up its current stands at 77 % (tt) and 110–113 % (ss) of rest
  3 ns later, so the loop bench starts its decks from an operating point, and that failed at every
  corner (tt: the bias's enb node in the preset sweep; ss: singular matrices at the PFD kit flops'
  thermal nodes, with gmin stepping too; ff: timestep too small at enb). Cause: a 1.4 pF source
  gate and a 2 µm vc diode behind a 40 µA reference settle and ring for about 10 ns. Fix owed: a
  start-up that brings the DAC within 1 % of rest by 3 ns, or a loop start that converges at
  every corner; the binary DAC stays (design review B5 open). Its own design failures:


- **Switched weak-inversion units would glitch.** Each unit's drain holds 56 fF; switched off it
  falls to 0 V and each turn-on takes about 13 fC from iint. Fix: a cascode on each source, its
  current steered to iint or to a dump rail.
- **A MOS decoupling device on `vc`** (every terminal but the gate at vss) failed every DC sweep
  with a singular matrix at its thermal node. Fix: no decoupling device; the `vc` diode is long.
- **`vc` jumped 16 mV** with a 2-fin diode when the cascodes' drains swung, kicking `db`; 127 ↔ 128
  never settled (a −0.5 LSB tail). Fix: a 140-fin, 2 µm `vc` diode and a 40 µA reference.
- **Dumping to vdd** swung the cascodes' drains 0.24 ↔ 0.62 V and a 127 ↔ 128 pair netted
  −1.76 fC (below −1 LSB-cycle a dithered code folds). Fix: a dump rail at vdd − vgs (−0.57 fC);
  with 8 fins (0.33 V) a dumped drain fell to 0.22 V and its cascode left saturation: 16 fins.
- **Series pmos dump chains left floating nodes**; the mismatch bench's DC sweeps failed for seed
  21. Fix: pmos links join units whose states agree. A 1e8 Ω shunt instead moved steps 0.17 LSB
  and was not kept.
- **The mismatch bench's settling figure was the integrator's.** Under trap i(viint) rang
  ±1.1 µA from step to step, so the binary DAC's settle_ns 3.2 was an artefact. Fix: Gear in the
  settling deck.

## dac (segmented, first attempt, not adopted)

- **A segmented DAC met the mismatch budget but could not start.** To make the binary DAC
  monotonic under mismatch (design review B5), its upper bits were thermometer-coded: 15 units of
  16 LSB and binary units of 8, 4, 2, 1 LSB, each a pmos_lvt of l = 6.4 µm at 8 fins a LSB
  (0.078 µA a fin, gm/I 7.6 /V at tt, so a segment step's σ = 0.076·√(31/8) = 0.15 LSB, worked from those figures),
  steered into a diode `sum` mirrored into iint, with a 16-LSB pedestal and a transmission-gate
  decoder (171 devices). Its units' gates carry about 40 pF driven by a 20 µA diode: after
  power-up the DAC's current took about 1 µs to settle (tt: 7.9 µA at 100 ns against 25.3 µA),
  so the loop bench's preset sweep, started from power-up, saw no DAC at all; starting from an
  operating point failed at ss (singular matrices at kit cells' internal nodes), and each loop
  time point cost about 40 % more (15 ms against 10.6 ms). Its DC sweeps in the model bench also
  failed to converge at times (xdac.pg). Cause: long, low-density units make a large, slowly
  charged gate, and the block has no start-up aid. Fix: the second attempt (above), short
  weak-inversion units at more fins (about 1.4 pF on the units' gate).
- **A static-CMOS decoder floated.** The first decoder of that DAC left nodes between two off
  devices; transmission-gate muxes and inverters mended it.

## bias

- **A switch to turn the vbref divider off put vbref at 0.46 V** instead of 0.35 V: an nmos_lvt
  switch of 32 fins. Cause: these lvt devices give only about 7 kΩ a fin at vgs = 0.7 V. Fix: the
  divider stays on (0.82 mW at tt), stated in the block's header.
- **First R gave 20 µA, not 10.** R = 6.2 kΩ was sized by the weak-inversion formula; 5 µA a fin
  is moderate inversion here. Fix: a DC sweep of R put 10 µA at 10 kΩ·rfac.

- **The bias reference's noise was the ring's phase noise.** nbias is mirrored about 75× into
  the ring's starving legs, so the 10 µA core's noise was 99 % of the ring's (ring L(1 MHz)
  −65.4 dBc/Hz at ss, −86.3 without the bias devices; model bench jitter 12.2 ps at ss). An RC
  filter on the ring's nbias was worked out and not taken: the resistor's kT/C needs 15–20 pF to
  gain 10 dB, the bias's flicker needs a pole at a few hundred Hz (tens of MΩ, which the legs'
  gate leakage of 4–30 pA would shift by about 1 % at ss), and 20 pF took 1.9–3.0 µs to settle
  with no enable to bypass it. Fix: the core as 40 copies of the cell at the same current density
  (0.4 mA; nbias, pbias and every mirror current unchanged): model bench jitter 2.32 ps at ss,
  ring L(1 MHz) −80.1 dBc/Hz; power +0.57 mW at tt.
- **The 40-copy core held itself on with en low** (6.9 µA at ss): its 2-fin clamps could not hold
  the 80-fin core. Fix: clamps of 80 fins (1.5 nA off).

## cp

- **Force-up path delivered 47 % of its current at ss −40 °C** through an nmos pass gated by fup
  (vgs 0.2 V). Fix: a pmos pass equal to the steering switch, with fupb from a one-device
  inverter.
- **half_ratio 0.76** with a 4-fin nmos_lvt switch: its drop starved the second diode. Fix:
  nmos_slvt of 16 fins, 0.51–0.53.
- **Icp fell to 65 µA at vbref + 0.15 V at ss** with a 20-fin up source. Fix: 40 fins (lower
  current density), 77 µA.
- **A scratch bench read Icp about 7 µA low** because vbref moves by Icp·Rref when the current
  leaves the dump. Fix: the bench adds the change of the current in R to the hold source's.

## ring and dac

- **The DAC gave no current; code 255 ran slower than code 0.** The nmos mirror from nbias fed an
  nmos diode, so nothing sourced its current. Fix: a pmos mirror feeds the diode.
- **The ring stopped oscillating.** Node capacitance from the inverters alone (512 fins at
  0.25 mA) let iint rise to 0.41 V. Fix: 192-fin inverters and a separate 1000-fin nmos gate as
  each node's capacitance.
- **Kvp below 3 GHz/V at ss.** A bare proportional device at vgs = vdd/2 moved its gm 3.3 times
  from ss to ff (Kvp 2.7–5.5 GHz/V). Fix: 550 Ω·rfac source degeneration: 3.66–5.15 GHz/V.
- **ff ring-bench runs aborted with "timestep too small".** The bench's load inverters drove only
  0.12 fF, giving sub-picosecond edges. Fix: 1 fF·cfac on their outputs, a 3 ps step passes.
- **Top bands read 0.3 % high.** The start-up kick let iint jump 65 mV and upset nbias for about
  1 ns. Fix: iint starts at its running mean; the period settles within a cycle.
- **ck duty 36 %.** 4:4 output inverters after a slow starved fall. Fix: 14:2 sizing, 45–52 %.

## pfd

- **Reset pulse 95 ps at tt** with the reset on RESETN (D high, up = QN) and rvt cells: with CLK
  high, RESETN reaches QN only through the master's clocked keeper (79 ps). Fix: flops idle set
  with D low, SETN as the reset, QN as up/dn directly, slvt cells and one AOI21xp5: 51.5 ps at
  tt, 38 ps at ff; 72 ps at ss, still over the 60 ps budget (listed in the README's open budgets).

## sabb

- **Outputs stuck half-way** (0.60 V and 0.33 V, undecided after 190 ps) when the input reversed
  during regeneration: the side whose input device had turned off could not discharge. Fix: an
  nmos between the pair's drains, gated by clk.
- **Aperture 10.6 ps after ref at tt** with fb/fbb straight on the pair. Fix: crossed input
  inverters; the flip now lies within ±0.9 ps at every corner.
- **The bench's bisection assumed no memory,** but the latch has about 0.44 ps of hysteresis.
  Fix: the flips after q = 1 and after q = 0 are found separately.
- **The bisection never converged:** PWL times written with 4 significant digits lost
  sub-picosecond offsets after 1 ns. Fix: times in ps with four decimals, and a 12-round limit
  that fails the bench.
- **Operating point failed at ff, −40 °C** ("timestep too small" at the clock driver). Fix:
  `rshunt=1e10` in the bench (at most 70 pA).
- **A crossing was missing at ss** with a 260 ps test cycle: fb never fell below 20 %. Fix: a
  290 ps cycle.
- **q still moving when read at ss** 120 ps after clk. Fix: clk high for 160 ps, q read at 150 ps
  (the decision limit) with 30/70 % levels.

## div678, div2 and buf

- **A Johnson-counter ÷6/7/8 had stuck cycles** (a 2-state cycle at ÷6, a second 8-state cycle at
  ÷8). No self-starting feedback of up to 7 devices existed; the corrections that worked needed
  about 58 devices. Fix: a ÷3/4 prescaler and a toggle, which has no stuck state, in 49 devices.
- **fb/fbb skew −5 to −6 ps at first sizing:** fbb was one inverter from the latch and fb two, and
  the PFD's flop clock loads fb only. Fix: output inverters resized: +0.2 ps at tt, +0.7 at ss,
  −0.1 at ff.
- **Buffer rise 55 ps at ss** with 18/16 output fins (the pmos weakens most when hot). Fix: 28/20
  fins; first stage 6/4 to keep the duty within 0.3 points.
- **Divider decks failed their operating point at ss.** Fix: runs start from 0 V with a 100 ps
  supply ramp, which also tests power-up.
- **Bench: a false f_max = 0 at ss** (the edge counter counted the window's start as an edge), and
  a "timestep too small" at ff with a 4 ps step. Fix: only real transitions count; 2 ps step.

## The loop bench

- **The first closed loop ran away to −48 ps and crawled back.** The preset sweep measured the
  ring 1–3 ns after power-up, before the bias and iint had settled: the ring ran 0.57 % (about 20
  LSB) faster in the loop than the preset said, and the integral path at F = 2 needed 40 cycles to
  take it back. Fix: presets are measured after 3 ns, over 12 periods.
- **The phase error at closing was 98 ps, not 50.** The phase run and the closed run loaded the
  DAC preset on different reference edges (the reference's delay differed between them), so the
  ring's phase had drifted differently by the time the loop closed. Fix: both runs share one
  reference up to the closing; from there on its edges are moved (a reference phase step), so
  the runs are identical until the loop closes.
- **A preset at DAC code 251 of 255**: the first band whose reach held 5 GHz was taken, leaving
  the integral path no room above. Fix: where the code lies in the outer quarter, the neighbour
  band is tried and the code nearer mid-scale kept (tt: band 9, code 101).
- **A preset measure failed at ff** (too few ring periods in the window at 4 GHz). Fix: 12
  periods in a 4.5 ns window.
- **Each deck ran its transient twice** (a `.tran` line and `run` in the control block), and a
  `let` after the second run read measures that had failed. Fix: the transient is started in the
  control block only, and the preset frequency is a `.meas ... param`.
- **The bench's own drivers were missing in the simulation**: signoff's netlist brings only the
  kit cells that the blocks use. Fix: the bench writes its driver cells (kit inverters) with
  tools/kitcells.py into its run folder.
- **The first closed-loop run took 30 minutes:** every node of the kit cells' parasitic networks
  was stored, and the default sparse solver factored the matrix. Fix: only the measured vectors
  are saved, KLU is used, and 16 cycles settle (step limit 2 ps, 100 a cycle): 837–938 s.

## The loop model (model/) and its benches

- **A ratio written at t = 0 was lost.** The logic's reset synchroniser holds the registers in
  reset for two edges. Fix: the model writes registers 10 ns after reset.
- **Phase error read as an absolute time.** The nearest-fb search returned the fb edge's time, not
  fb − ref. Fix: the reference edge is subtracted.
- **REACH read as 0 in the logic bench.** A local state constant had the register's number as its
  name. Fix: renamed.
- **A restart after cal_fail looked like a failure.** The lock run stopped on the cal_fail flag
  still set from before the write. Fix: the run goes 20 ns past the write first.
- **A jitter term read 0 ps.** Subtracting the noiseless run in quadrature failed because noise
  breaks up the dither. Fix: each term is the whole jitter of a run with that source alone.
- **`jitter_ring_ps` read 1460 ps at tt** while every source together gave 19.6 ps. Cause: each
  noisy run calibrated from reset under its own noise and, with ring noise alone, landed at band 8,
  code 253; flicker drove the accumulator to the rail, and the band step and relock put a 9.6 ns
  phase step into the record; only the record's last lock flag was checked. Fix: every jitter run
  starts at the noiseless calibration's band, trim and code (written to the override registers),
  and a record that loses lock, changes band or meets a rail fails (ctest
  ``bench_jitter_terms_agree_with_the_total``).
- **Model bench, Kvp read 6 % high.** iint's start guess was 13 mV off in the ±0.1 V runs. Fix:
  iint's move is predicted and a run whose start is more than 5 mV off is rerun.
- **Model bench, ISF 25 % "nonlinear".** The kicked copies drift as kicks add up; each kick's
  phase must be read in its own copy's cycle. Fix: so it is.
- **Model bench, random singular-matrix warnings and "timestep too small"** on the way to
  operating points (bias enb node at ff with a 3 ps step). Fix: 1 GΩ shunts, noopiter, a 2 ps
  step cap and one retry a run; the divider deck starts from 0 V as the div bench does.
- **The ring's phase noise was the bias reference's.** With the bias devices, ring L(1 MHz) was
  −61 to −65 dBc/Hz; without them −86. nbias is mirrored about 75× into the starving legs, and
  the starved node's ISF turns that current noise into frequency noise. Fix: the bias core at 40
  times the current (section bias above).

## The model bench's DAC axis, target positions and band switch (design review H1–H5, H9)

- **The ring's carries step 0.7–5.9 LSB where the DAC's DC table steps 0.99** (band pins driven by
  kit INVx1s, tt, band 9; model bench on this tree before the DAC's isolation, 2026-12-23,
  schematic): 127|128 5.86, 191|192 3.89, 63|64 3.69, 31|32 2.97 LSB (of the mean of the 30 steps
  around each). Cause: design review H1 (iint's ripple through the DAC's internal nodes). With the
  ring's steps in the model's axis and the dithered delta-sigma, the transfer at the 127/128 carry
  read 3.24 dB of peaking (ratio 12, 0.5 ps) and a bandwidth of 1.23 MHz (ratio 16, 2 ps: the
  loop's own 6-LSB code hops as large as the 2 ps tone, so the transfer's first −3 dB crossing
  falls on a dip at 1.3 MHz); at the other positions 0.09–1.2 dB. Fix: the DAC's output isolated
  from iint (the ring and DAC's own work); the model keeps reading the ring's steps.
- **A placed target sent calibration to the next band** (ratio 16, tt, same run): a ring offset of
  +1.17 MHz to put the held mean on code 79 of band 9 made the band search pick band 8 (code 232),
  and the placement then chased the wrong band to +725 MHz. Fix: placed runs pin the calibration's
  band and trim (BAND_OVR, TRIM_OVR) and preset the wanted code (DAC_OVR).
- **Placement at the carry crept by 0.05 LSB a trial** (same run: 128.229, 128.181, 128.131,
  128.092 for 128.000, past the 0.08 LSB the bench allows). The first offset follows the DAC axis
  linearly between codes 128 and 129, but the dithered codes (the integer part and one either side)
  spread the mean over the 127|128 step too, so the ring's mean moves several times faster with
  the held mean than the axis says. Fix: each trial after the first takes the secant through the
  last two landings (128.005–128.012 after four).
- **A band switch settles over 160–360 ps with the ring's local band drivers** (model bench's
  band_switch, schematic, 2026-12-23, after the ring and DAC's isolation: tt bit 3 (band 8 → 0)
  T = 242 ps, a first-order settling of tau 239 ps; bit 0 (8 → 9, 9 → 8) 158 and 163 ps in trial
  runs; ss bit 3 358 ps), while each pin crosses vdd/2 within 7–9 ps of its input's edge and the
  ring's header expects its gates to move within about 25 ps. Before the drivers (INVx1 straight
  on the switches' gates) it read 72 ps (bit 3) and 26–32 ps (bit 0) at tt. Cause not found here
  (ip/ring.sp is the ring's work); the model follows the measured switch (band_delay_s,
  band_tau_s) at every band change.
- **The ring core's operating point was singular at ckb** (ff, band 0, vprop = vbref + 0.1 V: the
  chord run, with the ring's local band drivers; the same deck failed alike with 1 and 10 Gohm of
  rshunt, and it fails again when rerun: not at random). In the same round at tt and ss, before the
  fix, three carry runs met the same warning once and passed on the bench's second try. Cause: ckb and ck, the output inverters of
  the .ic-held n2 and n1 that feed the /2 and the buffer, were left to the operating point's
  Newton search. Fix: the kick-start holds them at the rails their inverters give (ck high, ckb
  low); the failing deck then solves at once.
- **The model's proportional-path test failed after the dithered delta-sigma's merge** (see the
  integral path's notes above): fixed in the logic (no dither while the loop is open).

## The agree bench

- **The model's frequency step peaked 36.5 % off the transistors' (tt).** The model drove the pump
  with the PFD's output pulses (dn − up = −2.0 ps with the pump as load: −0.2 fC a cycle at zero
  phase error); on transistors the pump's up switch takes its gate from upb, later than up, and
  the steering adds +0.34 fC a cycle. Fix: the model bench's `pump_charge` run measures the net
  charge at zero error and sets the pump pulses' skew from it (tt: 3.1 % after).
- **The start check failed at ss**: vbref was still 12 mV high at 9 ns. Fix: the loop is held
  open until 16 ns.
- **Phase-step runs stopped on "timestep too small"** at falling reference edges at ss and ff at
  2 ps (once in div2's node a). Fix: a run that stops is retried at 1.5 ps, then 1 ps, its start
  re-checked at that step; each run's step is printed. It makes the bench dearer (ff: about 67
  CPU-minutes with the stopped tries).
- **The retry hid the cause**: at tt too, the 2 ps phase step stopped at 21.912 ns, the falling
  reference edge of the shortened cycle (step 2.5e-24 s; ngspice named xl.ck). From a source's
  corner ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step, then whole ones, landing
  (k + 1/2) steps on; that cycle's high level lasted 1555 ps = 777.5 steps, so the sum of 776
  steps of 2 ps arrived 8.0e-22 s short of the corner (rounding), and ngspice then stepped the
  8.0e-22 s to it (a three-element RC deck with the same corners does so, and solves it;
  `.options minbreak=1e-16` did not change that). On the loop deck Newton could not solve that
  step, and three cuts reached delmin (4 rejected steps in the run, against 1 when the corner
  is moved). Fix: the reference's falling
  edge is placed near half-way so that each level lies at least about a quarter step off those
  landings (benches/loop.py, ref_pwl; the phase step's fall moves 1 ps), its times written to 13
  digits (6 put edges past 100 ns on a 0.1 ps grid). The same deck then ran past 23 ns, and the
  bench ran whole at 2 ps at tt and ss (both step runs, one rejected step each; 43 and 37
  CPU-minutes against 111 and 73; `signoff sim ... agree --corner tt` and `ss`, schematic; ff
  not rerun). The retry is gone: a stop fails the bench, its time, step and node in the log.
- **The one transistor run went to its full length past the end the pause had set** (tt,
  2026-12-24: 141.96 ns against 137.03 ns, about 5 ns of the whole deck). The agree bench's run
  pauses once (`stop when time > ...`) so that the bench can place the reference; the script that
  the pause writes and sources set a second `stop` for the run's end, and ngspice did not keep a
  `stop` set inside a sourced script (a three-element deck: the stop set in the script was not
  listed by `status` and the run went on to its tran's end; the same `stop` typed in the deck's
  control block held). The figures were right: the reference and the loop's controls were
  altered as planned, and the phase step's errors matched the earlier two-run bench's within
  0.08 ps. Fix: the script sets a variable (`agree_end`) and the deck's control block sets the
  stop from it before `resume`.

## The loop bench, design review B1

- **The start was chosen by the integrator's ringing.** With the 40-cell bias the loop at ss
  started from an operating point (which failed in the PFD's kit flops) because the DAC read
  101.8 % of its rest 3 ns after power-up. Its current through the 10 Ω hold rang ±1.7 % under
  trap even at 1 µs, with nbias flat to 0.03 mV. Fix: the bias-and-DAC state run uses Gear
  (99.9 % at 3 ns at ss), with 10 GΩ from each node to ground: under Gear alone the power-up
  stopped at the bias's enb node at ff (timestep too small at 53 ps).
- **3 and 4 ps steps abort** (a singular thermal node of a kit flop in the PFD) at tt and ff, so
  the 80-cycle run stays at 2 ps: 32–35 CPU-minutes a corner, over the 30-minute line.
- **The gear shifts late.** From a preset 6 LSB off and a 50 ps phase error the gear shifts at
  cycle 61–63 of 80, the last that leaves 16 held cycles at F = 7; and at ss it shifts at an
  extreme of the F = 2 limit cycle, so the held cycles' DAC mean is 1.69 LSB from the swept code.
  Not mended yet (centring the accumulator on the last two reversals at the gear shift is a
  candidate).


## Loop bench: preset sweep too short for a slow ring (ff with R and C +20 %)

The preset sweep measured 12 ring periods between 3 ns and the run's end at 7.5 ns; at ff with R
and C +20 % the ring at band 8, code 0 is below 2.67 GHz and gave fewer than 13 rises, so the run
had no figure. Fix: the preset run reaches 10 ns (down to 1.85 GHz); the measured periods and the
rest check's window are unchanged.

## Loop bench at ss with wire loads doubled: no StrongARM flip in the bracket

`signoff sim ... loop --corner ss --at wire=2` stopped in the StrongARM offset step: copy 0 gave
q = 0 at −15 ps and at +25 ps of input skew. Cause and fix: in the next section (the bracket did
not hold the pin skew that the bench's own drivers made).

## StrongARM offset step and the loop bench's start (design review C9, C11)

- **No flip in the offset step's bracket at ss with wire loads doubled.** The bench's own drivers
  (fb through a kit INVxp33, clk through INVx1) put the pin skew at +16.6 ps at zero source
  offset, outside the fixed −15…+25 ps bracket. Fix: fb and fbb come from the divider's own
  toggle flop and output stage (div678's devices, read from the bench's netlist), with the PFD's
  flop on fb, and the first bracket is placed on the pin skew measured at zero source offset
  (−1.87 ps there now).
- **Singular matrix at a kit cell's node "…#t" at tt, 125 °C, 0.665 V** in one seed's run. Cause:
  the deck solved a DC operating point with clk low, where the SR latch has two stable states and
  a middle point; Newton and gmin stepping failed and source stepping settled at q = qb = 0.325 V
  (a `.nodeset` on q and qb gave the same middle point). The node named "…#t" is a BSIM-CMG
  device's internal drain node when four terminals are given (with five it is named "…#di"), not
  its thermal node. Fix: every StrongARM deck starts from power-up (uic, the supply ramped over
  100 ps), each copy's first cycle a preset.
- **q and qb undecided at 150 ps in a test at the flip (sabb bench, ss, wire = 2)**: the
  StrongArm's a − b had decided by about 60 ps, but q rose through vdd/2 about 130 ps after clk.
  Fix: q is read at the cycle's end and its delay timed; a and b must still be decided by 150 ps.
- **"Timestep too small" in a mismatch deck under trap at ff**, as fb clocked the PFD's slvt flop
  while the StrongARM decided; the deck ran with either removed, with the flop's devices as lvt,
  or under Gear, and tighter tolerances or more iterations did not help; the device at fault was
  not found. Fix: the StrongARM decks run under Gear, and every search runs at the mismatch step
  (2 ps), since Gear moves the flip by 0.24 ps (tt hot) and −0.29 ps (ff) against 1 ps.
- **The loop bench stopped on a fb edge 3 ps late** (13.803 ns against a window ending at 13.8 ns,
  tt at 125 °C and 0.665 V): its trim windows assumed the first fb edge after the hold within one
  reference period. Fix: the phase run finds that edge wherever it falls (up to 1.5 periods), and
  a separate trim run places the windows 0.2 ns after it; a self-test case has the edge at
  13.8018 ns.
- **A fixed 3 ns quiet time chose the loop's start** (design review C2): a DAC that settled in
  1 µs had been dropped for standing at 77–113 % of its current 3 ns after power-up. Fix: the
  bench measures the DAC's settling to 1 % in its own bias-and-DAC run from power-up, and after
  the logic's preset load, and starts its edge counts and closes the loop after them; a DAC
  slower than 10 ns stops the bench (the start from an operating point, which failed at every
  corner, is gone).

## bias and ring at the crossings (design review C1, C12, E4)

- **The ring's range did not hold with passives against transistors**: the beta multiplier's
  current followed T/R, which cancels at the corners (R and temperature rise together) but not at
  the crossings: ff with R and C +20 % reached only 3.63 GHz at band 15, DAC 255; ss with R and C
  −20 % started band 0 at 3.62 GHz. Fix: the multiplier's resistor became a triode stack of slvt
  devices, so the current follows the transistors (0.70× at ss, 1.66× at ff of the previous
  bias's current at nominal R).
- **The first resistorless core was weakly set** (one threshold step, lvt diode against an slvt
  stack): the bias current moved 6.1 % for 35 mV of supply, and the ring bench read 4.2 MHz/mV of
  pushing at tt. Fix: two threshold steps (rvt diode, lvt K = 8 device, slvt stack) and a copy of
  the core into the lvt nbias diode.
- **The bias bench's operating point failed at tt** (every node NaN after gmin and source
  stepping): vbref, a diode fed by a mirror, floated while the core was off. Fix: enable clamps
  on vbref and on the core's diode node.
- **Kvp read 6.29 GHz/V at ss with R and C −20 %** after the bias change. Fix: the proportional
  device at 93 fins over 620 Ω·rfac (5.60 GHz/V there).
- **Singular-matrix warnings voided ring-bench runs** once they went through the shared runner
  (ff at 125 °C and 0.665 V at the base leg and iint; ff with wire = 2 at a DAC node): nodes
  between two off devices. Fix: `rshunt = 1e9` in the ring decks (1 GΩ to ground from each node,
  under 1 nA); `noopiter` only moved the singular node to the start-up device.
- **The new bias costs jitter margin**: ring L(1 MHz) −76.0 dBc/Hz at ss (−80.1 before), and the
  model bench's jitter 3.61 ps at ss (2.32 before; limit 4). Not mended yet (listed as
  `ring_noise`): fewer pmos fins in the bias lower its noise but raise pushing.

## dac (4 + 4 segmented, adopted)

- **An lvt source diode sat in triode at ss**: vgs 0.015–0.034 V at 1.2 nA a fin, while the units
  were saturated, so the ss LSB rose about 40 %. A cascoded diode with a pmos level shift left its
  sink at 0.02 V in triode, with 20–50 ns tails at ss. Fix: rvt units and diode (vgs 0.085 V at
  ss).
- **A plain follower as the dump rail** moved 0.16–0.40 V with the dump current, and a 127 ↔ 128
  pair netted −3.2 fC at tt; an nbias-gated bleed fed the rail's movement back into the reference
  (segment 15's step 0.88 LSB at ff). Fix: a rail that follows iint, with a constant 40 µA bleed.
- **The bits' skew during a carry** briefly visits other codes: with the rail 60 mV off iint a
  pair netted −1.3 to +3.6 fC; 2-fin internal inverters let each switch pair overlap (−0.64 fC a
  pair). Fix: 4-fin inverters (−0.36 fC).
- **Switch size.** At 4 fins a unit, four switches in series left the cascodes no headroom (ss
  127 → 128 step 0.64 LSB at iint 0.20 V); at 16 fins the ss glitch pair was +0.92 fC. Fix: 8 fins
  a unit.
- **dacmm's sweep failed to converge** at about 100 points a sweep with linear ramps of 1/32
  (singular-matrix warnings at the reference node and the inverters); a cubic ramp failed at ff.
  Fix: a ramp shaped slow around mid-rail at steps of 1/64, and no rerun of a failed seed.
- **The model bench's DAC table** by whole-code steps met a singular matrix at a cascode node, and
  its rerun's table scattered by ±0.15 LSB. Fix: the dacmm bench's Gray-coded sweep.
- **Power-up overshoot**: the cascodes lift the units' drains to about 0.2 V before the mirror
  gate rises; it adds about 2 ns at ff (6.9 ns in all, inside the 10 ns budget). Kept.
- **In the ring the 127 → 128 step reads 4.84 LSB** (ring bench, tt; 2.9–5.5 LSB over corners and
  crossings) while the DAC's DC table steps 1.0 LSB: the ring's iint ripples ±52 mV at three times
  the clock, and the switches' loss at that ripple changes with the route of units 1–7. A larger
  step, not a fold; not mended yet (listed as `dac_ring_step`).

## pfd and cp: matched current windows (design review C10)

- **The up and down current windows were 22 ps apart at ss**: the PFD's INVxp67 drove the pump's
  40-fin steering gates, upb lagged up by 18.4 ps and dnb lagged dn by 21.1 ps, and up's current
  was steered by upb while down's was steered by dn. Fix: the pump drives its own switches from a
  cross-coupled NOR pair a side, which orders make-before-break by logic; each window is set by
  its switch to vprop (0.42–0.77 ps apart at tt, ss, ff).
- **The window's 50 % point fell in the overlap** with dump switches as large as the vprop
  switches: both conducted about half during the overlap, and the measured close moved by up to
  6 ps. Fix: dump switches at a quarter of the vprop switches (80 % of the current reaches vprop
  in the overlap).
- **Ordering by delay alone broke make-before-break**: with the NOR pair's feedback removed,
  resizing let the down dump switch off before the vprop switch turned on (ff: the source node
  fell to 0.09 V, a 205 µA spike). Fix: the cross-coupled pair kept.
- **Operating points at −40 °C diverged** (NaN at the first Newton step, "trouble with node
  xdr.n_m0_d") in PFD-and-pump decks driven by rvt kit inverters, at every process; a small
  netlist change flipped it. Fix: slvt kit driver cells in the pfd, cp and model benches; the
  model bench's pump deck also uses source stepping alone (`gminsteps = 0`), which ended its
  singular-matrix warnings at the switch nodes.
- **Reset pulse band**: the pulse's ss/ff ratio is about 1.9, so 30–60 ps leaves ff about 2 ps;
  the kit's AOI21xp5 was too slow at ss and AOI21x1 near or under 30 ps at ff. Fix: an own AOI21
  (series pull-down of 3 and 4 fins, 2-fin pmos): 41.7 / 58.5 / 30.9 ps at tt / ss / ff.


## The new blocks together

- **The loop bench's power-up stopped at ff with R and C +20 % (−40 °C, 0.735 V)**, and the model
  bench's pump deck at ff could not find an operating point, both with "trouble with node
  xbias.enb". Cause: the bias's start-up kick returned into enb, the gate of the off-state clamps;
  the kick raised enb, the clamps began to hold nbias low, which kept the kick on: a loop that
  Newton and the power-up transient could not resolve at −40 °C. Fix: the kick returns to vss
  through its own device gated by en (`Nn9`); enb only drives gates. Both decks then ran.
- **The model bench's StrongARM step found no flip** at tt (q = 1 at both ends of −15…+25 ps):
  with fb and fbb now from the divider's own output stage the pin skew at zero source offset is
  −29 ps at tt. Fix: its first bracket is placed on the measured pin skew, as in the loop bench's
  offset step.
- **Ring-bench runs failed on singular-matrix warnings** with the segmented DAC and the
  resistorless bias (ff at −40 °C at ck's and ckb's inverters, ss with R and C −20 % at the bias
  probe, tt at 0.735 V), in the operating point's first plain Newton attempt from the kicked
  state; gmin stepping then converged and the transients ran whole. Fix: `noopiter`, straight to
  gmin stepping: all 30 runs of `signoff sim ... ring --corner tt,ss,ff` (corners and crossings,
  wire 1 and 2) ran with no warning.

## Control logic: band steps, long runs, the reference watchdog (design review C3–C6, E1, E2)

- **The reference watchdog's first form tripped at fb = ref/2.** It synchronised a toggle of ref
  into fb's domain; sampled at half its own rate the toggle reads the same at every fb edge, so
  the Icarus case with fb at 0.5 × ref tripped (band 0 at N = 16 runs near 0.5 × ref in the band
  search). Fix: a 3-bit Gray count of ref's edges, which advances 1 to 7 codes between fb edges
  down to fb = ref/7.
- **It also tripped once after reset with a slow fb** (0.15 × ref): its three sample flops start
  equal, so the first samples after reset read as "unchanged". Fix: no trip before three fb edges
  have filled them.
- **Three unchanged samples took up to 22 ns** to drop lock with the ring 13.7 % slow (six fb
  edges after ref's last one), against the 20 ns asked. Fix: with the loop closed (fb within a
  few percent of ref) two unchanged samples trip it; with the loop open three, for fb up to 3×
  ref: lock low 14.8–18.5 ns after ref's last edge.
- **A learned band step lost lock on its own edge.** The lock detector judged the run that led
  to the rail (about 272 cycles at F = 9) against the step's widened limit for a learned entry
  (96 cycles) on the edge that started the step. Fix: the cycle of bstep restarts the run and
  gives no run verdict.
- **Band steps at 3σ of the band legs' mismatch lost lock** (logic bench, 22 checks at tt and ff):
  the table's first fill (145 LSB) with E_NEW = 64 LSB covered the 7 → 8 step only from −3.0σ to
  +2.6σ at tt and −2.7σ to +2.2σ at ff (σ 22.9 and 26.1 LSB: the legs' model in the logic bench),
  and a step that lost lock learned nothing, so each later step of the pair lost lock again. Fix:
  E_NEW = 96 (run limit 416 at F = 2; phase bound 639 / 653 / 591 ps at tt / ss / ff), and a
  pending learn survives the relock in the new band. All 552 checks then passed with no listed
  miss; the largest phase error across a first-fill step is 491 / 428 / 565 ps, across a learned
  one 5.6 / 6.9 / 22.0 ps (logic bench, loop model).

## Jitter-transfer peaking at small modulation (design review, third round)

With the row's figure taken as the worst over reference phase modulations of 0.5, 2 and 10 ps,
the model bench (tests/cases/model/params_tt.txt, noiseless) reads 2.93 dB at tt, N = 14, 0.5 ps
(band 6, trim 4; 1.13 dB at 2 ps, 0.51 at 10 ps), over the 1.5 dB limit; every other corner and
ratio stays at or under 1.17 dB. Attempts, each a model bench run at tt, N = 14 (2026-12-23):

1. A finer integral step in lock, F = fine = 10: 2.58 dB at 0.5 ps (0.94 at 2 ps).
2. More proportional gain, the trim's target G = 0.19 (trim 6): 1.68 dB at 0.5 ps; bandwidth
   10.95 MHz at 2 ps. With F = 10 as well: 1.71 dB.
3. G = 0.22 (trim 7): 0.87 dB at 0.5 ps, but a bandwidth of 12.08 MHz at 2 ps, over 12 MHz, at
   N = 14, and N = 12 runs wider still.
4. The same transfer with the model's device noise on (ring, vprop and pump; seed 3, 76 800
   cycles a tone): 1.97 dB at 0.5 ps. With 1 200–19 200 cycles a tone the noisy transfer is not
   repeatable (seeds 1 and 2 read 3.3–6.8 dB), which is why the bench's noisy figure was removed.

Analysis, not yet tested: the peaking at 0.5 ps grows where the first-order ΔΣ's own phase
pattern (about ±0.4 ps at 1 LSB ≈ 0.85 ps a cycle) is as large as the modulation, so a decision
that moves the accumulator's fraction by 2^−9 LSB reshapes the DAC's pattern: a path of high gain
at small amplitude that F barely changes (attempt 1) and that more proportional gain damps
(attempts 2, 3). Fixes left to try: a finer DAC LSB at the ring, a ΔΣ whose pattern moves less
phase, or G near 0.2 with the bandwidth's margin found elsewhere. The row stays on
`signoff/pending` with its figure.

## The loop bench's held cycles and the band-step bench (design review C3, C4)

- **The held cycles measured the gear shift's residue.** The last 16 of 80 cycles began a few
  cycles after the shift, while F = 7 walked off the F = 2 limit cycle's residue at 1/128 LSB a
  cycle: 8.86 ps of static phase error at ss, the DAC's mean 1.69 LSB from the swept code. Fix: the
  shift loads the midpoint of the last two reversal values (rtl, commit 7a65641) and the held
  cycles begin where the DAC's 16-cycle mean stays within ±0.5 LSB of its final value: 2.05 /
  3.65 / 1.87 ps at tt / ss / ff, DAC mean −0.51 / −0.69 / −0.29 LSB from the swept code (loop
  bench, schematic, 2026-12-23).
- **The band-step wrapper never left reset.** Its first d_cosim wrapper took all 43 inputs in one
  port; the logic's record showed the DAC at its reset code 128 and the band at 0 for the whole
  run, and the bench stopped on band bits that did not move. Cause: ngspice's Icarus shim hands
  each port to VPI as one 32-bit vector value, so bits past 32 are lost. Fix: two input ports of
  25 and 18 bits; the bench also checks in the logic's record that the DAC holds the preset and
  the band its start value when the loop closes.
- **The band-step run started 36 LSB off lock.** The preset sweep tied the band pins to the rails
  while the loop drove them, as the logic does, through kit inverters; held open at band 8, code
  254 (tt, 28 °C) the loop's ring ran at 5.0576 GHz against the sweep's 4.9999, so the closed
  loop sat at −205 ps before the step and the run showed no band step worth the name. Cause: the
  ring's frequency depends on how its band pins are driven. Open-loop ring runs (bias, ring, DAC,
  buffer and /2, band 8, code 254, tt, 28 °C): pins tied 4.9999 GHz; all four from INVx1
  5.0566; only the three off bits from INVx1 5.0017; only the on bit (band3, the 320-fin switch)
  from INVx1 5.0544. So it is the on switch's gate driven through a kit cell rather than held at
  the rail; why that moves the leg's current by about 1 % of the ring's frequency was not
  investigated. Fix here: the band-step bench drives the band pins through kit inverters in its
  preset sweep and its loop. Not mended: the ring, loop and agree benches still tie them, so the
  ring bench's tuning curves and range figures are for tied pins. The loop bench with driven pins
  in its sweep and loop (runs of 2026-12-23, schematic) found 5.0 GHz at band 9, code 77 at tt
  (121 tied), band 8, code 188 at ss (band 9, 84 tied) and band 10, code 79 at ff (141 tied); ss
  and ff met every row (spe 4.08 and 1.34 ps, lock_err 4.24 and 1.69 ps, spur −52.3 and −56.6
  dBc), but at tt the gear shifted at cycle 66 of 80, leaving 14 cycles at F = 7 and no held
  window, and the bench failed. So the loop bench kept tied pins until that was understood.
  Mended (design review H2, H9): the ring now drives and holds its switches' gates inside, and
  every loop deck (the loop, agree and band-step benches, through benches/loop.py's preset sweep
  and loop decks) drives the band pins through kit inverters; the tied-pin path is gone. The loop
  bench at tt with the new ring and driven pins (2026-12-23, schematic) found band 8, code 142,
  shifted gear at cycle 63 of 96 and met every row (lock_err 2.20 ps, spe 2.31 ps, spur −55.4
  dBc, tie_pp 1.40 ps); at ss, band 8, code 142, gear at cycle 62, every row met (lock_err
  2.94 ps, spe 4.21 ps, spur −52.2 dBc, tie_pp 1.36 ps).
- **A multi-bit band step landed 124 ps early at ss** (design review H9, open loop, INVx1 and
  200 fF on the pins): the pins crossed vdd/2 1.0–1.3 ns after the edge and the new leg
  conducted before the old ones stopped. Cause: the switches' gates were driven through the
  pins' impedance. Fix (ip/ring.sp): a local two-inverter driver a gate. With it, the band-step
  bench's 7 → 8 and 8 → 7 steps at ss with the loop closed (make bandstep, 0.70 V, where both
  bands hold 5.0 GHz; 2026-12-23, schematic) peaked at +6.1 and −12.6 ps; the gates still cross
  26–76 ps after the edge, bit 3's last (54 ps rising, 76 ps falling), against the DAC's bits at
  13–22 ps, so in 8 → 7 the old leg stays on about 40 ps after the new ones conduct (the −12.6
  ps, fb early, in the step's first cycle). Not mended here: gates that cross together (bit 3's
  first inverter in proportion to its load, the off-going nmos as strong as the pmos) would
  take most of it.
- **The band step's ss pair no longer held 5.0 GHz** (make bandstep, after the band legs' resize):
  7 ↔ 8 at 0.70 V had been chosen on the earlier legs; on the resized ones band 7 falls far short
  of 5.0 GHz at ss anywhere in the specification's ranges, so that step never happens in service
  and the bench would stop at its sweep. Cause: settings found before the resize and not found
  again. Fix: the pair found again with the bench's own sweep at ss, 0.665 V (12 → 11 at 65 °C,
  where band 12 holds 5.0 GHz near DAC 0; 11 → 12 forced at 10 °C, band 11 never holding it near
  DAC 255 at ss), and both steps run (doc/crossings.md, Band step with the loop closed).


## Crossings and wire loads doubled (make wire2)

- **The StrongARM decks' start raced at ff, 125 °C, 0.665 V.** The sabb bench and the loop
  bench's offset step (which share benches/sabb_lib.py) stopped on their first deck: "cycle 0: a
  clk or fb/fbb crossing is missing". The decks start every node at 0 V with the supply ramped
  over 100 ps and the divider's clock qb_ low (its toggle precharging). There, the toggle's pmos
  whose gate is b3 (still near 0 V) charged xt before b3's precharge turned it off: fb rose at
  107 ps, during the ramp, and the first qb_ pulse left a 14 ps runt on fb and a runt on fbb that
  never reached 0.8 vdd (rerun of the failed deck, 2026-12-23). Cause: the toggle's state after
  power-up was a race, not set. Fix: qb_ is held high through the ramp (the toggle evaluating;
  b3 has no pull-up then, so xt follows the supply and fb starts high), falls at 150 ps, and one
  pulse at 200 ps takes fb low before the first cycle, now at 450 ps (commit d6cb979).
- **The loop bench ran its closed loop at a fixed pump trim.** At ss with R and C −20 % the gear
  shifted at cycle 72 of 80, leaving 8 cycles at F = 7 and no held window (loop bench, 2026-12-23).
  The bench's trim windows gave G = 0.135 at trim code 8 (tt 0.171, ss 0.147, ff 0.175); with the
  weaker proportional path, F = 2's limit cycle swung the DAC between 122 and 126 with runs of
  12–17 cycles of one sign (the logic's record), so the fourth reversal came late. The logic sets
  the trim from those windows, (6 + code) · G ≈ 14 · 0.16: code 10 there. Cause: the bench kept
  code 8 where the product trims. Fix: the closed run uses the code that the logic's rule gives
  from the bench's own trim windows (trim_code, trim_diff printed; commit 6543823). At code 10 the
  same crossing shifted gear at cycle 66 of 80 (DAC from the preset 125 up to 134 in 35 cycles of
  one sign, then F = 2's limit cycle between 130 and 133), still leaving 14 cycles at F = 7. So the
  run itself was short: over the corners and crossings the shift comes at cycle 48–66. Second
  fix: 96 closed cycles (N_CLOSED), about 200 s more CPU a run.
- **The loop bench stopped at ss with wire loads doubled.** "Timestep too small" at 100.292 ns, at
  a rising edge of the reference source, naming a node inside the kit inverter that drives the
  static `open` control (loop bench, 2026-12-23; the same deck rerun stopped at the same point,
  and again with `.options minbreak=1e-15`). The last accepted point lay 3.8e-20 s before the
  edge's corner, after 790 whole 2 ps steps from the fall: ngspice forced a step of that length.
  The falls had been placed so that no level lasted (k + 1/2) maximum steps (the agree bench's
  stop), which put every level on whole steps, where ngspice's steps also land when they do not
  ramp up after a corner. Fix: each level is kept off both landings (a quarter step where the
  period allows; commit 6543823).
- **The model bench's pump charge run failed its rest check at ff with wire loads doubled.**
  Cycles 0 and 1 at zero phase error gave −0.0593 and −0.0391 fC, 0.020 fC apart against the
  0.02 fC check (model and agree benches, 2026-12-23). Cycle 0 is the PFD flops' first after
  reset. Fix: a rest cycle more; cycles 1 and 2 are compared and cycle 2 gives q0 (commit
  b74f141).
- **The divider bench measured nothing at ss with C −20 %.** Its N = 16 run gave fb's edges
  (3.2 ns apart) but every figure of that run was missing (div bench, `--at cfac=0.8`,
  2026-12-23). The deck counts fb's rising edges after 1.2 periods as a mean times n − 1, which
  came out 1.99999…: `nr < 2` took the no-period branch and `nr > 1` then ran the edge measures on
  a period never measured. Cause: a float count. Fix: the count is rounded to a whole number in
  its three places (benches/div.sp); the same run then gave fb rise 7.97 ps, fbb fall 11.26 ps,
  skew 0.28 ps, periods 3.2 / 2.8 / 2.4 ns.
- **The DAC mismatch bench stopped at ss with R and C −20 %.** Seed 28's DC sweep warned
  "singular matrix: check node xdac.d1n", which voids a run (dacmm bench, `--at rfac=0.8 --at
  cfac=0.8`, 2026-12-23). The warning came at the sweep's first point, code 0, in the first
  Newton iteration (an op of the same deck with itl1 = 1 repeated it), where d1n should sit at
  vdd (0.66497 V, bit 1 low). A DC sweep's first point is a cold start, every device at zero bias;
  from there Newton failed at the first point of every stored sweep (tt, ss, ff, ss at −40 °C, ff
  at 125 °C) and gmin stepping found the point. Whether the cold matrix's factorisation meets a
  zero pivot is a matter of rounding, not of d1n: the warning went away with the draw of any one
  of six devices set to zero (two of them not on d1n), with pivrel 1e-2 or with rshunt 1e8 or
  1e10. The deck at DC is that of plain ss (no R in the blocks, C open), and the wire-doubled ss
  run's seed 28 warned the same. Fix: each seed's sweep starts from its own operating point at
  code 0, found by an op run under noopiter (gmin stepping from the start; no such op of the
  194 stored decks' first points warned) whose node voltages become the sweep's .nodesets
  (commit dc8d6f6). Every sweep then found its first point without gmin stepping; seeds 0–30
  at that crossing lie within 2.0e-12 A (8e-6 LSB) of the cold-started sweeps at every point.
  The rerun printed lsb_ua 0.265,
  worst_dnl_lsb 0.320 (seed 2), carry_3sigma_lsb 0.351, min_step_lsb 0.680, nonmono_pct 0,
  settle_ns 0.662, glitch_lsb 0.408, powerup_settle_ns 5.77 (schematic); at tt
  carry_3sigma_lsb 0.469 and worst_dnl_lsb 0.369 (seed 24; the unchanged bench: 0.47 and 0.37),
  settle_ns 1.02, glitch_lsb 0.419, powerup_settle_ns 6.39, its sweeps within 3.2e-12 A (1e-5 LSB)
  of the stored cold-started tt sweeps of 38 seeds.
## The ring's factorial sizing (make doe)

- **The worst factorial trial leaves bands 7 and 8 overlapping by 4.0 % of a step** (limit
  20 %). `make doe` on 2026-12-23 (tree 59bc650, schematic, all 320 runs, doc/doe.md): trial 3
  (0.735 V, NMOS at the kit's ss threshold shift, PMOS at its ff shift, −40 °C, wire 1×), seed 17;
  five of 158 factorial runs (trials 3, 4, 7, all at −40 °C) and three of 158 plain runs (15.0–
  17.1 %) missed, all at bands 7 and 8. Every other band pair kept 22 % or more, and both range
  ends held (f_low at most 3.272 GHz, f_high at least 5.903 GHz). Cause: device mismatch at the
  band code's largest carry, with the DAC's span at its smallest against the band step when cold.
  From band 7 to band 8 the legs of bits 0–2 (10 + 20 + 40 fins) turn off and bit 3's (80 fins)
  on; with σ(Vt) = 10 mV/√nfin that step has a sigma of 16 % of a step within a trial (band 0 to
  1: 4.7 %), and at −40 °C the DAC spans 1.25–1.71 band steps at band 7 (at 125 °C 1.78–2.15). The
  ring bench never saw it: it runs without mismatch, and its corners and crossings keep 57.9 % or
  more. On the blocks after the DAC's isolation and the local band drivers (before any resize),
  a rerun of the worst trials (DOE_ONLY, 2026-12-23, 15 runs: trials 3, 4, 7) read −3.7 % at
  trial 7, seed 36: a gap. Fix, in two recorded attempts on the same 15 runs (doc/doe.md,
  resizing the band legs): (1) the step cut to 0.8 (legs 8/16/32/64 fins at l=42n), so the DAC
  spans 2.0 steps instead of 1.6: least 15.9 % (seed 36), still short; (2) adopted: the same step
  from legs of l=168n, 25/50/100/200 fins (a 168n fin carries a third of a 42n fin's current at
  one vgs, 0.326 at every corner and −40/25/125 °C, so a step has 2.5× the fins and the carry's
  σ falls about 1.6×): least 27.3 % (seed 36), every trial of the 15 over 20 %. Cost: the range's
  top falls about 0.6 GHz (least margin 16.4 % over 5.0 GHz, ff with R and C +20 %), the model's
  jitter at ss rises (ring and model benches, 2026-12-23; README). The whole factorial on the
  resized ring: doc/doe.md.
- **Four runs stopped on singular-matrix warnings** during dynamic gmin stepping on the way to an
  operating point (the ring deck's noopiter sends ngspice straight to it): Nb0's thermal node
  (seed 30), vprop (seed 91), the bias probe's internal drain (seed 1039), the DAC's d2n (seed
  1074). They count as failed runs and were not run again. Seed 30 run alone fails the same way;
  cause not found then. The bench now keeps a failed run's decks and logs. On the resized ring
  (`make doe`, 2026-12-23) two runs stopped the same way, at vprop (seed 95, band 10, DAC 0) and
  at xdac.d3n (seed 107, band 4, DAC 255), and each failed again when run alone. Cause: the kick's
  .ic set the ring's and the band drivers' logic nodes but left the DAC's eight bit inverters
  (d0n..d3n, en, cn, bn, an) to the operating point, whose gmin stepping, with mismatch drawn,
  met a singular matrix on the way (the operating point then completed). Fix: the .ic sets each
  of them to the level the code gives (benches/ring.py gate_ic); both seeds run alone then
  complete (overlap 59.4 and 65.6 %), as does the plain run's seed 1045, which had stopped at
  Nb0's thermal node in the same make doe (90.1 %).

## The DAC's isolation from iint and the band switches' local drivers (design review H1, H2, H9)

- **A MOS capacitor of thousands of fins stopped the ring bench**: the DAC's io capacitor as a
  10,000-fin `nmos_slvt` gate to vss (then 12,000 lvt fins, twelve devices of 1,000, and the
  channel on io with the gate at vdd) and the band gates' hold capacitors (an nmos to vss and a
  pmos to vdd on each switch gate, 6 and 2 fins a switch fin) each met singular-matrix warnings
  at their own thermal or internal drain node during the gmin stepping of the bench's operating
  point (tt: `n.xdac.nco#t` at b00 and b04, `n.xring.nhp0#di`, `n.xring.nhn0#t`), which voids
  the run; which run failed moved with the variant. Cause not found beyond that: devices that
  carry no current, every terminal but one on a single node. Fix: io's capacitor is a 1 pF·cfac
  passive, as the pump's ripple capacitor, and the band gates are held by their second
  inverter's low output resistance (one pmos fin a switch fin) with no capacitors.
- **The ring bench stopped at ff with R and C +20 %** (−40 °C, 0.735 V, wire 1 and 2, band 9 at
  DAC 255, `signoff sim signoff/luce.toml ring --corner ff` on the merged tree of 2026-12-23):
  "singular matrix: check nodes xring.g2 and iint" during dynamic gmin stepping. Cause: the kick's
  `.ic` set the ring's stage nodes and iint but left the new band drivers' nodes (q_k, g_k) to
  the operating point; with bit 2 off, g2 and the off switch between it and iint had no
  consistent start. Fix: the `.ic` also sets each q_k and g_k at the level its band bit gives
  (`benches/ring.py`, gate_ic); the failed deck with that line alone solves at once.
- **With that .ic the ring bench then stopped at ff, wire 1, in its drift run** (−30 °C, the
  clean-clone CI run of 2026-12-23 on tree 0ddd5f1): "singular matrix: check node nmb#di", the
  bias probe's internal drain, in gmin stepping. Cause: the same kind of inconsistent start, now
  at the nodes the .ic still left free (ck, ckb, the load inverters' outputs and the driven band
  pins, each the output of an inverter whose input the .ic set). Fix: the .ic sets every logic
  node at the level the kick and the band give; the failed deck with them solves at once, and
  the ring bench was run again at every corner and crossing.

## Jitter-transfer peaking at the 127/128 carry (dithered delta-sigma, design review H3)

The model bench (`luce_model bench` on tests/cases/model/params_{tt,ss,ff}.txt, noiseless, the
RTL Verilated into the model) read its worst peaking at 128.0: ss 2.05 dB (ratio 12, 0.5 ps; 1.59
at 14 and 16), tt 1.445 dB (14, 0.5 ps), over the 1.5 dB limit at ss; every other position at ss
0.48–1.30 dB. Runs of 2026-12-23 (model, schematic-derived parameters), each one transfer at ss,
ratio 12, 0.5 ps, placed as the bench places it (band 2 and trim 2 pinned, a ring offset):

1. Other whole codes (placement): 100.0, 112.0, 120.0, 126.0, 129.0, 160.0, 204.0 read 1.16–1.47
   dB with ring offsets up to 190 MHz (104 LSB from the landing); 127.0 and 128.0 read 2.12 and
   2.05. Not the offset: the two codes that dither across the 127/128 step are the ones that peak.
2. The record (measurement): eight LFSR phases (2.0–3.0 µs after lock) read 1.64–2.05 dB at 128.0
   and 1.06–1.70 at 129.0; eight times the record (153 600 cycles a tone) 1.69–1.80 at 128.0 and
   1.10–1.17 at 126.0, 129.0 and 100.0. The short record scatters every 0.5 ps figure by some
   tenths of a dB, but the carry's excess stays.
3. The table: the model's 127|128 step is its smallest at tt (0.916 LSB) and ss (0.880; the DC
   table's 0.962, also its smallest). That step set to its neighbours' mean: 128.0 reads 1.22–1.25
   dB and 127.0 1.22–1.24 over eight times the record. A 0.88 LSB step put at 111|112 instead:
   111.0 and 112.0 read 1.82 and 1.86 dB. A step of 0.80–1.20 of the local mean at 127|128 gives
   1.73, 2.23, 1.46, 1.25, 1.14, 1.39, 2.06 dB (0.80, 0.88, 0.94, 1.00, 1.06, 1.12, 1.20; one LFSR
   phase each, eight times the record): over 0.80–1.20 the peaking grows with the step's
   difference from its neighbour, either sign (0.60 and 1.40 read 1.00 and 1.39 dB; with the fix
   below 0.67 and 0.59).

Cause (logic): r's fraction integrates x − m whatever the codes, so on a whole code it stays
where the loop's last moves left it; with the ±1/2 LSB dither the share of cycles on code m
follows it, from one half (fraction 1/2) to every cycle (fraction 0, idle: H3's peaking), and
across a DAC step unlike its neighbour the ring's mean frequency follows it too: a slow state
inside the loop. A Python copy of the delta-sigma at 128.0 with the ss table: share on 128 0.50
at fraction 1/2 and 2/3 when x is 1/1024 off it, the mean frequency 0.011 LSB apart. The
accumulator's bit 7, the lock detector and saturation are not in it: the same logic, bits and
offsets peak no more than other whole codes once the step is the local mean.

Fix: the dither spans ±5/8 LSB (D = 5/4 U − 5/8, U + U/4, one adder; r in (−9/8, 9/8), one more
bit; held, D = −1/2, the plain delta-sigma as before). The share on m then lies within
0.49–0.68 at every fraction (tb_luce_ipath: on 100.0 after a cycle at 100 + q the code keeps
moving both ways, at most 3/4 of the cycles on 100; the former delta-sigma sits on 100 every cycle
after 100 + 1/2, and fails it). The bench then reads a worst peaking of 0.945 dB at tt, 1.267 at
ss and 0.983 at ff (doc/model.md, the model bench's runs); the ss carry over eight times the
record 0.45–0.47 dB. ±3/4 (1.5 U) flattens the share further (peaking 0.81, 0.88, 0.82 dB) but
raises the bandwidth at half codes at 0.5 ps to 12.97 MHz at tt, over 12 MHz; ±11/16 to 12.06.

## The logic bench on the resized band legs

- **Seven of the logic bench's checks failed at ff after the band legs' resize** (logic bench on
  the model bench's parameter files of 2026-12-23 of the resized ring): e1/ff/*/carry (six: no
  lock below the carry in the operating band) and b5/ff/crossed (the loop held DAC 84..94 in band
  11, not through the fold at 223 -> 224). Cause, in the bench's cases, not the logic: at ff the
  search leaves the loop at code 245 of band 10 (the band search keeps the fastest band not
  faster than the target at DAC 128, so the code lies anywhere from mid-code to the band's top),
  and the E1 case took the segment carry above it, 16·16 − 1 = 255, whose step reads past the
  DAC table's end; the offset that was to hold the loop at a code of the operating band made the
  search keep band 11 instead. Fix: the carry is the one just above the operating point or at most
  239 -> 240, and both cases place the loop with an offset for the band that the search then keeps
  (at most three tries; a case with none fails). Every check of both groups passes.
- The two listed band-step misses at ff (+3σ of the legs, 7 -> 8: 706.8 ps against a 612.9 ps
  bound) pass on the resized legs (403.9 ps against 607.4 ps; the step 186.6 LSB at +3σ, nominal
  136.9, first fill 123.0); they left the list of misses.

## Faults (tests/faults)

- **The first sizes of the model fault stopped a model bench run.** The bias's nbias copy (Np3,
  Nn3) cut to one cell (4 and 2 fins) gave jitter 10.56 ps at ss, and cut to a tenth (16 and 8)
  5.81 ps, but one transient a run stopped at its initial time point ("timestep too small":
  tab_b14_c255 at xbias.x, kvp5_dv-010 at xring.q1) and ran again with the other option set, and
  signoff voided the run, so the row read no figure: no catch. Cause not found beyond the weaker
  nbias node. Fix: the fault cuts the copy to a quarter (40 and 20 fins), whose run completed with
  one singular-matrix rerun of an operating point (Faults: planted slips that the sign-off
  must catch).

## Control logic through the kit's OpenROAD flow (flow/)

- **The SDC stopped the flow at its first read**: OpenSTA does not know SDC's
  `set_max_delay -datapath_only` (STA-0563). Fix: its own spelling, `-ignore_clock_latency`.
- **Hold misses between ref and fb** (−54 ps at the fast corner, fb's Gray bit into ref's first
  synchroniser flop, the tree's report of the flow's first run): the max delays of the crossings
  leave their hold relation in place, and between unrelated edges it means nothing. Fix:
  `set_false_path -hold` both ways between the two clocks.
- **Setup miss at the slow corner on the R6 path** (−249 ps after the tree, −206 after the
  flow's repair, same run): the StrongARM's decision, retimed on ref's falling edge, has half a
  period through the accumulator's adder and the delta-sigma into the DAC register, and the
  regular-threshold cells alone do not make it at the kit's slow library. Fix: the kit's
  low-threshold cells open to the repair's threshold swap (`ASAP7_USE_VT = RVT LVT`), and the
  5 % derate put in the SDC so that the flow repairs against what the bench reads.
- **The flow bench exited after a complete flow** (IndexError in `flow/flow.py`): the STA
  script's Tcl braces went through Python's `str.format`. Fix: the braces doubled; the routed
  result of that run was read again by the mended script (the README names the runs).
- **The flow took 32 CPU-minutes** (user + sys of its steps, the run above, most of it in
  detailed routing, which started from about 1,400 violations), over the plan's 10 (architecture,
  benches). Partly mended: a looser core and placement (utilisation 40 → 30 %, density
  0.55 → 0.40), with no last-gasp repair as before; the router's first pass still starts from
  about 1,300 violations, and the rest of the excess is on `signoff/pending` (flow_cpu).
- **The flow still took 29-31 CPU-minutes** (1766 s on tree 0ac0221; 1877 s of the flow's steps
  on tree 7f148a7, `signoff sim build/corners/luce.toml flow --corner tt`, 2026-12-24, NUM_CORES
  = 3, beside other benches): 21-23 of them in the detailed router, whose first pass (8.4
  CPU-minutes) ended at 1308 violations and whose second (8.6) at 108, and 4 in pin access, which
  global and detailed routing each ran (about 2 CPU-minutes each). Tried, each from the same
  synthesis, to the router's first two passes, on one thread (CPU of the first pass, its
  violations): routing layers M2-M5 (7.2 on three threads, 1448); a site of padding each side in
  global and detailed placement (6.8, 1397; pin access 0.5 CPU-minute each instead of 1.7); M2 and
  M3 held back 60 and 40 % in global routing (6.2, 1053); both (7.9, 1170); M2 and M3 held back
  80 and 50 % (6.8, 968); detailed-placement padding with 60/40 % on the one-port table below
  (7.6, 1226). No setting took the first pass under 6 CPU-minutes. Kept: detailed-placement
  padding, 80/50 %, no metric reports, no IR-drop analysis, no GDS merge, one thread (the
  router spent about a fifth more CPU on three), and the band-step table with one read port
  (rtl/luce_seq.sv, 6027 -> 5387 generic cells, proven equivalent): 1461 s of the flow's steps,
  1480 s of `signoff sim` (tree f271972, 2026-12-24, beside other benches; first pass 7.2
  CPU-minutes, 1108 violations; setup 0.0339 ns, hold 0.0187 ns, 0 violations). Not mended:
  the router's passes alone are 18 CPU-minutes, over the plan's 10 for the whole flow.

## The loop bench in a folder with a capital letter in its path

- **Every loop and agree run failed in a clean clone under `/work/ci5.BZJi`** ("the DAC's LSB
  hardly moved: the integral path did not act"; agree: "the gear moved 0 times"), while the same
  tree passed in a clone under `/work/ci4` (clean-clone CI runs of 2026-12-24). Cause: ngspice
  lowercases the deck's text, the quoted `sim_args` of d_cosim included, so the Icarus image's
  absolute path became `/work/ci5.bzji/...`, which names no file; the co-simulator started with
  no ports ("mismatched XSPICE/co-simulator input counts: 25/0") and the logic stayed unconnected.
  A clone under `mktemp -d` (`/tmp/tmp.XXXXXXXXXX`) meets the same. Fix: benches/loop.py names the
  image relative to the run folder, where ngspice runs (agree and bandstep write their decks
  through it), and refuses an image name with a capital letter.

## The ring bench within its CPU budget (design review K1)

Runs named here: the ring bench of tree 11c9f76 (its clean-clone CI run: README) and of tree
fc3ced5 (`signoff sim build/corners/luce.toml ring --corner C --at ... -j 1`, 2026-12-24), and
the bench's own run files of fc3ced5 run again with 1 or 1.5 ps steps over more periods (the
reference runs below), all schematic.

- **Band 0 at DAC 0 read 1.1 % fast at ss** (2.868 GHz against 2.836 GHz settled: tree 11c9f76
  against its run file at 1.5 ps, 13 periods). Cause: the first run of the band sweep started
  iint at a guess of 0.30 V, 72 mV under its mean (0.37 V), and its 10 measured periods, two
  after the kick, still held the kick (its first periods were 1 % short and settled by half a
  period each). DAC 255 of each band started at DAC 0's iint, 11-19 mV off, and read up to 0.14 %
  slow (band 15 at ss: 5.943 against 5.951 GHz). Fix: band 0 at DAC 0 is run once first to find
  iint there, and each run starts where the runs before it put iint.
- **Pushing read 29 % high at ss** (3.28 against 2.55 MHz/mV: 2.55 over 18 settled periods at
  1.5 ps, the new bench 2.52). Cause: the run at the pushed supply started iint at the nominal
  supply's mean, 31 mV off, so its kick differed from the 5 GHz point's by about 0.2 % of the
  frequency, a fifth of the 35 mV step's effect. Fix: iint starts 0.9 V a volt of supply away, and
  the pushing, drift, Kvp and chord runs read the same window as the 5 GHz point, so that the
  rest of their kick cancels.
- **band_pin_move read -0.022 % at ss** (tree 11c9f76) where the pins move the ring by less than
  1e-6 % (tree fc3ced5). Cause: the driven and the tied run started from different iint and stopped at
  different times, so their kicks and time grids differed. Fix: the two runs start from the same
  state on the same grid.
- **A code stepped inside one transient does not settle for about a nanosecond**, so the
  carries stay pairs of runs: stepped 127 -> 128 at tt (band 10, 1 ps steps), the ring's period
  overshot by the step's glitch, then stayed 18 fs (a third of the step) above its final value
  four periods later and settled by 0.68 a period. Each run of a pair starts at its own code's
  operating point instead.
- **Single crossings carry tens of fs of the time grid's error at 3 ps steps**: a pair's step
  over four periods from ck's rising crossings alone scattered by 0.06 LSB (sd, 6 pairs at tt
  against 20 periods). Fix: the mean over ck's and ckb's rising and falling crossings (0.016 LSB
  there). Against the reference runs (1 ps steps, 6 periods after 6), the bench's steps at tt,
  wire 1, and ff, wire 2, read 0.024 and 0.015 LSB low on average, 0.052 LSB at worst (8 pairs
  each); the kinds' standard error that the bench prints (dac_step_err_lsb, 0.01-0.05) does not
  bound every pair.
- **The operating point met a singular matrix in dynamic gmin stepping** at xdac.pd and vdd's
  branch, in the carry run at DAC 191 at ss, -40 C, 0.735 V (wire 1 and 2, tree ef6318f; the
  same runs had completed on tree fc3ced5, whose deck differed by a 0 V source at vprop), as
  gmin stepping had before with mismatch drawn (make doe) at vprop and xdac.d3n. Fix: source
  stepping (`gminsteps=0` beside `noopiter`), which completes that run in 112 iterations against
  228.
- **vprop's offset source in series with vbref** (the first form of the deck, for Kvp and the
  chord) was first drawn with its sign reversed (Kvp read negative), and then, at 0 V in every
  other run, made gmin stepping meet a singular matrix at vprop and a bias node (the drift run at
  ss, -30 C, with the planted band-leg fault); without it the same run completes. Fix: vprop is
  fed through the pump's resistor from vbref, or for Kvp and the chord from a source at vbref's
  measured mean +-10 mV or +-0.1 V, as the bench did before.

## The loop bench in the specification's two runs (design review K1, K13)

- **The phase-domain divider's first emitter ran slow.** XSPICE's `d_osc`, its frequency from the
  fitted ring, left fb 0.27 % slow of the ring's phase with the pump's pulses on vprop, at every
  maximum step from 50 to 0.5 ps (a 5.0 GHz ring with a 0.19 GHz spike a reference cycle decaying
  in 0.3 ns; a tenth of the spike gave a tenth of the error): it counted about a quarter of a
  short excursion of its input. In the settling run fb lagged further each cycle, the integral
  path overshot by seven codes and the gear never shifted in 96 cycles. XSPICE's analog `square`
  counted the phase right but moved its edges by up to 9 ps when its input changed within a
  cycle. Fix: the ring's phase phi is a capacitor charged by the fitted frequency (trapezoidal);
  fb is emitted where phi crosses a multiple of 16, sensed by an ngspice switch on
  1 kV*sin(2*pi*phi/16), whose step control lands a time point within about 1e-5 of a cycle after
  the crossing (0.27 ps spread of fb's delay after emission at a 50 ps maximum step, against 48 ps
  for an `adc_bridge` on a steep function of phi and 9 ps for `square`).
- **Kit cells driven without breakpoints stopped the run.** A sine source, a B-source of phi or a
  switch's node into a kit inverter stopped ngspice ("timestep too small", trouble at the
  inverter's internal node `n_m0_d`) at maximum steps of 5 to 50 ps: the inverter's input moved
  inside a step with no breakpoint, and its internal nodes' charges lay under the default
  charge tolerance (1e-14 C), so the truncation error never shortened the step. Fix: every
  edge into a kit cell comes from a source with breakpoints (a PWL source, or a bridge's ramp
  from the logic domain), and the settling deck sets chgtol = 1e-17 so that the truncation error
  follows the cells' charges.
- **The logic clocked twice on one reference edge** (settling run at tt, 50 ps maximum step): a
  time point landed inside the adc_bridge's +-1 mV unknown band on ref's rise, the logic saw
  0 -> x -> 1, two rising edges in Verilog, and two DAC bits moved twice within 0.7 ps (the
  bridge check caught it). Fix: the two runs' bridges into the logic switch at vdd/2 with no
  unknown band.
- **ngspice lowers the truncation tolerance trtol from 7 to 1 when a deck holds XSPICE devices**
  (its own log line), which doubled the settling run's time points. `set xtrtol=7` keeps ngspice's
  default: fb's and ref's edges moved by under 0.1 ps in the open loop at tt (20 ns); 15 stopped
  the run ("timestep too small" at 42 ns).
- **The ring runs' DAC current read 3 uA off.** The ammeter between iint and the DAC carries about
  +-100 uA at the ring's frequency (iint's ripple through Ro); a mean over a window that is not a
  whole number of ring cycles read 42.9 uA at code 129 against 39.8 uA. Fix: every mean of a ring
  run is over whole ring cycles from a rise of ck.
- **The settling run started 229 ps late.** phid, which places fb's emission in the ring's phase
  after the phase run, moved fb by phid ring cycles, and the closed run's reference was placed
  from the phase run's edge. Fix: the edge is moved by phid/f before the trim windows and the
  reference are placed, and the bench checks the closed run's first error against the placement.
  It still lies 3.5 ps late at tt: the phase run is at trim code 8, the closed run at the logic's
  code (7), whose pump moves vprop at idle (the whole transistor lock, --full, does the same).
- **The phase-domain ring read the trim's down window 52 MHz low** (tt: G 0.187 and trim code 6,
  against 0.177 and 7 from the whole transistor deck's trim windows): ngspice's `**` takes a
  negative base's magnitude, so the fit's cubic term in vprop - vbref kept its sign below vbref.
  Fix: the powers written out as products; the fit's points and the deck's reading checked on the
  same vprop (4.5925 GHz at vbref - 103 mV, the transistor ring 4.5928).

## Lock through supply steps and the decision's half period (design review K2, K8, K10, K16)

- **A 5 mV supply step at ss lost lock** (logic bench, model: 12.7 MHz, 8.1 LSB; lock back after
  3.74–3.95 µs; at tt the phase took 2.84–2.87 µs to come back within 5 ps of its mean). Cause:
  the integral path at F = 9, then F = 7 after 544 cycles, slewed far slower than the
  proportional path's offset grew, and the run of one sign past F = 7's limit was declared a loss
  while the count still read the loop on frequency. Holding a lower gear in lock instead would
  peak the jitter transfer. Fix: in lock a long run steps the gear down by two (F = 9 → 7 → 5 → 3
  → 2) only while the run lasts; the run's second reversal loads the midpoint of its two reversal
  values and returns F = 9; loss only past F = 2's limit (logic bench cases k10: no loss, back
  within 5 ps in 0.60–0.68 µs).
- **The ladder taken after 32 cycles of one sign peaked the jitter transfer**: 1.855 dB at ss
  (row 1.5; luce_model bench on the model bench's ss parameters, 10 ps of modulation at 1/2 LSB,
  ratio 16). A reference phase modulated by 10 ps at 1–2 MHz gives runs of one sign of half its
  period, 80–160 cycles, and the ladder stepped down in each. Returning at the first reversal with
  no load was worse (2.05 dB), since the ladder's own engagement is the cause. Fix: the first step
  waits 96 cycles (64: 1.49 dB; 96 and 128: 1.18 dB, unchanged from F = 9 alone), the next ones 32;
  ±5 mV at ss then recovers in 0.68 µs (0.80 µs with 128).
- **The ladder's bottom at F = 3 lost lock at ±10 mV at tt** (8.8 LSB: about 1.3 LSB down the
  ladder to F = 3, then 8 LSB in F = 3's 64 cycles). Fix: the ladder goes on to F = 2 (48 cycles,
  12 LSB); ±10 mV at ss (16.2 LSB) still loses lock and relocks, back within 5 ps 1.08 µs after the step (printed,
  no row).
- **The decision's half-period path assumed 50 % duty** (design review K2): the retimed decision
  ran through the accumulator's multiplexer, the delta-sigma's adders and quantiser into the DAC
  register in the low phase, 22 ps of slack at slow, and the SDC's clock had no waveform. Fix: the
  next accumulator and the delta-sigma's code and error are worked out for both decisions from the
  rising edge, and the decision only selects at the registers' inputs; the SDC states 50 % and
  times every half-cycle path in 45 % of the period. The Icarus bench runs the path as it was
  beside the new one: the same codes on every cycle.
- **The fb → ref Gray bus was held to ref's period** (design review K8), 3.2 ns, longer than fb's
  1.7–1.9 ns, so its bits could skew by more than one fb period and a sample mix counts two or more
  apart; and fb's period was stated from a 6.3 GHz ring. Fix: 1400 ps of data path plus 100 ps for
  fb's tree skew, which the flow bench reads on the routed design; fb's period from the
  factorial's fastest ring, 6.805 GHz at N = 12, with 3.7 % margin.
- **The flow fault's patch no longer applied** to the rewritten SDC. Fix: the patch made again
  against it (the same two max delays left out).
- **The SDC's duty check stopped the flow at synthesis**: it compared 0.55 · 3200 − 1600 with
  160 exactly, and the product's rounding put it 2·10⁻¹³ above. Fix: the check allows 0.01 ps.
- **The first flow with the 1.5 ns bus missed setup by 349 ps at slow** (276 ps at fast): the
  fb → ref max delay also bound the watchdog's `lost` bit to the `lock` port, whose output delay
  is half a period, so it had −200 ps. Cause: the bound was set clock to clock, while only the
  Gray bus (and the request) land in ref's flops. Fix: fb to the output ports keeps ref's period,
  as before (a status level).

## Control logic: the first band step and the sequencer's edges (design review K4–K7, K11, K14)

- **The first closed-loop band step preset from a constant.** Calibration filled every entry of the
  band-step table with 123 LSB; with the band legs at +3 sigma the 7 -> 8 step is 186.6 LSB at ff and
  the first step up held up to 403.9 ps of phase error (logic bench, model, tree 20cec09). A reach
  count cannot give the step (26 LSB a count at W = 128). Fix: at the loop's first gear shift after
  calibration the sequencer probes the neighbour toward the nearer rail at F = 2 with the lock
  detector off, and the pair's step is the difference of the two settled codes (the gear shift's
  midpoint loads).
- **The probed neighbour could not reach the target.** Where the calibrated code lies closer to the
  rail than the pair's step (the step up larger than the code: tt and ff at +3 sigma from code 160,
  ff at -1 sigma from band 8's 130), the neighbour's accumulator rails and no settled code exists;
  the bound it gives left the first step 7–26 LSB off, 33–147 ps (logic bench, model). Fix: the
  neighbour at its rail code and the calibrated band at the same code run open loop, and the
  ratio of their beats against ref (the retimed decision's rises) gives the excess: 0.7 to 3.4 LSB
  off, the worst first step toward the nearer rail 23.0 ps (ss, +3 sigma, a settled-code step).
- **The probe took the logic from 5902 to 8582 cells** (flow bench, routed: 803.75 to 1103.7 µm²),
  and the flow's CPU grows with the cells. The beat timing's c × (four beats) was a 16 × 8
  multiply, and the band-step table took four writers (a learn, the probe's step, its bound and
  its c + d), each a 16-bit mux on all 15 entries. Fix: the product summed in the idle divider's
  dividend, c once a cycle as the beats are counted (ready at the fourth rise, no cycle added);
  one write port into the table; the probe's direction, pair and code kept in the closed step's
  registers (a probe and a learn never overlap); the half beat timed by a 9-bit counter. 7149
  cells, 943.24 µm² (flow bench, tree a9a99e9); the Icarus bench's log and the logic bench's
  figures are unchanged.
- **The half-period path missed setup by 13.3 ps at slow** (flow bench, tree e37daa3: 6946 cells,
  bb_q retimed on ref's falling edge through the accumulator and the delta-sigma into dac[6]),
  with no change on that path: the sequencer's cells moved its placement and repair. The next
  tree (a9a99e9: the half beat's counter and a two-bit rise count in the sequencer, nothing on
  that path) met it by 37.7 ps, so the slack moved 51 ps between two netlists that differ only in
  the sequencer. Fix owed: margin on the path itself.
- **A loss on the cycle of a rail's band step was dropped** (K4). The band-step branch came first
  and `if (loss)` lay in its else: the Icarus bench's window off by 3, ending on the rail's 16th
  cycle, left the sequencer in LOCKED with lock low for its 3000 watched cycles while the band
  stepped on to 14. Fix: LOCKED leaves on the lock detector's lock low before anything else, and a
  closed band step needs lock.
- **A band step learned after a two-band move** (K5). A closed step that missed, a loss, a rail and
  an open step on: the pair learned 96 LSB from the relock two bands on (Icarus bench). Fix: any
  other band move, a failure or a restart clears the pending learn, and a step learns only in the
  band it went to.
- **A failed calibration left the ring fast** (K6): at the failing band with the DAC at 255 (band
  15 or 0, 9, 11 or 7 in the Icarus bench's failures). Fix: every failure loads band 0, DAC 0.
- **Lock stayed high at a new ratio for a cycle** (K7): the divider's select followed the register
  at the write's edge, the restart a cycle later. Fix: the select takes the ratio on the edge that
  opens the loop, and the restart pulse gates lock from the write's edge (Icarus bench: lock low
  and the select unchanged 100 ps after the write, the new select with the loop open an edge on).
- **Lock pulsed on the edge after a restarting write** (K7, its second edge): lock was
  `det_lock && closed && !wd_lost && !restart`, and the restart pulse ends on the edge on which
  closed falls, so in Icarus (zero delay) lock went 0 -> 1 -> 0 in one time step with the select
  already at the new ratio, and in gates it would carry a runt whenever restart's path is the
  faster; no constraint orders the two. The K7 case sampled lock 100 ps after the write and after
  the next edge, never between. Found by counting lock's rising edges from a write made while
  locked to the relock: two, not one, after each of three RATIO writes, a CMD and an F_LOCK write
  (436 passed, 5 failed). Fix: lock is one flop of ref's domain, cleared on the edge that takes an
  accepted write to 0x0-0x5, while the restart pulse lasts and on ref_back, ANDed only with the
  watchdog's lost (which clears after ref_back has cleared the flop); 441 passed, 0 failed. The
  flop rises and falls one reference edge after the lock detector's flag (3.2 ns).
