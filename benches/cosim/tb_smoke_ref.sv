// Reference for the d_cosim smoke deck: the same wrapper (luce_ipath_cosim) in Icarus alone, with
// the deck's stimulus. benches/cosim/smoke.py writes the stimulus rows as din words ($readmemb,
// din[0] leftmost; din[0] itself, ref, is made here) and passes the times in ps as plusargs:
//   +tper  reference period          +tref0  rising edge 0 of ref (through vdd/2)
//   +tin   a row's delay after its rising edge (through vdd/2)
//   +nrow  rows in +rows=FILE         +rows   the din file
// Row 0 holds from time 0 (rst_n falls at 1 ps: the flops' asynchronous reset); row k > 0 is
// driven tin after rising edge k. Prints one line per rising edge k = 0 .. nrow, a quarter period
// after it, with the outputs' true values:
//   k <k> dac <code> gear <0|1> bbq <0|1>
// A missing plusarg or file is an error: "ERROR" and exit status 1.

`timescale 1ps/1ps

module tb_smoke_ref;

    logic [0:24] din;             // unknown at power-up, as the flops are
    wire  [0:9]  dout;

    luce_ipath_cosim dut (.din(din), .dout(dout));

    // the true outputs, as the kit inverters in the deck restore them
    wire  [0:9]  tv = dut.DRIVE_INVERTED ? ~dout : dout;

    longint tper, tref0, tin, nrow;
    string  rows_file;
    logic [0:24] rows [0:1023];
    logic [0:24] last;

    function automatic longint need(input string name);
        longint v;
        if (!$value$plusargs({name, "=%d"}, v)) begin
            $display("ERROR: plusarg +%s missing", name);
            $fatal(1);
        end
        return v;
    endfunction

    initial begin
        tper = need("tper"); tref0 = need("tref0"); tin = need("tin"); nrow = need("nrow");
        if (!$value$plusargs("rows=%s", rows_file)) begin
            $display("ERROR: plusarg +rows missing");
            $fatal(1);
        end
        if (nrow < 1 || nrow > 1024) begin
            $display("ERROR: +nrow=%0d out of range", nrow);
            $fatal(1);
        end
        for (int i = 0; i < 1024; i++) rows[i] = 'x;
        $readmemb(rows_file, rows, 0, int'(nrow) - 1);
        last = rows[nrow - 1];
        if ($isunknown(last)) begin
            $display("ERROR: %s does not hold %0d rows", rows_file, nrow);
            $fatal(1);
        end
        din = rows[0];
        din[0] = 1'b0;
        din[1] = 1'bx;
        #1 din[1] = rows[0][1];
    end

    // ref: rises at tref0 + k*tper, falls half a period later
    initial begin
        #2;
        #(tref0 - 2);
        forever begin
            din[0] = 1'b1;
            #(tper / 2) din[0] = 1'b0;
            #(tper - tper / 2);
        end
    end

    // rows 1 .. nrow-1, tin after their rising edge
    initial begin
        #2;
        #(tref0 + tper + tin - 2);
        for (longint k = 1; k < nrow; k++) begin
            din[1:24] = rows[k][1:24];
            #(tper);
        end
    end

    initial begin
        #2;
        #(tref0 + tper / 4 - 2);
        for (longint k = 0; k <= nrow; k++) begin
            $display("k %0d dac %0d gear %0d bbq %0d", k,
                     {tv[7], tv[6], tv[5], tv[4], tv[3], tv[2], tv[1], tv[0]}, tv[8], tv[9]);
            #(tper);
        end
        $finish;
    end

endmodule
