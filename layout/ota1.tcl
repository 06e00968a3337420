# ============================================================================
# ota1.tcl -- layout of the first integrator's folded-cascode OTA
# ============================================================================

source layout/common.tcl
foreach old [glob -nocomplain ota1.mag ota1_*.mag] { file delete $old }

# ---------------------------------------------------------------- kit devices
# The generator takes the width of one finger, so w here is the schematic's w
# over nf. Gate contacts sit on one side only, which leaves the other side of
# every device free for source and drain stubs.
set devices {
    ota1_pin    sky130_fd_pr__pfet_01v8_lvt  6     0.5  3
    ota1_ptail  sky130_fd_pr__pfet_01v8      2     2    7
    ota1_ptq    sky130_fd_pr__pfet_01v8      2     2    4
    ota1_pref   sky130_fd_pr__pfet_01v8      2     2    2
    ota1_psrc   sky130_fd_pr__pfet_01v8      2     2    1
    ota1_pbsrc  sky130_fd_pr__pfet_01v8      2     2    4
    ota1_pcp    sky130_fd_pr__pfet_01v8      0.42  6    1
    ota1_pmir   sky130_fd_pr__pfet_01v8      2     2    1
    ota1_pcas   sky130_fd_pr__pfet_01v8      4     2    2
    ota1_nsink  sky130_fd_pr__nfet_01v8_lvt  0.42  1.5  1
    ota1_nbias  sky130_fd_pr__nfet_01v8_lvt  0.42  1.5  4
    ota1_ncn    sky130_fd_pr__nfet_01v8      0.42  8    1
    ota1_ncas   sky130_fd_pr__nfet_01v8      4     2    1
}

# With one gate contact the generator shifts the diffusion off the origin, so
# its centre is read back from the saved gate rectangles.
proc centre {cell} {
    set file [open $cell.mag]
    set section ""
    set ends {}
    foreach text [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $text -> section]} continue
        if {[string match *mos* $section] && [regexp {^rect \S+ (\S+) \S+ (\S+)} $text -> low high]} {
            lappend ends $low $high
        }
    }
    close $file
    return [expr {([tcl::mathfunc::min {*}$ends] + [tcl::mathfunc::max {*}$ends]) * 0.005 / 2}]
}

