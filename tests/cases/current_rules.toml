# Test input of the rule-file reader. These limits are made up for the tests and are no group's rules.
toggle_rate = "1 GHz"

[source]
title = "jamlimit test rules"
section = "1"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"

[layers.M2]
peak = "2.5 mA/um"
rms = "1.25 mA/um"
