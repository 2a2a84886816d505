# Planted fault that no longer applied

A `.ci/run` on a fresh clone failed in the faults check with "1 out of 1 hunk FAILED" for tests/faults/istep_reversed.patch. A size comment on the dump diode in ip/gm_sense.sp had been corrected after the patch was made, and that line was part of the patch's context.

The patch was made again from the current gm_sense.sp, and tests/test_faults.py now applies every patch in tests/faults with `patch --dry-run` and checks its opening words, so a stale patch fails the unit tests before the sign-off run.
