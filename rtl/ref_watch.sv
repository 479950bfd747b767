`timescale 1ns / 1ps
module ref_watch (
    input  logic        ck_upd,     // reference domain
    input  logic        ck_q4,      // counter msb: ring domain
    input  logic        rst_n,
    input  logic        arm,        // locked (ck_upd register)
    input  logic        clr,        // sync clear: N written, loop left
    input  logic        good,       // this edge's dphi within 16N +- 16
    input  logic [11:0] i_in,       // I code in use
    output logic        hold,       // holdover: set from q4, released on ck_upd
    output logic        resume,     // this edge leaves holdover (R := Phi_u, I := i_hold)
    output logic [11:0] i_hold      // I code 8 edges back
);

    // reference edges as a 3-bit gray count (ck_upd)
    logic [2:0] bin, gray;
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) bin <= '0;
        else        bin <= bin + 3'd1;
    end
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= (bin + 3'd1) ^ ((bin + 3'd1) >> 1);   // registered, one bit moves
    end

    // q4 domain: two flops, then unchanged for 2 periods
    logic [2:0] g_s1, g_s2;
    logic       same1;          // g_s2 took the same value twice
    logic       dead;           // the same value three times: reference stopped
    logic       eq;
    assign eq = (g_s1 == g_s2);  // g_s1 has had a whole q4 period to settle
    always_ff @(posedge ck_q4 or negedge rst_n) begin
        if (!rst_n) begin
            g_s1  <= '0;
            g_s2  <= '0;
            same1 <= 1'b0;
            dead  <= 1'b0;
        end else begin
            g_s1  <= gray;
            g_s2  <= g_s1;
            same1 <= eq;
            dead  <= eq && same1;
        end
    end

    // holdover: asserted by dead, released after 16 good edges
    logic trip;
    assign trip = dead && arm;      // arm only moves on ck_upd, which is stopped
    logic [1:0] dead_s;             // dead, synchronised to ck_upd
    logic [4:0] n_good;
    assign resume = hold && !clr && good && !dead_s[1] && (n_good == 5'd16);
    logic aload;                    // reset clears, trip sets: one asynchronous load
    assign aload = !rst_n || trip;
    always_ff @(posedge ck_upd or posedge aload) begin
        /* verilator lint_off SYNCASYNCNET */
        if (aload)                hold <= rst_n;
        /* verilator lint_on SYNCASYNCNET */
        else if (clr || resume)   hold <= 1'b0;
    end
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            dead_s <= '0;
            n_good <= '0;
        end else begin
            dead_s <= {dead_s[0], dead};
            if (!hold || dead_s[1] || !good) n_good <= '0;
            else if (n_good != 5'd16)        n_good <= n_good + 5'd1;
        end
    end

    // integral history: 8 edges back, frozen in holdover
    logic [7:0][11:0] hist;
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) hist <= '0;
        else if (!hold) hist <= {hist[6:0], i_in};
    end
    assign i_hold = hist[7];

endmodule
