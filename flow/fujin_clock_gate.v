// Synthesis view of fujin_clock_gate: the kit's latch clock gate
module fujin_clock_gate (
    input  wire clk,
    input  wire enable,
    output wire gated_clk
);

    sg13g2_lgcp_1 gate (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

endmodule
