`timescale 1ps/1fs

// Known-answer runs of lane_model alone, driven by hand; the figures are checked in Python against the table file
module model_check;

  localparam int DQ_BITS = 2;
  localparam real UI_PS = 781.25;
  localparam real WORD_PS = 8.0 * UI_PS;

  real celsius = 25.0;
  real supply_mv = 1200.0;
  logic clk = 1'b0;
  logic bit_clk = 1'b0;
  logic bin = 1'b0;
  logic [5:0] pu = 6'd1, pd = 6'd1, vref = 6'd30;
  logic [6:0] dqs_delay = 7'd20;
  logic [3:0] dcc = 4'd8;
  logic [5*DQ_BITS-1:0] trim_rise = {DQ_BITS{5'd16}};
  logic [5*DQ_BITS-1:0] trim_fall = {DQ_BITS{5'd16}};
  logic zq_en = 1'b0, zq_phase = 1'b0, zq_swap = 1'b0, zq_clk = 1'b0;
  logic cal_en = 1'b0, ring_en = 1'b0, rx_en = 1'b1, ptr_rst = 1'b1;
  logic [3:0] arm_word = 4'd0;
  logic arm_half = 1'b0;
  logic oe = 1'b0, odt_en = 1'b1, wen = 1'b0, cmd_rd = 1'b0, cmd_wr = 1'b0;
  logic [8*DQ_BITS-1:0] tx_word = '0;
  logic zq_cmp, ring_out;
  logic [DQ_BITS-1:0] sr_rise, sr_fall;
  logic [32*DQ_BITS-1:0] banks;
  logic [5:0] pu_rb, pd_rb, vref_rb;
  logic [6:0] dqs_delay_rb;
  logic [3:0] dcc_rb;
  logic [5*DQ_BITS-1:0] trim_rise_rb, trim_fall_rb;

  lane_model #(.DQ_BITS(DQ_BITS)) model (.*, .temp_c(celsius), .vdd_mv(supply_mv));

  always #(UI_PS / 2.0) bit_clk = ~bit_clk;
  always #(WORD_PS / 2.0) clk = ~clk;

  // ZQ: a decision per code, read on the second edge after zq_clk
  task automatic zq_decision(output logic decision);
    @(negedge clk) zq_clk = 1'b1;
    @(negedge clk) zq_clk = 1'b0;
    @(negedge clk) decision = zq_cmp;
  endtask

  function automatic int first_code(input logic decisions [64], input logic level);
    for (int code = 1; code < 64; code++) if (decisions[code] === level) return code;
    return -1;
  endfunction

  task automatic zq_trip(input bit phase, input bit swap, output int code);
    logic decisions [64];
    zq_en = 1'b1;
    zq_phase = phase;
    zq_swap = swap;
    for (int value = 1; value < 64; value++) begin
      if (phase) pd = 6'(value);
      else pu = 6'(value);
      zq_decision(decisions[value]);
    end
    code = first_code(decisions, phase ? 1'b0 : 1'b1);
    zq_en = 1'b0;
  endtask

  // ZQ decision timing: no change on the first edge after zq_clk, the new one on the second
  task automatic zq_timing(output int first_edge_changed, output int second_edge_changed);
    logic start;
    zq_en = 1'b1;
    zq_phase = 1'b0;
    zq_swap = 1'b0;
    pu = 6'd1;
    zq_decision(start);
    pu = 6'd63;
    @(negedge clk) zq_clk = 1'b1;
    @(negedge clk) begin
      first_edge_changed = zq_cmp !== start;
      zq_clk = 1'b0;
    end
    @(negedge clk) second_edge_changed = zq_cmp !== start;
    zq_en = 1'b0;
  endtask

  // ring_out period over eight periods at one code
  task automatic ring_period(input int code, output real period);
    realtime first;
    ring_en = 1'b0;
    repeat (2) @(negedge clk);
    dqs_delay = 7'(code);
    repeat (2) @(negedge clk);
    ring_en = 1'b1;
    @(posedge ring_out);
    first = $realtime;
    repeat (8) @(posedge ring_out);
    period = ($realtime - first) / 8.0;
    @(negedge clk) ring_en = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  // slicer trim trip in calibration mode, slicers clocked by the ring
  task automatic cal_trip(input bit fall, output int code);
    code = -1;
    cal_en = 1'b1;
    for (int value = 0; value < 32; value++) begin
      if (fall) trim_fall[4:0] = 5'(value);
      else trim_rise[4:0] = 5'(value);
      ring_en = 1'b1;
      repeat (4) @(negedge clk);
      if (code < 0 && (fall ? sr_fall[0] : sr_rise[0]) === 1'b0) code = value;
      ring_en = 1'b0;
      repeat (2) @(negedge clk);
    end
    cal_en = 1'b0;
    trim_rise[4:0] = 5'd16;
    trim_fall[4:0] = 5'd16;
  endtask

  // One read burst in the full bin, the arm from step rise to step fall (full-bin CK from the
  // command edge, arm words presented from the word of cmd_rd on), after the gate is cleared by
  // ring_en and the pointers reset. Errors are counted over the banks' last four words; opened
  // is a gate opened in the preamble, late one opened on a later fall, overrun one still open at
  // the postamble.
  task automatic read_burst(input int rise, input int fall, output int errors, output int opened,
                            output int late, output int overrun);
    int misses, lates, overruns, sent;
    ptr_rst = 1'b1;
    ring_en = 1'b1;
    @(negedge clk) ring_en = 1'b0;
    repeat (2) @(negedge clk);
    ptr_rst = 1'b0;
    misses = model.gate_misses;
    lates = model.gate_late;
    overruns = model.gate_overruns;
    sent = model.sent_count;
    @(negedge clk) cmd_rd = 1'b1;
    for (int word = 0; word < 16; word++) begin
      if (word == 1) cmd_rd = 1'b0;
      for (int i = 0; i < 4; i++)
        arm_word[i] = 4 * word + i + phy_pkg::ARM_SER_CK - 4 >= rise
                      && 4 * word + i + phy_pkg::ARM_SER_CK - 4 < fall;
      @(negedge clk);
    end
    arm_word = 4'd0;
    repeat (4) @(negedge clk);
    opened = model.gate_misses == misses;
    late = model.gate_late - lates;
    overrun = model.gate_overruns - overruns;
    errors = 0;
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
      for (int word = 4; word < 8; word++)
        for (int j = 0; j < 8; j++)
          errors += banks[32 * bit_index + 8 * (word % 4) + j] !== model.sent_bits[sent % 16][bit_index][8 * word + j];
  endtask

  int code, errors, opened, late, overrun, last_step, first_changed, second_changed;
  real period;

  initial begin
    repeat (4) @(negedge clk);

    zq_timing(first_changed, second_changed);
    $display("zq_first_edge_changed = %0d", first_changed);
    $display("zq_second_edge_changed = %0d", second_changed);
    zq_trip(1'b0, 1'b1, code);
    $display("zq_trip_pu_swapped = %0d", code);
    zq_trip(1'b0, 1'b0, code);
    $display("zq_trip_pu = %0d", code);
    pu = 6'(code);
    zq_trip(1'b1, 1'b0, code);
    $display("zq_trip_pd = %0d", code);

    cal_trip(1'b0, code);
    $display("cal_trip_rise = %0d", code);
    cal_trip(1'b1, code);
    $display("cal_trip_fall = %0d", code);

    ring_period(0, period);
    $display("ring_out_period_0_ps = %0.2f", period);
    ring_period(127, period);
    $display("ring_out_period_127_ps = %0.2f", period);
    celsius = 65.0;
    ring_period(64, period);
    $display("ring_out_period_64_hot_ps = %0.2f", period);
    celsius = 25.0;

    // The gate opens on the preamble for every arm step up to the last one before the strobe's
    // first rise; a read holds the arm for ARM_LENGTH_FULL steps.
    dqs_delay = 7'd20;
    repeat (2) @(negedge clk);
    last_step = -1;
    for (int step = 0; step < 12; step++) begin
      read_burst(step, step + phy_pkg::ARM_LENGTH_FULL, errors, opened, late, overrun);
      if (opened) last_step = step;
    end
    $display("gate_last_step = %0d", last_step);
    read_burst(last_step - 2, last_step - 2 + phy_pkg::ARM_LENGTH_FULL, errors, opened, late, overrun);
    $display("read_errors_early_arm = %0d", errors);
    $display("read_opened_early_arm = %0d", opened);
    $display("read_overrun_early_arm = %0d", overrun);
    read_burst(last_step + 1, last_step + 1 + phy_pkg::ARM_LENGTH_FULL, errors, opened, late, overrun);
    $display("read_opened_late_arm = %0d", opened);
    $display("read_late_late_arm = %0d", late);
    read_burst(last_step - 2, last_step + 2 + phy_pkg::ARM_LENGTH_FULL, errors, opened, late, overrun);
    $display("read_overrun_late_fall = %0d", overrun);
    read_burst(last_step - 2, last_step - 6 + phy_pkg::ARM_LENGTH_FULL, errors, opened, late, overrun);
    $display("read_errors_early_fall = %0d", errors);
    $display("word0_bank = %0d", model.word0_bank);

    model.report_eye();
    $display("model_eye_mv = %0.3f", model.eye_mv);
    $display("model_eye_left_ps = %0.2f", model.eye_left_ps);
    $display("model_eye_right_ps = %0.2f", model.eye_right_ps);
    $display("sample_point_ps = %0.2f", model.sample_point_ps);
    $display("sample_k = %0d", model.sample_k);
    $display("model_assert_failures = %0d", model.assert_failures);
    $finish;
  end

endmodule
