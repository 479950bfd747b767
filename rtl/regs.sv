`timescale 1ns / 1ps
module regs #(
    parameter logic [3:0] N_RST   = 4'd10,
    parameter logic [8:0] KP_RST  = 9'd150,
    parameter logic [8:0] KI_RST  = 9'd9,
    parameter bit         OVR_RST = 1'b0      // kp, ki from registers out of reset
) (
    input  logic        pclk,
    input  logic        ck_upd,
    input  logic        rst_pclk_n,           // reset released on pclk
    input  logic        rst_upd_n,            // reset released on ck_upd
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] pwdata,               // 12 bits used
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] prdata,               // registered: paddr of the last pclk edge
    // settings, ck_upd domain
    output logic        enable,
    output logic        manual,
    output logic        gain_ovr,
    output logic [3:0]  n,
    output logic [2:0]  man_band,
    output logic [11:0] man_i,
    output logic [6:0]  man_p,
    output logic [8:0]  kp_ovr,
    output logic [8:0]  ki_ovr,
    output logic        n_chg,                // one edge: N changed
    output logic        ev_clr,               // one edge: clear the event counts
    // status, ck_upd domain (holdover comes raw from the ck_watch domain)
    input  logic        locked,
    input  logic        holdover,
    input  logic        err_ring,
    input  logic        err_band,
    input  logic        err_acq,
    input  logic [3:0]  state,
    input  logic [9:0]  dsi,
    input  logic [7:0]  dsp,
    input  logic [2:0]  band,
    input  logic [11:0] i,
    input  logic [8:0]  kp,
    input  logic [8:0]  ki,
    input  logic [7:0]  n_bub,
    input  logic [7:0]  n_hold,
    input  logic [7:0]  n_lost,
    input  logic [7:0]  n_hop
);

    // map: 0 ctrl {clr, gain_ovr, manual, enable}, 1 n, 2 band, 3 i, 4 p, 5 kp, 6 ki (u5.4),
    //      8 status {state, err_acq, err_band, err_ring, holdover, locked}, 9 dsi, 10 dsp,
    //      11 {band, i}, 12 kp, 13 ki, 14 {holdovers, bubbles}, 15 {hops, losses}

    // pclk: written values; a shadow handed over by req/ack
    logic        w_en, w_man, w_ovr, w_clr;
    logic [3:0]  w_n;
    logic [2:0]  w_band;
    logic [11:0] w_i;
    logic [6:0]  w_p;
    logic [8:0]  w_kp, w_ki;
    logic        pend, req, ack;
    logic [1:0]  ack_s;
    logic [47:0] shadow;                 // steady while req is high
    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            w_en   <= 1'b1;
            w_man  <= 1'b0;
            w_ovr  <= OVR_RST;
            w_clr  <= 1'b0;
            w_n    <= N_RST;
            w_band <= '0;
            w_i    <= 12'd2048;
            w_p    <= '0;
            w_kp   <= KP_RST;
            w_ki   <= KI_RST;
            pend   <= 1'b0;
            req    <= 1'b0;
            ack_s  <= '0;
            shadow <= '0;
        end else begin
            ack_s <= {ack_s[0], ack};
            if (pwrite) begin
                pend <= 1'b1;
                case (paddr)
                4'd0: begin
                    w_en  <= pwdata[0];
                    w_man <= pwdata[1];
                    w_ovr <= pwdata[2];
                    if (pwdata[3]) w_clr <= 1'b1;
                end
                4'd1: if (pwdata[3:0] >= 4'd8 && pwdata[3:0] <= 4'd12) w_n <= pwdata[3:0];
                4'd2: w_band <= pwdata[2:0];
                4'd3: w_i    <= pwdata[11:0];
                4'd4: w_p    <= pwdata[6:0];
                4'd5: w_kp   <= pwdata[8:0];
                4'd6: w_ki   <= pwdata[8:0];
                default: ;
                endcase
            end else if (pend && !req && !ack_s[1]) begin
                pend   <= 1'b0;
                req    <= 1'b1;
                w_clr  <= 1'b0;
                shadow <= {w_clr, w_en, w_man, w_ovr, w_n, w_band, w_i, w_p, w_kp, w_ki};
            end
            if (req && ack_s[1]) req <= 1'b0;
        end
    end

    // ck_upd: req through two flops, copy, ack
    logic [1:0] req_s;
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            req_s    <= '0;
            ack      <= 1'b0;
            enable   <= 1'b1;
            manual   <= 1'b0;
            gain_ovr <= OVR_RST;
            n        <= N_RST;
            man_band <= '0;
            man_i    <= 12'd2048;
            man_p    <= '0;
            kp_ovr   <= KP_RST;
            ki_ovr   <= KI_RST;
            n_chg    <= 1'b0;
            ev_clr   <= 1'b0;
        end else begin
            req_s  <= {req_s[0], req};
            n_chg  <= 1'b0;
            ev_clr <= 1'b0;
            if (!req_s[1]) begin
                ack <= 1'b0;
            end else if (!ack) begin
                ack <= 1'b1;
                {ev_clr, enable, manual, gain_ovr, n, man_band, man_i, man_p, kp_ovr, ki_ovr}
                    <= shadow;
                n_chg <= shadow[43:40] != n;            // the n field
            end
        end
    end

    // status to pclk: bits through two flops, words by snapshot
    logic [4:0] st_s1, st_s2;
    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            st_s1 <= '0;
            st_s2 <= '0;
        end else begin
            st_s1 <= {err_acq, err_band, err_ring, holdover, locked};
            st_s2 <= st_s1;
        end
    end

    // status words to pclk by a four-phase handshake: snap is loaded only
    // while neither req nor ack is up and stays steady until ack returns,
    // so any pclk reads a whole snapshot
    logic             s_req, s_ack, snap_en, ck_snap;   // snap_en from registers: steady while ck_upd is low
    logic [1:0]       s_ack_s, s_req_s;
    logic [7:0][15:0] snap, shown;
    assign snap_en = !s_req && !s_ack_s[1];
    always_ff @(posedge ck_upd or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            s_ack_s <= '0;
            s_req   <= 1'b0;
        end else begin
            s_ack_s <= {s_ack_s[0], s_ack};
            if (snap_en)                 s_req <= 1'b1;
            else if (s_req && s_ack_s[1]) s_req <= 1'b0;
        end
    end
    clock_gate u_cg_snap (.clk(ck_upd), .en(snap_en), .gclk(ck_snap));
    always_ff @(posedge ck_snap or negedge rst_upd_n) begin
        if (!rst_upd_n) begin
            snap <= '0;
        end else begin
            snap[0] <= {4'd0, state, 8'd0};
            snap[1] <= {6'd0, dsi};
            snap[2] <= {8'd0, dsp};
            snap[3] <= {1'b0, band, i};
            snap[4] <= {7'd0, kp};
            snap[5] <= {7'd0, ki};
            snap[6] <= {n_hold, n_bub};
            snap[7] <= {n_hop, n_lost};
        end
    end
    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            s_req_s <= '0;
            s_ack   <= 1'b0;
            shown   <= '0;
        end else begin
            s_req_s <= {s_req_s[0], s_req};
            s_ack   <= s_req_s[1];
            if (s_req_s[1] && !s_ack) shown <= snap;
        end
    end

    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            prdata <= '0;
        end else begin
            case (paddr)
            4'd0:    prdata <= {12'd0, 1'b0, w_ovr, w_man, w_en};
            4'd1:    prdata <= {12'd0, w_n};
            4'd2:    prdata <= {13'd0, w_band};
            4'd3:    prdata <= {4'd0, w_i};
            4'd4:    prdata <= {9'd0, w_p};
            4'd5:    prdata <= {7'd0, w_kp};
            4'd6:    prdata <= {7'd0, w_ki};
            4'd8:    prdata <= {4'd0, shown[0][11:8], 3'd0, st_s2};
            4'd9:    prdata <= shown[1];
            4'd10:   prdata <= shown[2];
            4'd11:   prdata <= shown[3];
            4'd12:   prdata <= shown[4];
            4'd13:   prdata <= shown[5];
            4'd14:   prdata <= shown[6];
            4'd15:   prdata <= shown[7];
            default: prdata <= '0;
            endcase
        end
    end

endmodule
