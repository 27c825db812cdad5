# ---------------------------------------------------------------------------
# notch_capbank.tcl -- trap capacitors and 7-bit MIM trim bank
# ---------------------------------------------------------------------------

random seed 1
load notch_capbank
box values 0 0 0 0

# C_fix unit side, re-centred after extraction together with the schematic
set fix_side 16.8

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# vertical or horizontal wire of one width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# via stack from metal level `from` up to level `to`
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level < 5} {
            square m$level $x $y 0.2
            square m$upper $x $y 0.2
            square via$level $x $y 0.15
        } else {
            square m5 $x $y 0.45
            square m6 $x $y 0.85
            square via5 $x $y 0.35
        }
    }
}

proc pin {name layer x y index} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set pitch       5.2
set unit_side   3.6
set a_side      24.3
set plate_half  [expr {($unit_side + 1.2) / 2.0}]
set slice_y    -16.0
set pullup_y   -30.5
set finger      0.51

set mos   {topc 1 botc 0 viagate 0 guard 0 conn_gates 1}
set cmim  {doports 0}

proc column_x {place} {
    global pitch
    return [expr {($place - 8.5) * $pitch}]
}

proc row_y {place} {
    global pitch
    return [expr {$place * $pitch}]
}

# bits 0 and 1 on tracks apart, so their switch nodes barely couple
proc drain_bus_y {bit} {
    set track [lindex {0 2 4 6 5 3 1} $bit]
    return [expr {-3.6 - 1.4 * $track}]
}
proc gate_bus_y {bit}  { return [expr {-20.6 - 1.0 * $bit}] }

# bits of the full columns, mirrored about the centre
set column_bit {6 5 6 4 6 5 6 - - 6 5 6 4 6 5 6}

# the two centre columns, bottom row first; "y" marks the spare unit
set centre_bits {
    {3 3 2 0 1 2 3 3}
    {3 3 2 1 y 2 3 3}
}

# M4 line offset of each bit under the two centre columns; the spare
# unit's line runs up to the top ring, away from the bit 0 and bit 1 lines
set centre_lines {
    {1 -1.9 2 -0.9 3 0.1 0 1.9}
    {y -1.9 3 -0.1 2 0.9 1 1.9}
}

# ---------------------------------------------------------------------------
# Unit array with its dummy ring
# ---------------------------------------------------------------------------

for {set i 0} {$i < 18} {incr i} {
    for {set j 0} {$j < 10} {incr j} {
        device C_u_${i}_$j cap_cmim [column_x $i] [row_y $j] \
            [concat [list w $unit_side l $unit_side] $cmim]
    }
}

# ring of dummies on y, so their plates are shorted
set left   [expr {[column_x 0] - $plate_half}]
set right  [expr {[column_x 17] + $plate_half}]
set bottom [expr {[row_y 0] - $plate_half}]
set top    [expr {[row_y 9] + $plate_half}]
rect m5 $left $bottom $right [expr {$bottom + 2 * $plate_half}]
rect m5 $left [expr {$top - 2 * $plate_half}] $right [expr {$top + 1.4}]
rect m5 $left $bottom [expr {$left + 2 * $plate_half}] $top
rect m5 [expr {$right - 2 * $plate_half}] $bottom $right $top
for {set x [expr {$left + 1.5}]} {$x < $right - 1.5} {set x [expr {$x + 3.0}]} {
    square via5 $x [expr {$top + 0.7}] 0.35
}

# top plates and the ring joined on TopMetal1, the sheet's edges on the
# outer units' top plates
set top_half     [expr {($unit_side - 0.4) / 2.0}]
set sheet_left   [expr {[column_x 0] - $top_half}]
set sheet_right  [expr {[column_x 17] + $top_half}]
rect m6 $sheet_left [expr {[row_y 0] - $top_half}] $sheet_right [expr {$top + 1.6}]

# ---------------------------------------------------------------------------
# Bottom-plate straps
# ---------------------------------------------------------------------------

# x of every connection to each bit's drain and gate buses
for {set bit 0} {$bit < 7} {incr bit} {
    set drain_taps($bit) {}
    set gate_taps($bit) {}
}

