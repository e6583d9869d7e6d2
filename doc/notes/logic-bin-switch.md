# Bin switch held up by the rerun and by dropped reads

A bin switch should give valid read data within 16 of the new bin's word clocks, because the
other bin's set is still valid under the tag guard and needs no search. The byte-lane run
printed `bin_switch_clocks = 413`, and the real figure was far worse.

## Cause

Two things kept user reads off the bus after `bin_ack`.

A request inside a pass aborted it, and the scheduler gave `bin_ack` and started the rerun on
the same clock. The rerun is a whole pass of about 9700 words, and user reads wait for the end
of a pass, so the first read in the new bin came only after the rerun's commit. The byte lane
missed most of this because it restarted its switch count on the next `bin_ack` (the request
held during the rerun) and dropped the open count. With the count kept, the old logic gives
9722 words, 160 searches inside the switch window and 29 failures of `start_at_idle`, since
a rerun started with reads in flight.

The logic also dropped every read request it could not start at once, during a pass or while
a switch waited for the bus. The user still counts such a read in flight, so it held back its
next read until its own time-out (400 words in the byte lane). Switches acknowledged at a
rerun's commit therefore waited up to 350 words for the first read.

## Fix

After an abort, the scheduler still waits until the aborted pass has let go of the bus, then
gives `bin_ack`, loads the other bin's set, lowers `pass_active` and puts the pass's triggers
back into `pending`. The rerun then starts like any pass, at an idle bus or after D deferrals,
and `pass_rerun` stays high from the abort to the rerun's end. A request during the rerun is
still held until its commit. A request that comes before the rerun has started does not abort
anything, so it is acknowledged at once. The tag guard already covers this order (two deferral
bounds and two longest passes).

phy_ctrl now holds read requests it cannot start (up to 15, the range of `txn_in_flight`) and
starts them as soon as user reads are allowed. After a switch that is the edge that samples
`bin_ack`. A held read counts as a transaction in flight, so no pass starts at idle while one
waits. `R_DROPPED` counts only reads beyond the 15 and dropped writes. A user read also waits
for the codes to read back.

The rule checker now applies `start_at_idle` to reruns as well. The byte lane counts a switch
that is still waiting for its first correct read when the next `bin_ack` comes.

## Results

Byte-lane runs on the model with the placeholder tt tables (`kabdq.model.run_byte_lane`, runs
in build/binswitch/):

| Figure | Before, as printed | Before, full count | After, seeds 1, 2, 3 |
|---|---|---|---|
| bin_switch_clocks | 413 | 9722 | 14, 13, 13 |
| bin_switch_searches | 0 | 160 | 0 |
| model_assert_failures | 0 | 29 | 0 |
| reads_lost | 8898 | 8898 | 1578, 1578, 1566 |
| read_bits_checked | 19.8 M | 19.8 M | 45.4 M |

Training converges, `bin_switch_errors` and write bit errors stay at 0, and `timing_margin_ui`
is unchanged (0.445 at seed 1). Most of the 14 words are the read itself, that is, the
full bin's read latency (first word on the fifth edge after the command) and the eight words of
the burst. The reads still lost are those held through a whole pass, which the byte lane
gives up on after 400 words. `writes_dropped` rose from 7705 to 14349 because more reads now
share the port, while the writes checked rose from 28125 to 29778 bursts. A write cannot be
held without a burst buffer.
