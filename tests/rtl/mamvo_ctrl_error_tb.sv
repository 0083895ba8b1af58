// Error-state test of mamvo_ctrl in four states: a calibration around a behavioural ring that fails.

`timescale 1ns/1ps

module mamvo_ctrl_error_tb;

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

  // RING
  // Period of band b at a tap: (1/fastest + b (1/slowest - 1/fastest) / 63) / factor of the tap, with VCTRL
  // forced to the tap that FSEL selects. The pump never comes on in a calibration that fails, so VCTRL
  // stays forced. EN low stops the ring, and so does an unknown band, tap or ratio.
  real fastest = 6.1e9, slowest = 2.5e9, low_factor = 0.95, high_factor = 1.05;
  int  nint = 16, frac = 0, limit = 20000;

  function automatic real vco_period_ns();
    real factor;
    factor = fsel === 2'b01 ? low_factor : fsel === 2'b10 ? high_factor : 1.0;
    return (1.0 / fastest + band * (1.0 / slowest - 1.0 / fastest) / 63.0) / factor * 1e9;
  endfunction

  // EXT = 00 counts 16 + P, 01 counts 8 + P[2:0], 11 counts 4 + P[1:0]
  function automatic int ratio();
    case (ext)
      2'b00:   return 16 + p;
      2'b01:   return 8 + p[2:0];
      2'b11:   return 4 + p[1:0];
      default: return 0;
    endcase
  endfunction

  initial begin
    forever begin
      if (en !== 1'b1 || $isunknown(band) || $isunknown(fsel) || $isunknown({p, ext}) || ratio() == 0) begin
        @(posedge ref_clk);
      end else begin
        div_clk = 1'b1;
        #(ratio() * vco_period_ns() / 2);
        div_clk = 1'b0;
        #(ratio() * vco_period_ns() / 2);
      end
    end
  end

  // CLOCKS
  always #2.0 ref_clk = ~ref_clk;

  // APB
  task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
    @(posedge ref_clk);
    #0.5 {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, address, data};
    @(posedge ref_clk);
    #0.5 penable = 1'b1;
    @(posedge ref_clk);
    #0.5 {psel, penable, pwrite} = 3'b000;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
    @(posedge ref_clk);
    #0.5 {psel, penable, pwrite, paddr} = {1'b1, 1'b0, 1'b0, address};
    @(posedge ref_clk);
    #0.5 penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    #0.5 {psel, penable} = 2'b00;
  endtask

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
  int          cycles, count;
  logic [31:0] status;

  initial begin
    void'($value$plusargs("fastest=%f", fastest));
    void'($value$plusargs("slowest=%f", slowest));
    void'($value$plusargs("low=%f", low_factor));
    void'($value$plusargs("high=%f", high_factor));
    void'($value$plusargs("nint=%d", nint));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("limit=%d", limit));
    unknown = '0;
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    apb_write(6'h04, nint);
    apb_write(6'h08, frac);
    apb_write(6'h00, 32'h0000_000D);   // start, dither, s1[0]
    cycles = 0;
    while (error !== 1'b1 && cycles < limit) begin
      @(negedge ref_clk);
      cycles++;
    end
    // the error state held for 16 cycles, every output sampled on both clocks' falling edges
    repeat (16) begin
      @(negedge ref_clk);
      sample();
    end
    apb_read(6'h18, status);
    sample();
    count = 0;
    for (int index = 0; index < BITS; index++)
      if (unknown[index]) begin
        count++;
        $display("unknown or high-impedance: bit %0d of the outputs, error at bit 0", index);
      end
    $display("error_cycles = %0d", error === 1'b1 ? cycles : -1);
    $display("status = %0d", status);
    $display("error_unknown = %0d", count);
    $display("BENCH DONE");
    $finish;
  end

endmodule
