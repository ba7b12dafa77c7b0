* sard pin capacitance by matched pair: {{cell}}, input {{edge}}; in each bench {{generator}} drives one pin, and in each copy a lumped load in the pin's place
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
{{generator_netlist}}
.temp {{temp}}
.option noinit

* SUPPLIES
{{supplies}}

{{benches}}

.control
tran {{step}} {{stop}}
{{measures}}
.endc
.end
