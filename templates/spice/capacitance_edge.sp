* input {{edge}}: {{current}} A into the input from {{v_from}} V
alter vbias = {{v_from}}
alter @iin[pwl] = [ 0 0 {{delay}} 0 {{delay_end}} {{current}} ]
tran {{step}} {{stop}}
meas tran cap_{{edge}}_start when v({{input}})={{level_start}} {{edge}}=1
meas tran cap_{{edge}}_end when v({{input}})={{level_end}} {{edge}}=1
