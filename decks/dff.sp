* jamlimit dff: $job
.include "$models"
.include "$netlist"
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
.options klu abstol=1e-11
.temp $temp
.param vdd=$vdd $parameters
VDD VDD 0 {vdd}
VSS VSS 0 0
$sources
X1 $ports $cell
* Every output reaches its load through a 0 V source that senses the cell's own current
$senses
$loads
* The operating point leaves QN at VDD whatever D is, so the state is set here
$state
.save $saves
.control
$control
.endc
.end
