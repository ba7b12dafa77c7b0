* point {{id}}: slew {{slew}}, load {{load}}
alter @vin[pulse] = [ {{v_from}} {{v_to}} {{delay}} {{ramp}} {{ramp}} 1 2 ]
alter cload = {{load}}
let tstop = {{delay}} + {{ramp}} + 4 * {{load_ratio}} * ${{reference}}
let tstep = tstop / 1000
tran $&tstep $&tstop 0 $&tstep
meas tran d_{{id}} trig v({{input}}) val={{input_level}} {{input_edge}}=1 targ v({{output}}) val={{output_level}} {{output_edge}}=1
meas tran t_{{id}} trig v({{output}}) val={{slew_start}} {{output_edge}}=1 targ v({{output}}) val={{slew_end}} {{output_edge}}=1
meas tran q_{{id}} integ i(vin) from={{delay}} to={{swing_end}}
let est = d_{{id}} + t_{{id}}
set est_{{id}} = "$&est"
