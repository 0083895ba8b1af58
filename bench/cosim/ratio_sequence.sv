// Ratio sequence of the control logic after reset, written for the loop's behavioural settling run.

`timescale 1ps/1ps

module ratio_sequence #(
  parameter int    NINT       = 16,
  parameter int    X          = 0,
  parameter int    SEED       = 1,
  parameter int    DITHER     = 1,
  parameter int    BAND       = 32,
  parameter int    ICP        = 28,
  parameter int    COUNT      = 256,
  parameter string RATIO_FILE = "sequence.txt"
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  p;
  logic [1:0]  ext;
  logic [31:0] prdata;
  logic        pready;
  logic [5:0]  band, icp;
  logic        cpen, force_vctrl, en, locked, lol, error;
  logic [1:0]  fsel;

  // CONTROL LOGIC
  // Set up as in the d_cosim harness: reset values, calibration bypassed, one clock for REF and DIVCLK.
  mamvo_ctrl #(
    .RESET_CTRL     ({1'b0, SEED != 0, DITHER != 0, 1'b0, 1'b0}),
    .RESET_NINT     (5'(NINT)),
    .RESET_FRAC     (20'(X)),
    .RESET_OVERRIDE ({3'b111, 6'(ICP), 6'(BAND)})
  ) control (
    .ref_clk     (clk),
    .div_clk     (clk),
    .rst_n       (rst_n),
    .psel        (1'b0),
    .penable     (1'b0),
    .pwrite      (1'b0),
    .paddr       (6'd0),
    .pwdata      (32'd0),
    .prdata      (prdata),
    .pready      (pready),
    .band        (band),
    .icp         (icp),
    .cpen        (cpen),
    .force_vctrl (force_vctrl),
    .fsel        (fsel),
    .en          (en),
    .p           (p),
    .ext         (ext),
    .locked      (locked),
    .lol         (lol),
    .error       (error)
  );

  // SEQUENCE
  // Line 0 is the ratio held in reset; line k the ratio launched by the k-th clock edge after reset.
  // The first two edges release the synchronised reset and launch 16 again.
  int log_file;

  initial begin
    log_file = $fopen(RATIO_FILE, "w");
    if (log_file == 0) $fatal(1, "cannot open %s", RATIO_FILE);
    // The reset is asynchronous, so it must fall to act.
    #1 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    $fdisplay(log_file, "%0d", control.ratio);
    repeat (COUNT) begin
      #1000 clk = 1'b1;
      #1 $fdisplay(log_file, "%0d", control.ratio);
      #999 clk = 1'b0;
    end
    $fclose(log_file);
    $finish;
  end

endmodule
