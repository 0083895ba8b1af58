// Triangular downspread of the division word, stepped once a DIVCLK cycle.

module mamvo_ssc (
  input  logic        clk,          // DIVCLK
  input  logic        rst_n,
  input  logic        enable,
  input  logic [4:0]  nint,
  input  logic [19:0] x,
  input  logic [19:0] depth,        // LSB of X
  input  logic [11:0] half_quarter, // half period in cycles / 4
  output logic [4:0]  nint_spread,
  output logic [19:0] x_spread
);

  // STEP SIZE
  // Each cycle moves the offset by depth / half, kept as quotient and remainder so that the offset
  // after k cycles is floor(depth k / half) exactly and each leg ends on depth or zero. The division
  // repeats while spreading is off, and the profile is the one last divided when spreading starts.
  logic        divide_busy, divide_done, ready;
  logic [19:0] quotient, step;
  logic [13:0] remainder, step_remainder, half, divided_half;

  assign half = {half_quarter, 2'b00};

  mamvo_divide #(.DIVIDEND(20), .DIVISOR(14)) divide (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (!enable && !divide_busy && !divide_done),
    .dividend  (depth),
    .divisor   (half),
    .busy      (divide_busy),
    .done      (divide_done),
    .quotient  (quotient),
    .remainder (remainder)
  );

  logic [13:0] divisor_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor_held   <= '0;
      divided_half   <= '0;
      step           <= '0;
      step_remainder <= '0;
      ready          <= 1'b0;
    end else begin
      if (!enable && !divide_busy && !divide_done)
        divisor_held <= half;
      if (divide_done) begin
        divided_half   <= divisor_held;
        step           <= quotient;
        step_remainder <= remainder;
        ready          <= divisor_held != '0;
      end
    end
  end

  // PROFILE
  // The offset runs from zero down to depth below the word over half cycles, then back.
  logic [19:0] offset;
  logic [13:0] residual, phase;
  logic        rising;
  logic [14:0] residual_up, residual_down;

  assign residual_up   = {1'b0, residual} + {1'b0, step_remainder};
  assign residual_down = {1'b0, residual} - {1'b0, step_remainder};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset   <= '0;
      residual <= '0;
      phase    <= '0;
      rising   <= 1'b1;
    end else if (!enable || !ready) begin
      offset   <= '0;
      residual <= '0;
      phase    <= '0;
      rising   <= 1'b1;
    end else begin
      if (rising) begin
        if (residual_up >= {1'b0, divided_half}) begin
          residual <= 14'(residual_up - {1'b0, divided_half});
          offset   <= offset + step + 1'b1;
        end else begin
          residual <= residual_up[13:0];
          offset   <= offset + step;
        end
      end else begin
        if (residual_down[14]) begin
          residual <= 14'(residual_down + {1'b0, divided_half});
          offset   <= offset - step - 1'b1;
        end else begin
          residual <= residual_down[13:0];
          offset   <= offset - step;
        end
      end
      if (phase == divided_half - 1'b1) begin
        phase  <= '0;
        rising <= ~rising;
      end else begin
        phase <= phase + 1'b1;
      end
    end
  end

  // WORD
  logic [24:0] word;
  assign word        = {nint, x} - {5'b0, offset};
  assign nint_spread = word[24:20];
  assign x_spread    = word[19:0];

endmodule
