Core: pin-side returns reached vss through the substrate
========================================================

LVS found each 3 kohm pin-side return tied only to a local substrate tie, with no metal to
``vss``. Each tie is now joined to the bottom tie row on Metal1.
