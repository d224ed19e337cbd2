# Test input of the rule-file reader: the toggle rate on line 2 has no unit.
toggle_rate = "1"

[source]
title = "jamlimit test rules"
section = "1"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"
