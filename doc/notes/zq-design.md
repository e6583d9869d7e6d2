# ZQ calibration block

`zq_cal` holds two replica slices, each a `drv_slice` with its own leg gating, and one chopped
StrongARM comparator. In phase 0 the pin slice pulls the ZQ pad up at the `pu` code against the
240 ohm board resistor to ground. In phase 1 the pair slice puts its pull-up at the `pu` code
against its own pull-down at the `pd` code on an internal node (`pair`). A select switch takes
the node of the phase in force to `sense`, and the comparator weighs it against VDDQ/2 from an
rppd divider. `cmp` is high when the node is above VDDQ/2, so it rises with the pull-up code and
falls with the pull-down code.

| Port | Dir | Function |
|---|---|---|
| zq | inout | ZQ pad, with the kit's ESD diodes of the `pad` cell |
| pu0..pu5, pd0..pd5 | in | codes under test, binary, as on the driver |
| phase | in | 0 pull-up against the pin, 1 pull-down against the pair pull-up |
| swap | in | exchanges the comparator inputs |
| clk | in | comparator clock, evaluates while high, at most the word clock |
| en | in | enables the slices and the divider, 100 uA of divider current while high |
| cmp | out | decision, held from the clock edge until the next one |

The gating of each leg is the pre-driver's own NAND (and inverter for the pull-down), so the
replica legs see the same gate levels as the driver. With `en` low every leg is off and the
divider is open.

The divider has about 5.8 kohm a side in 2 um by 44 um rppd strips, with a head PMOS and a
foot NMOS of about 30 ohm each. The reference goes through an always-on copy of the select
switch to its own 0.6 pF cmim (`ref`), and the sensed node has the same cmim on `sense`, so
the comparator's kickback sees the same network on both inputs. Four wide transmission gates
form the swap. The StrongARM has a 10 um by 0.5 um NMOS pair for 0.55 to 0.65 V common mode
and low threshold mismatch, a 16 um tail and 0.26 um latch devices. Swap is undone ahead of an
SR latch of NAND gates by four crossing switches, so `cmp` keeps its meaning in both states and
a change of `swap` while the clock is low cannot disturb the held decision.

## Timing

Codes, `phase` and `swap` must be in place one word clock (6.25 ns) before the rising clock
edge. The sensed node then follows a full-scale step (code 0 to one code past the trip, and
code 63 to two codes below it) closely enough to decide it right, which `zq_settle_errors`
counts. The logic sets its code, waits for the read-back and two more word clocks, raises
`zq_clk` for one word clock and reads `cmp` on the fourth edge, so it meets this with room.

## Searches

The `blocks` bench (`kabdq/blocks/zq.py`) bisects each phase straight and swapped, every
decision one transient read one word clock after the edge. A trip code is the first code past
the flip, the higher code of the two for the pull-up and for the pull-down, and the chopped code
is their mean with the lower code on a half, which is what the logic's half-code arithmetic
gives. The `mismatch` bench walks one code a decision from code 32 as the logic does.

| Figure (`blocks --only zq`, schematic) | tt | ss | ff |
|---|---|---|---|
| `zq_pu_trip_code`, swapped | 36, 36 | 54, 56 | 22, 22 |
| `zq_pd_trip_code`, swapped | 37, 38 | 57, 57 | 25, 25 |
| chopped codes (pu, pd) | 36, 37 | 55, 57 | 22, 25 |
| `zq_pu_decision_ps`, `zq_pd_decision_ps` | 284, 290 | 436, 435 | 201, 198 |
| `zq_settle_errors` | 0 | 0 | 0 |
| `zq_drv_pu_ohm` (seven slices at the chopped codes) | 33.93 | 34.18 | 34.38 |
| `zq_drv_pd_ohm` | 33.68 | 34.23 | 34.29 |
| `zq_odt_ohm` (six slices) | 39.58 | 39.88 | 40.11 |
| CPU seconds | 35 | 39 | 36 |

The slice sweep of the `driver` bench puts the 240 ohm crossing between codes 35 and 36 at tt,
54 and 55 at ss and 22 and 23 at ff, so the searches land on the crossing or one code from it.
