`timescale 1ns / 1ps

// Real-number model of the gopstimbias macro at its pins.
// The array's current at a code is the straight line through its currents at codes 0 and 15,
// scaled by the reference current's dependence on temperature and VDDA, lowered by the array's
// output conductance and cut at the compliance knee, and it settles after pd falls as a delayed
// first-order step. FLAG is decided on each rising edge of comp_clk by comparing the return-leg
// current with the replica's share of the programmed current. The phase guard idles the bridge
// once a phase request has lasted guard_time_us, until both requests have fallen, and phase_on
// reports the bridge's guarded phase state. Every parameter comes from block simulations at one
// corner, in the file named by the plusarg model_params.
module gopstimbias_model (
    input  real        vdda,
    input  real        temp_c,
    input  real        r_load_ohm,
    input  logic       pd,
    input  logic       phase_a,
    input  logic       phase_b,
    input  logic       comp_clk,
    input  logic [3:0] code,
    output logic       flag,
    output logic       phase_on,
    output real        i_load_ua,
    output real        i_return_ua
);

  // parameters from the block runs
  real corner_vdd, corner_temp;
  real current_code0_ua, current_code15_ua;
  real out_short_v, path_ohm;
  real conductance_per_v, knee_headroom_v;
  real reference_cold_low_ua, reference_cold_high_ua;
  real reference_middle_low_ua, reference_middle_high_ua;
  real reference_hot_low_ua, reference_hot_high_ua;
  real wake_delay_ns, wake_tau_ns;
  real trip_ratio;
  real guard_time_us;

  localparam real Cold = -20.0;
  localparam real Middle = 32.5;
  localparam real Hot = 85.0;
  localparam real SupplyLow = 2.8;
  localparam real SupplyHigh = 3.6;
  localparam real DecisionDelayNs = 20.0;
  localparam int BisectionSteps = 40;

  // parameter file
  function automatic void read_parameters();
    string path, line, name;
    real value;
    int fd, count;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    count = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: unreadable line '%s' in %s", line, path);
      count++;
      if (name == "corner_vdd") corner_vdd = value;
      else if (name == "corner_temp") corner_temp = value;
      else if (name == "current_code0_ua") current_code0_ua = value;
      else if (name == "current_code15_ua") current_code15_ua = value;
      else if (name == "out_short_v") out_short_v = value;
      else if (name == "path_ohm") path_ohm = value;
      else if (name == "conductance_per_v") conductance_per_v = value;
      else if (name == "knee_headroom_v") knee_headroom_v = value;
      else if (name == "reference_cold_low_ua") reference_cold_low_ua = value;
      else if (name == "reference_cold_high_ua") reference_cold_high_ua = value;
      else if (name == "reference_middle_low_ua") reference_middle_low_ua = value;
      else if (name == "reference_middle_high_ua") reference_middle_high_ua = value;
      else if (name == "reference_hot_low_ua") reference_hot_low_ua = value;
      else if (name == "reference_hot_high_ua") reference_hot_high_ua = value;
      else if (name == "wake_delay_ns") wake_delay_ns = value;
      else if (name == "wake_tau_ns") wake_tau_ns = value;
      else if (name == "trip_ratio") trip_ratio = value;
      else if (name == "guard_time_us") guard_time_us = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
    if (count != 18) $fatal(1, "model: %0d parameters in %s, expected 18", count, path);
  endfunction

  // reference current, straight in VDDA between the supply runs and the parabola through
  // the three temperature runs
  function automatic real along_supply(real low, real high, real v);
    return low + (high - low) * (v - SupplyLow) / (SupplyHigh - SupplyLow);
  endfunction

  function automatic real reference_ua(real t, real v);
    real cold, middle, hot;
    cold = along_supply(reference_cold_low_ua, reference_cold_high_ua, v);
    middle = along_supply(reference_middle_low_ua, reference_middle_high_ua, v);
    hot = along_supply(reference_hot_low_ua, reference_hot_high_ua, v);
    return cold * (t - Middle) * (t - Hot) / ((Cold - Middle) * (Cold - Hot))
         + middle * (t - Cold) * (t - Hot) / ((Middle - Cold) * (Middle - Hot))
         + hot * (t - Cold) * (t - Middle) / ((Hot - Cold) * (Hot - Middle));
  endfunction

  // current into a short at the operating point, fully settled
  function automatic real short_current_ua(logic [3:0] c, real v, real t);
    real programmed;
    programmed = current_code0_ua + (current_code15_ua - current_code0_ua) * c / 15.0;
    return programmed * reference_ua(t, v) / reference_ua(corner_temp, corner_vdd);
  endfunction

  // square-law fall of the array's cascode below its saturation headroom
  function automatic real knee(real headroom);
    real x;
    if (headroom >= knee_headroom_v) return 1.0;
    if (headroom <= 0.0) return 0.0;
    x = headroom / knee_headroom_v;
    return x * (2.0 - x);
  endfunction

  // current that the array drives through a path resistance: the array's output curve
  // meets the load line where i = source(i * r), found by bisection
  function automatic real delivered_ua(real source_ua, real r_ohm, real v);
    real low, high, middle, out;
    low = 0.0;
    high = source_ua * (1.0 + conductance_per_v * out_short_v) + 1e-9;
    repeat (BisectionSteps) begin
      middle = 0.5 * (low + high);
      out = middle * 1e-6 * r_ohm;
      if (middle > source_ua * (1.0 - conductance_per_v * (out - out_short_v)) * knee(v - out)) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // settling after power-down release
  real wake = 0.0;
  realtime released_at;
  bit loaded = 1'b0;

  initial begin
    flag = 1'b1;
    read_parameters();
    loaded = 1'b1;
  end

  always @(pd) begin
    if (pd) wake = 0.0;
    else released_at = $realtime;
  end

  always begin
    wait (pd === 1'b0);
    while (pd === 1'b0 && wake < 1.0 - 1e-7) begin
      #(wake_tau_ns / 50.0);
      if (pd === 1'b0 && $realtime - released_at > wake_delay_ns)
        wake = 1.0 - $exp(-($realtime - released_at - wake_delay_ns) / wake_tau_ns);
    end
    if (pd === 1'b0) wake = 1.0;
    wait (pd === 1'b1);
  end

  // phase guard
  // The timer runs while a phase is requested and the macro is awake, holds in power-down and
  // restarts once both requests are off. Any change of the inputs ends the pending expiry, which
  // is then armed again for the time still left.
  logic guarded = 1'b0;
  bit guard_running = 1'b0;
  real guard_spent_ns = 0.0;
  realtime guard_resumed_at = 0.0;
  event guard_changed;

  always @(phase_a, phase_b, pd) begin
    bit requested, running;
    requested = phase_a === 1'b1 || phase_b === 1'b1;
    if (!requested) guarded = 1'b0;
    running = requested && pd === 1'b0 && !guarded;
    if (guard_running && !running) guard_spent_ns += $realtime - guard_resumed_at;
    if (!requested) guard_spent_ns = 0.0;
    if (running && !guard_running) guard_resumed_at = $realtime;
    guard_running = running;
    ->guard_changed;
  end

  always begin
    wait (loaded && guard_running);
    fork : expiry
      begin
        #(guard_time_us * 1e3 - guard_spent_ns - ($realtime - guard_resumed_at));
        guard_spent_ns = guard_time_us * 1e3;
        guard_running = 1'b0;
        guarded = 1'b1;
      end
      @(guard_changed);
    join_any
    disable expiry;
  end

  assign phase_on = pd === 1'b0 && (phase_a ^ phase_b) === 1'b1 && !guarded;

  // delivered and return-leg currents
  // Between phases and once the guard has acted the dump switch returns the array current
  // straight into RET.
  real source_ua = 0.0, programmed_ua = 0.0;
  always @(vdda, temp_c, r_load_ohm, pd, phase_a, phase_b, guarded, code, wake, loaded) begin
    if (loaded) begin
      programmed_ua = short_current_ua(code, vdda, temp_c) * wake;
      if (pd) source_ua = 0.0;
      else if ((phase_a ^ phase_b) && !guarded)
        source_ua = delivered_ua(programmed_ua, r_load_ohm + path_ohm, vdda);
      else source_ua = delivered_ua(programmed_ua, path_ohm, vdda);
      i_return_ua = source_ua;
      if (pd || !(phase_a ^ phase_b) || guarded) i_load_ua = 0.0;
      else if (phase_a) i_load_ua = source_ua;
      else i_load_ua = -source_ua;
    end
  end

  // comparator, deciding half a clock after the bridge moves
  always @(posedge comp_clk) begin
    #(DecisionDelayNs);
    flag <= i_return_ua <= trip_ratio * programmed_ua;
  end

endmodule
