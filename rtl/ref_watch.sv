`timescale 1ns / 1ps
module ref_watch (
    input  logic        ck_upd,     // reference domain
    input  logic        ck_watch,   // counter bit 3, buffered: ring domain
    input  logic        rst_upd_n,  // reset released on ck_upd
    input  logic        rst_watch_n,// reset released on ck_watch
    input  logic        arm,        // locked (ck_upd register)
    input  logic        clr,        // sync clear: N written, loop left
    input  logic        good,       // this edge's dphi within 16N +- 16
    input  logic [11:0] i_in,       // I code in use
    output logic        hold,       // holdover, raw: set from ck_watch, released on ck_upd
    output logic        hold_s,     // hold through two ck_upd flops: every ck_upd use
    output logic        resume,     // this edge leaves holdover (R := Phi_u, I := i_hold)
    output logic [11:0] i_hold      // I code 8 to 15 edges back
);

    // reference edges as a 3-bit gray count (ck_upd)
    logic [2:0] bin, gray;
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) bin <= '0;
        else            bin <= bin + 3'd1;
    end
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) gray <= '0;
        else            gray <= (bin + 3'd1) ^ ((bin + 3'd1) >> 1);   // registered, one bit moves
    end

    // ck_watch domain: five equal samples in a row, flagged on the next edge.
    // A sample is compared only one period after it was taken, so that the
    // first flop has a whole period to settle.
    logic [2:0] g_s1, g_s2;
    logic [1:0] n_eq;           // equal neighbours behind g_s2, saturating at 3
    logic       same, dead;
    assign same = (g_s1 == g_s2);
    always_ff @(posedge ck_watch or negedge rst_watch_n) begin
        if (!rst_watch_n) begin
            g_s1 <= '0;
            g_s2 <= '0;
            n_eq <= '0;
            dead <= 1'b0;
        end else begin
            g_s1 <= gray;
            g_s2 <= g_s1;
            n_eq <= !same ? 2'd0 : (n_eq == 2'd3) ? 2'd3 : n_eq + 2'd1;
            dead <= same && (n_eq == 2'd3);
        end
    end

    // holdover: set asynchronously by dead while locked, released on ck_upd
    // after 16 good edges
    logic [1:0] dead_s, hold_q;
    logic [4:0] n_good;
    logic       set_n, hold_d;
    assign set_n  = !(dead && arm && rst_upd_n);       // arm only moves on ck_upd, which is stopped
    assign hold_d = hold && !clr && !resume;
    set_reset_flop u_hold (.clk(ck_upd), .d(hold_d), .set_n(set_n), .rst_n(rst_upd_n), .q(hold));

    assign hold_s = hold_q[1];
    assign resume = hold_s && !clr && good && !dead_s[1] && (n_good == 5'd16);
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            hold_q <= '0;
            dead_s <= '0;
            n_good <= '0;
        end else begin
            hold_q <= {hold_q[0], hold};
            dead_s <= {dead_s[0], dead};
            if (!hold_s || dead_s[1] || !good || resume) n_good <= '0;
            else if (n_good != 5'd16)                    n_good <= n_good + 5'd1;
        end
    end

    // integral history: a snapshot every 8 edges, the older one held; the
    // clock runs one edge in 8 and stops in holdover
    logic [2:0]  k8;
    logic        snap_en, ck_snap;
    logic [11:0] snap_new;
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            k8      <= '0;
            snap_en <= 1'b0;
        end else begin
            k8      <= k8 + 3'd1;
            snap_en <= (k8 == 3'd6) && !hold_q[0];
        end
    end
    clock_gate u_cg_snap (.clk(ck_upd), .en(snap_en), .gclk(ck_snap));
    always_ff @(posedge ck_snap or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            snap_new <= '0;
            i_hold   <= '0;
        end else begin
            snap_new <= i_in;
            i_hold   <= snap_new;
        end
    end

endmodule
