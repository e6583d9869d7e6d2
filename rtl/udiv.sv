`timescale 1ps/1fs

// Unsigned restoring divider, one quotient bit a clock
module udiv #(
  parameter int WIDTH = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic [WIDTH-1:0] quotient,
  output logic [WIDTH-1:0] remainder,
  output logic done
);

  logic [$clog2(WIDTH+1)-1:0] bits_left;
  logic busy;
  logic [WIDTH-1:0] divisor_held;
  logic [WIDTH:0] trial;

  assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor_held};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_left <= '0;
      divisor_held <= '0;
      quotient <= '0;
      remainder <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        quotient <= dividend;
        remainder <= '0;
        divisor_held <= divisor;
        bits_left <= ($clog2(WIDTH+1))'(WIDTH);
        busy <= 1'b1;
      end else if (busy) begin
        if (trial[WIDTH]) begin
          remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
          quotient <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[WIDTH-1:0];
          quotient <= {quotient[WIDTH-2:0], 1'b1};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
