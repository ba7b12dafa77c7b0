* sard pin charge bench: {{cell}} {{pin}}, side state {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vin {{pin}} 0 pulse(0 1 1 10p 10p 1 2)

* CELL
xdut {{ports}} {{cell}}

.control
{{edges}}
.endc
.end
