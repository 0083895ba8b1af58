// Control logic of the PLL with registers, calibration sequencer, lock detector, modulator and spread.

module mamvo_ctrl #(
  parameter logic [4:0]  RESET_CTRL     = 5'b01100,  // dither on, s1[0] = 1
  parameter logic [4:0]  RESET_NINT     = 5'd16,
  parameter logic [19:0] RESET_FRAC     = 20'd0,
  parameter logic [14:0] RESET_OVERRIDE = {3'b000, 6'd28, 6'd32}
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  // ANALOG CONTROLS
  output logic [5:0]  band,
  output logic [5:0]  icp,
  output logic        cpen,
  output logic        force_vctrl,
  output logic [1:0]  fsel,
  output logic        en,
  // DIVIDER
  output logic [3:0]  p,
  output logic [1:0]  ext,
  // STATUS
  output logic        locked,
  output logic        lol,
  output logic        error
);

  // RESETS
  logic ref_rst_n, div_rst_n;

  mamvo_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  mamvo_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));

  // REGISTERS
  logic        start, spread_enable, dither_enable, seed, hold, status_clear;
  logic [4:0]  nint;
  logic [19:0] frac, spread_depth;
  logic [11:0] spread_half;
  logic [5:0]  override_band, override_icp, trim_icp0;
  logic        band_override, icp_override, bypass;
  logic [15:0] trim_d0;
  logic [22:0] status;
  logic [15:0] count_mid, count_low, count_high;

  mamvo_regs #(
    .RESET_CTRL     (RESET_CTRL),
    .RESET_NINT     (RESET_NINT),
    .RESET_FRAC     (RESET_FRAC),
    .RESET_OVERRIDE (RESET_OVERRIDE)
  ) regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .start         (start),
    .spread_enable (spread_enable),
    .dither_enable (dither_enable),
    .seed          (seed),
    .hold          (hold),
    .status_clear  (status_clear),
    .nint          (nint),
    .frac          (frac),
    .spread_depth  (spread_depth),
    .spread_half   (spread_half),
    .override_band (override_band),
    .override_icp  (override_icp),
    .band_override (band_override),
    .icp_override  (icp_override),
    .bypass        (bypass),
    .trim_d0       (trim_d0),
    .trim_icp0     (trim_icp0),
    .status        (status),
    .count_mid     (count_mid),
    .count_low     (count_low),
    .count_high    (count_high)
  );

  // TARGET
  // round(64 N) with N = Nint + X / 2^20
  logic [24:0] word;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [25:0] word_rounded;         // low bits rounded away
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] target;
  assign word         = {nint, frac};
  assign word_rounded = {1'b0, word} + 26'd8192;
  assign target       = {4'b0, word_rounded[25:14]};

  // SEQUENCER
  logic       seq_en, seq_cpen, seq_force, count_hold, band_enable, trim_enable, lock_enable, spread_on;
  logic       calibrating;
  logic [3:0] state, error_code;
  logic       band_done, trim_done, trim_range_error, trim_saturated;
  logic       count_timeout, window_done, lost;

  mamvo_seq seq (
    .clk              (ref_clk),
    .rst_n            (ref_rst_n),
    .start            (start),
    .bypass           (bypass),
    .status_clear     (status_clear),
    .band_done        (band_done),
    .trim_done        (trim_done),
    .trim_range_error (trim_range_error),
    .trim_saturated   (trim_saturated),
    .icp_override     (icp_override),
    .count_timeout    (count_timeout),
    .locked           (locked),
    .window_done      (window_done),
    .en               (seq_en),
    .cpen             (seq_cpen),
    .force_vctrl      (seq_force),
    .count_hold       (count_hold),
    .band_enable      (band_enable),
    .trim_enable      (trim_enable),
    .lock_enable      (lock_enable),
    .spread_on        (spread_on),
    .calibrating      (calibrating),
    .state            (state),
    .error_code       (error_code),
    .error            (error)
  );

  // CALIBRATION COUNTS
  logic        band_count_start, trim_count_start, count_done;
  logic [15:0] count;

  mamvo_count count_unit (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .enable    (band_enable || trim_enable),
    .start     (band_count_start || trim_count_start),
    .done      (count_done),
    .timeout   (count_timeout),
    .count     (count),
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n)
  );

  logic [5:0] band_searched, icp_trimmed;
  logic [1:0] trim_fsel;

  mamvo_bandcal bandcal (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (band_enable),
    .skip        (band_override),
    .target      (target),
    .count_start (band_count_start),
    .count_done  (count_done),
    .count       (count),
    .band        (band_searched),
    .count_kept  (count_mid),
    .done        (band_done)
  );

  mamvo_bwtrim bwtrim (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (trim_enable),
    .target      (target),
    .word        (word),
    .d0          (trim_d0),
    .icp0        (trim_icp0),
    .fsel        (trim_fsel),
    .count_start (trim_count_start),
    .count_done  (count_done),
    .count       (count),
    .count_low   (count_low),
    .count_high  (count_high),
    .icp         (icp_trimmed),
    .done        (trim_done),
    .range_error (trim_range_error),
    .saturated   (trim_saturated)
  );

  // LOCK DETECTOR
  mamvo_lockdet lockdet (
    .ref_clk     (ref_clk),
    .ref_rst_n   (ref_rst_n),
    .enable      (lock_enable),
    .locked      (locked),
    .lost        (lost),
    .window_done (window_done),
    .div_clk     (div_clk),
    .div_rst_n   (div_rst_n)
  );

  // ANALOG CONTROLS AND FLAGS
  // Registered, so that no decode glitch reaches the ring, pump or filter.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band        <= RESET_OVERRIDE[5:0];
      icp         <= RESET_OVERRIDE[11:6];
      cpen        <= 1'b0;
      force_vctrl <= 1'b1;
      fsel        <= 2'b00;
      en          <= 1'b0;
      lol         <= 1'b0;
    end else begin
      band        <= band_override ? override_band : band_searched;
      icp         <= icp_override ? override_icp : icp_trimmed;
      cpen        <= seq_cpen;
      force_vctrl <= seq_force;
      fsel        <= trim_fsel;
      en          <= seq_en;
      if (lost)
        lol <= 1'b1;
      else if (calibrating || status_clear)
        lol <= 1'b0;
    end
  end

  assign status = {error, lol, locked, icp, band, error_code, state};

  // WORDS TO DIVCLK
  // Nint, X, dither, s1[0], hold, spread enable, depth and half period. The counts hold the modulator
  // at N = 16.
  localparam int WORDS = 5 + 20 + 1 + 1 + 1 + 1 + 20 + 12;

  logic [WORDS-1:0] words_ref, words_div;
  logic [4:0]       div_nint;
  logic [19:0]      div_frac, div_depth;
  logic             div_dither, div_seed, div_hold, div_spread;
  logic [11:0]      div_half;

  assign words_ref = {count_hold ? 5'd16 : nint, count_hold ? 20'd0 : frac, dither_enable, seed,
                      count_hold || hold, spread_on && spread_enable, spread_depth, spread_half};

  mamvo_cross #(
    .WIDTH (WORDS),
    .RESET ({RESET_NINT, RESET_FRAC, RESET_CTRL[2], RESET_CTRL[3], RESET_CTRL[4], 1'b0, 20'd83886, 12'd1000})
  ) cross_words (
    .source_clk   (ref_clk),
    .source_rst_n (ref_rst_n),
    .source_data  (words_ref),
    .target_clk   (div_clk),
    .target_rst_n (div_rst_n),
    .target_data  (words_div)
  );

  assign {div_nint, div_frac, div_dither, div_seed, div_hold, div_spread, div_depth, div_half} = words_div;

  // SPREAD AND MODULATOR
  logic [4:0]  spread_nint;
  logic [19:0] spread_frac;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]  ratio;                // read by the co-simulation harnesses
  /* verilator lint_on UNUSEDSIGNAL */

  mamvo_ssc ssc (
    .clk          (div_clk),
    .rst_n        (div_rst_n),
    .enable       (div_spread),
    .nint         (div_nint),
    .x            (div_frac),
    .depth        (div_depth),
    .half_quarter (div_half),
    .nint_spread  (spread_nint),
    .x_spread     (spread_frac)
  );

  mamvo_modulator modulator (
    .clk       (div_clk),
    .rst_n     (div_rst_n),
    .nint      (spread_nint),
    .x         (spread_frac),
    .dither_en (div_dither),
    .seed      (div_seed),
    .hold      (div_hold),
    .p         (p),
    .ext       (ext),
    .ratio     (ratio)
  );

endmodule
