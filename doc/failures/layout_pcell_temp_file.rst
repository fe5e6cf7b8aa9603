Layout: two drawings at once removed each other's PCell file
===========================================================

In the CI run of 2d2a8f3 the ``emitter_width`` and ``lo_coupling_cap`` faults rebuilt the layout
side by side, and the core's drawing stopped with ``FileNotFoundError:
/tmp/rfnmosHV_code_pre.py``: the kit's PCell library writes a preprocessed module under a fixed
name in the temporary folder, loads it and removes it, so one drawing removed the other's. The
fault counted as uncaught.

Fix: ``make layout`` gives each drawing a temporary folder of its own (``TMPDIR``).
