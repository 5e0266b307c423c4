// sequencer freeze exit testbench
`timescale 1ns/1ps

module freeze_exit_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_freeze = 1'b0;
  logic [2:0] test_code = 3'd3;
  logic [7:0] en;
  int         errors = 0;
  int         checked = 0;

  sequencer dut (.*);

  always #0.41667 clk = ~clk;

  // Enable pattern of each code, EN0 in bit 0
  function automatic logic [7:0] pattern(input int code);
    case (code % 8)
      0: pattern = 8'b0000_0011;
      1: pattern = 8'b0001_0001;
      2: pattern = 8'b0011_0000;
      3: pattern = 8'b0001_0100;
      4: pattern = 8'b0000_1100;
      5: pattern = 8'b0100_0100;
      6: pattern = 8'b1100_0000;
      default: pattern = 8'b0100_0001;
    endcase
  endfunction

  function automatic int code_of(input logic [7:0] value);
    code_of = -1;
    for (int k = 0; k < 8; k++)
      if (pattern(k) == value) code_of = k;
  endfunction

  task automatic expect_code(input int code, input string phase);
    checked++;
    if (en !== pattern(code)) begin
      errors++;
      $display("%t %s: en = %b, code %0d expected", $realtime, phase, en, code);
    end
  endtask

  initial begin
    // Leave reset and run
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    // Freeze at code 3 with test_code steady before the request
    test_freeze = 1'b1;
    repeat (8) @(negedge clk);
    for (int k = 0; k < 4; k++) begin
      expect_code(3, "frozen");
      @(negedge clk);
    end

    // Leave freeze and move test_code one bit at a time while the synchronizer still holds freeze
    @(posedge clk);
    #0.1 test_freeze = 1'b0;
    #1.0 test_code[0] = 1'b0;
    @(posedge clk);
    #0.2 test_code[1] = 1'b0;
    @(posedge clk);
    #0.2 test_code[2] = 1'b1;

    // The count must resume from the frozen code, one code a clock
    @(negedge clk);
    for (int k = 0; k < 24 && en === pattern(3); k++)
      @(negedge clk);
    for (int k = 4; k < 28; k++) begin
      expect_code(k, "running");
      @(negedge clk);
    end

    $display("freeze_exit_checks = %0d", checked);
    $display("freeze_exit_errors = %0d", errors);
    $finish;
  end

endmodule
