gipicap {{cell}} input pin capacitance {{corner}}
{{provenance}}
* windows 5
* The moving pin rises in windows 1 and 3 and falls in windows 2 and 4 while the other
* inputs hold their side levels. Only the second rise and fall are measured: the first
* pair leaves the cell's internal state where those side levels keep it.
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
* trtol=1 and reltol=1e-5 keep the edges on fine steps, so the largest step can be 100 ps
.option trtol=1 reltol=1e-5
.param vdd={{vdd}} {{params}}

{{supplies}}
{{sources}}
{{instance}}

* Charge meter. The moving pin's source current charges 1 F, so v(charge) is the charge
* it delivered in coulombs; i(vNODE) runs into the source, hence the minus. Integrating
* inside the transient follows the simulator's own steps, where integrating the sampled
* current afterwards loses part of the step after each ramp corner. rcharge only gives
* the node a DC path.
bcharge 0 charge i=-({{currents}})
ccharge charge 0 1
rcharge charge 0 1e9

.control
set noaskquit
{{points}}
.endc
.end
