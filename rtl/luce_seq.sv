// luce_seq: calibration and lock sequencer, clocked by ref (states in doc/registers.md).
//
// bias settle -> band search at DAC 128 -> reach at DAC 0 and 255 (neighbour steps, twice at
// most, one way) -> preset by interpolation -> two-sided trim at +-Icp/2 at the preset ->
// loop closed at F = 2 -> lock. Loss regears; no lock within N_RELOCK recalibrates; a rail for
// 64 cycles while closed and not locked steps the band toward it and measures its reach with the
// loop open. The reference watchdog's ref_back restarts calibration like a register write.
// Every output to the analog blocks is a flop.
//
// Band step with the loop closed (design review C4, E2): while locked, a rail held for N_RAIL_LK
// cycles steps the band one toward it without opening the loop or dropping lock. On one edge the
// sequencer raises load with the new band's preset and, on the next, the band output moves as the
// integral path loads the preset, so the band bits and the DAC's code change on the same
// reference edge. The preset keeps the frequency: acc - step[b] going up from band b, acc +
// step[b - 1] going down, step[p] being the size in LSB of the step between bands p and p + 1
// (a 15-entry table, 8.8). The loop resumes at F = 2 with the lock detector's run limit widened
// for the preset's largest error (wide, learned: luce_lockdet) until the gear shifts, then comes
// back through F = f_lock. At the first good lock window after the step the table learns the
// pair's step as the accumulator before the step minus its settled value (plus for a step down),
// taken when it lies within STEP_MIN..STEP_MAX LSB; a step whose preset was too far off to keep
// lock still learns, at the first good window after the relock in the new band (which needs no
// calibration), so the pair's next step uses the learned size; only a step into the band that the
// pair's step went to learns (any other band move, a failure or a restart clears a pending learn:
// design review K5).
//
// The first step's size (design review K11, K14): the reach's counts resolve 25-28 LSB a count at
// W_REACH = 128 and cannot measure a step, so calibration reads it from the accumulator itself.
// When the loop first shifts its gear in band b (F = 2's midpoint load: the settled code c_b), the
// sequencer probes the neighbour toward the nearer rail (b + 1 when c_b >= 128, else b - 1) with
// the loop closed and the lock detector off: preset c_b -+ STEP_0, F = 2, until that band's gear
// shift gives its settled code c_n; the pair's entry is then |c_b - c_n|, marked measured, and
// the loop goes back to band b at c_b and on to lock. A neighbour that cannot reach the target
// (its accumulator rails: the step s is larger than c_b, or than 255.996 - c_b going down; call
// that distance c) cannot settle there. Its excess d = s - c is then timed with the loop open:
// the neighbour at its rail code (DAC 0 going up, 255 going down) runs d LSB off the target, the
// calibrated band at the same code c LSB off the other way, and each beats against ref with a
// period of 1/(LSB share x LSB) cycles, which the StrongARM's retimed decision shows as one rise a
// beat (a rise: a 1 after four 0s). So d = c x (4 beats of the calibrated band) / (4 x one beat of
// the neighbour), on the sequencer's divider, and the entry is c + d, not marked measured (the
// lock detector keeps the first fill's run limit for it). A neighbour beat that does not end
// within 2 x SLIP_CAP cycles of the settle (d under about 10 LSB) is taken as twice its last half
// beat (a rise to a fall or a fall to a rise: fb's duty is 50 % at N = 12 and 16, 3/7 or 4/7 at
// 14); with no half beat either it is only bounded from below, by the cycles since its first rise
// (2 x SLIP_CAP without one), and d is taken as half the bound that this gives. The far direction's entries keep STEP_0,
// the middle of the steps that the ring's tables give over bands, corners and directions
// (103-143 LSB at tt, ss and ff: ring bench, schematic), and are learned in service.
//
// Edges (design review K4, K6): a loss of lock while locked is acted on before anything else (the
// state leaves LOCKED whenever the lock detector's lock is low), and a closed-loop band step needs
// lock; every failure parks the ring at band 0, DAC 0 (its slowest code), the loop open.

