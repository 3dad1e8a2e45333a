# SMDAC core layout

# Sizes of the leaf schematics, in um. A device is drawn as equal units of the kit's
# generators (w a finger, nf fingers a unit) and netgen merges the parallel units, so a
# resize edits only these numbers.

# capacitor array: Cu of 0.5 pF
set unit_cap 15.66

# stage switches: XMphp and XMphn, XMpsap* and XMphs*, XMpd*, the DAC NMOS and PMOS
set switch_a {w 10 l 0.15 units 4}
set switch_s {w 10 l 0.15 units 2}
set switch_pd {w 8 l 0.15 units 2}
set switch_dac_n {w 10 l 0.15 units 1}
set switch_dac_p {w 10 l 0.15 units 2}

# opamp: XM1 and XM2, XMtail, XM5 and XM6, XM7 and XM8, XMc, XMd, XMon*, XMop*
set amp_input {w 15 l 0.5 nf 4 units 8}
set amp_tail {w 11 l 1 nf 2 units 4}
set amp_cascode {w 5 l 0.3 nf 2 units 2}
set amp_load {w 5 l 0.5 nf 2 units 2}
set amp_control {w 4 l 1 nf 1 units 2}
set amp_diode {w 3.7 l 0.5 nf 1 units 1}
set amp_out_n {w 5 l 0.5 nf 2 units 10}
set amp_out_p {w 10 l 0.5 nf 2 units 6}

# opamp passives: Cc, Cls, Col, Rz, Rb, Rsn and Rsp, Rsd
set amp_miller 40
set amp_shift 27.24
set amp_output 27.4
set amp_zero {w 4 l 1}
set amp_shift_bias {w 0.35 l 80}
set amp_source {w 2.85 l 3.5}
set amp_diode_source {w 0.69 l 5.3}

# bias: XMref, XMb1, XMb4 and XMb5; XMcr; XMrep; XMnc, XMb2 and XMnd; XMb3 and XMncr; XRnd
set bias_mirror_p {w 4 l 1 nf 1}
set bias_level_p {w 4.3 l 1 nf 1}
set bias_replica {w 6 l 0.5 nf 2}
set bias_mirror_n {w 1 l 1 nf 1}
set bias_level_n {w 4 l 2 nf 2 units 2}
set bias_degeneration {w 0.69 l 19.5}

# CMFB: sense and refresh capacitors, the NMOS switches, XMrefp
set cmfb_cap 6.92
set cmfb_switch_n {w 1 l 0.15 nf 1}
set cmfb_switch_p {w 2 l 0.15 nf 1}

set out build/layout
file mkdir $out/cells
set top smdac_core

# Geometry helpers, all in um on the 5 nm grid

