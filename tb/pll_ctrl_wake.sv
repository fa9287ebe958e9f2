// -----------------------------------------------------------------------------
// pll_ctrl_wake.sv   pll_ctrl started in lock, then standby and wake
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Scalar ports in one input and one output vector, in the order of the
// d_cosim instance of the wake deck.
module pll_ctrl_wake (
    input  logic ref_clk,
    input  logic fb,
    input  logic early,

    output logic b0,
    output logic b1,
    output logic b2,
    output logic m0,
    output logic m1,
    output logic m2,
    output logic m3,
    output logic icp0,
    output logic icp1,
    output logic icp2,
    output logic cp_en,
    output logic hold,
    output logic preset,
    output logic osc_en,
    output logic div_rst_n,
    output logic d0,
    output logic d1,
    output logic d2,
    output logic d3,
    output logic d4
);

    // run values, written by the wake bench into the run folder
    // WAKE_BAND, WAKE_M, WAKE_PUMP_TABLE, WAKE_CODE (the five-bit delay code
    // in use), WAKE_ENABLE, WAKE_RELEASE (ns),
    // WAKE_ENTRY_EDGES (falling ref edges from the release to the standby
    // write) and WAKE_STANDBY_EDGES (from STANDBY to the wake write)
    `include "pll_ctrl_wake.svh"

    logic        rst_n     = 1'b1;
    logic        reg_we    = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic [31:0] reg_wdata = 32'd0;
    logic [31:0] reg_rdata;
    logic [2:0]  band, icp;
    logic [3:0]  m;
    logic [4:0]  delay_code;
    logic        logic_cp_en, logic_hold, logic_preset, logic_osc_en, logic_div_rst;

    pll_ctrl dut (
        .ref_clk, .rst_n, .fb, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .m, .icp,
        .cp_en   (logic_cp_en),
        .hold    (logic_hold),
        .preset  (logic_preset),
        .osc_en  (logic_osc_en),
        .div_rst (logic_div_rst),
        .delay_code,
        .early
    );

    // -------------------------------------------------------------------------
    // Lock at time zero
    // -------------------------------------------------------------------------

    // A reset pulse clears every flop, then the registers of a finished
    // search and a held lock are forced for 1 ps and released. A released
    // variable keeps its forced value until its flop next loads, so the
    // logic runs on from LOCKED at the first reference edge. The reset
    // synchroniser is forced high too, or its first edge would reset again.
    initial begin
        #0.001 rst_n = 1'b0;
        #0.001 rst_n = 1'b1;
        force dut.reset_meta   = 1'b1;
        force dut.resetn       = 1'b1;
        force dut.enable       = 1'b1;
        force dut.ratio        = 4'(`WAKE_M);
        force dut.pump_table   = 24'(`WAKE_PUMP_TABLE);
        force dut.state        = dut.LOCKED;
        force dut.band_run     = 3'(`WAKE_BAND);
        force dut.ratio_run    = 4'(`WAKE_M);
        force dut.ratio_band   = 4'(`WAKE_M);
        force dut.band_count   = 8'd32;          // the target count, in band
        force dut.locked       = 1'b1;
        force dut.band         = 3'(`WAKE_BAND);
        force dut.m            = 4'(`WAKE_M);
        force dut.icp          = 3'((`WAKE_PUMP_TABLE >> (3 * `WAKE_BAND)) & 7);
        force dut.code         = 5'(`WAKE_CODE);
        force dut.code_pending = 5'(`WAKE_CODE);
        force dut.delay_code   = 5'(`WAKE_CODE);
        force dut.cp_en_request = 1'b1;
        force dut.cp_en_started = 1'b1;
        force dut.hold         = 1'b0;
        force dut.preset       = 1'b0;
        force dut.osc_en       = 1'b1;
        force dut.div_rst      = 1'b0;
        #0.001;
        release dut.reset_meta;
        release dut.resetn;
        release dut.enable;
        release dut.ratio;
        release dut.pump_table;
        release dut.state;
        release dut.band_run;
        release dut.ratio_run;
        release dut.ratio_band;
        release dut.band_count;
        release dut.locked;
        release dut.band;
        release dut.m;
        release dut.icp;
        release dut.code;
        release dut.code_pending;
        release dut.delay_code;
        release dut.cp_en_request;
        release dut.cp_en_started;
        release dut.hold;
        release dut.preset;
        release dut.osc_en;
        release dut.div_rst;
    end

    // -------------------------------------------------------------------------
    // Start in lock as the loop bench starts its runs
    // -------------------------------------------------------------------------

    // Ring off and dividers held until the start times, then the logic's own.
    logic enabled  = 1'b0;
    logic released = 1'b0;

    initial #(`WAKE_ENABLE)  enabled  = 1'b1;
    initial #(`WAKE_RELEASE) released = 1'b1;

    // d_cosim passes on changes only, from every output low at the operating
    // point, so the outputs stay low until lock is set and then change.
    // div_rst leaves inverted, so that the dividers are held at the operating
    // point, which does not converge with them free and the ring stopped.
    logic ready = 1'b0;

    initial #0.004 ready = 1'b1;

    // -------------------------------------------------------------------------
    // Standby request and wake through the register port
    // -------------------------------------------------------------------------

    // Set while ref is low, taken on the next rising edge.
    task automatic write_control(input logic standby);
        reg_addr  = 3'd0;
        reg_wdata = {30'd0, standby, 1'b1};
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    // ref stays low until its first edge, so a write set at the release is
    // taken on that edge, as the detector compares it with the first fb edge.
    initial begin
        wait (released);
        repeat (`WAKE_ENTRY_EDGES) @(negedge ref_clk);
        write_control(1'b1);
        wait (dut.state == dut.STANDBY);
        repeat (`WAKE_STANDBY_EDGES) @(negedge ref_clk);
        write_control(1'b0);
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign {b2, b1, b0}         = ready ? band       : 3'd0;
    assign {m3, m2, m1, m0}     = ready ? m          : 4'd0;
    assign {icp2, icp1, icp0}   = ready ? icp        : 3'd0;
    assign {d4, d3, d2, d1, d0} = ready ? delay_code : 5'd0;
    assign cp_en   = ready && logic_cp_en;
    assign hold    = ready && logic_hold;
    assign preset  = ready && logic_preset;
    assign osc_en  = ready && logic_osc_en && enabled;
    assign div_rst_n = released && !logic_div_rst;

endmodule
