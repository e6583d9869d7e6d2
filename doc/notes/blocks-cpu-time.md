# CPU time of the blocks bench

The `blocks` bench printed 15.4, 14.4 and 15.5 CPU minutes (`blocks_cpu_min`) at tt, ss and ff
in the CI run of 2026-12-20, where about four times as many ngspice runs as cores shared the
machine. We want it near 6 minutes, because the slicer trim fault reruns it at every corner and
the lane reruns most of its block decks before its own transient.

## Where the time goes

Every deck costs about its transistor count times its timepoints, because ngspice evaluates each
PSP device at every Newton iteration whether it switches or not (about four iterations a
timepoint in these decks). The table below is one development run at tt before the changes
(`python3 -m kabdq.bench blocks --corner tt`, run folder build/blockscost/base_tt, schematic),
timed per deck with `/usr/bin/time` while other benches shared the machine. It came to 14.2 CPU
minutes in all, of which about 35 s are the byte-lane model and the bench's own Python.

| Deck | CPU s | Deck | CPU s |
|---|---|---|---|
| dqs_sweep | 210 | slicer_aperture | 25 |
| dqs_ring | 81 | slicer_trim | 23 |
| dqs_ends, -40 and 105 C | 74, 64 | drv_edges | 18 |
| read_step_rise, read_step_fall | 60, 60 | zq_phase0, zq_phase1 | 15, 14 |
| write_path | 62 | vref_dc, at 25, -40 and 105 C | 14, 12, 14 |
| vref_settle | 12 | io_pin_fixture, zq_io_pin, logic_io_pin | 11, 10, 10 |
| drv_slice_sweep, three temperatures | 4 each | zq_settle | 4 |

CPU time is a poor measure on a shared machine. The same unchanged read step deck took 60 s in
one run and 74 s in another, so we count accepted timepoints as well, which do not depend on
the load.

## What changed

The write path, the driver's pad edges and the Vref settling run measure nothing that a row of
the lane limits or a model table uses. The cases print the write path figures from an identical
deck, and the lane prints all three from its own run of the same benches, so `blocks` now leaves
them out (about 90 s). The lane still runs the whole driver and write path benches, because it
takes the serialiser latency from the write path.

The pin figures after training (`logic_io_pin`) are the same deck text as the driver's
`io_pin_fixture` run, or the ZQ block's pin run, when the logic lands on the same codes, so the
deck cache serves them (doc/notes/lane-cpu-time.md). In the CI run of 2026-12-20 the codes
matched at tt only.

The ring-mode run starts its first code at 1 ns on a supply that ramps up in 0.5 ns, as the
static decks do, instead of at 3 ns after a 2 ns ramp. The receiver plays no part in ring mode,
so the periods stay within 0.2 ps. The code sweep, the ring run and the far-temperature runs of
codes 0 and 127 (`dqs_ends`) run on the KLU solver. That gives the same timepoints and
iterations, with delays equal to 0.01 ps in the run we checked, and takes about 5 % off a path
deck. The Vref DC sweep stays on the default solver, because KLU stopped it with a singular
matrix warning.

The aperture search starts its clock 0.45 ns earlier, because each run starts from its
operating point and nothing moves before the data edge. The flip times relative to the clock
came out the same to the resolution of the search (0.78 ps). The Vref settling run holds each
step 80 ns instead of 110 ns, since the slowest step settles in about 51 ns at ss.

| Deck at tt | Timepoints before | Timepoints after |
|---|---|---|
| dqs_sweep | 3082 | 3082 |
| dqs_ring | 1481 | 1385 |
| dqs_ends at 105 C | 1009 | 1009 |
| slicer_aperture, each of 40 runs | at least 290 | at least 200 |
| vref_settle | 498 | 378 |

## Two starts that did not work

