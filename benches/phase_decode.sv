// Phase bench harness: the logic's TDC decoder, period estimate and phase detector on recorded snapshots
`timescale 1ps/1ps

module phase_decode;

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic [55:0] captured_q = '0;
  logic [4:0]  captured_r = '0;
  logic [4:0]  captured_f = '0;
  logic [1:0]  captured_kind = '0;
  logic        captured = 1'b0;

  logic       found;
  logic       below;
  logic [6:0] position;

  tdc_decode u_decode (
    .tdc_q    (captured_q),
    .found    (found),
    .below    (below),
    .position (position)
  );

  logic [6:0] decoded_position = 7'd111;
  logic       decoded_found = 1'b0;
  logic [1:0] decoded_kind = '0;
  logic [4:0] decoded_r = '0;
  logic [4:0] decoded_f = '0;
  logic       decoded = 1'b0;

  always_ff @(posedge ckr) begin
    decoded_position <= position;
    decoded_found    <= found;
    decoded_kind     <= captured_kind;
    decoded_r        <= captured_r;
    decoded_f        <= captured_f;
    decoded          <= captured;
  end

  // The snapshots come in the order of the file, whatever conversion the normaliser would ask for
  logic [11:0] period;
  logic [11:0] zero;
  logic [8:0]  readings;
  logic        zero_known;

  tdc_normalise u_normalise (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .preset_en  (1'b0),
    .preset_zero ('0),
    .preset_span ('0),
    .advance    (decoded),
    .gap        (1'b0),
    .learn      (1'b1),
    .allow      (1'b1),
    .kind       (decoded_kind),
    .found      (decoded_found),
    .position   (decoded_position),
    .tdc_span   (),
    .tdc_zero   (),
    .period     (period),
    .zero       (zero),
    .readings   (readings),
    .zero_known (zero_known)
  );

  logic signed [12:0] phe_raw;
  logic signed [12:0] phe;
  logic [5:0]         fcw = 6'd31;
  int                 fcw_value;

  phase_detector u_phase (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .advance    (1'b0),
    .fresh      (1'b0),
    .realign    (1'b0),
    .fcw        (fcw),
    .position   (decoded_position),
    .count_rise (decoded_r),
    .count_fall (decoded_f),
    .period     (period),
    .zero       (zero),
    .recip      (),
    .lock_stage (),
    .frac       (),
    .phe_raw    (phe_raw),
    .phe        (phe)
  );

  task automatic clock(input logic [55:0] q, input logic [4:0] r, input logic [4:0] f, input logic [1:0] kind);
    #1000 ckr = 1'b0;
    captured_q    = q;
    captured_r    = r;
    captured_f    = f;
    captured_kind = kind;
    captured      = 1'b1;
    #1000 ckr = 1'b1;
    #10;
  endtask

  // One snapshot line of name, clocked in; a garbled line ends the run
  task automatic clock_line(input int stream, input string name, input bit with_kind);
    int          fields;
    logic [55:0] q;
    logic [4:0]  r;
    logic [4:0]  f;
    int          kind;
    kind = 0;
    if (with_kind)
      fields = $fscanf(stream, "%h %d %d %d\n", q, r, f, kind);
    else
      fields = $fscanf(stream, "%h %d %d\n", q, r, f);
    if (fields != (with_kind ? 4 : 3) || kind < 0 || kind > 2) begin
      $display("ERROR garbled line in %s", name);
      $finish;
    end
    clock(q, r, f, 2'(kind));
  endtask

  function automatic int open_snapshots(input string name);
    int stream;
    stream = $fopen(name, "r");
    if (stream == 0) begin
      $display("ERROR cannot open %s", name);
      $finish;
    end
    return stream;
  endfunction

  string       learn_file;
  string       decode_file;
  int          stream;
  int          index;
  int          rounds;

  // Each line of a snapshot file holds the 56 TDC outputs in hex, stage 0 lowest, then r and f in decimal.
  // A line of the learning file ends with the conversion's kind: 0 normal, 1 zero, 2 span. The estimate
  // learns from the learning file and is then held, because the decode file holds normal conversions only,
  // and R_R's integer part stays at zero, so phe_raw of each decoded snapshot is the lock point less the
  // oscillator phase.
  initial begin
    if (!$value$plusargs("learn=%s", learn_file) || !$value$plusargs("decode=%s", decode_file)) begin
      $display("ERROR +learn= and +decode= are needed");
      $finish;
    end
    if ($value$plusargs("fcw=%d", fcw_value))
      fcw = 6'(fcw_value);
    #100 rst_n = 1'b0;
    #400 rst_n = 1'b1;

    // Learn until the plain mean is complete (16 span readings), repeating the file. Two empty
    // snapshots after each pass let the last span be judged, and are no normal conversion.
    for (rounds = 0; rounds < 64 && readings < 9'd16; rounds++) begin
      stream = open_snapshots(learn_file);
      while (!$feof(stream))
        clock_line(stream, learn_file, 1'b1);
      $fclose(stream);
      repeat (2) clock('0, '0, '0, 2'd0);
      if (readings == 9'd0 || !zero_known) begin
        $display("ERROR no span and zero conversion of %s could be used", learn_file);
        $finish;
      end
    end

    // The reciprocal and lock point follow the estimate one edge later
    $display("PERIOD %0d STEPS %.2f ZERO %.2f READINGS %0d", (period + 12'd16) >> 5, period / 32.0, zero / 16.0,
             readings);

    stream = open_snapshots(decode_file);
    index = 0;
    while (!$feof(stream)) begin
      clock_line(stream, decode_file, 1'b0);
      $display("DECODE %0d %0d %0d %0d %0d %0d %0d", index, decoded_position, u_phase.frac, u_phase.use_rise,
                  u_phase.late, u_phase.osc_phase, phe_raw);
      index++;
    end
    $fclose(stream);
    $display("DONE %0d", index);
    $finish;
  end

endmodule
