// Binary search over BAND on DIVCLK counts, then a count on the neighbouring band.

module mamvo_bandcal (
  input  logic        clk,          // REF
  input  logic        rst_n,
  input  logic        enable,       // rises to start, low aborts
  input  logic        skip,         // band overridden
  input  logic [15:0] target,
  output logic        count_start,
  input  logic        count_done,
  input  logic [15:0] count,
  output logic [5:0]  band,
  output logic [15:0] count_kept,
  output logic        done
);

  localparam logic [1:0] IDLE = 2'd0, SEARCH = 2'd1, NEIGHBOUR = 2'd2, FINISHED = 2'd3;

  logic [1:0]  state;
  logic [5:0]  code;           // bits kept so far
  logic [2:0]  bit_index;
  logic [5:0]  trial;
  logic [5:0]  first_band;     // last search trial
  logic [15:0] first_count;

  assign trial = code | (6'd1 << bit_index);

  // DISTANCES
  // A higher code is slower, so a trial that still counts at or above the target keeps its bit.
  logic        keep;
  logic [16:0] distance, first_distance;
  assign keep           = count >= target;
  assign distance       = count >= target ? {1'b0, count - target} : {1'b0, target - count};
  assign first_distance = first_count >= target ? {1'b0, first_count - target} : {1'b0, target - first_count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      code        <= '0;
      bit_index   <= '0;
      first_band  <= '0;
      first_count <= '0;
      band        <= 6'd32;
      count_kept  <= '0;
      count_start <= 1'b0;
      done        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      if (!enable) begin
        state <= IDLE;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (skip) begin
              done  <= 1'b1;
              state <= FINISHED;
            end else begin
              code        <= '0;
              bit_index   <= 3'd5;
              band        <= 6'd32;
              count_start <= 1'b1;
              state       <= SEARCH;
            end
          end
          SEARCH: begin
            if (count_done) begin
              if (bit_index != 3'd0) begin
                if (keep) code <= trial;
                band        <= (keep ? trial : code) | (6'd1 << (bit_index - 1'b1));
                bit_index   <= bit_index - 1'b1;
                count_start <= 1'b1;
              end else begin
                // The last trial and its neighbour on the other side of the target.
                first_band  <= trial;
                first_count <= count;
                if (keep && trial == 6'd63) begin
                  band       <= trial;
                  count_kept <= count;
                  done       <= 1'b1;
                  state      <= FINISHED;
                end else begin
                  band        <= keep ? trial + 1'b1 : trial - 1'b1;
                  count_start <= 1'b1;
                  state       <= NEIGHBOUR;
                end
              end
            end
          end
          NEIGHBOUR: begin
            if (count_done) begin
              // nearer of the two, faster on a tie
              if (distance < first_distance || (distance == first_distance && band < first_band)) begin
                count_kept <= count;
              end else begin
                band       <= first_band;
                count_kept <= first_count;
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
