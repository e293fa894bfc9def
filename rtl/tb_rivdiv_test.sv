// Self-checking bench for rivdiv_test
`timescale 1ns / 1ps

module tb_rivdiv_test;

  localparam real REF_PERIOD = 20.0;

  logic        clk_pre = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [1:0]  window_sel = 2'd0;
  logic [15:0] expected = 16'd0;
  logic [3:0]  tolerance = 4'd0;
  wire  [15:0] count;
  wire         done;
  wire         pass;

  int failures = 0;
  int checks = 0;
  int latency;
  bit watch_outputs = 0;

  rivdiv_test dut (.*);

  // clk_ref, rising at 10 ns + k x 20 ns
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // clk_pre, placed on absolute edge times so that rounding does not build up
  real pre_period = 6.557377;
  real pre_first = 3.1;
  bit  pre_running = 1'b1;
  bit  pre_idle_level = 1'b0;
  int  pre_generation = 0;

  always begin : pre_source
    int  generation;
    real first;
    real period;
    longint k;
    wait (pre_running);
    generation = pre_generation;
    first  = pre_first;
    period = pre_period;
    k = 0;
    while (first + k * period < $realtime) k++;
    while (pre_running && generation == pre_generation) begin
      #(first + k * period - $realtime) clk_pre = 1'b1;
      #(period / 2) clk_pre = 1'b0;
      k++;
    end
    clk_pre = pre_idle_level;
  end

  task automatic set_pre(input real period, input real first);
    pre_running = 1'b0;
    #(0.001);
    pre_period = period;
    pre_first = first;
    pre_generation++;
    pre_running = 1'b1;
  endtask

  task automatic stop_pre(input bit level);
    pre_idle_level = level;
    pre_running = 1'b0;
    pre_generation++;
    #(0.001);
    clk_pre = level;
  endtask

  function automatic int window_periods(input logic [1:0] sel);
    case (sel)
      2'd0:    return 2;
      2'd1:    return 64;
      2'd2:    return 1024;
      default: return 16384;
    endcase
  endfunction

  // no X or Z on the outputs once reset has been applied
  always @(negedge clk_ref)
    if (watch_outputs && ^{count, done, pass} === 1'bx) begin
      failures++;
      $display("FAIL %0t: unknown output count=%b done=%b pass=%b", $time, count, done, pass);
    end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  task automatic apply_reset();
    @(negedge clk_ref);
    #3 rst_n = 1'b0;
    #1 check(count == 0 && done == 0 && pass == 0, "outputs clear while reset is asserted");
    repeat (2) @(negedge clk_ref);
    #4 rst_n = 1'b1;
    watch_outputs = 1'b1;
    repeat (2) @(negedge clk_ref);
  endtask

  // Raise start, wait for done within a bounded number of clk_ref periods,
  // then drop start again.
  task automatic run_window(input logic [1:0] sel, input logic [15:0] exp_count,
                            input logic [3:0] tol, output int got, output bit got_pass,
                            output bit finished);
    int limit;
    int waited;
    window_sel = sel;
    expected = exp_count;
    tolerance = tol;
    limit = window_periods(sel) + 8;
    @(negedge clk_ref);
    #2.5 start = 1'b1;
    waited = 0;
    while (done && waited < 4) begin
      @(posedge clk_ref);
      #1 waited++;
    end
    check(done == 1'b0 && count == 0 && pass == 1'b0, "outputs cleared by start");
    while (!done && waited < limit) begin
      @(posedge clk_ref);
      #1 waited++;
    end
    latency = waited;
    finished = done;
    got = count;
    got_pass = pass;
    if (!done) begin
      failures++;
      $display("FAIL %0t: no done within %0d clk_ref periods", $time, limit);
    end
    @(negedge clk_ref);
    #1.5 start = 1'b0;
    repeat (3) @(negedge clk_ref);
  endtask

  // count must be within one edge of the exact number of clk_pre periods
  task automatic counted_window(input logic [1:0] sel, input real period, input real first,
                                input string label);
    int  got;
    bit  got_pass;
    bit  finished;
    real exact;
    set_pre(period, first);
    repeat (3) @(negedge clk_ref);
    exact = window_periods(sel) * REF_PERIOD / period;
    run_window(sel, 16'($rtoi(exact + 0.5)), 4'd1, got, got_pass, finished);
    check(finished && (got >= exact - 1.0) && (got <= exact + 1.0),
          $sformatf("%s: count %0d, exact %.3f", label, got, exact));
    check(got_pass == ((got >= $rtoi(exact + 0.5) - 1) && (got <= $rtoi(exact + 0.5) + 1)),
          $sformatf("%s: pass %0b for count %0d", label, got_pass, got));
    check(latency <= window_periods(sel) + 5,
          $sformatf("%s: done %0d clk_ref periods after start", label, latency));
  endtask

  task automatic tolerance_case(input logic [1:0] sel, input int exp_count, input int tol,
                                input int true_count, input string label);
    int got;
    bit got_pass;
    bit finished;
    bit want;
    want = (true_count - exp_count <= tol) && (exp_count - true_count <= tol);
    run_window(sel, 16'(exp_count), 4'(tol), got, got_pass, finished);
    check(finished && got == true_count,
          $sformatf("%s: count %0d, want %0d", label, got, true_count));
    check(got_pass == want,
          $sformatf("%s: expected %0d tolerance %0d count %0d gave pass %0b", label, exp_count,
                    tol, got, got_pass));
  endtask

  // second start edge gap reference periods after the first
  task automatic restart_case(input logic [1:0] sel, input int gap, input int true_count,
                              input string label);
    window_sel = sel;
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    repeat (gap - 2) @(negedge clk_ref);
    tolerance_case(sel, true_count, 0, true_count, label);
  endtask

  // dead clk_pre straight after a passing window, no reset in between
  task automatic dead_after_pass(input bit level);
    int got;
    bit got_pass;
    bit finished;
    set_pre(6.557377, 2.7);
    repeat (3) @(negedge clk_ref);
    run_window(2'd0, 16'd6, 4'd1, got, got_pass, finished);
    check(finished && got_pass && got >= 5 && got <= 7,
          $sformatf("live window before the dead one: count %0d pass %0b", got, got_pass));
    stop_pre(level);
    run_window(2'd0, 16'd6, 4'd1, got, got_pass, finished);
    check(finished && got == 0 && !got_pass,
          $sformatf("clk_pre stopped %0b: done %0b count %0d pass %0b", level, finished, got,
                    got_pass));
    run_window(2'd1, 16'd0, 4'd0, got, got_pass, finished);
    check(finished && got == 0 && got_pass,
          $sformatf("clk_pre stopped %0b, long window: count %0d", level, got));
  endtask

  int  got;
  bit  got_pass;
  bit  finished;
  real fin_ghz [5] = '{4.4, 4.7, 4.88, 5.06, 5.3};
  int  long_gaps [5] = '{2, 33, 64, 65, 66};

  initial begin
    // reset and first window with a live clock
    #7 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    watch_outputs = 1'b1;
    repeat (2) @(negedge clk_ref);
    check(count == 0 && done == 0 && pass == 0, "outputs after reset");

    // phase of clk_pre against clk_ref, 4.88 GHz VCO, two periods
    for (int step = 0; step < 16; step++)
      counted_window(2'd0, 6.557377, 0.05 + step * 6.557377 / 16,
                     $sformatf("4.88 GHz phase step %0d", step));

    // band edges and centre, two periods
    foreach (fin_ghz[n])
      for (int step = 0; step < 4; step++)
        counted_window(2'd0, 32.0 / fin_ghz[n], 0.37 + step * 1.7,
                       $sformatf("%.2f GHz phase %0d", fin_ghz[n], step));

    // every window
    for (int sel = 0; sel < 4; sel++)
      counted_window(2'(sel), 6.557377, 1.3, $sformatf("window_sel %0d", sel));
    counted_window(2'd3, 32.0 / 5.3, 0.9, "window_sel 3 at 5.3 GHz");
    counted_window(2'd3, 32.0 / 4.4, 0.9, "window_sel 3 at 4.4 GHz");

    // saturation instead of wrapping
    set_pre(4.0, 0.7);
    repeat (3) @(negedge clk_ref);
    run_window(2'd3, 16'hffff, 4'd0, got, got_pass, finished);
    check(finished && got == 16'hffff && got_pass,
          $sformatf("count saturates: %0d pass %0b", got, got_pass));

    // Tolerance edges. An 8 ns clk_pre never lines up with a clk_ref edge
    // here, so two periods hold exactly 5 edges and 64 periods exactly 160.
    set_pre(8.0, 3.0);
    repeat (3) @(negedge clk_ref);
    tolerance_case(2'd0, 5, 0, 5, "exact");
    tolerance_case(2'd0, 4, 0, 5, "one below, no tolerance");
    tolerance_case(2'd0, 6, 0, 5, "one above, no tolerance");
    tolerance_case(2'd0, 7, 2, 5, "expected + tolerance");
    tolerance_case(2'd0, 8, 2, 5, "expected + tolerance + 1");
    tolerance_case(2'd0, 3, 2, 5, "expected - tolerance");
    tolerance_case(2'd0, 2, 2, 5, "expected - tolerance - 1");
    tolerance_case(2'd0, 0, 5, 5, "zero expected, inside");
    tolerance_case(2'd0, 0, 4, 5, "zero expected, outside");
    tolerance_case(2'd1, 175, 15, 160, "wide tolerance, above");
    tolerance_case(2'd1, 176, 15, 160, "wide tolerance, one beyond above");
    tolerance_case(2'd1, 145, 15, 160, "wide tolerance, below");
    tolerance_case(2'd1, 144, 15, 160, "wide tolerance, one beyond below");
    tolerance_case(2'd1, 65535, 15, 160, "far expected");

    // dead clk_pre, low and high, then recovery without reset
    dead_after_pass(1'b0);
    dead_after_pass(1'b1);
    set_pre(6.557377, 4.4);
    repeat (3) @(negedge clk_ref);
    run_window(2'd0, 16'd6, 4'd1, got, got_pass, finished);
    check(finished && got_pass, $sformatf("recovered clk_pre: count %0d", got));

    // clk_pre stops in the middle of a long window
    fork
      run_window(2'd1, 16'd195, 4'd1, got, got_pass, finished);
      begin
        #(30 * REF_PERIOD);
        stop_pre(1'b0);
      end
    join
    check(finished && !got_pass && got > 0 && got < 150,
          $sformatf("clk_pre stopped mid-window: count %0d pass %0b", got, got_pass));

    // dead from reset
    apply_reset();
    run_window(2'd0, 16'd0, 4'd0, got, got_pass, finished);
    check(finished && got == 0 && got_pass, $sformatf("dead from reset: count %0d", got));

    // reset in the middle of a window, then a clean window
    set_pre(8.0, 3.0);
    repeat (3) @(negedge clk_ref);
    window_sel = 2'd1;
    @(negedge clk_ref) start = 1'b1;
    repeat (20) @(negedge clk_ref);
    apply_reset();
    check(count == 0 && done == 0 && pass == 0, "outputs after reset in a window");
    start = 1'b0;
    repeat (3) @(negedge clk_ref);
    tolerance_case(2'd0, 5, 0, 5, "window after reset");

    // A second start edge from the result on starts a clean window.
    for (int delay = 0; delay < 12; delay++) begin
      window_sel = 2'd0;
      expected = 16'd5;
      tolerance = 4'd0;
      @(negedge clk_ref) start = 1'b1;
      repeat (delay) @(negedge clk_ref);
      start = 1'b0;
      repeat (2) @(negedge clk_ref);
      tolerance_case(2'd0, 5, 0, 5, $sformatf("restart after %0d periods", delay));
    end

    // Restarts while the gate is open or the count settles. The second edge
    // reaches the sequencer in the last open period for a gap of 2 and in the
    // settle period for 3 (two periods), or 64 and 65 (64 periods).
    for (int gap = 2; gap < 6; gap++)
      restart_case(2'd0, gap, 5, $sformatf("restart %0d periods after start", gap));
    foreach (long_gaps[n])
      restart_case(2'd1, long_gaps[n], 160,
                   $sformatf("restart %0d periods into 64", long_gaps[n]));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // With +figure the failures are left to the printed figure, which signoff
    // judges, so that a failing check reads as a figure and not as a crash.
    if (failures != 0 && !$test$plusargs("figure")) $fatal(1, "rivdiv_test bench failed");
    $finish;
  end

endmodule
