// -----------------------------------------------------------------------------
// reset_test.sv   unknown outputs around reset, random inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam int    SEEDS        = 16;
    localparam int    CYCLES       = 400;
    localparam int    OUTPUT_BITS  = 32 + 3 + 4 + 3 + 5 + 5;
    localparam real   PERIOD       = 4.0;

    logic ref_clk = 1'b0;
    always #(PERIOD / 2) ref_clk = !ref_clk;

    int unsigned unknown_bits [SEEDS];
    int unsigned checked_bits [SEEDS];
    bit          started      [SEEDS];

    // -------------------------------------------------------------------------
    // One design a seed, each from power-up
    // -------------------------------------------------------------------------

    for (genvar run = 0; run < SEEDS; run++) begin : runs

        logic        rst_n;
        logic        fb;
        logic        early;
        logic        reg_we;
        logic [2:0]  reg_addr;
        logic [31:0] reg_wdata;
        logic [31:0] reg_rdata;
        logic [2:0]  band, icp;
        logic [3:0]  m;
        logic [4:0]  delay_code;
        logic        cp_en, hold, preset, osc_en, div_rst;
        logic        checking = 1'b0;
        integer      seed = 1000 + 17 * run;
        int          lead_cycles, reset_cycles, tail_cycles;
        real         offset;

        pll_ctrl dut (.*);

        wire [OUTPUT_BITS-1:0] outputs = {reg_rdata, band, m, icp, cp_en, hold, preset, osc_en, div_rst,
                                          delay_code};

        function automatic int unsigned unknown(input logic [OUTPUT_BITS-1:0] value);
            int unsigned total = 0;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (value[index] === 1'bx || value[index] === 1'bz) total++;
            return total;
        endfunction

        // inputs unknown for two periods after power-up, then random
        initial begin
            rst_n     = 1'bx;
            fb        = 1'bx;
            early     = 1'bx;
            reg_we    = 1'bx;
            reg_addr  = 'x;
            reg_wdata = 'x;
            lead_cycles  = 2 + ($unsigned($random(seed)) % 20);
            reset_cycles = 1 + ($unsigned($random(seed)) % 6);
            tail_cycles  = CYCLES - lead_cycles - reset_cycles;

            // random inputs before reset
            repeat (2) @(posedge ref_clk);
            rst_n = 1'b1;
            repeat (lead_cycles - 2) begin
                drive_random();
                @(posedge ref_clk);
            end

            // reset asserted between edges
            offset = ($unsigned($random(seed)) % 4000) / 1000.0;
            #(offset) rst_n = 1'b0;
            @(posedge ref_clk);
            checking = 1'b1;

            repeat (reset_cycles) begin
                drive_random();
                @(posedge ref_clk);
            end
            offset = ($unsigned($random(seed)) % 4000) / 1000.0;
            #(offset) rst_n = 1'b1;

            repeat (tail_cycles) begin
                @(negedge ref_clk);
                drive_random();
            end
            checking = 1'b0;
        end

        // Writes enable the loop often, so that the sequencer leaves OFF.
        // Half keep the upper bits clear, which the registers reject when set.
        task automatic drive_random();
            reg_we    = $random(seed);
            reg_addr  = $random(seed);
            reg_wdata = $random(seed);
            if ($random(seed) & 1) reg_wdata[31:5] = '0;
            if (reg_addr == 3'd0 && ($random(seed) & 1)) reg_wdata[0] = 1'b1;
        endtask

        // fb toggles every 0.5 to 5.5 ns, and the sampler reads at random
        initial begin
            wait (rst_n === 1'b0);
            forever begin
                #(0.5 + ($unsigned($random(seed)) % 5000) / 1000.0);
                fb    = ($random(seed) & 1);
                early = ($random(seed) & 1);
            end
        end

        always @(ref_clk) begin
            #0.05;
            if (checking) begin
                unknown_bits[run] += unknown(outputs);
                checked_bits[run] += OUTPUT_BITS;
                if (osc_en === 1'b1) started[run] = 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Figures
    // -------------------------------------------------------------------------

    int unsigned unknown_total = 0, checked_total = 0, started_total = 0;

    initial begin
        foreach (unknown_bits[run]) begin
            unknown_bits[run] = 0;
            checked_bits[run] = 0;
            started[run]      = 1'b0;
        end
        #(PERIOD * (CYCLES + 5));
        foreach (unknown_bits[run]) begin
            unknown_total += unknown_bits[run];
            checked_total += checked_bits[run];
            started_total += started[run];
        end
        $display("seeds = %0d", SEEDS);
        $display("checked_bits = %0d", checked_total);
        $display("started_runs = %0d", started_total);
        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule
