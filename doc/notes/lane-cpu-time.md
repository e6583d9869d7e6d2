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
including the idle stages of the delay line and the Vref decoder. The lane is therefore left as it
is, with `minutes = 150` in its bench entry, and CI takes about an hour of wall time against the
30 minutes it aims at. Cutting the device count of the idle stages would change the circuits and
is not done for the sake of simulation time.
