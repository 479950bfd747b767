`timescale 1ns / 1ps
module udiv #(
    parameter int NW = 24,                  // numerator bits
    parameter int DW = 14                   // denominator bits
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,            // one edge: load num, den
    input  logic [NW-1:0] num,
    input  logic [DW-1:0] den,
    output logic          busy,
    output logic          done,             // one edge: quo valid (held until next start)
    output logic [NW-1:0] quo              // the shift register itself once done
);

    // restoring division, one quotient bit an edge
    logic [NW-1:0]        q;
    logic [DW-1:0]        rem;
    logic [DW-1:0]        d;
    logic [$clog2(NW):0]  k;
    logic [DW:0]          trial;
    assign trial = {rem, q[NW-1]};
    assign quo   = q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q    <= '0;
            rem  <= '0;
            d    <= '0;
            k    <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                q    <= num;
                rem  <= '0;
                d    <= (den == '0) ? DW'(1) : den;     // no divide by zero
                k    <= '0;
                busy <= 1'b1;
            end else if (busy) begin
                if (trial >= {1'b0, d}) begin
                    rem <= DW'(trial - {1'b0, d});
                    q   <= {q[NW-2:0], 1'b1};
                end else begin
                    rem <= trial[DW-1:0];
                    q   <= {q[NW-2:0], 1'b0};
                end
                k <= k + 1'b1;
                if (k == ($clog2(NW)+1)'(NW - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
