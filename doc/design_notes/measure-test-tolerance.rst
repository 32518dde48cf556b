Tolerance of the phase error tests
==================================

A test build with the sign of ``phase_errors`` swapped still passed the test that expects a
feedback lagging by 37 ps to give +37 ps.

The test compared with ``numpy.allclose``, whose default absolute tolerance of 1e-8 is far larger
than any time in picoseconds, so -37 ps and +37 ps counted as equal.

Every comparison of times and small values in the tests now sets ``atol=0`` and a relative
tolerance. The same swapped-sign build now fails, as do builds that count one period too many in
``frequency``, swap rising and falling edges, or flip the sign of supply power.
