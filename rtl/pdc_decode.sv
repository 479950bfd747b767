`timescale 1ns / 1ps
module pdc_decode (
    input  logic              ck_upd,
    input  logic              rst_n,      // asynchronous reset, active low
    input  logic [7:0]        sa,         // SA flop outputs, settled ~1 ns after the reference edge
    input  logic [4:0]        c1,         // counter samples at s1, s2, s3 (sec_delay)
    input  logic [4:0]        c2,
    input  logic [4:0]        c3,
    input  logic [3:0]        n,          // feedback ratio N (8..12)
    input  logic              align,      // R := Phi_u at this edge (entry to closed loop)
    input  logic              plaus_en,   // enable the plausibility check (closed loop)
    input  logic              bub_clr,    // clear the bubble-event count (regs, later)
    // fast: this edge, combinational from sa and c
    output logic [15:0]       mark,       // one-hot phase mark: p4 = m (D_k[3:0] = e_lo - m)
    output logic [3:0]        e_lo,       // E[3:0], registers only: the table's rotation
    output logic              d_in,       // -8 <= D_k <= 7 (|e| <= 15)
    output logic              d_neg,      // D_k < 0 (sign when !d_in)
    output logic              e_ok,       // edge plausible: the loop may use it
    output logic              aligned,    // D_k := 0 at this edge: mark/d_in/d_neg do not apply
    output logic              code_ok,    // sa was a Johnson code
    // slow: the last registered edge, combinational from registers
    output logic signed [7:0] e_prev,     // e of the last edge, sat8(2*D+1)
    output logic [8:0]        dphi,       // dPhi of the last edge
    output logic              d_big,      // |D| of the last edge beyond 216: re-align (R27)
    output logic              hold_req,   // two implausible edges in a row (registered)
    output logic [7:0]        bub_cnt     // non-Johnson codes seen, saturating (registered)
);

    // 1. Johnson decode with bubble repair
    logic [7:0] sa_d;          // sa with unknown bits read as 0
    logic [4:0] c1_d, c2_d, c3_d;
    always_comb begin
        for (int j = 0; j < 8; j++) begin
            sa_d[j] = 1'b0;
            if (sa[j]) sa_d[j] = 1'b1;
        end
        for (int j = 0; j < 5; j++) begin
            c1_d[j] = 1'b0;
            c2_d[j] = 1'b0;
            c3_d[j] = 1'b0;
            if (c1[j]) c1_d[j] = 1'b1;
            if (c2[j]) c2_d[j] = 1'b1;
            if (c3[j]) c3_d[j] = 1'b1;
        end
    end

    logic [15:0] t, tc, f;     // circle, after the majority, end of the run
    logic [3:0]  p4;           // decoded phase, sixteenths
    logic [2:0]  n_tr;         // transitions along sa (0..7)
    assign t = {~sa_d, sa_d};
    for (genvar m = 0; m < 16; m++) begin : g_circle
        localparam int MP = (m + 15) % 16;   // neighbour below
        localparam int MN = (m + 1) % 16;    // neighbour above
        assign tc[m] = (t[MP] & t[m]) | (t[m] & t[MN]) | (t[MP] & t[MN]);
    end
    for (genvar m = 0; m < 16; m++) begin : g_end
        assign f[m] = tc[m] & ~tc[(m + 1) % 16];
    end
    assign p4[0] = |(f & 16'hAAAA);
    assign p4[1] = |(f & 16'hCCCC);
    assign p4[2] = |(f & 16'hF0F0);
    assign p4[3] = ~tc[0];     // = |f[15:8] wherever f is one-hot, three levels sooner
    always_comb begin
        n_tr = 3'd0;
        for (int j = 0; j < 7; j++) n_tr = n_tr + {2'b00, sa_d[j] ^ sa_d[j+1]};
    end
    assign code_ok = (n_tr <= 3'd1);

    // 2. sampling-error corrector (Choi et al., "A Time-to-Digital Converter
    // Based on a Multiphase Reference Clock and a Binary Counter With a Novel
    // Sampling Error Corrector", section III) ------------------------------
    // The rule for the first half depends on the counts only, so it is
    // settled while sa is decoded; the half bit then picks C1 or it.
    logic [1:0] sel_a;         // first half: 1 = C1, 2 = C2, 3 = C3
    logic [4:0] c_a, c_sel;
    assign sel_a = (c3_d == c1_d + 5'd1) ? 2'd3 :   // C1 taken before the count moved
                   (c2_d == c3_d)        ? 2'd2 :   // C1 inside the glitch window
                                           2'd1;
    assign c_a   = (sel_a == 2'd3) ? c3_d : (sel_a == 2'd2) ? c2_d : c1_d;
    assign c_sel = p4[3] ? c1_d : c_a;               // at least half a turn: C1

    // state (slow path)
    logic [8:0]         phi_q;       // Phi_k of the last edge
    logic [8:0]         phi_prev;    // Phi_{k-1}
    logic signed [15:0] d_reg;       // D_{k-1}
    logic               al_q;        // the last edge was aligned
    logic               impl_q;      // the last edge was implausible
    logic signed [17:0] d_sum;
    logic signed [15:0] d_now;       // D_k of the last edge, exact
    logic               d_small;

    assign dphi   = phi_q - phi_prev;                          // mod 512
    assign d_sum  = 18'(d_reg) + $signed({10'b0, n, 4'b0000}) - $signed({9'b0, dphi});
    assign d_now  = al_q                  ? 16'sd0 :
                    (d_sum > 18'sd32767)  ? 16'sd32767 :
                    (d_sum < -18'sd32767) ? -16'sd32767 :
                                            16'(d_sum);
    assign d_small = (d_now[15:6] == 10'h000) || (d_now[15:6] == 10'h3ff);
    assign d_big   = (d_now > 16'sd216) || (d_now < -16'sd216);
    assign e_prev  = d_small ? {d_now[6:0], 1'b1} :              // 2*D + 1
                     d_now[15] ? -8'sd127 : 8'sd127;

    // precomputed for the coming edge (registers only, shallow)
    // R mod 512 is kept in its own register (R advances by exactly 16N an
    // edge, or is set to Phi_u), so the expected phase for the coming edge
    // is one 5-bit addition away from registers. r_mod holds R_{k-1} + 16N
    // whatever edge k was; r_k applies edge k's re-alignment afterwards,
    // which keeps the late `aligned` off the register's input.
    logic [8:0] r_mod;         // R_k mod 512 unless edge k re-aligned
    logic [8:0] r_k;           // R_k mod 512
    logic [8:0] e_exp;         // E = R_{k+1} mod 512: the Phi that gives D = 0
    logic [8:0] w_lo;          // Phi_k + 16N - 16: low end of the plausible window
    logic       big, big_neg;  // |D_{k-1}| > 216 (and edge k not aligned): the
                               // coming D is beyond the table, with that sign
    assign r_k     = al_q ? phi_q : r_mod;                // R := Phi_u at edge k
    assign e_exp   = r_k + {1'b0, n, 4'b0000};
    assign w_lo    = phi_q + {1'b0, n, 4'b0000} - 9'd16;
    assign big     = !al_q && ((d_reg > 16'sd216) || (d_reg < -16'sd216));
    assign big_neg = d_reg[15];

    // 3..6. fast path
    // Candidate x: h_x = E[8:4] - C_x. With m = E - Phi = 16*h + (E[3:0] - p4),
    // borrow b = E[3:0] < p4, -8 <= m <= 7 needs h = 0 (or 31 / 1 with the
    // low part reaching across). Window: u = Phi - w_lo, plausible when
    // 0 <= u <= 32, i.e. g = C_x - w_lo[8:4] in {0, 1, 2}, with p4 against
    // w_lo[3:0] at the ends.
    // Flags per candidate, from the counts and registers only, as
    // comparisons with values formed beforehand (h = E[8:4] - C, g = C - w_lo[8:4]):
    //   z0/z1/z31: h = 0/1/31 <=> C = E[8:4] / E[8:4]-1 / E[8:4]+1
    //   s0/s1:     h >= 16 / h-1 >= 16 (the sign of D_k when it is large)
    //   q0/q1/q2:  g = 0/1/2   <=> C = w_lo[8:4] / +1 / +2
    logic [4:0] eh, eh_m1, eh_p1, wh, wh_p1, wh_p2;
    assign eh    = e_exp[8:4];
    assign eh_m1 = eh - 5'd1;
    assign eh_p1 = eh + 5'd1;
    assign wh    = w_lo[8:4];
    assign wh_p1 = wh + 5'd1;
    assign wh_p2 = wh + 5'd2;

    function automatic logic [7:0] cand_flags(input logic [4:0] cx, input logic [4:0] eh_v,
                                              input logic [4:0] eh_m1_v, input logic [4:0] eh_p1_v,
                                              input logic [4:0] wh_v, input logic [4:0] wh_p1_v,
                                              input logic [4:0] wh_p2_v);
        logic [4:0] hx;
        hx = eh_v - cx;
        cand_flags = {cx == eh_v, cx == eh_m1_v, cx == eh_p1_v,
                      hx[4], (hx == 5'd0) || (hx[4] && (hx[3:0] != 4'd0)),
                      cx == wh_v, cx == wh_p1_v, cx == wh_p2_v};
    endfunction

    logic [7:0] fl1, fl2, fl3;
    assign fl1 = cand_flags(c1_d, eh, eh_m1, eh_p1, wh, wh_p1, wh_p2);
    assign fl2 = cand_flags(c2_d, eh, eh_m1, eh_p1, wh, wh_p1, wh_p2);
    assign fl3 = cand_flags(c3_d, eh, eh_m1, eh_p1, wh, wh_p1, wh_p2);

    // Low parts straight from the one-hot f, through masks that depend on
    // registers only: the sign bit of lo = E[3:0] - p4 (mod 16), the borrow
    // E[3:0] < p4, and p4 against the window's low end. (The filter takes
    // D_k[3:0] = lo itself as f addressing its table rotated by E[3:0].)
    logic [15:0] mk_lo3, mk_brw, mk_ge, mk_le;
    assign mk_lo3 = (16'h01fe << e_exp[3:0]) | (16'h01fe >> (5'd16 - {1'b0, e_exp[3:0]}));
                                                  // m in E[3:0]+1 .. E[3:0]+8 (mod 16)
    assign mk_brw = 16'hfffe << e_exp[3:0];       // m >  E[3:0]
    assign mk_ge  = 16'hffff << w_lo[3:0];        // m >= window low end
    assign mk_le  = ~(16'hfffe << w_lo[3:0]);     // m <= window low end

    logic       lo3;           // D_k[3]
    logic       brw, ge, le;   // E[3:0] < p4; p4 >= / <= the window's low end
    assign lo3   = |(f & mk_lo3);
    assign brw   = |(f & mk_brw);
    assign ge    = |(f & mk_ge);
    assign le    = |(f & mk_le);

    // Each candidate's outcome in full, the corrector's choice last:
    // {D_k in the table, D_k < 0, plausible}
    function automatic logic [2:0] outcome(input logic [7:0] fx, input logic b,
                                           input logic l3, input logic ge_v, input logic le_v);
        logic z0, z1, z31, s0, s1, q0, q1, q2;
        {z0, z1, z31, s0, s1, q0, q1, q2} = fx;
        outcome = {b ? (z1 && !l3) || (z0 && l3) : (z0 && !l3) || (z31 && l3),
                   b ? s1 : s0,                                   // D_k[8]
                   q1 || (q0 && ge_v) || (q2 && le_v)};
    endfunction

    logic [2:0] oc1, oc2, oc3, oc_a, oc;
    logic       m_in, m_neg, plaus, implaus;
    assign oc1  = outcome(fl1, brw, lo3, ge, le);
    assign oc2  = outcome(fl2, brw, lo3, ge, le);
    assign oc3  = outcome(fl3, brw, lo3, ge, le);
    assign oc_a = (sel_a == 2'd3) ? oc3 : (sel_a == 2'd2) ? oc2 : oc1;
    assign oc   = p4[3] ? oc1 : oc_a;                       // the corrector's choice
    assign {m_in, m_neg, plaus} = oc;
    assign implaus = plaus_en && !plaus;
    assign e_ok    = !implaus;
    assign aligned = align || (impl_q && !implaus);          // R := Phi_u after an implausible edge

    assign mark  = f;
    assign e_lo  = e_exp[3:0];
    assign d_in  = !big && m_in;
    assign d_neg = big ? big_neg : m_neg;

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            phi_q    <= 9'd0;
            phi_prev <= 9'd0;
            r_mod    <= 9'd0;
            d_reg    <= 16'sd0;
            al_q     <= 1'b0;
            impl_q   <= 1'b0;
            hold_req <= 1'b0;
            bub_cnt  <= 8'd0;
        end else begin
            phi_prev <= phi_q;
            d_reg    <= d_now;                 // D of the last edge, now final
            phi_q    <= {c_sel, p4};           // every edge: the next dPhi is from this sample
            r_mod    <= e_exp;                 // R += 16N (re-alignment applied by r_k)
            al_q     <= aligned;
            impl_q   <= implaus;
            hold_req <= implaus && impl_q;
            if (bub_clr)                           bub_cnt <= 8'd0;
            else if (!code_ok && bub_cnt != 8'hff) bub_cnt <= bub_cnt + 8'd1;
        end
    end

endmodule
