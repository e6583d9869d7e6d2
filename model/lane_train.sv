`timescale 1ps/1fs

// Boot training of one DQ bit on the model at fixed conditions, for the transistor lane's codes and read timing
module lane_train;
  import phy_pkg::*;

  localparam int DQ_BITS = 1;
  localparam int BOOT_LIMIT_WORDS = 400000;
  localparam int READ_LIMIT_WORDS = 200;
  localparam int USER_READS = 4;
  // two register reads a poll, so this allows 24000 words for ZQ and the offset step
  localparam int OFFSET_STEP_POLLS = 4000;
  localparam real UI_FULL_PS = 781.25;

  real celsius = 25.0;
  real supply_mv = 1200.0;

  logic clk = 1'b0;
  logic bit_clk = 1'b0;
  logic rst_n = 1'b0;
  logic bin_req = 1'b0;
  logic signed [7:0] temp_c;
  logic [10:0] vdd_mv;
  logic pd_exit = 1'b0;
  logic warm_reset = 1'b0;
  logic [3:0] txn_in_flight = 4'd0;
  logic [8*DQ_BITS-1:0] wr_word = '0;
  logic wr_valid = 1'b0;
  logic rd_req = 1'b0;
  logic [7:0] reg_addr = 8'h00;
  logic [31:0] reg_rdata;

  // logic outputs
  logic bin, bin_ack;
  logic [8*DQ_BITS-1:0] rd_word;
  logic rd_valid;
  logic cmd_rd, cmd_wr;
  logic [8*DQ_BITS-1:0] tx_word;
  logic [5:0] pu, pd, vref;
  logic [6:0] dqs_delay;
  logic [3:0] dcc;
  logic [5*DQ_BITS-1:0] trim_rise, trim_fall;
  logic zq_en, zq_phase, zq_swap, zq_clk;
  logic cal_en, ring_en, rx_en, ptr_rst, oe, odt_en, wen;
  logic [3:0] arm_word;
  logic arm_half;

  // block outputs
  logic zq_cmp;
  logic [DQ_BITS-1:0] sr_rise, sr_fall;
  logic ring_out;
  logic [32*DQ_BITS-1:0] banks;
  logic [5:0] pu_rb, pd_rb, vref_rb;
  logic [6:0] dqs_delay_rb;
  logic [3:0] dcc_rb;
  logic [5*DQ_BITS-1:0] trim_rise_rb, trim_fall_rb;

  assign temp_c = 8'($rtoi(celsius + (celsius >= 0.0 ? 0.5 : -0.5)));
  assign vdd_mv = 11'($rtoi(supply_mv + 0.5));

  phy_ctrl #(.DQ_BITS(DQ_BITS)) dut (.*);

  lane_model #(.DQ_BITS(DQ_BITS)) model (.*, .temp_c(celsius), .vdd_mv(supply_mv));

  // word clock and bit clock of the bin in force, eight bits a word
  initial begin
    forever begin
      realtime half_bit;
      half_bit = (bin === 1'b1 ? 2.0 : 1.0) * UI_FULL_PS / 2.0;
      for (int n = 0; n < 8; n++) begin
        clk = n < 4;
        bit_clk = 1'b1;
        #(half_bit);
        bit_clk = 1'b0;
        #(half_bit);
      end
    end
  end

  int words = 0;
  always @(posedge clk) words++;

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk) reg_addr = address;
    @(negedge clk);
    @(negedge clk) value = reg_rdata;
  endtask

  // Read timing seen at the model, in word-clock edges from the command edge: the command, the
  // arm words (each presented after the edge it is counted at) and the first read word
  int edges = 0;
  int command_word = -1;
  int arm_rise_word = 0;
  int arm_fall_word = 0;
  int arm_rise_bits = 0;
  int arm_fall_bits = 0;
  bit arm_rise_seen = 0;
  bit arm_fall_seen = 0;
  bit arm_half_seen = 0;
  bit arm_bin = 0;
  int valid_word = -1;
  always @(posedge clk) begin
    if (cmd_rd) begin
      command_word = edges;
      arm_rise_seen = 0;
      arm_fall_seen = 0;
      arm_bin = bin;
      valid_word = -1;
    end
    if (command_word >= 0 && !arm_rise_seen && arm_word != 4'd0) begin
      arm_rise_seen = 1;
      arm_rise_word = edges - 1 - command_word;
      arm_rise_bits = arm_word;
      arm_half_seen = arm_half;
    end else if (arm_rise_seen && !arm_fall_seen && arm_word != 4'hF) begin
      arm_fall_seen = 1;
      arm_fall_word = edges - 1 - command_word;
      arm_fall_bits = arm_word;
    end
    if (rd_valid && valid_word < 0 && command_word >= 0) valid_word = edges;
    edges++;
  end

  // Step of an arm edge from its word and bits: the rise at the first 1, the fall at the first 0
  function automatic int arm_step(input int word, input int bits, input bit rise, input bit half,
                                  input bit in_half);
    int slot = 0;
    while (slot < 4 && bits[slot] != rise) slot++;
    return in_half ? 8 * word + 2 * slot + int'(half) + 2 * ARM_SER_CK : 4 * word + slot + ARM_SER_CK;
  endfunction

  // user reads, checked against the bursts the model's DRAM sent
  bit dut_booted = 1'b0;
  logic [8*DQ_BITS-1:0] read_words [8];
  int read_count = 0;
  int read_errors = 0;
  int reads_checked = 0;
  always @(posedge clk)
    if (rd_valid && dut_booted) begin
      read_words[read_count] = rd_word;
      read_count++;
      if (read_count == 8) begin
        int errors;
        model.check_read(read_words, errors);
        read_errors += errors;
        reads_checked++;
        read_count = 0;
      end
    end

  // +trace_eye prints every read judged by the eye step
  bit trace_eye = 1'b0;
  initial trace_eye = $test$plusargs("trace_eye");
  always @(posedge clk)
    if (trace_eye && dut.sequencer.state.name() == "S_EYE_JUDGE")
      $display("eye sweep %0d code %0d pass %0d delay %0d vref %0d", dut.sequencer.eye_sweep,
               dut.sequencer.eye_code, dut.sequencer.read_pass, dqs_delay, vref);

  // +offset_step ends the run once the slicer offset step has converged or timed out. The trim
  // value's commit comes at the end of the pass, which this run does not reach, so its committed
  // count is left out.
  task automatic report_offset_step();
    logic [31:0] started, converged_count, timeouts, codes;
    bit ended;
    converged_count = '0;
    timeouts = '0;
    for (int poll = 0; poll < OFFSET_STEP_POLLS && converged_count == 0 && timeouts == 0; poll++) begin
      read_register(R_COUNTS + 8'(4 * V_TRIM + 1), converged_count);
      read_register(R_COUNTS + 8'(4 * V_TRIM + 3), timeouts);
    end
    ended = converged_count != 0 || timeouts != 0;
    read_register(R_COUNTS + 8'(4 * V_TRIM), started);
    read_register(R_TRIM_READBACK, codes);

    $display("offset_step_ended = %0d", ended);
    $display("offset_trim_converged = %0d", ended && started != 0 && converged_count != 0 && timeouts == 0);
    $display("trim_started_count = %0d", started);
    $display("trim_converged_count = %0d", converged_count);
    $display("trim_timeout_count = %0d", timeouts);
    $display("trim_rise_code = %0d", codes[4:0]);
    $display("trim_fall_code = %0d", codes[9:5]);
    $display("offset_step_words = %0d", words);
    $display("model_assert_failures = %0d", model.assert_failures);
  endtask

  logic [31:0] value;
  logic [31:0] set_fields [16];
  logic [31:0] tag;
  int converged;
  int read_bin = 0;

  initial begin
    void'($value$plusargs("temp_c=%f", celsius));
    void'($value$plusargs("vdd_mv=%f", supply_mv));
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    if ($test$plusargs("offset_step")) begin
      report_offset_step();
      $finish;
    end

    // boot training
    for (int word = 0; word < BOOT_LIMIT_WORDS && !dut.boot_done; word++) @(negedge clk);
    converged = dut.boot_done;

    // +bin=1 reads in the half bin, switched to after boot
    if ($value$plusargs("bin=%d", read_bin) && read_bin == 1) begin
      @(negedge clk) bin_req = 1'b1;
      for (int word = 0; word < BOOT_LIMIT_WORDS && (bin !== 1'b1 || dut.pass_active); word++) @(negedge clk);
      if (bin !== 1'b1 || dut.pass_active) converged = 0;
    end
    dut_booted = dut.boot_done;

    // user reads after training
    for (int read = 0; read < USER_READS && converged; read++) begin
      @(negedge clk) rd_req = 1'b1;
      txn_in_flight = 4'd1;
      @(negedge clk) rd_req = 1'b0;
      for (int word = 0; word < READ_LIMIT_WORDS && reads_checked <= read; word++) @(negedge clk);
      txn_in_flight = 4'd0;
      repeat (8) @(negedge clk);
    end

    // codes in force, and the logic's set and eye tag of the bin read
    for (int field = 0; field < 16; field++) read_register(R_SET + 8'(16 * read_bin + field), set_fields[field]);
    read_register(R_TAGS + 8'(2 * V_EYE + read_bin), tag);
    for (int index = 0; index < VALUES; index++) begin
      read_register(R_COUNTS + 8'(4 * index + 1), value);
      if (value == 0) converged = 0;
      read_register(R_COUNTS + 8'(4 * index + 3), value);
      if (value != 0) converged = 0;
    end
    if (reads_checked < USER_READS || read_errors != 0) converged = 0;

    model.report_eye();
    $display("training_converged = %0d", converged);
    $display("pu = %0d", pu);
    $display("pd = %0d", pd);
    $display("vref = %0d", vref);
    $display("dqs_delay = %0d", dqs_delay);
    $display("dqs_dcc = %0d", dcc);
    $display("trim_rise = %0d", trim_rise[4:0]);
    $display("trim_fall = %0d", trim_fall[4:0]);
    $display("tag_bin = %0d", tag[5]);
    $display("tag_temperature_band = %0d", tag[4:2]);
    $display("tag_supply_band = %0d", tag[1:0]);
    $display("arm_rise_word = %0d", arm_rise_word);
    $display("arm_rise_bits = %0d", arm_rise_bits);
    $display("arm_fall_word = %0d", arm_fall_word);
    $display("arm_fall_bits = %0d", arm_fall_bits);
    $display("arm_half = %0d", arm_half_seen);
    $display("arm_rise_step = %0d", arm_step(arm_rise_word, arm_rise_bits, 1'b1, arm_half_seen, arm_bin));
    $display("arm_fall_step = %0d", arm_step(arm_fall_word, arm_fall_bits, 1'b0, arm_half_seen, arm_bin));
    $display("word0_bank = %0d", model.word0_bank);
    $display("word0_edge = %0d", first_word_edge(6'(set_fields[F_LATENCY_CK])));
    $display("first_valid_edge = %0d", valid_word - command_word);
    $display("flight_ps = %0d", set_fields[F_FLIGHT_PS]);
    $display("latency_ck = %0d", set_fields[F_LATENCY_CK]);
    $display("logic_sample_ps = %0d", set_fields[F_SAMPLE_PS]);
    $display("logic_sample_k = %0d", set_fields[F_SAMPLE_K]);
    $display("sample_point_ps = %0.2f", model.sample_point_ps);
    $display("sample_k = %0d", model.sample_k);
    $display("model_eye_mv = %0.2f", model.eye_mv);
    $display("model_eye_left_ps = %0.2f", model.eye_left_ps);
    $display("model_eye_right_ps = %0.2f", model.eye_right_ps);
    $display("drift_ps = %0.2f", model.drift_ps);
    $display("read_errors = %0d", read_errors);
    $display("reads_checked = %0d", reads_checked);
    $display("training_words = %0d", words);
    $display("model_assert_failures = %0d", model.assert_failures);
    $finish;
  end

endmodule
