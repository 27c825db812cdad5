# ---------------------------------------------------------------------------
# negr_pair.tcl -- cross-coupled pair and PMOS current DAC
# ---------------------------------------------------------------------------

random seed 1
load negr_pair
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

proc pad {layer x y {half 0.2}} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one 0.2 um cut, with the kit's own enclosures
proc via {level x y {height 0.2}} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$height / 2.0}]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - $half}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + $half}]]um
    # the kit's via procedures read the box in internal units
    units internal
    if {$level == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via${level}_draw
    }
    units microns
}

# via stack between two metal levels, with pads on the levels between
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {pad m$level $x $y}
        via $level $x $y
    }
}

# place a kit transistor by its origin, with no guard ring and no gate via
proc transistor {name type x y params} {
    device $name $type $x $y [dict merge {guard 0 viagate 0} $params]
}

# ---------------------------------------------------------------------------
# Netlist of the bias logic
# ---------------------------------------------------------------------------

# name  w  l  nf  gate  drain  source
set pmos_row {
    M_ref        2    1    5  iref_pair    iref_pair    vdd
    M_copy       2    1   10  iref_pair    copy         vdd
    M_diode      2    1   20  mirror_gate  mirror_gate  vdd
    M_en_b_p     1    0.13 1  negr_en      enable_b     vdd
    M_en_p       1    0.13 1  enable_b     enable       vdd
    M_pass_fix_p 2.5  0.13 1  enable_b     gate_fix     mirror_gate
    M_off_fix    1    0.13 1  enable       gate_fix     vdd
}
set nmos_row {
    M_sink_ref   2    1    5  copy         copy         vss
    M_sink       2    1   20  copy         mirror_gate  vss
    M_en_b_n     0.5  0.13 1  negr_en      enable_b     vss
    M_en_n       0.5  0.13 1  enable_b     enable       vss
    M_pass_fix_n 2.5  0.13 1  enable       mirror_gate  gate_fix
}
foreach bit {0 1 2 3 4} pass_width {0.5 0.5 1 2 4} off_width {0.5 0.5 0.5 1 2} {
    lappend pmos_row \
        M_nand${bit}_c 0.5 0.13 1 tail_trim\[$bit\] off$bit vdd \
        M_nand${bit}_d 0.5 0.13 1 enable off$bit vdd \
        M_on${bit}_p 1 0.13 1 off$bit on$bit vdd \
        M_pass${bit}_p $pass_width 0.13 1 off$bit gate$bit mirror_gate \
        M_off$bit $off_width 0.13 1 on$bit gate$bit vdd
    lappend nmos_row \
        M_nand${bit}_a 0.5 0.13 1 tail_trim\[$bit\] off$bit stack$bit \
        M_nand${bit}_b 0.5 0.13 1 enable stack$bit vss \
        M_on${bit}_n 0.5 0.13 1 off$bit on$bit vss \
        M_pass${bit}_n $pass_width 0.13 1 on$bit mirror_gate gate$bit
}

# DAC rows by distance from the centre row, which holds bit 0. Two pairs of
# rows are dummies, so the fixed current is 48 units.
set dac_order {gate4 gate3 gate_fix gate4 gate2 gate4 gate3 vdd gate4 gate1
               gate4 gate_fix gate3 gate4 gate2 vdd gate4 gate3 gate4 gate_fix}
set dac_gates {gate_fix gate0 gate1 gate2 gate3 gate4}
set port_nets {iref_pair negr_en tail_trim[0] tail_trim[1] tail_trim[2] tail_trim[3] tail_trim[4]}

# ---------------------------------------------------------------------------
# Channels and risers
# ---------------------------------------------------------------------------

# Each logic row takes its gates up into one channel and its drains and
# sources down into another, one Metal3 track per net. Nets that meet in
# more than one place go up a Metal4 riser at the left edge.
set track_pitch 0.7
set riser_pitch 1.0

