// Notch start-up control

module notch_ctrl #(
  parameter int RESET_PERIODS = 16,
  parameter int READY_PERIODS = 512
) (
  input  logic clk,
  input  logic en,
  output logic run,
  output logic rst,
  output logic rst_n,
  output logic ready
);

  localparam int LAST = RESET_PERIODS + READY_PERIODS - 1;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             armed;
  logic [WIDTH-1:0] count;

  // synchronise the release of en
  // A low en clears every flip-flop at once.  Only armed can leave its clear
  // next to a clock edge, and its output is resampled before anything uses it.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      armed <= 1'b0;
      run   <= 1'b0;
    end else begin
      armed <= 1'b1;
      run   <= armed;
    end
  end

  // count periods from run until ready
  always_ff @(posedge clk or negedge en) begin
    if (!en)                 count <= '0;
    else if (run && !ready)  count <= count + 1'b1;
  end

  // release the integrators, then raise ready
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      rst_n <= 1'b0;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else begin
      if (run && count == WIDTH'(RESET_PERIODS - 1)) begin
        rst_n <= 1'b1;
        rst   <= 1'b0;
      end
      if (run && count == WIDTH'(LAST)) ready <= 1'b1;
    end
  end

endmodule
