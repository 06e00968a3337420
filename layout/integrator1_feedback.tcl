# ============================================================================
# integrator1_feedback.tcl -- Ci1 and Cc array, Cg, reversal and reset switches
# ============================================================================

source layout/arrays.tcl
source layout/common.tcl
set prefix feedback

# ---------------------------------------------------------------- devices
# Old copies are removed first, because the generator paints over a cell
# that load finds on disk and a changed size would leave stale geometry.
file delete -force {*}[glob -nocomplain integrator1_feedback.mag feedback_*.mag]

# Cc and Cg sides must follow xcc1, xcc2 and xcg in the schematic.
set cc_side 7.0
set cg_side 1.47

device feedback_ci   sky130_fd_pr__cap_mim_m3_1  {w 15.66 l 15.66}
device feedback_cc   sky130_fd_pr__cap_mim_m3_1  [list w $cc_side l $cc_side]
device feedback_cg   sky130_fd_pr__cap_mim_m3_1  [list w $cg_side l $cg_side]
device feedback_nsw  sky130_fd_pr__nfet_01v8_lvt {w 0.5 l 0.15 topc 0 viagb 100}
device feedback_nmin sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 topc 0 viagb 100}
device feedback_pmin sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 botc 0 viagb 100}
device feedback_psw  sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 botc 0 viagb 100}
device feedback_nrst sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 topc 0 viagb 100}
device feedback_prst sky130_fd_pr__pfet_01v8_lvt {w 8 l 0.35 botc 0 viagb 100}
device feedback_ninv sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 topc 0 viagb 100}
device feedback_pinv sky130_fd_pr__pfet_01v8     {w 0.84 l 0.15 botc 0 viagb 100}

load integrator1_feedback -quiet

# ---------------------------------------------------------------- floorplan
set pitch_x   24.52
set pitch_y   18.06
set unit_x0   8.76
set gate_y    15.0
set unit_y0   [expr {$gate_y + 35.5}]
set width     [expr {2 * $unit_x0 + 7 * $pitch_x}]

set bus_y(plate1)  [expr {$gate_y + 23.5}]
set bus_y(plate2)  [expr {$gate_y + 21.5}]
set bus_y(cc1_top) [expr {$gate_y + 19.5}]
set bus_y(cc2_top) [expr {$gate_y + 19.5}]
set bus_y(cc1_bot) [expr {$gate_y + 17.5}]
set bus_y(cc2_bot) [expr {$gate_y + 17.5}]
set bus_y(cg_bot)  [expr {$gate_y + 6.5}]
set bus_y(cg_top)  [expr {$gate_y + 10.5}]
set vss_rail_y     [expr {$gate_y + 26.0}]

proc channel_x {k}   { expr {[unit_x $k] + 8.76} }

# ---------------------------------------------------------------- capacitor array
# P has its top plate on plate1, Q on plate2 (lowest row first). Each row
# is mirrored about the centre and the rows are weighted so that both
# orientations share one centroid. The Cc pair takes the two corners of
# the lowest row.
set pattern {
    {. Q P P Q .}
    {P Q P P Q P}
    {Q P Q Q P Q}
    {Q P Q Q P Q}
    {P Q P P Q P}
}
array set top_net    {P plate1 Q plate2}
array set bottom_net {P plate2 Q plate1}

