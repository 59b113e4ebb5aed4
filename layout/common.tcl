# ============================================================================
# common.tcl          Drawing helpers shared by the layout scripts
# ============================================================================
# Every coordinate carries the um suffix, because the device generators change
# Magic's snap and units settings when they run.

drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Device cell from a kit generator. The generators draw at the origin of the
# edit cell, so each device gets its own cell and is placed as an instance.
proc mkdev {cell generator params} {
    load $cell
    box values 0 0 0 0
    set values [sky130::${generator}_defaults]
    foreach {key value} $params { dict set values $key $value }
    sky130::${generator}_draw $values
    save $cell
}

# Instance of CELL with its origin at (x, y), named NAME
proc place {cell name x y {orientation ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    if {$orientation ne ""} { $orientation }
    identify $name
}

# Port label on metal in the current top cell
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Full DRC of the cell in the edit window, printed for the build log
proc drc_report {cell} {
    load $cell
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "DRC_COUNT $cell $count"
    puts [drc listall why]
    drc off
    return $count
}
