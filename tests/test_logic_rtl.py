"""Lint of phy_ctrl and known answers of its timing and conversion arithmetic."""

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


def sources():
    files = sorted(RTL.glob("*.sv"))
    package = RTL / "phy_pkg.sv"
    if package not in files:
        raise AssertionError("rtl/phy_pkg.sv is missing")
    return [str(package)] + [str(path) for path in files if path != package]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH")
    return path


# Each line the bench prints is "name value". Latency cases are stored flight ps, bin, then the
# latency in CK, the arm's rise and fall steps, the first word edge and the rise and fall slots.
# Gate cases are the last passing step and bin, then the stored flight. Arm word cases are word,
# rise slot and fall slot, then the word and the edge at which the arm words end.
TIMING_BENCH = r"""
`timescale 1ps/1fs
module timing_bench;
  import phy_pkg::*;
  task automatic show(input logic [15:0] flight, input logic bin);
    logic [5:0] latency;
    logic [6:0] rise;
    logic [6:0] fall;
    latency = latency_ck(flight, bin);
    rise = arm_rise_step(flight);
    fall = arm_fall_step(rise, bin);
    $display("timing %0d %0d %0d %0d %0d %0d %0d %0d", flight, bin, latency, rise, fall,
             first_word_edge(latency), arm_slot(rise, bin), arm_slot(fall, bin));
  endtask
  task automatic gate(input logic [6:0] last_step, input logic bin);
    $display("gate %0d %0d %0d", last_step, bin, gate_flight_ps(last_step, bin));
  endtask
  task automatic word(input logic [5:0] index, input logic [7:0] rise_slot, input logic [7:0] fall_slot);
    $display("word %0d %0d %0d %0d %0d", index, rise_slot, fall_slot, arm_bits(index, rise_slot, fall_slot),
             arm_end_edge(fall_slot));
  endtask
  initial begin
    show(16'd2344, 1'b0);
    show(16'd2344, 1'b1);
    show(16'd2800, 1'b0);
    show(16'd8594, 1'b0);
    show(16'd8594, 1'b1);
    show(16'd10156, 1'b1);
    show(16'd9375, 1'b0);
    show(16'd9376, 1'b0);
    show(16'd0, 1'b0);
    show(16'd781, 1'b0);
    show(16'd64844, 1'b0);
    gate(7'd2, 1'b0);
    gate(7'd3, 1'b1);
    gate(7'd6, 1'b0);
    gate(7'd7, 1'b1);
    gate(7'd1, 1'b0);
    gate(7'd42, 1'b0);
    word(6'd0, 8'd0, 8'd32);
    word(6'd0, 8'd2, 8'd33);
    word(6'd1, 8'd2, 8'd33);
    word(6'd8, 8'd2, 8'd33);
    word(6'd9, 8'd2, 8'd33);
    word(6'd8, 8'd36, 8'd68);
    word(6'd9, 8'd36, 8'd68);
    $finish;
  end
endmodule
"""

# stored flight ps, bin: latency CK, rise step, fall step, first word edge, rise slot, fall slot
TIMING_EXPECTED = {
    # the 2.8 ns example: 2 CK full and 1 half, armed from step 0 to 32 and 62
    (2344, 0): (2, 0, 32, 4, 1, 33),
    (2344, 1): (1, 0, 62, 4, 1, 32),
    (2800, 0): (2, 0, 32, 4, 1, 33),
    (8594, 0): (6, 4, 36, 5, 5, 37),
    (8594, 1): (3, 4, 66, 4, 3, 34),
    # step 5 in the half bin is slot 3 retimed on CK's falling edge
    (10156, 1): (4, 5, 67, 5, 3, 34),
    (9375, 0): (6, 5, 37, 5, 6, 38),
    (9376, 0): (7, 5, 37, 5, 6, 38),
    (0, 0): (0, 0, 32, 4, 1, 33),
    (781, 0): (1, 0, 32, 4, 1, 33),
    (64844, 0): (42, 40, 72, 14, 41, 73),
}

# last passing step, bin: stored flight, the centre of the preamble's bracket one CK of the bin
# before the first rising strobe edge
GATE_EXPECTED = {
    (2, 0): (2344,),
    (3, 1): (2344,),
    (6, 0): (8594,),
    (7, 1): (8594,),
    (1, 0): (781,),
    (42, 0): (64844,),
}

