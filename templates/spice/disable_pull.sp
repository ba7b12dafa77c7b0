* sard disable cross-check: {{cell}} {{input}} to {{output}}, side state {{state}}, output current into a switched pull to mid-rail
.lib "{{model_library}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* SUPPLIES AND INPUTS
{{supplies}}
{{sides}}
vin {{input}} 0 pulse({{v_from}} {{v_to}} {{delay}} {{ramp}} {{ramp}} 1 2)

* CELL, LOAD AND PULL
xdut {{ports}} {{cell}}
vprobe {{output}} load 0
cload load 0 {{load}}
vmid mid 0 {{mid}}
vswitch switch 0 pulse(0 1 {{switch_at}} 1p 1p 1 2)
spull load mid switch 0 pull
.model pull sw vt=0.5 vh=0.1 ron={{resistance}} roff=1e12

.control
tran {{step}} {{stop}} 0 {{step}}
meas tran driven find v({{output}}) at={{delay}}
meas tran on_pull find i(vprobe) at={{delay}}
let limit = {{fraction}} * on_pull
meas tran d_pull trig v({{input}}) val={{input_level}} {{input_edge}}=1 targ i(vprobe) val=$&limit td={{delay}} cross=1
.endc
.end
