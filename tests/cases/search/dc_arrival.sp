* made-up search bench: the arrival is the level of a source, with no transistor
varrival arrival 0 0
rarrival arrival 0 1k

.control
{{search}}
.endc
.end
