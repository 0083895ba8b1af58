// Reset test of mamvo_ctrl: every output known after reset with every input driven.

`timescale 1ns/1ps

module mamvo_ctrl_reset_tb;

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

  // CLOCKS
  // REF at 250 MHz and DIVCLK a little slower, so that their edges drift past each other.
  always #2.0 ref_clk = ~ref_clk;
  always #2.3 div_clk = ~div_clk;

  // OUTPUT CHECK
  localparam int BITS = 32 + 1 + 6 + 6 + 1 + 1 + 2 + 1 + 4 + 2 + 1 + 1 + 1;

  logic [BITS-1:0] outputs, unknown;
  assign outputs = {prdata, pready, band, icp, cpen, force_vctrl, fsel, en, p, ext, locked, lol, error};

  // Each bit is tested alone: Icarus 13 reads $isunknown of a concatenation as true.
  task automatic sample();
    for (int index = 0; index < BITS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
  endtask

  // SEQUENCE
  int count;

  initial begin
    unknown = '0;
    // The reset is asynchronous, so it must fall to act; the clocks run through it.
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (16) begin
      @(negedge ref_clk);
      sample();
      @(negedge div_clk);
      sample();
    end
    count = 0;
    for (int index = 0; index < BITS; index++)
      if (unknown[index]) begin
        count++;
        $display("unknown or high-impedance: bit %0d of the outputs, error at bit 0", index);
      end
    $display("reset_unknown = %0d", count);
    if (count == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL (%0d output bits unknown after reset)", count);
    $finish;
  end

endmodule
