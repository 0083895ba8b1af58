// Modified MASH 1-1-1 whose third stage feeds back its error delayed by one and by two samples.

module mamvo_mash #(
  parameter int WIDTH = 20                  // modulus M = 2^WIDTH
) (
  input  logic                    clk,      // DIVCLK
  input  logic                    rst_n,
  input  logic [WIDTH-1:0]        x,        // fraction X
  input  logic                    dither_en,
  input  logic                    seed,     // s1[0], held while in reset
  input  logic                    hold,     // clears the state as reset does, y = 0
  output logic signed [3:0]       y         // -5 to +6
);

  // STATE
  logic [WIDTH-1:0] e1, e2, e3;
  logic [WIDTH-1:0] e3_delayed;             // e3[n-2]
  logic             y2_last;
  logic [1:0]       y3_last, y3_before;
  logic             primed;
  logic [22:0]      lfsr;

  // LSB DITHER
  // The dither enters the second stage, as in the book's MASH 1-1-1, so the mean of y stays X/M.
  // x^23 + x^18 + 1 is primitive, so the sequence repeats every 2^23 - 1 samples.
  logic dither;
  assign dither = dither_en & lfsr[22];

  // FIRST STAGE
  // The first sample after reset takes s1[0] from seed; the register itself resets to zero, so no
  // flip-flop needs a data-dependent asynchronous load.
  logic [WIDTH-1:0] e1_last;
  logic [WIDTH:0]   sum1;
  assign e1_last = {e1[WIDTH-1:1], primed ? e1[0] : seed};
  assign sum1    = {1'b0, e1_last} + {1'b0, x};

  // SECOND STAGE
  logic [WIDTH:0] sum2;
  assign sum2 = {1'b0, sum1[WIDTH-1:0]} + {1'b0, e2} + {{WIDTH{1'b0}}, dither};

  // THIRD STAGE
  // Feedback of e3[n-1] + e3[n-2], the further delayed error of Mai and Kennedy, Wandering Spurs in
  // MASH-Based Fractional-N Frequency Synthesizers, section 6.3.1.2. The sum reaches 3M - 3, so the
  // carry y3 runs 0 to 2.
  logic [WIDTH+1:0] sum3;
  assign sum3 = {2'b00, sum2[WIDTH-1:0]} + {2'b00, e3} + {2'b00, e3_delayed};

  // NOISE CANCELLATION
  // y = y1 + (1 - z^-1) y2 + (1 - z^-1)^2 y3
  logic             y1, y2;
  logic [1:0]       y3;
  logic signed [3:0] y_next;
  assign y1 = sum1[WIDTH];
  assign y2 = sum2[WIDTH];
  assign y3 = sum3[WIDTH+1:WIDTH];
  // Four bits wrap in the partial sums and hold the final -5 to +6 exactly.
  assign y_next = $signed({3'b0, y1})
                + $signed({3'b0, y2}) - $signed({3'b0, y2_last})
                + $signed({2'b0, y3}) - $signed({1'b0, y3_last, 1'b0}) + $signed({2'b0, y3_before});

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e1         <= '0;
      e2         <= '0;
      e3         <= '0;
      e3_delayed <= '0;
      y2_last    <= 1'b0;
      y3_last    <= 2'd0;
      y3_before  <= 2'd0;
      primed     <= 1'b0;
      lfsr       <= 23'h5a5a5a;
      y          <= 4'sd0;
    end else if (hold) begin
      e1         <= '0;
      e2         <= '0;
      e3         <= '0;
      e3_delayed <= '0;
      y2_last    <= 1'b0;
      y3_last    <= 2'd0;
      y3_before  <= 2'd0;
      primed     <= 1'b0;
      lfsr       <= 23'h5a5a5a;
      y          <= 4'sd0;
    end else begin
      e1         <= sum1[WIDTH-1:0];
      e2         <= sum2[WIDTH-1:0];
      e3         <= sum3[WIDTH-1:0];
      e3_delayed <= e3;
      y2_last    <= y2;
      y3_last    <= y3;
      y3_before  <= y3_last;
      primed     <= 1'b1;
      lfsr       <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      y          <= y_next;
    end
  end

endmodule
