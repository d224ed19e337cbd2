# Test input of the rule-file reader: line 10 names a key that the format does not have.
toggle_rate = "1 GHz"

[source]
title = "jamlimit test rules"
section = "1"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"
avg = "0.5 mA/um"
