// Reset test of phy_ctrl: unknown output bits during and after reset
`timescale 1ps/1fs

module reset_tb;
  parameter int DQ_BITS = 8;

  localparam realtime WORD_PERIOD = 6250.0;
  localparam int RESET_CLOCKS = 4;
  localparam int SETTLE_CLOCKS = 4;

  // Inputs
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bin_req = 1'b0;
  logic signed [7:0] temp_c = 8'sd25;
  logic [10:0] vdd_mv = 11'd1200;
  logic pd_exit = 1'b0;
  logic warm_reset = 1'b0;
  logic [3:0] txn_in_flight = 4'd0;
  logic [8*DQ_BITS-1:0] wr_word = '0;
  logic wr_valid = 1'b0;
  logic rd_req = 1'b0;
  logic zq_cmp = 1'b0;
  logic [DQ_BITS-1:0] sr_rise = '0;
  logic [DQ_BITS-1:0] sr_fall = '0;
  logic ring_out = 1'b0;
  logic [32*DQ_BITS-1:0] banks = '0;
  logic [5:0] pu_rb = '0;
  logic [5:0] pd_rb = '0;
  logic [5:0] vref_rb = '0;
  logic [6:0] dqs_delay_rb = '0;
  logic [3:0] dcc_rb = '0;
  logic [5*DQ_BITS-1:0] trim_rise_rb = '0;
  logic [5*DQ_BITS-1:0] trim_fall_rb = '0;
  logic [7:0] reg_addr = '0;

  // Outputs
  logic bin;
  logic bin_ack;
  logic [8*DQ_BITS-1:0] rd_word;
  logic rd_valid;
  logic [5:0] pu;
  logic [5:0] pd;
  logic [5:0] vref;
  logic [6:0] dqs_delay;
  logic [3:0] dcc;
  logic [5*DQ_BITS-1:0] trim_rise;
  logic [5*DQ_BITS-1:0] trim_fall;
  logic zq_en, zq_phase, zq_swap, zq_clk;
  logic cal_en, ring_en, rx_en, ptr_rst, oe, odt_en, wen;
  logic [3:0] arm_word;
  logic arm_half;
  logic cmd_rd, cmd_wr;
  logic [8*DQ_BITS-1:0] tx_word;
  logic [31:0] reg_rdata;

  phy_ctrl #(.DQ_BITS(DQ_BITS)) dut (.*);

  always #(WORD_PERIOD / 2.0) clk = ~clk;

  // Output bits seen unknown
  localparam int OUTPUTS = 27;
  string names [OUTPUTS] = '{"bin", "bin_ack", "rd_word", "rd_valid", "pu", "pd", "vref",
      "dqs_delay", "trim_rise", "trim_fall", "zq_en", "zq_phase", "zq_swap", "zq_clk", "cal_en",
      "ring_en", "rx_en", "arm_word", "ptr_rst", "oe", "odt_en", "wen", "cmd_rd", "cmd_wr", "tx_word",
      "arm_half", "dcc"};
  localparam int WIDE = 8 * DQ_BITS > 32 ? 8 * DQ_BITS : 32;
  logic [WIDE-1:0] unknown [OUTPUTS];
  logic [31:0] unknown_rdata;
  logic [255:0] unknown_address;

  function automatic logic [WIDE-1:0] xz(input logic [WIDE-1:0] value, input int width);
    logic [WIDE-1:0] bits = '0;
    for (int i = 0; i < width; i++)
      bits[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    return bits;
  endfunction

  task automatic sample();
    unknown[0] |= xz(bin, 1);
    unknown[1] |= xz(bin_ack, 1);
    unknown[2] |= xz(rd_word, 8 * DQ_BITS);
    unknown[3] |= xz(rd_valid, 1);
    unknown[4] |= xz(pu, 6);
    unknown[5] |= xz(pd, 6);
    unknown[6] |= xz(vref, 6);
    unknown[7] |= xz(dqs_delay, 7);
    unknown[8] |= xz(trim_rise, 5 * DQ_BITS);
    unknown[9] |= xz(trim_fall, 5 * DQ_BITS);
    unknown[10] |= xz(zq_en, 1);
    unknown[11] |= xz(zq_phase, 1);
    unknown[12] |= xz(zq_swap, 1);
    unknown[13] |= xz(zq_clk, 1);
    unknown[14] |= xz(cal_en, 1);
    unknown[15] |= xz(ring_en, 1);
    unknown[16] |= xz(rx_en, 1);
    unknown[17] |= xz(arm_word, 4);
    unknown[18] |= xz(ptr_rst, 1);
    unknown[19] |= xz(oe, 1);
    unknown[20] |= xz(odt_en, 1);
    unknown[21] |= xz(wen, 1);
    unknown[22] |= xz(cmd_rd, 1);
    unknown[23] |= xz(cmd_wr, 1);
    unknown[24] |= xz(tx_word, 8 * DQ_BITS);
    unknown[25] |= xz(arm_half, 1);
    unknown[26] |= xz(dcc, 4);
  endtask

  task automatic sample_rdata();
    logic [31:0] bits;
    bits = 32'(xz(WIDE'(reg_rdata), 32));
    if (bits != '0) unknown_address[reg_addr] = 1'b1;
    unknown_rdata |= bits;
  endtask

  int total;

  initial begin
    for (int i = 0; i < OUTPUTS; i++) unknown[i] = '0;
    unknown_rdata = '0;
    unknown_address = '0;

    // Reset held, sampled from the first clock on
    @(posedge clk);
    repeat (RESET_CLOCKS) begin
      @(negedge clk);
      sample();
      sample_rdata();
    end

    // Release away from the clock edge
    #(WORD_PERIOD / 4.0) rst_n = 1'b1;
    repeat (SETTLE_CLOCKS) begin
      @(negedge clk);
      sample();
      sample_rdata();
    end

    // Every register address, one a clock
    for (int address = 0; address < 256; address++) begin
      reg_addr = 8'(address);
      @(negedge clk);
      sample();
      sample_rdata();
    end

    total = 0;
    for (int i = 0; i < OUTPUTS; i++) begin
      if ($countones(unknown[i]) > 0)
        $display("unknown: %s, %0d bits", names[i], $countones(unknown[i]));
      total += $countones(unknown[i]);
    end
    if ($countones(unknown_rdata) > 0)
      $display("unknown: reg_rdata, %0d bits at %0d addresses", $countones(unknown_rdata),
               $countones(unknown_address));
    total += $countones(unknown_rdata);
    $display("dq_bits = %0d", DQ_BITS);
    $display("reset_unknowns = %0d", total);
    $finish;
  end
endmodule
