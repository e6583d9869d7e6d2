# Vref centring and the eye's level

The logic bench printed 11 failures on the measured tt tables (`python3 -m kabdq.logic`, model),
every one a Vref check. In the half bin every code passed, because the half-bin eye (673 to
1135 mV at its centre) is wider than the ladder (57.5 to 91.4 % of VDDQ, 690 to 1097 mV at 1.2 V),
and the search stopped at the POD midpoint, code 29, 4 codes below the eye's centre. The full-bin
Vref was also copied into the half bin unchanged, 2.2 codes above the half-bin centre. The bench
itself compared Vref with the centre level at the widest opening, so a full-bin search that found
code 35 at the code-0 strobe (centre code 34.4 there) counted as 2 codes off.

## Cause

The slicer decides at one instant, the strobe edge plus k UI, so the Vref it needs is the middle of
the eye's inner levels at that instant. That level moves with the phase, because the rise and fall
of the channel differ: on the measured tt tables it runs from code 32 to 35 across the full-bin
eye, and at the code-0 strobe, 37 ps before the eye's centre, it is code 34.4 against 33.0 at the
widest opening. Where an edge of the eye lies beyond a ladder end, the middle of the passing run
says little about that level.

## Fix

The logic measures the eye's level where the eye is low, at the last delay code of the first eye
that passed at the start Vref. There both edges are on the ladder (codes 27 to 38, about 75 mV, in
the full bin on the CI run's tt tables). The level sweep follows the passing run down to its lower
edge and up to its upper edge, and a run shorter than four codes is taken for a lucky read and
tried once more two codes earlier. The level lies near the eye's crossing, which for a linear
channel does not depend on the rate (code 32 or 33 in both bins on these tables).

| Run at the sample delay | Vref |
|---|---|
| both edges on the ladder | middle of the run |
| reaches code 63 only | the level, but no lower than the middle of the run |
| reaches code 0 only | the level, but no higher than the middle of the run |
| reaches both ends | the level |

The level is the one measured in this pass, else the one stored with the set (`F_LEVEL`), else the
POD midpoint (code 29). A conversion into the other bin gives that bin the level as its Vref,
because the source bin's Vref belongs to its own sample phase. The bench now takes its reference
at the sample point it computes from the tables, keeps the 1.5-code tolerance and prints both
levels.

The same logic bench gives 0 failures after the change. The tightest set is the full set converted
from a half rerun, Vref 33 against a centre of 34.34 at the code-0 strobe, since a converted set
cannot see that the full-bin strobe samples early.
The next full-bin pass centres Vref again.
On the CI run's tables at each corner (`kabdq.model.run_byte_lane` seed 1 and
`kabdq.model.run_lane_train`, model) training converges with no read error, and the level sweep
adds 2.6 to 3.5 us to a boot (about 14 reads). `timing_margin_ui` stays at 0.506 (tt) and 0.261
(ss) and falls from 0.489 to 0.461 at ff, because the last delay sweep, run at the new Vref, ended
one code later.
