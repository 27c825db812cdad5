# ---------------------------------------------------------------------------
# draw.tcl -- drawing helpers shared by the cell scripts in layout/
# ---------------------------------------------------------------------------
# Sourced by each script before it draws. Coordinates are in um, snapped to
# the kit's 5 nm grid.

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# place a kit device by its origin, one generated cell per parameter set
proc device {name type x y params} {
    global cells
    set key "$type $params"
    if {![info exists cells($key)]} {
        set full [dict merge [sg13g2::${type}_defaults] $params]
        set cells($key) [magic::gencell_makecell sg13g2::$type \
            {*}[sg13g2::${type}_check $full]]
    }
    getcell $cells($key) child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# a port labelled on its own metal rectangle, in the top cell; with no index,
# Magic numbers it after the ports before it
proc label_port {name layer x1 y1 x2 y2 {index {}}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make {*}$index
    select clear
}
