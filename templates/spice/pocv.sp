* sard {{kind}} bench: {{cell}} {{input}} to {{output}}, side state {{state}}, {{label}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vin {{input}} 0 pulse(0 {{vdd}} 10p 10p 10p 1n 2n)

* CELL AND LOAD
xdut {{ports}} {{cell}}
{{loads}}

.control
{{runs}}
.endc
.end
