`timescale 1ps/1fs

// Checker of one read burst per slicer. Every second bit of PRBS7 is PRBS7 again, so the rise
// slicers' bits (even places) and the fall slicers' bits (odd places) are each checked against
// their own seven before them, and an error of one slicer never shows in the other's check.
// The last eight bits of the burst are left out, as in prbs7_burst_check.
module prbs7_slicer_check #(
  parameter int DQ_BITS = 8
) (
  input  logic [64*DQ_BITS-1:0] burst,
  output logic rise_errors,
  output logic fall_errors
);

  always_comb begin
    rise_errors = 1'b0;
    fall_errors = 1'b0;
    for (int i = 0; i < DQ_BITS; i++) begin
      for (int k = 7; k < 28; k++) begin
        if (burst[64*i+2*k] != (burst[64*i+2*k-12] ^ burst[64*i+2*k-14])) rise_errors = 1'b1;
        if (burst[64*i+2*k+1] != (burst[64*i+2*k-11] ^ burst[64*i+2*k-13])) fall_errors = 1'b1;
      end
    end
  end

endmodule
