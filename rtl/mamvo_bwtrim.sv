// Bandwidth trim, setting the pump code from the ring's gain counted at the 0.41 and 0.59 VDD taps.

module mamvo_bwtrim (
  input  logic        clk,          // REF
  input  logic        rst_n,
  input  logic        enable,       // rises to start, low aborts
  input  logic [15:0] target,
  input  logic [24:0] word,         // Nint 2^20 + X
  input  logic [15:0] d0,
  input  logic [5:0]  icp0,
  output logic [1:0]  fsel,
  output logic        count_start,
  input  logic        count_done,
  input  logic [15:0] count,
  output logic [15:0] count_low,
  output logic [15:0] count_high,
  output logic [5:0]  icp,
  output logic        done,
  output logic        range_error,  // target outside count_low to count_high
  output logic        saturated     // ICP would pass 63 or fall below 1
);

  localparam logic [2:0] IDLE = 3'd0, LOW = 3'd1, HIGH = 3'd2, DIVIDE = 3'd3, WAIT = 3'd4, FINISHED = 3'd5;

  localparam logic [1:0] TAP_MID = 2'b00, TAP_LOW = 2'b01, TAP_HIGH = 2'b10;

  logic [2:0] state;

  // PUMP CODE
  // ICP = round(ICP0 (N/16) D0 / (count_high - count_low)) with N = word / 2^20, that is
  // floor((ICP0 D0 word + difference 2^23) / (difference 2^24)). The low 24 bits of the numerator
  // divide out first, which leaves the same floor.
  logic [15:0] difference;
  logic [21:0] gain;
  logic [46:0] product;
  logic [24:0] multiplier;
  logic [4:0]  steps;
  logic [23:0] dividend, quotient;
  logic        divide_done;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [47:0] rounded;              // low bits divided out
  logic [15:0] remainder;
  logic        divide_busy;
  /* verilator lint_on UNUSEDSIGNAL */

  assign difference = count_high - count_low;
  assign gain       = 22'(icp0) * 22'(d0);
  assign rounded    = {1'b0, product} + {9'b0, difference, 23'b0};
  assign dividend   = rounded[47:24];

  mamvo_divide #(.DIVIDEND(24), .DIVISOR(16)) divide (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (state == DIVIDE && steps == '0),
    .dividend  (dividend),
    .divisor   (difference),
    .busy      (divide_busy),
    .done      (divide_done),
    .quotient  (quotient),
    .remainder (remainder)
  );

  // PRODUCT
  // ICP0 D0 word by shift and add, a bit of the word a cycle, while the taps are counted.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product    <= '0;
      multiplier <= '0;
      steps      <= '0;
    end else if (state == IDLE) begin
      product    <= '0;
      multiplier <= word;
      steps      <= 5'd25;
    end else if (steps != '0) begin
      product    <= {product[45:0], 1'b0} + (multiplier[24] ? 47'(gain) : 47'd0);
      multiplier <= {multiplier[23:0], 1'b0};
      steps      <= steps - 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      fsel        <= TAP_MID;
      count_start <= 1'b0;
      count_low   <= '0;
      count_high  <= '0;
      icp         <= 6'd28;
      done        <= 1'b0;
      range_error <= 1'b0;
      saturated   <= 1'b0;
    end else begin
      count_start <= 1'b0;
      if (!enable) begin
        state <= IDLE;
        fsel  <= TAP_MID;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            range_error <= 1'b0;
            saturated   <= 1'b0;
            fsel        <= TAP_LOW;
            count_start <= 1'b1;
            state       <= LOW;
          end
          LOW: begin
            if (count_done) begin
              count_low   <= count;
              fsel        <= TAP_HIGH;
              count_start <= 1'b1;
              state       <= HIGH;
            end
          end
          HIGH: begin
            if (count_done) begin
              count_high <= count;
              fsel       <= TAP_MID;
              state      <= DIVIDE;
            end
          end
          DIVIDE: begin
            // The target must lie within the band's counts at the two taps; equal counts give no gain.
            if (target < count_low || target > count_high) begin
              range_error <= 1'b1;
              done        <= 1'b1;
              state       <= FINISHED;
            end else if (difference == '0) begin
              saturated <= 1'b1;
              done      <= 1'b1;
              state     <= FINISHED;
            end else if (steps == '0) begin
              state <= WAIT;
            end
          end
          WAIT: begin
            if (divide_done) begin
              if (quotient > 24'd63) begin
                icp       <= 6'd63;
                saturated <= 1'b1;
              end else if (quotient < 24'd1) begin
                icp       <= 6'd1;
                saturated <= 1'b1;
              end else begin
                icp <= quotient[5:0];
              end
              done  <= 1'b1;
              state <= FINISHED;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
