// luce_accum: the integral path's bang-bang accumulator, clocked by the reference.
//
// The StrongARM's decision bb (1: fb was high at ref's rising edge, so fb is early and the ring
// fast) moves 30-150 ps after the same rising edge on which this accumulator captures. It is
// therefore retimed on ref's FALLING edge into one flop, and only that flop feeds the adder: the
// adder's inputs are still for half a reference period around every capture edge, so no capture
// can take some bits from the old decision and some from the new (a skewed capture at
// 1000_0000.0000_0000 <-> 0111_1111.1111_1111 could store any code, DAC 255 among them).
//
// The accumulator is 8.8 fixed point in DAC LSB: acc[15:8] is the DAC's integer code and acc[7:0]
// its fraction, which luce_dsm dithers onto the DAC's LSB. Each unheld cycle it steps by
// 2^-F LSB = 2^(8-F) counts, down when bb_q = 1 and up when bb_q = 0, saturating at 0 and
// 0xFFFF (255.996 LSB). F = 2 during acquisition; after four sign reversals of the applied
// decision, F = f_lock (the register's value, 7 by default) and gear is 1. The cycle that
// applies the fourth reversal still steps at F = 2; gear is 1 from the next cycle on.
//
// Priorities at each rising edge: load (acc <= preset, gear <= preset_gear, the reversal count
// restarts) over regear (acc kept, F back to 2, the reversal count restarts: loss of lock) over
// hold (acc, gear and the reversal count frozen) over a step. Loading the gear with the preset
// lets a run start in lock at F = f_lock (design review B2). rst_n is an asynchronous,
// active-low reset to acc = 128.0 (the DAC's mid-code), F = 2, no decision seen.
//
// acc_nxt is the value that the next rising edge stores; luce_ipath feeds it to luce_dsm so
// that the DAC's code follows the accumulator on the same edge, with no extra cycle of delay.

`timescale 1ps/1ps

module luce_accum (
    input  logic        clk,       // ref, 312.5 MHz
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        bb,        // StrongARM decision, valid 150 ps after clk rises
    input  logic        hold,      // 1: freeze acc, gear and the reversal count
    input  logic        load,      // 1: acc <= preset, gear <= preset_gear at the next rising edge
    input  logic [15:0] preset,    // 8.8 value loaded by load
    input  logic        preset_gear, // gear loaded by load (0: F = 2, 1: F = f_lock)
    input  logic        regear,    // 1: F back to 2 at the next rising edge, acc kept
    input  logic [2:0]  f_lock,    // F after the gear shift: step 2^-f_lock LSB
    output logic [15:0] acc,       // 8.8 accumulator
    output logic [15:0] acc_nxt,   // what the next rising edge stores (for luce_dsm)
    output logic        bb_q,      // decision retimed on the falling edge (for lock detection)
    output logic        gear,      // 1 once F = f_lock
    output logic        rail_lo,   // acc at its lower limit, 0
    output logic        rail_hi    // acc at its upper limit, 0xFFFF
);

    localparam logic [2:0]  F_ACQ   = 3'd2;      // acquisition step 2^-2 LSB (design review R2)
    localparam logic [15:0] ACC_MID = 16'h8000;  // 128.0: reset value, DAC mid-code
    localparam int unsigned N_REV   = 4;         // sign reversals before the gear shift

    // ---- retime: one flop on the falling edge, the only path from bb into the adder ----
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bb_q <= 1'b0;
        else        bb_q <= bb;
    end

    // ---- step size and direction ----
    logic [2:0]  f_now;
    logic [15:0] step;      // 2^(8-F) counts = 2^-F LSB
    logic [16:0] sum_up;    // one bit wider to see the overflow
    logic [16:0] sum_dn;    // bit 16 set on underflow

    logic [15:0] acc_up;    // acc + step, saturated at 0xFFFF
    logic [15:0] acc_dn;    // acc - step, saturated at 0

    assign f_now  = gear ? f_lock : F_ACQ;
    assign step   = 16'h0100 >> f_now;
    assign sum_up = {1'b0, acc} + {1'b0, step};
    assign sum_dn = {1'b0, acc} - {1'b0, step};
    assign acc_up = sum_up[16] ? 16'hFFFF : sum_up[15:0];
    assign acc_dn = sum_dn[16] ? 16'h0000 : sum_dn[15:0];

    // ---- sign reversals of the applied decision ----
    logic       seen;       // a decision has been applied since reset or load
    logic       last;       // the last applied decision
    logic [2:0] rev;        // reversals counted, saturating at N_REV
    logic       reversal;

    assign reversal = seen && (bb_q != last);

    always_comb begin
        if (load)       acc_nxt = preset;
        else if (hold)  acc_nxt = acc;
        else if (bb_q)  acc_nxt = acc_dn;
        else            acc_nxt = acc_up;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= ACC_MID;
            seen <= 1'b0;
            last <= 1'b0;
            rev  <= 3'd0;
            gear <= 1'b0;
        end else begin
            acc <= acc_nxt;
            if (load) begin
                seen <= 1'b0;
                last <= 1'b0;
                rev  <= 3'd0;
                gear <= preset_gear;
            end else if (regear) begin
                seen <= 1'b0;
                last <= 1'b0;
                rev  <= 3'd0;
                gear <= 1'b0;
            end else if (!hold) begin
                seen <= 1'b1;
                last <= bb_q;
                if (reversal && rev != 3'(N_REV)) rev <= rev + 3'd1;
                if (reversal && rev == 3'(N_REV - 1)) gear <= 1'b1;
            end
        end
    end

    assign rail_lo = (acc == 16'h0000);
    assign rail_hi = (acc == 16'hFFFF);

endmodule