foreach {cell type w l nf} $devices {
    device $cell $type [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    set gap [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set shape($cell) [list $w $l $nf $gap [centre $cell]]
}

# Degeneration resistors, drawn without the generator's guard ring
device ota1_res sky130_fd_pr__res_high_po_0p35 [list l 10 guard 0]

load ota1 -quiet
set cuts {}

# ---------------------------------------------------------------- shapes
proc area {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend values [format %.3f $value]
    }
    rect $layer {*}$values
}

proc square {layer x y half} {
    area $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted last, because metal painted over a contact replaces it.
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc track {y x1 x2} {
    area metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc line {x y1 y2} {
    area metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via2 $x $y1
    via2 $x $y2
}

# Metal2 from a via1 at (x1, y1) to a via2 at (x2, y2).
proc jump {x1 y1 x2 y2} {
    area metal2 [expr {min($x1 - 0.16, $x2 - 0.2)}] [expr {min($y1 - 0.16, $y2 - 0.2)}] \
                [expr {max($x1 + 0.16, $x2 + 0.2)}] [expr {max($y1 + 0.16, $y2 + 0.2)}]
    via2 $x2 $y2
}

proc label_net {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# ---------------------------------------------------------------- devices in place
# y is the centre of the diffusion. A flipped device has its gate contacts
# below it.
proc put {cell instance x y {flip 0}} {
    set side [expr {$flip ? -1 : 1}]
    set origin [format %.3f [expr {$y - $side * [lindex $::shape($cell) 4]}]]
    getcell $cell [expr {$flip ? "v" : "0"}] child 0 0 parent ${x}um ${origin}um
    identify $instance
    set ::site($instance) [list $cell $x $y $side]
}

proc geometry {instance} {
    lassign $::site($instance) cell x y side
    lassign $::shape($cell) w l nf gap
    set pitch [expr {$l + 0.29}]
    set pad [expr {$y + $side * ($w / 2.0 + $gap)}]
    return [list $x $y $side $w $l $nf $pitch $pad]
}

proc stripe {instance index} {
    lassign [geometry $instance] x y side w l nf pitch
    return [expr {$x + ($index - $nf / 2.0) * $pitch}]
}

# Source or drain stripe down (or up) to a metal2 track.
proc tap {instance index y} {
    lassign [geometry $instance] xc yc
    set x [stripe $instance $index]
    area metal1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $y
    via1 $x $y
}

proc bar {instance} {
    lassign [geometry $instance] x y side w l nf pitch pad
    set half [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
    area metal1 [expr {$x - $half}] [expr {$pad - 0.115}] [expr {$x + $half}] [expr {$pad + 0.115}]
}

proc gate {instance x y} {
    lassign [geometry $instance] xc yc side w l nf pitch pad
    bar $instance
    area metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] $y
    via1 $x $y
}

# Diode connection of one stripe to the gate contacts.
proc tie {instance index} {
    lassign [geometry $instance] xc yc side w l nf pitch pad
    bar $instance
    set x [stripe $instance $index]
    set finger [expr {min($index, $nf - 1)}]
    set xg [expr {$xc + ($finger - ($nf - 1) / 2.0) * $pitch}]
    area metal1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] [expr {$pad + $side * 0.115}]
    area metal1 $x [expr {$pad - 0.115}] $xg [expr {$pad + 0.115}]
}

# Dummy with every stripe and the gate shorted at the gate side
proc dummy {instance} {
    lassign [geometry $instance] xc yc side w l nf pitch pad
    bar $instance
    area metal1 [expr {[stripe $instance 0] - 0.115}] [expr {$yc + $side * ($w / 2.0 - 0.1)}] \
                [expr {[stripe $instance $nf] + 0.115}] [expr {$pad + $side * 0.115}]
}

# Tap ring on its centre line, with metal1 and contacts on the left and
# right sides only, so that stubs can cross the top and bottom on metal1.
proc ring {kind x1 y1 x2 y2} {
    set h 0.085
    foreach layer [list ${kind}subdiff locali] {
        area $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        area $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        area $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        area $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    foreach y [list $y1 $y2] {
        area ${kind}subdiffcont [expr {$x1 + 0.4}] [expr {$y - $h}] [expr {$x2 - 0.4}] [expr {$y + $h}]
    }
    foreach x [list $x1 $x2] {
        area ${kind}subdiffcont [expr {$x - $h}] [expr {$y1 + 0.4}] [expr {$x + $h}] [expr {$y2 - 0.4}]
        area metal1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}]
        cut viali [expr {$x - $h}] [expr {$y1 + 0.4}] [expr {$x + $h}] [expr {$y2 - 0.4}]
    }
}

# ============================================================================
# Placement
# ============================================================================
# Rows from the bottom: bias pfets, mirror and cascode pfets, nfet cascodes
# and bias, two rows of folding sinks, two rows of the input pair.

# ---------------------------------------------------------------- wells
# The input pair has a well of its own, because the schematic ties its bodies
# to tail.
area nwell -24.2  0.3  24.2 13.9
area nwell -10.5 33.7  10.5 50.0

# ---------------------------------------------------------------- bias pfets
put ota1_pbsrc xmbsrc -17.81  2.4
put ota1_pref  xmref  -10.05  2.4
put ota1_ptail xmtail   1.145 2.4
put ota1_psrc  xmcsrc  11.2   2.4
put ota1_pcp   xmcp    16.38  2.4

# ---------------------------------------------------------------- mirror, cascode pfets and tail
# Half of the tail sits at the ends of this row, in two quarters. The mirror
# and the quarters are raised so that their gate bars clear the vdd vias.
put ota1_ptq   xmtail_left  -16.5  8.7
put ota1_pcas  xmpa         -7.95  8.2
put ota1_pmir  xmma         -2.65  8.7
put ota1_pmir  xmmb          2.65  8.7
put ota1_pcas  xmpb          7.95  8.2
put ota1_ptq   xmtail_right 16.5   8.7

# ---------------------------------------------------------------- nfet cascodes and bias
put ota1_ncn   xmcn   -9.0  19.4
put ota1_ncas  xmna   -1.8  19.4
put ota1_ncas  xmnb    1.8  19.4
put ota1_nbias xmbn    7.5   19.4
put ota1_nsink xmcsnk 12.6   19.4

# ---------------------------------------------------------------- folding sinks
# Each unit is one of the ten units of xmsa (A) or xmsb (B). The lower row is
# the upper one with A and B exchanged, so both sinks share the centre in x.
set sink_slots {0 1 2 3 4 5 6 7 8 9 10 11}
set sink_rows {
    s2 27.59 0 {D A B A B A B A B A B D}
    s1 29.61 1 {D B A B A B A B A B A D}
}
foreach {row y flip pattern} $sink_rows {
    foreach kind $pattern k $sink_slots {
        put ota1_nsink ${row}_$k [expr {($k - 5.5) * 2.4}] $y $flip
        set role(${row}_$k) $kind
    }
}

# ---------------------------------------------------------------- input pair
# ABBA over BAAB with a dummy at each end of both rows
set input_x {-8 -4.8 -1.6 1.6 4.8 8}
set input_rows {
    t2 37.5 0 {D B A A B D}
    t1 46.2 1 {D A B B A D}
}
foreach {row y flip pattern} $input_rows {
    foreach kind $pattern k {0 1 2 3 4 5} x $input_x {
        put ota1_pin ${row}_$k $x $y $flip
        set role(${row}_$k) $kind
    }
}

# ============================================================================
# Wiring
# ============================================================================

# ---------------------------------------------------------------- bias pfets
foreach {instance stripes} {xmbsrc {0 2 4} xmref {0 2} xmtail {0 2 4 6} xmcsrc 0 xmcp 0} {
    foreach index $stripes { tap $instance $index 1.9 }
}
foreach index {1 3 5 7} { tap xmtail $index 2.9 }
tie xmref 1
tie xmcp 1
tap xmbsrc 1 2.9
tap xmbsrc 3 2.9
tap xmcsrc 1 2.9
foreach {instance x} {xmbsrc -17.81 xmref -10.05 xmtail 1.145 xmcsrc 11.2 xmcp 16.2} {
    gate $instance $x 4.6
}
track 1.9  -24.06 24.6
track 2.9  -11.2   9.32
track 2.9  -20.26 -15.36
track 4.6  -19.2  11.36
track 4.6   16.04 17.2
jump 12.345 2.9 12.345 3.5

# ---------------------------------------------------------------- mirror and cascode pfets
foreach instance {xmpa xmpb} {
    tap $instance 0 6.8
    tap $instance 2 6.8
    tap $instance 1 7.6
}
tap xmma 0 6.8
tap xmma 1 9.4
tap xmmb 0 9.4
tap xmmb 1 6.8
foreach instance {xmtail_left xmtail_right} {
    foreach index {0 2 4} { tap $instance $index 9.4 }
    foreach index {1 3} { tap $instance $index 6.8 }
}
gate xmpa -7.95 12.3
gate xmpb  7.95 12.3
gate xmma -2.945 13.0
gate xmmb  2.945 13.0
gate xmtail_left  -16.5 11.0
gate xmtail_right  16.5 11.0
track 6.8  -10.4  -2.49
track 6.8    2.49 10.4
track 9.4  -24.06 24.6
track 12.3  -8.11 17.2
track 13.0  -8.15  2.81
track 11.0 -19.2  16.66
track 6.8  -18.95 -11.0
track 6.8   13.2  18.95
via2 -19.0 11.0
via2 -11.0  6.8
jump -7.95 7.6 -7.95 8.2
jump  7.95 7.6  7.95 8.2

# ---------------------------------------------------------------- nfet cascodes and bias
tap xmcn 0 15.9
tie xmcn 1
tap xmna 0 13.0
tap xmnb 1 15.2
tap xmna 1 18.6
tap xmnb 0 18.6
foreach index {0 2 4} { tap xmbn $index 17.3 }
tie xmbn 1
tie xmbn 3
tap xmcsnk 1 17.3
tap xmcsnk 0 12.3
gate xmcn   -9.0 23.2
gate xmna   -1.8 23.2
gate xmnb    1.8 23.2
gate xmbn    6.5 23.9
gate xmcsnk 12.6 23.9
track 15.2   2.785  8.15
track 15.9 -24.4   23.36
track 23.2  -9.16  12.545
track 23.9 -17.5   12.76
track 17.3   3.76  19.36
jump -0.655 18.6 -0.8 19.3
jump  0.655 18.6  0.8 19.3

# ---------------------------------------------------------------- folding sinks
# Sink gates meet on one metal1 plate between the rows, which reaches the nbn
# line through an arm between the left dummies. The source tracks run
# between folda and foldb to shield them from each other. Dummies are tied
# to the ring by metal1 at their row.
set sink_tracks {s2 25.7 25.1 26.3 24.5 27.59 s1 31.5 32.1 30.9 32.7 29.61}
foreach {row dega degb folda foldb y} $sink_tracks {
    foreach k $sink_slots {
        set instance ${row}_$k
        switch $role($instance) {
            D {
                dummy $instance
                set x [expr {$k == 0 ? -23.2 : 23.2}]
                area metal1 [stripe $instance [expr {$k == 0 ? 0 : 1}]] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
            }
            A { tap $instance 0 $folda ; tap $instance 1 $dega }
            B { tap $instance 0 $foldb ; tap $instance 1 $degb }
        }
    }
    track $folda -11.9 10.1
    track $foldb -11.9 10.1
    track $dega  -10.1 14.5
    track $degb  -10.1 15.3
}
area metal1 -11.6 27.96 11.6 29.24
area metal1 -17.6 28.4 -11.6 28.8
via1 -17.3 28.6
jump -17.3 28.6 -17.3 29.2

# ---------------------------------------------------------------- degeneration resistors
# One column beside the input pair: a dummy, xrsa, xrsb, xrb1, xrb2 and a
# dummy. The vss ends meet on a metal1 bus that runs down to the ring, and
# each dummy is shorted by a metal1 strip beside it.
set resistor_x {15.6 16.8 18.0 19.2 20.4 21.6}
foreach instance {rd1 xrsa xrsb xrb1 xrb2 rd2} x $resistor_x {
    getcell ota1_res 0 child 0 0 parent ${x}um 42.1um
    identify $instance
}
area metal1 15.0 34.385 23.315 34.615
area metal1 23.085 33.1 23.315 34.615
foreach x {15.6 16.8 18.0 20.4 21.6} {
    area metal1 [expr {$x - 0.125}] 34.5 [expr {$x + 0.125}] 35.2
}
foreach {x side} {15.6 -1 21.6 1} {
    set edge [expr {$x + $side * 0.6}]
    area metal1 [expr {$edge - 0.115}] 34.5 [expr {$edge + 0.115}] 48.6
    area metal1 $x 48.4 $edge 48.6
}
area metal1 19.2 48.3 20.4 48.7
via1 16.8 48.0
via1 18.0 48.7
jump 16.8 48.0 14.3 48.0
jump 18.0 48.7 15.1 48.7
via1 19.2 36.3
jump 19.2 36.3 19.2 35.6

# ---------------------------------------------------------------- input pair
# The two drain straps swap places between the rows to balance their coupling
# to the gates. Dummies are tied to tail, the potential of their well, since a
# dummy at vdd would forward-bias its diffusion into that well.
set input_tracks {t2 36.0 38.1 39.3 0.6 t1 47.7 44.4 45.6 -0.6}
set input_gates {A 42.2 B 41.5}
foreach {row tail folda foldb offset} $input_tracks {
    foreach k {0 1 2 3 4 5} x $input_x {
        set instance ${row}_$k
        tap $instance 1 $tail
        tap $instance 3 $tail
        switch $role($instance) {
            D { dummy $instance }
            A { tap $instance 0 $folda ; tap $instance 2 $folda }
            B { tap $instance 0 $foldb ; tap $instance 2 $foldb }
        }
        if {$role($instance) ne "D"} {
            gate $instance [expr {$x + $offset}] [dict get $input_gates $role($instance)]
        }
    }
    track $tail  -11.2 10.36
    track $folda  -6.2  6.2
    track $foldb  -6.2  6.2
}
track 36.0 10.36 13.6
track 42.2 -5.6 5.6
track 41.5 -5.6 5.6
foreach y {36.0 47.7} {
    via1 -10.2 $y
    via1  10.2 $y
}

# ---------------------------------------------------------------- tap rings
ring p -23.2 14.5 23.2 33.1
ring n -23.9  0.6 23.9 13.6
ring n -10.2 34.0 10.2 49.7
foreach y {15.9} {
    via1 -23.2 $y
    via1  23.2 $y
    via2 -24.2 $y
}
foreach y {1.9 9.4} {
    via1 -23.9 $y
    via1  23.9 $y
    via2  24.4 $y
}

# ---------------------------------------------------------------- metal3 routes
line -19.0   4.6  50.9
line -17.3   2.9  23.9
line -17.3  23.9  29.2
line -11.0   2.9  36.0
line -7.95   8.2  13.0
line  7.95   8.2  15.2
line  7.95  15.2  50.9
line 12.345  3.5  23.2
line 17.0    4.6  12.3
line 13.4    6.8  36.0
line -0.8   19.3  26.3
line -0.8   26.3  30.9
line -0.8   30.9  38.1
line -0.8   38.1  44.4
line  0.8   19.3  24.5
line  0.8   24.5  32.7
line  0.8   32.7  39.3
line 14.3   25.7  31.5
line 14.3   31.5  48.0
line 15.1   25.1  32.1
line 15.1   32.1  48.7
line 19.2   17.3  35.6
line  0.8   39.3  45.6
line -3.2   42.2  50.9
line  3.2   41.5  50.9
area metal3 -24.9 15.5 -22.9 51.2
area metal3  22.9  1.5  24.9 51.2

# ---------------------------------------------------------------- cuts
foreach item $cuts { area {*}$item }

# ---------------------------------------------------------------- ports
# Stubs end on the top edge, where the parent cell wires them.
set top 51.6
foreach {name x number} {inp -3.2 1 inn 3.2 2 out 7.95 3 ibias -19.0 4} {
    pin $name metal2 [expr {$x - 0.25}] 50.6 [expr {$x + 0.25}] $top $number
}
pin vdd metal2  22.9 50.6  24.9 $top 5
pin vss metal2 -24.9 50.6 -22.9 $top 6
area via2  23.1 50.7  24.7 51.0
area via2 -24.7 50.7 -23.1 51.0

# ---------------------------------------------------------------- internal nets
foreach {name x y} {
    tail  -10.8 36.0
    folda  -6.0 38.1
    foldb  -3.2 39.3
    mir     0.0 13.0
    srca   -4.0  6.8
    srcb    4.0  6.8
    nbn   -10.0 23.9
    ncn    -5.0 23.2
    ncp    14.0 12.3
    dega   -5.0 25.7
    degb   -5.0 25.1
    degn   10.0 17.3
} {
    label_net $name metal2 $x $y
}
label_net degm metal1 19.8 48.5

finish ota1
quit -noprompt
