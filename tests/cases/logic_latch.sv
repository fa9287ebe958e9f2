// -----------------------------------------------------------------------------
// logic_latch.sv   one inferred latch, for the latch count
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module latch_case (
    input  logic gate,
    input  logic data,
    output logic held
);

    always @*
        if (gate) held = data;

endmodule