We also started the sweep and the `dqs_ends` runs on the quick supply, with the first DQS rise
at 5.5 ns instead of 7.6 ns. The receiver's delay then still settled during the first slots.
At ss (run folder build/blockscost/new4_ss) it read 147.7 and 161.0 ps (rising and falling
DQS) in the first slot, against 145.2 and 156.0 ps from the tenth slot on, so
`dqs_insertion_ps` rose by 3.3 ps to 556.3 ps and `dqs_path_dcd_ps` from 4.9 to 6.6 ps. The
first slot of the old start, at 7.4 ns, carries up to 2 ps of the same error, which we leave as
it is. Both decks keep their start.

Running the longest code first and code 0 after it saves the settle of the step up to code 127.
At ss and -40 C (build/blockscost/new3_ss, `dqs_ends` at -40 C) the line at code 0 then ran
300 ps slow on the rising edge 1.3 ns after the step down from code 127 (gate output to line
output 470 ps instead of about 170 ps), far past the settle a rising code needs, so the codes
still only rise along a sweep.

## Figures

Apart from the figures left to the cases and the lane, every figure at tt is unchanged but for
those below (run folders build/blockscost/base_tt and new5_tt, schematic). The ring periods move
by 0.2 ps with the earlier start, and the line figures by 0.4 ps at most, because KLU's rounding
moves a few timepoints. The model's figures move with them, because the trained codes and the
sample point are step functions of the tables. Moving only `dqs_insertion_ps` of the old tt
tables by -1 or +1 ps turned `timing_margin_ui` from 0.507 into 0.463 or 0.502, and
`sample_point_ps` from 418 into 485 or 470 (byte-lane runs on edited copies of the old tables,
build/blockscost/model_noise), so the model rows carry that much noise at any change of the
block runs.

| Figure | Before | After |
|---|---|---|
| dqs_step_ps | 17.7623 | 17.764 |
| dqs_path_dcd_ps | 2.45378 | 2.45389 |
| dqs_buf_skew_ps | 2.76851 | 2.76849 |
| dqs_line_dcd_ps | 27.3305 | 27.7202 |
| dqs_assembly_error_ps | 12.59 | 12.4993 |
| ring_period_code0_ns | 0.669397 | 0.669226 |
| ring_ps_per_code | 16.2496 | 16.2503 |
| ring_code0_ps | 334.698 | 334.613 |
| ring_delay_error_ps | 65.5297 | 65.7104 |
| timing_margin_ui | 0.506635 | 0.505545 |
| sample_point_ps | 418.07 | 417.87 |
| drift_ps | 4.19 | 4.25 |
| full_sample_ps, half_sample_ps | 366, 757 | 367, 758 |

At ss and ff every row of the lane limits that `blocks` feeds is the same as in the CI run to the
last printed digit, except these (run folders build/blockscost/new5_ss and new5_ff against the
CI run's, which came before the aperture search was centred on the slicer's own threshold).

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| dqs_step_ps | 26.3169 | 26.3169 | 19.194 | 19.1942 |
| timing_margin_ui | 0.260757 | 0.259755 | 0.488667 | 0.489626 |
| ring_period_code0_ns | 0.933646 | 0.933718 | 0.491381 | 0.491491 |
| vref_settle_ns (lane) | 50.8358 | 50.8369 | 28.4985 | 28.4902 |

The whole bench took 13.6 CPU minutes at tt in that run, against 14.2 before, but the unchanged
read step decks ran 12 and 22 % slower there than in the run before, so the load hides much of
the gain. Counted deck by deck at the load of the run before, the changes save about 135 CPU
seconds at tt (90 s of left-out decks, 10 s of the pin run, 8 s of the aperture search and about
25 s on the path decks), and the bench stays near 12 minutes, twice what we want. The runs at
ss and ff took 12.5 and 15.1 CPU minutes. At ff the sweep takes 3293 timepoints against 3082 at
tt, and the machine was busier during that run.

## What is left

The DQS path decks (sweep, ring and the two far-temperature runs) are about half of the rest,
and the read step runs about a sixth. Their step control was chosen for crossings within about 1
ps, and a looser setting moves real figures. In the far-temperature deck at 105 C (tt, run
folder build/blockscost/exp), `trtol=2` in place of 1 took about a third off the CPU time but
moved the code-127 delay by 16 ps (0.7 %), and `reltol=2e-3` did the same. More Newton
iterations a timepoint (`itl4`) and device bypass changed nothing. Getting to 6 minutes needs a
decision beyond step control, for example measuring the far-temperature rows or the read step
once per corner and keeping them beside the committed tables.

