// Control logic harness for ngspice d_cosim, clocked by DIVCLK, that logs each launched ratio.

`timescale 1ps/1fs

module mash_cosim #(
  parameter int    NINT       = 16,
  parameter int    X          = 0,
  parameter int    SEED       = 1,
  parameter int    DITHER     = 1,
  parameter int    BAND       = 32,
  parameter int    ICP        = 28,
  parameter int    SPREAD     = 0,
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

  // CLOCK AND RESET
  // Without spreading the logic runs on DIVCLK and the run's reset from the start. With spreading it
  // first runs on a clock of its own (below) and takes DIVCLK over once the profile has started.
  logic running = SPREAD == 0;
  logic start_clk = 1'b0, start_rst_n = 1'b1;
  logic logic_clk, logic_rst_n;

  assign logic_clk   = running ? divclk : start_clk;
  assign logic_rst_n = SPREAD != 0 ? start_rst_n : rst_n;

  // The code stays at the reset ratio (16) while the logic runs on its own clock.
  assign code = running ? {ext, p} : 6'b0;

  // CONTROL LOGIC
  // Nint, X, s1[0], dither and the band and pump overrides are the registers' reset values, with
  // calibration bypassed. Without spreading, start is low, so the modulator runs from the first
  // DIVCLK edge out of reset. REF runs from DIVCLK so that the register side leaves reset too; no
  // APB access is made.
  mamvo_ctrl #(
    .RESET_CTRL     ({1'b0, SEED != 0, DITHER != 0, SPREAD != 0, SPREAD != 0}),
    .RESET_NINT     (5'(NINT)),
    .RESET_FRAC     (20'(X)),
    .RESET_OVERRIDE ({3'b111, 6'(ICP), 6'(BAND)})
  ) control (
    .ref_clk     (logic_clk),
    .div_clk     (logic_clk),
    .rst_n       (logic_rst_n),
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

  // START OF SPREADING
  // The sequencer starts the spread profile only once the lock detector has declared lock, about
  // 1,300 cycles after reset (bias wait, bypassed calibration, 16 lock windows), and the profile's
  // step must be divided before that. No run on transistors is that long, so the logic goes through
  // this start on its own 2 fs clock, with REF and DIVCLK the same edges, within the first few ps of
  // the run and well inside the run's reset. It takes DIVCLK over at a low level, so no edge is
  // added, and the profile then moves the word from the first DIVCLK edge on.
  localparam int START_BOUND = 4000;
  logic spreading;
  int   start_cycles = 0;

  assign spreading = control.ssc.enable && control.ssc.ready;

  initial begin
    if (SPREAD != 0) begin
      #0.001 start_rst_n = 1'b0;
      #0.001 start_rst_n = 1'b1;
      while (!spreading && start_cycles < START_BOUND) begin
        #0.001 start_clk = 1'b1;
        #0.001 start_clk = 1'b0;
        start_cycles++;
      end
      if (!spreading) $fatal(1, "spreading has not started within %0d cycles of reset", START_BOUND);
      wait (!divclk);
      running = 1'b1;
    end
  end

  // RATIO LOG
  // One line per DIVCLK edge out of reset: time in ps, the ratio launched, P and EXT as driven, and
  // the word that the spread profile hands the modulator (Nint times 2^20 plus X).
  int          log_file;
  logic [3:0]  p_driven;
  logic [1:0]  ext_driven;
  logic [24:0] word;

  assign {ext_driven, p_driven} = code;
  assign word = {control.spread_nint, control.spread_frac};

  initial begin
    log_file = $fopen(RATIO_FILE, "w");
    if (log_file == 0) $fatal(1, "cannot open %s", RATIO_FILE);
  end

  always @(posedge divclk) begin
    if (rst_n) begin
      $fstrobe(log_file, "%0d %0d %0d %0d %0d", $time, control.ratio, p_driven, ext_driven, word);
      $fflush(log_file);
    end
  end

endmodule
