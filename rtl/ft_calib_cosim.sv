// Single-vector wrapper of the calibration logic for ngspice d_cosim.
module ft_calib_cosim (
  input  logic [2:0]  inputs,   // d_cosim order [clk pd cmp], clk is bit 2
  output logic [14:0] outputs   // d_cosim order [cal trim_p0..3 trim_n0..3 done code0..4], cal is bit 14
);

  logic       cal;
  logic       done;
  logic [3:0] trim_p;
  logic [3:0] trim_n;
  logic [4:0] code;

  ft_calib calib (
    .clk(inputs[2]), .pd(inputs[1]), .cmp(inputs[0]),
    .cal(cal), .trim_p(trim_p), .trim_n(trim_n), .done(done), .code(code)
  );

  // d_cosim numbers the bits of a vector from its top bit, so the buses go in low bit first.
  assign outputs = {cal,
                    trim_p[0], trim_p[1], trim_p[2], trim_p[3],
                    trim_n[0], trim_n[1], trim_n[2], trim_n[3],
                    done,
                    code[0], code[1], code[2], code[3], code[4]};

endmodule
