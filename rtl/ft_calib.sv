// Power-on offset calibration of the fieldtrim comparator.
module ft_calib (
  input  logic       clk,
  input  logic       pd,        // active high, asynchronous reset
  input  logic       cmp,       // comparator out, asynchronous to clk
  output logic       cal,
  output logic [3:0] trim_p,
  output logic [3:0] trim_n,
  output logic       done,
  output logic [4:0] code       // applied trim code, two's complement
);

  // STATES
  typedef enum logic [2:0] {
    SETTLE    = 3'd0,
    DECIDE    = 3'd1,
    SCAN_OUT  = 3'd2,
    SCAN_BACK = 3'd3,
    LOAD      = 3'd4,
    RELEASE   = 3'd5,
    FINISHED  = 3'd6
  } state_t;

  localparam logic [3:0]        SETTLE_LAST = 4'd3;   // 4 cycles after the 2 of the reset synchroniser
  localparam logic [3:0]        DECIDE_LAST = 4'd2;   // 3 cycles
  localparam logic [3:0]        STALE       = 4'd2;   // compares behind the synchroniser
  localparam logic signed [5:0] SCAN_END    = 6'sd21;
  localparam logic [4:0]        BACK_STEPS  = 5'd16;
  localparam logic signed [6:0] CODE_MAX    = 7'sd15;

  state_t             state;
  logic [3:0]         timer;
  logic [4:0]         steps;
  logic [1:0]         guard;       // compares left that read samples from before the scan
  logic signed [5:0]  counter;     // search counter, -21 to +21
  logic signed [5:0]  first_edge;  // A
  logic signed [5:0]  second_edge; // B
  logic               first_level; // synchronised cmp at the first decision
  logic               sync_meta;
  logic               sync_out;
  logic               reset_meta;
  logic               reset_n;     // pd released two clk edges late
  logic               gated_clk;

  // DIRECTION
  logic signed [5:0] direction;
  assign direction = first_level ? 6'sd1 : -6'sd1;

  // CLAMP TO THE ARRAY RANGE
  function automatic logic signed [4:0] clamp(input logic signed [6:0] value);
    if (value > CODE_MAX)
      return 5'sd15;
    else if (value < -CODE_MAX)
      return -5'sd15;
    else
      return 5'(value);
  endfunction

  // ROUNDED MEAN
  // The mean is rounded half away from zero on the magnitude, so both signs round alike.
  logic signed [6:0] edge_sum;
  logic [6:0]        sum_magnitude;
  logic [6:0]        mean_magnitude;
  logic signed [6:0] mean;
  assign edge_sum = 7'(first_edge) + 7'(second_edge);
  assign sum_magnitude = edge_sum[6] ? 7'(-edge_sum) : 7'(edge_sum);
  assign mean_magnitude = (sum_magnitude + 7'd1) >> 1;
  assign mean = edge_sum[6] ? -$signed(mean_magnitude) : $signed(mean_magnitude);

  // NEXT STATE
  state_t             state_next;
  logic [3:0]         timer_next;
  logic [4:0]         steps_next;
  logic [1:0]         guard_next;
  logic signed [5:0]  counter_next;
  logic signed [5:0]  first_edge_next;
  logic signed [5:0]  second_edge_next;
  logic               first_level_next;
  logic signed [4:0]  code_next;
  logic               cal_next;
  logic               done_next;

  always_comb begin
    state_next       = state;
    timer_next       = timer;
    steps_next       = steps;
    guard_next       = guard;
    counter_next     = counter;
    first_edge_next  = first_edge;
    second_edge_next = second_edge;
    first_level_next = first_level;
    code_next        = $signed(code);
    cal_next         = cal;
    done_next        = done;

    case (state)
      SETTLE: begin
        timer_next = timer + 4'd1;
        if (timer == SETTLE_LAST) begin
          timer_next = '0;
          state_next = DECIDE;
        end
      end

      DECIDE: begin
        timer_next = timer + 4'd1;
        if (timer == DECIDE_LAST) begin
          timer_next       = '0;
          first_level_next = sync_out;
          counter_next     = sync_out ? 6'sd1 : -6'sd1;
          guard_next       = 2'(STALE);
          state_next       = SCAN_OUT;
        end
      end

      // cmp passes two flops, so the two compares after a decision read samples taken before
      // the scan's first code. Counting clk edges from the release of pd, the decision at edge 9
      // reads the sample of edge 7, and the compares at edges 10 and 11 read the samples of edges
      // 8 and 9, both at code 0. A code-0 sample that differs from the decision means the level
      // moved after edge 7, so it becomes a new decision and the scan restarts from code 0 the
      // other way. After a new decision at edge t the compares at t+1 and t+2 again read samples
      // from before its scan: that of edge 9, which may decide once more, and samples at codes of
      // the abandoned direction, which are ignored. The first code of every scan is read at t+3,
      // so a scan that flips at once keeps its edge. timer counts the code-0 compares.
      SCAN_OUT: begin
        if (timer != STALE)
          timer_next = timer + 4'd1;

        if (guard != 2'd0) begin
          guard_next   = guard - 2'd1;
          counter_next = counter + direction;
          if (timer != STALE && sync_out != first_level) begin
            first_level_next = sync_out;
            counter_next     = sync_out ? 6'sd1 : -6'sd1;
            guard_next       = 2'(STALE);
          end
        end else if (sync_out != first_level) begin
          first_edge_next = counter;
          counter_next    = counter - direction;
          steps_next      = 5'd1;
          state_next      = SCAN_BACK;
        end else if (counter == (first_level ? SCAN_END : -SCAN_END)) begin
          // No flip over the whole range: end at 15 d without a scan back.
          first_edge_next  = first_level ? 6'sd15 : -6'sd15;
          second_edge_next = first_level ? 6'sd15 : -6'sd15;
          state_next       = LOAD;
        end else begin
          counter_next = counter + direction;
        end
      end

      SCAN_BACK: begin
        if (sync_out == first_level || steps == BACK_STEPS) begin
          second_edge_next = counter;
          state_next       = LOAD;
        end else begin
          counter_next = counter - direction;
          steps_next   = steps + 5'd1;
        end
      end

      LOAD: begin
        code_next  = clamp(mean);
        cal_next   = 1'b0;
        state_next = RELEASE;
      end

      // One full period passes between the trim load and done, so out is valid before done rises.
      RELEASE: begin
        done_next  = 1'b1;
        state_next = FINISHED;
      end

      FINISHED: ;

      // An upset into the unused state code restarts the calibration.
      default: begin
        state_next   = SETTLE;
        timer_next   = '0;
        steps_next   = '0;
        guard_next   = '0;
        counter_next = '0;
        code_next    = '0;
        cal_next     = 1'b1;
        done_next    = 1'b0;
      end
    endcase

    if (state_next == SCAN_OUT || state_next == SCAN_BACK)
      code_next = clamp(7'(counter_next));
  end

  // RESET SYNCHRONISER
  // pd resets every flop at once. Its release reaches the clock gate through two flops on clk,
  // so the gated clock starts two edges after the release and never races it at the flops.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // CLOCK GATE
  // The clock stops after done and while the reset is held, so a clock that keeps running
  // through power-down reaches no flop. The enable is latched while clk is low, as in the kit cell.
  logic clock_enable;
  assign clock_enable = reset_n & ~done;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clk));
`else
  logic enable_latched;
  always_latch begin
    if (!clk)
      enable_latched = clock_enable;
  end
  assign gated_clk = clk & enable_latched;
`endif

  // REGISTERS
  // The reset is pd itself rather than the synchronised reset_n, because a reset_n that starts
  // low gives no edge at time zero and Verilator would then leave every flop unreset.
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      sync_meta   <= 1'b0;
      sync_out    <= 1'b0;
      state       <= SETTLE;
      timer       <= '0;
      steps       <= '0;
      guard       <= '0;
      counter     <= '0;
      first_edge  <= '0;
      second_edge <= '0;
      first_level <= 1'b0;
      code        <= '0;
      trim_p      <= '0;
      trim_n      <= '0;
      cal         <= 1'b1;
      done        <= 1'b0;
    end else begin
      sync_meta   <= cmp;
      sync_out    <= sync_meta;
      state       <= state_next;
      timer       <= timer_next;
      steps       <= steps_next;
      guard       <= guard_next;
      counter     <= counter_next;
      first_edge  <= first_edge_next;
      second_edge <= second_edge_next;
      first_level <= first_level_next;
      code        <= code_next;
      trim_p      <= code_next > 0 ? 4'(code_next) : 4'd0;
      trim_n      <= code_next < 0 ? 4'(-code_next) : 4'd0;
      cal         <= cal_next;
      done        <= done_next;
    end
  end

endmodule
