`timescale 1ps/1fs

// Decides when a training pass runs and owns the bin handshake. Six triggers collect into a
// pending set, and a pass starts when the bus is idle or after D deferrals. A bin request
// outside a pass is acknowledged as soon as the word port has no burst on the bus and loads
// the other bin's set. Inside a pass it aborts the pass once and is acknowledged when the
// aborted pass has let go of the bus. The pass then waits as a pending rerun, which starts
// like any other pass, so user traffic runs on the loaded set meanwhile. A request during the
// rerun itself, or once a pass has begun its commit, waits for the commit.
module retrain_scheduler (
  input  logic clk,
  input  logic rst_n,
  input  logic bin_req,
  output logic bin,
  output logic bin_ack,
  output logic bin_load,
  input  logic signed [7:0] temp_c,
  input  logic [10:0] vdd_mv,
  input  logic pd_exit,
  input  logic warm_reset,
  input  logic [3:0] txn_in_flight,
  input  logic reads_waiting,
  input  logic port_busy,

  input  logic [2:0] pass_temp_band,
  input  logic [1:0] pass_supply_band,
  input  logic pass_trained,
  input  logic set_valid,

  input  logic sequencer_busy,
  input  logic sequencer_committing,
  input  logic pass_done,
  output logic pass_start,
  output logic pass_abort,
  output logic pass_active,
  output logic pass_rerun,
  output logic pass_forced,
  output logic [phy_pkg::TRIGGERS-1:0] pass_trigger,
  output logic [phy_pkg::TRIGGERS-1:0] pending,
  output logic deferral,
  output logic [3:0] deferrals_now,

  output logic [15:0] pass_count,
  output logic [15:0] deferral_count,
  output logic [15:0] abort_count,
  output logic [15:0] forced_count,
  output logic [15:0] switch_count,
  output logic [15:0] overrun_count
);

  import phy_pkg::*;

  // A temperature or supply trigger needs the reading 2 LSB past the tag's band edge, the
  // reading's own noise, so a reading dithering on an edge starts no pass.
  localparam int TEMP_HYSTERESIS = 2;
  localparam int SUPPLY_HYSTERESIS = 2;

  // D deferrals, one per 64 busy words: 512 words, 6.4 us in the half bin at most
  localparam int DEFERRALS = 8;
  localparam int DEFER_WORDS = 64;

  // A pass longer than this is cut off without a commit. It bounds the longest pass at 256 us
  // in the half bin, which the tag guard of the code store allows for.
  localparam int PASS_WORDS_MAX = 20480;

  // periodic retraining every 2^20 words, 6.6 ms in the full bin
  localparam int PERIOD_BITS = 20;

  logic request;
  logic temp_outside;
  logic supply_outside;
  logic signed [9:0] celsius;
  logic signed [12:0] millivolt;
  logic [5:0] defer_timer;
  logic [PERIOD_BITS-1:0] period_timer;
  logic [14:0] pass_words;
  logic restart;
  logic [1:0] load_check;
  logic bus_idle;

  assign request = bin_req != bin;
  assign bus_idle = txn_in_flight == 4'd0 && !reads_waiting;
  assign celsius = 10'(temp_c);
  assign millivolt = 13'(signed'({2'b00, vdd_mv}));
  assign temp_outside = pass_trained
      && (celsius >= temp_high(pass_temp_band) + 10'(TEMP_HYSTERESIS)
          || celsius < temp_low(pass_temp_band) - 10'(TEMP_HYSTERESIS));
  assign supply_outside = pass_trained
      && (millivolt >= supply_high(pass_supply_band) + 13'(SUPPLY_HYSTERESIS)
          || millivolt < supply_low(pass_supply_band) - 13'(SUPPLY_HYSTERESIS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bin <= 1'b0;
      bin_ack <= 1'b0;
      bin_load <= 1'b0;
      pass_start <= 1'b0;
      pass_abort <= 1'b0;
      pass_active <= 1'b0;
      pass_rerun <= 1'b0;
      pass_forced <= 1'b0;
      pass_trigger <= '0;
      // the boot pass runs as a warm reset
      pending <= TRIGGERS'(1 << T_WARM);
      deferral <= 1'b0;
      deferrals_now <= '0;
      defer_timer <= '0;
      period_timer <= '0;
      pass_words <= '0;
      restart <= 1'b0;
      load_check <= '0;
      pass_count <= '0;
      deferral_count <= '0;
      abort_count <= '0;
      forced_count <= '0;
      switch_count <= '0;
      overrun_count <= '0;
    end else begin
      bin_ack <= 1'b0;
      bin_load <= 1'b0;
      pass_start <= 1'b0;
      pass_abort <= 1'b0;
      pass_forced <= 1'b0;
      deferral <= 1'b0;

      // triggers
      if (!pass_active && temp_outside) pending[T_TEMP] <= 1'b1;
      if (!pass_active && supply_outside) pending[T_SUPPLY] <= 1'b1;
      if (pd_exit) pending[T_PD_EXIT] <= 1'b1;
      if (warm_reset) pending[T_WARM] <= 1'b1;
      if (!pass_active) begin
        period_timer <= period_timer + 1'b1;
        if (&period_timer) pending[T_PERIODIC] <= 1'b1;
      end

      // a set loaded by a switch that does not match the present readings needs a pass
      if (load_check != 2'd0) begin
        load_check <= load_check - 2'd1;
        if (load_check == 2'd1 && !set_valid) pending[T_BIN] <= 1'b1;
      end

      if (!pass_active) begin
        // The clocks change after bin_ack, so a burst still on the bus is let through first.
        if (request && !port_busy) begin
          bin <= bin_req;
          bin_ack <= 1'b1;
          bin_load <= 1'b1;
          load_check <= 2'd2;
          switch_count <= switch_count + 1'b1;
        end else if (pending != '0 && !request && !port_busy && !sequencer_busy && load_check == 2'd0) begin
          if (bus_idle || deferrals_now == 4'(DEFERRALS)) begin
            pass_start <= 1'b1;
            pass_active <= 1'b1;
            pass_forced <= !bus_idle;
            if (!bus_idle) forced_count <= forced_count + 1'b1;
            pass_trigger <= pending;
            pending <= '0;
            pass_words <= '0;
            deferrals_now <= '0;
            defer_timer <= '0;
            pass_count <= pass_count + 1'b1;
          end else if (defer_timer == 6'(DEFER_WORDS - 1)) begin
            defer_timer <= '0;
            deferral <= 1'b1;
            deferrals_now <= deferrals_now + 1'b1;
            deferral_count <= deferral_count + 1'b1;
          end else begin
            defer_timer <= defer_timer + 1'b1;
          end
        end
      end else begin
        pass_words <= pass_words + 1'b1;
        if (restart) begin
          // The switch waits until the aborted pass has let go of the bus. Its triggers go back
          // to pending, and the rerun then waits for an idle bus like any pass, so user reads
          // run on the loaded set at once.
          if (!sequencer_busy && !port_busy) begin
            if (request) begin
              bin <= bin_req;
              bin_ack <= 1'b1;
              bin_load <= 1'b1;
              switch_count <= switch_count + 1'b1;
            end
            restart <= 1'b0;
            pass_active <= 1'b0;
            pending <= pending | pass_trigger;
            load_check <= 2'd2;
            deferrals_now <= '0;
            defer_timer <= '0;
          end
        end else if (pass_done) begin
          pass_active <= 1'b0;
          pass_rerun <= 1'b0;
          period_timer <= '0;
          // a request held during a rerun or a commit is acknowledged now
          if (request) begin
            bin <= bin_req;
            bin_ack <= 1'b1;
            bin_load <= 1'b1;
            load_check <= 2'd2;
            switch_count <= switch_count + 1'b1;
          end
        end else if (pass_words == 15'(PASS_WORDS_MAX)) begin
          pass_abort <= 1'b1;
          pass_active <= 1'b0;
          pass_rerun <= 1'b0;
          overrun_count <= overrun_count + 1'b1;
        end else if (request && !pass_rerun && !sequencer_committing) begin
          pass_abort <= 1'b1;
          pass_rerun <= 1'b1;
          restart <= 1'b1;
          abort_count <= abort_count + 1'b1;
        end
      end
    end
  end

endmodule
