// -----------------------------------------------------------------------------
// wake_driver.sv   reference and ideal divider around the wake wrapper
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// fb rises 10 ps after each reference rise once div_rst has been low for a
// whole period and the ring runs, as a loop in lock. Every output change is
// printed as "time name value".
module wake_driver;

    localparam real PERIOD    = 4.0;
    localparam real REF_FIRST = 6.0;
    localparam real STOP      = 160.0;

    logic ref_clk = 1'b0;
    logic fb      = 1'b0;
    logic b0, b1, b2, m0, m1, m2, m3, icp0, icp1, icp2;
    logic cp_en, hold, preset, osc_en, div_rst_n;
    logic d0, d1, d2, d3, d4;
    logic early = 1'b0;
    wire  div_rst = !div_rst_n;
    logic counting = 1'b0;

    pll_ctrl_wake wrapper (.*);

    initial begin
        #(REF_FIRST);
        forever begin
            ref_clk = 1'b1;
            #(PERIOD / 2) ref_clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(posedge ref_clk) begin
        if (counting && osc_en) begin
            #0.01 fb = 1'b1;
            #(PERIOD / 2) fb = 1'b0;
        end
    end

    always @(posedge ref_clk or posedge div_rst)
        counting <= !div_rst;

    initial begin
        $monitor("%0.3f codes %b%b%b %b%b%b%b %b%b%b controls %b %b %b %b %b", $realtime,
                 b2, b1, b0, m3, m2, m1, m0, icp2, icp1, icp0,
                 cp_en, hold, preset, osc_en, div_rst);
        #(STOP) $finish;
    end

endmodule
