# Delay line code sweep

A direct run of all 128 codes would cost far more CPU than the `blocks` bench has. The delay line
holds about 850 devices, a timepoint of the path deck takes about 35 ms with the slicer loads, and
all codes on both edges come to about ten thousand gate transitions of a few timepoints each,
which we estimate at 20 CPU minutes a corner.

The sweep therefore runs codes 0 to 11 and 127 directly, reads the forward and return arrival at
every stage from the code-127 traversal, and builds the other codes from those stage times and the
fine steps of codes 8 to 11, pinned to the direct codes at both ends of the line. At ss this sweep
deck took 183 CPU s in the run that the note on DQS delay steps on static codes records.

Code 64 is simulated as well and checks the assembly. The gap (`dqs_assembly_error_ps`) is 1.7 ps
at tt, 5.2 ps at ss and 1.3 ps at ff, all on the rising edge, because the turn stage loads its
forward node differently from a passing stage. Code 64 is kept out of the series itself, since
mixing it in turned that gap into a false 28 ps step at ss.

A direct sweep must let the line settle after each code change. The first sweep changed the code
400 ps before each DQS edge, and code 64 came out at 634 ps instead of about 1.4 ns at tt, because
after a coarse change the newly enabled forward stages need about one line delay to settle and
the edge caught up with that settling wave. The sweep now waits after every coarse change (twice
the estimated line delay, as the note on static codes explains) and 300 ps after a change of the
fine bits alone.

`make dqs-sweep` runs all 128 codes directly outside CI. No figure of that run is recorded here.
