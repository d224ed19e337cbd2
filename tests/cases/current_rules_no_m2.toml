# Test input of the rule-file reader: no limits for M2, which FAx1's CON pin uses.
toggle_rate = "1 GHz"

[source]
title = "jamlimit test rules"
section = "1"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"
