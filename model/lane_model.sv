`timescale 1ps/1fs

// Behavioural model of the lane's blocks as phy_ctrl sees them, DQ_BITS data bits and one DQS.
// Every value comes from the corner's tables (read at time 0 from +tables=FILE), interpolated
// linearly in temperature, and is evaluated once per strobe edge rather than at picosecond events.
// The bench DRAM is part of the model: it answers cmd_rd with a read burst dram_rl_ps later and
// records the words of a write burst. The arm serialiser and the read gate follow their circuits
// edge by edge: the arm's edges are rebuilt on the CK grid of the bin in force, and the gate
// opens, counts falling strobe edges and closes on the arm as dqs_gate does.
module lane_model #(
  parameter int DQ_BITS = 1
) (
  // bench conditions and clocks
  input  logic                  clk,
  input  logic                  bit_clk,
  input  logic                  bin,
  input  real                   temp_c,
  input  real                   vdd_mv,

  // codes and controls
  input  logic [5:0]            pu,
  input  logic [5:0]            pd,
  input  logic [5:0]            vref,
  input  logic [6:0]            dqs_delay,
  input  logic [3:0]            dcc,
  input  logic [5*DQ_BITS-1:0]  trim_rise,
  input  logic [5*DQ_BITS-1:0]  trim_fall,
  input  logic                  zq_en,
  input  logic                  zq_phase,
  input  logic                  zq_swap,
  input  logic                  zq_clk,
  input  logic                  cal_en,
  input  logic                  ring_en,
  input  logic                  rx_en,
  input  logic [3:0]            arm_word,
  input  logic                  arm_half,
  input  logic                  ptr_rst,
  input  logic                  oe,
  input  logic                  odt_en,
  input  logic                  wen,
  input  logic                  cmd_rd,
  input  logic                  cmd_wr,
  input  logic [8*DQ_BITS-1:0]  tx_word,

  // block outputs
  output logic                  zq_cmp,
  output logic [DQ_BITS-1:0]    sr_rise,
  output logic [DQ_BITS-1:0]    sr_fall,
  output logic                  ring_out,
  output logic [32*DQ_BITS-1:0] banks,
  output logic [5:0]            pu_rb,
  output logic [5:0]            pd_rb,
  output logic [5:0]            vref_rb,
  output logic [6:0]            dqs_delay_rb,
  output logic [3:0]            dcc_rb,
  output logic [5*DQ_BITS-1:0]  trim_rise_rb,
  output logic [5*DQ_BITS-1:0]  trim_fall_rb
);

  localparam real DRAM_RL_PS = 4710.0;
  localparam int  ARM_EDGES = 64;
  localparam int  DRAM_WL_WORDS = 1;
  localparam real RZQ_OHM = 240.0;
  localparam real UI_FULL_PS = 781.25;
  localparam real SKEW_SIGMA_PS = 10.0;

  // Input-referred noise of a slicer decision: the pair's channel noise over its integration of
  // about 50 ps at gm near 3 mS, with the integrating nodes' kT/C, is about 0.4 mV rms. The
  // offset step counts decisions near its flip, so calibration decisions carry it; read
  // decisions stay as noiseless as the eye tables they come from.
  localparam real DECISION_NOISE_MV = 0.4;
  localparam int  BURST_BITS = 64;
  localparam int  STEP_MAX = 4096;
  localparam int  TRANSITIONS = 256;
  localparam int  LINES = DQ_BITS;
  localparam int  HISTORY = 16;
  localparam int  ASSERT_PRINTS = 20;
  // a bank loads this long after the fall decision that completes its word (deserialiser at ss)
  localparam real BANK_LOAD_PS = 650.0;

  // tables, one row a temperature
  real temp_row [3];
  real vddq_row [3];
  real rpu_table [3][64];
  real rpd_table [3][64];
  real vref_table [3][64];
  real trim_table [3][32];
  real zq_offset_row [3];
  real sigma_row [3];
  real pad_row [3];
  real insertion_row [3];
  real delay_table [3][128];
  real ring_table [3][128];
  real step_dt_row [3];
  real rise_table [3][STEP_MAX];
  real fall_table [3][STEP_MAX];
  real dcd_row [3];
  real buf_skew_row [3];
  real aperture_row [3];
  real max_step_row [3];
  real dcc_table [3][16];
  real dcc_rise_table [3][16];
  int  step_count;

  // options
  bit  no_mismatch;
  bit  zq_open;
  bit  flight_set;
  real flight_ps;
  real dram_rl_ps;
  real extra_offset_mv;
  int  offset_bit;
  int  seed;

  // drawn mismatch
  real offset_rise_z [DQ_BITS];
  real offset_fall_z [DQ_BITS];
  real zq_offset_z;
  real skew_ps [DQ_BITS];

  // present conditions
  bit  temp_held;
  real held_temp;
  int  row;
  real weight;
  real ui_ps;
  real cached_temp;
  real cached_vdd;
  real rise_now [STEP_MAX];
  real fall_now [STEP_MAX];
  real high_mv;
  real low_mv;

  // DQ lines at the DRAM driver
  real tr_time [LINES][TRANSITIONS];
  bit  tr_rise [LINES][TRANSITIONS];
  int  tr_count [LINES];

  // bench DRAM
  logic [6:0]  prbs_state [DQ_BITS];
  logic [63:0] sent_bits [HISTORY][DQ_BITS];
  int          sent_count;
  int          matched_burst = -1;
  logic [63:0] written_bits [HISTORY][DQ_BITS];
  int          written_count;
  int          write_word;
  int          write_wait;
  real         line_free_ps;

  // read bursts on the way to the slicers
  real burst_t0 [HISTORY];
  real burst_ui [HISTORY];
  int  burst_edge [HISTORY];
  bit  burst_open [HISTORY];
  int  burst_head;
  int  burst_tail;
  bit  gate_passing;

  // arm at the gate, as times of its edges
  real arm_edge_ps [ARM_EDGES];
  bit  arm_edge_level [ARM_EDGES];
  int  arm_edge_count;
  bit  arm_level;
  real last_clk_ps;

  // read gate: open latch, ready latch and the count of falling edges since it opened
  bit  gate_open;
  bit  gate_ready;
  int  gate_count;

  // deserialiser
  logic [7:0] word_bits [DQ_BITS];
  logic [7:0] bank_bits [4][DQ_BITS];
  int         rise_slot;
  int         write_pointer;
  bit         banks_changed;
  logic [DQ_BITS-1:0] rise_latch;
  logic [DQ_BITS-1:0] fall_latch;
  real        bank_load_ps [4];

  // ring mode
  bit  ring_running;
  real ring_phase;
  int  ring_count;

  // ZQ
  bit  zq_clk_seen;
  bit  zq_pending;
  logic zq_decision;

  // statistics
  int  assert_failures;
  int  gate_misses;
  int  gate_late;
  int  gate_overruns;
  int  bursts_read;
  int  word0_bank;
  bit  word0_seen;
  logic [6:0] last_delay;
  logic [3:0] last_dcc;

  // eye of the last report
  real eye_mv;
  real eye_left_ps;
  real eye_right_ps;
  real sample_point_ps;
  int  sample_k;
  real drift_ps;

  // random numbers, xorshift and Box-Muller
  int unsigned random_state;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  // decision noise draws from its own generator, so the other draws keep their order
  int unsigned noise_state;

  function automatic real noise_mv();
    real first, second;
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    first = (real'(noise_state) + 1.0) / 4294967297.0;
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    second = (real'(noise_state) + 1.0) / 4294967297.0;
    return DECISION_NOISE_MV * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic real normal();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic void fail(string message);
    assert_failures++;
    if (assert_failures <= ASSERT_PRINTS)
      $display("model assertion at %0.1f ps: %s", $realtime, message);
  endfunction

  // table file

  function automatic int expected_entries(string name);
    case (name)
      "rpu_ohm", "rpd_ohm", "vref_share": return 64;
      "trim_offset_mv": return 32;
      "dqs_delay_ps", "ring_period_ps": return 128;
      "step_rise_mv", "step_fall_mv": return -1;
      "temp_c", "vddq_v", "zq_offset_mv", "offset_sigma_mv", "dqs_pad_ps", "dqs_insertion_ps",
      "step_dt_ps", "rx_dcd_ps", "buf_skew_ps", "aperture_ps", "max_step_ps": return 1;
      "dcc_ps", "dcc_rise_ps": return 16;
      default: return 0;
    endcase
  endfunction

  // whitespace-separated words of a line
  function automatic void split(string line, ref string words[$]);
    string word;
    words.delete();
    word = "";
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] == " " || line[index] == "\t" || line[index] == "\n" || line[index] == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[index])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic bit is_number(string word, bit whole);
    bit digit;
    digit = 0;
    for (int index = 0; index < word.len(); index++)
      if (word[index] >= "0" && word[index] <= "9") digit = 1;
      else if (whole || !(word[index] == "+" || word[index] == "-" || word[index] == "." || word[index] == "e"
                          || word[index] == "E")) return 0;
    return digit;
  endfunction

  task automatic read_tables(string path);
    int fd, t, index, line_number, rise_count[3], fall_count[3];
    string line, name;
    string words[$];
    real value;
    int seen[string];
    string names[$];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane_model: cannot open table file %s", path);
    line_number = 0;
    rise_count = '{0, 0, 0};
    fall_count = '{0, 0, 0};
    while ($fgets(line, fd)) begin
      line_number++;
      split(line, words);
      if (words.size() == 0 || words[0].substr(0, 0) == "#") continue;
      if (words.size() != 4 || !is_number(words[1], 1) || !is_number(words[2], 1) || !is_number(words[3], 0))
        $fatal(1, "lane_model: %s:%0d: not a table line: %s", path, line_number, line);
      name = words[0];
      t = words[1].atoi();
      index = words[2].atoi();
      value = words[3].atoreal();
      if (expected_entries(name) == 0) $fatal(1, "lane_model: %s:%0d: unknown table %s", path, line_number, name);
      if (t < 0 || t > 2 || index < 0 || (expected_entries(name) > 0 && index >= expected_entries(name))
          || index >= STEP_MAX)
        $fatal(1, "lane_model: %s:%0d: entry out of range: %s", path, line_number, line);
      if (seen.exists($sformatf("%s %0d %0d", name, t, index)))
        $fatal(1, "lane_model: %s:%0d: entry given twice: %s", path, line_number, line);
      seen[$sformatf("%s %0d %0d", name, t, index)] = 1;
      case (name)
        "temp_c": temp_row[t] = value;
        "vddq_v": vddq_row[t] = value;
        "rpu_ohm": rpu_table[t][index] = value;
        "rpd_ohm": rpd_table[t][index] = value;
        "vref_share": vref_table[t][index] = value;
        "trim_offset_mv": trim_table[t][index] = value;
        "zq_offset_mv": zq_offset_row[t] = value;
        "offset_sigma_mv": sigma_row[t] = value;
        "dqs_pad_ps": pad_row[t] = value;
        "dqs_insertion_ps": insertion_row[t] = value;
        "dqs_delay_ps": delay_table[t][index] = value;
        "ring_period_ps": ring_table[t][index] = value;
        "step_dt_ps": step_dt_row[t] = value;
        "step_rise_mv": begin rise_table[t][index] = value; rise_count[t]++; end
        "step_fall_mv": begin fall_table[t][index] = value; fall_count[t]++; end
        "rx_dcd_ps": dcd_row[t] = value;
        "buf_skew_ps": buf_skew_row[t] = value;
        "aperture_ps": aperture_row[t] = value;
        "max_step_ps": max_step_row[t] = value;
        "dcc_ps": dcc_table[t][index] = value;
        "dcc_rise_ps": dcc_rise_table[t][index] = value;
        default: ;
      endcase
    end
    $fclose(fd);

    // every entry of every table, steps of one length without gaps
    names = '{"temp_c", "vddq_v", "rpu_ohm", "rpd_ohm", "vref_share", "trim_offset_mv", "zq_offset_mv",
              "offset_sigma_mv", "dqs_pad_ps", "dqs_insertion_ps", "dqs_delay_ps", "ring_period_ps",
              "step_dt_ps", "rx_dcd_ps", "buf_skew_ps", "aperture_ps", "max_step_ps", "dcc_ps",
              "dcc_rise_ps"};
    foreach (names[n])
      for (int row_index = 0; row_index < 3; row_index++)
        for (int entry = 0; entry < expected_entries(names[n]); entry++)
          if (!seen.exists($sformatf("%s %0d %0d", names[n], row_index, entry)))
            $fatal(1, "lane_model: %s: %s t %0d i %0d is missing", path, names[n], row_index, entry);
    step_count = rise_count[0];
    for (int row_index = 0; row_index < 3; row_index++) begin
      if (rise_count[row_index] != step_count || fall_count[row_index] != step_count || step_count < 2)
        $fatal(1, "lane_model: %s: step responses differ in length or are missing", path);
      for (int entry = 0; entry < step_count; entry++)
        if (!seen.exists($sformatf("step_rise_mv %0d %0d", row_index, entry))
            || !seen.exists($sformatf("step_fall_mv %0d %0d", row_index, entry)))
          $fatal(1, "lane_model: %s: step response row %0d has a gap at %0d", path, row_index, entry);
      if (step_dt_row[row_index] <= 0.0 || vddq_row[row_index] <= 0.0)
        $fatal(1, "lane_model: %s: step_dt_ps and vddq_v must be positive", path);
    end
    if (!(temp_row[0] < temp_row[1] && temp_row[1] < temp_row[2]))
      $fatal(1, "lane_model: %s: temperature rows are not ascending", path);
  endtask

  // plusarg overrides of the strobe path
  task automatic apply_overrides();
    real range_ps, insertion_ps, scale, added;
    if ($value$plusargs("dqs_range_ps=%f", range_ps))
      for (int t = 0; t < 3; t++) begin
        scale = range_ps / (delay_table[t][127] - delay_table[t][0]);
        for (int code = 0; code < 128; code++) begin
          added = (delay_table[t][code] - delay_table[t][0]) * (scale - 1.0);
          delay_table[t][code] += added;
          ring_table[t][code] += 2.0 * added;
        end
      end
    if ($value$plusargs("dqs_insertion_ps=%f", insertion_ps))
      for (int t = 0; t < 3; t++) begin
        added = insertion_ps - insertion_row[t];
        insertion_row[t] = insertion_ps;
        for (int code = 0; code < 128; code++) ring_table[t][code] += 2.0 * added;
      end
  endtask

  // temperature interpolation

  function automatic real at_temp(real cold, real middle, real hot);
    return row == 0 ? cold + (middle - cold) * weight : middle + (hot - middle) * weight;
  endfunction

  function automatic void set_conditions();
    real temp;
    temp = temp_held ? held_temp : temp_c;
    if (temp <= temp_row[1]) begin
      row = 0;
      weight = (temp - temp_row[0]) / (temp_row[1] - temp_row[0]);
    end else begin
      row = 1;
      weight = (temp - temp_row[1]) / (temp_row[2] - temp_row[1]);
    end
    if (weight < 0.0) weight = 0.0;
    if (weight > 1.0) weight = 1.0;
    ui_ps = bin ? 2.0 * UI_FULL_PS : UI_FULL_PS;

    // The step responses are rebuilt only when the conditions have moved, because a ramp changes
    // them slowly against the bit rate.
    if (temp - cached_temp > 0.05 || cached_temp - temp > 0.05
        || vdd_mv - cached_vdd > 0.5 || cached_vdd - vdd_mv > 0.5) begin
      real supply_scale;
      cached_temp = temp;
      cached_vdd = vdd_mv;
      supply_scale = vdd_mv / (1000.0 * vddq_row[1]);
      for (int k = 0; k < step_count; k++) begin
        rise_now[k] = supply_scale * at_temp(rise_table[0][k], rise_table[1][k], rise_table[2][k]);
        fall_now[k] = supply_scale * at_temp(fall_table[0][k], fall_table[1][k], fall_table[2][k]);
      end
      high_mv = rise_now[step_count - 1];
      low_mv = fall_now[step_count - 1];
    end
  endfunction

  function automatic real step_dt();
    return at_temp(step_dt_row[0], step_dt_row[1], step_dt_row[2]);
  endfunction

  function automatic real pad_ps();
    return at_temp(pad_row[0], pad_row[1], pad_row[2]);
  endfunction

  function automatic real strobe_ps(int code);
    return at_temp(insertion_row[0], insertion_row[1], insertion_row[2])
         + at_temp(delay_table[0][code], delay_table[1][code], delay_table[2][code]);
  endfunction

  // The DCC moves clk_r as well as clk_f, by loading the split ahead of one driver or the other.
  function automatic real rise_shift_ps();
    return at_temp(dcc_rise_table[0][dcc], dcc_rise_table[1][dcc], dcc_rise_table[2][dcc]);
  endfunction

  // clk_f less clk_r less one UI at the DCC code driven
  function automatic real fall_lag_ps();
    return at_temp(dcd_row[0], dcd_row[1], dcd_row[2])
         + at_temp(dcc_table[0][dcc], dcc_table[1][dcc], dcc_table[2][dcc]);
  endfunction

  function automatic real vref_mv(int code);
    return vdd_mv * at_temp(vref_table[0][code], vref_table[1][code], vref_table[2][code]);
  endfunction

  function automatic real trim_mv(int code);
    return at_temp(trim_table[0][code], trim_table[1][code], trim_table[2][code]);
  endfunction

  function automatic real sigma_mv();
    return no_mismatch ? 0.0 : at_temp(sigma_row[0], sigma_row[1], sigma_row[2]);
  endfunction

  // decision threshold over Vref of one slicer, input-referred
  function automatic real offset_mv(int bit_index, bit fall);
    real own;
    own = sigma_mv() * (fall ? offset_fall_z[bit_index] : offset_rise_z[bit_index]);
    if (bit_index == offset_bit) own += extra_offset_mv;
    return trim_mv(fall ? int'(trim_fall[5*bit_index +: 5]) : int'(trim_rise[5*bit_index +: 5])) + own;
  endfunction

  // read channel

  function automatic void push_transition(int line, real when, bit rise);
    tr_time[line][tr_count[line] % TRANSITIONS] = when;
    tr_rise[line][tr_count[line] % TRANSITIONS] = rise;
    tr_count[line]++;
  endfunction

  function automatic bit line_level(int line);
    return tr_count[line] == 0 ? 1'b1 : tr_rise[line][(tr_count[line] - 1) % TRANSITIONS];
  endfunction

  // Voltage at the slicer gates (mV) at time `when`: the settled level of the last edge plus what
  // every edge inside the step window still owes its final level.
  function automatic real line_mv(int line, real when);
    real dt, window, level, age, position, fraction, total;
    int first, index, sample;
    bit found;
    dt = step_dt();
    window = dt * (step_count - 1);
    total = 0.0;
    found = 0;
    level = high_mv;
    first = tr_count[line] > TRANSITIONS ? tr_count[line] - TRANSITIONS : 0;
    for (int entry = tr_count[line] - 1; entry >= first; entry--) begin
      index = entry % TRANSITIONS;
      age = when - tr_time[line][index];
      if (age < 0.0) continue;
      if (!found) begin
        found = 1;
        level = tr_rise[line][index] ? high_mv : low_mv;
      end
      if (age >= window) break;
      position = age / dt;
      sample = int'($floor(position));
      fraction = position - sample;
      if (tr_rise[line][index])
        total += rise_now[sample] + (rise_now[sample + 1] - rise_now[sample]) * fraction - high_mv;
      else
        total += fall_now[sample] + (fall_now[sample + 1] - fall_now[sample]) * fraction - low_mv;
    end
    return level + total;
  endfunction

  function automatic logic next_prbs(int bit_index);
    logic feedback;
    feedback = prbs_state[bit_index][6] ^ prbs_state[bit_index][5];
    prbs_state[bit_index] = {prbs_state[bit_index][5:0], feedback};
    return feedback;
  endfunction

  // bench DRAM

  task automatic start_read(real command_ps);
    real preamble_ps, t0;
    int slot;
    bit level;
    preamble_ps = flight_set ? command_ps + flight_ps - pad_ps() : command_ps + dram_rl_ps;
    t0 = preamble_ps + 2.0 * ui_ps;
    if (preamble_ps < line_free_ps) fail("read burst overlaps the one before it at the DRAM");
    line_free_ps = t0 + (BURST_BITS + 1) * ui_ps;

    slot = sent_count % HISTORY;
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++) begin
      level = line_level(bit_index);
      for (int n = 0; n < BURST_BITS; n++) begin
        sent_bits[slot][bit_index][n] = next_prbs(bit_index);
        if (sent_bits[slot][bit_index][n] != level) begin
          level = sent_bits[slot][bit_index][n];
          push_transition(bit_index, t0 + n * ui_ps, level);
        end
      end
      if (!level) push_transition(bit_index, t0 + BURST_BITS * ui_ps, 1'b1);
    end
    sent_count++;

    if (burst_head - burst_tail >= HISTORY) fail("more read bursts in flight than the model holds");
    burst_t0[burst_head % HISTORY] = t0;
    burst_ui[burst_head % HISTORY] = ui_ps;
    burst_edge[burst_head % HISTORY] = -1;
    burst_open[burst_head % HISTORY] = 0;
    burst_head++;
  endtask

  // slicers and deserialiser

  function automatic logic slice(int bit_index, bit fall, real when);
    real input_mv;
    input_mv = cal_en ? vref_mv(vref) + noise_mv() : line_mv(bit_index, when);
    return input_mv > vref_mv(vref) + offset_mv(bit_index, fall);
  endfunction

  function automatic void load_bank(real when);
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
      bank_bits[write_pointer][bit_index] = word_bits[bit_index];
    bank_load_ps[write_pointer] = when + BANK_LOAD_PS;
    banks_changed = 1;
    write_pointer = (write_pointer + 1) % 4;
  endfunction

  // one strobe edge at every slicer of its kind, each clocked at its own time
  function automatic void strobe_edge(bit fall, real clock_ps [DQ_BITS]);
    int slot;
    slot = fall ? (rise_slot + 3) % 4 : rise_slot;
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++) begin
      logic decision;
      decision = slice(bit_index, fall, clock_ps[bit_index]);
      if (fall) fall_latch[bit_index] = decision;
      else rise_latch[bit_index] = decision;
      word_bits[bit_index][2 * slot + (fall ? 1 : 0)] = decision;
    end
    if (ptr_rst) begin
      rise_slot = 0;
      write_pointer = 0;
    end else if (!fall) begin
      rise_slot = (rise_slot + 1) % 4;
    end else if (slot == 3) begin
      load_bank(clock_ps[0]);
    end
  endfunction

  // Strobe edge n of a burst at the pad: -1 the preamble's fall, 0 to 63 the data edges, 64 the
  // postamble's rise
  function automatic real edge_pad_ps(int burst, int n);
    return burst_t0[burst] + (n < 0 ? -2.0 : real'(n)) * burst_ui[burst] + pad_ps();
  endfunction

  function automatic void read_edge(int burst, int n);
    real clock_ps [DQ_BITS];
    real edge_ps;
    bit fall;
    fall = n % 2 != 0;
    edge_ps = edge_pad_ps(burst, n) + strobe_ps(dqs_delay);
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
      clock_ps[bit_index] = edge_ps + skew_ps[bit_index] + rise_shift_ps() + (fall ? fall_lag_ps() : 0.0);
    if (oe) fail("read burst at the pad while our driver is on");
    if (!odt_en) fail("read burst at the pad without termination");
    strobe_edge(fall, clock_ps);
    if (n == 0 && !word0_seen) begin
      word0_seen = 1;
      word0_bank = write_pointer;
    end
  endfunction

  // arm at the gate just before `when`
  function automatic bit arm_at(real when);
    int first;
    first = arm_edge_count > ARM_EDGES ? arm_edge_count - ARM_EDGES : 0;
    for (int entry = arm_edge_count - 1; entry >= first; entry--)
      if (arm_edge_ps[entry % ARM_EDGES] < when) return arm_edge_level[entry % ARM_EDGES];
    return arm_edge_count > first ? !arm_edge_level[first % ARM_EDGES] : 1'b0;
  endfunction

  // One strobe edge at the gate. While DQS is high and the gate closed, ready is set. A fall
  // with arm high opens a ready gate without passing, and so does arm rising while DQS is low,
  // which shows here as arm high at the next rise. Each fourth fall after opening samples arm and
  // closes the gate after that fall if arm is low. Returns whether the edge passes.
  function automatic bit gate_edge(bit fall, real when);
    bit armed;
    armed = arm_at(when);
    if (!fall) begin
      if (!gate_open && gate_ready && armed) begin
        gate_open = 1;
        gate_ready = 0;
        gate_count = 0;
      end
      if (!gate_open) gate_ready = 1;
      return gate_open;
    end
    if (gate_open) begin
      gate_count = (gate_count + 1) % 4;
      if (gate_count == 0 && !armed) gate_open = 0;
      return 1;
    end
    if (gate_ready && armed) begin
      gate_open = 1;
      gate_ready = 0;
      gate_count = 0;
    end
    return 0;
  endfunction

  // per bit clock: read bursts, ring mode

  task automatic bit_step();
    real now, preamble_pad;
    int burst;
    if (burst_tail == burst_head && !ring_en && !ring_running) begin
      if (ptr_rst) begin
        rise_slot = 0;
        write_pointer = 0;
      end
      return;
    end
    now = $realtime;
    set_conditions();

    // ring mode clears the gate
    if (ring_en) begin
      gate_open = 0;
      gate_ready = 0;
    end

    // Read bursts whose strobe edges have reached the slicers. A burst counts as read when the
    // gate opened in its preamble; one opened on a later fall counts late, and a gate still open
    // at the postamble passes its rise.
    gate_passing = 0;
    while (burst_tail < burst_head) begin
      int n;
      bit passed;
      burst = burst_tail % HISTORY;
      n = burst_edge[burst];
      if (edge_pad_ps(burst, n) + strobe_ps(dqs_delay) > now) begin
        gate_passing = gate_open && n >= 0;
        break;
      end
      passed = 0;
      if (rx_en && !ring_en) begin
        // DQS idles high ahead of every preamble
        if (n < 0 && !gate_open) gate_ready = 1;
        passed = gate_edge(n < 0 || (n < BURST_BITS && n % 2 == 1), edge_pad_ps(burst, n));
      end
      if (n == 0) begin
        burst_open[burst] = passed;
        if (passed) bursts_read++;
        else gate_misses++;
      end
      if (passed && n > 0 && !burst_open[burst]) begin
        gate_late++;
        burst_open[burst] = 1;
      end
      if (passed && n == BURST_BITS) gate_overruns++;
      if (passed) read_edge(burst, n);
      burst_edge[burst]++;
      if (burst_edge[burst] > BURST_BITS) burst_tail++;
    end

    // ring mode, whole loop periods on a phase accumulator
    // The ring clocks the slicers and the deserialiser as a strobe would, so the pointers move on
    // and only ptr_rst brings them back.
    if (ring_en) begin
      real clock_ps [DQ_BITS];
      if (!ring_running) begin
        ring_running = 1;
        ring_phase = 0.0;
      end
      // the loop closes through clk_r, so the DCC's load on it counts on both edges
      ring_phase += ui_ps / (at_temp(ring_table[0][dqs_delay], ring_table[1][dqs_delay], ring_table[2][dqs_delay])
                             + 2.0 * rise_shift_ps());
      foreach (clock_ps[bit_index]) clock_ps[bit_index] = now;
      while (ring_phase >= 1.0) begin
        ring_phase -= 1.0;
        strobe_edge(1'b0, clock_ps);
        strobe_edge(1'b1, clock_ps);
        ring_count = (ring_count + 1) % 16;
      end
      ring_out <= ring_count >= 8;
    end else begin
      ring_running = 0;
    end

    if (ptr_rst) begin
      rise_slot = 0;
      write_pointer = 0;
    end

    sr_rise <= rise_latch;
    sr_fall <= fall_latch;
    if (banks_changed) begin
      for (int bank = 0; bank < 4; bank++)
        for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
          banks[32 * bit_index + 8 * bank +: 8] <= bank_bits[bank][bit_index];
      banks_changed = 0;
    end
  endtask

  // A bench may stop bit_clk while this is false, because no strobe edge or ring period is due.
  function automatic bit needs_bit_clock();
    return burst_tail != burst_head || ring_en || ring_running || banks_changed;
  endfunction

  // ZQ node against VDDQ/2, with the comparator offset flipping with swap
  function automatic logic zq_compare();
    real node, pull_up, pull_down, offset;
    pull_up = at_temp(rpu_table[0][pu], rpu_table[1][pu], rpu_table[2][pu]);
    pull_down = at_temp(rpd_table[0][pd], rpd_table[1][pd], rpd_table[2][pd]);
    if (zq_phase) node = vdd_mv * pull_down / (pull_down + pull_up);
    else if (zq_open) node = vdd_mv;
    else node = vdd_mv * RZQ_OHM / (RZQ_OHM + pull_up);
    offset = at_temp(zq_offset_row[0], zq_offset_row[1], zq_offset_row[2]) + sigma_mv() * zq_offset_z;
    if (zq_swap) offset = -offset;
    return node > vdd_mv / 2.0 + offset;
  endfunction

  // time zero
  initial begin
    string path;
    int dram_rl_whole;
    zq_cmp = 0;
    sr_rise = '0;
    rise_latch = '0;
    fall_latch = '0;
    sr_fall = '0;
    ring_out = 0;
    banks = '0;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "lane_model: no +tables=FILE");
    read_tables(path);
    apply_overrides();
    no_mismatch = $test$plusargs("no_mismatch");
    zq_open = $test$plusargs("zq_open");
    flight_set = $value$plusargs("flight_ps=%f", flight_ps);
    if (!$value$plusargs("extra_offset_mv=%f", extra_offset_mv)) extra_offset_mv = 0.0;
    if (!$value$plusargs("offset_bit=%d", offset_bit)) offset_bit = 0;
    if (extra_offset_mv == 0.0) offset_bit = -1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    random_state = 32'h9e3779b9 ^ (seed * 32'h85ebca6b);
    if (random_state == 0) random_state = 1;
    noise_state = 32'h7f4a7c15 ^ (seed * 32'h2545f491);
    if (noise_state == 0) noise_state = 1;
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++) begin
      offset_rise_z[bit_index] = normal();
      offset_fall_z[bit_index] = normal();
      skew_ps[bit_index] = no_mismatch ? 0.0 : SKEW_SIGMA_PS * normal();
    end
    zq_offset_z = normal();

    // DQ i starts its PRBS7 stream 16 i bits after the all-ones seed
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++) begin
      prbs_state[bit_index] = 7'h7f;
      for (int n = 0; n < 16 * bit_index; n++) void'(next_prbs(bit_index));
    end

    cached_temp = 1e9;
    cached_vdd = 1e9;
    set_conditions();
    if (!$value$plusargs("dram_rl_ps=%d", dram_rl_whole)) dram_rl_whole = int'(DRAM_RL_PS);
    dram_rl_ps = real'(dram_rl_whole);
    arm_edge_count = 0;
    arm_level = 0;
    last_clk_ps = 0.0;
    gate_open = 0;
    gate_ready = 1;
    gate_count = 0;
    line_free_ps = 0.0;
    last_delay = dqs_delay;
    last_dcc = dcc;
  end

  // block read-back
  assign pu_rb = pu;
  assign pd_rb = pd;
  assign vref_rb = vref;
  assign dqs_delay_rb = dqs_delay;
  assign dcc_rb = dcc;
  assign trim_rise_rb = trim_rise;
  assign trim_fall_rb = trim_fall;

  always @(posedge bit_clk) bit_step();

  // Arm serialiser: the word presented after the last edge rises or falls at slot i of the CK
  // grid, ARM_SER_CK cycles of the bin in force after that edge, half a CK later with arm_half.
  // The word is taken at the falling clock edge, because with ARM_SER_CK below 4 its first slot
  // comes before the next rising edge. The word clock runs at half duty.
  function automatic void arm_words();
    real ck_ps, slot_ps;
    // a quarter of the word in force, from the clock's high phase
    ck_ps = ($realtime - last_clk_ps) / 2.0;
    for (int i = 0; i < 4; i++)
      if ((arm_word[i] === 1'b1) != arm_level) begin
        arm_level = arm_word[i] === 1'b1;
        slot_ps = last_clk_ps + (phy_pkg::ARM_SER_CK + i + (arm_half ? 0.5 : 0.0)) * ck_ps;
        if (slot_ps <= $realtime) fail("arm word taken after its first slot");
        if (arm_edge_count > 0 && slot_ps <= arm_edge_ps[(arm_edge_count - 1) % ARM_EDGES])
          fail("arm edges out of order");
        arm_edge_ps[arm_edge_count % ARM_EDGES] = slot_ps;
        arm_edge_level[arm_edge_count % ARM_EDGES] = arm_level;
        arm_edge_count++;
      end
  endfunction

  always @(posedge clk) last_clk_ps = $realtime;

  always @(negedge clk) arm_words();

  // word-clock side: commands, ZQ, rules on the controls
  always @(posedge clk) begin
    set_conditions();
    if (ptr_rst) begin
      rise_slot = 0;
      write_pointer = 0;
    end

    if (cmd_rd) begin
      start_read($realtime);
      word0_seen = 0;
    end

    // writes: the serialiser takes a word on each of the eight edges from the write latency on
    if (write_word > 0) begin
      if (write_wait > 0) write_wait--;
      if (write_wait == 0) begin
        if (!wen || !oe) fail("write word without wen and oe");
        for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
          written_bits[written_count % HISTORY][bit_index][8 * (8 - write_word) +: 8] = tx_word[8 * bit_index +: 8];
        write_word--;
        if (write_word == 0) written_count++;
      end
    end
    if (cmd_wr) begin
      if (write_word > 0) fail("write command during a write burst");
      write_word = 8;
      write_wait = DRAM_WL_WORDS;
    end

    // The decision settles a word clock after zq_clk rises, so it shows from the second edge.
    if (zq_pending) begin
      zq_cmp <= zq_decision;
      zq_pending = 0;
    end
    if (zq_clk && !zq_clk_seen && zq_en) begin
      zq_decision = zq_compare();
      zq_pending = 1;
    end
    zq_clk_seen = zq_clk;
    if (!zq_en) zq_cmp <= 0;

    if (oe && odt_en) fail("driver and termination on together");
    if (dqs_delay != last_delay && ring_en) fail("delay code changed while the ring runs");
    if (dqs_delay != last_delay && gate_passing) fail("delay code changed while a read strobe passes");
    last_delay = dqs_delay;
    if (dcc != last_dcc && gate_passing) fail("DCC code changed while a read strobe passes");
    last_dcc = dcc;
  end

  // user reads

  // Compare one read of eight words with the bursts sent since the last match and take the
  // nearest, so reads of the logic's own training in between are passed over. A stale or
  // corrupted read counts its distance to the nearest newer burst.
  task automatic check_read(input logic [8*DQ_BITS-1:0] words [8], output int errors);
    int best, pick, distance;
    best = 8 * 8 * DQ_BITS;
    pick = -1;
    for (int candidate = matched_burst + 1; candidate < sent_count; candidate++) begin
      if (sent_count - candidate > HISTORY) continue;
      distance = 0;
      for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
        for (int word = 0; word < 8; word++)
          for (int j = 0; j < 8; j++)
            distance += words[word][8 * bit_index + j] != sent_bits[candidate % HISTORY][bit_index][8 * word + j];
      if (distance < best) begin
        best = distance;
        pick = candidate;
      end
    end
    if (pick >= 0) matched_burst = pick;
    errors = best;
  endtask

  // model eye

  // PRBS7 eye of one DQ and slicer at the present conditions and codes: height (mV, at the best
  // phase), and the edges and sample point in ps after the pad crossing of the strobe edge that
  // clocks the bit. Two periods are laid down and the second is measured.
  task automatic eye(input int bit_index, input bit fall, output real height, output real left,
                     output real right, output real sample, output int k);
    logic [6:0] state;
    logic bits [254];
    logic level_after [254];
    bit open, was_open;
    real threshold, phase, ones, zeros, value, best, first_open, last_open, centre, window, dt;
    real when, age, position, fraction;
    int newest, sample_index;
    state = 7'h7f;
    for (int n = 0; n < 254; n++) begin
      bits[n] = state[6] ^ state[5];
      state = {state[5:0], bits[n]};
    end
    threshold = vref_mv(vref) + offset_mv(bit_index, fall);
    dt = step_dt();
    window = dt * (step_count - 1);
    best = -1e9;
    first_open = -1.0;
    last_open = -1.0;
    was_open = 0;

    for (phase = pad_ps() - 0.25 * ui_ps; phase < pad_ps() + 3.0 * ui_ps; phase += 2.0) begin
      ones = 1e9;
      zeros = -1e9;
      for (int n = 127; n < 254; n++) begin
        when = n * ui_ps + phase;
        newest = int'($floor(when / ui_ps));
        if (newest > 253) newest = 253;
        value = bits[newest] ? high_mv : low_mv;
        for (int m = newest; m >= 1 && when - m * ui_ps < window; m--)
          if (bits[m] != bits[m - 1]) begin
            age = when - m * ui_ps;
            position = age / dt;
            sample_index = int'($floor(position));
            fraction = position - sample_index;
            if (bits[m])
              value += rise_now[sample_index] + (rise_now[sample_index + 1] - rise_now[sample_index]) * fraction
                     - high_mv;
            else
              value += fall_now[sample_index] + (fall_now[sample_index + 1] - fall_now[sample_index]) * fraction
                     - low_mv;
          end
        if (bits[n]) ones = ones < value ? ones : value;
        else zeros = zeros > value ? zeros : value;
      end
      open = ones > threshold && zeros < threshold;
      if (open && phase == pad_ps() - 0.25 * ui_ps) fail("model eye is open where its scan starts");
      if (open && first_open < 0.0) first_open = phase;
      if (open) last_open = phase;
      if (!open && was_open) break;
      if (ones - zeros > best) best = ones - zeros;
      was_open = open;
    end
    height = best;

    sample = strobe_ps(dqs_delay) + skew_ps[bit_index] + rise_shift_ps() + (fall ? fall_lag_ps() : 0.0);
    k = 0;
    left = 0.0;
    right = 0.0;
    if (first_open < 0.0) return;
    left = first_open - pad_ps();
    right = last_open - pad_ps();
    centre = 0.5 * (left + right);
    k = int'($floor((sample - centre) / ui_ps + 0.5));
    left += k * ui_ps;
    right += k * ui_ps;
  endtask

  // Worst eye and sample over every DQ and slicer at the present conditions and codes, and the
  // drift of that sample against its eye centre across the present temperature band.
  task automatic report_eye();
    real height, left, right, sample, worst, distance, offset_now, offset_edge, band_low, band_high;
    real edges [6];
    int k, worst_bit, worst_fall;
    set_conditions();
    worst = 1e9;
    eye_mv = 1e9;
    worst_bit = 0;
    worst_fall = 0;
    for (int bit_index = 0; bit_index < DQ_BITS; bit_index++)
      for (int fall = 0; fall < 2; fall++) begin
        eye(bit_index, fall[0], height, left, right, sample, k);
        if (height < eye_mv) eye_mv = height;
        distance = sample - left < right - sample ? sample - left : right - sample;
        if (distance < worst) begin
          worst = distance;
          worst_bit = bit_index;
          worst_fall = fall;
          eye_left_ps = left;
          eye_right_ps = right;
          sample_point_ps = sample;
          sample_k = k;
        end
      end

    edges = '{-40.0, -10.0, 20.0, 50.0, 80.0, 105.0};
    band_low = edges[0];
    band_high = edges[5];
    for (int band = 0; band < 5; band++)
      if (temp_c >= edges[band] && temp_c <= edges[band + 1]) begin
        band_low = edges[band];
        band_high = edges[band + 1];
      end
    offset_now = sample_point_ps - 0.5 * (eye_left_ps + eye_right_ps);
    drift_ps = 0.0;
    temp_held = 1;
    foreach (edges[index]) begin
      if (edges[index] != band_low && edges[index] != band_high) continue;
      held_temp = edges[index];
      cached_temp = 1e9;
      set_conditions();
      eye(worst_bit, worst_fall[0], height, left, right, sample, k);
      offset_edge = sample - 0.5 * (left + right);
      if (offset_edge - offset_now > drift_ps) drift_ps = offset_edge - offset_now;
      if (offset_now - offset_edge > drift_ps) drift_ps = offset_now - offset_edge;
    end
    temp_held = 0;
    cached_temp = 1e9;
    set_conditions();
  endtask

endmodule
