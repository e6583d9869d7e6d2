# ZQ decision under swap

The first output stage inverted the latched decision for `swap` with a multiplexer behind the
SR latch. A code walk of one code a word clock over both swap states (`blocks --only zq` at tt,
schematic) showed a second flip where `swap` changed: the multiplexer follows `swap` while the
latch holds, so a swap change between the clock edge and the read turned `cmp` over without a
new decision.

The crossing now sits ahead of the latch, four switches that route `outp` and `outn` to the set
and reset inputs. While the comparator is precharged both inputs of the latch are high, so
`swap` can change at any time the clock is low and the held decision stays.
