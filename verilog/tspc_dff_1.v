// ----------------------------------------------------------------------------
// tspc_dff_1.v
// Function model of the TSPC D flip-flop
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tspc_dff_1 (
    input  CLK,
    input  D,
    output reg Q
);

    always @(posedge CLK)
        Q <= D;

endmodule