# word, rise slot, fall slot: arm bits, edge at which the arm words end
WORD_EXPECTED = {
    (0, 0, 32): (15, 7),
    (0, 2, 33): (12, 8),
    (1, 2, 33): (15, 8),
    (8, 2, 33): (1, 8),
    (9, 2, 33): (0, 8),
    (8, 36, 68): (0, 16),
    (9, 36, 68): (15, 16),
}

# A commit of the eye in one bin and the conversion into the other. Each case gives the
# source bin, sample ps, k, code-0 ps and ps per code x 256. Vref is committed as code 29 and
# the eye's level as code 34.
CONVERSION_BENCH = r"""
`timescale 1ps/1fs
module conversion_bench;
  import phy_pkg::*;
  logic clk = 0;
  logic rst_n = 0;
  logic bin = 0;
  logic commit = 0;
  logic [15:0] sample_ps;
  logic [2:0] sample_k;
  logic [15:0] code0_ps;
  logic [15:0] step_q8;
  logic convert_done;
  logic convert_fail;
  logic [7:0] reg_addr;
  logic [31:0] reg_data;
  code_store #(.DQ_BITS(1)) store (
    .clk(clk), .rst_n(rst_n), .bin(bin), .temp_c(8'sd25), .vdd_mv(11'd1200),
    .commit(commit), .commit_mask(6'b111111), .commit_temp_band(3'd2), .commit_supply_band(2'd1),
    .result_pu(6'd30), .result_pd(6'd32), .result_vref(6'd29), .result_delay(7'd12),
    .result_trim_rise(5'd16), .result_trim_fall(5'd15), .result_step_q8(step_q8),
    .result_code0_ps(code0_ps), .result_flight_ps(16'd10937), .result_sample_ps(sample_ps),
    .result_sample_k(sample_k), .result_level(6'd34), .convert_done(convert_done), .convert_fail(convert_fail),
    .value_started('0), .value_converged('0), .value_timeout('0), .value_committed(),
    .set_trained(), .set_matched(), .set_valid(), .set_pu(), .set_pd(), .set_vref(), .set_delay(),
    .set_trim_rise(), .set_trim_fall(), .set_step_q8(), .set_code0_ps(), .set_flight_ps(),
    .set_latency_ck(), .set_sample_ps(), .set_sample_k(), .set_level(), .pass_temp_band(), .pass_supply_band(),
    .pass_trained(), .reg_addr(reg_addr), .reg_data(reg_data));
  always #3125 clk = ~clk;
  task automatic run(input logic from_bin, input int sample, input int k, input int code0, input int step);
    logic failed;
    bin = from_bin;
    sample_ps = 16'(sample);
    sample_k = 3'(k);
    code0_ps = 16'(code0);
    step_q8 = 16'(step);
    @(negedge clk) commit = 1;
    @(negedge clk) commit = 0;
    failed = 0;
    while (!convert_done) begin
      @(posedge clk);
      #1 if (convert_fail) failed = 1;
    end
    @(negedge clk);
    reg_addr = R_SET + 8'(16 * int'(!from_bin)) + 8'(F_DELAY);
    #1 $write("conversion %0d %0d %0d %0d %0d %0d %0d", from_bin, sample, k, code0, step, failed, reg_data);
    reg_addr = R_SET + 8'(16 * int'(!from_bin)) + 8'(F_SAMPLE_PS);
    #1 $write(" %0d", reg_data);
    reg_addr = R_SET + 8'(16 * int'(!from_bin)) + 8'(F_SAMPLE_K);
    #1 $write(" %0d", reg_data);
    reg_addr = R_SET + 8'(16 * int'(!from_bin)) + 8'(F_VALID);
    #1 $write(" %0d", reg_data[V_EYE]);
    reg_addr = R_SET + 8'(16 * int'(!from_bin)) + 8'(F_VREF);
    #1 $write(" %0d", reg_data);
    reg_addr = R_SET + 8'(16 * int'(!from_bin)) + 8'(F_LEVEL);
    #1 $write(" %0d", reg_data);
    reg_addr = R_SET + 8'(16 * int'(from_bin)) + 8'(F_VREF);
    #1 $write(" %0d", reg_data);
    reg_addr = R_SET + 8'(16 * int'(from_bin)) + 8'(F_LEVEL);
    #1 $display(" %0d", reg_data);
  endtask
  initial begin
    reg_addr = 0;
    #10000 rst_n = 1;
    run(1'b0, 539, 0, 300, 5100);
    run(1'b1, 930, 0, 300, 5100);
    run(1'b1, 500, 0, 300, 5100);
    run(1'b0, 1300, 1, 300, 5100);
    run(1'b0, 539, 0, 300, 1024);
    $finish;
  end
endmodule
"""

