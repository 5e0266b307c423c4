// grovemix sine sequencer
`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_freeze,
  input  logic [2:0] test_code,
  output logic [7:0] en
);

  // Johnson states of the eight codes
  function automatic logic [3:0] johnson(input logic [2:0] code);
    case (code)
      3'd0: johnson = 4'b0000;
      3'd1: johnson = 4'b0001;
      3'd2: johnson = 4'b0011;
      3'd3: johnson = 4'b0111;
      3'd4: johnson = 4'b1111;
      3'd5: johnson = 4'b1110;
      3'd6: johnson = 4'b1100;
      default: johnson = 4'b1000;
    endcase
  endfunction

  // Synchronize test_freeze, and register the counter's next-state choice
  // test_code is loaded in the first clock of a synchronized freeze only, then the count is held.
  // Loading on every frozen clock would let a code change during the synchronizer's delay after
  // test_freeze falls capture a mix of two codes, which is an illegal Johnson state that cycles for ever.
  // The choice of run, hold or load, and the code to load, are registered one clock ahead of their use,
  // and the first frozen clock and test_code's Johnson state one clock ahead of the load, so that each
  // of these and the counter's next state is one gate at the slow library.
  // The eight states that are not Johnson states form one cycle of their own, entered for example
  // after a supply glitch, and two of them start with 101. Seeing 101 stops run and hold for one
  // clock, so the count clears to code 0 and the sequence restarts there within eight clocks. The flag
  // is registered inverted, because the slow library leaves room for one NAND gate after the count.
  logic [2:0] freeze_sync;
  logic       first_frozen;
  logic [3:0] test_state;
  logic       run;
  logic       hold;
  logic [3:0] loaded;
  logic       johnson_state;
  logic [3:0] count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      freeze_sync <= 3'b000;
      first_frozen <= 1'b0;
      test_state <= 4'b0000;
      run <= 1'b1;
      hold <= 1'b0;
      loaded <= 4'b0000;
      johnson_state <= 1'b1;
    end else begin
      freeze_sync <= {freeze_sync[1:0], test_freeze};
      first_frozen <= freeze_sync[0] & ~freeze_sync[1];
      test_state <= johnson(test_code);
      run <= ~freeze_sync[1] & johnson_state;
      hold <= freeze_sync[1] & freeze_sync[2] & johnson_state;
      loaded <= {4{first_frozen}} & test_state;
      johnson_state <= ~(count[3] & ~count[2] & count[1]);
    end

  // Count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 4'b0000;
    else
      count <= loaded | ({4{hold}} & count) | ({4{run}} & {count[2:0], ~count[3]});

  // Decode one window per enable
  wire [7:0] window = {
    count[2] & ~count[1],   // Q_N_B, code 6
    count[3] & ~count[0],   // Q_N_A, codes 5 6 7
    count[1] & ~count[2],   // Q_P_B, code 2
    count[0] & ~count[3],   // Q_P_A, codes 1 2 3
    count[3] &  count[0],   // I_N_B, code 4
    count[1] &  count[2],   // I_N_A, codes 3 4 5
    ~count[3] & ~count[0],  // I_P_B, code 0
    ~count[1] & ~count[2]   // I_P_A, codes 7 0 1
  };

  // Register the enables so that all eight move on one edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      en <= 8'h00;
    else
      en <= window;

endmodule
