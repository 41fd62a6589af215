// luce_accum: the integral path's bang-bang accumulator, clocked by the reference.
//
// The StrongARM's decision bb (1: fb was high at ref's rising edge, so fb is early and the ring
// fast) moves 30-150 ps after the same rising edge on which this accumulator captures. It is
// therefore retimed on ref's FALLING edge into one flop, and only that flop feeds the adder: the
// adder's inputs are still for half a reference period around every capture edge, so no capture
// can take some bits from the old decision and some from the new (a skewed capture at
// 1000_0000.0000_0000 <-> 0111_1111.1111_1111 could store any code, DAC 255 among them).
//
// The accumulator is 8.FB fixed point in DAC LSB (FB = 10 fraction bits): its integer part is the
// DAC's code and its fraction is what luce_dsm dithers onto the DAC's LSB. Each unheld cycle it
// steps by 2^-F LSB = 2^(FB-F) counts, down when bb_q = 1 and up when bb_q = 0, saturating at 0
// and 255.996 LSB (0xFFFF in the 8.8 view, lower bits 0). Three gears:
//   F = 2       acquisition, from a load or a regear;
//   F = f_lock  after four sign reversals of the applied decision (the register's f, 7 by
//               default); gear is 1 from the cycle after the one that applies the fourth reversal;
//               that cycle loads the accumulator with the midpoint of the values at which the
//               last two reversals came (a peak and a trough of F = 2's limit cycle), so F = 7
//               starts at the settled code instead of walking off F = 2's residue at 1/128 LSB a
//               cycle (design review C3);
//   F = f_fine  while `fine` is 1 (the lock flag; the register's fine, 9 by default; 0 keeps
//               F = f_lock, a value above FB acts as FB).
// The step after the gear shift must be coarse enough to take up the preset's residue quickly
// (lock time) and the step in lock fine enough for the loop's damping (jitter-transfer peaking):
// one step cannot do both (Luce control logic, section Gears).
//
// Priorities at each rising edge: load (acc <= preset, gear <= preset_gear, the reversal count
// restarts) over regear (acc kept, F back to 2, the reversal count restarts: loss of lock) over
// hold (acc, gear and the reversal count frozen) over a step. Loading the gear with the preset
// lets a run start in lock at F = f_lock (design review B2). rst_n is an asynchronous,
// active-low reset to acc = 128.0 (the DAC's mid-code), F = 2, no decision seen.
//
// acc is the accumulator's top 16 bits (8.8: status, lock detection, the preset's format);
// acc_nxt is the whole value that the next rising edge stores, which luce_ipath feeds to luce_dsm
// so that the DAC's code follows the accumulator on the same edge, with no extra cycle of delay.

