`timescale 1ns/1ps
// ============================================================================
// shadrv_ctrl.sv               burst framing and test-mode control
// ============================================================================

module shadrv_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       pd,
  input  logic       test,
  input  logic       rst_n,
  input  logic       listen,
  input  logic       damped,
  input  logic       sense_a,
  input  logic       sense_b,
  output logic       req_a,
  output logic       req_b,
  output logic       enable_p,
  output logic       enable_n,
  output logic       brake,
  output logic       bleed,
  output logic [9:0] sig,
  output logic       done
);

  // --------------------------------------------------------------------------
  // Clears
  // --------------------------------------------------------------------------

  // pd and test clear the burst machine asynchronously, so the bridge returns
  // to the brake state even with the clock stopped. Every flop's input equals
  // its cleared value while idle with en low, except the brake hold count,
  // so a clear released near a clock edge can at worst delay the release of
  // leg A into listen by one clock. The sequencer is held clear outside test
  // mode and under pd, so every entry to test mode starts it afresh.
  logic burst_clear_n;
  logic sequence_clear_n;

  assign burst_clear_n    = rst_n & ~pd & ~test;
  assign sequence_clear_n = rst_n & ~pd & test;

  // --------------------------------------------------------------------------
  // Burst framing, rising edge
  // --------------------------------------------------------------------------

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    ARM   = 2'd1,
    RUN   = 2'd2,
    STOP  = 2'd3
  } burst_state_t;

  burst_state_t state;
  burst_state_t state_next;
  logic         en_seen;

  always_comb begin
    state_next = IDLE;
    case (state)
      IDLE: if (en)      state_next = ARM;
      ARM:               state_next = RUN;
      RUN:  if (en_seen) state_next = RUN;
            else         state_next = STOP;
      STOP: if (en)      state_next = ARM;
    endcase
  end

  always_ff @(posedge clk or negedge burst_clear_n) begin
    if (!burst_clear_n) begin
      state   <= IDLE;
      en_seen <= 1'b0;
    end else begin
      state   <= state_next;
      en_seen <= en;
    end
  end

  // --------------------------------------------------------------------------
  // Brake hold before listen
  // --------------------------------------------------------------------------

  // Released while the transducer still rings, leg A would swing past the
  // drain junctions, so the brake is held for a fixed count of clocks after
  // every burst end and every release of the clear before listen may release
  // leg A. damped selects the short count, for a burst whose ring the bench
  // has already driven out.
  localparam int HOLD_CLOCKS        = 32;
  localparam int HOLD_CLOCKS_DAMPED = 4;

  logic [5:0] hold_count;
  logic [5:0] hold_count_next;
  logic       hold_done;
  logic       listen_next;
  logic       listening;

  always_comb begin
    if (state != IDLE || state_next != IDLE) hold_count_next = '0;
    else if (hold_count == 6'(HOLD_CLOCKS))   hold_count_next = hold_count;
    else                                      hold_count_next = hold_count + 6'd1;
  end

  assign hold_done   = hold_count_next >= (damped ? 6'(HOLD_CLOCKS_DAMPED) : 6'(HOLD_CLOCKS));
  assign listen_next = state_next == IDLE && listen && hold_done;

  always_ff @(posedge clk or negedge burst_clear_n) begin
    if (!burst_clear_n) begin
      hold_count <= '0;
      listening  <= 1'b0;
    end else begin
      hold_count <= hold_count_next;
      listening  <= listen_next;
    end
  end

  // --------------------------------------------------------------------------
  // Levels taken at each edge
  // --------------------------------------------------------------------------

  // The burst ends with the pull-ups masked and leg A held low. For half a
  // clock leg B drains C0 through its current-limited bleed, and only then
  // does the brake short both legs. Braking at once would push leg A about
  // vdd/2 below ground.
  //
  // Listen raises req_a with the pull-ups masked and the brake released, so
  // leg B stays on its pull-down through phase a while both devices of leg A
  // are off. No control line is added for it.
  //
  // order: req_a, req_b, enable_p, release (brake inverted, so a clear brakes), bleed
  logic [4:0] rise_level;
  logic [4:0] fall_level;

  assign rise_level = {state_next == RUN || listen_next,
                       state_next == STOP,
                       state_next == RUN,
                       state_next == RUN || state_next == STOP || listen_next,
                       state_next == STOP};

  assign fall_level = {listening,
                       state == RUN || state == STOP,
                       state == ARM || state == RUN,
                       state == ARM || state == RUN || listening,
                       state == STOP};

  // --------------------------------------------------------------------------
  // Double-edge outputs
  // --------------------------------------------------------------------------

  // These outputs change on both clock edges, which no single flop can do.
  // Each is the XOR of a rising-edge and a falling-edge flop, and only one of
  // the two changes at any edge, so the XOR output never glitches in
  // operation. Both flops of a pair can change together only on a clear,
  // which the output gate masks. The sequencer's outputs use the same scheme.
  logic [4:0] rise_half;
  logic [4:0] fall_half;
  logic [4:0] paired;

  always_ff @(posedge clk or negedge burst_clear_n) begin
    if (!burst_clear_n) rise_half <= '0;
    else                rise_half <= rise_level ^ fall_half;
  end

  always_ff @(negedge clk or negedge burst_clear_n) begin
    if (!burst_clear_n) fall_half <= '0;
    else                fall_half <= fall_level ^ rise_half;
  end

  assign paired = rise_half ^ fall_half;

  // --------------------------------------------------------------------------
  // Test-mode sequencer
  // --------------------------------------------------------------------------

  // One output device at a time, each for one clock. A step's request and the
  // mask that admits its device change at the rising edge that starts it. The
  // mask that removes the device changes at the falling edge, where both sense
  // bits are latched, half a clock before the next step's phase change.
  //
  // started is the only flop whose input differs from its cleared value when
  // the clear is released, so a release near a rising edge can at worst delay
  // the sequence by one clock, whatever encoding synthesis gives step.
  typedef enum logic [2:0] {
    WAIT     = 3'd0,
    ALL_OFF  = 3'd1,
    A_UP     = 3'd2,
    A_DOWN   = 3'd3,
    B_UP     = 3'd4,
    B_DOWN   = 3'd5,
    FINISHED = 3'd6
  } test_step_t;

  test_step_t step;
  test_step_t step_next;
  logic       started;

  always_ff @(posedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) started <= 1'b0;
    else                   started <= 1'b1;
  end

  always_comb begin
    case (step)
      WAIT:    if (started) step_next = ALL_OFF;
               else         step_next = WAIT;
      ALL_OFF: step_next = A_UP;
      A_UP:    step_next = A_DOWN;
      A_DOWN:  step_next = B_UP;
      B_UP:    step_next = B_DOWN;
      default: step_next = FINISHED;
    endcase
  end

  always_ff @(posedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) step <= WAIT;
    else                   step <= step_next;
  end

  // The analog top has no per-device enables. Leg A pull-up is req_a with
  // enable_p, leg A pull-down req_b with enable_n, leg B pull-up req_b with
  // enable_p and leg B pull-down req_a with enable_n.
  //
  // order: req_a, req_b, enable_p, enable_n
  logic [3:0] test_rise_level;
  logic [3:0] test_fall_level;

  assign test_rise_level = {step_next == A_UP   || step_next == B_DOWN,
                            step_next == A_DOWN || step_next == B_UP,
                            step_next == A_UP   || step_next == B_UP,
                            step_next == A_DOWN || step_next == B_DOWN};

  assign test_fall_level = {step == A_UP   || step == B_DOWN,
                            step == A_DOWN || step == B_UP,
                            1'b0,
                            1'b0};

  logic [3:0] test_rise_half;
  logic [3:0] test_fall_half;
  logic [3:0] test_paired;

  always_ff @(posedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) test_rise_half <= '0;
    else                   test_rise_half <= test_rise_level ^ test_fall_half;
  end

  always_ff @(negedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) test_fall_half <= '0;
    else                   test_fall_half <= test_fall_level ^ test_rise_half;
  end

  assign test_paired = test_rise_half ^ test_fall_half;

  // Signature, shifted in at the falling edge of each step from ALL_OFF to
  // B_DOWN. sig[9:8] holds {sense_a, sense_b} of ALL_OFF and sig[1:0] those of
  // B_DOWN, so a sound bridge gives 00 10 00 01 00 (10'b0010000100). done
  // rises with the last pair and holds, with sig, until the sequencer clears.
  logic latch_step;

  assign latch_step = step != WAIT && step != FINISHED;

  always_ff @(negedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) begin
      sig  <= '0;
      done <= 1'b0;
    end else begin
      if (latch_step) sig <= {sig[7:0], sense_a, sense_b};
      done <= done | (step == B_DOWN);
    end
  end

  // --------------------------------------------------------------------------
  // Output gate
  // --------------------------------------------------------------------------

  // pd wins over test, and test over reset. Requests and enables are gated
  // separately, two independent paths to off.
  //
  // Reset must leave the bridge braked, as between bursts, because the
  // transducer may still ring: both pull-downs on, pull-ups masked, requests
  // low and the bleeds off. rst_n therefore forces the brake and masks every
  // other output taken from a double-edge pair. A clear drops both flops of a
  // pair at once and their XOR can pulse for the skew between them, and these
  // gates close on a shorter path than clear, flop and XOR, so the pulse never
  // reaches a pin. pd and test mask the pairs that they clear in the same way.
  logic burst_request_allowed;
  logic burst_enable_allowed;
  logic test_request_allowed;
  logic test_enable_allowed;

  assign burst_request_allowed = rst_n & ~pd & ~test;
  assign burst_enable_allowed  = rst_n & ~pd & ~test;
  assign test_request_allowed  = rst_n & ~pd & test;
  assign test_enable_allowed   = rst_n & ~pd & test;

  assign req_a    = (paired[4] & burst_request_allowed) | (test_paired[3] & test_request_allowed);
  assign req_b    = (paired[3] & burst_request_allowed) | (test_paired[2] & test_request_allowed);
  assign enable_p = (paired[2] & burst_enable_allowed)  | (test_paired[1] & test_enable_allowed);

  // The test term is not gated by test itself. Its pair is clear whenever test
  // is low, and leaving test mode during a pull-down step then cannot drop
  // enable_n between the two terms.
  assign enable_n = ~pd & (~test | (test_paired[0] & rst_n));

  assign brake    = (~paired[1] | ~rst_n) & ~pd & ~test;

  // pd holds both bleeds on, so a transducer released mid-burst rings down
  // through them instead of between the drain junctions. Test mode reads
  // floating legs and keeps them off.
  assign bleed    = ((paired[0] & rst_n) | pd) & ~test;

endmodule
