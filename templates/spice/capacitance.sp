* sard capacitance cross-check: {{cell}} {{input}}, input {{edge}}, side state {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vbias bias 0 {{v_from}}
rbias {{input}} bias 1g
iin {{current_from}} {{current_to}} pwl(0 0 {{delay}} 0 {{delay_end}} {{current}})

* CELL AND LOAD
xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
tran {{step}} {{stop}}
meas tran cap_start when v({{input}})={{level_start}} {{edge}}=1
meas tran cap_end when v({{input}})={{level_end}} {{edge}}=1
.endc
.end
