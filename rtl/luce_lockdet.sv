// luce_lockdet: lock and loss of lock from the integral path and the free window count.
//
// Lock, judged at the end of each free window of N_LOCKWIN cycles: the DAC's integer code spanned
// <= 3, at least two bang-bang reversals, no rail, the count was N_LOCKWIN +- 1 (and the current
// run is within the loss limit).
// Loss, while locked: a window count off by >= 3 (a lost count), a rail within a window (no lock
// is declared over it; the sequencer steps the band there), or a run of one sign that the
// integral path's lowest gear cannot follow: longer than 2^(F+2) + 32 cycles at that gear, a
// travel of about 4 LSB more at any F (design review C5, E1, K10, K16):
//   in lock at F = f_fine (lock and not coarse) a run of one sign is a phase offset that the
//   integral path is still taking up, not a loss: a run past R_FIRST cycles at F = f_fine, then
//   each further R_DOWN, pulses gdown, which steps luce_accum's ladder down by two (F = 9 -> 7 ->
//   5 -> 3 -> 2 with the defaults), and restarts the run; the ladder returns to F = f_fine when the
//   run ends (luce_accum). Only at the ladder's bottom (g_low) does a run past 2^(F+2) + 32 lose
//   lock (48 cycles at F = 2, 12 LSB). R_FIRST = 96: the reference's phase modulated by 10 ps
//   makes runs of one sign of half its period, and a first step at 64 raised the jitter
//   transfer's peaking at ss from 1.18 to 1.49 dB (at 32: 1.85 dB; luce_model bench, model), at 96
//   it left it at 1.18; the longest run in lock without modulation is 25 (logic bench). R_DOWN =
//   32 then reaches F = 3 in about 160 cycles, so a ±5 mV supply step at ss (8 LSB) is back within
//   5 ps in about 0.7 us (logic bench, cases k10);
//   with coarse (a band step, F = f_lock) the limit is 2^(f_lock+2) + 32 and a run past it loses
//   lock. coarse clears at the next good window (F = f_fine again), on a loss and while the loop
//   is open;
//   through a band step with the loop closed (bstep: the sequencer loads the new band's preset
//   at F = 2 and holds wide until the gear shifts) the limit is 4 E + 32, E being the largest
//   error expected of the preset: E_NEW LSB for a step that the sequencer has not learned yet,
//   E_LEARNED for a learned one (F = 2 moves 1/4 LSB a cycle). E_NEW = 96 covers the first
//   fill's distance from each pair's nominal step (up to 16 LSB over bands, corners and
//   directions) and 3 sigma of the band legs' mismatch at the 7 -> 8 step (78 LSB at ff; logic
//   bench's model of the legs). bstep restarts the run and sets
//   coarse, so the loop comes back through F = f_lock.
// settled pulses at the end of each good window while locked (the sequencer learns a band step's
// size from the accumulator there). bb_q is the integral path's falling-edge retime of the
// StrongARM, never bb itself.

