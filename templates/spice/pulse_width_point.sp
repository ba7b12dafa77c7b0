* point {{id}}: clock slew {{clock_slew}}, window {{window}}
alter @vclk[pulse] = [ 0 {{vdd}} {{start}} {{clock_ramp}} {{clock_ramp}} {{loading_high}} 100 200 ]
alter @vdata[pulse] = [ {{old}} {{new}} {{data_start}} {{data_ramp}} {{data_ramp}} 100 200 ]

* reference, a wide pulse
set c = {{hi}}
{{pulse_alter}}
tran {{step}} {{stop}} 0 {{max_step}}
let qend = v({{output}})[length(time) - 1]
echo end_{{id}} = $&qend
meas tran pre_{{id}} find v({{output}}) at={{measured_start}}
meas tran ref_{{id}} trig v({{clock}}) val={{clock_level}} td={{measured_start}} rise=1 targ v({{output}}) val={{output_level}} td={{measured_start}} {{output_edge}}=1
set ref = "$&ref_{{id}}"

* the shortest pulse
set c = {{lo}}
{{pulse_alter}}
tran {{step}} {{stop}} 0 {{max_step}}
{{judge}}
echo low_{{id}} = $ok

* bisection
set lo = {{lo}}
set hi = {{hi}}
set k = 0
while $k < {{steps}}
  let mid = ($lo + $hi) / 2
  set c = "$&mid"
  {{pulse_alter}}
  tran {{step}} {{stop}} 0 {{max_step}}
  {{judge}}
  if $ok = 1
    set hi = "$c"
  else
    set lo = "$c"
  end
  let next = $k + 1
  set k = "$&next"
end
echo c_{{id}} = $hi
