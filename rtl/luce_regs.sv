// luce_regs: the register block (map and meanings in doc/registers.md).
//
// Writes land at clk's rising edge; an accepted write to 0x0..0x5 gives a restart pulse in the
// next cycle, when the new value already drives the sequencer (design review R8). A RATIO write of
// 3 is refused: the ratio is kept, nothing restarts, STATUS.bad_write is set until the next
// accepted write to 0x0..0x5. STATUS.ref_lost is set when the reference watchdog's ref_back
// restarts the sequencer (ref had stopped) and stays set until the next accepted write to
// 0x0..0x5.

`timescale 1ps/1ps

module luce_regs (
    input  logic        clk,          // ref
    input  logic        rst_n,        // asynchronous reset, active low
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,    // combinational read
    // control
    output logic [1:0]  ratio,        // divider select: 0 N = 12, 1 N = 14, 2 N = 16
    output logic        band_ovr_en,
    output logic [3:0]  band_ovr,
    output logic        trim_ovr_en,
    output logic [3:0]  trim_ovr,
    output logic        dac_ovr_en,
    output logic [7:0]  dac_ovr,
    output logic [2:0]  f_lock,
    output logic [3:0]  f_fine,
    output logic        restart,      // one-cycle pulse after an accepted write to 0x0..0x5
    output logic        restarting,   // this edge takes an accepted write to 0x0..0x5 (restart's D)
    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        gear,
    input  logic        rail,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic [15:0] acc,
    input  logic [15:0] count,
    input  logic [7:0]  reach0,
    input  logic [7:0]  reach255,
    input  logic [15:0] trim_diff,
    input  logic        ref_back,     // the reference watchdog: ref runs again after a stop
    output logic        ref_lost      // STATUS.ref_lost
);

    localparam logic [3:0] A_RATIO = 4'h0, A_BAND = 4'h1, A_TRIM = 4'h2, A_DAC = 4'h3,
                           A_FLOCK = 4'h4, A_CMD = 4'h5, A_STATUS = 4'h8, A_BT = 4'h9,
                           A_ACC = 4'hA, A_COUNT = 4'hB, A_REACH = 4'hC, A_TDIFF = 4'hD;

    logic bad_write;
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused_wdata;     // bits above each register's field are ignored
    /* verilator lint_on UNUSEDSIGNAL */
    assign unused_wdata = ^reg_wdata[15:9];
    logic wr_ctl;           // a write to 0x0..0x5
    logic refused;          // RATIO = 3

    assign wr_ctl  = reg_we && (reg_addr <= A_CMD);
    assign refused = (reg_addr == A_RATIO) && (reg_wdata[1:0] == 2'd3);
    assign restarting = wr_ctl && !refused;

    // ---- writes ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio       <= 2'd2;
            band_ovr_en <= 1'b0;
            band_ovr    <= 4'd0;
            trim_ovr_en <= 1'b0;
            trim_ovr    <= 4'd0;
            dac_ovr_en  <= 1'b0;
            dac_ovr     <= 8'd0;
            f_lock      <= 3'd7;
            f_fine      <= 4'd9;
            restart     <= 1'b0;
            bad_write   <= 1'b0;
            ref_lost    <= 1'b0;
        end else begin
            if (ref_back)                  ref_lost <= 1'b1;
            else if (restarting)           ref_lost <= 1'b0;
            restart <= restarting;
            if (wr_ctl && refused) bad_write <= 1'b1;
            else if (wr_ctl)       bad_write <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    A_RATIO: if (!refused) ratio <= reg_wdata[1:0];
                    A_BAND:  {band_ovr_en, band_ovr} <= reg_wdata[4:0];
                    A_TRIM:  {trim_ovr_en, trim_ovr} <= reg_wdata[4:0];
                    A_DAC:   {dac_ovr_en, dac_ovr}   <= reg_wdata[8:0];
                    A_FLOCK: {f_fine, f_lock} <= {reg_wdata[7:4], reg_wdata[2:0]};
                    default: ;                       // CMD: the restart alone; others read only
                endcase
            end
        end
    end

    // ---- reads ----
    always_comb begin
        case (reg_addr)
            A_RATIO:  reg_rdata = {14'd0, ratio};
            A_BAND:   reg_rdata = {11'd0, band_ovr_en, band_ovr};
            A_TRIM:   reg_rdata = {11'd0, trim_ovr_en, trim_ovr};
            A_DAC:    reg_rdata = {7'd0, dac_ovr_en, dac_ovr};
            A_FLOCK:  reg_rdata = {8'd0, f_fine, 1'b0, f_lock};
            A_STATUS: reg_rdata = {6'd0, ref_lost, bad_write, rail, gear, cal_fail, lock, state};
            A_BT:     reg_rdata = {8'd0, trim, band};
            A_ACC:    reg_rdata = acc;
            A_COUNT:  reg_rdata = count;
            A_REACH:  reg_rdata = {reach255, reach0};
            A_TDIFF:  reg_rdata = trim_diff;
            default:  reg_rdata = 16'd0;             // CMD and unused addresses read 0
        endcase
    end

endmodule
