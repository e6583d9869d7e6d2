// Self-checking bench of phy_ctrl on the byte-lane model, one case a run (+case=NAME)
`timescale 1ps/1fs

module logic_tb;
  import logic_tb_pkg::*;

  localparam int DQ_BITS = 8;
  localparam int BOOT_LIMIT_WORDS = 400000;
  localparam int PASS_LIMIT_WORDS = 400000;
  localparam int READ_LIMIT_WORDS = 64;
  // A switch may wait until a read burst already on the bus has drained, 12 words at the tt flight
  localparam int ACK_LIMIT_WORDS = 16;
  localparam int IDLE_WORDS = 16;
  localparam int USER_BURSTS = 6;
  localparam int RERUN_WORDS = 100;
  localparam real FASTEST_C_PER_MS = 10.0;
  localparam real DITHER_PERIOD_PS = 20.0e6;
  localparam real DITHER_SPAN_PS = 1.0e9;
  localparam real DRAM_RL_PS = 4710.0;
  // read-gate cases: the review's flight whose half-bin bracket the old arm shared with 6.3 ns,
  // and the sweep's step
  localparam real GATE_FLIGHT_PS = 7900.0;
  localparam real SWEEP_STEP_PS = 50.0;
  localparam int TEMP_EDGE = 50;
  localparam int HYSTERESIS = 2;

  // Conditions: the true values go to the model, the readings to the logic
  real celsius = 25.0;
  real supply_mv = 1200.0;
  int temperature_reading = 25;
  int supply_reading = 1200;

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

  // Logic outputs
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

  // Block outputs
  logic zq_cmp, model_zq_cmp;
  logic [DQ_BITS-1:0] sr_rise, sr_fall;
  logic ring_out;
  logic [32*DQ_BITS-1:0] banks;
  logic [5:0] pu_rb, pd_rb, vref_rb;
  logic [6:0] dqs_delay_rb;
  logic [3:0] dcc_rb;
  logic [5*DQ_BITS-1:0] trim_rise_rb, trim_fall_rb;

  assign temp_c = 8'(temperature_reading);
  assign vdd_mv = 11'(supply_reading);

  phy_ctrl #(.DQ_BITS(DQ_BITS)) dut (.*);

  // The model runs the bin of the clocks, which take the logic's bin at the next word
  logic clock_bin = 1'b0;

  lane_model #(.DQ_BITS(DQ_BITS)) model (.*, .bin(clock_bin), .zq_cmp(model_zq_cmp),
      .temp_c(celsius), .vdd_mv(supply_mv));

  bind phy_ctrl phy_ctrl_rules #(.DQ_BITS(DQ_BITS)) rules (.*, .rule_failures());

  // Open ZQ pin: the node sits at VDDQ, above VDDQ/2 in both swap states
  bit zq_open = 1'b0;
  assign zq_cmp = (zq_open && zq_en && !zq_phase) ? 1'b1 : model_zq_cmp;

  // Word clock and bit clock of the bin in force, switched only at a word boundary
  initial begin
    forever begin
      realtime half_bit;
      clock_bin = bin === 1'b1;
      half_bit = ui_ps(clock_bin) / 2.0;
      for (int b = 0; b < 8; b++) begin
        clk = (b < 4);
        bit_clk = 1'b1;
        #(half_bit);
        bit_clk = 1'b0;
        #(half_bit);
      end
    end
  end

  // Case bookkeeping
  string case_name;
  string why = "";
  int problems = 0;
  int words = 0;

  always @(posedge clk) words++;

  task automatic check(input bit ok, input string message);
    if (!ok) begin
      problems++;
      if (why == "") why = message;
      $display("# check failed at word %0d: %s", words, message);
    end
  endtask

  function automatic string ps_text(input real value);
    return $sformatf("%0.1f ps", value);
  endfunction

  task automatic wait_words(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Events of the logic, counted between its edges
  int passes = 0;
  int aborts = 0;
  int forced = 0;
  int deferrals = 0;
  int searches = 0;
  int convert_fails = 0;
  int acks = 0;
  int busy_starts = 0;
  int pass_begin = 0;
  int longest_pass = 0;
  int last_ack_word = -1;
  int last_commit_word = -1;
  int value_started [phy_pkg::VALUES] = '{default: 0};
  int value_converged [phy_pkg::VALUES] = '{default: 0};
  int value_timeout [phy_pkg::VALUES] = '{default: 0};
  int value_committed [phy_pkg::VALUES] = '{default: 0};

  always @(negedge clk) if (rst_n) begin
    if (dut.pass_start) begin
      passes++;
      pass_begin = words;
      if (txn_in_flight != 4'd0 && !dut.pass_forced) busy_starts++;
    end
    if (dut.pass_forced) forced++;
    if (dut.pass_commit) begin
      last_commit_word = words;
      if (words - pass_begin > longest_pass) longest_pass = words - pass_begin;
    end
    if (dut.pass_abort) aborts++;
    if (dut.deferral) deferrals++;
    if (dut.search_start) searches++;
    if (dut.convert_fail) convert_fails++;
    if (bin_ack === 1'b1) begin
      acks++;
      last_ack_word = words;
    end
    for (int v = 0; v < phy_pkg::VALUES; v++) begin
      value_started[v] += int'(dut.value_started[v]);
      value_converged[v] += int'(dut.value_converged[v]);
      value_timeout[v] += int'(dut.value_timeout[v]);
      value_committed[v] += int'(dut.value_committed[v]);
    end
  end

  // Registers
  task automatic read_reg(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    reg_addr = address;
    @(posedge clk);
    @(negedge clk);
    data = reg_rdata;
  endtask

  task automatic read_set(input bit half, input int field, output int data);
    logic [31:0] raw;
    read_reg(phy_pkg::R_SET + 8'(16 * int'(half) + field), raw);
    data = int'(raw);
  endtask

  task automatic read_count(input int value, input int which, output int data);
    logic [31:0] raw;
    read_reg(phy_pkg::R_COUNTS + 8'(4 * value + which), raw);
    data = int'(raw);
  endtask

  // Waits, each bounded by a word count. Idle must hold for a few words, because a set loaded
  // by a switch is checked against the readings a couple of words later and can start a pass.
  task automatic wait_idle(input int limit, input string what);
    int waited = 0;
    int quiet = 0;
    while (quiet < IDLE_WORDS && waited < limit) begin
      @(negedge clk);
      waited++;
      quiet = (dut.boot_done && !dut.pass_active) ? quiet + 1 : 0;
    end
    check(quiet == IDLE_WORDS, {what, " did not end within the word limit"});
  endtask

  task automatic wait_pass_start(input int passes_seen, input int limit, input string what);
    int waited = 0;
    while (passes == passes_seen && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check(passes > passes_seen, {what, ": no pass started within the word limit"});
  endtask

  task automatic pulse_warm_reset();
    @(negedge clk);
    warm_reset = 1'b1;
    @(negedge clk);
    warm_reset = 1'b0;
  endtask

  // Bench DRAM streams: DQ i reads bits 16 i + 64 b onwards of PRBS7 from seed 0x7F on burst b
  bit [PRBS_PERIOD-1:0] dram_bits;

  function automatic bit dram_bit(input int dq, input longint position);
    return dram_bits[int'((longint'(16 * dq) + position) % longint'(PRBS_PERIOD))];
  endfunction

  // Bursts sent by the DRAM, counted at the edges that sample cmd_rd
  longint bursts_sent = 0;
  longint user_bursts [$];
  bit user_reading = 1'b0;
  int read_words = 0;
  int read_errors = 0;
  int read_bits = 0;
  longint current_burst = -1;
  int word_in_burst = 0;
  int read_shift = 0;

  always @(posedge clk) begin
    if (cmd_rd === 1'b1) begin
      if (user_reading) user_bursts.push_back(bursts_sent);
      bursts_sent++;
    end
    if (rd_valid === 1'b1 && user_reading) begin
      if (word_in_burst == 0) begin
        if (user_bursts.size() == 0) current_burst = -1;
        else current_burst = user_bursts.pop_front();
      end
      for (int dq = 0; dq < DQ_BITS; dq++)
        for (int j = 0; j < 8; j++) begin
          int position;
          position = 8 * word_in_burst + j + read_shift;
          if (position < 64) begin
            if (current_burst < 0 || rd_word[8 * dq + j] !== dram_bit(dq, 64 * current_burst
                                                                       + longint'(position)))
              read_errors++;
            read_bits++;
          end
        end
      word_in_burst = (word_in_burst + 1) % 8;
      read_words++;
    end
  end

  // User reads with a transaction in flight, each burst checked against the DRAM stream. With
  // the sample point k bits past bit 0, strobe edge n clocks bit n + k, so the read is compared
  // shifted by k and its last k bits, which no strobe edge clocks, are left out.
  task automatic user_reads(input int bursts, input string what);
    int errors_before = read_errors;
    int bits_before = read_bits;
    int words_before = read_words;
    logic [3:0] traffic = txn_in_flight;
    read_set(bin === 1'b1, phy_pkg::F_SAMPLE_K, read_shift);
    user_bursts.delete();
    word_in_burst = 0;
    if (traffic == 4'd0) txn_in_flight = 4'd1;
    user_reading = 1'b1;
    for (int b = 0; b < bursts; b++) begin
      int waited = 0;
      @(negedge clk);
      rd_req = 1'b1;
      @(negedge clk);
      rd_req = 1'b0;
      while (read_words - words_before < 8 * (b + 1) && waited < READ_LIMIT_WORDS) begin
        @(negedge clk);
        waited++;
      end
    end
    user_reading = 1'b0;
    txn_in_flight = traffic;
    check(read_words - words_before == 8 * bursts,
          $sformatf("%s: %0d read words of %0d", what, read_words - words_before, 8 * bursts));
    check(read_errors == errors_before,
          $sformatf("%s: %0d read bit errors in %0d bits", what, read_errors - errors_before,
                    read_bits - bits_before));
  endtask

  // Bin request, answered by bin_ack with bin at the requested value within a limit. The wait
  // goes on up to a pass limit, so that a late acknowledge is told apart from none.
  task automatic request_bin(input bit half, input int limit, input string what);
    int waited = 0;
    int acks_before = acks;
    @(negedge clk);
    bin_req = half;
    while (!(acks > acks_before && bin === half) && waited < PASS_LIMIT_WORDS) begin
      @(negedge clk);
      waited++;
    end
    if (acks > acks_before && bin === half)
      check(waited <= limit, $sformatf("%s: bin %0b acknowledged after %0d words, limit %0d", what,
                                       half, waited, limit));
    else
      check(1'b0, $sformatf("%s: bin %0b never acknowledged", what, half));
  endtask

  // Switch outside passes: at once, with the other bin's set loaded and no search
  task automatic switch_bin(input bit half, input string what);
    int searches_before = searches;
    int passes_before = passes;
    request_bin(half, ACK_LIMIT_WORDS, what);
    check_set(half, 1'b0, what);
    user_reads(USER_BURSTS, what);
    check(passes > passes_before || searches == searches_before,
          $sformatf("%s: %0d searches with no pass", what, searches - searches_before));
  endtask

  // Tables and expected answers
  lane_tables tables;
  real extra_offset_mv = 0.0;
  int offset_bit = -1;
  real flight_ps = -1.0;

  function automatic real offset_of(input int dq);
    return dq == offset_bit ? extra_offset_mv : 0.0;
  endfunction

  function automatic real nominal_flight_ps();
    return DRAM_RL_PS + tables.at("dqs_pad_ps", 0, celsius);
  endfunction

  // ZQ codes and trims of one bin
  task automatic check_codes(input bit half, input string what);
    int code;
    real trip;
    logic [31:0] trims;

    trip = tables.pu_trip(celsius);
    read_set(half, phy_pkg::F_PU, code);
    check(trip > 0.0 && magnitude(real'(code) - trip) <= 1.0,
          $sformatf("%s: pu code %0d, trip at %0.2f", what, code, trip));
    check(pu == 6'(code) || bin !== half,
          $sformatf("%s: pu port %0d against stored %0d", what, pu, code));
    if (code < 1 || code > 63) return;
    trip = tables.pd_trip(code, celsius);
    read_set(half, phy_pkg::F_PD, code);
    check(trip > 0.0 && magnitude(real'(code) - trip) <= 1.0,
          $sformatf("%s: pd code %0d, trip at %0.2f", what, code, trip));

    for (int dq = 0; dq < DQ_BITS; dq++) begin
      if (dq == offset_bit && tables.trim_trip(offset_of(dq), celsius) < 0.0) continue;
      read_reg(phy_pkg::R_TRIMS + 8'(16 * int'(half) + dq), trims);
      trip = tables.trim_trip(offset_of(dq), celsius);
      check(trip >= 0.0 && magnitude(real'(trims[4:0]) - trip) <= 1.0,
            $sformatf("%s: DQ %0d rise trim %0d, trip at %0.2f", what, dq, trims[4:0], trip));
      check(trip >= 0.0 && magnitude(real'(trims[9:5]) - trip) <= 1.0,
            $sformatf("%s: DQ %0d fall trim %0d, trip at %0.2f", what, dq, trims[9:5], trip));
    end
  endtask

  // Read timing of one bin: ring step, latency and sample point against the bench's own eye.
  // A set found by a search must sit on the first reachable eye; a converted one on any eye in
  // the delay range.
  task automatic check_timing(input bit half, input bit searched, input string what);
    int code;
    int value;
    int sample_k;
    int stored_flight;
    real trip;
    real sample_level;
    real sample_trip;
    bit sample_open;
    real ui = ui_ps(half);
    real tolerance = 0.05 * ui;
    real first_strobe = tables.strobe_ps(0, celsius);
    real last_strobe = tables.strobe_ps(DELAY_CODES - 1, celsius);
    bit code0_in_eye0;
    real strobe;
    real true_flight = flight_ps >= 0.0 ? flight_ps : nominal_flight_ps();
    real step_expected;
    real target;
    int first_k;
    read_eye eye = new(tables, half, celsius);

    // Delay per code from the ring
    read_set(half, phy_pkg::F_STEP_Q8, value);
    step_expected = (tables.delay_ps(DELAY_CODES - 1, celsius) - tables.delay_ps(0, celsius))
        / real'(DELAY_CODES - 1);
    check(magnitude(real'(value) / 256.0 - step_expected) < 0.05 * step_expected,
          $sformatf("%s: %0.2f ps a code from the ring, table %0.2f", what,
                    real'(value) / 256.0, step_expected));

    check_gate(half, what);
    read_set(half, phy_pkg::F_FLIGHT_PS, stored_flight);

    // Sample point
    eye.measure();
    read_set(half, phy_pkg::F_DELAY, code);
    read_set(half, phy_pkg::F_SAMPLE_K, sample_k);
    check(dqs_delay == 7'(code) || bin !== half,
          $sformatf("%s: delay port %0d against stored %0d", what, dqs_delay, code));
    strobe = tables.strobe_ps(code, celsius);
    target = eye.centre_ps + real'(sample_k) * ui;
    check(magnitude(strobe - (target < first_strobe ? first_strobe : target)) <= tolerance,
          $sformatf("%s: strobe at %s (code %0d), centre of eye k%0d at %s", what,
                    ps_text(strobe), code, sample_k, ps_text(target)));
    // Only eye k = 0 gives bit 0 of a read a strobe edge, so it is expected whenever code 0
    // lies inside it, even past its centre.
    code0_in_eye0 = first_strobe < eye.right_ps - tolerance;
    first_k = code0_in_eye0 ? 0 : int'($ceil((first_strobe - tolerance - eye.centre_ps) / ui));
    if (searched)
      check(sample_k == first_k || (sample_k == first_k + 1
                                    && eye.centre_ps + real'(first_k) * ui < first_strobe + tolerance),
            $sformatf("%s: sample in eye k%0d, first reachable eye k%0d", what, sample_k, first_k));
    else
      check((target >= first_strobe - tolerance || (sample_k == 0 && code0_in_eye0))
            && target <= last_strobe + tolerance,
            $sformatf("%s: eye k%0d at %s lies outside the delay range %s to %s", what,
                      sample_k, ps_text(target), ps_text(first_strobe), ps_text(last_strobe)));

    // Vref on the centre level of the eye at the sample point (strobe less k UI), because the
    // best threshold follows the sample phase. The level at the widest opening is printed too.
    read_set(half, phy_pkg::F_VREF, code);
    read_set(half, phy_pkg::F_LEVEL, value);
    trip = tables.vref_code_of(eye.level_mv / tables.vddq_mv(), celsius);
    sample_open = eye.level_at(strobe - real'(sample_k) * ui, sample_level);
    sample_trip = sample_open ? tables.vref_code_of(sample_level / tables.vddq_mv(), celsius) : -1.0;
    check(sample_open && sample_trip >= 0.0 && magnitude(real'(code) - sample_trip) <= 1.5,
          $sformatf("%s: Vref code %0d, eye centre level at the sample point %s", what, code,
                    sample_open ? $sformatf("at code %0.2f", sample_trip) : "closed"));
    $display("# %s: bin %0b, eye %0.1f mV from %s to %s about %0.1f mV (code %0.2f), strobe %s at code 0, flight %0d ps",
             what, half, eye.height_mv, ps_text(eye.left_ps), ps_text(eye.right_ps), eye.level_mv,
             trip, ps_text(first_strobe), stored_flight);
    $display("# %s: at the strobe %s the eye spans %0.1f to %0.1f mV about %0.1f mV (code %0.2f), Vref code %0d is %0.1f mV, level code %0d",
             what, ps_text(strobe), eye.bottom_at, eye.top_at, sample_level, sample_trip, code,
             tables.at("vref_share", code, celsius) * tables.vddq_mv(), value);
  endtask

  // Read gate of one set against the true flight, whichever bin found it. The stored flight is
  // the centre of the full-bin CK bracket that holds the true flight, and the latency is that
  // flight rounded up exactly as the true flight is. The arm rises one to two full-bin CK before
  // the preamble and falls at least one full-bin CK inside the window where the gate samples it,
  // after the 28th falling strobe edge and before the 32nd.
  task automatic check_gate(input bit half, input string what);
    int stored;
    int latency;
    int rise;
    int fall;
    real true_flight = flight_ps >= 0.0 ? flight_ps : nominal_flight_ps();
    real ui = ui_ps(half);
    real rise_ps;
    real fall_ps;
    read_set(half, phy_pkg::F_FLIGHT_PS, stored);
    read_set(half, phy_pkg::F_LATENCY_CK, latency);
    read_set(half, phy_pkg::F_ARM_RISE, rise);
    read_set(half, phy_pkg::F_ARM_FALL, fall);
    rise_ps = real'(rise) * STEP_PS;
    fall_ps = real'(fall) * STEP_PS;
    check(stored == bracket_centre_ps(flight_step(true_flight)),
          $sformatf("%s: stored flight %0d ps, true flight %s in the bracket centred on %0d ps", what,
                    stored, ps_text(true_flight), bracket_centre_ps(flight_step(true_flight))));
    check(latency == latency_cycles(true_flight, half) && latency == latency_cycles(real'(stored), half),
          $sformatf("%s: read latency %0d CK, stored flight %0d ps and true flight %s round up to %0d and %0d",
                    what, latency, stored, ps_text(true_flight), latency_cycles(real'(stored), half),
                    latency_cycles(true_flight, half)));
    check(rise_ps >= true_flight - 2.0 * STEP_PS && rise_ps < true_flight - STEP_PS + 0.5,
          $sformatf("%s: arm rises at step %0d (%s) for a preamble at %s", what, rise, ps_text(rise_ps),
                    ps_text(true_flight)));
    check(fall_ps >= true_flight + 57.0 * ui + STEP_PS && fall_ps <= true_flight + 65.0 * ui - STEP_PS
          && (!half || (fall - rise) % 2 == 0),
          $sformatf("%s: arm falls at step %0d (%s), the gate samples it from %s to %s", what, fall,
                    ps_text(fall_ps), ps_text(true_flight + 57.0 * ui), ps_text(true_flight + 65.0 * ui)));
  endtask

  task automatic check_set(input bit half, input bit searched, input string what);
    check_codes(half, what);
    check_timing(half, searched, what);
  endtask

  // Tags of every value of one bin: trained, matched, and the bands of the readings given
  task automatic check_tags(input bit half, input int celsius_reading, input int millivolt,
                            input string what);
    logic [31:0] tag;
    for (int v = 0; v < phy_pkg::VALUES; v++) begin
      read_reg(phy_pkg::R_TAGS + 8'(2 * v + int'(half)), tag);
      check(tag[7] && tag[6] && tag[5] == half
            && int'(tag[4:2]) == temperature_band(celsius_reading)
            && int'(tag[1:0]) == supply_band(millivolt),
            $sformatf("%s: value %0d tag %b, bands %0d and %0d expected", what, v, tag[7:0],
                      temperature_band(celsius_reading), supply_band(millivolt)));
    end
  endtask

  // Boot in a bin
  task automatic boot(input bit half, input string what);
    bin_req = half;
    rst_n = 1'b0;
    wait_words(4);
    rst_n = 1'b1;
    wait_idle(BOOT_LIMIT_WORDS, {what, " boot training"});
    check(bin === half, $sformatf("%s: bin %0b after boot, %0b requested", what, bin, half));
    $display("# %s: boot took %0d words", what, words);
  endtask

  task automatic check_converged(input string what);
    for (int v = 0; v < phy_pkg::VALUES; v++)
      check(value_converged[v] > 0 && value_timeout[v] == 0,
            $sformatf("%s: value %0d converged %0d times, timed out %0d times", what, v,
                      value_converged[v], value_timeout[v]));
  endtask

  // Registers against the counted events
  task automatic check_counts(input string what);
    int value;
    for (int v = 0; v < phy_pkg::VALUES; v++) begin
      read_count(v, 0, value);
      check(value == value_started[v], $sformatf("%s: value %0d started %0d, register %0d",
                                                 what, v, value_started[v], value));
      read_count(v, 1, value);
      check(value == value_converged[v], $sformatf("%s: value %0d converged %0d, register %0d",
                                                   what, v, value_converged[v], value));
      read_count(v, 2, value);
      check(value == value_committed[v], $sformatf("%s: value %0d committed %0d, register %0d",
                                                   what, v, value_committed[v], value));
      read_count(v, 3, value);
      check(value == value_timeout[v], $sformatf("%s: value %0d timed out %0d, register %0d",
                                                 what, v, value_timeout[v], value));
    end
  endtask

  // Temperature ramp, the reading rounded to 1 C
  real ramp_rate = 0.0;

  always @(negedge clk) if (ramp_rate != 0.0) begin
    celsius += ramp_rate * word_ps(clock_bin) * 1.0e-9;
    temperature_reading = int'($floor(celsius + 0.5));
  end

  // Cases
  task automatic case_boot(input bit half);
    boot(half, case_name);
    check_converged(case_name);
    check_counts(case_name);
    check_tags(half, temperature_reading, supply_reading, case_name);
    check_set(half, 1'b1, case_name);
    user_reads(USER_BURSTS, case_name);
  endtask

  // An open ZQ pin in a retraining pass: the pull-up search times out and the old code stays
  task automatic case_zq_open_pin();
    int pu_before;
    int started;
    int converged;
    int committed;
    int timeouts;
    int passes_before;
    boot(1'b0, case_name);
    check_converged(case_name);
    read_set(1'b0, phy_pkg::F_PU, pu_before);
    started = value_started[phy_pkg::V_ZQ_PU];
    converged = value_converged[phy_pkg::V_ZQ_PU];
    committed = value_committed[phy_pkg::V_ZQ_PU];
    timeouts = value_timeout[phy_pkg::V_ZQ_PU];
    passes_before = passes;

    zq_open = 1'b1;
    pulse_warm_reset();
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, case_name);
    wait_idle(PASS_LIMIT_WORDS, {case_name, " pass"});

    begin
      int pu_after;
      read_set(1'b0, phy_pkg::F_PU, pu_after);
      check(pu_after == pu_before && pu == 6'(pu_before),
            $sformatf("open pin: pu code %0d, port %0d, was %0d", pu_after, pu, pu_before));
    end
    check(value_started[phy_pkg::V_ZQ_PU] == started + 1
          && value_timeout[phy_pkg::V_ZQ_PU] == timeouts + 1
          && value_converged[phy_pkg::V_ZQ_PU] == converged
          && value_committed[phy_pkg::V_ZQ_PU] == committed,
          $sformatf("open pin: pull-up started %0d, timed out %0d, converged %0d, committed %0d more times",
                    value_started[phy_pkg::V_ZQ_PU] - started,
                    value_timeout[phy_pkg::V_ZQ_PU] - timeouts,
                    value_converged[phy_pkg::V_ZQ_PU] - converged,
                    value_committed[phy_pkg::V_ZQ_PU] - committed));
    check_counts(case_name);
    user_reads(USER_BURSTS, case_name);
  endtask

  // One slicer pair far outside the trim range: its search times out, every other bit trims
  task automatic case_offset_out_of_range();
    boot(1'b0, case_name);
    check(value_timeout[phy_pkg::V_TRIM] == 1 && value_converged[phy_pkg::V_TRIM] == 0,
          $sformatf("trims timed out %0d times and converged %0d times, once and never expected",
                    value_timeout[phy_pkg::V_TRIM], value_converged[phy_pkg::V_TRIM]));
    check(value_converged[phy_pkg::V_ZQ_PU] > 0 && value_converged[phy_pkg::V_ZQ_PD] > 0,
          "ZQ did not converge");
    check_codes(1'b0, case_name);
    check_counts(case_name);
  endtask

  // Mismatch on, so slicers that sit on their flip dither from read to read while others still
  // search, and every trim must converge. The bench's trip codes leave mismatch out, so the codes
  // are not checked.
  task automatic case_trim_on_flip();
    boot(1'b0, case_name);
    check_converged(case_name);
    check_counts(case_name);
  endtask

  // Boot in one bin, then the other bin by conversion, and back
  task automatic case_switch_both_ways();
    boot(1'b0, case_name);
    check_converged(case_name);
    check_set(1'b0, 1'b1, case_name);
    user_reads(USER_BURSTS, case_name);
    switch_bin(1'b1, {case_name, " to half"});
    switch_bin(1'b0, {case_name, " back to full"});
  endtask

  // Fractional flight in the half bin: boot in the full bin, switch, then retrain with the half
  // bin in force so that the gate step runs on the half-bin grid
  task automatic case_flight_half();
    int passes_before;
    boot(1'b0, case_name);
    check_converged(case_name);
    switch_bin(1'b1, {case_name, " to half"});
    passes_before = passes;
    pulse_warm_reset();
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, {case_name, " half-bin retrain"});
    wait_idle(PASS_LIMIT_WORDS, {case_name, " half-bin retrain"});
    check(value_timeout[phy_pkg::V_GATE] == 0, "read gate timed out");
    check_set(1'b1, 1'b1, {case_name, " half retrained"});
    user_reads(USER_BURSTS, {case_name, " half retrained"});
  endtask

  // Read-gate rounding unit alone: the plan's 2.8 ns example, exact multiples of CK and one
  // picosecond over them
  task automatic case_gate_rounding();
    int flights [6] = '{2800, 3125, 3126, 6250, 6251, 1563};
    int full_cycles [6] = '{2, 2, 3, 4, 5, 2};
    int half_cycles [6] = '{1, 1, 2, 2, 3, 1};
    for (int n = 0; n < 6; n++) begin
      int full = int'(phy_pkg::latency_ck(16'(flights[n]), 1'b0));
      int half = int'(phy_pkg::latency_ck(16'(flights[n]), 1'b1));
      check(full == full_cycles[n] && half == half_cycles[n],
            $sformatf("a flight of %0d ps rounds to %0d CK full and %0d half, not %0d and %0d",
                      flights[n], full, half, full_cycles[n], half_cycles[n]));
    end
    // 2.8 ns: last passing steps 2 and 3 (the first rising strobe edge one CK of the bin after
    // the preamble), stored as 2344 ps and armed at step 0, falling at 32 and 62
    check(phy_pkg::gate_flight_ps(7'd2, 1'b0) == 16'd2344 && phy_pkg::gate_flight_ps(7'd3, 1'b1) == 16'd2344,
          $sformatf("last passing steps 2 and 3 store %0d and %0d ps, not 2344",
                    phy_pkg::gate_flight_ps(7'd2, 1'b0), phy_pkg::gate_flight_ps(7'd3, 1'b1)));
    check(phy_pkg::arm_rise_step(16'd2344) == 7'd0 && phy_pkg::arm_fall_step(7'd0, 1'b0) == 7'd32
          && phy_pkg::arm_fall_step(7'd0, 1'b1) == 7'd62,
          "2344 ps does not arm from step 0 to 32 and 62");
  endtask

  // Read-gate cases. A pass runs in the bin in force after the model's flight is set, and user
  // reads must open the gate on every preamble and close it inside every burst.
  task automatic rerun_at(input real flight, input string what);
    int passes_before = passes;
    int timeouts = value_timeout[phy_pkg::V_GATE];
    flight_ps = flight;
    model.flight_ps = flight;
    model.flight_set = 1'b1;
    pulse_warm_reset();
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, what);
    wait_idle(PASS_LIMIT_WORDS, what);
    check(value_timeout[phy_pkg::V_GATE] == timeouts, {what, ": read gate timed out"});
  endtask

  task automatic gate_reads(input int bursts, input string what);
    int misses = model.gate_misses;
    int late = model.gate_late;
    int overruns = model.gate_overruns;
    user_reads(bursts, what);
    check(model.gate_misses == misses && model.gate_late == late && model.gate_overruns == overruns,
          $sformatf("%s: the gate missed %0d preambles, opened late %0d times and overran %0d bursts",
                    what, model.gate_misses - misses, model.gate_late - late,
                    model.gate_overruns - overruns));
  endtask

  // The plan's 2.8 ns example: stored as 2344 ps, 2 CK of the full bin and 1 of the half bin,
  // found in the full bin, converted, and found again in the half bin
  task automatic case_gate_example();
    int value;
    boot(1'b0, case_name);
    check_converged(case_name);
    check_set(1'b0, 1'b1, case_name);
    read_set(1'b0, phy_pkg::F_FLIGHT_PS, value);
    check(value == 2344, $sformatf("2.8 ns stored as %0d ps", value));
    read_set(1'b0, phy_pkg::F_LATENCY_CK, value);
    check(value == 2, $sformatf("2.8 ns gives %0d CK of the full bin", value));
    read_set(1'b1, phy_pkg::F_LATENCY_CK, value);
    check(value == 1, $sformatf("2.8 ns gives %0d CK of the half bin", value));
    gate_reads(USER_BURSTS, case_name);
    switch_bin(1'b1, {case_name, " to half"});
    rerun_at(2800.0, {case_name, " half-bin rerun"});
    check_set(1'b1, 1'b1, {case_name, " half-bin rerun"});
    read_set(1'b1, phy_pkg::F_FLIGHT_PS, value);
    check(value == 2344, $sformatf("2.8 ns stored as %0d ps in the half bin", value));
    gate_reads(USER_BURSTS, {case_name, " half-bin rerun"});
  endtask

  // Flights one full-bin CK apart across a whole word of the bin, each found by a pass there
  task automatic case_gate_flights(input bit half);
    boot(1'b0, case_name);
    check_converged(case_name);
    if (half) switch_bin(1'b1, {case_name, " to half"});
    for (int n = 0; n <= int'(word_ps(half) / STEP_PS); n++) begin
      string what = $sformatf("%s at %s", case_name, ps_text(GATE_FLIGHT_PS + real'(n) * STEP_PS));
      rerun_at(GATE_FLIGHT_PS + real'(n) * STEP_PS, what);
      check_set(half, 1'b1, what);
      check_gate(!half, {what, " converted"});
      gate_reads(USER_BURSTS, what);
    end
  endtask

  // A gate step rerun in the half bin, then a switch to the full bin, which must read correctly
  // on the converted flight with no search
  task automatic case_half_rerun_switch();
    real flights [2] = '{6300.0, GATE_FLIGHT_PS};
    boot(1'b0, case_name);
    check_converged(case_name);
    foreach (flights[n]) begin
      string what = $sformatf("%s at %s", case_name, ps_text(flights[n]));
      int misses;
      switch_bin(1'b1, {what, " to half"});
      rerun_at(flights[n], {what, " half-bin rerun"});
      check_set(1'b1, 1'b1, {what, " half-bin rerun"});
      gate_reads(USER_BURSTS, {what, " half-bin rerun"});
      misses = model.gate_misses + model.gate_late + model.gate_overruns;
      switch_bin(1'b0, {what, " to full"});
      check(model.gate_misses + model.gate_late + model.gate_overruns == misses,
            {what, ": the gate missed a preamble or overran a burst after the switch"});
    end
  endtask

  // Flights 50 ps apart over one word of each bin, each found by a pass in that bin: the stored
  // flight, its rounding and the arm of both sets against the true flight, and a read
  task automatic case_gate_sweep();
    int flights = 0;
    int failed = 0;
    boot(1'b0, case_name);
    check_converged(case_name);
    for (int half = 0; half < 2; half++) begin
      if (half == 1) request_bin(1'b1, ACK_LIMIT_WORDS, case_name);
      for (int n = 0; n < int'(word_ps(half[0]) / SWEEP_STEP_PS); n++) begin
        int problems_before = problems;
        real flight = nominal_flight_ps() + real'(n) * SWEEP_STEP_PS;
        string what = $sformatf("%s in bin %0d at %s", case_name, half, ps_text(flight));
        rerun_at(flight, what);
        check_gate(half[0], what);
        check_gate(!half[0], {what, " converted"});
        gate_reads(1, what);
        flights++;
        failed += int'(problems > problems_before);
      end
    end
    $display("# %s: %0d flights, %0d failed", case_name, flights, failed);
  endtask

  // 1.05 ns of delay range with 0.2 ns insertion: ring step right in both bins, in the half
  // bin either an eye in range or a counted conversion failure, then a retrain in the half bin
  task automatic case_short_range();
    int fails_before;
    int passes_before;
    read_eye eye = new(tables, 1'b1, celsius);
    real first_strobe = tables.strobe_ps(0, celsius);
    real last_strobe = tables.strobe_ps(DELAY_CODES - 1, celsius);
    int first_k;
    boot(1'b0, case_name);
    check_converged(case_name);
    check_set(1'b0, 1'b1, case_name);
    user_reads(USER_BURSTS, case_name);

    fails_before = convert_fails;
    request_bin(1'b1, ACK_LIMIT_WORDS, case_name);
    eye.measure();
    first_k = int'($ceil((first_strobe - eye.centre_ps) / ui_ps(1'b1)));
    if (eye.centre_ps + real'(first_k) * ui_ps(1'b1) <= last_strobe) begin
      check(convert_fails == fails_before, "conversion failed with an eye in range");
      check_set(1'b1, 1'b0, {case_name, " half"});
      user_reads(USER_BURSTS, {case_name, " half"});
    end else
      check(convert_fails == fails_before + 1,
            $sformatf("no half-bin eye in range and %0d conversion failures counted",
                      convert_fails - fails_before));

    passes_before = passes;
    pulse_warm_reset();
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, {case_name, " half-bin retrain"});
    wait_idle(PASS_LIMIT_WORDS, {case_name, " half-bin retrain"});
    check_set(1'b1, 1'b1, {case_name, " half retrained"});
    user_reads(USER_BURSTS, {case_name, " half retrained"});
  endtask

  // Temperature crossing a band edge with traffic holding the pass, then a bin request
  task automatic case_crossing_request();
    int searches_before;
    int passes_before;
    start_near_edge();
    txn_in_flight = 4'd15;
    ramp_rate = FASTEST_C_PER_MS;
    while (temperature_reading < TEMP_EDGE + HYSTERESIS) @(negedge clk);
    ramp_rate = 0.0;
    searches_before = searches;
    passes_before = passes;
    request_bin(1'b1, ACK_LIMIT_WORDS, case_name);
    check(passes > passes_before || searches == searches_before,
          $sformatf("%0d searches on the switch after the crossing", searches - searches_before));
    check_set(1'b1, 1'b0, {case_name, " half"});
    user_reads(USER_BURSTS, {case_name, " half"});
    txn_in_flight = 4'd0;
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, case_name);
    wait_idle(PASS_LIMIT_WORDS, {case_name, " pass"});
    check_tags(1'b1, temperature_reading, supply_reading, {case_name, " after the pass"});
    user_reads(USER_BURSTS, {case_name, " after the pass"});
  endtask

  // Boot just inside the 20 to 50 C band, so the fastest ramp crosses its edge soon
  task automatic start_near_edge();
    celsius = real'(TEMP_EDGE - 2);
    temperature_reading = TEMP_EDGE - 2;
    boot(1'b0, case_name);
    check_converged(case_name);
  endtask

  // A temperature crossing starts a pass on an idle bus while the ramp goes on, and a bin
  // request late in the pass is acknowledged at once, aborts it and reruns it in the new bin.
  // The loaded set must stay valid until the rerun commits.
  int passes_at_abort = 0;

  task automatic request_in_pass(input bit half);
    int passes_before = passes;
    int aborts_before = aborts;
    int pass_words = longest_pass > 0 ? longest_pass : words;
    ramp_rate = FASTEST_C_PER_MS;
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, case_name);
    // Late in the pass is inside its last step, the eye, and the request follows the end of a
    // training read, so the switch does not wait for a read that is under way.
    for (int waited = 0; waited < PASS_LIMIT_WORDS && dut.pass_active
         && dut.sequencer.state.name().substr(0, 5) != "S_EYE_"; waited++) @(negedge clk);
    wait_words(pass_words / 8);
    for (int waited = 0; waited < READ_LIMIT_WORDS && dut.pass_active && !dut.read_done; waited++) @(negedge clk);
    check(dut.pass_active, "the pass ended before the bin request");
    passes_at_abort = passes;
    request_bin(half, ACK_LIMIT_WORDS, {case_name, " in the pass"});
    wait_words(2);
    check(aborts == aborts_before + 1, $sformatf("%0d aborts", aborts - aborts_before));
    check(dut.pass_rerun, "no rerun after the abort");
  endtask

  task automatic watch_rerun(input string what);
    int invalid_words = 0;
    int waited = 0;
    while (dut.pass_rerun && waited < PASS_LIMIT_WORDS) begin
      @(negedge clk);
      waited++;
      invalid_words += int'(!dut.set_valid);
    end
    check(invalid_words == 0,
          $sformatf("%s: loaded set invalid for %0d words of the rerun", what, invalid_words));
  endtask

  task automatic case_request_in_pass();
    start_near_edge();
    request_in_pass(1'b1);
    watch_rerun(case_name);
    ramp_rate = 0.0;
    wait_idle(PASS_LIMIT_WORDS, {case_name, " rerun"});
    check_set(1'b1, 1'b1, {case_name, " half"});
    user_reads(USER_BURSTS, {case_name, " half"});
  endtask

  // A second request inside the rerun waits for its commit, at most one longest pass
  task automatic case_request_in_rerun();
    int request_word;
    int aborts_before;
    int acks_before;
    int early_acks = 0;
    int waited = 0;
    start_near_edge();
    request_in_pass(1'b1);
    aborts_before = aborts;
    acks_before = acks;
    if (passes == passes_at_abort) wait_pass_start(passes_at_abort, PASS_LIMIT_WORDS,
                                                   {case_name, " rerun"});
    wait_words(RERUN_WORDS);
    check(dut.pass_rerun, "the rerun ended before the second request");
    request_word = words;
    bin_req = 1'b0;
    while (!(acks > acks_before && bin === 1'b0) && waited < PASS_LIMIT_WORDS) begin
      @(negedge clk);
      waited++;
      if (acks > acks_before && dut.pass_rerun && !dut.pass_commit) early_acks++;
    end
    ramp_rate = 0.0;
    check(acks > acks_before && bin === 1'b0, "request in the rerun never acknowledged");
    check(early_acks == 0, "request in the rerun acknowledged before the commit");
    check(last_commit_word > request_word && last_ack_word >= last_commit_word,
          "request in the rerun acknowledged with no commit before it");
    check(last_ack_word - request_word <= longest_pass + ACK_LIMIT_WORDS,
          $sformatf("acknowledged %0d words after the request, longest pass %0d", last_ack_word
                    - request_word, longest_pass));
    check(aborts == aborts_before, "the request in the rerun aborted it");
    wait_idle(PASS_LIMIT_WORDS, case_name);
    check_set(1'b0, 1'b0, {case_name, " full"});
    user_reads(USER_BURSTS, {case_name, " full"});
  endtask

  // Supply reading dithering either side of the 1230 mV edge for a millisecond
  task automatic case_dither(input int lsb);
    int passes_before;
    int dither_words;
    int invalid_words = 0;
    boot(1'b0, case_name);
    check_converged(case_name);
    supply_mv = 1230.0;
    passes_before = passes;
    dither_words = int'(DITHER_SPAN_PS / word_ps(1'b0));
    for (int n = 0; n < dither_words; n++) begin
      int phase = int'($floor(real'(n) * word_ps(1'b0) / DITHER_PERIOD_PS));
      @(negedge clk);
      supply_reading = phase % 2 == 0 ? 1230 - lsb : 1230 + lsb;
      invalid_words += int'(!dut.set_valid);
    end
    check(invalid_words == 0, $sformatf("tags unmatched for %0d words of the dither", invalid_words));
    check(passes - passes_before <= 1,
          $sformatf("%0d passes in 1 ms of a %0d LSB dither", passes - passes_before, lsb));
    supply_reading = 1229;
    wait_idle(PASS_LIMIT_WORDS, case_name);
    user_reads(USER_BURSTS, case_name);
  endtask

  // Traffic defers a pass until the bus idles, or until the deferral bound forces it
  task automatic case_deferral();
    int passes_before;
    int forced_before;
    int deferrals_before;
    boot(1'b0, case_name);
    check_converged(case_name);

    passes_before = passes;
    forced_before = forced;
    txn_in_flight = 4'd3;
    pulse_warm_reset();
    wait_words(8);
    txn_in_flight = 4'd0;
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, {case_name, " short traffic"});
    check(forced == forced_before && busy_starts == 0, "pass started with the bus busy");
    wait_idle(PASS_LIMIT_WORDS, case_name);

    passes_before = passes;
    forced_before = forced;
    deferrals_before = deferrals;
    txn_in_flight = 4'd15;
    pulse_warm_reset();
    wait_pass_start(passes_before, PASS_LIMIT_WORDS, {case_name, " held traffic"});
    check(forced == forced_before + 1, "pass under held traffic not forced");
    check(deferrals - deferrals_before == dut.scheduler.DEFERRALS,
          $sformatf("%0d deferrals before the forced pass, bound %0d", deferrals - deferrals_before,
                    dut.scheduler.DEFERRALS));
    check(busy_starts == 0, "pass started with the bus busy before the bound");
    wait_idle(PASS_LIMIT_WORDS, case_name);
    txn_in_flight = 4'd0;
    user_reads(USER_BURSTS, case_name);
  endtask

  // Strobe insertions for the eye-position cases, from the bench's own eye
  task automatic plan();
    read_eye eye = new(tables, 1'b0, celsius);
    real ui = ui_ps(1'b0);
    real lead;
    eye.measure();
    case (case_name)
      "r2_k0_switch": lead = 0.3 * ui;
      "r2_k1_switch": lead = -0.2 * ui;
      "l14_code0_at_centre": lead = 0.0;
      "l14_code0_early": lead = 0.1 * ui;
      default: begin
        $display("case %s: FAIL nothing to plan", case_name);
        $finish;
      end
    endcase
    $display("plan = +dqs_insertion_ps=%0.1f",
             eye.centre_ps - lead - tables.at("dqs_pad_ps", 0, celsius));
  endtask

  initial begin
    string tables_path;
    real number;
    dram_bits = prbs7_period();
    tables = new;
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    if (!$value$plusargs("tables=%s", tables_path) || !tables.read(tables_path)) begin
      $display("case %s: FAIL tables not read (%s)", case_name, tables.error);
      $finish;
    end
    if ($value$plusargs("extra_offset_mv=%f", number)) extra_offset_mv = number;
    if (!$value$plusargs("offset_bit=%d", offset_bit) || extra_offset_mv == 0.0) offset_bit = -1;
    if ($value$plusargs("flight_ps=%f", number)) flight_ps = number;
    if ($value$plusargs("dqs_range_ps=%f", number)) tables.range_ps = number;
    if ($value$plusargs("dqs_insertion_ps=%f", number)) tables.insertion_ps = number;
    if ($test$plusargs("plan")) begin
      plan();
      $finish;
    end

    case (case_name)
      "boot_full": case_boot(1'b0);
      "boot_half": case_boot(1'b1);
      "zq_open_pin": case_zq_open_pin();
      "offset_out_of_range": case_offset_out_of_range();
      "trim_on_flip": case_trim_on_flip();
      "r6_near_zero_full", "r6_near_one_full": case_boot(1'b0);
      "r6_near_zero_half", "r6_near_one_half": case_flight_half();
      "r1_range_1050ps": case_short_range();
      "r2_k0_switch", "r2_k1_switch": case_switch_both_ways();
      "l14_code0_at_centre", "l14_code0_early": case_boot(1'b0);
      "r4_crossing_request": case_crossing_request();
      "s4_request_in_pass": case_request_in_pass();
      "l11_request_in_rerun": case_request_in_rerun();
      "l12_dither_1lsb": case_dither(1);
      "l12_dither_2lsb": case_dither(2);
      "deferral_bound": case_deferral();
      "gate_rounding": case_gate_rounding();
      "gate_example_2800": case_gate_example();
      "gate_flights_full": case_gate_flights(1'b0);
      "gate_flights_half": case_gate_flights(1'b1);
      "t13_half_rerun_switch": case_half_rerun_switch();
      "gate_flight_sweep": case_gate_sweep();
      default: check(1'b0, "unknown case");
    endcase

    check(dut.rules.rule_failures == 0, $sformatf("%0d rule failures", dut.rules.rule_failures));
    check(model.assert_failures == 0, $sformatf("%0d model assertion failures",
                                                model.assert_failures));
    if (tables.error != "") check(1'b0, tables.error);
    if (problems == 0) $display("case %s: pass", case_name);
    else if (problems == 1) $display("case %s: FAIL %s", case_name, why);
    else $display("case %s: FAIL %s (and %0d more)", case_name, why, problems - 1);
    $finish;
  end
endmodule
