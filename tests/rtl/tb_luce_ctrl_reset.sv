// Reset bench of luce_ctrl: every output bit known in reset and after release.
//
// Inputs are driven to known values (ref and fb running, bb low, no write); rst_n starts unknown
// and goes low 1 ps later. Outputs are sampled before the first clock edge, after three cycles in
// reset, and eight cycles after release; reg_rdata is read at all 16 addresses each time. It
// instantiates luce_ctrl with its default parameters only, so a gate-level netlist fits too.
// Prints "unknown bits <when>: N" for each sample and, last, "unknown outputs: N".

`timescale 1ps/1ps

module tb_luce_ctrl_reset;

    localparam int T   = 3200;    // ref, 312.5 MHz
    localparam int TFB = 3070;    // fb, a little fast, unrelated to ref

    logic        clk = 1'b0, fb = 1'b0, rst_n, bb = 1'b0, reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    wire  [15:0] reg_rdata;
    wire         bias_en, open, fup, fdn, half, lock, cal_fail, ref_lost;
    wire  [3:0]  trim, band;
    wire  [1:0]  sel;
    wire  [7:0]  dac;

    luce_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb(fb), .bb(bb), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .bias_en(bias_en), .open(open), .fup(fup),
        .fdn(fdn), .half(half), .trim(trim), .band(band), .sel(sel), .dac(dac), .lock(lock),
        .cal_fail(cal_fail), .ref_lost(ref_lost)
    );

    always #(T/2)   clk = ~clk;
    always #(TFB/2) fb  = ~fb;

    int total = 0;

    function automatic int count_xz(input logic [63:0] v, input int n);
        int c = 0;
        for (int i = 0; i < n; i++) if (v[i] === 1'bx || v[i] === 1'bz) c++;
        return c;
    endfunction

    // every output bit once, and reg_rdata at each address
    task automatic sample(input string when);
        int n;
        n = count_xz({bias_en, open, fup, fdn, half, trim, band, sel, dac, lock, cal_fail, ref_lost}, 30);
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #20;
            n += count_xz({48'd0, reg_rdata}, 16);
        end
        reg_addr = 4'd0;
        $display("unknown bits %s: %0d", when, n);
        total += n;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #9 sample("in reset, before any clock edge");
        repeat (3) @(posedge clk);
        #100 sample("after three cycles in reset");
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #100 sample("eight cycles after release");
        $display("unknown outputs: %0d", total);
        $finish;
    end

endmodule
