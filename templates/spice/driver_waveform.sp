* sard driver waveform: {{cell}} {{input}} to {{output}} from a ramp of {{slew}} s into the load that gives the same slew
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit

* SUPPLIES AND INPUT
{{supplies}}
vin {{input}} 0 pwl(0 0 1 0)

* CELL AND LOAD
xdut {{ports}} {{cell}}
cload {{output}} 0 {{first_load}}

.control
{{edges}}
.endc
.end
