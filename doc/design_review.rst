Design review of the plan
=========================

The plan (blocks, ports, budgets) was reviewed before design work by reviewers with no part in it,
who had only the requirements and the plan; a second round read the plan and the specification
again. Each finding is kept here: the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. "Not yet built" marks a test that belongs to a part not built
yet; the part is on ``signoff/pending``. "Logic bench" is ``benches/logic.py``: the self-checking
program ``model/logic_bench.cpp`` closing the loops around the loop model with the parameters
fitted at tt, ss and ff (``tests/cases/model/params_CORNER.txt``), and the Icarus reset test.
"Logic unit bench" is ``tests/rtl/tb_luce_ctrl.sv`` (the logic alone, in Icarus).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Lock detection by "no run of one bang-bang sign longer than 8": noiseless, with the target
       0.1–0.17 LSB from a DAC code the phase crosses zero only every 9–11 cycles, so lock is never
       declared for a third of operating points; a fraction within 0.002 LSB gives a false loss.
     - blocks lock and relock time
     - Lock = DAC integer code spans ≤ 3 over 64 cycles, ≥ 2 reversals, off its rails, and the
       free window count = W ± 1; loss = count off by ≥ 3, a rail for 64 cycles, or a run longer
       than 2^(F+2) + 32.
     - ``rtl/luce_lockdet.sv``. Logic unit bench: each rule at its limits (code span 3 and 4, one
       and two reversals, a rail, counts 62–66, loss at ±3, runs 48/49, 160/161, 544/545). Logic
       bench, noiseless: targets 0.1 and 0.5 LSB above a code at every corner and ratio, and 0,
       0.002, 0.05, 0.17, 0.25, 0.9 at tt: lock declared, no false loss in 100 µs, longest run
       printed.
   * - R2
     - No single integral step meets both peaking and lock time: F ≥ 6–7 for ≤ 1.5 dB peaking
       makes a 14–28 LSB preset error take 5.7–11.5 µs; F ≤ 2 peaks by about 7 dB.
     - blocks peaking or lock time
     - Gear shift: F = 2 until four bang-bang reversals, then F = 7 (register); F = 9 in lock.
     - Built in ``rtl/luce_accum.sv``; the logic's Icarus bench checks the step at F = 2, 5, 7 and
       the shift after exactly four reversals. ``luce_model gears PARAMS`` sweeps F = 2…7 after the
       shift (peaking, bandwidth, lock from presets ½ and 1 count off); at tt, ratio 16 (model):
       7.1 dB at F = 2, 2.5 dB at F = 6, 1.96 dB at F = 7. Peaking is still over 1.5 dB at F = 7,
       so a third gear was added: F = 9 while the lock flag is high (``F_LOCK.fine``, reset 9;
       ``rtl/luce_accum.sv``, 8.10 accumulator). Lock is declared at F = 7, so lock time is
       unchanged. ``luce_model bench`` on the committed fits (model): peaking 0.86–1.04 dB,
       bandwidth 8.5–9.3 MHz over corners and ratios; the integral path's Icarus bench checks the
       third gear and the ΔΣ mean at 1/1024 LSB. The row's figure is the CI model bench's.
   * - R3
     - At F = 7 the DAC's integer code alone holds a sub-LSB frequency error: a ±2.8 ps square wave
       near 1 MHz enters the 16-cycle static phase error, TIE and jitter.
     - blocks static phase error
     - First-order ΔΣ of the accumulator's fraction onto the DAC LSB (``rtl/luce_dsm.sv``).
     - Logic bench: the DAC's mean over 256 cycles equals the accumulator at fractions 0.1, 0.5,
       0.9. The model bench prints the DAC dither's jitter term on its own (``jitter_dac_ps``).
       Loop bench with the target 0.9 LSB above a code: not run; the loop bench prints spe_ps and
       tie_pp_ps over 16 held cycles at F = 7.
   * - R4
     - The band chosen at DAC mid-code ignores the DAC's reach: at ss the top band reaches 5.0 GHz
       only near code 187; interior picks can hit a rail, restart and loop for ever.
     - blocks lock at ss, ratio 16
     - Count the chosen band at DAC 0 and 255, step to a neighbour while the target lies outside
       the reach (twice at most), cal_fail only if none reaches; a rail while locked steps a band.
     - ``rtl/luce_seq.sv``. Logic unit bench: nine search targets, a neighbour step, cal_fail at
       the top, the bottom and in a band gap, each in a bounded number of cycles. Logic bench: the
       top band at ss with the ss fit, and targets that no band reaches (too slow and too fast):
       cal_fail held, never a hang, and a restart locks again.
   * - R5
     - A one-sided trim moves vprop past the pump's window, and a square-law device's chord is
       about 2.1 times its slope: G = 0.076 in lock, 3.8 MHz.
     - blocks bandwidth
     - Two-sided trim at Icp/2; vbref with Rref ≤ R/10 and no large decoupling.
     - Ring bench prints Kvp at vbref ± 10 mV and the ±0.1 V chord (``kvp_ghz_v``,
       ``chord_ghz_v``); cp bench prints Icp at vbref ± 0.13 V. ``rtl/luce_seq.sv`` trims two-sided
       (logic unit bench: the trim arithmetic over seven pump gains, zero and negative among them).
       Model bench: ``bw_mhz`` after trim at every corner and ratio.
   * - R6
     - The StrongARM's output moves 30–150 ps after the edge on which the accumulator captures; a
       skewed capture at 128.0 ↔ 127.996 can store any code.
     - blocks lock in the product
     - Decision retimed on ref's falling edge into one flop that alone feeds the adder.
     - Logic bench: StrongARM delay swept 20–200 ps around 128.0, DAC code each cycle, any step
       over one LSB fails, and the adder's result must not move between a rising and the next
       falling edge. Flow bench: the routed netlist's timing at the slow and fast libraries (5 %
       derate), with bb an input 30–150 ps after ref and the retime flop's half period to the
       DAC register timed (rows flow_setup, flow_hold).
   * - R7
     - The loop settles where the StrongARM samples 50/50: aperture (8–12 ps at ss, estimated from
       the plan's figures) plus
       offset and fb/fbb skew gives 11–15 ps of static phase error.
     - blocks static phase error at ss
     - Budget aperture + 3σ offset + skew ≤ 6 ps at every corner; fb and fbb from one latch.
     - sabb bench at each corner: 50 % point in 0.5 ps steps and the offset over 32 seeds; loop
       bench spe_ps.
   * - R8
     - A ratio change 16 → 12 leaves the ring 12 % fast; the bang-bang beats in short runs, and
       lock stays high at the wrong rate.
     - blocks relock time
     - Any ratio or override write restarts the sequencer with the loop open; lock also needs the
       free window count = W ± 1.
     - Logic unit bench: writes to each of 0x0–0x5 restart with the loop open and lock low, also
       with every override on; a refused ratio write. Logic bench at tt: lock at 16, write 12,
       each window's count, lock, state and DAC printed for 20 µs; lock drops and returns at the
       new count.
   * - R9
     - The CPU budget adds to 187, not 150, CPU-minutes; a 250 ns loop run at 1 ps steps needs
       ≤ 5 µs per device evaluation.
     - blocks the CI time
     - Budgets ring 2, loop 20, model 6, agree 15 CPU-minutes a corner.
     - The loop bench prints ngspice's CPU time, points and iterations of its closed-loop run, and
       the CPU of a 20 ns slice scaled from it (``cpu_s``, ``points``, ``iterations``,
       ``slice20_cpu_s``). With 80 cycles closed (design review B1) the closed run takes 1578–1798 s
       (120–134 s a 20 ns slice) and the whole bench 32–35 CPU-minutes a corner (CI run,
       2026-12-22), over the 20 planned (open, on ``signoff/pending``). The model bench's block
       runs take 226–243 s a corner, within its 6 minutes.
   * - R10
     - The agreement bench's phase step checks little: its peak is the step itself in both runs.
     - costs model agreement
     - Add a +0.1 % reference frequency step; settle the phase step to ± 5 ps.
     - The model's half is built: ``luce_model step`` starts in lock at F = 7 from a given state
       (band, accumulator, trim, the transistors' frequency there) and prints each cycle's error,
       the peak and the settling into ± 5 ps (and ± 2 ps) of the run's own final mean, for a
       50 ps phase step and a +0.1 % frequency step. The agree bench (``benches/agree.py``) runs
       the whole transistor loop from the same state; ``signoff sim`` runs of 2026-12-22
       (model against schematic), tt / ss / ff: peak_err_pct 0.006 / 0.010 / 0.098 (phase step)
       and 1.78 / 2.15 / 4.72 (frequency step), settle_err_pct 0 / 8.3 / 0 (limit 20 %).
   * - R11
     - The spur budget was off by 4.4 times: −35 dBc allows a net pump pulse of 22 ps a cycle.
     - minor
     - Budget e_s ≤ 15 ps, G ≤ 0.2.
     - Loop bench at every corner: spur_dbc and the net pump charge a cycle over Icp
       (``qnet_over_icp_ps``).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After loss of lock a railed DAC hangs the loop: a supply step within ±5 % needs about 100
       LSB back; the accumulator reaches its rail, but a rail steps the band only while locked
       and only register writes restart the sequencer, so the loop stays short with no cal_fail.
       A rail before first lock hangs alike.
     - blocks lock after a supply step
     - The sequencer's rule is extended: a rail acts whenever the loop is closed, locked or not;
       loss of lock returns F to 2, and calibration restarts if lock does not return within a set
       time.
     - ``rtl/luce_seq.sv``: a rail for 64 cycles while closed steps one band, counts its reach,
       presets and closes again; loss regears to F = 2; no lock within 1024 cycles recalibrates.
       Logic unit bench: rails high and low, the two-step limit, a rail at band 15. Logic bench at
       every corner: a supply step that drives the DAC to a rail (at ff a ring offset stands in,
       as the fitted pushing would need −0.8 V): band step, relock, no hang.
   * - S2
     - The PFD and pump had no input that opens the loop or forces the pump: built to the planned
       ports, the PFD keeps pumping during band search and pulls the ring by about 16 %, so the
       counts at DAC 0 and 255 both equal W and calibration fails; the trim difference is zero.
     - blocks calibration
     - New ports: ``open`` on the PFD holds both flip-flops reset; ``fup`` and ``fdn`` on the pump
       force it up or down, with ``half`` for the trim windows. Present in every loop run.
     - pfd bench: pulse widths with open high (0.02 ps at tt); cp bench: forced currents at
       ±Icp/2; loop bench, every corner, on transistors: the loop held open by ``open``, the pump
       forced up and then down at Icp/2 by ``fup``, ``fdn`` and ``half`` (``trim_up_ghz``,
       ``trim_dn_ghz``, ``g_trim`` = 0.176 tt, 0.144 ss, 0.171 ff), and, from the same start, the
       loop closed and locked. Counting the reach at DAC 0 and 255 with the loop open is the
       logic's (not yet built).

Review of the first loop as built
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The loop bench measured acquisition, not lock: its preset lay within 0.2 LSB of the target
       and the run ended while the accumulator still hunted at F = 2.
     - blocks lock_tt, lock_corners, static phase error
     - The loop bench presets the DAC 6 LSB off the swept code as well as the 50 ps phase error,
       runs through the gear shift (at most 80 cycles closed) and measures 16 held cycles at
       F = 7; it fails if the gear never shifts or too late for 16 F = 7 cycles.
     - Loop bench at every corner (``signoff sim`` runs of 2026-12-22 with the 40-cell
       bias, schematic): gear shift at cycle 52 / 60 / 56 (tt / ss / ff) of 80; lock_err 5.18 /
       8.32 / 3.98 ps and spe 5.48 / 8.86 / 4.07 ps over the 16 held F = 7 cycles;
       ``dac_err_lsb`` −2.38 / −2.43 / −1.40, outside ± 1 LSB (printed, not gated;
       ``loop_dac_mean`` on ``signoff/pending``: partly the pump's net charge at the lock point,
       partly the F = 2 limit cycle's phase at the gear shift).
   * - B2
     - The agreement's settling time depends on the sub-LSB residue at the gear shift.
     - blocks model agreement (settling)
     - Settling into ± 5 ps of each run's own final mean; both runs start from the same state with
       the gear loaded at F = 7 (``preset_gear`` of ``luce_accum``); the model replays the
       transistor run's start, its ring shifted to the transistors' frequency there.
     - ``luce_accum`` loads its gear with the preset (``preset_gear``; the integral path's Icarus
       bench and the cosim wrapper carry it). ``luce_model step --lsb-vary`` prints the settling
       with the DAC LSB moved ± 5 % (tt: 51.2 ns in all three). Agree bench (``signoff sim``
       runs of 2026-12-22): settling into ± 5 ps 35.2 / 38.4 / 38.4 ns on transistors and 35.2 /
       41.6 /
       38.4 ns in the model (tt / ss / ff); the model's settling with the LSB ± 5 % is unchanged
       at every corner.
   * - B3
     - Supply pushing (+1.57 MHz/mV at tt) makes a 4 mV step a run of one sign past the loss
       limit at F = 7.
     - costs lock holding
     - Supply pushing is a ring-bench figure; loss returns F to 2 and relocks without a new
       calibration (``luce_ipath``'s ``regear``); a rail steps the band (S1).
     - Ring bench: ``push_mhz_per_mv``. Logic bench at every corner: supply steps of ±5 and
       ±35 mV at the fitted pushing: lock regained, no calibration restart, no hang.
   * - B4
     - Temperature drift after calibration runs the DAC into a rail (+9.9 MHz/°C at tt).
     - costs lock holding
     - The logic steps the band at a rail and relocks (S1); the tracking range in °C is a
       ring-bench figure.
     - Ring bench: ``drift_mhz_per_c``, ``drift_lsb_per_c``, ``track_up_c``, ``track_dn_c``.
       Logic bench at every corner: a drift the integral path can follow, carried through a
       rail: band step, relock, no hang.
   * - B5
     - The binary DAC was not monotonic under mismatch (15 of 40 seeds at 127 → 128).
     - costs spur margin and the lock flag
     - Thermometer-coded upper bits: the DAC is now 4 + 4 segmented (15 units of 16 LSB, binary
       8, 4, 2, 1 LSB; weak-inversion rvt sources at 256 fins a LSB with cascodes, a 30-switch
       decoder and a dump rail that follows iint; 102 devices; design review C2, E3). Two earlier
       segmented DACs met the mismatch budget in their own runs and were dropped
       (``doc/failures.md``): one settled in about 1 µs, the other stood at 77–113 % of its
       current 3 ns after power-up, the loop bench's fixed quiet time then. The loop bench now
       measures the DAC's settling and starts after it.
     - DAC mismatch bench (``signoff sim signoff/luce.toml dacmm --corner C``, 40 seeds, schematic):
       largest carry-step σ 0.156 / 0.117 / 0.200 LSB (3σ 0.47 / 0.35 / 0.60) at tt / ss / ff,
       worst \|DNL\| 0.37 / 0.33 / 0.47 LSB, no seed non-monotonic (the binary DAC had σ 4.84 LSB
       and 92.5 % of seeds non-monotonic at tt). Logic bench: the worst seed's table (ff, seed 24,
       ``tests/cases/model/dac_worst_seed.txt``) ramped through its smallest step (223 → 224,
       +0.53 LSB: no fold) in lock at F = 9 on ff's fitted parameters (case ``b5/ff``): crossed with
       no
       false loss (longest run 1285 cycles against the loss limit then in force, 2080; peak
       \|fb − ref\| 2.6 ps; since design review E1 a run past 544 at F = 9 steps down to F = 7
       first, and the logic bench's case still passes); with the binary DAC's seed 11 the same case had held one sign for 2134 cycles and
       lost lock once.

Third review: the loop as calibrated, and the crossings
-------------------------------------------------------

Four reviewers with no part in the design read it as built (netlists and block benches; the
model, its measurements and the logic bench; the logic and the architecture's later changes; the
records and the two README commands from a clean clone), and each finding was checked against
their runs or against runs of the project's own ring and loop benches at points that CI did not
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The ring's range did not hold with passives against transistors: the beta multiplier's
       current followed T/R, which the corners cancel and the crossings do not. ff with R and C
       +20 %: band 15 at DAC 255 reached 3.63 GHz; ss with R and C −20 %: band 0 started at
       3.62 GHz.
     - blocks range_high at a crossing
     - The multiplier's resistor is a triode stack of slvt devices (rvt diode, lvt K = 8, slvt
       stack), so the current follows the transistors that the bands already cover, not R
       (``ip/bias.sp``; design review E4 for its budget).
     - Ring bench at the four crossings as rows of the project's configuration (``range_low_*``,
       ``range_high_*``, ``band_overlap_*`` in ``signoff/luce.toml``, wire 1 and 2), run in CI:
       band 0 at DAC 0 at most 2.94 GHz and band 15 at DAC 255 at least 6.16 GHz at every crossing,
       least overlap 57.9 % (``doc/crossings.md``). Loop bench at the four crossings (2026-12-23,
       at the trim code the logic sets): every specification row met; lock_err 2.41 / 3.49 /
       2.94 / 1.76 ps and spe 2.70 / 2.95 / 4.05 (3.49 + 0.56) / 0.37 ps at ss cold, ff hot,
       ss with R and C −20 % and ff with R and C +20 % (``doc/crossings.md``); the loop at ff hot
       and at ss with R and C −20 % are rows of the project's configuration. Before the new bias
       ff with R and C +20 % found no band for 5.0 GHz.
   * - C2
     - The binary DAC was non-monotonic in 92.5 % of seeds; the second segmented DAC had been
       dropped for the loop bench's fixed 3 ns quiet time, not for a circuit limit.
     - blocks logic_bench (the listed miss of B5)
     - 4 + 4 segmentation (row B5), settling to 1 % within 10 ns of power-up; the loop bench
       measures that settling and starts its edge counts and closes its loop after it.
     - ``dacmm`` at tt, ss, ff (row B5's figures); ``powerup_settle_ns`` 6.22 / 4.84 / 6.92 ns.
       Loop bench: ``dac_settle_ns`` and ``t_quiet_ns`` at every corner (loop bench, 2026-12-23:
       ``dac_settle_ns`` 6.35 / 5.78 / 5.85 at tt / ss / ff, edge counts from 6.85 / 6.28 / 6.35
       ns). Logic
       bench with the worst seed's table: no listed miss (row B5).
   * - C3
     - The static phase error was the gear shift's residue: at ss the held cycles began about
       1.3 LSB from the settled code; settling took 185.6 ns of the 256 ns run.
     - makes static_phase_error a measure of acquisition
     - The accumulator loaded at the gear shift with the midpoint of its last two reversals; the
       held cycles begin after the DAC mean has settled.
     - ``rtl/luce_accum.sv``; Icarus bench (``tests/rtl/tb_luce_ipath.sv``): the midpoint at both
       rails, reversals one code apart and across the ΔΣ's carry. Loop bench at tt / ss / ff
       (2026-12-23, schematic): DAC mean at the shift / end 120.500 / 120.500, 83.312 / 83.312,
       140.750 / 140.812; held cycles from the first after the shift; settle_ns 73.6 / 76.8 / 76.8;
       static phase error over the settled cycles 2.05 / 3.65 / 1.87 ps (8.86 at ss before).
   * - C4
     - A DAC rail while locked opens the loop to count the neighbour band: lock low 1.43 µs and
       20.6 ns of output phase at tt.
     - lock holding (the product's worst event)
     - Step the band with the loop closed, preset the new band's code from a learned table, let
       F = 2 take up the residue.
     - ``rtl/luce_seq.sv`` (band step while locked, 15-entry learned table), ``luce_lockdet``
       (widened run limit). Icarus: the band and preset on one edge, learning, the limits at their
       edges. Logic bench at tt, ss, ff with the legs at 0, ±1σ, ±3σ: open cycles 0, lock kept,
       largest phase error 491 / 428 / 565 ps for a first-fill step (bound 639 / 653 / 591 ps),
       5.6 / 6.9 / 22.0 ps for a learned one. ``make bandstep`` on transistors at tt: 3.86 ps,
       never outside ± 5 ps (``doc/crossings.md``).
   * - C5
     - At F = 9 the run limit 2^(F+2) + 32 = 2080 cycles held a 35 mV supply step at ss for
       6.7 µs with lock high (up to 824 ps held).
     - lock flag false for microseconds
     - Revised by E1.
     - See E1.
   * - C6
     - A stopped reference is never detected: every flop of the lock detector is clocked by ref.
     - lock flag false at system level
     - A watchdog in fb's domain drops lock and sets ``ref_lost``; the sequencer restarts when
       ref returns.
     - ``rtl/luce_refwd.sv``, STATUS.ref_lost (``doc/registers.md``). Icarus: fb from 0.15× to
       2.9× ref with no false trip, ref stopped after lock with lock low within 20 ns (fb 13.7 %
       slow), restart and ref_lost when ref returns. Logic bench (model): lock low 14.12 / 14.06 /
       14.03 ns after ref's last edge at tt / ss / ff, relock 4.32 / 4.53 / 4.32 µs after it
       returns.
   * - C7
     - The ff parameter file's supply pushing was measured above the supply range; the logic
       bench's supply cases at ff moved the ring by almost nothing, and its rail case applied
       −12.6 V.
     - the supply cases at ff checked nothing
     - Pushing inside the supply range on each side of the corner's supply; each supply case
       asserts the ring's move; the rail case by a frequency offset.
     - Ring bench: ``push_up_mhz_per_mv`` and ``push_dn_mhz_per_mv`` inside 0.665–0.735 V (ff
       downward, ss upward, tt both; figures in ``doc/blocks.md``, ring). The model bench measures
       its parameter files' pushing the same way (+0.976 / +2.327 / −0.198 MHz/mV at tt / ss /
       ff). Logic bench: every supply case asserts the ring's move in LSB; the rail case (s1) is a
       frequency offset.
   * - C8
     - Half of model_peak could not fail (the phase step's peak is the injected step) and
       settling was read in whole reference cycles.
     - model_peak and model_settle judged less than they claimed
     - Compare the loop's response (error from cycle 1 on, the frequency step's peak);
       interpolate settling; a self-test with the pump at 0.4× must fail.
     - Agree bench (2026-12-23, model against schematic): phase step's peak from cycle 1
       1.61 / 0.75 % at tt / ss, frequency step 0.43 / 0.35 %, settling interpolated 3.89 / 7.42 %
       (quantum 0.0032 / 0.0035 ns). Self-test on a recorded tt run: the model with the pump at
       0.4× fails (frequency peak 136.7 %, settling 106.5 %). Every step run now completes at its
       first 2 ps step (the reference's falls kept off ngspice's step grid).
   * - C9
     - The loop bench stopped when fb's edge fell a few picoseconds past its one-period window
       (13.802 ns against 13.8 ns at tt, 125 °C, 0.665 V).
     - the loop bench failed at ordinary operating points
     - The phase run finds the fb edge wherever it falls; a trim run places the windows after it.
     - ``benches/loop.py``; its self-test has a case with the edge at 13.8018 ns
       (``tests/cases/loop/fb_late_wrdata.txt``). Loop bench at tt, 125 °C, 0.665 V: completed with
       the fb edge at 13.803 ns on the previous blocks (spe 5.52 ps), and on the present blocks with
       lock_err 10.59 ps, spe 9.95 ps (``doc/crossings.md``).
   * - C10
     - The pump's up and down current windows were 22 ps apart at ss (upb lagged up by 18.4 ps,
       up's current steered by upb, down's by dn); vprop rippled −4.2 to +4.9 mV a cycle at zero
       phase error.
     - spur margin
     - The pump drives its own steering switches from a cross-coupled NOR pair a side
       (make-before-break by logic; each window set by its switch to vprop); the PFD's
       complements are equal inverters; the reset gate of own devices (30–60 ps).
     - pfd bench with the real pump as load (``signoff sim signoff/luce.toml pfd --corner C``,
       schematic): ``window_skew_ps`` 0.66 / 0.77 / 0.42 at tt / ss / ff (0.51 / 0.57 / 0.68 with
       wire loads doubled), ripple 7.45 / 6.89 / 7.40 mV peak to peak, reset 41.7 / 58.5 / 30.9 ps.
       cp bench driven in the PFD's order. Loop spur: −47.3 / −46.4 / −47.4 dBc at tt / ss / ff
       (loop bench, 2026-12-23; −43.3 / −43.7 / −44.8 before), −42.7 at tt hot and −48.9 at ff with
       R and C +20 %: ref_spur_stretch (−42) met at all five.
   * - C11
     - The StrongARM offset step found no flip at ss with wire loads doubled (pin skew +16.6 ps
       at zero source offset, outside its −15…+25 ps bracket), and one seed's run stopped on a
       singular matrix at tt, 125 °C, 0.665 V.
     - the loop bench gave no figure there
     - fb and fbb from the divider's own toggle flop and output stage, with the PFD's flop on fb;
       the first bracket placed on the measured pin skew; every StrongARM deck starts from
       power-up (the singular matrix was the SR latch's middle point in a DC operating point
       with clk low; the node "…#t" is a BSIM-CMG device's internal drain node).
     - sabb bench (``signoff sim signoff/luce.toml sabb``, schematic): at ss with wire = 2 pin
       skew −1.87 ps at zero source offset, flip 2.61 ps, offset σ 0.286 ps; at tt, 125 °C,
       0.665 V flip 1.58 ps, σ 0.168 ps. The loop bench's offset step at tt hot: 0.50 ps (3σ over 32
       seeds). At ff, 125 °C, 0.665 V the decks' start from 0 V raced in the divider's toggle
       (runts on fb and fbb in the first cycle); qb_ is now held high through the supply's ramp
       (``doc/failures.md``): sabb bench there 1.74 ps aperture + 3σ, loop bench's offset
       step 0.40 ps (3σ); row ``sabb_aperture_ff_hot``.
   * - C12
     - Supply pushing at ss was 5.4 MHz/mV: vbref was vdd/2 (1.8 MHz/mV of it) and the band legs
       sat at their knee (drain 0.129 V at band 15).
     - lock holding under supply drift
     - vbref from a diode carrying twice the core's current, referred to vss (0.32–0.38 V,
       Rref ≤ 125 Ω); the ring's pull-downs slvt, 384 fins, so the legs' drains sit more than 0.2 V
       above vss.
     - Ring bench (``doc/blocks.md``, ring): pushing +0.93 / +0.91 MHz/mV at tt (up / down), +2.29
       at ss, −0.23 at ff (5.4 at ss before); mean leg drain 0.242 V at ss, band 15, DAC 255 (0.239
       V with R and C −20 %). Bias bench:
       vbref and Rref at every corner and crossing.
   * - C13
     - A low-pass at 0.3–1 MHz on the ring's copy of nbias, bypassed during the bias wait, would
       remove most of the bias's noise above the loop's bandwidth.
     - jitter margin
     - Not built: the loop and agree benches close the loop about 10 ns after power-up, long
       before such a filter settles, so the bypass would have to stay closed in every transistor
       run and the filter would go untested there.
     - Model bench jitter terms at every corner: jitter 3.13 / 3.55 / 2.83 ps at tt / ss / ff (terms
       ring 3.08 / 3.47 / 2.79, vprop 0.55 / 0.68 / 0.46, pump 0.42 / 0.50 / 0.35, DAC dither 0.27 /
       0.27 / 0.26 ps; model bench, 2026-12-23, estimates) (``ring_noise`` on
       ``signoff/pending``).

Also found: peaking depends on the reference phase modulation's amplitude (1.17 dB at 0.5 ps,
0.96 at 2 ps, 0.48 at 10 ps, ss); the model bench's bandwidth and peaking "with every noise source
on" are measurement noise; the transistor loop at F = 2 slews 0.25 LSB a cycle. The model bench
now takes peaking as the worst of 0.5, 2 and 10 ps with the amplitude printed, and the noisy
figures are removed: 2.93 dB at tt, N = 14, 0.5 ps, over the limit (``luce:spec:peaking`` on
``signoff/pending``; four attempts in ``doc/failures.md``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - C5's run limit of 544 at F = 9 lets the accumulator travel only 1.06 LSB: a 1 mV supply
       step or a DAC carry drifted through loses lock falsely.
     - serious (false loss of lock)
     - A run past 544 cycles at F = 9 drops the gear to F = 7 and keeps lock; loss by the count
       test or a run past the limit at F = 7.
     - ``luce_lockdet``: at F = 9 a run past 544 steps down to F = 7 (Icarus: 545 + 545 cycles to
       loss). Logic bench at F = 9, every corner, noiseless and two seeds: ±0.5, ±1, ±2 mV and
       carries of 0 and −0.3 LSB at 0.05 LSB/µs lose lock 0 times; 35 mV at ss loses lock after
       1092 / 1089 cycles.
   * - E2
     - C4's preset from a fixed band step is 10–30 LSB off (the step is 137.6–153.5 LSB by band,
       corner and direction; the legs' mismatch adds σ 10–38 LSB).
     - serious (a phase hit at each band step)
     - A 15-entry table of each band pair's step, filled from calibration and learned in
       operation; F = 2's run limit scaled through a band step; lock kept.
     - As C4. The first fill is 123 LSB for every pair (145 before the band legs' resize) (the reach cannot resolve a step: 25–28
       LSB a count), with E_NEW = 96 LSB covering its distance from each pair's step and 3σ of the
       legs at 7 → 8; a step that loses lock still learns after its relock. Logic bench: 552
       checks, 0 failed.
   * - E3
     - C2's 26 fins a LSB holds at 25 °C only: weak-inversion mismatch grows as 1/T (3σ 1.27 LSB
       at −40 °C).
     - serious with E1's case
     - Sized for −40 °C: 256 fins a LSB in weak inversion (σ ≈ (gm/ID)·0.01·√(31/n) LSB, gm/ID
       49.7 /V at −40 °C).
     - dacmm at ff (−40 °C): carry 3σ 0.60 LSB, no seed non-monotonic; the worst seed's table of
       ff in the logic bench at F = 9 (row B5).
   * - E4
     - C1's bias, if it only removed R, would leave ff's top band at about 4.41 GHz and ss's
       band 0 at about 3.30 GHz.
     - blocks range at ff unless budgeted
     - Budget: I(ff, −40 °C) ≥ 1.13× and I(ss, 125 °C) ≤ 1.14× of the previous current at
       nominal R.
     - Bias bench (schematic): 13.03 µA at ff and 7.45 µA at ss against the previous bias's 7.83
       and 10.65 µA at nominal R: 1.66× and 0.70×. Ring bench at tt, ss, ff and the four
       crossings: band 0 at DAC 0 at least 21.7 % under 3.75 GHz and band 15 at DAC 255 at least
       23.3 % over 5.0 GHz (``margin_low_pct``, ``margin_high_pct``; ``doc/blocks.md``, ring).
       The logic bench's band search on those fits: the logic bench on the fits of tt, ss and ff
       made from these blocks: 148 checks, 0 failed (its band-search, reach and cal_fail cases among
       them); no fit was made at the crossings.


