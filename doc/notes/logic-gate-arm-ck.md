# Read-gate arm on CK

The logic arms the read gate through the arm serialiser, one bit a CK cycle. A step s counts
full-bin CK (1562.5 ps) from the word-clock edge that samples `cmd_rd` high. For each read the word
port turns a rise step and a fall step into 4-bit words, bit 0 first, and presents the first of
them together with `cmd_rd`, so with the serialiser's own latency of ARM_SER_CK = 4 CK (one word
in either bin) the arm can rise from step 0. In the half bin an odd step is the even step below it
retimed on CK's falling edge by `arm_half`, so the arm moves one full-bin CK a step in both bins.

| Port | Width | Function |
|---|---|---|
| `arm_word` | 4 | Arm level for the four CK cycles of one word slot, registered on the word clock |
| `arm_half` | 1 | Retimes the whole read's arm half a CK later, always 0 in the full bin |

## Gate step

The step sweeps the arm's rise from step 0 upwards. Each read holds the arm as long as a user read
does and ends with the gate cleared by `ring_en` for one word and the deserialiser pointers reset,
because a late arm leaves the gate open past the burst and an early one closes it before the last
word. A read passes with a fresh burst that follows PRBS7 and breaks the sequence in no more
trailing bits than the sample point's k. The sweep ends on the first failing read after a passing
one.

The gate's open latch is set by arm while DQS is low after a high phase, so it opens on an arm that
rises anywhere in the preamble. The last passing step therefore brackets the strobe's first rising
edge, which comes one CK of the bin after the preamble's fall, and we take that CK off (one step in
the full bin, two in the half bin). The preamble then lies in (j, j + 1] steps after the command
edge, and the stored flight is the bracket's centre, (j + 1/2) x 1562.5 ps to the nearest ps. That
centre lies on no CK boundary of either bin, so rounding it up gives the true flight's latency in
both bins (2.8 ns is stored as 2344 ps, 2 CK of the full bin and 1 of the half bin). A bin switch
copies the flight and rounds it again without a search.

## Arm of a read

A read arms at step j - 1 in both bins and holds the arm for 32 steps in the full bin and 62 in
the half bin. The gate samples arm on every fourth falling strobe edge after it opened, so arm must
still be high at the 28th falling edge (57 UI after the preamble's fall) and low at the 32nd
(65 UI). For any flight in the bracket the margins are as follows.

| Bin | Rise before the preamble | Fall after the 28th falling edge | Fall before the 32nd |
|---|---|---|---|
| Full | 1 to 2 steps | at least 1.5 steps | more than 1.5 steps |
| Half | 1 to 2 steps | at least 3 steps | more than 4 steps |

The code store keeps the flight per bin and registers each set's latency and arm steps from it.
The registers `F_ARM_RISE` and `F_ARM_FALL` of a set read back its rise and fall steps.

## Model

The model rebuilds the arm's edges from the words: the word presented after edge n rises or falls
at slot i at edge(n) + (ARM_SER_CK + i) CK of the bin in force, half a CK later with `arm_half`,
with no clock-to-q. The gate follows its circuit edge by edge at the pad's strobe times, with no
setup time: ready on a high phase while closed, opened by a fall with arm high or by arm rising
while DQS is low, four falls counted per sample of arm, and closed after a fall that samples arm
low. A gate still open at the postamble passes its rise. The model counts bursts whose gate opened
late or overran (`gate_late`, `gate_overruns`), and `+dram_rl_ps=` sets its DRAM read latency.
On the circuit the arm's clock-to-q and the gate's setup move the bracket by their sum, which
stays below a quarter of a step.

## Late reads passing the sweep

With the eye step's pass rule alone (a fresh burst whose bits 7 to 55 follow PRBS7), a read whose
gate opened one to four falling edges late passed. Its burst is shifted by an even number of bits,
which PRBS7 cannot tell from a true burst, and its last word never loads, so bank 3 still holds
word 3 in bits the check leaves out. The sweep then ran four steps past the preamble. On the
logic bench's tt tables, `boot_full` stored 14844 ps for a true flight of 8603.3 ps (latency 10 CK
against 6, arm from step 8) and read 1572 of 3072 bits wrong, and `gate_example_2800` stored 8594
ps for 2.8 ns (`python3 -m kabdq.logic --case boot_full gate_example_2800 gate_flights_half` with
that rule, 3 failures). The stale word cannot continue the sequence for seven bits, so it breaks it
in at least two trailing bits. The gate step now requires no more trailing breaks than k, and
with it the same cases pass. The rule holds while k stays below 2, as it does in every case here.

## Results

The logic bench (`python3 -m kabdq.logic`, 25 cases, committed tt tables) prints `failures = 0`
and `reset_unknowns = 0` in 125 s. Its flight sweep runs a pass at every flight 50 ps apart over
one word of each bin from the nominal 8603.3 ps (375 flights) and checks both sets' stored flight,
latency and arm against the true flight, then reads once. With the rounding-down fault applied every
case fails (`failures = 25`). Synthesis gives 27524 cells against 26037 with the word-clock arm.

| Case (true flight) | Stored flight | Full bin | Half bin |
|---|---|---|---|
| Nominal, 4710 ps DRAM latency (8603.3 ps) | 8594 ps | 6 CK, steps 4 to 36 | 3 CK, steps 4 to 66 |
| 2.8 ns example | 2344 ps | 2 CK, steps 0 to 32 | 1 CK, steps 0 to 62 |
