// Reset test: no output of the logic or the cosim wrapper may be X or Z after reset
`timescale 1ps/1ps

module tb_reset;

  logic        ckr;
  logic        rst_n;
  logic [55:0] tdc_q;
  logic [4:0]  r;
  logic [4:0]  f;
  logic [5:0]  fcw;
  logic        preset_en;
  logic [6:0]  preset_pvt;
  logic [6:0]  preset_acq;
  logic [6:0]  preset_trk;
  logic [7:0]  preset_zero;
  logic [7:0]  preset_span;
  logic        ckv_div;
  logic [6:0]  pvt_c;
  logic [127:0] acq_c;
  logic [63:0] trk_c;
  logic        trk_d;
  logic [1:0]  mode;
  logic [12:0] phe;
  logic        cal_fail;
  logic        lock;
  logic        ref_lost;
  logic        reg_clk;
  logic        reg_write;
  logic [3:0]  reg_address;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        reg_busy;
  logic        tdc_span;
  logic        tdc_zero;

  ragvane_logic dut (.*);

  // Wrapper driven from the same nets
  wire [111:0] din = {ckr, rst_n, tdc_q, r, f, fcw, preset_en, preset_pvt, preset_acq, preset_trk, preset_zero,
                      preset_span};
  wire [31:0] dout0, dout1, dout2, dout3, dout4, dout5;
  wire [25:0] dout6;

  ragvane_cosim u_cosim (
    .din0  (din[111:80]),
    .din1  (din[79:48]),
    .din2  (din[47:16]),
    .din3  (din[15:0]),
    .dout0 (dout0),
    .dout1 (dout1),
    .dout2 (dout2),
    .dout3 (dout3),
    .dout4 (dout4),
    .dout5 (dout5),
    .dout6 (dout6)
  );

  integer checks = 0;
  integer unknown = 0;
  string  name = "reset";
  integer preset_case = 0;

  task automatic check(string when);
    logic [511:0] all;
    all = {pvt_c, acq_c, trk_c, trk_d, mode, phe, cal_fail, lock, ref_lost, reg_rdata, reg_busy, tdc_span, tdc_zero,
           dout0, dout1, dout2, dout3, dout4, dout5, dout6};
    checks++;
    if ($isunknown(all)) begin
      unknown++;
      $display("FAIL %s: unknown output %s at %0t ps: pvt %b acq %h trk %h td %b mode %b phe %b cal %b",
               name, when, $time, pvt_c, acq_c, trk_c, trk_d, mode, phe, cal_fail);
    end
  endtask

  // Counter's top bit and the register clock, free-running once started
  initial begin
    #100;
    ckv_div = 1'b0;
    forever #5160 ckv_div = ~ckv_div;
  end

  initial begin
    #100;
    reg_clk     = 1'b0;
    reg_write   = 1'b0;
    reg_address = 4'd10;
    reg_wdata   = '0;
    forever #12345 reg_clk = ~reg_clk;
  end

  initial begin
    void'($value$plusargs("preset=%d", preset_case));
    if (preset_case) name = "reset_preset";

    // Inputs start unknown, as before a simulator drives them
    #100;
    rst_n      = 1'b0;
    ckr        = 1'b0;
    tdc_q      = 56'h00_ffff_ffff_0000;
    r          = 5'd3;
    f          = 5'd2;
    fcw        = 6'd31;
    preset_en  = preset_case != 0;
    preset_pvt = 7'd55;
    preset_acq = 7'd96;
    preset_trk = 7'd40;

    // Without a preset the preset readings must not matter, so they stay unknown
    preset_zero = preset_case ? 8'd1 : 'x;
    preset_span = preset_case ? 8'd81 : 'x;
    #1;
    check("right after reset asserted");

    // Clock in reset with an unknown TDC snapshot
    tdc_q = 'x;
    for (int n = 0; n < 4; n++) begin
      #4999 ckr = 1'b1;
      #1 check("on ckr rise in reset");
      #5000 ckr = 1'b0;
    end

    // Release and run the loop open with a sweeping snapshot
    rst_n = 1'b1;
    for (int n = 0; n < 400; n++) begin
      tdc_q = 56'hff_ffff_ffff_ffff << (n % 60);
      r = 5'(n);
      f = 5'(n);
      #4999 ckr = 1'b1;
      #1 check("on ckr rise after release");
      #4999 ckr = 1'b0;
      #1 check("on ckr fall after release");
    end

    $display("RESET %s: %0d of %0d checks saw an unknown output", name, unknown, checks);
    if (unknown == 0)
      $display("PASS %s: %0d checks, no unknown output", name, checks);
    $finish;
  end

endmodule