for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set kind($column,$row) D
    }
}
for {set row 1} {$row <= 5} {incr row} {
    for {set column 1} {$column <= 6} {incr column} {
        set kind($column,$row) [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
    }
}
set kind(1,1) cc1
set kind(6,1) cc2

foreach key [array names kind] {
    lassign [split $key ,] column row
    set cell [expr {[string match cc* $kind($key)] ? "feedback_cc" : "feedback_ci"}]
    put $cell c${column}_${row} [unit_x $column] [unit_y $row]
}

# Every channel holds a metal3 and a metal4 line for the two plates, with
# the layers swapped from one channel to the next so that plate1 and plate2
# see the same wiring. A top plate bound for the metal3 line drops through
# a via3 beside its unit. A bottom plate bound for the metal4 line leaves
# from the kit's metal4 strip.
proc line_net {k layer} {
    if {($k % 2 == 0) == ($layer eq "m3")} { return plate2 }
    return plate1
}

foreach key [array names kind] {
    lassign [split $key ,] column row
    if {$kind($key) ni {P Q}} continue
    set x [unit_x $column]
    set y [unit_y $row]

    set net $bottom_net($kind($key))
    set edge [channel_x $column]
    set stub_y [expr {$y + 4.0}]
    if {[line_net $column m3] eq $net} {
        hline m3 [expr {$x + 8.56}] [expr {$edge + 2.45}] $stub_y 0.6
        lappend lines [list m3 [expr {$edge + 2.2}] [expr {$stub_y + 0.3}] $net]
    } else {
        hline m4 [expr {$x + 8.3}] [expr {$edge + 3.75}] $stub_y 0.6
        lappend lines [list m4 [expr {$edge + 3.5}] [expr {$stub_y + 0.3}] $net]
    }

    set net $top_net($kind($key))
    set edge [channel_x [expr {$column - 1}]]
    set stub_y [expr {$y - 4.0}]
    if {[line_net [expr {$column - 1}] m4] eq $net} {
        hline m4 [expr {$edge + 3.25}] [expr {$x - 8.2}] $stub_y 0.6
        lappend lines [list m4 [expr {$edge + 3.5}] [expr {$stub_y + 0.3}] $net]
    } else {
        hline m4 [expr {$edge + 4.55}] [expr {$x - 8.2}] $stub_y 0.6
        via3 [expr {$edge + 4.8}] $stub_y
        hline m3 [expr {$edge + 1.95}] [expr {$edge + 4.8}] $stub_y 0.6
        lappend lines [list m3 [expr {$edge + 2.2}] [expr {$stub_y + 0.3}] $net]
    }
}

# compensation pair
foreach {name column} {cc1 1 cc2 6} {
    set x [unit_x $column]
    set y [unit_y 1]
    set edge [channel_x $column]
    hline m3 [expr {$x + $cc_side / 2 + 0.7}] [expr {$edge + 1.15}] [expr {$y + 1.5}] 0.6
    lappend lines [list m3 [expr {$edge + 0.9}] [expr {$y + 1.8}] ${name}_bot]
    set edge [channel_x [expr {$column - 1}]]
    hline m4 [expr {$edge + 5.75}] [expr {$x - $cc_side / 2 - 0.3}] [expr {$y - 1.5}] 0.6
    lappend lines [list m4 [expr {$edge + 6.0}] [expr {$y - 1.2}] ${name}_top]
}

# one line per layer and x, as tall as its highest stub
foreach line $lines {
    lassign $line layer x top net
    set id "$layer,$x"
    if {![info exists line_top($id)] || $top > $line_top($id)} {
        set line_top($id) $top
        set line_owner($id) $net
    }
}
foreach id [array names line_top] {
    lassign [split $id ,] layer x
    set net $line_owner($id)
    vline $layer $x [expr {$bus_y($net) - 0.3}] $line_top($id) 0.5
    if {$layer eq "m4"} { via3 $x $bus_y($net) }
    via2 $x $bus_y($net)
    lappend bus_x($net) $x
}

# ---------------------------------------------------------------- dummies
# Both plates of every dummy on vss
for {set row 0} {$row < 7} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        if {$kind($column,$row) ne "D"} continue
        dummy_unit $column $row 7 6
    }
}
hline m2 1.0 [expr {$width - 1.0}] $vss_rail_y 1.2

# ---------------------------------------------------------------- switches

