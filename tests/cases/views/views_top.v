// ----------------------------------------------------------------------------
// views_top.v
// Both central cells beside kit cells, for OpenSTA
// ----------------------------------------------------------------------------

module views_top (clk, d, q, half);

    input  clk;
    input  d;
    output q;
    output half;

    wire d_buffered;
    wire q_stored;

    sg13g2_buf_1 buffer   (.A(d), .X(d_buffered));
    tspc_dff_1   flop     (.CLK(clk), .D(d_buffered), .Q(q_stored));
    sg13g2_inv_1 inverter (.A(q_stored), .Y(q));
    tspc_div2_1  divider  (.CLK(clk), .Q(half));

endmodule