Fifth review: the integral path's gain, the band pins, and the records
----------------------------------------------------------------------

Three reviewers with no part in the design read the analog blocks, the logic and model, and the
records. Each finding is kept here with its fix and the test or run that covers it; the figures
are in the documents and logs that the named benches write.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - The DAC's thermometer carries stepped several LSB in the ring while its DC table stepped
       one: iint's ripple at three times the clock reached the DAC's switch network (node c8 and
       units 1–7 through Na8 at code 128) and changed its mean current with the code.
     - blocks peaking; margins of jitter and spur near a carry
     - ``ip/dac.sp``: the switches collect on an inner node io, joined to iint through 80 Ω·rfac
       with 1 pF·cfac from io to vss (the DC drop at full scale at ss inside 10 mV, the RC short
       against the 10 ns power-up); the dump rail's follower senses io.
     - Ring bench at tt, ss and ff, wire loads 1 and 2: every thermometer carry 15 → 16 to
       239 → 240 in the ring at the 5 GHz band (``dac_step_max_lsb``, ``dac_step_min_lsb``, rows
       ``dac_carry_max`` and ``dac_carry_min`` of ``signoff/luce.toml``, 0.5–1.5 LSB), with the
       measurement's own error printed; dacmm at ss after the mend.
   * - H2
     - A band switch's gate driven through any impedance bootstraps on iint's ripple and moved
       the ring about 1 %; the benches tied the pins, so their presets sat away from the ring as
       the logic drives it.
     - margin; every bench's preset
     - ``ip/ring.sp``: each pin drives only a small inverter, and a second inverter sized to its
       switch drives and holds the gate at a rail. Every bench drives the band pins through kit
       inverters (ring, loop, agree, model, band step).
     - Ring bench: ``band_pin_move_pct`` (driven against tied pins at the 5 GHz point; row
       ``band_pin_move``, within ±0.1 %) at tt, ss and ff, wire loads 1 and 2.
   * - H3
     - Peaking depends on where the target lands within an LSB: on a whole code the first-order
       ΔΣ fell idle and the bang-bang gain rose.
     - blocks peaking and bandwidth
     - ``rtl/luce_dsm.sv``: the quantiser is centred on the accumulator's nearest code and
       dithered by a 16-bit LFSR; the error register keeps the undithered error, so the mean code
       is exact and every code lies within one of the nearest code; no dither while the loop is
       held open. (The review's form, a dither before a plain floor, can give a code two above the
       integer part; design failures.)
     - Icarus (``tests/rtl/tb_luce_ipath.sv``): the mean over 2^16 cycles at 0, ¼, ½ and
       1023/1024 of an LSB, the codes' span, both rails, the reload, the held case. Model bench:
       peaking and bandwidth over target positions (H5).
   * - H4
     - The model's DAC axis came from the DC table with iint held, so it could not see a carry
       step in the ring.
     - model optimistic near a carry
     - The model bench runs the ring core at the 5 GHz band at code 0, each thermometer carry
       ±1 code and 255, and the model's DAC axis takes the ring's frequencies at those codes and
       the DC table's shape between them (parameter file format 2).
     - Model bench: ``model_dac_step_max_lsb``, the largest carry the model's axis holds; the
       parameter reader's tests (an axis that misses the ring's frequencies is refused).
   * - H5
     - The peaking row was judged at one accidental target position per corner and ratio.
     - verification
     - The model bench places the target (a ring frequency offset in the model) on a whole
       code, ¼ and ½ LSB above it and at 128.0, at 0.5, 2 and 10 ps, every ratio, and takes the
       worst peaking and the bandwidth of least margin; a run whose held mean lands more than
       0.08 LSB off fails.
     - Model bench at tt, ss and ff (``peaking_db``, ``bw_mhz``, ``bw_min_mhz``, ``bw_max_mhz``
       with where each lies).
   * - H6
     - A clean-clone CI took 48 minutes on 8 cores against the specification's 30.
     - budget of the specification
     - Not built yet: the loop bench's preparation runs and the agree bench's repeated work are
       to be cut, or the specification's two runs built, with the house-style benches.
     - ``.ci/run``'s time on a clean clone, in the README.
   * - H7
     - Records: figures in netlist headers and this table that benches print, pending rows filed
       by kind, bad inputs of the model's command.
     - untrue records; bad input
     - Partly: the ring's header names its figures by the ring bench's figure names. The rest
       comes with the datasheet and the model as a library.
     - The records read again at the next review.
   * - H8
     - The model's integral path was never reset (Verilator starts rst_n at 0), and the
       transistor loop advances the LFSR from reset while the model starts at the load.
     - blocks model_settle
     - Every Verilated reset raises rst_n before lowering it; the LFSR and the error register
       reload to fixed values on the edge that stores the accumulator's preset.
     - Model tests: ``ipath_replays_icarus_from_the_load`` (an Icarus run of ``luce_ipath`` from
       reset, then a load and 4000 fixed decisions, replayed code for code by the Verilated
       logic from its load) and ``verilated_resets_assert``.
   * - H9
     - A gate held by a capacitor alone switched 1.0–1.3 ns after the pin and a multi-bit band
       step landed early; a local inverter alone still moved the ring; the model switched bands
       at once.
     - margin; a phase hit at every multi-bit band step
     - H2's two inverters drive each gate within tens of ps of the pin; the model bench measures
       the band switch on transistors (band bit 3's pin through a kit inverter) as a delay and a
       time constant, and the model's ring leaves the old band that way.
     - ``make bandstep``: tt one-bit 8 → 9 and ss multi-bit 7 → 8 and 8 → 7 with the loop closed
       on transistors, largest phase error printed; model test
       ``band_switch_follows_its_delay_and_tau``.

Sixth review: CI's time, the logic at its edges, and the clock that the serializer sees
--------------------------------------------------------------------------------------

Three reviewers with no part in the design read a clean-clone CI run, the analog blocks and the
closed loop's waveforms, the logic, its constraints and the flow; one more worked the revised plan
against the recorded figures (K13 to K17). Rows marked "Not built yet" stand on
``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - CI did not fit its time: a clean-clone run took 150 minutes and ended with the loop bench
       at tt and the flow bench past their time-outs; every bench ran two ngspice at once beside
       signoff's eight workers.
     - blocks every landing
     - One ngspice at a time in every bench (MODEL_JOBS, LUCE_MODEL_THREADS default to 1; the
       agree bench's two step runs became one); the loop bench in the specification's two runs;
       the agree bench's steps started in lock and cut to the cycles its settling needs; the ring
       bench as a plain deck with shorter runs started near their operating point; the model
       bench without the runs that only the logic bench's parameter files read; the flow with
       padding and fewer M2/M3 tracks in global routing, without its GDS merge, and one table
       read port in ``luce_seq``. Budgets still missed stand on ``signoff/pending``.
     - ``.ci/run`` prints its wall time and the CPU of every process it started; the clean-clone
       run named in the README.
   * - K13
     - The first 180 CPU-minute budget failed on the loop alone: the whole transistor deck
       costs about 5 CPU-s a ns, and the loop bench's preparation ran on it.
     - budget not met as counted
     - The loop bench's settling run has a phase-domain ring and dividers fitted at the corner
       from its own ring runs (fb from the divider's own output latch, no buffer); ten reference
       cycles on transistors from the settled state give power and TIE and show the fb count and
       the correction's sign; presets and trim windows on the cheaper decks; the StrongARM's
       offset over its 32 seeds to first order from one sensitivity run a device, the two most
       extreme seeds run whole as a check.
     - Loop bench at tt, ss, ff and its two crossings; ``make loop`` (the whole transistor lock)
       at tt, ss and ff beside it in ``doc/crossings.md``.
   * - K2
     - The StrongARM decision's path closes by 22 ps at slow in half a reference period, with 50 %
       duty assumed.
     - timing at the slow corner
     - The integral path works out the accumulator's and the delta-sigma's next state for both
       decisions from ref's rising edge; the retimed decision only selects one at the registers.
       The SDC states 50 % and adds uncertainty to the half-cycle paths so that each is timed in
       45 % of the period, for setup and hold (a reference of 45-55 % duty).
     - Flow bench with that SDC (the old RTL under it misses setup on the decision's path, the new
       meets it); Icarus equivalence case in ``tb_luce_ipath`` (the old path, generated from the
       earlier tree by ``tests/rtl/prev_ipath.sh``, beside the new over random decisions with
       carries, code for code).
   * - K3
     - DAC and band bits reach the ring unaligned; a skew t at the 127/128 carry kicks the phase
       by about 0.038·t.
     - unbudgeted jitter
     - Not built yet (``retime``): a bank of kit flip-flops on ref's falling edge (K17).
     - A loop or DAC run with 100 ps of skew before the bank, with and without it.
   * - K4
     - A loss of lock on the cycle of a closed-loop band step is dropped.
     - lock never regained
     - LOCKED acts on the lock detector's lock low before anything else, and a closed-loop band
       step needs lock.
     - Icarus case in ``tb_luce_ctrl``: a count off by three ends on the rail step's cycle (fails
       on the earlier tree, held LOCKED with lock low).
   * - K5
     - A band step learns the wrong size after a two-band move.
     - lock lost at the next band step
     - Any other band move, a failure or a restart clears a pending learn, and a step learns only
       in the band it went to.
     - Icarus case in ``tb_luce_ctrl``: closed step missed, loss, rail, open step two bands on
       (fails on the earlier tree).
   * - K6
     - A failed calibration parks the ring at DAC 255.
     - overclocked downstream logic
     - Every failure parks the ring at band 0, DAC 0; the register map says so.
     - Icarus cases in ``tb_luce_ctrl``, one a failure: a gap between bands, every band too fast,
       too slow, a dead ring, a rail with no band, a rail into a gap, a rail at band 15 (each fails
       on the earlier tree).
   * - K7
     - A ratio write while locked leaves lock high for a cycle at the new ratio.
     - false lock for 3.2 ns
     - Lock falls on the write's own edge; the divider's select takes the new ratio on the edge
       that opens the loop, one edge after the write. Lock is one flop of ref's domain, so it
       cannot pulse as the restart pulse ends.
     - Icarus cases in ``tb_luce_ctrl``: lock and the select 100 ps after a RATIO write; lock's
       rising edges from RATIO, CMD and F_LOCK writes to the relock (each fails on the earlier
       tree).
   * - K8
     - The fb → ref Gray bus is held to ref's period, longer than fb's; fb's period was stated
       from a slower ring than the factorial's fastest.
     - latent mis-count
     - The SDC holds the Gray bus into ref's flops to 1.4 ns of data path plus 100 ps for fb's
       tree skew (1.5 ns); fb to the output ports keeps ref's period (a status level). fb's
       period is stated from the factorial's fastest ring at N = 12; the flow bench reads fb's
       skew on the routed design and counts an overrun as setup slack.
     - Flow bench.
   * - K9
     - The output clock's duty follows the ring's asymmetric edges.
     - data eye at every ratio
     - Not built yet (``duty_out``): a duty-cycle corrector in the buffer.
     - Buffer or ring bench at every corner and crossing, wire loads 1 and 2, with sense-pair
       mismatch seeds (K15).
   * - K10
     - A 5 mV supply step at ss loses lock.
     - lock flag drops on supply noise
     - A run of one sign in lock steps the integral gear down (F = 9 → 7 → 5 → 3 → 2, the first
       step after 96 cycles, then every 33); lock is lost only when a run outlasts F = 2's limit,
       on a lost count or at a rail.
     - Logic bench cases ``k10`` at ±5 and ±10 mV at tt, ss and ff and the row
       ``supply_step_recovery`` (fails on the earlier tree: a loss at ss).
   * - K11
     - The first closed-loop band step presets from a constant and jumps up to 404 ps.
     - phase hit in service
     - Calibration measures the step toward the nearer rail (K14); the far direction is learned
       in service and its first step still presets from the first fill (printed, no row).
     - Logic bench's near cases and the row ``first_band_step``; ``make bandstep`` on the resized
       legs (``bandstep``).
   * - K12
     - The bias block sets most of the ring's noise; the jitter row keeps 6.6 %.
     - margin of a binding row
     - Not built yet (``ring_noise``).
     - Model bench's jitter terms at ss.
   * - K14
     - A first band step measured from reach counts cannot meet its bound.
     - row not achievable as planned
     - At the first gear shift after calibration the sequencer tries the neighbour toward the
       nearer rail closed at F = 2 and takes the difference of the two settled codes; a neighbour
       that cannot reach the target gives the step from the two bands' beat periods against ref,
       open loop at the rail code.
     - Logic bench: ``first_step_near_ps`` (row) and ``first_step_far_ps`` printed; Icarus probe
       cases in ``tb_luce_ctrl`` (both directions, neighbours that cannot reach).
   * - K15
     - The duty-cycle corrector cannot be judged by a settling run at every point.
     - row unjudgeable
     - Not built yet (``duty_out``): its loop opened in the bench.
     - Buffer or ring bench with mismatch seeds.
   * - K16
     - Holding a lower integral gear in lock peaks.
     - peaking in service
     - The lower gears hold only while the run lasts: the run's first reversal stops the
       stepping, the second loads the midpoint of the two reversal values (C3's rule, which needs
       both) and returns F to 9. A first step after 32 cycles peaked over the row at ss, so it
       waits 96.
     - Model bench's peaking at ss on the new logic; ``tb_luce_ctrl`` checks the return to
       F = 9.
   * - K17
     - A retiming bank on ref's rising edge races the logic's launch.
     - hold race
     - Not built yet (``retime``): the bank on ref's falling edge.
     - Flow bench; loop run with the bank.
