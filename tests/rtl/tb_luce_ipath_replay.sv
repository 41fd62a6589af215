// luce_ipath under Icarus from reset to a load and on: the code sequence that the model's
// Verilated luce_ipath must give from its load, code for code (model/tests/test_replay.cpp; design
// review H8). The transistor loop's logic (d_cosim, Icarus) runs from reset and the model's
// starts at the load, so the codes after the load must not depend on what ran before it.
//
// From reset: N_PRE cycles of decisions at F = 2 and then F = 7 (the accumulator walks, the
// delta-sigma's LFSR and error register move on), then a load of PRESET with its gear (F = f_lock
// = 7, fine = 0, as the model's step runs load it), then N_POST cycles of a fixed pseudo-random
// decision pattern (a 31-bit LFSR, a different one from the product's). The file (+out=PATH)
// holds the load's settings, the load edge's code, then one line a cycle: the decision applied at
// that edge and the DAC's code after it. Prints "1 passed, 0 failed" when the file is written.

`timescale 1ps/1ps

module tb_luce_ipath_replay;

    localparam int T = 3200;             // ref period, ps
    localparam int DLY = 100;            // the StrongARM's delay after ref's rising edge, ps
    localparam int N_PRE = 523;          // cycles between reset and the load (any number)
    localparam int N_POST = 4000;        // cycles after the load
    localparam logic [15:0] PRESET = 16'hA8FF;   // 168.996: a fraction near a whole code (H3)

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bb = 1'b0;
    logic        hold = 1'b0;
    logic        load = 1'b0;
    logic [15:0] preset = 16'h0000;
    logic        preset_gear = 1'b0;
    logic        regear = 1'b0;
    logic [2:0]  f_lock = 3'd7;
    logic        fine = 1'b0;
    logic [3:0]  f_fine = 4'd9;
    logic        gdown = 1'b0;      // no lock detector: the ladder stays at f_fine
    wire         g_low, g_top;
    wire  [7:0]  dac;
    wire  [15:0] acc;
    wire  [3:0]  f_now;
    wire         bb_q, gear, rail_lo, rail_hi;

    luce_ipath dut (
        .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(load), .preset(preset),
        .preset_gear(preset_gear), .regear(regear), .f_lock(f_lock), .fine(fine), .f_fine(f_fine), .gdown(gdown), .g_low(g_low), .g_top(g_top),
        .dac(dac), .acc(acc), .f_now(f_now), .bb_q(bb_q), .gear(gear), .rail_lo(rail_lo), .rail_hi(rail_hi)
    );

    always #(T/2) clk = ~clk;

    task automatic tick();
        @(posedge clk);
        #(DLY);
    endtask

    // the decision pattern: bit 0 of a 31-bit LFSR (x^31 + x^28 + 1), two steps a cycle
    logic [30:0] pat = 31'h2545_F491;
    function automatic logic [30:0] pat_next(input logic [30:0] v);
        repeat (2) v = {v[29:0], v[30] ^ v[27]};
        return v;
    endfunction

    initial begin : run
        string path;
        int fd;
        if (!$value$plusargs("out=%s", path)) begin
            $display("replay: no +out=PATH");
            $display("0 passed, 1 failed");
            $finish;
        end
        fd = $fopen(path, "w");
        if (fd == 0) begin
            $display("replay: cannot write %s", path);
            $display("0 passed, 1 failed");
            $finish;
        end
        #1 rst_n = 1'b0;
        #(T) rst_n = 1'b1;
        tick();
        // before the load: a walk with reversals (the gear shifts), the DSM running
        repeat (N_PRE) begin
            bb = pat[0];
            pat = pat_next(pat);
            tick();
        end
        // the load: the first decision after it is set before the falling edge after the load edge
        pat = 31'h1D6B_3A07;
        bb = pat[0];
        preset = PRESET;
        preset_gear = 1'b1;
        load = 1'b1;
        tick();
        load = 1'b0;
        $fdisplay(fd, "# luce_ipath from reset, %0d cycles, then a load: written by tests/rtl/tb_luce_ipath_replay.sv", N_PRE);
        $fdisplay(fd, "# (tests/rtl/replay.sh) at test time; one line a cycle after the load: bb applied, DAC code");
        $fdisplay(fd, "preset %0d", PRESET);
        $fdisplay(fd, "gear 1");
        $fdisplay(fd, "f_lock %0d", f_lock);
        $fdisplay(fd, "load_code %0d", dac);
        repeat (N_POST) begin
            logic b;
            b = pat[0];
            pat = pat_next(pat);
            tick();                              // applies b (retimed at the falling edge before)
            $fdisplay(fd, "%0d %0d", b, dac);
            bb = pat[0];                         // the next decision, before the falling edge
        end
        $fdisplay(fd, "end %0d", N_POST);
        $fclose(fd);
        $display("replay: %0d codes after the load written to %s", N_POST, path);
        $display("1 passed, 0 failed");
        $finish;
    end

endmodule
