* point {{id}}: clock slew {{clock_slew}}, data slew {{data_slew}}, window {{window}}
alter @vclk[pulse] = [ 0 {{vdd}} {{start}} {{clock_ramp}} {{clock_ramp}} {{high}} 100 200 ]
alter @vmeasured[pulse] = [ 0 {{vdd}} {{measured_start}} {{clock_ramp}} {{clock_ramp}} 100 200 400 ]

* reference, the data a whole window away
set c = {{reference}}
{{data_alter}}
{{transient}}
let qend = v({{output}})[length(time) - 1]
echo end_{{id}} = $&qend
meas tran pre_{{id}} find v({{output}}) at={{measured_start}}
meas tran ref_{{id}} trig v({{clock}}) val={{clock_level}} td={{measured_start}} rise=1 targ v({{output}}) val={{output_level}} td={{measured_start}} {{output_edge}}=1
set ref = "$&ref_{{id}}"

{{search}}
