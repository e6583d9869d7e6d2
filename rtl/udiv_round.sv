`timescale 1ps/1fs

// Divider with the quotient rounded to nearest, registered one clock after the divider's done.
// The divisor must stay on its input until `finished`, because the rounding compares with it.
module udiv_round #(
  parameter int WIDTH = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic [WIDTH-1:0] rounded,
  output logic finished
);

  logic [WIDTH-1:0] quotient;
  logic [WIDTH-1:0] remainder;
  logic done;

  udiv #(.WIDTH(WIDTH)) divider (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .dividend(dividend),
    .divisor(divisor),
    .quotient(quotient),
    .remainder(remainder),
    .done(done)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rounded <= '0;
      finished <= 1'b0;
    end else begin
      rounded <= quotient + WIDTH'({remainder, 1'b0} >= {1'b0, divisor});
      finished <= done;
    end
  end

endmodule
