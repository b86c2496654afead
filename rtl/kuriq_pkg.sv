package kuriq_pkg;

  // wake length: benches that start awake build with KURIQ_SHORT_WAKE
  localparam int unsigned WAKE_FULL_CYCLES  = 290;
  localparam int unsigned WAKE_SHORT_CYCLES = 100;
`ifdef KURIQ_SHORT_WAKE
  localparam int unsigned WAKE_CYCLES = WAKE_SHORT_CYCLES;
`else
  localparam int unsigned WAKE_CYCLES = WAKE_FULL_CYCLES;
`endif
  localparam int unsigned HOLDV_CYCLES = WAKE_CYCLES / 2;

  // memory samples
  localparam int unsigned COARSE_CYCLES = 40;
  localparam int unsigned FINE_CYCLES   = 60;
  localparam int unsigned IDLE_CYCLES   = 1;
  // X is held at RAMP through the first cycles of each fine sample, so the fine
  // write starts balanced instead of slewing X up from M2's gate level
  localparam int unsigned FINE_HOLD_CYCLES = 4;

  // light on
  localparam int unsigned SETTLE_CYCLES    = 80;
  localparam int unsigned INTEGRATE_CYCLES = 160;

  // hold: JOIN opens in cycle 0, XHOLD and PRE follow one idle cycle later
  localparam int unsigned HOLD_CYCLES      = 8;
  localparam int unsigned HOLD_CLAMP_START = 1;

  // conversions, cycles counted from the start of each convert step
  localparam int unsigned CONVERT_Q_PRE_START = 2;
  localparam int unsigned CONVERT_PRE_END     = 6;
  localparam int unsigned CONVERT_MUX_START   = 7;
  localparam int unsigned CONVERT_RAMP_START  = 8;
  localparam int unsigned RAMP_CYCLES         = 128;
  localparam int unsigned CONVERT_CYCLES      = CONVERT_RAMP_START + RAMP_CYCLES;

  // comparator path: two synchroniser stages between the sample and the count
  localparam int unsigned COMPARE_LATENCY = 2;

  // done: CINT closes one idle cycle after MUXQ opens, DONE rises with the Q code
  localparam int unsigned DONE_CINT_START = 1;
  localparam int unsigned DONE_FLAG_START = COMPARE_LATENCY;

  // codes: I = 64 - N, Q = N - 64
  localparam int unsigned CODE_BITS = 7;
  localparam int          CODE_ZERO = 64;
  localparam int          I_SIGN    = -1;
  localparam int          Q_SIGN    = 1;

  typedef enum logic [3:0] {
    STEP_OFF,
    STEP_WAKE,
    STEP_COARSE_FIRST,
    STEP_IDLE_FIRST,
    STEP_FINE_FIRST,
    STEP_IDLE_SECOND,
    STEP_COARSE_SECOND,
    STEP_IDLE_THIRD,
    STEP_FINE_SECOND,
    STEP_IDLE_FOURTH,
    STEP_SETTLE,
    STEP_INTEGRATE,
    STEP_HOLD,
    STEP_CONVERT_I,
    STEP_CONVERT_Q,
    STEP_DONE
  } step_t;

  // zero for OFF and DONE, which only PD leaves
  function automatic int unsigned step_cycles(step_t step);
    case (step)
      STEP_WAKE:          return WAKE_CYCLES;
      STEP_COARSE_FIRST,
      STEP_COARSE_SECOND: return COARSE_CYCLES;
      STEP_FINE_FIRST,
      STEP_FINE_SECOND:   return FINE_CYCLES;
      STEP_IDLE_FIRST,
      STEP_IDLE_SECOND,
      STEP_IDLE_THIRD,
      STEP_IDLE_FOURTH:   return IDLE_CYCLES;
      STEP_SETTLE:        return SETTLE_CYCLES;
      STEP_INTEGRATE:     return INTEGRATE_CYCLES;
      STEP_HOLD:          return HOLD_CYCLES;
      STEP_CONVERT_I,
      STEP_CONVERT_Q:     return CONVERT_CYCLES;
      default:            return 0;
    endcase
  endfunction

endpackage