A whole blocks run at ff with the slicer trim fault applied, on a quiet machine
(`python3 -m kabdq.bench blocks --corner ff`, 2026-12-21, schematic), took 10.97 CPU minutes and
6.5 minutes of wall time, of which the DQS path decks were 262 s, the tables after them 77 s and
the byte lane 36 s. The lane no longer repeats these decks, because it takes them from the deck
cache that blocks fills at the same corner (doc/notes/lane-cpu-time.md).

In the CI run of 2026-12-21 at commit e2b20c4 the bench printed 12.9, 12.6 and 12.6 CPU minutes
at tt, ss and ff, counting the decks it took from the deck cache, and its fault reruns took 13
minutes of wall time after the rest of the run.

## The cases on KLU

The cases' code-0 deck, slicer-clock skew sweep, trim path and write path now run on KLU as
well. Against the CI run of 2026-12-20 every cases figure at tt, ss and ff stayed within 0.07 ps
and 0.04 mV, and the recorded ring clock of the trim path within 5 ps, while the whole cases bench
took 903, 821 and 929 CPU s at tt, ss and ff against 1,106 s at tt before (development runs
`python3 -m kabdq.bench cases --corner C`, 2026-12-21, three corners side by side, schematic).
KLU stopped the deserialiser deck at tt and ss with a singular-matrix warning at a transmission
gate's noise node, so that deck stays on the default solver.

## Wall time of the fault reruns

Under a fault signoff reruns `blocks` at each corner, and in the CI run of 2026-12-21 it ran two
corners of each fault at a time, so the two faults took two rounds of about 7 minutes after the
rest of the run. On a quiet machine one `blocks` run took about 6.5 minutes of wall time, most
of it one chain: the code sweep (about 210 CPU s), then the ring run, whose windows came from the
sweep's delays, then the tables and the byte-lane model.

## Decks started as their inputs arrive

Every deck of a `blocks` run now starts as soon as its own inputs exist, with at most eight ngspice
runs at a time. A free place goes to the ready deck that was submitted first, and the arithmetic
between decks runs before its deck gives up its place, so the decks that wait for it queue first.
The lane's block part is the same graph with the same deck texts, so the deck cache still serves
the lane after `blocks` at the same corner. The runs of this section ran under build/dag/ of a
separate checkout, at the commit before with these changes only. At tt after the run in
build/dag/new4_tt, the lane's block part took 17 decks from the cache and simulated only the write
path, the driver's pad edges and the Vref settling run, and its tables and the 72 figures it shares
with `blocks` came out the same (build/dag/lane_check_tt, schematic). The lane's write path starts
at once, because the lane needs its latency as soon as the tables. A second check, which found the
pad edges and the settling run cached as well, took 66 s, the write path's own time.

- The code sweep is three decks side by side: codes 0 to 5, codes 5 to 11 and codes 64 and 127
  with the stage probes. Code 5 only leads the second deck in, so code 6 is not the first slot
  after power-up, where the receiver still settles.
- The ring run takes its windows from the sweep's delay guess, scaled by 0.75 at tt and 0.55 at
  ff, and runs beside the sweep. Its half period came to 0.90 to 0.96 of the unscaled guess at
  ss, and the scales leave tt and ff about the same room.
- The read step runs wait only for the driver's and slicer's rule codes, and the far rows'
  code-end runs (`dqs_ends`) start at once. The aperture, the far rows' driver runs and the ZQ
  block of `blocks` wait for the same codes, so the two step runs take the first two free places.
  Only the DQS arithmetic of the tables waits for the sweep.

The extra deck starts and the longer ring windows cost timepoints. At tt the sweep's decks take
1140, 1317 and 1196 timepoints against 3082 in one deck, and the ring run 1519 against 1385. The
ring windows add 10 % of simulated time at tt and ff and 6 % at ss. Eight runs at once also slow
every deck, so the same slicer trim sweep took 32.6 s in place of 24.9 s.

