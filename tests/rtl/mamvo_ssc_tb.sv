// Self-checking testbench of the spread profile against floor(depth k / half) on each leg.

`timescale 1ns/1ps

module mamvo_ssc_tb;

  localparam longint M = 64'd1 << 20;

  // DEVICE UNDER TEST
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [4:0]  nint = 5'd16;
  logic [19:0] x = '0;
  logic [19:0] depth = '0;
  logic [11:0] half_quarter = '0;
  logic [4:0]  nint_spread;
  logic [19:0] x_spread;

  mamvo_ssc dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .nint         (nint),
    .x            (x),
    .depth        (depth),
    .half_quarter (half_quarter),
    .nint_spread  (nint_spread),
    .x_spread     (x_spread)
  );

  always #5 clk = ~clk;

  // CASE RUNNER
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 10) $display("FAIL: %s", message);
  endtask

  task automatic run_case(input string name, input int nint_value, input longint x_value, input longint depth_value,
                          input int quarter, input int periods);
    longint top, half, offset, expected, word, lowest;
    int     mismatches;
    rst_n = 1'b0;
    enable = 1'b0;
    @(negedge clk);
    nint = nint_value[4:0];
    x = x_value[19:0];
    depth = depth_value[19:0];
    half_quarter = quarter[11:0];
    rst_n = 1'b1;
    // the step is divided while spreading is off
    repeat (50) @(negedge clk);
    top = longint'(nint_value) * M + x_value;
    half = 4 * longint'(quarter);
    word = longint'({nint_spread, x_spread});
    if (word != top) fail($sformatf("%s: word %0d before spreading, %0d wanted", name, word, top));
    enable = 1'b1;
    mismatches = 0;
    lowest = top;
    // the word of cycle k is read before edge k + 1
    for (longint k = 0; k < 2 * half * periods + 3; k++) begin
      offset = k % (2 * half);
      expected = top - (offset < half ? depth_value * offset / half : depth_value * (2 * half - offset) / half);
      word = longint'({nint_spread, x_spread});
      if (word < lowest) lowest = word;
      if (word != expected) begin
        mismatches++;
        if (mismatches <= 3) fail($sformatf("%s: cycle %0d word %0d, %0d wanted", name, k, word, expected));
      end
      @(posedge clk);
      #1;
    end
    if (top - lowest != depth_value) fail($sformatf("%s: depth %0d, %0d wanted", name, top - lowest, depth_value));
    enable = 1'b0;
    @(posedge clk);
    #1;
    if (longint'({nint_spread, x_spread}) != top) fail($sformatf("%s: word not restored when spreading stops", name));
    $display("%-28s %0d periods of %0d cycles, depth %0d LSB, %0d mismatches", name, periods, 2 * half,
             depth_value, mismatches);
  endtask

  // SEQUENCE
  initial begin
    run_case("0.5% at N = 16", 16, 0, 83886, 1000, 2);
    run_case("0.5% across Nint, X = M/4", 16, M / 4, 83886, 1000, 1);
    run_case("largest depth, shortest leg", 19, 12345, M - 1, 1, 20);
    run_case("depth below the half period", 12, 7, 1001, 1000, 1);
    run_case("longest half period", 15, M - 1, 524287, 4095, 1);
    if (failures == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL (%0d failures)", failures);
    $finish;
  end

endmodule
