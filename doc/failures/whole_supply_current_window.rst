Whole circuit: supply current read before it had settled
========================================================

The ``whole`` bench was first shortened with the calibration, with the second reset 0.73 us after
the enable. Its trimmed window then lay 0.61 to 0.71 us after the ramp, where the supply current
was still rising, so it read up to 0.18 mA below the settled current and gave a power-up
settling time that was only the end of the calibration.

The post script now reads the supply current over the last IF period before the second reset,
and it fails the run unless that period differs from the one before it by less than 0.1%.
