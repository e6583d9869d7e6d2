`timescale 1ps/1fs

// PRBS7 (x^7 + x^6 + 1) generator, eight bits a word, bit 0 first in time
module prbs7_gen (
  input  logic clk,
  input  logic rst_n,
  input  logic load,
  input  logic [6:0] seed,
  input  logic advance,
  output logic [7:0] word
);

  // state[0] is the oldest of the last seven bits
  logic [6:0] state;

  assign word = phy_pkg::prbs7_next(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= 7'h7F;
    else if (load) state <= (seed == 7'd0) ? 7'h7F : seed;
    else if (advance) state <= word[7:1];
  end

endmodule
