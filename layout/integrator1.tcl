# ============================================================================
# integrator1.tcl -- first integrator, leaves placed and wired
# ============================================================================
# Runs after the three leaf scripts. The sampler and the feedback network
# sit side by side with their port stubs on their bottom edges, ota1 sits
# below with its stubs on its top edge, and every net between them runs on
# one metal3 track of the channel in between.

source layout/common.tcl

# ---------------------------------------------------------------- leaf ports
# Port rectangles of a leaf, in um from the lower left of its bounding box,
# read from its .mag file.
proc leaf {cell} {
    set handle [open $cell.mag]
    set lines [split [read $handle] "\n"]
    close $handle
    set scale 0.01
    set ports {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        switch -- [lindex $line 0] {
            magscale { set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}] }
            string {
                if {[lindex $line 1] eq "FIXED_BBOX"} { set bbox [lrange $line 2 5] }
            }
            rlabel {
                set next [lindex $lines [expr {$index + 1}]]
                set name [lindex $line 7]
                if {[lindex $next 0] eq "port" && ![dict exists $ports $name]} {
                    dict set ports $name [lrange $line 2 5]
                }
            }
        }
    }
    lassign $bbox left bottom right top
    set result [dict create width [expr {($right - $left) * $scale}] \
                            height [expr {($top - $bottom) * $scale}]]
    dict for {name box} $ports {
        lassign $box x1 y1 x2 y2
        dict set result port $name [list [expr {($x1 - $left) * $scale}] [expr {($y1 - $bottom) * $scale}] \
                                         [expr {($x2 - $left) * $scale}] [expr {($y2 - $bottom) * $scale}]]
    }
    return $result
}

set sampler  [leaf p2d_sampler]
set feedback [leaf integrator1_feedback]
set ota      [leaf ota1]

# ---------------------------------------------------------------- nets of the channel
# ota1's ports join the first integrator's nets under other names
set ota_net {inp vcm inn vg out out1 ibias ibias1 vdd vdd vss vss}

# Tracks from the top of the channel down. ota1's nets come last, next to
# ota1, so its stubs stay short. ibias1 runs between the supplies, because
# beside out1 it took 12 fF of every reversal step into the bias line. out2
# has vcm between it and vg.
set tracks {p1 p1b p2 p2b p1d p1db p2d p2db ar1 ar1b ar0 ar0b br1 br1b br0 br0b
            rst vin vrefp vrefn out2 vcm vg out1 vss ibias1 vdd}
set external {vin vcm vrefp vrefn out1 out2 p1 p1b p1d p1db p2 p2b p2d p2db
              ar1 ar1b ar0 ar0b br1 br1b br0 br0b rst ibias1 vdd vss}
set pitch    1.2
set wide     2.0
set margin   1.5

set y -$margin
foreach net $tracks {
    set width [expr {$net in {vdd vss} ? $wide : 0.5}]
    set top($net) $y
    set y [expr {$y - $width}]
    set bottom($net) $y
    set y [expr {$y - ($pitch - 0.5)}]
}
set channel_bottom [expr {$y - $margin}]

# ---------------------------------------------------------------- placement
set gap 6.0
set sampler_x  0.0
set feedback_x [expr {[dict get $sampler width] + $gap}]
# ota1 sits under the part of the feedback network that has no stubs
set ota_x      [expr {$feedback_x + 20.0}]
set ota_y      [expr {$channel_bottom - [dict get $ota height]}]

file delete -force integrator1.mag
load integrator1 -quiet
place p2d_sampler          xsampler  $sampler_x  0
place integrator1_feedback xfeedback $feedback_x 0
place ota1                 xota      $ota_x      $ota_y

# ---------------------------------------------------------------- stubs down and up to the tracks
set stubs {}
proc stub {net x1 x2 y_from y_to} {
    global top bottom stubs
    foreach {other ox1 ox2 oy1 oy2} $stubs {
        set low  [expr {min($y_from, $y_to)}]
        set high [expr {max($y_from, $y_to)}]
        if {$other ne $net && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3 && $low < $oy2 && $oy1 < $high} {
            error "stub of $net at $x1 runs into the stub of $other"
        }
    }
    lappend stubs $net $x1 $x2 [expr {min($y_from, $y_to)}] [expr {max($y_from, $y_to)}]
    rect metal2 $x1 [expr {min($y_from, $y_to)}] $x2 [expr {max($y_from, $y_to)}]
    set middle [expr {($top($net) + $bottom($net)) / 2.0}]
    for {set x [expr {$x1 + 0.1}]} {$x + 0.3 <= $x2 - 0.1 + 1e-6} {set x [expr {$x + 0.5}]} {
        for {set y [expr {$bottom($net) + 0.1}]} {$y + 0.3 <= $top($net) - 0.1 + 1e-6} {set y [expr {$y + 0.5}]} {
            rect via2 $x $y [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

set reach(left) 0.0
set reach(right) 0.0
foreach {cell x y side names} [list $sampler $sampler_x 0 bottom {} \
                                    $feedback $feedback_x 0 bottom {} \
                                    $ota $ota_x $ota_y top $ota_net] {
    dict for {port box} [dict get $cell port] {
        set net [expr {[dict exists $names $port] ? [dict get $names $port] : $port}]
        if {![info exists top($net)]} { continue }
        lassign $box x1 y1 x2 y2
        set x1 [expr {$x + $x1}]
        set x2 [expr {$x + $x2}]
        if {$side eq "bottom"} {
            stub $net $x1 $x2 [expr {$y + $y1 + 0.5}] $bottom($net)
        } else {
            stub $net $x1 $x2 [expr {$y + $y2 - 0.5}] $top($net)
        }
        lappend span($net) $x1 $x2
    }
}

# ---------------------------------------------------------------- tracks and pins
# External nets run to the left edge, where they are labelled.
set left_edge -4.0
foreach net $tracks {
    set xs $span($net)
    set from [tcl::mathfunc::min {*}$xs]
    set to   [tcl::mathfunc::max {*}$xs]
    if {$net in $external} {
        set from $left_edge
        set number [expr {[lsearch $external $net] + 1}]
        pin $net metal3 $left_edge $bottom($net) [expr {$left_edge + 1.0}] $top($net) $number
    }
    rect metal3 $from $bottom($net) $to $top($net)
}

# No FIXED_BBOX here: with the leaves loaded, Magic's internal grid is finer
# than the one the property would be read back in.
save integrator1
gds write integrator1.gds
quit -noprompt
