// -----------------------------------------------------------------------------
// logic_comb_loop.sv   incomplete always_comb, read as a loop
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_case (
    input  logic gate,
    input  logic data,
    output logic held
);

    always_comb
        if (gate) held = data;

endmodule
