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
  // Weights round(31 cos(22.5k deg)) and round(31 sin(22.5k deg)), sign-magnitude.
  always_comb begin
    unique case (state)
      4'd0:  {i_s, i_m, q_s, q_m} = {1'b0, 5'd31, 1'b0, 5'd0};
      4'd1:  {i_s, i_m, q_s, q_m} = {1'b0, 5'd29, 1'b0, 5'd12};
      4'd2:  {i_s, i_m, q_s, q_m} = {1'b0, 5'd22, 1'b0, 5'd22};
      4'd3:  {i_s, i_m, q_s, q_m} = {1'b0, 5'd12, 1'b0, 5'd29};
      4'd4:  {i_s, i_m, q_s, q_m} = {1'b0, 5'd0,  1'b0, 5'd31};
      4'd5:  {i_s, i_m, q_s, q_m} = {1'b1, 5'd12, 1'b0, 5'd29};
      4'd6:  {i_s, i_m, q_s, q_m} = {1'b1, 5'd22, 1'b0, 5'd22};
      4'd7:  {i_s, i_m, q_s, q_m} = {1'b1, 5'd29, 1'b0, 5'd12};
      4'd8:  {i_s, i_m, q_s, q_m} = {1'b1, 5'd31, 1'b0, 5'd0};
      4'd9:  {i_s, i_m, q_s, q_m} = {1'b1, 5'd29, 1'b1, 5'd12};
      4'd10: {i_s, i_m, q_s, q_m} = {1'b1, 5'd22, 1'b1, 5'd22};
      4'd11: {i_s, i_m, q_s, q_m} = {1'b1, 5'd12, 1'b1, 5'd29};
      4'd12: {i_s, i_m, q_s, q_m} = {1'b0, 5'd0,  1'b1, 5'd31};
      4'd13: {i_s, i_m, q_s, q_m} = {1'b0, 5'd12, 1'b1, 5'd29};
      4'd14: {i_s, i_m, q_s, q_m} = {1'b0, 5'd22, 1'b1, 5'd22};
      default: {i_s, i_m, q_s, q_m} = {1'b0, 5'd29, 1'b1, 5'd12};
    endcase
  end

endmodule
