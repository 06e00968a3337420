# ============================================================================
# common.tcl -- drawing procedures shared by the layout scripts
# ============================================================================
# Coordinates are in um. Every script runs from the project root in Magic's
# batch mode and works in build/layout.

drc off
file mkdir build/layout
cd build/layout
addpath .

# ---------------------------------------------------------------- kit devices
# One kit device drawn by the kit's generator as a cell of its own. A copy
# left on disk by an earlier run is removed first, because load would read
# it and the generator would draw over the old shapes.
proc device {name type params} {
    file delete -force $name.mag
    load $name -quiet
    box values 0 0 0 0
    set values [sky130::${type}_defaults]
    foreach {key value} $params { dict set values $key $value }
    sky130::${type}_draw $values
    save $name
}

# ---------------------------------------------------------------- shapes
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Instance of a cell with the lower left of its bounding box at (x, y);
# orient is one of Magic's orientations (0, 90, 180, 270, h, v, ...).
proc place {cell instance x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient
    identify $instance
}

# A port of the top cell: metal, label and port number.
proc pin {name layer x1 y1 x2 y2 number} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

proc finish {cell} {
    select top cell
    property FIXED_BBOX [box values]
    save $cell
    gds write $cell.gds
}
