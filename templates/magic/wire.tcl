# LOAD LAYOUT
gds flatglob *__example_*
gds noduplicates true
gds read "{{gds}}"

# Stop on an unknown name, because getcell would place an empty cell without complaint.
foreach cell [list {{driver}} {{receiver}}] {
    if {[cellname list exists $cell] == 0} {
        puts stderr "wire.tcl: cell $cell is not in the layout"
        quit -noprompt
    }
}

# PLACE CELLS
load {{name}}_cells
box 0 0 0 0
getcell {{driver}} child 0 0 parent 0um 0um
identify u1
getcell {{receiver}} child 0 0 parent {{receiver_x}}um 0um
identify u2

# Flatten without the cells' labels. A second label on the wire's net gives ext2spice two names
# for one net, and it then writes the nodes of both under the net's name, which shorts the run.
flatten -nolabels {{name}}
load {{name}}

# VIA STACKS AND WIRE
foreach {layer left bottom right top} { {{rectangles}} } {
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}
box {{wire_start}}um {{wire_bottom}}um {{wire_end}}um {{wire_top}}um
paint {{wire_layer}}

# LABELS
box {{net_x}}um {{net_y}}um {{net_x}}um {{net_y}}um
label {{name}} c {{wire_layer}}
port make
foreach {net layer x y} { {{ports}} } {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# The receiver's rails are not joined to the driver's in the layout. Their labels repeat the
# driver's names, so ext2spice ties them by name, and extresist traces only the driver's.
foreach {net layer x y} { {{labels}} } {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# EXTRACT ONCE
select top cell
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
