// Count of DIVCLK cycles over a window of REF cycles, whose level crosses to DIVCLK and count comes back.

module mamvo_count #(
  parameter int WINDOW  = 1024,   // REF cycles counted
  parameter int TIMEOUT = 1100,   // REF cycles from opening to a returned count
  parameter int WIDTH   = 16
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             enable,       // low drops a count in progress
  input  logic             start,        // one REF cycle
  output logic             done,         // one REF cycle, with count
  output logic             timeout,      // one REF cycle, no count came back
  output logic [WIDTH-1:0] count,
  input  logic             div_clk,
  input  logic             div_rst_n
);

  // SETTLING
  // FORCE ties C1's node to a ladder tap of at most 1.5 kOhm source resistance. With rscale and cscale
  // at 1.2 that is 1.8 kOhm on 33.6 pF, a time constant of 60.5 ns, so 160 REF cycles (640 ns, 10.6
  // time constants) pass before every window. A band step moves VCTRL far less and waits the same.
  localparam int SETTLE = 160;

  localparam logic [1:0] IDLE = 2'd0, WAIT = 2'd1, OPEN = 2'd2, CLOSED = 2'd3;

  // REF SIDE
  logic [1:0]       state;
  logic [10:0]      timer;
  logic             window;
  logic             done_sync, done_seen;
  logic [WIDTH-1:0] held;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      window       <= 1'b0;
      done_seen    <= 1'b0;
      done         <= 1'b0;
      timeout      <= 1'b0;
      count        <= '0;
    end else begin
      done      <= 1'b0;
      timeout   <= 1'b0;
      timer     <= timer + 1'b1;
      done_seen <= done_sync;
      if (!enable) begin
        state  <= IDLE;
        window <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            timer <= '0;
            if (start) state <= WAIT;
          end
          WAIT: begin
            if (timer == 11'(SETTLE - 1)) begin
              window <= 1'b1;
              timer  <= '0;
              state  <= OPEN;
            end
          end
          OPEN: begin
            if (timer == 11'(WINDOW - 1)) begin
              window <= 1'b0;
              state  <= CLOSED;
            end
          end
          CLOSED: begin
            // A count returned late from an earlier window lands before this state and is dropped.
            if (done_sync != done_seen) begin
              count <= held;
              done  <= 1'b1;
              state <= IDLE;
            end else if (timer == 11'(TIMEOUT - 1)) begin
              timeout <= 1'b1;
              state   <= IDLE;
            end
          end
        endcase
      end
    end
  end

  // DIVCLK SIDE
  // Both edges of the window pass the same synchroniser, so the window on DIVCLK lasts as long within
  // a cycle. A DIVCLK that stops and starts again finds the level as it is and stays in step.
  logic             window_sync, window_seen;
  logic             done_toggle;
  logic [WIDTH-1:0] cycles;

  mamvo_sync sync_window (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .d     (window),
    .q     (window_sync)
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      window_seen <= 1'b0;
      done_toggle <= 1'b0;
      cycles      <= '0;
      held        <= '0;
    end else begin
      window_seen <= window_sync;
      // The cycle that the opening edge begins is counted.
      if (window_sync && !window_seen)
        cycles <= WIDTH'(1);
      else if (window_sync && cycles != '1)
        cycles <= cycles + 1'b1;
      if (!window_sync && window_seen) begin
        held        <= cycles;
        done_toggle <= ~done_toggle;
      end
    end
  end

  mamvo_sync sync_done (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (done_toggle),
    .q     (done_sync)
  );

endmodule