for {set c 0} {$c < 16} {incr c} {
    set x [column_x [expr {$c + 1}]]
    set bit [lindex $column_bit $c]
    if {$bit ne "-"} {
        rect m5 [expr {$x - $plate_half}] [expr {[row_y 1] - $plate_half}] \
            [expr {$x + $plate_half}] [expr {[row_y 8] + $plate_half}]
        wire m4 2.0 $x [row_y 8] $x [drain_bus_y $bit]
        for {set j 1} {$j <= 8} {incr j} {
            rect via4 [expr {$x - 0.6}] [expr {[row_y $j] - 0.6}] \
                [expr {$x + 0.6}] [expr {[row_y $j] + 0.6}]
        }
        square via3 $x [drain_bus_y $bit] 0.3
        lappend drain_taps($bit) $x
        continue
    }
    set side [expr {$c - 7}]
    set bits [lindex $centre_bits $side]
    foreach {line offset} [lindex $centre_lines $side] {
        set line_x [expr {$x + $offset}]
        set highest -1
        for {set r 0} {$r < 8} {incr r} {
            if {[lindex $bits $r] eq $line} {
                set highest $r
                square via4 $line_x [row_y [expr {$r + 1}]] 0.15
            }
        }
        if {$line eq "y"} {
            wire m4 0.4 $line_x [row_y [expr {$highest + 1}]] $line_x [row_y 9]
            square via4 $line_x [row_y 9] 0.15
        } else {
            wire m4 0.4 $line_x [row_y [expr {$highest + 1}]] $line_x [drain_bus_y $line]
            square via3 $line_x [drain_bus_y $line] 0.15
            lappend drain_taps($line) $line_x
        }
    }
}

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# one eight-finger slice per full column, whole devices for the centre bits
set slices {}
for {set c 0} {$c < 7} {incr c} { lappend slices [lindex $column_bit $c] 8 }
lappend slices 3 8 2 4 1 2 0 1
for {set c 9} {$c < 16} {incr c} { lappend slices [lindex $column_bit $c] 8 }

set gap 1.2
set row_width [expr {-$gap}]
foreach {bit nf} $slices {
    set row_width [expr {$row_width + $nf * $finger + 0.3 + $gap}]
}

set x [expr {-$row_width / 2.0}]
set count 0
foreach {bit nf} $slices {
    set half [expr {$nf * $finger / 2.0 + 0.15}]
    set xo [expr {$x + $half}]
    device M_sw${bit}_$count sg13_lv_nmos $xo $slice_y \
        [concat [list w 4 l 0.13 nf $nf] $mos]
    incr count

    # drains up to the drain bar, sources down to the source bar
    for {set n 0} {$n <= $nf} {incr n} {
        set sx [expr {$xo + ($n - $nf / 2.0) * $finger}]
        if {$n % 2 == 0} {
            wire m2 0.2 $sx [expr {$slice_y - 0.095}] $sx [expr {$slice_y + 3.0}]
        } else {
            wire m1 0.2 $sx [expr {$slice_y - 3.0}] $sx [expr {$slice_y - 0.095}]
        }
    }
    set first [expr {$xo - $nf * $finger / 2.0}]
    set last  [expr {$xo + $nf * $finger / 2.0}]
    if {$nf % 2 == 1} { set last [expr {$last - $finger}] }
    rect m2 [expr {$first - 0.1}] [expr {$slice_y + 2.6}] [expr {$last + 0.1}] [expr {$slice_y + 3.0}]
    wire m2 0.3 $first [expr {$slice_y + 2.8}] $first [drain_bus_y $bit]
    stack $first [drain_bus_y $bit] 2 3
    lappend drain_taps($bit) $first

    # gate out along the slice's left side
    set gate_y [expr {$slice_y + 2.125}]
    set riser [expr {$xo - $half - 0.45}]
    wire m1 0.16 $riser $gate_y $xo $gate_y
    stack $riser $gate_y 1 2
    wire m2 0.3 $riser $gate_y $riser [gate_bus_y $bit]
    stack $riser [gate_bus_y $bit] 2 3
    lappend gate_taps($bit) $riser

    set x [expr {$x + 2 * $half + $gap}]
}

# inverter NMOS at the end of the row
set inverter_x 50.0
device M_en_n sg13_lv_nmos $inverter_x $slice_y [concat {w 0.5 l 0.13 nf 1} $mos]
wire m1 0.2 [expr {$inverter_x + 0.255}] [expr {$slice_y - 3.0}] \
    [expr {$inverter_x + 0.255}] [expr {$slice_y - 0.095}]
wire m2 0.2 [expr {$inverter_x + 0.255}] [expr {$slice_y - 0.9}] \
    [expr {$inverter_x + 0.255}] [expr {$slice_y - 0.095}]

# source bar and substrate tap, one vss net
set row_left [expr {-$row_width / 2.0 - 0.8}]
set tap_right 55.5
rect m1 $row_left [expr {$slice_y - 3.0}] $tap_right [expr {$slice_y - 2.6}]
rect psd $row_left [expr {$slice_y - 3.75}] $tap_right [expr {$slice_y - 3.15}]
rect psc [expr {$row_left + 0.1}] [expr {$slice_y - 3.65}] [expr {$tap_right - 0.1}] [expr {$slice_y - 3.25}]
rect m1 $row_left [expr {$slice_y - 3.75}] $tap_right [expr {$slice_y - 2.6}]

