// Lock detector on the running count of REF edges minus DIVCLK edges.

module mamvo_lockdet (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic enable,        // low clears the detector
  output logic locked,
  output logic lost,          // one REF cycle at loss of lock
  output logic window_done,   // one REF cycle at the end of each window
  input  logic div_clk,
  input  logic div_rst_n
);

  // DIVCLK EDGES
  // A Gray-coded count crosses to REF, where any sample is the count before or after one edge.
  logic [3:0] div_count, div_gray;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 1'b1;
      div_gray  <= (div_count + 1'b1) ^ ((div_count + 1'b1) >> 1);
    end
  end

  // REF FALLING EDGE
  // A locked DIVCLK edge lands within a few VCO periods of REF's rising edge, so the count taken half a
  // REF period later is the same in every locked cycle. This flop can still go metastable when DIVCLK
  // drifts, so the synchroniser follows it.
  logic [3:0] gray_fall, gray_sync, binary, binary_last, edges;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      gray_fall <= '0;
    else
      gray_fall <= div_gray;
  end

  mamvo_sync #(.WIDTH(4)) sync_gray (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (gray_fall),
    .q     (gray_sync)
  );

  assign binary = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};

  // DIVCLK edges seen in this REF cycle
  assign edges = binary - binary_last;

  // WINDOWS
  // Lock is declared after 16 windows in a row of 64 REF cycles, each holding 63 to 65 DIVCLK edges.
  // Once locked, the running count of REF minus DIVCLK edges starts from zero and loss of lock is
  // flagged when it reaches +1 or -1, which is one DIVCLK edge passing REF's falling edge.
  logic [5:0]        window_cycles;
  logic [7:0]        window_edges, window_total;
  logic [4:0]        good_windows;
  logic signed [3:0] running, running_next;
  logic              good;

  assign window_total = window_edges + {4'b0, edges};
  assign good         = window_total >= 8'd63 && window_total <= 8'd65;
  assign running_next = running + 4'sd1 - $signed({1'b0, edges[2:0]});

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      binary_last   <= '0;
      window_cycles <= '0;
      window_edges  <= '0;
      good_windows  <= '0;
      running       <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      window_done   <= 1'b0;
    end else begin
      binary_last <= binary;
      lost        <= 1'b0;
      window_done <= 1'b0;
      if (!enable) begin
        window_cycles <= '0;
        window_edges  <= '0;
        good_windows  <= '0;
        running       <= '0;
        locked        <= 1'b0;
      end else begin
        // window count
        window_cycles <= window_cycles + 1'b1;
        if (window_cycles == 6'd63) begin
          window_edges <= '0;
          window_done  <= 1'b1;
          good_windows <= good ? (good_windows == 5'd16 ? good_windows : good_windows + 1'b1) : '0;
        end else begin
          window_edges <= window_total;
        end

        // running count
        if (!locked) begin
          running <= '0;
          if (window_cycles == 6'd63 && good && good_windows == 5'd15)
            locked <= 1'b1;
        end else if (running_next != 4'sd0) begin
          running      <= '0;
          locked       <= 1'b0;
          lost         <= 1'b1;
          good_windows <= '0;
        end else begin
          running <= running_next;
        end
      end
    end
  end

endmodule
