`timescale 1ns/1ps
// ============================================================================
// shadrv_model_tb.sv           steady phase drive of the model, recorded
// ============================================================================

module shadrv_model_tb;

  logic req_a = 1'b0, req_b = 1'b1;
  logic enable_p = 1'b1, enable_n = 1'b1, brake = 1'b0, bleed = 1'b0;
  real  outp, outn;
  logic sense_a, sense_b;

  shadrv_model dut (.*);

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------

  real   frequency, start, sample, period, stop;
  int    cycles, record;
  string path;

  initial begin
    if (!$value$plusargs("fburst=%f", frequency)) $fatal(1, "tb: no +fburst=HZ");
    if (!$value$plusargs("start_ns=%f", start))   $fatal(1, "tb: no +start_ns=NS");
    if (!$value$plusargs("cycles=%d", cycles))    $fatal(1, "tb: no +cycles=N");
    if (!$value$plusargs("record=%s", path))      $fatal(1, "tb: no +record=FILE");
    if (!$value$plusargs("sample_ns=%f", sample)) sample = 0.0;
    period = 1e9 / frequency;
    stop   = start + (cycles + 0.3) * period;

    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "tb: cannot write %s", path);
    $fwrite(record, "time req_a req_b outp outn vdd vddl\n");
  end

  // ---------------------------------------------------------------------------
  // Requests: leg B high until start, then swapped every half period
  // ---------------------------------------------------------------------------

  // Each edge is placed from the start, so that rounding to the time unit
  // never accumulates over a long record.
  initial begin
    #0;
    for (int half = 0; ; half++) begin
      #(start + half * period / 2 - $realtime);
      req_a = (half % 2 == 0);
      req_b = (half % 2 == 1);
    end
  end

  initial begin
    #0;
    #(stop);
    $fclose(record);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Record, at every model step or on a fixed grid
  // ---------------------------------------------------------------------------

  logic written_a = 1'b0, written_b = 1'b1;

  task automatic write_row(input logic level_a, input logic level_b);
    $fwrite(record, "%.12e %0d %0d %.12e %.12e %.6f 1\n",
            $realtime * 1e-9, level_a, level_b, outp, outn, dut.vdd);
    written_a = level_a;
    written_b = level_b;
  endtask

  // A request edge gets a row at its old level too, so that it reads as a
  // step and not as a ramp from the last model step.
  always @(req_a or req_b)
    if (sample == 0.0 && $realtime > 0) begin
      write_row(written_a, written_b);
      write_row(req_a, req_b);
    end

  always @(outp or outn)
    if (sample == 0.0 && $realtime > 0) write_row(req_a, req_b);

  initial begin
    #0;
    if (sample > 0.0)
      forever begin
        write_row(req_a, req_b);
        #(sample);
      end
  end

endmodule
