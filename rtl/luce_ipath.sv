// luce_ipath: the integral path, as the control top instantiates it.
//
// StrongARM decision bb -> luce_accum (falling-edge retime, 8.10 accumulator with three gears,
// saturation, preset and hold) -> luce_dsm (dithered first-order delta-sigma of the fraction) -> the
// 8-bit current DAC's code. The DSM takes the accumulator's next value, so dac and acc change on the
// same rising edge of ref: a decision sampled at rising edge k reaches the DAC at edge k+1. Both
// take the next value for each decision, worked out from the rising edge, and the retimed decision
// only selects (design review K2: the falling edge's half period is a multiplexer's). load
// goes to both: the edge that stores the preset also reloads the DSM's error register and dither
// (design review H8), so the codes after a load do not depend on the cycles before it; hold goes
// to both: with the loop open the DSM does not dither.

`timescale 1ps/1ps

module luce_ipath #(
    parameter int FB    = 10,      // the accumulator's fraction bits (luce_accum), 9..15
    parameter int F_LOW = 2        // the ladder's lowest gear in lock (luce_accum)
) (
    input  logic        clk,       // ref, 312.5 MHz
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        bb,        // StrongARM q: 1 = fb early = ring fast, step down
    input  logic        hold,      // 1: freeze the accumulator (loop open)
    input  logic        load,      // 1: load preset, gear as preset_gear
    input  logic [15:0] preset,    // 8.8 DAC preset
    input  logic        preset_gear, // gear loaded with the preset (1: start at F = f_lock)
    input  logic        regear,    // 1: F back to 2, accumulator kept (loss of lock)
    input  logic [2:0]  f_lock,    // F after the gear shift (register, 7 by default)
    input  logic        fine,      // 1 (locked): F = f_fine after the gear shift
    input  logic [3:0]  f_fine,    // F in lock (register, 9 by default)
    input  logic        gdown,     // pulse: a long run in lock steps the ladder down (luce_lockdet)
    output logic [7:0]  dac,       // DAC code d7..d0
    output logic [15:0] acc,       // the accumulator's top 16 bits, 8.8 (status, lock detection)
    output logic [3:0]  f_now,     // F in use (lock detection's run limit)
    output logic        g_low,     // 1: no lower gear (a long run is a loss)
    output logic        g_top,     // 1: no step down taken (the first step's longer run applies)
    output logic        bb_q,      // retimed decision (lock detection: reversals, run length)
    output logic        gear,      // 1 once the gear has shifted (F = f_lock, or f_fine)
    output logic        rail_lo,   // accumulator at 0
    output logic        rail_hi    // accumulator at 255.996
);

    logic [FB+7:0] acc_nxt0, acc_nxt1;

    luce_accum #(.FB(FB), .F_LOW(F_LOW)) u_acc (
        .clk     (clk),
        .rst_n   (rst_n),
        .bb      (bb),
        .hold    (hold),
        .load    (load),
        .preset  (preset),
        .preset_gear (preset_gear),
        .regear  (regear),
        .f_lock  (f_lock),
        .fine    (fine),
        .f_fine  (f_fine),
        .gdown   (gdown),
        .acc_nxt0 (acc_nxt0),
        .acc_nxt1 (acc_nxt1),
        .acc     (acc),
        .f_now   (f_now),
        .g_low   (g_low),
        .g_top   (g_top),
        .bb_q    (bb_q),
        .gear    (gear),
        .rail_lo (rail_lo),
        .rail_hi (rail_hi)
    );

    luce_dsm #(.FB(FB)) u_dsm (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .hold  (hold),
        .acc0  (acc_nxt0),
        .acc1  (acc_nxt1),
        .sel   (bb_q),
        .dac   (dac)
    );

endmodule
