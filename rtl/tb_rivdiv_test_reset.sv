// Reset test for rivdiv_test: no output may be X or Z after reset
`timescale 1ns / 1ps

module tb_rivdiv_test_reset;

  logic        clk_pre = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [1:0]  window_sel = 2'd0;
  logic [15:0] expected = 16'd6;
  logic [3:0]  tolerance = 4'd1;
  wire  [15:0] count;
  wire         done;
  wire         pass;

  rivdiv_test dut (.*);

  always #10 clk_ref = ~clk_ref;
  always #3.2787 clk_pre = ~clk_pre;

  logic [17:0] unknown_bits = '0;
  int unknown_outputs;

  // output bits seen X or Z over several clk_ref periods after reset
  task automatic sample_outputs();
    logic [17:0] outputs;
    outputs = {count, done, pass};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #42 rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk_ref);
      sample_outputs();
    end
    unknown_outputs = $countones(unknown_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
