* sard constraint bench: {{cell}} {{kind}} of {{pin}} {{pin_edge}} against {{clock}} rising, data {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vdata {{pin}} 0 pulse(0 1 1 10p 10p 1 2)
* the clock is the sum of a loading pulse and the measured edge, so no third edge follows
vclk {{clock}} clk_measured pulse(0 1 1 10p 10p 1 2)
vmeasured clk_measured 0 pulse(0 1 1 10p 10p 1 2)

* CELL AND LOAD
xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
{{points}}
.endc
.end
