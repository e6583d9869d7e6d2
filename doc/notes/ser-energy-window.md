# Serialiser energy window

The write_path bench took each block's energy per bit by integrating its supply current over the
samples that fell inside the PRBS words, from the first slot of word 3 to the end of word 5.
ngspice seldom puts a time point on either instant, so the partial time steps at both ends were
left out. In the write_path deck at tt (schematic) the first sample came 15.7 ps after the window
opened, on the ck_i edge where the serialiser draws its largest current, and the last came 2.5 ps
before it closed. The figures were low by up to 0.21 % (ff).

The bench now takes the energy from the shared supply-energy measurement, which cuts the window at
both ends by linear interpolation. On the same write_path runs (schematic) this gives:

| Figure (pJ a bit) | tt | ss | ff |
|---|---|---|---|
| `ser_energy_pj` | 0.06856 (was 0.06845) | 0.06098 (was 0.06091) | 0.07718 (was 0.07702) |
| `clkdiv_energy_pj` | 0.07083 (was 0.07078) | 0.06357 (was 0.06354) | 0.07916 (was 0.07910) |
| `ser_dqs_energy_pj` | 0.09998 (was 0.09997) | 0.08853 (was 0.08851) | 0.11271 (was 0.11271) |
