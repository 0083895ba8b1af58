// Restoring division, one quotient bit a clock cycle.

module mamvo_divide #(
  parameter int DIVIDEND = 24,
  parameter int DIVISOR  = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic [DIVIDEND-1:0] dividend,
  input  logic [DIVISOR-1:0]  divisor,
  output logic                busy,
  output logic                done,       // one cycle, with the result
  output logic [DIVIDEND-1:0] quotient,
  output logic [DIVISOR-1:0]  remainder
);

  localparam int STEPS = $clog2(DIVIDEND + 1);

  logic [DIVISOR-1:0] held_divisor;
  logic [STEPS-1:0]   left;

  // STEP
  // The dividend shifts out of the quotient register as the quotient bits shift in.
  // The remainder stays below the divisor, so the reduced trial fits its width.
  logic [DIVISOR:0]   trial;
  logic [DIVISOR-1:0] difference, reduced;
  logic               fits;
  assign trial      = {remainder, quotient[DIVIDEND-1]};
  assign fits       = trial >= {1'b0, held_divisor};
  assign difference = DIVISOR'(trial - {1'b0, held_divisor});
  assign reduced    = fits ? difference : trial[DIVISOR-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_divisor <= '0;
      left         <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      quotient     <= '0;
      remainder    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        held_divisor <= divisor;
        left         <= STEPS'(DIVIDEND);
        busy         <= 1'b1;
        quotient     <= dividend;
        remainder    <= '0;
      end else if (busy) begin
        quotient  <= {quotient[DIVIDEND-2:0], fits};
        remainder <= reduced;
        left      <= left - 1'b1;
        if (left == STEPS'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
