`timescale 1ns / 1ps
module gain_norm (
    input  logic             ck_upd,
    input  logic             rst_n,
    input  logic             start,          // one edge: normalise at the band in use
    input  logic             hop,            // one edge: scale for a hop s_old -> s_new
    input  logic             abort,
    input  logic [3:0]       n,
    input  logic [8:0]       dphi,           // Phi_{k-1} - Phi_{k-2}, plausibility off
    input  logic [13:0]      s_old,          // band search's Phi over 16 periods, band now
    input  logic [13:0]      s_new,          // and the band hopped to
    output logic             busy,
    output logic             done,           // one edge: kp, ki, preset valid
    output logic             fail,           // with done: no code reaches N f_ref
    output logic             hop_done,       // one edge: kp, ki, di, dsi scaled
    output logic [11:0]      i_drive,        // codes under test
    output logic [6:0]       p_drive,
    output logic [11:0]      preset,
    output logic [8:0]       kp,             // u5.4
    output logic [8:0]       ki,             // u5.4
    output logic [9:0]       dsi,            // Phi over 32 periods for 512 I codes
    output logic [7:0]       dsp,            // Phi over 64 periods for 126 P codes
    output logic [11:0]      di              // band step in I codes
);

    // alpha = 32 kp K_p T_ref = 0.1728 (R1, R61), dsp = 64*16*126 K_p T_ref: 16 kp = 11148/dsp
    // ki = kp/24 through the I path,          dsi = 32*16*512 K T_ref:   16 ki = 944/dsi
    localparam int KP_NUM = 11148;
    localparam int KI_NUM = 944;
    localparam logic [9:0] DSI_MIN = 10'd64,  DSI_MAX = 10'd511;   // K 24..195 kHz/code
    localparam logic [7:0] DSP_MIN = 8'd24,   DSP_MAX = 8'd255;    // P gain 19..198 kHz/unit
    localparam int SETTLE = 2;

    typedef enum logic [3:0] {
        IDLE, M_IP, M_IM, D_OFF, M_PP, M_PM, D_KP, D_KI, H_R, H_DI, H_DSI
    } step_t;
    step_t step;
    logic  pass2;                            // second pass at preset +- 256 (R6)

    // one measurement: Phi summed over 32 or 64 clean periods
    logic        m_on, m_last;
    logic [6:0]  k;
    logic [15:0] acc, s_end;
    logic [6:0]  k_end;
    assign s_end  = acc + {7'd0, dphi};
    assign k_end  = (step == M_PP || step == M_PM) ? 7'(SETTLE + 63) : 7'(SETTLE + 31);
    assign m_last = m_on && (k == k_end);

    // divider
    logic        dv_go, dv_busy, dv_done;
    logic [23:0] dv_num, dv_quo;
    logic [13:0] dv_den;
    udiv #(.NW(24), .DW(14)) u_div (
        .clk(ck_upd), .rst_n(rst_n), .start(dv_go), .num(dv_num), .den(dv_den),
        .busy(dv_busy), .done(dv_done), .quo(dv_quo));

    logic [15:0]        sp, pp;
    logic [11:0]        center;
    logic               off_neg;
    logic [15:0]        sum2;                // sp + sm
    logic [15:0]        t64;                 // 2 x 32 periods at N f_ref: 1024 N
    logic signed [13:0] preset_s;
    logic [8:0]         r_scale;             // s_old/s_new, 1.8
    /* verilator lint_off UNUSEDSIGNAL */
    logic [17:0]        kp_h, ki_h;          // kp r / 256, rounded: bits 17:8
    /* verilator lint_on UNUSEDSIGNAL */
    logic [8:0]         kp_n, ki_n;          // scaled, applied with the hop
    logic [11:0]        c_clamp;             // a centre with room for +- 256
    assign c_clamp = (preset_s < 14'sd256) ? 12'd256 : (preset_s > 14'sd3839) ? 12'd3839 : 12'(preset_s);
    assign t64  = {2'b00, n, 10'd0};
    assign kp_h = kp * r_scale + 18'd128;
    assign ki_h = ki * r_scale + 18'd128;

    always_ff @(posedge ck_upd or negedge rst_n) begin
        if (!rst_n) begin
            step    <= IDLE;
            pass2   <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b0;
            fail    <= 1'b0;
            hop_done <= 1'b0;
            i_drive <= 12'd2048;
            p_drive <= '0;
            preset  <= 12'd2048;
            kp      <= 9'd128;
            ki      <= 9'd8;
            dsi     <= 10'd180;
            dsp     <= 8'd45;
            di      <= '0;
            m_on    <= 1'b0;
            k       <= '0;
            acc     <= '0;
            dv_go   <= 1'b0;
            dv_num  <= '0;
            dv_den  <= '0;
            sp      <= '0;
            pp      <= '0;
            center  <= 12'd2048;
            off_neg <= 1'b0;
            sum2    <= '0;
            preset_s <= '0;
            r_scale <= 9'd256;
            kp_n    <= '0;
            ki_n    <= '0;
        end else begin
            done     <= 1'b0;
            fail     <= 1'b0;
            hop_done <= 1'b0;
            dv_go    <= 1'b0;
            if (m_on) begin
                k <= k + 7'd1;
                if (k >= 7'(SETTLE)) acc <= s_end;
            end
            if (abort) begin
                step <= IDLE;
                busy <= 1'b0;
                m_on <= 1'b0;
            end else begin
                case (step)
                IDLE: begin
                    if (start) begin
                        busy    <= 1'b1;
                        pass2   <= 1'b0;
                        center  <= 12'd2048;
                        i_drive <= 12'd2048 + 12'd256;
                        p_drive <= '0;
                        step    <= M_IP;
                        m_on    <= 1'b1;
                        k       <= '0;
                        acc     <= '0;
                    end else if (hop) begin
                        busy   <= 1'b1;
                        step   <= H_R;
                        dv_num <= {2'b00, s_old, 8'h00};
                        dv_den <= s_new;
                        dv_go  <= 1'b1;
                    end
                end
                M_IP: if (m_last) begin
                    sp      <= s_end;
                    i_drive <= center - 12'd256;
                    step    <= M_IM;
                    k       <= '0;
                    acc     <= '0;
                end
                M_IM: if (m_last) begin
                    m_on <= 1'b0;
                    sum2 <= sp + s_end;
                    // dsi, clamped (R10: a dead DAC or a stuck count gives no K)
                    dsi  <= (sp - s_end < 16'(DSI_MIN)) || (sp < s_end) ? DSI_MIN :
                            (sp - s_end > 16'(DSI_MAX)) ? DSI_MAX : 10'(sp - s_end);
                    step <= D_OFF;
                end
                D_OFF: begin
                    if (!dv_busy && !dv_go && !dv_done) begin
                        // offset from centre = (1024 N - sp - sm) * 256 / dsi
                        off_neg <= sum2 > t64;
                        dv_num  <= {(sum2 > t64 ? sum2 - t64 : t64 - sum2), 8'h00};
                        dv_den  <= {4'd0, dsi};
                        dv_go   <= 1'b1;
                    end
                    if (dv_done) begin
                        if (dv_quo > 24'd4095) begin
                            step <= IDLE;               // no code reaches N f_ref
                            busy <= 1'b0;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end else begin
                            preset_s <= off_neg ? $signed({2'b00, center}) - $signed(14'(dv_quo))
                                                : $signed({2'b00, center}) + $signed(14'(dv_quo));
                            step <= M_PP;               // continued below with preset_s
                        end
                    end
                end
                M_PP: begin
                    if (!m_on) begin                    // entry: range and second pass
                        if (preset_s < 14'sd0 || preset_s > 14'sd4095) begin
                            step <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end else if (!pass2 && (dv_quo > 24'd256)) begin
                            pass2   <= 1'b1;            // K again at preset +- 256 (R6)
                            center  <= c_clamp;
                            i_drive <= c_clamp + 12'd256;
                            step    <= M_IP;
                            m_on    <= 1'b1;
                            k       <= '0;
                            acc     <= '0;
                        end else begin
                            preset  <= 12'(preset_s);
                            i_drive <= 12'(preset_s);
                            p_drive <= 7'sd63;
                            m_on    <= 1'b1;
                            k       <= '0;
                            acc     <= '0;
                        end
                    end else if (m_last) begin
                        pp      <= s_end;
                        p_drive <= -7'sd63;
                        step    <= M_PM;
                        k       <= '0;
                        acc     <= '0;
                    end
                end
                M_PM: if (m_last) begin
                    m_on    <= 1'b0;
                    p_drive <= '0;
                    dsp     <= (pp < s_end) || (pp - s_end < 16'(DSP_MIN)) ? DSP_MIN :
                               (pp - s_end > 16'(DSP_MAX)) ? DSP_MAX : 8'(pp - s_end);
                    step    <= D_KP;
                end
                D_KP: begin
                    if (!dv_busy && !dv_go && !dv_done) begin
                        dv_num <= 24'(2 * KP_NUM) + {16'd0, dsp};     // rounded
                        dv_den <= {5'd0, dsp, 1'b0};
                        dv_go  <= 1'b1;
                    end
                    if (dv_done) begin
                        kp   <= (dv_quo > 24'd511) ? 9'd511 : (dv_quo == 24'd0) ? 9'd1 : 9'(dv_quo);
                        step <= D_KI;
                    end
                end
                D_KI: begin
                    if (!dv_busy && !dv_go && !dv_done) begin
                        dv_num <= 24'(2 * KI_NUM) + {14'd0, dsi};
                        dv_den <= {3'd0, dsi, 1'b0};
                        dv_go  <= 1'b1;
                    end
                    if (dv_done) begin
                        ki   <= (dv_quo == 24'd0) ? 9'd1 : 9'(dv_quo);
                        step <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
                // band hop (R37): kp, ki times K_old/K_new = s_old/s_new
                H_R: if (dv_done) begin
                    r_scale <= (dv_quo > 24'd511) ? 9'd511 : 9'(dv_quo);
                    dv_num  <= (s_new > s_old ? 24'(s_new - s_old) : 24'(s_old - s_new)) << 10;
                    dv_den  <= {4'd0, dsi};
                    dv_go   <= 1'b1;
                    step    <= H_DI;
                end
                H_DI: if (dv_done) begin                // band step in I codes: 2 (s_new - s_old) 512 / dsi
                    di     <= (dv_quo > 24'd4095) ? 12'd4095 : 12'(dv_quo);
                    dv_num <= 24'(dsi * s_new);
                    dv_den <= s_old;
                    dv_go  <= 1'b1;
                    kp_n   <= kp_h[17] ? 9'd511 : (kp_h[16:8] == 9'd0) ? 9'd1 : kp_h[16:8];   // saturate (R55)
                    ki_n   <= ki_h[17] ? 9'd511 : (ki_h[16:8] == 9'd0) ? 9'd1 : ki_h[16:8];
                    step   <= H_DSI;
                end
                H_DSI: if (dv_done) begin
                    dsi      <= (dv_quo > 24'(DSI_MAX)) ? DSI_MAX : 10'(dv_quo);
                    kp       <= kp_n;                   // with the hop's edge
                    ki       <= ki_n;
                    step     <= IDLE;
                    busy     <= 1'b0;
                    hop_done <= 1'b1;
                end
                default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
