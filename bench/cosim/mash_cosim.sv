// Modulator harness for ngspice d_cosim, clocked by DIVCLK, that logs each launched ratio.

`timescale 1ps/1ps

module mash_cosim #(
  parameter int    NINT       = 16,
  parameter int    X          = 0,
  parameter int    SEED       = 1,
  parameter int    DITHER     = 1,
  parameter string RATIO_FILE = "ratio.txt"
) (
  input  logic [1:0] controls,  // DIVCLK, RST_N
  output logic [5:0] code       // EXT1, EXT0, P3, P2, P1, P0
);

  // d_cosim maps the first node of a vector to its most significant bit.
  logic       divclk, rst_n;
  logic [3:0] p;
  logic [1:0] ext;
  logic [4:0] ratio;

  assign {divclk, rst_n} = controls;
  assign code = {ext, p};

  mamvo_modulator modulator (
    .clk       (divclk),
    .rst_n     (rst_n),
    .nint      (5'(NINT)),
    .x         (20'(X)),
    .dither_en (DITHER != 0),
    .seed      (SEED != 0),
    .p         (p),
    .ext       (ext),
    .ratio     (ratio)
  );

  // RATIO LOG
  // One line per DIVCLK edge out of reset: time in ps, the ratio launched, P and EXT.
  int log_file;

  initial begin
    log_file = $fopen(RATIO_FILE, "w");
    if (log_file == 0) $fatal(1, "cannot open %s", RATIO_FILE);
  end

  always @(posedge divclk) begin
    if (rst_n) begin
      $fstrobe(log_file, "%0d %0d %0d %0d", $time, ratio, p, ext);
      $fflush(log_file);
    end
  end

endmodule
