`timescale 1ps/1fs

// Shared constants, register map and timing arithmetic of phy_ctrl
package phy_pkg;

  // trained values, one counter set and one tag each
  localparam int VALUES = 7;
  localparam int V_ZQ_PU = 0;
  localparam int V_ZQ_PD = 1;
  localparam int V_TRIM = 2;
  localparam int V_RING = 3;
  localparam int V_GATE = 4;
  localparam int V_EYE = 5;
  localparam int V_DCC = 6;

  // retrain triggers
  localparam int TRIGGERS = 6;
  localparam int T_TEMP = 0;
  localparam int T_SUPPLY = 1;
  localparam int T_BIN = 2;
  localparam int T_PD_EXIT = 3;
  localparam int T_WARM = 4;
  localparam int T_PERIODIC = 5;

  // Times are kept in eighths of a picosecond where a UI enters, because 781.25 ps and
  // 1562.5 ps are whole numbers there.
  localparam int UI_EPS_FULL = 6250;
  localparam int CK_EPS_FULL = 12500;
  localparam int WORD_PS_FULL = 6250;
  localparam int WORD_PS_HALF = 12500;

  // Arm serialiser. Its own latency is ARM_SER_CK cycles of CK in the bin in force, and a read
  // holds the arm for ARM_LENGTH full-bin CK, which puts its fall midway between the 28th and
  // 32nd falling strobe edges, where the gate samples it.
  localparam int ARM_SER_CK = 3;
  localparam int ARM_LENGTH_FULL = 32;
  localparam int ARM_LENGTH_HALF = 62;

  // register map
  localparam logic [7:0] R_ID = 8'h00;
  localparam logic [7:0] R_STATUS = 8'h01;
  localparam logic [7:0] R_PASSES = 8'h02;
  localparam logic [7:0] R_DEFERRALS = 8'h03;
  localparam logic [7:0] R_ABORTS = 8'h04;
  localparam logic [7:0] R_SEARCHES = 8'h05;
  localparam logic [7:0] R_CONVERT_FAILS = 8'h06;
  localparam logic [7:0] R_FORCED = 8'h07;
  localparam logic [7:0] R_BIN_SWITCHES = 8'h08;
  localparam logic [7:0] R_DROPPED = 8'h09;
  localparam logic [7:0] R_TRIGGERS = 8'h0A;
  localparam logic [7:0] R_PRBS_ERRORS = 8'h0B;
  localparam logic [7:0] R_PRBS_ALIGN = 8'h0C;
  localparam logic [7:0] R_READBACK = 8'h0D;
  localparam logic [7:0] R_READBACK_DELAY = 8'h0E;
  // counts: 8'h10 + 4 * value + {started, converged, committed, timeout}
  localparam logic [7:0] R_COUNTS = 8'h10;
  // tags: 8'h30 + 2 * value + bin, {matched, trained, bin, temperature band, supply band}
  localparam logic [7:0] R_TAGS = 8'h30;
  // code sets: 8'h40 + 16 * bin + field
  localparam logic [7:0] R_SET = 8'h40;
  localparam int F_PU = 0;
  localparam int F_PD = 1;
  localparam int F_VREF = 2;
  localparam int F_DELAY = 3;
  localparam int F_SAMPLE_PS = 4;
  localparam int F_SAMPLE_K = 5;
  localparam int F_STEP_Q8 = 6;
  localparam int F_CODE0_PS = 7;
  localparam int F_FLIGHT_PS = 8;
  localparam int F_LATENCY_CK = 9;
  localparam int F_ARM_RISE = 10;
  localparam int F_ALIGNMENT = 11;
  localparam int F_ARM_FALL = 12;
  localparam int F_VALID = 13;
  localparam int F_LEVEL = 14;
  localparam int F_DCC = 15;
  // trims: 8'h80 + 16 * bin + bit, {fall, rise}
  localparam logic [7:0] R_TRIMS = 8'h80;
  localparam logic [7:0] R_TRIM_READBACK = 8'hA0;

  // the eight bits that follow seven bits in time order, oldest first
  function automatic logic [7:0] prbs7_next(input logic [6:0] last);
    logic [14:0] stream;
    stream = {8'd0, last};
    for (int n = 7; n < 15; n++) stream[n] = stream[n-6] ^ stream[n-7];
    return stream[14:7];
  endfunction

  // present band of a reading
  function automatic logic [2:0] temp_band(input logic signed [7:0] celsius);
    if (celsius < -8'sd10) return 3'd0;
    if (celsius < 8'sd20) return 3'd1;
    if (celsius < 8'sd50) return 3'd2;
    if (celsius < 8'sd80) return 3'd3;
    return 3'd4;
  endfunction

  function automatic logic [1:0] supply_band(input logic [10:0] millivolt);
    if (millivolt < 11'd1170) return 2'd0;
    if (millivolt < 11'd1230) return 2'd1;
    return 2'd2;
  endfunction

  // Lower and upper edge of a band. The outer bands are open, so the ends of the range get
  // edges no reading reaches.
  function automatic logic signed [9:0] temp_low(input logic [2:0] band);
    case (band)
      3'd1: return -10'sd10;
      3'd2: return 10'sd20;
      3'd3: return 10'sd50;
      3'd4: return 10'sd80;
      default: return -10'sd400;
    endcase
  endfunction

  function automatic logic signed [9:0] temp_high(input logic [2:0] band);
    case (band)
      3'd0: return -10'sd10;
      3'd1: return 10'sd20;
      3'd2: return 10'sd50;
      3'd3: return 10'sd80;
      default: return 10'sd400;
    endcase
  endfunction

  function automatic logic signed [12:0] supply_low(input logic [1:0] band);
    case (band)
      2'd1: return 13'sd1170;
      2'd2: return 13'sd1230;
      default: return -13'sd1000;
    endcase
  endfunction

  function automatic logic signed [12:0] supply_high(input logic [1:0] band);
    case (band)
      2'd0: return 13'sd1170;
      2'd1: return 13'sd1230;
      default: return 13'sd4000;
    endcase
  endfunction

  // Read-gate latency in CK cycles of the bin: the flight time rounded up. The compares form a
  // thermometer code, and each result bit is an OR over its single 1-to-0 step, which keeps
  // the logic shallow.
  function automatic logic [5:0] latency_ck(input logic [15:0] flight_ps, input logic bin);
    logic [20:0] flight_eps;
    logic [64:0] above;
    logic [5:0] cycles;
    flight_eps = {2'b00, flight_ps, 3'b000};
    above = '0;
    above[0] = 1'b1;
    for (int n = 1; n < 64; n++) begin
      above[n] = bin ? flight_eps > 21'((n - 1) * 2 * CK_EPS_FULL) : flight_eps > 21'((n - 1) * CK_EPS_FULL);
    end
    cycles = 6'd0;
    for (int n = 1; n < 64; n++) begin
      cycles = cycles | ({6{above[n] && !above[n+1]}} & 6'(n));
    end
    return cycles;
  endfunction

  // Step s counts full-bin CK (1562.5 ps) from the word-clock edge that samples cmd_rd high. A
  // stored flight is the centre of its bracket, (j + 1/2) x 1562.5 ps, so j is its whole steps.
  function automatic logic [5:0] flight_step(input logic [15:0] flight_ps);
    logic [20:0] flight_eps;
    logic [64:0] reached;
    logic [5:0] step;
    flight_eps = {2'b00, flight_ps, 3'b000};
    reached = '0;
    reached[0] = 1'b1;
    for (int n = 1; n < 64; n++) reached[n] = flight_eps >= 21'(n * CK_EPS_FULL);
    step = 6'd0;
    for (int n = 1; n < 64; n++) begin
      step = step | ({6{reached[n] && !reached[n+1]}} & 6'(n));
    end
    return step;
  endfunction

  // The gate opens on an arm that rises anywhere in the preamble, so the last passing step
  // brackets the strobe's first rising edge, one CK of the bin after the preamble's fall. That
  // CK comes off before the bracket's centre is taken.
  function automatic logic [15:0] gate_flight_ps(input logic [6:0] last_step, input logic bin);
    logic [6:0] preamble_step;
    preamble_step = last_step - (bin ? 7'd2 : 7'd1);
    return 16'((32'(preamble_step) * 32'd6250 + 32'd3125 + 32'd2) >> 2);
  endfunction

  // A read arms one full-bin CK before the earliest preamble in both bins
  function automatic logic [6:0] arm_rise_step(input logic [15:0] flight_ps);
    logic [5:0] step;
    step = flight_step(flight_ps);
    return step == 6'd0 ? 7'd0 : 7'(step) - 7'd1;
  endfunction

  function automatic logic [6:0] arm_fall_step(input logic [6:0] rise_step, input logic bin);
    return rise_step + 7'(bin ? ARM_LENGTH_HALF : ARM_LENGTH_FULL);
  endfunction

  // CK slot of the bin that holds step s, counted from the start of the word presented with
  // cmd_rd. In the half bin an odd step is the same slot retimed on CK's falling edge.
  function automatic logic [7:0] arm_slot(input logic [6:0] step, input logic bin);
    return bin ? 8'(step >> 1) + 8'd4 - 8'(ARM_SER_CK) : 8'(step) + 8'd4 - 8'(ARM_SER_CK);
  endfunction

  // Arm word k of a read (word 0 goes with cmd_rd), bit i the arm for CK slot 4 k + i
  function automatic logic [3:0] arm_bits(input logic [5:0] word, input logic [7:0] rise_slot,
                                          input logic [7:0] fall_slot);
    logic [3:0] bits;
    for (int i = 0; i < 4; i++) begin
      bits[i] = {word, 2'(i)} >= rise_slot && {word, 2'(i)} < fall_slot;
    end
    return bits;
  endfunction

  // Edge after the command edge at which the arm words have ended
  function automatic logic [5:0] arm_end_edge(input logic [7:0] fall_slot);
    return 6'(((9'(fall_slot) + 9'd3) >> 2) - 9'd1);
  endfunction

  // Word-clock edge of the first word read, three words behind the end of word 0
  function automatic logic [4:0] first_word_edge(input logic [5:0] latency);
    return 5'((7'(latency) + 7'd4) >> 2) + 5'd3;
  endfunction

endpackage
