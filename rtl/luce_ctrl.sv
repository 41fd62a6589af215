// luce_ctrl: Luce's control logic (sequencer, fb counter, lock detector, registers, integral path).
//
// One clock, ref, plus fb's own domain inside luce_fcount (the counter) and luce_refwd (the
// reference watchdog). rst_n asserts asynchronously and is released on ref's edge through two
// flops; fb's domain releases on its own edge.
//
// lock is one flop of ref's domain, ANDed only with the watchdog's lost (fb's domain), which
// drops it at once when ref stops. The flop takes the lock detector's flag while the loop is
// closed, one edge after both, and is cleared on the edge that takes a restarting write, while
// the restart pulse lasts and on the watchdog's ref_back. No two of ref's flops that change on one
// edge meet at the output, so it cannot pulse when restart ends on the edge that opens the loop
// (design review K7). lost clears only after ref_back has cleared the flop (the handshake in
// luce_refwd), and the flop stays low until the relock, so the AND cannot pulse either.
//
// A RATIO write (K7): the register takes the new ratio at the write's edge, but the divider's
// select follows it only on the edge that opens the loop (the sequencer's restart, a cycle later;
// while the loop is open it follows at once), and lock is low from the write's own edge. The loop
// is never closed at a ratio it has not locked to, and lock is never high at a ratio it has not
// locked to.

