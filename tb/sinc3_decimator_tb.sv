// ============================================================================
// sinc3_decimator_tb.sv -- self-checking and reset testbench of the decimator
// ============================================================================
`timescale 1ns / 1ps

module sinc3_decimator_tb;

  localparam real   PERIOD   = 3906.25;
  localparam int    RATIO    = 128;
  localparam int    TAPS     = 3 * (RATIO - 1) + 1;
  localparam int    LATENCY  = 3;
  localparam int    HISTORY  = TAPS + LATENCY;
  localparam real   FULL     = 0.4;
  localparam real   PI       = 3.141592653589793;

  typedef enum {MODEL, ONES, ZEROS, RANDOM} feed_t;

  // ---------------------------------------------------------------- clock, model, decimator
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
  logic        model_bit;
  logic        stimulus_bit;
  feed_t       feed = MODEL;
  logic        dut_bit;
  logic [21:0] data;
  logic        valid;

  always #(PERIOD / 2) clk = ~clk;

  sd2_model #(.PARAMETERS(""), .SEED(1)) model (
    .clk(clk), .rst(~rst_n), .vin(vin), .bit_out(model_bit)
  );

  // The bit is driven unknown during reset to show that reset alone defines the outputs.
  always_comb begin
    if (!rst_n)              dut_bit = 1'bx;
    else if (feed == MODEL)  dut_bit = model_bit;
    else                     dut_bit = stimulus_bit;
  end

  sinc3_decimator dut (
    .clk(clk), .rst_n(rst_n), .\bit (dut_bit), .data(data), .valid(valid)
  );

  // ---------------------------------------------------------------- sinc3 impulse response
  // Three 128-long boxcars convolved, 382 taps summing to 2^21.
  longint weight [TAPS];

  initial begin
    longint pair [2 * RATIO - 1];
    foreach (pair[k]) pair[k] = 0;
    for (int i = 0; i < RATIO; i++)
      for (int j = 0; j < RATIO; j++)
        pair[i + j] += 1;
    foreach (weight[k]) weight[k] = 0;
    foreach (pair[k])
      for (int j = 0; j < RATIO; j++)
        weight[k + j] += pair[k];
  end

  // ---------------------------------------------------------------- reference
  // history is a ring, and history[newest] is the bit taken at the latest
  // rising edge. A word issued at edge n holds the bits up to edge n - 3, so
  // the taps start three places behind the newest bit.
  int     history [HISTORY];
  longint wide1, wide2, wide3;
  longint wraps = 0;
  int     since_word = 0;
  bit     checking = 1'b0;
  int     words = 0;
  int     failures = 0;
  int     unknown_outputs = 0;
  int     segment_words = 0;
  longint segment_sum = 0;
  int     seed = 1;

  int     newest = 0;

  function automatic longint expected_word();
    longint sum = 0;
    for (int k = 0; k < TAPS; k++) sum += weight[k] * history[(newest + k + LATENCY) % HISTORY];
    return sum;
  endfunction

  always @(posedge clk) begin
    if (!rst_n) begin
      foreach (history[k]) history[k] = 0;
      wraps += wide3 >>> 22;
      wide1 = 0;
      wide2 = 0;
      wide3 = 0;
      since_word = 0;
    end else begin
      checking = 1'b1;
      if ($isunknown(dut_bit)) begin
        failures++;
        $display("%t  unknown bit at the decimator input", $realtime);
      end
      newest = (newest + HISTORY - 1) % HISTORY;
      history[newest] = (dut_bit === 1'b1) ? 1 : 0;
      wide3 += wide2;
      wide2 += wide1;
      wide1 += history[newest];
      since_word++;
    end
  end

  // ---------------------------------------------------------------- checks
  // Each output is tested on its own, because $isunknown of {data, valid}
  // flagged known values in this testbench under Icarus 12 and 13.
  always @(negedge clk) begin
    if (checking && ($isunknown(data) || $isunknown(valid))) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("%t  unknown output: data %h valid %b", $realtime, data, valid);
    end

    if (!rst_n) begin
      if (valid !== 1'b0 || data !== '0) begin
        failures++;
        $display("%t  outputs not cleared in reset: data %h valid %b", $realtime, data, valid);
      end
    end else if (valid === 1'b1) begin
      longint expected;
      expected = expected_word();
      words++;
      segment_words++;
      if (segment_words > 3) segment_sum += data;
      if (since_word != RATIO) begin
        failures++;
        $display("%t  word after %0d clocks, not %0d", $realtime, since_word, RATIO);
      end
      if (data !== 22'(expected)) begin
        failures++;
        if (failures <= 10) $display("%t  word %0d: data %0d, sinc3 sum %0d", $realtime, words, data, expected);
      end
      since_word = 0;
    end else if (since_word >= RATIO) begin
      failures++;
      $display("%t  no word after %0d clocks", $realtime, since_word);
      since_word = 0;
    end
  end

  // ---------------------------------------------------------------- segments
  // Every segment starts from reset and stops 57 clocks into a word, so the
  // next reset also lands in the middle of a word.
  task automatic run_segment(input string name, input feed_t kind, input real level,
                             input real amplitude, input int count);
    real    ideal;
    longint clocks;
    repeat (4) @(negedge clk);
    rst_n = 1'b0;
    feed = kind;
    stimulus_bit = (kind == ONES);
    vin = level;
    repeat (5) @(negedge clk);
    segment_words = 0;
    segment_sum = 0;
    rst_n = 1'b1;

    clocks = longint'(count) * RATIO + 57;
    for (longint c = 0; c < clocks; c++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (amplitude != 0.0) vin = level + amplitude * $sin(2.0 * PI * 160.15625 * $realtime * 1.0e-9);
      if (kind == RANDOM) stimulus_bit = $random(seed) & 1;
      @(negedge clk);
    end

    if (segment_words != count) begin
      failures++;
      $display("segment %s: %0d words, not %0d", name, segment_words, count);
    end
    ideal = (kind == ONES) ? 2.0 ** 21 : (kind == ZEROS) ? 0.0 : (level / FULL + 1.0) / 2.0 * 2.0 ** 21;
    $display("segment %-9s %4d words, vin %7.3f V, settled mean code %9.1f, ideal %9.1f",
             name, segment_words, level, real'(segment_sum) / (segment_words - 3), ideal);
  endtask

  // The final reset edge adds the last segment's wraps.
  initial begin
    stimulus_bit = 1'b0;
    run_segment("sine",     MODEL,   0.0, 0.2, 96);
    run_segment("dc_minus", MODEL,  -0.2, 0.0, 40);
    run_segment("dc_zero",  MODEL,   0.0, 0.0, 40);
    run_segment("dc_plus",  MODEL,   0.3, 0.0, 40);
    run_segment("ones",     ONES,    0.0, 0.0, 8);
    run_segment("zeros",    ZEROS,   0.0, 0.0, 8);
    run_segment("random",   RANDOM,  0.0, 0.0, 40);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);

    if (wraps == 0) begin
      failures++;
      $display("no integrator wrapped, so wrap-around is not shown");
    end
    $display("integrator3_wraps = %0d", wraps);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
