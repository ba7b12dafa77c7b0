* point {{id}}: slew {{slew}}
alter @vin[pulse] = [ {{v_from}} {{v_to}} {{delay}} {{ramp}} {{ramp}} 1 2 ]
tran {{step}} {{stop}} 0 {{step}}
meas tran on_{{id}} find i(vmid) at={{delay}}
let limit = {{fraction}} * on_{{id}}
meas tran d_{{id}} trig v({{input}}) val={{input_level}} {{input_edge}}=1 targ i(vmid) val=$&limit td={{delay}} cross=1
let upper = {{upper}} * on_{{id}}
let lower = {{lower}} * on_{{id}}
meas tran t_{{id}} trig i(vmid) val=$&upper td={{delay}} cross=1 targ i(vmid) val=$&lower td={{delay}} cross=1
meas tran q_{{id}} integ i(vin) from={{delay}} to={{swing_end}}
