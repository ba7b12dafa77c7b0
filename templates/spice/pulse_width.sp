* sard pulse width bench: {{cell}} {{clock}} {{polarity}} pulse, {{output}} {{output_edge}}, data {{state}}
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option noinit

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vdata {{pin}} 0 pulse(0 1 1 10p 10p 1 2)
* the clock is the sum of a loading edge and the pulse under test
vclk {{clock}} clk_pulse pulse(0 1 1 10p 10p 1 2)
vpulse clk_pulse 0 pulse(0 1 1 10p 10p 1 2)

* CELL AND LOAD
xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
{{points}}
.endc
.end
