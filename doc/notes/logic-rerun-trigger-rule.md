# Rerun triggers and the trigger rule

The rule checker's `trigger_past_edge` rule says that a temperature or supply trigger may only
become pending once the reading lies two LSB past an edge of the committed band. A byte-lane run
on the tt tables of the CI run (`kabdq.model.run_byte_lane`, model, seed 1) failed it once, at
5618.94 us, after the eye step had grown by the level sweep and every later event had moved.

## Cause

A temperature trigger rose at 5616.02 us with the reading at 82 C against the band 50 to 80 C,
as it should. Its pass was aborted by a bin request, and at the restart the scheduler hands the
aborted pass's triggers back to `pending` for the rerun. By then the reading, which carries one
LSB of noise, read 80 C, and the rule checked that reading again. The design did the right
thing, because the reading was still outside the committed band and the tags were stale. The
rule judged a handed-back trigger as if it had just risen.

## Fix

The rule now skips a trigger that rises as an aborted pass lets go (`pass_active` falls with
`pass_rerun` high) and that is among that pass's own triggers. Every trigger still meets the
rule when it first rises, and a fresh trigger during the wait for the rerun is checked as
before. The same run with the same logic, repeated with the new rule, shows the eight fresh
temperature triggers checked, `rule_failures = 0` and `model_assert_failures = 0`.
