# ============================================================================
# p2d_sampler.tcl -- CsA/CsB array and transmission gates
# ============================================================================

source layout/arrays.tcl
source layout/common.tcl
set prefix sampler

# ---------------------------------------------------------------- devices
# Old copies are removed first, because the generator paints over a cell
# that load finds on disk and a changed size would leave stale geometry.
file delete -force {*}[glob -nocomplain p2d_sampler.mag sampler_*.mag]

device sampler_cap sky130_fd_pr__cap_mim_m3_1  {w 15.66 l 15.66}
device sampler_nsw sky130_fd_pr__nfet_01v8_lvt {w 0.5 l 0.15 topc 0 viagb 100}
device sampler_psw sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 botc 0 viagb 100}

load p2d_sampler -quiet

# ---------------------------------------------------------------- floorplan
set pitch_x   25.52
set pitch_y   18.06
set unit_x0   8.76
set unit_y0   51.0
set gate_y    25.0
set width     [expr {2 * $unit_x0 + 5 * $pitch_x}]

set bus_y(b_top)   [expr {$gate_y + 14.5}]
set bus_y(csb_bot) [expr {$gate_y + 12.0}]
set bus_y(csa_bot) [expr {$gate_y + 9.5}]
set bus_y(a_top)   [expr {$gate_y + 7.0}]
set vss_rail_y     [expr {$gate_y + 17.0}]


# ---------------------------------------------------------------- capacitor array
# ABBA over BAAB inside a ring of dummies
array set kind {
    1,2 A  2,2 B  3,2 B  4,2 A
    1,1 B  2,1 A  3,1 A  4,1 B
}
array set top_net    {A a_top   B b_top}
array set bottom_net {A csa_bot B csb_bot}

for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        put sampler_cap c${column}_${row} [unit_x $column] [unit_y $row]
    }
}

# Each unit takes its top plate to the channel on its left (metal4) and its
# bottom plate to the channel on its right (metal3). The upper row uses the
# far line of a channel, which starts above the lower row's stub, so no
# stub crosses a line of its own layer. Lines of one layer are kept 3.4 um
# apart, because a_top to b_top coupling carries vin into vg.
set lines {}
foreach key [array names kind] {
    lassign [split $key ,] column row
    set x [unit_x $column]
    set y [unit_y $row]
    set edge [expr {$x + 8.76}]
    set line_x [expr {$edge + ($row == 1 ? 1.3 : 4.7)}]
    hline m3 [expr {$edge - 0.2}] [expr {$line_x + 0.25}] [expr {$y + 4.0}] 0.6
    lappend lines [list m3 $line_x [expr {$y + 4.3}] $bottom_net($kind($key))]

    set edge [expr {[unit_x [expr {$column - 1}]] + 8.76}]
    set line_x [expr {$edge + ($row == 1 ? 6.4 : 3.0)}]
    hline m4 [expr {$line_x - 0.25}] [expr {$x - 8.2}] [expr {$y - 4.0}] 0.6
    lappend lines [list m4 $line_x [expr {$y - 3.7}] $top_net($kind($key))]
}

foreach line $lines {
    lassign $line layer x top net
    vline $layer $x [expr {$bus_y($net) - 0.3}] $top 0.5
    if {$layer eq "m4"} { via3 $x $bus_y($net) }
    via2 $x $bus_y($net)
}

# ---------------------------------------------------------------- dummies
# Both plates of every dummy on vss
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        if {[info exists kind($column,$row)]} continue
        dummy_unit $column $row 5 3
    }
}
hline m2 1.0 [expr {$width - 1.0}] $vss_rail_y 1.2

# ---------------------------------------------------------------- transmission gates

# name, x, plate side, outer side, nfet gate, pfet gate
set gates [list \
    [list a_in  [expr {[unit_x 1] - 6}] csa_bot vin   p1d p1db] \
    [list a_rp  [expr {[unit_x 1] - 2}] csa_bot vrefp ar1 ar1b] \
    [list a_rn  [expr {[unit_x 1] + 2}] csa_bot vrefn ar0 ar0b] \
    [list a_vcm [expr {[unit_x 2] + 1}] a_top   vcm   p1  p1b ] \
    [list a_vg  [expr {[unit_x 2] + 5}] a_top   vg    p2  p2b ] \
    [list b_vg  [expr {[unit_x 3] - 5}] b_top   vg    p1  p1b ] \
    [list b_in  [expr {[unit_x 3] - 1}] b_top   vin   p2d p2db] \
    [list b_vcm [expr {[unit_x 4] - 2}] csb_bot vcm   p2  p2b ] \
    [list b_rn  [expr {[unit_x 4] + 2}] csb_bot vrefn br1 br1b] \
    [list b_rp  [expr {[unit_x 4] + 6}] csb_bot vrefp br0 br0b] \
]

set y $gate_y
set pins {}
set rising {}
foreach gate $gates {
    lassign $gate name x
    switch_pair $name $x $y {*}[lrange $gate 2 end]
}

foreach riser $rising {
    lassign $riser net x bottom
    vline m3 $x $bottom [expr {$bus_y($net) + 0.2}] 0.4
    via2 $x $bus_y($net)
}

set first [lindex $gates 0 1]
set last  [lindex $gates end 1]
rect m1    1.0 [expr {$y - 1.3}] [expr {$last + 1.6}] [expr {$y - 0.765}]
rect m1    [expr {$first - 1.6}] [expr {$y + 4.44}] [expr {$width - 1.0}] [expr {$y + 5.0}]
rect nwell [expr {$first - 1.155}] [expr {$y + 1.98}] [expr {$last + 1.155}] [expr {$y + 4.82}]

# ---------------------------------------------------------------- plate buses
foreach net {a_top csa_bot csb_bot b_top} {
    set xs {}
    foreach line $lines { if {[lindex $line 3] eq $net} { lappend xs [lindex $line 1] } }
    foreach gate $gates { if {[lindex $gate 2] eq $net} { lappend xs [expr {[lindex $gate 1] + 1.4}] } }
    hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $bus_y($net) 0.6
}

# ---------------------------------------------------------------- port channel
set ports {vin vcm vrefp vrefn vg p1 p1b p1d p1db p2 p2b p2d p2db
           ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd vss}
set tracks {vg vcm vin vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db
            ar1 ar1b ar0 ar0b br1 br1b br0 br0b}
port_channel $ports $tracks

finish p2d_sampler
quit -noprompt
