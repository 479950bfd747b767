`timescale 1ns / 1ps
module loop_filter #(
    parameter logic [11:0] I_RST = 12'd2048   // I-DAC code out of reset
) (
    input  logic              ck_upd,
    input  logic              rst_n,      // asynchronous reset, active low
    input  logic [15:0]       mark,       // this edge: one-hot phase mark, D[3:0] = e_lo - m
    input  logic [3:0]        e_lo,       // expected phase, low part (registers only)
    input  logic              d_in,       // this edge: -8 <= D <= 7
    input  logic              d_neg,      // this edge: D < 0
    // (aligned overrides all three: D = 0)
    input  logic signed [7:0] e_prev,     // the last edge's e, half-LSBs (slow path)
    input  logic              upd,        // edge plausible: update p, integrate e at the next edge
    input  logic              code_ok,    // sa was a Johnson code: e may feed I
    input  logic              aligned,    // R re-aligned at this edge: D = 0, e not integrated
    input  logic              load,       // I := i_preset (entry to closed loop)
    input  logic [11:0]       i_preset,
    input  logic [8:0]        kp,         // u5.4
    input  logic [8:0]        ki,         // u5.4
    output logic [6:0]        p,          // P-DAC code, two's complement
    output logic [11:0]       i,          // I-DAC code
    output logic              p_sat       // this edge's p is saturated (combinational)
);

    // proportional path: p = sat7(round(kp*e)), |e| <= 15
    // tab[j] is the entry for D[3:0] = j (e = 2D+1, D = -8..7). It depends
    // on kp only, and its rotation by the expected phase (rot[m] =
    // tab[e_lo - m]) on registers only: both settle in the period before
    // the edge. The sa path is then the phase mark selecting rot[m]
    // (an AND-OR of 16), the in-table flag and the last select.
    // {saturated, round(kp*e) saturated to +-63} for one odd e, -15..15
    function automatic logic [7:0] kp_entry(input logic [8:0] kp_v, input logic [3:0] idx);
        logic signed [4:0] e_i;          // 2*idx + 1, idx signed: -15..15
        logic        [3:0] m_i;          // |e_i|
        logic       [12:0] prod;         // kp*|e_i|, sixteenths
        logic        [8:0] mag;          // round half away from zero
        e_i  = {idx, 1'b1};
        m_i  = e_i[4] ? 4'(-e_i) : e_i[3:0];
        prod = kp_v * {9'd0, m_i};
        mag  = 9'((prod + 13'd8) >> 4);
        if (mag > 9'd63) kp_entry = {1'b1, e_i[4] ? -7'sd63 : 7'sd63};
        else             kp_entry = {1'b0, e_i[4] ? 7'(-mag) : 7'(mag)};
    endfunction

    logic [15:0][6:0] tab;               // indexed by e[4:1]
    logic [15:0]      tab_sat;
    for (genvar g = 0; g < 16; g++) begin : g_tab
        assign {tab_sat[g], tab[g]} = kp_entry(kp, 4'(g));
    end

    logic [15:0][7:0] rot;               // {sat, p} for phase mark m
    for (genvar m = 0; m < 16; m++) begin : g_rot
        logic [3:0] j;
        assign j      = e_lo - 4'(m);
        assign rot[m] = {tab_sat[j], tab[j]};
    end
    logic [7:0] by_mark;                 // rot[m] of the marked m
    always_comb begin
        by_mark = 8'd0;
        for (int m = 0; m < 16; m++) by_mark = by_mark | (rot[m] & {8{mark[m]}});
    end

    // aligned (R := Phi_u at this edge: D = 0, e = +1) selects last, as it
    // arrives last (it depends on the plausibility test).
    logic [6:0] p_next;
    assign p_sat  = aligned ? tab_sat[0] : !d_in || by_mark[7];
    assign p_next = aligned ? tab[0] :
                    !d_in   ? (d_neg ? -7'sd63 : 7'sd63) : by_mark[6:0];

    // integral path: I += ki*e_k at edge k+1, from registers only
    logic [15:0]        i_acc;           // I, 12.4
    logic               int_q;           // edge k was plausible and may feed I
    logic signed [16:0] di;              // ki*e_prev, sixteenths of a code
    logic signed [17:0] i_sum;
    logic [15:0]        i_next;
    logic signed [7:0]  e_clip;          // integrand clamped to +-15 (R25)
    assign e_clip = (e_prev > 8'sd15) ? 8'sd15 : (e_prev < -8'sd15) ? -8'sd15 : e_prev;
    assign di     = $signed({1'b0, ki}) * e_clip;
    assign i_sum  = $signed({2'b00, i_acc}) + 18'(di);
    assign i_next = !int_q              ? i_acc :
                    (i_sum < 18'sd0)     ? 16'd0 :           // clamp at code 0
                    (i_sum > 18'sd65535) ? 16'hffff :        // clamp at code 4095
                                           16'(i_sum);

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            p     <= 7'd0;
            i_acc <= {I_RST, 4'b0000};
            int_q <= 1'b0;
        end else if (load) begin
            p     <= p_next;
            i_acc <= {i_preset, 4'b0000};
            int_q <= 1'b0;
        end else begin
            i_acc <= i_next;                     // edge k's e, whatever edge k+1 is
            if (upd) begin
                p     <= p_next;
                int_q <= code_ok && !aligned;    // no freeze while p rails (R25)
            end else begin
                int_q <= 1'b0;                   // implausible edge: p holds, e not integrated
            end
        end
    end

    assign i = i_acc[15:4];

endmodule