# rst inverter
proc inverter {x y} {
    global pins
    put feedback_ninv n_inv $x $y
    put feedback_pinv p_inv $x [expr {$y + 3.4}] 180
    rect m1 [expr {$x - 1.55}] [expr {$y + 0.02}] [expr {$x - 0.2}] [expr {$y + 0.32}]
    vline m1 [expr {$x - 1.4}] [expr {$y - 0.9}] [expr {$y + 0.32}] 0.3
    rect m1 [expr {$x - 1.55}] [expr {$y + 3.4}] [expr {$x - 0.2}] [expr {$y + 3.7}]
    vline m1 [expr {$x - 1.4}] [expr {$y + 3.4}] [expr {$y + 4.6}] 0.3
    rect m1 [expr {$x + 1.55}] [expr {$y + 0.02}] [expr {$x + 0.2}] [expr {$y + 0.32}]
    rect m1 [expr {$x + 1.55}] [expr {$y + 3.4}] [expr {$x + 0.2}] [expr {$y + 3.7}]
    vline m1 [expr {$x + 1.4}] [expr {$y + 0.02}] [expr {$y + 3.7}] 0.3
    rect m1 [expr {$x - 0.145}] [expr {$y + 2.725}] [expr {$x + 0.81}] [expr {$y + 2.955}]
    via1 $x [expr {$y - 0.37}]
    via1 [expr {$x + 0.65}] [expr {$y + 2.84}]
    via1 [expr {$x + 1.4}] [expr {$y + 0.17}]
    lappend pins [list rst $x                 [expr {$y - 0.21}]]
    lappend pins [list rst [expr {$x + 0.65}] [expr {$y + 3.0}]]
}

# Reset switch across Ci1. The pfet is taller than a transmission gate, so its
# drains go up in metal2 past the vdd rail, and rstb comes in under the
# nfet from the inverter on the left.
proc reset_switch {x y inverter_x} {
    global pins rising
    put feedback_nrst n_rst $x [expr {$y + 2.0}]
    put feedback_prst p_rst $x [expr {$y + 10.65}] 180
    rect m1 [expr {$x - 0.765}] [expr {$y - 1.0}] [expr {$x + 0.765}] [expr {$y - 0.515}]
    via1 $x [expr {$y - 0.18}]
    lappend pins [list rst $x [expr {$y - 0.02}]]

    foreach side {-1 1} plate {plate1 plate2} {
        set edge [expr {$x + $side * 1.4}]
        rect m1 [expr {$x + $side * 1.55}] [expr {$y + 1.0}] [expr {$x + $side * 0.2}]  [expr {$y + 1.3}]
        rect m1 [expr {$x + $side * 1.55}] [expr {$y + 9.7}] [expr {$x + $side * 0.25}] [expr {$y + 10.0}]
        via1 $edge [expr {$y + 1.15}]
        via1 $edge [expr {$y + 9.85}]
        vline m2 $edge [expr {$y + 1.15}] [expr {$y + 9.85}] 0.3
        via2 $edge [expr {$y + 9.85}]
        lappend rising [list $plate $edge [expr {$y + 9.85}]]
    }

    rect m1 [expr {$x - 0.81}] [expr {$y + 6.395}] [expr {$x + 0.155}] [expr {$y + 6.625}]
    via1 [expr {$x - 0.65}] [expr {$y + 6.51}]
    vline m2 [expr {$x - 0.65}] [expr {$y - 0.9}] [expr {$y + 6.51}] 0.3
    hline m2 [expr {$inverter_x + 1.4}] [expr {$x - 0.65}] [expr {$y - 0.9}] 0.3
    vline m2 [expr {$inverter_x + 1.4}] [expr {$y - 0.9}] [expr {$y + 0.17}] 0.3

    rect m1 [expr {$x + 0.6}] [expr {$y + 15.19}] [expr {$x + 2.7}] [expr {$y + 15.45}]
    rect m1 [expr {$x + 2.3}] [expr {$y + 4.44}] [expr {$x + 2.7}] [expr {$y + 15.45}]
}

