`timescale 1ps/1fs

// Register read port for the scheduler counts, status, read-back codes and code store
module phy_regs #(
  parameter int DQ_BITS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic [7:0] reg_addr,
  output logic [31:0] reg_rdata,

  input  logic [31:0] store_data,
  input  logic [7:0] status,
  input  logic [15:0] pass_count,
  input  logic [15:0] deferral_count,
  input  logic [15:0] abort_count,
  input  logic [15:0] search_count,
  input  logic [15:0] forced_count,
  input  logic [15:0] switch_count,
  input  logic [15:0] dropped_count,
  input  logic [15:0] overrun_count,
  input  logic [phy_pkg::TRIGGERS-1:0] pending,
  input  logic [phy_pkg::TRIGGERS-1:0] pass_trigger,
  input  logic [15:0] prbs_errors,
  input  logic prbs_locked,
  input  logic [3:0] read_tail,
  input  logic [5:0] pu_rb,
  input  logic [5:0] pd_rb,
  input  logic [5:0] vref_rb,
  input  logic [6:0] dqs_delay_rb,
  input  logic [3:0] dcc_rb,
  input  logic [5*DQ_BITS-1:0] trim_rise_rb,
  input  logic [5*DQ_BITS-1:0] trim_fall_rb
);

  import phy_pkg::*;

  // identity word, "KQ" and DQ_BITS
  localparam logic [15:0] IDENTITY = 16'h4B51;

  logic [31:0] data;
  logic [7:0] trim_bit;

  assign trim_bit = reg_addr - R_TRIM_READBACK;

  always_comb begin
    data = store_data;
    case (reg_addr)
      R_ID: data = {IDENTITY, 8'd0, 8'(DQ_BITS)};
      R_STATUS: data = {24'd0, status};
      R_PASSES: data = {16'd0, pass_count};
      R_DEFERRALS: data = {16'd0, deferral_count};
      R_ABORTS: data = {overrun_count, abort_count};
      R_SEARCHES: data = {16'd0, search_count};
      R_FORCED: data = {16'd0, forced_count};
      R_BIN_SWITCHES: data = {16'd0, switch_count};
      R_DROPPED: data = {16'd0, dropped_count};
      R_TRIGGERS: data = {16'd0, 2'd0, pass_trigger, 2'd0, pending};
      R_PRBS_ERRORS: data = {15'd0, prbs_locked, prbs_errors};
      R_PRBS_ALIGN: data = {28'd0, read_tail};
      R_READBACK: data = {14'd0, vref_rb, pd_rb, pu_rb};
      R_READBACK_DELAY: data = {21'd0, dcc_rb, dqs_delay_rb};
      default: begin
        if (reg_addr >= R_TRIM_READBACK && int'(trim_bit) < DQ_BITS) begin
          data = {22'd0, trim_fall_rb[5*int'(trim_bit) +: 5], trim_rise_rb[5*int'(trim_bit) +: 5]};
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= data;
  end

endmodule
