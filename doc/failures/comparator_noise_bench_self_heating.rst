Comparator: noise bench without an operating point once extracted
=================================================================

Failing case
   ``signoff sim signoff/orpine_mixer.toml noise --corner tt`` with the comparator's layout key
   (2026-12-25) found no operating point: gmin stepping, source stepping and the transient
   operating point all failed. With the comparator schematic the same bench reads 14.01 dB.

Cause
   The extracted netlist gives each npn13G2 only ``nx``, so the preamplifier's 128 instances and
   its 16 dummies run with self-heating on, where the schematic turns it off (``selft=0``). While
   ``en`` is low every one of them is at zero current.

   An npn13G2 at zero current with self-heating needs gmin stepping even alone in a deck (all
   terminals grounded, or biased as the pair is while off), and it prints "The temperature
   limiting function received NaN". The same transistor forward biased converges at once and
   prints nothing. ngspice mends only the first NaN of a run, so a later one reaches the matrix
   and the stepping fails.

   The stall does not need the noise bench. One extracted comparator with its extracted bias
   block, ``en`` low and both inputs on ideal sources at 0.68 vcc, fails the same way at tt in
   110 s. The pair's emitter node is the lever. While ``en`` is low it is held only by the
   subthreshold current of the nmos emitter hold, and holding it stiffly lets the deck converge.
   The outcome of a given change, however, flips with the corner and with small edits.

   Runs by hand at tt (ngspice on the ``run.sp`` and ``cells.spice`` of a ``signoff sim`` run of
   477ea34, extracted comparator and bias, 2026-12-25). The level shifter without feedback has
   ``ls_p1`` on ``vss`` and ``ls_n2`` on ``en_hv_b``. An empty cell was not run.

   ======================================================  ==========  ===========
   Change to the extracted comparator                      Small deck  Noise bench
   ======================================================  ==========  ===========
   none                                                    fails       fails
   ``selft=0`` on every npn13G2                            converges   converges
   dummies removed                                         converges   fails
   pair removed                                            converges
   ``selft=0`` on the dummies only                         fails
   ``emit`` held by an ideal 2.63 V source                 converges   converges
   ``en_hv``, ``en_hv_b`` held by ideal sources            converges
   1 Mohm from ``emit`` to ``vss``                         fails
   100 kohm from ``emit`` to ``vss``                       converges
   nmos 0.5/20 um from ``emit`` to ``vss`` on ``en_hv_b``  converges   fails
   nmos 0.5/5 um from ``emit`` to ``vss`` on ``en_hv_b``   fails
   level shifter without feedback                          converges   fails
   pmos 8/0.45 um to ``vcc`` on ``en_hv``, nmos hold kept              converges
   ======================================================  ==========  ===========

   The hold drawn as a pmos switch (16/0.45 um on ``en_hv``, no nmos hold) passed DRC and LVS
   (``signoff run signoff/comparator.toml --only drc,lvs``). The noise bench then read 13.01 dB at
   ss_cold and found no operating point at tt (``signoff sim`` with every block extracted,
   2026-12-25, on 477ea34 with that change).

   Tying the dummies to ``vcc`` instead of ``vss`` (which puts them into the schematic) did not
   help: the schematic then failed the same bench, because its operating point is that close to
   the edge. The dummies stay shorted to ``vss``.

Fix
   The drawing is unchanged. The noise bench seeds each comparator's ``emit`` a threshold under
   ``vcc`` and its collectors at ``vcc``, as ``en`` low leaves them, with nodesets on those
   nets of the comparator's own level. With every block extracted the operating point then
   converges at every corner, and the noise figure reads 13.61, 13.01 and 13.86 dB at tt,
   ss_cold and ff_hot (``signoff sim signoff/orpine_mixer.toml noise --corner C`` on 477ea34
   with the nodesets, 2026-12-25).
