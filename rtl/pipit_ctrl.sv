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
  always_ff @(posedge tclk or negedge rst_n)
    if (!rst_n)
      step <= 4'd0;
    else if (test_mode)
      step <= step + 4'd1;
    else
      step <= 4'd0;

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