proc channel_nets {row pin rail} {
    set nets {}
    foreach {name w l nf gate drain source} $row {
        set pins [expr {$pin eq "gate" ? [list $gate] : [list $drain $source]}]
        foreach net $pins {
            if {$net ne $rail && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

set channels [list \
    nsd [channel_nets $nmos_row sd vss] ngate [channel_nets $nmos_row gate vss] \
    psd [channel_nets $pmos_row sd vdd] pgate [channel_nets $pmos_row gate vdd]]

set risers {}
foreach net [concat $port_nets [dict get $channels pgate] [dict get $channels psd] \
                 [dict get $channels ngate] [dict get $channels nsd] $dac_gates] {
    set uses [expr {$net in $dac_gates || $net in $port_nets}]
    foreach {channel nets} $channels {
        if {$net in $nets} {incr uses}
    }
    if {$uses > 1 && $net ni $risers} {lappend risers $net}
}
foreach net $dac_gates {
    set risers [lsearch -all -inline -not -exact $risers $net]
    lappend risers $net
}
set index 0
foreach net $risers {
    set riser_x($net) [expr {1.0 + $index * $riser_pitch}]
    incr index
}
set logic_left [expr {1.0 + $index * $riser_pitch + 1.0}]

# ---------------------------------------------------------------------------
# Logic rows
# ---------------------------------------------------------------------------

proc place_tracks {channel y0} {
    global channels track_pitch track_y
    set y $y0
    foreach net [dict get $channels $channel] {
        set track_y($channel,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

proc finish_tracks {channel} {
    global channels track_y stub_x riser_x reach
    foreach net [dict get $channels $channel] {
        set y $track_y($channel,$net)
        set xs $stub_x($channel,$net)
        if {[info exists riser_x($net)]} {
            lappend xs $riser_x($net)
            via 3 $riser_x($net) $y
            lappend reach($net) $y
        }
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

proc widest {row} {
    set widest 0
    foreach {name w l nf gate drain source} $row {
        if {$w > $widest} {set widest $w}
    }
    return $widest
}

# a row of transistors inside its own tap ring, aligned at the diffusion top
proc logic_row {row type rail top gate_channel sd_channel} {
    global logic_left stub_x track_y
    set ring_bottom [expr {$top - [widest $row] - 1.0}]
    set ring_top [expr {$top + 1.5}]

    set cursor [expr {$logic_left + 1.5}]
    foreach {name w l nf gate drain source} $row {
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.3}]
        set x [expr {$cursor + $width / 2.0}]
        set cursor [expr {$cursor + $width + 1.0}]
        transistor $name $type $x [expr {$top - $w / 2.0 + 0.095}] \
            [list w $w l $l nf $nf botc 0 conn_gates [expr {$nf > 1}]]

        # gate up to its track
        set finger [expr {$nf / 2}]
        set gx [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
        set gy [expr {$top + 0.22}]
        rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] [expr {$gy + 0.6}]
        pad m1 $gx [expr {$gy + 0.6}]
        via 1 $gx [expr {$gy + 0.6}]
        set ty $track_y($gate_channel,$gate)
        rect m2 [expr {$gx - 0.1}] [expr {$gy + 0.6}] [expr {$gx + 0.1}] [expr {$ty + 0.1}]
        via 2 $gx $ty
        lappend stub_x($gate_channel,$gate) $gx

        # drains and sources down to the ring or to their tracks
        for {set contact 0} {$contact <= $nf} {incr contact} {
            set cx [expr {$x + ($contact - $nf / 2.0) * $pitch}]
            set even [expr {$contact % 2 == 0}]
            set net [expr {($nf % 2 == 1) == $even ? $drain : $source}]
            set cy [expr {$top - $w / 2.0}]
            if {$net eq $rail} {
                rect m2 [expr {$cx - 0.1}] $ring_bottom [expr {$cx + 0.1}] $cy
                via 1 $cx $ring_bottom
            } else {
                set ty $track_y($sd_channel,$net)
                rect m2 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] $cy
                via 2 $cx $ty
                lappend stub_x($sd_channel,$net) $cx
            }
        }
    }

    box values [snap $logic_left]um [snap $ring_bottom]um [snap $cursor]um [snap $ring_top]um
    if {$type eq "sg13_lv_pmos"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
    return [list $logic_left $ring_bottom $cursor $ring_top]
}

set y [place_tracks nsd 0.5]
set n_top [expr {$y + 2.0 + [widest $nmos_row]}]
set y [place_tracks ngate [expr {$n_top + 2.5}]]
set y [place_tracks psd [expr {$y + 1.5}]]
set p_top [expr {$y + 2.0 + [widest $pmos_row]}]
set logic_top [place_tracks pgate [expr {$p_top + 2.5}]]

set n_ring [logic_row $nmos_row sg13_lv_nmos vss $n_top ngate nsd]
set p_ring [logic_row $pmos_row sg13_lv_pmos vdd $p_top pgate psd]

# ---------------------------------------------------------------------------
# PMOS current DAC
# ---------------------------------------------------------------------------

# 43 rows of ten 2 um by 1 um units: a dummy finger at each end of every row
# and a dummy row at top and bottom. Each row shares one gate, and the rows of
# every bit sit in pairs mirrored about the centre row. Drains alternate x y y x.
set unit_pitch 1.38
set row_pitch  2.9
set dac_x      [expr {$logic_left + 2.0 + 8.5}]
set dac_y0     [expr {$logic_top + 3.0 + 3.5}]
set dac_rows   43
set centre     21
set drain_net  {2 x 4 y 6 y 8 x}

proc contact_x {k} {global dac_x unit_pitch; expr {$dac_x + ($k - 5) * $unit_pitch}}
proc finger_x {f} {global dac_x unit_pitch; expr {$dac_x + ($f - 4.5) * $unit_pitch}}

set ring_left   [expr {[contact_x 0] - 1.15}]
set ring_right  [expr {[contact_x 10] + 1.15}]
set ring_bottom [expr {$dac_y0 - 1.275 - 0.9}]
set ring_top    [expr {$dac_y0 + ($dac_rows - 1) * $row_pitch + 1.275 + 0.9}]
set pair_y      [expr {$ring_top + 5.0}]

for {set row 0} {$row < $dac_rows} {incr row} {
    set y [expr {$dac_y0 + $row * $row_pitch}]
    set distance [expr {abs($row - $centre)}]
    if {$distance == 0} {
        set net gate0
    } elseif {$distance <= [llength $dac_order]} {
        set net [lindex $dac_order [expr {$distance - 1}]]
    } else {
        set net vdd
    }

    # The outer dummy rows take no drain vias, so the x and y columns can
    # cross them on Metal2.
    set drain_vias [expr {$distance > [llength $dac_order] ? 0 : 100}]
    transistor dac_$row sg13_lv_pmos $dac_x $y [list w 2 l 1 nf 10 botc 0 viadrn $drain_vias]

    # end fingers tied off through contact 0 and contact 10
    foreach k {0 10} f {0 9} {
        set cx [contact_x $k]
        rect m1 [expr {$cx - 0.15}] [expr {$y + 0.6}] [expr {$cx + 0.15}] [expr {$y + 1.205}]
        rect m1 [expr {min($cx, [finger_x $f]) - 0.15}] [expr {$y + 1.045}] \
            [expr {max($cx, [finger_x $f]) + 0.15}] [expr {$y + 1.205}]
    }

    # Dummy rows hold their gates at vdd. The inner ones keep their drains on
    # the x and y columns, so every active row sees the same neighbours.
    if {$net eq "vdd"} {
        rect m1 [expr {[finger_x 0] - 0.48}] [expr {$y + 1.045}] \
            [expr {[finger_x 9] + 0.48}] [expr {$y + 1.205}]
        if {$distance > [llength $dac_order]} {
            rect m1 [expr {[contact_x 0] - 0.15}] [expr {$y - 0.245}] \
                [expr {[contact_x 10] + 0.15}] [expr {$y + 0.055}]
        }
        continue
    }

    # gate strap, then up to Metal5 and out to the riser
    rect m1 [expr {[finger_x 1] - 0.48}] [expr {$y + 1.045}] \
        [expr {[finger_x 8] + 0.48}] [expr {$y + 1.205}]
    set gx [finger_x 4]
    set gy [expr {$y + 1.125}]
    pad m1 $gx $gy
    stack $gx $gy 1 5
    rect m5 [expr {$riser_x($net) - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    via 4 $riser_x($net) $gy
    lappend reach($net) $gy
}

# source columns run onto the tap ring, drain columns up past it to the pair
foreach k {0 1 3 5 7 9 10} {
    set cx [contact_x $k]
    rect m2 [expr {$cx - 0.1}] $ring_bottom [expr {$cx + 0.1}] $ring_top
    via 1 $cx $ring_bottom
    via 1 $cx $ring_top
}
set first_y [expr {$dac_y0 + $row_pitch - 0.095}]
foreach {k net} $drain_net {
    set cx [contact_x $k]
    set tap_y [expr {$pair_y + ($net eq "x" ? 1.5 : -1.5)}]
    rect m2 [expr {$cx - 0.1}] [expr {$first_y - 0.9}] [expr {$cx + 0.1}] $tap_y
    via 2 $cx $tap_y
    pad m3 $cx $tap_y
    via 3 $cx $tap_y
}

box values [snap $ring_left]um [snap $ring_bottom]um [snap $ring_right]um [snap $ring_top]um
sg13g2::nwell_draw

# ---------------------------------------------------------------------------
# Cross-coupled pair
# ---------------------------------------------------------------------------

# ABBA halves of 6 fingers between the gate capacitors of x (CX) and y (CY),
# with a dummy finger at each end, in one tap ring. Drains strap on Metal3,
# x above the shared source strap and y below it. The capacitors' sources
# and drains all go to the source strap. The row sits above the DAC, with its
# tap ring at the cell's left edge.
set pair_pitch 0.51
set pair_ring_left 0.5
set pair_left  [expr {$pair_ring_left + 1.0}]
set halves {dummy 1 CX 12 A 6 B 6 B 6 A 6 CY 12 dummy 1}
set middle [expr {[llength $halves] / 4}]

set cursor $pair_left
set index 0
foreach {half nf} $halves {
    set width [expr {$nf * $pair_pitch + 0.3}]
    set x [expr {$cursor + $width / 2.0}]
    transistor pair_$index sg13_lv_nmos $x $pair_y \
        [list w 5 l 0.13 nf $nf viagate [expr {$nf > 1 ? 100 : 0}] conn_gates [expr {$nf > 1}]]
    incr index
    for {set contact 0} {$contact <= $nf} {incr contact} {
        set cx [expr {$x + ($contact - $nf / 2.0) * $pair_pitch}]
        if {$contact % 2 == 0 || $half in {dummy CX CY}} {
            via 2 $cx $pair_y 0.6
        } elseif {$half eq "A"} {
            via 2 $cx [expr {$pair_y + 1.5}] 0.6
        } else {
            via 2 $cx [expr {$pair_y - 1.5}] 0.6
        }
    }

    # each half's gates reach the other half's drain strap, over a middle finger
    set jx [expr {$x + ($index <= $middle ? 0.255 : -0.255)}]
    if {$half in {B CX}} {
        via 2 $jx [expr {$pair_y + 2.72}]
        rect m3 [expr {$jx - 0.3}] [expr {$pair_y + 0.9}] [expr {$jx + 0.3}] [expr {$pair_y + 2.87}]
    } elseif {$half in {A CY}} {
        via 2 $jx [expr {$pair_y - 2.72}]
        rect m3 [expr {$jx - 0.3}] [expr {$pair_y - 2.87}] [expr {$jx + 0.3}] [expr {$pair_y - 0.9}]
    }
    if {$half ne "dummy"} {
        foreach offset {-1.5 1.5} {
            lappend strap_vias [expr {$x + $offset}]
        }
    }
    set cursor [expr {$cursor + $width + 0.6}]
}
set pair_right [expr {$cursor - 0.6}]
set pair_ring_right [expr {$pair_right + 1.0}]

# dummy gates to the ring
foreach side {1 -1} {
    set gy [expr {$pair_y + $side * 2.72}]
    rect m1 $pair_ring_left [expr {$gy - 0.105}] [expr {$pair_left + 0.405}] [expr {$gy + 0.105}]
    rect m1 [expr {$pair_right - 0.405}] [expr {$gy - 0.105}] $pair_ring_right [expr {$gy + 0.105}]
}

rect m3 $pair_left [expr {$pair_y + 0.9}] $pair_right [expr {$pair_y + 2.1}]
rect m3 $pair_left [expr {$pair_y - 2.1}] $pair_right [expr {$pair_y - 0.9}]
rect m3 [expr {$pair_ring_left - 0.2}] [expr {$pair_y - 0.5}] [expr {$pair_ring_right + 0.2}] [expr {$pair_y + 0.5}]
foreach x [list $pair_ring_left $pair_ring_right] {
    stack $x $pair_y 1 3
}

box values [snap $pair_ring_left]um [snap [expr {$pair_y - 3.7}]]um \
    [snap $pair_ring_right]um [snap [expr {$pair_y + 3.7}]]um
sg13g2::subconn_guard_draw

# Mirrored Metal4 straps run from the DAC's drain columns over the pair's drain
# straps to the ports at the cell's left edge.
set strap_left [expr {$pair_ring_left - 0.2}]
foreach net {x y} side {1 -1} column {8 6} {
    set near [expr {$pair_y + $side * 0.9}]
    set far  [expr {$pair_y + $side * 2.1}]
    rect m4 $strap_left $near [expr {[contact_x $column] + 0.3}] $far
    foreach x $strap_vias {
        via 3 $x [expr {$pair_y + $side * 1.5}]
    }
    label_port $net m4 $strap_left $near [expr {$strap_left + 1.0}] $far
}

# ---------------------------------------------------------------------------
# Risers, supplies and ports
# ---------------------------------------------------------------------------

foreach channel {nsd ngate psd pgate} {finish_tracks $channel}

foreach net $risers {
    set ys [lsort -real $reach($net)]
    set x $riser_x($net)
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
    if {$net in $port_nets} {
        label_port $net m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$x + 0.2}] [expr {[lindex $ys 0] + 0.3}]
    }
}

# vdd from the logic's n-tap ring to the DAC's, on Metal5
set logic_vdd_x [lindex $p_ring 2]
set logic_vdd_y [expr {([lindex $p_ring 1] + [lindex $p_ring 3]) / 2.0}]
set dac_vdd_x   [expr {([contact_x 0] + [contact_x 1]) / 2.0}]
set turn        [expr {$ring_bottom - 1.5}]
stack $logic_vdd_x $logic_vdd_y 1 5
stack $dac_vdd_x $ring_bottom 1 5
rect m5 [expr {$logic_vdd_x - 0.3}] $logic_vdd_y [expr {$logic_vdd_x + 0.3}] [expr {$turn + 0.3}]
rect m5 [expr {$dac_vdd_x - 0.3}] [expr {$turn - 0.3}] [expr {$logic_vdd_x + 0.3}] [expr {$turn + 0.3}]
rect m5 [expr {$dac_vdd_x - 0.3}] [expr {$turn - 0.3}] [expr {$dac_vdd_x + 0.3}] $ring_bottom

# vss from the pair's p-tap ring to the logic's, on Metal4
set pair_vss_x  [expr {$pair_ring_right - 1.0}]
set pair_vss_y  [expr {$pair_y - 3.7}]
set logic_vss_x [lindex $n_ring 2]
set logic_vss_y [expr {([lindex $n_ring 1] + [lindex $n_ring 3]) / 2.0}]
set drop        [expr {max($logic_vss_x, $pair_ring_right + 2.0)}]
stack $pair_vss_x $pair_vss_y 1 4
stack $logic_vss_x $logic_vss_y 1 4
rect m4 [expr {$pair_vss_x - 0.3}] [expr {$pair_vss_y - 0.3}] [expr {$drop + 0.3}] [expr {$pair_vss_y + 0.3}]
rect m4 [expr {$drop - 0.3}] [expr {$logic_vss_y - 0.3}] [expr {$drop + 0.3}] [expr {$pair_vss_y + 0.3}]
rect m4 [expr {$logic_vss_x - 0.3}] [expr {$logic_vss_y - 0.3}] [expr {$drop + 0.3}] [expr {$logic_vss_y + 0.3}]

label_port vdd m1 [expr {$ring_left + 2.0}] [expr {$ring_top - 0.08}] [expr {$ring_left + 3.0}] [expr {$ring_top + 0.08}]
label_port vss m1 [expr {$pair_ring_left + 2.0}] [expr {$pair_y + 3.62}] [expr {$pair_ring_left + 3.0}] [expr {$pair_y + 3.78}]

# ---------------------------------------------------------------------------
# Save
# ---------------------------------------------------------------------------

select top cell
puts "negr_pair size [box width] by [box height]"
save negr_pair
writeall force negr_pair {*}[lmap {key name} [array get cells] {set name}]
gds write negr_pair.gds
quit -noprompt
