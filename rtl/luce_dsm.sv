// luce_dsm: first-order delta-sigma of the accumulator's fraction onto the DAC's LSB.
//
// Each rising edge of ref: {carry, err} <= err + fraction, and dac <= integer + carry,
// saturating at 255. The carries' density is the fraction, so the DAC's mean code equals the
// accumulator's value and the proportional path holds no sub-LSB frequency error (design review
// R3). Over any 2^FB cycles at a constant accumulator the sum of the codes is exactly 2^FB times
// its value (in 8.FB); the quantisation error is shaped first order and dithers at up to f_ref/2.
// Above 255.0 the carry is lost to the saturation and the mean is 255: that is the DAC's rail.
//
// err resets to one half, which centres the quantisation error (a short window's mean lies within
// half an LSB of the accumulator) and gives a known state. dac is a register: the DAC's switches
// see one clean edge a cycle, no adder glitches.

`timescale 1ps/1ps

module luce_dsm #(
    parameter int FB = 10              // fraction bits of the accumulator (luce_accum's FB)
) (
    input  logic          clk,         // ref
    input  logic          rst_n,       // asynchronous reset, active low
    input  logic [FB+7:0] acc,         // 8.FB value to be represented (luce_accum's acc_nxt)
    output logic [7:0]    dac          // DAC code, its mean equal to acc
);

    localparam logic [FB-1:0] ERR_MID = FB'(1) << (FB - 1);  // half an LSB: centred error
    localparam logic [7:0]    DAC_MID = 8'h80;   // mid-code, as luce_accum's reset value 128.0

    logic [FB-1:0] err;
    logic [FB:0]   frac_sum;     // {carry, err + fraction}
    logic [8:0]    code_sum;     // integer code + carry, one bit wider to see 256

    assign frac_sum = {1'b0, err} + {1'b0, acc[FB-1:0]};
    assign code_sum = {1'b0, acc[FB+7:FB]} + {8'd0, frac_sum[FB]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            err <= ERR_MID;
            dac <= DAC_MID;
        end else begin
            err <= frac_sum[FB-1:0];
            dac <= code_sum[8] ? 8'hFF : code_sum[7:0];
        end
    end

endmodule
