# CPU time of the cases bench

The `cases` bench runs ten decks at every corner: the code-0 read through the channel, the
deserialiser, the offset trim through ring mode, the slicer clock skew sweep, the DQ Vref deck
with three path copies, the write path, the read gate, the receiver's duty cycle and the two
slicer decks. It took 903, 821 and 929 CPU s at tt, ss and ff on a quiet machine, and it should
take at most 8 CPU minutes (480 s), because CI's load inflates CPU time. It now prints
`cases_cpu_min`, counted as `blocks_cpu_min` is.

## Where the time goes

A deck costs about its transistors times its Newton iterations. The path decks carry the delay
line's 858 transistors whatever the code, and the code-0 deck takes about 110 timepoints a
nanosecond while an edge crosses the lumped channel, with or without an edge in the DQS path.
The table gives the accepted timepoints, which do not depend on the machine's load, and the CPU
seconds of development runs at tt (`python3 -m kabdq.bench cases --corner tt`, schematic) on a
machine that other benches loaded to about 8 on 8 cores. The run after is the same bench in two
halves (`--only dqs_path` and `--only write_path slicer_deser trim_path`) to keep three ngspice
runs at a time, so the CPU seconds of unchanged decks move by some 10 % with the load alone.

| Deck | Timepoints before | Timepoints after | CPU s before | CPU s after |
|---|---|---|---|---|
| dqs_code0 | 3315 | 3315 | 263 | 252 |
| deser | 3279 | 3279 | 237 | 220 |
| trim_path | 1105 | 666 | 209 | 122 |
| dqs_skew | 2058 | 1933 | 162 | 150 |
| dqs_vref | 472 | 472 | 156 | 120 |
| write_path | 2522 | 2522 | 76 | 66 |
| dqs_gate | 3820 | 3820 | 41 | 39 |
| dqs_rx | 296 | 296 | 16 | 16 |
| slicer_calibration | 5723 | 5723 | 13 | 13 |
| slicer_decisions | 688 | 688 | 11 | 9 |

## What changed

Every case deck saves only the vectors its analysis reads (`.save` of the `wrdata` vectors and
the `meas` inputs). The waveforms are the same, so every figure of those decks is unchanged to
the last printed digit at all three corners, the write path's `ser_latency_ps` for the lane
included.

The trim path used to run the ring from power-up to 12.65 ns, hold it off for one word and run
it again to 45 ns. Its 50 ps step limit makes an idle stretch cost about as much as a running
ring. The ring now drops at 1.5 ns, restarts at 5.0 ns and the run ends at 26.5 ns, just after
the third word-clock read. The off time of 3.5 ns is still well above the line delay at code 64
(about 2 ns at ss), and the second ring clock comes at 9.6 ns at tt and 11.2 ns at ss, before
the first read at 13.5 ns. The reads are checked to be three, so a slower ring fails the bench
instead of deciding on fewer reads. The ring's periods scatter by up to 25 ps from one to the
next under the step limit, so `trim_ring_clock_ns`, their mean over five to eight periods, moves
by up to 6 ps between any two runs.

The skew sweep keeps the sweep's slots but starts on the quick supply of the static decks, with
the gate cleared at 1 ns and the first DQS rise at 2.86 ns instead of 7.56 ns. The figure is the
buffer's skew behind the line output, which does not wait for the receiver to settle. The DQ Vref
deck runs on KLU. It takes the same 473 timepoints and 2431 iterations, but its three path copies
make a matrix that KLU factors in 3.4 s against 15.7 s, and the deck took 101 CPU s against 132
side by side at tt. The read gate deck gained nothing from KLU (40.6 against 39.1 CPU s) and
stays on the default solver.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dqs_buf_skew_ps | 2.76849 | 2.7659 | 6.10525 | 6.10803 | 3.4191 | 3.42037 |
| dqs_vref_skew_ps | 0.000839462 | 0.000839462 | 0.0048573 | 0.00485733 | 0.000175677 | 0.000175671 |
| trim_ring_clock_ns | 2.95744 | 2.95502 | 3.99776 | 3.99783 | 2.13657 | 2.14243 |

Every other figure of the bench is the same to the last printed digit at every corner, and
`trim_ring_errors` stays 0.

## Attempts that were not kept

- An operating point at time 0 with the supplies up, so that the code-0 deck would not wait a
  flight for the uncharged channel. The operating point failed on KLU with a singular matrix at
  the ring divider's noise node, and dynamic and true gmin stepping failed after it.
- The code-0 DRAM drive ramped with the supply instead of stepping to VDDQ at time 0. It took
  3073 accepted timepoints instead of 3315 and 5 % less CPU, but moved `code0_data_spread_ps`
  by 0.58 ps and `code0_clock_ps` by 0.11 ps, because the channel's reflections at the first
  bits changed.
- The deserialiser's step limit at 1 ns instead of 100 ps. It took 2880 timepoints instead of
  3279 but only 6 % fewer iterations (14,975 against 15,914), and moved `deser_bit6_setup_ps`
  by -1.9 ps and `deser_bit7_setup_ps` by +1.4 ps.
- The trim path's step limit at 100 ps instead of 50 ps. It took 623 timepoints instead of 666.
- The DQ Vref deck on the default truncation tolerance instead of `trtol=1`. It took 219
  timepoints and 1197 iterations instead of 473 and 2431, and 65 CPU s instead of 101, but
  `dqs_vref_skew_ps` came to 0.0049 ps instead of 0.00084 ps. Both lie three orders below the
  row's 5 ps, so this is the first change to take up next.
- The code-0 deck on the default truncation tolerance. It took 97 CPU s instead of 228 at tt
  (the deck alone, two runs side by side), but `code0_early_ps` came to 69.0 ps instead of 74.8 ps
  and `code0_data_spread_ps` to 298.9 ps instead of 310.1 ps, so the deck keeps `trtol=1`.

## Where it stands

In the CI run at commit 9fb543f the bench printed 18.0, 16.2 and 19.9 CPU minutes at tt, ss and
ff (`cases_cpu_min`, schematic), with every deck simulated. In the development runs it took
16.8, 15.5 and 19.4 CPU minutes at tt, ss and ff after the changes (the sum of
`cases_cpu_min` of the two halves), against 19.7, 17.0 and 23.0 before, both on the loaded
machine. The accepted timepoints of the changed decks fell as at tt, the trim path from 942 to
567 at ss and from 1622 to 944 at ff. Scaled to the quiet machine, that is about 13 minutes a
corner, so the bench stays above 8 at every corner. About 85 % of what remains is the code-0
deck, the deserialiser and the three decks with a whole DQS path (skew, Vref and trim), and none
of them gives more time away to step control without moving its figures. Reaching 8 minutes
needs a decision beyond the decks' timing, such as a lighter bench channel for the code-0 read,
or a deserialiser deck that KLU accepts.
