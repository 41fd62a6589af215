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
//               F = f_lock, a value above FB acts as FB), stepped down while a run lasts:
// The step after the gear shift must be coarse enough to take up the preset's residue quickly
// (lock time) and the step in lock fine enough for the loop's damping (jitter-transfer peaking):
// one step cannot do both (Luce control logic, section Gears).
//
// The ladder in lock (design review K10, K16). A supply step moves the ring by several LSB at
// once; the proportional path holds the offset as a phase error and the decision keeps one sign
// until the accumulator has taken the step up, which F = 9 (1/512 LSB a cycle) does in thousands of
// cycles. So while `fine` is 1 each gdown pulse (luce_lockdet: a run of one sign past 96 cycles,
// then each 32 more) steps F down by two, F = f_fine -> f_fine - 2 -> ... -> F_LOW, and the run goes on at the
// faster slew. Holding a lower gear in lock would peak the jitter transfer (zeta 2.38, 1.19, 0.59
// at F = 9, 7, 5), so the ladder lasts only while the run does: the first reversal after a step
// down ends the slewing (the accumulator now lies past the settled code by the loop's lag), the
// accumulator turns back at the same gear, and the second reversal loads the midpoint of the two
// reversal values (C3's rule: a peak and a trough of that gear's limit cycle) and returns F to
// f_fine. A gdown after the first reversal (the run goes on: that reversal was noise) steps down
// again and waits for a new first reversal. g_low is 1 at the ladder's bottom (F <= F_LOW, or no
// ladder: not fine), where a long run is a loss (luce_lockdet). load, regear, hold and fine = 0
// clear the ladder.
//
// Two candidates (design review K2): the decision bb_q moves at ref's falling edge, half a period
// before the rising edge that applies it. Everything that it steers is worked out from the rising
// edge's state for both of its values (acc_nxt0 for 0, acc_nxt1 for 1), and luce_dsm works out a
// code for each; bb_q only selects, at the registers' inputs, so the half-cycle path is a
// multiplexer and the adders have a whole period, at any reference duty.
//
// Priorities at each rising edge: load (acc <= preset, gear <= preset_gear, the reversal count
// restarts) over regear (acc kept, F back to 2, the reversal count restarts: loss of lock) over
// hold (acc, gear and the reversal count frozen) over a step. Loading the gear with the preset
// lets a run start in lock at F = f_lock (design review B2). rst_n is an asynchronous,
// active-low reset to acc = 128.0 (the DAC's mid-code), F = 2, no decision seen.
//
// acc is the accumulator's top 16 bits (8.8: status, lock detection, the preset's format);
// acc_nxt0 and acc_nxt1 are the whole values that the next rising edge stores for each decision,
// which luce_ipath feeds to luce_dsm so that the DAC's code follows the accumulator on the same
// edge, with no extra cycle of delay.

