CPU table: a linked file's time counted as a run's
==================================================

The README's CPU table of the CI run of 2d2a8f3 gave the ``whole`` bench runs of up to 4429 s.
``scripts/bench_times.py`` times a run from the first file in its folder to the last, and each
``whole`` folder holds a link to the compiled calibration logic, whose time is that of its
build, before the sign-off began; a run queued late looked as long as its wait. In the CI run of
8b9884e the same reading gave 2728 s for a run whose deck was written at 04:59:14 and whose
post script ended at 05:11:09, 715 s.

Fix: links are left out of a run's time, with a test that links an older file into a run.
