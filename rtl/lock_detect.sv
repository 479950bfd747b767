`timescale 1ns / 1ps
module lock_detect (
    input  logic              ck_upd,
    input  logic              rst_n,
    input  logic              clr,        // leave closed loop: start over
    input  logic              run,        // closed loop, reference present
    input  logic              valid,      // the last edge updated the loop
    input  logic signed [7:0] e,          // its e, half-LSBs
    input  logic [11:0]       i,          // I code in use
    output logic              locked,
    output logic              lost,       // one edge: 8 edges beyond 16
    output logic              hop_up,     // locked, i above 90 % of scale
    output logic              hop_dn      // locked, i below 10 %
);

    localparam int IN_EDGES  = 64;        // |e| <= 4 to lock
    localparam int OUT_EDGES = 8;         // |e| > 16 to lose it

    logic [6:0] n_in;
    logic [3:0] n_out;
    logic       e_small, e_large;
    assign e_small = (e >= -8'sd4) && (e <= 8'sd4);
    assign e_large = (e > 8'sd16) || (e < -8'sd16);

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            n_in   <= '0;
            n_out  <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (clr) begin
                n_in   <= '0;
                n_out  <= '0;
                locked <= 1'b0;
            end else if (run && valid) begin       // frozen otherwise (holdover)
                if (!locked) begin
                    n_in   <= e_small ? n_in + 7'd1 : 7'd0;
                    locked <= e_small && (n_in == 7'(IN_EDGES - 1));
                end else begin
                    n_out <= e_large ? n_out + 4'd1 : 4'd0;
                    if (e_large && (n_out == 4'(OUT_EDGES - 1))) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                        n_in   <= '0;
                        n_out  <= '0;
                    end
                end
            end
        end
    end

    assign hop_up = locked && (i > 12'd3686);       // 90 % of 4096
    assign hop_dn = locked && (i < 12'd410);        // 10 %

endmodule
