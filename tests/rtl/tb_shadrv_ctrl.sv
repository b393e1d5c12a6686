`timescale 1ns/1ps
// ============================================================================
// tb_shadrv_ctrl.sv            self-checking testbench of shadrv_ctrl
// ============================================================================

module tb_shadrv_ctrl;

  // --------------------------------------------------------------------------
  // Clock and stimulus
  // --------------------------------------------------------------------------

  localparam realtime PERIOD  = 3333.0;
  localparam realtime QUARTER = PERIOD / 4.0;
  localparam realtime SETTLE  = 10.0;

  logic       clk   = 1'b0;
  logic       en    = 1'b0;
  logic       pd    = 1'b0;
  logic       test  = 1'b0;
  logic       rst_n;
  logic       sense_a = 1'b0;
  logic       sense_b = 1'b0;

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

  always #(PERIOD / 2.0) clk = ~clk;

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

  function automatic logic [5:0] bridge();
    return {req_a, req_b, enable_p, enable_n, brake, bleed};
  endfunction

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

  int bleed_falls = 0;

  always @(negedge bleed) bleed_falls++;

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
    #(QUARTER);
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
        #(QUARTER);
        en = 1'b0;
      end
      after_rise();
      expect_bridge(HIGH_LEVELS, $sformatf("%s P_k+%0d", name, c));
      after_fall();
      expect_bridge(LOW_LEVELS, $sformatf("%s N_k+%0d", name, c));
    end

    if (follow >= 2) begin
      #(QUARTER);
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
      #(QUARTER);
      en = 1'b1;
    end else if (follow == 2) begin
      #(QUARTER);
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

  // Icarus mishandles $isunknown on a concatenation, so the check uses the
  // XOR reduction, which is x whenever any bit is x or z.
  task automatic expect_known(input string where);
    check((^{req_a, req_b, enable_p, enable_n, brake, bleed, sig, done}) !== 1'bx,
          $sformatf("%s: unknown output %b %b %b", where, bridge(), sig, done));
  endtask

  // --------------------------------------------------------------------------
  // Test sequence
  // --------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-on reset
    rst_n = 1'b0;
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
    #(PERIOD / 8.0);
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
    #(QUARTER);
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
      #(QUARTER);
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

    // test mode holds the bridge off
    in_low_phase();
    test = 1'b1;
    #1;
    expect_bridge(OFF_LEVELS, "test asserted");
    en = 1'b1;
    for (int c = 1; c <= 4; c++) begin
      after_rise();
      expect_bridge(OFF_LEVELS, "test, P");
      after_fall();
      expect_bridge(OFF_LEVELS, "test, N");
    end
    en = 1'b0;

    // Test mode needs floating legs, so its gate alone must hold the bleeds off.
    force dut.rise_half = 5'b11101;
    #1;
    expect_bridge(OFF_LEVELS, "test gate alone");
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
    burst(1, 0, "after test");

    // reset mid-burst
    in_low_phase();
    en = 1'b1;
    repeat (5) @(posedge clk);
    #(PERIOD / 8.0);
    rst_n = 1'b0;
    #1;
    expect_known("reset mid-burst");
    expect_bridge(IDLE_LEVELS, "reset mid-burst");
    in_low_phase();
    en = 1'b0;
    after_rise();
    expect_bridge(IDLE_LEVELS, "reset held");

    // Reset is not power-down: the brake holds both legs and the bleeds stay
    // off, unless pd comes as well. rst_n masks the bleed's flop pair itself.
    force dut.rise_half = 5'b00001;
    #1;
    expect_bridge(IDLE_LEVELS, "reset gate alone");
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

    check(overlaps == 0, $sformatf("%0d request overlaps", overlaps));
    check(stray_changes == 0, $sformatf("%0d changes away from an edge", stray_changes));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "shadrv_ctrl testbench failed");
    $finish(0);
  end

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------

  initial begin
    #(PERIOD * 400);
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "shadrv_ctrl testbench timed out");
  end

endmodule
