# Driver leg order fault

The planted fault `tests/faults/driver_leg_order.patch` wires the pull-up gates of `drv_slice` to
the legs in reverse weight order, so pg0 switches the 32-finger leg and pg5 the single finger.
The slice's pull-up is then far from monotonic in its code.

It used to fail `drv_pu_ohm`, a row of the `blocks` bench, through the ZQ search. That needed the
whole `blocks` bench again at every corner, and it caught the fault at tt and ff only: the
logic's walk from code 32 stops on the first flip between adjacent codes, which on the patched
table gave a seven-slice pull-up of 30.05 ohm at tt and 28.64 ohm at ff, both below the 30.6 ohm
limit, but 33.73 ohm at ss, inside it (slice sweep on a patched copy with the model's ZQ rule
applied, schematic).

What the fault breaks is what the ZQ search relies on, a resistance that falls with every code.
The short `pin` bench of the cases configuration now measures exactly that: one slice's pull-up
and pull-down at VDDQ/2 over the codes, with `drv_code_reversals` counting every step that goes
the wrong way. A sound slice gives 0 at tt, ss and ff. With the patch the pull-up rises 31
times at tt (`signoff sim signoff/cases.toml pin --corner tt` on a patched copy, schematic), so
the fault is caught at every corner and costs about 45 CPU seconds a corner instead of a
`blocks` run.
