# Crossed corners

The locked corners move the transistors, the supply, the temperature and the passives together,
so tt, ss and ff never show slow transistors in the cold, fast transistors hot at the low supply,
or passives that lean against the transistors. `make crossed` (`python3 -m kabdq.crossed`) runs
each block's shortest bench once at six such corners and judges its figures against the rows of
the locked limit files. It runs outside signoff, and the locked corners stay as they are.

| Corner | Group | Transistors | Supply (V) | Junction (C) | res, cap, hbt |
|---|---|---|---|---|---|
| ss_cold | slow and cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | fast and hot at low supply | ff | 1.14 | 105 | bcs |
| tt_wcs | passives against transistors | tt | 1.20 | 25 | wcs |
| tt_bcs | passives against transistors | tt | 1.20 | 25 | bcs |
| ss_hot_bcs | passives against transistors | ss | 1.14 | 105 | bcs |
| ff_cold_wcs | passives against transistors | ff | 1.26 | -40 | wcs |

Each bench is an entry of `kabdq/blocks/` called alone, on the netlist of every file in
`circuits/` and the kit's corner libraries.

| Bench | Blocks | Entry | Rows |
|---|---|---|---|
| write_path | clkdiv, ser, ser_dqs | `write_path.run` | ser_bit_errors, ser_dcd_ps, ser_dqs_skew_ps |
| driver | predrv, drv_slice, pad, vref_ladder | `driver.run` | pull-up, pull-down and termination at the corner's rule codes, vref_low_pct, vref_high_pct, vref_step_mv, vref_reversals |
| zq | zq_cal and the pin | `zq.trip_figures`, then `zq.pin_ohms` at the codes found | drv_pu_ohm, drv_pd_ohm, odt_ohm |
| deser | slicer pair, deser | `slicer_deser.deserialiser` | deser_bit_errors, deser_gapped_errors, deser_phase_errors, deser_margin_ns, deser_bit6_setup_ps, deser_bit7_setup_ps |
| slicer | slicer | `trim_sweep`, `calibration_sweep`, `decisions` | slicer_cm_errors, slicer_cal_errors, and the trim step and range |
| dqs_rx | dqs_rx | `dqs_path.rx_figures` | dqs_rx_dcd_ps |
| dqs_gate | dqs_rx, dqs_gate | `dqs_path.gate_figures` | gate_arm_errors, gate_gapped_errors |
| dqs_delay | DQS path | `dqs_path.sweep_figures` and `static_figures` | dqs_range_ns, dqs_step_ps, dqs_reversals, dqs_insertion_ps, dqs_buf_skew_ps |
| dqs_code0 | DQS path, slicers, channel | `dqs_path.code0_figures` | code0_early_ps |
| dqs_vref | DQS path, slicers | `dqs_path.vref_figures` | dqs_vref_skew_ps |
| trim_path | DQS path in ring mode, slicers, deser, vref_ladder | `trim_path.run` | trim_ring_errors |

Only the zq bench's pin figures count against the driver rows, because those rows hold at the
codes after ZQ, while the driver bench gives them at the rule codes. A row that the limit files
bind to one locked corner (`dqs_range_ns` at ff, `dqs_step_ps` at ss) and every stretch row is
printed against its limit and marked where it misses, but does not fail the record. A deck whose
operating point fails at a crossed corner runs again from a 1 ns supply ramp with `uic`, and the
corner's table says so (only the `deser` deck at ss_cold needed it).

The whole set takes about 3.5 CPU hours, 1.8 hours of wall time with `--jobs 2`, most of it in the
DQS delay bench (about 18 CPU minutes a corner for its three decks of static boundary copies).
`--stale` reruns only the benches that failed or whose files have changed, and `--table --groups`
prints the tables below from the stored results.

## Results

Every figure is from the schematic with estimated wire loads. The write path, driver, ZQ,
deserialiser, slicer, receiver and read-gate benches ran on 2026-12-20. The DQS delay, code-0
timing, DQ Vref and trim path benches ran again on 2026-12-21 at commit 5a3e356 on the repaired
read path (own DQS reference, input protection and matched section, wider slicer switches). A
cell reads `(fail)` where a binding row fails and `(miss)` where a stretch row is missed.

Every row holds at every crossed corner except these:

