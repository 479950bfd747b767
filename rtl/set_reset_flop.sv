`timescale 1ns / 1ps
module set_reset_flop (
    input  logic clk,
    input  logic d,
    input  logic set_n,        // asynchronous set, active low; gate it with the reset
    input  logic rst_n,        // asynchronous reset, active low, wins over set
    output logic q
);

`ifdef SYNTHESIS
    // the kit's scan flop with set and reset, scan held off
    /* verilator lint_off PINCONNECTEMPTY */
    sg13g2_sdfbbp_1 u_cell (.CLK(clk), .D(d), .SCD(1'b0), .SCE(1'b0),
                            .SET_B(set_n), .RESET_B(rst_n), .Q(q), .Q_N());
    /* verilator lint_on PINCONNECTEMPTY */
`else
    always_ff @(posedge clk or negedge rst_n or negedge set_n) begin
        if (!rst_n)      q <= 1'b0;
        else if (!set_n) q <= 1'b1;
        else             q <= d;
    end
`endif

endmodule
