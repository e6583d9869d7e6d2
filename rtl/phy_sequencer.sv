`timescale 1ps/1fs

// One training pass on the word clock runs ZQ pull-up and pull-down, slicer offsets through
// ring mode, ring measurement, read gate, the strobe's duty-cycle corrector (DCC) and eye
// centring, then commits what converged. Every
// step counts its decisions and ends converged or timed out, and a step that times out leaves
// the committed value in place (the trims keep the codes their search ended on). During a
// pass the block ports carry the trial codes held here, and the commit waits until the
// read-back matches them.
module phy_sequencer #(
  parameter int DQ_BITS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bin,
  input  logic signed [7:0] temp_c,
  input  logic [10:0] vdd_mv,

  input  logic pass_start,
  input  logic pass_abort,
  output logic pass_done,
  output logic busy,
  output logic committing,

  // committed set of the bin in force
  input  logic [phy_pkg::VALUES-1:0] set_trained,
  input  logic [5:0] set_pu,
  input  logic [5:0] set_pd,
  input  logic [5:0] set_vref,
  input  logic [6:0] set_delay,
  input  logic [5*DQ_BITS-1:0] set_trim_rise,
  input  logic [5*DQ_BITS-1:0] set_trim_fall,
  input  logic [15:0] set_step_q8,
  input  logic [15:0] set_code0_ps,
  input  logic [15:0] set_flight_ps,
  input  logic [15:0] set_sample_ps,
  input  logic [2:0] set_sample_k,
  input  logic [5:0] set_level,
  input  logic [3:0] set_dcc,

  // codes on the block ports during a pass
  output logic [5:0] drive_pu,
  output logic [5:0] drive_pd,
  output logic [5:0] drive_vref,
  output logic [6:0] drive_delay,
  output logic [5*DQ_BITS-1:0] drive_trim_rise,
  output logic [5*DQ_BITS-1:0] drive_trim_fall,
  output logic [3:0] drive_dcc,
  output logic zq_en,
  output logic zq_phase,
  output logic zq_swap,
  output logic zq_clk,
  output logic cal_en,
  output logic ring_en,
  output logic ptr_rst,
  output logic read_abort,

  input  logic zq_cmp,
  input  logic [DQ_BITS-1:0] sr_rise,
  input  logic [DQ_BITS-1:0] sr_fall,
  input  logic [15:0] ring_count,
  input  logic readback_match,

  // training reads
  output logic read_start,
  output logic [6:0] read_arm_rise,
  output logic [6:0] read_arm_fall,
  output logic [4:0] read_first_edge,
  input  logic read_busy,
  input  logic read_done,
  input  logic [64*DQ_BITS-1:0] burst,

  // results and commit
  output logic [5:0] result_pu,
  output logic [5:0] result_pd,
  output logic [5:0] result_vref,
  output logic [6:0] result_delay,
  output logic [5*DQ_BITS-1:0] result_trim_rise,
  output logic [5*DQ_BITS-1:0] result_trim_fall,
  output logic [15:0] result_step_q8,
  output logic [15:0] result_code0_ps,
  output logic [15:0] result_flight_ps,
  output logic [15:0] result_sample_ps,
  output logic [2:0] result_sample_k,
  output logic [5:0] result_level,
  output logic [3:0] result_dcc,
  output logic commit,
  output logic [phy_pkg::VALUES-1:0] commit_mask,
  output logic [2:0] commit_temp_band,
  output logic [1:0] commit_supply_band,
  input  logic convert_done,

  output logic [phy_pkg::VALUES-1:0] value_started,
  output logic [phy_pkg::VALUES-1:0] value_converged,
  output logic [phy_pkg::VALUES-1:0] value_timeout,
  output logic search_start,
  output logic [3:0] read_tail
);

  import phy_pkg::*;

  // Decision limits. A ZQ search steps one code a decision, so 63 steps from the far end
  // plus room for a dithering comparator; a trim search likewise over 31 codes. The eye takes
  // two delay sweeps of 128 codes, one Vref sweep of 64 and up to two level sweeps of 64.
  localparam int ZQ_LIMIT = 80;
  localparam int TRIM_LIMIT = 48;
  // Reads counted at each code of a flip. They are not decisions of the search and stay outside
  // TRIM_LIMIT.
  localparam int TRIM_COUNT = 16;
  localparam int RING_LIMIT = 4;
  localparam int GATE_LIMIT = 44;
  localparam int EYE_LIMIT = 576;
  localparam int READBACK_LIMIT = 16;
  // The DCC step sweeps up to 128 delay codes with one read each, checks its edge, then runs
  // Vref up from the pass's code at four or five DCC codes, DCC_READS reads at most a setting.
  localparam int DCC_LIMIT = 1000;

  // Waits in word clocks. Two words with ring_en low exceed the line's delay at code 127
  // (about 5 ns at ss), so the loop restarts with one edge in it. Sixteen words give the
  // Vref ladder its 100 ns in the full bin.
  localparam int RING_REST = 2;
  localparam int RING_WARM = 8;
  localparam int RING_WINDOW = 1024;
  localparam int RING_MIN_COUNT = 16;
  localparam int TRIM_SETTLE = 4;
  localparam int VREF_SETTLE = 16;
  localparam int ZQ_SETTLE = 2;
  localparam int PTR_RESET_WORDS = 2;
  localparam int GATE_CLEAR_WORDS = 1;

  // Ring mode for offset trimming runs at code 64, which clocks the slicers slowly enough at
  // ss; the ring measurement takes codes 0 and 64, so ps per code is a shift.
  localparam logic [6:0] RING_CODE = 7'd64;
  localparam logic [5:0] VREF_START = 6'd29;
  localparam logic [5:0] ZQ_START = 6'd32;
  localparam logic [4:0] TRIM_START = 5'd16;
  localparam logic [3:0] DCC_START = 4'd8;

  typedef enum logic [5:0] {
    S_IDLE,
    S_ZQ_BEGIN, S_ZQ_CODE, S_ZQ_SETTLE, S_ZQ_CLOCK, S_ZQ_WAIT, S_ZQ_DECIDE, S_ZQ_END,
    S_TRIM_BEGIN, S_TRIM_CODE_WAIT, S_TRIM_RING, S_TRIM_SET, S_TRIM_SETTLE, S_TRIM_DECIDE, S_TRIM_COUNT,
    S_TRIM_END,
    S_RING_STOP, S_RING_CODE, S_RING_REST, S_RING_WARM, S_RING_WINDOW, S_RING_DIVIDE, S_RING_END,
    S_PTR_RESET,
    S_GATE_BEGIN, S_GATE_READ, S_GATE_WAIT, S_GATE_JUDGE, S_GATE_CLEAR,
    S_EYE_BEGIN, S_EYE_SET, S_EYE_SETTLE, S_EYE_READ, S_EYE_WAIT, S_EYE_JUDGE, S_EYE_CHOOSE,
    S_EYE_GAP, S_EYE_CONVERT, S_EYE_PLACE, S_EYE_LEVEL, S_EYE_END,
    S_DCC_BEGIN, S_DCC_SET, S_DCC_SETTLE, S_DCC_READ, S_DCC_WAIT, S_DCC_JUDGE, S_DCC_CHOOSE, S_DCC_END, S_DCC_REST,
    S_COMMIT_WAIT, S_COMMIT, S_CONVERT_WAIT,
    S_ABORT
  } state_t;

  state_t state;
  state_t after_pointer_reset;
  logic [10:0] wait_count;
  logic [9:0] decisions;
  logic [4:0] readback_wait;
  logic [phy_pkg::VALUES-1:0] commit_values;

  logic [15:0] word_ps;
  assign word_ps = bin ? 16'(WORD_PS_HALF) : 16'(WORD_PS_FULL);

  // ZQ search state
  logic [1:0] zq_search;
  logic [5:0] zq_code;
  logic [5:0] zq_prev_code;
  logic zq_prev_above;
  logic zq_have_prev;
  logic [7:0] zq_trip_straight;
  logic zq_failed;
  logic zq_above;
  logic [5:0] zq_next;
  logic zq_flip;
  logic [7:0] zq_trip;
  logic [5:0] zq_mean_code;

  assign zq_above = zq_cmp;

  // converged on a flip between two adjacent codes; the trip in half codes lies between them
  assign zq_flip = zq_have_prev && zq_prev_above != zq_above
                   && (zq_prev_code == zq_code + 6'd1 || zq_code == zq_prev_code + 6'd1);
  assign zq_trip = {1'b0, (zq_code < zq_prev_code) ? zq_code : zq_prev_code, 1'b1};
  assign zq_mean_code = 6'((9'(zq_trip_straight) + 9'(zq_trip) + 9'd2) >> 2);

  // A higher pull-up code raises the node, a higher pull-down code lowers it
  always_comb begin
    if (zq_above ^ zq_search[1]) zq_next = (zq_code > 6'd1) ? zq_code - 6'd1 : zq_code;
    else zq_next = (zq_code < 6'd63) ? zq_code + 6'd1 : zq_code;
  end

  // trim search state, the rise slicers first and then the fall slicers
  localparam int SLICERS = 2 * DQ_BITS;
  logic [5*SLICERS-1:0] trim_code;
  logic [SLICERS-1:0] trim_prev_decision;
  logic [SLICERS-1:0] trim_done;
  logic trim_have_prev;
  logic [SLICERS-1:0] decision_first;
  logic [SLICERS-1:0] decision_second;
  logic [SLICERS-1:0] decision_held;
  logic [1:0] decision_agree;
  logic trim_keep;

  // counts of ones over both codes of each flip, upper code first
  logic trim_counting;
  logic trim_count_low;
  logic [4:0] trim_reads;
  logic [6*SLICERS-1:0] trim_ones;
  logic [6*SLICERS-1:0] trim_ones_next;
  logic trim_unsettled;

  always_comb begin
    for (int s = 0; s < SLICERS; s++)
      trim_ones_next[6*s +: 6] = trim_ones[6*s +: 6] + 6'(decision_second[s] & trim_done[s]);
  end

  // A slicer whose flip is found may dither at its code, so only the slicers still searching
  // must agree from read to read.
  assign trim_unsettled = ((decision_second ^ decision_held) & ~trim_done) != '0;

  // slicer decisions cross from the SR latches through two flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision_first <= '0;
      decision_second <= '0;
    end else begin
      decision_first <= {sr_fall, sr_rise};
      decision_second <= decision_first;
    end
  end

  // ring measurement
  logic ring_second;
  logic [15:0] ring_start_count;
  logic [15:0] ring_edges;
  logic [31:0] period_code0;
  logic divide_start;
  logic [31:0] divide_dividend;
  logic [31:0] divide_divisor;

  // Quotient rounded to nearest, shared by the ring period and the eye placement. It is
  // registered, so a result is used one clock after the divider's done.
  logic [31:0] quotient_rounded;
  logic divide_finished;

  assign ring_edges = ring_count - ring_start_count;

  udiv_round #(.WIDTH(32)) divider (
    .clk(clk),
    .rst_n(rst_n),
    .start(divide_start),
    .dividend(divide_dividend),
    .divisor(divide_divisor),
    .rounded(quotient_rounded),
    .finished(divide_finished)
  );

  // read judgement
  logic [DQ_BITS-1:0] bit_errors;
  logic [64*DQ_BITS-1:0] last_burst;
  logic fresh;
  logic read_pass;

  prbs7_burst_check #(.DQ_BITS(DQ_BITS)) burst_check (
    .burst(burst),
    .bit_errors(bit_errors),
    .tail(read_tail)
  );

  assign fresh = burst != last_burst;
  assign read_pass = fresh && (bit_errors == '0);

  // DCC step. The delay line first finds the last code at which both slicers pass at the
  // pass's Vref, which puts the later of the two clocks on its eye's right edge. There Vref is
  // stepped up from the pass's code until both slicers fail, and the highest code each passes
  // marks how far its clock lies from that edge, about one code in 2 ps. The DCC code at which
  // the fall slicers' highest code stops being the lower one is found by bisection, so the code
  // evens both clocks to within one DCC step whichever clock a code moves. Each slicer's bits
  // are judged on their own, and a pass counts only after two clean reads, or DCC_READS where
  // the other slicer fails, because one burst can pass by luck near an edge.
  localparam int DCC_READS = 4;
  localparam logic [6:0] DCC_MIN_RUN = 7'd4;
  logic rise_errors;
  logic fall_errors;
  logic dcc_rise_now;
  logic dcc_fall_now;
  logic [1:0] dcc_phase;
  logic [6:0] dcc_delay;
  logic [6:0] dcc_left;
  logic dcc_in_eye;
  logic [5:0] dcc_vref;
  logic [5:0] dcc_base;
  logic [3:0] dcc_code;
  logic [2:0] dcc_reads;
  logic dcc_rise_ok;
  logic dcc_fall_ok;
  logic dcc_seen;
  logic signed [7:0] dcc_rise_top;
  logic signed [7:0] dcc_fall_top;
  logic signed [7:0] dcc_below;
  logic signed [7:0] dcc_balance;
  // bisection bounds, each one above the code it stands for, so 0 and 17 lie outside the range
  logic [4:0] dcc_low;
  logic [4:0] dcc_high;
  logic [4:0] dcc_middle;
  logic signed [7:0] dcc_low_balance;
  logic signed [7:0] dcc_high_balance;
  logic dcc_found;
  logic dcc_keep;
  logic dcc_none;
  logic dcc_raise;

  prbs7_slicer_check #(.DQ_BITS(DQ_BITS)) slicer_check (
    .burst(burst),
    .rise_errors(rise_errors),
    .fall_errors(fall_errors)
  );

  assign dcc_rise_now = dcc_rise_ok && fresh && !rise_errors;
  assign dcc_fall_now = dcc_fall_ok && fresh && !fall_errors;
  // The highest passing Vref codes of the fall and rise slicers at the DCC code under test,
  // this read's code counted, and one below the run's start for a slicer that never passed.
  assign dcc_below = 8'(dcc_base) - 8'sd1;
  assign dcc_balance = (dcc_fall_now ? 8'(dcc_vref) : dcc_fall_top) - (dcc_rise_now ? 8'(dcc_vref) : dcc_rise_top);
  assign dcc_middle = 5'((6'(dcc_low) + 6'(dcc_high)) >> 1);
  // A code at which neither slicer passed at any Vref has moved both clocks past their edges at
  // this delay, because every code moves clk_r as well as clk_f, so the bisection steps back
  // towards the centre code. Its bound counts as the worst balance.
  assign dcc_none = !dcc_seen && !dcc_rise_now && !dcc_fall_now;
  assign dcc_raise = dcc_none ? dcc_code < 4'd8 : dcc_balance < 0;

  // pointers moved by the ring since their last reset
  logic ring_ran;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ring_ran <= 1'b1;
    else if (ptr_rst) ring_ran <= 1'b0;
    else if (ring_en) ring_ran <= 1'b1;
  end

  assign read_abort = state == S_ABORT;

  // Gate sweep. A read at step s is the one that step would give as the last passing step, and
  // it passes only with the whole burst: a gate opened on a later falling edge passes fewer
  // than 32 of them, so the last word never loads and its bank still holds word 3, which breaks
  // the sequence in the trailing bits beyond the sample point's k.
  logic [6:0] gate_step;
  logic [6:0] gate_good;
  logic gate_any;
  logic gate_pass;
  logic [5:0] gate_latency;
  logic gate_done;

  assign gate_pass = read_pass && read_tail <= {1'b0, result_sample_k};

  // the eye reads on the trained flight
  logic [5:0] latency;
  logic [6:0] arm_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latency <= '0;
      arm_rise <= '0;
      gate_latency <= '0;
    end else begin
      latency <= latency_ck(result_flight_ps, bin);
      arm_rise <= arm_rise_step(result_flight_ps);
      gate_latency <= latency_ck(gate_flight_ps(gate_step, bin), bin);
    end
  end

  always_comb begin
    if (state == S_GATE_READ || state == S_GATE_WAIT) begin
      read_arm_rise = gate_step;
      read_arm_fall = arm_fall_step(gate_step, bin);
      read_first_edge = first_word_edge(gate_latency);
    end else begin
      read_arm_rise = arm_rise;
      read_arm_fall = arm_fall_step(arm_rise, bin);
      read_first_edge = first_word_edge(latency);
    end
  end

  // eye search, sweeps 0 and 2 over delay, sweep 1 over Vref and sweep 3 over Vref for the level
  logic [1:0] eye_sweep;
  logic [1:0] eye_phase;
  logic [6:0] eye_code;
  logic [6:0] right_first;
  logic [6:0] left_next;
  logic [6:0] right_next;
  logic [5:0] vref_low;
  logic [5:0] vref_high;
  logic eye_failed;
  logic eye_placed;
  logic [1:0] sample_wait;
  logic [10:0] placed_half;
  logic [6:0] left_first;
  logic next_closed;
  logic [6:0] sample_code;
  logic [23:0] sample_product;
  logic [15:0] sample_ps;
  logic [18:0] sample_eps;
  logic [2:0] sample_k;

  // The eye's level is the middle of the passing Vref run at the last delay code of the first
  // eye at the start Vref, where the eye is low enough for the ladder to see both of its edges.
  // A run shorter than four codes there is taken for a lucky read and looked for once more,
  // two codes earlier.
  localparam logic [6:0] LEVEL_BACK = 7'd2;
  logic edge_seen;
  logic run_found;
  logic [6:0] level_delay;
  logic level_retried;
  logic level_valid;
  logic [5:0] level_code;

  // Vref in the middle of the passing codes at the sample delay. When the run reaches code 0
  // or 63, an edge of the eye lies beyond the ladder and that middle is only a bound on the
  // centre, so Vref takes the eye's level within that bound. The level is the one measured in
  // this pass, else the stored one, else the POD midpoint, code 29 (73 % of VDDQ).
  logic [5:0] vref_middle;
  logic vref_inside;
  logic [5:0] vref_reference;
  logic [5:0] vref_centre;
  assign vref_middle = 6'((7'(vref_low) + 7'(vref_high) + 7'd1) >> 1);
  assign vref_inside = vref_low != 6'd0 && vref_high != 6'd63;
  assign vref_reference = level_valid ? level_code : set_trained[V_EYE] ? set_level : VREF_START;

  always_comb begin
    if (vref_inside) vref_centre = vref_middle;
    else if (vref_low == 6'd0 && vref_high == 6'd63) vref_centre = vref_reference;
    else if (vref_low == 6'd0) vref_centre = vref_reference < vref_middle ? vref_reference : vref_middle;
    else vref_centre = vref_reference > vref_middle ? vref_reference : vref_middle;
  end

  // A read can pass by luck in the crossing, where the one burst lacks the patterns that would
  // fail it. A real read eye is far wider than a quarter UI and far taller than four Vref codes,
  // so a shorter passing run is taken for such a read and the sweep goes on.
  localparam int VREF_MIN_RUN = 4;
  logic [23:0] first_width_q8;
  logic [23:0] next_width_q8;
  logic [23:0] quarter_ui_q8;
  logic [6:0] first_span;
  logic [6:0] next_span;
  logic first_narrow;
  logic next_narrow;
  logic vref_run_short;
  assign quarter_ui_q8 = bin ? 24'd100000 : 24'd50000;
  assign first_span = right_first - left_first;
  assign next_span = right_next - left_next;
  assign first_width_q8 = (24'(first_span) + 24'd1) * 24'(result_step_q8);
  assign next_width_q8 = (24'(next_span) + 24'd1) * 24'(result_step_q8);
  assign first_narrow = result_step_q8 != 16'd0 && first_width_q8 < quarter_ui_q8;
  assign next_narrow = result_step_q8 != 16'd0 && next_width_q8 < quarter_ui_q8;
  assign vref_run_short = 7'(vref_high) - 7'(vref_low) + 7'd1 < 7'(VREF_MIN_RUN);

  // right edge of the first eye less half the next eye's width, in half codes (negative before
  // code 0)
  logic [10:0] late_first;
  assign late_first = 11'({right_first, 1'b0}) - 11'(right_next - left_next);

  // sample point in half codes, rounded to the nearer code
  assign sample_code = placed_half[10] ? 7'd0 : 7'((placed_half + 11'd1) >> 1);

  // A point before code 0 is driven as code 0, and the stored sample point keeps the eye
  // centre, so a conversion to the other bin starts from the centre and not from code 0.
  logic [10:0] placed_lead;
  logic [26:0] lead_product;
  logic [15:0] lead_ps;
  assign placed_lead = placed_half[10] ? 11'(-placed_half) : '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lead_product <= '0;
      lead_ps <= '0;
    end else begin
      lead_product <= 27'(placed_lead) * 27'(result_step_q8);
      lead_ps <= 16'(lead_product >> 9);
    end
  end
  assign sample_eps = {sample_ps, 3'b000};

  // The sample point in ps takes two registered steps, so the eye step waits for it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_product <= '0;
      sample_ps <= '0;
    end else begin
      sample_product <= 24'(result_delay) * 24'(result_step_q8) + 24'd128;
      sample_ps <= result_code0_ps + 16'(sample_product >> 8);
    end
  end

  always_comb begin
    sample_k = 3'd0;
    for (int m = 1; m < 8; m++) begin
      if (bin ? sample_eps >= 19'(m * 2 * UI_EPS_FULL) : sample_eps >= 19'(m * UI_EPS_FULL)) sample_k = 3'(m);
    end
  end

  // main sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE;
      after_pointer_reset <= S_IDLE;
      wait_count <= '0;
      decisions <= '0;
      readback_wait <= '0;
      commit_values <= '0;
      pass_done <= 1'b0;
      drive_pu <= '0;
      drive_pd <= '0;
      drive_vref <= VREF_START;
      drive_delay <= '0;
      drive_trim_rise <= {DQ_BITS{TRIM_START}};
      drive_trim_fall <= {DQ_BITS{TRIM_START}};
      drive_dcc <= DCC_START;
      zq_en <= 1'b0;
      zq_phase <= 1'b0;
      zq_swap <= 1'b0;
      zq_clk <= 1'b0;
      cal_en <= 1'b0;
      ring_en <= 1'b0;
      ptr_rst <= 1'b0;
      read_start <= 1'b0;
      result_pu <= '0;
      result_pd <= '0;
      result_vref <= VREF_START;
      result_delay <= '0;
      result_trim_rise <= {DQ_BITS{TRIM_START}};
      result_trim_fall <= {DQ_BITS{TRIM_START}};
      result_step_q8 <= '0;
      result_code0_ps <= '0;
      result_flight_ps <= '0;
      result_sample_ps <= '0;
      result_sample_k <= '0;
      result_level <= VREF_START;
      result_dcc <= DCC_START;
      commit <= 1'b0;
      commit_mask <= '0;
      commit_temp_band <= '0;
      commit_supply_band <= '0;
      value_started <= '0;
      value_converged <= '0;
      value_timeout <= '0;
      search_start <= 1'b0;
      zq_search <= '0;
      zq_code <= '0;
      zq_prev_code <= '0;
      zq_prev_above <= 1'b0;
      zq_have_prev <= 1'b0;
      zq_trip_straight <= '0;
      zq_failed <= 1'b0;
      trim_code <= '0;
      trim_prev_decision <= '0;
      trim_done <= '0;
      trim_have_prev <= 1'b0;
      decision_held <= '0;
      decision_agree <= '0;
      trim_keep <= 1'b0;
      trim_counting <= 1'b0;
      trim_count_low <= 1'b0;
      trim_reads <= '0;
      trim_ones <= '0;
      ring_second <= 1'b0;
      ring_start_count <= '0;
      period_code0 <= '0;
      divide_start <= 1'b0;
      divide_dividend <= '0;
      divide_divisor <= '0;
      last_burst <= '0;
      gate_step <= '0;
      gate_good <= '0;
      gate_any <= 1'b0;
      gate_done <= 1'b0;
      eye_sweep <= '0;
      eye_phase <= '0;
      eye_code <= '0;
      right_first <= '0;
      left_first <= '0;
      next_closed <= 1'b0;
      placed_half <= '0;
      left_next <= '0;
      right_next <= '0;
      vref_low <= '0;
      vref_high <= '0;
      eye_failed <= 1'b0;
      eye_placed <= 1'b0;
      sample_wait <= '0;
      edge_seen <= 1'b0;
      run_found <= 1'b0;
      level_delay <= '0;
      level_retried <= 1'b0;
      level_valid <= 1'b0;
      level_code <= '0;
      dcc_phase <= '0;
      dcc_delay <= '0;
      dcc_left <= '0;
      dcc_in_eye <= 1'b0;
      dcc_vref <= '0;
      dcc_base <= '0;
      dcc_code <= DCC_START;
      dcc_reads <= '0;
      dcc_rise_ok <= 1'b0;
      dcc_fall_ok <= 1'b0;
      dcc_seen <= 1'b0;
      dcc_rise_top <= '0;
      dcc_fall_top <= '0;
      dcc_low <= '0;
      dcc_high <= '0;
      dcc_low_balance <= '0;
      dcc_high_balance <= '0;
      dcc_found <= 1'b0;
      dcc_keep <= 1'b0;
    end else begin
      pass_done <= 1'b0;
      commit <= 1'b0;
      read_start <= 1'b0;
      divide_start <= 1'b0;
      value_started <= '0;
      value_converged <= '0;
      value_timeout <= '0;
      search_start <= 1'b0;

      if (pass_abort && state != S_IDLE) begin
        zq_en <= 1'b0;
        zq_clk <= 1'b0;
        cal_en <= 1'b0;
        ring_en <= 1'b0;
        wait_count <= '0;
        state <= S_ABORT;
      end else begin
        case (state)

          S_IDLE: begin
            if (pass_start) begin
              // the pass starts from the committed set and tags its results with the bands
              // read now
              result_pu <= set_pu;
              result_pd <= set_pd;
              result_vref <= set_trained[V_EYE] ? set_vref : VREF_START;
              result_level <= set_trained[V_EYE] ? set_level : VREF_START;
              result_delay <= set_delay;
              result_trim_rise <= set_trim_rise;
              result_trim_fall <= set_trim_fall;
              result_step_q8 <= set_step_q8;
              result_code0_ps <= set_code0_ps;
              result_flight_ps <= set_flight_ps;
              result_sample_ps <= set_sample_ps;
              result_sample_k <= set_sample_k;
              result_dcc <= set_dcc;
              drive_dcc <= set_dcc;
              drive_pu <= set_pu;
              drive_pd <= set_pd;
              drive_vref <= set_trained[V_EYE] ? set_vref : VREF_START;
              drive_delay <= set_delay;
              drive_trim_rise <= set_trim_rise;
              drive_trim_fall <= set_trim_fall;
              commit_temp_band <= temp_band(temp_c);
              commit_supply_band <= supply_band(vdd_mv);
              commit_values <= '0;
              zq_search <= 2'd0;
              state <= S_ZQ_BEGIN;
            end
          end

          // ZQ searches 0 and 1 are the pull-up straight and swapped, 2 and 3 the pull-down
          S_ZQ_BEGIN: begin
            zq_en <= 1'b1;
            zq_phase <= zq_search[1];
            zq_swap <= zq_search[0];
            zq_have_prev <= 1'b0;
            decisions <= '0;
            if (!zq_search[0]) begin
              value_started[zq_search[1] ? V_ZQ_PD : V_ZQ_PU] <= 1'b1;
              search_start <= 1'b1;
              zq_failed <= 1'b0;
              if (zq_search[1]) zq_code <= set_trained[V_ZQ_PD] ? set_pd : ZQ_START;
              else zq_code <= set_trained[V_ZQ_PU] ? set_pu : ZQ_START;
            end
            state <= S_ZQ_CODE;
            readback_wait <= '0;
          end

          S_ZQ_CODE: begin
            if (zq_search[1]) drive_pd <= zq_code;
            else drive_pu <= zq_code;
            if (readback_match && (zq_search[1] ? drive_pd : drive_pu) == zq_code) begin
              wait_count <= 11'(ZQ_SETTLE);
              state <= S_ZQ_SETTLE;
            end else if (readback_wait == 5'(READBACK_LIMIT)) begin
              zq_failed <= 1'b1;
              state <= S_ZQ_END;
            end else begin
              readback_wait <= readback_wait + 1'b1;
            end
          end

          S_ZQ_SETTLE: begin
            if (wait_count == 0) begin
              zq_clk <= 1'b1;
              state <= S_ZQ_CLOCK;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          // The comparator output changes on the edge after the one that samples zq_clk high.
          // It is read on the fourth edge after zq_clk rises, one edge later than needed.
          S_ZQ_CLOCK: begin
            zq_clk <= 1'b0;
            wait_count <= 11'd1;
            state <= S_ZQ_WAIT;
          end

          S_ZQ_WAIT: begin
            if (wait_count == 0) state <= S_ZQ_DECIDE;
            else wait_count <= wait_count - 1'b1;
          end

          S_ZQ_DECIDE: begin
            decisions <= decisions + 1'b1;
            readback_wait <= '0;
            if (zq_flip) begin
              if (!zq_search[0]) begin
                zq_trip_straight <= zq_trip;
                zq_search <= zq_search + 2'd1;
                state <= S_ZQ_BEGIN;
              end else begin
                // mean of the straight and swapped trips, to the nearer code
                if (zq_search[1]) result_pd <= zq_mean_code;
                else result_pu <= zq_mean_code;
                state <= S_ZQ_END;
              end
            end else if (decisions == 10'(ZQ_LIMIT - 1)) begin
              zq_failed <= 1'b1;
              state <= S_ZQ_END;
            end else begin
              zq_have_prev <= 1'b1;
              zq_prev_above <= zq_above;
              zq_prev_code <= zq_code;
              zq_code <= zq_next;
              state <= S_ZQ_CODE;
            end
          end

          S_ZQ_END: begin
            if (zq_failed) begin
              value_timeout[zq_search[1] ? V_ZQ_PD : V_ZQ_PU] <= 1'b1;
              if (zq_search[1]) begin
                result_pd <= set_pd;
                drive_pd <= set_pd;
              end else begin
                result_pu <= set_pu;
                drive_pu <= set_pu;
              end
            end else begin
              value_converged[zq_search[1] ? V_ZQ_PD : V_ZQ_PU] <= 1'b1;
              commit_values[zq_search[1] ? V_ZQ_PD : V_ZQ_PU] <= 1'b1;
              if (zq_search[1]) drive_pd <= result_pd;
              else drive_pu <= result_pu;
            end
            if (zq_search[1]) begin
              zq_en <= 1'b0;
              zq_phase <= 1'b0;
              zq_swap <= 1'b0;
              state <= S_TRIM_BEGIN;
            end else begin
              // the pull-down search runs against the replica pull-up at its new code
              zq_search <= 2'd2;
              state <= S_ZQ_BEGIN;
            end
          end

          // slicer offsets, inputs tied to Vref and slicers clocked by the ring
          S_TRIM_BEGIN: begin
            value_started[V_TRIM] <= 1'b1;
            search_start <= 1'b1;
            cal_en <= 1'b1;
            ring_en <= 1'b0;
            drive_delay <= RING_CODE;
            // The ring closes through clk_r, which the DCC loads above code 8, so the ring runs
            // at code 8 and the measured code-0 delay holds whatever code the pass trains.
            drive_dcc <= DCC_START;
            for (int s = 0; s < SLICERS; s++) begin
              if (!set_trained[V_TRIM]) trim_code[5*s +: 5] <= TRIM_START;
              else if (s < DQ_BITS) trim_code[5*s +: 5] <= set_trim_rise[5*s +: 5];
              else trim_code[5*s +: 5] <= set_trim_fall[5*(s-DQ_BITS) +: 5];
            end
            trim_done <= '0;
            trim_have_prev <= 1'b0;
            trim_counting <= 1'b0;
            trim_count_low <= 1'b0;
            trim_ones <= '0;
            decisions <= '0;
            readback_wait <= '0;
            wait_count <= 11'(RING_REST);
            state <= S_TRIM_CODE_WAIT;
          end

          // the delay code changes only while ring_en is low
          S_TRIM_CODE_WAIT: begin
            if (wait_count != 0) begin
              wait_count <= wait_count - 1'b1;
            end else if (readback_match) begin
              ring_en <= 1'b1;
              wait_count <= 11'(RING_WARM);
              state <= S_TRIM_RING;
            end else if (readback_wait == 5'(READBACK_LIMIT)) begin
              trim_keep <= 1'b0;
              trim_done <= '0;
              state <= S_TRIM_END;
            end else begin
              readback_wait <= readback_wait + 1'b1;
            end
          end

          S_TRIM_RING: begin
            if (wait_count == 0) begin
              readback_wait <= '0;
              state <= S_TRIM_SET;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          S_TRIM_SET: begin
            drive_trim_rise <= pack_trims(trim_code, 1'b0);
            drive_trim_fall <= pack_trims(trim_code, 1'b1);
            if (readback_match && drive_trim_rise == pack_trims(trim_code, 1'b0)
                && drive_trim_fall == pack_trims(trim_code, 1'b1)) begin
              wait_count <= 11'(TRIM_SETTLE);
              decision_agree <= '0;
              state <= S_TRIM_SETTLE;
            end else if (readback_wait == 5'(READBACK_LIMIT)) begin
              trim_keep <= 1'b0;
              state <= S_TRIM_END;
            end else begin
              readback_wait <= readback_wait + 1'b1;
            end
          end

          S_TRIM_SETTLE: begin
            if (wait_count == 0) begin
              decision_held <= decision_second;
              trim_reads <= '0;
              if (trim_counting) state <= S_TRIM_COUNT;
              else state <= S_TRIM_DECIDE;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          // Three reads in a row must agree before a decision counts. A searching slicer whose
          // reads disagree sits on its flip, where only noise decides it, so it is done at that
          // code and the count step weighs it against the code below. Left searching, it could
          // hold every other slicer's decision back until the limit.
          S_TRIM_DECIDE: begin
            if (trim_unsettled) begin
              trim_done <= trim_done | (decision_second ^ decision_held);
              decision_held <= decision_second;
              decision_agree <= '0;
              decisions <= decisions + 1'b1;
              if (decisions == 10'(TRIM_LIMIT - 1)) begin
                trim_keep <= 1'b1;
                trim_counting <= 1'b1;
                readback_wait <= '0;
                state <= S_TRIM_SET;
              end
            end else if (decision_agree != 2'd2) begin
              decision_agree <= decision_agree + 1'b1;
            end else begin
              decisions <= decisions + 1'b1;
              trim_have_prev <= 1'b1;
              trim_prev_decision <= decision_held;
              for (int s = 0; s < SLICERS; s++) begin
                if (!trim_done[s]) begin
                  // a 1 means the trim and own offset sum below zero, so the code goes up
                  if (trim_have_prev && trim_prev_decision[s] != decision_held[s]) begin
                    trim_done[s] <= 1'b1;
                    // end on the code whose decision is 0, the first with the sum above zero
                    if (decision_held[s]) trim_code[5*s +: 5] <= trim_code[5*s +: 5] + 5'd1;
                  end else if (decision_held[s]) begin
                    if (trim_code[5*s +: 5] != 5'd31) trim_code[5*s +: 5] <= trim_code[5*s +: 5] + 5'd1;
                  end else begin
                    if (trim_code[5*s +: 5] != 5'd0) trim_code[5*s +: 5] <= trim_code[5*s +: 5] - 5'd1;
                  end
                end
              end
              readback_wait <= '0;
              if (decisions == 10'(TRIM_LIMIT - 1)) begin
                trim_keep <= 1'b1;
                trim_counting <= 1'b1;
              end
              state <= S_TRIM_SET;
            end
          end

          // Every slicer that found its flip is read TRIM_COUNT times at the upper code and as
          // many at the lower one. The code whose share of ones lies nearer one half is kept,
          // which is the lower code when the ones over both codes number fewer than TRIM_COUNT,
          // and the upper code on a tie.
          S_TRIM_COUNT: begin
            trim_ones <= trim_ones_next;
            trim_reads <= trim_reads + 1'b1;
            if (trim_reads == 5'(TRIM_COUNT - 1)) begin
              readback_wait <= '0;
              for (int s = 0; s < SLICERS; s++) begin
                if (trim_done[s] && !trim_count_low) trim_code[5*s +: 5] <= trim_code[5*s +: 5] - 5'd1;
                if (trim_done[s] && trim_count_low && trim_ones_next[6*s +: 6] >= 6'(TRIM_COUNT))
                  trim_code[5*s +: 5] <= trim_code[5*s +: 5] + 5'd1;
              end
              trim_count_low <= 1'b1;
              if (trim_count_low) state <= S_TRIM_END;
              else state <= S_TRIM_SET;
            end
          end

          S_TRIM_END: begin
            cal_en <= 1'b0;
            ring_en <= 1'b0;
            if (&trim_done) value_converged[V_TRIM] <= 1'b1;
            else value_timeout[V_TRIM] <= 1'b1;
            // A search that ran out of decisions keeps every code where it ended, because a
            // slicer whose offset lies beyond the trim range ends on the nearer end code. Only
            // a read-back failure leaves the committed codes in place.
            if (&trim_done || trim_keep) begin
              result_trim_rise <= pack_trims(trim_code, 1'b0);
              result_trim_fall <= pack_trims(trim_code, 1'b1);
              drive_trim_rise <= pack_trims(trim_code, 1'b0);
              drive_trim_fall <= pack_trims(trim_code, 1'b1);
              commit_values[V_TRIM] <= 1'b1;
            end else begin
              result_trim_rise <= set_trim_rise;
              result_trim_fall <= set_trim_fall;
              drive_trim_rise <= set_trim_rise;
              drive_trim_fall <= set_trim_fall;
            end
            ring_second <= 1'b0;
            decisions <= '0;
            value_started[V_RING] <= 1'b1;
            wait_count <= 11'(RING_REST);
            state <= S_RING_STOP;
          end

          // ring measurement at code 0, then at RING_CODE
          S_RING_STOP: begin
            ring_en <= 1'b0;
            if (wait_count == 0) begin
              drive_delay <= ring_second ? RING_CODE : 7'd0;
              readback_wait <= '0;
              state <= S_RING_CODE;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          S_RING_CODE: begin
            if (readback_match && drive_delay == (ring_second ? RING_CODE : 7'd0)) begin
              wait_count <= 11'(RING_REST);
              state <= S_RING_REST;
            end else if (readback_wait == 5'(READBACK_LIMIT)) begin
              value_timeout[V_RING] <= 1'b1;
              state <= S_RING_END;
            end else begin
              readback_wait <= readback_wait + 1'b1;
            end
          end

          S_RING_REST: begin
            if (wait_count == 0) begin
              ring_en <= 1'b1;
              wait_count <= 11'(RING_WARM);
              state <= S_RING_WARM;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          S_RING_WARM: begin
            if (wait_count == 0) begin
              ring_start_count <= ring_count;
              wait_count <= 11'(RING_WINDOW - 1);
              state <= S_RING_WINDOW;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          // The period in sixteenths of a ps is the window length over the divided edges counted.
          S_RING_WINDOW: begin
            if (wait_count == 0) begin
              ring_en <= 1'b0;
              decisions <= decisions + 1'b1;
              if (ring_edges < 16'(RING_MIN_COUNT)) begin
                if (decisions == 10'(RING_LIMIT - 1)) begin
                  value_timeout[V_RING] <= 1'b1;
                  state <= S_RING_END;
                end else begin
                  wait_count <= 11'(RING_REST);
                  state <= S_RING_STOP;
                end
              end else begin
                divide_dividend <= 32'(RING_WINDOW) * 32'(word_ps);
                divide_divisor <= 32'(ring_edges);
                divide_start <= 1'b1;
                state <= S_RING_DIVIDE;
              end
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          S_RING_DIVIDE: begin
            if (divide_finished) begin
              if (!ring_second) begin
                period_code0 <= quotient_rounded;
                ring_second <= 1'b1;
                wait_count <= 11'(RING_REST);
                state <= S_RING_STOP;
              end else begin
                if (quotient_rounded > period_code0 && quotient_rounded - period_code0 >= 32'd8) begin
                  // ps per code in 1/256 ps is the period step over 2 x 64 codes in 1/16 ps
                  result_step_q8 <= 16'((quotient_rounded - period_code0 + 32'd4) >> 3);
                  result_code0_ps <= 16'((period_code0 + 32'd16) >> 5);
                  value_converged[V_RING] <= 1'b1;
                  commit_values[V_RING] <= 1'b1;
                end else begin
                  value_timeout[V_RING] <= 1'b1;
                end
                state <= S_RING_END;
              end
            end
          end

          // the ring clocked the deserialiser, so its pointers are reset before any read
          S_RING_END: begin
            ring_en <= 1'b0;
            drive_delay <= result_delay;
            ptr_rst <= 1'b1;
            wait_count <= 11'(PTR_RESET_WORDS);
            after_pointer_reset <= S_GATE_BEGIN;
            state <= S_PTR_RESET;
          end

          S_PTR_RESET: begin
            if (wait_count == 0) begin
              ptr_rst <= 1'b0;
              state <= after_pointer_reset;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          // Read gate. The arm is swept one full-bin CK a step from the first step of word 0,
          // and the last step of the first passing run brackets the first rising strobe edge.
          // A read that finds the gate shut loads no bank, so its burst equals the last one.
          S_GATE_BEGIN: begin
            value_started[V_GATE] <= 1'b1;
            search_start <= 1'b1;
            gate_step <= '0;
            gate_any <= 1'b0;
            gate_done <= 1'b0;
            decisions <= '0;
            // the first read only refreshes the reference burst
            gate_good <= '0;
            state <= S_GATE_READ;
          end

          S_GATE_READ: begin
            if (!read_busy && readback_match) begin
              read_start <= 1'b1;
              state <= S_GATE_WAIT;
            end
          end

          S_GATE_WAIT: begin
            if (read_done) state <= S_GATE_JUDGE;
          end

          S_GATE_JUDGE: begin
            decisions <= decisions + 1'b1;
            last_burst <= burst;
            wait_count <= 11'(GATE_CLEAR_WORDS);
            ring_en <= 1'b1;
            state <= S_GATE_CLEAR;
            if (decisions == 10'd0) begin
              // reference read, judged by the next one
            end else if (gate_pass && decisions != 10'(GATE_LIMIT - 1)) begin
              gate_good <= gate_step;
              gate_any <= 1'b1;
              gate_step <= gate_step + 7'd1;
            end else if (!gate_pass && !gate_any && decisions != 10'(GATE_LIMIT - 1)) begin
              gate_step <= gate_step + 7'd1;
            end else begin
              gate_done <= 1'b1;
              // a pass below the preamble's own step would put the flight before the command
              if (!gate_pass && gate_any && gate_good >= (bin ? 7'd2 : 7'd1)) begin
                result_flight_ps <= gate_flight_ps(gate_good, bin);
                value_converged[V_GATE] <= 1'b1;
                commit_values[V_GATE] <= 1'b1;
              end else begin
                value_timeout[V_GATE] <= 1'b1;
              end
            end
          end

          // A late arm leaves the gate open past the burst and an early one closes it before
          // the last word, so every read ends with the gate cleared by ring_en and the
          // deserialiser pointers reset.
          S_GATE_CLEAR: begin
            if (wait_count == 0) begin
              ring_en <= 1'b0;
              ptr_rst <= 1'b1;
              wait_count <= 11'(PTR_RESET_WORDS);
              if (gate_done) after_pointer_reset <= S_DCC_BEGIN;
              else after_pointer_reset <= S_GATE_READ;
              state <= S_PTR_RESET;
            end else begin
              wait_count <= wait_count - 1'b1;
            end
          end

          // DCC, ahead of the eye so that the eye is centred on the evened strobe
          S_DCC_BEGIN: begin
            value_started[V_DCC] <= 1'b1;
            search_start <= 1'b1;
            decisions <= '0;
            dcc_phase <= 2'd0;
            dcc_delay <= '0;
            dcc_left <= '0;
            dcc_in_eye <= 1'b0;
            dcc_vref <= result_vref;
            dcc_base <= result_vref;
            dcc_code <= result_dcc;
            dcc_low <= 5'd0;
            dcc_high <= 5'd17;
            dcc_found <= 1'b0;
            dcc_keep <= 1'b0;
            state <= S_DCC_SET;
          end

          S_DCC_SET: begin
            drive_delay <= dcc_delay;
            drive_vref <= dcc_vref;
            drive_dcc <= dcc_code;
            dcc_reads <= '0;
            dcc_rise_ok <= 1'b1;
            dcc_fall_ok <= 1'b1;
            readback_wait <= '0;
            wait_count <= drive_vref != dcc_vref ? 11'(VREF_SETTLE) : 11'd0;
            state <= S_DCC_SETTLE;
          end

          S_DCC_SETTLE: begin
            if (!readback_match) begin
              if (readback_wait == 5'(READBACK_LIMIT)) state <= S_DCC_END;
              else readback_wait <= readback_wait + 1'b1;
            end else if (wait_count != 0) begin
              wait_count <= wait_count - 1'b1;
            end else begin
              state <= S_DCC_READ;
            end
          end

          S_DCC_READ: begin
            if (!read_busy) begin
              read_start <= 1'b1;
              state <= S_DCC_WAIT;
            end
          end

          S_DCC_WAIT: begin
            if (read_done) state <= S_DCC_JUDGE;
          end

          // The delay sweep reads once a code. The check of its edge reads DCC_READS times. A
          // Vref code that both slicers pass is read twice, and one that only one slicer passes
          // up to DCC_READS times, because that is where a lucky burst would move the balance.
          S_DCC_JUDGE: begin
            decisions <= decisions + 1'b1;
            last_burst <= burst;
            dcc_reads <= dcc_reads + 3'd1;
            dcc_rise_ok <= dcc_rise_now;
            dcc_fall_ok <= dcc_fall_now;
            if (decisions == 10'(DCC_LIMIT - 1)) begin
              state <= S_DCC_END;
            end else if (dcc_phase != 2'd0 && dcc_reads != 3'(DCC_READS - 1)
                         && (dcc_phase == 2'd1 ? dcc_rise_now && dcc_fall_now
                             : dcc_rise_now != dcc_fall_now || dcc_rise_now && dcc_reads == 3'd0)) begin
              state <= S_DCC_READ;
            end else begin
              case (dcc_phase)
                // both slicers' right edge, behind a passing run of DCC_MIN_RUN codes or more
                2'd0: begin
                  if (dcc_rise_now && dcc_fall_now && !dcc_in_eye) dcc_left <= dcc_delay;
                  dcc_in_eye <= dcc_rise_now && dcc_fall_now;
                  if (!(dcc_rise_now && dcc_fall_now) && dcc_in_eye && dcc_delay - dcc_left >= DCC_MIN_RUN) begin
                    dcc_delay <= dcc_delay - 7'd1;
                    dcc_phase <= 2'd1;
                    state <= S_DCC_SET;
                  end else if (dcc_delay == 7'd127) begin
                    // The edge lies beyond the delay range (the half bin), so the code converted
                    // from the other bin stands.
                    dcc_found <= set_trained[V_DCC];
                    state <= S_DCC_END;
                  end else begin
                    dcc_delay <= dcc_delay + 7'd1;
                    state <= S_DCC_SET;
                  end
                end

                // the edge code must pass every read, else the code before it is taken
                2'd1: begin
                  if (dcc_rise_now && dcc_fall_now) begin
                    dcc_phase <= 2'd2;
                    dcc_code <= 4'(dcc_middle - 5'd1);
                    dcc_seen <= 1'b0;
                    dcc_rise_top <= dcc_below;
                    dcc_fall_top <= dcc_below;
                    state <= S_DCC_SET;
                  end else if (dcc_delay != 7'd0) begin
                    dcc_delay <= dcc_delay - 7'd1;
                    state <= S_DCC_SET;
                  end else begin
                    state <= S_DCC_END;
                  end
                end

                // a Vref run of both slicers at one DCC code, then the next bisection step
                default: begin
                  if (dcc_rise_now) dcc_rise_top <= 8'(dcc_vref);
                  if (dcc_fall_now) dcc_fall_top <= 8'(dcc_vref);
                  if (dcc_rise_now || dcc_fall_now) dcc_seen <= 1'b1;
                  if ((dcc_seen && !dcc_rise_now && !dcc_fall_now) || dcc_vref == 6'd63) begin
                    if (!dcc_raise) begin
                      dcc_high <= dcc_middle;
                      dcc_high_balance <= dcc_none ? 8'sd127 : dcc_balance;
                    end else begin
                      dcc_low <= dcc_middle;
                      dcc_low_balance <= dcc_none ? -8'sd127 : dcc_balance;
                    end
                    if (!dcc_raise ? dcc_middle - dcc_low > 5'd1 : dcc_high - dcc_middle > 5'd1) begin
                      dcc_code <= !dcc_raise ? 4'(((6'(dcc_low) + 6'(dcc_middle)) >> 1) - 6'd1)
                                             : 4'(((6'(dcc_middle) + 6'(dcc_high)) >> 1) - 6'd1);
                      dcc_vref <= dcc_base;
                      dcc_seen <= 1'b0;
                      dcc_rise_top <= dcc_below;
                      dcc_fall_top <= dcc_below;
                      state <= S_DCC_SET;
                    end else begin
                      state <= S_DCC_CHOOSE;
                    end
                  end else begin
                    dcc_vref <= dcc_vref + 6'd1;
                    state <= S_DCC_SET;
                  end
                end
              endcase
            end
          end

          // The bounds are adjacent. A bound at either end of the range keeps that end's code,
          // otherwise the code whose runs differ less is taken.
          S_DCC_CHOOSE: begin
            if (dcc_high == 5'd17) begin
              dcc_code <= 4'd15;
              dcc_keep <= 1'b1;
            end else if (dcc_low == 5'd0) begin
              dcc_code <= 4'd0;
              dcc_keep <= 1'b1;
            end else begin
              dcc_code <= dcc_high_balance <= -dcc_low_balance ? 4'(dcc_high - 5'd1) : 4'(dcc_low - 5'd1);
              dcc_found <= 1'b1;
            end
            state <= S_DCC_END;
          end

          S_DCC_END: begin
            drive_delay <= result_delay;
            drive_vref <= result_vref;
            if (dcc_found) value_converged[V_DCC] <= 1'b1;
            else value_timeout[V_DCC] <= 1'b1;
            if (dcc_found || dcc_keep) begin
              result_dcc <= dcc_code;
              drive_dcc <= dcc_code;
              commit_values[V_DCC] <= 1'b1;
            end else begin
              result_dcc <= set_dcc;
              drive_dcc <= set_dcc;
            end
            wait_count <= 11'(VREF_SETTLE);
            state <= S_DCC_REST;
          end

          // the pass's Vref settles again before the eye reads
          S_DCC_REST: begin
            if (wait_count == 0) state <= S_EYE_BEGIN;
            else wait_count <= wait_count - 1'b1;
          end

          // Eye. Sweep 0 finds the sample delay at the start Vref, sweep 3 finds the eye's level
          // at the end of the first eye, sweep 1 centres Vref at the sample delay, sweep 2 finds
          // the delay again at the new Vref.
          S_EYE_BEGIN: begin
            value_started[V_EYE] <= 1'b1;
            search_start <= 1'b1;
            decisions <= '0;
            eye_sweep <= 2'd0;
            eye_phase <= '0;
            eye_code <= '0;
            eye_failed <= 1'b0;
            eye_placed <= 1'b0;
            placed_half <= '0;
            sample_wait <= '0;
            edge_seen <= 1'b0;
            level_valid <= 1'b0;
            state <= S_EYE_SET;
          end

          S_EYE_SET: begin
            if (eye_sweep[0]) drive_vref <= eye_code[5:0];
            else drive_delay <= eye_code;
            if (eye_sweep == 2'd3) drive_delay <= level_delay;
            readback_wait <= '0;
            wait_count <= eye_sweep[0] ? 11'(VREF_SETTLE) : 11'd0;
            state <= S_EYE_SETTLE;
          end

          S_EYE_SETTLE: begin
            if (!readback_match) begin
              if (readback_wait == 5'(READBACK_LIMIT)) begin
                eye_failed <= 1'b1;
                state <= S_EYE_END;
              end else begin
                readback_wait <= readback_wait + 1'b1;
              end
            end else if (wait_count != 0) begin
              wait_count <= wait_count - 1'b1;
            end else begin
              state <= S_EYE_READ;
            end
          end

          S_EYE_READ: begin
            if (!read_busy) begin
              read_start <= 1'b1;
              state <= S_EYE_WAIT;
            end
          end

          S_EYE_WAIT: begin
            if (read_done) state <= S_EYE_JUDGE;
          end

          S_EYE_JUDGE: begin
            decisions <= decisions + 1'b1;
            last_burst <= burst;
            if (decisions == 10'(EYE_LIMIT - 1)) begin
              eye_failed <= 1'b1;
              state <= S_EYE_END;
            end else if (eye_sweep == 2'd3) begin
              // The run holds the start Vref, which passed at this delay in sweep 0. It is
              // followed down from there to its lower edge, then up to its upper edge.
              if (eye_phase == 2'd0) begin
                if (read_pass) vref_low <= eye_code[5:0];
                if (read_pass && eye_code != 7'd0) begin
                  eye_code <= eye_code - 7'd1;
                  state <= S_EYE_SET;
                end else if (!read_pass && eye_code[5:0] == result_vref) begin
                  run_found <= 1'b0;
                  state <= S_EYE_LEVEL;
                end else if (result_vref == 6'd63) begin
                  run_found <= 1'b1;
                  state <= S_EYE_LEVEL;
                end else begin
                  eye_phase <= 2'd1;
                  eye_code <= 7'(result_vref) + 7'd1;
                  state <= S_EYE_SET;
                end
              end else begin
                if (read_pass) vref_high <= eye_code[5:0];
                if (read_pass && eye_code != 7'd63) begin
                  eye_code <= eye_code + 7'd1;
                  state <= S_EYE_SET;
                end else begin
                  run_found <= 1'b1;
                  state <= S_EYE_LEVEL;
                end
              end
            end else if (eye_sweep == 2'd1) begin
              // first passing run of Vref codes
              if (read_pass) begin
                if (eye_phase == 2'd0) vref_low <= eye_code[5:0];
                vref_high <= eye_code[5:0];
                eye_phase <= 2'd1;
              end
              if (!read_pass && eye_phase == 2'd1 && vref_run_short && eye_code != 7'd63) begin
                eye_phase <= 2'd0;
                eye_code <= eye_code + 7'd1;
                state <= S_EYE_SET;
              end else if ((!read_pass && eye_phase == 2'd1) || eye_code == 7'd63) begin
                if (read_pass || eye_phase == 2'd1) begin
                  state <= S_EYE_PLACE;
                end else begin
                  eye_failed <= 1'b1;
                  state <= S_EYE_END;
                end
              end else begin
                eye_code <= eye_code + 7'd1;
                state <= S_EYE_SET;
              end
            end else begin
              // delay phases, 0 before the first eye, 1 in it, 2 in the gap and 3 in the next eye
              case (eye_phase)
                2'd0: if (read_pass) begin
                  left_first <= eye_code;
                  right_first <= eye_code;
                  eye_phase <= 2'd1;
                end
                2'd1: if (read_pass) right_first <= eye_code;
                      else if (left_first != 7'd0 && first_narrow) eye_phase <= 2'd0;
                      else eye_phase <= 2'd2;
                2'd2: if (read_pass) begin
                  left_next <= eye_code;
                  right_next <= eye_code;
                  eye_phase <= 2'd3;
                end
                default: if (read_pass) right_next <= eye_code;
                         else if (next_narrow) eye_phase <= 2'd2;
              endcase
              next_closed <= eye_phase == 2'd3 && !read_pass && !next_narrow;
              if ((eye_phase == 2'd3 && !read_pass && !next_narrow) || eye_code == 7'd127) begin
                state <= S_EYE_CHOOSE;
              end else begin
                eye_code <= eye_code + 7'd1;
                state <= S_EYE_SET;
              end
            end
          end

          // Placement of the sample point, in order of preference. With code 0 inside the first
          // eye, its right edge less half the next eye's width, or code 0 when that point lies
          // before code 0; with both edges of the first eye in range, its
          // middle; with only the gap to the next eye in range, the middle of
          // the gap less half a UI; otherwise the stored sample point in ps, placed again with
          // the new ring figures (the half bin, whose UI is longer than half the delay range).
          S_EYE_CHOOSE: begin
            if (eye_sweep == 2'd0) edge_seen <= eye_phase >= 2'd2;
            if (next_closed && left_first == 7'd0) begin
              // When code 0 lies past the middle of the first eye the point falls before code 0
              // and code 0 is driven. The next eye is never centred instead, because no strobe
              // edge would clock bit 0 of a read there.
              placed_half <= late_first;
              state <= S_EYE_PLACE;
            end else if (eye_phase >= 2'd2 && left_first != 7'd0) begin
              placed_half <= 11'(left_first) + 11'(right_first);
              state <= S_EYE_PLACE;
            end else if (eye_phase == 2'd3 && result_step_q8 != 16'd0) begin
              // half a UI in ps times 256 over the step gives half a UI in codes
              divide_dividend <= bin ? 32'd200000 : 32'd100000;
              divide_divisor <= 32'(result_step_q8);
              divide_start <= 1'b1;
              state <= S_EYE_GAP;
            end else if (eye_sweep == 2'd0 && set_trained[V_EYE] && result_step_q8 != 16'd0
                         && set_sample_ps >= result_code0_ps) begin
              divide_dividend <= 32'(set_sample_ps - result_code0_ps) << 8;
              divide_divisor <= 32'(result_step_q8);
              divide_start <= 1'b1;
              state <= S_EYE_CONVERT;
            end else begin
              eye_failed <= 1'b1;
              state <= S_EYE_END;
            end
          end

          S_EYE_GAP: begin
            if (divide_finished) begin
              placed_half <= 11'(right_first) + 11'(left_next) - 11'({quotient_rounded[9:0], 1'b0});
              state <= S_EYE_PLACE;
            end
          end

          S_EYE_CONVERT: begin
            if (divide_finished) begin
              if (quotient_rounded > 32'd127) begin
                eye_failed <= 1'b1;
                state <= S_EYE_END;
              end else begin
                result_delay <= 7'(quotient_rounded);
                drive_delay <= 7'(quotient_rounded);
                eye_placed <= 1'b1;
                eye_sweep <= 2'd1;
                eye_phase <= '0;
                eye_code <= '0;
                state <= S_EYE_SET;
              end
            end
          end

          S_EYE_PLACE: begin
            if (eye_sweep == 2'd1) begin
              result_vref <= vref_centre;
              drive_vref <= vref_centre;
              if (level_valid) result_level <= level_code;
              else if (!set_trained[V_EYE]) result_level <= vref_centre;
              eye_sweep <= 2'd2;
              eye_phase <= '0;
              eye_code <= '0;
              if (eye_placed) state <= S_EYE_END;
              else state <= S_EYE_SET;
            end else begin
              result_delay <= sample_code;
              drive_delay <= sample_code;
              if (eye_sweep == 2'd0) begin
                // the level sweep needs the first eye's right edge
                eye_sweep <= edge_seen ? 2'd3 : 2'd1;
                level_delay <= right_first;
                level_retried <= 1'b0;
                vref_low <= result_vref;
                vref_high <= result_vref;
                eye_phase <= '0;
                eye_code <= edge_seen ? 7'(result_vref) : 7'd0;
                state <= S_EYE_SET;
              end else begin
                state <= S_EYE_END;
              end
            end
          end

          // A level counts only with both edges inside the ladder. Vref is centred at the
          // sample delay next, whatever the level sweep found.
          S_EYE_LEVEL: begin
            eye_phase <= '0;
            vref_low <= result_vref;
            vref_high <= result_vref;
            if (run_found && vref_inside && !vref_run_short) begin
              level_valid <= 1'b1;
              level_code <= vref_middle;
            end
            if ((!run_found || vref_run_short) && !level_retried && level_delay >= LEVEL_BACK) begin
              level_retried <= 1'b1;
              level_delay <= level_delay - LEVEL_BACK;
              eye_code <= 7'(result_vref);
            end else begin
              eye_sweep <= 2'd1;
              eye_code <= '0;
              drive_delay <= result_delay;
            end
            state <= S_EYE_SET;
          end

          S_EYE_END: begin
            if (eye_failed) begin
              value_timeout[V_EYE] <= 1'b1;
              result_vref <= set_trained[V_EYE] ? set_vref : VREF_START;
              result_level <= set_trained[V_EYE] ? set_level : VREF_START;
              result_delay <= set_delay;
              drive_vref <= set_trained[V_EYE] ? set_vref : VREF_START;
              drive_delay <= set_delay;
              readback_wait <= '0;
              state <= S_COMMIT_WAIT;
            end else if (sample_wait != 2'd3) begin
              sample_wait <= sample_wait + 2'd1;
            end else begin
              result_sample_ps <= sample_ps > lead_ps ? sample_ps - lead_ps : '0;
              result_sample_k <= sample_k;
              value_converged[V_EYE] <= 1'b1;
              commit_values[V_EYE] <= 1'b1;
              readback_wait <= '0;
              state <= S_COMMIT_WAIT;
            end
          end

          // the results are committed once the block inputs read them back
          S_COMMIT_WAIT: begin
            if (readback_match) begin
              state <= S_COMMIT;
            end else if (readback_wait == 5'(READBACK_LIMIT)) begin
              commit_values <= '0;
              state <= S_COMMIT;
            end else begin
              readback_wait <= readback_wait + 1'b1;
            end
          end

          S_COMMIT: begin
            commit <= 1'b1;
            commit_mask <= commit_values;
            state <= S_CONVERT_WAIT;
          end

          S_CONVERT_WAIT: begin
            if (convert_done) begin
              pass_done <= 1'b1;
              state <= S_IDLE;
            end
          end

          // An aborted pass drops its results. The deserialiser pointers are reset only if the
          // ring ran since their last reset, because every word here delays the bin switch.
          default: begin
            if (!read_busy) begin
              drive_pu <= set_pu;
              drive_pd <= set_pd;
              drive_vref <= set_trained[V_EYE] ? set_vref : VREF_START;
              drive_delay <= set_delay;
              drive_trim_rise <= set_trim_rise;
              drive_trim_fall <= set_trim_fall;
              drive_dcc <= set_dcc;
            end
            if (!read_busy && ring_ran) begin
              ptr_rst <= 1'b1;
              wait_count <= 11'(PTR_RESET_WORDS);
              after_pointer_reset <= S_IDLE;
              state <= S_PTR_RESET;
            end else if (!read_busy) begin
              state <= S_IDLE;
            end
          end

        endcase
      end
    end
  end

  assign busy = state != S_IDLE;
  assign committing = state == S_COMMIT || state == S_CONVERT_WAIT;

  function automatic logic [5*DQ_BITS-1:0] pack_trims(input logic [5*SLICERS-1:0] codes,
                                                       input logic fall);
    return fall ? codes[5*SLICERS-1:5*DQ_BITS] : codes[5*DQ_BITS-1:0];
  endfunction

endmodule
