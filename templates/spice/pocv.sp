* sard {{kind}} bench: {{cell}} {{input}} to {{output}}, side state {{state}}, {{label}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit klu

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vin {{input}} 0 pwl(0 0 1 0)

* CELL AND LOAD
xdut {{ports}} {{cell}}
{{loads}}

.control
{{runs}}
.endc
.end
