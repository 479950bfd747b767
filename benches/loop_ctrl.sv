`timescale 1ps/1ps
module loop_ctrl #(
  parameter int N           = 10,
  parameter int PRESET_BAND = 4,
  parameter int PRESET_I    = 2048,
  parameter int KP          = 45,
  parameter int KI          = 3
) (
  // {ck_upd, rst_n, ck_watch, sa[7:0], c1[4:0], c2[4:0], c3[4:0]}
  input  wire [25:0] din,
  // {i[11:0], p[6:0], band[2:0], bias_en, locked, holdover}
  output wire [24:0] dout
);
  wire        ck_upd = din[25];
  wire        rst_n  = din[24];
  wire        ck_watch = din[23];
  wire [7:0]  sa     = din[22:15];
  wire [4:0]  c1     = din[14:10];
  wire [4:0]  c2     = din[9:5];
  wire [4:0]  c3     = din[4:0];
  wire [11:0] i;
  wire [6:0]  p;
  wire [2:0]  band;
  wire        bias_en, locked, holdover;
  wire [15:0] prdata;

  // closed loop from reset at the presets: no ring check, search or gain_norm
  pll_ctrl #(.N(N), .PRESET_BAND(PRESET_BAND), .PRESET_I(PRESET_I), .KP(KP), .KI(KI),
             .START_ACQ(1'b1)) u_ctrl (
    .ck_upd(ck_upd), .rst_n(rst_n), .ck_watch(ck_watch), .sa(sa), .c1(c1), .c2(c2), .c3(c3),
    .pclk(1'b0), .pwrite(1'b0), .paddr(4'd0), .pwdata(16'd0), .prdata(prdata),
    .i(i), .p(p), .band(band), .bias_en(bias_en), .locked(locked), .holdover(holdover));

  assign dout = {i, p, band, bias_en, locked, holdover};

  integer fd;
  initial begin
    fd = $fopen("ctrl.log", "w");
    $fwrite(fd, "# N %0d FREF_HZ 100e6\n", N);
  end
  // time_ps e p i band ok sa c1 c2 c3 locked state; ok: plausible and updating
  reg ok;
  // from the first edge after the logic's own reset synchroniser lets go
  always @(posedge ck_upd) if (u_ctrl.rst_upd_n) begin
    ok = u_ctrl.e_ok && u_ctrl.run;
    #2;
    $fwrite(fd, "%0t %0d %0d %0d %0d %0d %b %0d %0d %0d %0d %0d\n", $time, $signed(u_ctrl.e),
            $signed(p), i, 7 - band, ok, sa, c1, c2, c3, locked, u_ctrl.state);
    $fflush(fd);
  end
endmodule
