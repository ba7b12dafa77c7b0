* copy {{k}} of bench {{b}}: {{farads}} F in the pin's place, whose voltage a controlled source gives the pin of a copy of the cell without loading it
xgenerator_{{b}}_{{k}} {{generator_ports}} {{generator}}
cpin_{{b}}_{{k}} {{node}} 0 {{farads}}
epin_{{b}}_{{k}} {{pin_copy}} 0 {{node}} 0 1
xdut_{{b}}_{{k}} {{ports}} {{cell}}
cload_{{b}}_{{k}} {{output_copy}} 0 {{load}}
