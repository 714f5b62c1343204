# Core layout

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl

# Place the twins in mirrored row slots, the comparator on the axis and the DAC above it
# Columns: instance, slot, leaf, orientation, tier
set floor {
    xpdu  0 gilbert N 0
    xsumu 1 summer  N 0
    xlpfu 2 lpf     N 0
    xcmp  3 cmp     N 0
    xlpfl 4 lpf     h 0
    xsuml 5 summer  h 0
    xpdl  6 gilbert h 0
    xdac  3 baldac  N 1
}
set slots 7
set power {vdd vss}
set signal_width 0.4
set power_width 1.2
set spacing 0.6
set margin 1.0
# A pin box within this distance of an instance's edge leaves from that edge
set edge 0.05

# Read the ports of a subcircuit, joining continuation lines
proc core_ports {path name} {
    set fh [open $path]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    foreach line [split $text "\n"] {
        if {[string match -nocase ".subckt $name *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "no subcircuit $name in $path"
}

# Read the core's instances as name, nets and subcircuit
proc core_instances {path} {
    set fh [open $path]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set body 0
    set instances {}
    foreach line [split $text "\n"] {
        if {[string match -nocase ".subckt core *" $line]} {set body 1; continue}
        if {[string match -nocase ".ends*" $line]} {set body 0}
        if {!$body || ![string match -nocase x* $line]} continue
        set words {}
        foreach word $line {
            if {[string first = $word] < 0} {lappend words $word}
        }
        lappend instances [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]
    }
    return $instances
}

proc core_width {net} {
    global power power_width signal_width
    return [expr {$net in $power ? $power_width : $signal_width}]
}

proc draw_core {} {
    global here floor slots spacing margin edge

    # Draw each leaf whose layout script is present
    set drawn {}
    foreach leaf {gilbert summer baldac lpf cmp} {
        if {![file exists $here/$leaf.tcl]} {
            puts "core: layout/$leaf.tcl is absent, $leaf is skipped"
            continue
        }
        puts "core: drawing $leaf"
        source $here/$leaf.tcl
        draw_$leaf
        lappend drawn $leaf
    }

    # Build the table of nets and the pins that each joins
    set nets [dict create]
    set placed [dict create]
    foreach {inst connections leaf} [core_instances cells/core.spice] {
        set spot [lsearch -exact $floor $inst]
        if {$spot < 0 || $leaf ni $drawn} {
            puts "core: $inst ($leaf) is not drawn, its nets are left open"
            continue
        }
        dict set placed $inst [lrange $floor [expr {$spot + 1}] [expr {$spot + 4}]]
        foreach port [core_ports build/netlist/$leaf.spice $leaf] net $connections {
            dict lappend nets $net [list $inst $port]
        }
    }
    dict for {net pins} $nets {
        puts "core: $net joins [join $pins {, }]"
    }

    # Measure each instance and find the edge that each pin leaves from
    set sizes [dict create]
    dict for {inst spec} $placed {
        lassign $spec slot leaf orient tier
        lassign [lay::cellbox $leaf] x1 y1 x2 y2
        dict set sizes $inst [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    set links {}
    dict for {net pins} $nets {
        foreach pin $pins {
            lassign $pin inst port
            lassign [dict get $placed $inst] slot leaf orient tier
            lassign [dict get $sizes $inst] w h
            lassign [lay::anchor $leaf $port $orient] ox oy lx1 ly1 lx2 ly2
            if {$ly1 <= $edge} {
                set side bottom
                set channel [expr {$ox < $w / 2.0 ? $slot : $slot + 1}]
            } elseif {$lx1 <= $edge} {
                set side left
                set channel $slot
            } elseif {$lx2 >= $w - $edge} {
                set side right
                set channel [expr {$slot + 1}]
            } elseif {$ly2 >= $h - $edge} {
                set side top
                set channel [expr {$ox < $w / 2.0 ? $slot : $slot + 1}]
            } else {
                error "pin $port of $inst ($ox, $oy) is on no edge"
            }

            # Order the risers of a channel: left neighbour, upper tier, right neighbour
            if {$tier == 1 || $side eq "top"} {
                set part 1
            } elseif {$side eq "right"} {
                set part 0
            } else {
                set part 2
            }
            if {$side eq "bottom" && $tier == 0} {
                set channel -1
            }
            lappend links [dict create net $net inst $inst port $port side $side \
                tier $tier channel $channel part $part ox $ox oy $oy]
        }
    }

    # Give every riser its place in its channel
    set room [lrepeat [expr {$slots + 1}] $margin]
    set order [lsort -command {apply {{a b} {
        expr {[dict get $a part] - [dict get $b part]}
    }}} $links]
    set links {}
    foreach link $order {
        set channel [dict get $link channel]
        if {$channel >= 0} {
            set w [core_width [dict get $link net]]
            set at [lindex $room $channel]
            dict set link offset [expr {$at + $w / 2.0}]
            lset room $channel [expr {$at + $w + $spacing}]
        }
        lappend links $link
    }

    # Make the channels and slots symmetric about the axis
    set slotw [lrepeat $slots 0.0]
    set tierh [lrepeat $slots 0.0]
    dict for {inst spec} $placed {
        lassign $spec slot leaf orient tier
        lassign [dict get $sizes $inst] w h
        lset slotw $slot [expr {max([lindex $slotw $slot], $w)}]
        if {$tier == 0} {lset tierh $slot $h}
    }
    for {set i 0} {$i < $slots} {incr i} {
        set j [expr {$slots - 1 - $i}]
        lset slotw $i [expr {max([lindex $slotw $i], [lindex $slotw $j])}]
    }
    for {set c 0} {$c <= $slots} {incr c} {
        set d [expr {$slots - $c}]
        lset room $c [expr {max([lindex $room $c], [lindex $room $d]) + $margin}]
    }
    set x 0.0
    set chanx {}
    set slotx {}
    for {set c 0} {$c <= $slots} {incr c} {
        lappend chanx $x
        set x [expr {$x + [lindex $room $c]}]
        if {$c < $slots} {
            lappend slotx $x
            set x [expr {$x + [lindex $slotw $c]}]
        }
    }
    set width $x

    # Stack the buses under the row, one for each net
    set busy [dict create]
    set y $margin
    foreach net [lsort [dict keys $nets]] {
        set w [core_width $net]
        dict set busy $net [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + $spacing}]
    }
    set rowy [expr {$y + $margin}]

    # Leave a band of tracks over the row for top pins and for the upper tier's bottom pins
    set gapy [dict create]
    set y [expr {$rowy + [tcl::mathfunc::max 0.0 {*}$tierh] + $margin}]
    foreach link $links {
        set side [dict get $link side]
        set tier [dict get $link tier]
        if {($side eq "top" && $tier == 0) || ($side eq "bottom" && $tier == 1)} {
            set w [core_width [dict get $link net]]
            dict set gapy "[dict get $link inst] [dict get $link port]" [expr {$y + $w / 2.0}]
            set y [expr {$y + $w + $spacing}]
        }
    }
    set uppery [expr {$y + $margin}]

    # Leave a band over the upper tier for its top pins
    set upperh 0.0
    dict for {inst spec} $placed {
        if {[lindex $spec 3] == 1} {
            set upperh [expr {max($upperh, [lindex [dict get $sizes $inst] 1])}]
        }
    }
    set y [expr {$uppery + $upperh + $margin}]
    foreach link $links {
        if {[dict get $link side] eq "top" && [dict get $link tier] == 1} {
            set w [core_width [dict get $link net]]
            dict set gapy "[dict get $link inst] [dict get $link port]" [expr {$y + $w / 2.0}]
            set y [expr {$y + $w + $spacing}]
        }
    }

    # Place the instances
    lay::cell core
    dict for {inst spec} $placed {
        lassign $spec slot leaf orient tier
        lassign [dict get $sizes $inst] w h
        set ix [expr {[lindex $slotx $slot] + ([lindex $slotw $slot] - $w) / 2.0}]
        set iy [expr {$tier == 0 ? $rowy : $uppery}]
        lay::place $inst $leaf $ix $iy $orient
        puts "core: $inst ($leaf, $orient) at [lay::snap $ix] [lay::snap $iy]"
    }

    # Route each pin to the bus of its net
    set reach [dict create]
    foreach link $links {
        dict with link {}
        set w [core_width $net]
        lassign [lay::term $inst $port] px py
        set by [dict get $busy $net]
        if {$channel < 0} {
            lay::via metal3 metal4 $px $py
            lay::wire metal4 $px $py $px $by $w
            lay::via metal3 metal4 $px $by
            dict lappend reach $net $px
            continue
        }
        set rx [lay::snap [expr {[lindex $chanx $channel] + $offset}]]
        set sy $py
        if {$side in {top bottom}} {
            set sy [dict get $gapy "$inst $port"]
            lay::via metal3 metal4 $px $py
            lay::wire metal4 $px $py $px $sy $w
            lay::via metal3 metal4 $px $sy
        }
        lay::wire metal3 $px $sy $rx $sy $w
        lay::via metal3 metal4 $rx $sy
        lay::wire metal4 $rx $sy $rx $by $w
        lay::via metal3 metal4 $rx $by
        dict lappend reach $net $rx
    }

    # Draw the buses, label the core's ports at the left edge and name the inner nets between their first two risers
    set ports [core_ports cells/core.spice core]
    dict for {net xs} $reach {
        set by [dict get $busy $net]
        set w [core_width $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $ports} {
            set x1 0.0
            lay::pin $net metal3 0 [expr {$by - $w / 2.0}] 1.2 [expr {$by + $w / 2.0}]
        }
        lay::wire metal3 [expr {$x1 + $w / 2.0}] $by $x2 $by $w
        if {$net ni $ports} {
            set ends [lsort -real $xs]
            set tagx [lindex $ends 0]
            if {[llength $ends] > 1} {set tagx [expr {($tagx + [lindex $ends 1]) / 2.0}]}
            lay::tag $net metal3 $tagx $by
        }
    }
    foreach port $ports {
        if {![dict exists $reach $port]} {
            puts "core: port $port has no drawn pin and is not labelled"
        }
    }
}

# Draw the core and write its GDS with the resistor markers
draw_core
file mkdir build/layout
lay::write build/layout/core.gds
set python python3
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
if {[catch {exec $python $here/gds_fix.py build/layout/core.gds} out]} {
    puts stderr $out
    exit 1
}
puts $out
quit -noprompt
