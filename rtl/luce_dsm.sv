// luce_dsm: dithered first-order delta-sigma of the accumulator's fraction onto the DAC's LSB.
//
// The accumulator's value x is sent to the DAC as m + c, m = floor(x + 1/2) its nearest code and
// c in {-1, 0, +1}, and the error register r keeps what has not yet been sent:
//     g = x - m in [-1/2, 1/2),   u = r + g,   c = floor(u + D + 1/2) limited to -1..+1,   r <= u - c,
// with D = 5/4 U - 5/8 in [-5/8, 5/8), U in [0, 1) from a 16-bit maximal-length LFSR: the
// quantiser's threshold moves by +-5/8 LSB about its centre each cycle. r keeps the undithered
// error u - c, so over any N cycles the codes sum to N·x + r(0) - r(N): the DAC's mean code is the
// accumulator's value, with no bias from the dither, and r stays in (-9/8, 9/8) (unlimited,
// u - c lies in [-1/2 - D, 1/2 - D); where the limit cuts c to +-1, u - c lands nearer 0). Every
// code is within one of the accumulator's nearest code (|code - x| <= 3/2); consecutive codes may
// differ by two (m - 1 -> m + 1).
//
// Why a dither (design review H3): an undithered first-order delta-sigma falls idle when the
// accumulator sits on a whole code, the bang-bang detector then sees no dither, its gain rises
// and the loop's jitter transfer peaks. With a dither the code keeps moving at every fraction:
// on a whole code each cycle sends m - 1, m or m + 1. Two other forms fall short: floor(x + r + D
// - 1/2) over all codes (the dither added before a plain floor) reaches two codes above the
// integer part, since r spans two LSB; and codes held to the integer part n and n +- 1 must send
// n + 1 nearly every cycle when x is just below n + 1, so the dither fades there (at x = n +
// 1023/1024 one cycle in 2^10 moves). Centring on the nearest code keeps the dither alive on both
// sides of a code.
//
// Why +-5/8 and not +-1/2: r's fraction integrates x - m whatever the codes (c is whole), so on a
// whole code it stays where the loop's last moves left it, and with a dither of +-1/2 the share
// of cycles on m follows it, from one half (fraction 1/2) to every cycle (fraction 0: idle, the
// H3 peaking again). Across a DAC step that differs from its neighbour the ring's mean frequency
// then follows r's fraction too: a slow state inside the loop, which peaked the transfer at the
// whole codes beside the 127/128 carry, the model's smallest step at tt and ss. At +-5/8 the share
// moves far less with the fraction and the code never idles; +-3/4 flattens it further but
// raises the bandwidth at half codes. 5/4 U is U + U/4, one adder.
//
// Loop open (hold, the accumulator frozen: calibration's counts and wherever the sequencer opens
// the loop): D = -1/2, so c = floor(u), and the LFSR stands. The dither serves only the closed
// loop's bang-bang detector; with the loop open and a whole code loaded (r at its load value 1/2:
// c = floor(1/2) = 0) the DAC sits on that code itself, from the load's own edge on, so a count
// reads that code's frequency, not a mean over three codes weighted by the DAC's steps. With D
// fixed the error accounting is the same (a plain first-order delta-sigma, r in [0, 1)).
//
// Rails: at m = 0, c >= 0 (codes 0 and 1) and the mean stays x. Above 255.0 the quantiser sees
// 255.0 (the DAC's rail: no code 256, the excess dropped) and at m = 255, c <= 0 (codes 254 and
// 255), so from 254.5 up the codes never exceed 255 and never wrap, with r still exact.
//
// Load (design review H8): at the edge on which the accumulator loads its preset (`load` high,
// the same rising edge that stores the preset, whose value arrives here as acc), this edge's code
// is computed from the fixed values of r and the LFSR (R_LOAD, SEED) instead of the registers,
// and the registers take their next values from those. The codes from the load on then depend
// only on the preset and the decisions after it: the transistor loop, whose logic runs from
// reset, and the model, which starts at the load, dither alike. rst_n sets the same values and
// DAC mid-code.
//
// Two candidates (design review K2): the StrongARM's decision, retimed on ref's falling edge, only
// selects. luce_accum works out the accumulator's next value for each decision (acc0 for 0, acc1
// for 1) from the state that ref's rising edge stored, and this block works out the code and the
// error register for each, also from the rising edge; sel (the retimed decision) then picks one
// pair at the register's input. So the half-cycle path from the falling edge is a 2:1 mux, and
// the adders and the quantiser have the whole reference period, at any reference duty; the codes
// are the same, cycle for cycle, as with the decision fed through (tests/rtl/tb_luce_ipath.sv).
//
// The LFSR (x^16 + x^14 + x^13 + x^11 + 1, a Fibonacci register) steps 16 times a cycle, so each
// cycle's dither comes from 16 new bits: one step a cycle would make D(k+1) = 2·D(k) mod 1 plus
// one bit, a dither correlated from cycle to cycle. 16 is prime to the period 65535, so the
// register still runs through all 65535 nonzero states. dac is a register: the DAC's switches
// see one clean edge a cycle, no adder glitches.

