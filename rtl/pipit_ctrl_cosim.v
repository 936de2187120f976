// One input and one output vector around pipit_ctrl, for ngspice's d_cosim.
`include "pipit_ctrl.sv"

module pipit_ctrl_cosim (
  input  wire [6:0]  in,    // rst_n test_mode tclk code[3:0]
  output wire [12:0] out    // pd_en i_s i_m[4:0] q_s q_m[4:0]
);

  pipit_ctrl ctrl (
    .tclk      (in[4]),
    .rst_n     (in[6]),
    .test_mode (in[5]),
    .code      (in[3:0]),
    .i_s       (out[11]),
    .i_m       (out[10:6]),
    .q_s       (out[5]),
    .q_m       (out[4:0]),
    .pd_en     (out[12])
  );

endmodule
