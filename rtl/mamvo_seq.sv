// Sequencer from bias start through calibration to lock and spreading, with an error state and code.

module mamvo_seq (
  input  logic       clk,             // REF
  input  logic       rst_n,
  input  logic       start,
  input  logic       bypass,          // calibration bypass
  input  logic       status_clear,
  // CALIBRATION
  input  logic       band_done,
  input  logic       trim_done,
  input  logic       trim_range_error,
  input  logic       trim_saturated,
  input  logic       icp_override,
  input  logic       count_timeout,
  // LOCK
  input  logic       locked,
  input  logic       window_done,
  // OUTPUTS
  output logic       en,
  output logic       cpen,
  output logic       force_vctrl,
  output logic       count_hold,      // modulator held at N = 16
  output logic       band_enable,
  output logic       trim_enable,
  output logic       lock_enable,
  output logic       spread_on,
  output logic       calibrating,     // clears the loss-of-lock flag
  output logic [3:0] state,
  output logic [3:0] error_code,
  output logic       error
);

  // STATES
  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] BIAS   = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] TRIM   = 4'd3;
  localparam logic [3:0] PUMP   = 4'd4;
  localparam logic [3:0] LOCK   = 4'd5;
  localparam logic [3:0] SPREAD = 4'd6;
  localparam logic [3:0] WATCH  = 4'd7;
  localparam logic [3:0] ERROR  = 4'd8;

  // ERROR CODES
  localparam logic [3:0] NO_ERROR  = 4'd0;
  localparam logic [3:0] STOPPED   = 4'd1;   // count window not closed, DIVCLK stopped
  localparam logic [3:0] RANGE     = 4'd2;   // target outside the band's counts at the trim taps
  localparam logic [3:0] SATURATED = 4'd3;   // ICP would pass 63 or fall below 1
  localparam logic [3:0] NO_LOCK   = 4'd4;   // no lock within 100 windows

  // The bias and ring start within 1 us with EN high before the first count.
  localparam int BIAS_WAIT = 256;
  localparam int LOCK_WINDOWS = 100;

  logic [8:0] timer;
  logic [6:0] windows;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      error_code <= NO_ERROR;
      timer      <= '0;
      windows    <= '0;
    end else if (!start) begin
      state <= IDLE;
      if (status_clear) error_code <= NO_ERROR;
    end else begin
      case (state)
        IDLE: begin
          timer      <= '0;
          error_code <= NO_ERROR;
          state      <= BIAS;
        end
        BIAS: begin
          timer <= timer + 1'b1;
          if (timer == 9'(BIAS_WAIT - 1))
            state <= bypass ? PUMP : BAND;
        end
        BAND: begin
          if (count_timeout) begin
            error_code <= STOPPED;
            state      <= ERROR;
          end else if (band_done) begin
            state <= TRIM;
          end
        end
        TRIM: begin
          if (count_timeout) begin
            error_code <= STOPPED;
            state      <= ERROR;
          end else if (trim_done) begin
            if (trim_range_error) begin
              error_code <= RANGE;
              state      <= ERROR;
            end else if (trim_saturated && !icp_override) begin
              error_code <= SATURATED;
              state      <= ERROR;
            end else begin
              state <= PUMP;
            end
          end
        end
        PUMP: begin
          windows <= '0;
          state   <= LOCK;
        end
        LOCK: begin
          if (locked) begin
            state <= SPREAD;
          end else if (window_done) begin
            windows <= windows + 1'b1;
            if (windows == 7'(LOCK_WINDOWS - 1)) begin
              error_code <= NO_LOCK;
              state      <= ERROR;
            end
          end
        end
        SPREAD: state <= WATCH;
        WATCH:  ;
        ERROR: begin
          if (status_clear) begin
            error_code <= NO_ERROR;
            state      <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  // OUTPUTS
  // EN stays high in the error state with the pump off and VCTRL forced to mid, so the ring runs
  // at the 0.50 tap while the status is read.
  assign en          = state != IDLE;
  assign cpen        = state == PUMP || state == LOCK || state == SPREAD || state == WATCH;
  assign force_vctrl = !cpen;
  assign count_hold  = state == BIAS || state == BAND || state == TRIM;
  assign band_enable = state == BAND;
  assign trim_enable = state == TRIM;
  assign lock_enable = state == LOCK || state == SPREAD || state == WATCH;
  assign spread_on   = state == SPREAD || state == WATCH;
  assign calibrating = state == BIAS;
  assign error       = state == ERROR;

endmodule
