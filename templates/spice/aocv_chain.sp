* sard AOCV chains: {{cell}} stages joined by copies of wire {{wire}}, {{label}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit
* the KLU solver factors the matrix of 30 extracted cells four times faster than Sparse
.option klu

* SUPPLIES AND INPUT
{{supplies}}
vin {{input}} 0 pulse(0 {{vdd}} {{delay}} {{rise_ramp}} {{fall_ramp}} {{width}} {{period}})

* WIRE
.subckt {{wire_subckt}} near far
{{network}}.ends

* CHAINS
{{stages}}

.control
{{runs}}
.endc
.end
