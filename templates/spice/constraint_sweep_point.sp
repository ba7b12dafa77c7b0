* point {{id}}: clock slew {{clock_slew}}, data slew {{data_slew}}, window {{window}}
alter @vclk[pulse] = [ 0 {{vdd}} {{start}} {{clock_ramp}} {{clock_ramp}} {{high}} 100 200 ]
alter @vmeasured[pulse] = [ 0 {{vdd}} {{measured_start}} {{clock_ramp}} {{clock_ramp}} 100 200 400 ]

* reference, the data a whole window away
set c = {{reference}}
{{data_alter}}
{{transient}}
meas tran ref_{{id}} trig v({{clock}}) val={{clock_level}} td={{measured_start}} rise=1 targ v({{output}}) val={{output_level}} td={{measured_start}} {{output_edge}}=1

* arrivals in even steps
set k = 0
foreach c {{arrivals}}
  {{data_alter}}
  {{transient}}
  let qend = v({{output}})[length(time) - 1]
  echo end_{{id}}_$k = $&qend
  if qend {{compare}}
    {{delay}}
    echo delay_{{id}}_$k = $&dd
  else
    echo delay_{{id}}_$k = -1
  end
  let next = $k + 1
  set k = "$&next"
end
