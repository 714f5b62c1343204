# Leaf layout driver

set leaf $::env(LEAF)
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
source $here/$leaf.tcl

# Draw the cell
draw_$leaf

# Write the GDS and add the resistor markers that Magic leaves out
file mkdir build/layout
lay::write build/layout/$leaf.gds
set python python3
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
if {[catch {exec $python $here/gds_fix.py build/layout/$leaf.gds} out]} {
    puts stderr $out
    exit 1
}
puts $out
quit -noprompt
