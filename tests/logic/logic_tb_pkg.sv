// Table reader and expected answers of the logic bench, kept apart from the model's own
`timescale 1ps/1fs

package logic_tb_pkg;

  localparam real ZQ_OHM = 240.0;
  localparam real UI_FULL_PS = 781.25;
  localparam int PRBS_PERIOD = 127;
  localparam int DELAY_CODES = 128;

  function automatic real ui_ps(input bit half);
    return half ? 2.0 * UI_FULL_PS : UI_FULL_PS;
  endfunction

  function automatic real ck_ps(input bit half);
    return 2.0 * ui_ps(half);
  endfunction

  function automatic real word_ps(input bit half);
    return 8.0 * ui_ps(half);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Read latency in CK cycles, a flight time rounded up
  function automatic int latency_cycles(input real flight_ps, input bit half);
    int cycles = int'($floor(flight_ps / ck_ps(half)));
    if (real'(cycles) * ck_ps(half) < flight_ps) cycles++;
    return cycles;
  endfunction

  // Read-gate bracket: a flight lies in (j, j + 1] full-bin CK after the command edge, and the
  // stored flight is the bracket's centre to the nearest ps
  localparam real STEP_PS = 1562.5;

  function automatic int flight_step(input real flight_ps);
    return int'($ceil(flight_ps / STEP_PS)) - 1;
  endfunction

  function automatic int bracket_centre_ps(input int step);
    return int'($floor((real'(step) + 0.5) * STEP_PS + 0.5));
  endfunction

  // Provenance bands, each edge in the band above it
  function automatic int temperature_band(input int celsius);
    int edges [4] = '{-10, 20, 50, 80};
    int band = 0;
    foreach (edges[n]) if (celsius >= edges[n]) band = n + 1;
    return band;
  endfunction

  function automatic int supply_band(input int millivolt);
    return millivolt >= 1230 ? 2 : millivolt >= 1170 ? 1 : 0;
  endfunction

  // PRBS7, x^7 + x^6 + 1, from the all-ones seed, each bit the feedback bit
  function automatic bit [PRBS_PERIOD-1:0] prbs7_period();
    bit [6:0] state = 7'h7f;
    bit [PRBS_PERIOD-1:0] bits;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      bit next = state[6] ^ state[5];
      state = {state[5:0], next};
      bits[n] = next;
    end
    return bits;
  endfunction

  class lane_tables;
    real value [string];
    int length [string];
    real temperature [3];
    string path;
    string error;

    // Scaled strobe path, as the model's plusargs set it
    real range_ps = -1.0;
    real insertion_ps = -1.0;

    function string key(string name, int t, int i);
      return $sformatf("%s/%0d/%0d", name, t, i);
    endfunction

    function void split(string line, ref string words [$]);
      string word = "";
      words.delete();
      for (int n = 0; n < line.len(); n++)
        if (line[n] inside {" ", "\t", "\n", "\r"}) begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else word = {word, string'(line[n])};
      if (word.len() > 0) words.push_back(word);
    endfunction

    // Digits, and for a real also sign, point and exponent
    function bit is_number(string word, bit whole);
      bit digit = 1'b0;
      for (int n = 0; n < word.len(); n++)
        if (word[n] >= "0" && word[n] <= "9") digit = 1'b1;
        else if (whole || !(word[n] inside {"+", "-", ".", "e", "E"})) return 1'b0;
      return digit;
    endfunction

    function bit read(string file_path);
      int fd;
      string line;
      int lines = 0;
      path = file_path;
      fd = $fopen(file_path, "r");
      if (fd == 0) begin
        error = {"cannot open ", file_path};
        return 0;
      end
      while ($fgets(line, fd) > 0) begin
        string words [$];
        int t;
        int i;
        lines++;
        split(line, words);
        if (words.size() == 0 || words[0][0] == "#") continue;
        if (words.size() != 4 || !is_number(words[1], 1'b1) || !is_number(words[2], 1'b1)
            || !is_number(words[3], 1'b0) || words[1].atoi() > 2) begin
          error = $sformatf("%s line %0d garbled: %s", file_path, lines, line);
          $fclose(fd);
          return 0;
        end
        t = words[1].atoi();
        i = words[2].atoi();
        value[key(words[0], t, i)] = words[3].atoreal();
        if (!length.exists(words[0]) || length[words[0]] < i + 1) length[words[0]] = i + 1;
      end
      $fclose(fd);
      foreach (temperature[t]) begin
        if (!value.exists(key("temp_c", t, 0))) begin
          error = $sformatf("%s has no temp_c row %0d", file_path, t);
          return 0;
        end
        temperature[t] = value[key("temp_c", t, 0)];
      end
      return 1;
    endfunction

    function bit has(string name, int i);
      return value.exists(key(name, 0, i)) && value.exists(key(name, 1, i))
          && value.exists(key(name, 2, i));
    endfunction

    // Entry linear in temperature, held at the ends
    function real at(string name, int i, real celsius);
      real low_value;
      real high_value;
      int t;
      if (!has(name, i)) begin
        error = $sformatf("%s has no %s entry %0d", path, name, i);
        return 0.0;
      end
      t = celsius < temperature[1] ? 0 : 1;
      low_value = value[key(name, t, i)];
      high_value = value[key(name, t + 1, i)];
      if (celsius <= temperature[t]) return low_value;
      if (celsius >= temperature[t + 1]) return high_value;
      return low_value + (high_value - low_value) * (celsius - temperature[t])
          / (temperature[t + 1] - temperature[t]);
    endfunction

    function real vddq_mv();
      return 1000.0 * value[key("vddq_v", 0, 0)];
    endfunction

    // Strobe path
    function real delay_ps(int code, real celsius);
      real first = at("dqs_delay_ps", 0, celsius);
      real last = at("dqs_delay_ps", DELAY_CODES - 1, celsius);
      if (range_ps >= 0.0)
        return first + (at("dqs_delay_ps", code, celsius) - first) * range_ps / (last - first);
      return at("dqs_delay_ps", code, celsius);
    endfunction

    function real strobe_ps(int code, real celsius);
      real insertion = insertion_ps >= 0.0 ? insertion_ps : at("dqs_insertion_ps", 0, celsius);
      return at("dqs_pad_ps", 0, celsius) + insertion + delay_ps(code, celsius);
    endfunction

    // ZQ trips as fractional codes
    function real node_share_pu(int code, real celsius);
      real resistance = at("rpu_ohm", code, celsius);
      return ZQ_OHM / (ZQ_OHM + resistance);
    endfunction

    function real pu_trip(real celsius);
      for (int code = 1; code < 63; code++) begin
        real here = node_share_pu(code, celsius) - 0.5;
        real next = node_share_pu(code + 1, celsius) - 0.5;
        if (here == 0.0) return real'(code);
        if ((here < 0.0) != (next < 0.0)) return real'(code) + here / (here - next);
      end
      return -1.0;
    endfunction

    function real pd_trip(int pu_code, real celsius);
      real pull_up = at("rpu_ohm", pu_code, celsius);
      for (int code = 1; code < 63; code++) begin
        real here = at("rpd_ohm", code, celsius) / (pull_up + at("rpd_ohm", code, celsius)) - 0.5;
        real next = at("rpd_ohm", code + 1, celsius)
            / (pull_up + at("rpd_ohm", code + 1, celsius)) - 0.5;
        if (here == 0.0) return real'(code);
        if ((here < 0.0) != (next < 0.0)) return real'(code) + here / (here - next);
      end
      return -1.0;
    endfunction

    // Trim code that cancels an offset, fractional
    function real trim_trip(real own_offset_mv, real celsius);
      for (int code = 0; code < 31; code++) begin
        real here = at("trim_offset_mv", code, celsius) + own_offset_mv;
        real next = at("trim_offset_mv", code + 1, celsius) + own_offset_mv;
        if (here == 0.0) return real'(code);
        if ((here < 0.0) != (next < 0.0)) return real'(code) + here / (here - next);
      end
      return -1.0;
    endfunction

    function real vref_code_of(real share, real celsius);
      for (int code = 0; code < 63; code++) begin
        real here = at("vref_share", code, celsius) - share;
        real next = at("vref_share", code + 1, celsius) - share;
        if (here == 0.0) return real'(code);
        if ((here < 0.0) != (next < 0.0)) return real'(code) + here / (here - next);
      end
      return -1.0;
    endfunction

    function real reach_ps();
      return value[key("step_dt_ps", 0, 0)] * real'(length["step_rise_mv"]);
    endfunction
  endclass

  // PRBS7 read eye at the slicer gates, sample time counted from the DRAM edge of the bit
  class read_eye;
    lane_tables tables;
    bit half;
    real celsius;
    real step_ps = 2.0;
    real top [];
    real bottom [];
    real start_ps;
    real centre_ps;
    real left_ps;
    real right_ps;
    real level_mv;
    real height_mv;
    real rise [];
    real fall [];
    real dt_ps;

    // Step responses at the case temperature, sampled once
    function new(lane_tables source, bit half_bin, real temperature);
      tables = source;
      half = half_bin;
      celsius = temperature;
      dt_ps = tables.value[tables.key("step_dt_ps", 0, 0)];
      rise = new[tables.length["step_rise_mv"]];
      fall = new[tables.length["step_fall_mv"]];
      foreach (rise[k]) rise[k] = tables.at("step_rise_mv", k, celsius);
      foreach (fall[k]) fall[k] = tables.at("step_fall_mv", k, celsius);
    endfunction

    function real step(bit rising, real time_ps);
      real position;
      int index;
      int last = rising ? rise.size() - 1 : fall.size() - 1;
      if (time_ps <= 0.0) return rising ? rise[0] : fall[0];
      position = time_ps / dt_ps;
      index = int'($floor(position));
      if (index >= last) return rising ? rise[last] : fall[last];
      return rising ? rise[index] + (rise[index + 1] - rise[index]) * (position - real'(index))
                    : fall[index] + (fall[index + 1] - fall[index]) * (position - real'(index));
    endfunction

    function bit bit_of(bit [PRBS_PERIOD-1:0] bits, int n);
      return bits[(n % PRBS_PERIOD + PRBS_PERIOD) % PRBS_PERIOD];
    endfunction

    // Voltage at a time counted from DRAM edge 0 of the periodic sequence
    function real voltage(bit [PRBS_PERIOD-1:0] bits, real time_ps, int history);
      real ui = ui_ps(half);
      real low = rise[0];
      real high = fall[0];
      int last = int'($floor(time_ps / ui));
      bit previous = bit_of(bits, last - history - 1);
      real v = previous ? high : low;
      for (int n = last - history; n <= last; n++) begin
        bit here = bit_of(bits, n);
        real since = time_ps - real'(n) * ui;
        if (here != previous) v += here ? step(1'b1, since) - low : step(1'b0, since) - high;
        previous = here;
      end
      return v;
    endfunction

    // Inner levels over two UI around the data's arrival, the widest opening in the middle UI,
    // and its edges at its centre level. Only the middle UI holds the eye of the bit sent with
    // the DRAM edge, because each offset is judged against that bit.
    function void measure();
      bit [PRBS_PERIOD-1:0] bits = prbs7_period();
      real ui = ui_ps(half);
      int points = int'(2.0 * ui / step_ps);
      int history = int'(tables.reach_ps() / ui) + 2;
      int best = points / 4;
      real middle = (rise[0] + fall[0]) / 2.0;
      real arrival = 0.0;

      for (int k = 0; k < rise.size(); k++)
        if (rise[k] >= middle) begin
          arrival = real'(k) * dt_ps;
          break;
        end
      start_ps = arrival - ui / 2.0;

      top = new[points];
      bottom = new[points];
      for (int p = 0; p < points; p++) begin
        real offset = start_ps + real'(p) * step_ps;
        top[p] = 1.0e9;
        bottom[p] = -1.0e9;
        for (int j = 0; j < PRBS_PERIOD; j++) begin
          real v = voltage(bits, real'(j) * ui + offset, history);
          if (bit_of(bits, j)) top[p] = v < top[p] ? v : top[p];
          else bottom[p] = v > bottom[p] ? v : bottom[p];
        end
      end
      for (int p = points / 4; p < 3 * points / 4; p++)
        if (top[p] - bottom[p] > top[best] - bottom[best]) best = p;
      height_mv = top[best] - bottom[best];
      level_mv = (top[best] + bottom[best]) / 2.0;

      left_ps = start_ps + real'(best) * step_ps;
      right_ps = left_ps;
      for (int p = best; p >= 0 && top[p] > level_mv && bottom[p] < level_mv; p--)
        left_ps = start_ps + real'(p) * step_ps;
      for (int p = best; p < points && top[p] > level_mv && bottom[p] < level_mv; p++)
        right_ps = start_ps + real'(p) * step_ps;
      centre_ps = (left_ps + right_ps) / 2.0;
    endfunction

    // Inner levels at one sample time, counted from the DRAM edge of the bit, and their middle.
    // A closed eye there gives 0.
    real top_at;
    real bottom_at;

    function bit level_at(real time_ps, output real level);
      bit [PRBS_PERIOD-1:0] bits = prbs7_period();
      real ui = ui_ps(half);
      int history = int'(tables.reach_ps() / ui) + 2;
      top_at = 1.0e9;
      bottom_at = -1.0e9;
      for (int j = 0; j < PRBS_PERIOD; j++) begin
        real v = voltage(bits, real'(j) * ui + time_ps, history);
        if (bit_of(bits, j)) top_at = v < top_at ? v : top_at;
        else bottom_at = v > bottom_at ? v : bottom_at;
      end
      level = (top_at + bottom_at) / 2.0;
      return top_at > bottom_at;
    endfunction
  endclass

endpackage
