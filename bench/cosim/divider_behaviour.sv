// Behavioural divider for ngspice d_cosim that counts VCO edges by the modulator's ratio and logs each ratio.

`timescale 1ps/1ps

module divider_behaviour #(
  parameter int    NINT       = 16,
  parameter int    X          = 0,
  parameter int    SEED       = 1,
  parameter int    DITHER     = 1,
  parameter string RATIO_FILE = "ratio.txt",
  parameter int    FB_DELAY   = 0         // ps from the VCO edge to FB, added to the d_cosim delay
) (
  input  logic [1:0] controls,  // VCO, RST_N
  output logic [0:0] feedback   // FB, the modulator's DIVCLK after FB_DELAY
);

  logic       vco, rst_n;
  logic       divclk;
  logic [3:0] p;
  logic [1:0] ext;
  logic [4:0] ratio;
  logic [4:0] phase;            // VCO edges since the last FB edge

  assign {vco, rst_n} = controls;
  assign #(FB_DELAY) feedback = divclk;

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

  // COUNTER
  // The count that starts at an FB edge uses the ratio launched by that edge, as the 2/3 chain reads
  // P and EXT late in its cycle. FB is high for the first half of each count. Reset holds FB high, so
  // that the first FB edge ends a whole count of 16 rather than rising on the first VCO edge.
  always @(posedge vco or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= 5'd1;
      divclk <= 1'b1;
    end else if (phase >= ratio) begin
      phase  <= 5'd1;
      divclk <= 1'b1;
    end else begin
      phase  <= phase + 5'd1;
      divclk <= (phase + 5'd1) <= (ratio >> 1);
    end
  end

  // RATIO LOG
  // One line per FB edge: time in ps, the ratio launched (the length of the count that starts), P and EXT.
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
