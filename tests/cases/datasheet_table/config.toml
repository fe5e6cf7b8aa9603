# A configuration of the datasheet table's tests: one row of each kind of bound

[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 8
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "offset"
figure = "trim_search.offset_trimmed_mv"
max = 6
unit = "mV"
samples = 3
about = "Offset after trim"

[[spec]]
name = "offset_before"
figure = "trim_search.offset_untrimmed_mv"
unit = "mV"
stretch = true
about = "Offset before trim"

[[spec]]
name = "noise_stretch"
figure = "noise.nf_ssb_db"
max = 13
unit = "dB"
stretch = true
about = "Noise figure"
