# Test input of the rule-file reader: the peak limit of M1 on line 9 is negative.
toggle_rate = "1 GHz"

[source]
title = "jamlimit test rules"
section = "1"

[layers.M1]
peak = "-2.0 mA/um"
rms = "1.0 mA/um"
