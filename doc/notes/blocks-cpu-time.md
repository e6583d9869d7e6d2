# CPU time of the blocks bench

The `blocks` bench printed 15.2, 15.8 and 16.1 CPU minutes (`blocks_cpu_min`) at tt, ss and ff in
development runs with four ngspice runs at once on a machine loaded to 7 to 11 on 8 cores
(`python3 -m kabdq.bench blocks --corner C`, schematic), against the 8 it should print. Every
figure it prints is simulated in that run, so the cost is the decks' own.

## Where the time goes

A deck costs about its transistor count times its timepoints, because ngspice evaluates every PSP
device at every Newton iteration (3.7 iterations a timepoint in the path decks, 12 ms an iteration).
The DQS path decks hold about 1,100 transistors, 858 of them in the delay line, and were 60 % of the
bench: the code sweep in three parts (250 to 270 CPU s), the ring run (95 to 125 s) and the two
far-temperature runs of codes 0 and 127 (`dqs_ends`, 80 s each). The two read step runs take 75 to
80 s each, the slicer trim and aperture searches 25 s each, the three Vref DC sweeps 16 to 22 s
each, the ZQ searches 35 s, the pin runs 10 s each, and the byte-lane model about 50 s.

The read step and ring runs are held by their step limit (20 ps), not by truncation error, so their
timepoints follow simulated time. The sweep decks take about 80 accepted timepoints a nanosecond
while edges travel and 10 where the path idles, and about 30 % of their timepoints are rejected.

## What changed

The decks keep their circuits, stimuli and step control, with four changes.

- The code sweep runs as two decks instead of three, codes 0 to 11 in one and codes 64 and 127 with
  the stage probes in the other. A deck of codes 6 to 11 needs a start and a lead-in slot of its own,
  because the receiver settles over the first slots after power-up (without the lead-in, code 6
  moved by 1.0 ps). Side by side at tt the two decks took 70.0 and 82.7 CPU s (1369 and 1709
  timepoints) and the merged deck 118.9 s (2641), with codes 0 to 5 the same to the last digit and
  codes 6 to 11 within 0.58 ps. The merged deck takes about 1.5 times as long as the longest sweep
  deck before, so with eight decks at a time it sets the path's wall time at tt and ff. With four at
  a time the tables file was written 206 to 239 s into a run after, against 253 to 317 s before.
- The sweep decks and the `dqs_ends` runs drop `ring_en` at 2 ns instead of 3 ns. The pulse clears
  the read gate once the supply is up, and while it is held the line rings, so the extra nanosecond
  cost about 90 accepted and 60 rejected timepoints a deck. Ending the pulse at 1.3 or 1.6 ns saved
  nothing more, because the line only starts to ring at 1.5 ns.
- Every transient of the bench saves only the vectors its control block reads or writes (`.save`).
  The waveforms and timepoints are the same to the last digit, and the runs took 1.5 % (path deck)
  to 8.5 % (pin deck) less CPU.

Run side by side at tt under the same load, two decks at a time each (`python3 -m
kabdq.bench blocks --corner tt`, schematic), the decks took 901 CPU s before and 814 s
after (the code sweep 296 and 247 s and the `dqs_ends` runs 168 and 146 s), and `blocks_cpu_min`
went from 16.1 to 14.6. That run after also left out the pin run at the logic's codes where they
equal the rule codes (10 s), which the bench as committed simulates again, because a bench runs
every deck whose figure it prints. In the runs of the figures below, four decks at a time,
it printed 14.0, 14.1 and 15.8 at tt, ss and ff after, against 15.2, 15.8 and 16.1 before. The
accepted timepoints of the path and read step decks came to 8606, 8602 and 8722 after, against
9380, 9149 and 9609. At tt, deck by deck:

| Deck at tt | Timepoints before | Timepoints after |
|---|---|---|
| code sweep | 1140, 1317 and 1196 | 1956 and 1136 |
| dqs_ends at -40 and 105 C | 1082, 1009 | 963, 915 |
| dqs_ring, read_step_rise, read_step_fall | 1519, 1057, 1060 | the same |

