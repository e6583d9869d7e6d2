# Merged driver slices

Slices 1 to 6 of a pin take the same inputs, drive the same pad and have identical pre-drivers,
gate buses and slices, so without mismatch they switch together exactly. `io_pin` now runs them as
one pre-driver and one slice of six copies, and slice 7, which drives but never terminates, stays
on its own. The mismatch bench uses `io_pin_slices`, where all seven pairs are separate copies,
because every device there draws its own mismatch.

ngspice's instance multiplier could not do this. An `m` on a subcircuit call does not reach
through a subcircuit that has no formal `m`, and the kit's `cparasitic` ignores it. We tried it in
a scratch copy with `m=6` on the merged `predrv` and `drv_slice` calls and 13.2 fF gate-bus loads.
The `pin` bench at tt (`python3 -m kabdq.pin --corner tt` in that copy, schematic) then gave pad edges 114 ps off the separate slices. The ohms
at VDDQ/2 agreed to 2e-5 ohm, so the slice's devices, one level below its call, were scaled,
but the edges show that the pre-driver's devices, two levels down, were not.

`drv_slice`, `predrv` and the pre-driver's three gate subcircuits therefore take a parameter
`copies` (1 by default). `predrv` passes it to every gate, and every `sg13_lv_nmos`,
`sg13_lv_pmos` and `rppd` takes it as its own `m`, with which the kit's models scale exactly. The
gate-bus load of each merged leg is six times that of one slice, since `cparasitic` has no `m`.
The sizes are unchanged, and each cell is still defined once in a netlist, so both pins can sit
in one deck.

## Check

The `pin` bench compares the two pins at the corner's rule codes (the slice codes nearest 240 ohm
a slice). Its edge deck drives each pin through its own 50 ohm line in one transient, so both see
the same time steps. The pattern is a write 010, the turn from driving low to termination, the
far end driving low under the termination, and the termination let go, and the pad crossings at
75 % and 30 % of VDDQ are compared. Its ohm deck holds both pads at VDDQ/2 and takes one
operating point for each of drive, pull-down and termination, at the rule codes and at code 63,
written to nine digits. The two pins agreed in every digit.

| Corner | Rule codes (pu, pd) | `slice_merge_error_ps` | `slice_merge_ohm_error` (ohm) | CPU s |
|---|---|---|---|---|
| tt | 35, 36 | 9.9e-6 | 0 | 41.6 |
| ss | 55, 57 | 1.4e-6 | 0 | 50.9 |
| ff | 22, 25 | 2.8e-6 | 0 | 40.8 |

These come from `signoff sim signoff/cases.toml pin --corner C` on the schematic
(development runs of 2026-12-21). A mismatch sample of seed 1
(`python3 -m kabdq.mismatch --seed 1`) gives the same figures on `io_pin_slices` as on the
seven-copy `io_pin` before the merge, to the last printed digit.

## Cost

The driver bench's decks at tt with codes 35 and 36, run by hand with `rusage all`, took these
elapsed times before and after the merge.

| Deck | Before | After | Timepoints before, after |
|---|---|---|---|
| `io_pin_fixture` | 11.1 s | 3.3 s | 232, 263 |
| `drv_edges` | 25.2 s | 6.5 s | 643, 643 |

The pad and gate waveforms of `drv_edges` agree within 0.5 uV at every timepoint.

## Leg order fault

The planted fault `driver_leg_order` is now judged by `drv_code_reversals` in the `pin` bench,
which counts the codes at which one slice's pull-up or pull-down resistance rises. On a patched
copy at tt (`signoff sim signoff/cases.toml pin --corner tt`) the pull-up table rises 31 times.
