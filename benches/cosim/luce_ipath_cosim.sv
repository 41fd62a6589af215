// luce_ipath_cosim: bench-level wrapper of the integral path for ngspice's d_cosim (Icarus).
//
// One input vector and one output vector, declared ascending ([0:N]) so that the k-th net in
// the d_cosim instance's input (or output) bracket list is din[k] (dout[k]): ngspice's Icarus
// shim hands a port's bits over leftmost first. Build it as the only top-level module:
//   iverilog -g2012 -s luce_ipath_cosim -o luce_ipath_cosim.vvp \
//       benches/cosim/luce_ipath_cosim.sv rtl/luce_accum.sv rtl/luce_dsm.sv rtl/luce_ipath.sv
// Time unit 1 ps: the shim counts Icarus time in units of the simulation's precision.
//
// din[0]      ref (clk)          din[5+i]   preset[i], i = 0..15 (8.8, LSB first)
// din[1]      rst_n              din[21+i]  f_lock[i], i = 0..2
// din[2]      bb (StrongARM q)
// din[3]      hold
// din[4]      load                din[24]    preset_gear (load also sets the gear: F = f_lock)
// dout[i]     ~dac[i], i = 0..7 (d0 = LSB, the DAC's port order)
// dout[8]     ~gear
// dout[9]     ~bb_q (the decision retimed on ref's falling edge)
// The lock detector is not here: fine is tied low, so after the gear shift F stays at f_lock (the
// loop bench's held cycles at F = 7, design review B1); luce_ctrl steps at f_fine once locked.
// Every output is handed out inverted (DRIVE_INVERTED = 1): each bridged bit drives the DAC
// through one kit inverter (INVx1_ASAP7_75t_R, 2 devices a bit), whose output is the true bit.
// Build with -P luce_ipath_cosim.DRIVE_INVERTED=0 for true outputs (kit buffers as drivers).

`timescale 1ps/1ps

module luce_ipath_cosim #(
    parameter bit DRIVE_INVERTED = 1'b1
) (
    input  wire [0:24] din,
    output wire [0:9]  dout
);

    wire [15:0] preset;
    wire [2:0]  f_lock;
    wire [7:0]  dac;
    wire [15:0] acc;
    wire [3:0]  f_now;
    wire        bb_q, gear, rail_lo, rail_hi;
    wire [0:9]  out_true;

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : g_preset
            assign preset[i] = din[5 + i];
        end
        for (i = 0; i < 3; i = i + 1) begin : g_flock
            assign f_lock[i] = din[21 + i];
        end
        for (i = 0; i < 8; i = i + 1) begin : g_dac
            assign out_true[i] = dac[i];
        end
    endgenerate
    assign out_true[8] = gear;
    assign out_true[9] = bb_q;
    assign dout = DRIVE_INVERTED ? ~out_true : out_true;

    luce_ipath u_ipath (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .bb      (din[2]),
        .hold    (din[3]),
        .load    (din[4]),
        .preset  (preset),
        .preset_gear (din[24]),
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

endmodule
