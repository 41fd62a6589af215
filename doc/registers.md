# Luce control logic: registers, states and calibration sequence

`luce_ctrl` (rtl/) runs Luce from reset to lock. It counts fb against ref to choose the ring's
band, checks that the DAC can reach the target from that band, trims the pump for the loop's gain,
presets the DAC, closes the loop, measures the step to the neighbouring band toward the nearer
DAC rail and watches lock; while locked it steps the band with the loop closed when a drift takes
the DAC to a rail, and it drops lock when the reference stops. You
drive it through sixteen 16-bit registers. Everything runs on ref (312.5 MHz) except the fb edge
counter, which runs on fb and crosses into ref as a Gray code, and the reference watchdog, which
runs on fb and watches a Gray count of ref's edges.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | ref, 312.5 MHz |
| rst_n | in | 1 | asynchronous reset, active low; released inside on ref's edge (two flops) |
| fb | in | 1 | divided clock; its rising edges are counted in its own domain |
| bb | in | 1 | StrongARM decision, 1 = fb early (ring fast); retimed on ref's falling edge before use |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register write, taken at clk's rising edge |
| reg_rdata | out | 16 | register at reg_addr (combinational read) |
| bias_en | out | 1 | bias enable: 0 in reset, 1 from the first cycle after |
| open | out | 1 | 1: PFD held reset (loop open) |
| fup, fdn, half | out | 1 each | pump forced up / down, at half current, in the trim windows |
| trim | out | 4 | pump trim: Icp = Icp8·(6 + trim)/14 |
| band | out | 4 | ring band, higher is faster |
| sel | out | 2 | divider: 00 N = 12, 01 N = 14, 10 N = 16: the RATIO register, taken on the edge that opens the loop after a write (see Restart) |
| dac | out | 8 | DAC code from the integral path's dithered delta-sigma (luce_dsm): the accumulator's nearest code m, or m ± 1 (a 16-bit LFSR moves the quantiser's threshold by ±5/8 LSB, the error register keeps the undithered error, so the mean code is the accumulator's value; no dither while the loop is open; the LFSR and error register reload at each accumulator load: design review H3, H8) |
| lock | out | 1 | locked: a flop that takes the lock detector's flag one edge later, only while the loop is closed; low from the edge that takes a write to 0x0–0x5 until the relock, and dropped at once by the watchdog when ref stops |
| cal_fail | out | 1 | calibration found no band that reaches the target; the ring is parked at band 0, DAC 0 |
| ref_lost | out | 1 | as STATUS.ref_lost |