`timescale 1ps/1ps

module luce_seq #(
    parameter int W_SEARCH = 64,    // band search window, ref cycles
    parameter int W_REACH  = 128,   // reach window (<= 255: 24-bit dividend)
    parameter int W_TRIM   = 256,   // each trim window
    parameter int N_SETTLE = 16,    // settle before each window
    parameter int N_BIAS   = 32,    // bias settle after reset
    parameter int N_RELOCK = 1024,  // cycles allowed for (re)lock
    parameter int N_RAIL_LK = 16,   // cycles at a rail while locked before a band step
    parameter int N_PROBE  = 512,   // the first step's probe gives up after this many cycles
    parameter int SLIP_CAP = 192,   // the longest beat timed (cycles): each wait and each beat
    parameter logic [15:0] STEP_0   = 16'h7B00,   // 123.0 LSB: the table's first fill
    parameter logic [15:0] STEP_MIN = 16'h2000,   // 32.0 LSB: a learned step below is not kept
    parameter logic [15:0] STEP_MAX = 16'hF800    // 248.0 LSB: nor above (the steps lie within
                                                  // 123 +- 20 LSB and the legs' mismatch)
) (
    input  logic        clk,         // ref
    input  logic        rst_n,       // asynchronous reset, active low
    // registers
    input  logic        restart,     // accepted write to 0x0..0x5
    input  logic        ref_back,    // the reference watchdog: ref runs again after a stop
    input  logic        band_ovr_en,
    input  logic [3:0]  band_ovr,
    input  logic        trim_ovr_en,
    input  logic [3:0]  trim_ovr,
    input  logic        dac_ovr_en,
    input  logic [7:0]  dac_ovr,
    // fb counter
    output logic        cnt_start,   // begin a window
    output logic [8:0]  cnt_win,     // its length
    output logic        closed,      // loop closed: free windows, lock detection
    input  logic        cnt_done,
    input  logic [15:0] cnt,
    // lock detector
    input  logic        lock,
    input  logic        loss,
    input  logic        settled,     // a good lock window ended while locked
    output logic        bstep,       // one-cycle pulse: a band step's preset loads at the next edge
    output logic        bs_wide,     // a band step's F = 2 runs (until the gear shifts)
    output logic        bs_learned,  // that step's size was learned
    // integral path
    input  logic        rail_lo,
    input  logic        rail_hi,
    input  logic        gear,        // the integral path's gear has shifted
    input  logic        bb_q,        // the retimed StrongARM decision (the probe's beat timing)
    input  logic [15:0] acc,         // the accumulator, 8.8
    output logic        hold,
    output logic        load,
    output logic [15:0] preset,
    output logic        regear,
    // analog controls
    output logic        bias_en,
    output logic        open,
    output logic        fup,
    output logic        fdn,
    output logic        half,
    output logic [3:0]  trim,
    output logic [3:0]  band,
    // status
    output logic        cal_fail,
    output logic [3:0]  state,
    output logic [7:0]  reach0,      // count at DAC 0, saturating
    output logic [7:0]  reach255,    // count at DAC 255, saturating
    output logic [15:0] trim_diff    // count up - count down
);

    localparam logic [3:0] S_BIAS = 4'd0, S_SEARCH = 4'd1, S_REACH = 4'd2, S_PRESET = 4'd3,
                           S_TRIM_UP = 4'd4, S_TRIM_DN = 4'd5, S_TRIM_SET = 4'd6,
                           S_CLOSED = 4'd7, S_LOCKED = 4'd8, S_RELOCK = 4'd9, S_PROBE = 4'd10,
                           S_SLIP = 4'd11, S_FAIL = 4'd15;

    localparam int TRIM_TGT = (16 * W_TRIM + 50) / 100;     // round(0.16 W_TRIM): 41 at 256
    localparam int T_MAX    = (N_RELOCK > N_BIAS) ? ((N_RELOCK > N_PROBE) ? N_RELOCK : N_PROBE)
                            : ((N_BIAS > N_PROBE) ? N_BIAS : N_PROBE);
    localparam int TW       = $clog2(T_MAX + 1);
    localparam logic [15:0] W_S = 16'(W_SEARCH), W_R = 16'(W_REACH);
    localparam logic [15:0] DAC_LO = 16'h0000, DAC_MID = 16'h8000, DAC_HI = 16'hFF00;

    // ---- working registers ----
    logic [TW-1:0] timer;
    logic          counting;       // settle done, window running
    logic [1:0]    sbit;           // search: band bit on trial
    logic          rsub;           // reach: 0 DAC 0, 1 DAC 255
    logic [1:0]    steps;          // neighbour steps taken
    logic          dir_set;        // a step was taken: no turning back
    logic          dir_up;
    logic          rail_mode;      // band stepped by a rail: no trim
    logic [15:0]   c0;             // count at DAC 0
    logic [15:0]   c255;
    logic [15:0]   cup;            // count with the pump forced up
    logic [15:0]   dac_pre;        // 8.8 preset for trim and close
    logic [6:0]    rail_cnt;

    // ---- band steps with the loop closed ----
    logic [15:0]   step_tab [15];  // step[p]: LSB between bands p and p + 1, 8.8
    logic [14:0]   step_ok;        // step[p] learned
    logic          bs_pend;        // the band moves at the next edge
    logic          bs_up;          // the last step's direction
    logic [3:0]    bs_p;           // its pair
    logic [15:0]   bs_acc0;        // the accumulator before it
    logic          bs_learn;       // learn at the next settled window
    logic [3:0]    bs_to;          // the band that the step went to: only there does it learn
    logic          gear_q;
    logic [3:0]    p_sel;          // the pair of a step toward the rail: band up, band - 1 down
    logic [15:0]   step_sel;       // its step, read once: a step goes one way at a time
    logic [16:0]   pre_sel;        // acc - step up, acc + step down, one bit wider
    logic [15:0]   learnt;         // the step that the settled window shows
    logic          learn_ok;

    // ---- the first step's probe during calibration (design review K11, K14) ----
    logic          probe_due;      // probe at the loop's first gear shift after calibration
    logic          pr_up;          // the probe's direction: toward the nearer rail
    logic [15:0]   pr_code;        // c_b: the settled code in the calibrated band
    logic [3:0]    pr_p;           // the probed pair
    logic [16:0]   pr_pre;         // c_b -+ STEP_0, one bit wider
    logic [15:0]   pr_meas;        // |c_b - c_n|
    logic [15:0]   pr_bound;       // the bound when the neighbour cannot reach: c_b, or 255.996 - c_b
    logic          pr_ok;

    assign pr_pre   = acc[15] ? {1'b0, acc} - {1'b0, STEP_0} : {1'b0, acc} + {1'b0, STEP_0};
    assign pr_meas  = pr_up ? pr_code - acc : acc - pr_code;
    assign pr_ok    = (pr_up ? (pr_code >= acc) : (acc >= pr_code))
                   && pr_meas >= STEP_MIN && pr_meas <= STEP_MAX;
    assign pr_bound = pr_up ? pr_code : DAC_HI + 16'h00FF - pr_code;

    assign p_sel    = rail_hi ? band : band - 4'd1;
    assign step_sel = step_tab[(p_sel > 4'd14) ? 4'd14 : p_sel];
    assign pre_sel  = rail_hi ? {1'b0, acc} - {1'b0, step_sel} : {1'b0, acc} + {1'b0, step_sel};
    assign learnt   = bs_up ? bs_acc0 - acc : acc - bs_acc0;
    assign learn_ok = (bs_up ? (bs_acc0 >= acc) : (acc >= bs_acc0))
                   && learnt >= STEP_MIN && learnt <= STEP_MAX;

    // ---- sequential divider: 24-bit dividend, 16-bit divisor, one quotient bit a cycle ----
    logic [23:0] dv_n, dv_q;
    logic [15:0] dv_r;             // remainder < divisor
    logic [16:0] dv_sh;
    logic [15:0] dv_d;
    logic [4:0]  dv_i;
    logic        dv_busy, dv_ge;
    logic [15:0] dv_q16;           // quotient saturated to 16 bits

    assign dv_sh  = {dv_r, dv_n[23]};
    assign dv_ge  = (dv_sh >= {1'b0, dv_d});
    assign dv_q16 = (|dv_q[23:16]) ? 16'hFFFF : dv_q[15:0];

    // ---- beat timing, when the neighbour cannot reach the target ----
    localparam int SW = $clog2(2 * SLIP_CAP + 2);
    logic          sl_ph;          // 0: the neighbour, 1: the calibrated band
    logic          sl_run;         // the first rise was seen
    logic          sl_div;         // waiting for the divider
    logic [3:0]    sl_hist;        // the last four decisions
    logic [2:0]    sl_n;           // rises since the first
    logic [SW-1:0] sl_k;           // cycles since the first rise
    logic [SW-1:0] kn;             // the neighbour's beat, or half of it when it is longer than
    logic          kn_long;        // the time timed (kn_long)
    logic          sl_fall;
    logic          sl_tv;          // a rise or fall was seen
    logic [TW-1:0] sl_tl;          // when
    logic [SW-1:0] kh;             // the last half beat: a rise to a fall or a fall to a rise
    logic          sl_rise;
    logic [15:0]   sl_c;           // c: the calibrated band's distance to the rail code timed
    logic [16:0]   sl_sum;         // c + d, one bit wider
    assign sl_rise = bb_q && (sl_hist == 4'b0000);
    assign sl_fall = !bb_q && (sl_hist == 4'b1111);
    assign sl_c    = pr_up ? pr_code : DAC_HI - pr_code;    // DAC 0, or DAC 255 going down
    assign sl_sum  = {1'b0, sl_c} + {1'b0, dv_q16};

    // ---- search: keep the band bit while the count is <= W (band not too fast) ----
    logic [3:0] bit_m, band_kept, band_try;
    assign bit_m     = 4'b0001 << sbit;
    assign band_kept = (cnt > W_S) ? (band & ~bit_m) : band;
    assign band_try  = band_kept | (bit_m >> 1);

    // ---- reach: the target must lie in [c0 + 1, c255 - 1] ----
    logic need_dn, need_up;
    assign need_dn = (c0 >= W_R);       // too fast at DAC 0
    assign need_up = (cnt <= W_R);      // (cnt = c255 at the decision) too slow at DAC 255

    // ---- trim: (6 + new) = (6 + cur) * TRIM_TGT / diff, rounded ----
    logic [15:0] diff;
    logic        diff_pos;
    logic [15:0] trim_num;
    logic [3:0]  trim_new;
    assign diff     = cup - cnt;
    assign diff_pos = !diff[15] && (diff != 16'd0);
    assign trim_num = (16'd6 + 16'(trim)) * 16'(TRIM_TGT) + {1'b0, diff[15:1]};
    assign trim_new = (dv_q < 24'd6) ? 4'd0 : (dv_q > 24'd21) ? 4'd15 : 4'(dv_q - 24'd6);

    // ---- interpolation: 255 * 256 * (W - c0) / (c255 - c0) ----
    logic [23:0] pre_num;
    assign pre_num = ({8'd0, W_R - c0} << 16) - ({8'd0, W_R - c0} << 8);

    assign cnt_win = (state == S_SEARCH) ? 9'(W_SEARCH) : (state == S_REACH) ? 9'(W_REACH)
                                                                            : 9'(W_TRIM);
    assign reach0    = (|c0[15:8])   ? 8'hFF : c0[7:0];
    assign reach255  = (|c255[15:8]) ? 8'hFF : c255[7:0];

    // ---- entries ----
    task automatic measure(input logic [3:0] s, input logic [15:0] code);
        state    <= s;
        timer    <= '0;
        counting <= 1'b0;
        load     <= 1'b1;
        preset   <= code;
        hold     <= 1'b1;
        open     <= 1'b1;
        closed   <= 1'b0;
        fup      <= (s == S_TRIM_UP);
        fdn      <= (s == S_TRIM_DN);
        half     <= (s == S_TRIM_UP) || (s == S_TRIM_DN);
    endtask

    task automatic idle(input logic [3:0] s);     // loop open, nothing forced
        state  <= s;
        hold   <= 1'b1;
        open   <= 1'b1;
        closed <= 1'b0;
        fup    <= 1'b0;
        fdn    <= 1'b0;
        half   <= 1'b0;
    endtask

    task automatic divide(input logic [23:0] num, input logic [15:0] den);
        dv_n    <= num;
        dv_d    <= den;
        dv_r    <= '0;
        dv_q    <= '0;
        dv_i    <= '0;
        dv_busy <= 1'b1;
    endtask

    task automatic close_loop(input logic [15:0] code);
        state    <= S_CLOSED;
        timer    <= '0;
        load     <= 1'b1;
        preset   <= code;
        hold     <= 1'b0;
        open     <= 1'b0;
        closed   <= 1'b1;
        fup      <= 1'b0;
        fdn      <= 1'b0;
        half     <= 1'b0;
        rail_cnt <= '0;
    endtask

    // every failure parks the ring at its slowest code, band 0 and DAC 0, the loop open (design
    // review K6): never left at a fast code with the serializer's clock open loop
    task automatic fail();
        idle(S_FAIL);
        cal_fail  <= 1'b1;
        band      <= 4'd0;
        load      <= 1'b1;
        preset    <= DAC_LO;
        bs_pend   <= 1'b0;
        bs_wide   <= 1'b0;
        bs_learn  <= 1'b0;
        probe_due <= 1'b0;
    endtask

    task automatic trim_or_close(input logic [15:0] code);
        dac_pre <= code;
        if (rail_mode || trim_ovr_en) close_loop(code);
        else                          measure(S_TRIM_UP, code);
    endtask

    // overrides divide by 1: every path holds the loop open for the divider's 24 cycles
    task automatic after_reach(input logic [15:0] c255v);
        idle(S_PRESET);
        if (dac_ovr_en)       divide({8'd0, dac_ovr, 8'h00}, 16'd1);
        else if (band_ovr_en) divide({8'd0, DAC_MID}, 16'd1);
        else                  divide(pre_num, c255v - c0);
    endtask

    task automatic start_cal();
        for (int p = 0; p < 15; p++) step_tab[p] <= STEP_0;
        step_ok   <= '0;
        bs_pend   <= 1'b0;
        bs_wide   <= 1'b0;
        bs_learn  <= 1'b0;
        probe_due <= !band_ovr_en;
        rail_mode <= 1'b0;
        steps     <= 2'd0;
        dir_set   <= 1'b0;
        cal_fail  <= 1'b0;
        if (trim_ovr_en) trim <= trim_ovr;
        if (band_ovr_en) begin
            band <= band_ovr;
            after_reach(16'd0);
        end else begin
            band <= 4'b1000;
            sbit <= 2'd3;
            measure(S_SEARCH, DAC_MID);
        end
    endtask

    task automatic step_band(input logic up);
        band     <= up ? band + 4'd1 : band - 4'd1;
        bs_learn <= 1'b0;           // a pending learn is the last closed step's, not this band's
        bs_wide  <= 1'b0;
        dir_set  <= 1'b1;
        dir_up  <= up;
        rsub    <= 1'b0;
        measure(S_REACH, DAC_LO);
    endtask

    // one band toward the rail with the loop closed: preset now, band at the next edge (called
    // with up = rail_hi, the direction that p_sel and pre_sel read)
    task automatic step_closed(input logic up);
        load     <= 1'b1;
        preset   <= up ? (pre_sel[16] ? 16'h0000 : pre_sel[15:0])
                       : (pre_sel[16] ? 16'hFFFF : pre_sel[15:0]);
        bstep    <= 1'b1;
        bs_pend  <= 1'b1;
        bs_up    <= up;
        bs_p     <= p_sel;
        bs_acc0  <= acc;
        bs_to    <= up ? band + 4'd1 : band - 4'd1;
        bs_wide  <= 1'b1;
        bs_learned <= step_ok[p_sel];
        bs_learn <= 1'b1;
        rail_cnt <= '0;
    endtask

    // the probe: the neighbour toward the nearer rail, from the calibrated band's settled code (acc
    // now); the loop stays closed, the lock detector off (closed low), the band moves as the preset
    // loads
    task automatic probe_start();
        state     <= S_PROBE;
        timer     <= '0;
        closed    <= 1'b0;
        probe_due <= 1'b0;
        pr_up     <= acc[15];
        pr_code   <= acc;
        pr_p      <= acc[15] ? band : band - 4'd1;
        load      <= 1'b1;
        preset    <= acc[15] ? (pr_pre[16] ? 16'h0000 : pr_pre[15:0])
                             : (pr_pre[16] ? 16'hFFFF : pr_pre[15:0]);
        bs_pend   <= 1'b1;
        bs_up     <= acc[15];
    endtask

    // a beat timing phase with the loop open: the band as it is, the DAC at the rail code that the
    // probe ran into
    task automatic slip_phase(input logic ph);
        state   <= S_SLIP;
        timer   <= '0;
        sl_ph   <= ph;
        sl_run  <= 1'b0;
        sl_n    <= '0;
        sl_k    <= '0;
        sl_hist <= 4'b1111;
        sl_tv   <= 1'b0;
        kh      <= '0;
        load    <= 1'b1;
        preset  <= pr_up ? DAC_LO : DAC_HI;
        hold    <= 1'b1;
        open    <= 1'b1;
        closed  <= 1'b0;
    endtask

    // back to the calibrated band at its settled code, the loop closed at F = 2, lock detection on
    task automatic probe_end();
        state    <= S_CLOSED;
        timer    <= '0;
        closed   <= 1'b1;
        rail_cnt <= '0;
        load     <= 1'b1;
        preset   <= pr_code;
        bs_pend  <= 1'b1;
        bs_up    <= !pr_up;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_BIAS;
            timer     <= '0;
            counting  <= 1'b0;
            sbit      <= 2'd3;
            rsub      <= 1'b0;
            steps     <= 2'd0;
            dir_set   <= 1'b0;
            dir_up    <= 1'b0;
            rail_mode <= 1'b0;
            c0        <= '0;
            c255      <= '0;
            cup       <= '0;
            dac_pre   <= DAC_MID;
            rail_cnt  <= '0;
            dv_n      <= '0;
            dv_q      <= '0;
            dv_r      <= '0;
            dv_d      <= '0;
            dv_i      <= '0;
            dv_busy   <= 1'b0;
            cnt_start <= 1'b0;
            closed    <= 1'b0;
            hold      <= 1'b1;
            load      <= 1'b0;
            preset    <= DAC_MID;
            regear    <= 1'b0;
            bias_en   <= 1'b0;
            open      <= 1'b1;
            fup       <= 1'b0;
            fdn       <= 1'b0;
            half      <= 1'b0;
            trim      <= 4'd8;
            band      <= 4'b1000;
            cal_fail  <= 1'b0;
            trim_diff <= '0;
            for (int p = 0; p < 15; p++) step_tab[p] <= STEP_0;
            step_ok    <= '0;
            bs_pend    <= 1'b0;
            bs_up      <= 1'b0;
            bs_p       <= '0;
            bs_acc0    <= '0;
            bs_learn   <= 1'b0;
            bs_to      <= '0;
            bs_wide    <= 1'b0;
            bs_learned <= 1'b0;
            probe_due  <= 1'b0;
            sl_ph      <= 1'b0;
            sl_run     <= 1'b0;
            sl_div     <= 1'b0;
            sl_hist    <= 4'b1111;
            sl_n       <= '0;
            sl_k       <= '0;
            kn         <= '0;
            kn_long    <= 1'b0;
            sl_tv      <= 1'b0;
            sl_tl      <= '0;
            kh         <= '0;
            pr_up      <= 1'b0;
            pr_code    <= '0;
            pr_p       <= '0;
            bstep      <= 1'b0;
            gear_q     <= 1'b0;
        end else begin
            bias_en   <= 1'b1;
            load      <= 1'b0;
            regear    <= 1'b0;
            cnt_start <= 1'b0;
            bstep     <= 1'b0;
            gear_q    <= gear;

            // band step with the loop closed: the band moves on the edge that loads the preset
            if (bs_pend) begin
                band    <= bs_up ? band + 4'd1 : band - 4'd1;
                bs_pend <= 1'b0;
            end
            if (bs_wide && gear && !gear_q) bs_wide <= 1'b0;     // F = 2 is over
            if (bs_learn && settled && !bs_wide && band == bs_to) begin
                bs_learn <= 1'b0;
                if (learn_ok) begin
                    step_tab[bs_p] <= learnt;
                    step_ok[bs_p]  <= 1'b1;
                end
            end

            // divider step
            if (dv_busy) begin
                dv_r    <= dv_ge ? 16'(dv_sh - {1'b0, dv_d}) : dv_sh[15:0];
                dv_q    <= {dv_q[22:0], dv_ge};
                dv_n    <= dv_n << 1;
                dv_i    <= dv_i + 5'd1;
                dv_busy <= (dv_i != 5'd23);
            end

            // rail watch while closed
            if (closed && (rail_lo || rail_hi)) begin
                if (rail_cnt != 7'd64) rail_cnt <= rail_cnt + 7'd1;
            end else begin
                rail_cnt <= '0;
            end

            // the loop's first gear shift after calibration: probe now (below) or never
            if (state == S_CLOSED && gear && !gear_q) probe_due <= 1'b0;

            if ((restart || ref_back) && state != S_BIAS) begin
                start_cal();
            end else begin
                case (state)
                    S_BIAS: begin
                        if (timer == TW'(N_BIAS - 1)) start_cal();
                        else                          timer <= timer + 1'b1;
                    end

                    S_SEARCH, S_REACH, S_TRIM_UP, S_TRIM_DN: begin
                        if (!counting) begin
                            if (timer == TW'(N_SETTLE - 1)) begin
                                counting  <= 1'b1;
                                cnt_start <= 1'b1;
                            end else begin
                                timer <= timer + 1'b1;
                            end
                        end else if (cnt_done) begin
                            case (state)
                                S_SEARCH: begin
                                    if (sbit == 2'd0) begin
                                        band <= band_kept;
                                        rsub <= 1'b0;
                                        measure(S_REACH, DAC_LO);
                                    end else begin
                                        band <= band_try;
                                        sbit <= sbit - 2'd1;
                                        measure(S_SEARCH, DAC_MID);
                                    end
                                end
                                S_REACH: begin
                                    if (!rsub) begin
                                        c0   <= cnt;
                                        rsub <= 1'b1;
                                        measure(S_REACH, DAC_HI);
                                    end else begin
                                        c255 <= cnt;
                                        if (need_up && need_dn) fail();
                                        else if (need_up) begin
                                            if (band == 4'd15 || steps == 2'd2 || (dir_set && !dir_up)) fail();
                                            else begin steps <= steps + 2'd1; step_band(1'b1); end
                                        end else if (need_dn) begin
                                            if (band == 4'd0 || steps == 2'd2 || (dir_set && dir_up)) fail();
                                            else begin steps <= steps + 2'd1; step_band(1'b0); end
                                        end else begin
                                            after_reach(cnt);
                                        end
                                    end
                                end
                                S_TRIM_UP: begin
                                    cup <= cnt;
                                    measure(S_TRIM_DN, dac_pre);
                                end
                                default: begin                  // S_TRIM_DN
                                    trim_diff <= diff;
                                    if (diff_pos) begin
                                        idle(S_TRIM_SET);
                                        divide({8'd0, trim_num}, diff);
                                    end else begin
                                        trim <= 4'd15;          // no gain seen: the most current
                                        close_loop(dac_pre);
                                    end
                                end
                            endcase
                        end
                    end

                    S_PRESET: if (!dv_busy) trim_or_close(dv_q16);

                    S_TRIM_SET: if (!dv_busy) begin
                        trim <= trim_new;
                        close_loop(dac_pre);
                    end

                    S_PROBE: begin
                        timer <= timer + 1'b1;
                        if (bs_pend) begin
                            // the band moves at this edge
                        end else if (gear && !gear_q) begin
                            // the neighbour's settled code (its midpoint load): the pair's step
                            if (pr_ok) begin
                                step_tab[pr_p] <= pr_meas;
                                step_ok[pr_p]  <= 1'b1;
                            end
                            probe_end();
                        end else if (pr_up ? rail_lo : rail_hi) begin
                            // the neighbour cannot reach the target: the bound now, its excess
                            // timed with the loop open
                            if (pr_bound > STEP_0 && pr_bound <= STEP_MAX) step_tab[pr_p] <= pr_bound;
                            kn      <= '0;
                            kn_long <= 1'b0;
                            sl_div  <= 1'b0;
                            slip_phase(1'b0);
                        end else if (timer == TW'(N_PROBE - 1)) begin
                            probe_end();                // no settled code: the first fill stays
                        end
                    end

                    S_SLIP: begin
                        timer   <= timer + 1'b1;
                        sl_hist <= {sl_hist[2:0], bb_q};
                        if (sl_run && sl_k != '1) sl_k <= sl_k + 1'b1;
                        if (timer >= TW'(N_SETTLE) && (sl_rise || sl_fall)) begin
                            sl_tv <= 1'b1;
                            sl_tl <= timer;
                            if (sl_tv) kh <= SW'(timer - sl_tl);
                        end
                        if (sl_div) begin
                            if (!dv_busy) begin         // the entry: c + d
                                if (!sl_sum[16] && sl_sum[15:0] <= STEP_MAX) step_tab[pr_p] <= sl_sum[15:0];
                                sl_div <= 1'b0;
                                close_loop(pr_code);
                            end
                        end else if (timer >= TW'(N_SETTLE) && sl_rise && !sl_run) begin
                            sl_run <= 1'b1;             // the first rise: the beat's start
                            sl_k   <= SW'(1);
                        end else if (timer >= TW'(N_SETTLE) && sl_rise && !sl_ph) begin
                            kn      <= sl_k;            // the neighbour's beat: the calibrated band
                            kn_long <= 1'b0;
                            band  <= pr_up ? band - 4'd1 : band + 4'd1;
                            slip_phase(1'b1);
                        end else if (timer >= TW'(N_SETTLE) && sl_rise && sl_n != 3'd3) begin
                            sl_n <= sl_n + 3'd1;
                        end else if (timer >= TW'(N_SETTLE) && sl_rise) begin
                            // four beats of the calibrated band: d = c x 4 beats / (4 x kn)
                            if (sl_k <= SW'(255)) begin
                                idle(S_SLIP);
                                sl_div <= 1'b1;
                                divide(24'(sl_c) * 24'(sl_k[7:0]), kn_long ? 16'(kn) << 3 : 16'(kn) << 2);
                            end else begin
                                close_loop(pr_code);    // too slow a beat: the bound stays
                            end
                        end else if (timer == TW'(N_SETTLE + 2 * SLIP_CAP)) begin
                            if (!sl_ph) begin           // no beat within the cap: d is small
                                kn      <= (kh != '0) ? kh : sl_run ? sl_k : SW'(2 * SLIP_CAP);
                                kn_long <= 1'b1;
                                band    <= pr_up ? band - 4'd1 : band + 4'd1;
                                slip_phase(1'b1);
                            end else begin
                                close_loop(pr_code);    // no beat of the calibrated band: the bound
                            end
                        end
                    end

                    S_CLOSED, S_LOCKED, S_RELOCK: begin
                        if (state == S_LOCKED && (loss || !lock)) begin
                            // lock lost (design review K4: before any band step; the detector's lock
                            // is low from the loss pulse on): F back to 2, a pending learn waits
                            // for relock
                            regear   <= 1'b1;
                            state    <= S_RELOCK;
                            timer    <= '0;
                            bs_wide  <= 1'b0;
                        end else if (state == S_CLOSED && probe_due && gear && !gear_q && !rail_mode
                                     && !(acc[15] && band == 4'd15) && !(!acc[15] && band == 4'd0)) begin
                            // the loop's first gear shift after calibration: probe the neighbour
                            probe_start();
                        end else if (state == S_LOCKED && lock && !bs_pend && rail_cnt == 7'(N_RAIL_LK - 1)
                            && (rail_lo || rail_hi) && !band_ovr_en
                            && !(rail_hi && band == 4'd15) && !(rail_lo && band == 4'd0)) begin
                            // locked at a rail: one band toward it, the loop kept closed
                            step_closed(rail_hi);
                        end else if (rail_cnt == 7'd63 && (rail_lo || rail_hi)) begin
                            // 64th cycle at a rail: one band toward it, its reach, preset again
                            if (band_ovr_en || (rail_hi && band == 4'd15) || (rail_lo && band == 4'd0))
                                fail();
                            else begin
                                rail_mode <= 1'b1;
                                steps     <= 2'd0;
                                step_band(rail_hi);
                            end
                        end else begin
                            case (state)
                                S_CLOSED, S_RELOCK: begin
                                    if (lock) state <= S_LOCKED;
                                    else if (timer == TW'(N_RELOCK - 1)) start_cal();
                                    else timer <= timer + 1'b1;
                                end
                                default: ;                      // S_LOCKED, lock high
                            endcase
                        end
                    end

                    S_FAIL: ;                                   // parked until a write or reset
                    default: fail();                            // states 11-14 are not used
                endcase
            end
        end
    end

endmodule
