// sequencer self-checking testbench
`timescale 1ns/1fs

module sequencer_tb;

  localparam realtime HALF_PERIOD = 0.41665;
  localparam realtime SAMPLE_DELAY = 0.1;
  localparam realtime EDGE_TOLERANCE = 0.001;
  localparam int      REPORT_LIMIT = 30;
  localparam real     PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_freeze = 1'b0;
  logic [2:0] test_code = 3'd0;
  logic [7:0] en;

  int failures = 0;
  int checks = 0;

  sequencer dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // Count a check and report a failure
  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("%9.3f ns  FAIL %s", $realtime, what);
      if (failures == REPORT_LIMIT)
        $display("%9.3f ns  further failures are counted but not printed", $realtime);
    end
  endtask

  // Quantize 7 cos(2 pi k / 8) to the nearest of 0, 5 and 7 cells
  function automatic int weight_of(input int code);
    real ideal;
    real magnitude;
    int  level;
    ideal = 7.0 * $cos(2.0 * PI * code / 8.0);
    magnitude = ideal < 0.0 ? -ideal : ideal;
    level = 0;
    if (magnitude > 2.5) level = 5;
    if (magnitude > 6.0) level = 7;
    weight_of = ideal < 0.0 ? -level : level;
  endfunction

  // Map a weight to one half's enables {N_B, N_A, P_B, P_A}
  function automatic logic [3:0] half_enables(input int weight);
    case (weight)
      7:       half_enables = 4'b0011;
      5:       half_enables = 4'b0001;
      0:       half_enables = 4'b0000;
      -5:      half_enables = 4'b0100;
      -7:      half_enables = 4'b1100;
      default: half_enables = 4'bxxxx;
    endcase
  endfunction

  // Build the enables of a code (-1 for reset), LNTA-Q two codes behind LNTA-I
  function automatic logic [7:0] pattern(input int code);
    if (code < 0)
      pattern = 8'h00;
    else
      pattern = {half_enables(weight_of((code + 6) % 8)), half_enables(weight_of(code % 8))};
  endfunction

  // Count P cells less N cells in one half
  function automatic int weight_in(input logic [3:0] half);
    weight_in = 5 * half[0] + 2 * half[1] - 5 * half[2] - 2 * half[3];
  endfunction

  // Model the count, the freeze synchronizer and the output register
  int         model_code = 0;
  int         model_shown = -1;
  logic [2:0] model_sync = 3'b000;
  logic       model_held = 1'b0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_code = 0;
      model_shown = -1;
      model_sync = 3'b000;
      model_held = 1'b0;
    end else begin
      model_shown = model_code;
      if (model_sync[2] && !model_held)
        model_code = test_code;
      else if (!model_sync[2])
        model_code = (model_code + 1) % 8;
      model_held = model_sync[2];
      model_sync = {model_sync[1:0], test_freeze};
    end

  // Compare the enables with the model shortly after every rising edge
  // The comparison pauses while a counter state is planted, and the model restarts at the next reset.
  bit model_on = 1'b1;

  always @(posedge clk) begin
    #SAMPLE_DELAY;
    if (model_on)
      check(en === pattern(model_shown),
          $sformatf("model: en %b, expected %b (code %0d)", en, pattern(model_shown), model_shown));
  end

  // Allow enable changes only at a rising edge or at the fall of rst_n
  realtime last_rise = 0.0;
  realtime last_reset = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(en)
    check($realtime == last_reset || $realtime - last_rise <= EDGE_TOLERANCE,
          $sformatf("edge: en changed to %b %.3f ns after the rising edge", en, $realtime - last_rise));

  // Wait for the next sample point
  task automatic next_sample();
    @(posedge clk);
    #SAMPLE_DELAY;
  endtask

  // Expect one code a clock from first, with LNTA-Q two clocks behind LNTA-I
  task automatic expect_sequence(input int first, input int clocks, input string phase);
    int history[$];
    for (int n = 0; n < clocks; n++) begin
      int code = (first + n) % 8;
      check(en === pattern(code),
            $sformatf("%s: en %b, code %0d expected", phase, en, code));
      if (n >= 2)
        check(weight_in(en[7:4]) == history[n - 2],
              $sformatf("%s: LNTA-Q weight %0d, LNTA-I had %0d two clocks earlier",
                        phase, weight_in(en[7:4]), history[n - 2]));
      history.push_back(weight_in(en[3:0]));
      next_sample();
    end
  endtask

  // Wait up to a number of clocks for the enables to leave a pattern
  task automatic wait_while(input logic [7:0] value, input int clocks, input string phase);
    int n = 0;
    while (en === value && n < clocks) begin
      next_sample();
      n++;
    end
    check(en !== value, $sformatf("%s: en still %b after %0d clocks", phase, value, clocks));
  endtask

  // Freeze at a code and check that the enables hold it
  task automatic freeze(input int code);
    @(negedge clk);
    test_code = code;
    @(negedge clk);
    test_freeze = 1'b1;
    repeat (6) next_sample();
    for (int n = 0; n < 24; n++) begin
      check(en === pattern(code),
            $sformatf("frozen at %0d: en %b, expected %b", code, en, pattern(code)));
      next_sample();
    end
  endtask

  // Leave freeze and check that the count resumes from the frozen code
  task automatic resume(input int code);
    @(negedge clk);
    test_freeze = 1'b0;
    wait_while(pattern(code), 8, $sformatf("resume from %0d", code));
    expect_sequence(code + 1, 16, $sformatf("resume from %0d", code));
  endtask

  // Leave freeze while test_code moves one bit a clock towards another code
  task automatic resume_moving(input int code, input int target);
    logic [2:0] next_code;
    int         moved = 0;
    @(posedge clk);
    #0.1 test_freeze = 1'b0;
    #1.0;
    next_code = test_code;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (next_code[bit_index] != target[bit_index]) begin
        if (moved > 0) begin
          @(posedge clk);
          #0.2;
        end
        next_code[bit_index] = target[bit_index];
        test_code = next_code;
        moved++;
      end
    @(negedge clk);
    wait_while(pattern(code), 8, $sformatf("resume from %0d, test_code moving to %0d", code, target));
    expect_sequence(code + 1, 16, $sformatf("resume from %0d, test_code moving to %0d", code, target));
  endtask

  // Assert rst_n between edges and check that the enables clear at once
  task automatic reset_pulse(input string phase);
    @(posedge clk);
    #0.3 rst_n = 1'b0;
    #0.01 check(en === 8'h00, $sformatf("%s: en %b just after rst_n fell", phase, en));
    for (int n = 0; n < 4; n++) begin
      next_sample();
      check(en === 8'h00, $sformatf("%s: en %b in reset", phase, en));
    end
  endtask

  // Release rst_n and check that the sequence restarts from code 0
  task automatic release_reset(input string phase);
    @(negedge clk);
    rst_n = 1'b1;
    wait_while(8'h00, 4, phase);
    expect_sequence(0, 40, phase);
  endtask

  // Find the code whose enables are showing, or -1
  function automatic int code_shown(input logic [7:0] value);
    code_shown = -1;
    for (int code = 0; code < 8; code++)
      if (value === pattern(code))
        code_shown = code;
  endfunction

  // Plant a counter state, then expect the legal sequence within eight clocks
  logic [3:0] planted = 4'b0000;

  task automatic start_from(input logic [3:0] state);
    int clocks = 0;
    planted = state;
    @(negedge clk);
    force dut.count = planted;
    #0.1 release dut.count;
    next_sample();
    while (code_shown(en) < 0 && clocks < 8) begin
      next_sample();
      clocks++;
    end
    check(code_shown(en) >= 0,
          $sformatf("start from %b: en %b after %0d clocks is no code", state, en, clocks));
    if (code_shown(en) >= 0)
      expect_sequence(code_shown(en), 16, $sformatf("start from %b", state));
  endtask

  // Codes frozen, and codes that test_code moves to on leaving freeze
  int moving_from[4] = '{3, 6, 0, 5};
  int moving_to[4] = '{4, 1, 7, 2};

  initial begin
    // Run five cycles after reset
    $display("%9.3f ns  reset held for 4 clocks", $realtime);
    repeat (4) @(negedge clk);
    $display("%9.3f ns  reset released, five whole cycles from code 0", $realtime);
    rst_n = 1'b1;
    wait_while(8'h00, 4, "release");
    expect_sequence(0, 40, "after reset");

    // Freeze at every code
    for (int code = 0; code < 8; code++) begin
      $display("%9.3f ns  freeze at code %0d, then resume", $realtime, code);
      freeze(code);
      resume(code);
    end

    // Leave freeze while test_code moves
    foreach (moving_from[index]) begin
      $display("%9.3f ns  freeze at code %0d, then leave it while test_code moves to %0d",
               $realtime, moving_from[index], moving_to[index]);
      freeze(moving_from[index]);
      resume_moving(moving_from[index], moving_to[index]);
    end

    // Reset while running and while frozen
    $display("%9.3f ns  reset in the middle of a run", $realtime);
    reset_pulse("reset while running");
    release_reset("restart after reset");

    $display("%9.3f ns  reset while frozen at code 5", $realtime);
    freeze(5);
    reset_pulse("reset while frozen");
    test_freeze = 1'b0;
    release_reset("restart after reset while frozen");

    // Start from each of the 16 counter states
    $display("%9.3f ns  counter planted in each of its 16 states", $realtime);
    model_on = 1'b0;
    for (int state = 0; state < 16; state++)
      start_from(state);
    reset_pulse("reset after the planted states");
    model_on = 1'b1;
    release_reset("restart after the planted states");

    // Report
    repeat (2) @(posedge clk);
    $display("%9.3f ns  done, %0d checks, %0d failed", $realtime, checks, failures);
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
