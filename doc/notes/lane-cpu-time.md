# Lane CPU time

The plan counted on one to two CPU seconds a bit for the whole transistor lane. The first tt lane
with every block as transistors (`signoff sim signoff/lane.toml lane --corner tt`, schematic)
printed `cpu_s_per_bit` = 21.0, about 45 CPU minutes for the 150 ns transient of 128 bits. The
deck holds about 4,300 PSP transistors and 19,000 equations, and ngspice took 10,926 timepoints,
about 0.25 CPU s each.

We timed the first 25 ns of that deck in four variants. Other runs shared the machine, so the
times vary by some 15 % from load alone.

| Variant | Timepoints | CPU s |
|---|---|---|
| as run, Sparse 1.3, 20 ps step limit | 1,739 | 461 |
| 60 ps step limit | 1,334 | 419 |
| KLU | 1,739 | 392 |
| reltol 3e-3 | 1,750 | 393 |

Neither the step limit nor the solver is where the time goes. The timepoints follow the edges of
the clocks, the serialiser and the drivers, and every timepoint evaluates every PSP device,
including the idle stages of the delay line and the Vref decoder. Cutting the device count of
the idle stages would change the circuits and is not done for the sake of simulation time.

## KLU and the step limit

The whole tt transient on the block figures and tables of the CI run of 2026-12-20
(`python3 -m kabdq.lane --from-run`, a development entry, schematic) printed the same figures as
that run to the last digit with KLU (read eye 418.082 mV and 0.926481 UI, write eye 438.17 mV,
energy 10.3607 pJ, 0 errors in 128 bits), and took 2,041 CPU s, 15.96 CPU s a bit, against 19.0
in CI. The lane now runs on KLU. A 40 ps step limit with KLU took only 3 % less again (1,984 CPU
s) and moved the read eye by 5.3 mV and the pad-to-gate delay by 3.5 ps, so the limit stays at
20 ps.

In the CI run of 2026-12-21 at commit e2b20c4 the lane (schematic) printed 14.0, 15.0 and 14.6 CPU s a bit
at tt, ss and ff, and its transients started about 17 minutes into the run, after the block runs
and the training. The whole run took 61.6 minutes of wall time and 277 CPU minutes on 8 cores.
A second run at commit a9f94bc, where the cases and the mismatch samples run ngspice at nice 10,
started the transients about 2.5 minutes sooner, but they took longer, and the run took 61.0
minutes and 277 CPU minutes with the same figures. The fault reruns of `blocks` after the
rest of the run take about 13 minutes of the 61 (doc/notes/blocks-cpu-time.md).

## CI within its budget, and its spread

signoff starts the lane's corners only after every mismatch sample has started, because it takes
the benches in the order in which the locked limits first name them (`blocks`, `mismatch`, `lane`).
While the samples shared the cores with the cases, or ran at a lower priority, the last of them
started 10 minutes or more into the run, and the lane after it. Now the cases, which nothing waits
for, run at the lowest priority and the mismatch samples at the normal one, every block deck starts
as soon as its inputs exist, and under a fault only the decks that reach the patched cell run again
(doc/notes/blocks-cpu-time.md).

| CI run of 2026-12-21 (`.ci/run`, clean clone, schematic), minutes from its start | e2b20c4 | 1b82616 | 1da1395 |
|---|---|---|---|
| build and unit tests done | 2.5 | 2.2 | 3.6 |
| lane corners started | 12.1 | 8.4 | 11.6 |
| lane transients started | 16.7 | 9.2 | 13.0 |
| lane transients done | 48.6 | 38.5 | 52.3 |
| fault reruns, their length | 13 | 7.4 | 8.4 |
| wall time | 61.6 | 46.0 | 60.7 |
| CPU time, minutes | 277 | 240 | 310 |
| lane CPU s a bit, tt, ss, ff | 14.0, 15.0, 14.6 | 13.1, 13.7, 13.7 | 17.0, 17.9, 18.1 |

Every figure of the values.csv of the runs at e2b20c4 and 1b82616 is the same, apart from `dqs_range_ns` at ff and
`dqs_step_ps` at ss, which the split sweep moves by run noise, and the model rows that are step
functions of the tables (`timing_margin_ui`, `training_time_us`, `model_eye_error_pct`).

The run at 1da1395 changes no deck, and its values.csv is the same as that of the run at 1b82616
to the last digit. It took 60.7 minutes and 310 CPU minutes, over both budgets, because the machine
was slower throughout: the unit tests took 33.4 s against 23.0 s, the model build 107.5 s against
71.6 s, and the same lane transients 17.0 to 18.1 CPU s a bit against 13.1 to 13.7. The cases also
ran on into the lane transients, until 21 minutes into the run against 12. So the budget holds at
this machine's faster speed only, and CI has no margin yet for its spread (listed as `ci_time`).

## Write and read in two transients

Splitting the run into a write transient and a read transient, each holding the blocks its
direction passes through and the loads of the others, run side by side, cut the wall time of the
transistor part to about 40 % and its CPU time by a quarter to a third (tt: 1,517 CPU s and 14.4
minutes against 2,433 s, figures within 1 mV and 0.5 ps of the single run; schematic, development
runs under build/lanesplit/ of a separate checkout). The read transient needed its Vref ladder's
decoupling started at its DC level through `.ic` with `uic`, because ngspice found no operating
point with the supplies up and a ramp from zero left Vref 60 mV low at the burst. The
specification asks for one transient a corner that writes 64 bits and reads 63 back over the same
wire, so the lane keeps its single transient and the split is not used.

## Block runs shared with blocks

Before its transient the lane measures the tables from the same block decks as `blocks` at the
same corner. Both benches run a deck through a cache under `build/deck-cache/`. Its key is the
deck's text with the run folder's and the project's paths taken out, the corner and seed, the
model header without its comment lines, the ngspice start-up file, every file the deck includes,
and of the netlist only its lines outside subcircuits and the subcircuits the deck reaches
(any name in the deck or its included files, and what those subcircuits use in turn). The first
bench to reach a deck simulates it, and the other waits on its lock and takes its log and
waveforms. Only decks whose sole outputs are `wrdata` files take part, and the lane's own
transient never does.

Under a fault signoff copies the project and its build folder, the cache included, and reruns
`blocks` at every corner. A deck that does not reach the patched cell then keeps its key and is
taken from the cache, so the driver's leg-order fault reruns only the decks with a driver slice
in them (the slice sweeps, the pin and ZQ runs and the read steps), and the slicer's trim fault
those with a slicer. `blocks_cpu_min` counts the CPU time of a deck taken from the cache as if it
had run, and `blocks_cached_decks` counts those decks.
