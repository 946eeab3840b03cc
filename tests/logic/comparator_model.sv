// Behavioural comparator with offset, hysteresis and decision delay.
`timescale 1ns/1ps
module comparator_model (
  input  logic signed [4:0] code,   // applied trim code
  output logic              out
);

  // SETTINGS
  integer offset_tenths;      // balance code in tenths of a code
  integer hysteresis_tenths;  // band width in tenths of a code
  integer lag_cycles;         // fixed decision delay in clock periods
  integer delay_law;          // 0 fixed lag, 1 review law, 2 transistor law
  real    due;
  bit     pending;
  real    move_at;            // time at which the band centre moves
  integer move_tenths;        // band centre movement in tenths of a code

  localparam real FIXED_DELAY_NS = 50.0;
  localparam real PERIOD_NS = 1000.0;

  task automatic start(input integer offset, input integer hysteresis, input integer lag,
                       input integer law, input bit level);
    offset_tenths = offset;
    hysteresis_tenths = hysteresis;
    lag_cycles = lag;
    delay_law = law;
    pending = 1'b0;
    move_tenths = 0;
    out = level;
    if (2 * offset > hysteresis)
      out = 1'b1;
    else if (2 * offset < -hysteresis)
      out = 1'b0;
  endtask

  // A band that moves once models a trim bias still settling after the release of pd.
  task automatic move(input real at, input integer tenths);
    move_at = at;
    move_tenths = tenths;
  endtask

  // DELAY
  // A regenerative decision slows with the log of the overdrive. The review law takes
  // 0.7 us at one step, 0.92 us at 0.6 step and 1.1 us at 0.4 step. The transistor law lies
  // above what the delay bench measured at every corner on the extracted core, the worst being
  // fast_hot with 93 ns at one step and 340 ns at 0.03 step, and its slope is steeper. The overdrive is
  // floored at 0.01 step.
  function automatic real decision_delay(input real overdrive);
    real limited;
    limited = overdrive < 0.01 ? 0.01 : overdrive;
    case (delay_law)
      1:       return 700.0 - 436.6 * $ln(limited);
      2:       return 100.0 - 100.0 * $ln(limited);
      default: return FIXED_DELAY_NS + PERIOD_NS * lag_cycles;
    endcase
  endfunction

  // DECISION
  // The drive is offset minus code, doubled and in tenths, so the trip points stay exact.
  integer drive;
  bit     want;
  real    overdrive;
  real    candidate;

  always #10 begin
    if (move_tenths != 0 && $realtime >= move_at) begin
      offset_tenths = offset_tenths + move_tenths;
      move_tenths = 0;
    end

    drive = 2 * (offset_tenths - 10 * code);
    want = out;
    if (!out && drive > hysteresis_tenths)
      want = 1'b1;
    else if (out && drive < -hysteresis_tenths)
      want = 1'b0;

    if (want != out) begin
      overdrive = ((drive < 0 ? -drive : drive) - hysteresis_tenths) / 20.0;
      candidate = $realtime + decision_delay(overdrive);
      if (!pending || candidate < due)
        due = candidate;
      pending = 1'b1;
      if ($realtime >= due) begin
        out = want;
        pending = 1'b0;
      end
    end else begin
      pending = 1'b0;
    end
  end

endmodule
