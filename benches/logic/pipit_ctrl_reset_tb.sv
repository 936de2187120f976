// Reset test of pipit_ctrl that counts unknown output bits after reset in both modes.
`timescale 1ns / 1ps

module pipit_ctrl_reset_run #(
  parameter bit TEST_MODE = 1'b0  // mode held through reset
);

  localparam time SETTLE = 5ns;
  localparam time HALF_PERIOD = 10ns;

  logic       tclk;
  logic       rst_n;
  logic       test_mode;
  logic [3:0] code;
  logic       i_s;
  logic [4:0] i_m;
  logic       q_s;
  logic [4:0] q_m;
  logic       pd_en;

  int samples;
  int unknowns;
  bit done;

  pipit_ctrl dut (.*);

  // Every output bit that is not 0 or 1 counts, Z as well as X.
  task automatic sample(input string label);
    logic [12:0] outputs;
    int count;
    #SETTLE;
    outputs = {pd_en, i_s, i_m, q_s, q_m};
    count = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    samples++;
    unknowns += count;
    if (count != 0)
      $display("UNKNOWN %s, reset with test_mode %b: %0d output bits in %b", label, TEST_MODE, count,
               outputs);
  endtask

  task automatic tester_clock;
    #HALF_PERIOD tclk = 1'b1;
    #HALF_PERIOD tclk = 1'b0;
  endtask

  // Inputs are driven from here at time 0 and not in their declarations, because Icarus then skips
  // the decoder's first evaluation and an X would be the bench's, not the design's.
  initial begin
    samples = 0;
    unknowns = 0;
    done = 1'b0;

    // RESET
    tclk = 1'b0;
    rst_n = 1'b0;
    test_mode = TEST_MODE;
    code = 4'd5;
    sample("in reset");
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      tester_clock();
      sample($sformatf("in reset, edge %0d", edge_count));
    end
    rst_n = 1'b1;
    sample("reset released");

    // NORMAL MODE
    test_mode = 1'b0;
    for (int value = 0; value < 16; value++) begin
      code = 4'(value);
      sample($sformatf("normal mode, code %0d", value));
    end
    tester_clock();
    sample("normal mode, tclk edge");

    // TEST MODE
    test_mode = 1'b1;
    sample("test mode entered");
    for (int edge_count = 1; edge_count <= 17; edge_count++) begin
      tester_clock();
      sample($sformatf("test mode, edge %0d", edge_count));
    end
    test_mode = 1'b0;
    sample("test mode left");

    done = 1'b1;
  end

endmodule

module pipit_ctrl_reset_tb;

  pipit_ctrl_reset_run #(.TEST_MODE(1'b0)) normal_mode ();
  pipit_ctrl_reset_run #(.TEST_MODE(1'b1)) test_mode ();

  initial begin
    wait (normal_mode.done && test_mode.done);
    $display("samples = %0d", normal_mode.samples + test_mode.samples);
    $display("unknowns = %0d", normal_mode.unknowns + test_mode.unknowns);
    $finish;
  end

endmodule
