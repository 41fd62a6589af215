// Self-checking Icarus bench of Luce's control logic (luce_fcount, luce_lockdet, luce_ctrl).
//
// The reference runs at 312.5 MHz (3200 ps); inputs move 100 ps after its rising edge. The
// ring and divider are a made-up monotonic f(band, code) in the bench: fb = ref x
// step^(band - pos) x span^(dac/255 - 0.5), times 1 +- kp (6 + trim)/14 x 1/2 while the pump is
// forced. With the loop closed the bench stands in for the loop: fb = ref x (1 + err) and bb
// toggles each cycle (or stays at 0 or 1 to drive the accumulator to a rail). No loop dynamics
// are simulated here.
//
// Cases: Gray counter across domains at seven unrelated fb frequencies, windows of 64/128/256
// and free-running (the counter wraps), with fb stopped and across an asynchronous reset; lock
// detector rules one by one at their limits (runs at F = 2, 5, 7, 9 and 10); band search over
// nine targets (one exactly at a band's mid-code); neighbour step; cal_fail at the top, at the
// bottom, in a band gap, after two rail steps and after a rail into a gap, each in a bounded
// number of cycles; trim arithmetic over seven pump gains; preset interpolation; window lengths
// and the settle before each; state order and the controls in each state; the step in lock
// (F = f_fine); overrides; register writes restarting with the loop open (R8), also with every
// override on; a refused ratio write; loss, regear and relock without calibration;
// recalibration after N_RELOCK; rail steps both ways, 64 cycles after the rail while not locked;
// band steps with the loop closed while locked (the band and the preset on one edge, the table's
// first fill and its learning, the widened run limits at their edges: 60 LSB kept, 79 lost; a
// learned preset 30 LSB off lost); a long run at F = 9 stepping down to F = 7 and losing lock at
// 2 x 545 cycles; the reference watchdog alone (fb from 0.15x to 3.5x ref, loop open and closed)
// and in luce_ctrl (ref stopped after lock: lock low within 20 ns, the restart when ref returns,
// STATUS.ref_lost); the first band step's probe during calibration (design review K11, K14: the
// neighbour's settled code with the bench's ring settling the accumulator, both directions, and
// a neighbour that cannot reach the target, whose excess the open ring's beats give); the logic's
// edges of the sixth review: a loss on the
// cycle of a rail's band step (K4), a pending learn after a two-band move (K5), every failure
// parked at band 0, DAC 0 (K6), lock and the divider's select at a RATIO write, and lock's
// rising edges (zero-width ones too) from a RATIO, CMD or F_LOCK write made while locked to the
// relock: one, the relock (K7).
// Prints "FAIL: ..." for each failed check and, last, "N passed, N failed".