# source bin, sample, k, code0, step: failed, delay, sample ps, k, eye trained in the other bin
CONVERSION_EXPECTED = {
    # full to half: 539 - 390.625 + 781.25 = 929.6 ps, (929.6 - 300) / 19.92 = 31.6
    (0, 539, 0, 300, 5100): (0, 32, 930, 0, 1),
    # half to full: 930 - 781.25 + 390.625 = 539.4 ps, code 12.0
    (1, 930, 0, 300, 5100): (0, 12, 539, 0, 1),
    # half to full lands at 109.4 ps, before code 0: code 0 is driven and the centre kept, because
    # k' = 1 would leave bit 0 of a read without a strobe edge
    (1, 500, 0, 300, 5100): (0, 0, 109, 0, 1),
    # full bit 1 to half: 1300 - 1171.875 + 781.25 = 909.4 ps, code 30.6
    (0, 1300, 1, 300, 5100): (0, 31, 909, 0, 1),
    # 4 ps a code: 929.6 ps needs code 157, out of range, so a counted failure
    (0, 539, 0, 300, 1024): (1, None, None, None, 0),
}


class LogicLint(unittest.TestCase):
    def test_verilator_lint_both_widths(self):
        verilator = tool("verilator")
        for width in (1, 8):
            with self.subTest(dq_bits=width):
                result = subprocess.run(
                    [verilator, "--lint-only", "-Wall", f"-GDQ_BITS={width}", "--top-module", "phy_ctrl"]
                    + sources(), capture_output=True, text=True, timeout=300)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertNotIn("%Warning", result.stderr)


def run_icarus(bench_text, top):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / f"{top}.sv"
        bench.write_text(bench_text)
        binary = Path(folder) / f"{top}.vvp"
        build = subprocess.run([iverilog, "-g2012", "-o", str(binary), "-s", top] + sources() + [str(bench)],
                               capture_output=True, text=True, timeout=300)
        if build.returncode != 0:
            raise AssertionError(build.stderr)
        result = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise AssertionError(result.stderr)
        return result.stdout


def parse(text, name, key_fields):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != name:
            continue
        numbers = tuple(int(field) for field in fields[1:])
        rows[numbers[:key_fields]] = numbers[key_fields:]
    return rows


class LogicArithmetic(unittest.TestCase):
    def test_read_timing_rounds_flight_up(self):
        text = run_icarus(TIMING_BENCH, "timing_bench")
        for name, expected in (("timing", TIMING_EXPECTED), ("gate", GATE_EXPECTED), ("word", WORD_EXPECTED)):
            rows = parse(text, name, 2 if name != "word" else 3)
            self.assertEqual(set(rows), set(expected), name)
            for key, values in expected.items():
                with self.subTest(kind=name, case=key):
                    self.assertEqual(rows[key], values)

    def test_conversion_to_other_bin(self):
        rows = parse(run_icarus(CONVERSION_BENCH, "conversion_bench"), "conversion", 5)
        self.assertEqual(set(rows), set(CONVERSION_EXPECTED))
        for key, expected in CONVERSION_EXPECTED.items():
            with self.subTest(case=key):
                failed, delay, sample, k, trained = rows[key][:5]
                self.assertEqual((failed, trained), (expected[0], expected[4]))
                if not failed:
                    self.assertEqual((delay, sample, k), expected[1:4])

    def test_conversion_carries_the_level_as_vref(self):
        # the other bin samples at another phase, so it takes the level; the source keeps its Vref
        rows = parse(run_icarus(CONVERSION_BENCH, "conversion_bench"), "conversion", 5)
        self.assertEqual(set(rows), set(CONVERSION_EXPECTED))
        for key, row in rows.items():
            with self.subTest(case=key):
                self.assertEqual(len(row), 9)
                self.assertEqual(row[5:], (34, 34, 29, 34))

    def test_parse_rejects_garbled_line(self):
        with self.assertRaises(ValueError):
            parse("timing 2800 0 x 0 3 7", "timing", 2)


if __name__ == "__main__":
    unittest.main()
