`timescale 1ns/1ps
// ============================================================================
// tb_reset.sv                  unknown outputs of shadrv_ctrl after reset
// ============================================================================

module tb_reset;

  // --------------------------------------------------------------------------
  // Clock and modes
  // --------------------------------------------------------------------------

  localparam realtime PERIOD  = 1000.0;
  localparam realtime SETTLE  = 10.0;
  localparam int      MODES   = 7;
  localparam int      OUTPUTS = 17;
  localparam int      CYCLES  = 40;

  function automatic string mode_name(input int mode);
    case (mode)
      0:       return "burst idle";
      1:       return "en high";
      2:       return "pd";
      3:       return "test";
      4:       return "listen";
      5:       return "listen damped";
      default: return "damped";
    endcase
  endfunction

  function automatic string output_name(input int index);
    if (index == 16)     return "req_a";
    if (index == 15)     return "req_b";
    if (index == 14)     return "enable_p";
    if (index == 13)     return "enable_n";
    if (index == 12)     return "brake";
    if (index == 11)     return "bleed";
    if (index == 0)      return "done";
    return $sformatf("sig[%0d]", index - 1);
  endfunction

  logic clk = 1'b0;
  logic clock_on = 1'b0;

  always begin
    #(PERIOD / 2.0);
    if (clock_on) clk = ~clk;
  end

  // Every input stays unknown until the pins are driven, as at power-up.
  logic             rst_n;
  logic [MODES-1:0] en;
  logic [MODES-1:0] pd;
  logic [MODES-1:0] test;
  logic [MODES-1:0] listen;
  logic [MODES-1:0] damped;
  logic             sense_a;
  logic             sense_b;

  // --------------------------------------------------------------------------
  // One controller for each mode
  // --------------------------------------------------------------------------

  // OUTPUTS bits a mode, in the order req_a req_b enable_p enable_n brake bleed
  // sig[9:0] done
  logic [MODES*OUTPUTS-1:0] outputs;

  for (genvar mode = 0; mode < MODES; mode++) begin : mode_dut
    shadrv_ctrl dut (
      .clk      (clk),
      .en       (en[mode]),
      .pd       (pd[mode]),
      .test     (test[mode]),
      .rst_n    (rst_n),
      .listen   (listen[mode]),
      .damped   (damped[mode]),
      .sense_a  (sense_a),
      .sense_b  (sense_b),
      .req_a    (outputs[mode*OUTPUTS+16]),
      .req_b    (outputs[mode*OUTPUTS+15]),
      .enable_p (outputs[mode*OUTPUTS+14]),
      .enable_n (outputs[mode*OUTPUTS+13]),
      .brake    (outputs[mode*OUTPUTS+12]),
      .bleed    (outputs[mode*OUTPUTS+11]),
      .sig      (outputs[mode*OUTPUTS+1 +: 10]),
      .done     (outputs[mode*OUTPUTS+0])
    );
  end

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------

  logic                     checking = 1'b0;
  logic [MODES*OUTPUTS-1:0] unknown  = '0;

  task automatic sample();
    for (int bit_index = 0; bit_index < MODES * OUTPUTS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
  endtask

  always @(outputs) if (checking) sample();

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int count;

  initial begin
    // reset asserted with the clock stopped
    #1;
    rst_n   = 1'b0;
    en      = 7'b0000010;
    pd      = 7'b0000100;
    test    = 7'b0001000;
    listen  = 7'b0110000;
    damped  = 7'b1100000;
    sense_a = 1'b1;
    sense_b = 1'b0;
    #(SETTLE);
    checking = 1'b1;
    sample();

    // clock running in reset, released while clk is low
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4.0);
    sample();
    rst_n = 1'b1;

    // every half period after release, long enough for a burst, the whole
    // test sequence and the long brake count before listen
    repeat (CYCLES) begin
      @(posedge clk);
      #(SETTLE);
      sample();
      @(negedge clk);
      #(SETTLE);
      sample();
    end

    // Both listen modes must have released leg A by now, or the test has not
    // reached the state that it names.
    for (int mode = 4; mode <= 5; mode++)
      if (outputs[mode*OUTPUTS+11 +: 6] !== 6'b100100)
        $fatal(1, "mode %s: bridge %b, not in listen at the end", mode_name(mode),
               outputs[mode*OUTPUTS+11 +: 6]);

    count = 0;
    for (int mode = 0; mode < MODES; mode++)
      for (int index = OUTPUTS - 1; index >= 0; index--)
        if (unknown[mode * OUTPUTS + index]) begin
          count++;
          $display("unknown after reset: %s in mode %s", output_name(index), mode_name(mode));
        end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