`timescale 1ps/1ps

module luce_accum #(
    parameter int FB = 10              // fraction bits, 9..15: the finest step is 2^-FB LSB
) (
    input  logic          clk,         // ref, 312.5 MHz
    input  logic          rst_n,       // asynchronous reset, active low
    input  logic          bb,          // StrongARM decision, valid 150 ps after clk rises
    input  logic          hold,        // 1: freeze acc, gear and the reversal count
    input  logic          load,        // 1: acc <= preset, gear <= preset_gear at the next edge
    input  logic [15:0]   preset,      // 8.8 value loaded by load (lower fraction bits 0)
    input  logic          preset_gear, // gear loaded by load (0: F = 2, 1: F = f_lock)
    input  logic          regear,      // 1: F back to 2 at the next rising edge, acc kept
    input  logic [2:0]    f_lock,      // F after the gear shift: step 2^-f_lock LSB
    input  logic          fine,        // 1 (locked): F = f_fine while the gear is shifted
    input  logic [3:0]    f_fine,      // F in lock (0: stay at f_lock)
    output logic [15:0]   acc,         // 8.8: the accumulator's top 16 bits
    output logic [FB+7:0] acc_nxt,     // 8.FB: what the next rising edge stores (for luce_dsm)
    output logic [3:0]    f_now,       // F in use (lock detection's run limit)
    output logic          bb_q,        // decision retimed on the falling edge (for lock detection)
    output logic          gear,        // 1 once F = f_lock (or f_fine)
    output logic          rail_lo,     // accumulator at its lower limit, 0
    output logic          rail_hi      // accumulator at its upper limit, 255.996
);

    localparam int W = FB + 8;
    localparam logic [3:0]   F_ACQ   = 4'd2;               // acquisition (design review R2)
    localparam logic [3:0]   F_MAX   = 4'(FB);
    localparam logic [W-1:0] ACC_MID = W'(1) << (W - 1);   // 128.0: reset value, DAC mid-code
    localparam logic [W-1:0] ACC_TOP = {16'hFFFF, (FB - 8)'(0)};   // 255.996, as in 8.8
    localparam int unsigned  N_REV   = 4;                  // sign reversals before the gear shift

    logic [W-1:0] a;        // the accumulator, 8.FB

    // ---- retime: one flop on the falling edge, the only path from bb into the adder ----
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bb_q <= 1'b0;
        else        bb_q <= bb;
    end

    // ---- step size and direction ----
    logic [W-1:0] step;     // 2^(FB-F) counts = 2^-F LSB
    logic [W:0]   sum_up;   // one bit wider: never wraps
    logic [W:0]   sum_dn;   // top bit set on underflow
    logic [W-1:0] acc_up;   // a + step, saturated at ACC_TOP
    logic [W-1:0] acc_dn;   // a - step, saturated at 0

    assign f_now  = !gear                     ? F_ACQ
                  : (!fine || f_fine == 4'd0) ? {1'b0, f_lock}
                  : (f_fine > F_MAX)          ? F_MAX : f_fine;
    assign step   = (W'(1) << FB) >> f_now;
    assign sum_up = {1'b0, a} + {1'b0, step};
    assign sum_dn = {1'b0, a} - {1'b0, step};
    assign acc_up = (sum_up > {1'b0, ACC_TOP}) ? ACC_TOP : sum_up[W-1:0];
    assign acc_dn = sum_dn[W] ? '0 : sum_dn[W-1:0];

    // ---- sign reversals of the applied decision ----
    logic       seen;       // a decision has been applied since reset or load
    logic       last;       // the last applied decision
    logic [2:0] rev;        // reversals counted, saturating at N_REV
    logic       reversal;

    logic [W-1:0] r_last;   // the accumulator at the last reversal (before its step)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [W:0]   r_sum;    // a + r_last, one bit wider: never wraps (bit 0 is halved away)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [W-1:0] r_mid;    // (a + r_last) / 2, rounded down
    logic         shift;    // this cycle applies the fourth reversal: gear shift, midpoint load

    assign reversal = seen && (bb_q != last);
    assign shift    = !load && !regear && !hold && !gear && reversal && rev == 3'(N_REV - 1);
    assign r_sum    = {1'b0, a} + {1'b0, r_last};
    assign r_mid    = r_sum[W:1];

    always_comb begin
        if (load)       acc_nxt = {preset, (FB - 8)'(0)};
        else if (hold)  acc_nxt = a;
        else if (shift) acc_nxt = r_mid;          // midpoint of the last two reversals
        else if (bb_q)  acc_nxt = acc_dn;
        else            acc_nxt = acc_up;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a      <= ACC_MID;
            r_last <= ACC_MID;
            seen <= 1'b0;
            last <= 1'b0;
            rev  <= 3'd0;
            gear <= 1'b0;
        end else begin
            a <= acc_nxt;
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
                if (reversal) r_last <= a;
                if (reversal && rev != 3'(N_REV)) rev <= rev + 3'd1;
                if (shift) gear <= 1'b1;
            end
        end
    end

    assign acc     = a[W-1 -: 16];
    assign rail_lo = (a == '0);
    assign rail_hi = (a == ACC_TOP);

endmodule
