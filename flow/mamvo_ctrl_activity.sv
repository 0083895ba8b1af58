// Switching activity of the routed mamvo_ctrl in lock, with the modulator and spreading acting, for its power.

`timescale 1ps/1fs

module mamvo_ctrl_activity;

  // The calibration is bypassed, so the sequencer goes from the bias wait to lock and spreading. The dump holds
  // the first 2,000 cycles of spreading, half of the triangle's falling leg, which the gate-level run takes
  // about a minute to simulate.
  localparam int  LOCK_LIMIT = 4000;     // REF cycles from start to lock
  localparam int  SETTLE     = 32;       // REF cycles from lock to the first dumped edge
  localparam int  DUMPED     = 2000;     // REF cycles in the dump
  localparam real REF_PERIOD = 4000.0;   // ps, 250 MHz
  localparam real SKEW       = 100.0;    // ps from REF's rising edge to DIVCLK's in lock
  localparam int  AVERAGED   = 64;       // DIVCLK cycles in the loop's mean ratio

  // DEVICE UNDER TEST
  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic [5:0]  band, icp;
  logic        cpen, force_vctrl, en, locked, lol, error;
  logic [1:0]  fsel, ext;
  logic [3:0]  p;

  mamvo_ctrl dut (.*);

  // REF
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // DIVCLK
  // An ideal loop, not the loop model: each DIVCLK cycle lasts the ratio that P and EXT held at its rising edge
  // times the VCO period, and the VCO period is REF's over the mean ratio of the last 64 cycles, so DIVCLK keeps
  // step with REF while the ratio follows the spread profile.
  int  history[AVERAGED];
  int  total, ratio, divided;
  real vco, edge_time;

  function automatic int counted(logic [3:0] code, logic [1:0] range);
    case (range)
      2'b00:   return 16 + code;
      2'b01:   return 8 + code[2:0];
      2'b11:   return 4 + code[1:0];
      default: $fatal(1, "EXT = %b is no divider range", range);
    endcase
  endfunction

  initial begin
    foreach (history[index]) history[index] = 16;
    total = 16 * AVERAGED;
    divided = 0;
    edge_time = REF_PERIOD / 2 + SKEW;     // REF rises first at 2 ns
    #(edge_time);
    forever begin
      ratio = counted(p, ext);
      total += ratio - history[divided % AVERAGED];
      history[divided % AVERAGED] = ratio;
      divided++;
      vco = REF_PERIOD * AVERAGED / total;
      div_clk = 1'b1;
      #(ratio * vco / 2) div_clk = 1'b0;
      edge_time += ratio * vco;
      #(edge_time - $realtime);
    end
  end

  // APB WRITE
  task automatic write(input logic [5:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    {psel, penable, pwrite, paddr, pwdata} = {3'b101, address, data};
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    {psel, penable, pwrite} = 3'b000;
  endtask

  // SEQUENCE
  string vcd;
  int    ratio_sum, ratio_count, cycles;

  // Ratios of the dumped cycles, whose mean shows the downspread
  always @(posedge div_clk) begin
    if (ratio_count >= 0) begin
      ratio_sum += ratio;
      ratio_count++;
    end
  end

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd= given");
    ratio_count = -1;
    ratio_sum = 0;
    // The reset is asynchronous, so it must fall to act, ahead of DIVCLK's first edge.
    #1 rst_n = 1'b0;
    repeat (8) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (8) @(negedge ref_clk);
    // OVERRIDE: bypass, pump and band overridden, ICP 28, BAND 32
    write(6'h10, {17'b0, 3'b111, 6'd28, 6'd32});
    // CTRL: seed, dither, spread and start; N = 16 and X = 0 from reset
    write(6'h00, 32'b01111);
    cycles = 0;
    while (!locked) begin
      @(negedge ref_clk);
      if (++cycles > LOCK_LIMIT) $fatal(1, "no lock within %0d REF cycles", LOCK_LIMIT);
    end
    repeat (SETTLE) @(negedge ref_clk);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    ratio_count = 0;
    repeat (DUMPED) begin
      @(negedge ref_clk);
      if (!locked || lol || error)
        $fatal(1, "lock lost while dumping: locked %b, lol %b, error %b", locked, lol, error);
    end
    $display("activity: lock after %0d REF cycles, %0d REF and %0d DIVCLK cycles dumped, mean ratio %.4f",
             cycles, DUMPED, ratio_count, real'(ratio_sum) / ratio_count);
    // The offset falls by 0.08 / 4,000 a cycle, so these cycles lose about 41 counts on N = 16 (a mean of
    // 15.980); the modulator's own error adds a few counts at most.
    if (16 * ratio_count - ratio_sum < 20 || 16 * ratio_count - ratio_sum > 60)
      $fatal(1, "the mean ratio shows no spreading");
    $finish;
  end

endmodule
