`timescale 1ps/1fs

// Checker of one read burst per DQ bit. A bit is checked against the seven before it, so no
// seed is needed. The last eight bits are left out, because a strobe delayed by k UI samples k
// bits past the burst, and the tail of trailing bits that break the sequence gives k.
module prbs7_burst_check #(
  parameter int DQ_BITS = 8
) (
  input  logic [64*DQ_BITS-1:0] burst,
  output logic [DQ_BITS-1:0] bit_errors,
  output logic [3:0] tail
);

  always_comb begin
    bit_errors = '0;
    for (int i = 0; i < DQ_BITS; i++) begin
      for (int n = 7; n < 56; n++) begin
        if (burst[64*i+n] != (burst[64*i+n-6] ^ burst[64*i+n-7])) bit_errors[i] = 1'b1;
      end
    end
  end

  // bit alignment: trailing bits of DQ 0 that break the sequence
  always_comb begin
    tail = 4'd0;
    for (int n = 56; n < 64; n++) begin
      if (burst[n] != (burst[n-6] ^ burst[n-7]) && tail == 4'd0) tail = 4'(64 - n);
    end
  end

endmodule
