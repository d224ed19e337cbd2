* Test input: 1 fF to ground and 1 fF to an output that swings the whole rail as the input passes
* 60 % of the supply. A rising input reaches its 50 % crossing before the output moves (2 fF), a
* falling one after (4 fF), and the whole swing sees 3 fF either way.
.subckt UNIT_MILLER_CAP VSS VDD A Y
C1 A VSS 1f
CM A Y 1f
B1 Y VSS V = 0.5 * v(VDD, VSS) * (1 - tanh((v(A, VSS) - 0.6 * v(VDD, VSS)) / 0.01))
.ends
