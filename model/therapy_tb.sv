`timescale 1ns / 1ps

// Therapy train on the model, with the sequencer driving it: 200 biphasic pulses of 0.5 ms
// phases at a 2.5 ms period, code 10 into 20 kOhm, with one idle clock cycle between the
// phases. Every change of the load current, the flag pin and ready goes to the record named
// by the plusarg record.
module therapy_tb;

  localparam realtime HalfPeriod = 500.0;
  localparam int PhaseCycles = 500;
  localparam int GapCycles = 1;
  localparam int PeriodCycles = 2500;
  localparam int Pulses = 200;
  localparam int ReadyTimeoutCycles = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic phase_a_req = 1'b0, phase_b_req = 1'b0;
  logic [3:0] code_in = 4'd10;
  real vdda, temp_c, r_load_ohm = 20e3;

  `include "sequenced_model.svh"

  always #(HalfPeriod) clk = ~clk;

  // record
  // Each change writes the old values and then the new ones at the same instant, so a
  // trapezoidal integral of the record is exact for the model's stepwise current.
  int record;
  real last_current = 0.0;
  logic last_flag = 1'b1, last_ready = 1'b0;

  task automatic write_row(real current, logic flag_level, logic ready_level);
    $fwrite(record, "%.12e %.9f %0d %0d\n", $realtime * 1e-9, current, flag_level, ready_level);
  endtask

  always @(i_load_ua, flag_out, ready) begin
    write_row(last_current, last_flag, last_ready);
    write_row(i_load_ua, flag_out, ready);
    last_current = i_load_ua;
    last_flag = flag_out;
    last_ready = ready;
  end

  // train
  string path;
  initial begin
    if (!$value$plusargs("record=%s", path)) $fatal(1, "therapy_tb: no +record=FILE");
    if (!$value$plusargs("vdda=%f", vdda)) $fatal(1, "therapy_tb: no +vdda");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "therapy_tb: no +temp");
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "therapy_tb: cannot write %s", path);
    $fwrite(record, "time i_load_ua flag_out ready\n");
    write_row(0.0, 1'b1, 1'b0);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    enable = 1'b1;

    fork
      wait (ready === 1'b1);
      begin
        repeat (ReadyTimeoutCycles) @(negedge clk);
        $fatal(1, "therapy_tb: ready never rose");
      end
    join_any
    disable fork;

    repeat (Pulses) begin
      @(negedge clk) phase_a_req = 1'b1;
      repeat (PhaseCycles) @(negedge clk);
      phase_a_req = 1'b0;

      // A request for B on the cycle that A ends would pass a cycle late, since the
      // sequencer breaks before it makes, and phase B would lose that cycle.
      repeat (GapCycles) @(negedge clk);
      phase_b_req = 1'b1;
      repeat (PhaseCycles) @(negedge clk);
      phase_b_req = 1'b0;
      repeat (PeriodCycles - 2 * PhaseCycles - GapCycles - 1) @(negedge clk);
    end

    repeat (10) @(negedge clk);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    write_row(i_load_ua, flag_out, ready);
    $fclose(record);
    $finish;
  end
endmodule
