// notch_ctrl testbench

`timescale 1ns / 1ps

module notch_ctrl_tb;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en = 1'b0;
  logic run, rst, rst_n, ready;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  int run_changes = 0;
  int rst_changes = 0;
  int ready_changes = 0;

  notch_ctrl dut (.clk, .en, .run, .rst, .rst_n, .ready);

  // 1.25 MHz clock that can be held at either level
  always begin
    #400;
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) edges++;
  always @(run) run_changes++;
  always @(rst) rst_changes++;
  always @(ready) ready_changes++;

  task automatic check(input string what, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s (run %b rst %b rst_n %b ready %b)", $time, what, run, rst,
               rst_n, ready);
    end
  endtask

  task automatic check_idle(input string what);
    check(what, run === 1'b0 && rst === 1'b1 && rst_n === 1'b0 && ready === 1'b0);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // raise en between edges and check the whole start-up sequence
  task automatic start_up(input string name);
    int start;
    @(negedge clk);
    #123;
    en = 1'b1;
    start = edges;
    run_changes = 0;
    rst_changes = 0;
    ready_changes = 0;
    #1 check_idle({name, ": idle just after en rises"});

    @(posedge run);
    check({name, ": run at the second edge after en"}, edges - start == 2);
    check({name, ": rst high while run rises"}, rst === 1'b1 && rst_n === 1'b0);

    @(negedge rst);
    check({name, ": rst falls 16 periods after run"}, edges - start == 18);
    #1 check({name, ": rst_n rises with rst falling"}, rst_n === 1'b1);
    check({name, ": ready low while rst falls"}, ready === 1'b0);

    @(posedge ready);
    check({name, ": ready rises 512 periods after rst"}, edges - start == 530);

    wait_edges(40);
    check({name, ": outputs hold after ready"}, run && !rst && rst_n && ready);
    check({name, ": each output changes once"},
          run_changes == 1 && rst_changes == 1 && ready_changes == 1);
  endtask

  // stop a sequence that never completes
  initial begin
    #3ms;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "notch_ctrl testbench timed out");
  end

  // rst_n must be the complement of rst between edges
  always @(negedge clk) check("rst_n is the complement of rst", rst_n === ~rst);

  // write the outputs once a period, for the RTL against netlist comparison
  int trace = 0;
  initial begin
    string path;
    if ($value$plusargs("trace=%s", path)) trace = $fopen(path, "w");
  end
  always @(negedge clk) if (trace != 0) $fdisplay(trace, "%0d %b %b %b %b", edges, run, rst, rst_n, ready);

  initial begin
    $display("notch_ctrl: idle with en low");
    wait_edges(4);
    check_idle("idle before en");

    $display("notch_ctrl: start-up sequence");
    start_up("first start");

    $display("notch_ctrl: en falls with clk held high");
    @(posedge clk);
    #100 clock_on = 1'b0;
    #50 en = 1'b0;
    #1 check_idle("cleared with clk held high");
    check("clk is held high", clk === 1'b1);
    #1000 en = 1'b1;
    #1000 check_idle("en back without a clock edge");
    en = 1'b0;
    #100 clock_on = 1'b1;
    wait_edges(3);

    $display("notch_ctrl: restart, then en falls with clk held low while rst is high");
    @(negedge clk);
    #50 en = 1'b1;
    @(posedge run);
    wait_edges(8);
    @(negedge clk);
    #100 clock_on = 1'b0;
    #50 en = 1'b0;
    #1 check_idle("cleared with clk held low");
    check("clk is held low", clk === 1'b0);
    #1000 clock_on = 1'b1;
    wait_edges(3);
    check_idle("idle after the low clear");

    $display("notch_ctrl: full sequence after the clears");
    start_up("restart");

    $display("notch_ctrl: en falls with clk held low after ready");
    @(negedge clk);
    #100 clock_on = 1'b0;
    #50 en = 1'b0;
    #1 check_idle("cleared after ready");
    #1000 clock_on = 1'b1;

    $display("notch_ctrl: en pulse shorter than the synchroniser");
    @(negedge clk);
    #50 en = 1'b1;
    @(posedge clk);
    #100 en = 1'b0;
    wait_edges(4);
    check_idle("short en pulse leaves the block idle");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "notch_ctrl testbench failed");
    $finish;
  end

endmodule
