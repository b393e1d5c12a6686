`timescale 1ns/1ps
// ============================================================================
// shadrv_listen_tb.sv          burst into listen through logic and model
// ============================================================================

module shadrv_listen_tb;

  logic clk = 1'b0, en = 1'b0, pd = 1'b0, test = 1'b0, rst_n = 1'b1;
  logic listen = 1'b1, damped = 1'b0;
  logic req_a, req_b, enable_p, enable_n, brake, bleed, sense_a, sense_b;
  logic [9:0] sig;
  logic done;
  real  outp, outn;

  shadrv_ctrl control (.*);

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

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------

  localparam int ARM_EDGE = 2;

  real   frequency, period, damping, jump, listen_time, sample;
  int    cycles, record;
  string path;

  // clock edges: rising times, falling times
  real rises [$];
  real falls [$];
  real en_rise, en_fall, stop;

  // The burst arms at rising edge ARM_EDGE and drives cycles whole cycles.
  // Damped, the rising edge that would end the burst is skipped, so the IP
  // drives in anti-phase from there, with the long low half lengthened by
  // jump, and the drive ends after damping on a low half that is cut short
  // (or left whole) by the stop edge. A stop edge inside a high half would
  // leave a sliver of a half cycle, so it is refused.
  task automatic plan_edges();
    real skipped, stop_edge, last_rise, remainder;
    int  whole;

    for (int edge_index = 0; edge_index <= ARM_EDGE + cycles; edge_index++) begin
      rises.push_back(period * (edge_index + 1));
      falls.push_back(period * (edge_index + 1.5));
    end
    skipped = period * (ARM_EDGE + cycles + 2);
    en_rise = period * (ARM_EDGE + 0.75);

    if (damping > 0.0) begin
      whole     = $floor((damping - jump) / period);
      remainder = damping - jump - whole * period;
      if (remainder <= 0.0 || remainder > period / 2.0 + 0.001)
        $fatal(1, "tb: damping of %.1f ns ends in a high half of the inverted clock", damping);
      for (int k = 0; k < whole; k++) begin
        rises.push_back(skipped + period / 2.0 + jump + k * period);
        falls.push_back(skipped + period + jump + k * period);
      end
      stop_edge = skipped + damping;
    end else begin
      stop_edge = skipped;
    end
    last_rise = rises[$];
    en_fall   = last_rise - period / 4.0;

    // regular clock from the stop edge through the count and the time in listen
    stop = stop_edge + listen_time;
    for (real edge_time = stop_edge; edge_time < stop; edge_time += period) begin
      rises.push_back(edge_time);
      falls.push_back(edge_time + period / 2.0);
    end
  endtask

  initial begin
    if (!$value$plusargs("fburst=%f", frequency))    $fatal(1, "tb: no +fburst=HZ");
    if (!$value$plusargs("cycles=%d", cycles))       $fatal(1, "tb: no +cycles=N");
    if (!$value$plusargs("damping_ns=%f", damping))  $fatal(1, "tb: no +damping_ns=NS");
    if (!$value$plusargs("jump_ns=%f", jump))        $fatal(1, "tb: no +jump_ns=NS");
    if (!$value$plusargs("listen_ns=%f", listen_time)) $fatal(1, "tb: no +listen_ns=NS");
    if (!$value$plusargs("record=%s", path))         $fatal(1, "tb: no +record=FILE");
    if (!$value$plusargs("sample_ns=%f", sample))    $fatal(1, "tb: no +sample_ns=NS");
    if (!$value$plusargs("damped=%d", damped))       $fatal(1, "tb: no +damped=0|1");
    if (cycles < 1 || sample <= 0.0 || listen_time <= 0.0 || damping < 0.0 || jump < 0.0)
      $fatal(1, "tb: cycles, sample, listen and damping out of range");
    period = 1e9 / frequency;
    plan_edges();

    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "tb: cannot write %s", path);
    $fwrite(record, "time outp outn up_a up_b down_a vdd\n");
  end

  // ---------------------------------------------------------------------------
  // Pins
  // ---------------------------------------------------------------------------

  // The clear toggles once, so that the logic sees a falling edge.
  initial begin
    #0;
    #(period / 10.0) rst_n = 1'b0;
    #(period / 10.0) rst_n = 1'b1;
  end

  initial begin
    #0;
    #(en_rise) en = 1'b1;
    #(en_fall - en_rise) en = 1'b0;
  end

  initial begin
    #0;
    foreach (rises[index]) begin
      #(rises[index] - $realtime) clk = 1'b1;
      #(falls[index] - $realtime) clk = 1'b0;
    end
  end

  initial begin
    #0;
    #(stop);
    $fclose(record);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Record on a fixed grid
  // ---------------------------------------------------------------------------

  localparam int UP_A = 0, DOWN_A = 1, UP_B = 2;

  initial begin
    #0;
    forever begin
      #(sample);
      $fwrite(record, "%.12e %.9e %.9e %.6f %.6f %.6f %.6f\n", $realtime * 1e-9, outp, outn,
              driver.conduction(UP_A, $realtime), driver.conduction(UP_B, $realtime),
              driver.conduction(DOWN_A, $realtime), driver.vdd);
    end
  end

endmodule
