// Known answers of the bench's own expectations
`timescale 1ps/1fs

module logic_tb_pkg_test;
  import logic_tb_pkg::*;

  initial begin
    static lane_tables tables = new;
    static lane_tables missing = new;
    static lane_tables garbled = new;
    string path;
    string bits = "";
    read_eye full;
    read_eye half;
    bit [PRBS_PERIOD-1:0] prbs = prbs7_period();

    void'($value$plusargs("tables=%s", path));
    $display("read = %0d", tables.read(path));
    void'($value$plusargs("garbled=%s", path));
    $display("read_garbled = %0d", garbled.read(path));
    $display("read_missing = %0d", missing.read("no/such/tables.txt"));

    // Codes
    $display("pu_trip = %0.4f", tables.pu_trip(25.0));
    $display("pd_trip = %0.4f", tables.pd_trip(40, 25.0));
    $display("trim_plus = %0.4f", tables.trim_trip(15.0, 25.0));
    $display("trim_minus = %0.4f", tables.trim_trip(-15.0, 25.0));
    $display("trim_beyond = %0.4f", tables.trim_trip(150.0, 25.0));
    $display("vref_code = %0.4f", tables.vref_code_of(0.7, 25.0));

    // Strobe path, then scaled
    $display("strobe_first = %0.4f", tables.strobe_ps(0, 25.0));
    $display("strobe_last = %0.4f", tables.strobe_ps(127, 25.0));
    tables.range_ps = 635.0;
    tables.insertion_ps = 200.0;
    $display("strobe_last_scaled = %0.4f", tables.strobe_ps(127, 25.0));
    $display("strobe_middle_scaled = %0.4f", tables.strobe_ps(64, 25.0));
    tables.range_ps = -1.0;
    tables.insertion_ps = -1.0;

    // Read latency
    $display("latency_2800_full = %0d", latency_cycles(2800.0, 1'b0));
    $display("latency_2800_half = %0d", latency_cycles(2800.0, 1'b1));
    $display("latency_3140_full = %0d", latency_cycles(3140.0, 1'b0));
    $display("latency_9375_full = %0d", latency_cycles(9375.0, 1'b0));
    $display("latency_9375_half = %0d", latency_cycles(9375.0, 1'b1));
    $display("latency_9390_half = %0d", latency_cycles(9390.0, 1'b1));

    // Read-gate bracket
    $display("step_2800 = %0d", flight_step(2800.0));
    $display("step_3125 = %0d", flight_step(3125.0));
    $display("step_3126 = %0d", flight_step(3126.0));
    $display("centre_1 = %0d", bracket_centre_ps(1));
    $display("centre_2 = %0d", bracket_centre_ps(2));

    // Eyes
    full = new(tables, 1'b0, 25.0);
    full.measure();
    $display("full_left = %0.2f", full.left_ps);
    $display("full_right = %0.2f", full.right_ps);
    $display("full_centre = %0.2f", full.centre_ps);
    $display("full_height = %0.2f", full.height_mv);
    $display("full_level = %0.2f", full.level_mv);
    begin
      real level;
      bit open;
      open = full.level_at(4100.0, level);
      $display("full_open_4100 = %0d", open);
      $display("full_level_4100 = %0.2f", level);
      $display("full_top_4100 = %0.2f", full.top_at);
      $display("full_bottom_4100 = %0.2f", full.bottom_at);
      open = full.level_at(4200.0, level);
      $display("full_level_4200 = %0.2f", level);
      $display("full_open_4060 = %0d", full.level_at(4060.0, level));
    end
    half = new(tables, 1'b1, 25.0);
    half.measure();
    $display("half_centre = %0.2f", half.centre_ps);

    // Bands, each edge in the band above
    $display("bands_temperature = %0d%0d%0d%0d%0d%0d", temperature_band(-40), temperature_band(-11),
             temperature_band(-10), temperature_band(49), temperature_band(50), temperature_band(105));
    $display("bands_supply = %0d%0d%0d%0d", supply_band(1140), supply_band(1170), supply_band(1229),
             supply_band(1230));

    for (int n = 0; n < 28; n++) bits = {bits, prbs[n] ? "1" : "0"};
    $display("prbs_start = %s", bits);
    $finish;
  end
endmodule
