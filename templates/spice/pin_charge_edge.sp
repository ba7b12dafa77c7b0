* {{edge}}
alter @vin[pulse] = [ {{v_from}} {{v_to}} {{delay}} {{ramp}} {{ramp}} 1 2 ]
tran {{step}} {{stop}} 0 {{step}}
meas tran q_{{edge}} integ i(vin) from={{delay}} to={{swing_end}}
