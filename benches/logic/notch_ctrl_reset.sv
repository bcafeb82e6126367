// notch_ctrl reset test

`timescale 1ns / 1ps

module notch_ctrl_reset;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic en = 1'bx;
  logic ovl_p = 1'b1;
  logic ovl_n = 1'b0;
  logic run, rst, rst_n, ready;

  int samples = 0;
  int unknown = 0;

  notch_ctrl dut (.clk, .en, .ovl_p, .ovl_n, .run, .rst, .rst_n, .ready);

  initial $timeformat(-9, 0, " ns", 0);

  // 1.25 MHz clock, stopped until the supply is up
  always begin
    #400;
    if (clock_on) clk = ~clk;
  end

  // count each output that is neither 0 nor 1, 'z' included
  task automatic sample(input string when);
    logic [3:0] outputs;
    string names[4] = '{"run", "rst", "rst_n", "ready"};
    outputs = {run, rst, rst_n, ready};
    samples++;
    foreach (names[i]) begin
      if (!(outputs[3-i] === 1'b0 || outputs[3-i] === 1'b1)) begin
        unknown++;
        $display("UNKNOWN at %0t, %s: %s is %b", $time, when, names[i], outputs[3-i]);
      end
    end
  endtask

  task automatic sample_periods(input string when, input int count);
    repeat (count) begin
      @(negedge clk);
      sample(when);
    end
  endtask

  initial begin
    $display("notch_ctrl reset: en low from power-up, clock stopped");
    #10 en = 1'b0;
    #10 sample("en low, no clock edge yet");
    #500 sample("en low, clock still stopped");

    $display("notch_ctrl reset: clock running with en low");
    clock_on = 1'b1;
    sample_periods("clock running with en low", 4);
    ovl_n = 1'b1;
    sample_periods("clock running with en low, both overloads high", 4);

    $display("notch_ctrl reset: start-up from the reset state with the overload held high");
    #50 en = 1'b1;
    sample_periods("start-up with the overload held high", 60);

    $display("notch_ctrl reset: overload released, sequence runs to ready");
    ovl_p = 1'b0;
    ovl_n = 1'b0;
    sample_periods("start-up", 16 + 16 + 512 + 20);

    $display("notch_ctrl reset: overload restart from ready");
    ovl_n = 1'b1;
    sample_periods("restart from ready", 4);
    ovl_n = 1'b0;
    sample_periods("restart from ready", 8);

    $display("notch_ctrl reset: en dropped in a restart, clock held high");
    @(posedge clk);
    #100 clock_on = 1'b0;
    ovl_p = 1'b1;
    #50 en = 1'b0;
    #10 sample("clear with clk held high");
    clock_on = 1'b1;
    sample_periods("clock running after the clear", 4);

    $display("notch_ctrl reset: en dropped while counting, clock held low");
    @(negedge clk);
    ovl_p = 1'b0;
    #50 en = 1'b1;
    sample_periods("second start", 30);
    #100 clock_on = 1'b0;
    ovl_p = 1'b1;
    ovl_n = 1'b1;
    #50 en = 1'b0;
    #10 sample("clear with clk held low");
    clock_on = 1'b1;
    sample_periods("clock running after the second clear", 4);

    $display("notch_ctrl reset: %0d samples, %0d unknown outputs", samples, unknown);
    $finish;
  end

endmodule
