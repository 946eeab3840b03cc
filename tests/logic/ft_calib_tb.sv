// Self-checking sweep of the calibration logic around the comparator model.
`timescale 1ns/1ps
module ft_calib_tb;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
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

  // CASE
  integer failures = 0;
  integer review_failures = 0;
  integer cases = 0;
  integer log;
  integer longest = 0;

  // offset is the settled band centre. A nonzero shift starts the band that far from it and
  // moves it there move_delay after clock edge 7 from the release of pd.
  task automatic run_case(input integer offset, input integer hysteresis, input integer lag,
                          input integer law, input integer shift, input real move_delay);
    realtime released;
    integer  trim;
    integer  error;
    integer  cycles;
    integer  edge_sum;
    integer  expected;
    bit      fail;
    bit      rule_fail;
    string   details;

    pd = 1'b1;
    model.start(offset - shift, hysteresis, lag, law, cases % 2);

    // Release pd at a phase that walks across the clock period from case to case.
    #(2000.25 + (cases * 377) % 1000);
    pd = 1'b0;
    released = $realtime;
    if (shift != 0) begin
      repeat (7) @(posedge clk);
      model.move($realtime + move_delay, shift);
    end
    while (done !== 1'b1 && $realtime - released < 60000.0)
      #100;
    cycles = ($realtime - released) / 1000.0;
    if (cycles > longest)
      longest = cycles;

    trim = applied;
    error = 10 * trim - offset;
    if (error < 0)
      error = -error;

    if (offset > 150)
      fail = trim != 15;
    else if (offset < -150)
      fail = trim != -15;
    else
      fail = error > 7;
    if (done !== 1'b1 || cal !== 1'b0 || $signed(code) != applied)
      fail = 1'b1;
    if (trim_p != 0 && trim_n != 0)
      fail = 1'b1;

    // Finish rule on the edges the logic found, rounded half away from zero and clamped.
    edge_sum = $signed(dut.first_edge) + $signed(dut.second_edge);
    expected = edge_sum < 0 ? -((1 - edge_sum) / 2) : (edge_sum + 1) / 2;
    if (expected > 15)
      expected = 15;
    if (expected < -15)
      expected = -15;
    rule_fail = trim != expected;

    // The review law is a listed miss: its failures are counted and logged on their own.
    if (fail || rule_fail) begin
      details = $sformatf("lag %0d", lag);
      if (shift != 0)
        details = {details, $sformatf(" moved %0.1f at edge 7 + %0.0f ns", shift / 10.0, move_delay)};
      if (law == 1)
        review_failures = review_failures + 1;
      else
        failures = failures + 1;
      $fdisplay(log, "FAIL %s offset %0.1f hysteresis %0.1f %s trim %0d done %b cal %b%s",
                law == 1 ? "review_law" : law == 2 ? "transistor_law" : "fixed_lag",
                offset / 10.0, hysteresis / 10.0, details, trim, done, cal, rule_fail ? " rule" : "");
    end
    cases = cases + 1;
  endtask

  // SWEEPS
  integer offset;
  integer hysteresis;
  integer lag;
  integer law;
  integer shift;
  integer move;
  string  log_name;

  initial begin
    if (!$value$plusargs("log=%s", log_name))
      log_name = "logic_bench.log";
    log = $fopen(log_name, "w");
    if (log == 0) begin
      $display("cannot open %s", log_name);
      $fatal(1);
    end

    for (hysteresis = 5; hysteresis <= 15; hysteresis = hysteresis + 5)
      for (lag = 0; lag <= 3; lag = lag + 1)
        for (offset = -170; offset <= 170; offset = offset + 1)
          run_case(offset, hysteresis, lag, 0, 0, 0.0);

    for (law = 1; law <= 2; law = law + 1)
      for (hysteresis = 5; hysteresis <= 15; hysteresis = hysteresis + 5)
        for (offset = -170; offset <= 170; offset = offset + 1)
          run_case(offset, hysteresis, 0, law, 0, 0.0);

    // MOVING BAND
    // The band moves by a fraction of a step after the sample of edge 7 and before those of
    // edges 8 and 9, which the first compares of the scan read. Both laws decide well within
    // a period, so the move reaches cmp before edge 9.
    for (law = 0; law <= 2; law = law + 2)
      for (move = 0; move <= 1; move = move + 1)
        for (hysteresis = 5; hysteresis <= 15; hysteresis = hysteresis + 5)
          for (shift = -4; shift <= 4; shift = shift + 2)
            if (shift != 0)
              for (offset = -16; offset <= 16; offset = offset + 1)
                run_case(offset, hysteresis, 0, law, shift, 300.0 + 1000.0 * move);

    $fdisplay(log, "cases = %0d", cases);
    $fdisplay(log, "longest calibration = %0d cycles", longest);
    $fdisplay(log, "failures = %0d", failures);
    $fdisplay(log, "review_law_failures = %0d", review_failures);
    $fclose(log);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("review_law_failures = %0d", review_failures);
    $finish;
  end

endmodule
