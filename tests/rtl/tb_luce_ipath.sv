// Self-checking Icarus bench of the integral path (luce_ipath = luce_accum + luce_dsm).
//
// The reference runs at 312.5 MHz (3200 ps). Like the StrongARM, the bench moves bb, and the
// sequencer's hold, load and preset, DLY ps after ref's rising edge (100 ps unless a case sets
// it). A decision driven after rising edge k is retimed at the falling edge k and applied at
// rising edge k+1.
//
// Cases: reset state (no unknown output, async reset mid-run), step sizes at F = 2, 5 and 7,
// gear shift after exactly four reversals (held cycles count none, a load restarts the count),
// the third gear (fine = 1: steps at f_fine = 9 and 10, 0 keeping f_lock, 13 acting as 10, none
// before the gear shift), saturation at both rails, load and hold; the dithered delta-sigma
// (luce_dsm, design review H3), each code within one of the value's nearest code and the sum of
// the codes exactly N * x + r(0) - r(N) (r its error register, so within 9/4 LSB of N * x): held
// (loop open, no dither) in luce_ipath over 1024 cycles at 100 + 1/1024 and over 256 cycles at
// fractions 0.1, 0.5 and 0.9 of codes 0, 100 and 254; luce_dsm alone with the loop closed over
// 2^16 cycles at 100 + 0, 1/4, 1/2 and 1023/1024 (at 100.0 and 100 + 1023/1024 the code must
// keep moving both ways), on 100.0 one cycle after a load at 100 - 1/4, 100, 100 + 1/4 and
// 100 + 1/2 (r's fraction 1/4, 1/2, 3/4 and 0: at each the code keeps moving both ways and sits
// on 100 at most 3/4 of 4096 cycles), held at 100.0 (every code 100), and at the rails 0.0 (no code below 0),
// 255.0 and 255.996 (every code 255); the reload at a load (design review H8: the same preset and
// decisions give the same 201 codes after loads 0, 37 and 1000 cycles apart); the StrongARM
// delay swept 20-200 ps around 128.0 with bb toggling (design review R6: no accumulator step over
// F = 2's, every code the delta-sigma's for the stored accumulator, and the adder's result never
// moving between a rising edge and the next falling edge; the dithered codes themselves may step
// by two, m - 1 -> m + 1); and 3000 cycles of fixed-seed random decisions, holds and loads
// against a cycle model of the accumulator and the dithered delta-sigma.
//
// The decision's next states (design review K2): luce_ipath works out the accumulator and the
// delta-sigma for both decisions from ref's rising edge and the retimed decision only selects.
// luce_ipath_prev (tests/cases/rtl/luce_ipath_prev.sv, the path as it was, the decision fed
// through) runs beside it on the same inputs through the whole bench, and every cycle's DAC code,
// accumulator and gear must agree (the ladder idle: gdown low); and a case of 40000 cycles of
// fixed-seed random decisions, StrongARM delays of 20-200 ps, F from 2 to 10, regears, holds and
// loads next to carries (127/128, 63/64, 0 and 255) does the same.
//
// Prints "FAIL: ..." for each failed check, "unknown outputs after reset: N" and, last,
// "N passed, N failed".