| Run at tt, schematic | Run folder | Wall time | CPU s |
|---|---|---|---|
| one chain | build/dag/base_tt | 7:58 | 832 |
| decks as inputs arrive | build/dag/new3_tt | 3:38 | 992 |
| one chain, run again | build/dag/base2_tt | 6:51 | 744 |
| decks as inputs arrive, right after it | build/dag/new4_tt | 3:33 | 953 |

The runs at ss and ff took 3:52 and 2:52 of wall time and 994 and 924 CPU s (build/dag/new_ss and
new_ff, schematic). The tables were done after 113 to 140 s, and the byte-lane model and the pin
run took the rest. The same byte-lane run took 46 s alone and 65 s beside one other job, so these
times carry about 15 % of machine noise. At ss the ring run is the last deck the tables wait for.

### Figures

Every figure at tt, ss and ff of the runs build/dag/new4_tt, new_ss and new_ff (after) is the same
as in the CI run of 2026-12-21 at commit a9f94bc (before, schematic) except those below,
`blocks_cpu_min`, which counts the extra timepoints and the shared cores, and
`blocks_cached_decks`, which is 1 in a development run before and after the change. The slot delays
of codes 0 to 5 are the same to the last digit, because that deck is the beginning of the old
sweep. At tt those of codes 6 to 11, 64 and 127 moved by up to 1.4 ps, because each deck starts
from its own power-up. The code-127 distortion (rising against falling edge) came to 25.6, 25.2 and
26.1 ps at tt in the long deck led in by no code, by code 11 and by codes 9 to 11, against 26.4 ps
in the one-deck sweep (build/dag/exp_long, schematic), so about 1 ps of `dqs_line_dcd_ps` is run
noise of where a slot sits in its deck.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dqs_range_ns | 2.03245 | 2.0325 | 2.84435 | 2.84401 | 1.48723 | 1.48717 |
| dqs_step_ps | 17.764 | 17.7689 | 26.3169 | 26.1082 | 19.1942 | 19.1217 |
| dqs_buf_skew_ps | 2.76849 | 2.76849 | 5.85656 | 6.10929 | 3.42934 | 3.42784 |
| dqs_line_dcd_ps | 27.7202 | 26.7143 | 37.4799 | 37.076 | 30.0019 | 29.8285 |
| dqs_assembly_error_ps | 12.4993 | 12.752 | 19.8566 | 20.4596 | 9.56329 | 9.53882 |
| ring_period_code0_ns | 0.669226 | 0.669255 | 0.933718 | 0.933729 | 0.491491 | 0.491483 |
| ring_period_code64_ns | 2.74572 | 2.74569 | 3.80241 | 3.80254 | 2.04802 | 2.04721 |
| ring_period_code127_ns | 4.79681 | 4.79684 | 6.64332 | 6.6433 | 3.58061 | 3.58061 |
| ring_ps_per_code | 16.2503 | 16.2503 | 22.4787 | 22.4786 | 12.1619 | 12.1619 |
| ring_delay_error_ps | 65.7104 | 65.7953 | 74.8851 | 74.7296 | 77.7826 | 77.9258 |
| timing_margin_ui | 0.505545 | 0.446923 | 0.259755 | 0.260078 | 0.461658 | 0.461905 |
| sample_point_ps | 417.87 | 485.91 | 568.17 | 568.17 | 472.41 | 472.35 |
| drift_ps | 4.25 | 6.25 | 4.49 | 4.44 | 5.09 | 5.09 |
| training_time_us | 52.144 | 52.681 | 49.337 | 49.337 | 59.894 | 59.894 |
| full_vref, full_dqs_delay | 34, 2 | 35, 3 | 34, 0 | 34, 0 | 34, 10 | 34, 10 |
| full_sample_ps, half_sample_ps | 367, 758 | 383, 774 | 349, 740 | 349, 740 | 379, 770 | 379, 770 |
| half_dqs_delay | 26 | 27 | 13 | 13 | 41 | 41 |
| read_bits_checked | 45079552 | 45108224 | 45367808 | 45365760 | 31675392 | 31686144 |

