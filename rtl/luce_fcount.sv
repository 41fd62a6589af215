// luce_fcount: fb edges counted in fb's own domain, read in ref's over windows of W cycles.
//
// fb side: a binary counter and its Gray code, both flops; the Gray word changes one bit an edge.
// ref side: two-flop synchroniser, Gray to binary, and a window count = difference of two
// samples W edges apart (the synchroniser's latency is the same at both ends, so it cancels).
// free = 1 runs back-to-back windows of N_LOCKWIN for the lock detector.

`timescale 1ps/1ps

module luce_fcount #(
    parameter int CW        = 12,   // counter bits: 256 ref cycles at fb <= 16 x ref
    parameter int N_LOCKWIN = 64    // free-running window, ref cycles
) (
    input  logic        clk,        // ref
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        fb,         // divided clock: its rising edges are counted
    input  logic        start,      // begin a window of win cycles (restarts a running one)
    input  logic [8:0]  win,        // window length, ref cycles (64, 128 or 256)
    input  logic        free,       // 1: successive windows of N_LOCKWIN
    output logic        done,       // one-cycle pulse: count holds a new window
    output logic [15:0] count       // fb edges in the last complete window
);

    // ---- fb domain: reset released on fb's own edge ----
    logic            rfb1, rfb_n;
    logic [CW-1:0]   bin_fb, gray_fb;
    logic [CW-1:0]   bin_inc;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) {rfb_n, rfb1} <= 2'b00;
        else        {rfb_n, rfb1} <= {rfb1, 1'b1};
    end

    assign bin_inc = bin_fb + CW'(1);

    always_ff @(posedge fb or negedge rfb_n) begin
        if (!rfb_n) begin
            bin_fb  <= '0;
            gray_fb <= '0;
        end else begin
            bin_fb  <= bin_inc;
            gray_fb <= bin_inc ^ (bin_inc >> 1);
        end
    end

    // ---- ref domain: synchronise, back to binary ----
    logic [CW-1:0] g1, g2, now;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {g2, g1} <= '0;
        else        {g2, g1} <= {g1, gray_fb};
    end

    always_comb begin
        for (int i = 0; i < CW; i++) now[i] = ^(g2 >> i);
    end

    // ---- windows ----
    logic [CW-1:0] s0;          // sample at the window's start
    logic [8:0]    tmr;         // edges left in the window
    logic          busy, free_d;
    logic          go_free;     // free mode just switched on
    logic [CW-1:0] edges;       // now - s0, modulo 2^CW

    assign edges = now - s0;
    assign go_free = free && !free_d;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s0     <= '0;
            tmr    <= '0;
            busy   <= 1'b0;
            free_d <= 1'b0;
            done   <= 1'b0;
            count  <= '0;
        end else begin
            free_d <= free;
            done   <= 1'b0;
            if (start || go_free) begin
                s0   <= now;
                tmr  <= start ? win - 9'd1 : 9'(N_LOCKWIN - 1);
                busy <= 1'b1;
            end else if (!free && free_d) begin
                busy <= 1'b0;                    // free mode off: drop the open window
            end else if (busy) begin
                if (tmr == 9'd0) begin
                    count <= 16'(edges);
                    done  <= 1'b1;
                    s0    <= now;                // free: the next window starts here
                    tmr   <= 9'(N_LOCKWIN - 1);
                    busy  <= free;
                end else begin
                    tmr <= tmr - 9'd1;
                end
            end
        end
    end

endmodule
