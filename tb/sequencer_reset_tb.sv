`timescale 1ns / 1ps

// Sequencer outputs through a reset with every input unknown, and after its release
module sequencer_reset_tb;

  localparam realtime HalfPeriod = 500.0;
  localparam realtime SampleStep = 50.0;

  logic clk = 1'bx, rst_n = 1'bx, enable = 1'bx, phase_a_req = 1'bx, phase_b_req = 1'bx, flag = 1'bx;
  logic phase_on = 1'bx;
  logic [3:0] code_in = 4'bx;
  wire pd, phase_a, phase_b, comp_clk, ready, flag_out;
  wire [3:0] code;

  sequencer seq (
      .clk, .rst_n, .enable, .phase_a_req, .phase_b_req,
      .code_in3(code_in[3]), .code_in2(code_in[2]), .code_in1(code_in[1]), .code_in0(code_in[0]),
      .flag, .phase_on, .pd, .phase_a, .phase_b, .comp_clk,
      .code3(code[3]), .code2(code[2]), .code1(code[1]), .code0(code[0]),
      .ready, .flag_out
  );

  // bridge phase state once the inputs are known
  bit bridge_known = 1'b0;
  always @(bridge_known, pd, phase_a, phase_b)
    if (bridge_known) phase_on = pd === 1'b0 && (phase_a ^ phase_b) === 1'b1;

  // output samples
  int unknown_outputs = 0;
  int samples = 0;
  logic sampling = 1'b0;

  task automatic sample_outputs();
    logic [9:0] outputs;
    outputs = {pd, phase_a, phase_b, comp_clk, code, ready, flag_out};
    for (int i = 0; i < $bits(outputs); i++) begin
      samples++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    end
    if ($isunknown(outputs))
      $display("unknown output at %0.1f ns: pd %b phase_a %b phase_b %b comp_clk %b code %b ready %b flag_out %b",
               $realtime, pd, phase_a, phase_b, comp_clk, code, ready, flag_out);
  endtask

  always begin
    #(SampleStep);
    if (sampling) sample_outputs();
  end

  // Each clock is a task so that clk can stay unknown through the first part of the reset.
  task automatic clock_cycles(input int count);
    repeat (count) begin
      #(HalfPeriod) clk = 1'b1;
      #(HalfPeriod) clk = 1'b0;
    end
  endtask

  // A known output at the wrong level stops the run, since unknown_outputs counts only unknowns.
  int wrong_levels = 0;

  task automatic expect_level(input logic value, input logic expected, input string name);
    if (value !== expected) begin
      wrong_levels++;
      $display("%s is %b at %0.1f ns, expected %b", name, value, $realtime, expected);
    end
  endtask

  initial begin
    // reset with every other input unknown and clk unknown, then with clk running
    #1 rst_n = 1'b0;
    #(10.0) sampling = 1'b1;
    #(5000.0);
    clk = 1'b0;
    clock_cycles(5);
    expect_level(pd, 1'b1, "pd in reset");
    expect_level(comp_clk, 1'b0, "comp_clk in reset");

    // release with known inputs
    #(200.0);
    enable = 1'b0;
    phase_a_req = 1'b0;
    phase_b_req = 1'b0;
    flag = 1'b0;
    code_in = 4'd9;
    bridge_known = 1'b1;
    rst_n = 1'b1;
    clock_cycles(4);

    // wake, a phase of each kind, power-down
    enable = 1'b1;
    clock_cycles(36);
    expect_level(ready, 1'b1, "ready after the wake");
    phase_a_req = 1'b1;
    clock_cycles(4);
    expect_level(phase_a, 1'b1, "phase_a");
    phase_a_req = 1'b0;
    phase_b_req = 1'b1;
    clock_cycles(4);
    expect_level(phase_b, 1'b1, "phase_b");
    phase_b_req = 1'b0;
    clock_cycles(2);
    enable = 1'b0;
    clock_cycles(4);
    expect_level(pd, 1'b1, "pd after enable fell");

    sampling = 1'b0;
    if (wrong_levels != 0) $fatal(1, "reset test: %0d outputs at the wrong level", wrong_levels);
    $display("%0d output samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
