// Count of DIVCLK cycles over a window of REF cycles, opened and closed across the domains by toggles.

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
  logic             open_toggle, close_toggle;
  logic             done_sync, done_seen;
  logic [WIDTH-1:0] held;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      open_toggle  <= 1'b0;
      close_toggle <= 1'b0;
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
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            timer <= '0;
            if (start) state <= WAIT;
          end
          WAIT: begin
            if (timer == 11'(SETTLE - 1)) begin
              open_toggle <= ~open_toggle;
              timer       <= '0;
              state       <= OPEN;
            end
          end
          OPEN: begin
            if (timer == 11'(WINDOW - 1)) begin
              close_toggle <= ~close_toggle;
              state        <= CLOSED;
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
  logic             open_sync, close_sync, open_seen, close_seen;
  logic             counting, done_toggle;
  logic [WIDTH-1:0] cycles;

  mamvo_sync #(.WIDTH(2)) sync_window (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .d     ({open_toggle, close_toggle}),
    .q     ({open_sync, close_sync})
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      open_seen   <= 1'b0;
      close_seen  <= 1'b0;
      counting    <= 1'b0;
      done_toggle <= 1'b0;
      cycles      <= '0;
      held        <= '0;
    end else begin
      open_seen  <= open_sync;
      close_seen <= close_sync;
      // The cycle that the opening edge begins is counted.
      if (open_sync != open_seen) begin
        cycles   <= WIDTH'(1);
        counting <= 1'b1;
      end else if (counting && cycles != '1) begin
        cycles <= cycles + 1'b1;
      end
      if (close_sync != close_seen) begin
        held        <= cycles;
        counting    <= 1'b0;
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
