Trim search sample that outlasts the time-out at ss_cold_3v6
============================================================

In the crossing run at commit 5f96e07 (``make crossings``, 2026-12-25, every block extracted), the
second mismatch sample of ``trim_search`` at ``ss_cold_3v6`` had not finished after 30 minutes,
and signoff's time-out ended it. The first sample took about 5 minutes. Because the deck writes its
log only when ngspice exits, the analysis that stalled is not known.

The cause is not found yet. To look into it, run that sample alone (``signoff sim
crossings/crossings.toml trim_search --corner ss_cold_3v6 --samples 2 -j 1``) and read the log of
its second sample.
