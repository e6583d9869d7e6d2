# Pre-driver shoot-through

The first pre-driver gated each leg straight from the data: a NAND of the pull-up enable and the
leg code for every PMOS gate, a NOR for every NMOS gate, with the turn-off edges meant to be the
faster ones. In the drv_edges deck of the driver bench at tt (schematic) the pull-up and pull-down
gates of slice 1 crossed together on both edges, and the time with both sets conducting added
up to 577 ps over the ten edges of the run. The two enables came from gates of similar delay, so
nothing held one set off until the other had let go.

The pull-up enable now takes a replica of a pull-down leg gate as a fourth input and cannot rise
until that replica is low. The replica driver has no more width per femtofarad of load than any
leg gate driver, so it turns off no sooner than the legs. The pull-down path from din_b is four
stages longer than the pull-up path, so the pull-down turns on well after the pull-up is off. The
same deck now gives a dead time of 90 ps at tt, 115 ps at ss and 55 ps at ff (drv_dead_ps), with
a gate counted as off within 0.3 V of its off rail.
