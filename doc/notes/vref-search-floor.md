# Vref centring and the eye's level

The slicer decides at one instant, the strobe edge plus k UI, so the Vref it needs is the middle of
the read eye's inner levels at that instant. That is what the eye step measures. At the sample delay
it sweeps Vref over the ladder and takes the middle of the passing run. The centre level moves with
the phase, because the rise and fall of the channel differ. On the measured tt tables it runs from
code 32 to 35 across the full-bin eye, and at the code-0 strobe, 37 ps before the eye's centre
(design review L14), it is code 34.4, against 33.0 at the widest opening.

The ladder spans 57.5 to 91.4 % of VDDQ (690 to 1097 mV at 1.2 V). The full-bin eye is about 400 mV
tall at its widest, so near its centre one edge may lie beyond a ladder end, and the half-bin eye
(673 to 1135 mV at its centre) lies beyond both. There the run tells us little. We then use the
eye's level, which the logic measures where the eye is low. At the last delay code of the first eye
that passed at the start Vref (the right edge of eye 0 in the first delay sweep), the eye is low, so
both of its edges are on the ladder (codes 27 to 38, about 75 mV, in the full bin on the tt tables
of the CI run). The level sweep follows the passing run from the start Vref down to its lower edge
and then up to its upper edge, which costs the run's length plus two reads instead of a full sweep.
A run shorter than four codes is taken for a lucky read, and the sweep is tried once more two codes
earlier. The level sits near the eye's crossing, which for a linear channel does not depend on the
rate (code 32 or 33 in both bins on these tables).

Vref is then chosen as follows:

| Run at the sample delay | Vref |
|---|---|
| both edges on the ladder | middle of the run |
| reaches code 63 only | the level, but no lower than the middle of the run |
| reaches code 0 only | the level, but no higher than the middle of the run |
| reaches both ends | the level |

The middle of a one-sided run is a bound on the centre, since the unseen edge lies beyond the ladder
end, so the level is used only within it. The level is the one measured in this pass, else the one
stored with the set, else the POD midpoint (code 29). The last case keeps the older rule for a first
pass that sees no edge at all.

Each set stores its level beside its Vref (register field `F_LEVEL`). A conversion into the other
bin gives that bin the level as its Vref, not the source bin's Vref, because the source's Vref
belongs to its own sample phase. The converted sample point lies near the centre of the other bin's
eye, where the centre level is close to the level. A later search in that bin whose run sees no edge
takes the stored level, so a half-bin retraining with a short delay range (R1) keeps the level found
in the full bin.

## What went wrong before

The logic bench printed 11 failures on the measured tt tables (`python3 -m kabdq.logic`, model),
every one a Vref check. The bench compared Vref with the centre level at the widest opening instead
of at the sample point, so a full-bin search that found code 35 at the code-0 strobe (eye 730 to
1094 mV there, centre code 34.4) counted as 2 codes off. In the half bin every code passed, and the
search stopped at the POD midpoint, code 29, 4 codes below the eye's centre. The full-bin Vref was
also copied into the half bin unchanged, 2.2 codes above the half-bin centre.

The bench now takes its reference at the sample point it computes from the tables (strobe of the
logic's delay code less k UI), independent of the logic, keeps the 1.5-code tolerance, and prints
both levels. A sample point where the bench's eye is closed fails the check.

## Results

Logic bench on the measured tt tables (`python3 -m kabdq.logic`, model, runs in build/logic/runs/):
failures 11 before, 0 after, reset_unknowns 0. Codes of the sets checked, with the bench's centre
level at the sample point:

| Set | Vref | Level | Centre at the sample point | Centre at the widest opening |
|---|---|---|---|---|
| full, searched (boot_full) | 35 | 33 | 34.37 | 33.04 |
| half, searched (boot_half) | 33 | 33 | 33.08 | 33.43 |
| half, converted from full (r6_near_zero_half) | 33 | 33 | 32.93 | 33.43 |
| full, converted from a half rerun (l11_request_in_rerun) | 33 | 33 | 34.34 | 33.04 |
| half, retrained with a 1.05 ns range (r1_range_1050ps) | 33 | 33 | 32.91 | 33.43 |

The tightest is the full set converted from the half bin, 1.34 codes below the full-bin centre at
the code-0 strobe. A converted set cannot see that the full-bin strobe samples early, so it carries
the level, and the next full-bin pass centres Vref again.

Model runs on the tables of the CI run's blocks bench at each corner (schematic tables), logic
before and after this change. The byte lane is `kabdq.model.run_byte_lane` (seed 1, ramps and bin
switches), and the lane training is `kabdq.model.run_lane_train` (`+no_mismatch`, boot in the full
bin) at 25 C and 1.2 V, 105 C and 1.14 V, and -40 C and 1.26 V.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| training_converged | 1 | 1 | 1 | 1 | 1 | 1 |
| bin_switch_clocks | 14 | 13 | 14 | 13 | 14 | 14 |
| bin_switch_searches, bin_switch_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_assert_failures | 0 | 0 | 0 | 0 | 0 | 0 |
| timing_margin_ui | 0.506 | 0.506 | 0.261 | 0.261 | 0.489 | 0.461 |
| training_time_us | 49.5 | 52.1 | 45.8 | 49.3 | 56.4 | 59.9 |
| byte lane Vref, full and half bin | 34, 34 | 34, 33 | 34, 34 | 34, 32 | 34, 34 | 34, 35 |
| lane training Vref | 35 | 34 | 33 | 33 | 35 | 35 |
| lane training delay code | 2 | 3 | 0 | 0 | 10 | 11 |
| lane training read errors | 0 | 0 | 0 | 0 | 0 | 0 |

The level sweep adds 2.6 to 3.5 us to a boot (about 14 reads, each with the ladder's 16-word
settling), and a first version that swept the whole ladder for the level added 8.6 us. The ff margin
fell because the last delay sweep, run at the new Vref, ended one code later. The first run after
the change failed the rule checker's `trigger_past_edge` once. That was the checker's fault, and it
is described in its own note.