proc ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [ongrid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# The centre goes on the grid first, so a cut box keeps its exact size.
proc square {layer x y size} {
    set x [ongrid $x]
    set y [ongrid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pads go down before the cut, which Magic paints as a contact over both metals.
proc via {kind x y} {
    switch $kind {
        mcon {square locali $x $y 0.33; square metal1 $x $y 0.35; square mcon $x $y 0.17}
        via1 {square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26}
        via2 {square metal2 $x $y 0.40; square metal3 $x $y 0.5; square via2 $x $y 0.28}
        via3 {square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32}
    }
}

proc stack {x y from to} {
    set kinds {mcon via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y
    }
}

proc label_pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Kit generators

proc magrects {name layer} {
    set file [open $::out/cells/$name.mag]
    set scale 1.0
    set inside 0
    set found {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
            set inside [expr {$section eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $file
    return $found
}

proc generate {name generator parameters} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $merged
    property library sky130
    property gencell $generator
    property parameters $merged
    cellname filepath $name $::out/cells
    save
    popstack
    return $name
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# MOS unit: source and drain columns, top gate pads and the guard ring, from the generated cell
proc mos {type w l nf} {
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    generate $name sky130_fd_pr__${type}_01v8 [list w $w l $l nf $nf botc 0]
    if {[info exists ::mos_geometry($name)]} {
        return $name
    }
    set half [expr {$w / 2.0}]
    set columns {}
    set gates {}
    foreach r [magrects $name viali] {
        lassign $r a b c d
        set x [expr {($a + $c) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        if {abs($y) < $half} {
            lappend columns $x
        } else {
            lappend gates [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
        }
    }
    set tap [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
    set ring [bounds [magrects $name $tap]]
    lassign $ring rx1 ry1 rx2 ry2
    dict set g columns [lsort -real $columns]
    dict set g gates [bounds $gates]
    dict set g w $w
    dict set g ring_x [expr {$rx2 - 0.085}]
    dict set g ring_y [expr {$ry2 - 0.085}]
    dict set g ring_bottom [expr {$ry1 + 0.085}]
    set ::mos_geometry($name) $g
    return $name
}

# Row of equal units. roles maps each pattern letter to its gate, drain and source nets; the
# letter D is a dummy with every terminal on the body net. Gate nets get m2 tracks above the
# row, source and drain nets m2 tracks below it, and the body an m2 track on the ring.
# The row is placed by its unit centre line, or by its top or bottom edge with align.
proc mosrow {cell x0 y0 pattern roles body {order {}} {align centre}} {
    set g $::mos_geometry($cell)
    set pitch [expr {2.0 * [dict get $g ring_x]}]
    set half [expr {[dict get $g w] / 2.0}]
    lassign [dict get $g gates] gx1 gy1 gx2 gy2
    set count [llength $pattern]
    set x_end [expr {$x0 + $count * $pitch}]

    # tracks
    set gate_nets {}
    set sd_nets $order
    foreach letter $pattern {
        if {$letter eq "D"} continue
        set gate [dict get $roles $letter g]
        if {[lsearch -exact $gate_nets $gate] < 0} {lappend gate_nets $gate}
        foreach term {d s} {
            set net [dict get $roles $letter $term]
            if {[lsearch -exact $sd_nets $net] < 0} {lappend sd_nets $net}
        }
    }
    if {$align eq "top"} {
        set y0 [expr {$y0 - [dict get $g ring_y] - 0.8 * [llength $gate_nets] - 0.2}]
    } elseif {$align eq "bottom"} {
        set y0 [expr {$y0 - [dict get $g ring_bottom] + 0.8 * [llength $sd_nets] + 0.2}]
    }
    set ring_top [expr {$y0 + [dict get $g ring_y]}]
    set ring_bottom [expr {$y0 + [dict get $g ring_bottom]}]
    set result [dict create x1 $x0 x2 $x_end]
    set index 0
    foreach net $gate_nets {
        incr index
        set y [expr {$ring_top + 0.8 * $index}]
        hwire metal2 $y $x0 $x_end
        dict set result g:$net $y
    }
    dict set result top [expr {$ring_top + 0.8 * $index + 0.2}]
    set index 0
    foreach net $sd_nets {
        incr index
        set y [expr {$ring_bottom - 0.8 * $index}]
        hwire metal2 $y $x0 $x_end
        dict set result sd:$net $y
    }
    dict set result bottom [expr {$ring_bottom - 0.8 * $index - 0.2}]
    hwire metal2 $ring_top $x0 $x_end
    dict set result body $ring_top

    # body ties on the ring
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        via mcon $x $ring_top
        via via1 $x $ring_top
    }

    set centres {}
    set k 0
    foreach letter $pattern {
        set cx [expr {$x0 + ($k + 0.5) * $pitch}]
        lappend centres $cx
        place $cell $cx $y0
        set columns [dict get $g columns]
        set first [expr {$cx + [lindex $columns 0] - 0.115}]
        set last [expr {$cx + [lindex $columns end] + 0.115}]
        if {$letter eq "D"} {
            rect metal1 $first [expr {$y0 + $half - 0.2}] $last [expr {$y0 + $gy2}]
            rect metal1 [expr {$cx - 0.15}] [expr {$y0 + $gy1}] [expr {$cx + 0.15}] [expr {$ring_top + 0.15}]
            via via1 $cx $ring_top
        } else {
            # gate strap and riser
            rect metal1 [expr {$cx + $gx1}] [expr {$y0 + $gy1}] [expr {$cx + $gx2}] [expr {$y0 + $gy2}]
            set y [dict get $result g:[dict get $roles $letter g]]
            rect metal1 [expr {$cx - 0.15}] [expr {$y0 + $gy1}] [expr {$cx + 0.15}] [expr {$y + 0.15}]
            via via1 $cx $y
            # source and drain columns down to their tracks
            set j 0
            foreach column $columns {
                set net [dict get $roles $letter [expr {$j % 2 ? "d" : "s"}]]
                set x [expr {$cx + $column}]
                set y [dict get $result sd:$net]
                rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y0 - $half + 0.1}]
                via via1 $x $y
                incr j
            }
        }
        incr k
    }
    dict set result centres $centres
    return $result
}

# MIM unit: bottom plate, top plate and the bottom-plate contact strip
proc mim {w l} {
    set name [string map {. p} "mim_w${w}_l${l}"]
    generate $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    if {![info exists ::mim_geometry($name)]} {
        dict set g bottom [bounds [magrects $name metal3]]
        lassign [bounds [magrects $name mimcapcontact]] a b c d
        dict set g top [list [expr {$a - 0.005}] [expr {$b - 0.005}] [expr {$c + 0.005}] [expr {$d + 0.005}]]
        lassign [bounds [magrects $name via3]] a b c d
        dict set g strip [list [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]]
        set ::mim_geometry($name) $g
    }
    return $name
}

# High-resistance poly unit: its two terminal pads and its guard ring
proc res {w l} {
    foreach {limit generator} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {$w <= $limit + 1e-6} break
    }
    set name [string map {. p} "res_w${w}_l${l}"]
    generate $name sky130_fd_pr__res_high_po_$generator [list w $w l $l]
    if {![info exists ::res_geometry($name)]} {
        set upper {}
        set lower {}
        foreach r [magrects $name metal1] {
            if {[lindex $r 1] > 0} {lappend upper $r} else {lappend lower $r}
        }
        dict set g upper [bounds $upper]
        dict set g lower [bounds $lower]
        lassign [bounds [magrects $name psubdiffcont]] a b c d
        dict set g ring [list [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]]
        set ::res_geometry($name) $g
    }
    return $name
}

load ${top}_placed
cellname filepath ${top}_placed $out

# Routing helpers

proc repeat {letter count} {
    return [lrepeat $count $letter]
}

proc abba {count {first A} {second B}} {
    set letters {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend letters [expr {($i % 4 == 0 || $i % 4 == 3) ? $first : $second}]
    }
    return $letters
}

proc mosof {type size} {
    return [mos $type [dict get $size w] [dict get $size l] [dict get $size nf]]
}

# extend a row's track to x and drop a via2 onto the riser there
proc reach {row key x} {
    set y [dict get $row $key]
    if {$x > [dict get $row x2]} {
        hwire metal2 $y [dict get $row x2] $x
    } elseif {$x < [dict get $row x1]} {
        hwire metal2 $y $x [dict get $row x1]
    }
    via via2 $x $y
    return $y
}

proc riser {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.5
}

# one m3 riser at x through the given tracks (row key pairs) and extra heights
proc gather {x tracks {heights {}}} {
    set ys $heights
    foreach {row key} $tracks {
        lappend ys [reach $row $key $x]
    }
    riser $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    return $ys
}

proc pin_down {net x y} {
    rect metal3 [expr {$x - 0.25}] $::edge_bottom [expr {$x + 0.25}] $y
    label_pin $net metal3 $x [expr {$::edge_bottom + 0.3}]
}

proc pin_up {net x y} {
    rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $::edge_top
    label_pin $net metal3 $x [expr {$::edge_top - 0.3}]
}

proc mimpair {cell x top_y} {
    lassign [dict get $::mim_geometry($cell) bottom] x1 y1 x2 y2
    set y [expr {$top_y - $y2}]
    set first [expr {$x - $x1}]
    set second [expr {$first + $x2 - $x1 + 2.5}]
    place $cell $first $y
    place $cell $second $y
    return [list $first $second $y]
}

proc putres {cell x y} {
    place $cell $x $y
    return [list $x $y]
}

# A via never lands on a terminal's own contacts, so each terminal gets an m1 stub out across
# the ring to the right; returns the stub ends and the ring's lower left corner.
proc res_ends {cell at} {
    lassign $at x y
    set g $::res_geometry($cell)
    lassign [dict get $g ring] a b c d
    set out [expr {$x + $c + 0.7}]
    set ends {}
    foreach side {upper lower} {
        lassign [dict get $g $side] p q r t
        set ty [expr {$y + ($q + $t) / 2.0}]
        rect metal1 $x [expr {$ty - 0.15}] [expr {$out + 0.16}] [expr {$ty + 0.15}]
        lappend ends [list $out $ty]
    }
    return [concat $ends [list [list [expr {$x + $a}] [expr {$y + $b}]]]]
}

# Capacitor array

# Rows from the bottom: dummies, Cs, Cfs and Cff, Cfs and Cff, Cs, dummies, with a dummy unit at
# each end of every row. Each capacitor of both sides has its centroid at the array centre.
# A unit's top plate couples to the bottom-plate strip of its left neighbour, so the order in
# the Cfs and Cff rows gives each virtual ground one such neighbour from the other side's b and
# one from the other side's output; Cfs and Cff then lose the same charge to the far side.
set array_rows {
    {D  D  D  D  D  D}
    {D  Sn Sp Sn Sp D}
    {D  Bp Bn Fn Fp D}
    {D  Fp Fn Bn Bp D}
    {D  Sp Sn Sp Sn D}
    {D  D  D  D  D  D}
}
set unit_nets {
    Sp {sp ap} Sn {sn an} Fp {vgp voutp} Fn {vgn voutn} Bp {vgp bp} Bn {vgn bn}
}

# Each row's tabs leave on one side, bottom plate (m3) and top plate (m4) at their own offsets,
# so the Cs rows face the outer channels and never the top plates of Cfs and Cff.
set row_tabs {
    {}
    {down -5.0 2.0}
    {up -3.0 3.0}
    {down -6.0 0.0}
    {up -5.0 2.0}
    {}
}
set cap_gap 2.0
set channel 6.4
set middle 8.0
set shield_gap 3.6
set row_gaps [list $channel $shield_gap $middle $shield_gap $channel]
set bus_pitch 0.8
set outer_buses {ap sp sn an}
set middle_buses {voutp vgp bp bn vgn voutn}

set array_x 23.0
set array_y 12.0

set cu [mim $unit_cap $unit_cap]
lassign [dict get $mim_geometry($cu) bottom] bx1 by1 bx2 by2
lassign [dict get $mim_geometry($cu) top] tx1 ty1 tx2 ty2
lassign [dict get $mim_geometry($cu) strip] sx1 sy1 sx2 sy2
set plate_w [expr {$bx2 - $bx1}]
set plate_h [expr {$by2 - $by1}]
set pitch_x [expr {$plate_w + $cap_gap}]
set array_right [expr {$array_x + 6 * $plate_w + 5 * $cap_gap}]

# plate edges and centres of every row and column
set y $array_y
for {set r 0} {$r < 6} {incr r} {
    set plate_bottom($r) $y
    set plate_top($r) [expr {$y + $plate_h}]
    set row_y($r) [expr {$y - $by1}]
    if {$r < 5} {
        set y [expr {$y + $plate_h + [lindex $row_gaps $r]}]
    }
}
set array_top $plate_top(5)
for {set c 0} {$c < 6} {incr c} {
    set column_x($c) [expr {$array_x + $c * $pitch_x - $bx1}]
}

# bus heights
set index 0
foreach net $outer_buses {
    set bus_top($net) [expr {$plate_top(4) + 2.0 + $index * $bus_pitch}]
    set bus_bottom($net) [expr {$plate_bottom(1) - 2.0 - $index * $bus_pitch}]
    incr index
}
set index 0
foreach net $middle_buses {
    set bus_middle($net) [expr {$plate_bottom(3) - 2.0 - $index * $bus_pitch}]
    incr index
}

proc bus_of {r net} {
    if {$r == 4} {return $::bus_top($net)}
    if {$r == 1} {return $::bus_bottom($net)}
    return $::bus_middle($net)
}

# units and tabs
foreach r {0 1 2 3 4 5} {
    set c 0
    foreach kind [lindex $array_rows $r] {
        set cx $column_x($c)
        set cy $row_y($r)
        place $cu $cx $cy
        if {$kind eq "D"} {
            # dummy: top plate onto the bottom-plate strip
            rect metal4 [expr {$cx + $tx2 - 0.3}] [expr {$cy - 6.0}] [expr {$cx + $sx2}] [expr {$cy + 6.0}]
        } else {
            lassign [dict get $unit_nets $kind] top_net bottom_net
            lassign [lindex $row_tabs $r] side bottom_dx top_dx
            set sign [expr {$side eq "up" ? 1 : -1}]
            set plate_edge [expr {$cy + $sign * $by2}]
            set top_edge [expr {$cy + $sign * $ty2}]
            set y [bus_of $r $bottom_net]
            vwire metal3 [expr {$cx + $bottom_dx}] $plate_edge $y 0.8
            via via2 [expr {$cx + $bottom_dx}] $y
            lappend bus_points($r,$bottom_net) [expr {$cx + $bottom_dx}]
            set y [bus_of $r $top_net]
            vwire metal4 [expr {$cx + $top_dx}] $top_edge $y 0.8
            stack [expr {$cx + $top_dx}] $y 2 4
            lappend bus_points($r,$top_net) [expr {$cx + $top_dx}]
        }
        incr c
    }
}

# dummy ring, joined on m3 and m4 across every gap
for {set c 0} {$c < 5} {incr c} {
    foreach r {0 5} {
        set cx $column_x($c)
        set cy $row_y($r)
        rect metal3 [expr {$cx + $bx2 - 0.5}] [expr {$cy - 6.0}] [expr {$cx + $pitch_x + $bx1 + 0.5}] [expr {$cy + 6.0}]
        rect metal4 [expr {$cx + $sx1}] [expr {$cy - 6.0}] [expr {$cx + $pitch_x + $tx1 + 0.3}] [expr {$cy + 6.0}]
    }
}
for {set r 0} {$r < 5} {incr r} {
    foreach c {0 5} {
        set cx $column_x($c)
        rect metal3 [expr {$cx - 6.0}] [expr {$plate_top($r) - 0.5}] [expr {$cx + 6.0}] [expr {$plate_bottom([expr {$r + 1}]) + 0.5}]
        rect metal4 [expr {$cx - 6.0}] [expr {$row_y($r) + $ty2 - 0.3}] [expr {$cx + 4.0}] [expr {$row_y([expr {$r + 1}]) + $ty1 + 0.3}]
    }
}

# ground shields between the Cs rows and the Cfs and Cff rows
foreach r {1 3} {
    set y [expr {($plate_top($r) + $plate_bottom([expr {$r + 1}])) / 2.0}]
    hwire metal3 $y $column_x(0) $column_x(5) 0.8
    hwire metal4 $y $column_x(0) $column_x(5) 0.8
}

proc middle_start {net} {
    return [lindex [lsort -real [concat $::bus_points(2,$net) $::bus_points(3,$net)]] 0]
}

# Edges and supply rails: vss, vdda and vcmi along the bottom, vdda along the top
set edge_bottom 0.0
set rail_vss 1.0
set rail_vdda_low 2.6
set rail_vcmi 4.2
set rail_vdda_high [expr {$array_top + 2.0}]
set edge_top [expr {$array_top + 4.0}]

# a plates leave on the left, s plates and the middle channel on the right
set a_x(ap) [expr {$array_x - 3.0}]
set a_x(an) [expr {$array_x - 4.5}]
set s_x(sp) [expr {$array_right + 3.0}]
set s_x(sn) [expr {$array_right + 4.5}]

# The a and s lines of each side run on beside each other across the array, so Cs gains the
# same wiring capacitance in parallel as Cfs and Cff gain from the middle channel.
set trim_a_end [expr {$array_right + 2.0}]
set trim_s_start [expr {$array_x - 2.0}]
foreach net {ap an} {
    foreach r {1 4} {
        set y [bus_of $r $net]
        hwire metal2 $y $a_x($net) [expr {max([lindex [lsort -real $bus_points($r,$net)] end], $trim_a_end)}]
        via via2 $a_x($net) $y
    }
    vwire metal3 $a_x($net) $bus_bottom($net) $bus_top($net) 0.8
}
foreach net {sp sn} {
    foreach r {1 4} {
        set y [bus_of $r $net]
        hwire metal2 $y [expr {min([lindex [lsort -real $bus_points($r,$net)] 0], $trim_s_start)}] $s_x($net)
        via via2 $s_x($net) $y
    }
    vwire metal3 $s_x($net) $bus_bottom($net) $bus_top($net) 0.8
}

# The middle channel rises to m4 beyond the dummy column, to pass over the switches.
set index 0
foreach net $middle_buses {
    set x [expr {$array_right + 1.0 + ($index % 2) * 0.8}]
    hwire metal2 $bus_middle($net) [middle_start $net] $x
    stack $x $bus_middle($net) 2 4
    set middle_x($net) $x
    incr index
}

# dummy ring to ground
foreach c {0 5} {
    set x $column_x($c)
    vwire metal3 $x $rail_vss $plate_bottom(0) 0.8
    via via2 $x $rail_vss
}

# Input plate switches

set cell [mos nfet [dict get $switch_a w] [dict get $switch_a l] 1]
set count [dict get $switch_a units]
set middle_y [expr {($array_y + $array_top) / 2.0}]
set a_row [mosrow $cell 3.0 $middle_y [concat [repeat A $count] [repeat B $count]] \
    {A {g ph d ap s vcmi} B {g ph d an s vcmi}} vss {ap an vcmi}]
foreach net {ap an} {
    set y [reach $a_row sd:$net $a_x($net)]
    hwire metal2 $y 0.2 [dict get $a_row x1]
    label_pin $net metal2 0.3 $y
}
gather 17.0 [list $a_row sd:vcmi] $rail_vcmi
via via2 17.0 $rail_vcmi
gather 0.8 [list $a_row body] $rail_vss
via via2 0.8 $rail_vss
pin_down ph 2.0 [reach $a_row g:ph 2.0]

# Stage switches beside the array

set side_x [expr {$s_x(sn) + 1.5}]
set switch_x [expr {$side_x + 1.5}]

set cell [mos pfet [dict get $switch_dac_p w] [dict get $switch_dac_p l] 1]
set count [dict get $switch_dac_p units]
set dp_row [mosrow $cell $switch_x $array_top [concat [repeat A $count] [repeat B $count]] \
    {A {g dac_p_b d bp s vrefp} B {g dac_n_b d bn s vrefp}} vdda {bp bn vrefp} top]

set cell [mos nfet [dict get $switch_s w] [dict get $switch_s l] 1]
set count [dict get $switch_s units]
set sp_row [mosrow $cell $switch_x [expr {[dict get $dp_row bottom] - 1.5}] \
    [concat [repeat P $count] [repeat Q $count]] \
    {P {g psap d sp s vcmi} Q {g ph_s d sp s vgp}} vss {sp vgp vcmi} top]
set sn_row [mosrow $cell $switch_x [expr {[dict get $sp_row bottom] - 1.5}] \
    [concat [repeat T $count] [repeat R $count]] \
    {R {g ph_s d sn s vgn} T {g psap d sn s vcmi}} vss {sn vgn vcmi} top]

set cell [mos nfet [dict get $switch_pd w] [dict get $switch_pd l] 1]
set count [dict get $switch_pd units]
set pd_row [mosrow $cell $switch_x [expr {[dict get $sn_row bottom] - 1.5}] \
    [concat [repeat P $count] [repeat Q $count]] \
    {P {g pd d vgp s vcmi} Q {g pd d vgn s vcmi}} vss {vgp vgn vcmi} top]

set cell [mos nfet [dict get $switch_dac_n w] [dict get $switch_dac_n l] 1]
set count [dict get $switch_dac_n units]
set dn_row [mosrow $cell $switch_x [expr {[dict get $pd_row bottom] - 1.5}] \
    [concat [repeat A $count] [repeat B $count] [repeat C $count] [repeat E $count]] \
    {A {g dac_z d bp s vrefn} B {g dac_n d bp s vrefn} C {g dac_z d bn s vrefn} E {g dac_p d bn s vrefn}} \
    vss {bp bn vrefn} top]

reach $sp_row sd:sp $s_x(sp)
reach $sn_row sd:sn $s_x(sn)

# wells and bodies on the left
gather $side_x [list $sp_row body $sn_row body $pd_row body $dn_row body] $rail_vss
via via2 $side_x $rail_vss
gather $side_x [list $dp_row body] $rail_vdda_high
via via2 $side_x $rail_vdda_high

# The b risers come first, kept apart from the virtual-ground risers by the service slots.
set x [expr {max([dict get $sp_row x2], [dict get $dn_row x2]) + 1.2}]
foreach net {bp bn} {
    set riser($net) $x
    set x [expr {$x + 1.2}]
}

# phases, references and vcmi; a slot carries one net down and another up
set service_x [expr {$x + 0.3}]
proc slot {index} {
    return [expr {$::service_x + $index * 1.0}]
}
gather [slot 0] [list $sp_row sd:vcmi $sn_row sd:vcmi $pd_row sd:vcmi] $rail_vcmi
via via2 [slot 0] $rail_vcmi
set vrefp_link 8.0
set vrefn_link 6.5
pin_up vrefp [slot 1] [lindex [gather [slot 1] [list $dp_row sd:vrefp] $vrefp_link] 1]
via via2 [slot 1] $vrefp_link
via via3 [slot 1] $vrefp_link
pin_down vrefn [slot 2] [lindex [gather [slot 2] [list $dn_row sd:vrefn] $vrefn_link] 1]
via via2 [slot 2] $vrefn_link
via via3 [slot 2] $vrefn_link
pin_down pd [slot 3] [reach $pd_row g:pd [slot 3]]
pin_up psap [slot 3] [lindex [gather [slot 3] [list $sn_row g:psap $sp_row g:psap]] 0]
pin_down dac_z [slot 4] [reach $dn_row g:dac_z [slot 4]]
pin_up ph_s [slot 4] [lindex [gather [slot 4] [list $sn_row g:ph_s $sp_row g:ph_s]] 0]
pin_down dac_n [slot 5] [reach $dn_row g:dac_n [slot 5]]
pin_up dac_p_b [slot 5] [reach $dp_row g:dac_p_b [slot 5]]
pin_down dac_p [slot 6] [reach $dn_row g:dac_p [slot 6]]
pin_up dac_n_b [slot 6] [reach $dp_row g:dac_n_b [slot 6]]

# A grounded riser stands between the phase and reference risers and the virtual grounds, so
# each phase edge couples equally, and hardly at all, into both sides.
set shield_x [expr {[slot 6] + 1.1}]
riser $shield_x $rail_vss [expr {$edge_top - 1.0}]
via via2 $shield_x $rail_vss

# risers of the middle channel and of the opamp inputs; each joined pair sits side by side
set x [expr {$shield_x + 1.2}]
foreach net {voutp vgp opinn opinp vgn voutn} gap {2.4 1.2 1.2 1.2 2.4 1.2} {
    set riser($net) $x
    set x [expr {$x + $gap}]
}
foreach net {bp bn vgp vgn voutp voutn} {
    hwire metal4 $bus_middle($net) $middle_x($net) $riser($net)
    via via3 $riser($net) $bus_middle($net)
}

# The b lines run on past their risers as far as the output lines, so each virtual-ground line
# sees its Cfs side as long as its Cff side and the two capacitors stay equal.
foreach net {bp bn} {
    hwire metal4 $bus_middle($net) $riser($net) [expr {$riser(voutp) + 1.2}]
}
foreach net {bp bn} {
    pin_down $net $riser($net) [lindex [gather $riser($net) [list $dn_row sd:$net $dp_row sd:$net] $bus_middle($net)] 0]
}
pin_up vgp $riser(vgp) [lindex [gather $riser(vgp) [list $sp_row sd:vgp $pd_row sd:vgp] $bus_middle(vgp)] 0]
pin_up vgn $riser(vgn) [lindex [gather $riser(vgn) [list $sn_row sd:vgn $pd_row sd:vgn] $bus_middle(vgn)] 0]
foreach net {voutp voutn} {
    pin_down $net $riser($net) $bus_middle($net)
}

# Opamp

set lane_x [expr {$riser(voutn) + 1.5}]
foreach net {tail ibias vbnc vdda_low vss_amp} {
    set lane($net) $lane_x
    set lane_x [expr {$lane_x + 1.0}]
}
set amp_x [expr {$lane_x + 1.0}]
set amp_top $array_top

# main amplifier column, from the supply down
set tail_row [mosrow [mosof pfet $amp_tail] $amp_x $amp_top \
    [concat D [repeat T [dict get $amp_tail units]] D] {T {g ibias d tail s vdda}} vdda {tail vdda} top]
set half [expr {[dict get $amp_input units] / 2}]
set in_rows {}
set y [expr {[dict get $tail_row bottom] - 1.0}]
foreach {first second} {A B B A} {
    set row [mosrow [mosof pfet $amp_input] $amp_x $y [concat D [abba $half $first $second] D] \
        {A {g opinp d xp s tail} B {g opinn d xn s tail}} tail {xp xn tail} top]
    lappend in_rows $row
    set y [expr {[dict get $row bottom] - 1.0}]
}
lassign $in_rows in1_row in2_row
set units [dict get $amp_cascode units]
set cascode_row [mosrow [mosof nfet $amp_cascode] $amp_x $y [concat D [abba $units] D] \
    {A {g vbnc d xp s cascode_p} B {g vbnc d xn s cascode_n}} vss {xp xn cascode_p cascode_n} top]
set y [expr {[dict get $cascode_row bottom] - 1.0}]
set units [dict get $amp_load units]
set load_row [mosrow [mosof nfet $amp_load] $amp_x $y [concat D [abba $units] D] \
    {A {g vbn d cascode_p s source_p} B {g vbn d cascode_n s source_n}} vss \
    {cascode_p cascode_n source_p source_n} top]
set diode_row [mosrow [mosof nfet $amp_diode] [expr {[dict get $load_row x2] + 4.0}] $y \
    {E} {E {g vbn d vbn s source_d}} vss {vbn source_d} top]
set column_end [dict get $in1_row x2]

# tail, inputs, cascodes and loads
gather $lane(tail) [list $tail_row sd:tail $in1_row sd:tail $in1_row body $in2_row sd:tail $in2_row body]
foreach net {opinp opinn} {
    pin_up $net $riser($net) [lindex [gather $riser($net) [list $in2_row g:$net $in1_row g:$net]] end]
}
set cascode_x [expr {[dict get $load_row x2] + 1.0}]
gather $cascode_x [list $load_row sd:cascode_p $cascode_row sd:cascode_p]
gather [expr {$cascode_x + 1.0}] [list $load_row sd:cascode_n $cascode_row sd:cascode_n]
hwire metal2 [dict get $load_row g:vbn] [dict get $load_row x2] [dict get $diode_row x1]
hwire metal2 [dict get $load_row body] [dict get $load_row x2] [dict get $diode_row x1]
set vbn_x [expr {[dict get $diode_row x2] + 1.0}]
gather $vbn_x [list $diode_row g:vbn $diode_row sd:vbn]

# supplies of the column
gather [expr {[dict get $tail_row x2] + 1.0}] [list $tail_row sd:vdda $tail_row body] $rail_vdda_high
via via2 [expr {[dict get $tail_row x2] + 1.0}] $rail_vdda_high

# source resistors under the loads, their far ends and rings on vss
set source_res [res [dict get $amp_source w] [dict get $amp_source l]]
lassign [dict get $res_geometry($source_res) ring] x1 y1 x2 y2
set y [expr {[dict get $load_row bottom] - 2.0 - $y2}]
set source_at(p) [putres $source_res [expr {$amp_x + 2.0 - $x1}] $y]
set source_at(n) [putres $source_res [expr {$amp_x + 2.0 - $x1 + ($x2 - $x1) + 3.0}] $y]
set diode_res [res [dict get $amp_diode_source w] [dict get $amp_diode_source l]]
lassign [dict get $res_geometry($diode_res) ring] x1 y1 x2 y2
set diode_at [putres $diode_res [expr {[dict get $diode_row x2] + 2.2 - $x2 - 0.7}] \
    [expr {[dict get $diode_row bottom] - 2.0 - $y2}]]
set vss_line [expr {min([lindex $source_at(p) 1], [lindex $diode_at 1]) + $y1 - 1.5}]
foreach {track cell at row} [list sd:source_p $source_res $source_at(p) $load_row \
        sd:source_n $source_res $source_at(n) $load_row sd:source_d $diode_res $diode_at $diode_row] {
    lassign [res_ends $cell $at] upper lower ring
    lassign $upper x y
    stack $x $y 1 3
    riser $x $y [reach $row $track $x]
    lassign $lower x y
    vwire metal2 $x $y $vss_line
    via via1 $x $y
    set vss_end $x
    lassign $ring x y
    vwire metal2 $x $y $vss_line
    via mcon $x $y
    via via1 $x $y
}
hwire metal2 $vss_line $lane(vss_amp) $vss_end
via via2 $lane(vss_amp) $vss_line

# Bias

# XMc shares the row of the PMOS mirrors, so its units must be theirs.
foreach key {w l nf} {
    if {[dict get $amp_control $key] != [dict get $bias_mirror_p $key]} {
        error "amp_control and bias_mirror_p must have the same unit to share a row"
    }
}
set bias_top [expr {$vss_line - 1.5}]
set bias_p_row [mosrow [mosof pfet $bias_mirror_p] $amp_x $bias_top \
    [concat R B C F [repeat K [dict get $amp_control units]]] \
    {R {g ibias d ibias s vdda} B {g ibias d vbm s vdda} C {g ibias d vbnc s vdda} \
     F {g ibias d vcn s vdda} K {g opcmc d vbn s vdda}} \
    vdda {ibias vbm vbnc vcn vbn vdda} top]
set bias_n_row [mosrow [mosof nfet $bias_mirror_n] $amp_x [expr {[dict get $bias_p_row bottom] - 1.5}] {N B E} \
    {N {g vbm d vbm s vss} B {g vbm d vbo s vss} E {g vbnc d vbnc s degenerated}} \
    vss {vbm vbo vbnc degenerated vss} top]
set bias_x [expr {[dict get $bias_p_row x2] + 1.0}]
gather $bias_x [list $bias_p_row sd:vbm $bias_n_row g:vbm $bias_n_row sd:vbm]
gather $vbn_x [list $bias_p_row sd:vbn $diode_row sd:vbn]
gather $lane(ibias) [list $bias_p_row sd:ibias $bias_p_row g:ibias $tail_row g:ibias]
pin_up ibias $lane(ibias) [dict get $tail_row g:ibias]
gather $lane(vbnc) [list $bias_n_row sd:vbnc $bias_n_row g:vbnc $bias_p_row sd:vbnc $cascode_row g:vbnc]
gather $lane(vdda_low) [list $bias_p_row sd:vdda $bias_p_row body] $rail_vdda_low
via via2 $lane(vdda_low) $rail_vdda_low

# CMFB level: a matched NMOS pair sets vcmref against the replica PMOS
set y [expr {[dict get $bias_n_row bottom] - 1.5}]
set level_row [mosrow [mosof nfet $bias_level_n] $amp_x $y [abba [dict get $bias_level_n units]] \
    {A {g vcn d vcmref s vss} B {g vcn d vcn s vss}} vss {vcmref vcn vss} top]
set vcmref_x [expr {[dict get $level_row x2] + 1.0}]
set cmref_row [mosrow [mosof pfet $bias_level_p] [expr {$vcmref_x + 1.5}] $y {M} \
    {M {g vcmref d vcmref s vdda}} vdda {vcmref vdda} top]
gather [expr {$amp_x - 1.0}] [list $bias_p_row sd:vcn $level_row g:vcn $level_row sd:vcn]
set vcmref_link 9.5
gather $vcmref_x [list $level_row sd:vcmref $cmref_row g:vcmref $cmref_row sd:vcmref] $vcmref_link
stack $vcmref_x $vcmref_link 2 4
label_pin vcmref metal3 $vcmref_x [dict get $level_row sd:vcmref]
gather $lane(vss_amp) [list $level_row sd:vss $level_row body $bias_n_row sd:vss $bias_n_row body \
    $load_row body $cascode_row body] $rail_vss
via via2 $lane(vss_amp) $rail_vss

# the opamp's control input comes out at the bottom, beside the CMFB output
set opcmc_x [expr {$amp_x + 2.0}]
while {abs($opcmc_x - $bias_x) < 1.0} {
    set opcmc_x [expr {$opcmc_x + 1.0}]
}

set replica_row [mosrow [mosof pfet $bias_replica] [expr {$vbn_x + 2.0}] $bias_top {P} \
    {P {g vbo d vbo s vdda}} vdda {vbo vdda} top]
set vbo_x [expr {[dict get $replica_row x2] + 1.0}]
set vbo_link 12.5
gather $vbo_x [list $replica_row g:vbo $replica_row sd:vbo $bias_n_row sd:vbo] $vbo_link
stack $vbo_x $vbo_link 2 4
set replica_vdda [expr {$vbo_x + 1.0}]
gather $replica_vdda [list $replica_row sd:vdda $replica_row body $cmref_row sd:vdda $cmref_row body] $rail_vdda_low
via via2 $replica_vdda $rail_vdda_low

set degeneration_res [res [dict get $bias_degeneration w] [dict get $bias_degeneration l]]
lassign [dict get $res_geometry($degeneration_res) ring] x1 y1 x2 y2
set degeneration_at [putres $degeneration_res [expr {$replica_vdda + 2.0 - $x1}] [expr {$bias_top - $y2}]]
lassign [res_ends $degeneration_res $degeneration_at] upper lower ring
lassign $upper x y
riser $x $y [reach $bias_n_row sd:degenerated $x]
stack $x $y 1 3
lassign $lower x y
lassign $ring rx ry
hwire metal2 $y $rx $x
vwire metal2 $rx $y $ry
via via1 $x $y
lassign $ring x y
via mcon $x $y
stack $x $y 1 3
riser $x $y $rail_vss
via via2 $x $rail_vss

# Output stage, level-shift and Miller capacitors

set l1(xn) [expr {$column_end + 1.0}]
set l1(xp) [expr {$column_end + 2.0}]
set l1(vss) [expr {$column_end + 3.0}]
set out_x [expr {$column_end + 5.0}]

set units [dict get $amp_out_p units]
set out_p_row [mosrow [mosof pfet $amp_out_p] $out_x $amp_top [concat D [abba $units] D] \
    {A {g gp d voutp s vdda} B {g gn d voutn s vdda}} vdda {voutp voutn vdda} top]
set shift_cap [mim $amp_shift $amp_shift]
lassign [mimpair $shift_cap $out_x [expr {[dict get $out_p_row bottom] - 3.5}]] shift_x(p) shift_x(n) shift_y
set shift_g $mim_geometry($shift_cap)
set units [dict get $amp_out_n units]
set out_n_row [mosrow [mosof nfet $amp_out_n] $out_x [expr {$shift_y + [lindex [dict get $shift_g bottom] 1] - 2.0}] \
    [concat D [abba $units] D] {A {g xp d voutp s vss} B {g xn d voutn s vss}} vss {voutp voutn vss} top]

set zero_res [res [dict get $amp_zero w] [dict get $amp_zero l]]
lassign [dict get $res_geometry($zero_res) ring] x1 y1 x2 y2
set zero_y [expr {[dict get $out_n_row bottom] - 1.5 - $y2}]
set miller_cap [mim $amp_miller $amp_miller]
set miller_g $mim_geometry($miller_cap)
lassign [mimpair $miller_cap $out_x [expr {$zero_y + $y1 - 1.5}]] miller_x(p) miller_x(n) miller_y
set zero_at(p) [putres $zero_res [expr {$miller_x(p) - 12.0}] $zero_y]
set zero_at(n) [putres $zero_res [expr {$miller_x(n) + 2.0}] $zero_y]
set vout_x(voutp) [expr {$miller_x(p) - 4.0}]
set vout_x(voutn) [expr {$miller_x(n) - 6.0}]

# first-stage outputs: inputs, cascodes and the NMOS output gates
foreach net {xp xn} {
    gather $l1($net) [list $in1_row sd:$net $in2_row sd:$net $cascode_row sd:$net $out_n_row g:$net]
    pin_down $net $l1($net) [dict get $cascode_row sd:$net]
}

# level-shift capacitors: bottom plates on the output gates, top plates on the PMOS gates
lassign [dict get $shift_g bottom] bx1 by1 bx2 by2
lassign [dict get $shift_g top] tx1 ty1 tx2 ty2
set gate_y(gp) [expr {$shift_y + $by2 + 2.4}]
set gate_y(gn) [expr {$shift_y + $by2 + 1.5}]
set gate_x(gp) [expr {[dict get $out_p_row x2] + 1.5}]
set gate_x(gn) [expr {[dict get $out_p_row x2] + 3.0}]
foreach side {p n} net {xp xn} gate {gp gn} {
    set x [expr {$shift_x($side) - 6.0}]
    set y [dict get $out_n_row g:$net]
    vwire metal3 $x [expr {$shift_y + $by1}] $y 0.8
    via via2 $x $y
    set x [expr {$shift_x($side) + ($side eq "p" ? 4.0 : -4.0)}]
    rect metal4 [expr {$x - 0.4}] [expr {$shift_y + $ty2 - 0.4}] [expr {$x + 0.4}] [expr {$gate_y($gate) + 0.25}]
    hwire metal4 $gate_y($gate) $x $gate_x($gate) 0.5
    via via3 $gate_x($gate) $gate_y($gate)
    riser $gate_x($gate) $gate_y($gate) [reach $out_p_row g:$gate $gate_x($gate)]
}
set x [expr {$gate_x(gn) + 1.5}]
gather $x [list $out_p_row sd:vdda $out_p_row body] $rail_vdda_high
via via2 $x $rail_vdda_high

# Outputs: both rows and the Miller capacitors' bottom plates. The lines from the array turn
# north on m4 at their risers and cross the amplifier at heights over the NMOS output row.
lassign [dict get $miller_g bottom] bx1 by1 bx2 by2
lassign [dict get $miller_g top] tx1 ty1 tx2 ty2
set vout_y(voutp) [expr {[dict get $out_n_row top] - 1.0}]
set vout_y(voutn) [expr {[dict get $out_n_row top] - 2.5}]
foreach net {voutp voutn} {
    vwire metal4 $riser($net) $bus_middle($net) $vout_y($net) 0.5
}
foreach side {p n} net {voutp voutn} {
    set x $vout_x($net)
    hwire metal4 $vout_y($net) $riser($net) $x 0.5
    via via3 $x $vout_y($net)
    reach $out_n_row sd:$net $x
    vwire metal3 $x $vout_y($net) [expr {$miller_y + $by2}] 0.8
}
set shift_right [expr {$shift_x(n) + [lindex [dict get $shift_g bottom] 2]}]
foreach net {voutp voutn} x [list [expr {$shift_right + 1.8}] [expr {$shift_right + 2.8}]] {
    gather $x [list $out_p_row sd:$net $out_n_row sd:$net]
    set vout_right($net) $x
}
gather $l1(vss) [list $out_n_row sd:vss $out_n_row body] $rail_vss
via via2 $l1(vss) $rail_vss

# Miller zeros: first-stage output, resistor, capacitor top plate
foreach side {p n} net {xp xn} {
    lassign [res_ends $zero_res $zero_at($side)] upper lower ring
    lassign $upper x y
    set line [expr {$y + ($side eq "p" ? -0.6 : 0.6)}]
    hwire metal2 $line $l1($net) $x
    vwire metal2 $x $y $line
    via via1 $x $y
    via via2 $l1($net) $line
    lassign $lower x y
    vwire metal4 $x $y [expr {$miller_y + $ty2}] 0.8
    stack $x $y 1 4
    lassign $ring x y
    via mcon $x $y
    via via1 $x $y
    hwire metal2 $y $x $l1(vss)
    via via2 $l1(vss) $y
}

# level-shift bias resistors, between the PMOS gates and the replica bias
set bias_res [res [dict get $amp_shift_bias w] [dict get $amp_shift_bias l]]
lassign [dict get $res_geometry($bias_res) upper] x1 y1 x2 y2
set miller_right [expr {$miller_x(n) + [lindex [dict get $miller_g bottom] 2]}]
set x [expr {max($miller_right, $vout_right(voutn)) + 8.0}]
foreach gate {gp gn} {
    set at [putres $bias_res $x [expr {$gate_y($gate) - ($y1 + $y2) / 2.0}]]
    lassign [res_ends $bias_res $at] upper lower ring
    lassign $upper x y
    hwire metal4 $y $gate_x($gate) $x 0.5
    stack $x $y 1 4
    lassign $lower x y
    vwire metal4 $x $y $vbo_link 0.5
    stack $x $y 1 4
    set shift_res_low($gate) $x
    lassign $ring x y
    via mcon $x $y
    stack $x $y 1 3
    riser $x $y $rail_vss
    via via2 $x $rail_vss
    set x [expr {[lindex $at 0] + 3.0}]
}
hwire metal4 $vbo_link $vbo_x $shift_res_low(gn) 0.5

# output load capacitors, top plates on the outputs and bottom plates on vss
set output_cap [mim $amp_output $amp_output]
lassign [dict get $mim_geometry($output_cap) bottom] ox1 oy1 ox2 oy2
lassign [dict get $mim_geometry($output_cap) top] otx1 oty1 otx2 oty2
set output_x [expr {$x + 1.0 - $ox1}]
set output_y(voutp) [expr {[dict get $out_p_row bottom] - 3.5 - $oy2}]
set output_y(voutn) [expr {$output_y(voutp) + $oy1 - 2.5 - $oy2}]
foreach net {voutp voutn} {
    place $output_cap $output_x $output_y($net)
}
set line_y(voutp) $output_y(voutp)
set line_y(voutn) [expr {$output_y(voutn) + $oty2 - 1.5}]
foreach net {voutp voutn} {
    hwire metal4 $line_y($net) $vout_right($net) [expr {$output_x + $otx1 + 1.0}] 0.5
    via via3 $vout_right($net) $line_y($net)
}
rect metal3 [expr {$output_x - 2.0}] [expr {$output_y(voutn) + $oy2 - 0.1}] \
    [expr {$output_x + 2.0}] [expr {$output_y(voutp) + $oy1 + 0.1}]
set x [expr {$output_x - 8.0}]
vwire metal3 $x $rail_vss [expr {$output_y(voutn) + $oy1}] 0.8
via via2 $x $rail_vss
set right_x [expr {$output_x + $ox2 + 1.5}]

# CMFB

lassign [dict get $mim_geometry([mim $cmfb_cap $cmfb_cap]) bottom] cx1 cy1 cx2 cy2
lassign [dict get $mim_geometry([mim $cmfb_cap $cmfb_cap]) top] ctx1 cty1 ctx2 cty2
set cmfb_cell [mim $cmfb_cap $cmfb_cap]
set miller_bottom [expr {$miller_y + [lindex [dict get $miller_g bottom] 1]}]
set cmfb_y [expr {$miller_bottom - 2.5 - $cy2}]
set cmfb_bottom [expr {$cmfb_y + $cy1}]
set cmfb_x(sense_p) [expr {$miller_x(p) - 6.0}]
set cmfb_x(refresh_p) [expr {$miller_x(p) + 6.0}]
set cmfb_x(refresh_n) [expr {$miller_x(n) - 6.0}]
set cmfb_x(sense_n) [expr {$miller_x(n) + 10.0}]
foreach name {sense_p refresh_p refresh_n sense_n} {
    place $cmfb_cell $cmfb_x($name) $cmfb_y
}
foreach name {sense_p sense_n} {
    rect metal3 [expr {$cmfb_x($name) - 2.0}] [expr {$cmfb_y + $cy2 - 0.1}] \
        [expr {$cmfb_x($name) + 2.0}] [expr {$miller_bottom + 0.1}]
}

set cmfb_n_row [mosrow [mosof nfet $cmfb_switch_n] [expr {$out_x + 1.0}] [expr {$cmfb_bottom - 2.2}] {L F R M G} \
    {L {g psa d rcp s vcmref} F {g fb d rcp s cmc} R {g psa d rvn s vrefn} M {g psa d rcn s vcmref} G {g fb d rcn s cmc}} \
    vss {rcp rcn cmc vcmref rvn vrefn} top]
set centres [dict get $cmfb_n_row centres]

# top plates down to the switches; the vias stay clear of the plates above them
set via_y [expr {$cmfb_bottom - 1.5}]
foreach name {sense_p refresh_p refresh_n sense_n} net {cmc rcp rcn cmc} {
    set x [expr {$cmfb_x($name) + 1.0}]
    vwire metal4 $x [expr {$cmfb_y + $cty1}] $via_y 0.8
    via via3 $x $via_y
    riser $x $via_y [reach $cmfb_n_row sd:$net $x]
    set top_x($name) $x
}
set x [expr {$cmfb_x(refresh_n) - 3.0}]
vwire metal3 $x [expr {$cmfb_y + $cy1}] [reach $cmfb_n_row sd:rvn $x] 0.8
pin_down rvn $x [dict get $cmfb_n_row sd:rvn]

# The reference switch of the positive side sits right of every riser of the NMOS row, so no
# track crosses it; its capacitor reaches it on m4 over the NMOS row.
set x [expr {$cmfb_x(sense_n) + 6.0}]
set cmfb_p_row [mosrow [mosof pfet $cmfb_switch_p] $x [expr {$cmfb_bottom - 2.2}] \
    {P} {P {g psa_b d rvp s vrefp}} vdda {rvp vrefp} top]
set rvp_y [expr {[dict get $cmfb_n_row top] - 0.6}]
set x [expr {$cmfb_x(refresh_p) - 3.0}]
vwire metal3 $x [expr {$cmfb_y + $cy1}] $rvp_y 0.8
via via3 $x $rvp_y
pin_down rvp $x $rvp_y
set rvp_x [expr {[dict get $cmfb_p_row x2] + 1.0}]
hwire metal4 $rvp_y $x $rvp_x 0.5
via via3 $rvp_x $rvp_y
riser $rvp_x $rvp_y [reach $cmfb_p_row sd:rvp $rvp_x]

# CMFB output beside the opamp's control input
set cmc_link 11.0
riser $top_x(sense_p) [dict get $cmfb_n_row sd:cmc] $cmc_link
via via3 $top_x(sense_p) $cmc_link
hwire metal4 $cmc_link [expr {$opcmc_x + 1.2}] $top_x(sense_p) 0.5
via via3 [expr {$opcmc_x + 1.2}] $cmc_link
pin_down cmc [expr {$opcmc_x + 1.2}] $cmc_link
pin_down opcmc $opcmc_x [reach $bias_p_row g:opcmc $opcmc_x]

# references, vcmref and phases
set x [expr {[dict get $cmfb_n_row x2] + 1.2}]
foreach net {vcmref vrefn} link [list $vcmref_link $vrefn_link] {
    riser $x [reach $cmfb_n_row sd:$net $x] $link
    via via3 $x $link
    set link_x($net) $x
    set x [expr {$x + 1.0}]
}
set x [expr {$rvp_x + 1.0}]
riser $x [reach $cmfb_p_row sd:vrefp $x] $vrefp_link
via via3 $x $vrefp_link
set link_x(vrefp) $x
hwire metal4 $vcmref_link $vcmref_x $link_x(vcmref) 0.5
hwire metal4 $vrefn_link [slot 2] $link_x(vrefn) 0.5
hwire metal4 $vrefp_link [slot 1] $link_x(vrefp) 0.5
pin_down psa [lindex $centres 0] [reach $cmfb_n_row g:psa [lindex $centres 0]]
pin_down fb [lindex $centres 1] [reach $cmfb_n_row g:fb [lindex $centres 1]]
pin_down psa_b [lindex [dict get $cmfb_p_row centres] 0] [reach $cmfb_p_row g:psa_b [lindex [dict get $cmfb_p_row centres] 0]]
set x [expr {$x + 1.0}]
gather $x [list $cmfb_p_row body] $rail_vdda_low
via via2 $x $rail_vdda_low
reach $cmfb_n_row body $l1(vss)

# Supply rails

set right_edge [expr {$right_x + 1.0}]
hwire metal2 $rail_vss 0.5 $right_edge 1.0
hwire metal2 $rail_vdda_low 0.5 $right_edge 1.0
hwire metal2 $rail_vcmi 17.0 [slot 0] 0.6
hwire metal2 $rail_vdda_high $side_x $right_edge 1.0
riser $right_x $rail_vdda_low $rail_vdda_high
via via2 $right_x $rail_vdda_low
via via2 $right_x $rail_vdda_high
label_pin vss metal2 1.0 $rail_vss
label_pin vdda metal2 [expr {$right_edge - 1.0}] $rail_vdda_high
label_pin vcmi metal2 18.0 $rail_vcmi

# Output

# Magic drops some cuts of stacked vias that overlap a device cell when it writes a hierarchy,
# so the core goes out flat.
save
flatten $top
load $top
cellname filepath $top $out
save
gds write $out/$top.gds
puts "layout: wrote $out/$top.gds"
quit -noprompt
