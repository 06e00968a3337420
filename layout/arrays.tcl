# ============================================================================
# arrays.tcl -- procedures of the capacitor-array leaves
# ============================================================================
# Sourced by p2d_sampler.tcl and integrator1_feedback.tcl before common.tcl,
# which moves into build/layout.
# switch_pair draws the cells ${prefix}_nsw and ${prefix}_psw.

# ---------------------------------------------------------------- helpers
# Instance with its own origin (not its bounding box) at (x, y).
proc put {cell instance x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $instance
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.4;  square m3 $x $y 0.4;  square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.5;  square m4 $x $y 0.44; square via3 $x $y 0.32 }

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Transmission gate: nfet below, pfet turned over above it, both gates
# brought down in metal2 and the plate side taken up in metal3.
proc switch_pair {name x y plate outer ngate pgate} {
    global pins rising prefix
    put ${prefix}_nsw n_$name $x $y
    put ${prefix}_psw p_$name $x [expr {$y + 3.4}] 180
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 1.55}] [expr {$y + 0.02}] [expr {$x + $side * 0.2}]  [expr {$y + 0.32}]
        rect m1 [expr {$x + $side * 1.55}] [expr {$y + 3.4}]  [expr {$x + $side * 0.25}] [expr {$y + 3.7}]
        vline m1 [expr {$x + $side * 1.4}] [expr {$y + 0.02}] [expr {$y + 3.7}] 0.3
    }
    rect m1 [expr {$x - 0.155}] [expr {$y + 2.645}] [expr {$x + 0.81}] [expr {$y + 2.875}]
    via1 [expr {$x - 1.4}] [expr {$y + 0.17}]
    via1 $x [expr {$y - 0.44}]
    via1 [expr {$x + 0.65}] [expr {$y + 2.76}]
    via1 [expr {$x + 1.4}] [expr {$y + 3.55}]
    via2 [expr {$x + 1.4}] [expr {$y + 3.55}]
    lappend pins   [list $outer [expr {$x - 1.4}]  [expr {$y + 0.33}]]
    lappend pins   [list $ngate $x                 [expr {$y - 0.28}]]
    lappend pins   [list $pgate [expr {$x + 0.65}] [expr {$y + 2.92}]]
    lappend rising [list $plate [expr {$x + 1.4}]  [expr {$y + 3.55}]]
}

# ---------------------------------------------------------------- array units
proc unit_x {column} { global unit_x0 pitch_x; expr {$unit_x0 + $column * $pitch_x} }
proc unit_y {row}    { global unit_y0 pitch_y; expr {$unit_y0 + $row * $pitch_y} }

# Both plates of a dummy unit on vss: metal3 joins the outer dummies and
# takes the lowest row down to the vss rail.
proc dummy_unit {column row last_column last_row} {
    global vss_rail_y
    set x [unit_x $column]
    set y [unit_y $row]
    rect m4 [expr {$x + 6.7}] [expr {$y - 7.0}] [expr {$x + 8.4}] [expr {$y + 7.0}]
    if {$row == $last_row && $column < $last_column} {
        rect m3 [expr {$x + 8.5}] [expr {$y - 3.0}] [expr {[unit_x [expr {$column + 1}]] - 8.5}] [expr {$y + 3.0}]
    }
    if {($column == 0 || $column == $last_column) && $row < $last_row} {
        rect m3 [expr {$x - 3.0}] [expr {$y + 7.8}] [expr {$x + 3.0}] [expr {[unit_y [expr {$row + 1}]] - 7.8}]
    }
    if {$row == 0} {
        rect m3 [expr {$x - 7.0}] [expr {$vss_rail_y - 0.7}] [expr {$x + 7.0}] [expr {$y - 7.9}]
        for {set i -6} {$i <= 6} {incr i} { via2 [expr {$x + $i}] $vss_rail_y }
    }
}

# ---------------------------------------------------------------- port channel
# One metal3 track per net runs below the switches. Every switch pin drops
# to its track in metal2 and every port stub rises to it, on the bottom edge.
# Stubs are at least 2.5 um apart and clear of every switch pin. A stub sits
# under the mean of its net's pins in anchors where the caller sets that
# list, so that switches added later leave the other stubs in place.
proc port_channel {ports tracks} {
    global pins y width vss_rail_y wanted number anchors
    set k 0
    foreach net $tracks {
        set track_y($net) [expr {$y - 2.5 - $k}]
        incr k
    }

    foreach net $tracks {
        set xs {}
        if {[info exists anchors]} {
            foreach pin $anchors { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
        }
        if {[llength $xs] == 0} {
            foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
        }
        set wanted($net) [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    }

    set order [lsort -command {apply {{a b} {
        global wanted
        expr {$wanted($a) < $wanted($b) ? -1 : ($wanted($a) > $wanted($b))}
    }}} $tracks]
    set x 5.0
    foreach net $order {
        set x [expr {max($x + 2.5, $wanted($net))}]
        for {set step 0} {$step < 100} {incr step} {
            set clear 1
            foreach pin $pins { if {abs([lindex $pin 1] - $x) < 0.8} { set clear 0 } }
            if {$clear} break
            set x [expr {$x + 0.1}]
        }
        set stub_x($net) $x
    }
    set stub_x(vss) 2.0
    set stub_x(vdd) [expr {$width - 2.0}]

    foreach net $tracks {
        set xs [list $stub_x($net)]
        foreach pin $pins {
            lassign $pin pin_net pin_x pin_y
            if {$pin_net ne $net} continue
            lappend xs $pin_x
            vline m2 $pin_x [expr {$track_y($net) - 0.2}] $pin_y 0.3
            via2 $pin_x $track_y($net)
        }
        hline m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track_y($net) 0.4
        vline m2 $stub_x($net) 0 [expr {$track_y($net) + 0.2}] 0.5
        via2 $stub_x($net) $track_y($net)
    }

    # supplies
    vline m2 $stub_x(vss) 0 [expr {$vss_rail_y + 0.6}] 2.0
    rect via1 [expr {$stub_x(vss) - 0.8}] [expr {$y - 1.16}] [expr {$stub_x(vss) + 0.8}] [expr {$y - 0.9}]
    vline m2 $stub_x(vdd) 0 [expr {$y + 5.0}] 2.0
    rect via1 [expr {$stub_x(vdd) - 0.8}] [expr {$y + 4.59}] [expr {$stub_x(vdd) + 0.8}] [expr {$y + 4.85}]

    # ports
    set number 1
    foreach net $ports {
        set half [expr {$net eq "vdd" || $net eq "vss" ? 1.0 : 0.25}]
        pin $net m2 [expr {$stub_x($net) - $half}] 0 [expr {$stub_x($net) + $half}] 1.0 $number
        incr number
    }
}