# Transmission gate of minimum devices, drawn like switch_pair. The nfet sits
# 0.04 um lower and the pfet 0.29 um higher, so that their taps meet the
# same rails. side is 1 for the plate on the right, -1 for the plate on the
# left, away from the pfet's gate. Without an outer net it is a dummy: both
# sides join in metal2 and rise as the plate.
proc small_pair {name x y side plate outer ngate pgate} {
    global pins rising
    put feedback_nmin n_$name $x [expr {$y - 0.04}]
    put feedback_pmin p_$name $x [expr {$y + 3.69}] 180
    foreach edge {-1 1} {
        rect m1 [expr {$x + $edge * 1.55}] [expr {$y + 0.02}] [expr {$x + $edge * 0.2}]  [expr {$y + 0.32}]
        rect m1 [expr {$x + $edge * 1.55}] [expr {$y + 3.7}]  [expr {$x + $edge * 0.25}] [expr {$y + 4.0}]
        vline m1 [expr {$x + $edge * 1.4}] [expr {$y + 0.02}] [expr {$y + 4.0}] 0.3
    }
    rect m1 [expr {$x - 0.155}] [expr {$y + 3.225}] [expr {$x + 0.81}] [expr {$y + 3.455}]
    via1 $x [expr {$y - 0.44}]
    via1 [expr {$x + 0.65}] [expr {$y + 3.34}]
    set plate_x [expr {$x + $side * 1.4}]
    set outer_x [expr {$x - $side * 1.4}]
    via1 $plate_x [expr {$y + 3.85}]
    via2 $plate_x [expr {$y + 3.85}]
    if {$outer eq ""} {
        via1 $outer_x [expr {$y + 3.85}]
        hline m2 $outer_x $plate_x [expr {$y + 3.85}] 0.3
    } else {
        via1 $outer_x [expr {$y + 0.17}]
        lappend pins [list $outer $outer_x [expr {$y + 0.33}]]
    }
    lappend pins   [list $ngate $x                 [expr {$y - 0.28}]]
    lappend pins   [list $pgate [expr {$x + 0.65}] [expr {$y + 3.5}]]
    lappend rising [list $plate $plate_x           [expr {$y + 3.85}]]
}

# Switches sit under columns 2 to 5, mirrored about the centre, so that their
# metal3 risers stay clear of the channel lines coming down.
# name, x, plate side, outer side, nfet gate, pfet gate
set switches [list \
    [list c1o [expr {[unit_x 2] - 6}]  cc1_bot  out1  p1  p1b] \
    [list c1m [expr {[unit_x 2] - 2}]  cc1_top  vcm   p1  p1b] \
    [list c1n [expr {[unit_x 2] + 2}]  cc1_bot  vcm   p2  p2b] \
    [list c1g [expr {[unit_x 2] + 6}]  cc1_top  vg    p2  p2b] \
    [list r1g [expr {[unit_x 3] - 6}]  plate1   vg    p1  p1b] \
    [list r1o [expr {[unit_x 3] - 2}]  plate1   out1  p2  p2b] \
    [list r2o [expr {[unit_x 4]}]      plate2   out1  p1  p1b] \
    [list r2g [expr {[unit_x 4] + 4}]  plate2   vg    p2  p2b] \
    [list c2g [expr {[unit_x 5] - 6}]  cc2_top  vg    p1  p1b] \
    [list c2n [expr {[unit_x 5] - 2}]  cc2_bot  vcm   p1  p1b] \
    [list c2m [expr {[unit_x 5] + 2}]  cc2_top  vcm   p2  p2b] \
    [list c2o [expr {[unit_x 5] + 6}]  cc2_bot  out1  p2  p2b] \
]
# Cg's switches sit right of the others, the vg switch first, so that
# cg_bot and the out2 track stay clear of vg. The vcm switch of cg_top has
# its plate on the left, because on the right it had 0.24 fF to p2b, which
# moved the charge that cg_top keeps by about 0.4 fC.
# name, x, side, plate, outer (none for the dummy), nfet gate, pfet gate
set cg_x0 [expr {[unit_x 5] + 10}]
set cg_switches [list \
    [list gg [expr {$cg_x0}]      1   cg_top  cg_vg p1   p1b ] \
    [list gd [expr {$cg_x0 + 4}]  1   cg_top  {}    p1b  p1  ] \
    [list gn [expr {$cg_x0 + 8}]  -1  cg_top  vcm   p2   p2b ] \
    [list gm [expr {$cg_x0 + 12}] 1   cg_bot  vcm   p1   p1b ] \
    [list go [expr {$cg_x0 + 16}] 1   cg_bot  out2  p2d  p2db] \
]
set inverter_x [expr {[unit_x 3] + 2}]
set reset_x    [expr {[unit_x 4] - 5}]

