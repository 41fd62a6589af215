// luce_bandstep_cosim: the integral path with a band register and one band step, for ngspice's
// d_cosim (Icarus), used by the band-step bench (benches/bandstep.py).
//
// The integral path is rtl/luce_ipath.sv, as in luce_ipath_cosim; around it this wrapper stands in
// for the sequencer's band step with the loop closed (design review C4, E2): a 4-bit band
// register, set to band_a by reset and at each rising edge of ref until the step, and, on the
// first rising edge of ref at which step_req is high, the band register takes band_b and the accumulator loads its own value moved by the band
// step, acc - step (down = 1) or acc + step (down = 0), saturated at 0 and 255.996, with the
// gear at F = 2 (preset_gear 0). Both take effect on that one edge, as flops clocked by ref. It
// steps once. Build it as the only top-level module:
//   iverilog -g2012 -s luce_bandstep_cosim -o luce_bandstep_cosim.vvp \
//       benches/cosim/luce_bandstep_cosim.sv rtl/luce_accum.sv rtl/luce_dsm.sv rtl/luce_ipath.sv
// Time unit 1 ps.
//
// Two input ports, each at most 32 bits: ngspice's Icarus shim hands each port over as one 32-bit
// VPI vector value, so a wider port's upper bits are lost (a 43-bit port left the logic in reset:
// doc/failures.md). The d_cosim instance's input list is din's bits, then dx's.
// din[0..24]  as luce_ipath_cosim: ref, rst_n, bb, hold, load, preset[16], f_lock[3], preset_gear
// dx[i]       band_a[i], i = 0..3 (the band from reset)
// dx[4+i]     band_b[i], i = 0..3 (the band after the step)
// dx[8+i]     step[i], i = 0..7 (the band step in whole DAC LSB)
// dx[16]      down (1: the new band is faster, the code moves down by step)
// dx[17]      step_req
// dout[0..9]  as luce_ipath_cosim: ~dac[8], ~gear, ~bb_q
// dout[10+i]  ~band[i], i = 0..3
// Every output is handed out inverted: each bridged bit drives the IP through one kit inverter.

`timescale 1ps/1ps

module luce_bandstep_cosim (
    input  wire [0:24] din,
    input  wire [0:17] dx,
    output wire [0:13] dout
);

    wire        clk   = din[0];
    wire        rst_n = din[1];
    wire [15:0] preset_pin;
    wire [2:0]  f_lock;
    wire [3:0]  band_a, band_b;
    wire [7:0]  step;
    wire        down     = dx[16];
    wire        step_req = dx[17];

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : g_preset
            assign preset_pin[i] = din[5 + i];
        end
        for (i = 0; i < 3; i = i + 1) begin : g_flock
            assign f_lock[i] = din[21 + i];
        end
        for (i = 0; i < 4; i = i + 1) begin : g_band
            assign band_a[i] = dx[i];
            assign band_b[i] = dx[4 + i];
        end
        for (i = 0; i < 8; i = i + 1) begin : g_step
            assign step[i] = dx[8 + i];
        end
    endgenerate

    logic [3:0]  band;
    logic        done;
    wire         step_now = step_req && !done;

    wire [15:0] acc;
    // acc -/+ step in 8.8, one bit wider to see the rails
    wire [16:0] moved_dn = {1'b0, acc} - {1'b0, step, 8'd0};
    wire [16:0] moved_up = {1'b0, acc} + {1'b0, step, 8'd0};
    wire [15:0] moved    = down ? (moved_dn[16] ? 16'h0000 : moved_dn[15:0])
                                : (moved_up[16] ? 16'hFFFF : moved_up[15:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= band_a;
            done <= 1'b0;
        end else if (!done) begin
            band <= step_now ? band_b : band_a;
            done <= step_now;
        end
    end

    wire [7:0] dac;
    wire [3:0] f_now;
    wire       bb_q, gear, rail_lo, rail_hi;

    luce_ipath u_ipath (
        .clk     (clk),
        .rst_n   (rst_n),
        .bb      (din[2]),
        .hold    (din[3]),
        .load    (din[4] || step_now),
        .preset  (step_now ? moved : preset_pin),
        .preset_gear (step_now ? 1'b0 : din[24]),
        .regear  (1'b0),
        .f_lock  (f_lock),
        .fine    (1'b0),
        .f_fine  (4'd9),
        .gdown   (1'b0),      // no lock detector: no ladder
        .g_low   (),
        .g_top   (),
        .dac     (dac),
        .acc     (acc),
        .f_now   (f_now),
        .bb_q    (bb_q),
        .gear    (gear),
        .rail_lo (rail_lo),
        .rail_hi (rail_hi)
    );

    assign dout = ~{dac[0], dac[1], dac[2], dac[3], dac[4], dac[5], dac[6], dac[7], gear, bb_q,
                    band[0], band[1], band[2], band[3]};

endmodule