`dqs_assembled_step_ps` follows `dqs_step_ps`, and `ring_code0_ps` half the code-0 period. The
model rows at tt moved as step functions of the tables, as in the section above. The tt tables
moved in `rx_dcd_ps` (from `dqs_line_dcd_ps`, -1.0 ps), by up to 0.5 ps in `dqs_delay_ps` and by up
to 1.2 ps in `ring_period_ps`, all three rows. The new tables with the old `rx_dcd_ps` give the old
model figures exactly, and the old tables with the new `rx_dcd_ps` alone give a margin of 0.508 UI
at a sample point of 418.4 ps (byte-lane runs on edited copies, build/dag/model_rxdcd), so the
larger move needs both. These runs came before the fix of the read step's clocks
(doc/notes/read-step-clock-start.md), which moved the model rows again; the CI run at commit
1b82616 has both.

## Reruns under a fault

The deck cache now keys each deck by the subcircuits it reaches in the netlist, not by the whole
netlist, and takes the project's and the run folder's paths out of the deck text
(doc/notes/lane-cpu-time.md). signoff plants a fault in a copy of the project and its build
folder, so the copy finds the decks of the run before it, and a fault reruns only the decks that
reach the cell it changes. In a copy of the project with the driver's leg-order patch applied,
after a `blocks` run at tt had filled the cache, `blocks` at tt took 11 decks from the cache (the
DQS path, slicer and Vref decks), reran the slice sweeps, the pin and ZQ runs and the read steps,
and took 2:26 of wall time and 270 CPU s against 3:12 and 935 s for the whole run. It printed
`drv_pu_ohm = 30.05`, below the row's 30.6, as the fault must (build/final/blocks_tt of the copy
and of the project, schematic, 2026-12-21). `blocks_cpu_min` still counts the decks it took from
the cache as if they had run, 15.5 minutes there, so the figure stays the cost of one whole
`blocks` run. The slicer's trim fault reaches the slicer, which every DQS path deck loads its
clocks with, so it reruns most of the bench.

In the CI run of 2026-12-21 at commit 1b82616 (schematic) `blocks` printed 12.2, 12.0 and 12.4
CPU minutes at tt, ss and ff. Under the driver's fault it took 11 decks from the cache at every
corner and under the slicer's fault 9, and the three faults took 7.4 minutes of wall time after
the rest of the run, against 13 before. The whole run took 46.0 minutes of wall time and 240 CPU
minutes on 8 cores (doc/notes/lane-cpu-time.md). A second CI run at commit 1da1395, which changes
no deck, printed the same figures on a slower machine, with 16.1, 15.7 and 15.9 CPU minutes at tt,
ss and ff, and its fault reruns took 8.4 minutes.

## Where it stands

The bench costs about 12 CPU minutes a corner under CI's load (16 when the machine runs slow) and 13 to 17 on a quiet machine with
eight runs at once, against the 6 it should, and is listed in `signoff/pending`. Three attempts are
recorded above: decks left out, KLU and earlier starts (about 135 CPU s saved at tt); looser step
control (`trtol=2`, `reltol=2e-3`, more Newton iterations a timepoint, device bypass), not kept
because it moved the code-127 delay by 16 ps or did nothing; and the decks started as their inputs
arrive, which halves the wall time of a run and adds about a quarter of CPU on a quiet machine, but
none under CI's load (12.9, 12.6 and 12.6 CPU minutes before, 12.2, 12.0 and 12.4 after). KLU on
the read step decks gave the same waveforms to 1 nV but took 14 % more CPU (88.5 against 77.4 s
side by side at tt on the deck of the CI run of 2026-12-21, schematic). Every timepoint evaluates
every device of the DQS path, whose delay line has 858 of its about 1,100 transistors, and of the
read step's pin and Vref ladder. Getting to 6 minutes needs fewer devices in the decks, for example
benches that hold only the delay stages a code uses, which we have not built because they would no
longer simulate the cells as drawn.
