`timescale 1ns/1ps
// ============================================================================
// logicbench.sv                control logic driving the real-number model
// ============================================================================

module logicbench;

  // --------------------------------------------------------------------------
  // Clock and pins
  // --------------------------------------------------------------------------

  localparam realtime TEST_PERIOD = 1000.0;
  localparam realtime SETTLE      = 10.0;

  realtime period  = 3333.0;
  realtime quarter = 3333.0 / 4.0;

  logic       clk = 1'b0;
  logic       en;
  logic       pd;
  logic       test;
  logic       rst_n;
  logic       listen;
  logic       damped;

  logic       req_a;
  logic       req_b;
  logic       enable_p;
  logic       enable_n;
  logic       brake;
  logic       bleed;
  logic       sense_a;
  logic       sense_b;
  logic [9:0] sig;
  logic       done;
  real        outp;
  real        outn;

  always #(period / 2.0) clk = ~clk;

  shadrv_ctrl control (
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

  shadrv_model driver (
    .req_a    (req_a),
    .req_b    (req_b),
    .enable_p (enable_p),
    .enable_n (enable_n),
    .brake    (brake),
    .bleed    (bleed),
    .outp     (outp),
    .outn     (outn),
    .sense_a  (sense_a),
    .sense_b  (sense_b)
  );

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // supply, from the model's own parameter file
  real vdd = 0.0;

  task automatic read_vdd();
    string path, line, name;
    real   value;
    int    file;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "logicbench: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "logicbench: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if ($sscanf(line, "%s %f", name, value) == 2 && name == "vdd") vdd = value;
    end
    $fclose(file);
    if (vdd <= 0.0)
      $fatal(1, "logicbench: no vdd in %s", path);
  endtask

  // --------------------------------------------------------------------------
  // Output monitors
  // --------------------------------------------------------------------------

  // Rising crossings of outp - outn through +0.8 vdd, as the burst row counts
  // them, and the lowest and highest leg since the last clear.
  int  cycles = 0;
  bit  below  = 1'b1;
  real lowest;
  real highest;

  task automatic clear_extremes();
    lowest  = (outp < outn) ? outp : outn;
    highest = (outp > outn) ? outp : outn;
  endtask

  always @(outp or outn) begin
    if (vdd > 0.0) begin
      if (outp - outn > 0.8 * vdd) begin
        if (below) cycles++;
        below = 1'b0;
      end else begin
        below = 1'b1;
      end
    end
    if (outp < lowest)  lowest  = outp;
    if (outn < lowest)  lowest  = outn;
    if (outp > highest) highest = outp;
    if (outn > highest) highest = outn;
  end

  // highest |outp| over a window, sampled at every model step
  real leg_a_peak;
  real leg_b_peak;
  bit  watch_legs = 1'b0;

  always @(outp or outn) begin
    if (watch_legs) begin
      if ((outp < 0 ? -outp : outp) > leg_a_peak) leg_a_peak = (outp < 0 ? -outp : outp);
      if ((outn < 0 ? -outn : outn) > leg_b_peak) leg_b_peak = (outn < 0 ? -outn : outn);
    end
  end

  task automatic watch(input bit on);
    leg_a_peak = 0.0;
    leg_b_peak = 0.0;
    watch_legs = on;
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  task automatic in_low_phase();
    @(negedge clk);
    #(quarter);
  endtask

  task automatic set_period(input realtime new_period);
    in_low_phase();
    @(negedge clk);
    period  = new_period;
    quarter = new_period / 4.0;
  endtask

  task automatic check_rails(input string where);
    check(lowest >= -0.3 && highest <= vdd + 0.3,
          $sformatf("%s: legs from %.3f V to %.3f V, outside -0.3 V and vdd + 0.3 V",
                    where, lowest, highest));
  endtask

  // One burst with en high at `count` rising edges. Edge 1 arms, edges 2 to
  // count + 1 drive, edge count + 2 (P_e) starts the drain of leg B with leg A
  // held low, its falling edge (N_e) brakes, and the next rising edge turns the
  // bleeds off. Cycles are counted through `ring` ns after that.
  task automatic burst(input int count, input realtime ring, input string name);
    int first;

    in_low_phase();
    clear_extremes();
    first = cycles;
    en = 1'b1;
    repeat (count) @(posedge clk);
    in_low_phase();
    en = 1'b0;

    // drain half clock
    @(posedge clk);
    @(posedge clk);
    #(SETTLE);
    check(bleed === 1'b1 && brake === 1'b0 && enable_p === 1'b0,
          $sformatf("%s P_e: bleed %b brake %b enable_p %b", name, bleed, brake, enable_p));
    watch(1'b1);
    @(negedge clk);
    check(leg_a_peak < 0.1 * vdd,
          $sformatf("%s: leg A reached %.3f V while leg B drained", name, leg_a_peak));
    check(outn < 0.1 * vdd,
          $sformatf("%s: leg B at %.3f V when the brake came", name, outn));
    #(SETTLE);
    check(brake === 1'b1 && req_a === 1'b0 && enable_p === 1'b0,
          $sformatf("%s N_e: brake %b req_a %b enable_p %b", name, brake, req_a, enable_p));
    @(posedge clk);
    #(SETTLE);
    check(brake === 1'b1 && bleed === 1'b0,
          $sformatf("%s P_e+1: brake %b bleed %b", name, brake, bleed));

    // braked ring-down
    watch(1'b1);
    #(ring);
    check(leg_a_peak < 0.05 * vdd && leg_b_peak < 0.05 * vdd,
          $sformatf("%s: braked legs reached %.3f V and %.3f V", name, leg_a_peak, leg_b_peak));
    watch(1'b0);
    check(cycles - first == count,
          $sformatf("%s: %0d cycles, expected %0d", name, cycles - first, count));
    check_rails(name);
  endtask

  // Test mode from the braked idle: test rises in a low half, the next edge
  // starts the sequencer, and five steps follow, each latched at its falling
  // edge. done must rise at the fifth latch with 00 10 00 01 00.
  localparam logic [9:0] GOOD_SIGNATURE = 10'b00_10_00_01_00;

  task automatic test_sequence(input string name);
    logic [9:0] seen;

    in_low_phase();
    clear_extremes();
    test = 1'b1;
    @(posedge clk);
    seen = '0;
    for (int k = 0; k < 5; k++) begin
      @(posedge clk);
      #(period / 2.0 - 1.0);
      seen = {seen[7:0], sense_a, sense_b};
      check(done === 1'b0, $sformatf("%s: done high before latch %0d", name, k + 1));
      @(negedge clk);
      #(SETTLE);
    end
    check(sense_a === seen[1] && sense_b === seen[0],
          $sformatf("%s: sense moved at the last latch", name));
    check(done === 1'b1, $sformatf("%s: done low after the last latch", name));
    check(seen === GOOD_SIGNATURE,
          $sformatf("%s: sense read %b at the latch points, expected %b", name, seen, GOOD_SIGNATURE));
    check(sig === GOOD_SIGNATURE,
          $sformatf("%s: sig %b, expected %b", name, sig, GOOD_SIGNATURE));
    repeat (3) @(posedge clk);
    check(sig === GOOD_SIGNATURE && done === 1'b1,
          $sformatf("%s: three clocks on, sig %b done %b", name, sig, done));
    check_rails(name);
  endtask

  // --------------------------------------------------------------------------
  // Parts
  // --------------------------------------------------------------------------

  task automatic burst_part(input real fburst);
    realtime ring;

    period  = 1.0e9 / fburst;
    quarter = period / 4.0;
    ring    = 10.0 * period;

    burst(1, ring, "burst 1");
    burst(3, ring, "burst 3");
    burst(8, ring, "burst 8");

    // pd in the high half of cycle 4 ends the burst at once: no more cycles,
    // every device off, both bleeds on, and the legs brought to ground
    begin : pd_mid_burst
      int first;
      in_low_phase();
      clear_extremes();
      first = cycles;
      en = 1'b1;
      repeat (5) @(posedge clk);
      #(quarter);
      pd = 1'b1;
      #(SETTLE);
      check({req_a, req_b, enable_p, enable_n, brake, bleed} === 6'b000001,
            $sformatf("pd: bridge %b", {req_a, req_b, enable_p, enable_n, brake, bleed}));
      in_low_phase();
      en = 1'b0;
      #(ring);
      watch(1'b1);
      #(period);
      check(leg_a_peak < 0.1 * vdd && leg_b_peak < 0.1 * vdd,
            $sformatf("pd: legs at %.3f V and %.3f V after the ring-down", leg_a_peak, leg_b_peak));
      watch(1'b0);
      check(cycles - first == 4,
            $sformatf("pd: %0d cycles, expected 4", cycles - first));
      check_rails("pd");
      in_low_phase();
      pd = 1'b0;
    end
    burst(3, ring, "after pd");
  endtask

  task automatic test_part();
    set_period(TEST_PERIOD);
    #(period * 5);
    test_sequence("test");

    // leaving test mode brakes and clears, and a new sequence starts afresh
    in_low_phase();
    test = 1'b0;
    #(SETTLE);
    check(sig === 10'b0 && done === 1'b0 && brake === 1'b1,
          $sformatf("test left: sig %b done %b brake %b", sig, done, brake));
    #(period * 5);
    test_sequence("test again");

    // pd in the middle of a sequence clears it; test is taken down under pd
    // and the sequence runs again from the braked idle
    in_low_phase();
    test = 1'b0;
    #(period * 5);
    in_low_phase();
    test = 1'b1;
    repeat (4) @(posedge clk);
    #(quarter);
    pd = 1'b1;
    #(SETTLE);
    check({req_a, req_b, enable_p, enable_n, brake, bleed} === 6'b000000 && sig === 10'b0 && done === 1'b0,
          $sformatf("pd in test: bridge %b sig %b done %b",
                    {req_a, req_b, enable_p, enable_n, brake, bleed}, sig, done));
    in_low_phase();
    test = 1'b0;
    in_low_phase();
    pd = 1'b0;
    #(period * 5);
    test_sequence("test after pd");
  endtask

  // --------------------------------------------------------------------------
  // Listen
  // --------------------------------------------------------------------------

  // Listen holds leg B on its pull-down through phase a and turns off both
  // devices and the bleed of leg A, which then floats on the transducer and
  // its hold capacitor and shows what is left of the ring. The model's own
  // branch conductions are read to tell a floating leg from a held one.
  localparam int HOLD_CLOCKS = 32;
  localparam int UP_A = 0, DOWN_A = 1, UP_B = 2, DOWN_B = 3, BLEED = 4;

  function automatic bit leg_a_floats();
    real now;
    now = $realtime;
    return driver.conduction(UP_A, now) == 0.0 && driver.conduction(DOWN_A, now) == 0.0
        && driver.conduction(UP_B, now) == 0.0 && driver.conduction(DOWN_B, now) == 1.0
        && driver.conduction(BLEED, now) == 0.0;
  endfunction

  function automatic logic [5:0] bridge();
    return {req_a, req_b, enable_p, enable_n, brake, bleed};
  endfunction

  // From the reference edge (the rising edge that ends the drain, or the
  // release of a clear) the brake holds both legs low through edge
  // HOLD_CLOCKS - 1, and leg A is released at edge HOLD_CLOCKS. seen edges
  // have passed already.
  task automatic hold_then_release(input string name, input int seen);
    for (int count = seen + 1; count < HOLD_CLOCKS; count++) begin
      @(posedge clk);
      #(SETTLE);
      check(bridge() === 6'b000110,
            $sformatf("%s, edge %0d: bridge %b, expected the brake", name, count, bridge()));
    end
    check(outp < 0.05 * vdd && outp > -0.05 * vdd && outn < 0.05 * vdd && outn > -0.05 * vdd,
          $sformatf("%s: braked legs at %.3f V and %.3f V before the release", name, outp, outn));
    @(posedge clk);
    #(SETTLE);
    check(bridge() === 6'b100100,
          $sformatf("%s, edge %0d: bridge %b, expected listen", name, HOLD_CLOCKS, bridge()));
    #(100.0);
    check(leg_a_floats(), $sformatf("%s: leg A driven or leg B released in listen", name));
  endtask

  task automatic listen_part(input real fburst);
    realtime ring;
    int      first;

    period  = 1.0e9 / fburst;
    quarter = period / 4.0;
    ring    = 10.0 * period;

    // listen held through an 8-cycle burst
    in_low_phase();
    clear_extremes();
    first = cycles;
    listen = 1'b1;
    en = 1'b1;
    repeat (8) @(posedge clk);
    in_low_phase();
    en = 1'b0;
    repeat (2) @(posedge clk);
    @(posedge clk);
    hold_then_release("listen burst", 0);
    check(cycles - first == 8, $sformatf("listen burst: %0d cycles, expected 8", cycles - first));

    // Leg A follows the motional ring left after the brake, and leg B stays
    // on its pull-down.
    watch(1'b1);
    #(4.0 * period);
    check(leg_a_floats(), "listen: leg A driven or leg B released after four clocks");
    check(leg_a_peak > 0.002 && leg_a_peak < 0.3,
          $sformatf("listen: leg A rang at %.4f V, expected the braked ring's last few 10 mV",
                    leg_a_peak));
    check(leg_b_peak < 0.1 * leg_a_peak,
          $sformatf("listen: leg B reached %.4f V against leg A's %.4f V", leg_b_peak, leg_a_peak));
    watch(1'b0);
    check_rails("listen burst");

    // listen low brakes at the next rising edge, raised again releases at
    // the next, because the count has run out
    in_low_phase();
    listen = 1'b0;
    @(posedge clk);
    #(SETTLE);
    check(bridge() === 6'b000110, $sformatf("listen dropped: bridge %b", bridge()));
    #(100.0);
    check(!leg_a_floats() && driver.conduction(DOWN_A, $realtime) == 1.0,
          "listen dropped: leg A not pulled down");
    in_low_phase();
    listen = 1'b1;
    @(posedge clk);
    #(SETTLE);
    check(bridge() === 6'b100100, $sformatf("listen raised again: bridge %b", bridge()));

    // pd in listen turns every device off and both bleeds on. Released, the
    // count starts again.
    in_low_phase();
    pd = 1'b1;
    #(SETTLE);
    check(bridge() === 6'b000001, $sformatf("pd in listen: bridge %b", bridge()));
    #(ring);
    check(outp < 0.1 * vdd && outp > -0.1 * vdd && outn < 0.1 * vdd && outn > -0.1 * vdd,
          $sformatf("pd in listen: legs at %.3f V and %.3f V", outp, outn));
    in_low_phase();
    pd = 1'b0;
    #(SETTLE);
    check(bridge() === 6'b000110, $sformatf("pd released in listen: bridge %b", bridge()));
    hold_then_release("after pd in listen", 0);
    check_rails("pd in listen");

    // a burst from listen has whole cycles
    burst(3, ring, "burst from listen");
    
    // the burst task returns ten clocks after the reference edge
    hold_then_release("burst from listen", 10);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    string part;
    real   fburst;

    $timeformat(-6, 3, " us", 0);
    read_vdd();
    en    = 1'b0;
    pd    = 1'b0;
    test  = 1'b0;
    rst_n = 1'b0;
    listen = 1'b0;
    damped = 1'b0;
    lowest  = 0.0;
    highest = 0.0;

    if (!$value$plusargs("part=%s", part))
      $fatal(1, "logicbench: no +part=burst|listen|test");

    repeat (2) @(posedge clk);
    in_low_phase();
    rst_n = 1'b1;

    if (part == "burst") begin
      if (!$value$plusargs("fburst=%f", fburst))
        $fatal(1, "logicbench: no +fburst=HZ");
      burst_part(fburst);
    end else if (part == "listen") begin
      if (!$value$plusargs("fburst=%f", fburst))
        $fatal(1, "logicbench: no +fburst=HZ");
      listen_part(fburst);
    end else if (part == "test") begin
      test_part();
    end else begin
      $fatal(1, "logicbench: unknown part %s", part);
    end

    $display("logicbench %s: %0d checks, %0d failed", part, checks, failures);
    $finish(0);
  end

endmodule