`timescale 1ps/1ps

module tb_luce_ipath;

    localparam int T = 3200;              // ref period, ps

    logic        clk = 1'b0;
    logic        rst_n;                   // unknown at power-up, driven low at 1 ps
    logic        bb = 1'bx;               // the StrongARM has not decided yet
    logic        hold = 1'b1;
    logic        load = 1'b0;
    logic [15:0] preset = 16'h0000;
    logic [2:0]  f_lock = 3'd7;
    logic        fine = 1'b0;
    logic [3:0]  f_fine = 4'd9;
    logic        gdown = 1'b0;      // no lock detector: the ladder stays at f_fine
    wire         g_low, g_top;
    logic        preset_gear = 1'b0;
    logic        regear = 1'b0;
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

    // the path as it was (the decision fed through), on the same inputs: same codes every cycle
    wire [7:0]  p_dac;
    wire [15:0] p_acc;
    wire [3:0]  p_f_now;
    wire        p_bb_q, p_gear, p_rail_lo, p_rail_hi;
    luce_ipath_prev prev (
        .clk(clk), .rst_n(rst_n), .bb(bb), .hold(hold), .load(load), .preset(preset),
        .preset_gear(preset_gear), .regear(regear), .f_lock(f_lock), .fine(fine), .f_fine(f_fine),
        .dac(p_dac), .acc(p_acc), .f_now(p_f_now), .bb_q(p_bb_q), .gear(p_gear), .rail_lo(p_rail_lo),
        .rail_hi(p_rail_hi)
    );
    int prev_cycles = 0, prev_diff = 0;
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            prev_cycles++;
            if (dac !== p_dac || acc !== p_acc || gear !== p_gear || f_now !== p_f_now) begin
                prev_diff++;
                if (prev_diff <= 5)
                    $display("FAIL: K2: dac %0d acc %h gear %b F %0d, as it was %0d %h %b %0d", dac, acc, gear,
                             f_now, p_dac, p_acc, p_gear, p_f_now);
            end
        end
    end

    // luce_dsm alone, for the delta-sigma's cases at a constant value with the loop closed (in
    // luce_ipath an accumulator that is not held moves every cycle)
    logic [17:0] d_acc = 18'h19000;
    logic        d_load = 1'b0;
    logic        d_hold = 1'b0;
    wire  [7:0]  d_dac;

    luce_dsm #(.FB(10)) dsm1 (.clk(clk), .rst_n(rst_n), .load(d_load), .hold(d_hold), .acc0(d_acc), .acc1(d_acc),
                              .sel(1'b0), .dac(d_dac));

    // delta-sigma cases: integer codes and fractions in 1/256 LSB
    int lo_list[3] = '{0, 100, 254};
    int fr16[4] = '{0, 256, 512, 1023};     // fractions in 1/1024 LSB for the 2^16-cycle means
    int fr_hist[4] = '{-256, 0, 256, 512};  // a cycle at 100 + q/1024 before 100.0: r's fraction 1/4, 1/2, 3/4, 0
    int gap_list[3] = '{0, 37, 1000};       // cycles between the loads of the reload case
    int fr_list[3] = '{26, 128, 230};     // 0.1, 0.5, 0.9 LSB (26/256 = 0.102, 230/256 = 0.898)
    int npass = 0, nfail = 0, unknown_outputs = 0;
    int dly = 100;                        // StrongARM and sequencer output delay, ps

    task automatic check(input bit ok, input string what);
        if (ok) npass++;
        else begin
            nfail++;
            $display("FAIL: %s (t = %0t ps)", what, $time);
        end
    endtask

    function automatic int outputs_unknown();
        return $isunknown(dac) + $isunknown(acc) + $isunknown(bb_q) + $isunknown(gear)
             + $isunknown(rail_lo) + $isunknown(rail_hi) + $isunknown(f_now);
    endfunction

    // Wait for the next rising edge of ref, then the StrongARM's delay.
    task automatic tick();
        @(posedge clk);
        #(dly);
    endtask

    // Drive one decision and let it be applied: returns just after the edge that applies it.
    task automatic decide(input logic b);
        bb = b;
        tick();
    endtask

    // Load a preset (taking effect at the next edge), then leave load low and hold as given.
    task automatic do_load(input logic [15:0] v, input logic hold_after);
        preset = v;
        load = 1'b1;
        tick();
        load = 1'b0;
        hold = hold_after;
    endtask

    // Run a delta-sigma for nwin edges at a constant value, summing the codes: luce_dsm alone
    // (dsm1, loaded with a_in and run with hold = h_in) when a_in >= 0, else luce_ipath with its
    // accumulator held. Checks each code within one of the value's nearest code m and, unless
    // `dropped` (above 255.0, where the excess is dropped at the rail), the sum: exactly
    // nwin * acc + r(0) - r(nwin) in 1/1024 LSB (r the error register), and so within the
    // register's span of 9/4 LSB of nwin * acc. n_lo, n_hi: codes below and above m.
    task automatic dsm_window(input int nwin, input int a_in, input bit h_in, input string what,
                              input bit dropped, output int sum, output int n_lo, output int n_hi);
        int a, n, r0, r1, bad, code;
        bit alone;
        alone = a_in >= 0;
        if (alone) begin
            d_acc = 18'(a_in); d_hold = h_in; d_load = 1'b1;
            tick();
            d_load = 1'b0;
        end
        a = alone ? a_in : int'(dut.u_acc.a);
        n = nearest(a);
        r0 = alone ? int'(dsm1.err) : int'(dut.u_dsm.err);
        sum = 0; bad = 0; n_lo = 0; n_hi = 0;
        repeat (nwin) begin
            tick();
            code = alone ? int'(d_dac) : int'(dac);
            sum += code;
            if (code < n - 1 || code > n + 1) bad++;
            if (code < n) n_lo++;
            if (code > n) n_hi++;
            if (!alone && int'(dut.u_acc.a) != a) bad++;
        end
        r1 = alone ? int'(dsm1.err) : int'(dut.u_dsm.err);
        check(bad == 0, $sformatf("DSM %s: %0d codes more than one from %0d (or acc moved)", what, bad, n));
        if (!dropped) begin
            check(longint'(sum) * 1024 == longint'(nwin) * a + r0 - r1, $sformatf(
                  "DSM %s: sum %0d over %0d cycles, want %0d + (%0d - %0d)/1024", what, sum, nwin,
                  longint'(nwin) * a / 1024, r0, r1));
            check((longint'(sum) * 1024 - longint'(nwin) * a) < 2304 &&
                  (longint'(nwin) * a - longint'(sum) * 1024) < 2304,
                  $sformatf("DSM %s: sum %0d more than the error register's span from %0d * %0d/1024",
                  what, sum, nwin, a));
        end
    endtask

    // ---- R6 monitor: the adder's result may move only at a rising edge (acc) or a falling edge
    // (bb_q), never while the StrongARM's output is moving after the rising edge. ----
    bit   r6_watch = 0;
    int   r6_moves = 0;
    time  t_rise = 0;
    always @(posedge clk) t_rise = $time;
    // the value that the next rising edge stores: the retimed decision's pick of the two candidates
    wire [17:0] acc_pick = dut.u_acc.bb_q ? dut.u_acc.acc_nxt1 : dut.u_acc.acc_nxt0;
    always @(acc_pick) begin
        if (r6_watch && ($time - t_rise) > 0 && ($time - t_rise) < T/2) begin
            r6_moves++;
            $display("FAIL: adder input moved %0t ps after the rising edge", $time - t_rise);
        end
    end

    // ---- cycle model for the random run: the accumulator in 8.10 (m_acc), its top 16 bits on acc ----
    int m_acc, m_err, m_lfsr, m_dac, m_rev, m_gear, m_seen, m_last, m_rlast;

    task automatic model_reset();
        m_acc = 131072; m_err = 1792; m_lfsr = 'hACE1; m_dac = 128; m_rev = 0; m_gear = 0; m_seen = 0;
        m_last = 0; m_rlast = 131072;
    endtask

    // The dithered delta-sigma, written from its equations: x = a / 1024 (255.0 at most, the
    // rail), m = floor(x + 1/2), g = x - m, r = m_err / 1024 - 5/4 in (-9/8, 9/8), D = 5/4 U - 5/8
    // (U the LFSR's top 10 bits / 1024; D = -1/2 while held); code m + c, c = floor(r + g + D + 1/2)
    // limited to -1..+1 (to >= 0 at m = 0, <= 0 at m = 255), r <= r + g - c. The LFSR (x^16 + x^14 + x^13 + x^11 + 1) steps 16
    // times an unheld edge. A load edge starts from r = 1/2 and the seed.
    function automatic int lfsr16(input int v);
        repeat (16) v = ((v << 1) | (((v >> 15) ^ (v >> 13) ^ (v >> 12) ^ (v >> 10)) & 1)) & 'hFFFF;
        return v;
    endfunction

    function automatic int nearest(input int a);   // m for the accumulator a (8.10)
        return ((a > 255 * 1024 ? 255 * 1024 : a) + 512) >> 10;
    endfunction

    task automatic dsm_edge(input int a, input int l, input int h);
        int r, lf, xq, m, g, c, dd;
        r  = l ? 1792 : m_err;
        lf = l ? 'hACE1 : m_lfsr;
        xq = a > 255 * 1024 ? 255 * 1024 : a;
        m  = (xq + 512) >> 10;
        g  = xq - m * 1024;                           // [-512, 512)
        dd = h ? 128 : (lf >> 6) + (lf >> 8);         // (D + 5/8) * 1024, D = -1/2 held
        c  = (r - 1408 + g + dd + 4096) / 1024 - 4;   // floor(r + g + D + 1/2)
        if (c > 1) c = 1;
        if (c < -1) c = -1;
        if (m == 0 && c < 0) c = 0;
        if (m == 255 && c > 0) c = 0;
        m_err  = r + g - c * 1024;
        m_lfsr = h ? lf : lfsr16(lf);
        m_dac  = m + c;
    endtask

    // One rising edge with the inputs (retimed decision d, hold h, load l, fine gear fn at ff) as
    // the RTL sees them.
    task automatic model_edge(input int d, input int h, input int l, input int p, input int fl,
                              input int fn, input int ff);
        int f, s, c;
        if (l) begin
            m_acc = p * 4; m_seen = 0; m_last = 0; m_rev = 0; m_gear = 0;
        end else if (!h) begin
            f = !m_gear ? 2 : (fn && ff != 0) ? ((ff > 10) ? 10 : ff) : fl;
            s = 1024 >> f;
            if (m_seen && d != m_last && !m_gear && m_rev == 3) begin
                // the fourth reversal: midpoint of this reversal's value and the last one's
                c = m_acc;
                m_acc = (m_acc + m_rlast) >> 1;
                m_rlast = c;
                m_gear = 1;
                m_rev = 4;
            end else begin
                if (m_seen && d != m_last) begin
                    m_rlast = m_acc;
                    if (m_rev < 4) m_rev++;
                end
                m_acc = d ? ((m_acc - s < 0) ? 0 : m_acc - s)
                          : ((m_acc + s > 262140) ? 262140 : m_acc + s);
            end
            m_seen = 1; m_last = d;
        end
        dsm_edge(m_acc, l, h);
    endtask

    initial begin : run
        int prev, sum, ok, d_ps, lo, hi, codes[$];
        string line;
        logic [15:0] a0;
        logic [17:0] af, ar;

        // ================= reset =================
        #1 rst_n = 1'b0;
        #9;
        unknown_outputs += outputs_unknown();
        check(outputs_unknown() == 0, "output unknown during reset, before any clock");
        check(acc == 16'h8000 && dac == 8'd128 && gear == 0 && !rail_lo && !rail_hi && bb_q == 0,
              $sformatf("reset state acc=%h dac=%0d gear=%b", acc, dac, gear));
        bb = 1'b0;
        repeat (2) @(posedge clk);
        #(dly) rst_n = 1'b1;
        repeat (3) tick();
        unknown_outputs += outputs_unknown();
        check(outputs_unknown() == 0, "output unknown after reset, held");
        check(acc == 16'h8000 && dac == 8'd128, "held after reset: acc stays 128.0, dac 128");
        // asynchronous reset between edges
        hold = 1'b0; decide(1'b0); decide(1'b0);
        check(acc == 16'h8080, $sformatf("two up steps at F = 2 from 128.0: acc=%h", acc));
        #(T/4) rst_n = 1'b0;
        #1;
        check(acc == 16'h8000 && dac == 8'd128 && gear == 0 && bb_q == 0,
              "asynchronous reset between edges restores the reset state");
        unknown_outputs += outputs_unknown();
        #(T/4) rst_n = 1'b1;
        tick();
        $display("unknown outputs after reset: %0d", unknown_outputs);

        // ================= step sizes at F = 2 =================
        f_lock = 3'd7;
        do_load(16'h4000, 1'b0);
        a0 = acc;
        check(a0 == 16'h4000, $sformatf("load 64.0: acc=%h", a0));
        decide(1'b0); check(acc == a0 + 16'd64, $sformatf("F=2 up step +64 counts: %h", acc));
        decide(1'b0); check(acc == a0 + 16'd128, $sformatf("F=2 up step: %h", acc));
        decide(1'b1); check(acc == a0 + 16'd64, $sformatf("F=2 down step -64 counts: %h", acc));
        check(gear == 0, "one reversal: still F = 2");

        // ================= gear shift after exactly four reversals =================
        // so far: 0 0 1 (one reversal). Holds with bb toggling must not count.
        hold = 1'b1;
        repeat (6) begin decide(~bb); end
        hold = 1'b0;
        bb = 1'b1; tick();            // the decision already applied before the hold was 1
        check(gear == 0, "held cycles with bb toggling count no reversal");
        decide(1'b1);
        decide(1'b0);                 // reversal 2
        decide(1'b0);
        decide(1'b0);
        a0 = acc;
        af = dut.u_acc.a;             // the value at reversal 3
        decide(1'b1);                 // reversal 3
        check(gear == 0 && acc == a0 - 16'd64, $sformatf("three reversals: gear=%b step=%0d",
              gear, int'(a0) - int'(acc)));
        repeat (10) decide(1'b1);     // a long run: no more reversals
        check(gear == 0, "three reversals and a run of 10: still F = 2");
        a0 = acc;
        ar = dut.u_acc.a;             // the value at reversal 4
        decide(1'b0);                 // reversal 4: loads the midpoint of reversals 3 and 4
        check(dut.u_acc.a == 18'(({1'b0, af} + {1'b0, ar}) >> 1), $sformatf(
              "the fourth reversal loads the midpoint of %h and %h: %h", af, ar, dut.u_acc.a));
        check(gear == 1, "gear shifts after the fourth reversal");

        // ================= step sizes at F = f_lock =================
        a0 = acc;
        decide(1'b0); check(acc == a0 + 16'd2, $sformatf("F=7 up step +2 counts: %0d", int'(acc) - int'(a0)));
        decide(1'b1); check(acc == a0, $sformatf("F=7 down step -2 counts: %h", acc));
        f_lock = 3'd5;
        a0 = acc;
        decide(1'b1); check(acc == a0 - 16'd8, $sformatf("F=5 down step -8 counts: %0d", int'(a0) - int'(acc)));
        f_lock = 3'd7;
        a0 = acc;
        decide(1'b1); check(acc == a0 - 16'd2, "back at F=7: -2 counts");

        // ================= third gear: F = f_fine while fine = 1 =================
        fine = 1'b1; f_fine = 4'd9;
        #1 check(f_now == 4'd9, $sformatf("fine = 1, f_fine = 9: F = %0d", f_now));
        a0 = acc;
        af = dut.u_acc.a;
        decide(1'b0);
        check(dut.u_acc.a == af + 18'd2, $sformatf("F=9: an up step is 2^-9 LSB (+2 in 8.10): %0d",
              int'(dut.u_acc.a) - int'(af)));
        decide(1'b0);
        check(acc == a0 + 16'd1, $sformatf("F=9: two up steps are +1 count: %0d", int'(acc) - int'(a0)));
        f_fine = 4'd10;
        a0 = acc;
        repeat (4) decide(1'b1);
        check(acc == a0 - 16'd1 && f_now == 4'd10, $sformatf("F=10: four down steps are -1 count: %0d",
              int'(a0) - int'(acc)));
        f_fine = 4'd13;
        #1 check(f_now == 4'd10, $sformatf("f_fine = 13 acts as 10: F = %0d", f_now));
        f_fine = 4'd0;
        #1 check(f_now == 4'd7, $sformatf("f_fine = 0 keeps f_lock: F = %0d", f_now));
        f_fine = 4'd9;
        fine = 1'b0;
        #1 check(f_now == 4'd7, $sformatf("fine = 0: F = f_lock = %0d", f_now));
        // before the gear shift fine changes nothing
        fine = 1'b1;
        do_load(16'h4000, 1'b0);
        #1 check(f_now == 4'd2, $sformatf("after a load, fine = 1: F = %0d", f_now));
        a0 = acc;
        decide(1'b0); check(acc == a0 + 16'd64, "after a load, fine = 1: the step is F = 2");
        // the delta-sigma's mean at a fraction of 1/1024 LSB: 100.0 plus one step at F = 10
        f_fine = 4'd10;
        preset_gear = 1'b1;
        do_load(16'h6400, 1'b0);
        preset_gear = 1'b0;
        decide(1'b0);
        hold = 1'b1;
        tick();
        check(dut.u_acc.a == 18'h19001, $sformatf("100.0 + 2^-10: acc %h", dut.u_acc.a));
        // held (the loop open): no dither, the mean still the accumulator's
        dsm_window(1024, -1, 1, "held at 100 + 1/1024 over 1024 cycles", 0, sum, lo, hi);
        // luce_dsm alone with the loop closed: the mean over 2^16 cycles at 100 + 0, 1/4, 1/2 and
        // 1023/1024
        foreach (fr16[i]) begin
            int nlo, nhi;
            dsm_window(65536, 100 * 1024 + fr16[i], 0, $sformatf("at 100 + %0d/1024 over 2^16 cycles",
                       fr16[i]), 0, sum, nlo, nhi);
            $display("DSM at 100 + %4d/1024, 2^16 cycles: sum - 2^16 * acc = %0.4f LSB, codes below %0d: %0d, above: %0d",
                     fr16[i], sum - 65536.0 * (100 * 1024 + fr16[i]) / 1024, nearest(100 * 1024 + fr16[i]),
                     nlo, nhi);
            // design review H3: on a whole code, and just below one, the code keeps moving both ways
            if (fr16[i] == 0 || fr16[i] == 1023)
                check(nlo > 1000 && nhi > 1000, $sformatf(
                      "DSM at 100 + %0d/1024 idle: %0d codes below and %0d above the nearest in 2^16 cycles",
                      fr16[i], nlo, nhi));
        end
        // design review H3 after any history: on 100.0 reached one cycle after a load at 100 + q,
        // r's fraction is 1/2 + q (mod 1; r's fraction integrates x - m and no code changes it),
        // and at every fraction the code keeps moving both ways, sitting on 100 at most 3/4 of
        // the cycles (a dither of +-1/2 LSB idles at fraction 0 and sits on 100 half the time
        // at 1/2: across the DAC's steps the ring's mean frequency then follows r's fraction)
        foreach (fr_hist[i]) begin
            int n_at, n_lo, n_hi;
            d_acc = 18'(100 * 1024 + fr_hist[i]); d_hold = 1'b0; d_load = 1'b1;
            tick();
            d_load = 1'b0; d_acc = 18'(100 * 1024);
            n_at = 0; n_lo = 0; n_hi = 0;
            repeat (4096) begin
                tick();
                if (d_dac == 8'd100) n_at++;
                else if (d_dac < 8'd100) n_lo++;
                else n_hi++;
            end
            $display("DSM on 100.0 after a cycle at 100 + %0d/1024: codes 99, 100, 101: %0d, %0d, %0d of 4096",
                     fr_hist[i], n_lo, n_at, n_hi);
            check(n_lo > 512 && n_hi > 512 && n_at <= 3072, $sformatf(
                  "DSM on 100.0 after a cycle at 100 + %0d/1024: codes 99, 100, 101 %0d, %0d, %0d of 4096",
                  fr_hist[i], n_lo, n_at, n_hi));
        end
        // with the loop open (hold) on a whole code the code is that code, every cycle
        dsm_window(4096, 100 * 1024, 1, "held at 100.0 over 4096 cycles", 0, sum, lo, hi);
        check(lo == 0 && hi == 0, $sformatf("DSM held at 100.0: %0d codes below 100 and %0d above", lo, hi));
        hold = 1'b0; fine = 1'b0; f_fine = 4'd9;

        // ================= load restarts the gear count; load wins over hold =================
        hold = 1'b1;
        do_load(16'h2345, 1'b1);
        check(acc == 16'h2345 && gear == 0, "load during hold loads and restarts the gear count");
        repeat (20) decide(~bb);
        check(acc == 16'h2345 && gear == 0, "hold freezes acc and gear for 20 cycles of toggling bb");
        hold = 1'b0;
        bb = 1'b0; tick();
        a0 = acc;
        decide(1'b0);
        check(acc == a0 + 16'd64, "after load the step is F = 2 again");

        // ================= saturation =================
        do_load(16'h0050, 1'b0);      // 0.3125
        decide(1'b1);
        check(acc == 16'h0010, $sformatf("down step near 0: acc=%h", acc));
        decide(1'b1);
        check(acc == 16'h0000 && rail_lo && !rail_hi, "saturates at 0 with rail_lo");
        repeat (5) decide(1'b1);
        check(acc == 16'h0000 && dac == 8'd0 && rail_lo, "stays at 0, dac 0");
        decide(1'b0);
        check(acc == 16'h0040 && !rail_lo, "steps up off the lower rail");

        do_load(16'hFFB0, 1'b0);
        decide(1'b0);
        check(acc == 16'hFFF0, $sformatf("up step near the top: acc=%h", acc));
        decide(1'b0);
        check(acc == 16'hFFFF && rail_hi && !rail_lo, "saturates at 255.996 with rail_hi");
        repeat (5) decide(1'b0);
        check(acc == 16'hFFFF && dac == 8'd255 && rail_hi, "stays at 255.996, dac 255");
        decide(1'b1);
        check(acc == 16'hFFBF && !rail_hi, "steps down off the upper rail");

        // saturation at F = 7 too: the gear shifts at the top rail, reversals at 255.996 (the
        // rail) and 255.746, so the midpoint is 255.871 (0x3FF7C in 8.10)
        do_load(16'hFFF8, 1'b0);
        decide(1'b0); decide(1'b1); decide(1'b0); decide(1'b1); decide(1'b0);
        check(gear == 1 && dut.u_acc.a == 18'h3FF7C,
              $sformatf("gear up at the top rail, midpoint of the rail and 255.746: %h", dut.u_acc.a));
        repeat (20) decide(1'b0);
        check(acc == 16'hFFFF && rail_hi, $sformatf("F=7 steps up to the top: acc=%h", acc));
        decide(1'b1);
        check(acc == 16'hFFFD, $sformatf("F=7 step down from the top: acc=%h", acc));
        decide(1'b0); decide(1'b0);
        check(acc == 16'hFFFF && rail_hi, $sformatf("F=7 saturates at the top: acc=%h", acc));

        // ================= midpoint load at its limits (design review C3) =================
        // at the lower rail: reversals at 0 (the rail) and 0.25: midpoint 0.125
        do_load(16'h0010, 1'b0);
        decide(1'b1); decide(1'b0); decide(1'b1); decide(1'b0); decide(1'b1);
        check(gear == 1 && dut.u_acc.a == 18'h00080 && !rail_lo,
              $sformatf("gear up at the lower rail, midpoint 0.125: %h", dut.u_acc.a));
        // reversals one code apart: 101.0 and 100.0, midpoint 100.5; the DAC then dithers 100/101
        do_load(16'h6400, 1'b0);
        decide(1'b0); decide(1'b1); decide(1'b0);           // reversals 1 and 2 at 100.25, 100.0
        repeat (3) decide(1'b0);                              // 100.5 .. 101.0
        decide(1'b1);                                         // reversal 3 at 101.0
        repeat (3) decide(1'b1);                              // 100.5 .. 100.0
        check(acc == 16'h6400 && gear == 0, $sformatf("one code below reversal 3: acc=%h", acc));
        decide(1'b0);                                         // reversal 4 at 100.0
        check(gear == 1 && acc == 16'h6480, $sformatf("reversals one code apart: midpoint %h", acc));
        // across the delta-sigma's carry: reversals at 128.125 and 127.875, midpoint 128.0
        do_load(16'h7FE0, 1'b0);
        decide(1'b0); decide(1'b1); decide(1'b0); decide(1'b1);
        check(gear == 0 && acc == 16'h7FE0, $sformatf("reversals at 128.125 and 127.875: acc=%h", acc));
        decide(1'b0);
        check(gear == 1 && dut.u_acc.a == 18'h20000 && dac == 8'd128,
              $sformatf("across the carry: midpoint %h, dac %0d", dut.u_acc.a, dac));
        // a load at the shift's edge wins: no midpoint, gear restarts
        do_load(16'h7FE0, 1'b0);
        decide(1'b0); decide(1'b1); decide(1'b0); decide(1'b1);
        preset = 16'h5000; load = 1'b1; bb = 1'b0; tick(); load = 1'b0;
        check(gear == 0 && acc == 16'h5000, $sformatf("load over the midpoint: acc=%h gear=%b", acc, gear));

        // ================= delta-sigma mean over 256 cycles =================
        foreach (lo_list[i]) begin
            foreach (fr_list[j]) begin
                do_load(16'(lo_list[i] * 256 + fr_list[j]), 1'b1);
                tick();
                dsm_window(256, -1, 1, $sformatf("held at %0d+%0d/256 over 256 cycles", lo_list[i],
                           fr_list[j]), 0, sum, lo, hi);
            end
        end
        // above 255.0 the DAC is at its rail: 255, never more, never wrapped
        do_load(16'hFFE6, 1'b1);
        tick();
        ok = 1;
        repeat (64) begin if (dac != 8'd255) ok = 0; tick(); end
        check(ok == 1, "DSM at 255.9: dac stays 255 (rail)");

        // ================= the rails over 2^16 cycles (luce_dsm alone, the loop closed) =================
        // 0.0: codes 0 and 1 only (no wrap to 255), the mean 0 within the error register's span
        dsm_window(65536, 0, 0, "at the lower rail 0.0 over 2^16 cycles", 0, sum, lo, hi);
        check(lo == 0 && sum <= 2, $sformatf("DSM at 0.0: %0d codes below 0, sum %0d", lo, sum));
        // 255.0: codes 254 and 255 only, the mean exact (no carry dropped)
        dsm_window(65536, 255 * 1024, 0, "at 255.0 over 2^16 cycles", 0, sum, lo, hi);
        check(hi == 0, $sformatf("DSM at 255.0: %0d codes above 255", hi));
        // 255.996: every code 255 (the rail: the carries dropped), never wrapped to 0
        dsm_window(65536, 'h3FFFC, 0, "at the upper rail 255.996 over 2^16 cycles", 1, sum, lo, hi);
        check(sum == 65536 * 255 && hi == 0, $sformatf("DSM at 255.996: sum %0d, want %0d (every code 255)",
              sum, 65536 * 255));

        // ================= the dither's reload at a load (design review H8) =================
        // the same preset and decisions after a load give the same codes, whatever ran before:
        // runs after 0, 37 and 1000 cycles of other decisions (the LFSR at other states)
        begin
            int ref_codes[$], run_codes[$], same, k;
            logic [63:0] pat;
            pat = 64'hD3A5_0F1E_96C3_7B28;
            f_lock = 3'd7; fine = 1'b0;
            foreach (gap_list[g]) begin
                hold = 1'b0;
                for (k = 0; k < gap_list[g]; k++) decide(k % 3 == 0);
                do_load(16'h7FE0, 1'b0);
                run_codes.delete();
                run_codes.push_back(dac);                 // the load edge's code
                for (k = 0; k < 200; k++) begin
                    decide(pat[k % 64] ^ (k >= 100));
                    run_codes.push_back(dac);
                end
                if (g == 0) ref_codes = run_codes;
                else begin
                    same = 0;
                    foreach (run_codes[c]) if (run_codes[c] == ref_codes[c]) same++;
                    check(same == run_codes.size(), $sformatf(
                          "reload at load: after %0d other cycles %0d of %0d codes as after the first load",
                          gap_list[g], same, run_codes.size()));
                end
            end
        end

        // ================= R6: StrongARM delay 20-200 ps around 128.0, bb toggling =================
        f_lock = 3'd7;
        for (d_ps = 20; d_ps <= 200; d_ps += 20) begin
            dly = d_ps;
            // from 127.875, decisions 0 1 0 1 0 end at 128.0 (the midpoint of reversals at
            // 128.125 and 127.875) with the gear shifted; then the accumulator toggles
            // 128.0 <-> 127.992 and every DAC bit flips (127 <-> 128)
            do_load(16'h7FE0, 1'b0);
            dsm_edge(int'(dut.u_acc.a), 1, 0);
            bb = 1'b0;
            #1 r6_watch = 1;          // after load fell (that moves the adder's input legally)
            codes.delete();
            prev = int'(dut.u_acc.a);
            repeat (24) begin
                tick();
                bb = ~bb;
                codes.push_back(dac);
                // a skewed capture shows as an accumulator step over F = 2's 1/4 LSB, or as a code
                // that is not the delta-sigma's for the stored value (within one of its nearest code)
                dsm_edge(int'(dut.u_acc.a), 0, 0);
                check((int'(dut.u_acc.a) > prev ? int'(dut.u_acc.a) - prev : prev - int'(dut.u_acc.a)) <= 256,
                      $sformatf("R6 delay %0d ps: accumulator stepped %h -> %h", d_ps, prev, dut.u_acc.a));
                check(int'(dac) == m_dac && m_dac >= nearest(int'(dut.u_acc.a)) - 1
                      && m_dac <= nearest(int'(dut.u_acc.a)) + 1,
                      $sformatf("R6 delay %0d ps: DAC %0d, the delta-sigma's code for %h is %0d",
                      d_ps, dac, dut.u_acc.a, m_dac));
                prev = int'(dut.u_acc.a);
            end
            r6_watch = 0;
            line = $sformatf("R6 StrongARM delay %3d ps, DAC each cycle:", d_ps);
            foreach (codes[k]) line = {line, $sformatf(" %0d", codes[k])};
            $display("%s", line);
            check(gear == 1, $sformatf("R6 delay %0d ps: gear shifted", d_ps));
        end
        check(r6_moves == 0, $sformatf("R6: adder input moved %0d times after a rising edge", r6_moves));
        dly = 100;

        // ================= random decisions, holds and loads against the cycle model =================
        begin
            int seed, mism, nd, nh, nl, np, nf, nfn, nff;
            seed = 20261221;
            mism = 0;
            rst_n = 1'b0; hold = 1'b0; load = 1'b0; bb = 1'b0; f_lock = 3'd7; fine = 1'b0;
            tick();
            rst_n = 1'b1;
            model_reset();
            repeat (3000) begin
                nd = $urandom(seed) % 2;  seed = seed + 1;
                nh = ($urandom(seed) % 16) == 0; seed = seed + 1;
                nl = ($urandom(seed) % 64) == 0; seed = seed + 1;
                np = $urandom(seed) % 65536; seed = seed + 1;
                nf = 4 + $urandom(seed) % 4; seed = seed + 1;
                nfn = ($urandom(seed) % 8) != 0; seed = seed + 1;
                nff = $urandom(seed) % 16; seed = seed + 1;
                bb = nd[0]; hold = nh[0]; load = nl[0]; preset = 16'(np); f_lock = 3'(nf);
                fine = nfn[0]; f_fine = 4'(nff);
                tick();
                // the edge just passed used this cycle's inputs, bb retimed on the falling edge
                model_edge(nd, nh, nl, np, nf, nfn, nff);
                if (acc != 16'(m_acc >> 2) || dac != 8'(m_dac) || gear != m_gear[0]) begin
                    mism++;
                    if (mism <= 5)
                        $display("FAIL: random run: acc=%h dac=%0d gear=%b, model %h %0d %0d",
                                 acc, dac, gear, 16'(m_acc >> 2), m_dac, m_gear);
                end
            end
            check(mism == 0, $sformatf("random run: %0d cycles differ from the cycle model", mism));
        end

        // ================= K2: the decision only selects; codes as the path as it was =================
        begin
            int seed, c0, d0, carries, r, k;
            int near[6] = '{16'h7FF0, 16'h8008, 16'h3FF8, 16'h4004, 16'h0010, 16'hFFE0};
            logic [7:0] last_dac;
            seed = 20261225;
            rst_n = 1'b0; hold = 1'b0; load = 1'b0; regear = 1'b0; bb = 1'b0; f_lock = 3'd7;
            fine = 1'b0; f_fine = 4'd9; preset_gear = 1'b0;
            tick();
            rst_n = 1'b1;
            c0 = prev_cycles; d0 = prev_diff; carries = 0;
            last_dac = dac;
            for (k = 0; k < 40000; k++) begin
                // the StrongARM's delay, 20-200 ps after the rising edge
                @(posedge clk);
                #(20 + $urandom(seed) % 181);
                seed = seed + 1;
                r = $urandom(seed) % 1024; seed = seed + 1;
                // runs of one sign (a drift through codes) and dithering, in stretches of 256 cycles
                if ((k / 256) % 3 == 0) bb = (r < 700) ? ((k / 768) % 2 == 0) : ~bb;
                else bb = r[0];
                r = $urandom(seed) % 4096; seed = seed + 1;
                load = (r < 6); hold = (r >= 6 && r < 40); regear = (r >= 40 && r < 46);
                preset = 16'(near[$urandom(seed) % 6]); seed = seed + 1;
                preset_gear = r[0];
                if (r >= 46 && r < 60) begin
                    f_lock = 3'(2 + $urandom(seed) % 6); seed = seed + 1;
                    f_fine = 4'($urandom(seed) % 16); seed = seed + 1;
                    fine = ($urandom(seed) % 4) != 0; seed = seed + 1;
                end
                if ((dac >= 8'd128) != (last_dac >= 8'd128) || (dac >= 8'd64) != (last_dac >= 8'd64)) carries++;
                last_dac = dac;
            end
            load = 1'b0; hold = 1'b0; regear = 1'b0;
            repeat (2) tick();
            check(prev_diff == d0 && prev_cycles - c0 >= 40000,
                  $sformatf("K2: %0d random cycles (%0d code carries over 63/64 or 127/128): %0d differ from the path as it was",
                            prev_cycles - c0, carries, prev_diff - d0));
            check(carries >= 100, $sformatf("K2: the random run crossed the carries %0d times", carries));
            $display("K2: %0d random cycles, %0d code carries over 63/64 or 127/128, %0d differ from the path as it was",
                     prev_cycles - c0, carries, prev_diff - d0);
        end
        $display("K2: the whole bench, %0d cycles, %0d differ from the path as it was", prev_cycles, prev_diff);
        check(prev_diff == 0 && prev_cycles > 400000,
              $sformatf("K2: the whole bench, %0d cycles: %0d differ from the path as it was", prev_cycles, prev_diff));

        $display("%0d passed, %0d failed", npass, nfail);
        $finish;
    end

    initial begin : watchdog
        #(T * 1000000);
        $display("FAIL: watchdog, bench did not finish");
        $display("%0d passed, %0d failed", npass, nfail + 1);
        $finish;
    end

endmodule
