Trim search: a sample lost to the bisection range
=================================================

The first mismatch run of ``trim_search`` at tt failed one of 12 samples. The comparator's trip
point was bisected over a bench current of ±20 uA. Without the LO the quad sits static, and that
sample's IF was far enough off balance that its trip point lay outside the range, so every trial
decided the same way.

The bisection now covers 12 mV of IF either side of the balance computed from the operating
point, and the deck prints an error line, which fails the sample, when every trial decides the
same way.
