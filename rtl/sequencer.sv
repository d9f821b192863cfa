// A step that ngspice rejects and retries inside one nanosecond must not reach Icarus as a
// time reversal, which aborts d_cosim, so the time precision is 1 ns.
`timescale 1ns / 1ns

// Wake-up and phase sequencer of gopstimbias, on the 1.2 V logic supply.
// From reset the macro is powered down. When enable rises the code is sampled, pd is
// released and 30 clock cycles are counted while the bridge dumps the array current,
// then two clear flag samples through a two-stage synchroniser raise ready. With ready
// high the phase requests pass on rising clock edges, one cycle late and never both,
// and enable low returns to power-down at once. comp_clk is the inverted clock through
// a latch clock gate that is open while pd is low, so the comparator decides on the
// falling clock edge, half a cycle away from every bridge change.
//
// flag_out is the synchronised flag gated by the bridge's phase_on, so it is low in
// power-down, between phases and once the bridge's phase guard has ended a phase, with or
// without the clock. The ready check reads the synchronised flag itself.
//
// Ports are scalar so that ngspice's d_cosim maps them one to one in declaration order.
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic phase_a_req,
    input  logic phase_b_req,
    input  logic code_in3,
    input  logic code_in2,
    input  logic code_in1,
    input  logic code_in0,
    input  logic flag,
    input  logic phase_on,
    output logic pd,
    output logic phase_a,
    output logic phase_b,
    output logic comp_clk,
    output logic code3,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic ready,
    output logic flag_out
);

  localparam int SettleCycles = 30;
  localparam int ClearSamples = 2;

  typedef enum logic [1:0] {
    Off,
    Settle,
    Check,
    Ready
  } state_t;

  state_t state;
  logic [4:0] count;
  logic [1:0] clear_count;
  logic flag_meta, flag_sync;
  logic [3:0] code;
  logic run_a, run_b;
  logic awake;

  // flag synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b1;
      flag_sync <= 1'b1;
    end else begin
      flag_meta <= flag;
      flag_sync <= flag_meta;
    end
  end

  // state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Off;
      count       <= '0;
      clear_count <= '0;
      code        <= '0;
    end else if (!enable) begin
      state       <= Off;
      count       <= '0;
      clear_count <= '0;
    end else begin
      case (state)
        Off: begin
          code  <= {code_in3, code_in2, code_in1, code_in0};
          count <= '0;
          state <= Settle;
        end
        Settle: begin
          if (count == 5'(SettleCycles - 1)) state <= Check;
          count <= count + 5'd1;
        end
        Check: begin
          if (flag_sync) clear_count <= '0;
          else if (clear_count == 2'(ClearSamples - 1)) state <= Ready;
          else clear_count <= clear_count + 2'd1;
        end
        Ready: state <= Ready;
        default: state <= Off;
      endcase
    end
  end

  // phases, registered one cycle late and never both
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_a <= 1'b0;
      run_b <= 1'b0;
    end else if (!enable || state != Ready) begin
      run_a <= 1'b0;
      run_b <= 1'b0;
    end else begin
      run_a <= phase_a_req && !phase_b_req && !run_b;
      run_b <= phase_b_req && !phase_a_req && !run_a;
    end
  end

  // enable low acts at once, ahead of the next clock edge
  assign awake   = enable && (state != Off);
  assign pd      = !awake;
  assign phase_a = awake && run_a;
  assign phase_b = awake && run_b;
  assign ready   = awake && (state == Ready);

  // flag to the supply generator
  // The flag latch powers up at random and flag_sync resets to 1, so flag_out passes the
  // flag only while the bridge reports a phase on. The gate is combinational so that the
  // guard, power-down or the VDDL monitor clears flag_out with the clock stopped.
  assign flag_out = awake && phase_on && flag_sync;
  assign {code3, code2, code1, code0} = code;

  // comparator clock gate
  // The latch is transparent while clk is high, so the gate opens and closes only while
  // comp_clk is low and never makes a short pulse. awake also gates the output so that
  // comp_clk falls with pd, which can rise while clk is low. A pulse cut short that way
  // ends in power-down.
  logic gate_open;
  always_latch begin
    if (!rst_n) gate_open = 1'b0;
    else if (clk) gate_open = awake;
  end
  assign comp_clk = gate_open && awake && !clk;

endmodule
