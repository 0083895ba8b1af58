// Self-checking testbench of the modulator against a reference model of the modified MASH 1-1-1.

`timescale 1ns/1ps

module mamvo_mash_tb;

  localparam int     WIDTH        = 20;
  localparam longint M            = 64'd1 << WIDTH;
  localparam longint SPREAD_DEPTH = 83886;         // 0.5% of 16 in LSB of X
  localparam longint SPREAD_HALF  = 4000;          // cycles down, then as many up
  localparam int     Y_LOW        = -5;
  localparam int     Y_HIGH       = 6;
  // The summed ratio over n words misses their sum over M by s1[0] - e1 + M (y2 + y3[n] - y3[n-1]),
  // which lies between -3M and 3M + 1 LSB whatever n is.
  localparam longint MEAN_BOUND   = 3 * M + 1;

  // DEVICE UNDER TEST
  logic        clk;
  logic        rst_n = 1'b0;
  logic [4:0]  nint = 5'd16;
  logic [19:0] x = '0;
  logic        dither_en = 1'b0;
  logic        seed = 1'b0;
  logic        hold = 1'b0;
  logic [3:0]  p;
  logic [1:0]  ext;
  logic [4:0]  ratio;

  mamvo_modulator dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .nint      (nint),
    .x         (x),
    .dither_en (dither_en),
    .seed      (seed),
    .hold      (hold),
    .p         (p),
    .ext       (ext),
    .ratio     (ratio)
  );

  always begin
    clk = 1'b0;
    #5;
    clk = 1'b1;
    #5;
  end

  // RATIO MAP ALONE
  logic              map_rst_n = 1'b0;
  logic [4:0]        map_nint = '0;
  logic signed [3:0] map_y = '0;
  logic [3:0]        map_p;
  logic [1:0]        map_ext;
  logic [4:0]        map_ratio;

  mamvo_ratio_map map_dut (
    .clk   (clk),
    .rst_n (map_rst_n),
    .nint  (map_nint),
    .y     (map_y),
    .p     (map_p),
    .ext   (map_ext),
    .ratio (map_ratio)
  );

  // REFERENCE MODEL
  // Integer arithmetic of the book's recursion, written apart from the RTL. The standard third stage
  // runs beside it on the same e2, so that a bench fed a standard MASH sees the two disagree.
  longint    ref_e1, ref_e2, ref_e3, ref_e3_delayed;
  longint    ref_y2_last, ref_y3_last, ref_y3_before;
  longint    ref_seed;
  bit        ref_primed;
  bit [22:0] ref_lfsr;
  longint    std_e3;
  longint    std_y3_last, std_y3_before;
  longint    ref_y, std_y, ref_y3;

  task automatic reference_reset(input bit seed_value);
    ref_e1 = 0; ref_e2 = 0; ref_e3 = 0; ref_e3_delayed = 0;
    ref_y2_last = 0; ref_y3_last = 0; ref_y3_before = 0;
    ref_seed = seed_value ? 1 : 0;
    ref_primed = 1'b0;
    ref_lfsr = 23'h5a5a5a;
    std_e3 = 0; std_y3_last = 0; std_y3_before = 0;
  endtask

  task automatic reference_step(input longint x_value, input bit dither_value);
    longint sum, std_sum;
    longint y1, y2, y3, std_y3, dither;

    dither = (dither_value && ref_lfsr[22]) ? 1 : 0;
    ref_lfsr = {ref_lfsr[21:0], ref_lfsr[22] ^ ref_lfsr[17]};
    if (!ref_primed) ref_e1 = ref_seed;
    ref_primed = 1'b1;

    sum = ref_e1 + x_value;
    y1 = sum >> WIDTH;
    ref_e1 = sum & (M - 1);

    sum = ref_e1 + ref_e2 + dither;
    y2 = sum >> WIDTH;
    ref_e2 = sum & (M - 1);

    std_sum = ref_e2 + std_e3;
    std_y3 = std_sum >> WIDTH;
    std_e3 = std_sum & (M - 1);

    sum = ref_e2 + ref_e3 + ref_e3_delayed;
    y3 = sum >> WIDTH;
    ref_e3_delayed = ref_e3;
    ref_e3 = sum & (M - 1);

    ref_y = y1 + (y2 - ref_y2_last) + (y3 - 2 * ref_y3_last + ref_y3_before);
    std_y = y1 + (y2 - ref_y2_last) + (std_y3 - 2 * std_y3_last + std_y3_before);
    ref_y3 = y3;
    ref_y2_last = y2;
    ref_y3_before = ref_y3_last;
    ref_y3_last = y3;
    std_y3_before = std_y3_last;
    std_y3_last = std_y3;
  endtask

  // DIVIDER COUNT OF P AND EXT
  function automatic int divider_count(input logic [3:0] p_value, input logic [1:0] ext_value);
    case (ext_value)
      2'b00:   return 16 + int'(p_value);
      2'b01:   return p_value[3] ? -1 : 8 + int'(p_value[2:0]);
      2'b11:   return p_value[3:2] != 2'b00 ? -1 : 4 + int'(p_value[1:0]);
      default: return -1;
    endcase
  endfunction

  // CASE RUNNER
  int failures = 0;
  int total_samples = 0;
  int overall_low = 99;
  int overall_high = -99;

  task automatic fail(input string message);
    failures++;
    if (failures <= 10) $display("FAIL: %s", message);
  endtask

  task automatic run_case(input string name, input int nint_value, input longint x_value, input bit seed_value,
                          input bit dither_value, input int samples, input bit sweep);
    longint word, word_last, top, offset, sum_ratio, sum_word, error, identity, phase, y_last;
    int     expected, y_observed, y_low, y_high, count;
    int     carries_of_two, standard_differs, mismatches;
    logic [4:0] nint_now;
    real    mean_ratio, mean_word;

    // reset with the case's inputs held
    rst_n = 1'b0;
    @(negedge clk);
    nint = nint_value[4:0];
    x = x_value[19:0];
    seed = seed_value;
    dither_en = dither_value;
    reference_reset(seed_value);
    @(negedge clk);
    rst_n = 1'b1;

    top = longint'(nint_value) * M + x_value;
    word_last = 16 * M;
    y_last = 0;
    sum_ratio = 0;
    sum_word = 0;
    y_low = 99;
    y_high = -99;
    carries_of_two = 0;
    standard_differs = 0;
    mismatches = 0;

    for (int k = 0; k <= samples; k++) begin
      // input word of this cycle
      if (sweep) begin
        phase = longint'(k) % (2 * SPREAD_HALF);
        offset = phase < SPREAD_HALF ? SPREAD_DEPTH * phase / SPREAD_HALF
                                     : SPREAD_DEPTH * (2 * SPREAD_HALF - phase) / SPREAD_HALF;
        word = top - offset;
      end else begin
        word = top;
      end
      nint_now = 5'(word >> WIDTH);
      nint = nint_now;
      x = word[19:0];

      // edge k launches the ratio of word k-1; reset stands for a word of 16 before the first
      @(posedge clk);
      #1;
      expected = int'((word_last >> WIDTH) + y_last);
      if (int'(ratio) != expected) begin
        mismatches++;
        if (mismatches <= 3)
          fail($sformatf("%s: sample %0d ratio %0d, reference %0d", name, k, ratio, expected));
      end
      // Icarus 13 reads $isunknown of a concatenation as true, so the reduction XOR stands in.
      if ((^{p, ext, ratio}) === 1'bx)
        fail($sformatf("%s: sample %0d unknown output P %b EXT %b ratio %b", name, k, p, ext, ratio));
      count = divider_count(p, ext);
      if (count != int'(ratio))
        fail($sformatf("%s: sample %0d P %b EXT %b count %0d for ratio %0d", name, k, p, ext, count, ratio));

      if (k > 0) begin
        // summed ratio of words 0 to k-1 against the exact telescoped error of the recursion
        y_observed = int'(ratio) - int'(word_last >> WIDTH);
        if (y_observed < y_low) y_low = y_observed;
        if (y_observed > y_high) y_high = y_observed;
        sum_ratio += longint'(ratio);
        sum_word += word_last;
        identity = ref_seed - ref_e1 + M * (ref_y2_last + ref_y3_last - ref_y3_before);
        if (M * sum_ratio - sum_word != identity)
          fail($sformatf("%s: sample %0d summed ratio off the recursion by %0d LSB", name, k,
                         M * sum_ratio - sum_word - identity));
      end

      // reference output for the next edge
      reference_step(word & (M - 1), dither_value);
      if (ref_y3 == 2) carries_of_two++;
      if (std_y != ref_y) standard_differs++;
      y_last = ref_y;
      word_last = word;

      @(negedge clk);
    end

    // mean ratio against Nint + X/M over the same words
    error = M * sum_ratio - sum_word;
    mean_ratio = real'(sum_ratio) / real'(samples);
    mean_word = real'(sum_word) / real'(M) / real'(samples);
    if (error > MEAN_BOUND || error < -MEAN_BOUND)
      fail($sformatf("%s: summed ratio off by %.3f counts, bound 3", name, real'(error) / real'(M)));
    if (y_low < Y_LOW || y_high > Y_HIGH)
      fail($sformatf("%s: y from %0d to %0d outside %0d to %0d", name, y_low, y_high, Y_LOW, Y_HIGH));
    if (standard_differs == 0)
      fail($sformatf("%s: the standard MASH gives the same output, so the check has no teeth", name));

    $display("%-24s %0d samples  y %0d to %0d  mean ratio %.9f, Nint + X/M %.9f, error %.3f counts  y3 = 2: %0d  standard differs: %0d",
             name, samples, y_low, y_high, mean_ratio, mean_word, real'(error) / real'(M),
             carries_of_two, standard_differs);
    total_samples += samples;
    if (y_low < overall_low) overall_low = y_low;
    if (y_high > overall_high) overall_high = y_high;
  endtask

  // RATIO MAP SWEEP
  // Every Nint and y, including the clamped ends, against the divider's decode.
  task automatic check_ratio_map();
    int expected;
    map_rst_n = 1'b0;
    @(negedge clk);
    if (map_ratio !== 5'd16 || map_p !== 4'd0 || map_ext !== 2'b00)
      fail("ratio map: reset value is not a ratio of 16");
    map_rst_n = 1'b1;
    for (int n = 0; n < 32; n++) begin
      for (int value = -8; value < 8; value++) begin
        map_nint = n[4:0];
        map_y = value[3:0];
        @(posedge clk);
        #1;
        expected = n + value;
        if (expected < 4) expected = 4;
        if (expected > 31) expected = 31;
        if (int'(map_ratio) != expected || divider_count(map_p, map_ext) != expected)
          fail($sformatf("ratio map: Nint %0d y %0d gives ratio %0d count %0d, expected %0d", n, value,
                         map_ratio, divider_count(map_p, map_ext), expected));
        @(negedge clk);
      end
    end
  endtask

  // HOLD
  // Held, the ratio is Nint; released, the modulator starts over as it does out of reset.
  task automatic check_hold();
    int expected, mismatches;
    rst_n = 1'b0;
    @(negedge clk);
    nint = 5'd13;
    x = 20'(M / 4 + 1);
    seed = 1'b1;
    dither_en = 1'b1;
    hold = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (100) @(negedge clk);
    hold = 1'b1;
    // one edge clears the MASH, the next launches Nint
    repeat (2) @(negedge clk);
    for (int k = 0; k < 200; k++) begin
      @(posedge clk);
      #1;
      if (ratio !== 5'd13) fail($sformatf("hold: sample %0d ratio %0d, Nint 13", k, ratio));
      @(negedge clk);
    end
    hold = 1'b0;
    reference_reset(1'b1);
    ref_y = 0;
    mismatches = 0;
    for (int k = 0; k < 2000; k++) begin
      @(posedge clk);
      #1;
      expected = 13 + int'(ref_y);
      if (int'(ratio) != expected) begin
        mismatches++;
        if (mismatches <= 3) fail($sformatf("hold released: sample %0d ratio %0d, reference %0d", k, ratio, expected));
      end
      reference_step(M / 4 + 1, 1'b1);
      @(negedge clk);
    end
    $display("hold                     200 samples held at Nint, 2000 after release against the reference from reset");
  endtask

  // SEQUENCE
  initial begin
    int samples;
    if (!$value$plusargs("samples=%d", samples)) samples = 1000000;

    check_ratio_map();
    check_hold();

    run_case("X = 1", 16, 1, 1'b1, 1'b1, samples, 1'b0);
    run_case("X = M/4 + 1", 16, M / 4 + 1, 1'b1, 1'b1, samples, 1'b0);
    run_case("X = M/2", 16, M / 2, 1'b1, 1'b1, samples, 1'b0);
    run_case("X = M/2, no dither", 16, M / 2, 1'b1, 1'b0, samples / 10, 1'b0);
    run_case("X = M/4 + 1, Nint = 12", 12, M / 4 + 1, 1'b1, 1'b1, samples / 10, 1'b0);
    run_case("X = M/2, Nint = 19", 19, M / 2, 1'b1, 1'b1, samples / 10, 1'b0);
    run_case("spread across 16", 16, SPREAD_DEPTH / 2, 1'b1, 1'b1, samples, 1'b1);

    $display("y over all cases: %0d to %0d (bound %0d to %0d), %0d samples", overall_low, overall_high,
             Y_LOW, Y_HIGH, total_samples);
    if (failures == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL (%0d failures)", failures);
    $finish;
  end

endmodule
