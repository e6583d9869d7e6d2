`timescale 1ps/1fs

// One code set per bin, each trained value with its tag and its started, converged, committed
// and timeout counts. A commit writes the values that converged into the set of the bin in
// force and then converts that set into the other bin's: bin-independent values are copied and
// the sample point moves to (k' + 1/2) UI of the other bin plus the measured strobe offset.
// The other bin's Vref is the eye's level, not this bin's Vref, because Vref follows the
// sample phase and the level does not follow the rate.
// A conversion with no k' in the delay range leaves the other bin's eye untrained and counts a
// failure. Valid is the combinational comparison of each tag with the present readings, widened
// by the guard.
module code_store #(
  parameter int DQ_BITS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bin,
  input  logic signed [7:0] temp_c,
  input  logic [10:0] vdd_mv,

  input  logic commit,
  input  logic [phy_pkg::VALUES-1:0] commit_mask,
  input  logic [2:0] commit_temp_band,
  input  logic [1:0] commit_supply_band,
  input  logic [5:0] result_pu,
  input  logic [5:0] result_pd,
  input  logic [5:0] result_vref,
  input  logic [6:0] result_delay,
  input  logic [5*DQ_BITS-1:0] result_trim_rise,
  input  logic [5*DQ_BITS-1:0] result_trim_fall,
  input  logic [15:0] result_step_q8,
  input  logic [15:0] result_code0_ps,
  input  logic [15:0] result_flight_ps,
  input  logic [15:0] result_sample_ps,
  input  logic [2:0] result_sample_k,
  input  logic [5:0] result_level,
  input  logic [3:0] result_dcc,
  output logic convert_done,
  output logic convert_fail,

  input  logic [phy_pkg::VALUES-1:0] value_started,
  input  logic [phy_pkg::VALUES-1:0] value_converged,
  input  logic [phy_pkg::VALUES-1:0] value_timeout,
  output logic [phy_pkg::VALUES-1:0] value_committed,

  // set of the bin in force
  output logic [phy_pkg::VALUES-1:0] set_trained,
  output logic [phy_pkg::VALUES-1:0] set_matched,
  output logic set_valid,
  output logic [5:0] set_pu,
  output logic [5:0] set_pd,
  output logic [5:0] set_vref,
  output logic [6:0] set_delay,
  output logic [5*DQ_BITS-1:0] set_trim_rise,
  output logic [5*DQ_BITS-1:0] set_trim_fall,
  output logic [15:0] set_step_q8,
  output logic [15:0] set_code0_ps,
  output logic [15:0] set_flight_ps,
  output logic [5:0] set_latency_ck,
  output logic [6:0] set_arm_rise,
  output logic [6:0] set_arm_fall,
  output logic [15:0] set_sample_ps,
  output logic [2:0] set_sample_k,
  output logic [5:0] set_level,
  output logic [3:0] set_dcc,
  output logic [2:0] pass_temp_band,
  output logic [1:0] pass_supply_band,
  output logic pass_trained,

  input  logic [7:0] reg_addr,
  output logic [31:0] reg_data
);

  import phy_pkg::*;

  // Guard of the tag match. A tag stays matched until the reading passes its band edge by G,
  // at least the trigger hysteresis (2 LSB) plus the fastest ramp over two deferral bounds and
  // two longest passes. In the half bin that time is 2 x (6.4 us + 256 us) = 0.525 ms, or
  // 5.25 C at 10 C/ms and 26.2 mV at 50 mV/ms, rounded up here.
  localparam int TEMP_GUARD = 8;
  localparam int SUPPLY_GUARD = 29;

  // set fields, index 0 full bin and 1 half bin
  logic [5:0] pu_set [2];
  logic [5:0] pd_set [2];
  logic [5:0] vref_set [2];
  logic [6:0] delay_set [2];
  logic [5*DQ_BITS-1:0] trim_rise_set [2];
  logic [5*DQ_BITS-1:0] trim_fall_set [2];
  logic [15:0] step_set [2];
  logic [15:0] code0_set [2];
  logic [15:0] flight_set [2];
  logic [15:0] sample_ps_set [2];
  logic [2:0] sample_k_set [2];
  logic [5:0] level_set [2];
  logic [3:0] dcc_set [2];

  // tags per bin and value
  logic trained [2][VALUES];
  logic [2:0] tag_temp [2][VALUES];
  logic [1:0] tag_supply [2][VALUES];
  logic [2:0] pass_temp [2];
  logic [1:0] pass_supply [2];
  logic pass_done_once [2];

  // Read-gate latency and arm steps of each set in its own bin, registered to keep the
  // rounding off the read path. They follow a new flight time one clock later.
  logic [5:0] latency [2];
  logic [6:0] arm_rise [2];
  logic [6:0] arm_fall [2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latency[0] <= '0;
      latency[1] <= '0;
      arm_rise[0] <= '0;
      arm_rise[1] <= '0;
      arm_fall[0] <= '0;
      arm_fall[1] <= '0;
    end else begin
      latency[0] <= latency_ck(flight_set[0], 1'b0);
      latency[1] <= latency_ck(flight_set[1], 1'b1);
      arm_rise[0] <= arm_rise_step(flight_set[0]);
      arm_rise[1] <= arm_rise_step(flight_set[1]);
      arm_fall[0] <= arm_fall_step(arm_rise_step(flight_set[0]), 1'b0);
      arm_fall[1] <= arm_fall_step(arm_rise_step(flight_set[1]), 1'b1);
    end
  end

  // counts per value: started, converged, committed, timeout
  logic [15:0] counts [VALUES][4];
  logic [15:0] convert_failures;

  // tag match with guard
  function automatic logic band_matched(input logic is_trained, input logic [2:0] temp_tag,
                                        input logic [1:0] supply_tag,
                                        input logic signed [7:0] celsius,
                                        input logic [10:0] millivolt);
    logic signed [12:0] reading;
    reading = 13'(signed'({2'b00, millivolt}));
    return is_trained
        && 10'(celsius) < temp_high(temp_tag) + 10'(TEMP_GUARD)
        && 10'(celsius) >= temp_low(temp_tag) - 10'(TEMP_GUARD)
        && reading >= supply_low(supply_tag) - 13'(SUPPLY_GUARD)
        && reading < supply_high(supply_tag) + 13'(SUPPLY_GUARD);
  endfunction

  always_comb begin
    for (int v = 0; v < VALUES; v++) begin
      set_trained[v] = trained[bin][v];
      set_matched[v] = band_matched(trained[bin][v], tag_temp[bin][v], tag_supply[bin][v], temp_c, vdd_mv);
    end
  end

  // reads need the trims, the ring, the gate and the eye of the bin in force
  assign set_valid = set_matched[V_TRIM] && set_matched[V_RING] && set_matched[V_GATE] && set_matched[V_EYE];

  assign set_pu = pu_set[bin];
  assign set_pd = pd_set[bin];
  assign set_vref = vref_set[bin];
  assign set_delay = delay_set[bin];
  assign set_trim_rise = trim_rise_set[bin];
  assign set_trim_fall = trim_fall_set[bin];
  assign set_step_q8 = step_set[bin];
  assign set_code0_ps = code0_set[bin];
  assign set_flight_ps = flight_set[bin];
  assign set_latency_ck = latency[bin];
  assign set_arm_rise = arm_rise[bin];
  assign set_arm_fall = arm_fall[bin];
  assign set_sample_ps = sample_ps_set[bin];
  assign set_sample_k = sample_k_set[bin];
  assign set_level = level_set[bin];
  assign set_dcc = dcc_set[bin];
  assign pass_temp_band = pass_temp[bin];
  assign pass_supply_band = pass_supply[bin];
  assign pass_trained = pass_done_once[bin];

  // conversion into the other bin
  typedef enum logic [2:0] {C_IDLE, C_COPY, C_TARGET, C_DIVIDE, C_WAIT, C_DONE} convert_state_t;

  convert_state_t convert_state;
  logic source;
  logic target;
  logic signed [21:0] offset_eps;
  logic signed [21:0] target_eps;
  logic signed [21:0] span_eps;
  logic [13:0] source_half_ui;
  logic [13:0] target_half_ui;
  logic divide_start;
  logic [31:0] divide_dividend;
  logic [31:0] divide_divisor;
  logic [31:0] code_rounded;
  logic divide_finished;

  assign target = ~source;
  // half a UI in eighths of a ps
  assign source_half_ui = source ? 14'(UI_EPS_FULL) : 14'(UI_EPS_FULL / 2);
  assign target_half_ui = target ? 14'(UI_EPS_FULL) : 14'(UI_EPS_FULL / 2);
  assign target_eps = offset_eps + 22'(target_half_ui);
  assign span_eps = target_eps - 22'({code0_set[source], 3'b000});

  // the rounded code is registered and used one clock after the divider's done
  udiv_round #(.WIDTH(32)) divider (
    .clk(clk),
    .rst_n(rst_n),
    .start(divide_start),
    .dividend(divide_dividend),
    .divisor(divide_divisor),
    .rounded(code_rounded),
    .finished(divide_finished)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 2; b++) begin
        pu_set[b] <= '0;
        pd_set[b] <= '0;
        vref_set[b] <= '0;
        delay_set[b] <= '0;
        trim_rise_set[b] <= '0;
        trim_fall_set[b] <= '0;
        step_set[b] <= '0;
        code0_set[b] <= '0;
        flight_set[b] <= '0;
        sample_ps_set[b] <= '0;
        sample_k_set[b] <= '0;
        level_set[b] <= '0;
        // the DCC's centre code, no correction
        dcc_set[b] <= 4'd8;
        pass_temp[b] <= '0;
        pass_supply[b] <= '0;
        pass_done_once[b] <= 1'b0;
        for (int v = 0; v < VALUES; v++) begin
          trained[b][v] <= 1'b0;
          tag_temp[b][v] <= '0;
          tag_supply[b][v] <= '0;
        end
      end
      for (int v = 0; v < VALUES; v++) begin
        for (int c = 0; c < 4; c++) counts[v][c] <= '0;
      end
      convert_failures <= '0;
      value_committed <= '0;
      convert_state <= C_IDLE;
      convert_done <= 1'b0;
      convert_fail <= 1'b0;
      source <= 1'b0;
      offset_eps <= '0;
      divide_start <= 1'b0;
      divide_dividend <= '0;
      divide_divisor <= '0;
    end else begin
      value_committed <= '0;
      convert_done <= 1'b0;
      convert_fail <= 1'b0;
      divide_start <= 1'b0;

      for (int v = 0; v < VALUES; v++) begin
        if (value_started[v] && counts[v][0] != 16'hFFFF) counts[v][0] <= counts[v][0] + 1'b1;
        if (value_converged[v] && counts[v][1] != 16'hFFFF) counts[v][1] <= counts[v][1] + 1'b1;
        if (value_timeout[v] && counts[v][3] != 16'hFFFF) counts[v][3] <= counts[v][3] + 1'b1;
      end

      case (convert_state)
        C_IDLE: begin
          if (commit) begin
            // commit into the bin in force
            for (int v = 0; v < VALUES; v++) begin
              if (commit_mask[v]) begin
                trained[bin][v] <= 1'b1;
                tag_temp[bin][v] <= commit_temp_band;
                tag_supply[bin][v] <= commit_supply_band;
                if (counts[v][2] != 16'hFFFF) counts[v][2] <= counts[v][2] + 1'b1;
              end
            end
            value_committed <= commit_mask;
            if (commit_mask[V_ZQ_PU]) pu_set[bin] <= result_pu;
            if (commit_mask[V_ZQ_PD]) pd_set[bin] <= result_pd;
            if (commit_mask[V_TRIM]) begin
              trim_rise_set[bin] <= result_trim_rise;
              trim_fall_set[bin] <= result_trim_fall;
            end
            if (commit_mask[V_RING]) begin
              step_set[bin] <= result_step_q8;
              code0_set[bin] <= result_code0_ps;
            end
            if (commit_mask[V_GATE]) flight_set[bin] <= result_flight_ps;
            if (commit_mask[V_DCC]) dcc_set[bin] <= result_dcc;
            if (commit_mask[V_EYE]) begin
              vref_set[bin] <= result_vref;
              delay_set[bin] <= result_delay;
              sample_ps_set[bin] <= result_sample_ps;
              sample_k_set[bin] <= result_sample_k;
              level_set[bin] <= result_level;
            end
            pass_temp[bin] <= commit_temp_band;
            pass_supply[bin] <= commit_supply_band;
            pass_done_once[bin] <= 1'b1;
            source <= bin;
            convert_state <= C_COPY;
          end
        end

        // bin-independent values and their tags go across as they are
        C_COPY: begin
          pu_set[target] <= pu_set[source];
          pd_set[target] <= pd_set[source];
          vref_set[target] <= trained[source][V_EYE] ? level_set[source] : vref_set[source];
          level_set[target] <= level_set[source];
          trim_rise_set[target] <= trim_rise_set[source];
          trim_fall_set[target] <= trim_fall_set[source];
          step_set[target] <= step_set[source];
          code0_set[target] <= code0_set[source];
          flight_set[target] <= flight_set[source];
          // The strobe's duty-cycle distortion is a time set by its edges, not by the rate, so
          // the DCC code holds in both bins.
          dcc_set[target] <= dcc_set[source];
          for (int v = 0; v < VALUES; v++) begin
            if (v != V_EYE) begin
              trained[target][v] <= trained[source][v];
              tag_temp[target][v] <= tag_temp[source][v];
              tag_supply[target][v] <= tag_supply[source][v];
            end
          end
          pass_temp[target] <= pass_temp[source];
          pass_supply[target] <= pass_supply[source];
          pass_done_once[target] <= pass_done_once[source];
          // strobe offset, the sample point less (k + 1/2) UI of the source bin
          offset_eps <= 22'({sample_ps_set[source], 3'b000})
                        - 22'({1'b0, sample_k_set[source], 1'b1}) * 22'(source_half_ui);
          if (trained[source][V_EYE] && step_set[source] != 16'd0) begin
            convert_state <= C_TARGET;
          end else begin
            trained[target][V_EYE] <= 1'b0;
            convert_state <= C_DONE;
          end
        end

        // Only k' = 0 gives bit 0 of a read a strobe edge, so the target is always the centre of
        // eye 0. A centre before code 0 is driven as code 0 and stored as it is.
        C_TARGET: begin
          if (!span_eps[21]) begin
            // code = span / step, with the step in 1/256 ps and the span in 1/8 ps
            divide_dividend <= 32'(span_eps) << 5;
            divide_divisor <= 32'(step_set[source]);
            divide_start <= 1'b1;
            convert_state <= C_DIVIDE;
          end else begin
            convert_state <= C_WAIT;
          end
        end

        C_DIVIDE: begin
          if (divide_finished) begin
            convert_state <= C_WAIT;
          end
        end

        // a code past 127 fails
        C_WAIT: begin
          if (span_eps[21] || code_rounded <= 32'd127) begin
            delay_set[target] <= span_eps[21] ? 7'd0 : 7'(code_rounded);
            sample_ps_set[target] <= 16'((target_eps + 22'sd4) >>> 3);
            sample_k_set[target] <= '0;
            trained[target][V_EYE] <= trained[source][V_EYE];
            tag_temp[target][V_EYE] <= tag_temp[source][V_EYE];
            tag_supply[target][V_EYE] <= tag_supply[source][V_EYE];
          end else begin
            trained[target][V_EYE] <= 1'b0;
            convert_fail <= 1'b1;
            if (convert_failures != 16'hFFFF) convert_failures <= convert_failures + 1'b1;
          end
          convert_state <= C_DONE;
        end

        default: begin
          convert_done <= 1'b1;
          convert_state <= C_IDLE;
        end
      endcase
    end
  end

  // registers
  logic [3:0] field;
  logic set_bin;

  assign field = reg_addr[3:0];
  assign set_bin = reg_addr[4];

  always_comb begin
    reg_data = '0;
    if (reg_addr >= R_COUNTS && reg_addr < R_COUNTS + 8'(4 * VALUES)) begin
      reg_data = {16'd0, counts[3'((reg_addr - R_COUNTS) >> 2)][2'(reg_addr - R_COUNTS)]};
    end else if (reg_addr >= R_TAGS && reg_addr < R_TAGS + 8'(2 * VALUES)) begin
      reg_data = {24'd0,
                  band_matched(trained[reg_addr[0]][3'((reg_addr - R_TAGS) >> 1)],
                               tag_temp[reg_addr[0]][3'((reg_addr - R_TAGS) >> 1)],
                               tag_supply[reg_addr[0]][3'((reg_addr - R_TAGS) >> 1)], temp_c, vdd_mv),
                  trained[reg_addr[0]][3'((reg_addr - R_TAGS) >> 1)], reg_addr[0],
                  tag_temp[reg_addr[0]][3'((reg_addr - R_TAGS) >> 1)],
                  tag_supply[reg_addr[0]][3'((reg_addr - R_TAGS) >> 1)]};
    end else if (reg_addr >= R_SET && reg_addr < R_SET + 8'd32) begin
      case (int'(field))
        F_PU: reg_data = {26'd0, pu_set[set_bin]};
        F_PD: reg_data = {26'd0, pd_set[set_bin]};
        F_VREF: reg_data = {26'd0, vref_set[set_bin]};
        F_DELAY: reg_data = {25'd0, delay_set[set_bin]};
        F_SAMPLE_PS: reg_data = {16'd0, sample_ps_set[set_bin]};
        F_SAMPLE_K: reg_data = {29'd0, sample_k_set[set_bin]};
        F_STEP_Q8: reg_data = {16'd0, step_set[set_bin]};
        F_CODE0_PS: reg_data = {16'd0, code0_set[set_bin]};
        F_FLIGHT_PS: reg_data = {16'd0, flight_set[set_bin]};
        F_LATENCY_CK: reg_data = {26'd0, latency[set_bin]};
        F_ARM_RISE: reg_data = {25'd0, arm_rise[set_bin]};
        // word alignment, the first word edge and the bit shift k (bank 0 holds word 0)
        F_ALIGNMENT: reg_data = {16'd0, 2'd0, 1'b0, first_word_edge(latency[set_bin]),
                                 5'd0, sample_k_set[set_bin]};
        F_ARM_FALL: reg_data = {25'd0, arm_fall[set_bin]};
        F_LEVEL: reg_data = {26'd0, level_set[set_bin]};
        F_DCC: reg_data = {28'd0, dcc_set[set_bin]};
        F_VALID: reg_data = {25'd0, trained[set_bin][6], trained[set_bin][5], trained[set_bin][4], trained[set_bin][3],
                             trained[set_bin][2], trained[set_bin][1], trained[set_bin][0]};
        default: reg_data = '0;
      endcase
    end else if (reg_addr >= R_TRIMS && reg_addr < R_TRIMS + 8'd32 && int'(reg_addr[3:0]) < DQ_BITS) begin
      reg_data = {22'd0, trim_fall_set[reg_addr[4]][5*int'(reg_addr[3:0]) +: 5],
                  trim_rise_set[reg_addr[4]][5*int'(reg_addr[3:0]) +: 5]};
    end else if (reg_addr == R_CONVERT_FAILS) begin
      reg_data = {16'd0, convert_failures};
    end
  end

endmodule
