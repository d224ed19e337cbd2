# Test input of the rule-file reader: the source gives no section.
toggle_rate = "1 GHz"

[source]
title = "jamlimit test rules"

[layers.M1]
peak = "2.0 mA/um"
rms = "1.0 mA/um"
