`timescale 1ns / 1ps

// The model's wake-up, trip and phase guard with the round parameters of tests/cases/model_params.txt
module model_trip_tb;
  real vdda = 3.3, temp_c = 27.0, r_load_ohm = 60e3, i_load_ua, i_return_ua;
  logic pd = 1'b1, phase_a = 1'b0, phase_b = 1'b0, comp_clk = 1'b0, flag, phase_on;
  logic [3:0] code = 4'd10;
  real previous, share;
  realtime phase_started;
  bit tripped = 1'b0;

  gopstimbias_model dut (.*);

  initial begin
    // wake-up, current dumped
    #1000 pd = 1'b0;
    #900 $display("wake_before_delay_ua = %.6f", i_return_ua);
    #300 $display("wake_at_tau_ua = %.6f", i_return_ua);
    #8000 phase_a = 1'b1;
    phase_started = $realtime;

    // load raised by 100 Ohm a clock until the flag rises
    previous = 100.0;
    repeat (400) begin
      if (!tripped) begin
        #400 comp_clk = 1'b1;
        #100 share = i_return_ua / 40.0 * 100.0;
        if (flag) begin
          $display("trip_pct = %.6f", share);
          $display("clear_pct = %.6f", previous);
          tripped = 1'b1;
        end
        previous = share;
        comp_clk = 1'b0;
        if (!tripped) r_load_ohm = r_load_ohm + 100.0;
      end
    end
    if (!tripped) $fatal(1, "model_trip_tb: the flag never rose");

    // guard, with an interval of power-down that holds the timer
    r_load_ohm = 20e3;
    #100000 pd = 1'b1;
    #50000 $display("power_down_phase_on = %0d", phase_on);
    pd = 1'b0;
    #1 wait (phase_on === 1'b0);
    $display("guard_us = %.6f", ($realtime - phase_started - 50000.0) / 1e3);
    #1 $display("guarded_load_ua = %.6f", i_load_ua);
    $display("guarded_return_ua = %.6f", i_return_ua);
    #1000000 $display("guarded_later_phase_on = %0d", phase_on);

    // both requests off ends the guard
    phase_a = 1'b0;
    #1000 phase_b = 1'b1;
    #1000 $display("released_phase_on = %0d", phase_on);
    $display("released_load_ua = %.6f", i_load_ua);
    $finish;
  end
endmodule