Every output to the analog blocks (bias_en, open, fup, fdn, half, trim, band, sel, dac) is a flop
output. lock is one flop of ref's domain gated only by the watchdog's lost (fb's domain), so it
cannot pulse when two flops change on one edge (design review K7). The parameters (window lengths
and times below) are those of the table in [Sequence](#sequence); `luce_ctrl` takes them as
parameters with these defaults.

## Register map

Writes land at clk's rising edge when reg_we is 1. Bits outside a field are ignored on write and
read as 0.

| addr | name | field | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | RATIO | ratio | [1:0] | 2 | 0: N = 12 (3.75 GHz), 1: N = 14 (4.375 GHz), 2: N = 16 (5.0 GHz). A write of 3 is refused: the ratio is kept, nothing restarts, STATUS.bad_write is set |
| 0x1 | BAND_OVR | en | [4] | 0 | 1: skip band search and reach, use `band` |
| | | band | [3:0] | 0 | band used when en = 1 |
| 0x2 | TRIM_OVR | en | [4] | 0 | 1: skip the trim windows, use `trim` |
| | | trim | [3:0] | 0 | trim code used when en = 1 |
| 0x3 | DAC_OVR | en | [8] | 0 | 1: preset the DAC to `code` instead of interpolating |
| | | code | [7:0] | 0 | DAC preset (integer, fraction 0) |
| 0x4 | F_LOCK | f | [2:0] | 7 | integral step after the gear shift, until lock: 2^−f LSB |
| | | fine | [7:4] | 9 | integral step while lock is high: 2^−fine LSB; 0 keeps f; above 10 acts as 10 ([Gears](#gears)) |
| 0x5 | CMD | restart | [0] | 0 | a write restarts calibration; reads 0 |
| 0x8 | STATUS | state | [3:0] | 0 | sequencer state (table below) |
| | | lock | [4] | 0 | as the lock port |
| | | cal_fail | [5] | 0 | as the cal_fail port |
| | | gear | [6] | 0 | 1: the gear has shifted (F = f, or fine while locked), 0: F = 2 |
| | | rail | [7] | 0 | accumulator at 0 or 0xFFFF |
| | | bad_write | [8] | 0 | a RATIO write of 3 was refused; cleared by the next accepted write to 0x0–0x5 |
| | | ref_lost | [9] | 0 | the reference stopped and came back, and calibration restarted ([Reference watchdog](#reference-watchdog)); cleared by the next accepted write to 0x0–0x5 |
| 0x9 | BAND_TRIM | band | [3:0] | 8 | band in use |
| | | trim | [7:4] | 8 | trim code in use |
| 0xA | ACC | acc | [15:0] | 0x8000 | integral accumulator's top 16 bits, 8.8 in DAC LSB (DAC code in [15:8]; the accumulator is 8.10) |
| 0xB | COUNT | count | [15:0] | 0 | fb edges in the last complete window (any window: search, reach, trim or lock) |
| 0xC | REACH | c0 | [7:0] | 0 | count of the chosen band at DAC 0, W = 128, saturating at 255 |
| | | c255 | [15:8] | 0 | count of the chosen band at DAC 255, W = 128, saturating at 255 |
| 0xD | TRIM_DIFF | diff | [15:0] | 0 | count with the pump forced up minus count forced down, W = 256 (signed) |

Addresses 0x6, 0x7, 0xE and 0xF read 0. Writes to 0x6–0xF change nothing and restart nothing.

**Restart.** Any accepted write to 0x0–0x5 restarts the sequencer in the next cycle, with the new
value in force, the loop open (open = 1, the accumulator held) and lock low, from state 1 (or, with
BAND_OVR on, from state 3). Lock falls on the edge that takes the write (its flop is cleared by the
write being taken, then by the restart pulse) and rises again only at the relock; the divider's
select takes a new RATIO only on the next edge, the one that opens the loop (while the loop is
open, sel follows RATIO a cycle late): the loop is never closed at a ratio that it has not locked
to, and lock is never high while the divider runs at a new ratio (design review K7). This is what a
ratio change needs: at the new ratio the ring is off by up to 12 %, and a loop left closed would
beat in short bang-bang runs that never trip the run-length loss. A write during bias settle (state
0) takes effect when calibration starts. A refused RATIO write (3) does not restart: nothing has
changed.

## States

| # | state | loop | what happens | leaves to |
|---|---|---|---|---|
| 0 | BIAS | open | bias settles for N_BIAS = 32 cycles (100 ns) | 1, or 3 with BAND_OVR |
| 1 | SEARCH | open | binary band search at DAC 128, 4 windows of W = 64 | 2 |
| 2 | REACH | open | the band at DAC 0, then DAC 255, W = 128 each; neighbour steps | 3 or 15 |
| 3 | PRESET | open | DAC preset by interpolation (24-cycle divider) | 4 or 7 |
| 4 | TRIM_UP | open | pump forced up at Icp/2, one window of W = 256 | 5 |
| 5 | TRIM_DN | open | pump forced down at Icp/2, one window of W = 256 | 6 or 7 |
| 6 | TRIM_SET | open | new trim code (24-cycle divider) | 7 |
| 7 | CLOSED | closed | loop closed at F = 2 from the preset; at its first gear shift after calibration, the probe; waits for lock | 10; 8; 1 (no lock); 2 or 15 (rail) |
| 8 | LOCKED | closed | locked; a rail steps the band with the loop closed and stays here | 9; 15 (rail at band 0 or 15) |
| 9 | RELOCK | closed | lock lost: F back to 2, waiting for lock again | 8; 1 (no lock); 2 or 15 (rail) |
| 10 | PROBE | closed, lock detection off | the neighbouring band toward the nearer rail at F = 2: its settled code gives the pair's step | 7; 11 (the neighbour's accumulator rails) |
| 11 | SLIP | open | the neighbour and the calibrated band at the rail code, their beats against ref timed | 7 |
| 15 | FAIL | open | cal_fail = 1, the ring parked at band 0, DAC 0, until a register write or reset | 1 |

In every state but 0, ref_back (the reference back after a stop) restarts from state 1 as a
register write does.

States 12–14 are not used; the sequencer treats them as FAIL. In states 1–6 and 11 the PFD is
held (open = 1) and the accumulator holds a loaded code; fup and fdn are 1 only in states 4 and 5,
and half in both. lock is low in states 10 and 11 (the lock detector is off).

**Failure.** Every way into FAIL (no band reaches the target, a band gap, a dead ring, a rail with
no band that way, BAND_OVR at a rail) parks the ring at its slowest code, band 0 and DAC 0, with
the loop open, so the serializer's clock is never left open loop at a fast code (design review
K6: before, the ring stayed at the band that failed with the DAC at 255, up to about 35 % over
5 GHz at ff). REACH and STATUS still tell why: the reach counts are those of the band that
failed.

## Sequence

Each window waits N_SETTLE = 16 cycles (50 ns) after the last change of band or DAC code, then
counts fb's rising edges over W ref cycles. At the target the count is W (fb = ref).

1. **Band search** (state 1): at DAC 128, bands are tried MSB first from 1000. A band bit is kept
   when the count is ≤ W = 64 (the band is not faster than the target), cleared when it is more.
   Four windows give the fastest band not faster than the target at mid-code. One count is
   1/64 = 1.6 %, about a quarter of a band step.
2. **Reach** (state 2): the chosen band is counted at DAC 0 (c0) and DAC 255 (c255), W = 128. The
   target W = 128 must lie in [c0 + 1, c255 − 1]. If c255 ≤ 128 the band is stepped up, if
   c0 ≥ 128 it is stepped down, and the new band's reach is counted. At most two steps, always in
   the direction of the first; a third, a step back, a step past band 0 or 15, or a band whose
   c0 ≥ 128 ≥ c255 ends in FAIL. The search thus ends in a bounded time, never in a loop.
3. **Preset** (state 3): the DAC code that meets the target, from the reach counts by linear
   interpolation, in 8.8:
   preset = 255·256·(128 − c0)/(c255 − c0), by a shift-and-subtract divider (one quotient bit a
   cycle, no combinational divider). DAC_OVR replaces it with code·256; BAND_OVR without DAC_OVR
   gives 128.0. Overrides pass through the same divider, divided by 1, so that even with every
   override on a restart holds the loop open for 25 cycles and lock must be declared anew.
4. **Trim** (states 4–6): at the preset, with half = 1, the pump is forced up for one window and
   down for the next (W = 256 each). The difference f(+) − f(−) = Kvp·Icp·(R + Rref) is the
   loop's proportional gain at vbref, and the loop's bandwidth of 8 MHz needs G = 0.16 of f_target: 0.16·256 =
   41 counts (round(0.16·W)). Icp, and with it the difference, is proportional to (6 + trim), so
   the new code is
   (6 + new) = round((6 + cur)·41/diff), new clamped to 0..15,
   computed as ((6 + cur)·41 + ⌊diff/2⌋) div diff on the same divider. A difference ≤ 0 (the
   pump moved nothing) sets trim 15. The trim runs at the preset rather than at mid-code so that
   Kvp is measured at the loop's own operating point.
5. **Close** (state 7): the accumulator is loaded with the preset at F = 2 (gear 0), hold and open
   go low. luce_ipath shifts to F = f after four bang-bang reversals, and steps at F = fine while
   lock is high ([Gears](#gears)).
5a. **The first band step's size** (states 10 and 11; design review K11, K14). The reach's counts
   resolve 25–28 LSB a count at W = 128 and cannot measure a band step (a preset δ LSB off holds
   about 5.6·δ ps on the proportional path), so calibration reads it from the accumulator. At the
   loop's first gear shift after calibration (not after a rail's band step, nor with BAND_OVR),
   the accumulator holds the settled code c_b of the calibrated band b (the midpoint load). The
   sequencer then probes the neighbour toward the nearer rail (b + 1 when c_b ≥ 128, else b − 1;
   none at band 15 or 0) with the loop closed and the lock detector off (state 10): preset
   c_b ∓ 123.0, F = 2, the band moving on the edge that loads it, until that band's gear shift
   gives its settled code c_n. The pair's entry is |c_b − c_n|, marked learned, when it lies within
   32–248 LSB. The loop then goes back to band b at c_b (state 7) and on to lock.
   The neighbour cannot reach the target when the step is larger than c_b going up (or than
   255.996 − c_b going down): its accumulator rails. The step is then c + d, c = c_b (255 − c_b
   going down) and d the neighbour's excess beyond its rail code, timed with the loop open (state
   11): the neighbour at DAC 0 (255 going down), then band b at the same code, each run open loop
   and beat against ref, the retimed decision rising once a beat (a 1 after four 0s). A beat of
   K cycles is a frequency offset of 1/K, so d = c × (four beats of band b) / (4 × the neighbour's
   beat), on the sequencer's divider; the product c × (cycles since band b's first rise) is summed
   in the divider's dividend, c once a cycle, so it is ready at the fourth rise with no multiplier.
   A neighbour beat that does not end within 2 × 192 cycles of
   the 16-cycle settle (d under about 10 LSB) is taken as twice its last half beat (fb's duty is
   50 % at N = 12 and 16, 3/7 or 4/7 at 14), or, with no half beat, d as half the bound that the
   time timed gives. Such an entry is not marked learned: its first step keeps the first fill's
   run limit. The probe gives up after 512 cycles (the entry keeps 123.0).
   The other entries keep 123.0 and are learned in service. The probe costs about 0.3–0.6 µs of
   lock time (logic bench, model: cold starts 4.79–5.04 µs against 4.42–4.62 µs before); a timed
   neighbour up to about 2 µs more (6.40 µs at ff, N = 12, the logic bench's random start 5).
6. **Lock** (luce_lockdet, states 7–9): the counter runs back-to-back windows of N_LOCKWIN = 64
   cycles. At the end of a window, lock is declared when over that window the accumulator's
   integer code spanned ≤ 3, there were at least two reversals of the retimed decision, the
   accumulator never sat at a rail, the count was 64 ± 1, and the current run of one sign is
   within the loss limit below (so lock is never declared while loss holds).
7. **Loss** (while locked): a window count off by ≥ 3 (|count − 64| ≥ 3), or a run of one sign
   that the integral path's lowest gear cannot follow. In lock at F = fine (9) a run of one sign
   is an offset that the integral path is still taking up (a supply step moves the ring by several
   LSB at once), not a loss: 97 cycles of one sign, then each 33 more, step the gear down by two,
   F = 9 → 7 → 5 → 3 → 2, and the run goes on at the faster slew (the first step waits longer
   because a reference phase modulated by 10 ps gives runs of half its period, and a ladder
   taken on them raised the jitter transfer's peaking); the run's first reversal ends the slewing and
   its second loads the accumulator with the midpoint of the two reversal values and returns
   F = fine (design review K10, K16: held lower, F = 7 or 5 would peak the jitter transfer). Only
   at F = 2 does a run past 2^(2+2) + 32 = 48 cycles lose lock, about 245 cycles after the run
   began (a travel of about 16 LSB down the ladder). Outside lock at F = fine (F = f after a band
   step, F = 2 in acquisition) the limit is 2^(F+2) + 32 cycles (48 at F = 2, 544 at F = 7).
   Loss returns F to 2 (regear, the accumulator kept) and the loop relocks without
   a new calibration (state 9). Only when lock does not come within N_RELOCK = 1024 cycles
   (3.3 µs) of closing or of a loss does calibration restart from state 1.
8. **Band step while locked** (state 8): the accumulator at 0 or 0xFFFF for N_RAIL_LK = 16
   cycles steps the band one toward the rail without opening the loop or dropping lock. It needs
   lock: a loss comes first, and in state 8 the sequencer leaves for state 9 whenever the lock
   detector's lock is low, so a loss on the cycle of a band step is never dropped (design review
   K4: before, the band-step branch was taken first and the loss lay in its else, holding state 8
   with lock low). On one
   edge the sequencer raises load with the new band's preset; on the next the band output moves
   as the integral path loads it, so the band bits and the DAC's code change on the same
   reference edge. The preset keeps the frequency: acc − step[b] going up from band b, acc +
   step[b − 1] going down, step[p] being the size in LSB of the step between bands p and p + 1,
   from a 15-entry table (8.8). The loop goes on at F = 2 with the lock detector's run limit
   widened to 4·E + 32 for the preset's largest expected error E (96 LSB, 416 cycles, for an entry
   not yet learned: the first fill's distance from each pair's step, up to 20 LSB, and 3σ of the
   band legs' mismatch at the 7 → 8 step, 51 LSB at ff (the model's leg σ, `band_leg_sigma`); 16
   LSB, 96 cycles, for a learned one), until the gear shifts (midpoint load, [Gears](#gears)); then
   F = f until the next good lock
   window, then F = fine. At that window the table learns the pair's step: the accumulator before
   the step minus its settled value (the other way for a step down), kept when it lies within
   32–248 LSB. A step whose preset was too far off to keep lock learns at the first good window
   after the relock, which needs no calibration, but only in the band that the step went to: any
   other band move (a rail's band step with the loop open, another closed step), a failure or a
   restart clears the pending learn (design review K5: a closed step that missed, then a rail and
   an open step on to the next band, had the pair learn from the relock two bands on).
   Calibration fills every entry with 123.0 LSB, the middle of the steps that the ring's tables
   give over bands, corners and directions (103–143 LSB at tt, ss and ff: ring bench, schematic,
   2026-12-23), and measures the entry toward the nearer rail (step 5a). At band 0 or 15, or with
   BAND_OVR on, there is no band to step to: after 64 cycles at the rail, FAIL.
9. **Rail before lock** (states 7 and 9): the accumulator at 0 or 0xFFFF for 64 cycles steps the
   band one toward the rail (0xFFFF: band + 1), counts its reach with the loop open, presets and
   closes again, without a new search or trim. Its neighbour steps go only the same way (at most
   two more). No band that way, or BAND_OVR on: FAIL.

The decision bb changes 30–150 ps after ref's rising edge; only the integral path's falling-edge
retime flop reads it. The lock detector uses that flop's output.

## Reference watchdog

Every flop of the sequencer and the lock detector runs on ref, so a stopped reference would freeze
lock high while the ring drifts (design review C6). `luce_refwd` counts ref's edges in a 3-bit
Gray code and samples it in fb's domain through two flops. With the loop closed, two fb edges that
see no change trip it (fb runs within a few percent of ref there; fb would need more than twice
ref to trip it falsely); with the loop open, three (more than three times ref; the ring's top over
the crossings, 6.76 GHz at N = 12, is 1.80 × ref). A slower fb is safe down to ref/7. The trip
drops the lock port at once, 14.8 ns after ref's last edge with fb 13.7 % slow, 18.5 ns when
fb's first edge after it samples the code as it changes (Icarus bench: lock low within 20 ns).
When ref runs again, the request crosses into ref's domain (two flops), restarts calibration from
state 1 and sets STATUS.ref_lost; its acknowledge crosses back and clears the request (a
four-phase handshake).

## Gears

The integral path steps its accumulator by 2^−F LSB a cycle, in three gears: F = 2 from the
loop's closing, F = f (7) after four bang-bang reversals, and F = fine (9) while lock is high.
The cycle of the fourth reversal loads the accumulator with the midpoint of the values at which
the last two reversals came (a peak and a trough of F = 2's limit cycle): F = f then starts at
the settled code instead of walking off up to a few of F = 2's ¼-LSB steps at 1/128 LSB a cycle
(design review C3).
One step cannot serve both acquisition and lock. Linearised, the loop is the proportional path's
gain G = 0.16 a cycle (set by the trim) plus an integral path of gain K_bb·T_ref·2^−F·LSB/f_vco a
cycle², K_bb being the StrongARM's gain (1/s) at the loop's own phase wander; the damping is
ζ ≈ G/(2·√(integral gain)), so each step of F raises ζ by √2. With one gear at F = 7 the loop
model peaks 1.82–2.43 dB (luce_model bench, parameter files of tt, ss and ff, before the third
gear), over the 1.5 dB of the specification, worst at N = 12, where one LSB is the largest share
of the ring's frequency. A finer step right after the gear shift would take up the residue that
F = 2 leaves (a few of its ¼-LSB steps) at 2^−F LSB a cycle, 1.6 µs a LSB at F = 9. So the loop
acquires at F = 7 and, once the lock detector has seen the code settle, steps at F = fine:

| corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 0.81 dB, 9.48 MHz, 4.83 µs | 1.15 dB, 9.48 MHz, 4.83 µs | 0.92 dB, 9.09 MHz, 4.42 µs |
| ss | 0.96 dB, 9.39 MHz, 4.62 µs | 0.93 dB, 9.09 MHz, 4.42 µs | 1.01 dB, 8.58 MHz, 4.62 µs |
| ff | 0.80 dB, 9.60 MHz, 4.62 µs | 0.97 dB, 8.67 MHz, 4.42 µs | 0.97 dB, 8.60 MHz, 4.42 µs |

Peaking, bandwidth and lock time from reset at F = fine = 9: luce_model bench on
tests/cases/model/params_{tt,ss,ff}.txt (the loop model with the schematic's fitted blocks,
noiseless, reference phase modulated 2 ps), run of 2026-12-23 on the fits of the resistorless
bias, the segmented DAC and the pump with matched windows. Lock time is that of F = 7 alone,
since lock is declared before the third gear; the worst relock after a ratio write is 4.52 µs (tt),
5.25 µs (ss), 5.46 µs (ff).

What the fine step costs. In lock the integral path slews 2^−9 LSB a cycle, 0.61 LSB/µs. A run
of one sign longer than 96 cycles steps the gear down by two, and again each 33 cycles, to F = 2
(78 LSB/µs),
with lock kept ([Sequence](#sequence), step 7), and the run's end brings F = fine back with the
midpoint load: a disturbance that F = 9 cannot follow is taken up at the ladder's slew, and lock
is lost only when F = 2 cannot follow either. If you need F = 7's behaviour throughout, write
fine = 0: F then stays at f in lock (the ladder runs only at F = fine).

## Lock-time budget

From the logic bench (`make ctrl-test`, tests/rtl/tb_luce_ctrl.sv, RTL under Icarus, made-up ring
and an ideal stand-in for the closed loop), first calibration at N = 16, cycles of ref after
reset's release:

| step | cycles | time at 312.5 MHz |
|---|---|---|
| reset release + bias settle | 34 | 0.11 µs |
| band search, 4 × (16 + 64 + 2) | 328 | 1.05 µs |
| reach, 2 × (16 + 128 + 2) | 292 | 0.93 µs |
| preset divider | 25 | 0.08 µs |
| trim, 2 × (16 + 256 + 2) | 548 | 1.75 µs |
| trim divider | 25 | 0.08 µs |
| **loop closed** | **1252** | **4.01 µs** |
| first gear shift, the probe and back (stand-in loop: the neighbour settles at once) | 14 | 0.04 µs |
| lock declared (stand-in loop: first window of 64) | 131 | 0.42 µs |

The logic's own share is 4.01 µs to closing the loop. The probe's acquisition in the neighbour
(the stand-in loop's takes none) and a timed neighbour's beats come from the loop model: see
step 5a of [Sequence](#sequence). The architecture's lock-time budget
(Luce — architecture and budgets, Lock-time budget; about 4.3 µs) adds to the windows the integral
path's acquisition at F = 2 (≤ 28 LSB, ≤ 0.4 µs, not simulated here) and the gear shift
and lock detection (about 0.3 µs), giving about 4.7 µs from reset, within the design's 5 µs. A
ratio change restarts from state 1 and skips the bias settle: 0.11 µs less. A band step at a
rail before lock costs one reach and a preset, 317 cycles (1.01 µs), before the loop closes again;
while locked a band step keeps the loop closed. The closed-loop lock
and relock times of the real loop come from the model bench, not from this table.
