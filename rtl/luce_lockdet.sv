// luce_lockdet: lock and loss of lock from the integral path and the free window count.
//
// Lock, judged at the end of each free window of N_LOCKWIN cycles: the DAC's integer code spanned
// <= 3, at least two bang-bang reversals, no rail, the count was N_LOCKWIN +- 1 (and the current
// run is within the loss limit).
// Loss, while locked: a window count off by >= 3, or a run of one sign longer than 2^(F+2) + 32,
// F being the integral step in use (luce_accum's f_now: 2, f_lock or, in lock, f_fine).
// bb_q is the integral path's falling-edge retime of the StrongARM, never bb itself.

`timescale 1ps/1ps

module luce_lockdet #(
    parameter int N_LOCKWIN = 64,   // window, ref cycles (luce_fcount's free windows)
    parameter int F_MAX     = 10    // the largest F (luce_accum's FB): the run counter's width
) (
    input  logic        clk,        // ref
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        en,         // loop closed
    input  logic [7:0]  code,       // the accumulator's integer part, acc[15:8]
    input  logic        bb_q,       // retimed decision
    input  logic        rail,       // accumulator at 0 or 0xFFFF
    input  logic [3:0]  f,          // the integral step in use, 2^-f LSB (at most F_MAX)
    input  logic        win_done,   // luce_fcount: a free window ended
    input  logic [15:0] win_count,  // its fb count
    output logic        lock,
    output logic        loss        // one-cycle pulse: lock lost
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
    logic [RW-1:0] run_max;     // 2^(F+2) + 32: 48 at F = 2, 544 at F = 7, 2080 at F = 9

    assign run_max = (RW'(4) << f) + RW'(32);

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
        end else begin
            loss <= 1'b0;
            if (!en) begin
                cmin      <= 8'hFF;
                cmax      <= 8'h00;
                nrev      <= 2'd0;
                rail_seen <= 1'b0;
                seen      <= 1'b0;
                run       <= '0;
                lock      <= 1'b0;
            end else begin
                // decisions: reversals and runs
                seen <= 1'b1;
                last <= bb_q;
                if (rev_now)               run <= RW'(1);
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
                if (lock && ((win_done && bad) || run > run_max)) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end else if (!lock && win_done && good) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
