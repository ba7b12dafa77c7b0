* sard capacitance cross-check: {{cell}} {{input}}, input {{edge}}, side state {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vbias bias 0 0
rbias {{input}} bias {{bias}}
iin 0 {{input}} pwl(0 0 1 0)

* CELL AND LOAD
xdut {{ports}} {{cell}}
{{load}}

.control
{{edges}}
.endc
.end
