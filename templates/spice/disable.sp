* sard disable bench: {{cell}} {{input}} to {{output}}, input {{edge}}, side state {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vin {{input}} 0 pulse({{v_from}} {{v_to}} {{delay}} 10p 10p 1 2)

* CELL AND MID-RAIL SOURCE
xdut {{ports}} {{cell}}
vmid {{output}} 0 {{mid}}

.control
{{points}}
.endc
.end
