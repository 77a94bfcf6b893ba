# Tolerances in the measurement tests

**Seen.** The jitter tests passed with a square-root-of-two error planted in the code.

**Cause.** pytest.approx has a default absolute tolerance of 1e-12, larger than jitter values near 1e-12 s. numpy.allclose has a similar default.

**Fix.** Every comparison of small values sets the absolute tolerance to zero.
