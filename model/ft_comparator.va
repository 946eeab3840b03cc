`include "disciplines.vams"

module ft_comparator(inp, inn, tp0, tp1, tp2, tp3, tn0, tn1, tn2, tn3, out, vdd, vss);
  inout inp, inn, tp0, tp1, tp2, tp3, tn0, tn1, tn2, tn3, out, vdd, vss;
  electrical inp, inn, tp0, tp1, tp2, tp3, tn0, tn1, tn2, tn3, out, vdd, vss;
  electrical state;

  // FITTED
  parameter real offset = 0.0;                  // band centre at code 0, V
  parameter real step_p = 1.7e-3 from (0:inf);  // trip shift a code of the p array, V
  parameter real step_n = 1.7e-3 from (0:inf);  // trip shift a code of the n array, V
  parameter real vlin = 0.3e-3 from (0:inf);    // input scale of the preamplifier limit, V
  parameter real feedback = 0.9e-3 from (0:inf);// positive feedback at full output, V
  parameter real tau = 10e-9 from (0:inf);      // lag of the preamplifier output, s

  // FIXED
  parameter real vbit = 20e-3 from (0:inf);     // width of a trim bit's threshold, V
  parameter real vswitch = 0.02 from (0:inf);   // state that swings the output stage
  parameter real rout = 1e3 from (0:inf);       // output resistance, ohm

  real supply, code_p, code_n, centre, drive;

  analog begin
    supply = V(vdd, vss);

    // TRIM LAW
    code_p = 0.5 * (1 + tanh((V(tp0, vss) - 0.5 * supply) / vbit))
           + 1.0 * (1 + tanh((V(tp1, vss) - 0.5 * supply) / vbit))
           + 2.0 * (1 + tanh((V(tp2, vss) - 0.5 * supply) / vbit))
           + 4.0 * (1 + tanh((V(tp3, vss) - 0.5 * supply) / vbit));
    code_n = 0.5 * (1 + tanh((V(tn0, vss) - 0.5 * supply) / vbit))
           + 1.0 * (1 + tanh((V(tn1, vss) - 0.5 * supply) / vbit))
           + 2.0 * (1 + tanh((V(tn2, vss) - 0.5 * supply) / vbit))
           + 4.0 * (1 + tanh((V(tn3, vss) - 0.5 * supply) / vbit));
    centre = offset + step_p * code_p - step_n * code_n;

    // PREAMPLIFIER STATE
    I(state) <+ V(state) - tanh((V(inp, inn) - centre + feedback * V(state)) / vlin);
    I(state) <+ tau * ddt(V(state));

    // OUTPUT STAGE
    drive = 0.5 * supply * (1 + tanh(V(state) / vswitch));
    I(out, vss) <+ (V(out, vss) - drive) / rout;
  end
endmodule
