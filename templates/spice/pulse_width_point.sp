* point {{id}}: clock slew {{clock_slew}}, window {{window}}
alter @vclk[pulse] = [ 0 {{vdd}} {{start}} {{clock_ramp}} {{clock_ramp}} {{loading_high}} 100 200 ]
alter @vdata[pulse] = [ {{old}} {{new}} {{data_start}} {{data_ramp}} {{data_ramp}} 100 200 ]

* reference, a wide pulse
set c = {{reference}}
{{pulse_alter}}
{{transient}}
let qend = v({{output}})[length(time) - 1]
echo end_{{id}} = $&qend
meas tran pre_{{id}} find v({{output}}) at={{measured_start}}
meas tran ref_{{id}} trig v({{clock}}) val={{clock_level}} td={{measured_start}} rise=1 targ v({{output}}) val={{output_level}} td={{measured_start}} {{output_edge}}=1
set ref = "$&ref_{{id}}"

{{search}}