- `code0_early_ps` is missed at ss_cold (-35.8 ps) and ss_hot_bcs (-87.8 ps), as at the locked ss
  corner (-68.6 ps). The slow strobe path puts the code-0 slicer clock after the data eye's
  centre, the cause that the note on read timing at code 0 describes. After the strobe path was
  sized again, the `dqs_code0` bench alone gave 12.9 ps at ss_cold and -41.0 ps at ss_hot_bcs
  (`python3 -m kabdq.crossed --corners ss_cold ss_hot_bcs --benches dqs_code0`); the other DQS
  benches of the tables below were not run again on that design.
- `slicer_cm_errors` was 1 at ff_hot_low. With Vref at 0.95 V the fall slicer decided low on
  +10 mV, because calibration saw about one trim code more offset than the read and the deck ran
  the slicers untrimmed at code 16 (+6.9 mV at this corner). With the slicer's calibration
  sections matched to the read path and the deck trimming each slicer at its common mode first,
  the errors are 0 at ff_hot_low (`python3 -m kabdq.crossed --corners ff_hot_low --benches
  slicer`, 2026-12-21; doc/notes/slicer-cm-trimmed.md).
- The 300 ps stretch row of `dqs_insertion_ps` is missed at every corner, most at ss_hot_bcs
  (550 ps) and ss_cold (528 ps).

The `deser` deck starts every source at its final value and finds no operating point at ss_cold,
as the first-cut slicer bench did at a node of its clock buffer, so the bench's start is at
fault. From a supply ramp every deserialiser row holds there. The lane is not run at the crossed
corners, because it costs about 45 CPU minutes a corner.

### Slow and cold

| Bench | Row | Limit | ss_cold |
|---|---|---|---|
| write_path | ser_bit_errors | at most 0 | 0 |
| write_path | ser_dcd_ps | at most 20 ps | 7.409 |
| write_path | ser_dqs_skew_ps | -10 to 10 ps | -3.972 |
| driver | drv_pu_ohm (drv_pu_ohm_rule) | 30.6 to 37.4 ohm | 34.2 |
| driver | drv_pd_ohm (drv_pd_ohm_rule) | 30.6 to 37.4 ohm | 34.29 |
| driver | odt_ohm (odt_ohm_rule) | 36 to 44 ohm | 39.9 |
| driver | vref_low_pct | at most 60 % | 57.53 |
| driver | vref_high_pct | at least 90 % | 91.4 |
| driver | vref_step_mv | at most 8 mV | 6.132 |
| driver | vref_reversals | at most 0 | 0 |
| driver | vref_settle_ns | no row | 64.76 |
| deser | deser_bit_errors | at most 0 | 0 |
| deser | deser_gapped_errors | at most 0 | 0 |
| deser | deser_phase_errors | at most 0 | 0 |
| deser | deser_margin_ns | at least 6 ns | 7.043 |
| deser | deser_bit6_setup_ps | at least 0 ps | 456.9 |
| deser | deser_bit7_setup_ps | at least 0 ps | 207.7 |
| zq | drv_pu_ohm | 30.6 to 37.4 ohm | 34.2 |
| zq | drv_pu_5pct (drv_pu_ohm) | 32.3 to 35.7 ohm, stretch | 34.2 |
| zq | drv_pd_ohm | 30.6 to 37.4 ohm | 34.29 |
| zq | drv_pd_5pct (drv_pd_ohm) | 32.3 to 35.7 ohm, stretch | 34.29 |
| zq | odt_ohm | 36 to 44 ohm | 39.9 |
| zq | odt_5pct (odt_ohm) | 38 to 42 ohm, stretch | 39.9 |
| zq | zq_pu_code | no row | 48 |
| zq | zq_pd_code | no row | 49 |
| slicer | slicer_cm_errors | at most 0 | 0 |
| slicer | slicer_cal_errors | at most 0 | 0 |
| slicer | slicer_trim_step_mv | no row | 4.172 |
| slicer | slicer_trim_range_mv | no row | 49.56 |
| slicer | slicer_trim_reversals | no row | 0 |
| dqs_rx | dqs_rx_dcd_ps | at most 25 ps | 12.82 |
| dqs_gate | gate_arm_errors | at most 0 | 0 |
| dqs_gate | gate_gapped_errors | at most 0 | 0 |
| dqs_delay | dqs_range_ns | at least 1 ns | 2.76 |
| dqs_delay | dqs_step_ps | at most 30 ps | 25.72 |
| dqs_delay | dqs_reversals | at most 0 | 0 |
| dqs_delay | dqs_insertion_ps | at most 300 ps, stretch | 528.5 (miss) |
| dqs_delay | dqs_buf_skew_ps | at most 10 ps | 2.853 |
| dqs_delay | dqs_static_step_ps | no row | 18.82 |
| dqs_code0 | code0_early_ps | at least 0 ps | -35.79 (fail) |
| dqs_vref | dqs_vref_skew_ps | at most 5 ps | 0.002381 |
| trim_path | trim_ring_errors | at most 0 | 0 |

