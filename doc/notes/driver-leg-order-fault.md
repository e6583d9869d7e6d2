# Driver leg order fault

The planted fault `tests/faults/driver_leg_order.patch` wires the pull-up gates of `drv_slice`
to the legs in reverse weight order. We ran the `driver` bench's slice sweep on a patched copy
at tt (schematic) and applied the model's ZQ rule to it: the comparator decides high where the
slice pull-up is below 240 ohm. The table is then far from monotonic and flips 55 times.

The logic walks one code a decision from code 32 and stops on the first flip between adjacent
codes. Below 35 the patched slice is too weak, so the pull-up walk ends between codes 34 and 35
and takes code 35, a slice of 210 ohm, which gives a seven-slice drive of 30.05 ohm. The
pull-down, searched against that pull-up, ends on code 48 and 30.01 ohm. Both lie below the
30.6 ohm limit of `drv_pu_ohm` and `drv_pd_ohm`.

| Search on the patched table, tt | End codes | Seven-slice pull-up (ohm) |
|---|---|---|
| walk from code 32 (the logic) | 34, 35 | 52.67, 30.05 |
| walk up from code 0 | 2, 3 | 55.04, 30.27 |
| bisection between codes 0 and 63 | 2, 3 | 55.04, 30.27 |
| successive approximation from the top bit | 62, 63 | 36.42, 27.82 |

Only the last kind of search could end inside the window, and only on code 62 with the
comparator low, so the fault depends on the logic searching as it does now.

The transistor `zq_cal`, whose replica slices carry the same fault, bisects to the same flip:
the `zq` part of the `blocks` bench on the patched copy at tt gives pull-up code 3 straight and
swapped and pull-down code 47, and the pin at those codes gives 30.27 ohm up, 30.26 ohm down
and 35.44 ohm of termination, all outside their limits.

The same calculation at the other corners gives a pull-up of 33.73 ohm at ss (codes 38 and 39,
inside the window) and 28.64 ohm at ff (codes 32 and 33). The fault is therefore caught at tt
and ff only, so the row fails as a whole but not at ss.
