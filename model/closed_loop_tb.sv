`timescale 1ns / 1ps

// Closed loop on the model: a supply generator that follows flag_out during one long phase A.
// The generator starts at the lowest supply and looks at flag_out once every few clock
// cycles. It steps VDDA up while the flag is set, takes one more step after the first clear
// sample and never goes above its ceiling. The settled supply, load current and flag go to
// standard output as one line.
module closed_loop_tb;

  localparam realtime HalfPeriod = 500.0;
  localparam int ReadyTimeoutCycles = 1000;
  // a decision, the level shifter and the two-stage synchroniser fit in four cycles
  localparam int SampleCycles = 5;
  localparam int PhaseCycles = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic phase_a_req = 1'b0, phase_b_req = 1'b0;
  logic [3:0] code_in;
  real vdda, temp_c, r_load_ohm;
  real supply_start, supply_step, supply_ceiling;

  `include "sequenced_model.svh"

  always #(HalfPeriod) clk = ~clk;

  // supply generator
  int steps = 0;
  bit raised = 1'b0, finished = 1'b0;

  task automatic raise();
    if (vdda + supply_step <= supply_ceiling + 1e-9) begin
      vdda = vdda + supply_step;
      steps++;
    end
  endtask

  always begin
    repeat (SampleCycles) @(negedge clk);
    if (phase_a_req && ready && !finished) begin
      if (flag_out) begin
        raise();
        raised = 1'b1;
      end else if (raised) begin
        raise();
        finished = 1'b1;
      end
    end
  end

  // one long phase
  int code_value;
  initial begin
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "closed_loop_tb: no +code");
    if (!$value$plusargs("load=%f", r_load_ohm)) $fatal(1, "closed_loop_tb: no +load");
    if (!$value$plusargs("start=%f", supply_start)) $fatal(1, "closed_loop_tb: no +start");
    if (!$value$plusargs("step=%f", supply_step)) $fatal(1, "closed_loop_tb: no +step");
    if (!$value$plusargs("ceiling=%f", supply_ceiling)) $fatal(1, "closed_loop_tb: no +ceiling");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "closed_loop_tb: no +temp");
    code_in = 4'(code_value);
    vdda = supply_start;

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    enable = 1'b1;

    fork
      wait (ready === 1'b1);
      begin
        repeat (ReadyTimeoutCycles) @(negedge clk);
        $fatal(1, "closed_loop_tb: ready never rose");
      end
    join_any
    disable fork;

    @(negedge clk) phase_a_req = 1'b1;
    repeat (PhaseCycles) @(negedge clk);
    $display("settled vdda_v = %.4f i_load_ua = %.6f flag_out = %0d steps = %0d", vdda, i_load_ua, flag_out,
             steps);
    phase_a_req = 1'b0;
    repeat (2) @(negedge clk);
    $finish;
  end
endmodule
