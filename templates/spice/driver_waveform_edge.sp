* output {{edge}}: the load scaled by the slew it gave, then the edge read at each share
alter @vin[pwl] = [ 0 {{v_from}} {{delay}} {{v_from}} {{swing_end}} {{v_to}} ]
set load_{{edge}} = {{first_load}}
repeat {{passes}}
alter cload = $load_{{edge}}
tran {{step}} {{stop}} 0 {{step}}
meas tran pass_slew trig v({{output}}) val={{slew_start}} {{edge}}=1 targ v({{output}}) val={{slew_end}} {{edge}}=1
let next_load = $load_{{edge}} * {{target}} / pass_slew
set load_{{edge}} = "$&next_load"
end
alter cload = $load_{{edge}}
tran {{step}} {{stop}} 0 {{step}}
meas tran slew_{{edge}} trig v({{output}}) val={{slew_start}} {{edge}}=1 targ v({{output}}) val={{slew_end}} {{edge}}=1
{{crossings}}
echo "load_{{edge}} = $load_{{edge}}"