### Fast and hot at low supply

| Bench | Row | Limit | ff_hot_low |
|---|---|---|---|
| write_path | ser_bit_errors | at most 0 | 0 |
| write_path | ser_dcd_ps | at most 20 ps | 9.69 |
| write_path | ser_dqs_skew_ps | -10 to 10 ps | 2.334 |
| driver | drv_pu_ohm (drv_pu_ohm_rule) | 30.6 to 37.4 ohm | 34.6 |
| driver | drv_pd_ohm (drv_pd_ohm_rule) | 30.6 to 37.4 ohm | 34.09 |
| driver | odt_ohm (odt_ohm_rule) | 36 to 44 ohm | 40.36 |
| driver | vref_low_pct | at most 60 % | 57.53 |
| driver | vref_high_pct | at least 90 % | 91.4 |
| driver | vref_step_mv | at most 8 mV | 6.247 |
| driver | vref_reversals | at most 0 | 0 |
| driver | vref_settle_ns | no row | 29.19 |
| deser | deser_bit_errors | at most 0 | 0 |
| deser | deser_gapped_errors | at most 0 | 0 |
| deser | deser_phase_errors | at most 0 | 0 |
| deser | deser_margin_ns | at least 6 ns | 6.772 |
| deser | deser_bit6_setup_ps | at least 0 ps | 576.5 |
| deser | deser_bit7_setup_ps | at least 0 ps | 236.5 |
| zq | drv_pu_ohm | 30.6 to 37.4 ohm | 33.98 |
| zq | drv_pu_5pct (drv_pu_ohm) | 32.3 to 35.7 ohm, stretch | 33.98 |
| zq | drv_pd_ohm | 30.6 to 37.4 ohm | 34.09 |
| zq | drv_pd_5pct (drv_pd_ohm) | 32.3 to 35.7 ohm, stretch | 34.09 |
| zq | odt_ohm | 36 to 44 ohm | 39.64 |
| zq | odt_5pct (odt_ohm) | 38 to 42 ohm, stretch | 39.64 |
| zq | zq_pu_code | no row | 29 |
| zq | zq_pd_code | no row | 36 |
| slicer | slicer_cm_errors | at most 0 | 1 (fail) |
| slicer | slicer_cal_errors | at most 0 | 0 |
| slicer | slicer_trim_step_mv | no row | 6.985 |
| slicer | slicer_trim_range_mv | no row | 88.56 |
| slicer | slicer_trim_reversals | no row | 0 |
| dqs_rx | dqs_rx_dcd_ps | at most 25 ps | 5.098 |
| dqs_gate | gate_arm_errors | at most 0 | 0 |
| dqs_gate | gate_gapped_errors | at most 0 | 0 |
| dqs_delay | dqs_range_ns | at least 1 ns | 1.882 |
| dqs_delay | dqs_step_ps | at most 30 ps | 27 |
| dqs_delay | dqs_reversals | at most 0 | 0 |
| dqs_delay | dqs_insertion_ps | at most 300 ps, stretch | 387 (miss) |
| dqs_delay | dqs_buf_skew_ps | at most 10 ps | 4.614 |
| dqs_delay | dqs_static_step_ps | no row | 26.6 |
| dqs_code0 | code0_early_ps | at least 0 ps | 86.19 |
| dqs_vref | dqs_vref_skew_ps | at most 5 ps | 0.001556 |
| trim_path | trim_ring_errors | at most 0 | 0 |

### Passives against transistors