`timescale 1ps/1ps

module luce_ctrl #(
    parameter int W_SEARCH  = 64,    // band search window, reference cycles
    parameter int W_REACH   = 128,   // reach window (DAC 0 and 255)
    parameter int W_TRIM    = 256,   // each trim window (pump forced up, then down, at Icp/2)
    parameter int N_SETTLE  = 16,    // cycles waited after any change before a window (50 ns)
    parameter int N_BIAS    = 32,    // bias settle after reset (100 ns)
    parameter int N_LOCKWIN = 64,    // lock detector window
    parameter int N_RELOCK  = 1024,  // cycles allowed for lock to return before recalibration
    parameter int FB        = 10     // the integral accumulator's fraction bits: F at most 10
) (
    input  logic        clk,         // ref
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        fb,          // divided clock, counted in its own domain
    input  logic        bb,          // StrongARM q: 1 = fb early, ring fast
    input  logic        reg_we,      // register write strobe (sampled at clk's rising edge)
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,   // register at reg_addr (combinational read)
    output logic        bias_en,     // bias block enable
    output logic        open,        // 1: PFD held reset
    output logic        fup,         // force the pump up (trim window)
    output logic        fdn,         // force the pump down (trim window)
    output logic        half,        // halve Icp (trim windows)
    output logic [3:0]  trim,        // pump trim code: Icp = Icp8*(6 + trim)/14
    output logic [3:0]  band,        // ring band
    output logic [1:0]  sel,         // divider: 00 N = 12, 01 N = 14, 10 N = 16
    output logic [7:0]  dac,         // DAC code (luce_ipath's delta-sigma)
    output logic        lock,
    output logic        cal_fail,
    output logic        ref_lost     // STATUS.ref_lost: ref stopped since the last write to 0x0..0x5
);

    // ---- reset: asynchronous assert, released on ref ----
    logic rs1, rst_q_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {rst_q_n, rs1} <= 2'b00;
        else        {rst_q_n, rs1} <= {rs1, 1'b1};
    end

    // ---- nets ----
    logic        restart, restarting, band_ovr_en, trim_ovr_en, dac_ovr_en;
    logic [3:0]  band_ovr, trim_ovr, state;
    logic [7:0]  dac_ovr, reach0, reach255;
    logic [2:0]  f_lock;
    logic [1:0]  ratio;
    logic [3:0]  f_fine, f_now;
    logic [15:0] trim_diff, count, acc, preset;
    logic        cnt_start, closed, cnt_done, det_lock, loss;
    logic        settled, coarse, bstep, bs_wide, bs_learned, wd_lost, ref_back;
    logic [8:0]  cnt_win;
    logic        hold, load, regear, bb_q, gear, rail_lo, rail_hi;
    logic        gdown, g_low, g_top;   // the integral gear's ladder in lock (luce_lockdet, luce_accum)

    logic lock_q;
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) lock_q <= 1'b0;
        else          lock_q <= det_lock && closed && !restarting && !restart && !ref_back;
    end
    assign lock = lock_q && !wd_lost;

    // the divider's select: the register's ratio on the edge that opens the loop, or while it is open
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n)             sel <= 2'd2;
        else if (restart || open) sel <= ratio;
    end

    luce_refwd u_refwd (
        .clk(clk), .rst_n(rst_q_n), .closed(closed), .fb(fb), .lost(wd_lost), .ref_back(ref_back)
    );

    luce_regs u_regs (
        .clk(clk), .rst_n(rst_q_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .ratio(ratio), .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
        .trim_ovr_en(trim_ovr_en), .trim_ovr(trim_ovr), .dac_ovr_en(dac_ovr_en),
        .dac_ovr(dac_ovr), .f_lock(f_lock), .f_fine(f_fine), .restart(restart),
        .restarting(restarting), .state(state),
        .lock(lock), .cal_fail(cal_fail), .gear(gear), .rail(rail_lo || rail_hi), .band(band),
        .trim(trim), .acc(acc), .count(count), .reach0(reach0), .reach255(reach255),
        .trim_diff(trim_diff), .ref_back(ref_back), .ref_lost(ref_lost)
    );

    luce_seq #(
        .W_SEARCH(W_SEARCH), .W_REACH(W_REACH), .W_TRIM(W_TRIM), .N_SETTLE(N_SETTLE),
        .N_BIAS(N_BIAS), .N_RELOCK(N_RELOCK)
    ) u_seq (
        .clk(clk), .rst_n(rst_q_n), .restart(restart), .ref_back(ref_back),
        .band_ovr_en(band_ovr_en),
        .band_ovr(band_ovr), .trim_ovr_en(trim_ovr_en), .trim_ovr(trim_ovr),
        .dac_ovr_en(dac_ovr_en), .dac_ovr(dac_ovr), .cnt_start(cnt_start), .cnt_win(cnt_win),
        .closed(closed), .cnt_done(cnt_done), .cnt(count), .lock(det_lock), .loss(loss),
        .settled(settled), .bstep(bstep), .bs_wide(bs_wide), .bs_learned(bs_learned),
        .rail_lo(rail_lo), .rail_hi(rail_hi), .gear(gear), .bb_q(bb_q), .acc(acc), .hold(hold), .load(load), .preset(preset),
        .regear(regear), .bias_en(bias_en), .open(open), .fup(fup), .fdn(fdn), .half(half),
        .trim(trim), .band(band), .cal_fail(cal_fail), .state(state), .reach0(reach0),
        .reach255(reach255), .trim_diff(trim_diff)
    );

    luce_fcount #(.N_LOCKWIN(N_LOCKWIN)) u_fcount (
        .clk(clk), .rst_n(rst_q_n), .fb(fb), .start(cnt_start), .win(cnt_win), .free(closed),
        .done(cnt_done), .count(count)
    );

    luce_lockdet #(.N_LOCKWIN(N_LOCKWIN), .F_MAX(FB)) u_lockdet (
        .clk(clk), .rst_n(rst_q_n), .en(closed), .code(acc[15:8]), .bb_q(bb_q),
        .rail(rail_lo || rail_hi), .f(f_now), .g_low(g_low), .g_top(g_top), .bstep(bstep), .wide(bs_wide),
        .learned(bs_learned), .win_done(cnt_done), .win_count(count), .lock(det_lock),
        .loss(loss), .coarse(coarse), .gdown(gdown), .settled(settled)
    );

    luce_ipath #(.FB(FB)) u_ipath (
        .clk(clk), .rst_n(rst_q_n), .bb(bb), .hold(hold), .load(load), .preset(preset),
        .preset_gear(1'b0), .regear(regear), .f_lock(f_lock), .fine(det_lock && closed && !coarse), .f_fine(f_fine),
        .gdown(gdown), .f_now(f_now), .g_low(g_low), .g_top(g_top), .dac(dac), .acc(acc),
        .bb_q(bb_q), .gear(gear), .rail_lo(rail_lo), .rail_hi(rail_hi)
    );

endmodule
