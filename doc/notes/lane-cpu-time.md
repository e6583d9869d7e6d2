# Lane CPU time

The lane's transient at tt printed `cpu_s_per_bit` = 19.1 (`python3 -m kabdq.bench lane --corner
tt`, schematic): 2,449 CPU s for 145.05 ns and 10,655 accepted timepoints.
About 88 % of that time is the matrix load, one evaluation of each of the 4,180 PSP transistors
at every Newton iteration, and a timepoint takes 3.9 iterations on average. So the cost follows
the timepoints, and we took out the ones that carry nothing.

## Source breakpoints

Half the timepoints sat on the 20 ps step limit, and most of the rest sat on the corners of the
sources. ngspice ends a step on every corner of a pulse or pwl source and cuts the next step to a
tenth of the distance to the following corner, so each 40 ps clock ramp took about twelve
timepoints in 70 ps (at -20.6, -20.0, -18.7, -16.2, -11.2, -1.2, 18.8, 20.0, 22, 26, 34 and 50 ps
from its midpoint). The pattern was the same at the `ck_q` edges, which drive only the strobe
serialiser, so it came from the sources and not from the circuits. With `ck_i` and `ck_q`
switching every half UI, and the DRAM strobe every UI during the read, this was a quarter of the
timepoints on the write and a third on the read.

The clocks, the word-clock logic and the DRAM drive are now behavioural sources of time with the
same ramps (`b` sources with `floor` for the clocks and `pwl(time, ...)` for the rest), which set
no breakpoints. The supplies and the static codes keep their ordinary sources, because their
currents are measured and they do not switch after power-up.

We compared both forms on two 40 ns windows of the lane deck at tt, one on the write (the deck
cut at 40 ns) and one on the read (the same deck with the read command on word-clock edge 2, so
the burst reaches the pad at 23.6 ns), each also against a reference with the step limit cut to
5 ps (write) or 7 ps (read):

| 40 ns window at tt | Write, pulse and pwl | Write, behavioural | Read, pulse and pwl | Read, behavioural |
|---|---|---|---|---|
| accepted timepoints | 2,780 | 2,082 | 3,060 | 2,068 |
| Newton iterations | 10,907 | 8,688 | 11,847 | 8,969 |
| CPU s | 649 | 511 | 703 | 543 |
| mean shift of the pad edges from the reference | +3.4 to +4.6 ps | +5.8 to +6.6 ps | +1.2 to +2.0 ps | +2.6 to +3.7 ps |
| read eye over 13 bits (reference 386.3 mV) | | | 382.4 mV | 381.8 mV |
| setup of the clk_r edge (reference 385.5 ps) | | | 391.1 ps | 393.3 ps |

The behavioural sources move the figures by less than the 20 ps step limit already does against
the reference, and on the same side, so we keep them. The clock nodes themselves move by 0.1 ps.

## Saving only what the analysis reads

The deck now carries `.save` for exactly the vectors `lane.dat` is written from. On the write
window this gave the same timepoints and the same waveforms to the last digit, and 2.4 % less CPU
time, and it halves the simulator's memory (780 to 367 MB).

## Idle time

The drivers now let go on the first word-clock edge after the write postamble, half a cycle
behind the last strobe edge, which lies in the middle of the last bit. Before, they waited a whole
UI after the last bit, and with the serialiser's 5,712 ps of latency at tt that fell 0.6 ns past
edge 10 and cost a word. The read command, our termination, the arm and the bank reads keep their
places relative to the drivers' release, so the read sees the same line. The run is 6.25 ns
shorter at tt (138.8 ns). A corner whose serialiser latency puts the postamble past an edge waits
for the next one, as before.

The idle time left is needed as follows:

- Before the first write bit (13.3 ns at the pad at tt): the supplies ramp up to 0.6 ns and the
  first clock edge comes at 1 ns. The clock divider's reset is released after edge 0 and taken on
  edge 1, where the first word goes out, and the serialiser and driver take 6.1 ns to put its
  first bit on the pad. Releasing the reset before edge 0, to send the first word there, would
  put the strobe serialiser's start-up values, which it holds for its first three `ck_q` cycles,
  on the pad while the drivers are on.
- Turnaround (10.3 ns at the pad at tt): the DRAM's preamble reaches our pad 8.56 ns after the read
  command (read latency and channel), our termination must be on a cycle before it, and it comes
  on one word after the drivers let go so that it never overlaps them. The command therefore goes
  out with the release, and no earlier edge meets both rules.
- Tail (15.2 ns from the last read bit at the pad): the logic reads word 7 from its bank seven
  words after word 0, which it reads `word0_edge` edges after the command (5 at tt, from the
  training), and the run stops 0.3 ns after that read.

The Vref ladder settles within 37 ns at tt and 51 ns at ss of a full-scale step, and the read
preamble reaches the pad 72 ns into the run at tt, so it needs no idle time of its own.

The energy figure counts from the first write bit to the last read bit, so it no longer counts
the word in which the drivers held both lines low against the DRAM's termination after the
postamble. That word took 128 pJ at tt with DQS at one eighth, 84 pJ from our supplies and the
rest from the DRAM termination a channel delay later, which is 1.0 pJ a bit. Word by word from
the drivers' release on, the two runs' supply energies agree within 3 pJ.

## Step limit

A 40 ps step limit with KLU took only 3 % less CPU time and moved the read eye by 5.3 mV and the
pad-to-gate delay by 3.5 ps, so the limit stays at 20 ps.

## Result

The whole lane bench at tt before and after these changes (`python3 -m kabdq.bench lane --corner
tt`, schematic):

| Lane at tt | Before | After |
|---|---|---|
| simulated time | 145.05 ns | 138.8 ns |
| accepted timepoints | 10,655 | 7,082 |
| CPU s of the transient | 2,449 | 1,742 |
| `cpu_s_per_bit` | 19.1 | 13.6 |
| `read_eye_mv`, `read_eye_ui` | 415.0, 0.9280 | 415.4, 0.9346 |
| `read_pad_to_gate_ps` | 86.8 | 85.2 |
| `write_eye_mv`, `write_eye_ui` | 438.2, 0.9005 | 436.6, 0.9044 |
| `energy_pj` | 10.36 | 9.36 |
| `bit_errors` of `bits_compared` | 0 of 128 | 0 of 128 |

Every block figure the bench prints is the same. The eyes moved by 1.5 mV and 5 ps at most, which
is the size of the 20 ps step limit's own error on the read window above, and the energy by the
held word. The timepoints fell by a third and the CPU time by 29 %, less because the longer steps
between the edges take more Newton iterations (4.2 a timepoint against 3.9 on the windows). Merging the six identical slices of
each pin is expected to take another 26 % off, which gives about 10 CPU s a bit from these runs,
so the lane is not yet within 8. At ss the bench printed 13.4 CPU s a bit after these changes
(7,172 timepoints over 138.8 ns, no bit error), where the serialiser's 5,805 ps put the
postamble's end 50 ps before edge 10.


With the slices merged as well (doc/notes/slice-merge.md), the CI run at commit 9fb543f printed
10.8, 10.5 and 12.3 CPU s a bit at tt, ss and ff (schematic), with 7,213, 7,176 and 7,557
timepoints over 138.8 ns, against 13.1, 13.7 and 13.7 CPU s a bit in the CI run at commit 1b82616.
The merge leaves the timepoints where they were and takes about a fifth off each of them, as its
share of the transistors (867 of 4,180) says, and the lane stays above 8 CPU s a bit at every corner (`lane_cpu_time` in
`signoff/pending`). What is left is about 3,300 PSP transistors evaluated at every Newton
iteration, most of them in the idle stages of the delay line and the Vref decoder, which the lane
must keep as drawn.
