// Division ratio Nint + y mapped to the divider's P and EXT controls, registered on DIVCLK.

module mamvo_ratio_map (
  input  logic              clk,    // DIVCLK
  input  logic              rst_n,
  input  logic [4:0]        nint,
  input  logic signed [3:0] y,
  output logic [3:0]        p,
  output logic [1:0]        ext,
  output logic [4:0]        ratio
);

  // RATIO
  // Nint of 12 to 19 keeps the sum within 7 to 25. An Nint outside that range is clamped to the
  // divider's 4 to 31 so that the chain never sees a code it cannot count.
  logic signed [6:0] sum;
  logic [4:0]        clamped;
  assign sum = $signed({2'b00, nint}) + $signed({{3{y[3]}}, y});

  assign clamped = (sum < 7'sd4) ? 5'd4 : (sum > 7'sd31) ? 5'd31 : sum[4:0];

  // DIVIDER CODE
  // EXT = 00 counts 16 + P, 01 counts 8 + P[2:0], 11 counts 4 + P[1:0].
  logic [3:0] p_next;
  logic [1:0] ext_next;

  assign ext_next = clamped[4] ? 2'b00 : clamped[3] ? 2'b01 : 2'b11;
  assign p_next   = clamped[4] ? clamped[3:0] : clamped[3] ? {1'b0, clamped[2:0]} : {2'b00, clamped[1:0]};

  // REGISTERS
  // Reset holds a ratio of 16 (EXT = 00, P = 0), which the divider counts while the modulator waits.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p     <= 4'd0;
      ext   <= 2'b00;
      ratio <= 5'd16;
    end else begin
      p     <= p_next;
      ext   <= ext_next;
      ratio <= clamped;
    end
  end

endmodule
