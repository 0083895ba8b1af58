// Word carried from one clock domain to another through a toggle handshake.

module mamvo_cross #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data
);

  // SOURCE
  // The held word stays still from its request toggle until the acknowledge returns, and is then
  // reloaded, so the target follows the source a few cycles behind.
  logic [WIDTH-1:0] held;
  logic             request, acknowledge, acknowledge_sync;

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held    <= RESET;
      request <= 1'b0;
    end else if (acknowledge_sync == request) begin
      held    <= source_data;
      request <= ~request;
    end
  end

  mamvo_sync sync_acknowledge (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_sync)
  );

  // TARGET
  logic request_sync;

  mamvo_sync sync_request (
    .clk   (target_clk),
    .rst_n (target_rst_n),
    .d     (request),
    .q     (request_sync)
  );

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      target_data <= RESET;
      acknowledge <= 1'b0;
    end else if (request_sync != acknowledge) begin
      target_data <= held;
      acknowledge <= request_sync;
    end
  end

endmodule
