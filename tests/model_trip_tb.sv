`timescale 1ns / 1ps

// The model's wake-up and trip with the round parameters of tests/cases/model_params.txt
module model_trip_tb;
  real vdda = 3.3, temp_c = 27.0, r_load_ohm = 60e3, i_load_ua, i_return_ua;
  logic pd = 1'b1, phase_a = 1'b0, phase_b = 1'b0, comp_clk = 1'b0, flag;
  logic [3:0] code = 4'd10;
  real previous, share;

  gopstimbias_model dut (.*);

  initial begin
    // wake-up, current dumped
    #1000 pd = 1'b0;
    #900 $display("wake_before_delay_ua = %.6f", i_return_ua);
    #300 $display("wake_at_tau_ua = %.6f", i_return_ua);
    #8000 phase_a = 1'b1;

    // load raised by 100 Ohm a clock until the flag rises
    previous = 100.0;
    repeat (400) begin
      #400 comp_clk = 1'b1;
      #100 share = i_return_ua / 40.0 * 100.0;
      if (flag) begin
        $display("trip_pct = %.6f", share);
        $display("clear_pct = %.6f", previous);
        $finish;
      end
      previous = share;
      comp_clk = 1'b0;
      r_load_ohm = r_load_ohm + 100.0;
    end
    $fatal(1, "model_trip_tb: the flag never rose");
  end
endmodule
