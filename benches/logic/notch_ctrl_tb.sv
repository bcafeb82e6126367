// notch_ctrl testbench

`timescale 1ns / 1ps

module notch_ctrl_tb;

  localparam int SYNC_EDGES = 2;
  localparam int RESET_PERIODS = 16;
  localparam int READY_PERIODS = 512;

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

  initial $timeformat(-9, 0, " ns", 0);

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
      $display("FAIL at %0t: %s (run %b rst %b rst_n %b ready %b)", $time, what, run, rst,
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
    int run_edge;
    int release_edge;
    @(negedge clk);
    #123;
    en = 1'b1;
    start = edges;
    run_changes = 0;
    rst_changes = 0;
    ready_changes = 0;
    #1 check_idle({name, ": idle just after en rises"});

    @(posedge run);
    run_edge = edges;
    check({name, ": run at the second edge after en"}, run_edge - start == SYNC_EDGES);
    check({name, ": rst high while run rises"}, rst === 1'b1 && rst_n === 1'b0);

    @(negedge rst);
    release_edge = edges;
    $display("notch_ctrl: %s: release %0d periods after run", name, release_edge - run_edge);
    check({name, ": rst falls 16 periods after run"}, release_edge - run_edge == RESET_PERIODS);
    #1 check({name, ": rst_n rises with rst falling"}, rst_n === 1'b1);
    check({name, ": ready low while rst falls"}, ready === 1'b0);

    @(posedge ready);
    $display("notch_ctrl: %s: ready %0d periods after the release", name, edges - release_edge);
    check({name, ": ready rises 512 periods after rst"}, edges - release_edge == READY_PERIODS);

    wait_edges(40);
    check({name, ": outputs hold after ready"}, run && !rst && rst_n && ready);
    check({name, ": each output changes once"},
          run_changes == 1 && rst_changes == 1 && ready_changes == 1);
  endtask

  // drop en at a given time after an edge of the running clock
  task automatic clear_running(input string name, input bit clock_level, input int delay);
    if (clock_level) @(posedge clk);
    else @(negedge clk);
    #delay en = 1'b0;
    #1 check_idle({name, ": cleared at once"});
    check({name, ": clk still at its level"}, clk === clock_level);
    wait_edges(3);
    check_idle({name, ": idle over the next edges"});
  endtask

  // hold the clock at a level, then drop en
  task automatic clear_stopped(input string name, input bit clock_level);
    if (clock_level) @(posedge clk);
    else @(negedge clk);
    #100 clock_on = 1'b0;
    #50 en = 1'b0;
    #1 check_idle({name, ": cleared with the clock stopped"});
    check({name, ": clk held at its level"}, clk === clock_level);
    #1000 check_idle({name, ": idle while the clock stays stopped"});
    clock_on = 1'b1;
    wait_edges(3);
    check_idle({name, ": idle after the clock restarts"});
  endtask

  // raise en up to the run edge, then clear it from the running clock
  task automatic restart_until_run(input int extra_edges);
    @(negedge clk);
    #50 en = 1'b1;
    @(posedge run);
    wait_edges(extra_edges);
  endtask

  // A sequence that never completes ends here and counts as one failure.
  initial begin
    #4ms;
    $display("FAIL at %0t: the testbench timed out", $time);
    failed++;
    $display("notch_ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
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

    $display("notch_ctrl: en falls with clk held high after ready");
    clear_stopped("held high after ready", 1'b1);

    $display("notch_ctrl: en rises and falls again with the clock stopped");
    @(posedge clk);
    #100 clock_on = 1'b0;
    #50 en = 1'b1;
    #1000 check_idle("en back without a clock edge");
    en = 1'b0;
    #100 clock_on = 1'b1;
    wait_edges(3);
    check_idle("idle after en returns low without an edge");

    $display("notch_ctrl: en falls with clk held low while rst is high");
    restart_until_run(8);
    clear_stopped("held low in reset", 1'b0);

    $display("notch_ctrl: en falls in the high half of the running clock while rst is high");
    restart_until_run(5);
    clear_running("clk high in reset", 1'b1, 150);

    $display("notch_ctrl: en falls in the low half of the running clock after the release");
    restart_until_run(RESET_PERIODS + 20);
    check("released before the clear", rst === 1'b0 && ready === 1'b0);
    clear_running("clk low while counting", 1'b0, 250);

    $display("notch_ctrl: en falls 1 ns after a rising edge of clk");
    restart_until_run(3);
    clear_running("just after an edge", 1'b1, 1);

    $display("notch_ctrl: full sequence after the clears");
    start_up("restart");

    $display("notch_ctrl: en falls in the low half of the running clock after ready");
    clear_running("clk low after ready", 1'b0, 300);

    $display("notch_ctrl: en pulse across one edge, shorter than the synchroniser");
    @(negedge clk);
    #50 en = 1'b1;
    @(posedge clk);
    #100 en = 1'b0;
    wait_edges(4);
    check_idle("en pulse across one edge leaves the block idle");

    $display("notch_ctrl: en pulse between two edges");
    @(negedge clk);
    #100 en = 1'b1;
    #100 en = 1'b0;
    wait_edges(4);
    check_idle("en pulse between edges leaves the block idle");

    $display("notch_ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
