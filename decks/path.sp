* jamlimit path: $job
.include "$models"
$netlists
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
.options klu abstol=1e-11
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
