`timescale 1ps/1fs

// Edges of the divided ring output, counted in the ring's own clock domain. The count crosses
// to the word clock as a Gray code through two flops, so a sample taken mid-increment is off by
// at most one edge.
module ring_counter #(
  parameter int WIDTH = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ring_out,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] ring_binary;
  logic [WIDTH-1:0] ring_gray;
  logic [WIDTH-1:0] sync_first;
  logic [WIDTH-1:0] sync_second;
  logic [WIDTH-1:0] next_binary;
  logic [WIDTH-1:0] sync_binary;

  assign next_binary = ring_binary + 1'b1;

  // ring domain
  always_ff @(posedge ring_out or negedge rst_n) begin
    if (!rst_n) begin
      ring_binary <= '0;
      ring_gray <= '0;
    end else begin
      ring_binary <= next_binary;
      ring_gray <= next_binary ^ (next_binary >> 1);
    end
  end

  // word-clock domain, with the Gray decode registered
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first <= '0;
      sync_second <= '0;
      count <= '0;
    end else begin
      sync_first <= ring_gray;
      sync_second <= sync_first;
      count <= sync_binary;
    end
  end

  always_comb begin
    for (int i = 0; i < WIDTH; i++) sync_binary[i] = ^(sync_second >> i);
  end

endmodule
