* jamlimit capacitance: $job
.include "$models"
.include "$netlist"
* At 25 C the KLU operating point of BUFx4f stalls at the default abstol of 1 pA,
* so the current tolerance is 10 pA, far below any cell current measured here.
.options klu abstol=1e-11
.temp $temp
.param vdd=$vdd sl=$slew cl=$load t0=$t0 t1=$t1
$levels
VDD VDD 0 {vdd}
VSS VSS 0 0
$sources
X1 $ports $cell
$loads
.save $saves
.control
tran $step $stop
meas tran q_rise integ i($sense) from=$from_rise to=$to_rise
meas tran q_fall integ i($sense) from=$from_fall to=$to_fall
meas tran t_half_rise when v($pin)=$half_rise rise=1 td=$from_rise
meas tran t_half_fall when v($pin)=$half_fall fall=1 td=$from_fall
meas tran q_half_rise integ i($sense) from=$from_rise to=$$&t_half_rise
meas tran q_half_fall integ i($sense) from=$from_fall to=$$&t_half_fall
echo "JLM q_rise $$&q_rise"
echo "JLM q_fall $$&q_fall"
echo "JLM q_half_rise $$&q_half_rise"
echo "JLM q_half_fall $$&q_half_fall"
echo "JLEND"
.endc
.end
