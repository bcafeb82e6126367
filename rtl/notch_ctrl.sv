// Notch start-up control

module notch_ctrl #(
  parameter int RESET_PERIODS = 16,
  parameter int READY_PERIODS = 512
) (
  input  logic clk,
  input  logic en,
  input  logic ovl_p,
  input  logic ovl_n,
  output logic run,
  output logic rst,
  output logic rst_n,
  output logic ready
);

  localparam int LAST = RESET_PERIODS + READY_PERIODS - 1;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             armed;
  logic [WIDTH-1:0] count;
  logic             overload_sample;
  logic             overload;
  logic             restart;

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

  // synchronise the overload
  // Sample the detector on the falling edge of clk only.  In p1 the output
  // of a normally working filter can pass the detector's threshold, and it
  // is valid only at the end of p2.  The rising edge resamples it half a
  // period later.
  always_ff @(negedge clk or negedge en) begin
    if (!en) overload_sample <= 1'b0;
    else     overload_sample <= ovl_p | ovl_n;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) overload <= 1'b0;
    else     overload <= overload_sample;
  end

  // restart from released integrators only
  // An overload is ignored while rst is high, so neither the arbitrary charge
  // at start-up nor a sample still in the synchroniser at a restart can start
  // another one.
  assign restart = run && !rst && overload;

  // count periods from run until ready
  always_ff @(posedge clk or negedge en) begin
    if (!en)                 count <= '0;
    else if (restart)        count <= '0;
    else if (run && !ready)  count <= count + 1'b1;
  end

  // release the integrators, then raise ready
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      rst_n <= 1'b0;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else if (restart) begin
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
