* sard truth table: {{cell}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{inputs}}

* CELL
xdut {{ports}} {{cell}}

.control
{{vectors}}
.endc
.end
