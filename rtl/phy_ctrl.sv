`timescale 1ps/1fs

// Controller of the DQ lane on the word clock. The scheduler starts training passes and owns
// the bin handshake, the sequencer drives the block ports with trial codes during a pass, and
// outside passes the ports carry the code set of the bin in force from the code store. User
// reads and writes go through the word port only outside passes, and read data count as valid
// only while the tags of that set match the present readings and every code reads back.
module phy_ctrl #(
  parameter int DQ_BITS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bin_req,
  output logic bin,
  output logic bin_ack,
  input  logic signed [7:0] temp_c,
  input  logic [10:0] vdd_mv,
  input  logic pd_exit,
  input  logic warm_reset,
  input  logic [3:0] txn_in_flight,
  input  logic [8*DQ_BITS-1:0] wr_word,
  input  logic wr_valid,
  input  logic rd_req,
  output logic [8*DQ_BITS-1:0] rd_word,
  output logic rd_valid,
  output logic cmd_rd,
  output logic cmd_wr,
  output logic [8*DQ_BITS-1:0] tx_word,
  output logic [5:0] pu,
  output logic [5:0] pd,
  output logic [5:0] vref,
  output logic [6:0] dqs_delay,
  output logic [5*DQ_BITS-1:0] trim_rise,
  output logic [5*DQ_BITS-1:0] trim_fall,
  output logic [3:0] dcc,
  output logic zq_en,
  output logic zq_phase,
  output logic zq_swap,
  output logic zq_clk,
  output logic cal_en,
  output logic ring_en,
  output logic rx_en,
  output logic [3:0] arm_word,
  output logic arm_half,
  output logic ptr_rst,
  output logic oe,
  output logic odt_en,
  output logic wen,
  input  logic zq_cmp,
  input  logic [DQ_BITS-1:0] sr_rise,
  input  logic [DQ_BITS-1:0] sr_fall,
  input  logic ring_out,
  input  logic [32*DQ_BITS-1:0] banks,
  input  logic [5:0] pu_rb,
  input  logic [5:0] pd_rb,
  input  logic [5:0] vref_rb,
  input  logic [6:0] dqs_delay_rb,
  input  logic [5*DQ_BITS-1:0] trim_rise_rb,
  input  logic [5*DQ_BITS-1:0] trim_fall_rb,
  input  logic [3:0] dcc_rb,
  input  logic [7:0] reg_addr,
  output logic [31:0] reg_rdata
);

  import phy_pkg::*;

  // Events and levels the benches and the rule checker count on. Some have no reader inside
  // the design, so the unused-signal warning is waived for them.
  /* verilator lint_off UNUSEDSIGNAL */
  logic boot_done;
  logic pass_active;
  logic pass_start;
  logic pass_forced;
  logic pass_commit;
  logic read_abort;
  logic pass_abort;
  logic pass_rerun;
  logic [TRIGGERS-1:0] pass_trigger;
  logic deferral;
  logic search_start;
  logic [VALUES-1:0] value_started;
  logic [VALUES-1:0] value_converged;
  logic [VALUES-1:0] value_timeout;
  logic [VALUES-1:0] value_committed;
  logic convert_done;
  logic convert_fail;
  logic bin_load;
  logic set_valid;
  logic [3:0] deferrals_now;
  /* verilator lint_on UNUSEDSIGNAL */

  // code store
  logic [VALUES-1:0] set_trained;
  logic [VALUES-1:0] set_matched;
  logic [5:0] set_pu;
  logic [5:0] set_pd;
  logic [5:0] set_vref;
  logic [6:0] set_delay;
  logic [5*DQ_BITS-1:0] set_trim_rise;
  logic [5*DQ_BITS-1:0] set_trim_fall;
  logic [15:0] set_step_q8;
  logic [15:0] set_code0_ps;
  logic [15:0] set_flight_ps;
  logic [15:0] set_sample_ps;
  logic [2:0] set_sample_k;
  logic [5:0] set_level;
  logic [3:0] set_dcc;
  logic [2:0] pass_temp_band;
  logic [1:0] pass_supply_band;
  logic pass_trained;
  logic [31:0] store_data;

  // sequencer
  logic sequencer_busy;
  logic sequencer_committing;
  logic pass_done;
  logic [5:0] drive_pu;
  logic [5:0] drive_pd;
  logic [5:0] drive_vref;
  logic [6:0] drive_delay;
  logic [5*DQ_BITS-1:0] drive_trim_rise;
  logic [5*DQ_BITS-1:0] drive_trim_fall;
  logic [3:0] drive_dcc;
  logic sequencer_ptr_rst;
  logic train_read_start;
  logic [6:0] train_arm_rise;
  logic [6:0] train_arm_fall;
  logic [4:0] train_first_edge;
  logic [5:0] result_pu;
  logic [5:0] result_pd;
  logic [5:0] result_vref;
  logic [6:0] result_delay;
  logic [5*DQ_BITS-1:0] result_trim_rise;
  logic [5*DQ_BITS-1:0] result_trim_fall;
  logic [15:0] result_step_q8;
  logic [15:0] result_code0_ps;
  logic [15:0] result_flight_ps;
  logic [15:0] result_sample_ps;
  logic [2:0] result_sample_k;
  logic [5:0] result_level;
  logic [3:0] result_dcc;
  logic [VALUES-1:0] commit_mask;
  logic [2:0] commit_temp_band;
  logic [1:0] commit_supply_band;
  logic [3:0] read_tail;
  logic readback_match;
  logic [15:0] ring_count;

  // word port
  logic read_start;
  logic [6:0] read_arm_rise;
  logic [6:0] read_arm_fall;
  logic [4:0] read_first_edge;
  logic read_busy;
  logic [8*DQ_BITS-1:0] read_word;
  logic read_word_valid;
  logic [64*DQ_BITS-1:0] burst;
  logic read_done;
  logic write_start;
  logic write_busy;
  logic user_read;
  logic user_read_ok;
  logic user_read_start;
  logic [3:0] reads_held;
  logic [5:0] user_latency;
  logic [6:0] user_arm_rise;
  logic [6:0] user_arm_fall;

  // scheduler
  logic [TRIGGERS-1:0] pending;
  logic [15:0] pass_count;
  logic [15:0] deferral_count;
  logic [15:0] abort_count;
  logic [15:0] forced_count;
  logic [15:0] switch_count;
  logic [15:0] overrun_count;
  logic [15:0] search_count;
  logic [15:0] dropped_count;
  logic [15:0] prbs_errors;
  logic prbs_locked;
  logic pointer_hold;

  logic sequencer_commit;

  // a pass counts as committed once its results and their conversion are in the store
  assign pass_commit = pass_done;

  retrain_scheduler scheduler (
    .clk(clk),
    .rst_n(rst_n),
    .bin_req(bin_req),
    .bin(bin),
    .bin_ack(bin_ack),
    .bin_load(bin_load),
    .temp_c(temp_c),
    .vdd_mv(vdd_mv),
    .pd_exit(pd_exit),
    .warm_reset(warm_reset),
    .txn_in_flight(txn_in_flight),
    .reads_waiting(rd_req || reads_held != 4'd0),
    .port_busy(read_busy || write_busy),
    .pass_temp_band(pass_temp_band),
    .pass_supply_band(pass_supply_band),
    .pass_trained(pass_trained),
    .set_valid(set_valid),
    .sequencer_busy(sequencer_busy),
    .sequencer_committing(sequencer_committing),
    .pass_done(pass_done),
    .pass_start(pass_start),
    .pass_abort(pass_abort),
    .pass_active(pass_active),
    .pass_rerun(pass_rerun),
    .pass_forced(pass_forced),
    .pass_trigger(pass_trigger),
    .pending(pending),
    .deferral(deferral),
    .deferrals_now(deferrals_now),
    .pass_count(pass_count),
    .deferral_count(deferral_count),
    .abort_count(abort_count),
    .forced_count(forced_count),
    .switch_count(switch_count),
    .overrun_count(overrun_count)
  );

  phy_sequencer #(.DQ_BITS(DQ_BITS)) sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .bin(bin),
    .temp_c(temp_c),
    .vdd_mv(vdd_mv),
    .pass_start(pass_start),
    .pass_abort(pass_abort),
    .pass_done(pass_done),
    .busy(sequencer_busy),
    .committing(sequencer_committing),
    .set_trained(set_trained),
    .set_pu(set_pu),
    .set_pd(set_pd),
    .set_vref(set_vref),
    .set_delay(set_delay),
    .set_trim_rise(set_trim_rise),
    .set_trim_fall(set_trim_fall),
    .set_step_q8(set_step_q8),
    .set_code0_ps(set_code0_ps),
    .set_flight_ps(set_flight_ps),
    .set_sample_ps(set_sample_ps),
    .set_sample_k(set_sample_k),
    .set_level(set_level),
    .set_dcc(set_dcc),
    .drive_pu(drive_pu),
    .drive_pd(drive_pd),
    .drive_vref(drive_vref),
    .drive_delay(drive_delay),
    .drive_trim_rise(drive_trim_rise),
    .drive_trim_fall(drive_trim_fall),
    .drive_dcc(drive_dcc),
    .zq_en(zq_en),
    .zq_phase(zq_phase),
    .zq_swap(zq_swap),
    .zq_clk(zq_clk),
    .cal_en(cal_en),
    .ring_en(ring_en),
    .ptr_rst(sequencer_ptr_rst),
    .read_abort(read_abort),
    .zq_cmp(zq_cmp),
    .sr_rise(sr_rise),
    .sr_fall(sr_fall),
    .ring_count(ring_count),
    .readback_match(readback_match),
    .read_start(train_read_start),
    .read_arm_rise(train_arm_rise),
    .read_arm_fall(train_arm_fall),
    .read_first_edge(train_first_edge),
    .read_busy(read_busy),
    .read_done(read_done),
    .burst(burst),
    .result_pu(result_pu),
    .result_pd(result_pd),
    .result_vref(result_vref),
    .result_delay(result_delay),
    .result_trim_rise(result_trim_rise),
    .result_trim_fall(result_trim_fall),
    .result_step_q8(result_step_q8),
    .result_code0_ps(result_code0_ps),
    .result_flight_ps(result_flight_ps),
    .result_sample_ps(result_sample_ps),
    .result_sample_k(result_sample_k),
    .result_level(result_level),
    .result_dcc(result_dcc),
    .commit(sequencer_commit),
    .commit_mask(commit_mask),
    .commit_temp_band(commit_temp_band),
    .commit_supply_band(commit_supply_band),
    .convert_done(convert_done),
    .value_started(value_started),
    .value_converged(value_converged),
    .value_timeout(value_timeout),
    .search_start(search_start),
    .read_tail(read_tail)
  );

  code_store #(.DQ_BITS(DQ_BITS)) store (
    .clk(clk),
    .rst_n(rst_n),
    .bin(bin),
    .temp_c(temp_c),
    .vdd_mv(vdd_mv),
    .commit(sequencer_commit),
    .commit_mask(commit_mask),
    .commit_temp_band(commit_temp_band),
    .commit_supply_band(commit_supply_band),
    .result_pu(result_pu),
    .result_pd(result_pd),
    .result_vref(result_vref),
    .result_delay(result_delay),
    .result_trim_rise(result_trim_rise),
    .result_trim_fall(result_trim_fall),
    .result_step_q8(result_step_q8),
    .result_code0_ps(result_code0_ps),
    .result_flight_ps(result_flight_ps),
    .result_sample_ps(result_sample_ps),
    .result_sample_k(result_sample_k),
    .result_level(result_level),
    .result_dcc(result_dcc),
    .convert_done(convert_done),
    .convert_fail(convert_fail),
    .value_started(value_started),
    .value_converged(value_converged),
    .value_timeout(value_timeout),
    .value_committed(value_committed),
    .set_trained(set_trained),
    .set_matched(set_matched),
    .set_valid(set_valid),
    .set_pu(set_pu),
    .set_pd(set_pd),
    .set_vref(set_vref),
    .set_delay(set_delay),
    .set_trim_rise(set_trim_rise),
    .set_trim_fall(set_trim_fall),
    .set_step_q8(set_step_q8),
    .set_code0_ps(set_code0_ps),
    .set_flight_ps(set_flight_ps),
    .set_latency_ck(user_latency),
    .set_arm_rise(user_arm_rise),
    .set_arm_fall(user_arm_fall),
    .set_sample_ps(set_sample_ps),
    .set_sample_k(set_sample_k),
    .set_level(set_level),
    .set_dcc(set_dcc),
    .pass_temp_band(pass_temp_band),
    .pass_supply_band(pass_supply_band),
    .pass_trained(pass_trained),
    .reg_addr(reg_addr),
    .reg_data(store_data)
  );

  ring_counter #(.WIDTH(16)) ring (
    .clk(clk),
    .rst_n(rst_n),
    .ring_out(ring_out),
    .count(ring_count)
  );

  // codes on the block ports: trial codes during a pass, the set in force otherwise
  assign pu = sequencer_busy ? drive_pu : set_pu;
  assign pd = sequencer_busy ? drive_pd : set_pd;
  assign vref = sequencer_busy ? drive_vref : set_vref;
  assign dqs_delay = sequencer_busy ? drive_delay : set_delay;
  assign trim_rise = sequencer_busy ? drive_trim_rise : set_trim_rise;
  assign trim_fall = sequencer_busy ? drive_trim_fall : set_trim_fall;
  assign dcc = sequencer_busy ? drive_dcc : set_dcc;

  assign readback_match = pu_rb == pu && pd_rb == pd && vref_rb == vref && dqs_delay_rb == dqs_delay
                          && trim_rise_rb == trim_rise && trim_fall_rb == trim_fall && dcc_rb == dcc;

  // The deserialiser pointers are held in reset for the first words after reset and after
  // every ring run.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer_hold <= 1'b1;
      rx_en <= 1'b0;
      boot_done <= 1'b0;
    end else begin
      pointer_hold <= 1'b0;
      rx_en <= 1'b1;
      if (pass_done) boot_done <= 1'b1;
    end
  end

  assign ptr_rst = pointer_hold || sequencer_ptr_rst;

  // user traffic only outside passes, reads only on a valid set that reads back
  // no new burst starts while a bin switch waits for the bus
  assign write_start = wr_valid && bin_req == bin && !pass_active && !sequencer_busy && !read_busy
                       && !write_busy;
  assign user_read_start = (rd_req || reads_held != 4'd0) && bin_req == bin && !pass_active && !sequencer_busy
                           && set_valid && readback_match && !write_busy && !read_busy;
  assign read_start = sequencer_busy ? train_read_start : user_read_start;
  assign read_arm_rise = sequencer_busy ? train_arm_rise : user_arm_rise;
  assign read_arm_fall = sequencer_busy ? train_arm_fall : user_arm_fall;
  assign read_first_edge = sequencer_busy ? train_first_edge : first_word_edge(user_latency);

  word_port #(.DQ_BITS(DQ_BITS)) port (
    .clk(clk),
    .rst_n(rst_n),
    .bin(bin),
    .read_start(read_start),
    .read_abort(read_abort),
    .arm_rise(read_arm_rise),
    .arm_fall(read_arm_fall),
    .first_edge(read_first_edge),
    .banks(banks),
    .cmd_rd(cmd_rd),
    .arm_word(arm_word),
    .arm_half(arm_half),
    .odt_en(odt_en),
    .read_busy(read_busy),
    .read_word(read_word),
    .read_word_valid(read_word_valid),
    .burst(burst),
    .read_done(read_done),
    .write_start(write_start),
    .write_word(wr_word),
    .cmd_wr(cmd_wr),
    .tx_word(tx_word),
    .wen(wen),
    .oe(oe),
    .write_busy(write_busy)
  );

  // A read request that cannot start now is held and starts as soon as reads are allowed,
  // which after a bin switch is the edge that samples bin_ack. Only a request beyond the 15
  // held ones, the most txn_in_flight can count, is dropped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reads_held <= '0;
    end else if (rd_req && !user_read_start && reads_held != 4'hF) begin
      reads_held <= reads_held + 1'b1;
    end else if (!rd_req && user_read_start) begin
      reads_held <= reads_held - 1'b1;
    end
  end

  // A user read stays valid only if no bin switch and no code change came during it. A read
  // may start on the edge that samples bin_ack, because it is already timed for the new bin.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      user_read <= 1'b0;
      user_read_ok <= 1'b0;
      search_count <= '0;
      dropped_count <= '0;
    end else begin
      if (user_read_start) begin
        user_read <= 1'b1;
        user_read_ok <= 1'b1;
      end else begin
        if (read_done) user_read <= 1'b0;
        if (bin_ack || !set_valid || !readback_match || sequencer_busy) user_read_ok <= 1'b0;
      end
      if (search_start && search_count != 16'hFFFF) search_count <= search_count + 1'b1;
      if (((rd_req && !user_read_start && reads_held == 4'hF) || (wr_valid && !write_start && !write_busy))
          && dropped_count != 16'hFFFF) begin
        dropped_count <= dropped_count + 1'b1;
      end
    end
  end

  assign rd_word = read_word;
  assign rd_valid = read_word_valid && user_read && user_read_ok && set_valid;

  prbs7_stream_check #(.DQ_BITS(DQ_BITS)) stream_check (
    .clk(clk),
    .rst_n(rst_n),
    .restart(bin_ack),
    .word(rd_word),
    .valid(rd_valid),
    .errors(prbs_errors),
    .locked(prbs_locked)
  );

  phy_regs #(.DQ_BITS(DQ_BITS)) registers (
    .clk(clk),
    .rst_n(rst_n),
    .reg_addr(reg_addr),
    .reg_rdata(reg_rdata),
    .store_data(store_data),
    .status({boot_done, pass_active, pass_rerun, bin, set_valid, readback_match, sequencer_busy,
             |set_matched}),
    .pass_count(pass_count),
    .deferral_count(deferral_count),
    .abort_count(abort_count),
    .search_count(search_count),
    .forced_count(forced_count),
    .switch_count(switch_count),
    .dropped_count(dropped_count),
    .overrun_count(overrun_count),
    .pending(pending),
    .pass_trigger(pass_trigger),
    .prbs_errors(prbs_errors),
    .prbs_locked(prbs_locked),
    .read_tail(read_tail),
    .pu_rb(pu_rb),
    .pd_rb(pd_rb),
    .vref_rb(vref_rb),
    .dqs_delay_rb(dqs_delay_rb),
    .trim_rise_rb(trim_rise_rb),
    .trim_fall_rb(trim_fall_rb),
    .dcc_rb(dcc_rb)
  );

endmodule
