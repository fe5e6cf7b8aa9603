Planted faults: a patch that no longer applied
==============================================

In a clean-clone run of ``.ci/run`` on 6d0f7d8 (2026-12-26), ``signoff run
signoff/lo_buffer.toml`` ended FAIL: the ``ef_pad`` fault's patch no longer applied, because the
drawing script's ef pad lines had changed under it (note *LO buffer: the coupling cap fault's
drawing shorted its caps*), and the fault went unrun. The ``lo_coupling_cap`` patch still applied,
but only with fuzz.

Fix: both patches are made again against the present scripts, and ``tests/test_fault_patches.py``
dry-runs every patch under ``tests/faults/`` without fuzz, so that a change that moves a patch's
context fails the tests before it reaches the sign-off. On the old patches it fails for these
two and passes the other three. The new ``ef_pad`` patch, applied to a copy, fails LVS on the
floating top plate as before (``signoff run signoff/lo_buffer.toml --only lvs``).