| Bench | Row | Limit | tt_wcs | tt_bcs | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| write_path | ser_bit_errors | at most 0 | 0 | 0 | 0 | 0 |
| write_path | ser_dcd_ps | at most 20 ps | 2.481 | 3.016 | 4.055 | 4.977 |
| write_path | ser_dqs_skew_ps | -10 to 10 ps | -2.055 | -1.713 | -2.597 | 1.728 |
| driver | drv_pu_ohm (drv_pu_ohm_rule) | 30.6 to 37.4 ohm | 34.13 | 34.26 | 34.33 | 34.46 |
| driver | drv_pd_ohm (drv_pd_ohm_rule) | 30.6 to 37.4 ohm | 34.35 | 34.42 | 34.49 | 34.26 |
| driver | odt_ohm (odt_ohm_rule) | 36 to 44 ohm | 39.82 | 39.98 | 40.05 | 40.21 |
| driver | vref_low_pct | at most 60 % | 57.53 | 57.53 | 57.53 | 57.53 |
| driver | vref_high_pct | at least 90 % | 91.4 | 91.4 | 91.4 | 91.4 |
| driver | vref_step_mv | at most 8 mV | 6.464 | 6.454 | 6.137 | 6.825 |
| driver | vref_reversals | at most 0 | 0 | 0 | 0 | 0 |
| driver | vref_settle_ns | no row | 42.24 | 32.7 | 39.62 | 36.96 |
| deser | deser_bit_errors | at most 0 | 0 | 0 | 0 | 0 |
| deser | deser_gapped_errors | at most 0 | 0 | 0 | 0 | 0 |
| deser | deser_phase_errors | at most 0 | 0 | 0 | 0 | 0 |
| deser | deser_margin_ns | at least 6 ns | 6.754 | 6.755 | 6.588 | 7 |
| deser | deser_bit6_setup_ps | at least 0 ps | 554.4 | 563 | 475 | 621.7 |
| deser | deser_bit7_setup_ps | at least 0 ps | 170.7 | 175.1 | 246.9 | 147.7 |
| zq | drv_pu_ohm | 30.6 to 37.4 ohm | 34.13 | 34.26 | 34.33 | 34.46 |
| zq | drv_pu_5pct (drv_pu_ohm) | 32.3 to 35.7 ohm, stretch | 34.13 | 34.26 | 34.33 | 34.46 |
| zq | drv_pd_ohm | 30.6 to 37.4 ohm | 33.98 | 34.42 | 34.05 | 34.26 |
| zq | drv_pd_5pct (drv_pd_ohm) | 32.3 to 35.7 ohm, stretch | 33.98 | 34.42 | 34.05 | 34.26 |
| zq | odt_ohm | 36 to 44 ohm | 39.82 | 39.98 | 40.05 | 40.21 |
| zq | odt_5pct (odt_ohm) | 38 to 42 ohm, stretch | 39.82 | 39.98 | 40.05 | 40.21 |
| zq | zq_pu_code | no row | 40 | 32 | 44 | 27 |
| zq | zq_pd_code | no row | 40 | 33 | 49 | 30 |
| slicer | slicer_cm_errors | at most 0 | 0 | 0 | 0 | 0 |
| slicer | slicer_cal_errors | at most 0 | 0 | 0 | 0 | 0 |
| slicer | slicer_trim_step_mv | no row | 5.734 | 5.734 | 5.422 | 6.671 |
| slicer | slicer_trim_range_mv | no row | 73.19 | 71.69 | 67.06 | 81.19 |
| slicer | slicer_trim_reversals | no row | 0 | 0 | 0 | 0 |
| dqs_rx | dqs_rx_dcd_ps | at most 25 ps | 5.99 | 9.397 | 20.51 | 1.769 |
| dqs_gate | gate_arm_errors | at most 0 | 0 | 0 | 0 | 0 |
| dqs_gate | gate_gapped_errors | at most 0 | 0 | 0 | 0 | 0 |
| dqs_delay | dqs_range_ns | at least 1 ns | 2.048 | 2.017 | 2.801 | 1.509 |
| dqs_delay | dqs_step_ps | at most 30 ps | 18.61 | 20.66 | 28.07 | 16.04 |
| dqs_delay | dqs_reversals | at most 0 | 0 | 0 | 0 | 0 |
| dqs_delay | dqs_insertion_ps | at most 300 ps, stretch | 409.8 (miss) | 404.3 (miss) | 550.5 (miss) | 319.9 (miss) |
| dqs_delay | dqs_buf_skew_ps | at most 10 ps | 2.828 | 3.392 | 3.85 | 4.988 |
| dqs_delay | dqs_static_step_ps | no row | 15.93 | 20.66 | 26.07 | 15.93 |
| dqs_code0 | code0_early_ps | at least 0 ps | 82.18 | 66.39 | -87.75 (fail) | 173.2 |
| dqs_vref | dqs_vref_skew_ps | at most 5 ps | 0.001064 | 0.0005899 | 0.002226 | 0.000292 |
| trim_path | trim_ring_errors | at most 0 | 0 | 0 | 0 | 0 |
