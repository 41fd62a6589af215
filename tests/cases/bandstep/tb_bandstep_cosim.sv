// Self-checking Icarus bench of benches/cosim/luce_bandstep_cosim.sv (benches/bandstep.py
// --selftest builds and runs it): the band register and the accumulator's load of acc -/+ step
// take effect on the same rising edge of ref, the gear drops to F = 2 there, the step happens once,
// the DAC's code follows on that edge, and acc - step saturates at 0 (acc + step at 255.996).
// Prints "PASS" or "FAIL: ..." lines.
`timescale 1ps/1ps

module tb_bandstep_cosim;
    logic [0:24] din;
    logic [0:17] dx;
    wire  [0:13] dout;
    int fails = 0;

    luce_bandstep_cosim dut (.din(din), .dx(dx), .dout(dout));

    task automatic set_bus(input int base, input int width, input int value);
        for (int k = 0; k < width; k++) din[base + k] = (value >> k) & 1;
    endtask

    task automatic set_x(input int base, input int width, input int value);
        for (int k = 0; k < width; k++) dx[base + k] = (value >> k) & 1;
    endtask

    function automatic int band_out();
        return {~dout[13], ~dout[12], ~dout[11], ~dout[10]};
    endfunction

    function automatic int dac_out();
        int c = 0;
        for (int k = 0; k < 8; k++) c |= (~dout[k] & 1) << k;
        return c;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            fails++;
            $display("FAIL: %s", what);
        end
    endtask

    // one case: preset p (8.8) at F = 7, band a -> b, step s, down d; bb alternating
    task automatic run_case(input int p, input int a, input int b, input int s, input bit d,
                            input bit rails);
        logic [15:0] acc0;
        int want;
        din = '0;
        dx = '0;
        set_bus(5, 16, p);
        set_bus(21, 3, 7);
        din[24] = 1'b1;                     // preset_gear: start at F = 7
        set_x(0, 4, a);
        set_x(4, 4, b);
        set_x(8, 8, s);
        dx[16] = d;
        din[1] = 1'b0;                      // reset
        #1000 din[1] = 1'b1;
        din[4] = 1'b1;                      // load the preset on the next edge
        #600 din[0] = 1'b1; #1600 din[0] = 1'b0;
        din[4] = 1'b0;
        check(band_out() == a, $sformatf("band %0d after reset, %0d expected", band_out(), a));
        check(dut.gear == 1'b1, "gear not loaded with the preset");
        for (int k = 0; k < 6; k++) begin
            din[2] = k[0];
            #1600 din[0] = 1'b1; #1600 din[0] = 1'b0;
        end
        check(band_out() == a, "band moved before the step request");
        dx[17] = 1'b1;                      // step request, mid-cycle
        #1600;
        acc0 = dut.acc;
        din[0] = 1'b1;
        #100;
        check(band_out() == b, $sformatf("band %0d after the step edge, %0d expected", band_out(), b));
        want = d ? int'(acc0) - (s << 8) : int'(acc0) + (s << 8);
        check((want < 0 || want > 16'hFFFF) == rails, "the case does not reach the rail it is meant to");
        want = want < 0 ? 0 : want > 16'hFFFF ? 16'hFFFF : want;
        check(dut.acc == 16'(want),
              $sformatf("acc %h after the step from %h, step %0d down %0d: %h expected", dut.acc, acc0, s, d, want));
        check(dut.gear == 1'b0, "gear not back to F = 2 at the step");
        check(dac_out() == (want >> 8) || dac_out() == (want >> 8) + 1, $sformatf("DAC code %0d after the step edge, %0d or one more expected",
                                                               dac_out(), want >> 8));
        #1500 din[0] = 1'b0;
        for (int k = 0; k < 4; k++) begin
            #1600 din[0] = 1'b1; #1600 din[0] = 1'b0;
        end
        check(band_out() == b, "band moved again");
    endtask

    initial begin
        din = '0;
        dx = '0;
        // band 7 -> 8, code 250 (+ the walk) down by 146
        run_case(16'(250 << 8), 7, 8, 146, 1'b1, 1'b0);
        // band 9 -> 8, code 3 up by 140: acc + step
        run_case(16'(3 << 8), 9, 8, 140, 1'b0, 1'b0);
        // saturation: code 10 down by 146 gives 0; code 200 up by 146 gives 255.996
        run_case(16'(10 << 8), 7, 8, 146, 1'b1, 1'b1);
        run_case(16'(200 << 8), 9, 8, 146, 1'b0, 1'b1);
        if (fails == 0) $display("PASS");
        $finish;
    end
endmodule
