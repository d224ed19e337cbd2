.subckt UNIT_ISAT_RES VSS VDD A Y
R1 Y VSS 10k
.ends
