.subckt UNIT_INPUT_CAP VSS VDD A Y
C1 A VSS 2f
R1 Y VSS 1meg
.ends