`timescale 1ps/1ps

module luce_dsm #(
    parameter int FB = 10              // fraction bits of the accumulator (luce_accum's FB), 9..15
) (
    input  logic          clk,         // ref
    input  logic          rst_n,       // asynchronous reset, active low
    input  logic          load,        // 1: this edge stores the accumulator's preset: reload r, LFSR
    input  logic          hold,        // 1: loop open (accumulator held): no dither, LFSR stands
    input  logic [FB+7:0] acc0,        // 8.FB value to be represented if sel = 0 (luce_accum's acc_nxt0)
    input  logic [FB+7:0] acc1,        // the same if sel = 1 (acc_nxt1)
    input  logic          sel,         // the retimed decision: picks acc1's code and error
    output logic [7:0]    dac          // DAC code, its mean equal to acc (up to 255.0)
);

    localparam int           W       = FB + 8;
    localparam logic [FB+2:0] ONE    = (FB+3)'(1) << FB;      // one LSB in r's units
    localparam logic [FB+2:0] HALF   = ONE >> 1;
    // r is held as R = r + 5/4 in (1/8, 19/8) LSB, FB + 2 bits; loaded with r = 1/2
    localparam logic [FB+1:0] R_LOAD = (FB+2)'(7) << (FB - 2);
    localparam logic [FB:0]   D_HOLD = (FB+1)'(1) << (FB - 3); // 1/8: D = -1/2 while held (c = floor(u))
    localparam logic [FB+2:0] K_T    = (FB+3)'(9) << (FB - 3); // 9/8 = 7/4 - 5/8
    localparam logic [15:0]   SEED   = 16'hACE1;              // any nonzero state
    localparam logic [W-1:0]  X_TOP  = {8'hFF, FB'(0)};       // 255.0: the rail
    localparam logic [7:0]    DAC_MID = 8'h80;                 // mid-code, as luce_accum's 128.0

    // Sixteen steps of the LFSR: a fresh 16-bit word each cycle.
    function automatic logic [15:0] lfsr16(input logic [15:0] s);
        logic [15:0] v;
        v = s;
        for (int i = 0; i < 16; i++) v = {v[14:0], v[15] ^ v[13] ^ v[12] ^ v[10]};
        return v;
    endfunction

    // One edge of the delta-sigma for the value x: the code m + c and the next R, from this edge's
    // R (er) and dither term dd.
    //   x_q = x limited to 255.0, h = x_q + 1/2 (integer part m, fraction G = g + 1/2),
    //   t = R + G + (D + 5/8) + 9/8 = u + D + 7/2 in (1, 6): its integer part k = floor(u + D + 1/2) + 3,
    //   c + 3 = k limited to 2..4, and at the rails to 3 on the side with no code,
    //   the next R = R + G + 5/2 - (c + 3), in (1/8, 19/8).
    function automatic logic [FB+9:0] dsm_next(input logic [FB+1:0] er, input logic [FB:0] dd,
                                               input logic [W-1:0] x);
        logic [W-1:0]  x_q, h;
        logic [7:0]    m;
        /* verilator lint_off UNUSEDSIGNAL */
        logic [FB+2:0] t, e_n;    // t's integer part used; e_n's top bit is 0
        /* verilator lint_on UNUSEDSIGNAL */
        logic [2:0]    k, kc;
        x_q = (x[W-1:FB] == 8'hFF) ? X_TOP : x;
        h   = x_q + W'(HALF);
        m   = h[W-1:FB];
        t   = (FB+3)'(er) + (FB+3)'(h[FB-1:0]) + (FB+3)'(dd) + K_T;
        k   = t[FB+2:FB];
        kc  = (k < 3'd2) ? 3'd2 : (k > 3'd4) ? 3'd4 : k;
        if (m == 8'd0 && kc < 3'd3)   kc = 3'd3;     // lower rail: no code -1
        if (m == 8'd255 && kc > 3'd3) kc = 3'd3;     // upper rail: no code 256
        e_n = (FB+3)'(er) + (FB+3)'(h[FB-1:0]) + ONE + ONE + HALF - {kc, FB'(0)};
        return {m + {5'd0, kc} - 8'd3, e_n[FB+1:0]};  // code, next R (top bit of e_n is 0)
    endfunction

    logic [FB+1:0] err;          // R = r + 5/4
    logic [15:0]   lfsr;
    logic [FB+1:0] err_use;      // R for this edge: R_LOAD at a load
    logic [15:0]   lfsr_use;     // LFSR for this edge: SEED at a load
    logic [FB-1:0] d;            // the LFSR's word U in [0, 1)
    logic [FB:0]   dd;           // D + 5/8 = 5/4 U in [0, 5/4); 1/8 (D = -1/2) while held
    logic [FB+9:0] nx0, nx1;     // {code, next R} for each candidate

    assign err_use  = load ? R_LOAD : err;
    assign lfsr_use = load ? SEED : lfsr;
    assign d        = lfsr_use[15 -: FB];
    assign dd       = hold ? D_HOLD : (FB+1)'(d) + (FB+1)'(d >> 2);
    assign nx0      = dsm_next(err_use, dd, acc0);
    assign nx1      = dsm_next(err_use, dd, acc1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            err  <= R_LOAD;
            lfsr <= SEED;
            dac  <= DAC_MID;
        end else begin
            {dac, err} <= sel ? nx1 : nx0;
            lfsr <= hold ? lfsr_use : lfsr16(lfsr_use);
        end
    end

endmodule
