# Arm words in the model after a bin switch

With `arm_ser`'s latency at 3 CK, the first slot of an arm word lies before the next rising edge
of the word clock, so the model must take the word at the falling edge. Its first cut took the
CK period from the last whole word. After a bin switch that word still ran at the old rate, so
the first arm of the new bin landed on the wrong grid. In the byte lane at tt (model on the CI
tables at commit ba837b2's parent) every switch was followed by a search, 229 in all, and
`bin_switch_clocks` read 215,593 against 16. The logic bench did not see it, because its reads
after a switch start later.

The model now takes a quarter of the word in force from the clock's high phase at the falling
edge (the word clock runs at half duty). The byte lane then gives 14 word clocks, no search and no
error at tt, ss and ff (commit ba837b2, model).
