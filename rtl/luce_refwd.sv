// luce_refwd: the reference watchdog, in fb's domain (design review C6).
//
// Every other flop of the control logic is clocked by ref, so a stopped reference freezes them
// with lock high. Here ref's domain counts its rising edges in a 3-bit Gray code g (one bit moves
// an edge, so fb's domain can sample it through two flops); fb's domain counts its own edges
// since g last changed. With the loop open (calibration) three unchanged samples trip it (four
// fb edges inside one reference period): fb would have to run at more than three times ref to
// trip it falsely, and the ring's top over the crossings, 6.76 GHz, at N = 12 is 1.80x ref. With
// the loop closed (closed, synchronised here) fb stays within a few percent of ref, and two
// unchanged samples trip it: lock falls at fb's fourth edge after ref's last one (fifth when that
// edge samples g as it changes), 14.8 ns (18.5 ns) with the ring 13.7 % slow on a held down pulse.
// Slower fb is safe down to ref / 7: g advances 1 to 7 codes between two fb edges and never its
// whole period of 8 (a single toggle would alias at fb = ref / 2, which band 0 at N = 16 comes
// near).
//
// lost (fb's domain) gates the lock flag at once. It is a request that ref's domain answers when
// ref runs again: req is synchronised there (two flops), its rising edge gives ref_back, a
// one-cycle pulse that restarts the sequencer, and the acknowledge, synchronised back into fb's
// domain, clears req (a four-phase handshake: no event is lost whatever the two frequencies).

`timescale 1ps/1ps

module luce_refwd (
    input  logic clk,                  // ref
    input  logic rst_n,                // ref's domain reset (released on ref)
    input  logic closed,               // ref's domain: the loop is closed
    input  logic fb,                   // divided clock
    output logic lost,                 // fb's domain: ref stopped (gates lock)
    output logic ref_back              // ref's domain: one-cycle pulse, ref is back after a stop
);

    // ---- ref's domain: the Gray count, the request's synchroniser and the acknowledge ----
    logic [2:0] g, g_nxt;
    logic       q1, q2, ack;

    always_comb begin                  // the next code of the 3-bit Gray sequence
        case (g)
            3'b000:  g_nxt = 3'b001;
            3'b001:  g_nxt = 3'b011;
            3'b011:  g_nxt = 3'b010;
            3'b010:  g_nxt = 3'b110;
            3'b110:  g_nxt = 3'b111;
            3'b111:  g_nxt = 3'b101;
            3'b101:  g_nxt = 3'b100;
            default: g_nxt = 3'b000;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {g, q1, q2, ack} <= 6'd0;
        else begin
            g   <= g_nxt;
            q1  <= lost;
            q2  <= q1;
            ack <= q2;
        end
    end

    assign ref_back = q2 && !ack;

    // ---- fb's domain: reset released on fb's own edge ----
    logic rf1, rf_n;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) {rf_n, rf1} <= 2'b00;
        else        {rf_n, rf1} <= {rf1, 1'b1};
    end

    logic [2:0] s1, s2, s3;            // g through two flops, and the sample before
    logic       a1, a2, c1, c2;        // ack and closed through two flops
    logic [1:0] same;                  // fb edges since g last changed, saturating at 3
    logic [1:0] fill;                  // fb edges since reset, to 3: s1..s3 hold samples of g
    logic       stale;

    // the third unchanged sample trips it with the loop open, the second with the loop closed;
    // never before the three samples after reset are in
    assign stale = (fill == 2'd3) && (s2 == s3) && (same == (c2 ? 2'd1 : 2'd2));

    always_ff @(posedge fb or negedge rf_n) begin
        if (!rf_n) begin
            {s1, s2, s3} <= 9'd0;
            {a1, a2, c1, c2} <= 4'd0;
            same <= 2'd0;
            fill <= 2'd0;
            lost <= 1'b0;
        end else begin
            if (fill != 2'd3) fill <= fill + 2'd1;
            s1 <= g;
            s2 <= s1;
            s3 <= s2;
            a1 <= ack;
            a2 <= a1;
            c1 <= closed;
            c2 <= c1;
            if (s2 != s3)          same <= 2'd0;
            else if (same != 2'd3) same <= same + 2'd1;
            if (a2)                lost <= 1'b0;        // ref's domain has answered
            else if (stale)        lost <= 1'b1;
        end
    end

endmodule
