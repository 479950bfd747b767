`timescale 1ns / 1ps
module pll_ctrl #(
    parameter int N           = 10,      // register reset values
    parameter int PRESET_BAND = 3,
    parameter int PRESET_I    = 2048,
    parameter int KP          = 150,     // u5.4
    parameter int KI          = 9,
    parameter bit START_ACQ   = 1'b0     // 1: closed loop from reset at the presets
) (
    input  logic        ck_upd,          // reference + ~4 ns
    input  logic        rst_n,           // asynchronous, active low
    input  logic        ck_watch,        // counter bit 3, buffered
    input  logic [7:0]  sa,
    input  logic [4:0]  c1,
    input  logic [4:0]  c2,
    input  logic [4:0]  c3,
    input  logic        pclk,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic [11:0] i,               // i-dac code
    output logic [6:0]  p,               // p-dac code, two's complement
    output logic [2:0]  band,            // band capacitors = 7 - band index
    output logic        bias_en,
    output logic        locked,
    output logic        holdover
);

    // reset: asserted at once, released through two flops in each domain
    logic [1:0] rs_upd, rs_pclk, rs_watch;
    logic       rst_upd_n, rst_pclk_n, rst_watch_n;
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) rs_upd <= '0;
        else        rs_upd <= {rs_upd[0], 1'b1};
    end
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) rs_pclk <= '0;
        else        rs_pclk <= {rs_pclk[0], 1'b1};
    end
    always_ff @(posedge ck_watch or negedge rst_n) begin
        if (!rst_n) rs_watch <= '0;
        else        rs_watch <= {rs_watch[0], 1'b1};
    end
    assign rst_upd_n   = rs_upd[1];
    assign rst_pclk_n  = rs_pclk[1];
    assign rst_watch_n = rs_watch[1];

    // registers
    logic        enable, manual, gain_ovr, n_chg, ev_clr;
    logic [3:0]  n;
    logic [2:0]  man_band;
    logic [11:0] man_i;
    logic [6:0]  man_p;
    logic [8:0]  kp_ovr, ki_ovr;

    // decode
    logic [15:0]       mark;
    logic [3:0]        e_lo;
    logic              d_in, d_neg, e_ok, aligned, code_ok, d_big;
    logic signed [7:0] e_prev;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [7:0] e;                // the loop deck logs it
    /* verilator lint_on UNUSEDSIGNAL */
    logic              bs_busy, gn_busy;
    logic [8:0]        dphi;
    logic [7:0]        bub_cnt;
    logic              align, plaus_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic              hold_req;         // ref_watch guards a stopped reference
    /* verilator lint_on UNUSEDSIGNAL */

    pdc_decode u_dec (
        .ck_upd(ck_upd), .rst_n(rst_upd_n), .sa(sa), .c1(c1), .c2(c2), .c3(c3), .n(n),
        .align(align), .plaus_en(plaus_en), .bub_clr(ev_clr),
        .mark(mark), .e_lo(e_lo), .d_in(d_in), .d_neg(d_neg), .e_ok(e_ok),
        .aligned(aligned), .code_ok(code_ok), .e_prev(e_prev), .dphi(dphi),
        .d_big(d_big), .hold_req(hold_req), .bub_cnt(bub_cnt));
    assign e = e_prev;

    // sequence
    logic [3:0]  state;
    logic        open_loop, run, load, err_ring, err_band, err_acq, ev_lost, ev_hop;
    logic [2:0]  ol_band, cl_band, hop_to, b_lo, b_hi, bs_band, bs_best;
    logic [11:0] ol_i, load_i, lf_i, i_hold;
    logic [6:0]  ol_p, lf_p;
    logic        bs_start, bs_abort, bs_done;
    logic        gn_start, gn_hop, gn_abort, gn_done, gn_fail, gn_hop_done;
    logic [11:0] gn_i, gn_preset, gn_di;
    logic [6:0]  gn_p;
    logic [8:0]  gn_kp, gn_ki, kp, ki;
    logic [9:0]  dsi;
    logic [7:0]  dsp;
    logic        ld_locked, ld_lost, ld_clr, hop_up, hop_dn, hold, hold_s, resume;
    logic [7:0][13:0] s_tab;

    sequencer #(.START_ACQ(START_ACQ), .PRESET_BAND(PRESET_BAND), .PRESET_I(PRESET_I)) u_seq (
        .ck_upd(ck_upd), .rst_n(rst_upd_n),
        .enable(enable), .manual(manual), .n_chg(n_chg),
        .man_band(man_band), .man_i(man_i), .man_p(man_p),
        .dphi(dphi), .code_ok(code_ok), .e_prev(e_prev), .d_big(d_big),
        .bs_start(bs_start), .bs_abort(bs_abort), .b_lo(b_lo), .b_hi(b_hi),
        .bs_busy(bs_busy), .bs_done(bs_done), .bs_band(bs_band), .bs_best(bs_best),
        .gn_start(gn_start), .gn_hop(gn_hop), .gn_abort(gn_abort), .gn_busy(gn_busy),
        .gn_done(gn_done), .gn_fail(gn_fail), .gn_hop_done(gn_hop_done), .gn_i(gn_i), .gn_p(gn_p),
        .gn_preset(gn_preset), .gn_di(gn_di),
        .ld_locked(ld_locked), .ld_lost(ld_lost), .hop_up(hop_up), .hop_dn(hop_dn),
        .ld_clr(ld_clr), .hold(hold_s), .resume(resume), .i_hold(i_hold), .i_now(lf_i),
        .state(state), .bias_en(bias_en), .open_loop(open_loop),
        .ol_band(ol_band), .ol_i(ol_i), .ol_p(ol_p), .band(cl_band), .hop_to(hop_to),
        .run(run), .locked(locked), .plaus_en(plaus_en), .align(align),
        .load(load), .load_i(load_i),
        .err_ring(err_ring), .err_band(err_band), .err_acq(err_acq),
        .ev_lost(ev_lost), .ev_hop(ev_hop));

    // band search and gain normalisation: clocked only while they work
    logic ck_bs, ck_gn, bs_en, gn_en;
    assign bs_en = bs_start || bs_abort || bs_busy || bs_done;
    assign gn_en = gn_start || gn_hop || gn_abort || gn_busy || gn_done || gn_hop_done;
    clock_gate u_cg_bs (.clk(ck_upd), .en(bs_en), .gclk(ck_bs));
    clock_gate u_cg_gn (.clk(ck_upd), .en(gn_en), .gclk(ck_gn));

    band_search u_bs (
        .ck_upd(ck_bs), .rst_n(rst_upd_n), .start(bs_start), .abort(bs_abort),
        .b_lo(b_lo), .b_hi(b_hi), .n(n), .dphi(dphi),
        .busy(bs_busy), .done(bs_done), .band(bs_band), .best(bs_best), .s_tab(s_tab));

    gain_norm u_gn (
        .ck_upd(ck_gn), .rst_n(rst_upd_n), .start(gn_start), .hop(gn_hop), .abort(gn_abort),
        .n(n), .dphi(dphi), .s_old(s_tab[cl_band]), .s_new(s_tab[hop_to]),
        .busy(gn_busy), .done(gn_done), .fail(gn_fail), .hop_done(gn_hop_done),
        .i_drive(gn_i), .p_drive(gn_p), .preset(gn_preset),
        .kp(gn_kp), .ki(gn_ki), .dsi(dsi), .dsp(dsp), .di(gn_di));

    assign kp = gain_ovr ? kp_ovr : gn_kp;
    assign ki = gain_ovr ? ki_ovr : gn_ki;

    // filter
    /* verilator lint_off UNUSEDSIGNAL */
    logic p_sat;
    /* verilator lint_on UNUSEDSIGNAL */
    loop_filter #(.I_RST(12'(PRESET_I))) u_lf (
        .ck_upd(ck_upd), .rst_n(rst_upd_n), .mark(mark), .e_lo(e_lo), .d_in(d_in),
        .d_neg(d_neg), .e_prev(e_prev), .upd(e_ok && run), .code_ok(code_ok),
        .aligned(aligned), .load(load), .i_preset(load_i), .kp(kp), .ki(ki),
        .p(lf_p), .i(lf_i), .p_sat(p_sat));

    // lock, holdover
    logic valid_q;                       // the last edge updated the loop
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) valid_q <= 1'b0;
        else        valid_q <= run && e_ok && !aligned;
    end

    lock_detect u_ld (
        .ck_upd(ck_upd), .rst_n(rst_upd_n), .clr(ld_clr || n_chg), .run(run), .valid(valid_q),
        .e(e_prev), .i(lf_i), .locked(ld_locked), .lost(ld_lost),
        .hop_up(hop_up), .hop_dn(hop_dn));

    logic good;                          // dphi within 16N +- 16
    logic [9:0] dev;
    assign dev  = {1'b0, dphi} - {2'b00, n, 4'b0000};
    assign good = ($signed(dev) >= -10'sd16) && ($signed(dev) <= 10'sd16);

    ref_watch u_rw (
        .ck_upd(ck_upd), .ck_watch(ck_watch), .rst_upd_n(rst_upd_n), .rst_watch_n(rst_watch_n),
        .arm(locked), .clr(n_chg || !locked), .good(good), .i_in(lf_i),
        .hold(hold), .hold_s(hold_s), .resume(resume), .i_hold(i_hold));
    assign holdover = hold;

    // dac inputs: held integral, p = 0 in holdover (R7); the raw flag
    // drives this mux and nothing else
    logic [2:0] band_idx;
    assign band_idx = open_loop ? ol_band : cl_band;
    assign band     = 3'd7 - band_idx;
    assign i        = hold ? i_hold : open_loop ? ol_i : lf_i;
    assign p        = hold ? 7'd0 : open_loop ? ol_p : lf_p;

    // event counts
    logic [7:0] n_hold, n_lost, n_hop;
    logic       hold_q;
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            n_hold <= '0;
            n_lost <= '0;
            n_hop  <= '0;
            hold_q <= 1'b0;
        end else begin
            hold_q <= hold_s;
            if (ev_clr) begin
                n_hold <= '0;
                n_lost <= '0;
                n_hop  <= '0;
            end else begin
                if (hold_s && !hold_q && n_hold != 8'hff) n_hold <= n_hold + 8'd1;
                if (ev_lost && n_lost != 8'hff)         n_lost <= n_lost + 8'd1;
                if (ev_hop && n_hop != 8'hff)           n_hop  <= n_hop + 8'd1;
            end
        end
    end

    regs #(.N_RST(4'(N)), .KP_RST(9'(KP)), .KI_RST(9'(KI)), .OVR_RST(START_ACQ)) u_regs (
        .pclk(pclk), .ck_upd(ck_upd), .rst_pclk_n(rst_pclk_n), .rst_upd_n(rst_upd_n), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata),
        .enable(enable), .manual(manual), .gain_ovr(gain_ovr), .n(n),
        .man_band(man_band), .man_i(man_i), .man_p(man_p), .kp_ovr(kp_ovr), .ki_ovr(ki_ovr),
        .n_chg(n_chg), .ev_clr(ev_clr),
        .locked(locked), .holdover(hold), .err_ring(err_ring), .err_band(err_band),
        .err_acq(err_acq), .state(state), .dsi(dsi), .dsp(dsp), .band(band_idx), .i(i),
        .kp(kp), .ki(ki), .n_bub(bub_cnt), .n_hold(n_hold), .n_lost(n_lost), .n_hop(n_hop));

endmodule
