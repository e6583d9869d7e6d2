`timescale 1ps/1fs

// Rule checker of the code store and the scheduler, bound into phy_ctrl:
//   bind phy_ctrl phy_ctrl_rules #(.DQ_BITS(DQ_BITS)) rules (.*, .rule_failures());
// and read as dut.rules.rule_failures. Every rule that fails adds one and prints its name.
module phy_ctrl_rules #(
  parameter int DQ_BITS = 8
) (
  input logic clk,
  input logic rst_n,
  input logic bin_req,
  input logic bin,
  input logic bin_ack,
  input logic signed [7:0] temp_c,
  input logic [10:0] vdd_mv,
  input logic [3:0] txn_in_flight,
  input logic rd_valid,
  input logic cmd_rd,
  input logic [5:0] pu,
  input logic [5:0] pd,
  input logic [5:0] vref,
  input logic [6:0] dqs_delay,
  input logic [5*DQ_BITS-1:0] trim_rise,
  input logic [5*DQ_BITS-1:0] trim_fall,
  input logic ring_en,
  input logic oe,
  input logic odt_en,

  input logic sequencer_busy,
  input logic [5:0] set_pu,
  input logic [5:0] set_pd,
  input logic [5:0] set_vref,
  input logic [6:0] set_delay,
  input logic [5*DQ_BITS-1:0] set_trim_rise,
  input logic [5*DQ_BITS-1:0] set_trim_fall,
  input logic [2:0] set_sample_k,
  input logic [phy_pkg::VALUES-1:0] set_trained,
  input logic [15:0] set_flight_ps,
  input logic [5:0] user_latency,
  input logic set_valid,
  input logic readback_match,
  input logic pass_active,
  input logic pass_start,
  input logic pass_rerun,
  input logic pass_abort,
  input logic pass_commit,
  input logic [phy_pkg::VALUES-1:0] commit_mask,
  input logic [phy_pkg::TRIGGERS-1:0] pass_trigger,
  input logic [phy_pkg::TRIGGERS-1:0] pending,
  input logic deferral,
  input logic search_start,
  input logic bin_load,
  input logic convert_fail,
  input logic [15:0] result_step_q8,
  input logic [15:0] result_code0_ps,
  input logic [15:0] result_sample_ps,
  input logic [2:0] result_sample_k,
  input logic [2:0] pass_temp_band,
  input logic [1:0] pass_supply_band,
  input logic pass_trained,

  output int rule_failures
);

  import phy_pkg::*;

  // the scheduler's bounds as the plan gives them
  localparam int HYSTERESIS = 2;
  localparam int DEFERRALS = 8;
  localparam real RAMP_C_PER_US = 0.010;
  localparam real RAMP_MV_PER_US = 0.050;
  // deferral bound and longest pass in the half bin, us
  localparam real DEFER_US = 8 * 64 * 0.0125;
  localparam real PASS_US = 20480 * 0.0125;
  // at most this many temperature or supply passes in any millisecond
  localparam int PASSES_PER_MS = 4;

  int failures [17];
  string names [17] = '{"port_code_committed", "commit_after_readback", "valid_data_tags",
                        "bin_with_ack", "ack_takes_request", "search_in_pass", "switch_no_search",
                        "start_at_idle", "deferrals_bounded", "trigger_past_edge", "passes_per_ms",
                        "abort_once", "rerun_holds_ack", "conversion", "oe_odt_exclusive",
                        "ring_code_change", "gate_latency_rounded_up"};

  function automatic void fail(input logic [4:0] rule);
    failures[rule]++;
    rule_failures++;
    if (failures[rule] <= 5) $display("rule %s failed at %0t ps", names[rule], $time);
  endfunction

  // band edges, kept apart from the design's own tables
  function automatic real temp_edge(input int band, input bit upper);
    real edges [6] = '{-1000.0, -10.0, 20.0, 50.0, 80.0, 1000.0};
    return edges[band + (upper ? 1 : 0)];
  endfunction

  function automatic real supply_edge(input int band, input bit upper);
    real edges [4] = '{-10000.0, 1170.0, 1230.0, 10000.0};
    return edges[band + (upper ? 1 : 0)];
  endfunction

  // the guard the tags need, from the ramps and bounds above
  real temp_guard_min;
  real supply_guard_min;

  initial begin
    rule_failures = 0;
    foreach (failures[i]) failures[i] = 0;
    temp_guard_min = HYSTERESIS + RAMP_C_PER_US * 2.0 * (DEFER_US + PASS_US);
    supply_guard_min = HYSTERESIS + RAMP_MV_PER_US * 2.0 * (DEFER_US + PASS_US);
  end

  logic bin_seen;
  logic started;
  int deferrals_since_start;
  int aborts_in_pass;
  int rerun_acks;
  logic last_load_valid;
  logic [2:0] load_wait;
  realtime band_pass_times [$];
  logic [TRIGGERS-1:0] pending_seen;
  logic active_seen;
  logic [6:0] delay_seen;
  logic ring_seen;
  logic user_read_switched;
  logic [3:0] txn_previous;
  logic [15:0] flight_seen;

  // conversion record
  logic converted_pending;
  logic converted_bin;
  logic converted_fail;
  logic convert_fail_seen;
  real converted_offset_ps;
  real converted_step_ps;
  real converted_code0_ps;

  function automatic real ui_ps(input logic which_bin);
    return which_bin ? 1562.5 : 781.25;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bin_seen <= bin;
      started <= 1'b0;
      deferrals_since_start <= 0;
      aborts_in_pass <= 0;
      rerun_acks <= 0;
      last_load_valid <= 1'b0;
      load_wait <= '0;
      pending_seen <= '0;
      active_seen <= 1'b0;
      delay_seen <= dqs_delay;
      ring_seen <= ring_en;
      converted_pending <= 1'b0;
      converted_bin <= 1'b0;
      converted_fail <= 1'b0;
      convert_fail_seen <= 1'b0;
      user_read_switched <= 1'b0;
      txn_previous <= '0;
      flight_seen <= '0;
    end else begin
      started <= 1'b1;

      // code store: the ports carry the committed set outside passes
      if (!sequencer_busy && (pu != set_pu || pd != set_pd || vref != set_vref || dqs_delay != set_delay
                              || trim_rise != set_trim_rise || trim_fall != set_trim_fall)) fail(0);
      if (pass_commit && !readback_match) fail(1);

      // valid data only while the read-path tags match and every code reads back
      if (cmd_rd) user_read_switched <= 1'b0;
      if (bin_ack) user_read_switched <= 1'b1;
      if (rd_valid && (!set_valid || !readback_match || user_read_switched || sequencer_busy)) fail(2);
      if (rd_valid && (!pass_trained
          || real'(temp_c) < temp_edge(int'(pass_temp_band), 1'b0) - temp_guard_min - 1.0
          || real'(temp_c) >= temp_edge(int'(pass_temp_band), 1'b1) + temp_guard_min + 1.0
          || real'(vdd_mv) < supply_edge(int'(pass_supply_band), 1'b0) - supply_guard_min - 1.0
          || real'(vdd_mv) >= supply_edge(int'(pass_supply_band), 1'b1) + supply_guard_min + 1.0)) fail(2);

      // bin handshake
      if (started && bin != bin_seen && !bin_ack) fail(3);
      if (bin_ack && bin != bin_req) fail(4);
      bin_seen <= bin;

      // searches only inside passes, and a switch to a valid set starts none
      if (search_start && !pass_active) fail(5);
      if (bin_load && !pass_active) load_wait <= 3'd3;
      if (load_wait != 0) begin
        load_wait <= load_wait - 1'b1;
        if (load_wait == 3'd1) last_load_valid <= set_valid;
      end
      if (pass_start && !pass_rerun && pass_trigger == TRIGGERS'(1 << T_BIN) && last_load_valid) fail(6);

      // A pass, a rerun too, starts at idle or after D deferrals, and never waits longer. The
      // scheduler decided on the bus state of the clock before pass_start shows.
      if (deferral) deferrals_since_start <= deferrals_since_start + 1;
      if (pass_start) begin
        if (txn_previous != 4'd0 && deferrals_since_start < DEFERRALS) fail(7);
        deferrals_since_start <= 0;
      end
      if (deferrals_since_start > DEFERRALS) fail(8);
      txn_previous <= txn_in_flight;

      // A temperature or supply trigger needs the reading h past the committed band. An aborted
      // pass hands its own triggers back for the rerun, and those were checked when they rose,
      // so the reading may have dithered back by then.
      for (int t = 0; t < 2; t++) begin
        if (pending[t] && !pending_seen[t]
            && !(active_seen && !pass_active && pass_rerun && pass_trigger[t])) begin
          if (t == T_TEMP && real'(temp_c) < temp_edge(int'(pass_temp_band), 1'b1) + HYSTERESIS
              && real'(temp_c) >= temp_edge(int'(pass_temp_band), 1'b0) - HYSTERESIS) fail(9);
          if (t == T_SUPPLY && real'(vdd_mv) < supply_edge(int'(pass_supply_band), 1'b1) + HYSTERESIS
              && real'(vdd_mv) >= supply_edge(int'(pass_supply_band), 1'b0) - HYSTERESIS) fail(9);
        end
      end
      pending_seen <= pending;
      active_seen <= pass_active;

      // passes per millisecond under a moving or dithering reading
      if (pass_start && !pass_rerun && (pass_trigger[T_TEMP] || pass_trigger[T_SUPPLY])) begin
        band_pass_times.push_back($realtime);
        while (band_pass_times.size() > 0 && $realtime - band_pass_times[0] > 1.0e9) void'(band_pass_times.pop_front());
        if (band_pass_times.size() > PASSES_PER_MS) fail(10);
      end

      // one abort per pass, and a rerun acknowledges a request only at its commit
      // A bin-switch abort sets pass_rerun with it; the switch's own acknowledge follows when
      // the bus is free, and any later one must wait for the rerun's commit.
      if (pass_abort && pass_rerun) begin
        aborts_in_pass <= aborts_in_pass + 1;
        if (aborts_in_pass >= 1) fail(11);
      end
      if (pass_start && !pass_rerun) begin
        aborts_in_pass <= 0;
        rerun_acks <= 0;
      end
      if (bin_ack && pass_active && pass_rerun) begin
        rerun_acks <= rerun_acks + 1;
        if (rerun_acks >= 1) fail(12);
      end

      // conversion: the other bin's sample point, recomputed here in ps
      if (pass_commit && commit_mask[V_EYE]) begin
        converted_pending <= 1'b1;
        converted_bin <= ~bin;
        converted_step_ps <= real'(result_step_q8) / 256.0;
        converted_code0_ps <= real'(result_code0_ps);
        converted_offset_ps <= real'(result_sample_ps) - (real'(result_sample_k) + 0.5) * ui_ps(bin);
      end
      // pass_commit comes once the conversion has finished, so its failure is remembered
      if (convert_fail) convert_fail_seen <= 1'b1;
      if (pass_start) begin
        convert_fail_seen <= 1'b0;
        converted_pending <= 1'b0;
      end
      if (pass_commit) converted_fail <= convert_fail_seen || convert_fail;
      if (converted_pending && !sequencer_busy && !pass_active && bin == converted_bin && !bin_ack) begin
        check_conversion();
        converted_pending <= 1'b0;
      end

      // The read latency in use is the stored flight rounded up to CK cycles of the bin. The
      // latency is registered, so a flight that has just changed is checked a clock later.
      if (!sequencer_busy && set_trained[V_GATE] && set_flight_ps == flight_seen && bin == bin_seen
          && int'(user_latency) != int'($ceil(real'(set_flight_ps) / (2.0 * ui_ps(bin))))) fail(16);
      flight_seen <= set_flight_ps;

      // block control rules
      if (oe && odt_en) fail(14);
      if (dqs_delay != delay_seen && ring_en && ring_seen) fail(15);
      delay_seen <= dqs_delay;
      ring_seen <= ring_en;
    end
  end

  // The target is always eye 0, because only there does bit 0 of a read have a strobe edge. A
  // target before code 0 is driven as code 0, and one past code 127 must fail.
  task automatic check_conversion();
    real target;
    real code;
    target = converted_offset_ps + 0.5 * ui_ps(converted_bin);
    code = (target - converted_code0_ps) / converted_step_ps;
    if (code < 0.0) code = 0.0;
    if (code > 127.5) begin
      if (!converted_fail || set_trained[V_EYE]) fail(13);
    end else if (converted_fail || set_sample_k != '0
                 || real'(set_delay) < code - 1.0 || real'(set_delay) > code + 1.0) begin
      fail(13);
    end
  endtask

  final begin
    foreach (failures[i]) if (failures[i] != 0) $display("rule %s failures = %0d", names[i], failures[i]);
    $display("rule_failures = %0d", rule_failures);
  end

endmodule
