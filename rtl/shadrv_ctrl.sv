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
  // its cleared value while idle with en low, so a clear released near a clock
  // edge cannot upset the machine.
  logic burst_clear_n;

  assign burst_clear_n = rst_n & ~pd & ~test;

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
  // Levels taken at each edge
  // --------------------------------------------------------------------------

  // The burst ends with the pull-ups masked and leg A held low. For half a
  // clock leg B drains C0 through its current-limited bleed, and only then
  // does the brake short both legs. Braking at once would push leg A about
  // vdd/2 below ground.
  //
  // order: req_a, req_b, enable_p, release (brake inverted, so a clear brakes), bleed
  logic [4:0] rise_level;
  logic [4:0] fall_level;

  assign rise_level = {state_next == RUN,
                       state_next == STOP,
                       state_next == RUN,
                       state_next == RUN || state_next == STOP,
                       state_next == STOP};

  assign fall_level = {1'b0,
                       state == RUN || state == STOP,
                       state == ARM || state == RUN,
                       state == ARM || state == RUN,
                       state == STOP};

  // --------------------------------------------------------------------------
  // Double-edge outputs
  // --------------------------------------------------------------------------

  // These outputs change on both clock edges, which no single flop can do.
  // Each is the XOR of a rising-edge and a falling-edge flop, and only one of
  // the two changes at any edge, so the XOR output never glitches in
  // operation. Both flops of a pair can change together only on a clear,
  // which pd and test also mask at the output gate.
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

  // Test mode holds the bridge off and reports an empty signature until the
  // sequencer is placed here.
  assign sig  = '0;
  assign done = 1'b0;

  // --------------------------------------------------------------------------
  // Output gate
  // --------------------------------------------------------------------------

  // Requests and enables are gated separately, two independent paths to off.
  logic request_allowed;
  logic enable_allowed;

  assign request_allowed = ~pd & ~test;
  assign enable_allowed  = ~pd & ~test;

  assign req_a    = paired[4]  & request_allowed;
  assign req_b    = paired[3]  & request_allowed;
  assign enable_p = paired[2]  & enable_allowed;
  assign enable_n = enable_allowed;
  assign brake    = ~paired[1] & enable_allowed;

  // pd holds both bleeds on, so a transducer released mid-burst rings down
  // through them instead of between the drain junctions. Test mode reads
  // floating legs and keeps them off. Reset leaves the legs to the brake, and
  // rst_n also masks the flop pair, whose clear can drop both flops at once.
  assign bleed    = ((paired[0] & rst_n) | pd) & ~test;

endmodule
