Quad sweep: stopped by the drawn core
=====================================

``make sweep-quad`` failed twice on 2026-12-25 before any point ran. Once the core had its
``layout`` key in the models configuration, ``signoff sim`` handed the sweep the extracted core,
which has no ``quad`` subcircuit to rescale ("no complete subcircuit quad in the netlist"). And
the noise deck had come to set its quad count in ``.param quad_instances=6``, so the sweep's
substitution of ``1/(6*@q`` found nothing and the sweep refused the deck.

The sweep now runs ``signoff sim`` with ``--schematic``, which is the view that it records, and
substitutes the parameter.
