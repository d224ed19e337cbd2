* jamlimit path: $job
.include "$models"
$netlists
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
* A receiver of m copies in parallel (m=) draws m times their current, so the
* tolerance is 10 pA times the largest m; at 1e-11 those decks stall in the same way.
.options klu abstol=$abstol
.temp $temp
VDD VDD 0 $vdd
VSS VSS 0 0
Vin in 0 PWL($source)
$cells
$wires
$loads
.save $saves
.control
$control
.endc
.end
