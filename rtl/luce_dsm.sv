// luce_dsm: first-order delta-sigma of the accumulator's fraction onto the DAC's LSB.
//
// Each rising edge of ref: {carry, err} <= err + acc[7:0], and dac <= acc[15:8] + carry,
// saturating at 255. The carries' density is acc[7:0]/256, so the DAC's mean code equals the
// accumulator's value and the proportional path holds no sub-LSB frequency error (design review
// R3). Over any 256 cycles at a constant acc the sum of the codes is exactly 256 x acc (in 8.8);
// the quantisation error is shaped first order and dithers at up to f_ref/2. Above 255.0 the
// carry is lost to the saturation and the mean is 255: that is the DAC's rail.
//
// err resets to 0x80, which centres the quantisation error (a short window's mean lies within
// half an LSB of acc) and gives a known state. dac is a register: the DAC's switches see one
// clean edge a cycle, no adder glitches.

`timescale 1ps/1ps

module luce_dsm (
    input  logic        clk,       // ref
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic [15:0] acc,       // 8.8 value to be represented (luce_accum's acc_nxt)
    output logic [7:0]  dac        // DAC code, its mean equal to acc
);

    localparam logic [7:0] ERR_MID = 8'h80;   // half an LSB: centred quantisation error
    localparam logic [7:0] DAC_MID = 8'h80;   // mid-code, as luce_accum's reset value 128.0

    logic [7:0] err;
    logic [8:0] frac_sum;     // {carry, err + fraction}
    logic [8:0] code_sum;     // integer code + carry, one bit wider to see 256

    assign frac_sum = {1'b0, err} + {1'b0, acc[7:0]};
    assign code_sum = {1'b0, acc[15:8]} + {8'd0, frac_sum[8]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            err <= ERR_MID;
            dac <= DAC_MID;
        end else begin
            err <= frac_sum[7:0];
            dac <= code_sum[8] ? 8'hFF : code_sum[7:0];
        end
    end

endmodule
