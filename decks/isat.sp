* jamlimit isat: $job
.include "$models"
.include "$netlist"
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
* At FF and 0 C, FAx1_R with SN held high against its pull-down needs more than the
* default 100 Newton iterations, and under KLU the gmin and source stepping that follow
* fail, so the limit is 500. The sparse solver gives the same current.
.options klu abstol=1e-11 itl1=500
.temp $temp
.param vdd=$vdd
VDD VDD 0 {vdd}
VSS VSS 0 0
$sources
X1 $ports $cell
VHOLD $output 0 $hold
$others
.control
op
let isat = i(VHOLD)
echo "JLM isat $$&isat"
echo "JLEND"
.endc
.end
