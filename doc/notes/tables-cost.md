# Cost of the model tables

The tables are measured at the corner's temperature and at two more. At first every row repeated
the read step run, the trim sweep and the driver and Vref runs, and the rows ran one after the
other. In the development runs of `python3 -m kabdq.blocks.tables` at tt (schematic, read path
of 2026-12-20 before the clamp diodes were removed) that cost 219 CPU seconds at 25 C and about
316 at each far temperature, about 850 CPU seconds and as much wall time a corner. The read step
run was about 200 of each row.

## What each row runs now

The read channel, the slicer trim table and the aperture are measured at the corner's
temperature only and stand in every row, and the file says so in a comment line. The far rows
keep what moves most with temperature: the driver slice sweep, the Vref DC sweep and a direct
run of the DQS path at codes 0 and 127 (`dqs_ends`). At the corner's temperature the slice and
Vref tables are taken from the driver block run, and the DQS tables from the dqs_path block run
when it leaves its line delays in `session.tables["dqs_line_ps"]`. Without them the sweep and
ring runs are repeated, which adds about 280 CPU seconds.

The far rows' DQS tables are the corner's scaled by the ratio of the code-127 delays. Each ring
period is the corner's scaled by the line delay of its code, and the largest delay step by the
code-127 ratio. Insertion, the receiver's distortion and the buffer skew come from the direct
run.

The step run now starts from its operating point with the driver's edge at 2 ns, so it lasts
18 ns instead of 32 ns (see the note on the start of the read step run). The rising and the
falling copy are separate decks. Apart they cost about the same CPU time as together, but they
can run side by side. A shorter maximum time step was tried and left out, because 50 ps instead
of 20 ps saved only 19 % and moved `dqs_pad_ps` by 11 ps.

Five simulations run side by side in threads, each its own ngspice with a deck name of its own:
both step runs, the corner's aperture, and the two far rows.

## Results

Development runs of `python3 -m kabdq.blocks.tables --corner C --dir build/tablescost/C`
(schematic, read path of 2026-12-20 20:08). CPU is that of every ngspice the tables waited for,
and per deck it was sampled from the process table every 3 s. The wall times were taken with
about ten ngspice runs sharing eight cores, so a quiet machine will do better.

| Corner | Block runs, CPU s | Tables, CPU s | Tables, wall s |
|---|---|---|---|
| tt, 25 C | 437 | 390 | 202 |
| ss, 105 C | 416 | 424 | 314 |
| ff, -40 C | 433 | 413 | 253 |

At tt and ss the corner's slice and Vref runs were still repeated in the tables (22 CPU seconds
at ss). The ff run took them from the driver block run. Its direct DQS runs cost 93 and 97 CPU
seconds, the step runs 78 and 77.

| Deck (ss) | CPU s |
|---|---|
| read_step_rise, read_step_fall | 74, 78 |
| slicer_aperture | 29 |
| drv_slice_sweep, vref_dc at 105 C | 5, 17 |
| dqs_ends at 32.5 C and -40 C | 81, 82 |
| drv_slice_sweep at each far temperature | 5 |
| vref_dc at 32.5 C and -40 C | 15, 19 |

The tables still cost about 400 CPU seconds a corner, more than the 300 we aimed at. The two
direct DQS runs and the step runs are about three quarters of it. On a quiet machine the longest
thread is a far row, about 100 CPU seconds.
