`timescale 1ns / 1ps
module sequencer #(
    parameter bit       START_ACQ   = 1'b0,  // 1: closed loop from reset at the presets (loop deck)
    parameter int       PRESET_BAND = 3,
    parameter int       PRESET_I    = 2048
) (
    input  logic              ck_upd,
    input  logic              rst_n,
    // registers (ck_upd domain)
    input  logic              enable,
    input  logic              manual,
    input  logic              n_chg,         // one edge: N was written with a new value
    input  logic [2:0]        man_band,
    input  logic [11:0]       man_i,
    input  logic [6:0]        man_p,
    // decoder
    input  logic [8:0]        dphi,          // Phi_{k-1} - Phi_{k-2}
    input  logic              code_ok,       // this edge's sa is a johnson code
    input  logic signed [7:0] e_prev,
    input  logic              d_big,         // |D| beyond 216
    // band search, gain normalisation
    output logic              bs_start,
    output logic              bs_abort,
    output logic [2:0]        b_lo,
    output logic [2:0]        b_hi,
    input  logic              bs_busy,
    input  logic              bs_done,
    input  logic [2:0]        bs_band,
    input  logic [2:0]        bs_best,
    output logic              gn_start,
    output logic              gn_hop,
    output logic              gn_abort,
    input  logic              gn_busy,
    input  logic              gn_done,
    input  logic              gn_fail,
    input  logic              gn_hop_done,
    input  logic [11:0]       gn_i,
    input  logic [6:0]        gn_p,
    input  logic [11:0]       gn_preset,
    input  logic [11:0]       gn_di,
    // lock detection, holdover
    input  logic              ld_locked,
    input  logic              ld_lost,
    input  logic              hop_up,
    input  logic              hop_dn,
    output logic              ld_clr,
    input  logic              hold,          // holdover, through two ck_upd flops
    input  logic              resume,
    input  logic [11:0]       i_hold,
    input  logic [11:0]       i_now,         // loop filter's I code
    // to the loop
    output logic [3:0]        state,
    output logic              bias_en,
    output logic              open_loop,     // codes below drive the DACs
    output logic [2:0]        ol_band,
    output logic [11:0]       ol_i,
    output logic [6:0]        ol_p,
    output logic [2:0]        band,          // closed-loop band
    output logic [2:0]        hop_to,        // band a hop goes to
    output logic              run,           // closed loop: the filter may update
    output logic              locked,
    output logic              plaus_en,
    output logic              align,         // R := Phi_u at this edge
    output logic              load,          // I := load_i at this edge
    output logic [11:0]       load_i,
    output logic              err_ring,
    output logic              err_band,
    output logic              err_acq,
    output logic              ev_lost,       // one edge each, for the event counts
    output logic              ev_hop
);

    localparam logic [3:0] S_OFF = 4'd0, S_BIAS = 4'd1, S_CHECK = 4'd2, S_BAND = 4'd3,
                           S_GAIN = 4'd4, S_ACQ = 4'd5, S_LOCK = 4'd6, S_ERR = 4'd7,
                           S_MAN = 4'd8, S_REST = 4'd9;
    localparam int T_BIAS  = 100;            // 1 us at 100 MHz
    localparam int T_REST  = 10;             // bias off between ring checks
    localparam int T_CHECK = 64;             // edges judged
    localparam int T_ACQ   = 800;            // 8 us time-out
    localparam logic [8:0] DPHI_MIN = 9'd48, DPHI_MAX = 9'd480;   // 3..30 cycles a period

    logic [9:0] cnt;
    logic [6:0] n_bad;                       // edges outside 3..30 cycles
    logic [6:0] n_bub;                       // bubble events
    logic [1:0] tries;                       // failed ring checks
    logic       entry;                       // first closed-loop edge to come
    logic [3:0] n_far;                       // acquire: edges with |e| beyond the table
    logic       hop_busy, hop_dir;           // hop: 1 up
    logic [11:0] preset;                     // I at acquire entry
    logic [2:0]  ol_band_q;
    logic [11:0] ol_i_q;
    logic [6:0]  ol_p_q;
    assign ol_band = (state == S_BAND && bs_busy) ? bs_band : ol_band_q;   // the searched band
    assign ol_i    = (state == S_GAIN && gn_busy) ? gn_i : ol_i_q;         // codes under test
    assign ol_p    = (state == S_GAIN && gn_busy) ? gn_p : ol_p_q;

    logic far, restart_bs;
    assign far = (e_prev > 8'sd15) || (e_prev < -8'sd15);
    assign restart_bs = n_chg && (state == S_BAND || state == S_GAIN || state == S_ACQ ||
                                  state == S_LOCK || (state == S_ERR && !err_ring));

    logic closed;
    assign closed    = (state == S_ACQ || state == S_LOCK);
    assign open_loop = !closed || entry;     // the entry edge still shows the preset
    assign run       = closed && !hold;
    assign locked    = (state == S_LOCK);
    assign plaus_en  = (state == S_LOCK);    // plausibility only while locked (R26)
    assign bias_en   = !(state == S_OFF || state == S_REST);

    always_comb begin
        align  = 1'b0;
        load   = 1'b0;
        load_i = preset;
        if (closed) begin
            if (entry) begin                                   // R := Phi_u, I := preset (R9)
                align = 1'b1;
                load  = 1'b1;
            end else if (resume) begin                         // back from holdover (R7)
                align  = 1'b1;
                load   = 1'b1;
                load_i = i_hold;
            end else if (!hold) begin
                if (state == S_LOCK && hop_busy && gn_hop_done) begin   // re-centre (R4)
                    load   = 1'b1;
                    load_i = hop_dir ? ((i_now > gn_di) ? i_now - gn_di : 12'd0)
                                     : ((12'd4095 - i_now > gn_di) ? i_now + gn_di : 12'd4095);
                end
                if (d_big) align = 1'b1;                       // R27
                if (state == S_ACQ && far && n_far == 4'd7) align = 1'b1;   // R25
            end
        end
    end

    assign hop_to = hop_dir ? band + 3'd1 : band - 3'd1;

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            state    <= START_ACQ ? S_ACQ : S_OFF;
            entry    <= START_ACQ;
            cnt      <= '0;
            n_bad    <= '0;
            n_bub    <= '0;
            tries    <= '0;
            n_far    <= '0;
            hop_busy <= 1'b0;
            hop_dir  <= 1'b0;
            band     <= 3'(PRESET_BAND);
            preset   <= 12'(PRESET_I);
            ol_band_q <= START_ACQ ? 3'(PRESET_BAND) : 3'd0;
            ol_i_q   <= START_ACQ ? 12'(PRESET_I) : 12'd2048;
            ol_p_q   <= '0;
            bs_start <= 1'b0;
            bs_abort <= 1'b0;
            b_lo     <= '0;
            b_hi     <= 3'd7;
            gn_start <= 1'b0;
            gn_hop   <= 1'b0;
            gn_abort <= 1'b0;
            ld_clr   <= 1'b0;
            err_ring <= 1'b0;
            err_band <= 1'b0;
            err_acq  <= 1'b0;
            ev_lost  <= 1'b0;
            ev_hop   <= 1'b0;
        end else begin
            bs_start <= 1'b0;
            bs_abort <= 1'b0;
            gn_start <= 1'b0;
            gn_hop   <= 1'b0;
            gn_abort <= 1'b0;
            ld_clr   <= 1'b0;
            ev_lost  <= 1'b0;
            ev_hop   <= 1'b0;
            entry    <= 1'b0;
            if (!enable) begin
                state    <= S_OFF;
                tries    <= '0;
                hop_busy <= 1'b0;
                bs_abort <= 1'b1;
                gn_abort <= 1'b1;
                ld_clr   <= 1'b1;
            end else if (manual && state != S_OFF && state != S_MAN) begin
                state    <= S_MAN;
                hop_busy <= 1'b0;
                bs_abort <= 1'b1;
                gn_abort <= 1'b1;
                ld_clr   <= 1'b1;
            end else if (restart_bs) begin
                // a new N: band search from band 0 (second review, case 1)
                state    <= S_BAND;
                b_lo     <= '0;
                b_hi     <= 3'd7;
                bs_start <= 1'b1;
                ol_band_q <= '0;
                ol_i_q   <= 12'd2048;
                ol_p_q   <= '0;
                gn_abort <= 1'b1;
                hop_busy <= 1'b0;
                ld_clr   <= 1'b1;
                err_band <= 1'b0;
                err_acq  <= 1'b0;
            end else begin
                case (state)
                S_OFF: begin
                    state <= S_BIAS;
                    cnt   <= '0;
                end
                S_REST: begin
                    cnt <= cnt + 10'd1;
                    if (cnt == 10'(T_REST - 1)) begin
                        state <= S_BIAS;
                        cnt   <= '0;
                    end
                end
                S_BIAS: begin                                // ring check codes: band 0, mid-scale
                    ol_band_q <= '0;
                    ol_i_q   <= 12'd2048;
                    ol_p_q   <= '0;
                    cnt     <= cnt + 10'd1;
                    if (cnt == 10'(T_BIAS - 1)) begin
                        state <= S_CHECK;
                        cnt   <= '0;
                        n_bad <= '0;
                        n_bub <= '0;
                    end
                end
                S_CHECK: begin                               // R10, R34
                    cnt <= cnt + 10'd1;
                    if (cnt >= 10'd2) begin
                        if (dphi < DPHI_MIN || dphi > DPHI_MAX) n_bad <= n_bad + 7'd1;
                        if (!code_ok) n_bub <= n_bub + 7'd1;
                    end
                    if (cnt == 10'(T_CHECK + 1)) begin
                        cnt <= '0;
                        if (n_bad == '0 && n_bub <= 7'd1 &&
                            !(dphi < DPHI_MIN || dphi > DPHI_MAX) && !(!code_ok && n_bub == 7'd1)) begin
                            state    <= S_BAND;
                            b_lo     <= '0;
                            b_hi     <= 3'd7;
                            bs_start <= 1'b1;
                        end else if (tries == 2'd3) begin
                            state    <= S_ERR;               // restarted 3 times
                            err_ring <= 1'b1;
                        end else begin
                            state <= S_REST;
                            tries <= tries + 2'd1;
                        end
                    end
                end
                S_BAND: begin
                    ol_i_q   <= 12'd2048;
                    ol_p_q   <= '0;
                    if (bs_done) begin
                        band     <= bs_best;
                        ol_band_q <= bs_best;
                        ol_i_q   <= 12'd2048;
                        state    <= S_GAIN;
                        gn_start <= 1'b1;
                    end
                end
                S_GAIN: begin
                    ol_i_q <= gn_i;
                    ol_p_q <= gn_p;
                    if (gn_done) begin
                        if (gn_fail) begin
                            state    <= S_ERR;               // no band reaches N f_ref
                            err_band <= 1'b1;
                        end else begin
                            state  <= S_ACQ;
                            entry  <= 1'b1;
                            preset <= gn_preset;
                            ol_i_q <= gn_preset;
                            ol_p_q <= '0;
                            cnt   <= '0;
                            n_far <= '0;
                        end
                    end
                end
                S_ACQ: begin
                    cnt   <= cnt + 10'd1;
                    n_far <= (far && !entry && n_far != 4'd7) ? n_far + 4'd1 : 4'd0;
                    if (ld_locked) begin
                        state <= S_LOCK;
                    end else if (cnt == 10'(T_ACQ - 1)) begin
                        state    <= S_ERR;                   // 8 us time-out (R10)
                        err_acq  <= 1'b1;
                        ld_clr   <= 1'b1;
                        ol_band_q <= band;
                        ol_i_q   <= i_now;
                        ol_p_q   <= '0;
                    end
                end
                S_LOCK: begin
                    if (ld_lost) begin                       // search from the current band (R4)
                        state    <= S_BAND;
                        ol_band_q <= (band == 3'd0) ? 3'd0 : band - 3'd1;
                        ol_i_q   <= 12'd2048;
                        ol_p_q   <= '0;
                        b_lo     <= (band == 3'd0) ? 3'd0 : band - 3'd1;
                        b_hi     <= (band == 3'd7) ? 3'd7 : band + 3'd1;
                        bs_start <= 1'b1;
                        ev_lost  <= 1'b1;
                        hop_busy <= 1'b0;
                        gn_abort <= 1'b1;
                        ld_clr   <= 1'b1;
                    end else if (hop_busy) begin
                        if (hold) begin                      // no hop across an outage
                            hop_busy <= 1'b0;
                            gn_abort <= 1'b1;
                        end else if (gn_hop_done) begin
                            hop_busy <= 1'b0;
                            band     <= hop_to;
                            ev_hop   <= 1'b1;
                        end
                    end else if (!hold && (hop_up && band != 3'd7 || hop_dn && band != 3'd0)) begin
                        hop_busy <= 1'b1;
                        hop_dir  <= hop_up;
                        gn_hop   <= 1'b1;
                    end
                end
                S_MAN: begin
                    ol_band_q <= man_band;
                    ol_i_q   <= man_i;
                    ol_p_q   <= man_p;
                    if (!manual) begin
                        state    <= S_BAND;
                        ol_band_q <= '0;
                        b_lo     <= '0;
                        b_hi     <= 3'd7;
                        bs_start <= 1'b1;
                    end
                end
                S_ERR: ;                                     // never locked
                default: state <= S_OFF;
                endcase
            end
        end
    end

endmodule
