// Reset test of the calibration logic: pd at time 0, in the middle of a scan and with the clock running, and an upset state.
`timescale 1ns/1ps
module ft_calib_reset_tb;

  logic       clk = 1'b0;
  logic       pd;
  logic       cmp;
  logic       cal;
  logic       done;
  logic [3:0] trim_p;
  logic [3:0] trim_n;
  logic [4:0] code;

  ft_calib dut (
    .clk(clk), .pd(pd), .cmp(cmp), .cal(cal), .trim_p(trim_p), .trim_n(trim_n),
    .done(done), .code(code)
  );

  logic signed [4:0] applied;
  assign applied = $signed({1'b0, trim_p}) - $signed({1'b0, trim_n});

  comparator_model model (.code(applied), .out(cmp));

  always #500 clk = ~clk;

  // CHECK
  integer unknowns = 0;
  integer value_errors = 0;

  task automatic check_reset(input string when);
    logic [14:0] outputs;
    outputs = {cal, done, code, trim_p, trim_n};
    for (int i = 0; i < 15; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknowns = unknowns + 1;
    if (outputs !== {1'b1, 1'b0, 5'd0, 4'd0, 4'd0}) begin
      value_errors = value_errors + 1;
      $display("%s: outputs %b after reset", when, outputs);
    end
  endtask

  // GATED CLOCK
  // No gated edge while pd is high or done is high, and no pulse shorter than 90% of a half period.
  localparam realtime HALF_PERIOD = 500.0;
  integer  gated_edges = 0;
  realtime last_change = 0.0;
  always @(posedge dut.gated_clk) begin
    if (pd === 1'b1 || done === 1'b1) begin
      gated_edges = gated_edges + 1;
      $display("gated clock edge at %0t with pd %b and done %b", $realtime, pd, done);
    end
  end
  always @(dut.gated_clk) begin
    if ($realtime > 0.0 && $realtime - last_change < 0.9 * HALF_PERIOD) begin
      value_errors = value_errors + 1;
      $display("gated clock pulse of %0t ns ending at %0t", $realtime - last_change, $realtime);
    end
    last_change = $realtime;
  end

  task automatic expect_done(input string when);
    if (done !== 1'b1 || cal !== 1'b0) begin
      value_errors = value_errors + 1;
      $display("no done %s", when);
    end
  endtask

  // SEQUENCE
  initial begin
    model.start(53, 10, 0, 1'b0, 1'b1);
    pd = 1'b1;
    #100 check_reset("time 0");

    #1900.3 pd = 1'b0;

    // Assert pd between clock edges while the scan runs.
    #15070 if (code == 0 || cal !== 1'b1)
      $display("scan not running at the mid-calibration reset");
    pd = 1'b1;
    #1 check_reset("mid-calibration");
    #299 pd = 1'b0;
    #60000 expect_done("after the second release");

    // A power-down of five periods with the clock running.
    pd = 1'b1;
    #1 check_reset("long power-down");
    #4999 pd = 1'b0;
    #60000 expect_done("after the long power-down");

    // An upset of the state register into the unused code while the scan runs.
    pd = 1'b1;
    #300 pd = 1'b0;
    #12100 begin
      if (cal !== 1'b1)
        $display("scan not running at the upset");
      force dut.state[0] = 1'b1;
      force dut.state[1] = 1'b1;
      force dut.state[2] = 1'b1;
    end
    #1000 begin
      release dut.state[0];
      release dut.state[1];
      release dut.state[2];
    end
    #60000 expect_done("after the upset");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_errors = %0d", value_errors + gated_edges);
    $finish;
  end

endmodule
