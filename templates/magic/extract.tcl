# LOAD LAYOUT
gds flatglob *__example_*
gds noduplicates true
gds read "{{gds}}"

# Stop on an unknown name, because Magic would create an empty cell and extract it without complaint.
if {[cellname list exists {{cell}}] == 0} {
    puts stderr "extract.tcl: cell {{cell}} is not in the layout"
    quit -noprompt
}
load {{cell}}
select top cell

# EXTRACT ONCE
extract path ext
extract do capacitance
extract do coupling
extract do resistance
extract all

# LVS NETLIST
ext2spice lvs
ext2spice -p ext -o lvs.spice

# C-ONLY NETLIST
ext2spice cthresh 0
ext2spice -p ext -o conly.spice

# RC NETLIST
extresist all
ext2spice extresist on
ext2spice -p ext -o rc.spice

quit -noprompt
