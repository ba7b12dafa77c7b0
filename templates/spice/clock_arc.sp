* sard clock-to-output bench: {{cell}} {{clock}} rising to {{output}} {{output_edge}}, data {{state}} after {{loading}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit

* SUPPLIES AND INPUTS
{{supplies}}
{{data}}
vclk {{clock}} 0 pulse(0 {{vdd}} {{start}} 10p 10p 1n 4n)

* CELL AND LOAD
xdut {{ports}} {{cell}}
cload {{output}} 0 1f

.control
set est_first = {{first_estimate}}
{{points}}
.endc
.end
