# Bin request during a read of a pass

With the slicer trim counting 16 decisions at each code of the flip, the logic bench's
`s4_request_in_pass` and `l11_request_in_rerun` saw the bin request acknowledged 19 word clocks
after it was made, against 16 (`python3 -m kabdq.logic`, model, commit 077c258). The request
landed at the start of an eye-step read. The aborted pass waited for the read to end with its last
bank reads (13 words), then reset the deserialiser pointers (3 words), and the scheduler needed two
more words to acknowledge.

An aborted read now ends two words after its arm words, once `arm_ser` has let the arm fall and
the burst has passed the pad, with its last banks unread. The drive codes go back to the committed
set only after that, because a delay code that changes under a passing strobe trips the model's
assertion. The pointers are reset only if the ring ran since their last reset. A first cut that
ended the read at the last arm word turned termination off under the burst (the model's "read
burst at the pad without termination"), because the arm falls three CK after its word.

The logic bench passes every case after the change (commit 3f68322), and the byte lane's bin
switches give valid data within 14 word clocks at every corner.
