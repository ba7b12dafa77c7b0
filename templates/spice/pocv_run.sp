* {{label}}
{{changes}}
alter @vin[pwl] = [ {{source}} ]
{{loads}}
tran {{step}} {{stop}} 0 {{max_step}}
meas tran {{tag}}_d{{first}} trig v({{input}}) val={{input_rise_level}} rise=1 targ v({{output}}) val={{first_level}} {{first}}=1
meas tran {{tag}}_t{{first}} trig v({{output}}) val={{first_slew_start}} {{first}}=1 targ v({{output}}) val={{first_slew_end}} {{first}}=1
meas tran {{tag}}_d{{second}} trig v({{input}}) val={{input_fall_level}} fall=1 targ v({{output}}) val={{second_level}} {{second}}=1
meas tran {{tag}}_t{{second}} trig v({{output}}) val={{second_slew_start}} {{second}}=1 targ v({{output}}) val={{second_slew_end}} {{second}}=1
