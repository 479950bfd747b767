`timescale 1ns / 1ps
// loop_filter edge by edge from a file of edges, as pdc_decode presents
// them: this edge's D as a phase mark against an expected phase, the last
// edge's e as a register (tests/measure/test_model_controller.py)
module loop_filter_edges;
    logic              ck_upd = 1'b0, rst_n = 1'b0;
    logic [15:0]       mark;
    logic [3:0]        e_lo;
    logic              d_in, d_neg, upd, code_ok, aligned, load;
    logic signed [7:0] e_prev = 8'sd1;
    logic [11:0]       i_preset;
    logic [8:0]        kp, ki;
    logic [6:0]        p;
    logic [11:0]       i;
    logic              p_sat;

    loop_filter u_lf (.ck_upd(ck_upd), .rst_n(rst_n), .mark(mark), .e_lo(e_lo), .d_in(d_in),
        .d_neg(d_neg), .e_prev(e_prev), .upd(upd), .code_ok(code_ok), .aligned(aligned),
        .load(load), .i_preset(i_preset), .kp(kp), .ki(ki), .p(p), .i(i), .p_sat(p_sat));

    integer fin, fout, got, k, d, v_load, v_upd, v_ok, v_al, v_kp, v_ki, v_pre;
    logic signed [7:0] e_now;
    initial begin
        fin = $fopen("edges.txt", "r");
        fout = $fopen("codes.txt", "w");
        got = $fscanf(fin, "%d %d %d\n", v_kp, v_ki, v_pre);
        kp = 9'(v_kp);
        ki = 9'(v_ki);
        i_preset = 12'(v_pre);
        {mark, e_lo, d_in, d_neg, upd, code_ok, aligned, load} = '0;
        #5 rst_n = 1'b1;
        k = 0;
        while ($fscanf(fin, "%d %d %d %d %d\n", v_load, d, v_upd, v_ok, v_al) == 5) begin
            e_lo    = 4'(5 * k);                      // the expected phase moves edge to edge
            mark    = 16'd1 << 4'(e_lo - 4'(d));      // D[3:0] = e_lo - m
            d_in    = (d >= -8) && (d <= 7);
            d_neg   = d < 0;
            load    = v_load[0];
            upd     = v_upd[0];
            code_ok = v_ok[0];
            aligned = v_al[0];
            e_now   = aligned ? 8'sd1 : (2 * d + 1 > 127) ? 8'sd127 : (2 * d + 1 < -127) ? -8'sd127 : 8'(2 * d + 1);
            #4 ck_upd = 1'b1;
            #1 e_prev = e_now;                        // pdc_decode's register: this edge's e
            $fwrite(fout, "%0d %0d\n", $signed(p), i);
            #4 ck_upd = 1'b0;
            #1 k = k + 1;
        end
        $fclose(fout);
        $finish;
    end
endmodule
