`timescale 1ps/1fs

// Byte lane on the model: training in both bins, ramps with bin switches, dithered readings, checked traffic
module byte_lane;
  import phy_pkg::*;

  localparam int DQ_BITS = 8;
  localparam int BOOT_LIMIT_WORDS = 400000;
  localparam int SETTLE_LIMIT_WORDS = 400000;
  localparam int READ_TIMEOUT_WORDS = 400;
  localparam int READ_GAP_WORDS = 48;
  localparam int MAX_IN_FLIGHT = 2;
  localparam real UI_FULL_PS = 781.25;
  localparam real C_PER_MS = 10.0;
  localparam real MV_PER_MS = 50.0;
  localparam real STEP_PS = 1.0e6;
  localparam real DITHER_PERIOD_PS = 20.0e6;
  localparam real DITHER_SPAN_PS = 1.0e9;
  localparam int DITHER_PASS_BOUND = 1;
  localparam real DESER_MARGIN_PS = 6000.0;

  // true conditions go to the model, readings to the logic
  real celsius = 25.0;
  real supply_mv = 1200.0;
  int temperature_reading = 25;
  int supply_reading = 1200;
  real corner_c = 25.0;
  real corner_mv = 1200.0;
  real band_low_mv = 1140.0;
  real band_high_mv = 1260.0;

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

  // clocks of the bin the bench runs, which follows `bin` only on bin_ack
  logic clock_bin = 1'b0;

  assign temp_c = 8'(temperature_reading);
  assign vdd_mv = 11'(supply_reading);

  phy_ctrl #(.DQ_BITS(DQ_BITS)) dut (.*);

  lane_model #(.DQ_BITS(DQ_BITS)) model (.*, .bin(clock_bin), .temp_c(celsius), .vdd_mv(supply_mv));

  bind phy_ctrl phy_ctrl_rules #(.DQ_BITS(DQ_BITS)) rules (.*, .rule_failures());

  int bench_failures = 0;

  task automatic bench_fail(input string message);
    bench_failures++;
    if (bench_failures <= 20) $display("bench assertion at word %0d: %s", words, message);
  endtask

  // The bit clock is left out in words where the model has no strobe edge or ring period due,
  // which takes most of the run's events away.
  initial begin
    forever begin
      realtime half_bit;
      half_bit = (clock_bin ? 2.0 : 1.0) * UI_FULL_PS / 2.0;
      if (model.needs_bit_clock() || cmd_rd) begin
        for (int n = 0; n < 8; n++) begin
          clk = n < 4;
          bit_clk = 1'b1;
          #(half_bit);
          bit_clk = 1'b0;
          #(half_bit);
        end
      end else begin
        clk = 1'b1;
        #(8.0 * half_bit);
        clk = 1'b0;
        #(8.0 * half_bit);
      end
    end
  end

  int words = 0;
  logic last_bin = 1'b0;
  realtime last_rise = 0.0;
  int since_ack = 1000;

  // The logic's bin changes only with bin_ack, and the clocks, told by their period, run the
  // logic's bin except in the two words after an acknowledge.
  always @(posedge clk) begin
    realtime period;
    logic period_bin;
    words++;
    period = $realtime - last_rise;
    period_bin = period > 12.0 * UI_FULL_PS;
    since_ack = bin_ack ? 0 : since_ack + 1;
    if (words > 2 && period_bin !== bin && since_ack > 2) bench_fail("clocks run a bin other than the logic's");
    last_rise = $realtime;
    if (bin !== last_bin && !bin_ack) bench_fail("bin changed without bin_ack");
    last_bin = bin;
    if (bin_ack) clock_bin <= bin;
  end

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk) reg_addr = address;
    @(negedge clk);
    @(negedge clk) value = reg_rdata;
  endtask

  // readings: the true value rounded, with up to one LSB of noise either way, or a forced dither
  int unsigned noise_state = 32'h2545f491;
  bit dithering = 1'b0;
  int dither_reading = 0;

  function automatic int noise();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return int'(noise_state % 3) - 1;
  endfunction

  always #(STEP_PS) begin
    temperature_reading = $rtoi(celsius + 100.5) - 100 + noise();
    supply_reading = dithering ? dither_reading : $rtoi(supply_mv + 0.5) + noise();
  end

  // traffic: reads with a bounded number in flight, each checked against the DRAM's bursts
  bit traffic = 1'b0;
  int in_flight = 0;
  int read_count = 0;
  int quiet_words = 0;
  int gap_words = 0;
  int read_errors = 0;
  int reads_checked = 0;
  int reads_lost = 0;
  int partial_reads = 0;
  realtime previous_edge = 0.0;
  real read_margin_ps = 1e9;
  real distance;
  logic [8*DQ_BITS-1:0] read_words [8];
  bit read_now = 1'b0;

  // a bin switch is timed from its bin_ack to the end of the first correct read in the new bin
  bit switch_open = 1'b0;
  int switch_words = 0;
  // +trace_switch prints the words of every switch
  bit trace_switch = 1'b0;
  realtime bin_ack_time;
  initial trace_switch = $test$plusargs("trace_switch");
  int switch_searches = 0;
  int worst_switch_words = 0;
  int total_switch_searches = 0;
  int switches = 0;

  always @(posedge clk) begin
    if (rd_valid) begin
      // The logic took this word from its bank on the edge before, which must lie clear of
      // every load of that bank by the deserialiser's read margin.
      distance = previous_edge - model.bank_load_ps[read_count % 4];
      if (distance < 0.0) distance = -distance;
      if (distance < read_margin_ps) read_margin_ps = distance;
      if (distance < DESER_MARGIN_PS) bench_fail($sformatf("bank read %0.0f ps from its load", distance));
      read_words[read_count] = rd_word;
      read_count++;
      quiet_words = 0;
      if (read_count == 8) begin
        int errors;
        model.check_read(read_words, errors);
        if (traffic) begin
          read_errors += errors;
          reads_checked++;
        end
        read_count = 0;
        if (in_flight > 0) in_flight--;
        if (switch_open && errors == 0) begin
          if (trace_switch) $display("switch at %0t: first correct read after %0d words", bin_ack_time, switch_words);
          switch_open = 0;
          if (switch_words > worst_switch_words) worst_switch_words = switch_words;
          total_switch_searches += switch_searches;
        end
      end
    end else if (read_count > 0) begin
      // the logic withholds the rest of a read that a switch or pass has spoiled
      partial_reads++;
      read_count = 0;
      if (in_flight > 0) in_flight--;
    end else if (in_flight > 0) begin
      quiet_words++;
      if (quiet_words > READ_TIMEOUT_WORDS) begin
        reads_lost += in_flight;
        in_flight = 0;
        read_count = 0;
        quiet_words = 0;
      end
    end

    if (switch_open) begin
      switch_words++;
      if (dut.search_start) switch_searches++;
    end
    if (bin_ack && traffic) begin
      // a switch still waiting for its first correct read counts the words it has waited
      if (switch_open) begin
        if (trace_switch) $display("switch at %0t: next switch after %0d words without a correct read",
                                   bin_ack_time, switch_words);
        if (switch_words > worst_switch_words) worst_switch_words = switch_words;
        total_switch_searches += switch_searches;
      end
      switches++;
      bin_ack_time = $realtime;
      switch_open = 1;
      switch_words = 0;
      switch_searches = 0;
      read_now = 1;
    end

    gap_words++;
    rd_req <= 1'b0;
    if (traffic && in_flight < MAX_IN_FLIGHT && (gap_words >= READ_GAP_WORDS || read_now)) begin
      rd_req <= 1'b1;
      in_flight++;
      gap_words = 0;
      read_now = 0;
    end
    previous_edge = $realtime;
  end

  // writes of eight bench words, word 0 with wr_valid and the rest on the next seven edges, each
  // compared with what the model's DRAM recorded
  localparam int WRITE_GAP_WORDS = 96;
  int write_phase = 0;
  int write_gap = 0;
  int writes_checked = 0;
  int writes_dropped = 0;
  int write_errors = 0;
  int recorded = 0;
  int unsigned write_state = 32'h6b8b4567;
  logic [8*DQ_BITS-1:0] write_words [8];
  logic [8*DQ_BITS-1:0] expected [$];

  always @(posedge clk) begin
    if (write_phase == 2) begin
      if (cmd_wr) for (int word = 0; word < 8; word++) expected.push_back(write_words[word]);
      else writes_dropped++;
    end
    if (write_phase > 0 && write_phase < 8) begin
      wr_word <= write_words[write_phase];
      wr_valid <= 1'b0;
      write_phase++;
    end else begin
      write_phase = 0;
      wr_valid <= 1'b0;
      write_gap++;
      // A controller that asks for a bin switch holds its writes until the switch's first read
      // is on its way, so the switch is timed on a read, not behind a write burst of its own.
      if (traffic && write_gap >= WRITE_GAP_WORDS && bin_req == bin && !bin_ack && !read_now) begin
        for (int word = 0; word < 8; word++)
          for (int part = 0; part < 2 * DQ_BITS / 8; part++) begin
            write_state ^= write_state << 13;
            write_state ^= write_state >> 17;
            write_state ^= write_state << 5;
            write_words[word][32 * part +: 32] = write_state;
          end
        wr_word <= write_words[0];
        wr_valid <= 1'b1;
        write_phase = 1;
        write_gap = 0;
      end
    end

    txn_in_flight <= 4'(in_flight + (write_phase > 0 || expected.size() > 0 ? 1 : 0));

    while (recorded < model.written_count) begin
      if (expected.size() < 8) begin
        bench_fail("the DRAM recorded a write the bench did not make");
        recorded = model.written_count;
      end else begin
        for (int word = 0; word < 8; word++) begin
          logic [8*DQ_BITS-1:0] sent;
          sent = expected.pop_front();
          for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
            write_errors += $countones(sent[8 * bit_index +: 8]
                                       ^ model.written_bits[recorded % 16][bit_index][8 * word +: 8]);
        end
        writes_checked++;
        recorded++;
      end
    end
  end

  // bin requests after band crossings, inside passes and inside reruns
  bit requests = 1'b0;
  int request_at = -1;
  int last_temperature_band = -1;
  int last_supply_band = -1;
  logic last_rerun = 1'b0;
  int crossings = 0;

  always @(posedge clk) begin
    int temperature_now, supply_now;
    temperature_now = temp_band(8'($rtoi(celsius + 100.5) - 100));
    supply_now = supply_band(11'($rtoi(supply_mv + 0.5)));
    if (requests) begin
      if (last_temperature_band >= 0 && (temperature_now != last_temperature_band || supply_now != last_supply_band)) begin
        crossings++;
        request_at = words + 5;
      end
      if (dut.pass_start) request_at = words + 20;
      if (dut.pass_rerun && !last_rerun) request_at = words + 10;
      if (request_at >= 0 && words >= request_at && bin_req == bin) begin
        bin_req <= !bin;
        request_at = -1;
      end
    end
    last_temperature_band = temperature_now;
    last_supply_band = supply_now;
    last_rerun = dut.pass_rerun;
  end

  // passes while the supply reading dithers on a band edge
  bit counting_passes = 1'b0;
  int dither_passes = 0;
  always @(posedge clk) if (counting_passes && dut.pass_start) dither_passes++;

  // ramps at the fastest rates, one step a microsecond
  task automatic ramp_temperature(input real target);
    real step;
    step = C_PER_MS * STEP_PS / 1.0e9;
    while (celsius != target) begin
      #(STEP_PS);
      if (celsius < target) celsius = celsius + step > target ? target : celsius + step;
      else celsius = celsius - step < target ? target : celsius - step;
      supply_step();
    end
  endtask

  real supply_direction = 1.0;
  task automatic supply_step();
    supply_mv += supply_direction * MV_PER_MS * STEP_PS / 1.0e9;
    if (supply_mv >= band_high_mv) begin
      supply_mv = band_high_mv;
      supply_direction = -1.0;
    end
    if (supply_mv <= band_low_mv) begin
      supply_mv = band_low_mv;
      supply_direction = 1.0;
    end
  endtask

  task automatic wait_settled();
    for (int word = 0; word < SETTLE_LIMIT_WORDS && (dut.pass_active || bin_req != bin); word++) @(negedge clk);
  endtask

  task automatic print_set(input string name, input int set_bin);
    logic [31:0] value;
    string fields [11];
    int numbers [11];
    fields = '{"pu", "pd", "vref", "dqs_delay", "sample_ps", "sample_k", "flight_ps", "latency_ck", "arm_rise_step",
               "arm_fall_step", "dcc"};
    numbers = '{F_PU, F_PD, F_VREF, F_DELAY, F_SAMPLE_PS, F_SAMPLE_K, F_FLIGHT_PS, F_LATENCY_CK, F_ARM_RISE,
                F_ARM_FALL, F_DCC};
    for (int index = 0; index < 11; index++) begin
      read_register(R_SET + 8'(16 * set_bin + numbers[index]), value);
      $display("%s_%s = %0d", name, fields[index], value);
    end
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++) begin
      read_register(R_TRIMS + 8'(16 * set_bin + bit_index), value);
      $display("%s_trim_rise%0d = %0d", name, bit_index, value[4:0]);
      $display("%s_trim_fall%0d = %0d", name, bit_index, value[9:5]);
    end
    read_register(R_TAGS + 8'(2 * V_EYE + set_bin), value);
    $display("%s_tag_bin = %0d", name, value[5]);
    $display("%s_tag_temperature_band = %0d", name, value[4:2]);
    $display("%s_tag_supply_band = %0d", name, value[1:0]);
  endtask

  int converged = 0;
  real boot_start_ps;
  real training_us = 0.0;
  logic [31:0] value;
  real eye_mv, eye_left_ps, eye_right_ps, sample_point_ps, drift_ps;
  int sample_k;

  initial begin
    void'($value$plusargs("corner_c=%f", corner_c));
    void'($value$plusargs("corner_mv=%f", corner_mv));
    void'($value$plusargs("band_low_mv=%f", band_low_mv));
    void'($value$plusargs("band_high_mv=%f", band_high_mv));
    celsius = corner_c;
    supply_mv = corner_mv;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    boot_start_ps = $realtime;

    // boot training in the full bin
    for (int word = 0; word < BOOT_LIMIT_WORDS && !dut.boot_done; word++) @(negedge clk);
    converged = dut.boot_done;
    training_us = ($realtime - boot_start_ps) / 1.0e6;
    wait_settled();

    // the model eye and sample point at the corner, full bin
    model.report_eye();
    eye_mv = model.eye_mv;
    eye_left_ps = model.eye_left_ps;
    eye_right_ps = model.eye_right_ps;
    sample_point_ps = model.sample_point_ps;
    sample_k = model.sample_k;
    drift_ps = model.drift_ps;

    // the half bin and back, so both sets are trained
    @(negedge clk) bin_req = 1'b1;
    wait_settled();
    @(negedge clk) bin_req = 1'b0;
    wait_settled();
    for (int index = 0; index < VALUES; index++) begin
      read_register(R_COUNTS + 8'(4 * index + 1), value);
      if (value == 0) converged = 0;
      read_register(R_COUNTS + 8'(4 * index + 2), value);
      if (value == 0) converged = 0;
      read_register(R_COUNTS + 8'(4 * index + 3), value);
      if (value != 0) converged = 0;
    end
    for (int set_bin = 0; set_bin < 2; set_bin++) begin
      read_register(R_SET + 8'(16 * set_bin + F_VALID), value);
      if (value[VALUES-1:0] != '1) converged = 0;
    end
    print_set("full", 0);
    print_set("half", 1);

    // ramps with traffic and bin requests
    traffic = 1'b1;
    requests = 1'b1;
    ramp_temperature(105.0);
    ramp_temperature(-40.0);
    ramp_temperature(corner_c);

    // supply reading dithering on the 1230 mV edge by 1 and then 2 LSB
    requests = 1'b0;
    wait_settled();
    for (int span = 1; span <= 2; span++) begin
      supply_mv = 1230.0;
      dithering = 1'b1;
      counting_passes = 1'b1;
      for (real elapsed = 0.0; elapsed < DITHER_SPAN_PS; elapsed += DITHER_PERIOD_PS) begin
        dither_reading = 1230 + span;
        #(DITHER_PERIOD_PS / 2.0);
        dither_reading = 1230 - span;
        #(DITHER_PERIOD_PS / 2.0);
      end
      counting_passes = 1'b0;
      if (dither_passes > DITHER_PASS_BOUND)
        bench_fail($sformatf("%0d passes in 1 ms of a reading dithering by %0d LSB", dither_passes, span));
      $display("dither_passes_%0dlsb = %0d", span, dither_passes);
      dither_passes = 0;
      dithering = 1'b0;
      supply_mv = corner_mv;
      wait_settled();
    end
    traffic = 1'b0;
    for (int word = 0; word < 4 * READ_TIMEOUT_WORDS && in_flight > 0; word++) @(negedge clk);
    if (switch_open) begin
      bench_fail("no correct read after the last bin switch");
      worst_switch_words = worst_switch_words > switch_words ? worst_switch_words : switch_words;
    end

    read_register(R_SEARCHES, value);
    $display("searches = %0d", value);
    read_register(R_ABORTS, value);
    $display("aborts = %0d", value);
    read_register(R_PASSES, value);
    $display("passes = %0d", value);
    read_register(R_DROPPED, value);
    $display("reads_dropped = %0d", value);
    $display("band_crossings = %0d", crossings);
    $display("bin_switches = %0d", switches);
    $display("reads_lost = %0d", reads_lost);
    $display("partial_reads = %0d", partial_reads);
    $display("deser_read_margin_ns = %0.2f", read_margin_ps / 1000.0);
    $display("read_bits_checked = %0d", reads_checked * 64 * DQ_BITS);
    $display("write_bits_checked = %0d", writes_checked * 64 * DQ_BITS);
    $display("write_bit_errors = %0d", write_errors);
    $display("writes_dropped = %0d", writes_dropped);
    $display("bursts_read = %0d", model.bursts_read);
    $display("gate_misses = %0d", model.gate_misses);
    $display("gate_late = %0d", model.gate_late);
    $display("gate_overruns = %0d", model.gate_overruns);
    $display("rule_failures = %0d", dut.rules.rule_failures);
    $display("model_only_failures = %0d", model.assert_failures);
    $display("bench_failures = %0d", bench_failures);
    $display("training_converged = %0d", converged);
    $display("training_time_us = %0.3f", training_us);
    $display("bin_switch_clocks = %0d", worst_switch_words);
    $display("bin_switch_searches = %0d", total_switch_searches);
    $display("bin_switch_errors = %0d", read_errors);
    $display("model_assert_failures = %0d", dut.rules.rule_failures + model.assert_failures + bench_failures);
    $display("model_eye_mv = %0.2f", eye_mv);
    $display("model_eye_left_ps = %0.2f", eye_left_ps);
    $display("model_eye_right_ps = %0.2f", eye_right_ps);
    $display("sample_point_ps = %0.2f", sample_point_ps);
    $display("sample_k = %0d", sample_k);
    $display("drift_ps = %0.2f", drift_ps);
    $finish;
  end

endmodule
