// luce_dsm: dithered first-order delta-sigma of the accumulator's fraction onto the DAC's LSB.
//
// The accumulator's value x = n + f (n its integer part, f in [0, 1) LSB) is sent to the DAC as
// n + c, c in {-1, 0, +1}, and the error register r keeps what has not yet been sent:
//     u = r + f,   c = floor(u + D) limited to +1,   r <= u - c,
// with D in [0, 1) from a 16-bit maximal-length LFSR: the quantiser's threshold moves by +-1/2
// LSB about its centre each cycle. r keeps the undithered error u - c, so over any N cycles the
// codes sum to N·x + r(0) - r(N): the DAC's mean code is the accumulator's value, with no bias
// from the dither, and r stays in (-1, 1) (u in (-1, 2); when u + D reaches 2 the choice c = +1
// still leaves r in (0, 1)). The codes are therefore n - 1, n or n + 1, never two codes from the
// accumulator's integer part, and consecutive codes may differ by two (n - 1 -> n + 1).
//
// Why a dither (design review H3): an undithered first-order delta-sigma falls idle when the
// accumulator sits on a whole code, the bang-bang detector then sees no dither, its gain rises
// and the loop's jitter transfer peaks. With the dither the code keeps moving at a whole code:
// r sits at +-1/2 there (its load value is 1/2) and each cycle sends n + 1 or n - 1 with chance
// one half (r = 0 would fall idle, hence the load value). The quantiser was not made
// floor(x + r + D - 1/2) over all codes: with r's span of two LSB that form reaches n + 2.
//
// Rails: at n = 0 c >= 0 (code 0 or 1), r keeps the error of the code sent, so the mean stays x.
// At n = 255 c <= 0 (code 254 or 255) while u < 1; when u >= 1 the carry cannot be sent and
// cannot be kept (r would leave its range), so it is dropped: above 255.0 the mean is 255, the
// DAC's rail. The code never wraps.
//
// Load (design review H8): at the edge on which the accumulator loads its preset (`load` high,
// the same rising edge that stores the preset, whose value arrives here as acc), this edge's code
// is computed from the fixed values of r and the LFSR (R_LOAD, SEED) instead of the registers, and
// the registers take their next values from those. The codes from the load on then depend only on
// the preset and the decisions after it: the transistor loop, whose logic runs from reset, and the
// model, which starts at the load, dither alike. rst_n sets the same values and DAC mid-code.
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
    input  logic [FB+7:0] acc,         // 8.FB value to be represented (luce_accum's acc_nxt)
    output logic [7:0]    dac          // DAC code, its mean equal to acc
);

    localparam logic [FB:0]  ONE    = (FB+1)'(1) << FB;      // one LSB in r's units
    // r is held as R = r + 1 in [0, 2) LSB, FB + 1 bits; loaded with r = 1/2
    localparam logic [FB:0]  R_LOAD = ONE + (ONE >> 1);
    localparam logic [15:0]  SEED   = 16'hACE1;               // any nonzero state
    localparam logic [7:0]   DAC_MID = 8'h80;                  // mid-code, as luce_accum's 128.0

    // Sixteen steps of the LFSR: a fresh 16-bit word each cycle.
    function automatic logic [15:0] lfsr16(input logic [15:0] s);
        logic [15:0] v;
        v = s;
        for (int i = 0; i < 16; i++) v = {v[14:0], v[15] ^ v[13] ^ v[12] ^ v[10]};
        return v;
    endfunction

    logic [FB:0]   err;          // R = r + 1
    logic [15:0]   lfsr;
    logic [FB:0]   err_use;      // R for this edge: R_LOAD at a load
    logic [15:0]   lfsr_use;     // LFSR for this edge: SEED at a load
    logic [7:0]    n;            // the accumulator's integer part
    logic [FB+1:0] s;            // R + f = u + 1, in [0, 3)
    /* verilator lint_off UNUSEDSIGNAL */
    logic [FB+1:0] t;            // R + f + D = u + D + 1, in [0, 4) (only its integer part is used)
    logic [FB+1:0] err_nxt;      // R + f + 1 - k_err: the next R, in [0, 2) (top bit always 0)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [1:0]    q;            // t's integer part: floor(u + D) + 1
    logic          u_ge1;        // u >= 1 (R + f >= 2)
    logic [1:0]    k_err;        // c + 1 as r counts it
    logic [1:0]    k_out;        // c + 1 as the DAC is sent it

    assign err_use  = load ? R_LOAD : err;
    assign lfsr_use = load ? SEED : lfsr;
    assign n        = acc[FB+7:FB];
    assign s        = {1'b0, err_use} + {2'b00, acc[FB-1:0]};
    assign t        = s + {2'b00, lfsr_use[15 -: FB]};
    assign q        = t[FB+1:FB];
    assign u_ge1    = s[FB+1];

    always_comb begin
        // c + 1 = floor(u + D) + 1 = t's integer part, limited to 2 (c = +1)
        k_err = (q == 2'd3) ? 2'd2 : q;
        k_out = k_err;
        if (n == 8'd0 && k_err == 2'd0) begin
            k_err = 2'd1;                       // bottom rail: no code -1, r keeps u
            k_out = 2'd1;
        end else if (n == 8'd255 && k_err == 2'd2) begin
            k_out = 2'd1;                       // top rail: no code 256
            if (!u_ge1) k_err = 2'd1;         // u < 1: r keeps u; else the carry is dropped
        end
    end

    assign err_nxt = s + {1'b0, ONE} - {k_err, FB'(0)};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            err  <= R_LOAD;
            lfsr <= SEED;
            dac  <= DAC_MID;
        end else begin
            err  <= err_nxt[FB:0];
            lfsr <= lfsr16(lfsr_use);
            dac  <= n + {6'd0, k_out} - 8'd1;
        end
    end

endmodule
