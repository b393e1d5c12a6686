`timescale 1ns/1ps
// ============================================================================
// shadrv_model.sv              timed real-number model of the driver
// ============================================================================

module shadrv_model (
  input  logic req_a,
  input  logic req_b,
  input  logic enable_p,
  input  logic enable_n,
  input  logic brake,
  input  logic bleed,
  output real  outp,
  output real  outn,
  output logic sense_a,
  output logic sense_b
);

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------

  string parameter_names [0:255];
  real   parameter_values [0:255];
  int    parameter_count = 0;

  function automatic real fetch(input string name);
    for (int i = 0; i < parameter_count; i++)
      if (parameter_names[i] == name) return parameter_values[i];
    $fatal(1, "shadrv_model: parameter %s is missing from the parameter file", name);
    return 0.0;
  endfunction

  task automatic read_parameters();
    string path, line, name;
    real   value;
    int    file, count;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "shadrv_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "shadrv_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      count = $sscanf(line, "%s %f", name, value);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      if (count != 2)
        $fatal(1, "shadrv_model: unreadable line in %s: %s", path, line);
      if (parameter_count == 256)
        $fatal(1, "shadrv_model: more than 256 parameters in %s", path);
      parameter_names[parameter_count]  = name;
      parameter_values[parameter_count] = value;
      parameter_count++;
    end
    $fclose(file);
  endtask

  // --------------------------------------------------------------------------
  // Characterised figures
  // --------------------------------------------------------------------------

  real vdd;

  // core, per channel (request and release into the NOR, delay line, shifter)
  real core_request_on_a, core_request_on_b;
  real core_request_off_a, core_request_off_b;
  real core_release_a, core_release_b;
  real core_line_rise_a, core_line_rise_b;
  real core_line_fall_a, core_line_fall_b;
  real core_shift_rise_a, core_shift_rise_b;
  real core_shift_fall_a, core_shift_fall_b;

  // predriver, phase and controls to the output-device gates
  real pre_up_on, pre_up_off, pre_down_on, pre_down_off;
  real control_enable_p_on, control_enable_p_off;
  real control_enable_n_on, control_enable_n_off;
  real control_brake_on, control_brake_off;

  // half-bridge, gate to conduction, and its branches
  real bridge_up_on, bridge_up_off, bridge_down_on, bridge_down_off;
  real bridge_up_on_edge, bridge_up_off_edge, bridge_down_on_edge, bridge_down_off_edge;
  real up_r0, up_slope, down_r0, down_slope;
  real leg_capacitance;
  real bleed_on, bleed_off, bleed_on_edge, bleed_off_edge;
  real bleed_current, bleed_slope, bleed_knee, bleed_reverse;

  // sense
  real divider_resistance, sense_rise, sense_fall;

  // load
  real c0, cm, rm, lm, tester_capacitance;
  logic transducer;

  // mismatch applied on top of the characterised legs (long records)
  real scale_up_a, scale_down_a;

  // numerics
  real step_fine, step_coarse, step_growth, settle_time;

  task automatic take_parameters();
    string load;
    real   r_mid_up, r_mid_down, channel_rise, channel_fall;

    vdd = fetch("vdd");

    core_request_on_a  = fetch("core_request_on_a_ns");
    core_request_on_b  = fetch("core_request_on_b_ns");
    core_request_off_a = fetch("core_request_off_a_ns");
    core_request_off_b = fetch("core_request_off_b_ns");
    core_release_a     = fetch("core_release_a_ns");
    core_release_b     = fetch("core_release_b_ns");
    core_line_rise_a   = fetch("core_line_rise_a_ns");
    core_line_rise_b   = fetch("core_line_rise_b_ns");
    core_line_fall_a   = fetch("core_line_fall_a_ns");
    core_line_fall_b   = fetch("core_line_fall_b_ns");
    core_shift_rise_a  = fetch("core_shift_rise_a_ns");
    core_shift_rise_b  = fetch("core_shift_rise_b_ns");
    core_shift_fall_a  = fetch("core_shift_fall_a_ns");
    core_shift_fall_b  = fetch("core_shift_fall_b_ns");

    // A channel difference (A less B) delays channel A where it is positive
    // and channel B where it is negative, so no delay turns negative.
    channel_rise = fetch("mismatch_channel_rise_ns");
    channel_fall = fetch("mismatch_channel_fall_ns");
    if (channel_rise > 0) core_shift_rise_a += channel_rise;
    else                  core_shift_rise_b -= channel_rise;
    if (channel_fall > 0) core_shift_fall_a += channel_fall;
    else                  core_shift_fall_b -= channel_fall;

    pre_up_on            = fetch("pre_up_on_ns");
    pre_up_off           = fetch("pre_up_off_ns");
    pre_down_on          = fetch("pre_down_on_ns");
    pre_down_off         = fetch("pre_down_off_ns");
    control_enable_p_on  = fetch("control_enable_p_on_ns");
    control_enable_p_off = fetch("control_enable_p_off_ns");
    control_enable_n_on  = fetch("control_enable_n_on_ns");
    control_enable_n_off = fetch("control_enable_n_off_ns");
    control_brake_on     = fetch("control_brake_on_ns");
    control_brake_off    = fetch("control_brake_off_ns");

    bridge_up_on         = fetch("bridge_up_on_ns");
    bridge_up_off        = fetch("bridge_up_off_ns");
    bridge_down_on       = fetch("bridge_down_on_ns");
    bridge_down_off      = fetch("bridge_down_off_ns");
    bridge_up_on_edge    = fetch("bridge_up_on_edge_ns");
    bridge_up_off_edge   = fetch("bridge_up_off_edge_ns");
    bridge_down_on_edge  = fetch("bridge_down_on_edge_ns");
    bridge_down_off_edge = fetch("bridge_down_off_edge_ns");

    // branch resistance, linear in the voltage across the branch
    r_mid_up   = fetch("bridge_up_ohm");
    r_mid_down = fetch("bridge_down_ohm");
    up_slope   = fetch("bridge_up_slope_ohm_per_v");
    down_slope = fetch("bridge_down_slope_ohm_per_v");
    up_r0      = r_mid_up - up_slope * vdd / 2;
    down_r0    = r_mid_down - down_slope * vdd / 2;

    leg_capacitance = (fetch("bridge_off_pf") + fetch("wire_out_pf")) * 1e-12;

    bleed_on       = fetch("bleed_on_ns");
    bleed_off      = fetch("bleed_off_ns");
    bleed_on_edge  = fetch("bleed_on_edge_ns");
    bleed_off_edge = fetch("bleed_off_edge_ns");
    bleed_current  = fetch("bleed_sat_ma") * 1e-3;
    bleed_slope    = fetch("bleed_slope_ms") * 1e-3;
    bleed_knee     = fetch("bleed_knee_v");
    bleed_reverse  = fetch("bleed_reverse_ms") * 1e-3;

    divider_resistance = fetch("sense_divider_mohm") * 1e6;
    sense_rise         = fetch("sense_rise_v");
    sense_fall         = fetch("sense_fall_v");

    scale_up_a   = fetch("mismatch_up_a_scale");
    scale_down_a = fetch("mismatch_down_a_scale");

    step_fine   = fetch("step_fine_ns");
    step_coarse = fetch("step_coarse_ns");
    step_growth = fetch("step_growth");
    settle_time = fetch("settle_ns");

    // load
    if (!$value$plusargs("model_load=%s", load))
      $fatal(1, "shadrv_model: no +model_load=bvd40|bvd300|tester");
    tester_capacitance = 0.0;
    c0 = 0.0;
    cm = 1.0;
    rm = 1.0;
    lm = 1.0;
    if (load == "bvd40" || load == "bvd300") begin
      transducer = 1'b1;
      c0 = fetch("bvd_c0_nf") * 1e-9;
      cm = fetch("bvd_cm_nf") * 1e-9;
      rm = fetch("bvd_rm_kohm") * 1e3;
      lm = fetch(load == "bvd40" ? "bvd_lm_40k_mh" : "bvd_lm_300k_mh") * 1e-3;
    end else if (load == "tester") begin
      transducer = 1'b0;
      tester_capacitance = fetch("tester_pf") * 1e-12;
    end else begin
      $fatal(1, "shadrv_model: unknown load %s", load);
    end
  endtask

  // --------------------------------------------------------------------------
  // Core: non-overlap cells and phase shifters
  // --------------------------------------------------------------------------

  // A channel's NOR rises once its request is high and the other channel's
  // delay line has fallen, whichever comes last. The line's rise blocking a
  // live phase happens only on overlapping requests and takes the request's
  // own fall delay.
  wire request_a, request_b, clear_a, clear_b;
  wire phase18_a, phase18_b, delayed_a, delayed_b, phase_a, phase_b;

  assign #(core_request_on_a, core_request_off_a) request_a = req_a;
  assign #(core_request_on_b, core_request_off_b) request_b = req_b;
  assign #(core_release_a, core_request_off_a)    clear_a   = ~delayed_b;
  assign #(core_release_b, core_request_off_b)    clear_b   = ~delayed_a;

  assign phase18_a = request_a & clear_a;
  assign phase18_b = request_b & clear_b;

  assign #(core_line_rise_a, core_line_fall_a)   delayed_a = phase18_a;
  assign #(core_line_rise_b, core_line_fall_b)   delayed_b = phase18_b;
  assign #(core_shift_rise_a, core_shift_fall_a) phase_a   = phase18_a;
  assign #(core_shift_rise_b, core_shift_fall_b) phase_b   = phase18_b;

  // --------------------------------------------------------------------------
  // Predrivers and switches: phases and controls to conduction
  // --------------------------------------------------------------------------

  // Each path's delay runs from its pin to the start of the branch's
  // conduction ramp, which is centred on the half-bridge's half-current time.
  // The half-bridge starts to conduct a few tens of picoseconds before its
  // gate crosses half supply, so the two blocks' delays are added before the
  // ramp is placed. A ramp too wide to fit before its midpoint is narrowed.
  real half_up_on, half_up_off, half_down_on, half_down_off;
  real up_on, up_off, down_on, down_off;
  real enable_p_on, enable_p_off, enable_n_on, enable_n_off;
  real brake_down_on, brake_down_off, brake_up_off, brake_up_on;

  function automatic real narrowed(input real edge_time, input real middle);
    return (edge_time / 0.8 / 2 < middle) ? edge_time / 0.8 / 2 : middle;
  endfunction

  task automatic take_paths();
    half_up_on    = narrowed(bridge_up_on_edge, pre_up_on + bridge_up_on);
    half_up_off   = narrowed(bridge_up_off_edge, pre_up_off + bridge_up_off);
    half_down_on  = narrowed(bridge_down_on_edge, pre_down_on + bridge_down_on);
    half_down_off = narrowed(bridge_down_off_edge, pre_down_off + bridge_down_off);

    up_on    = pre_up_on + bridge_up_on - half_up_on;
    up_off   = pre_up_off + bridge_up_off - half_up_off;
    down_on  = pre_down_on + bridge_down_on - half_down_on;
    down_off = pre_down_off + bridge_down_off - half_down_off;

    enable_p_on    = control_enable_p_on + bridge_up_on - half_up_on;
    enable_p_off   = control_enable_p_off + bridge_up_off - half_up_off;
    enable_n_on    = control_enable_n_on + bridge_down_on - half_down_on;
    enable_n_off   = control_enable_n_off + bridge_down_off - half_down_off;
    brake_down_on  = control_brake_on + bridge_down_on - half_down_on;
    brake_down_off = control_brake_off + bridge_down_off - half_down_off;
    brake_up_off   = control_brake_on + bridge_up_off - half_up_off;
    brake_up_on    = control_brake_off + bridge_up_on - half_up_on;
  endtask

  // Leg A pulls up in phase a and down in phase b, leg B the reverse. A
  // branch turns on only once the other branch of its leg is off, and the
  // brake masks the pull-ups.
  wire enable_p_seen, enable_n_seen, brake_down_seen, brake_up_seen;
  wire up_seen_a, down_seen_a, up_seen_b, down_seen_b;
  wire drive_up_a, drive_down_a, drive_up_b, drive_down_b;
  wire up_clear_a, down_clear_a, up_clear_b, down_clear_b;

  assign #(enable_p_on, enable_p_off)     enable_p_seen   = enable_p;
  assign #(enable_n_on, enable_n_off)     enable_n_seen   = enable_n;
  assign #(brake_down_on, brake_down_off) brake_down_seen = brake;
  assign #(brake_up_on, brake_up_off)     brake_up_seen   = ~brake;

  assign #(up_on, up_off)     up_seen_a   = phase_a;
  assign #(down_on, down_off) down_seen_a = phase_b;
  assign #(up_on, up_off)     up_seen_b   = phase_b;
  assign #(down_on, down_off) down_seen_b = phase_a;

  assign #(up_on, up_off)     down_clear_a = ~drive_down_a;
  assign #(down_on, down_off) up_clear_a   = ~drive_up_a;
  assign #(up_on, up_off)     down_clear_b = ~drive_down_b;
  assign #(down_on, down_off) up_clear_b   = ~drive_up_b;

  assign drive_up_a   = up_seen_a & enable_p_seen & brake_up_seen & down_clear_a;
  assign drive_up_b   = up_seen_b & enable_p_seen & brake_up_seen & down_clear_b;
  assign drive_down_a = (down_seen_a | brake_down_seen) & enable_n_seen & up_clear_a;
  assign drive_down_b = (down_seen_b | brake_down_seen) & enable_n_seen & up_clear_b;

  // --------------------------------------------------------------------------
  // Conduction: each branch ramps linearly between off and fully on
  // --------------------------------------------------------------------------

  localparam int UP_A = 0, DOWN_A = 1, UP_B = 2, DOWN_B = 3, BLEED = 4;

  real ramp_start [0:4];
  real ramp_stop  [0:4];
  real ramp_from  [0:4];
  real ramp_to    [0:4];
  real step = 0.0;
  event drive_changed;

  function real conduction(input int branch, input real at);
    if (at <= ramp_start[branch]) return ramp_from[branch];
    if (at >= ramp_stop[branch])  return ramp_to[branch];
    return ramp_from[branch] + (ramp_to[branch] - ramp_from[branch])
           * (at - ramp_start[branch]) / (ramp_stop[branch] - ramp_start[branch]);
  endfunction

  // A ramp that starts while the last one still runs starts from its level.
  task automatic start_ramp(input int branch, input logic on, input real delay, input real half);
    real now;
    now = $realtime;
    advance(now);
    ramp_from[branch]  = conduction(branch, now + delay);
    ramp_to[branch]    = (on === 1'b1) ? 1.0 : 0.0;
    ramp_start[branch] = now + delay;
    ramp_stop[branch]  = now + delay + 2 * half;
    -> drive_changed;
  endtask

  always @(drive_up_a)
    start_ramp(UP_A, drive_up_a, 0.0, drive_up_a === 1'b1 ? half_up_on : half_up_off);
  always @(drive_down_a)
    start_ramp(DOWN_A, drive_down_a, 0.0, drive_down_a === 1'b1 ? half_down_on : half_down_off);
  always @(drive_up_b)
    start_ramp(UP_B, drive_up_b, 0.0, drive_up_b === 1'b1 ? half_up_on : half_up_off);
  always @(drive_down_b)
    start_ramp(DOWN_B, drive_down_b, 0.0, drive_down_b === 1'b1 ? half_down_on : half_down_off);

  // The bleed line drives the bleed device's gate through its bias resistor
  // directly, with no predriver.
  always @(bleed)
    start_ramp(BLEED, bleed,
               bleed === 1'b1 ? bleed_on - narrowed(bleed_on_edge, bleed_on)
                              : bleed_off - narrowed(bleed_off_edge, bleed_off),
               bleed === 1'b1 ? narrowed(bleed_on_edge, bleed_on) : narrowed(bleed_off_edge, bleed_off));

  // --------------------------------------------------------------------------
  // Branch currents into an output node, linearised about v
  // --------------------------------------------------------------------------

  function real branch_current(input real drop, input real r0, input real slope);
    real r;
    r = r0 + slope * drop;
    if (r < 0.5 * r0) r = 0.5 * r0;
    return drop / r;
  endfunction

  function real branch_conductance(input real drop, input real r0, input real slope);
    real r;
    r = r0 + slope * drop;
    if (r < 0.5 * r0) return 1.0 / (0.5 * r0);
    return r0 / (r * r);
  endfunction

  function real bleed_sink(input real v);
    if (v < 0) return bleed_reverse * v;
    return (bleed_current + bleed_slope * v) * $tanh(v / bleed_knee);
  endfunction

  function real bleed_conductance(input real v);
    real t;
    if (v < 0) return bleed_reverse;
    t = $tanh(v / bleed_knee);
    return bleed_slope * t + (bleed_current + bleed_slope * v) * (1.0 - t * t) / bleed_knee;
  endfunction

  // Norton equivalent (current j, conductance g) of one leg's branches at time
  // at, taken about the node voltage v, with each branch's resistance scaled
  task leg_norton(input int up, input int down, input real up_scale, input real down_scale,
                  input real v, input real at, output real j, output real g);
    real s_up, s_down, s_bleed, drop, i, d;

    s_up    = conduction(up, at);
    s_down  = conduction(down, at);
    s_bleed = conduction(BLEED, at);
    j = 0.0;
    g = 1.0 / divider_resistance;

    if (s_up > 0) begin
      drop = vdd - v;
      i = branch_current(drop, up_r0 * up_scale, up_slope * up_scale);
      d = branch_conductance(drop, up_r0 * up_scale, up_slope * up_scale);
      j += s_up * (i + d * v);
      g += s_up * d;
    end

    if (s_down > 0) begin
      i = branch_current(v, down_r0 * down_scale, down_slope * down_scale);
      d = branch_conductance(v, down_r0 * down_scale, down_slope * down_scale);
      j += s_down * (d * v - i);
      g += s_down * d;
    end

    if (s_bleed > 0) begin
      i = bleed_sink(v);
      d = bleed_conductance(v);
      j += s_bleed * (d * v - i);
      g += s_bleed * d;
    end
  endtask

  // --------------------------------------------------------------------------
  // Outputs and transducer
  // --------------------------------------------------------------------------

  // State: both leg voltages, the motional current and the Cm voltage.
  real vp = 0.0, vn = 0.0, im = 0.0, vcm = 0.0;
  real solved_until = 0.0;
  logic parameters_ready = 1'b0;

  // operating point with C0 and the motional arm open, Newton on each leg
  task operating_point(input real at);
    real j, g, v;
    for (int leg = 0; leg < 2; leg++) begin
      v = (leg == 0) ? vp : vn;
      for (int k = 0; k < 100; k++) begin
        if (leg == 0) leg_norton(UP_A, DOWN_A, scale_up_a, scale_down_a, v, at, j, g);
        else          leg_norton(UP_B, DOWN_B, 1.0, 1.0, v, at, j, g);
        if (j / g - v < 1e-12 && v - j / g < 1e-12) break;
        v = j / g;
      end
      if (leg == 0) vp = v;
      else          vn = v;
    end
    vcm = vp - vn;
    im  = 0.0;
  endtask

  // one trapezoidal step from t0 to t1, times in ns
  task trapezoid(input real t0, input real t1);
    real h, cp, z, alpha, beta, vd0;
    real jp, gp, jn, gn, jp0, gp0, jn0, gn0, ip0, in0;
    real a11, a12, a22, b1, b2, det, vp1, vn1, im1;

    h   = (t1 - t0) * 1e-9;
    cp  = leg_capacitance + tester_capacitance;
    vd0 = vp - vn;

    leg_norton(UP_A, DOWN_A, scale_up_a, scale_down_a, vp, t0, jp0, gp0);
    leg_norton(UP_B, DOWN_B, 1.0, 1.0, vn, t0, jn0, gn0);
    ip0 = jp0 - gp0 * vp;
    in0 = jn0 - gn0 * vn;
    leg_norton(UP_A, DOWN_A, scale_up_a, scale_down_a, vp, t1, jp, gp);
    leg_norton(UP_B, DOWN_B, 1.0, 1.0, vn, t1, jn, gn);

    if (transducer) begin
      z     = lm / h + rm / 2 + h / (4 * cm);
      alpha = 1.0 / (2 * z);
      beta  = (vd0 / 2 + im * (lm / h - rm / 2 - h / (4 * cm)) - vcm) / z;
    end else begin
      alpha = 0.0;
      beta  = 0.0;
    end

    a11 = cp / h + c0 / h + gp / 2 + alpha / 2;
    a22 = cp / h + c0 / h + gn / 2 + alpha / 2;
    a12 = -c0 / h - alpha / 2;
    b1  = cp / h * vp + c0 / h * vd0 + (jp + ip0) / 2 - (beta + im) / 2;
    b2  = cp / h * vn - c0 / h * vd0 + (jn + in0) / 2 + (beta + im) / 2;
    det = a11 * a22 - a12 * a12;
    vp1 = (b1 * a22 - a12 * b2) / det;
    vn1 = (a11 * b2 - a12 * b1) / det;

    if (transducer) begin
      im1 = alpha * (vp1 - vn1) + beta;
      vcm = vcm + h / (2 * cm) * (im1 + im);
      im  = im1;
    end
    vp = vp1;
    vn = vn1;
  endtask

  // Until the settle time the outputs follow the operating point of the
  // inputs, as a simulator's initial solution does.
  task advance(input real target);
    real t1;
    if (!parameters_ready) return;
    if (target <= settle_time) begin
      operating_point(target);
      solved_until = target;
    end else begin
      if (solved_until < settle_time) begin
        operating_point(settle_time);
        solved_until = settle_time;
      end
      while (solved_until < target) begin
        t1 = solved_until + step;
        if (t1 > target) t1 = target;
        trapezoid(solved_until, t1);
        solved_until = t1;
        step = step * step_growth;
        if (step > step_coarse) step = step_coarse;
      end
    end
    outp = vp;
    outn = vn;
    compare();
  endtask

  // --------------------------------------------------------------------------
  // Sense comparators, with hysteresis
  // --------------------------------------------------------------------------

  task compare();
    if (outp > sense_rise)      sense_a = 1'b1;
    else if (outp < sense_fall) sense_a = 1'b0;
    if (outn > sense_rise)      sense_b = 1'b1;
    else if (outn < sense_fall) sense_b = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Stepping
  // --------------------------------------------------------------------------

  // Next ramp corner at least a time unit after now, so that no step
  // straddles one. Corners closer than that count as reached.
  function real next_corner(input real now);
    real next, soonest;
    next    = now + 1e9;
    soonest = now + 0.001;
    for (int b = 0; b <= BLEED; b++) begin
      if (ramp_start[b] >= soonest && ramp_start[b] < next) next = ramp_start[b];
      if (ramp_stop[b] >= soonest && ramp_stop[b] < next)   next = ramp_stop[b];
    end
    if (now < settle_time && settle_time < next) next = settle_time;
    return next;
  endfunction

  initial begin
    for (int b = 0; b <= BLEED; b++) begin
      ramp_start[b] = 0.0;
      ramp_stop[b]  = 0.0;
      ramp_from[b]  = 0.0;
      ramp_to[b]    = 0.0;
    end
    outp    = 0.0;
    outn    = 0.0;
    sense_a = 1'b0;
    sense_b = 1'b0;
    read_parameters();
    take_parameters();
    take_paths();
    step = step_fine;
    parameters_ready = 1'b1;
  end

  // The step restarts fine at every ramp corner and grows geometrically to
  // the coarse step, so each edge is integrated on the same grid.
  always begin : stepper
    real  now, wake, corner;
    logic timed_out;
    wait (parameters_ready);
    now       = $realtime;
    corner    = next_corner(now);
    wake      = now + ((now < settle_time) ? step_coarse : step);
    timed_out = 1'b0;
    if (corner < wake) wake = corner;
    fork
      begin
        #(wake - now);
        timed_out = 1'b1;
      end
      @(drive_changed);
    join_any
    disable fork;
    advance($realtime);
    if (!timed_out || wake == corner) step = step_fine;
  end

endmodule
