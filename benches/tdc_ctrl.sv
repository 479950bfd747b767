// d_cosim shell of the tdc bench: pdc_decode clocked when the reference
// falls, with the loop's closed-loop controls held off, logging one line an
// edge to tdc.log
`timescale 1ps/1ps
module tdc_ctrl (
  // {ref, sa[7:0], c1[4:0], c2[4:0], c3[4:0]}
  input  wire [23:0] din,
  // {code_ok, e_ok}
  output wire [1:0]  dout
);
  wire       ck_upd = ~din[23];
  wire [7:0] sa     = din[22:15];
  wire [4:0] c1     = din[14:10];
  wire [4:0] c2     = din[9:5];
  wire [4:0] c3     = din[4:0];

  reg rst_n = 1'b0;
  initial #1000 rst_n = 1'b1;

  wire [15:0]       mark;
  wire [3:0]        e_lo;
  wire              d_in, d_neg, e_ok, aligned, code_ok, hold_req;
  wire signed [7:0] e_prev;
  wire [8:0]        dphi;
  wire [7:0]        bub_cnt;

  pdc_decode u_dec (
    .ck_upd(ck_upd), .rst_n(rst_n), .sa(sa), .c1(c1), .c2(c2), .c3(c3),
    .n(4'd8), .align(1'b0), .plaus_en(1'b0), .bub_clr(1'b0),
    .mark(mark), .e_lo(e_lo), .d_in(d_in), .d_neg(d_neg), .e_ok(e_ok),
    .aligned(aligned), .code_ok(code_ok), .e_prev(e_prev), .dphi(dphi),
    .hold_req(hold_req), .bub_cnt(bub_cnt));

  assign dout = {code_ok, e_ok};

  // phase index of the one-hot mark (-1 when it is not one-hot)
  function automatic integer mark_index(input [15:0] m);
    integer j, idx, cnt;
    begin
      idx = -1;
      cnt = 0;
      for (j = 0; j < 16; j = j + 1)
        if (m[j]) begin
          idx = j;
          cnt = cnt + 1;
        end
      mark_index = (cnt == 1) ? idx : -1;
    end
  endfunction

  // time, sa, c1, c2, c3 and the mark as sampled, then dphi of this edge
  // (phi_prev is reset to 0, so the running sum of dphi is Phi itself)
  integer fd;
  reg [7:0] sa_s;
  reg [4:0] c1_s, c2_s, c3_s;
  integer p_s, ok_s;
  initial begin
    fd = $fopen("tdc.log", "w");
    $fwrite(fd, "# t_ps sa c1 c2 c3 p dphi code_ok\n");
    $fflush(fd);
  end
  always @(posedge ck_upd) if (rst_n) begin
    sa_s = sa;
    c1_s = c1;
    c2_s = c2;
    c3_s = c3;
    p_s  = mark_index(mark);
    ok_s = code_ok;
    #2;
    $fwrite(fd, "%0t %b %0d %0d %0d %0d %0d %0d\n", $time, sa_s, c1_s, c2_s, c3_s, p_s, dphi, ok_s);
    $fflush(fd);
  end
endmodule