Every figure and table entry at tt, ss and ff is the same as before to the last printed digit,
except the DQS path figures and the model rows below (`python3 -m kabdq.bench blocks --corner C`,
schematic). The path figures move by up to
0.9 ps (`dqs_line_dcd_ps` at ss), within the picosecond that where a slot sits in its deck was
found to move them. In the tables `dqs_insertion_ps` moved by at most 0.38 ps, `dqs_delay_ps` by
0.44 ps, `rx_dcd_ps` by 0.91 ps, `max_step_ps` by 0.21 ps and `ring_period_ps` by 1.1 ps (through
the scaled far rows). The step, trim, aperture, driver and Vref tables are unchanged. The model rows
are step functions of the tables, and at tt they came back to about where the one-deck sweep had
put them (a margin of 0.493 UI at a sample point of 418 ps, against 0.447 UI at 486 ps).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dqs_range_ns | 2.0325 | 2.03279 | 2.84401 | 2.84435 | 1.48717 | 1.48712 |
| dqs_step_ps | 17.7689 | 17.8352 | 26.1082 | 26.3169 | 19.1217 | 19.2362 |
| dqs_insertion_ps | 406.687 | 406.387 | 553.022 | 553.018 | 315.83 | 315.869 |
| dqs_path_dcd_ps | 2.45389 | 2.10239 | 4.87204 | 5.24468 | 5.41898 | 5.517 |
| dqs_buf_skew_ps | 2.76849 | 2.82093 | 6.10929 | 5.90195 | 3.42784 | 3.42795 |
| dqs_line_dcd_ps | 26.7143 | 26.641 | 37.076 | 37.9896 | 29.8285 | 29.839 |
| dqs_assembly_error_ps | 12.752 | 13.2447 | 20.4596 | 20.0115 | 9.53882 | 9.65801 |
| ring_delay_error_ps | 65.7953 | 65.9328 | 74.7296 | 74.8895 | 77.9258 | 77.9268 |
| timing_margin_ui | 0.446923 | 0.49297 | 0.260078 | 0.260392 | 0.500036 | 0.499819 |
| training_time_us | 52.681 | 52.8 | the same | the same | the same | the same |
| sample_point_ps | 485.91 | 418.41 | 568.17 | 567.88 | 461.51 | 461.54 |
| drift_ps | 6.25 | 4.11 | 4.44 | 4.57 | 4.98 | 4.97 |
| read_bits_checked | 45108224 | 45080576 | 45365760 | 45377536 | the same | the same |
| full_dqs_delay | 3 | 2 | the same | the same | the same | the same |
| full_sample_ps | 383 | 367 | the same | the same | 366 | 367 |
| half_dqs_delay | 27 | 26 | the same | the same | the same | the same |
| half_sample_ps | 774 | 758 | the same | the same | 757 | 758 |

`dqs_assembled_step_ps` follows `dqs_step_ps`.

## What did not work

All on single decks of the tt run, against the same deck unchanged (accepted plus rejected
timepoints, delays of codes 0 and 127 at 105 C).

- A 40 ps step limit on the read step took 30 % off its timepoints, but moved the pad crossing by
  3.2 ps and the slicer gate by up to 12 mV at the edge and 6 mV in the kickback before it. The step
  limit sets the table's accuracy there, so the read step keeps 20 ps.
- The gear method took 34 % more timepoints. `newtrunc`, `abstol=1e-10` and `vntol=1e-4` changed the
  timepoints by 1.5 % at most, and `chgtol=1e-13` stopped with a timestep too small in the receiver.
  A 50 ps step limit on the `dqs_ends` run took 4 % more. Earlier, `trtol=2` and `reltol=2e-3` took a
  third off but moved the code-127 delay by 16 ps.
- Code 127 first and code 0 after it, 1.0 or 3.0 ns after the step down, took 1225 and 1262
  timepoints against 1262 for the order kept, because ring mode at code 127 runs the whole line
  during the clear.
- The Vref DC sweep takes about 47 Newton iterations a code against 2 where the code stays. An
  operating point per code took three times as long, and half steps, `rshunt`, a larger `gmin` and
  `itl2` changed nothing.

## What is left

The bench stays at 14 to 16 CPU minutes a corner at this load, so `blocks_cpu_time` stays pending.
The changes take about a tenth of the CPU off, while one unchanged deck took up to 35 % more CPU
from one run to the next as the machine's load changed. What remains is simulated time of real edges
through the path and the read channel, in decks whose step control sets their accuracy. The far
rows' `dqs_ends` runs are about a fifth of the bench and the byte-lane model about one CPU minute.
Reaching 8 minutes needs decks that hold fewer devices or simulate less time than these
measurements use.
