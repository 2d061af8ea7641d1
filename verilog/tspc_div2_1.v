// ----------------------------------------------------------------------------
// tspc_div2_1.v
// Function model of the TSPC divide-by-2
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tspc_div2_1 (
    input  CLK,
    output reg Q
);

    // Power-up state of the sign-off configuration, stage-3 node high
    initial Q = 1'b0;

    always @(posedge CLK)
        Q <= !Q;

endmodule