`timescale 1ps/1ps

module luce_accum #(
    parameter int FB    = 10,          // fraction bits, 9..15: the finest step is 2^-FB LSB
    parameter int F_LOW = 2            // the ladder's lowest gear in lock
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
    input  logic          gdown,       // one-cycle pulse: a long run in lock, step the ladder down
    output logic [FB+7:0] acc_nxt0,    // 8.FB: what the next rising edge stores if bb_q = 0
    output logic [FB+7:0] acc_nxt1,    // the same if bb_q = 1
    output logic [15:0]   acc,         // 8.8: the accumulator's top 16 bits
    output logic [3:0]    f_now,       // F in use (lock detection's run limit)
    output logic          g_low,       // 1: no lower gear (the ladder's bottom, or not fine)
    output logic          g_top,       // 1: no step down taken (dn = 0)
    output logic          bb_q,        // decision retimed on the falling edge (for lock detection)
    output logic          gear,        // 1 once F = f_lock (or f_fine)
    output logic          rail_lo,     // accumulator at its lower limit, 0
    output logic          rail_hi      // accumulator at its upper limit, 255.996
);

    localparam int W = FB + 8;
    localparam logic [3:0]   F_ACQ   = 4'd2;               // acquisition (design review R2)
    localparam logic [3:0]   F_MAX   = 4'(FB);
    localparam logic [3:0]   F_BOT   = 4'(F_LOW);
    localparam logic [W-1:0] ACC_MID = W'(1) << (W - 1);   // 128.0: reset value, DAC mid-code
    localparam logic [W-1:0] ACC_TOP = {16'hFFFF, (FB - 8)'(0)};   // 255.996, as in 8.8
    localparam int unsigned  N_REV   = 4;                  // sign reversals before the gear shift

    logic [W-1:0] a;        // the accumulator, 8.FB

    // ---- retime: one flop on the falling edge; it only selects between worked-out next states ----
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bb_q <= 1'b0;
        else        bb_q <= bb;
    end

    // ---- gears: F = 2, f_lock, or the ladder from f_fine ----
    logic [2:0] dn;         // ladder steps taken in this run (F = f_fine - 2 dn, at least F_LOW)
    logic       ret;        // the run's first reversal came: the second loads the midpoint
    logic [3:0] f_top;      // F in lock with no step down
    logic [4:0] f_lad;      // f_top - 2 dn, may go under F_LOW
    logic [3:0] f_fin;      // the ladder's F

    assign f_top = (f_fine == 4'd0) ? {1'b0, f_lock} : (f_fine > F_MAX) ? F_MAX : f_fine;
    assign f_lad = {1'b0, f_top} - {1'b0, dn, 1'b0};
    assign f_fin = (f_top <= F_BOT) ? f_top : (f_lad[4] || f_lad[3:0] < F_BOT) ? F_BOT : f_lad[3:0];
    assign f_now = !gear ? F_ACQ : !fine ? {1'b0, f_lock} : f_fin;
    assign g_low = !gear || !fine || f_fin <= F_BOT;
    assign g_top = (dn == 3'd0);

    // ---- step size, both directions ----
    logic [W-1:0] step;     // 2^(FB-F) counts = 2^-F LSB
    logic [W:0]   sum_up;   // one bit wider: never wraps
    logic [W:0]   sum_dn;   // top bit set on underflow
    logic [W-1:0] acc_up;   // a + step, saturated at ACC_TOP
    logic [W-1:0] acc_dn;   // a - step, saturated at 0

    assign step   = (W'(1) << FB) >> f_now;
    assign sum_up = {1'b0, a} + {1'b0, step};
    assign sum_dn = {1'b0, a} - {1'b0, step};
    assign acc_up = (sum_up > {1'b0, ACC_TOP}) ? ACC_TOP : sum_up[W-1:0];
    assign acc_dn = sum_dn[W] ? '0 : sum_dn[W-1:0];

    // ---- sign reversals: for each candidate decision b, a reversal is b != last ----
    logic       seen;       // a decision has been applied since reset or load
    logic       last;       // the last applied decision
    logic [2:0] rev;        // reversals counted, saturating at N_REV
    logic       reversal;   // the applied decision (bb_q) reverses

    logic [W-1:0] r_last;   // the accumulator at the last reversal (before its step)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [W:0]   r_sum;    // a + r_last, one bit wider: never wraps (bit 0 is halved away)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [W-1:0] r_mid;    // (a + r_last) / 2, rounded down
    logic         free;     // this edge steps (no load, regear or hold)
    logic         mid_on;   // a reversal this edge loads the midpoint: the fourth (gear shift) or
                            // the ladder's second
    logic         shift;    // this edge applies the fourth reversal: gear shift, midpoint load
    logic         back;     // this edge applies the ladder's second reversal: midpoint, F = f_fine

    assign free     = !load && !regear && !hold;
    assign mid_on   = free && seen && ((!gear && rev == 3'(N_REV - 1)) || (gear && fine && ret));
    assign reversal = seen && (bb_q != last);
    assign shift    = mid_on && !gear && reversal;
    assign back     = mid_on && gear && reversal;
    assign r_sum    = {1'b0, a} + {1'b0, r_last};
    assign r_mid    = r_sum[W:1];

    // the next value for each decision: a reversal (b != last) under mid_on loads the midpoint
    always_comb begin
        if (load) begin
            acc_nxt0 = {preset, (FB - 8)'(0)};
            acc_nxt1 = acc_nxt0;
        end else if (hold) begin
            acc_nxt0 = a;
            acc_nxt1 = a;
        end else begin
            acc_nxt0 = (mid_on && last)  ? r_mid : acc_up;
            acc_nxt1 = (mid_on && !last) ? r_mid : acc_dn;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a      <= ACC_MID;
            r_last <= ACC_MID;
            seen <= 1'b0;
            last <= 1'b0;
            rev  <= 3'd0;
            gear <= 1'b0;
            dn   <= 3'd0;
            ret  <= 1'b0;
        end else begin
            a <= bb_q ? acc_nxt1 : acc_nxt0;
            if (load) begin
                seen <= 1'b0;
                last <= 1'b0;
                rev  <= 3'd0;
                gear <= preset_gear;
                dn   <= 3'd0;
                ret  <= 1'b0;
            end else if (regear) begin
                seen <= 1'b0;
                last <= 1'b0;
                rev  <= 3'd0;
                gear <= 1'b0;
                dn   <= 3'd0;
                ret  <= 1'b0;
            end else if (!hold) begin
                seen <= 1'b1;
                last <= bb_q;
                if (reversal) r_last <= a;
                if (reversal && rev != 3'(N_REV)) rev <= rev + 3'd1;
                if (shift) gear <= 1'b1;
                // the ladder
                if (!gear || !fine || back) begin
                    dn  <= 3'd0;
                    ret <= 1'b0;
                end else if (gdown && !g_low) begin
                    dn  <= dn + 3'd1;
                    ret <= reversal;
                end else if (reversal && dn != 3'd0) begin
                    ret <= 1'b1;
                end
            end else if (!fine) begin
                dn  <= 3'd0;
                ret <= 1'b0;
            end
        end
    end

    assign acc     = a[W-1 -: 16];
    assign rail_lo = (a == '0);
    assign rail_hi = (a == ACC_TOP);

endmodule
