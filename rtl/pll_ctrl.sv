`timescale 1ns / 1ps
// pll_ctrl: control logic of the SG13G2 sampling-clock ADPLL (clock ck_upd,
// the reference delayed ~4 ns; sa and c1..c3 are settled ~1 ns after the
// reference edge, so the decode -> p path has ~3 ns).
//
//   pdc_decode  : sa Johnson code + corrected count -> Phi, unwrap, error
//                 (fast: this edge's table index; slow: exact e) (R3, R7, R9)
//   loop_filter : p = sat7(kp*e) this edge; I += ki*e next edge; i = int(I)
//
// This issue builds the closed loop from a preset only. Out of reset the
// outputs are band = 7 - PRESET_BAND, i = PRESET_I, p = 0, bias_en = 1;
// the first ck_upd edge after rst_n rises is the entry to closed loop
// (R := Phi_u, I := preset, R9); every later edge runs the PI loop with the
// plausibility check on (plaus_en = the closed-loop state).
//
// Not built yet (same ports later): sequencer, band_search, gain_norm,
// lock_detect (locked = 0), ref_watch and holdover (holdover = 0; the
// decoder's hold_req is left unconnected until then), regs on pclk
// (prdata = 0, inputs unused). The places they take are marked "LATER".
//
// rst_n: asynchronous assertion; release it away from a ck_upd rising edge
// (>= 1 ns): the entry edge is the first full edge after release.
//
// Parameters (all set by the loop bench):
//   N            feedback ratio, 8..12 (converter: 10)
//   PRESET_BAND  band index 0..7, 0 = slowest (pins: band = 7 - index)
//   PRESET_I     I-DAC code at entry, 0..4095
//   KP, KI       kp and ki in sixteenths (u5.4: 0..511 = 0..31.94);
//                alpha = 32*(KP/16)*K*T_ref = 0.18 (R1), KI ~ KP/16.
//                Defaults suit K ~ 60 kHz/code.
//
// Build for co-simulation (ngspice d_cosim, simulation="ivlng"):
//   iverilog -g2012 -s pll_ctrl -o pll_ctrl.vvp -Ppll_ctrl.N=10 \
//     -Ppll_ctrl.PRESET_BAND=3 -Ppll_ctrl.PRESET_I=2000 -Ppll_ctrl.KP=150 \
//     -Ppll_ctrl.KI=9 rtl/pdc_decode.sv rtl/loop_filter.sv rtl/pll_ctrl.sv
// d_cosim maps the ports in this order, each vector MSB first.
module pll_ctrl #(
    parameter int N           = 10,
    parameter int PRESET_BAND = 3,
    parameter int PRESET_I    = 2048,
    parameter int KP          = 150,
    parameter int KI          = 9
) (
    input  logic        ck_upd,      // reference + ~4 ns
    input  logic        rst_n,       // asynchronous reset, active low
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        ck_dco,      // q4, counter MSB: clocks ref_watch (LATER)
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [7:0]  sa,          // SA flops: sa[j] = ph[j] > ph[j+8]
    input  logic [4:0]  c1,          // corrector count samples
    input  logic [4:0]  c2,
    input  logic [4:0]  c3,
    // register port on pclk: the register block is not built in this
    // issue, so the inputs are unused and prdata reads 0 (LATER: regs)
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        pclk,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] prdata,
    output logic [11:0] i,           // I-DAC code
    output logic [6:0]  p,           // P-DAC code, two's complement
    output logic [2:0]  band,        // band capacitor enables = 7 - band index
    output logic        bias_en,
    output logic        locked,
    output logic        holdover
);

    // ---- mode: LATER the sequencer (bias, ring check, band search,
    // gain_norm, acquire) drives run/entry; now closed loop from reset ----
    logic run;                       // 0 until the entry edge, then closed loop
    logic entry;                     // this edge enters closed loop (R9)
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) run <= 1'b0;
        else        run <= 1'b1;
    end
    assign entry = !run;

    // ---- band: LATER band_search and the lock-time band hop (R4) ----
    logic [2:0] band_idx;
    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) band_idx <= 3'(PRESET_BAND);
        else        band_idx <= band_idx;
    end
    assign band = 3'd7 - band_idx;

    // ---- gains and preset: LATER gain_norm and regs -------------------
    localparam logic [8:0]  KP_U9    = 9'(KP);
    localparam logic [8:0]  KI_U9    = 9'(KI);
    localparam logic [11:0] PRESET12 = 12'(PRESET_I);
    localparam logic [3:0]  N4       = 4'(N);

    // ---- decode ----------------------------------------------------
    logic [15:0]       mark;
    logic [3:0]        e_lo;
    logic              d_in, d_neg, e_ok, aligned, code_ok;
    logic signed [7:0] e_prev;
    /* verilator lint_off UNUSEDSIGNAL */
    logic              hold_req;     // LATER: holdover entry (ref_watch/sequencer)
    logic [7:0]        bub_cnt;      // LATER: ring check and regs read it
    logic [8:0]        dphi;         // LATER: ring check and band search count it
    logic signed [7:0] e;            // e of the last edge, half-LSBs: LATER lock_detect;
                                     // the loop bench logs it (u_ctrl.e)
    /* verilator lint_on UNUSEDSIGNAL */

    pdc_decode u_dec (
        .ck_upd   (ck_upd),
        .rst_n    (rst_n),
        .sa       (sa),
        .c1       (c1),
        .c2       (c2),
        .c3       (c3),
        .n        (N4),
        .align    (entry),
        .plaus_en (run),
        .bub_clr  (1'b0),
        .mark     (mark),
        .e_lo     (e_lo),
        .d_in     (d_in),
        .d_neg    (d_neg),
        .e_ok     (e_ok),
        .aligned  (aligned),
        .code_ok  (code_ok),
        .e_prev   (e_prev),
        .dphi     (dphi),
        .hold_req (hold_req),
        .bub_cnt  (bub_cnt)
    );

    assign e = e_prev;

    // ---- filter ----------------------------------------------------
    /* verilator lint_off UNUSEDSIGNAL */
    logic p_sat;                     // LATER: lock_detect
    /* verilator lint_on UNUSEDSIGNAL */

    loop_filter #(
        .I_RST (PRESET12)
    ) u_lf (
        .ck_upd   (ck_upd),
        .rst_n    (rst_n),
        .mark     (mark),
        .e_lo     (e_lo),
        .d_in     (d_in),
        .d_neg    (d_neg),
        .e_prev   (e_prev),
        .upd      (e_ok),
        .code_ok  (code_ok),
        .aligned  (aligned),
        .load     (entry),
        .i_preset (PRESET12),
        .kp       (KP_U9),
        .ki       (KI_U9),
        .p        (p),
        .i        (i),
        .p_sat    (p_sat)
    );

    // ---- status: not built in this issue ----------------------------
    assign bias_en  = 1'b1;          // LATER: sequencer (reset -> bias_en -> 1 us ...)
    assign locked   = 1'b0;          // LATER: lock_detect
    assign holdover = 1'b0;          // LATER: ref_watch / holdover
    assign prdata   = 16'h0000;      // LATER: regs

endmodule