# ---------------------------------------------------------------------------
# Pull-ups, header and inverter PMOS
# ---------------------------------------------------------------------------

set pullup_w {0.3 0.3 0.3 0.4 0.75 1.5 3}
set header_x 44.0
set up_left  [expr {[column_x 2] - 2.6 + 2.38 - 0.2}]

# the small bits nearest the centre, so their drain buses stay short; each
# drain sits between two full columns, clear of their Metal4 lines
for {set bit 0} {$bit < 7} {incr bit} {
    set drain_x [expr {[column_x 2] - 2.6 + (6 - $bit) * $pitch}]
    set xo [expr {$drain_x + 1.19}]
    set w [lindex $pullup_w $bit]
    device M_up$bit sg13_lv_pmos $xo $pullup_y [concat [list w $w l 2 nf 1] $mos]

    # drain up to the bank's bus on Metal4
    stack $drain_x [expr {$pullup_y - 0.095}] 2 4
    wire m4 0.4 $drain_x [expr {$pullup_y - 0.095}] $drain_x [drain_bus_y $bit]
    square via3 $drain_x [drain_bus_y $bit] 0.15
    lappend drain_taps($bit) $drain_x

    # source down to up_rail, gate up to its bus
    set source_x [expr {$xo + 1.19}]
    wire m1 0.2 $source_x [expr {$pullup_y - 3.1}] $source_x [expr {$pullup_y - 0.095}]
    wire m2 0.2 $source_x [expr {$pullup_y - 0.9}] $source_x [expr {$pullup_y - 0.095}]
    wire m1 0.2 $drain_x [expr {$pullup_y - 0.9}] $drain_x [expr {$pullup_y - 0.095}]
    set gate_y [expr {$pullup_y + $w / 2.0 + 0.125}]
    stack $xo $gate_y 1 2
    wire m2 0.3 $xo $gate_y $xo [gate_bus_y $bit]
    stack $xo [gate_bus_y $bit] 2 3
    lappend gate_taps($bit) $xo
}

device M_head sg13_lv_pmos $header_x $pullup_y [concat {w 4 l 0.5 nf 4} $mos]
foreach n {0 2 4} {
    set sx [expr {$header_x + ($n - 2) * 0.88}]
    wire m1 0.2 $sx [expr {$pullup_y - 3.1}] $sx [expr {$pullup_y - 0.095}]
}
foreach n {1 3} {
    set sx [expr {$header_x + ($n - 2) * 0.88}]
    wire m2 0.2 $sx [expr {$pullup_y - 4.0}] $sx [expr {$pullup_y - 0.095}]
    stack $sx [expr {$pullup_y - 4.0}] 1 2
}

device M_en_p sg13_lv_pmos $inverter_x $pullup_y [concat {w 1 l 0.13 nf 1} $mos]
set source_x [expr {$inverter_x + 0.255}]
wire m2 0.2 $source_x [expr {$pullup_y - 4.0}] $source_x [expr {$pullup_y - 0.095}]
stack $source_x [expr {$pullup_y - 4.0}] 1 2

# up_rail, then the n-well tap on vdd
rect m1 $up_left [expr {$pullup_y - 3.1}] [expr {$header_x + 1.86}] [expr {$pullup_y - 2.7}]
set well_left [expr {$up_left - 2.5}]
set well_right [expr {$inverter_x + 1.2}]
rect nwell $well_left [expr {$pullup_y - 5.0}] $well_right [expr {$pullup_y + 2.9}]
rect nsd [expr {$well_left + 0.5}] [expr {$pullup_y - 4.35}] [expr {$well_right - 0.5}] [expr {$pullup_y - 3.65}]
rect nsc [expr {$well_left + 0.6}] [expr {$pullup_y - 4.25}] [expr {$well_right - 0.6}] [expr {$pullup_y - 3.75}]
rect m1 [expr {$well_left + 0.5}] [expr {$pullup_y - 4.35}] [expr {$well_right - 0.5}] [expr {$pullup_y - 3.65}]

# ---------------------------------------------------------------------------
# Inverter wiring
# ---------------------------------------------------------------------------

# bias_en on Metal3 between the two gates
set enable_x [expr {$inverter_x + 1.2}]
foreach {device_y w} [list $slice_y 0.5 $pullup_y 1] {
    set gate_y [expr {$device_y + $w / 2.0 + 0.125}]
    wire m1 0.16 $inverter_x $gate_y $enable_x $gate_y
    stack $enable_x $gate_y 1 3
}
set enable_top [expr {$slice_y + 0.375}]
set enable_bottom [expr {$pullup_y + 0.625}]
wire m3 0.3 $enable_x $enable_top $enable_x $enable_bottom

