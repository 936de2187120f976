// Phase-code decoder and production-test sequencer for the Pipit vector modulator.
module pipit_ctrl (
  input  logic       tclk,       // tester clock, static in the array
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic [3:0] code,
  output logic       i_s,
  output logic [4:0] i_m,
  output logic       q_s,
  output logic [4:0] q_m,
  output logic       pd_en
);

  logic [3:0] step;
  logic [3:0] state;

  // TEST SEQUENCER
  // test_mode low holds the sequencer at state 0, so that every entry starts there with tclk static.
  logic clear_n;
  assign clear_n = rst_n & test_mode;

  always_ff @(posedge tclk or negedge clear_n)
    if (!clear_n)
      step <= 4'd0;
    else
      step <= step + 4'd1;

  // Normal mode must follow code with no tclk edge, because the array holds tclk static.
  assign state = test_mode ? step : code;
  assign pd_en = test_mode;

  // CODE TABLE
  always_comb begin
    unique case (state)
`include "pipit_table.svh"
    endcase
  end

endmodule
