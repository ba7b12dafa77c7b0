* BENCH {{b}}: {{pin}} {{edge}}, side state {{state}}; the generator drives the pin, and the cell the load
{{sides}}
vin_{{b}} {{generator_in}} 0 pwl({{source_points}})
xgenerator_{{b}} {{generator_ports}} {{generator}}
xdut_{{b}} {{ports}} {{cell}}
cload_{{b}} {{output}} 0 {{load}}
{{copies}}
