# Rows for the crossing table's tests

[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "gain_stretch"
figure = "conversion.gain_db"
min = 10
unit = "dB"
stretch = true

[[spec]]
name = "offset_untrimmed_mismatch"
figure = "trim_search.offset_untrimmed_mv"
unit = "mV"
stretch = true
samples = 3

[[spec]]
name = "offset_trimmed_mismatch"
figure = "trim_search.offset_trimmed_mv"
max = 6
unit = "mV"
samples = 3

[library]
cells = ["core", "lo_buffer", "bias"]
