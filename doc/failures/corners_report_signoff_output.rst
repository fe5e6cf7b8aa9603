Corner report: signoff output not read
======================================

``scripts/corners_report.py`` failed twice on the ``make corners`` run of 2026-12-25. signoff sim
prints at most 30 figures of a run and ends the line with "and N more", which the conversion
bench reaches with its Vce and ladder figures. And it sums up the samples of a mismatch run in
one line of spreads (``name=lowest..highest(sigma s)``), not a line a sample, which the report's
test logs had assumed.

The report now drops the count and leaves those figures missing (a figure that it needs and
cannot find still fails it), and it reads a spread as its two ends, so the worst magnitude is
the larger end.