# bias_en_b from both drains to the header gate
set drain_x [expr {$inverter_x - 0.255}]
wire m2 0.2 $drain_x [expr {$slice_y - 0.095}] $drain_x [expr {$pullup_y - 0.095}]
set header_gate [expr {$pullup_y + 2.125}]
wire m1 0.16 $header_x $header_gate [expr {$header_x + 2.4}] $header_gate
stack [expr {$header_x + 2.4}] $header_gate 1 2
wire m2 0.3 [expr {$header_x + 2.4}] $header_gate [expr {$header_x + 2.4}] [expr {$pullup_y + 2.8}]
wire m2 0.3 [expr {$header_x + 2.4}] [expr {$pullup_y + 2.8}] $drain_x [expr {$pullup_y + 2.8}]

# ---------------------------------------------------------------------------
# Drain and gate buses
# ---------------------------------------------------------------------------

set trim_x [expr {$row_left - 1.5}]
for {set bit 0} {$bit < 7} {incr bit} {
    set taps [lsort -real $drain_taps($bit)]
    wire m3 0.8 [expr {[lindex $taps 0] - 0.5}] [drain_bus_y $bit] \
        [expr {[lindex $taps end] + 0.5}] [drain_bus_y $bit]
    set taps [lsort -real $gate_taps($bit)]
    wire m3 0.5 $trim_x [gate_bus_y $bit] [expr {[lindex $taps end] + 0.3}] [gate_bus_y $bit]
}

# ---------------------------------------------------------------------------
# C_a and C_fix
# ---------------------------------------------------------------------------

proc block_size {side} { return [expr {2 * ($side + 1.2) + 0.6}] }

# 2 x 2 units with both plates merged; returns the block's edges
proc block {name side x_left y_bottom} {
    global cmim
    set plate [expr {$side + 1.2}]
    set step [expr {$plate + 0.6}]
    set index 0
    foreach dx {0 1} {
        foreach dy {0 1} {
            device ${name}_$index cap_cmim [expr {$x_left + $plate / 2.0 + $dx * $step}] \
                [expr {$y_bottom + $plate / 2.0 + $dy * $step}] \
                [concat [list w $side l $side] $cmim]
            incr index
        }
    }
    set x_right [expr {$x_left + [block_size $side]}]
    set y_top [expr {$y_bottom + [block_size $side]}]
    rect m5 $x_left $y_bottom $x_right $y_top
    set inset [expr {0.6 + 0.2}]
    rect m6 [expr {$x_left + $inset}] [expr {$y_bottom + $inset}] \
        [expr {$x_right - $inset}] [expr {$y_top - $inset}]
    return [list $x_left $y_bottom $x_right $y_top]
}

set block_a [block C_a $a_side [expr {$left - 3.0 - [block_size $a_side]}] $bottom]
set block_fix [block C_fix $fix_side [expr {$right + 1.0}] $bottom]

# C_fix top plates onto the bank's sheet
# The strip's top edge lies in a gap between unit rows, since TopMetal1 must
# clear the dummies' MIM by 0.6 um, whatever C_fix's size.
set strip_top [expr {(floor(([lindex $block_fix 3] - 0.8) / $pitch - 0.5) + 0.5) * $pitch}]
rect m6 $sheet_right [expr {[lindex $block_fix 1] + 0.8}] \
    [expr {[lindex $block_fix 0] + 1.0}] $strip_top

# C_fix bottom plates down to the tap
set strap_x [expr {$tap_right - 1.5}]
rect m5 [expr {$strap_x - 1.5}] [lindex $block_fix 1] [expr {$strap_x + 1.5}] [expr {$slice_y - 3.75}]
stack $strap_x [expr {$slice_y - 3.2}] 1 5

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set a_centre_x [expr {([lindex $block_a 0] + [lindex $block_a 2]) / 2.0}]
pin cas m5 [expr {[lindex $block_a 0] + 0.3}] [expr {[lindex $block_a 1] + 0.3}] 1
pin x m6 $a_centre_x [expr {[lindex $block_a 3] - 2.0}] 2
pin y m6 0 [expr {$top + 1.4}] 3
for {set bit 6} {$bit >= 0} {incr bit -1} {
    pin cap_trim\[$bit\] m3 [expr {$trim_x + 0.2}] [gate_bus_y $bit] [expr {10 - $bit}]
}
pin bias_en m3 $enable_x [expr {($enable_top + $enable_bottom) / 2.0}] 11
pin vdd m1 [expr {$well_left + 1.0}] [expr {$pullup_y - 4.3}] 12
pin vss m1 [expr {$row_left + 0.5}] [expr {$slice_y - 2.8}] 13

save notch_capbank
writeall force {*}[lmap {key name} [array get cells] {set name}]
gds write notch_capbank.gds
quit -noprompt
