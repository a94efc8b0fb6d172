// Phase bench harness: the logic's TDC decoder, period estimate and phase detector on recorded snapshots
`timescale 1ps/1ps

module phase_decode;

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic        track = 1'b0;
  logic        learning = 1'b1;
  logic [63:0] captured_q = '0;
  logic [4:0]  captured_r = '0;
  logic [4:0]  captured_f = '0;

  logic       first_found;
  logic [6:0] first_edge;
  logic       second_found;
  logic [6:0] second_edge;
  logic       fall_found;
  logic [6:0] fall_edge;
  logic [6:0] period;
  logic [8:0] readings;

  tdc_decode u_decode (
    .tdc_q        (captured_q),
    .first_found  (first_found),
    .first_edge   (first_edge),
    .second_found (second_found),
    .second_edge  (second_edge),
    .fall_found   (fall_found),
    .fall_edge    (fall_edge)
  );

  // Readings only while learning, so the held estimate stays put over any number of decoded snapshots
  tdc_normalise u_normalise (
    .ckr           (ckr),
    .rst_n         (rst_n),
    .track         (track),
    .reading_valid (learning && second_found),
    .reading       (second_edge - first_edge),
    .high_valid    (1'b0),
    .high          (fall_edge - first_edge),
    .period        (period),
    .readings      (readings)
  );

  logic [6:0] decoded_edge = 7'd64;
  logic [4:0] decoded_r = '0;
  logic [4:0] decoded_f = '0;

  always_ff @(posedge ckr) begin
    decoded_edge <= first_edge;
    decoded_r    <= captured_r;
    decoded_f    <= captured_f;
  end

  logic signed [12:0] phe_raw;
  logic signed [12:0] phe;

  phase_detector u_phase (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .advance    (1'b0),
    .realign    (1'b0),
    .fcw        (6'd31),
    .first_edge (decoded_edge),
    .count_rise (decoded_r),
    .count_fall (decoded_f),
    .period     (period),
    .phe_raw    (phe_raw),
    .phe        (phe)
  );

  task automatic clock(input logic [63:0] q, input logic [4:0] r, input logic [4:0] f);
    #1000 ckr = 1'b0;
    captured_q = q;
    captured_r = r;
    captured_f = f;
    #1000 ckr = 1'b1;
    #10;
  endtask

  // One snapshot line of name, clocked in; a garbled line ends the run
  task automatic clock_line(input int stream, input string name);
    int          fields;
    logic [63:0] q;
    logic [4:0]  r;
    logic [4:0]  f;
    fields = $fscanf(stream, "%h %d %d\n", q, r, f);
    if (fields != 3) begin
      $display("ERROR garbled line in %s", name);
      $finish;
    end
    clock(q, r, f);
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

  // Each line of a snapshot file holds the 64 TDC outputs in hex, stage 0 lowest, then r and f in decimal.
  // The estimate learns from the learning file and is then held, and R_R's integer part stays at zero, so
  // phe_raw of each decoded snapshot is the lock point less the oscillator phase.
  initial begin
    if (!$value$plusargs("learn=%s", learn_file) || !$value$plusargs("decode=%s", decode_file)) begin
      $display("ERROR +learn= and +decode= are needed");
      $finish;
    end
    #100 rst_n = 1'b0;
    #400 rst_n = 1'b1;

    // Learn as before the search, repeating the sweep until the estimate's last refresh (256 readings)
    for (rounds = 0; rounds < 256 && readings != 9'd256; rounds++) begin
      stream = open_snapshots(learn_file);
      while (!$feof(stream))
        clock_line(stream, learn_file);
      $fclose(stream);
      if (readings == 9'd0) begin
        $display("ERROR no snapshot of %s holds two rising edges", learn_file);
        $finish;
      end
    end

    // Held as in lock; one more edge lets the reciprocal and lock point follow the estimate
    learning = 1'b0;
    track = 1'b1;
    clock('0, '0, '0);
    $display("PERIOD %0d READINGS %0d", period, readings);

    stream = open_snapshots(decode_file);
    index = 0;
    while (!$feof(stream)) begin
      clock_line(stream, decode_file);
      $display("DECODE %0d %0d %0d %0d %0d %0d %0d", index, decoded_edge, u_phase.frac, u_phase.use_rise,
                  u_phase.late, u_phase.osc_phase, phe_raw);
      index++;
    end
    $fclose(stream);
    $display("DONE %0d", index);
    $finish;
  end

endmodule
