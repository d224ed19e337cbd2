* jamlimit arc: $job
.include "$models"
.include "$netlist"
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
.options klu abstol=1e-11$tolerance
.temp $temp
.param vdd=$vdd sl=$slew cl=$load t0=$t0 t1=$t1
$levels
VDD VDD 0 {vdd}
VSS VSS 0 0
$sources
X1 $ports $cell
* Every output reaches its load through a 0 V source that senses the cell's own current
$senses
$loads
.save $saves
.control
$control
.endc
.end
