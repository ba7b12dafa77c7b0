* sard capture bench: {{cell}}, every data vector clocked in on {{clock}} rising
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit

* SUPPLIES AND INPUTS
{{supplies}}
{{data}}
vclk {{clock}} 0 pulse(0 {{vdd}} {{clock_start}} {{clock_ramp}} {{clock_ramp}} {{clock_high}} {{period}})

* CELL AND LOAD
xdut {{ports}} {{cell}}
{{loads}}

.tran {{step}} {{stop}}
.control
run
{{reads}}
.endc
.end
