* jamlimit ladder: $job
$includes
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
.options klu abstol=1e-11$tolerance
.temp $temp
.param vdd=$vdd rw=$wire_resistance cw=$wire_capacitance cl=$load $parameters
$levels
VDD VDD 0 {vdd}
VSS VSS 0 0
$driver
$ladder
CL $far 0 {cl}
$loads
.save $saves
.control
$control
.endc
.end
