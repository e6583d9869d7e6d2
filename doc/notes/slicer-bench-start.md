# Slicer bench start

The first deserialiser deck ramped every source from zero and skipped the operating point. Vref
then charged through its 2 kohm source into 2 pF with a 4 ns time constant and sat near half its
value when the first word arrived, so the slicers compared the pad with a wrong reference.

With a normal operating point the fall slicers start with their clock high, as they idle between
reads. A StrongARM in that state is a latch at its balance point, and in the `slicer_decisions`
deck the operating point failed at tt and ff with every node not a number, nodesets on the latch
nodes notwithstanding. The decks now start with both clocks low, where every slicer is reset, and
raise the fall clock 0.1 ns later. Reads start 20 ns later in the decision deck, once the fall
slicer's kickback on Vref has settled below 0.1 mV, and 8 ns later in the deserialiser deck,
whose inputs are 300 mV from Vref. The trim deck sets nodesets on the precharged nodes and the
done gate, which cut its CPU time from 19 s to 9 s a corner.
