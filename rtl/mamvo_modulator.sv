// Modified MASH 1-1-1 and ratio map, giving the divider one ratio per DIVCLK cycle.

module mamvo_modulator (
  input  logic        clk,        // DIVCLK
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [19:0] x,
  input  logic        dither_en,
  input  logic        seed,       // s1[0]
  input  logic        hold,       // integer mode, ratio Nint
  output logic [3:0]  p,
  output logic [1:0]  ext,
  output logic [4:0]  ratio
);

  logic signed [3:0] y;
  logic [4:0]        nint_aligned;

  // NINT ALIGNMENT
  // Nint waits one cycle, as X does in the MASH register, so that a spread word crossing the integer
  // never pairs the new Nint with the old fraction (a count lost or gained at every crossing).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      nint_aligned <= 5'd16;
    else
      nint_aligned <= nint;
  end

  mamvo_mash #(.WIDTH(20)) mash (
    .clk       (clk),
    .rst_n     (rst_n),
    .x         (x),
    .dither_en (dither_en),
    .seed      (seed),
    .hold      (hold),
    .y         (y)
  );

  mamvo_ratio_map ratio_map (
    .clk   (clk),
    .rst_n (rst_n),
    .nint  (nint_aligned),
    .y     (y),
    .p     (p),
    .ext   (ext),
    .ratio (ratio)
  );

endmodule
