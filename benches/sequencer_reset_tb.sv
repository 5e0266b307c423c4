// sequencer reset test
`timescale 1ns/1fs

module sequencer_reset_tb;

  localparam realtime HALF_PERIOD = 0.41665;
  localparam realtime SAMPLE_DELAY = 0.1;
  localparam int      RESET_CLOCKS = 4;
  localparam int      RUN_CLOCKS = 20;
  localparam int      REPORT_LIMIT = 30;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test_freeze = 1'b0;
  logic [2:0] test_code = 3'd5;
  logic [7:0] en;

  int unknowns = 0;
  int samples = 0;
  int reported = 0;

  sequencer dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // Drive rst_n low at time 0 once every process waits on it.
  // A low initial value would give the flops no falling edge, and they would clear only at the first clock.
  initial #0 rst_n = 1'b0;

  // Release reset on a falling clock edge
  initial begin
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
    $display("%9.3f ns  reset released", $realtime);
  end

  // Sample every enable bit shortly after every clock edge
  initial begin
    $display("%9.3f ns  reset asserted, clock running, registers at X", $realtime);
    #SAMPLE_DELAY;
    for (int n = 0; n < 2 * (RESET_CLOCKS + RUN_CLOCKS); n++) begin
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        samples++;
        if (en[bit_index] === 1'bx || en[bit_index] === 1'bz) begin
          unknowns++;
          if (reported < REPORT_LIMIT)
            $display("%9.3f ns  FAIL en[%0d] is %b", $realtime, bit_index, en[bit_index]);
          reported++;
        end
      end
      #HALF_PERIOD;
    end

    $display("%9.3f ns  done, %0d bit-samples, %0d unknown", $realtime, samples, unknowns);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