set y $gate_y
set pins {}
set rising {}
foreach switch $switches {
    lassign $switch name x
    switch_pair $name $x $y {*}[lrange $switch 2 end]
}
inverter $inverter_x $y
reset_switch $reset_x $y $inverter_x

# Cg's switches leave the other stubs where they were. Placed from every
# pin, the vg stub moved beside the rst and p1 pins.
set anchors $pins
foreach switch $cg_switches {
    lassign $switch name x
    small_pair $name $x $y {*}[lrange $switch 2 end]
}

# Cg's vg switch joins vg at the pin of c2g in metal1 under the vss rail. On
# the vg track it ran 12 um beside out1 and added 1 fF between them.
foreach pin $pins {
    lassign $pin net x
    if {$net eq "vg" && (![info exists join_x] || $x > $join_x)} { set join_x $x }
}
set kept {}
foreach pin $pins {
    lassign $pin net x pin_y
    if {$net ne "cg_vg"} { lappend kept $pin; continue }
    vline m2 $x [expr {$y - 1.96}] $pin_y 0.3
    via1 $x [expr {$y - 1.8}]
    hline m1 $join_x $x [expr {$y - 1.8}] 0.3
    via1 $join_x [expr {$y - 1.8}]
}
set pins $kept

set first [lindex $switches 0 1]
set last  [lindex $cg_switches end 1]
rect m1 1.0 [expr {$y - 1.3}] [expr {$last + 1.6}] [expr {$y - 0.765}]
rect m1 [expr {$first - 1.6}] [expr {$y + 4.44}] [expr {$width - 1.0}] [expr {$y + 5.0}]

foreach riser $rising {
    lassign $riser net x bottom
    vline m3 $x $bottom [expr {$bus_y($net) + 0.2}] 0.4
    via2 $x $bus_y($net)
    lappend bus_x($net) $x
}

# ---------------------------------------------------------------- Cg
# Cg sits above its switches, 7 um below the nearest bus. cg_bot rises to its
# bottom plate in metal3. cg_top reaches its top plate in metal4 from the
# left, where its riser keeps the 1.34 um that unrelated metal3 needs.
set cg_x [expr {$cg_x0 + 22.0}]
set cg_y [expr {$gate_y + 13.5}]
put feedback_cg c_g $cg_x $cg_y
set x [expr {$cg_x + 1.4}]
vline m3 $x [expr {$bus_y(cg_bot) - 0.2}] $cg_y 0.5
via2 $x $bus_y(cg_bot)
lappend bus_x(cg_bot) $x
set x [expr {$cg_x - 3.3}]
vline m3 $x [expr {$bus_y(cg_top) - 0.2}] $cg_y 0.5
via2 $x $bus_y(cg_top)
via3 $x $cg_y
hline m4 [expr {$x - 0.22}] [expr {$cg_x - 0.7}] $cg_y 0.6
lappend bus_x(cg_top) $x

# ---------------------------------------------------------------- buses
foreach net [array names bus_x] {
    set xs $bus_x($net)
    hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $bus_y($net) 0.6
}

# ---------------------------------------------------------------- port channel
set ports  {vg out1 vcm out2 p1 p1b p2 p2b p2d p2db rst vdd vss}
set tracks {vg out1 vcm p1 p1b p2 p2b rst p2d p2db out2}
port_channel $ports $tracks

# Ci1's plates, labelled on their buses for the noise bench
foreach net {plate1 plate2} {
    set x [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 0.3}]
    pin $net m2 $x [expr {$bus_y($net) - 0.3}] [expr {$x + 1.0}] [expr {$bus_y($net) + 0.3}] $number
    incr number
}

finish integrator1_feedback
quit -noprompt
