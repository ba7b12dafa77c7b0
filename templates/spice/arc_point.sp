* point {{prefix}}{{id}}: slew {{slew}}, load {{load}}, {{source}}
alter @vin[pwl] = [ {{source_points}} ]
alter cload = {{load}}
let tstop = {{delay}} + {{edge_length}} + 4 * {{load_ratio}} * ${{reference}}
let tstep = tstop / 1000
tran $&tstep $&tstop 0 $&tstep
meas tran {{prefix}}d_{{id}} trig v({{input}}) val={{input_level}} {{input_edge}}=1 targ v({{output}}) val={{output_level}} {{output_edge}}=1
meas tran {{prefix}}t_{{id}} trig v({{output}}) val={{slew_start}} {{output_edge}}=1 targ v({{output}}) val={{slew_end}} {{output_edge}}=1
meas tran {{prefix}}q_{{id}} integ i(vin) from={{charge_from}} to={{charge_to}}
let est = {{prefix}}d_{{id}} + {{prefix}}t_{{id}}
set est_{{prefix}}{{id}} = "$&est"
