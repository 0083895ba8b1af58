// APB register block on REF with the controls, words, overrides, trim constants and status.

module mamvo_regs #(
  parameter logic [4:0]  RESET_CTRL     = 5'b01100,  // dither on, s1[0] = 1
  parameter logic [4:0]  RESET_NINT     = 5'd16,
  parameter logic [19:0] RESET_FRAC     = 20'd0,
  parameter logic [14:0] RESET_OVERRIDE = {3'b000, 6'd28, 6'd32}
) (
  input  logic        clk,              // REF
  input  logic        rst_n,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [5:0]  paddr,            // word aligned, bits 1:0 unused
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  // CONTROLS
  output logic        start,
  output logic        spread_enable,
  output logic        dither_enable,
  output logic        seed,
  output logic        hold,
  output logic        status_clear,     // one cycle
  output logic [4:0]  nint,
  output logic [19:0] frac,
  output logic [19:0] spread_depth,
  output logic [11:0] spread_half,      // half period in DIVCLK cycles / 4
  output logic [5:0]  override_band,
  output logic [5:0]  override_icp,
  output logic        band_override,
  output logic        icp_override,
  output logic        bypass,
  output logic [15:0] trim_d0,
  output logic [5:0]  trim_icp0,
  // STATUS
  input  logic [22:0] status,
  input  logic [15:0] count_mid,
  input  logic [15:0] count_low,
  input  logic [15:0] count_high
);

  // ADDRESSES
  localparam logic [3:0] CTRL       = 4'h0;
  localparam logic [3:0] NINT       = 4'h1;
  localparam logic [3:0] FRAC       = 4'h2;
  localparam logic [3:0] SPREAD     = 4'h3;
  localparam logic [3:0] OVERRIDE   = 4'h4;
  localparam logic [3:0] TRIM       = 4'h5;
  localparam logic [3:0] STATUS     = 4'h6;
  localparam logic [3:0] COUNT_MID  = 4'h7;
  localparam logic [3:0] COUNT_LOW  = 4'h8;
  localparam logic [3:0] COUNT_HIGH = 4'h9;

  // Byte lanes are not used: every access is a whole aligned word.
  logic [3:0] word;
  assign word   = paddr[5:2];
  assign pready = 1'b1;

  logic write_access, read_setup;
  assign write_access = psel && penable && pwrite;
  assign read_setup   = psel && !penable && !pwrite;

  // READ
  logic [31:0] read_data;

  always_comb begin
    case (word)
      CTRL:       read_data = {27'b0, hold, seed, dither_enable, spread_enable, start};
      NINT:       read_data = {27'b0, nint};
      FRAC:       read_data = {12'b0, frac};
      SPREAD:     read_data = {spread_half, spread_depth};
      OVERRIDE:   read_data = {17'b0, bypass, icp_override, band_override, override_icp, override_band};
      TRIM:       read_data = {10'b0, trim_icp0, trim_d0};
      STATUS:     read_data = {9'b0, status};
      COUNT_MID:  read_data = {16'b0, count_mid};
      COUNT_LOW:  read_data = {16'b0, count_low};
      COUNT_HIGH: read_data = {16'b0, count_high};
      default:    read_data = '0;
    endcase
  end

  // REGISTERS
  // Read data is taken in the setup phase and held, so it is steady through the access phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {hold, seed, dither_enable, spread_enable, start}                     <= RESET_CTRL;
      status_clear                                                          <= 1'b0;
      nint                                                                  <= RESET_NINT;
      frac                                                                  <= RESET_FRAC;
      spread_depth                                                          <= 20'd83886;
      spread_half                                                           <= 12'd1000;
      {bypass, icp_override, band_override, override_icp, override_band}    <= RESET_OVERRIDE;
      trim_d0                                                               <= 16'd97;
      trim_icp0                                                             <= 6'd28;
      prdata                                                                <= '0;
    end else begin
      status_clear <= 1'b0;
      if (read_setup)
        prdata <= read_data;
      if (write_access) begin
        case (word)
          CTRL: begin
            {hold, seed, dither_enable, spread_enable, start} <= pwdata[4:0];
            status_clear                                     <= pwdata[5];
          end
          NINT:     nint <= pwdata[4:0];
          FRAC:     frac <= pwdata[19:0];
          SPREAD:   {spread_half, spread_depth} <= pwdata;
          OVERRIDE: {bypass, icp_override, band_override, override_icp, override_band} <= pwdata[14:0];
          TRIM:     {trim_icp0, trim_d0} <= pwdata[21:0];
          default:  ;
        endcase
      end
    end
  end

endmodule
