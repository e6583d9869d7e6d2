`timescale 1ps/1fs

// Checker on the read word stream, which continues from burst to burst. Each DQ bit seeds its
// own generator from the first word after a restart and counts every bit that differs later.
module prbs7_stream_check #(
  parameter int DQ_BITS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic restart,
  input  logic [8*DQ_BITS-1:0] word,
  input  logic valid,
  output logic [15:0] errors,
  output logic locked
);

  logic [8*DQ_BITS-1:0] expected;
  logic [6:0] error_bits;
  logic [8*DQ_BITS-1:0] mismatch;
  logic counting;
  logic seeded;

  for (genvar i = 0; i < DQ_BITS; i++) begin : g_reference
    prbs7_gen reference (
      .clk(clk),
      .rst_n(rst_n),
      .load(valid && !seeded),
      .seed(word[8*i+7 -: 7]),
      .advance(valid && seeded),
      .word(expected[8*i +: 8])
    );
  end

  // Mismatches are registered and counted a clock later, eight bits a DQ at a time, to keep
  // the count off the long path.
  always_comb begin
    error_bits = '0;
    for (int i = 0; i < DQ_BITS; i++) begin
      error_bits = error_bits + 7'(ones8(mismatch[8*i +: 8]));
    end
  end

  function automatic logic [3:0] ones8(input logic [7:0] bits);
    logic [1:0] pair [4];
    logic [2:0] quad [2];
    for (int p = 0; p < 4; p++) pair[p] = {1'b0, bits[2*p]} + {1'b0, bits[2*p+1]};
    for (int q = 0; q < 2; q++) quad[q] = {1'b0, pair[2*q]} + {1'b0, pair[2*q+1]};
    return {1'b0, quad[0]} + {1'b0, quad[1]};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors <= '0;
      mismatch <= '0;
      counting <= 1'b0;
      seeded <= 1'b0;
      locked <= 1'b0;
    end else begin
      counting <= 1'b0;
      if (counting) errors <= (errors > 16'hFFBF) ? 16'hFFFF : errors + 16'(error_bits);
      if (restart) begin
        seeded <= 1'b0;
        locked <= 1'b0;
      end else if (valid) begin
        seeded <= 1'b1;
        locked <= seeded;
        mismatch <= expected ^ word;
        counting <= seeded;
      end
    end
  end

endmodule
