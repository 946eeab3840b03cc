// Calibration logic and the drivers of the analog control pins, as placed and routed.
module ft_logic (
  input  logic       clk,
  input  logic       pd,        // active high, asynchronous
  input  logic       cmp,       // comparator out, asynchronous to clk
  output logic       cal,
  output logic       calb,
  output logic       pd_bias,   // ft_bias power-down
  output logic       pdb,
  output logic [3:0] trim_p,
  output logic [3:0] trim_n,
  output logic       done,
  output logic [4:0] code
);

  logic calibrating;

  ft_calib calib (
    .clk(clk), .pd(pd), .cmp(cmp),
    .cal(calibrating), .trim_p(trim_p), .trim_n(trim_n), .done(done), .code(code)
  );

  // ANALOG PIN DRIVERS
  assign cal     = calibrating;
  assign calb    = ~calibrating;
  assign pd_bias = pd;
  assign pdb     = ~pd;

endmodule
