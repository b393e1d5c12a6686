`timescale 1ns/1ps
// ============================================================================
// tb_shadrv_ctrl.sv            self-checking testbench of shadrv_ctrl
// ============================================================================

module tb_shadrv_ctrl;

  // --------------------------------------------------------------------------
  // Clock and stimulus
  // --------------------------------------------------------------------------

  localparam realtime BURST_PERIOD = 3333.0;
  localparam realtime TEST_PERIOD  = 1000.0;
  localparam realtime SETTLE       = 10.0;
  localparam realtime SENSE_DELAY  = 150.0;

  realtime    period  = BURST_PERIOD;
  realtime    quarter = BURST_PERIOD / 4.0;

  // pd and test are set in the first initial statement, not where they are
  // declared, so that the clears see their first edge at time 0.
  logic       clk   = 1'b0;
  logic       en    = 1'b0;
  logic       pd;
  logic       test;
  logic       rst_n;
  logic       listen;
  logic       damped;
  logic       sense_a;
  logic       sense_b;

  logic       req_a;
  logic       req_b;
  logic       enable_p;
  logic       enable_n;
  logic       brake;
  logic       bleed;
  logic [9:0] sig;
  logic       done;

  shadrv_ctrl dut (
    .clk      (clk),
    .en       (en),
    .pd       (pd),
    .test     (test),
    .rst_n    (rst_n),
    .listen   (listen),
    .damped   (damped),
    .sense_a  (sense_a),
    .sense_b  (sense_b),
    .req_a    (req_a),
    .req_b    (req_b),
    .enable_p (enable_p),
    .enable_n (enable_n),
    .brake    (brake),
    .bleed    (bleed),
    .sig      (sig),
    .done     (done)
  );

  always #(period / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Legs and sense
  // --------------------------------------------------------------------------

  // Each leg follows the device that conducts and keeps its level while it
  // floats. The pull-downs follow the predriver's gate: phase or brake, with
  // enable_n. Tasks can drive the sense inputs directly instead.
  bit   legs_drive_sense = 1'b1;
  logic leg_a = 1'b0;
  logic leg_b = 1'b0;
  logic sense_a_direct = 1'b0;
  logic sense_b_direct = 1'b0;
  logic sense_a_leg;
  logic sense_b_leg;

  always @* begin
    if (req_a & enable_p)                              leg_a = 1'b1;
    else if (((req_b | brake) & enable_n) | bleed)     leg_a = 1'b0;
    if (req_b & enable_p)                              leg_b = 1'b1;
    else if (((req_a | brake) & enable_n) | bleed)     leg_b = 1'b0;
  end

  assign #(SENSE_DELAY) sense_a_leg = leg_a;
  assign #(SENSE_DELAY) sense_b_leg = leg_b;

  assign sense_a = legs_drive_sense ? sense_a_leg : sense_a_direct;
  assign sense_b = legs_drive_sense ? sense_b_leg : sense_b_direct;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Expected bridge levels, in the order req_a req_b enable_p enable_n brake bleed
  localparam logic [5:0] IDLE_LEVELS  = 6'b000110;
  localparam logic [5:0] OFF_LEVELS   = 6'b000000;
  localparam logic [5:0] PD_LEVELS    = 6'b000001;
  localparam logic [5:0] ARMED_LEVELS = 6'b001100;
  localparam logic [5:0] HIGH_LEVELS  = 6'b101100;
  localparam logic [5:0] LOW_LEVELS   = 6'b011100;
  localparam logic [5:0] DRAIN_LEVELS = 6'b010101;
  localparam logic [5:0] BRAKE_LEVELS = 6'b010111;
  localparam logic [5:0] LISTEN_LEVELS = 6'b100100;

  localparam int HOLD_CLOCKS        = 32;
  localparam int HOLD_CLOCKS_DAMPED = 4;

  function automatic logic [5:0] bridge();
    return {req_a, req_b, enable_p, enable_n, brake, bleed};
  endfunction

  // Test-mode levels after each edge of a step, from ALL_OFF to B_DOWN
  function automatic logic [5:0] step_rise_levels(input int step);
    case (step)
      0:       return 6'b000000;
      1:       return 6'b101000;
      2:       return 6'b010100;
      3:       return 6'b011000;
      default: return 6'b100100;
    endcase
  endfunction

  function automatic logic [5:0] step_fall_levels(input int step);
    case (step)
      0:       return 6'b000000;
      1:       return 6'b100000;
      2:       return 6'b010000;
      3:       return 6'b010000;
      default: return 6'b100000;
    endcase
  endfunction
  localparam logic [9:0] GOOD_SIGNATURE = 10'b00_10_00_01_00;

  task automatic expect_bridge(input logic [5:0] levels, input string where);
    check(bridge() === levels,
          $sformatf("%s: bridge %b, expected %b", where, bridge(), levels));
    check(sig === 10'b0 && done === 1'b0,
          $sformatf("%s: sig %b done %b, expected zero", where, sig, done));
  endtask

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  // Every bridge output may change only at a clock edge or at a change of
  // pd, test or rst_n. Requests must never overlap.
  realtime last_event = 0.0;
  int      req_a_pulses = 0;
  int      overlaps = 0;
  int      stray_changes = 0;

  always @(clk or pd or test or rst_n) last_event = $realtime;

  always @(req_a or req_b or enable_p or enable_n or brake or bleed) begin
    if ($realtime != last_event) begin
      stray_changes++;
      $display("FAIL at %0t: bridge changed away from a clock edge", $time);
    end
  end

  always @(posedge req_a) req_a_pulses++;

  // sig and done may change only at a falling edge or at a change of pd, test
  // or rst_n.
  realtime last_latch_event = 0.0;
  int      stray_signature_changes = 0;

  always @(negedge clk or pd or test or rst_n) last_latch_event = $realtime;

  always @(sig or done) begin
    if ($realtime != last_latch_event) begin
      stray_signature_changes++;
      $display("FAIL at %0t: sig or done changed away from a falling edge", $time);
    end
  end

  // In test mode at most one output device may conduct, and brake and bleeds
  // stay off. The check waits 1 ps for the gates to follow a change of test.
  int test_violations = 0;

  always @(req_a or req_b or enable_p or enable_n or brake or bleed or test) begin
    #0.001;
    if (test === 1'b1) begin
      int devices;
      devices = (req_a & enable_p) + (req_b & enable_n) + (req_b & enable_p) + (req_a & enable_n);
      if (devices > 1 || brake !== 1'b0 || bleed !== 1'b0) begin
        test_violations++;
        $display("FAIL at %0t: test mode with %0d devices on, brake %b, bleed %b",
                 $time, devices, brake, bleed);
      end
    end
  end

  int bleed_falls = 0;

  always @(negedge bleed) bleed_falls++;

  // Leg A may be released (req_a with the pull-ups masked and the brake off)
  // only outside test mode, in exactly the listen levels, and only after a
  // rising edge that saw listen high.
  logic listen_at_rise = 1'b0;
  int   listen_violations = 0;

  always @(posedge clk) listen_at_rise = listen;

  always @(req_a or req_b or enable_p or enable_n or brake or bleed or test) begin
    #0.001;
    if (test === 1'b0 && req_a === 1'b1 && enable_p === 1'b0 && brake === 1'b0) begin
      if (bridge() !== LISTEN_LEVELS || listen_at_rise !== 1'b1) begin
        listen_violations++;
        $display("FAIL at %0t: leg A released with bridge %b, listen %b at the last rising edge",
                 $time, bridge(), listen_at_rise);
      end
    end
  end

  always @(req_a or req_b) begin
    if (req_a === 1'b1 && req_b === 1'b1) begin
      overlaps++;
      $display("FAIL at %0t: req_a and req_b high together", $time);
    end
  end

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  task automatic after_rise();
    @(posedge clk);
    #(SETTLE);
  endtask

  task automatic after_fall();
    @(negedge clk);
    #(SETTLE);
  endtask

  task automatic in_low_phase();
    @(negedge clk);
    #(quarter);
  endtask

  // Runs one burst with en high at `cycles` rising edges and checks every
  // half period. `follow` sets en around the end edge P_e: 0 leaves it low,
  // 1 raises it after N_e so that the next burst starts at P_e+1, 2 raises it
  // for P_e alone, which must be ignored, and 3 raises it before P_e and
  // holds it, so that the next burst starts at P_e+1.
  task automatic burst(input int cycles, input int follow, input string name);
    int pulses_before;

    if (en !== 1'b1) begin
      in_low_phase();
      en = 1'b1;
    end

    after_rise();
    expect_bridge(IDLE_LEVELS, {name, " P_k"});
    pulses_before = req_a_pulses;

    after_fall();
    expect_bridge(ARMED_LEVELS, {name, " N_k"});

    for (int c = 1; c <= cycles; c++) begin
      if (c == cycles) begin
        #(quarter);
        en = 1'b0;
      end
      after_rise();
      expect_bridge(HIGH_LEVELS, $sformatf("%s P_k+%0d", name, c));
      after_fall();
      expect_bridge(LOW_LEVELS, $sformatf("%s N_k+%0d", name, c));
    end

    if (follow >= 2) begin
      #(quarter);
      en = 1'b1;
    end

    after_rise();
    expect_bridge(DRAIN_LEVELS, {name, " P_e"});
    after_fall();
    expect_bridge(BRAKE_LEVELS, {name, " N_e"});

    check(req_a_pulses - pulses_before == cycles,
          $sformatf("%s: %0d req_a pulses, expected %0d",
                    name, req_a_pulses - pulses_before, cycles));

    if (follow == 1) begin
      #(quarter);
      en = 1'b1;
    end else if (follow == 2) begin
      #(quarter);
      en = 1'b0;
    end

    if (follow == 0 || follow == 2) begin
      for (int c = 1; c <= 3; c++) begin
        after_rise();
        expect_bridge(IDLE_LEVELS, $sformatf("%s idle P_e+%0d", name, c));
        after_fall();
        expect_bridge(IDLE_LEVELS, $sformatf("%s idle N_e+%0d", name, c));
      end
    end
  endtask

  task automatic expect_test(input logic [5:0] levels, input logic [9:0] signature,
                            input logic finished, input string where);
    check(bridge() === levels,
          $sformatf("%s: bridge %b, expected %b", where, bridge(), levels));
    check(sig === signature && done === finished,
          $sformatf("%s: sig %b done %b, expected %b %b",
                    where, sig, done, signature, finished));
  endtask

  task automatic set_period(input realtime new_period);
    in_low_phase();
    @(negedge clk);
    period  = new_period;
    quarter = new_period / 4.0;
  endtask

  // Walks one test sequence from a test assertion in a low half. The first
  // clock only starts the sequencer. Each step is then checked after its
  // rising edge, just before its falling edge (masks still as the phase change
  // left them) and after its falling edge, where the mask that removes its
  // device drops, one more sense pair has been shifted in, and done rises
  // with the last.
  task automatic walk(input logic [9:0] signature, input string name);
    after_rise();
    expect_test(OFF_LEVELS, 10'b0, 1'b0, {name, " start, P"});
    after_fall();
    expect_test(OFF_LEVELS, 10'b0, 1'b0, {name, " start, N"});
    for (int k = 0; k < 5; k++) begin
      after_rise();
      expect_test(step_rise_levels(k), signature >> (10 - 2 * k), 1'b0,
                  $sformatf("%s step %0d, P", name, k));
      #(period / 2.0 - 2.0 * SETTLE);
      expect_test(step_rise_levels(k), signature >> (10 - 2 * k), 1'b0,
                  $sformatf("%s step %0d, before N", name, k));
      after_fall();
      expect_test(step_fall_levels(k), signature >> (8 - 2 * k), k == 4,
                  $sformatf("%s step %0d, N", name, k));
    end
    for (int c = 1; c <= 3; c++) begin
      after_rise();
      expect_test(OFF_LEVELS, signature, 1'b1, $sformatf("%s finished, P+%0d", name, c));
      after_fall();
      expect_test(OFF_LEVELS, signature, 1'b1, $sformatf("%s finished, N+%0d", name, c));
    end
  endtask

  // Drives the sense inputs with each step's pair only from 20 ns before to
  // 20 ns after its falling edge, and with the complement elsewhere, so that
  // the signature shows where the pairs are latched.
  task automatic walk_latch_window(input logic [9:0] pattern, input string name);
    legs_drive_sense = 1'b0;
    {sense_a_direct, sense_b_direct} = ~pattern[9:8];
    @(posedge clk);
    for (int k = 0; k < 5; k++) begin
      logic [1:0] pair;
      pair = pattern[9 - 2 * k -: 2];
      @(posedge clk);
      {sense_a_direct, sense_b_direct} = ~pair;
      #(period / 2.0 - 20.0);
      {sense_a_direct, sense_b_direct} = pair;
      #(40.0);
      {sense_a_direct, sense_b_direct} = ~pair;
    end
    after_rise();
    expect_test(OFF_LEVELS, pattern, 1'b1, {name, " finished"});
    legs_drive_sense = 1'b1;
  endtask

  // Icarus mishandles $isunknown on a concatenation, so the check uses the
  // XOR reduction, which is x whenever any bit is x or z.
  task automatic expect_known(input string where);
    check((^{req_a, req_b, enable_p, enable_n, brake, bleed, sig, done}) !== 1'bx,
          $sformatf("%s: unknown output %b %b %b", where, bridge(), sig, done));
  endtask

  // Brake hold before listen. Edges are counted from the reference: the
  // release of a clear, or the rising edge at which the burst machine returns
  // to idle (P_e+1, the end of the drain). seen edges have passed already.
  // The brake must hold at every edge before edge released, where leg A is
  // released. in_low_phase passes one more rising edge when it is called
  // just after a falling edge.
  task automatic expect_release(input int seen, input int released, input string name);
    for (int count = seen + 1; count < released; count++) begin
      after_rise();
      expect_bridge(IDLE_LEVELS, $sformatf("%s, brake at edge %0d", name, count));
      after_fall();
      expect_bridge(IDLE_LEVELS, $sformatf("%s, brake after edge %0d", name, count));
    end
    after_rise();
    expect_bridge(LISTEN_LEVELS, $sformatf("%s, listen at edge %0d", name, released));
    after_fall();
    expect_bridge(LISTEN_LEVELS, $sformatf("%s, listen after edge %0d", name, released));
  endtask

  task automatic expect_listen(input int cycles, input string name);
    for (int c = 1; c <= cycles; c++) begin
      after_rise();
      expect_bridge(LISTEN_LEVELS, $sformatf("%s, P+%0d", name, c));
      after_fall();
      expect_bridge(LISTEN_LEVELS, $sformatf("%s, N+%0d", name, c));
    end
  endtask

  task automatic expect_braked(input int cycles, input string name);
    for (int c = 1; c <= cycles; c++) begin
      after_rise();
      expect_bridge(IDLE_LEVELS, $sformatf("%s, P+%0d", name, c));
      after_fall();
      expect_bridge(IDLE_LEVELS, $sformatf("%s, N+%0d", name, c));
    end
  endtask

  // --------------------------------------------------------------------------
  // Test sequence
  // --------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-on reset
    pd     = 1'b0;
    test   = 1'b0;
    rst_n  = 1'b0;
    listen = 1'b0;
    damped = 1'b0;
    #1;
    expect_known("in reset");
    expect_bridge(IDLE_LEVELS, "in reset");
    repeat (2) @(posedge clk);
    in_low_phase();
    rst_n = 1'b1;
    expect_known("after reset");
    after_rise();
    expect_bridge(IDLE_LEVELS, "after reset");

    // single bursts
    burst(1, 0, "burst 1");
    burst(3, 0, "burst 3");
    burst(8, 0, "burst 8");

    // back to back, en raised after N_e and before P_e
    burst(3, 1, "chain 3");
    burst(2, 3, "chain 2");
    burst(8, 0, "chain 8");

    // en at P_e alone is ignored
    burst(2, 2, "ignored");

    // pd mid-burst, asynchronous to the clock
    in_low_phase();
    en = 1'b1;
    repeat (4) @(posedge clk);
    #(period / 8.0);
    pd = 1'b1;
    #1;
    expect_bridge(PD_LEVELS, "pd asserted");
    after_fall();
    expect_bridge(PD_LEVELS, "pd held, N");
    in_low_phase();
    en = 1'b0;
    after_rise();
    expect_bridge(PD_LEVELS, "pd held, P");

    // The output gate alone must hold the bridge off and the bleeds on under
    // pd. Released flops keep the forced value, so their cleared values are
    // put back.
    force dut.rise_half = 5'b11101;
    #1;
    expect_bridge(PD_LEVELS, "pd gate alone, bleed flop set");
    force dut.rise_half = 5'b11100;
    #1;
    expect_bridge(PD_LEVELS, "pd gate alone, bleed flop clear");
    release dut.rise_half;
    dut.rise_half = 5'b00000;
    #1;
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "pd released");
    for (int c = 1; c <= 3; c++) begin
      after_rise();
      expect_bridge(IDLE_LEVELS, "after pd, P");
      after_fall();
      expect_bridge(IDLE_LEVELS, "after pd, N");
    end
    burst(8, 0, "after pd");

    // pd released with en high starts a clean burst
    in_low_phase();
    pd = 1'b1;
    en = 1'b1;
    repeat (3) @(posedge clk);
    #(SETTLE);
    expect_bridge(PD_LEVELS, "pd with en, P");
    in_low_phase();
    pd = 1'b0;
    burst(3, 0, "pd with en");

    // pd during the drain half clock keeps the bleed on without a break
    in_low_phase();
    en = 1'b1;
    after_rise();
    after_fall();
    #(quarter);
    en = 1'b0;
    after_rise();
    expect_bridge(HIGH_LEVELS, "drain run, P");
    after_fall();
    expect_bridge(LOW_LEVELS, "drain run, N");
    after_rise();
    expect_bridge(DRAIN_LEVELS, "drain run, P_e");
    begin : pd_in_drain
      int falls_before;
      falls_before = bleed_falls;
      #(quarter);
      pd = 1'b1;
      #1;
      expect_bridge(PD_LEVELS, "pd in drain");
      after_fall();
      expect_bridge(PD_LEVELS, "pd in drain, N");
      check(bleed_falls == falls_before,
            $sformatf("bleed fell %0d times when pd came in the drain half clock",
                      bleed_falls - falls_before));
    end
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "pd released after drain");
    after_rise();
    expect_bridge(IDLE_LEVELS, "after drain pd, P");

    // ------------------------------------------------------------------
    // Test-mode sequencer at the 1 MHz test clock
    // ------------------------------------------------------------------

    set_period(TEST_PERIOD);

    // a whole sequence; en is ignored
    in_low_phase();
    test = 1'b1;
    en   = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test asserted");
    walk(GOOD_SIGNATURE, "sequence");

    // leaving test mode clears the signature and brakes at once
    in_low_phase();
    en   = 1'b0;
    test = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "test released after done");
    after_rise();
    expect_bridge(IDLE_LEVELS, "after test, P");

    // asserted again, the sequence runs again from the start
    in_low_phase();
    test = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test asserted again");
    walk(GOOD_SIGNATURE, "second sequence");

    // test asserted in a high half waits for the next rising edge
    in_low_phase();
    test = 1'b0;
    @(posedge clk);
    #(quarter);
    test = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test asserted in a high half");
    after_fall();
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "high-half start, N");
    walk(GOOD_SIGNATURE, "high-half start");

    // left in A_DOWN with enable_n high, then restarted
    in_low_phase();
    test = 1'b0;
    in_low_phase();
    test = 1'b1;
    repeat (4) @(posedge clk);
    #(quarter);
    expect_test(step_rise_levels(2), 10'b00_10, 1'b0, "A_DOWN before release");
    test = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "test released in A_DOWN");
    after_fall();
    expect_bridge(IDLE_LEVELS, "released in A_DOWN, N");
    after_rise();
    expect_bridge(IDLE_LEVELS, "released in A_DOWN, P");
    in_low_phase();
    test = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test asserted after A_DOWN release");
    walk(GOOD_SIGNATURE, "restart");

    // latch point and bit order, with sense driven in a window at each
    // falling edge
    in_low_phase();
    test = 1'b0;
    in_low_phase();
    test = 1'b1;
    walk_latch_window(10'b01_11_10_00_10, "latch window");
    in_low_phase();
    test = 1'b0;
    in_low_phase();
    test = 1'b1;
    walk_latch_window(10'b10_00_01_11_01, "latch window inverted");

    // pd in A_UP turns everything off and clears the sequencer. Released,
    // the sequence restarts, and leg A, still floating high from the step
    // that pd cut short, reads high until A_DOWN pulls it down.
    in_low_phase();
    test = 1'b0;
    in_low_phase();
    test = 1'b1;
    repeat (3) @(posedge clk);
    #(quarter);
    expect_test(step_rise_levels(1), 10'b00, 1'b0, "A_UP before pd");
    pd = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "pd in test");
    for (int c = 1; c <= 3; c++) begin
      after_fall();
      expect_test(OFF_LEVELS, 10'b0, 1'b0, "pd in test, N");
      after_rise();
      expect_test(OFF_LEVELS, 10'b0, 1'b0, "pd in test, P");
    end
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "pd released in test");
    walk(10'b10_10_00_01_00, "after pd");

    // pd after done clears the signature
    in_low_phase();
    pd = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "pd after done");
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "pd released after done");
    walk(GOOD_SIGNATURE, "after pd after done");

    // Reset in test mode turns everything off, because test wins over reset,
    // and restarts the sequence. Leg B floats high from B_UP.
    in_low_phase();
    test = 1'b0;
    in_low_phase();
    test = 1'b1;
    repeat (5) @(posedge clk);
    #(quarter);
    expect_test(step_rise_levels(3), 10'b00_10_00, 1'b0, "B_UP before reset");
    rst_n = 1'b0;
    #1;
    expect_known("reset in test");
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "reset in test");
    after_fall();
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "reset in test, N");
    after_rise();
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "reset in test, P");
    in_low_phase();
    rst_n = 1'b1;
    walk(10'b01_11_01_01_00, "after reset in test");

    // The output gate alone must keep the sequencer's pairs off the bridge
    // under pd and reset, and outside test mode.
    pd = 1'b1;
    #1;
    force dut.test_rise_half = 4'b1111;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test gate alone, pd");
    rst_n = 1'b0;
    #1;
    pd = 1'b0;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test gate alone, reset");
    test = 1'b0;
    #1;
    rst_n = 1'b1;
    #1;
    expect_bridge(IDLE_LEVELS, "test gate alone, test low");
    release dut.test_rise_half;
    dut.test_rise_half = 4'b0000;
    #1;
    after_rise();
    expect_bridge(IDLE_LEVELS, "after test gate, P");

    // Test mode needs floating legs, so its gate alone must hold the burst
    // pairs and the bleeds off.
    in_low_phase();
    test = 1'b1;
    force dut.rise_half = 5'b11101;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "burst pairs under test");
    release dut.rise_half;
    dut.rise_half = 5'b00000;
    #1;

    // pd and test together keep the bleeds off, in either order
    in_low_phase();
    pd = 1'b1;
    #1;
    expect_bridge(OFF_LEVELS, "test, then pd");
    after_rise();
    expect_bridge(OFF_LEVELS, "test and pd, P");
    in_low_phase();
    test = 1'b0;
    #1;
    expect_bridge(PD_LEVELS, "test released under pd");
    after_rise();
    expect_bridge(PD_LEVELS, "pd after test, P");
    in_low_phase();
    test = 1'b1;
    #1;
    expect_bridge(OFF_LEVELS, "pd, then test");
    after_fall();
    expect_bridge(OFF_LEVELS, "pd and test, N");
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_bridge(OFF_LEVELS, "pd released under test");

    in_low_phase();
    test = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "test released");
    set_period(BURST_PERIOD);
    burst(1, 0, "after test");

    // reset mid-burst
    in_low_phase();
    en = 1'b1;
    repeat (5) @(posedge clk);
    #(period / 8.0);
    rst_n = 1'b0;
    #1;
    expect_known("reset mid-burst");
    expect_bridge(IDLE_LEVELS, "reset mid-burst");
    in_low_phase();
    en = 1'b0;
    after_rise();
    expect_bridge(IDLE_LEVELS, "reset held");

    // Reset is not power-down: the brake holds both legs and the bleeds stay
    // off, unless pd comes as well. The gate alone must hold that whatever
    // the pairs show, as they can for an instant while their clears land.
    force dut.rise_half = 5'b00001;
    #1;
    expect_bridge(IDLE_LEVELS, "reset gate alone, bleed pair");
    force dut.rise_half = 5'b11111;
    #1;
    expect_bridge(IDLE_LEVELS, "reset gate alone, every pair");
    release dut.rise_half;
    dut.rise_half = 5'b00000;
    #1;
    in_low_phase();
    pd = 1'b1;
    #1;
    expect_bridge(PD_LEVELS, "pd in reset");
    after_rise();
    expect_bridge(PD_LEVELS, "pd in reset, P");
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "pd released in reset");
    in_low_phase();
    rst_n = 1'b1;
    burst(3, 0, "after reset");

    // ------------------------------------------------------------------
    // Listen
    // ------------------------------------------------------------------

    // held high through a burst
    in_low_phase();
    listen = 1'b1;
    burst(8, 0, "listen burst");
    expect_release(2, HOLD_CLOCKS, "listen burst");
    expect_listen(3, "listen held");

    // listen low brakes at the next rising edge, not before, and raised again
    // releases leg A at the next rising edge, because the count has run out
    in_low_phase();
    listen = 1'b0;
    #1;
    expect_bridge(LISTEN_LEVELS, "listen dropped in a low half");
    expect_braked(2, "listen dropped");
    in_low_phase();
    listen = 1'b1;
    #1;
    expect_bridge(IDLE_LEVELS, "listen raised again");
    expect_listen(2, "listen raised again");
    @(posedge clk);
    #(quarter);
    listen = 1'b0;
    after_fall();
    expect_bridge(LISTEN_LEVELS, "listen dropped in a high half, N");
    after_rise();
    expect_bridge(IDLE_LEVELS, "listen dropped in a high half, P");
    after_fall();
    expect_bridge(IDLE_LEVELS, "listen dropped in a high half, N+1");

    // A burst overrides listen: the brake for half a clock from P_k, then a
    // whole first cycle, and the count again after the burst.
    in_low_phase();
    listen = 1'b1;
    after_rise();
    expect_bridge(LISTEN_LEVELS, "listen before a burst");
    burst(3, 0, "burst from listen");
    expect_release(2, HOLD_CLOCKS, "burst from listen");

    // listen raised during the count waits for its end
    in_low_phase();
    listen = 1'b0;
    burst(1, 0, "listen in the count");
    expect_braked(8, "before listen in the count");
    in_low_phase();
    listen = 1'b1;
    expect_release(11, HOLD_CLOCKS, "listen raised in the count");

    // listen raised long after the count, past any wrap of the count,
    // releases leg A at the next rising edge
    in_low_phase();
    listen = 1'b0;
    burst(2, 0, "listen after the count");
    expect_braked(70, "idle past the count");
    @(posedge clk);
    #(quarter);
    listen = 1'b1;
    after_fall();
    expect_bridge(IDLE_LEVELS, "listen raised in a high half, N");
    after_rise();
    expect_bridge(LISTEN_LEVELS, "listen raised after the count, P");
    after_fall();
    expect_bridge(LISTEN_LEVELS, "listen raised after the count, N");

    // pd in listen turns everything off at once. Released, the count starts
    // again from the release.
    @(posedge clk);
    #(quarter);
    pd = 1'b1;
    #1;
    expect_bridge(PD_LEVELS, "pd in listen");
    after_fall();
    expect_bridge(PD_LEVELS, "pd in listen, N");
    after_rise();
    expect_bridge(PD_LEVELS, "pd in listen, P");
    in_low_phase();
    pd = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "pd released in listen");
    expect_release(0, HOLD_CLOCKS, "after pd in listen");

    // pd in the middle of the count restarts it
    in_low_phase();
    listen = 1'b0;
    burst(1, 0, "pd in the count");
    in_low_phase();
    listen = 1'b1;
    expect_braked(18, "count before pd");
    in_low_phase();
    pd = 1'b1;
    #1;
    expect_bridge(PD_LEVELS, "pd in the count");
    in_low_phase();
    pd = 1'b0;
    expect_release(0, HOLD_CLOCKS, "after pd in the count");

    // reset in listen forces the brake at once and restarts the count
    @(posedge clk);
    #(quarter);
    rst_n = 1'b0;
    #1;
    expect_known("reset in listen");
    expect_bridge(IDLE_LEVELS, "reset in listen");
    after_fall();
    expect_bridge(IDLE_LEVELS, "reset in listen, N");
    after_rise();
    expect_bridge(IDLE_LEVELS, "reset in listen, P");
    in_low_phase();
    rst_n = 1'b1;
    #1;
    expect_bridge(IDLE_LEVELS, "reset released in listen");
    expect_release(0, HOLD_CLOCKS, "after reset in listen");

    // test in listen: every device off, a whole sequence, and the count
    // again once test falls
    in_low_phase();
    test = 1'b1;
    #1;
    expect_test(OFF_LEVELS, 10'b0, 1'b0, "test in listen");
    walk(GOOD_SIGNATURE, "test in listen");
    in_low_phase();
    test = 1'b0;
    #1;
    expect_bridge(IDLE_LEVELS, "test released in listen");
    expect_release(0, HOLD_CLOCKS, "after test in listen");

    // short count
    in_low_phase();
    damped = 1'b1;
    burst(8, 0, "damped burst");
    expect_release(2, HOLD_CLOCKS_DAMPED, "damped burst");
    expect_listen(2, "damped listen");

    // short count after the release of a clear
    in_low_phase();
    pd = 1'b1;
    in_low_phase();
    pd = 1'b0;
    expect_release(0, HOLD_CLOCKS_DAMPED, "damped after pd");
    in_low_phase();
    rst_n = 1'b0;
    in_low_phase();
    rst_n = 1'b1;
    expect_release(0, HOLD_CLOCKS_DAMPED, "damped after reset");

    // damped dropped before the short count ends: the long count holds
    burst(2, 0, "damped dropped");
    in_low_phase();
    damped = 1'b0;
    expect_release(3, HOLD_CLOCKS, "damped dropped in the count");

    // damped raised in the long count releases at the next rising edge
    burst(2, 0, "damped raised");
    expect_braked(8, "long count before damped");
    in_low_phase();
    damped = 1'b1;
    expect_release(11, 12, "damped raised in the count");

    // damped dropped in listen before the long count has run brakes again
    // until it has
    expect_listen(2, "damped listen before drop");
    in_low_phase();
    damped = 1'b0;
    expect_release(15, HOLD_CLOCKS, "damped dropped in listen");

    in_low_phase();
    listen = 1'b0;
    after_rise();
    expect_bridge(IDLE_LEVELS, "listen left");
    burst(2, 0, "after listen");

    check(overlaps == 0, $sformatf("%0d request overlaps", overlaps));
    check(stray_changes == 0, $sformatf("%0d changes away from an edge", stray_changes));
    check(stray_signature_changes == 0,
          $sformatf("%0d signature changes away from a falling edge", stray_signature_changes));
    check(test_violations == 0, $sformatf("%0d test-mode violations", test_violations));
    check(listen_violations == 0, $sformatf("%0d releases of leg A outside listen", listen_violations));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "shadrv_ctrl testbench failed");
    $finish(0);
  end

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------

  initial begin
    #(BURST_PERIOD * 1500);
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "shadrv_ctrl testbench timed out");
  end

endmodule
