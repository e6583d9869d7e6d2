# Arm serialiser on CK

`arm_ser` takes the logic's 4-bit arm word on the word clock and sends one bit a CK cycle to the
read gate's `arm` input, bit 0 first, so the gate step moves the arm one full-bin CK
(1562.5 ps) at a time in both bins. A load register of four flops takes the word on the ck4
rising edge, half a word after the word-clock edge. A 4:2 mux on ck4 and a 2:1 mux on ck2 present
bit p to the (p + 1)-th ck_i rising edge after ck4 rises, as the data serialiser's tree does. A
hold latch and a master-slave flop then retime the bit. With `arm_half` low the flop is clocked
by ck_i and the hold latch is open, so the arm moves on the CK rising edge. With `arm_half` high
two pairs of pass gates give the flop the complement of ck_i and the hold latch closes on the
rising edge, so the bit found on the rising edge leaves on the falling edge that follows it. A
1.5/3 um inverter drives 100 um of wire to the gate.

| Port | Direction | Function |
|---|---|---|
| arm_word0 to arm_word3 | in | arm level for CK cycles 0 to 3 of the word slot, from the word-clock logic |
| arm_half | in | retime once more on the CK falling edge (half bin, odd steps), held for a read |
| ck_i, ck2, ck2_b, ck4, ck4_b | in | CK and clkdiv's divided clocks |
| arm | out | to the read gate |

The word presented after word-clock edge n with its first 1 in bit p makes `arm` rise at
edge(n) + (3 + p) T_CK + arm_half T_CK / 2 plus the clock-to-q, so ARM_SER_CK is 3, not the
working value 4. ck4 takes the word two CK after the word-clock edge and the next ck_i rising
edge retimes bit 0. A fourth cycle would need one more flop on ck_i in the arm's path and would
only delay it.

## Figures

The block case (`python3 -m kabdq.blocks.arm_path --corner X --dir build/dev/arm_final_X`) runs
clkdiv and arm_ser from a pulse clock source through 100 ohm, with the read gate's arm inputs as
the load, once a bin. Every bit position rises in one word and falls in the next, with arm_half
low and then high. An edge counts as on its CK edge when it follows the time that its word and bit give,
edge(n) + (ARM_SER_CK + p) T_CK + arm_half T_CK / 2, by more
than zero and less than a quarter of the full-bin CK (390.6 ps).

| Corner | Latency, full bin (ps) | Latency, half bin (ps) | Clock-to-q (ps) | Step errors | CPU (s) |
|---|---|---|---|---|---|
| tt | 4910.6 | 9598.1 | 176 to 223 | 0 | 135 |
| ss | 4998.0 | 9685.2 | 243 to 316 | 0 | 110 |
| ff | 4848.6 | 9536.1 | 127 to 161 | 0 | 134 |

Latency is from the word-clock edge to the rise of bit 0 with arm_half low, so it is 3 T_CK plus
the clock-to-q of that edge. The read gate's case (`python3 -m kabdq.blocks.dqs_path --gate`,
folders build/dev/gate3_X) gives no arm or gapped errors at tt, ss and ff, for 186, 179 and 219
CPU seconds against 40 at tt for the earlier deck with a behavioural arm.

## Clock-to-q

The first cut retimed the tree output on a flop clocked through two inverters, chose the half
path with a mux of two tristate inverters and drove the wire with an inverter. Its clock-to-q at
tt was 367 to 385 ps (full bin, 25 ps step limit), so ss would have passed a quarter CK. A
tristate driver for each path, fed by the slave and by a separate half latch, brought tt to
248 ps, but the half path at ss took 397 ps on its rising edges and 8 of the 16 cases failed
(build/dev/arm_ss20, schematics not kept). Swapping the flop's clock for the half path through a
pass-gate mux and an inverter took 422 ps at ss. The final circuit swaps ck_i and its complement
through two pairs of pass gates, so one device of each slave pass gate follows ck_i at once in
either mode, and leaves a pass gate and two inverters after the clock edge. It gave 304 ps at ss
with a 20 ps step limit and 316 ps in the final run on pulse clocks.

## Deck numerics

The read gate's deck with the arm from arm_ser stopped on "timestep too small" with Sparse 1.3
at tt (53 ns) and ff (34 ns), and with KLU and a 1 ns first step at ff (124 ns), at a different
node and time in each run. With KLU, a 2 ps first step, a 200 ps step limit and behavioural clock
sources it ran, but clkdiv skipped one count at tt near 164 ns (ck2 rising edges 3 CK apart
instead of 2, build/dev/gate2_tt). Every arm edge after it came one CK late and
gate_gapped_errors was 3. The behavioural clocks set no breakpoint, so a 200 ps step can cross a
40 ps clock ramp whole. The arm_ser decks now take pulse clock sources, whose breakpoints resolve
every edge, and the same deck gives no errors at the three corners. The lane keeps its
behavioural clocks under its 20 ps step limit.

## Power-up

arm_ser has no reset, so until ck4 first loads a word the tree passes whatever the load register
held at power-up. In the read gate's deck at tt (build/dev/gate2_tt, saved vectors) `arm` rose
with the supply and fell 14.1 ns into the run, 11.1 ns after the first clock edge and on the
first ck_i rising edge after ck4 first loaded the zero words. The gate ignores it there because
ring_en clears the gate until 3 ns and the first preamble comes at 22 ns. The lane holds ring_en
low from power-up and turns the DQS driver on, which is a preamble's fall, 7.4 ns into the run,
before arm_ser has flushed at about 12 ns, so the gate may open on the write preamble and close
after four strobe cycles. This was not simulated.
