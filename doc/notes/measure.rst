Measurement library notes
=========================

The measurement code in ``benches/clockmeas.py`` is tested by
``python3 -m pytest -q tests/test_clockmeas.py``. The reader tests run ngspice
on a small RC deck in a temporary folder and fail when ngspice is missing.

Worst-of test missed a sign
---------------------------

The first INL test put the largest error at +3 degrees in both orders, so a
version that took the largest signed error instead of the largest magnitude
still passed. We found this by running the tests against a copy of the library
with that one line changed. The test now also has the worst error negative
(2 and -3 degrees), and that copy fails it.

Choices that affect figures
---------------------------

``average_power`` returns the magnitude of the window's mean of volts times
current. Taking the mean first means charge pushed back into the supply during
switching lowers the figure instead of being counted twice, and either sign
convention of the source current gives the same result.

``phase_deg`` raises when the mean vector of the edge phases is shorter than
0.5. Two clocks at different frequencies, or a loop that has not locked, would
otherwise give a phase that means nothing.

``static_phase`` drops reference edges that lie outside the span of the
feedback edges. Without this, a run that ends just after a reference edge pairs
it with the previous feedback edge and the mean is off by a whole reference
period divided by the number of edges.
