# Eye measurement window

The first eye measurement placed its one-UI window from the first-bit time given by the caller.
In the lane that time comes from the strobe and the channel delay, which are known only to within
a fraction of a UI, so a window that started near a data transition reported the two halves of
two neighbouring eyes and a far smaller opening than the signal had. An eye figure must describe
the signal, not where one estimate of the strobe puts the window.

The measurement now folds the data over two UI around the given time, finds the most open point
and centres its window there (`kabdq/measure/eye.py`). Where the strobe actually samples is judged
by the bit compare. `tests/test_eye.py` gives first-bit times off the true centre both ways and
expects the same eye.
