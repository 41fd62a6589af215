Design review of the plan
=========================

The plan (blocks, ports, budgets) was reviewed before design work by reviewers with no part in it,
who had only the requirements and the plan; a second round read the plan and the specification
again. Each finding is kept here: the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. "Not yet built" marks a test that belongs to a part (logic
control, loop model, agreement bench) not built yet; the part is on ``signoff/pending``.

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
     - Not yet built (``luce_lockdet``, model and logic bench with targets 0.1 and 0.5 LSB from a
       code).
   * - R2
     - No single integral step meets both peaking and lock time: F ≥ 6–7 for ≤ 1.5 dB peaking
       makes a 14–28 LSB preset error take 5.7–11.5 µs; F ≤ 2 peaks by about 7 dB.
     - blocks peaking or lock time
     - Gear shift: F = 2 until four bang-bang reversals, then F = 7 (register).
     - Built in ``rtl/luce_accum.sv``; the logic's Icarus bench checks the step at F = 2, 5, 7 and
       the shift after exactly four reversals. Peaking and lock time against F: not yet built
       (model).
   * - R3
     - At F = 7 the DAC's integer code alone holds a sub-LSB frequency error: a ±2.8 ps square wave
       near 1 MHz enters the 16-cycle static phase error, TIE and jitter.
     - blocks static phase error
     - First-order ΔΣ of the accumulator's fraction onto the DAC LSB (``rtl/luce_dsm.sv``).
     - Logic bench: the DAC's mean over 256 cycles equals the accumulator at fractions 0.1, 0.5,
       0.9. Loop bench with the target 0.9 LSB above a code: not yet run; the loop bench prints
       spe_ps and tie_pp_ps from its own preset.
   * - R4
     - The band chosen at DAC mid-code ignores the DAC's reach: at ss the top band reaches 5.0 GHz
       only near code 187; interior picks can hit a rail, restart and loop for ever.
     - blocks lock at ss, ratio 16
     - Count the chosen band at DAC 0 and 255, step to a neighbour while the target lies outside
       the reach (twice at most), cal_fail only if none reaches; a rail while locked steps a band.
     - Not yet built (``luce_seq``, logic bench around the model fitted at ss). The loop bench's
       own preset sweep already chooses the band by its reach at DAC 0 and 255.
   * - R5
     - A one-sided trim moves vprop past the pump's window, and a square-law device's chord is
       about 2.1 times its slope: G = 0.076 in lock, 3.8 MHz.
     - blocks bandwidth
     - Two-sided trim at Icp/2; vbref with Rref ≤ R/10 and no large decoupling.
     - Ring bench prints Kvp at vbref ± 10 mV and the ±0.1 V chord (``kvp_ghz_v``,
       ``chord_ghz_v``); cp bench prints Icp at vbref ± 0.13 V; model bandwidth after trim: not
       yet built.
   * - R6
     - The StrongARM's output moves 30–150 ps after the edge on which the accumulator captures; a
       skewed capture at 128.0 ↔ 127.996 can store any code.
     - blocks lock in the product
     - Decision retimed on ref's falling edge into one flop that alone feeds the adder.
     - Logic bench: StrongARM delay swept 20–200 ps around 128.0, DAC code each cycle, any step
       over one LSB fails, and the adder's result must not move between a rising and the next
       falling edge. Routed timing: not yet built (flow).
   * - R7
     - The loop settles where the StrongARM samples 50/50: aperture (8–12 ps at ss by hand) plus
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
     - Not yet built (logic bench around the model at tt).
   * - R9
     - The CPU budget adds to 187, not 150, CPU-minutes; a 250 ns loop run at 1 ps steps needs
       ≤ 5 µs per device evaluation.
     - blocks the CI time
     - Budgets ring 2, loop 20, model 6, agree 15 CPU-minutes a corner.
     - The loop bench prints ngspice's CPU time, points and iterations of its closed-loop run, and
       the CPU of a 20 ns slice scaled from it (``cpu_s``, ``points``, ``iterations``,
       ``slice20_cpu_s``): 837–938 s for 110 ns, 151–170 s a slice, at the three corners. With its
       preset sweep, phase run and the StrongARM's 32 seeds the bench takes about 23 CPU-minutes a
       corner, over the 20 planned (open, on ``signoff/pending``).
   * - R10
     - The agreement bench's phase step checks little: its peak is the step itself in both runs.
     - costs model agreement
     - Add a +0.1 % reference frequency step; settle the phase step to ± 5 ps.
     - Not yet built (agree bench).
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
     - Not yet built (``luce_seq``, ``luce_lockdet``; the case joins the logic bench).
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
