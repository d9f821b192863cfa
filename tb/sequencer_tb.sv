`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the real-number model of the macro
module sequencer_tb;

  localparam realtime HalfPeriod = 500.0;
  localparam realtime Step = 0.001;
  localparam int TimeoutCycles = 12000;
  localparam int SettleCycles = 30;
  localparam int FirstReadyEdge = 32;
  localparam int HeldFlagCycles = 300;
  localparam real BandShare = 0.15;
  localparam real DrivenLoadOhm = 20e3;
  localparam real ShortLoadOhm = 100e3;
  localparam int StuckRequestCycles = 5000;

  // stimulus and wiring
  logic clk = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic phase_a_req = 1'b0, phase_b_req = 1'b0;
  logic [3:0] code_in = 4'd0;
  real vdda = 3.3, temp_c = 27.0, r_load_ohm = DrivenLoadOhm;

  `include "sequenced_model.svh"

  // The clock can be held to run the guard without edges. It stays on its grid, so it
  // must be released half a period before a falling edge.
  bit clock_running = 1'b1;
  always #(HalfPeriod) if (clock_running) clk = ~clk;

  // failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic finish_run();
    $display("%0d checks run", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // rising edges
  int cycle = 0;
  realtime edge_at[0:TimeoutCycles + 1];

  always @(posedge clk) begin
    edge_at[cycle + 1] = $realtime;
    cycle = cycle + 1;
    if (cycle > TimeoutCycles) begin
      check(1'b0, $sformatf("time-out after %0d clock cycles", TimeoutCycles));
      finish_run();
    end
  end

  // last change of each signal
  realtime pd_rose_at = -1, pd_fell_at = -1, pd_changed_at = -1;
  realtime enable_fell_at = -1, rst_fell_at = -1, ready_rose_at = -1;
  realtime phase_a_rose_at = -1, phase_a_fell_at = -1, phase_b_rose_at = -1, phase_b_fell_at = -1;
  realtime comp_clk_changed_at = -1, comp_clk_fell_at = -1;
  realtime phase_on_fell_at = -1, flag_out_rose_at = -1, flag_out_fell_at = -1;

  always @(pd) pd_changed_at = $realtime;
  always @(posedge pd) pd_rose_at = $realtime;
  always @(negedge pd) pd_fell_at = $realtime;
  always @(negedge enable) enable_fell_at = $realtime;
  always @(negedge rst_n) rst_fell_at = $realtime;
  always @(posedge ready) ready_rose_at = $realtime;
  always @(posedge phase_a) phase_a_rose_at = $realtime;
  always @(negedge phase_a) phase_a_fell_at = $realtime;
  always @(posedge phase_b) phase_b_rose_at = $realtime;
  always @(negedge phase_b) phase_b_fell_at = $realtime;
  always @(negedge comp_clk) comp_clk_fell_at = $realtime;
  always @(negedge phase_on) phase_on_fell_at = $realtime;
  always @(posedge flag_out) flag_out_rose_at = $realtime;
  always @(negedge flag_out) flag_out_fell_at = $realtime;

  // reference of the rules, stepped on each rising edge
  // sample[n] is the flag taken n edges before the current one, so the synchroniser's output
  // at an edge is sample[2] and the check reads sample[2] and sample[3]. The guard runs from
  // the edge that started a phase after both were off.
  logic awake_ref = 1'b0, ready_ref = 1'b0, run_a_ref = 1'b0, run_b_ref = 1'b0;
  logic flag_sync_ref = 1'b1;
  realtime guard_since = -1;
  logic [3:0] code_ref = 4'd0;
  logic sample[0:3] = '{1'b1, 1'b1, 1'b1, 1'b1};
  int edge_index = -1;

  always @(posedge clk or negedge rst_n) begin
    logic next_a, next_b;
    if (!rst_n) begin
      awake_ref = 1'b0;
      ready_ref = 1'b0;
      run_a_ref = 1'b0;
      run_b_ref = 1'b0;
      flag_sync_ref = 1'b1;
      code_ref = 4'd0;
      sample = '{1'b1, 1'b1, 1'b1, 1'b1};
      edge_index = -1;
    end else begin
      sample[3] = sample[2];
      sample[2] = sample[1];
      sample[1] = sample[0];
      sample[0] = flag;
      flag_sync_ref = sample[1];
      if (!enable) begin
        awake_ref = 1'b0;
        ready_ref = 1'b0;
        run_a_ref = 1'b0;
        run_b_ref = 1'b0;
        edge_index = -1;
      end else if (!awake_ref) begin
        awake_ref = 1'b1;
        code_ref = code_in;
        edge_index = 0;
      end else begin
        edge_index++;
        // A direct handover from one phase to the other leaves one idle cycle between them.
        next_a = ready_ref && phase_a_req && !phase_b_req && !run_b_ref;
        next_b = ready_ref && phase_b_req && !phase_a_req && !run_a_ref;
        if ((next_a || next_b) && !(run_a_ref || run_b_ref)) guard_since = $realtime;
        run_a_ref = next_a;
        run_b_ref = next_b;
        if (edge_index >= FirstReadyEdge && sample[2] === 1'b0 && sample[3] === 1'b0)
          ready_ref = 1'b1;
      end
    end
  end

  // outputs against the reference
  function automatic bit guarded_ref();
    return guard_since >= 0 && $realtime - guard_since >= macro.guard_time_us * 1e3;
  endfunction

  task automatic compare_outputs();
    logic awake_now, bridge_on;
    real nominal;
    awake_now = rst_n === 1'b1 && enable === 1'b1 && awake_ref;
    bridge_on = awake_now && (run_a_ref ^ run_b_ref) && !guarded_ref();
    check(pd === !awake_now, $sformatf("pd is %b, expected %b", pd, !awake_now));
    check(phase_a === (awake_now && run_a_ref),
          $sformatf("phase_a is %b, expected %b", phase_a, awake_now && run_a_ref));
    check(phase_b === (awake_now && run_b_ref),
          $sformatf("phase_b is %b, expected %b", phase_b, awake_now && run_b_ref));
    check(!(phase_a === 1'b1 && phase_b === 1'b1), "both phases on");
    check(ready === (awake_now && ready_ref),
          $sformatf("ready is %b, expected %b", ready, awake_now && ready_ref));
    check(code === code_ref, $sformatf("model sees code %0d, expected %0d", code, code_ref));
    check(phase_on === bridge_on, $sformatf("phase_on is %b, expected %b", phase_on, bridge_on));
    check(flag_out === (bridge_on && flag_sync_ref),
          $sformatf("flag_out is %b, expected %b", flag_out, bridge_on && flag_sync_ref));
    check(comp_clk === (awake_now && !clk),
          $sformatf("comp_clk is %b with pd %b and clk %b", comp_clk, pd, clk));

    // delivered current
    nominal = 20.0 + 2.0 * code_ref;
    if (bridge_on) begin
      check(run_a_ref ? i_load_ua > 0.0 : i_load_ua < 0.0,
            $sformatf("load current %.3f uA has the wrong sign for phase %s", i_load_ua,
                      run_a_ref ? "A" : "B"));
      if (r_load_ohm == DrivenLoadOhm)
        check($abs($abs(i_load_ua) - nominal) <= BandShare * nominal,
              $sformatf("load current %.3f uA is outside %.0f%% of %.1f uA", i_load_ua,
                        100.0 * BandShare, nominal));
    end else begin
      check(i_load_ua == 0.0, $sformatf("load current %.3f uA with the bridge idle", i_load_ua));
    end
  endtask

  always @(posedge clk) begin
    #(Step);
    compare_outputs();
  end

  always @(negedge clk) begin
    #(Step);
    compare_outputs();
  end

  always @(enable or rst_n) begin
    #(Step);
    compare_outputs();
  end

  // comparator clock between the samples
  always @(posedge comp_clk) begin
    #(Step);
    check(pd === 1'b0, "comp_clk rose while pd is high");
  end

  always @(posedge pd) begin
    #(Step);
    check(comp_clk === 1'b0, "comp_clk still high after pd rose");
  end

  // A pulse that power-down cuts short must end with pd, since comp_clk stays low under pd,
  // so the width rule holds for the pulses that begin and end with pd low.
  always @(comp_clk) begin
    realtime started, width;
    started = comp_clk_changed_at;
    comp_clk_changed_at = $realtime;
    width = $realtime - started;
    #(Step);
    if (started >= 0 && pd === 1'b0 && pd_changed_at <= started)
      check(width >= HalfPeriod, $sformatf("comp_clk pulse of %.3f ns", width));
  end

  // scenario helpers
  task automatic at_edge(input int target, input realtime offset);
    wait (cycle >= target);
    if (cycle == target && $realtime <= edge_at[target] + offset)
      #(edge_at[target] + offset - $realtime);
    else
      check(1'b0, $sformatf("scenario reached edge %0d late, at cycle %0d", target, cycle));
  endtask

  int wake_cycle;

  task automatic wake(input logic [3:0] value, input realtime offset);
    #(offset);
    code_in = value;
    enable = 1'b1;
    wake_cycle = cycle + 1;
    wait (cycle == wake_cycle);
    #(Step);
    check(pd === 1'b0 && pd_fell_at == edge_at[wake_cycle],
          "pd did not fall on the edge that saw enable");
    check(code === value,
          $sformatf("model sees code %0d after the wake edge, expected %0d", code, value));
  endtask

  // ready on exactly the given wake edge, with pd low and the phases off before it
  task automatic expect_ready_at(input int first, input int index);
    for (int k = first; k < index; k++) begin
      at_edge(wake_cycle + k, 250.0);
      check(ready === 1'b0, $sformatf("ready high at edge %0d of the wake, expected %0d", k, index));
      check(phase_a === 1'b0 && phase_b === 1'b0,
            $sformatf("a phase on at edge %0d of the wake, before ready", k));
      check(pd === 1'b0, $sformatf("pd high at edge %0d of the wake", k));
    end
    at_edge(wake_cycle + index, 250.0);
    check(ready === 1'b1 && ready_rose_at == edge_at[wake_cycle + index],
          $sformatf("ready rose at %.3f ns, expected edge %0d of the wake at %.3f ns",
                    ready_rose_at, index, edge_at[wake_cycle + index]));
  endtask

  // flag held high over the sample of one edge of the wake
  task automatic flag_pulse_over(input int index);
    at_edge(wake_cycle + index - 1, 700.0);
    force flag = 1'b1;
    at_edge(wake_cycle + index, 100.0);
    release flag;
  endtask

  task automatic sleep(input realtime offset);
    #(offset);
    enable = 1'b0;
    phase_a_req = 1'b0;
    phase_b_req = 1'b0;
    at_edge(cycle + 3, 100.0);
  endtask

  // scenarios
  int mark;
  realtime a_before, b_before;

  initial begin
    #1 rst_n = 1'b0;

    // reset, requests ignored
    at_edge(2, 100.0);
    phase_a_req = 1'b1;
    at_edge(3, 100.0);
    phase_b_req = 1'b1;
    at_edge(4, 100.0);
    check(pd === 1'b1 && phase_a === 1'b0 && phase_b === 1'b0 && ready === 1'b0 && comp_clk === 1'b0,
          "outputs not in power-down during reset");
    check(flag === 1'b1 && seq.flag_sync === 1'b1 && flag_out === 1'b0,
          "flag_out high in reset with the flag high");
    rst_n = 1'b1;
    phase_a_req = 1'b0;
    at_edge(6, 100.0);
    phase_b_req = 1'b0;
    at_edge(8, 100.0);
    check(pd === 1'b1 && phase_a === 1'b0 && phase_b === 1'b0 && ready === 1'b0 && comp_clk === 1'b0,
          "outputs not in power-down after reset with enable low");
    check(flag === 1'b1 && seq.flag_sync === 1'b1 && flag_out === 1'b0,
          "flag_out high in power-down with the latch's power-up flag");

    // wake at code 10 while the requests change, with the model's own flag
    code_in = 4'd10;
    at_edge(10, 100.0);
    wake(4'd10, 0.0);
    fork
      expect_ready_at(0, FirstReadyEdge);
      begin
        for (int k = 0; k < FirstReadyEdge; k++) begin
          at_edge(wake_cycle + k, 150.0);
          phase_a_req = k % 3 == 0 || k % 5 == 0;
          phase_b_req = k % 3 == 1 || k % 5 == 0;
        end
        phase_a_req = 1'b0;
        phase_b_req = 1'b0;
      end
    join

    // phase A on the edge after its request
    mark = cycle;
    at_edge(mark + 1, 100.0);
    phase_a_req = 1'b1;
    at_edge(mark + 2, 250.0);
    check(phase_a === 1'b1 && phase_a_rose_at == edge_at[mark + 2],
          "phase A did not start on the edge after its request");
    at_edge(mark + 4, 100.0);
    phase_a_req = 1'b0;
    at_edge(mark + 5, 250.0);
    check(phase_a === 1'b0 && phase_a_fell_at == edge_at[mark + 5],
          "phase A did not end on the edge after its request fell");

    // phase B on the edge after its request, changed while clk is low
    at_edge(mark + 6, 700.0);
    phase_b_req = 1'b1;
    at_edge(mark + 7, 250.0);
    check(phase_b === 1'b1 && phase_b_rose_at == edge_at[mark + 7],
          "phase B did not start on the edge after its request");
    at_edge(mark + 9, 700.0);
    phase_b_req = 1'b0;
    at_edge(mark + 10, 250.0);
    check(phase_b === 1'b0 && phase_b_fell_at == edge_at[mark + 10],
          "phase B did not end on the edge after its request fell");

    // both requests give neither phase
    a_before = phase_a_rose_at;
    b_before = phase_b_rose_at;
    at_edge(mark + 12, 100.0);
    phase_a_req = 1'b1;
    phase_b_req = 1'b1;
    at_edge(mark + 16, 250.0);
    check(phase_a_rose_at == a_before && phase_b_rose_at == b_before,
          "a phase started while both requests were high");

    // B leaving lets A start, B joining stops A
    phase_b_req = 1'b0;
    at_edge(mark + 17, 250.0);
    check(phase_a === 1'b1 && phase_a_rose_at == edge_at[mark + 17],
          "phase A did not start on the edge after the B request left");
    phase_b_req = 1'b1;
    at_edge(mark + 18, 250.0);
    check(phase_a === 1'b0 && phase_a_fell_at == edge_at[mark + 18] && phase_b_rose_at == b_before,
          "phase A did not stop on the edge after the B request joined it");
    phase_b_req = 1'b0;
    at_edge(mark + 19, 250.0);
    check(phase_a === 1'b1 && phase_a_rose_at == edge_at[mark + 19],
          "phase A did not resume on the edge after the B request left");

    // direct handover from A to B
    at_edge(mark + 21, 100.0);
    phase_a_req = 1'b0;
    phase_b_req = 1'b1;
    at_edge(mark + 22, 250.0);
    check(phase_a === 1'b0 && phase_a_fell_at == edge_at[mark + 22] && phase_b === 1'b0,
          "handover: phase A did not end alone on the next edge");
    at_edge(mark + 23, 250.0);
    check(phase_b === 1'b1 && phase_b_rose_at == edge_at[mark + 23],
          "handover: phase B did not start one edge after phase A ended");

    // a request pulse between two edges is never sampled
    at_edge(mark + 25, 100.0);
    phase_b_req = 1'b0;
    a_before = phase_a_rose_at;
    at_edge(mark + 27, 100.0);
    phase_a_req = 1'b1;
    #(300.0);
    phase_a_req = 1'b0;
    at_edge(mark + 29, 250.0);
    check(phase_a_rose_at == a_before, "a request pulse between two edges started phase A");

    // code held while enabled
    for (int value = 0; value < 16; value += 3) begin
      code_in = 4'(value);
      at_edge(cycle + 1, 250.0);
      check(code === 4'd10,
            $sformatf("model sees code %0d after code_in changed to %0d", code, value));
    end
    phase_a_req = 1'b1;
    at_edge(cycle + 2, 250.0);
    check(phase_a === 1'b1 && code === 4'd10, "phase A at the held code did not start");

    // enable low in phase A while clk is high
    #(50.0);
    enable = 1'b0;
    #(Step);
    check(pd_rose_at == enable_fell_at && phase_a_fell_at == enable_fell_at,
          "enable low in phase A did not power down in the same time step");
    check(i_load_ua == 0.0, $sformatf("load current %.3f uA right after enable fell", i_load_ua));
    sleep(0.0);

    // wake at code 15 with enable and the code changed while clk is low, flag pulses while settling
    wake(4'd15, 600.0);
    fork
      expect_ready_at(0, FirstReadyEdge);
      begin
        for (int k = 3; k <= 8; k++) flag_pulse_over(k);
        flag_pulse_over(20);
        flag_pulse_over(27);
      end
      begin
        at_edge(wake_cycle + 1, 100.0);
        code_in = 4'd2;
        phase_b_req = 1'b1;
      end
    join
    at_edge(cycle + 1, 250.0);
    check(phase_b === 1'b1 && phase_b_rose_at == edge_at[wake_cycle + FirstReadyEdge + 1],
          "phase B held through the wake did not start on the edge after ready");

    // enable low in phase B while clk is low
    at_edge(cycle + 2, 750.0);
    check(comp_clk === 1'b1, "comp_clk not high in the low half of clk before power-down");
    enable = 1'b0;
    #(Step);
    check(pd_rose_at == enable_fell_at && phase_b_fell_at == enable_fell_at,
          "enable low in phase B did not power down in the same time step");
    check(comp_clk === 1'b0 && comp_clk_fell_at == enable_fell_at,
          "comp_clk did not fall with pd when enable fell while clk is low");
    check(i_load_ua == 0.0, $sformatf("load current %.3f uA right after enable fell", i_load_ua));
    sleep(0.0);

    // wake at code 0 with the flag clear from the start, which must not shorten the count
    force flag = 1'b0;
    wake(4'd0, 100.0);
    expect_ready_at(0, FirstReadyEdge);
    release flag;
    phase_a_req = 1'b1;
    at_edge(cycle + 2, 250.0);
    check(phase_a === 1'b1, "phase A at code 0 did not start");

    // enable low for one cycle in phase A, request held, wakes afresh at a new code
    at_edge(cycle + 1, 150.0);
    enable = 1'b0;
    code_in = 4'd5;
    #(Step);
    check(pd_rose_at == enable_fell_at && phase_a_fell_at == enable_fell_at,
          "enable low in phase A did not power down in the same time step");
    at_edge(cycle + 1, 150.0);
    enable = 1'b1;
    wake_cycle = cycle + 1;
    wait (cycle == wake_cycle);
    #(Step);
    check(pd_fell_at == edge_at[wake_cycle] && code === 4'd5,
          "a one-cycle enable low did not wake afresh at the new code");
    expect_ready_at(0, FirstReadyEdge);
    at_edge(cycle + 1, 250.0);
    check(phase_a === 1'b1 && phase_a_rose_at == edge_at[wake_cycle + FirstReadyEdge + 1],
          "phase A held through the fresh wake did not start on the edge after ready");
    sleep(300.0);

    // flag pulse over the second sample of the check, so two clear samples again
    wake(4'd7, 100.0);
    fork
      expect_ready_at(0, FirstReadyEdge + 2);
      flag_pulse_over(SettleCycles);
    join
    sleep(100.0);

    // flag pulses over the first sample and after one clear sample
    wake(4'd12, 100.0);
    fork
      expect_ready_at(0, FirstReadyEdge + 3);
      begin
        flag_pulse_over(SettleCycles - 1);
        flag_pulse_over(SettleCycles + 1);
      end
    join
    sleep(100.0);

    // a flag that never clears keeps ready low and the phases off
    force flag = 1'b1;
    wake(4'd10, 100.0);
    for (int k = 0; k < HeldFlagCycles; k++) begin
      at_edge(wake_cycle + k, 150.0);
      phase_a_req = k % 4 == 1;
      phase_b_req = k % 4 == 3;
      #(100.0);
      check(ready === 1'b0 && phase_a === 1'b0 && phase_b === 1'b0,
            $sformatf("ready or a phase at edge %0d of the wake with the flag held high", k));
      check(flag_out === 1'b0,
            $sformatf("flag_out high at edge %0d of the %s with the flag held high", k,
                      k < SettleCycles ? "settling" : "check"));
    end
    phase_a_req = 1'b0;
    phase_b_req = 1'b0;
    check(seq.flag_sync === 1'b1, "synchronised flag low with the flag held high");
    release flag;
    expect_ready_at(HeldFlagCycles, HeldFlagCycles + 3);

    // reset in phase A while clk is low, released with enable high
    phase_a_req = 1'b1;
    at_edge(cycle + 2, 800.0);
    check(phase_a === 1'b1 && comp_clk === 1'b1, "phase A not on before the reset");
    rst_n = 1'b0;
    #(Step);
    check(pd_rose_at == rst_fell_at && phase_a_fell_at == rst_fell_at
          && comp_clk_fell_at == rst_fell_at,
          "reset in phase A did not power down in the same time step");
    check(ready === 1'b0 && i_load_ua == 0.0, "ready or load current left after reset in phase A");
    code_in = 4'd3;
    phase_a_req = 1'b0;
    at_edge(cycle + 2, 100.0);
    rst_n = 1'b1;
    wake_cycle = cycle + 1;
    wait (cycle == wake_cycle);
    #(Step);
    check(pd_fell_at == edge_at[wake_cycle] && code === 4'd3,
          "release of reset with enable high did not wake afresh");
    fork
      expect_ready_at(0, FirstReadyEdge);
      begin
        at_edge(wake_cycle + 10, 100.0);
        phase_b_req = 1'b1;
      end
    join

    // reset in phase B while clk is high, released with enable low
    at_edge(cycle + 3, 200.0);
    check(phase_b === 1'b1, "phase B not on before the reset");
    rst_n = 1'b0;
    #(Step);
    check(pd_rose_at == rst_fell_at && phase_b_fell_at == rst_fell_at,
          "reset in phase B did not power down in the same time step");
    check(ready === 1'b0 && comp_clk === 1'b0 && i_load_ua == 0.0,
          "ready, comp_clk or load current left after reset in phase B");
    enable = 1'b0;
    phase_b_req = 1'b0;
    at_edge(cycle + 2, 100.0);
    rst_n = 1'b1;
    at_edge(cycle + 5, 100.0);
    check(pd === 1'b1 && ready === 1'b0, "woke after reset with enable low");

    // flag high in power-down
    force flag = 1'b1;
    at_edge(cycle + 3, 100.0);
    check(seq.flag_sync === 1'b1 && flag_out === 1'b0, "flag_out high in power-down with the flag high");
    release flag;

    // flag high between the phases of a pulse
    wake(4'd10, 100.0);
    expect_ready_at(0, FirstReadyEdge);
    force flag = 1'b1;
    phase_a_req = 1'b1;
    at_edge(cycle + 4, 100.0);
    check(phase_on === 1'b1 && flag_out === 1'b1, "flag_out low in phase A with the flag high");
    phase_a_req = 1'b0;
    phase_b_req = 1'b1;
    at_edge(cycle + 1, 250.0);
    check(phase_a === 1'b0 && phase_b === 1'b0 && seq.flag_sync === 1'b1 && flag_out === 1'b0,
          "flag_out high between phases A and B with the flag high");
    check(flag_out_fell_at == phase_a_fell_at, "flag_out did not fall with phase A");
    at_edge(cycle + 1, 250.0);
    check(phase_b === 1'b1 && flag_out === 1'b1, "flag_out low in phase B with the flag high");
    phase_b_req = 1'b0;
    at_edge(cycle + 1, 250.0);
    check(phase_b === 1'b0 && flag_out === 1'b0, "flag_out high after phase B with the flag high");
    release flag;
    at_edge(cycle + 4, 100.0);

    // short current: the model's flag sets in phase A
    r_load_ohm = ShortLoadOhm;
    phase_a_req = 1'b1;
    at_edge(cycle + 2, 100.0);
    a_before = phase_a_rose_at;
    at_edge(cycle + 3, 100.0);
    check(i_load_ua > 0.0 && i_load_ua < (1.0 - BandShare) * 40.0 && flag === 1'b1,
          $sformatf("the model drives %.3f uA with flag %b into the short load", i_load_ua, flag));
    check(phase_on === 1'b1 && flag_out === 1'b1, "flag_out low in phase A with a short current");

    // guard with the clock held high in phase A: flag_out and the current fall with no edge
    mark = cycle;
    clock_running = 1'b0;
    fork
      wait (phase_on === 1'b0);
      #(macro.guard_time_us * 1e3 + 10000.0);
    join_any
    disable fork;
    #(Step);
    check(cycle == mark && clk === 1'b1, "a clock edge while the clock was held");
    check(phase_on === 1'b0 && $abs(phase_on_fell_at - a_before - macro.guard_time_us * 1e3) < 1.0,
          $sformatf("guard ended phase A %.3f us after it began, expected %.3f us",
                    (phase_on_fell_at - a_before) / 1e3, macro.guard_time_us));
    check(flag_out === 1'b0 && flag_out_fell_at == phase_on_fell_at,
          "flag_out did not fall with phase_on when the guard acted with the clock held");
    check(i_load_ua == 0.0 && i_return_ua > 0.0,
          $sformatf("load current %.3f uA and dumped current %.3f uA after the guard", i_load_ua,
                    i_return_ua));
    check(phase_a === 1'b1 && pd === 1'b0, "sequencer left phase A while the clock was held");
    $display("guard with the clock held: phase_on fell %.3f us into phase A, flag_out with it, %0d edges",
             (phase_on_fell_at - a_before) / 1e3, cycle - mark);
    #(10000.0);
    check(flag_out === 1'b0 && i_load_ua == 0.0, "flag_out or the load current back with the clock held");

    // clock back half a period before a falling edge, request still held
    #(edge_at[mark] + 1000.0 * $ceil(($realtime - edge_at[mark]) / 1000.0) + 100.0 - $realtime);
    clock_running = 1'b1;
    at_edge(mark + 5, 250.0);
    check(phase_a === 1'b1 && phase_on === 1'b0 && flag_out === 1'b0 && i_load_ua == 0.0,
          "bridge not idle with the clock back and the request still held");
    phase_a_req = 1'b0;
    r_load_ohm = DrivenLoadOhm;
    at_edge(cycle + 2, 100.0);
    phase_a_req = 1'b1;
    at_edge(cycle + 2, 250.0);
    check(phase_on === 1'b1 && i_load_ua > 0.0, "phase A did not resume once the request had fallen");
    phase_a_req = 1'b0;
    at_edge(cycle + 2, 100.0);

    // stuck request with the clock running
    r_load_ohm = ShortLoadOhm;
    phase_a_req = 1'b1;
    at_edge(cycle + 1, 100.0);
    mark = cycle;
    a_before = phase_a_rose_at;
    at_edge(mark + 5, 100.0);
    check(flag_out === 1'b1, "flag_out low at the start of the stuck phase A with a short current");
    at_edge(mark + StuckRequestCycles, 100.0);
    check(phase_a === 1'b1 && phase_on === 1'b0, "guard did not end the stuck phase A");
    check(phase_on_fell_at > a_before && phase_on_fell_at - a_before <= macro.guard_time_us * 1e3,
          $sformatf("guard ended the stuck phase A %.3f us after it began, limit %.3f us",
                    (phase_on_fell_at - a_before) / 1e3, macro.guard_time_us));
    check(flag_out === 1'b0 && flag_out_fell_at == phase_on_fell_at && flag_out_rose_at < phase_on_fell_at,
          "flag_out did not fall with phase_on when the guard ended the stuck phase");
    check(i_load_ua == 0.0, $sformatf("load current %.3f uA after the guard", i_load_ua));
    $display("stuck request with the clock running: phase_on fell %.3f us into phase A, load %.3f uA at %.3f ms",
             (phase_on_fell_at - a_before) / 1e3, i_load_ua, ($realtime - a_before) / 1e6);
    phase_a_req = 1'b0;
    r_load_ohm = DrivenLoadOhm;
    sleep(100.0);

    finish_run();
  end

endmodule
