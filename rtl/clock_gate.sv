`timescale 1ns / 1ps
module clock_gate (
    input  logic clk,
    input  logic en,           // registered on clk's rising edge, so steady while clk is low
    output logic gclk
);

`ifdef SYNTHESIS
    sg13g2_slgcp_1 u_cell (.CLK(clk), .GATE(en), .SCE(1'b0), .GCLK(gclk));
`else
    // latch transparent while clk is low, as the kit's cell
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
`endif

endmodule
