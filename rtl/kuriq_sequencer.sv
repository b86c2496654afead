module kuriq_sequencer
  import kuriq_pkg::*;
(
  input  logic                 CLKC,
  input  logic                 PD,
  input  logic                 CMPOUT,
  output logic                 EMIT,
  output logic                 READY,
  output logic                 DONE,
  output logic [CODE_BITS-1:0] I,
  output logic [CODE_BITS-1:0] Q,
  output logic                 HOLDV,
  output logic                 TRACK,
  output logic                 PRESET,
  output logic                 COARSE,
  output logic                 FINE,
  output logic                 JOIN,
  output logic                 CINT,
  output logic                 XHOLD,
  output logic                 PRE,
  output logic                 MUXI,
  output logic                 MUXQ
);

  localparam int unsigned LONGEST = WAKE_CYCLES > INTEGRATE_CYCLES
                                  ? (WAKE_CYCLES > CONVERT_CYCLES ? WAKE_CYCLES : CONVERT_CYCLES)
                                  : (INTEGRATE_CYCLES > CONVERT_CYCLES ? INTEGRATE_CYCLES : CONVERT_CYCLES);
  localparam int unsigned CYCLE_BITS = $clog2(LONGEST);
  localparam int unsigned COUNT_BITS = $clog2(RAMP_CYCLES + COMPARE_LATENCY + 1);

  // start and comparator synchronisers
  logic [1:0] start_sync;
  logic [1:0] compare_sync;
  logic       run;
  logic       above;

  always_ff @(posedge CLKC or posedge PD) begin
    if (PD) start_sync <= '0;
    else    start_sync <= {start_sync[0], 1'b1};
  end

  always_ff @(posedge CLKC or posedge PD) begin
    if (PD) compare_sync <= '0;
    else    compare_sync <= {compare_sync[0], CMPOUT};
  end

  assign run   = start_sync[1];
  assign above = compare_sync[1];

  // step and cycle
  step_t                 step, step_next;
  logic [CYCLE_BITS-1:0] cycle, cycle_next;

  always_comb begin
    step_next  = step;
    cycle_next = cycle + 1'b1;
    case (step)
      STEP_OFF: begin
        cycle_next = '0;
        if (run) step_next = STEP_WAKE;
      end
      STEP_DONE: begin
        if (cycle == CYCLE_BITS'(DONE_FLAG_START)) cycle_next = cycle;
      end
      default: begin
        if (cycle == CYCLE_BITS'(step_cycles(step) - 1)) begin
          step_next  = step_t'(step + 1'b1);
          cycle_next = '0;
        end
      end
    endcase
  end

  always_ff @(posedge CLKC or posedge PD) begin
    if (PD) begin
      step  <= STEP_OFF;
      cycle <= '0;
    end else begin
      step  <= step_next;
      cycle <= cycle_next;
    end
  end

  // controls, decoded from the next state so that they change with it
  logic emit_next, ready_next, done_next;
  logic holdv_next, track_next, preset_next, coarse_next, fine_next, join_next, cint_next;
  logic xhold_next, pre_next, muxi_next, muxq_next;

  always_comb begin
    {emit_next, ready_next, done_next} = '0;
    {holdv_next, track_next, preset_next, coarse_next, fine_next, join_next, cint_next} = '0;
    {xhold_next, pre_next, muxi_next, muxq_next} = '0;
    ready_next = 1'b1;

    case (step_next)
      // powered down: M1 tracking, M2 diode-connected and M3 preset, as in
      // wake, so the memory comes up with every gate on its write path
      STEP_OFF: begin
        ready_next  = 1'b0;
        holdv_next  = 1'b1;
        track_next  = 1'b1;
        preset_next = 1'b1;
        coarse_next = 1'b1;
        cint_next   = 1'b1;
      end
      STEP_WAKE: begin
        ready_next  = 1'b0;
        holdv_next  = cycle_next < CYCLE_BITS'(HOLDV_CYCLES);
        track_next  = 1'b1;
        preset_next = 1'b1;
        coarse_next = 1'b1;
        cint_next   = 1'b1;
      end
      STEP_COARSE_FIRST: begin
        preset_next = 1'b1;
        coarse_next = 1'b1;
        cint_next   = 1'b1;
      end
      STEP_COARSE_SECOND: begin
        coarse_next = 1'b1;
        cint_next   = 1'b1;
      end
      STEP_FINE_FIRST, STEP_FINE_SECOND: begin
        fine_next  = 1'b1;
        cint_next  = 1'b1;
        xhold_next = cycle_next < CYCLE_BITS'(FINE_HOLD_CYCLES);
      end
      STEP_IDLE_FIRST, STEP_IDLE_SECOND, STEP_IDLE_THIRD, STEP_IDLE_FOURTH: begin
        cint_next = 1'b1;
      end
      STEP_SETTLE: begin
        emit_next = 1'b1;
        join_next = 1'b1;
        cint_next = 1'b1;
      end
      STEP_INTEGRATE: begin
        emit_next = 1'b1;
        join_next = 1'b1;
      end
      STEP_HOLD: begin
        xhold_next = cycle_next >= CYCLE_BITS'(HOLD_CLAMP_START);
        pre_next   = cycle_next >= CYCLE_BITS'(HOLD_CLAMP_START);
      end
      STEP_CONVERT_I: begin
        xhold_next = 1'b1;
        pre_next   = cycle_next < CYCLE_BITS'(CONVERT_PRE_END);
        muxi_next  = cycle_next >= CYCLE_BITS'(CONVERT_MUX_START);
      end
      STEP_CONVERT_Q: begin
        xhold_next = 1'b1;
        pre_next   = cycle_next >= CYCLE_BITS'(CONVERT_Q_PRE_START)
                  && cycle_next < CYCLE_BITS'(CONVERT_PRE_END);
        muxq_next  = cycle_next >= CYCLE_BITS'(CONVERT_MUX_START);
      end
      STEP_DONE: begin
        xhold_next = 1'b1;
        cint_next  = cycle_next >= CYCLE_BITS'(DONE_CINT_START);
        done_next  = cycle_next >= CYCLE_BITS'(DONE_FLAG_START);
      end
      default: ;
    endcase
  end

  always_ff @(posedge CLKC or posedge PD) begin
    if (PD) begin
      {EMIT, READY, DONE} <= '0;
      {FINE, JOIN} <= '0;
      {HOLDV, TRACK, PRESET, COARSE, CINT} <= '1;
      {XHOLD, PRE, MUXI, MUXQ} <= '0;
    end else begin
      EMIT   <= emit_next;
      READY  <= ready_next;
      DONE   <= done_next;
      HOLDV  <= holdv_next;
      TRACK  <= track_next;
      PRESET <= preset_next;
      COARSE <= coarse_next;
      FINE   <= fine_next;
      JOIN   <= join_next;
      CINT   <= cint_next;
      XHOLD  <= xhold_next;
      PRE    <= pre_next;
      MUXI   <= muxi_next;
      MUXQ   <= muxq_next;
    end
  end

  // single-slope count
  // The counter starts with ramp cycle 0. The synchronised sample of the
  // comparator taken at the start of ramp cycle m is seen in count cycle
  // m + COMPARE_LATENCY - 1, so the window runs that much past the ramp.
  localparam int unsigned WINDOW_FIRST = COMPARE_LATENCY - 1;
  localparam int unsigned WINDOW_LAST  = RAMP_CYCLES + COMPARE_LATENCY - 2;
  localparam int unsigned WINDOW_END   = WINDOW_LAST + 1;

  logic                  ramp_start;
  logic                  counting;
  logic                  channel_q;
  logic [COUNT_BITS-1:0] count;
  logic                  previous;
  logic                  armed;
  logic                  stopped;
  logic [COUNT_BITS-1:0] crossing;
  logic [COUNT_BITS-1:0] steps;
  logic signed [COUNT_BITS+1:0] offset;
  logic signed [COUNT_BITS+1:0] signed_code;
  logic [CODE_BITS-1:0]  code;

  assign ramp_start = (step_next == STEP_CONVERT_I || step_next == STEP_CONVERT_Q)
                   && cycle_next == CYCLE_BITS'(CONVERT_RAMP_START);

  always_ff @(posedge CLKC or posedge PD) begin
    if (PD) begin
      counting <= 1'b0;
      channel_q  <= 1'b0;
      count    <= '0;
      previous <= 1'b0;
      armed    <= 1'b0;
      stopped  <= 1'b0;
      crossing <= '0;
    end else if (ramp_start) begin
      counting <= 1'b1;
      channel_q  <= step_next == STEP_CONVERT_Q;
      count    <= '0;
      previous <= 1'b0;
      armed    <= 1'b0;
      stopped  <= 1'b0;
      crossing <= '0;
    end else if (counting) begin
      count <= count + 1'b1;
      if (count >= COUNT_BITS'(WINDOW_FIRST) && count <= COUNT_BITS'(WINDOW_LAST)) begin
        previous <= above;
        if (!armed) begin
          armed <= previous && above;
        end else if (!stopped && !above) begin
          stopped  <= 1'b1;
          crossing <= count;
        end
      end
      if (count == COUNT_BITS'(WINDOW_END)) counting <= 1'b0;
    end
  end

  // a count that never arms reads as the lowest input, one that never stops as the highest
  localparam int CODE_MAX = 2 ** (CODE_BITS - 1) - 1;
  localparam int CODE_MIN = -(2 ** (CODE_BITS - 1));

  assign steps = !armed   ? '0
               : !stopped ? COUNT_BITS'(RAMP_CYCLES)
               :            crossing - COUNT_BITS'(COMPARE_LATENCY);

  assign offset      = $signed({2'b00, steps}) - CODE_ZERO;
  assign signed_code = channel_q ? Q_SIGN * offset : I_SIGN * offset;
  assign code        = signed_code > CODE_MAX ? CODE_BITS'(CODE_MAX)
                     : signed_code < CODE_MIN ? CODE_BITS'(CODE_MIN)
                     :                          signed_code[CODE_BITS-1:0];

  always_ff @(posedge CLKC or posedge PD) begin
    if (PD) begin
      I <= '0;
      Q <= '0;
    end else if (counting && count == COUNT_BITS'(WINDOW_END)) begin
      if (channel_q) Q <= code;
      else         I <= code;
    end
  end

endmodule
