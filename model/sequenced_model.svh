// The sequencer driving the real-number model, wired as the macro wires them.
// Included inside a bench module that declares clk, rst_n, enable, phase_a_req, phase_b_req,
// code_in[3:0], vdda, temp_c and r_load_ohm before the include. Compile with -I model.

  wire pd, phase_a, phase_b, comp_clk, ready, flag_out, flag, phase_on;
  wire [3:0] code;
  real i_load_ua, i_return_ua;

  sequencer seq (
      .clk, .rst_n, .enable, .phase_a_req, .phase_b_req,
      .code_in3(code_in[3]), .code_in2(code_in[2]), .code_in1(code_in[1]), .code_in0(code_in[0]),
      .flag, .phase_on, .pd, .phase_a, .phase_b, .comp_clk,
      .code3(code[3]), .code2(code[2]), .code1(code[1]), .code0(code[0]),
      .ready, .flag_out
  );

  gopstimbias_model macro (
      .vdda, .temp_c, .r_load_ohm, .pd, .phase_a, .phase_b, .comp_clk, .code,
      .flag, .phase_on, .i_load_ua, .i_return_ua
  );
