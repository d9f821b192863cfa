`timescale 1ns / 1ps

// The output bench's run on the model: code 10 into 20 kOhm, phase A from 22 us, read at 35 us.
module agreement_tb;
  real vdda, temp_c, r_load_ohm, i_load_ua, i_return_ua;
  logic pd = 1'b1, phase_a = 1'b0, phase_b = 1'b0, comp_clk = 1'b0, flag, phase_on;
  logic [3:0] code = 4'd10;

  gopstimbias_model dut (.*);

  initial begin
    if (!$value$plusargs("vdda=%f", vdda)) $fatal(1, "agreement_tb: no +vdda");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "agreement_tb: no +temp");
    r_load_ohm = 20e3;
    #2000 pd = 1'b0;
    #20000 phase_a = 1'b1;
    #13000 $display("model_current_ua = %.6f", i_load_ua);
    $finish;
  end
endmodule
