* sard arc bench: {{cell}} {{input}} to {{output}}, input {{edge}}, side state {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vin {{input}} 0 pwl(0 {{v_from}} 1 {{v_from}})

* CELL AND LOAD
xdut {{ports}} {{cell}}
cload {{output}} 0 1f
{{initial}}

.control
set est_first = {{first_estimate}}
{{points}}
.endc
.end
