# ---------------------------------------------------------------------------
# lna_core.tcl -- cascode HBT pair with its MIM capacitors
# ---------------------------------------------------------------------------

random seed 1
load lna_core
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# via array over a rectangle between metal level and level + 1
proc cut {level x1 y1 x2 y2} {
    set upper [expr {$level + 1}]
    if {$level < 5} {
        foreach layer [list m$level m$upper] {
            rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        }
    } elseif {$level == 5} {
        rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

# via stack at a point from metal level `from` up to level `to`
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            cut $level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } elseif {$level == 5} {
            square m5 $x $y 0.45
            square m6 $x $y 0.85
            square via5 $x $y 0.35
        } else {
            square m6 $x $y 1.0
            square via6 $x $y 1.0
        }
    }
}

# the HBTs come from the kit's KLayout PCell, kept exactly as written
proc hbt {name emitters orientation x y} {
    global cells
    set cell npn13G2_nx$emitters
    if {![info exists cells(hbt$emitters)]} {
        gds readonly true
        gds rescale false
        gds read ../hbt/$cell.gds
        load lna_core
        set cells(hbt$emitters) $cell
    }
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Q2 sits on Q1 upside down, so its base faces Cq2 above and its emitter bar
# lies next to Q1's collector. Both devices end at the right edge, by the cas
# port. An HBT's origin is its first emitter.
set x1       105.0
set y1       4.6
set x2       [expr {$x1 + 9.25}]
set y2       [expr {$y1 + 8.0}]
set right    [expr {$x1 + 21.0}]
set top      70.0

# wmax 0 and lmax 0 lift the generator's 30 um limit, since the deck allows
# 5625 um2 (MIM.g)
set cmim     {doports 0 wmax 0 lmax 0}

# Metal5 plate of a cap_cmim, whose TopMetal1 plate is 1.6 um narrower
proc plate {side} { return [expr {$side + 1.2}] }

# Ctank sits on Cout at the col port, so the load coil reaches it directly.
# A grounded strip keeps Cdc's plates, on the input, away from both.
set cout_x   [expr {[plate 36] / 2.0}]
set shield_x [expr {[plate 36] + 1.7}]
set cdc_x    [expr {[plate 36] + 3.4 + [plate 36] / 2.0}]
set cq2_x    [expr {$x1 + 20.0 - [plate 45] / 2.0}]
set cq2_y    [expr {$y2 + 2.0 + [plate 45] / 2.0}]
# Ctank's area sets the load's peak, 5.2 GHz with the extracted wiring
set ctank_w  29.2
set ctank_l  29.2
set ctank_x  [expr {[plate $ctank_w] / 2.0}]
set ctank_y  [expr {$top - [plate $ctank_l] / 2.0}]
set cbe_x    [expr {$x1 - 3.95 - [plate 12] / 2.0}]
set cbe_y    [expr {[plate 12] / 2.0}]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

hbt Q1 10 0 $x1 $y1
hbt Q2 5 v $x2 $y2

device Cout  cap_cmim $cout_x  $cout_x  [concat {w 36 l 36} $cmim]
device Cdc   cap_cmim $cdc_x   $cout_x  [concat {w 36 l 36} $cmim]
device Cbe   cap_cmim $cbe_x   $cbe_y   [concat {w 12 l 12} $cmim]
device Cq2   cap_cmim $cq2_x   $cq2_y   [concat {w 45 l 45} $cmim]
device Ctank cap_cmim $ctank_x $ctank_y [concat [list w $ctank_w l $ctank_l] $cmim]

set rfeed_x [expr {$cq2_x - 4.0}]
set rfeed_y 64.5
device Rfeed rppd $rfeed_x $rfeed_y {w 10 l 0.5 bar 0 guard 0}

# ---------------------------------------------------------------------------
# Substrate taps on the HBTs' own p+ rings
# ---------------------------------------------------------------------------

# Q1 has taps left, below and right, since one side alone leaves its far
# emitters beyond LU.b's 20 um. Q2's right side is tapped too. Between the two
# rings the taps join on Metal1 only, because a tap there would lack the 0.2 um
# of pSD around its Activ that npnG2.c asks for.
set tap_right [expr {$x1 + 19.55}]
set tap_left  [expr {$x1 - 2.9}]
set tap_low   [expr {$y1 - 2.88}]
foreach {x1_tap y1_tap x2_tap y2_tap} [list \
        [expr {$tap_left - 0.15}] [expr {$y1 - 3.0}] [expr {$tap_left + 0.15}] [expr {$y1 + 3.45}] \
        [expr {$x1 - 3.0}] [expr {$tap_low - 0.15}] [expr {$x1 + 19.65}] [expr {$tap_low + 0.15}] \
        [expr {$tap_right - 0.15}] [expr {$y1 - 3.0}] [expr {$tap_right + 0.15}] [expr {$y1 + 3.45}] \
        [expr {$tap_right - 0.15}] [expr {$y2 - 3.45}] [expr {$tap_right + 0.15}] [expr {$y2 + 3.0}]] {
    box values [snap $x1_tap]um [snap $y1_tap]um [snap $x2_tap]um [snap $y2_tap]um
    sg13g2::subconn_draw
}

# vss strap along the bottom edge, Metal1 to Metal5
rect m1 [expr {$x1 - 3.15}] 0 $right [expr {$tap_low + 0.15}]
rect m1 [expr {$tap_right - 0.15}] [expr {$y1 + 3.0}] [expr {$tap_right + 0.15}] [expr {$y2 - 3.0}]
for {set level 1} {$level < 5} {incr level} {
    cut $level [expr {$x1 - 3.0}] 0.15 [expr {$right - 0.15}] 1.05
}
rect m5 [expr {$x1 - 3.15}] 0 $right 1.2

# right strip up into Cq2's bottom plate
stack $tap_right [expr {$y2 + 3.0}] 1 5

# ---------------------------------------------------------------------------
# emit
# ---------------------------------------------------------------------------

# Q1's emitter bar stacked to Metal5, on to Cbe's bottom plate, and down to
# the port on TopMetal2
set emit_left  [expr {$x1 - 0.925}]
set emit_right [expr {$x1 + 17.575}]
for {set level 2} {$level < 5} {incr level} {
    cut $level [expr {$emit_left + 0.075}] [expr {$y1 - 0.7}] [expr {$emit_right - 0.075}] [expr {$y1 + 0.685}]
}
rect m5 [expr {$x1 - 4.0}] [expr {$y1 - 0.785}] $emit_right [expr {$y1 + 0.77}]
set emit_x1 [expr {$x1 + 2.05}]
set emit_x2 [expr {$x1 + 6.95}]
cut 5 [expr {$emit_x1 + 0.3}] [expr {$y1 - 0.7}] [expr {$emit_x2 - 0.3}] [expr {$y1 + 0.68}]
rect m6 $emit_x1 [expr {$y1 - 1.02}] $emit_x2 [expr {$y1 + 1.0}]
rect via6 $emit_x1 [expr {$y1 - 0.95}] $emit_x2 [expr {$y1 + 0.95}]
rect m7 $emit_x1 0 $emit_x2 [expr {$y1 + 0.95}]

# ---------------------------------------------------------------------------
# cas
# ---------------------------------------------------------------------------

# Q1's collector strip and Q2's emitter bar share one Metal2 sheet. Metal3 to
# TopMetal1 stop below Q2's collector, clear of Q2's base stack.
set cas_low [expr {$y1 + 1.02}]
set cas_top [expr {$y2 - 0.9}]
set sheet_left [expr {$x2 - 0.925}]
cut 1 [expr {$x1 - 0.85}] [expr {$y1 + 1.14}] [expr {$x1 + 17.5}] [expr {$y1 + 1.34}]
rect m2 $emit_left $cas_low $emit_right [expr {$y1 + 2.5}]
rect m2 $sheet_left $cas_low $right [expr {$y2 + 0.785}]
foreach layer {m3 m4 m5} {
    rect $layer $sheet_left $cas_low $right $cas_top
}
for {set level 2} {$level < 5} {incr level} {
    cut $level [expr {$sheet_left + 0.1}] [expr {$cas_low + 0.1}] [expr {$right - 0.1}] [expr {$cas_top - 0.1}]
}
cut 5 [expr {$sheet_left + 0.35}] [expr {$y1 + 2.96}] [expr {$right - 0.35}] [expr {$y2 - 1.27}]

# ---------------------------------------------------------------------------
# bias_q1
# ---------------------------------------------------------------------------

# Q1's base strip doubled on Metal2, then up into Cbe's top plate. The base
# strips are only 0.24 um wide, so their cuts get no Metal1 margin, and their
# Metal2 keeps to the cut's own 0.2 um to stay 0.24 um from the emitter bar (M2.e).
rect via1 [expr {$x1 - 0.9}] [expr {$y1 - 1.24}] [expr {$x1 + 17.55}] [expr {$y1 - 1.04}]
rect m2 [expr {$x1 - 0.95}] [expr {$y1 - 1.24}] [expr {$x1 + 17.6}] [expr {$y1 - 1.04}]
rect m2 [expr {$x1 - 1.2}] [expr {$y1 - 2.2}] [expr {$x1 + 1.55}] [expr {$y1 - 1.04}]
set base_x [expr {$x1 - 1.0}]
set base_y [expr {$y1 - 2.0}]
stack $base_x $base_y 2 6
rect m6 [expr {$cbe_x + 5.0}] [expr {$base_y - 0.85}] [expr {$base_x + 0.85}] [expr {$base_y + 0.85}]

# Cdc's bottom plate over to Cbe's top plate
set tab_x [expr {$cdc_x + [plate 36] / 2.0 + 2.7}]
rect m5 [expr {$cdc_x + [plate 36] / 2.0 - 0.2}] 1.0 [expr {$tab_x + 1.0}] 3.6
stack $tab_x 2.3 5 6
rect m6 [expr {$tab_x - 0.85}] 1.45 [expr {$cbe_x - 5.4}] 3.15

# feed up the free corner to the top edge on Metal4
set feed_x [expr {$cdc_x - [plate 36] / 2.0 + 0.9}]
stack $feed_x 36.9 4 5
rect m4 [expr {$feed_x - 0.25}] 36.7 [expr {$feed_x + 0.25}] $top

# ---------------------------------------------------------------------------
# base_q2 and bias_q2
# ---------------------------------------------------------------------------

# Q2's base strip stacked to TopMetal1 along its length and straight into Cq2
set q2_left  [expr {$x2 - 0.95}]
set q2_right [expr {$x2 + 8.35}]
rect via1 [expr {$x2 - 0.9}] [expr {$y2 + 1.04}] [expr {$x2 + 8.3}] [expr {$y2 + 1.24}]
rect m2 $q2_left [expr {$y2 + 1.04}] $q2_right [expr {$y2 + 1.5}]
for {set level 2} {$level < 5} {incr level} {
    cut $level [expr {$x2 - 0.85}] [expr {$y2 + 1.25}] [expr {$x2 + 8.25}] [expr {$y2 + 1.45}]
}
rect m5 $q2_left [expr {$y2 + 1.05}] $q2_right [expr {$y2 + 1.67}]
rect via5 [expr {$x2 - 0.9}] [expr {$y2 + 1.05}] [expr {$x2 + 8.3}] [expr {$y2 + 1.67}]
rect m6 [expr {$x2 - 1.22}] [expr {$y2 + 0.73}] [expr {$x2 + 8.62}] [expr {$y2 + 3.2}]

# Rfeed's lower head down into Cq2's top plate, its upper head to the port
set head_low  [expr {$rfeed_y - 0.49}]
set head_high [expr {$rfeed_y + 0.49}]
set drop_y    62.0
rect m2 [expr {$rfeed_x - 0.3}] [expr {$drop_y - 0.2}] [expr {$rfeed_x + 0.3}] $head_low
stack $rfeed_x $drop_y 2 6
rect m6 [expr {$rfeed_x - 0.85}] [expr {$cq2_y + [plate 45] / 2.0 - 1.3}] \
    [expr {$rfeed_x + 0.85}] [expr {$drop_y + 0.85}]
rect m2 [expr {$rfeed_x - 0.3}] $head_high [expr {$rfeed_x + 0.3}] $top

# ---------------------------------------------------------------------------
# col
# ---------------------------------------------------------------------------

# Q2's collector leaves at its left end and climbs over Cq2, whose top plate
# is an AC ground, then runs left on TopMetal2 over Ctank and Cout
set col_x [expr {$x2 - 4.0}]
set col_y [expr {$y2 - 1.24}]
rect m1 [expr {$x2 - 4.45}] [expr {$y2 - 1.46}] [expr {$x2 - 0.9}] [expr {$y2 - 1.02}]
stack $col_x $col_y 1 7
set run_low  44.5
set run_high 47.0
rect m7 [expr {$col_x - 1.25}] [expr {$col_y - 1.0}] [expr {$col_x + 1.25}] $run_high
rect m7 0 $run_low [expr {$col_x + 1.25}] $run_high
set ctank_edge [expr {$ctank_x + $ctank_w / 2.0 - 0.3}]
rect via6 [expr {$ctank_edge - 8.0}] $run_low $ctank_edge $run_high

# Ctank's top plate onto Cout's, within both plates' left 24 um
rect m6 4.0 36.0 24.0 [expr {$ctank_y - $ctank_l / 2.0 + 1.2}]

# ---------------------------------------------------------------------------
# Ground strip
# ---------------------------------------------------------------------------

# Metal5 and TopMetal1 from Ctank's bottom plate over Cdc to Cq2's, and down
# between Cout and Cdc
set strip_low  [expr {$top - [plate $ctank_l]}]
set strip_high [expr {$strip_low + 2.8}]
set strip_left [expr {[plate $ctank_w] - 0.1}]
set strip_right [expr {$cq2_x - [plate 45] / 2.0 + 0.1}]
rect m5 $strip_left $strip_low $strip_right $strip_high
cut 5 [expr {[plate $ctank_w] + 1.3}] [expr {$strip_low + 0.5}] \
    [expr {$cq2_x - [plate 45] / 2.0 - 1.3}] [expr {$strip_high - 0.4}]
rect m5 [expr {$shield_x - 1.1}] 0 [expr {$shield_x + 1.1}] $strip_high
cut 5 [expr {$shield_x - 0.5}] 0.4 [expr {$shield_x + 0.5}] [expr {$strip_low - 2.2}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set cdc_plate_x [expr {$cdc_x - 6.0}]
label_port in      m6 $cdc_plate_x 0 [expr {$cdc_plate_x + 12.0}] 1.0 1
label_port emit    m7 $emit_x1 0 $emit_x2 1.0 2
label_port cas     m5 [expr {$right - 1.0}] $cas_low $right $cas_top 3
label_port col     m7 0 $run_low 2.0 $run_high 4
label_port out     m5 8.0 0 12.0 0.6 5
label_port bias_q1 m4 [expr {$feed_x - 0.25}] [expr {$top - 0.5}] [expr {$feed_x + 0.25}] $top 6
label_port bias_q2 m2 [expr {$rfeed_x - 0.3}] [expr {$top - 0.5}] [expr {$rfeed_x + 0.3}] $top 7
label_port vss     m5 [expr {$right - 10.0}] 0 [expr {$right - 1.0}] 1.2 8

# ---------------------------------------------------------------------------
# Save
# ---------------------------------------------------------------------------

select top cell
puts "lna_core size [box width] by [box height]"
save lna_core
writeall force lna_core {*}[lmap {key name} [array get cells] {set name}]
gds write lna_core.gds
quit -noprompt
