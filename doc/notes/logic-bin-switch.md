# Bin switch held up by the rerun and by dropped reads

A bin switch should give valid read data within 16 of the new bin's word clocks, because the other
bin's set is still valid under the tag guard and needs no search. The byte-lane run printed
`bin_switch_clocks = 413`, and with the switch count kept across a later `bin_ack` (the byte lane
had restarted it and dropped the open count) the old logic took 9722 words, with 160 searches
inside the switch window and 29 failures of `start_at_idle`.

## Cause

Two things kept user reads off the bus after `bin_ack`. A request inside a pass aborted it, and
the scheduler gave `bin_ack` and started the rerun on the same clock. The rerun is a whole pass of
about 9700 words, and user reads wait for the end of a pass. The rerun also started with reads in
flight, which `start_at_idle` forbids. Second, the logic dropped every read request it could not
start at once. The user still counts such a read in flight and holds back its next read until its
own time-out (400 words in the byte lane), so a switch acknowledged at a rerun's commit waited up
to 350 words for the first read.

## Fix

After an abort the scheduler waits until the aborted pass has let go of the bus, then gives
`bin_ack`, loads the other bin's set, lowers `pass_active` and puts the pass's triggers back into
`pending`. The rerun then starts like any pass, at an idle bus or after D deferrals, and
`pass_rerun` stays high from the abort to the rerun's end. A request before the rerun has started
aborts nothing and is acknowledged at once. The tag guard already covers this order (two deferral
bounds and two longest passes).

phy_ctrl now holds up to 15 read requests it cannot start (the range of `txn_in_flight`) and
starts them as soon as user reads are allowed. A held read counts as a transaction in flight, so
no pass starts at idle while one waits, and `R_DROPPED` counts only reads beyond the 15 and
dropped writes. The rule checker applies `start_at_idle` to reruns as well.

| Byte lane (`kabdq.model.run_byte_lane`, model, placeholder tt tables) | Before | After, seeds 1, 2, 3 |
|---|---|---|
| `bin_switch_clocks` | 9722 | 14, 13, 13 |
| `bin_switch_searches` | 160 | 0 |
| `model_assert_failures` | 29 | 0 |
| `reads_lost` | 8898 | 1578, 1578, 1566 |
| `read_bits_checked` | 19.8 M | 45.4 M |

Training converges, `bin_switch_errors` and write bit errors stay at 0, and `timing_margin_ui`
is unchanged (0.445 at seed 1). Most of the 14 words are the read itself, the full bin's read latency and the eight words of the
burst. The reads still lost are those held through a whole pass, which the byte lane gives up on
after 400 words. `writes_dropped` rose from 7705 to 14349 because more reads now share the port,
and a write cannot be held without a burst buffer.
