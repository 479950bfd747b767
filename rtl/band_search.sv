`timescale 1ns / 1ps
module band_search (
    input  logic             ck_upd,
    input  logic             rst_n,
    input  logic             start,          // one edge
    input  logic             abort,
    input  logic [2:0]       b_lo,           // bands searched, upwards
    input  logic [2:0]       b_hi,
    input  logic [3:0]       n,
    input  logic [8:0]       dphi,           // Phi_{k-1} - Phi_{k-2}, plausibility off
    output logic             busy,
    output logic             done,           // one edge: best valid
    output logic [2:0]       band,           // band under test (drive)
    output logic [2:0]       best,
    output logic [7:0][13:0] s_tab           // Phi over 16 periods at mid code, per band
);

    localparam int SETTLE = 2;               // edges before the first clean dphi
    localparam int PERIODS = 16;

    logic [13:0] target;                     // 16 periods at N f_ref: 256 N
    assign target = {2'b00, n, 8'h00};

    logic [4:0]  k;                          // edge within this band
    logic [13:0] acc, s_end, gap, best_dist;
    assign s_end = acc + {5'd0, dphi};
    assign gap  = (s_end > target) ? s_end - target : target - s_end;

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            band      <= '0;
            best      <= '0;
            k         <= '0;
            acc       <= '0;
            best_dist <= '1;
            s_tab     <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                busy      <= 1'b1;
                band      <= b_lo;
                k         <= '0;
                acc       <= '0;
                best_dist <= '1;
                best      <= b_lo;
            end else if (busy) begin
                k <= k + 5'd1;
                if (k >= 5'(SETTLE)) acc <= s_end;                // end-point sum of dphi
                if (k == 5'(SETTLE + PERIODS - 1)) begin
                    s_tab[band] <= s_end;
                    if (gap < best_dist) begin                    // nearest, lowest first
                        best_dist <= gap;
                        best      <= band;
                    end
                    k   <= '0;
                    acc <= '0;
                    if (band == b_hi) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        band <= band + 3'd1;
                    end
                end
            end
        end
    end

endmodule
