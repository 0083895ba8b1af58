// Ratio sequence of the modulator after reset, written for the loop's behavioural settling run.

`timescale 1ps/1ps

module ratio_sequence #(
  parameter int    NINT       = 16,
  parameter int    X          = 0,
  parameter int    SEED       = 1,
  parameter int    DITHER     = 1,
  parameter int    COUNT      = 256,
  parameter string RATIO_FILE = "sequence.txt"
);

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] p;
  logic [1:0] ext;
  logic [4:0] ratio;

  mamvo_modulator modulator (
    .clk       (clk),
    .rst_n     (rst_n),
    .nint      (5'(NINT)),
    .x         (20'(X)),
    .dither_en (DITHER != 0),
    .seed      (SEED != 0),
    .p         (p),
    .ext       (ext),
    .ratio     (ratio)
  );

  // SEQUENCE
  // Line 0 is the ratio held in reset; line k the ratio launched by the k-th clock edge after reset.
  int log_file;

  initial begin
    log_file = $fopen(RATIO_FILE, "w");
    if (log_file == 0) $fatal(1, "cannot open %s", RATIO_FILE);
    // The reset is asynchronous, so it must fall to act.
    #1 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    $fdisplay(log_file, "%0d", ratio);
    repeat (COUNT) begin
      #1000 clk = 1'b1;
      #1 $fdisplay(log_file, "%0d", ratio);
      #999 clk = 1'b0;
    end
    $fclose(log_file);
    $finish;
  end

endmodule
