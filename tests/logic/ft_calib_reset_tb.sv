// Reset test of the calibration logic: pd at time 0 and in the middle of a scan.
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
  integer gated_edges = 0;
  always @(posedge dut.gated_clk)
    gated_edges = gated_edges + 1;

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

    #60000 if (done !== 1'b1) begin
      $display("no done after the second release");
      value_errors = value_errors + 1;
    end

    // The gated clock must stay low once done is high.
    gated_edges = 0;
    #10000 if (gated_edges != 0) begin
      $display("%0d gated clock edges after done", gated_edges);
      value_errors = value_errors + 1;
    end

    $display("reset_unknowns = %0d", unknowns);
    if (value_errors != 0)
      $fatal(1, "reset values wrong in %0d checks", value_errors);
    $finish;
  end

endmodule
