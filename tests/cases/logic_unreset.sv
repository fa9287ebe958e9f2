// -----------------------------------------------------------------------------
// logic_unreset.sv   pll_ctrl ports with one output never set
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [2:0]  band,
    output logic [3:0]  m,
    output logic [2:0]  icp,
    output logic        cp_en,
    output logic        hold,
    output logic        preset,
    output logic        osc_en,
    output logic        div_rst,
    output logic [4:0]  delay_code,
    input  logic        early
);

    // every output reset except band, which is never driven
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {reg_rdata, m, icp, cp_en, hold, preset, osc_en, div_rst, delay_code} <= '0;
        else        osc_en <= 1'b1;

endmodule
