// ngspice d_cosim wrapper of ragvane_logic
//
// The Icarus shim of d_cosim holds each port in one 32-bit word, so the input
// and output vectors are cut into ports of at most 32 bits. Read together,
// din0..din3 and dout0..dout6 are one vector each, most significant bit
// first on the A-device line. The bank bits leave inverted because kit
// inverters drive the banks in the loop deck, and the TDC mode bits leave
// last, as they are.
`timescale 1ps/1ps

module ragvane_cosim (
  input  wire [31:0] din0,
  input  wire [31:0] din1,
  input  wire [31:0] din2,
  input  wire [15:0] din3,
  output wire [31:0] dout0,
  output wire [31:0] dout1,
  output wire [31:0] dout2,
  output wire [31:0] dout3,
  output wire [31:0] dout4,
  output wire [31:0] dout5,
  output wire [25:0] dout6
);

  wire [111:0] din = {din0, din1, din2, din3};

  wire        ckr         = din[111];
  wire        rst_n       = din[110];
  wire [55:0] tdc_q       = din[109:54];
  wire [4:0]  r           = din[53:49];
  wire [4:0]  f           = din[48:44];
  wire [5:0]  fcw         = din[43:38];
  wire        preset_en   = din[37];
  wire [6:0]  preset_pvt  = din[36:30];
  wire [6:0]  preset_acq  = din[29:23];
  wire [6:0]  preset_trk  = din[22:16];
  wire [7:0]  preset_zero = din[15:8];
  wire [7:0]  preset_span = din[7:0];

  wire [6:0]  pvt_c;
  wire [127:0] acq_c;
  wire [63:0] trk_c;
  wire        trk_d;
  wire [1:0]  mode;
  wire [12:0] phe;
  wire        cal_fail;
  wire        tdc_span;
  wire        tdc_zero;

  ragvane_logic u_logic (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .tdc_q      (tdc_q),
    .r          (r),
    .f          (f),
    .fcw        (fcw),
    .preset_en  (preset_en),
    .preset_pvt (preset_pvt),
    .preset_acq (preset_acq),
    .preset_trk (preset_trk),
    .preset_zero(preset_zero),
    .preset_span(preset_span),
    .ckv_div    (1'b0),
    .reg_clk    (1'b0),
    .reg_write  (1'b0),
    .reg_address(4'd0),
    .reg_wdata  (16'd0),
    .reg_rdata  (),
    .reg_busy   (),
    .pvt_c      (pvt_c),
    .acq_c      (acq_c),
    .trk_c      (trk_c),
    .trk_d      (trk_d),
    .mode       (mode),
    .phe        (phe),
    .cal_fail   (cal_fail),
    .lock       (),
    .ref_lost   (),
    .tdc_span   (tdc_span),
    .tdc_zero   (tdc_zero)
  );

  wire [217:0] dout = {~pvt_c, ~acq_c, ~trk_c, ~trk_d, mode, phe, cal_fail, tdc_span, tdc_zero};

  assign dout0 = dout[217:186];
  assign dout1 = dout[185:154];
  assign dout2 = dout[153:122];
  assign dout3 = dout[121:90];
  assign dout4 = dout[89:58];
  assign dout5 = dout[57:26];
  assign dout6 = dout[25:0];

endmodule
