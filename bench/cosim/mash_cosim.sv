// Control logic harness for ngspice d_cosim, clocked by DIVCLK, that logs each launched ratio.

`timescale 1ps/1ps

module mash_cosim #(
  parameter int    NINT       = 16,
  parameter int    X          = 0,
  parameter int    SEED       = 1,
  parameter int    DITHER     = 1,
  parameter int    BAND       = 32,
  parameter int    ICP        = 28,
  parameter string RATIO_FILE = "ratio.txt"
) (
  input  logic [1:0] controls,  // DIVCLK, RST_N
  output logic [5:0] code       // EXT1, EXT0, P3, P2, P1, P0
);

  // d_cosim maps the first node of a vector to its most significant bit.
  logic        divclk, rst_n;
  logic [3:0]  p;
  logic [1:0]  ext;
  logic [31:0] prdata;
  logic        pready;
  logic [5:0]  band, icp;
  logic        cpen, force_vctrl, en, locked, lol, error;
  logic [1:0]  fsel;

  assign {divclk, rst_n} = controls;
  assign code = {ext, p};

  // CONTROL LOGIC
  // Nint, X, s1[0], dither and the band and pump overrides are the registers' reset values, with
  // calibration bypassed and start low, so the modulator runs from the first DIVCLK edge out of
  // reset. REF runs from DIVCLK so that the register side leaves reset too; no APB access is made.
  mamvo_ctrl #(
    .RESET_CTRL     ({1'b0, SEED != 0, DITHER != 0, 1'b0, 1'b0}),
    .RESET_NINT     (5'(NINT)),
    .RESET_FRAC     (20'(X)),
    .RESET_OVERRIDE ({3'b111, 6'(ICP), 6'(BAND)})
  ) control (
    .ref_clk     (divclk),
    .div_clk     (divclk),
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

  // RATIO LOG
  // One line per DIVCLK edge out of reset: time in ps, the ratio launched, P and EXT.
  int log_file;

  initial begin
    log_file = $fopen(RATIO_FILE, "w");
    if (log_file == 0) $fatal(1, "cannot open %s", RATIO_FILE);
  end

  always @(posedge divclk) begin
    if (rst_n) begin
      $fstrobe(log_file, "%0d %0d %0d %0d", $time, control.ratio, p, ext);
      $fflush(log_file);
    end
  end

endmodule
