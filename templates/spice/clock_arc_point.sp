* point {{id}}: clock slew {{slew}}, load {{load}}
alter @vclk[pulse] = [ 0 {{vdd}} {{start}} {{ramp}} {{ramp}} {{high}} {{period}} ]
{{data_alters}}
alter cload = {{load}}
let tstop = {{measured_start}} + {{ramp}} + 4 * {{load_ratio}} * ${{reference}}
let tstep = tstop / 2000
tran $&tstep $&tstop 0 $&tstep
meas tran d_{{id}} trig v({{clock}}) val={{clock_level}} td={{measured_start}} rise=1 targ v({{output}}) val={{output_level}} td={{measured_start}} {{output_edge}}=1
meas tran t_{{id}} trig v({{output}}) val={{slew_start}} td={{measured_start}} {{output_edge}}=1 targ v({{output}}) val={{slew_end}} td={{measured_start}} {{output_edge}}=1
let qend = v({{output}})[length(time) - 1]
echo end_{{id}} = $&qend
let est = d_{{id}} + t_{{id}}
set est_{{id}} = "$&est"
