# Cost of the model tables

The model tables are measured at the corner's temperature and at two more. When every row repeated
the read step run, the trim sweep and the driver and Vref runs, one after the other, a corner cost
219 CPU seconds at 25 C and about 316 at each far temperature, about 850 CPU seconds and as much
wall time (development runs of `python3 -m kabdq.blocks.tables` at tt, schematic, read path of
2026-12-20 before the clamp diodes were removed). The read step run was about 200 of each row.

We now measure at the far temperatures only what moves most with temperature: the driver slice
sweep, the Vref DC sweep and a direct run of the DQS path at codes 0 and 127 (`dqs_ends`). The read
channel, the slicer trim table and the aperture are measured at the corner's temperature and stand
in every row. The far rows' DQS tables are the corner's scaled by the ratio of the code-127 delays,
each ring period by the line delay of its code, and insertion, the receiver's distortion and the
buffer skew come from the direct run. The tables file states all of this in its comment lines. At
the corner's temperature the slice, Vref and DQS tables come from the driver and `dqs_path` runs of
the same bench. The lane's tables hold the corner's row alone, so the lane runs no far-temperature
deck.

The step run starts from its operating point with the driver's edge at 2 ns, so it lasts 18 ns
instead of 32 ns (see the note on the start of the read step run). Its rising and falling copies
are separate decks, and five simulations run side by side, each its own ngspice: both step runs,
the aperture and the two far rows. A maximum time step of 50 ps instead of 20 ps saved only 19 %
and moved `dqs_pad_ps` by 11 ps, so it stays at 20 ps.

| Corner (`python3 -m kabdq.blocks.tables --corner C`, schematic, read path of 2026-12-20 20:08) | Block runs, CPU s | Tables, CPU s | Tables, wall s |
|---|---|---|---|
| tt, 25 C | 437 | 390 | 202 |
| ss, 105 C | 416 | 424 | 314 |
| ff, -40 C | 433 | 413 | 253 |

| Deck (ss, same run) | CPU s |
|---|---|
| read_step_rise, read_step_fall | 74, 78 |
| slicer_aperture | 29 |
| drv_slice_sweep, vref_dc at 105 C | 5, 17 |
| dqs_ends at 32.5 C and -40 C | 81, 82 |
| drv_slice_sweep at each far temperature | 5 |
| vref_dc at 32.5 C and -40 C | 15, 19 |

CPU is that of every ngspice the tables waited for, sampled per deck from the process table every
3 s. At tt and ss these runs still repeated the corner's slice and Vref runs. The tables cost about
400 CPU seconds a corner, more than the 300 we aimed at, and the two direct DQS runs and the step
runs are about three quarters of it.
