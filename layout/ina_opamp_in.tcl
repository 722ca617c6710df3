# DEVICE SIZES
# Finger width and length in um. The floorplan, rails, rings and outline follow from these.
set pair_w 8                    ;# M1, M2
set pair_l 2
set pair_fingers 10             ;# per unit, even
set pair_rows 8                 ;# one unit of each device a row, multiple of 4
set source_w 4                  ;# M6 and M0, split over two rows
set source_l 1
set m6_fingers 12               ;# multiple of 4
set m0_fingers 8                ;# even
set cascode_w 5                 ;# M3C, M4C
set cascode_l 0.5
set cascode_fingers 8           ;# per device, even
set load_w 5                    ;# M3, M4
set load_l 10
set load_unit 2                 ;# fingers a unit, even, one unit of each device a row
set load_rows 8                 ;# multiple of 4
set m5_w 3
set m5_l 1.5
set m5_fingers 2
set cc_w 36.5
set cc_l 36.5
set c1_w 14.1
set c1_l 14.1
# rppd strings under M3 and M4, in row order. A is R3, B is R4 and D a dummy.
set degeneration_w 2
set degeneration_l 38.42
set degeneration_order {D A A B B B B A A D}

# HELPERS

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# A via area carries its metals, and each metal is widened by 0.06 um for the end enclosures
proc via {type lower upper x0 y0 x1 y1} {
    rect $lower [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $upper [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $type $x0 $y0 $x1 $y1
}

proc via1 {x y0 y1} { via via1 metal1 metal2 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1 }
proc via2 {x y0 y1} { via via2 metal2 metal3 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1 }
proc via3 {x y0 y1} { via via3 metal3 metal4 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1 }
proc via4 {x y0 y1} { via via4 metal4 metal5 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1 }

# Generator cell, parked below the layout until placed; returns the width and height of
# its abutment box. Magic refuses a second cell drawn exactly on top of an identical one.
proc generate {generator name args} {
    set y [expr {-100 * [incr ::parked]}]
    box 0um ${y}um 0um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
    lassign [instance list abutment $name] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Moves a cell so that its abutment box is centred on (x, y)
proc place {name x y} {
    lassign [instance list abutment $name] x0 y0 x1 y1
    select cell $name
    set dx [grid [expr {$x - ($x0 + $x1) / 2.0}]]
    set dy [grid [expr {$y - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

proc device {generator name x y args} {
    generate $generator $name {*}$args
    place $name $x $y
}

# Tap ring of diffusion, contacts and Metal1, 0.36 um wide, outer edge given
proc ring {diffusion contact x0 y0 x1 y1} {
    set w 0.36
    foreach layer [list $diffusion metal1] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    rect $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y0 + 0.26}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y1 - 0.26}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.56}] [expr {$x0 + 0.26}] [expr {$y1 - 0.56}]
    rect $contact [expr {$x1 - 0.26}] [expr {$y0 + 0.56}] [expr {$x1 - 0.1}] [expr {$y1 - 0.56}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}

# Stripe j and gate i of a generated row: pitch L + 0.38 um, centred on x
proc stripe {x nf pitch j} { return [expr {$x + ($j - $nf / 2.0) * $pitch}] }
proc gate {x nf pitch i} { return [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}] }

# Generated MOS rows: abutment width, and half the width of a tap ring around a row
proc row_width {nf pitch} { return [expr {$nf * $pitch + 0.3}] }
proc ring_half {nf pitch} { return [expr {$nf * $pitch / 2.0 + 1.01}] }

proc max {args} { return [tcl::mathfunc::max {*}$args] }

cellname create ina_opamp_in
load ina_opamp_in
box 0um 0um 0um 0um

# Generated rows come without vias or guard rings; the wiring below places its own
set bare {viasrc 0 viadrn 0 viagate 0 guard 0}
set parked 0

# FLOORPLAN
# Left column: the input pair in its TAIL well at the bottom, the VDD well of M6 and M0 above.
# Right column: one substrate ring with the load rows at the bottom, the rppd row, the
# cascodes and M5. Metal3 risers for OUT1, MIR, TRIMP and TRIMN run between the columns.
# No MIM covers the pair, its dummies or the load rows.
set pair_pitch [expr {$pair_l + 0.38}]
set pair_nf [expr {2 * $pair_fingers + 2}]
set pair_ring_x [ring_half $pair_nf $pair_pitch]
set pair_ring_y [expr {$pair_w / 2.0 + 1.16}]
set pair_step [expr {$pair_w + 3.2}]

set source_pitch [expr {$source_l + 0.38}]
set m6_row [expr {$m6_fingers / 2}]
set source_nf [expr {$m6_row + $m0_fingers / 2}]
set source_ring_x [ring_half $source_nf $source_pitch]
set source_ring_y [expr {$source_w / 2.0 + 1.16}]

set left_half [expr {[max $pair_ring_x $source_ring_x] + 0.62}]
set cx [expr {0.3 + $left_half}]
set left_right [expr {$cx + $left_half}]
set pair_y0 [expr {0.92 + $pair_ring_y}]
set pair_y1 [expr {$pair_y0 + ($pair_rows - 1) * $pair_step}]
set pair_well_top [expr {$pair_y1 + $pair_ring_y + 0.62}]
set row_b_y [expr {$pair_well_top + 2.0 + 0.62 + $source_ring_y}]
set row_a_y [expr {$row_b_y + $source_w + 1.0}]
set source_well_top [expr {$row_a_y + $source_ring_y + 0.62}]

set out1_x $left_right
set mir_x [expr {$out1_x + 0.8}]
set trimp_x [expr {$out1_x + 1.6}]
set trimn_x [expr {$out1_x + 2.4}]
set ring_x0 [expr {$trimn_x - 0.4}]
set nmos_x0 [expr {$ring_x0 + 1.0}]

set cascode_pitch [expr {$cascode_l + 0.38}]
set cascode_half [expr {$cascode_fingers / 2}]
set cascode_a [row_width $cascode_half $cascode_pitch]
set cascode_b [row_width $cascode_fingers $cascode_pitch]
set load_pitch [expr {$load_l + 0.38}]
set load_half [row_width $load_unit $load_pitch]
set load_width [expr {2 * $load_half + 0.7}]
set m5_pitch [expr {$m5_l + 0.38}]
set m5_width [row_width $m5_fingers $m5_pitch]

set resistors [llength $degeneration_order]
for {set i 0} {$i < $resistors} {incr i} {
    lassign [generate rppd xr$i w $degeneration_w l $degeneration_l bar 0 guard 0] resistor_w resistor_h
}
set resistor_pitch [expr {$resistor_w + 0.6}]
set resistor_x0 [expr {$nmos_x0 + $resistor_w / 2.0}]
set nmos_width [max [expr {2 * $cascode_a + $cascode_b + 1.4}] $load_width $m5_width \
    [expr {$resistors * $resistor_pitch}]]
set ring_x1 [expr {$nmos_x0 + $nmos_width + 1.0}]

# Load rows in groups of four, with a substrate tie strip above each group, so that no
# load diffusion is farther than LU.b allows from a tie
set load_step [expr {$load_w + 1.0}]
set strip_step [expr {$load_w + 2.36}]
set load_y {}
set strips {}
set y [expr {0.66 + $load_w / 2.0 + 1.0}]
for {set row 0} {$row < $load_rows} {incr row} {
    lappend load_y $y
    if {$row % 4 == 3} {
        lappend strips [expr {$y + $load_w / 2.0 + 1.0}]
        set y [expr {$y + $strip_step}]
    } else {
        set y [expr {$y + $load_step}]
    }
}
set resistor_y [expr {[lindex $strips end] + 1.96 + $resistor_h / 2.0}]
set stack_top [expr {$resistor_y + $resistor_h / 2.0}]
# The OUT1 track crosses MIR's riser, so it must clear the pair's MIR rails
set n1_y [max [expr {$stack_top + 1.0 + $cascode_w / 2.0 + 0.4}] [expr {$pair_y1 + 2.6}]]
set m5_y [expr {$n1_y + $cascode_w / 2.0 + 0.55 + 0.8 + $m5_w / 2.0 + 0.74}]
set ring_y1 [expr {$m5_y + $m5_w / 2.0 + 0.3 + 0.86}]

# INPUT PAIR
# One unit of each device a row, A = M1 (INN, MIR) and B = M2 (INP, OUT1), with rows in the
# order AB BA BA AB, so both centroids sit at the middle of the array. Each row ends in a
# dummy finger tied to TAIL. INN and INP run up on Metal3 over the left units.
set pair_rails {}
set reach [expr {$pair_l / 2.0 - 0.02}]
set inn_x [gate $cx $pair_nf $pair_pitch 1]
set inp_x [gate $cx $pair_nf $pair_pitch 2]
set first_gate [expr {$inn_x - $reach}]
set last_gate [expr {[gate $cx $pair_nf $pair_pitch [expr {$pair_nf - 2}]] + $reach}]
for {set row 0} {$row < $pair_rows} {incr row} {
    set y [expr {$pair_y0 + $row * $pair_step}]
    lappend pair_rails $y
    device sg13_hv_pmos xpair$row $cx $y w $pair_w l $pair_l nf $pair_nf {*}$bare
    set units [expr {$row % 4 == 0 || $row % 4 == 3 ? {A B} : {B A}}]
    set top [expr {$y + $pair_w / 2.0}]
    set bottom [expr {$y - $pair_w / 2.0}]

    # Rails: TAIL, MIR, OUT1, INN above, INP below
    rect metal2 [expr {$cx - $pair_ring_x}] [expr {$y + 1.5}] [expr {$cx + $pair_ring_x}] [expr {$y + 3.0}]
    rect metal2 [expr {[stripe $cx $pair_nf $pair_pitch 2] - 0.3}] [expr {$y - 0.75}] \
        [expr {$mir_x + 0.2}] [expr {$y + 0.75}]
    rect metal2 [expr {[stripe $cx $pair_nf $pair_pitch 2] - 0.3}] [expr {$y - 3.0}] \
        [expr {$out1_x + 0.2}] [expr {$y - 2.0}]
    rect metal2 $first_gate [expr {$top + 0.14}] $last_gate [expr {$top + 1.14}]
    rect metal2 $first_gate [expr {$bottom - 1.14}] $last_gate [expr {$bottom - 0.14}]
    via2 $inn_x [expr {$top + 0.35}] [expr {$top + 0.93}]
    via2 $inp_x [expr {$bottom - 0.93}] [expr {$bottom - 0.35}]

    for {set j 0} {$j <= $pair_nf} {incr j} {
        if {$j % 2 || $j == 0 || $j == $pair_nf} {
            via1 [stripe $cx $pair_nf $pair_pitch $j] [expr {$y + 1.55}] [expr {$y + 2.95}]
        }
    }
    foreach unit {0 1} {
        set first [expr {1 + $unit * $pair_fingers}]
        set last [expr {$first + $pair_fingers - 1}]
        set left [gate $cx $pair_nf $pair_pitch $first]
        set right [gate $cx $pair_nf $pair_pitch $last]
        if {[lindex $units $unit] eq "A"} {
            rect metal1 [expr {$left - $reach}] [expr {$top + 0.14}] [expr {$right + $reach}] [expr {$top + 0.3}]
        } else {
            rect metal1 [expr {$left - $reach}] [expr {$bottom - 0.3}] [expr {$right + $reach}] [expr {$bottom - 0.14}]
        }
        for {set i $first} {$i <= $last} {incr i} {
            set g [gate $cx $pair_nf $pair_pitch $i]
            set drain [stripe $cx $pair_nf $pair_pitch [expr {$i + 1}]]
            set odd [expr {($i - $first) % 2 == 0}]
            if {[lindex $units $unit] eq "A"} {
                via1 $g [expr {$top + 0.2}] [expr {$top + 0.49}]
                if {$odd} { via1 $drain [expr {$y - 0.7}] [expr {$y + 0.7}] }
            } else {
                via1 $g [expr {$bottom - 0.49}] [expr {$bottom - 0.2}]
                if {$odd} { via1 $drain [expr {$y - 2.95}] [expr {$y - 2.05}] }
            }
        }
    }
    foreach i [list 0 [expr {$pair_nf - 1}]] {
        set x [gate $cx $pair_nf $pair_pitch $i]
        via1 $x [expr {$top + 0.2}] [expr {$top + 0.49}]
        rect metal2 [expr {$x - 0.2}] [expr {$y + 2.5}] [expr {$x + 0.2}] [expr {$top + 0.55}]
    }
    foreach x [list [expr {$cx - $pair_ring_x + 0.18}] [expr {$cx + $pair_ring_x - 0.18}]] {
        via1 $x [expr {$y + 1.55}] [expr {$y + 2.95}]
    }
}
set top [expr {$pair_y1 + $pair_w / 2.0}]
rect metal3 [expr {$inn_x - 0.2}] 0.3 [expr {$inn_x + 0.2}] [expr {$top + 0.99}]
rect metal3 [expr {$inp_x - 0.2}] 0.3 [expr {$inp_x + 0.2}] [expr {$pair_y1 - $pair_w / 2.0 - 0.29}]

# TAIL well, its tap ring and a tie strip between every two rows (LU.a)
foreach y [lrange $pair_rails 1 end] {
    set strip [expr {$y - $pair_step / 2.0 - 0.18}]
    foreach layer {hvnsubdiff metal1} {
        rect $layer [expr {$cx - $pair_ring_x}] $strip [expr {$cx + $pair_ring_x}] [expr {$strip + 0.36}]
    }
    rect hvnsubdiffcont [expr {$cx - $pair_ring_x + 0.1}] [expr {$strip + 0.1}] \
        [expr {$cx + $pair_ring_x - 0.1}] [expr {$strip + 0.26}]
}
ring hvnsubdiff hvnsubdiffcont [expr {$cx - $pair_ring_x}] [expr {$pair_y0 - $pair_ring_y}] \
    [expr {$cx + $pair_ring_x}] [expr {$pair_y1 + $pair_ring_y}]
rect nwell [expr {$cx - $pair_ring_x - 0.62}] [expr {$pair_y0 - $pair_ring_y - 0.62}] \
    [expr {$cx + $pair_ring_x + 0.62}] $pair_well_top

# M6 AND M0
# Two rows, each with half of M6 (VDD, OUT alternating) then half of M0 (TAIL drains).
# The gate bar between the rows carries VBP.
set source_rail [expr {$source_w / 2.0 - 0.2}]
set tail_stripes {}
for {set j [expr {$m6_row + 1}]} {$j <= $source_nf} {incr j 2} {
    lappend tail_stripes $j
}
foreach name {xrowa xrowb} y [list $row_a_y $row_b_y] {
    device sg13_hv_pmos $name $cx $y w $source_w l $source_l nf $source_nf {*}$bare
    rect metal2 [expr {$cx - $source_ring_x}] [expr {$y + 0.3}] [expr {$cx + $source_ring_x}] [expr {$y + $source_rail}]
    rect metal2 [expr {[stripe $cx $source_nf $source_pitch 1] - 0.3}] [expr {$y - $source_rail}] \
        [expr {[stripe $cx $source_nf $source_pitch [expr {$m6_row - 1}]] + 0.3}] [expr {$y - 0.3}]
    rect metal2 [expr {[stripe $cx $source_nf $source_pitch [lindex $tail_stripes 0]] - 0.3}] [expr {$y - $source_rail}] \
        [expr {[stripe $cx $source_nf $source_pitch [lindex $tail_stripes end]] + 0.3}] [expr {$y - 0.3}]
    for {set j 0} {$j <= $source_nf} {incr j} {
        set x [stripe $cx $source_nf $source_pitch $j]
        if {$j % 2 == 0} {
            via1 $x [expr {$y + 0.35}] [expr {$y + $source_rail - 0.05}]
        } else {
            via1 $x [expr {$y - $source_rail + 0.05}] [expr {$y - 0.35}]
        }
    }
    foreach x [list [expr {$cx - $source_ring_x + 0.18}] [expr {$cx + $source_ring_x - 0.18}]] {
        via1 $x [expr {$y + 0.35}] [expr {$y + $source_rail - 0.05}]
    }
}
set reach [expr {$source_l / 2.0 - 0.02}]
rect metal1 [expr {[gate $cx $source_nf $source_pitch 0] - $reach}] [expr {$row_b_y + $source_w / 2.0 + 0.14}] \
    [expr {[gate $cx $source_nf $source_pitch [expr {$source_nf - 1}]] + $reach}] [expr {$row_a_y - $source_w / 2.0 - 0.14}]
set vbp_x [gate $cx $source_nf $source_pitch 0]
set vbp_y [expr {$row_b_y + $source_w / 2.0 + 0.36}]
via1 $vbp_x $vbp_y [expr {$vbp_y + 0.29}]

# VDD well and its tap ring
ring hvnsubdiff hvnsubdiffcont [expr {$cx - $source_ring_x}] [expr {$row_b_y - $source_ring_y}] \
    [expr {$cx + $source_ring_x}] [expr {$row_a_y + $source_ring_y}]
rect nwell [expr {$cx - $source_ring_x - 0.62}] [expr {$row_b_y - $source_ring_y - 0.62}] \
    [expr {$cx + $source_ring_x + 0.62}] $source_well_top

# TAIL from M0 down to the pair, with a jog in the gap between the wells when M0 lies
# beyond the end of the pair's rail
set tail_x [expr {([stripe $cx $source_nf $source_pitch [lindex $tail_stripes 0]] + \
    [stripe $cx $source_nf $source_pitch [lindex $tail_stripes end]]) / 2.0}]
set pair_tail_x [expr {min($tail_x, $cx + $pair_ring_x - 0.5)}]
set gap_y [expr {$pair_well_top + 1.0}]
rect metal3 [expr {$tail_x - 0.2}] [expr {$gap_y - 0.2}] [expr {$tail_x + 0.2}] [expr {$row_a_y - 0.3}]
rect metal3 [expr {$pair_tail_x - 0.2}] [expr {$gap_y - 0.2}] [expr {$tail_x + 0.2}] [expr {$gap_y + 0.2}]
rect metal3 [expr {$pair_tail_x - 0.2}] [expr {$pair_y0 + 1.5}] [expr {$pair_tail_x + 0.2}] [expr {$gap_y + 0.2}]
foreach y $pair_rails {
    via2 $pair_tail_x [expr {$y + 1.55}] [expr {$y + 2.95}]
}
foreach y [list $row_b_y $row_a_y] {
    via2 $tail_x [expr {$y - $source_rail + 0.05}] [expr {$y - 0.35}]
}

# OUT from both rows, up to the Metal4 crossing to M5
set out_x [stripe $cx $source_nf $source_pitch [expr {$m6_row - 1}]]
foreach y [list $row_b_y $row_a_y] {
    via2 $out_x [expr {$y - $source_rail + 0.05}] [expr {$y - 0.35}]
}

# LOAD MIRROR M3 AND M4
# Each row holds a unit of M3 (A) and one of M4 (B) side by side, AB BA BA AB in each group
# of four, so the two devices are cross-coupled. Every unit has source stripes of its own,
# which carry its degeneration net (S3, S4). Gate bars between the rows of a group carry MIR.
# A unit's drain leaves above the middle of the row on the left, below it on the right.
set unit_x(0) [expr {$nmos_x0 + $load_half / 2.0}]
set unit_x(1) [expr {$unit_x(0) + $load_half + 0.7}]
set reach [expr {$load_l / 2.0 - 0.02}]
set riser(TRIMP) $trimp_x
set riser(TRIMN) $trimn_x
set source_net(TRIMP) S3
set source_net(TRIMN) S4
foreach net {TRIMP TRIMN} {
    set load_vias($net) {}
}
foreach net {S3 S4} {
    foreach column {0 1} {
        set source_vias($net,$column) {}
    }
}
set mir_bars {}
for {set row 0} {$row < $load_rows} {incr row} {
    set y [lindex $load_y $row]
    set first [expr {$row % 4 == 0 || $row % 4 == 3 ? "TRIMP" : "TRIMN"}]
    foreach column {0 1} net [list $first [expr {$first eq "TRIMP" ? "TRIMN" : "TRIMP"}]] offset {0.7 -1.3} {
        set x $unit_x($column)
        device sg13_hv_nmos xload${row}_$column $x $y w $load_w l $load_l nf $load_unit {*}$bare
        for {set j 0} {$j <= $load_unit} {incr j} {
            set s [stripe $x $load_unit $load_pitch $j]
            if {$j % 2} {
                via1 $s [expr {$y + $offset + 0.05}] [expr {$y + $offset + 0.55}]
            } else {
                via1 $s [expr {$y - 0.25}] [expr {$y + 0.25}]
            }
        }
        rect metal2 [expr {$riser($net) - 0.2}] [expr {$y + $offset}] \
            [expr {[stripe $x $load_unit $load_pitch [expr {$load_unit - 1}]] + 0.3}] [expr {$y + $offset + 0.6}]
        rect metal2 [expr {[stripe $x $load_unit $load_pitch 0] - 0.3}] [expr {$y - 0.3}] \
            [expr {[stripe $x $load_unit $load_pitch $load_unit] + 0.3}] [expr {$y + 0.3}]
        lappend load_vias($net) [expr {$y + $offset}]
        lappend source_vias($source_net($net),$column) [expr {$y - 0.3}]
    }
    if {$row % 4} {
        set below [expr {$y - $load_step}]
        rect metal1 [expr {[gate $unit_x(0) $load_unit $load_pitch 0] - $reach}] [expr {$below + $load_w / 2.0 + 0.14}] \
            [expr {[gate $unit_x(1) $load_unit $load_pitch [expr {$load_unit - 1}]] + $reach}] [expr {$y - $load_w / 2.0 - 0.14}]
        if {$row % 4 == 1} {
            lappend mir_bars [expr {$y - $load_step / 2.0}]
        }
    }
}
set mir_via_x [expr {[stripe $unit_x(0) $load_unit $load_pitch 0] + 0.5}]
foreach bar $mir_bars {
    via1 $mir_via_x [expr {$bar - 0.145}] [expr {$bar + 0.145}]
    rect metal2 [expr {$mir_x - 0.2}] [expr {$bar - 0.205}] [expr {$mir_via_x + 0.2}] [expr {$bar + 0.205}]
}
set mir_bar_y [lindex $mir_bars 0]

# Substrate tie strips, joined to the ring
foreach y $strips {
    foreach layer {hvpsubdiff metal1} {
        rect $layer $ring_x0 $y $ring_x1 [expr {$y + 0.36}]
    }
    rect hvpsubdiffcont [expr {$ring_x0 + 0.1}] [expr {$y + 0.1}] [expr {$ring_x1 - 0.1}] [expr {$y + 0.26}]
}

# DEGENERATION RESISTORS
# Each string is chained through its units in row order, head to head, alternating top and
# bottom. Neighbours are joined on Metal1, a string that skips over the other one on Metal2
# below or above the heads. Both strings start at the bottom on the S3 and S4 risers and end
# at the bottom on the tie strip below, where the dummies are tied too.
set head [expr {$resistor_y - $resistor_h / 2.0}]
set tip [expr {$head + $resistor_h}]
set strip_y [lindex $strips end]
for {set i 0} {$i < $resistors} {incr i} {
    set resistor_x($i) [expr {$resistor_x0 + $i * $resistor_pitch}]
    place xr$i $resistor_x($i) $resistor_y
}
set pad [expr {$resistor_w / 2.0 - 0.02}]
set jumps(bottom) 0
set jumps(top) 0
foreach name {A B} net {S3 S4} {
    set members [lsearch -all $degeneration_order $name]
    set s_x($net) $resistor_x([lindex $members 0])
    set side top
    foreach a [lrange $members 0 end-1] b [lrange $members 1 end] {
        set xa $resistor_x($a)
        set xb $resistor_x($b)
        if {$b == $a + 1} {
            if {$side eq "top"} {
                rect metal1 [expr {$xa - $pad}] [expr {$tip - 0.335}] [expr {$xb + $pad}] [expr {$tip - 0.045}]
            } else {
                rect metal1 [expr {$xa - $pad}] [expr {$head + 0.045}] [expr {$xb + $pad}] [expr {$head + 0.335}]
            }
        } else {
            set level [incr jumps($side)]
            if {$side eq "top"} {
                set y0 [expr {$tip + 0.6 + ($level - 1) * 1.0}]
                set y1 [expr {$y0 + 0.6}]
                set from [expr {$tip - 0.335}]
            } else {
                set y1 [expr {$head - 0.6 - ($level - 1) * 1.0}]
                set y0 [expr {$y1 - 0.6}]
                set from [expr {$head + 0.335}]
            }
            foreach x [list $xa $xb] {
                rect metal1 [expr {$x - 0.205}] [expr {min($from, $y0)}] [expr {$x + 0.205}] [expr {max($from, $y1)}]
                via1 $x [expr {$y0 + 0.06}] [expr {$y1 - 0.06}]
            }
            rect metal2 [expr {$xa - 0.205}] $y0 [expr {$xb + 0.205}] $y1
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
    set end_x $resistor_x([lindex $members end])
    rect metal1 [expr {$end_x - 0.3}] $strip_y [expr {$end_x + 0.3}] [expr {$head + 0.335}]
}
foreach i [lsearch -all $degeneration_order D] {
    set x $resistor_x($i)
    rect metal1 [expr {$x - 0.3}] $strip_y [expr {$x + 0.3}] [expr {$tip - 0.045}]
}

# S3 and S4 risers: over the left units up to the first head of each string, over the
# right units up to a Metal4 jumper across to the left riser, above and below the middle
# of the top load row
set top_row [lindex $load_y end]
set s_right(S3) [expr {$unit_x(1) - $load_pitch / 2.0}]
set s_right(S4) [expr {$unit_x(1) + $load_pitch / 2.0}]
set jumper(S3) [expr {$top_row + 1.5}]
set jumper(S4) [expr {$top_row - 1.5}]
foreach net {S3 S4} {
    foreach column {0 1} x [list $s_x($net) $s_right($net)] end [list [expr {$head + 0.375}] [expr {$jumper($net) + 0.31}]] {
        set vias [lsort -real $source_vias($net,$column)]
        set end [max $end [expr {[lindex $vias end] + 0.61}]]
        rect metal3 [expr {$x - 0.205}] [lindex $vias 0] [expr {$x + 0.205}] $end
        foreach y $source_vias($net,$column) {
            via2 $x [expr {$y + 0.05}] [expr {$y + 0.55}]
        }
    }
    foreach x [list $s_x($net) $s_right($net)] {
        via3 $x [expr {$jumper($net) - 0.25}] [expr {$jumper($net) + 0.25}]
    }
    rect metal4 [expr {$s_x($net) - 0.205}] [expr {$jumper($net) - 0.31}] [expr {$s_right($net) + 0.205}] [expr {$jumper($net) + 0.31}]
    via1 $s_x($net) [expr {$head + 0.06}] [expr {$head + 0.32}]
    via2 $s_x($net) [expr {$head + 0.06}] [expr {$head + 0.32}]
}

# Magic writes no EXTBlock over rppd, so a mask hint draws one block over the whole row
set hints {}
foreach value [list [expr {$resistor_x(0) - $resistor_w / 2.0 - 0.18}] [expr {$head - 0.18}] \
    [expr {$resistor_x([expr {$resistors - 1}]) + $resistor_w / 2.0 + 0.18}] [expr {$tip + 0.18}]] {
    lappend hints [grid $value]
}
set saved [units]
units microns
property MASKHINTS_EXTBLOCK $hints
units {*}$saved

# CASCODES M3C AND M4C
# ABBA: half of M3C (TRIMP, MIR), M4C (TRIMN, OUT1), the other half of M3C.
# Tracks from the bottom: TRIMN, OUT1, MIR, TRIMP.
set xa [expr {$nmos_x0 + $cascode_a / 2.0}]
set xb [expr {$xa + $cascode_a / 2.0 + 0.7 + $cascode_b / 2.0}]
set xc [expr {$xb + $cascode_b / 2.0 + 0.7 + $cascode_a / 2.0}]
device sg13_hv_nmos xm3ca $xa $n1_y w $cascode_w l $cascode_l nf $cascode_half {*}$bare
device sg13_hv_nmos xm4c $xb $n1_y w $cascode_w l $cascode_l nf $cascode_fingers {*}$bare
device sg13_hv_nmos xm3cb $xc $n1_y w $cascode_w l $cascode_l nf $cascode_half {*}$bare
set track(TRIMN) [list [expr {$n1_y - 2.41}] [expr {$n1_y - 1.78}]]
set track(OUT1) [list [expr {$n1_y - 1.48}] [expr {$n1_y - 0.48}]]
set track(MIR) [list [expr {$n1_y + 0.77}] [expr {$n1_y + 1.57}]]
set track(TRIMP) [list [expr {$n1_y + 1.87}] [expr {$n1_y + 2.39}]]
set track_end(TRIMN) 0
set track_end(OUT1) 0
set track_end(MIR) 0
set track_end(TRIMP) 0
foreach x [list $xa $xb $xc] nf [list $cascode_half $cascode_fingers $cascode_half] nets {{TRIMP MIR} {TRIMN OUT1} {TRIMP MIR}} {
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $nets [expr {$j % 2}]]
        set s [stripe $x $nf $cascode_pitch $j]
        via1 $s [expr {[lindex $track($net) 0] + 0.05}] [expr {[lindex $track($net) 1] - 0.05}]
        set track_end($net) [max $track_end($net) [expr {$s + 0.3}]]
    }
}
foreach net {TRIMN OUT1 MIR TRIMP} x [list $trimn_x $out1_x $mir_x $trimp_x] {
    rect metal2 [expr {$x - 0.2}] [lindex $track($net) 0] $track_end($net) [lindex $track($net) 1]
}

# The unused bottom gate contacts of short fingers are below the Metal1 minimum area
set reach [expr {$cascode_l / 2.0 - 0.02}]
foreach x [list $xa $xb $xc] nf [list $cascode_half $cascode_fingers $cascode_half] {
    for {set i 0} {$i < $nf} {incr i} {
        set g [gate $x $nf $cascode_pitch $i]
        rect metal1 [expr {$g - $reach}] [expr {$n1_y - $cascode_w / 2.0 - 0.4}] \
            [expr {$g + $reach}] [expr {$n1_y - $cascode_w / 2.0 - 0.14}]
    }
}

# VCASN bar over the top gate contacts
set vcasn_x [gate $xa $cascode_half $cascode_pitch 0]
set vcasn_y [expr {$n1_y + $cascode_w / 2.0 + 0.2}]
rect metal1 [expr {$vcasn_x - $reach}] [expr {$n1_y + $cascode_w / 2.0 + 0.14}] \
    [expr {[gate $xc $cascode_half $cascode_pitch [expr {$cascode_half - 1}]] + $reach}] \
    [expr {$n1_y + $cascode_w / 2.0 + 0.3}]
via1 $vcasn_x $vcasn_y [expr {$vcasn_y + 0.29}]

# SECOND STAGE M5
# VSS on the even stripes, OUT on the odd ones, gate OUT1 from below
set m5_x [expr {$nmos_x0 + $m5_width / 2.0}]
set m5_rail [expr {$m5_w / 2.0 - 0.2}]
device sg13_hv_nmos xm5 $m5_x $m5_y w $m5_w l $m5_l nf $m5_fingers {*}$bare
for {set j 0} {$j <= $m5_fingers} {incr j} {
    set x [stripe $m5_x $m5_fingers $m5_pitch $j]
    if {$j % 2 == 0} {
        via1 $x [expr {$m5_y - $m5_rail + 0.05}] [expr {$m5_y - 0.35}]
    } else {
        via1 $x [expr {$m5_y + 0.35}] [expr {$m5_y + $m5_rail - 0.05}]
    }
}
rect metal2 [expr {[stripe $m5_x $m5_fingers $m5_pitch 0] - 0.3}] [expr {$m5_y - $m5_rail}] $ring_x1 [expr {$m5_y - 0.3}]
via1 [expr {$ring_x1 - 0.18}] [expr {$m5_y - $m5_rail + 0.05}] [expr {$m5_y - 0.35}]
set last_odd [expr {$m5_fingers % 2 ? $m5_fingers : $m5_fingers - 1}]
set m5_out_x [stripe $m5_x $m5_fingers $m5_pitch 1]
rect metal2 [expr {$m5_out_x - 0.3}] [expr {$m5_y + 0.3}] \
    [expr {[stripe $m5_x $m5_fingers $m5_pitch $last_odd] + 0.3}] [expr {$m5_y + $m5_rail}]
via2 $m5_out_x [expr {$m5_y + 0.35}] [expr {$m5_y + $m5_rail - 0.05}]

# OUT crosses to its riser on Metal4, no lower than row B so that it never runs over the pair
set out_y [max [expr {$m5_y + ($m5_rail + 0.3) / 2.0}] $row_b_y]
rect metal3 [expr {$m5_out_x - 0.2}] [expr {$m5_y + 0.3}] [expr {$m5_out_x + 0.2}] [expr {$out_y + 0.31}]
foreach x [list $m5_out_x $out_x] {
    via3 $x [expr {$out_y - 0.25}] [expr {$out_y + 0.25}]
}
rect metal4 [expr {$out_x - 0.205}] [expr {$out_y - 0.31}] [expr {$m5_out_x + 0.205}] [expr {$out_y + 0.31}]

set reach [expr {$m5_l / 2.0 - 0.02}]
set g [gate $m5_x $m5_fingers $m5_pitch 0]
set m5_gate_y [expr {$m5_y - $m5_w / 2.0}]
rect metal1 [expr {$g - $reach}] [expr {$m5_gate_y - 0.3}] \
    [expr {[gate $m5_x $m5_fingers $m5_pitch [expr {$m5_fingers - 1}]] + $reach}] [expr {$m5_gate_y - 0.14}]
via1 $g [expr {$m5_gate_y - 0.49}] [expr {$m5_gate_y - 0.2}]
rect metal2 [expr {$out1_x - 0.2}] [expr {$m5_gate_y - 0.74}] [expr {$g + 0.2}] [expr {$m5_gate_y - 0.34}]
via2 $out1_x [expr {$m5_gate_y - 0.69}] [expr {$m5_gate_y - 0.39}]

# Substrate ring around the NMOS devices
ring hvpsubdiff hvpsubdiffcont $ring_x0 0.3 $ring_x1 $ring_y1

# COMPENSATION CAPACITORS
# C1 sits above the TAIL well, left of the VDD well. CC lies over the rppd row, across its
# whole width and over the same part of every unit's length, clear of the heads. The CC
# plate also reaches over the TRIMN riser for its bottom-plate contact.
lassign [generate cap_cmim xc1 w $c1_w l $c1_l] c1_width c1_height
# Magic's generator clips a cap_cmim side to 30 um unless told otherwise. A CC split into
# parallel plates would not match the schematic's one plate in perimeter.
lassign [generate cap_cmim xcc w $cc_w l $cc_l wmax $cc_w lmax $cc_l] cc_width cc_height
set c1_x0 0.3
set c1_y0 [expr {$pair_well_top + 1.0}]
set c1_x1 [expr {$c1_x0 + $c1_width}]
place xc1 [expr {$c1_x0 + $c1_width / 2.0}] [expr {$c1_y0 + $c1_height / 2.0}]
set cc_x0 [expr {$trimn_x - 1.0}]
set cc_y0 [expr {$resistor_y - $cc_height / 2.0}]
set cc_top [expr {$cc_y0 + $cc_height}]
if {$cc_y0 < [lindex $strips end] + 0.36 || $cc_x0 + $cc_width < $resistor_x([expr {$resistors - 1}]) + $resistor_w / 2.0} {
    error "CC no longer lies over the rppd row alone"
}
place xcc [expr {$cc_x0 + $cc_width / 2.0}] $resistor_y

# CC top plate up to OUT's Metal4 crossing, on TopMetal1 to a Metal5 island
set island [expr {$cc_x0 + 0.5}]
set base [expr {$out_y - 1.125}]
rect metal6 $island [expr {$cc_top - 1.5}] [expr {$island + 2.0}] [expr {$base + 2.8}]
rect metal5 $island [expr {$base + 0.6}] [expr {$island + 3.4}] [expr {$base + 2.8}]
rect via5 [expr {$island + 0.4}] [expr {$base + 1.5}] [expr {$island + 1.6}] [expr {$base + 2.7}]
if {$island + 2.7 > $m5_out_x} {
    error "CC's island lies beyond the OUT crossing"
}
via4 [expr {$island + 2.7}] [expr {$base + 0.9}] [expr {$base + 1.35}]

# C1 top plate out to the right, the same island turned on its side, then to OUT1 on Metal4
set out1_y [expr {$c1_y0 + 3.0}]
set base [expr {$out1_y - 2.7}]
rect metal6 [expr {$c1_x1 - 1.5}] $base [expr {$c1_x1 + 2.8}] [expr {$base + 2.0}]
rect metal5 [expr {$c1_x1 + 0.6}] $base [expr {$c1_x1 + 2.8}] [expr {$base + 3.4}]
rect via5 [expr {$c1_x1 + 1.5}] [expr {$base + 0.4}] [expr {$c1_x1 + 2.7}] [expr {$base + 1.6}]
set landing [expr {$c1_x1 + 1.125}]
via4 $landing [expr {$out1_y - 0.25}] [expr {$out1_y + 0.25}]
via3 $out1_x [expr {$out1_y - 0.25}] [expr {$out1_y + 0.25}]
rect metal4 [expr {$landing - 0.205}] [expr {$out1_y - 0.31}] [expr {$out1_x + 0.205}] [expr {$out1_y + 0.31}]

# CC bottom plate to TRIMN
set trimn_y [expr {$cc_y0 + 1.0}]
via3 $trimn_x [expr {$trimn_y - 0.25}] [expr {$trimn_y + 0.25}]
via4 $trimn_x [expr {$trimn_y - 0.25}] [expr {$trimn_y + 0.25}]

# C1 bottom plate to VSS, from the top of the NMOS ring on Metal4
set vss_x [max [expr {$ring_x0 + 3.0}] [expr {$m5_out_x + 1.0}]]
set ring_y [expr {$ring_y1 - 0.18}]
set vss_y [expr {$c1_y0 + 1.0}]
if {abs($vss_y - $out1_y) < 1.0 || $vss_y < $cc_top + 0.6} {
    error "VSS track too close to the OUT1 track or CC"
}
via1 $vss_x [expr {$ring_y - 0.145}] [expr {$ring_y + 0.145}]
via2 $vss_x [expr {$ring_y - 0.145}] [expr {$ring_y + 0.145}]
via3 $vss_x [expr {$ring_y - 0.145}] [expr {$ring_y + 0.145}]
rect metal4 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$ring_y + 0.3}]
set c1_vss_x [expr {$c1_x1 - 1.5}]
rect metal4 [expr {$c1_vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.3}]
via4 $c1_vss_x [expr {$vss_y - 0.25}] [expr {$vss_y + 0.25}]

# VERTICAL WIRES BETWEEN THE COLUMNS
set spans(OUT1) [list [expr {$pair_y0 - 3.0}] [max [expr {$out1_y + 0.31}] [expr {$m5_y - $m5_w / 2.0 - 0.34}]]]
set spans(MIR) [list [expr {min($pair_y0, $mir_bar_y) - 0.75}] [lindex $track(MIR) 1]]
set spans(TRIMP) [list [tcl::mathfunc::min {*}$load_vias(TRIMP)] [lindex $track(TRIMP) 1]]
set spans(TRIMN) [list [tcl::mathfunc::min {*}$load_vias(TRIMN)] [max [expr {$trimn_y + 0.31}] [lindex $track(TRIMN) 1]]]
# Risers as wide as the via pads, so that pads close above one another leave no notch
foreach net {OUT1 MIR TRIMP TRIMN} x [list $out1_x $mir_x $trimp_x $trimn_x] {
    rect metal3 [expr {$x - 0.205}] [lindex $spans($net) 0] [expr {$x + 0.205}] [lindex $spans($net) 1]
    via2 $x [expr {[lindex $track($net) 0] + 0.05}] [expr {[lindex $track($net) 1] - 0.05}]
}
foreach y $pair_rails {
    via2 $out1_x [expr {$y - 2.95}] [expr {$y - 2.05}]
    via2 $mir_x [expr {$y - 0.7}] [expr {$y + 0.7}]
}
foreach y $mir_bars {
    via2 $mir_x [expr {$y - 0.145}] [expr {$y + 0.145}]
}
# MIR also runs on Metal2 up to its last bar, because a load bar can lie close above a pair rail
set mir_top [tcl::mathfunc::max {*}$pair_rails {*}$mir_bars]
rect metal2 [expr {$mir_x - 0.205}] [expr {$pair_y0 - 0.75}] [expr {$mir_x + 0.205}] [expr {$mir_top + 0.75}]
foreach net {TRIMP TRIMN} {
    foreach y $load_vias($net) {
        via2 $riser($net) [expr {$y + 0.05}] [expr {$y + 0.55}]
    }
}
rect metal3 [expr {$out_x - 0.2}] [expr {$row_b_y - $source_rail - 0.05}] [expr {$out_x + 0.2}] [expr {$out_y + 0.31}]

# PORTS
set vdd_y [expr {$row_a_y + $source_ring_y}]
set vss_mid [expr {($ring_x0 + $ring_x1) / 2.0}]
pin VDD metal1 [expr {$cx - 5}] [expr {$vdd_y - 0.36}] [expr {$cx + 5}] $vdd_y 1
pin VSS metal1 [expr {$vss_mid - 2}] [expr {$ring_y1 - 0.36}] [expr {$vss_mid + 2}] $ring_y1 2
pin INP metal3 [expr {$inp_x - 0.2}] 0.3 [expr {$inp_x + 0.2}] 1.3 3
pin INN metal3 [expr {$inn_x - 0.2}] 0.3 [expr {$inn_x + 0.2}] 1.3 4
pin OUT metal3 [expr {$out_x - 0.2}] $row_b_y [expr {$out_x + 0.2}] $row_a_y 5
pin VBP metal2 [expr {$vbp_x - 0.2}] $vbp_y [expr {$vbp_x + 0.2}] [expr {$vbp_y + 0.29}] 6
pin VCASN metal2 [expr {$vcasn_x - 0.2}] $vcasn_y [expr {$vcasn_x + 0.2}] [expr {$vcasn_y + 0.29}] 7
pin TRIMP metal3 [expr {$trimp_x - 0.2}] [lindex $track(TRIMP) 0] [expr {$trimp_x + 0.2}] [lindex $track(TRIMP) 1] 8
pin TRIMN metal3 [expr {$trimn_x - 0.2}] [lindex $track(TRIMN) 0] [expr {$trimn_x + 0.2}] [lindex $track(TRIMN) 1] 9

select top cell
gds write ina_opamp_in
quit -noprompt