`timescale 1ps/1fs

module tb_luce_ctrl;

    localparam int T = 3200;               // ref period, ps
    localparam int D = 100;                // input delay after ref's rising edge, ps

    logic clk = 1'b0;
    bit   ref_run = 1'b1;                  // 0: ref stops low after its next falling edge
    time  t_ref_rise = 0;                  // ref's last rising edge
    always begin
        #(T/2);
        if (ref_run || clk) clk = ~clk;
    end
    always @(posedge clk) t_ref_rise = $time;

    int npass = 0, nfail = 0;
    longint cyc = 0;                       // rising edges of ref since time 0
    always @(posedge clk) cyc++;

    task automatic check(input bit ok, input string what);
        if (ok) npass++;
        else begin
            nfail++;
            $display("FAIL: %s (t = %0t ps)", what, $time);
        end
    endtask

    task automatic tick();
        @(posedge clk);
        #(D);
    endtask

    // =====================================================================================
    // luce_fcount alone
    // =====================================================================================
    logic        fc_rst_n, fc_fb = 1'b0, fc_start = 1'b0, fc_free = 1'b0;
    logic [8:0]  fc_win = 9'd64;
    wire         fc_done;
    wire  [15:0] fc_count;
    real         fc_tfb = 3000.0;          // fb period, ps
    bit          fc_run = 1'b1;
    longint      fc_edges = 0;             // fb rising edges generated

    luce_fcount u_fc (
        .clk(clk), .rst_n(fc_rst_n), .fb(fc_fb), .start(fc_start), .win(fc_win), .free(fc_free),
        .done(fc_done), .count(fc_count)
    );

    always begin
        if (fc_run) begin
            #(fc_tfb / 2.0) fc_fb = ~fc_fb;
            if (fc_fb) fc_edges++;
        end else #(T);
    end

    // wait for the next done pulse; returns 0 after maxc cycles without one
    task automatic fc_wait(input int maxc, output bit got);
        got = 0;
        repeat (maxc) begin
            tick();
            if (fc_done) begin got = 1; break; end
        end
    endtask

    task automatic fc_window(input int w, output int n, output bit got);
        fc_win = 9'(w);
        fc_start = 1'b1;
        tick();
        fc_start = 1'b0;
        fc_wait(w + 8, got);
        n = fc_count;
    endtask

    function automatic real rabs(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic bit in_q(input int n, input real ideal);
        return (n == $floor(ideal)) || (n == $ceil(ideal));
    endfunction

    task automatic test_fcount();
        real tfbs[7] = '{3000.0, 3333.3, 2717.1, 1431.7, 5123.9, 8191.3, 977.3};
        int  wins[3] = '{64, 128, 256};
        int  n, sum, bad;
        bit  got;
        real ideal;

        fc_rst_n = 1'b0;
        tick();
        fc_rst_n = 1'b1;
        tick();
        foreach (tfbs[i]) begin
            fc_tfb = tfbs[i];
            repeat (4) tick();
            // single windows
            foreach (wins[j]) begin
                repeat (2) begin
                    fc_window(wins[j], n, got);
                    ideal = wins[j] * real'(T) / fc_tfb;
                    check(got && in_q(n, ideal), $sformatf(
                          "fcount: fb %.1f ps, W = %0d: count %0d, ideal %.2f", fc_tfb, wins[j], n, ideal));
                end
            end
            // free-running: 40 windows back to back, the sum telescopes to the fb edges
            fc_free = 1'b1;
            sum = 0; bad = 0;
            ideal = 64.0 * real'(T) / fc_tfb;
            for (int k = 0; k < 40; k++) begin
                fc_wait(80, got);
                if (!got) bad++;
                else if (k > 0) begin      // the first window starts at free's rising edge
                    sum += fc_count;
                    if (!in_q(fc_count, ideal)) bad++;
                end
            end
            fc_free = 1'b0;
            check(bad == 0, $sformatf("fcount free: fb %.1f ps: %0d windows off {floor, ceil} of %.2f",
                  fc_tfb, bad, ideal));
            check(rabs(real'(sum) - 39.0 * ideal) <= 1.0, $sformatf(
                  "fcount free: fb %.1f ps: 39 windows sum %0d, ideal %.2f (no edge lost or added)",
                  fc_tfb, sum, 39.0 * ideal));
            tick();
        end

        // fb stopped: zero
        fc_run = 1'b0;
        repeat (8) tick();
        fc_window(128, n, got);
        check(got && n == 0, $sformatf("fcount: fb stopped counts %0d", n));
        fc_run = 1'b1;

        // asynchronous reset between edges with fb running fast, released at an odd time
        fc_tfb = 1431.7;
        repeat (5) tick();
        #(777) fc_rst_n = 1'b0;
        #(1) check(fc_count == 16'd0 && fc_done == 1'b0 && u_fc.bin_fb == '0,
                   "fcount: asynchronous reset clears both domains");
        #(2345) fc_rst_n = 1'b1;
        repeat (3) tick();
        bad = 0;
        repeat (3) begin
            fc_window(256, n, got);
            if (!got || !in_q(n, 256.0 * T / fc_tfb)) bad++;
        end
        check(bad == 0, "fcount: windows after an asynchronous reset count right");
    endtask

    // =====================================================================================
    // luce_lockdet alone
    // =====================================================================================
    logic        ld_en = 1'b0, ld_bbq = 1'b0, ld_rail = 1'b0, ld_gear = 1'b0, ld_done = 1'b0;
    logic        ld_bstep = 1'b0, ld_wide = 1'b0, ld_learned = 1'b0;
    logic [7:0]  ld_code = 8'd100;
    logic [3:0]  ld_f = 4'd7;          // F after the gear shift (f_lock, or f_fine in lock)
    logic [15:0] ld_count = 16'd64;
    wire         ld_lock, ld_loss, ld_coarse, ld_gdown, ld_settled;
    int          ld_losses = 0, ld_coarses = 0, ld_downs = 0;
    logic        ld_coarse_q = 1'b0, ld_bbq_q = 1'b0;
    logic [2:0]  ld_dn = 3'd0;         // the ladder's steps, as luce_accum takes them from gdown
    logic [3:0]  ld_fl;                // F on the ladder: ld_f - 2 ld_dn, at least 3
    logic        ld_glow;              // no lower gear

    // F as the integral path gives it: 2 before the gear shift, f_lock (7) while coarse, and in
    // lock the ladder from ld_f down by two at each gdown to F = 3 (this bench's bottom; luce_accum's
    // F_LOW is 2), back to ld_f here at any reversal (luce_accum waits for the second; the lock
    // detector alone is tested)
    assign ld_fl   = (ld_f <= 4'd3) ? ld_f : (int'(ld_f) - 2 * int'(ld_dn) < 3) ? 4'd3 : ld_f - {ld_dn, 1'b0};
    assign ld_glow = !ld_gear || ld_coarse || !ld_lock || ld_fl <= 4'd3;
    luce_lockdet #(.N_LOCKWIN(64)) u_ld (
        .clk(clk), .rst_n(fc_rst_n), .en(ld_en), .code(ld_code), .bb_q(ld_bbq), .rail(ld_rail),
        .f(!ld_gear ? 4'd2 : ld_coarse ? 4'd7 : ld_fl), .g_low(ld_glow), .g_top(ld_dn == 3'd0),
        .bstep(ld_bstep), .wide(ld_wide), .learned(ld_learned), .win_done(ld_done),
        .win_count(ld_count), .lock(ld_lock), .loss(ld_loss), .coarse(ld_coarse), .gdown(ld_gdown),
        .settled(ld_settled)
    );

    always @(posedge clk) begin
        if (ld_loss) ld_losses++;
        if (ld_coarse && !ld_coarse_q) ld_coarses++;
        if (ld_gdown) ld_downs++;
        ld_coarse_q <= ld_coarse;
        ld_bbq_q <= ld_bbq;
        if (ld_bbq != ld_bbq_q || !ld_lock) ld_dn <= 3'd0;
        else if (ld_gdown && !ld_glow) ld_dn <= ld_dn + 3'd1;
    end

    // One window of 64 cycles: the code spans 'span' (base, base + span alternately at the
    // window's middle), 'nrev' reversals of bb_q, a rail in one cycle if asked, and the count.
    task automatic ld_window(input int span, input int nrev, input bit rail, input int count);
        for (int k = 0; k < 64; k++) begin
            ld_code = 8'(100 + ((k == 30) ? span : 0));
            if (k >= 56 && k < 56 + nrev) ld_bbq = ~ld_bbq;       // one reversal a cycle
            ld_rail = rail && (k == 20);
            ld_done = (k == 63);
            ld_count = 16'(count);
            tick();
        end
        ld_done = 1'b0;
        ld_rail = 1'b0;
        tick();
    endtask

    // From a fresh start: a good window locks; then a test window; returns lock after it.
    task automatic ld_fresh();
        ld_en = 1'b0; tick(); tick();
        ld_en = 1'b1;
        ld_window(0, 4, 0, 64);        // fills the statistics from a clean start
    endtask

    task automatic ld_try(input int span, input int nrev, input bit rail, input int count,
                          input bit want, input string what);
        ld_en = 1'b0; tick(); tick();
        ld_en = 1'b1;
        ld_window(span, nrev, rail, count);
        check(ld_lock == want, $sformatf("lockdet: %s -> lock %b, want %b", what, ld_lock, want));
    endtask

    // a run of L cycles of one sign after a reversal, then a flip; loss iff L > limit; the ladder's
    // steps down (gdown) counted against want_downs
    task automatic ld_run(input int L, input bit want_loss, input string what, input int want_downs = 0);
        int n0, d0;
        ld_fresh();
        check(ld_lock == 1'b1, $sformatf("lockdet: locked before the run test (%s)", what));
        n0 = ld_losses;
        d0 = ld_downs;
        ld_bbq = ~ld_bbq;              // reversal: run = 1
        tick();
        repeat (L - 1) tick();
        ld_bbq = ~ld_bbq;
        repeat (3) tick();
        check((ld_losses > n0) == want_loss && ld_lock == !want_loss,
              $sformatf("lockdet: %s: loss %0d, lock %b", what, ld_losses - n0, ld_lock));
        check(ld_downs - d0 == want_downs,
              $sformatf("lockdet: %s: stepped down %0d times, want %0d", what, ld_downs - d0, want_downs));
    endtask

    task automatic test_lockdet();
        int n0;
        ld_gear = 1'b1; ld_f = 4'd7;   // window rules at F = 7: runs of a window stay legal
        ld_try(3, 4, 0, 64, 1, "span 3, 4 reversals, count 64");
        ld_try(4, 4, 0, 64, 0, "span 4");
        ld_try(0, 1, 0, 64, 0, "one reversal");
        ld_try(0, 2, 0, 64, 1, "two reversals");
        ld_try(0, 4, 1, 64, 0, "a rail in one cycle");
        ld_try(0, 4, 0, 65, 1, "count 65");
        ld_try(0, 4, 0, 63, 1, "count 63");
        ld_try(0, 4, 0, 66, 0, "count 66");
        ld_try(0, 4, 0, 62, 0, "count 62");
        // loss by count, while locked
        ld_fresh();
        n0 = ld_losses;
        ld_window(0, 4, 0, 66);
        check(ld_lock && ld_losses == n0, "lockdet: locked, count 66 (off by 2): no loss");
        ld_window(9, 0, 1, 64);
        check(ld_lock && ld_losses == n0, "lockdet: locked, span 9, no reversal, rail: no loss");
        ld_window(0, 4, 0, 67);
        check(!ld_lock && ld_losses == n0 + 1, "lockdet: locked, count 67 (off by 3): loss");
        ld_fresh();
        n0 = ld_losses;
        ld_window(0, 4, 0, 61);
        check(!ld_lock && ld_losses == n0 + 1, "lockdet: locked, count 61: loss");
        ld_en = 1'b0; tick(); tick();
        check(!ld_lock, "lockdet: en low clears lock");
        // loss by run: 2^(F+2) + 32
        ld_gear = 1'b0;
        ld_run(48, 0, "F = 2, run 48");
        ld_run(49, 1, "F = 2, run 49");
        // in lock a run of one sign is an offset that the integral path is taking up: past 96
        // cycles, then each 32 more, it steps the gear down by two (gdown) and restarts, F = 9 ->
        // 7 -> 5 -> 3, and only at F = 3 does a run past 2^(3+2) + 32 = 64 lose lock (design
        // review K10, K16): 97 + 2 x 33 cycles down the ladder, then 64 at F = 3
        ld_gear = 1'b1; ld_f = 4'd9;
        ld_run(96, 0, "F = 9, run 96");
        ld_run(97, 0, "F = 9, run 97: down to F = 7, lock kept", 1);
        ld_run(130, 0, "F = 9, run 130: down to F = 5", 2);
        ld_run(163, 0, "F = 9, run 163: down to F = 3", 3);
        ld_run(227, 0, "F = 9, run 227: F = 3 for 64", 3);
        ld_run(228, 1, "F = 9, run 228: lost at F = 3", 3);
        ld_f = 4'd7;                   // f_fine = 7: 7 -> 5 -> 3
        ld_run(130, 0, "F = 7, run 130: down to F = 3", 2);
        ld_run(195, 1, "F = 7, run 195: lost at F = 3", 2);
        ld_f = 4'd3;                   // f_fine at the ladder's bottom: no step, 2^5 + 32
        ld_run(64, 0, "F = 3, run 64");
        ld_run(65, 1, "F = 3, run 65");
        ld_f = 4'd9;
        // a band step: the run restarts, coarse is set, the limit is 4 E + 32 at F = 2
        ld_fresh();
        n0 = ld_losses;
        ld_bbq = ~ld_bbq; tick();
        repeat (20) tick();            // a run of 20 at F = 9 so far
        ld_gear = 1'b0; ld_wide = 1'b1; ld_learned = 1'b0;
        ld_bstep = 1'b1; tick(); ld_bstep = 1'b0;
        check(ld_coarse && ld_lock, "lockdet: a band step sets coarse and keeps lock");
        repeat (414) tick();           // run 415 since the step
        ld_bbq = ~ld_bbq; repeat (3) tick();
        check(ld_lock && ld_losses == n0, "lockdet: band step, first preset: run 415 keeps lock");
        repeat (416) tick();           // run 417
        check(!ld_lock && ld_losses == n0 + 1, "lockdet: band step, first preset: run 417 loses lock");
        ld_gear = 1'b1; ld_wide = 1'b0;
        ld_fresh();
        n0 = ld_losses;
        ld_gear = 1'b0; ld_wide = 1'b1; ld_learned = 1'b1;
        ld_bstep = 1'b1; tick(); ld_bstep = 1'b0;
        repeat (95) tick();            // run 96
        ld_bbq = ~ld_bbq; repeat (3) tick();
        check(ld_lock && ld_losses == n0, "lockdet: band step, learned preset: run 96 keeps lock");
        repeat (97) tick();            // run 98
        check(!ld_lock && ld_losses == n0 + 1, "lockdet: band step, learned preset: run 98 loses lock");
        ld_wide = 1'b0; ld_learned = 1'b0;
        ld_f = 4'd7; ld_gear = 1'b0; ld_en = 1'b0;
    endtask

    // =====================================================================================
    // luce_refwd alone: with the loop open no trip with fb up to 2.9x ref (the stated limit, 3x,
    // trips at 3.5x); with the loop closed none up to 1.9x (limit 2x, trips at 2.2x)
    // =====================================================================================
    logic wd_fb = 1'b0, wd_closed = 1'b0;
    real  wd_tfb = 3200.0;
    wire  wd_lost, wd_back;
    int   wd_trips = 0;

    luce_refwd u_wd (.clk(clk), .rst_n(fc_rst_n), .closed(wd_closed), .fb(wd_fb), .lost(wd_lost),
                     .ref_back(wd_back));

    always #(wd_tfb / 2.0) wd_fb = ~wd_fb;
    always @(posedge wd_lost) wd_trips++;

    task automatic wd_try(input real ratio, input bit cl, input bit want_trip);
        wd_tfb = real'(T) / ratio;
        wd_closed = cl;
        fc_rst_n = 1'b0; tick(); fc_rst_n = 1'b1;
        repeat (4) tick();
        wd_trips = 0;
        repeat (2000) tick();
        check((wd_trips > 0) == want_trip, $sformatf("refwd: fb at %.2f x ref, loop %s, 2000 cycles: %0d trips",
              ratio, cl ? "closed" : "open", wd_trips));
    endtask

    task automatic test_refwd();
        real rs[7] = '{1.0, 0.5, 0.25, 0.152, 1.7, 2.5, 2.9};
        foreach (rs[i]) wd_try(rs[i], 1'b0, 1'b0);
        wd_try(3.5, 1'b0, 1'b1);
        wd_try(1.0, 1'b1, 1'b0);
        wd_try(0.8, 1'b1, 1'b0);
        wd_try(1.9, 1'b1, 1'b0);
        wd_try(2.2, 1'b1, 1'b1);
        wd_tfb = 3200.0; wd_closed = 1'b0;
        fc_rst_n = 1'b0; tick(); fc_rst_n = 1'b1;
    endtask

    // =====================================================================================
    // luce_ctrl with a behavioural ring and divider
    // =====================================================================================
    logic        rst_n, fb = 1'b0, bb = 1'b0, reg_we = 1'b0;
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

    localparam logic [3:0] S_BIAS = 0, S_SEARCH = 1, S_REACH = 2, S_PRESET = 3, S_TRIM_UP = 4,
                           S_TRIM_DN = 5, S_TRIM_SET = 6, S_CLOSED = 7, S_LOCKED = 8,
                           S_RELOCK = 9, S_PROBE = 10, S_SLIP = 11, S_FAIL = 15;

    // ---- the made-up ring ----
    real step_b = 1.057;    // a band step
    real span   = 1.0748;   // the DAC's span: 1.3 band steps
    real pos    = 8.3;      // the target's place among the bands
    real kp     = 0.234;    // forced-pump gain: diff = 256 kp (6 + trim)/14 counts
    real err    = 0.0;      // loop closed: fb's frequency error
    int  bb_mode = 0;       // loop closed: 0 toggle, 1 stay 0 (ring slow), 2 stay 1 (ring fast),
                            // 3 a bang-bang loop settling at code tgt (1 while acc >= tgt),
                            // 4 the made-up ring's own bang-bang (1 while f(band, acc) is over
                            // the target): the accumulator settles where the band meets it; with
                            // the loop open, fb's level at ref's edge (the beat of an open ring)
    bit  fb_dead = 1'b0;    // a dead ring: fb stops
    logic [15:0] tgt = 16'h8000;

    function automatic real ratio_now();
        real m;
        if (!open) return 1.0 + err;
        m = (step_b ** (real'(band) - pos)) * (span ** (real'(dac) / 255.0 - 0.5));
        if (fup) m = m * (1.0 + kp * (6.0 + real'(trim)) / 14.0 * (half ? 0.5 : 1.0));
        if (fdn) m = m * (1.0 - kp * (6.0 + real'(trim)) / 14.0 * (half ? 0.5 : 1.0));
        return m;
    endfunction

    function automatic real m_at(input int b, input int d);
        return (step_b ** (real'(b) - pos)) * (span ** (real'(d) / 255.0 - 0.5));
    endfunction

    // the same at the accumulator's 8.8 value (the delta-sigma's mean code)
    function automatic real m_at_acc(input logic [3:0] b, input logic [15:0] a);
        return (step_b ** (real'(b) - pos)) * (span ** (real'(a) / 65280.0 - 0.5));
    endfunction

    always begin
        if (fb_dead) #(T);
        else #(real'(T) / (2.0 * ratio_now())) fb = ~fb;
    end

    always @(posedge clk) begin : decision
        logic fb_edge;
        fb_edge = fb;                       // fb's level at ref's rising edge: the StrongARM
        #(D);
        case (bb_mode)
            0:       bb = ~bb;
            1:       bb = 1'b0;
            3:       bb = (dut.acc >= tgt);
            4:       bb = open ? fb_edge : (m_at_acc(band, dut.acc) > 1.0);
            default: bb = 1'b1;
        endcase
    end

    // ---- registers ----
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        tick();
        reg_we = 1'b0; reg_addr = 4'd0; reg_wdata = 16'd0;
    endtask

    task automatic rd(input logic [3:0] a, output logic [15:0] v);
        reg_addr = a;
        #1 v = reg_rdata;
        reg_addr = 4'd0;
    endtask

    function automatic logic [3:0] st();
        return dut.u_seq.state;
    endfunction

    task automatic wait_state(input logic [3:0] s, input int maxc, output bit ok);
        ok = 0;
        for (int k = 0; k < maxc; k++) begin
            if (st() == s) begin ok = 1; break; end
            tick();
        end
    endtask

    // ---- monitors ----
    logic [3:0] trace[$];               // states entered
    logic [3:0] bands[$];               // bands set while searching and reaching
    longint     trace_cyc[$];           // the edge of each entry
    always @(dut.u_seq.state) begin
        trace.push_back(dut.u_seq.state);
        trace_cyc.push_back(cyc);
    end
    always @(band) bands.push_back(band);

    int   viol_mode = 0, viol_hold = 0, viol_win = 0, viol_settle = 0;
    logic [15:0] acc_prev, loaded_acc;
    logic [3:0]  st_prev;
    logic        load_prev = 1'b0, mon = 1'b0;
    longint      load_cyc = 0;
    always @(posedge clk) begin : monitor
        logic ld, cs;
        logic [8:0] w;
        logic [3:0] s_before;
        ld = dut.load; cs = dut.cnt_start; w = dut.cnt_win; s_before = dut.u_seq.state;
        #1;
        if (ld) begin loaded_acc = dut.acc; load_cyc = cyc; end
        if (mon) begin
            // analog controls follow the state exactly
            if (open != !(st() == S_CLOSED || st() == S_LOCKED || st() == S_RELOCK || st() == S_PROBE)
                || fup != (st() == S_TRIM_UP) || fdn != (st() == S_TRIM_DN)
                || half != (st() == S_TRIM_UP || st() == S_TRIM_DN)
                || dut.hold != open || cal_fail != (st() == S_FAIL) || !bias_en) begin
                viol_mode++;
                if (viol_mode < 5) $display("FAIL: controls in state %0d: open %b fup %b fdn %b half %b",
                                            st(), open, fup, fdn, half);
            end
            // the accumulator holds a loaded code while the loop is open
            if (st_prev >= S_SEARCH && st_prev <= S_TRIM_SET && st() >= S_SEARCH && st() <= S_TRIM_SET
                && !load_prev && dut.acc != acc_prev) viol_hold++;
            // windows: length by state, settle after the load
            if (cs) begin
                if (w != ((s_before == S_SEARCH) ? 9'd64 : (s_before == S_REACH) ? 9'd128 : 9'd256))
                    viol_win++;
                if (cyc - load_cyc != 16) viol_settle++;
            end
        end
        acc_prev = dut.acc; st_prev = st(); load_prev = dut.load;
    end

    // band steps with the loop closed: the edge that moves the band must load the preset
    int          bs_count = 0, bs_misaligned = 0, lock_drops = 0, ctrl_trips = 0;
    logic [3:0]  band_q;
    logic [15:0] acc_q, bs_from, bs_to;
    logic        lock_q = 1'b0;
    always @(posedge clk) begin : bs_monitor
        #1;
        if (dut.closed && band != band_q && st() != S_CLOSED) begin   // not the probe's return
            bs_count++;
            bs_from = acc_q;
            bs_to = dut.acc;
            if (!(acc_q == 16'hFFFF || acc_q == 16'h0000) || dut.acc == acc_q) bs_misaligned++;
        end
        if (lock_q && !lock) lock_drops++;
        band_q = band; acc_q = dut.acc; lock_q = lock;
    end
    always @(posedge dut.wd_lost) ctrl_trips++;
    // the band in which calibration failed: the last band before the state became FAIL (which
    // parks the ring at band 0)
    logic [3:0]  band_failed = 4'd0;
    always @(posedge clk) begin
        #1;
        if (st() != S_FAIL) band_failed = band;
    end
    time t_lock_fall = 0;
    always @(negedge lock) t_lock_fall = $time;
    int lock_rises = 0;                 // every rising edge of lock, a zero-width one too
    always @(posedge lock) lock_rises++;

    function automatic bit seen(input logic [3:0] s);
        foreach (trace[k]) if (trace[k] == s) return 1'b1;
        return 1'b0;
    endfunction

    // ---- one calibration, from the sequencer's start to the closed loop, checked ----
    // Expects search band sb, final band fbnd (-1: cal_fail); checks reach, preset and trim.
    task automatic calibrate(input string name, input int sb, input int fbnd, input int maxc,
                             input int pre_ovr, output bit ok);
        logic [15:0] v, rch, tdiff;
        int c0, c255, cur, want_pre, want_trim, d, q;
        longint t0;
        bit got;
        t0 = cyc;
        ok = 0;
        wait_state(S_REACH, maxc, got);
        check(got && band == 4'(sb), $sformatf("%s: search lands on band %0d, want %0d", name, band, sb));
        if (!got) return;
        // to the end of reach: preset, trim or fail
        for (int k = 0; k < maxc; k++) begin
            if (st() != S_REACH) break;
            tick();
        end
        if (fbnd < 0) begin
            check(st() == S_FAIL && cal_fail && open, $sformatf("%s: cal_fail, state %0d", name, st()));
            check(cyc - t0 < maxc, $sformatf("%s: ends in %0d cycles", name, cyc - t0));
            ok = 1;
            return;
        end
        check(band == 4'(fbnd) && (st() == S_PRESET || pre_ovr >= 0 && st() == S_TRIM_UP), $sformatf("%s: reach keeps band %0d (want %0d), state %0d",
              name, band, fbnd, st()));
        rd(4'hC, rch);
        c0 = rch[7:0]; c255 = rch[15:8];
        check(rabs(real'(c0) - 128.0 * m_at(fbnd, 0)) <= 1.0 && rabs(real'(c255) - 128.0 * m_at(fbnd, 255)) <= 1.0,
              $sformatf("%s: reach counts %0d %0d, model %.2f %.2f", name, c0, c255,
                        128.0 * m_at(fbnd, 0), 128.0 * m_at(fbnd, 255)));
        // preset: 255 * 256 * (128 - c0) / (c255 - c0)
        wait_state(S_TRIM_UP, 64, got);
        check(got, $sformatf("%s: trim follows the preset", name));
        rd(4'h9, v);
        cur = v[7:4];
        tick();
        want_pre = (pre_ovr >= 0) ? pre_ovr * 256 : (65280 * (128 - c0)) / (c255 - c0);
        check(dut.acc == 16'(want_pre) && loaded_acc == 16'(want_pre),
              $sformatf("%s: preset %h, want %h from the reach counts", name, dut.acc, 16'(want_pre)));
        // trim: (6 + new) = round((6 + cur) * 41 / diff)
        wait_state(S_CLOSED, 2 * (16 + 256) + 64, got);
        check(got, $sformatf("%s: loop closes after the trim", name));
        rd(4'hD, tdiff);
        d = $signed(tdiff);
        if (d <= 0) want_trim = 15;
        else begin
            q = ((6 + cur) * 41 + d / 2) / d;
            want_trim = (q < 6) ? 0 : (q > 21) ? 15 : q - 6;
        end
        check(trim == 4'(want_trim), $sformatf("%s: trim %0d -> %0d with diff %0d, want %0d",
              name, cur, trim, d, want_trim));
        check(rabs(real'(d) - 256.0 * kp * (6.0 + cur) / 14.0 * m_at(fbnd, want_pre / 256))
              <= 3.0 + 0.02 * rabs(real'(d)), $sformatf("%s: trim difference %0d, model %.1f", name, d,
              256.0 * kp * (6.0 + cur) / 14.0 * m_at(fbnd, want_pre / 256)));
        tick();
        check(!open && loaded_acc == 16'(want_pre), $sformatf("%s: loop closed from the preset %h",
              name, loaded_acc));
        ok = 1;
    endtask

    // a failed calibration parks the ring at its slowest code: band 0, DAC 0, the loop open
    // (design review K6)
    task automatic check_parked(input string name);
        repeat (3) tick();
        check(st() == S_FAIL && cal_fail && open && band == 4'd0 && dac == 8'd0 && dut.acc == 16'h0000,
              $sformatf("K6: %s: parked at band %0d, DAC %0d, acc %h, open %b, cal_fail %b", name, band, dac,
                        dut.acc, open, cal_fail));
    endtask

    // the pair's entry back to the first fill, unmeasured: the band-step cases below test the
    // first fill's preset and run limit, and calibration's probe has measured the pair
    task automatic as_first_fill(input logic [3:0] p);
        dut.u_seq.step_tab[p] = 16'h7B00;
        dut.u_seq.step_ok[p] = 1'b0;
    endtask

    task automatic restart_cmd();
        wr(4'h5, 16'h0001);
        tick();
    endtask

    task automatic wait_lock(input int maxc, output bit got);
        wait_state(S_LOCKED, maxc, got);
    endtask

    // =====================================================================================
    // main
    // =====================================================================================
    initial begin : run
        bit ok, got;
        logic [15:0] v;
        longint t0;
        logic [3:0] b0, mn;
        // 8.00255: band 8 at code 128 runs exactly at the target (count = W keeps the band)
        static real poss[9] = '{0.3, 3.4, 5.7, 8.3, 8.00255, 11.45, 14.3, 15.4, 15.7};
        static int  sbs[9]  = '{0,   3,   5,   8,   8,       11,    14,   15,   15};
        static int  fbs[9]  = '{0,   3,   6,   8,   8,       11,    14,   15,   -1};
        longint t_rail;
        int n, m;
        static real kps[7]  = '{0.234, 0.16, 0.11, 0.06, 0.9, -0.1, 0.0};

        // ---------------- blocks alone ----------------
        test_fcount();
        test_lockdet();
        test_refwd();

        // ---------------- reset and the first calibration ----------------
        #1 rst_n = 1'b0;
        #9;
        check(open && !fup && !fdn && !half && !bias_en && !lock && !cal_fail && trim == 4'd8
              && sel == 2'd2 && dac == 8'd128, "reset: loop open, bias off, trim 8, N = 16, DAC 128");
        repeat (2) @(posedge clk);
        #(D) rst_n = 1'b1;
        t0 = cyc;
        trace.delete();
        trace_cyc.delete();
        repeat (3) tick();
        mon = 1'b1;
        calibrate("first calibration", 8, 8, 3000, -1, ok);
        wait_lock(1000, got);
        check(got && lock, "first calibration: lock with the loop closed");
        $display("first lock %0d cycles after reset's release (%.2f us; logic alone, ideal loop)",
                 cyc - t0, real'(cyc - t0) * T * 1e-6);
        check(trace.size() == 10 && trace[0] == S_SEARCH && trace[1] == S_REACH && trace[2] == S_PRESET
              && trace[3] == S_TRIM_UP && trace[4] == S_TRIM_DN && trace[5] == S_TRIM_SET
              && trace[6] == S_CLOSED && trace[7] == S_PROBE && trace[8] == S_CLOSED
              && trace[9] == S_LOCKED,
              $sformatf("first calibration: state order (%0d states entered)", trace.size()));
        foreach (trace[k]) $display("first calibration: state %0d entered %0d cycles after release",
                                    trace[k], trace_cyc[k] - t0);
        rd(4'hB, v);
        check(v >= 16'd63 && v <= 16'd65, $sformatf("free window count in lock %0d", v));
        repeat (300) tick();
        check(dut.gear && lock && dut.f_now == 4'd9, $sformatf("locked: F = f_fine = %0d", dut.f_now));
        rd(4'h4, v);
        check(v == 16'h0097, $sformatf("F_LOCK reads %h after reset (f 7, fine 9)", v));

        // ---------------- band search over eight targets ----------------
        foreach (poss[i]) begin
            pos = poss[i];
            restart_cmd();
            calibrate($sformatf("target at band %.2f", pos), sbs[i], fbs[i], 3000, -1, ok);
            if (fbs[i] >= 0) begin
                wait_lock(1000, got);
                check(got, $sformatf("target at band %.2f: lock", pos));
            end else begin
                repeat (3000) tick();
                check(st() == S_FAIL && cal_fail, "cal_fail stays until a write");
            end
        end

        // ---------------- neighbour step and cal_fail ----------------
        step_b = 1.10; span = 1.1318; pos = 8.8;          // band 8 short of it, band 9 reaches
        restart_cmd();
        bands.delete();
        calibrate("step up", 8, 9, 3000, -1, ok);
        wait_lock(1000, got);
        check(got, "step up: lock");
        step_b = 1.10; span = 1.05; pos = 8.6;            // band gap: 8 too slow, 9 too fast
        restart_cmd();
        calibrate("band gap", 8, -1, 3000, -1, ok);
        check(band_failed == 4'd9, $sformatf("band gap: fails at band 9 (%0d), no turning back", band_failed));
        check_parked("band gap");
        step_b = 1.057; span = 1.0748; pos = -2.0;        // every band too fast
        restart_cmd();
        calibrate("below band 0", 0, -1, 3000, -1, ok);
        check_parked("every band too fast");
        pos = 17.0;                                       // every band too slow
        restart_cmd();
        calibrate("above band 15", 15, -1, 3000, -1, ok);
        check_parked("every band too slow");
        pos = 8.3; fb_dead = 1'b1;                        // a dead ring: no fb edge at all
        restart_cmd();
        calibrate("dead ring", 15, -1, 3000, -1, ok);
        check_parked("dead ring");
        fb_dead = 1'b0;
        pos = 17.0;
        restart_cmd();
        calibrate("above band 15 again", 15, -1, 3000, -1, ok);
        repeat (2000) tick();
        check(st() == S_FAIL && cal_fail && open, "cal_fail holds, loop open");

        // ---------------- trim arithmetic ----------------
        pos = 8.3;
        foreach (kps[i]) begin
            kp = kps[i];
            restart_cmd();
            calibrate($sformatf("trim at kp %.3f", kp), 8, 8, 3000, -1, ok);
        end
        kp = 0.234;

        // ---------------- R8: writes restart with the loop open ----------------
        restart_cmd();
        wait_lock(3000, got);
        check(got, "locked before the ratio write");
        wr(4'h0, 16'h0000);                                // N = 12
        // 100 ps after the edge that takes the write (design review K7): lock already low, the
        // divider still at the ratio that the loop locked to
        check(!lock && sel == 2'd2 && !open, $sformatf("K7: 100 ps after the RATIO write: lock %b, sel %b, open %b",
              lock, sel, open));
        tick();
        check(sel == 2'd0 && open, $sformatf("K7: the divider takes N = 12 on the edge that opens the loop (sel %b, open %b)",
              sel, open));
        check(open && dut.hold && !lock && st() == S_SEARCH,
              $sformatf("ratio write: restart with the loop open (open %b, lock %b, state %0d)", open, lock, st()));
        wait_lock(3000, got);
        check(got && sel == 2'd0, "relocked at N = 12");
        for (int a = 1; a <= 5; a++) begin
            wait_lock(3000, got);
            if (a == 1) wr(4'(a), 16'h0000);
            else if (a == 2) wr(4'(a), 16'h0000);
            else if (a == 3) wr(4'(a), 16'h0000);
            else if (a == 4) wr(4'(a), 16'h0097);        // its reset value: f 7, fine 9
            else wr(4'(a), 16'h0001);
            tick();
            check(open && !lock && st() == S_SEARCH, $sformatf("write to 0x%0h restarts with the loop open", a));
        end

        // ---------------- lock's rising edges from a restarting write to the relock ----------------
        // (design review K7, the edge after the write's): lock rises once, at the relock, and never
        // on the edge that ends the restart pulse, where the divider already runs at the new ratio
        begin : k7_rises
            static logic [3:0]  wa[5]  = '{4'h0, 4'h0, 4'h0, 4'h5, 4'h4};
            static logic [15:0] wd[5]  = '{16'h0001, 16'h0002, 16'h0000, 16'h0001, 16'h0097};
            static string       wn[5]  = '{"RATIO N = 14", "RATIO N = 16", "RATIO N = 12", "CMD", "F_LOCK"};
            int          n0, k;
            for (int i = 0; i < 5; i++) begin
                wait_lock(3000, got);
                repeat (4) tick();
                n0 = lock_rises;
                wr(wa[i], wd[i]);
                for (k = 0; k < 3000 && !(st() == S_LOCKED && lock); k++) tick();
                check(lock && lock_rises == n0 + 1,
                      $sformatf("K7: %s write while locked: lock rose %0d times up to the relock (want 1, the relock)",
                                wn[i], lock_rises - n0));
            end
        end

        // ---------------- refused ratio write ----------------
        wait_lock(3000, got);
        wr(4'h0, 16'h0003);
        repeat (100) tick();
        rd(4'h8, v);
        check(sel == 2'd0 && v[8] && st() == S_LOCKED && lock,
              $sformatf("ratio 3 refused: sel %b, bad_write %b, state %0d", sel, v[8], st()));
        rd(4'h0, v);
        check(v == 16'd0, "ratio 3 refused: RATIO reads 0");
        wr(4'h0, 16'h0002);
        rd(4'h8, v);
        check(!v[8] && !lock && sel == 2'd0, "a valid ratio write clears bad_write, lock low at once");
        tick();
        check(sel == 2'd2 && open, "the divider takes the valid ratio as the loop opens");
        wr(4'h8, 16'hFFFF);                                // read only: no effect, no restart
        tick();
        check(st() == S_SEARCH, "sequencer restarted by the valid write");
        wait_lock(3000, got);
        wr(4'hB, 16'h1234);
        repeat (4) tick();
        check(st() == S_LOCKED, "a write to a read-only register does not restart");

        // ---------------- register read-back ----------------
        wr(4'h4, 16'hFFF5);
        rd(4'h4, v);
        check(v == 16'h00F5, $sformatf("F_LOCK reads %h", v));
        wr(4'h4, 16'h0097);
        rd(4'h5, v);
        check(v == 16'h0000, "CMD reads 0");

        // ---------------- loss, regear, relock without calibration ----------------
        wait_lock(3000, got);
        repeat (200) tick();
        check(dut.gear, "gear shifted before the loss test");
        mn = 4'd15;
        err = 0.05;                                        // count 67: off by 3
        for (int k = 0; k < 200 && st() != S_RELOCK; k++) tick();
        check(st() == S_RELOCK && !lock, "count off by 3: loss");
        tick();
        check(!dut.gear, "loss regears: F = 2");
        err = 0.0;
        for (int k = 0; k < 400 && st() != S_LOCKED; k++) begin
            if (st() < mn) mn = st();
            tick();
        end
        check(st() == S_LOCKED && mn >= S_CLOSED, $sformatf("relock without calibration (lowest state %0d)", mn));
        // no lock within N_RELOCK: recalibration
        err = 0.05;
        t0 = cyc;
        for (int k = 0; k < 1400 && st() != S_SEARCH; k++) tick();
        check(st() == S_SEARCH && cyc - t0 > 1024 && cyc - t0 < 1024 + 200,
              $sformatf("no lock within N_RELOCK: recalibration after %0d cycles", cyc - t0));
        err = 0.0;
        wait_lock(3000, got);
        check(got, "locked after the recalibration");

        // ---------------- rail steps ----------------
        b0 = band;
        pos = 9.3;                                         // the ring drifts slow
        bb_mode = 1;                                       // the accumulator climbs to 0xFFFF
        trace.delete();
        t_rail = 0;
        for (int k = 0; k < 3000 && st() != S_REACH; k++) begin
            tick();
            if (dut.acc != 16'hFFFF) t_rail = 0;
            else if (t_rail == 0) t_rail = cyc;
        end
        check(st() == S_REACH && band == b0 + 4'd1, $sformatf("rail high: band %0d -> %0d", b0, band));
        check(cyc - t_rail == 64, $sformatf("rail high: band step %0d cycles after the rail", cyc - t_rail));
        bb_mode = 0;
        wait_lock(3000, got);
        check(got && band == b0 + 4'd1, "rail high: relocked one band up");
        check(!seen(S_TRIM_UP) && !seen(S_SEARCH),
              "rail high: reach and preset only, no search, no trim");
        b0 = band;
        pos = 8.3;                                         // drifts fast again
        bb_mode = 2;
        for (int k = 0; k < 3000 && st() != S_REACH; k++) tick();
        check(st() == S_REACH && band == b0 - 4'd1, $sformatf("rail low: band %0d -> %0d", b0, band));
        bb_mode = 0;
        wait_lock(3000, got);
        check(got, "rail low: relocked one band down");
        // a rail with no band that reaches within two more steps: cal_fail
        pos = 12.0;
        bb_mode = 1;
        t0 = cyc;
        for (int k = 0; k < 5000 && st() != S_FAIL; k++) tick();
        check(st() == S_FAIL && band_failed == 4'd11, $sformatf("rail high, target at band 12: fails at band %0d after %0d cycles",
              band_failed, cyc - t0));
        check_parked("rail high, no band reaches");
        bb_mode = 0;
        // a rail low into a band gap: no turning back to the band that railed
        step_b = 1.10; span = 1.05; pos = 8.1;
        restart_cmd();
        wait_lock(3000, got);
        check(got && band == 4'd8, $sformatf("gap case: locked in band %0d", band));
        pos = 7.6;                                         // band 8 bottoms at 7.75, band 7 tops at 7.25
        bb_mode = 2;
        for (int k = 0; k < 5000 && st() != S_FAIL; k++) tick();
        check(st() == S_FAIL && band_failed == 4'd7, $sformatf("rail low into a gap: fails at band %0d", band_failed));
        check_parked("rail low into a gap");
        bb_mode = 0; step_b = 1.057; span = 1.0748;
        // rail at the top band
        pos = 15.3;
        restart_cmd();
        wait_lock(3000, got);
        check(got && band == 4'd15, "locked in band 15");
        bb_mode = 1;
        for (int k = 0; k < 3000 && st() != S_FAIL; k++) tick();
        check(st() == S_FAIL && band_failed == 4'd15, "rail high at band 15: cal_fail");
        check_parked("rail high at band 15");
        bb_mode = 0;


        // ---------------- band steps with the loop closed (design review C4, E2) ----------------
        pos = 8.3; bb_mode = 0;
        restart_cmd();
        wait_lock(3000, got);
        repeat (300) tick();
        check(got && dut.f_now == 4'd9, $sformatf("band step: locked at F = %0d", dut.f_now));
        b0 = band;
        as_first_fill(b0);
        // the loop has drifted to 255.5; the ring stays slow: F = 9 climbs to the rail in 256
        // cycles, 16 cycles there step the band up, the loop closed, lock kept
        dut.u_ipath.u_acc.a = 18'h3FE00;
        bb_mode = 1;
        t0 = cyc; n = bs_count; m = lock_drops;
        for (int k = 0; k < 400 && bs_count == n; k++) tick();
        check(bs_count == n + 1 && band == b0 + 4'd1 && st() == S_LOCKED && lock,
              $sformatf("band step up: band %0d -> %0d after %0d cycles, state %0d, lock %b",
                        b0, band, cyc - t0, st(), lock));
        check(bs_misaligned == 0 && bs_from == 16'hFFFF && bs_to == 16'hFFFF - 16'h7B00,
              $sformatf("band step up: band and preset on one edge, acc %h -> %h (first fill 123.0)",
                        bs_from, bs_to));
        check(!dut.gear && dut.bs_wide && !dut.bs_learned, "band step up: F = 2, run limit widened (first fill)");
        // the loop settles at 112.0 in the new band: the pair learns 255.996 - 112.0
        tgt = 16'h7000; bb_mode = 3;
        for (int k = 0; k < 1000 && !dut.u_seq.step_ok[b0]; k++) tick();
        v = dut.u_seq.step_tab[b0];
        check(dut.u_seq.step_ok[b0] && v >= 16'h8FFF - 16'h0080 && v <= 16'h8FFF + 16'h0080,
              $sformatf("band step up: pair %0d learns %h, want 8fff +- 0.5 LSB", b0, v));
        check(lock_drops == m && lock, $sformatf("band step up: lock dropped %0d times", lock_drops - m));
        repeat (200) tick();
        check(dut.f_now == 4'd9 && lock, $sformatf("band step up: back at F = %0d", dut.f_now));
        // the ring drifts back: a rail low steps down through the learned pair
        dut.u_ipath.u_acc.a = 18'h00200;
        bb_mode = 2;
        n = bs_count;
        for (int k = 0; k < 400 && bs_count == n; k++) tick();
        check(bs_count == n + 1 && band == b0 && bs_from == 16'h0000 && bs_to == v && lock,
              $sformatf("band step down, learned: band %0d, acc %h -> %h, want %h", band, bs_from, bs_to, v));
        check(dut.bs_wide && dut.bs_learned, "band step down: the learned run limit");
        // a learned preset 30 LSB off runs 120 cycles at F = 2, past 4 x 16 + 32: lock lost
        tgt = v - 16'h1E00; bb_mode = 3;
        m = lock_drops;
        for (int k = 0; k < 300 && lock; k++) tick();
        tick();
        check(!lock && st() == S_RELOCK, $sformatf("learned preset 30 LSB off: lock lost (state %0d)", st()));
        tgt = 16'h8000;
        wait_lock(3000, got);
        check(got, "relocked after the learned step's loss");
        // first fill, 90 LSB off (run 360 of 416): lock kept
        restart_cmd();
        bb_mode = 0;
        wait_lock(3000, got);
        repeat (300) tick();
        b0 = band; m = lock_drops;
        as_first_fill(b0);
        dut.u_ipath.u_acc.a = 18'h3FE00;
        bb_mode = 1;
        n = bs_count;
        for (int k = 0; k < 400 && bs_count == n; k++) tick();
        tgt = bs_to - 16'h5A00; bb_mode = 3;
        for (int k = 0; k < 1000 && !dut.u_seq.step_ok[b0]; k++) tick();
        check(lock_drops == m && lock && dut.u_seq.step_ok[b0],
              $sformatf("first fill 90 LSB off: lock kept (%0d drops), pair learned %h", lock_drops - m,
                        dut.u_seq.step_tab[b0]));
        // first fill, 110 LSB off (run 440): lock lost; the pair still learns after the relock
        restart_cmd();
        bb_mode = 0;
        wait_lock(3000, got);
        repeat (300) tick();
        as_first_fill(band);
        dut.u_ipath.u_acc.a = 18'h3FE00;
        bb_mode = 1;
        n = bs_count;
        for (int k = 0; k < 400 && bs_count == n; k++) tick();
        b0 = band - 4'd1;
        tgt = bs_to - 16'h6E00; bb_mode = 3;         // the step is 233 LSB, not 123
        for (int k = 0; k < 600 && lock; k++) tick();
        tick();
        check(!lock && st() == S_RELOCK, "first fill 110 LSB off: lock lost past 4 x 96 + 32");
        wait_lock(3000, got);
        for (int k = 0; k < 1000 && !dut.u_seq.step_ok[b0]; k++) tick();
        v = dut.u_seq.step_tab[b0];
        check(got && dut.u_seq.step_ok[b0] && v >= 16'hFFFF - tgt - 16'h0080 && v <= 16'hFFFF - tgt + 16'h0080,
              $sformatf("the step that lost lock learns after the relock: %h, want %h", v, 16'hFFFF - tgt));
        bb_mode = 0; tgt = 16'h8000;
        repeat (2) tick();
        wait_lock(3000, got);

        // ---------------- a long run in lock: the integral gear's ladder (design review C5, E1, K10,
        // K16): F = 9 -> 7 after 97 cycles of one sign, -> 5 -> 3 -> 2 each 33 more, loss only past
        // 48 at F = 2, and
        // F = 9 again at the run's second reversal ----------------
        restart_cmd();
        wait_lock(3000, got);
        repeat (300) tick();
        check(dut.f_now == 4'd9, "K10: locked at F = 9");
        bb_mode = 1;                                       // one sign from here
        t0 = cyc;
        // each rung: the gear it leaves, the one it reaches, the cycles of the run by then (97..101 + 33 k)
        for (int r = 0; r < 4; r++) begin
            for (int k = 0; k < ((r == 0) ? 200 : 100) && dut.f_now == ((r == 0) ? 9 : 9 - 2 * r); k++) tick();
            check(dut.f_now == ((r == 3) ? 2 : 7 - 2 * r) && lock && cyc - t0 >= 97 + 33 * r && cyc - t0 <= 101 + 33 * r,
                  $sformatf("K10: down to F = %0d after %0d cycles, lock %b", (r == 3) ? 2 : 7 - 2 * r, cyc - t0, lock));
        end
        for (int k = 0; k < 200 && lock; k++) tick();
        tick();
        check(!lock && st() == S_RELOCK && cyc - t0 >= 245 && cyc - t0 <= 250,
              $sformatf("K10: lock lost %0d cycles after the run began (97 + 3 x 33 down the ladder, 48 at F = 2)", cyc - t0));
        bb_mode = 0;
        wait_lock(3000, got);
        repeat (300) tick();
        bb_mode = 1;
        repeat (180) tick();                               // F = 3 from about 164 to 196
        check(lock && dut.f_now == 4'd3, "K10: a run of 180 keeps lock at F = 3");
        bb_mode = 0;
        tick();
        check(lock && dut.f_now == 4'd3, "K16: the run's first reversal keeps F = 3");
        for (int k = 0; k < 10 && dut.f_now != 4'd9; k++) tick();
        check(lock && dut.f_now == 4'd9, "K16: the second reversal brings F = 9 back");

        // ---------------- the reference stops and returns (design review C6) ----------------
        m = ctrl_trips;
        @(negedge clk);
        ref_run = 1'b0;                                    // ref stops low after this cycle
        err = -0.137;                                      // the ring slows on a held down pulse
        #(40000);
        check(!lock && ctrl_trips == m + 1 && t_lock_fall - t_ref_rise <= 20000,
              $sformatf("ref stopped: lock low %0d ps after ref's last rising edge", t_lock_fall - t_ref_rise));
        #(2000000);
        check(!lock, "ref stopped for 2 us: lock stays low");
        err = 0.0;
        ref_run = 1'b1;
        for (int k = 0; k < 10 && st() != S_SEARCH; k++) tick();
        rd(4'h8, v);
        check(st() == S_SEARCH && v[9], $sformatf("ref back: the sequencer restarts (state %0d), ref_lost %b", st(), v[9]));
        wait_lock(3000, got);
        rd(4'h8, v);
        check(got && v[9], "ref back: relocked, ref_lost still set");
        wr(4'h0, 16'h0002);
        rd(4'h8, v);
        check(!v[9], "a write to RATIO clears ref_lost");
        repeat (2) tick();
        wait_lock(3000, got);
        check(got, "relocked after the RATIO write");
        check(ctrl_trips == m + 1, $sformatf("the watchdog tripped %0d times in all", ctrl_trips));

        // ---------------- overrides ----------------
        pos = 5.4;
        trace.delete();
        wr(4'h1, 16'h0015);                                // band 5
        tick();
        wait_state(S_TRIM_UP, 100, got);
        tick();
        check(got && band == 4'd5 && dut.acc == 16'h8000 && !seen(S_SEARCH) && !seen(S_REACH),
              "band override: no search or reach, band 5, preset 128.0");
        wait_lock(3000, got);
        check(got, "band override: lock");
        trace.delete();
        wr(4'h2, 16'h001B);                                // trim 11
        tick();
        wait_state(S_CLOSED, 100, got);
        check(got && trim == 4'd11 && !seen(S_TRIM_UP), "trim override: no trim windows, trim 11");
        wr(4'h3, 16'h014D);                                // DAC 77
        tick();
        wait_state(S_CLOSED, 100, got);
        tick();
        check(got && loaded_acc == 16'h4D00, $sformatf("DAC override: preset %h", loaded_acc));
        wait_lock(1000, got);
        check(got, "all three overrides: lock");
        wr(4'h0, 16'h0001);                                // N = 14 with nothing left to measure
        tick();
        check(open && !lock && st() == S_PRESET, "all overrides: a ratio write still opens the loop");
        wait_lock(1000, got);
        check(got && sel == 2'd1, "all overrides: relocked at N = 14");
        wr(4'h0, 16'h0002);
        wr(4'h1, 16'h0000);
        wr(4'h2, 16'h0000);
        calibrate("DAC override with search", 5, 5, 3000, 77, ok);
        wr(4'h3, 16'h0000);
        calibrate("overrides off", 5, 5, 3000, -1, ok);
        wait_lock(1000, got);
        check(got, "overrides off: lock");

        // ---------------- the first band step's probe (design review K11, K14) ----------------
        // The bench's ring settles the accumulator itself (bb_mode 4), so the probe's neighbour
        // settles at that band's own code: a band step of 104.5 LSB (step_b 1.03) lets the
        // neighbour reach the target, one of 196.3 LSB (1.057) does not from these codes.
        wr(4'h3, 16'h0000);
        begin : probe_cases
            static real sbs_p[6]  = '{1.03, 1.03, 1.03, 1.057, 1.057, 1.057};
            static real poss_p[6] = '{8.69, 8.25, 7.928, 8.3,   7.6555, 8.1455};
            int dirs_seen, p_p;
            real want, code_b, tol;
            bit up_p, reach_p;
            dirs_seen = 0;
            foreach (sbs_p[i]) begin
                step_b = sbs_p[i]; span = 1.0748; pos = poss_p[i];
                bb_mode = 4;
                restart_cmd();
                trace.delete();
                wait_state(S_PROBE, 3000, got);
                b0 = band;
                tick();
                up_p = dut.u_seq.bs_up; p_p = dut.u_seq.bs_p; code_b = real'(dut.u_seq.bs_acc0) / 256.0;
                want = 255.0 * $ln(step_b) / $ln(span);
                reach_p = up_p ? (code_b - want >= 0.5) : (code_b + want <= 255.5);
                wait_lock(3000, got);
                v = dut.u_seq.step_tab[p_p];
                $display("probe: step %.1f LSB, band %0d at %.2f, toward the %s rail: pair %0d reads %.2f LSB, measured %b (%s)",
                         want, b0, code_b, up_p ? "upper" : "lower", p_p, real'(v) / 256.0, dut.u_seq.step_ok[p_p],
                         reach_p ? "the neighbour reaches" : "the neighbour cannot reach");
                check(got && band == b0 && seen(S_PROBE) && p_p == (up_p ? b0 : b0 - 1) && up_p == (code_b >= 128.0),
                      $sformatf("probe %0d: locked back in band %0d (band %0d), pair %0d toward the nearer rail", i, b0, band, p_p));
                if (reach_p) begin
                    check(dut.u_seq.step_ok[p_p] && rabs(real'(v) / 256.0 - want) <= 1.0,
                          $sformatf("probe %0d: the pair's step measured %.2f LSB, the ring's %.2f", i, real'(v) / 256.0, want));
                    dirs_seen |= up_p ? 1 : 2;
                end else begin
                    // the excess timed by the beats with the loop open: within 2 LSB when a whole
                    // beat was timed (this ring's LSB share falls 2 % over 150 LSB: its curve is
                    // exponential); a beat longer than the time timed is taken from a half beat or,
                    // with none, only bounded, below 1/(2 SLIP_CAP x LSB share), and half of that
                    // is taken: within that half (4.6 LSB of this ring) and 1 LSB
                    tol = dut.u_seq.kn_long ? 1.0 + 255.0 / (4.0 * real'(dut.u_seq.SLIP_CAP) * $ln(span)) : 2.0;
                    check(!dut.u_seq.step_ok[p_p] && seen(S_SLIP) && rabs(real'(v) / 256.0 - want) <= tol,
                          $sformatf("probe %0d: no reach: the beats give %.2f LSB (neighbour's beat %0d, half %b), the ring's %.2f, not marked measured",
                                    i, real'(v) / 256.0, dut.u_seq.kn, dut.u_seq.kn_long, want));
                    dirs_seen |= up_p ? 4 : 8;
                end
            end
            check(dirs_seen == 15, $sformatf("probe: both directions measured and bounded (%b)", dirs_seen));
        end
        step_b = 1.057; span = 1.0748; pos = 8.3; bb_mode = 0;

        // ---------------- K4: a loss of lock on the cycle of a rail's band step ----------------
        restart_cmd();
        wait_lock(3000, got);
        repeat (300) tick();
        b0 = band;
        pos = 9.3;                                         // the ring has drifted slow
        // A lock window whose count is off by 3 ends on the cycle whose edge would step the band
        // at the rail: the lock detector's loss (at the window's end) and the sequencer's 16th
        // cycle at the rail (the next edge) meet.
        for (int k = 0; k < 200 && !dut.cnt_done; k++) tick();
        err = 0.05;                                        // this window counts 67
        repeat (46) tick();
        bb_mode = 1;                                       // the ring slow: the accumulator climbs
        repeat (3) tick();
        dut.u_ipath.u_acc.a = 18'h3FFFF;                   // at the upper rail from the next edge
        n = bs_count;
        for (int k = 0; k < 20 && !dut.loss; k++) tick();
        err = 0.0;
        check(dut.loss && dut.u_seq.rail_cnt == 7'd15 && st() == S_LOCKED,
              $sformatf("K4: the loss pulse on the rail step's cycle (loss %b, %0d cycles at the rail)", dut.loss,
                        dut.u_seq.rail_cnt));
        tick();
        check(st() == S_RELOCK && !lock && bs_count == n && band == b0,
              $sformatf("K4: loss on the rail step's cycle: state %0d (want %0d), band %0d -> %0d, lock %b", st(),
                        S_RELOCK, b0, band, lock));
        begin : k4_watch
            int low_run, low_max;
            low_run = 0; low_max = 0;
            for (int k = 0; k < 3000 && st() != S_REACH; k++) begin
                tick();
                low_run = (st() == S_LOCKED && !lock) ? low_run + 1 : 0;
                if (low_run > low_max) low_max = low_run;
            end
            check(low_max == 0 && st() == S_REACH && band == b0 + 4'd1,
                  $sformatf("K4: never LOCKED with lock low (longest %0d cycles); the rail steps the band with the loop open (state %0d, band %0d)",
                            low_max, st(), band));
        end
        bb_mode = 0;
        wait_lock(3000, got);
        check(got, "K4: relocked after the open step");

        // ---------------- K5: a pending learn after a two-band move ----------------
        pos = 8.3;
        restart_cmd();
        wait_lock(3000, got);
        repeat (300) tick();
        b0 = band;
        as_first_fill(b0);
        pos = 10.3;                                        // the ring has drifted two bands slow
        dut.u_ipath.u_acc.a = 18'h3FE00;
        bb_mode = 1;                                       // the closed step to b0 + 1 misses
        n = bs_count;
        for (int k = 0; k < 3000 && st() != S_REACH; k++) tick();
        check(bs_count == n + 1 && st() == S_REACH && band == b0 + 4'd2,
              $sformatf("K5: closed step, loss, rail, open step: band %0d -> %0d (%0d closed steps)", b0, band, bs_count - n));
        tgt = 16'hA000; bb_mode = 3;                       // the loop settles at 160.0 in band b0 + 2
        wait_lock(3000, got);
        repeat (600) tick();
        v = dut.u_seq.step_tab[b0];
        check(got && lock && band == b0 + 4'd2 && !dut.u_seq.step_ok[b0] && v == 16'h7B00,
              $sformatf("K5: pair %0d after the relock in band %0d: %h, learned %b (want 7b00, not learned)", b0, band, v,
                        dut.u_seq.step_ok[b0]));
        bb_mode = 0; tgt = 16'h8000; pos = 8.3;
        restart_cmd();
        wait_lock(3000, got);

        // ---------------- monitors ----------------
        check(viol_mode == 0, $sformatf("controls follow the state: %0d cycles wrong", viol_mode));
        check(viol_hold == 0, $sformatf("accumulator held while open: %0d cycles moved", viol_hold));
        check(viol_win == 0, $sformatf("window length by state: %0d wrong", viol_win));
        check(viol_settle == 0, $sformatf("settle of 16 cycles before each window: %0d wrong", viol_settle));

        $display("%0d passed, %0d failed", npass, nfail);
        $finish;
    end

    initial begin : watchdog
        #(longint'(T) * 400000);
        $display("FAIL: watchdog, bench did not finish");
        $display("%0d passed, %0d failed", npass, nfail + 1);
        $finish;
    end

endmodule