`timescale 1ps/1ps

module luce_lockdet #(
    parameter int N_LOCKWIN = 64,   // window, ref cycles (luce_fcount's free windows)
    parameter int F_MAX     = 10,   // the largest F (luce_accum's FB): the run counter's width
    parameter int E_NEW     = 96,   // LSB: the largest error of a band step's first preset
    parameter int E_LEARNED = 16,   // LSB: the largest error of a learned band step's preset
    parameter int R_FIRST   = 96,   // cycles: a run in lock at F = f_fine that steps the gear down
    parameter int R_DOWN    = 32    // cycles: a run that steps it further down
) (
    input  logic        clk,        // ref
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        en,         // loop closed
    input  logic [7:0]  code,       // the accumulator's integer part, acc[15:8]
    input  logic        bb_q,       // retimed decision
    input  logic        rail,       // accumulator at 0 or 0xFFFF
    input  logic [3:0]  f,          // the integral step in use, 2^-f LSB (at most F_MAX)
    input  logic        g_low,      // luce_accum: no lower gear, a long run is a loss
    input  logic        g_top,      // luce_accum: no step down taken (F = f_fine)
    input  logic        bstep,      // one-cycle pulse: a band step's preset loads at the next edge
    input  logic        wide,       // a band step's F = 2 is running (until the gear shifts)
    input  logic        learned,    // that band step's size was learned
    input  logic        win_done,   // luce_fcount: a free window ended
    input  logic [15:0] win_count,  // its fb count
    output logic        lock,
    output logic        loss,       // one-cycle pulse: lock lost
    output logic        coarse,     // 1: F = f_lock after a band step
    output logic        gdown,      // one-cycle pulse: a long run in lock, step the gear down
    output logic        settled     // one-cycle pulse: a good window ended while locked
);

    localparam logic [15:0] N_W = 16'(N_LOCKWIN);

    // ---- window statistics ----
    logic [7:0] cmin, cmax;
    logic [1:0] nrev;           // reversals, saturating at 2
    logic       rail_seen, seen, last;
    logic       rev_now;

    assign rev_now = seen && (bb_q != last);

    // ---- run of one sign ----
    localparam int RW = F_MAX + 3;  // holds 2^(F_MAX+2) + 32 and one more
    logic [RW-1:0] run;         // cycles of the same sign, saturating
    logic [RW-1:0] run_max;     // the limit of the run in progress
    logic          ladder;      // in lock at F = f_fine above the ladder's bottom: a long run steps down

    localparam logic [RW-1:0] RUN_NEW     = RW'(4 * E_NEW + 32);       // 416 at E = 96
    localparam logic [RW-1:0] RUN_LEARNED = RW'(4 * E_LEARNED + 32);   // 96 at E = 16
    localparam logic [RW-1:0] RUN_FIRST   = RW'(R_FIRST);
    localparam logic [RW-1:0] RUN_DOWN    = RW'(R_DOWN);

    assign ladder  = lock && !coarse && !wide && !g_low;
    assign run_max = wide    ? (learned ? RUN_LEARNED : RUN_NEW)
                   : ladder  ? (g_top ? RUN_FIRST : RUN_DOWN)
                   : (RW'(4) << f) + RW'(32);

    // ---- window verdicts ----
    logic [15:0] err;           // |count - N_LOCKWIN|
    logic        good, bad;

    assign err  = (win_count > N_W) ? win_count - N_W : N_W - win_count;
    assign good = (cmax - cmin <= 8'd3) && (nrev == 2'd2) && !rail_seen && (err <= 16'd1)
               && (run <= run_max);                     // never declared while a loss holds
    assign bad  = (err >= 16'd3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmin      <= 8'hFF;
            cmax      <= 8'h00;
            nrev      <= 2'd0;
            rail_seen <= 1'b0;
            seen      <= 1'b0;
            last      <= 1'b0;
            run       <= '0;
            lock      <= 1'b0;
            loss      <= 1'b0;
            coarse    <= 1'b0;
            gdown     <= 1'b0;
            settled   <= 1'b0;
        end else begin
            loss    <= 1'b0;
            gdown   <= 1'b0;
            settled <= 1'b0;
            if (!en) begin
                cmin      <= 8'hFF;
                cmax      <= 8'h00;
                nrev      <= 2'd0;
                rail_seen <= 1'b0;
                seen      <= 1'b0;
                run       <= '0;
                lock      <= 1'b0;
                coarse    <= 1'b0;
            end else begin
                // decisions: reversals and runs
                seen <= 1'b1;
                last <= bb_q;
                if (rev_now || bstep)      run <= RW'(1);
                else if (run != '1)        run <= run + RW'(1);
                // statistics: a new window starts with this cycle's sample
                if (win_done) begin
                    cmin      <= code;
                    cmax      <= code;
                    nrev      <= {1'b0, rev_now};
                    rail_seen <= rail;
                end else begin
                    if (code < cmin) cmin <= code;
                    if (code > cmax) cmax <= code;
                    if (rev_now && nrev != 2'd2) nrev <= nrev + 2'd1;
                    if (rail) rail_seen <= 1'b1;
                end
                // verdicts
                // the cycle of bstep starts a new run under the step's limit: no run verdict
                if (lock && ((win_done && bad) || (run > run_max && !bstep && !ladder))) begin
                    lock   <= 1'b0;
                    loss   <= 1'b1;
                    coarse <= 1'b0;
                end else if (lock && bstep) begin
                    coarse <= 1'b1;
                end else if (lock && run > run_max) begin      // the ladder: step the gear down
                    gdown  <= 1'b1;
                    run    <= RW'(1);
                end else if (win_done && good) begin
                    lock    <= 1'b1;
                    coarse  <= 1'b0;
                    settled <= lock;
                end
            end
        end
    end

endmodule
