// Self-checking testbench of pipit_ctrl against the model's code table.
`timescale 1ns / 1ps

module pipit_ctrl_tb;

  localparam time SETTLE = 5ns;
  localparam time HALF_PERIOD = 10ns;  // 50 MHz tester clock

  logic       tclk;
  logic       rst_n;
  logic       test_mode;
  logic [3:0] code;
  logic       i_s;
  logic [4:0] i_m;
  logic       q_s;
  logic [4:0] q_m;
  logic       pd_en;

  // The extra top bit marks a word that the table file left unset.
  logic [12:0] table_words[16];
  string       table_file;
  int          checks;
  int          failures;

  pipit_ctrl dut (.*);

  // CHECKS
  task automatic expect_state(input int state, input logic enable, input string label);
    checks++;
    if ({1'b0, i_s, i_m, q_s, q_m} !== table_words[state] || pd_en !== enable) begin
      failures++;
      $display("FAIL %s: expected state %0d (%h) pd_en %b, got %h pd_en %b", label, state,
               table_words[state][11:0], enable, {i_s, i_m, q_s, q_m}, pd_en);
    end
  endtask

  task automatic set_code(input logic [3:0] value);
    code = value;
    #SETTLE;
  endtask

  task automatic tester_clock;
    #HALF_PERIOD tclk = 1'b1;
    #HALF_PERIOD tclk = 1'b0;
  endtask

  task automatic enter_test_mode;
    test_mode = 1'b1;
    #SETTLE;
  endtask

  task automatic leave_test_mode;
    test_mode = 1'b0;
    #SETTLE;
  endtask

  // Steps the sequencer and checks each state reached, counting on from the state given.
  task automatic step_sequence(input int first, input int edges, input string label);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      tester_clock();
      expect_state((first + edge_count) % 16, 1'b1, $sformatf("%s, edge %0d", label, edge_count));
    end
  endtask

  task automatic follow_every_code(input string label);
    for (int value = 0; value < 16; value++) begin
      set_code(4'(value));
      expect_state(value, 1'b0, $sformatf("%s, code %0d", label, value));
    end
  endtask

  initial begin
    checks = 0;
    failures = 0;

    // TABLE
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no +table=FILE given");
    for (int state = 0; state < 16; state++) table_words[state] = 13'h1000;
    $readmemh(table_file, table_words);
    for (int state = 0; state < 16; state++)
      if (table_words[state][12] !== 1'b0) $fatal(1, "%s has no word for state %0d", table_file, state);

    // RESET IN NORMAL MODE
    tclk = 1'b0;
    rst_n = 1'b0;
    test_mode = 1'b0;
    code = 4'd6;
    #SETTLE;
    expect_state(6, 1'b0, "reset, normal mode");
    rst_n = 1'b1;
    #SETTLE;
    expect_state(6, 1'b0, "reset released, normal mode");

    // NORMAL MODE, TCLK STATIC
    // Every code is reached from every other one, because the array holds tclk static and the
    // outputs must follow code through logic alone.
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        set_code(4'(from));
        expect_state(from, 1'b0, $sformatf("normal mode, code %0d", from));
        set_code(4'(to));
        expect_state(to, 1'b0, $sformatf("normal mode, code %0d to %0d", from, to));
      end

    // A running tclk must not disturb normal mode.
    set_code(4'd11);
    for (int edge_count = 1; edge_count <= 3; edge_count++) begin
      tester_clock();
      expect_state(11, 1'b0, $sformatf("normal mode, tclk edge %0d", edge_count));
    end

    // TEST SEQUENCE
    set_code(4'd9);
    enter_test_mode();
    expect_state(0, 1'b1, "test mode entered");
    for (int edge_count = 1; edge_count <= 20; edge_count++) begin
      code = 4'(edge_count * 7);
      tester_clock();
      expect_state(edge_count % 16, 1'b1, $sformatf("test sequence, edge %0d", edge_count));
    end
    leave_test_mode();
    expect_state(int'(code), 1'b0, "test mode left after 20 edges");

    // TEST MODE LEFT MID-SEQUENCE
    // The tester keeps tclk running between two sequences here.
    tester_clock();
    follow_every_code("left after 20 edges, after a tclk edge");
    set_code(4'd3);
    enter_test_mode();
    expect_state(0, 1'b1, "second entry");
    step_sequence(0, 5, "second entry");
    leave_test_mode();
    follow_every_code("left at state 5");
    tester_clock();
    follow_every_code("left at state 5, after a tclk edge");
    set_code(4'd13);
    enter_test_mode();
    expect_state(0, 1'b1, "third entry");
    step_sequence(0, 16, "third entry");

    // RESET IN TEST MODE
    step_sequence(0, 9, "before reset in test mode");
    rst_n = 1'b0;
    #SETTLE;
    expect_state(0, 1'b1, "reset, test mode");
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      tester_clock();
      expect_state(0, 1'b1, $sformatf("held in reset, edge %0d", edge_count));
    end
    rst_n = 1'b1;
    #SETTLE;
    expect_state(0, 1'b1, "reset released, test mode");
    step_sequence(0, 16, "after reset in test mode");

    // RESET IN NORMAL MODE AFTER A PARTIAL SEQUENCE
    step_sequence(0, 3, "before reset in normal mode");
    leave_test_mode();
    set_code(4'd14);
    rst_n = 1'b0;
    #SETTLE;
    expect_state(14, 1'b0, "reset, normal mode after a sequence");
    follow_every_code("held in reset, normal mode");
    rst_n = 1'b1;
    #SETTLE;
    follow_every_code("reset released, normal mode after a sequence");
    enter_test_mode();
    expect_state(0, 1'b1, "entry after reset in normal mode");
    step_sequence(0, 16, "entry after reset in normal mode");

    // TEST MODE LEFT WITH TCLK STATIC
    // The sequencer must start from state 0 at the next entry with no tclk edge in between.
    step_sequence(0, 7, "before leaving with tclk static");
    leave_test_mode();
    follow_every_code("left at state 7, tclk static");
    set_code(4'd2);
    enter_test_mode();
    expect_state(0, 1'b1, "entry with tclk static since the last exit");
    step_sequence(0, 16, "entry with tclk static since the last exit");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
