# Test input of the rule-file reader: the RMS limit of M2 on line 14 is zero.
toggle_rate = "1 GHz"

[source]
title = "jamlimit test rules"
section = "1"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"

[layers.M2]
peak = "2.5 mA/um"
rms = "0 mA/um"
