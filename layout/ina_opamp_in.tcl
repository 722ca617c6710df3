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

# Generator cell centred on (x, y)
proc device {generator name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$generator $name {*}$args
    lassign [instance list abutment $name] x0 y0 x1 y1
    select cell $name
    set dx [grid [expr {$x - ($x0 + $x1) / 2.0}]]
    set dy [grid [expr {$y - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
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

cellname create ina_opamp_in
load ina_opamp_in
box 0um 0um 0um 0um

# Generated rows come without vias or guard rings; the wiring below places its own
set bare {viasrc 0 viadrn 0 viagate 0 guard 0}

# FLOORPLAN
# Left: the input pair in its TAIL well under the VDD well of M6 and M0. Right: the NMOS
# devices in one substrate ring. C1 sits over the wells and CC over the NMOS devices.
set cx 17.95
set pair_y 5.58
set row_b_y 16.64
set row_a_y [expr {$row_b_y + 5.0}]
set n1_y 4.06
set n2_y 9.9
set n3_y 13.7
set m5_y 19.54

# INPUT PAIR
# Units of two fingers sharing a drain, A = M1 (INN, MIR) and B = M2 (INP, OUT1), ABBAABBA
# between two dummies tied to TAIL
set pitch 1.78
set nf 18
device sg13_hv_pmos xm12 $cx $pair_y w 7 l 1.4 nf $nf {*}$bare
set units {A B B A A B B A}
set top [expr {$pair_y + 3.5}]
set bottom [expr {$pair_y - 3.5}]

rect metal2 [expr {$cx - 17.03}] [expr {$pair_y + 1.5}] [expr {$cx + 17.03}] [expr {$pair_y + 3.0}]
rect metal2 [expr {[stripe $cx $nf $pitch 2] - 0.3}] [expr {$pair_y - 0.75}] 34.9 [expr {$pair_y + 0.75}]
rect metal2 [expr {[stripe $cx $nf $pitch 4] - 0.3}] [expr {$pair_y - 3.0}] 34.9 [expr {$pair_y - 2.0}]
set inn_x [gate $cx $nf $pitch 1]
set inp_x [gate $cx $nf $pitch 3]
rect metal2 [expr {$inn_x - 0.68}] [expr {$top + 0.14}] [expr {[gate $cx $nf $pitch 16] + 0.68}] [expr {$top + 1.14}]
rect metal2 [expr {$inp_x - 0.68}] [expr {$bottom - 1.14}] [expr {[gate $cx $nf $pitch 14] + 0.68}] [expr {$bottom - 0.14}]

foreach j {0 1 3 5 7 9 11 13 15 17 18} {
    via1 [stripe $cx $nf $pitch $j] [expr {$pair_y + 1.55}] [expr {$pair_y + 2.95}]
}
for {set unit 0} {$unit < 8} {incr unit} {
    set left [gate $cx $nf $pitch [expr {2 * $unit + 1}]]
    set right [gate $cx $nf $pitch [expr {2 * $unit + 2}]]
    set drain [stripe $cx $nf $pitch [expr {2 * $unit + 2}]]
    if {[lindex $units $unit] eq "A"} {
        via1 $drain [expr {$pair_y - 0.7}] [expr {$pair_y + 0.7}]
        rect metal1 [expr {$left - 0.68}] [expr {$top + 0.14}] [expr {$right + 0.68}] [expr {$top + 0.3}]
        via1 $left [expr {$top + 0.2}] [expr {$top + 0.49}]
        via1 $right [expr {$top + 0.2}] [expr {$top + 0.49}]
    } else {
        via1 $drain [expr {$pair_y - 2.95}] [expr {$pair_y - 2.05}]
        rect metal1 [expr {$left - 0.68}] [expr {$bottom - 0.3}] [expr {$right + 0.68}] [expr {$bottom - 0.14}]
        via1 $left [expr {$bottom - 0.49}] [expr {$bottom - 0.2}]
        via1 $right [expr {$bottom - 0.49}] [expr {$bottom - 0.2}]
    }
}
foreach i {0 17} {
    set x [gate $cx $nf $pitch $i]
    via1 $x [expr {$top + 0.2}] [expr {$top + 0.49}]
    rect metal2 [expr {$x - 0.2}] [expr {$pair_y + 2.5}] [expr {$x + 0.2}] [expr {$top + 0.55}]
}

# INN and INP leave on Metal3 over the left dummy
rect metal3 0.3 [expr {$top + 0.3}] [expr {$inn_x + 0.2}] [expr {$top + 0.98}]
via2 $inn_x [expr {$top + 0.35}] [expr {$top + 0.93}]
rect metal3 0.3 [expr {$bottom - 0.98}] [expr {$inp_x + 0.2}] [expr {$bottom - 0.3}]
via2 $inp_x [expr {$bottom - 0.93}] [expr {$bottom - 0.35}]

# TAIL well and its tap ring
ring hvnsubdiff hvnsubdiffcont [expr {$cx - 17.03}] [expr {$pair_y - 4.66}] \
    [expr {$cx + 17.03}] [expr {$pair_y + 4.66}]
rect nwell [expr {$cx - 17.65}] [expr {$pair_y - 5.28}] [expr {$cx + 17.65}] [expr {$pair_y + 5.28}]
foreach x [list [expr {$cx - 16.85}] [expr {$cx + 16.85}]] {
    via1 $x [expr {$pair_y + 1.55}] [expr {$pair_y + 2.95}]
}

# M6 AND M0
# Two rows of 23 fingers of 4u/1u: 20 of M6 (VDD, OUT alternating) then 3 of M0 (TAIL, VDD,
# TAIL). The gate bar between the rows carries VBP.
set pitch 1.38
set nf 23
foreach name {xrowa xrowb} y [list $row_a_y $row_b_y] {
    device sg13_hv_pmos $name $cx $y w 4 l 1 nf $nf {*}$bare
    rect metal2 [expr {$cx - 16.88}] [expr {$y + 0.3}] [expr {$cx + 16.88}] [expr {$y + 1.8}]
    rect metal2 [expr {[stripe $cx $nf $pitch 1] - 0.3}] [expr {$y - 1.8}] \
        [expr {[stripe $cx $nf $pitch 19] + 0.3}] [expr {$y - 0.3}]
    rect metal2 [expr {[stripe $cx $nf $pitch 21] - 0.3}] [expr {$y - 1.8}] \
        [expr {[stripe $cx $nf $pitch 23] + 0.3}] [expr {$y - 0.3}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [stripe $cx $nf $pitch $j]
        if {$j % 2 == 0 && $j != 23} {
            via1 $x [expr {$y + 0.35}] [expr {$y + 1.75}]
        } else {
            via1 $x [expr {$y - 1.75}] [expr {$y - 0.35}]
        }
    }
    foreach x [list [expr {$cx - 16.7}] [expr {$cx + 16.7}]] {
        via1 $x [expr {$y + 0.35}] [expr {$y + 1.75}]
    }
}
rect metal1 [expr {[gate $cx $nf $pitch 0] - 0.48}] [expr {$row_b_y + 2.14}] \
    [expr {[gate $cx $nf $pitch 22] + 0.48}] [expr {$row_a_y - 2.14}]
set vbp_x [expr {[gate $cx $nf $pitch 0] - 0.1}]
via1 $vbp_x [expr {$row_b_y + 2.36}] [expr {$row_b_y + 2.65}]

# VDD well and its tap ring
ring hvnsubdiff hvnsubdiffcont [expr {$cx - 16.88}] [expr {$row_b_y - 3.16}] \
    [expr {$cx + 16.88}] [expr {$row_a_y + 3.16}]
rect nwell [expr {$cx - 17.5}] [expr {$row_b_y - 3.78}] [expr {$cx + 17.5}] [expr {$row_a_y + 3.78}]

# TAIL from M0 down to the pair
set tail_x [stripe $cx $nf $pitch 22]
rect metal3 [expr {$tail_x - 0.2}] [expr {$pair_y + 1.5}] [expr {$tail_x + 0.2}] [expr {$row_a_y - 0.3}]
foreach y0 [list [expr {$pair_y + 1.55}] [expr {$row_b_y - 1.75}] [expr {$row_a_y - 1.75}]] {
    via2 $tail_x $y0 [expr {$y0 + 1.4}]
}

# OUT between the rows and on to M5
set out_x [stripe $cx $nf $pitch 19]
rect metal3 [expr {$out_x - 0.2}] [expr {$row_b_y - 1.8}] [expr {$out_x + 0.2}] 26.95
via2 $out_x [expr {$row_b_y - 1.75}] [expr {$row_b_y - 0.35}]
via2 $out_x [expr {$row_a_y - 1.75}] [expr {$row_a_y - 0.35}]
via3 $out_x [expr {$m5_y + 1.31}] [expr {$m5_y + 2.01}]

# CASCODES M3C AND M4C
# ABBA of 5u/0.5u fingers: two of M3C (TRIMP, MIR, TRIMP), four of M4C (TRIMN, OUT1, ...),
# two of M3C. Tracks from the bottom: TRIMN, OUT1, MIR, TRIMP.
set pitch 0.88
device sg13_hv_nmos xm3ca 38.43 $n1_y w 5 l 0.5 nf 2 {*}$bare
device sg13_hv_nmos xm4c 42.07 $n1_y w 5 l 0.5 nf 4 {*}$bare
device sg13_hv_nmos xm3cb 45.71 $n1_y w 5 l 0.5 nf 2 {*}$bare
set trimn_track {1.65 2.28}
set out1_track {2.58 3.58}
set mir_track {4.83 5.63}
set trimp_track {5.93 6.45}
foreach x {38.43 45.71} {
    via1 [stripe $x 2 $pitch 0] [expr {[lindex $trimp_track 0] + 0.05}] [expr {[lindex $trimp_track 1] - 0.05}]
    via1 [stripe $x 2 $pitch 1] [expr {[lindex $mir_track 0] + 0.05}] [expr {[lindex $mir_track 1] - 0.05}]
    via1 [stripe $x 2 $pitch 2] [expr {[lindex $trimp_track 0] + 0.05}] [expr {[lindex $trimp_track 1] - 0.05}]
}
foreach j {0 2 4} {
    via1 [stripe 42.07 4 $pitch $j] [expr {[lindex $trimn_track 0] + 0.05}] [expr {[lindex $trimn_track 1] - 0.05}]
}
foreach j {1 3} {
    via1 [stripe 42.07 4 $pitch $j] [expr {[lindex $out1_track 0] + 0.05}] [expr {[lindex $out1_track 1] - 0.05}]
}
rect metal2 35.8 [lindex $trimp_track 0] 46.9 [lindex $trimp_track 1]
rect metal2 34.9 [lindex $mir_track 0] 48.0 [lindex $mir_track 1]
rect metal2 34.9 [lindex $out1_track 0] 43.2 [lindex $out1_track 1]
rect metal2 36.6 [lindex $trimn_track 0] 44.1 [lindex $trimn_track 1]

# The unused bottom gate contacts of 0.5 um fingers are below the Metal1 minimum area
foreach {x nf} {38.43 2 42.07 4 45.71 2} {
    for {set i 0} {$i < $nf} {incr i} {
        set g [gate $x $nf $pitch $i]
        rect metal1 [expr {$g - 0.23}] [expr {$n1_y - 2.9}] [expr {$g + 0.23}] [expr {$n1_y - 2.64}]
    }
}

# VCASN bar over the top gate contacts
rect metal1 37.76 [expr {$n1_y + 2.64}] 46.38 [expr {$n1_y + 2.8}]
via1 38.0 [expr {$n1_y + 2.7}] [expr {$n1_y + 2.99}]

# LOAD MIRROR M3 AND M4
# Two rows of two 2.8u/5u fingers, cross-coupled: TRIMP VSS TRIMN over TRIMN VSS TRIMP.
# One gate bar between the rows carries MIR.
set pitch 5.38
device sg13_hv_nmos xm34a 42.93 $n2_y w 2.8 l 5 nf 2 {*}$bare
device sg13_hv_nmos xm34b 42.93 $n3_y w 2.8 l 5 nf 2 {*}$bare
foreach y [list $n2_y $n3_y] first {TRIMP TRIMN} {
    set low [expr {$y - 1.3}]
    set middle [expr {$y - 0.3}]
    set high [expr {$y + 0.7}]
    if {$first eq "TRIMP"} {
        set trimp $low
        set trimn $high
    } else {
        set trimn $low
        set trimp $high
    }
    set left [stripe 42.93 2 $pitch 0]
    set right [stripe 42.93 2 $pitch 2]
    via1 $left [expr {$low + 0.05}] [expr {$low + 0.55}]
    via1 42.93 [expr {$middle + 0.05}] [expr {$middle + 0.55}]
    via1 $right [expr {$high + 0.05}] [expr {$high + 0.55}]
    rect metal2 42.63 $middle 49.32 [expr {$middle + 0.6}]
    via1 49.14 [expr {$middle + 0.05}] [expr {$middle + 0.55}]
    rect metal2 35.8 $trimp [expr {($first eq "TRIMP" ? $left : $right) + 0.3}] [expr {$trimp + 0.6}]
    rect metal2 36.6 $trimn [expr {($first eq "TRIMP" ? $right : $left) + 0.3}] [expr {$trimn + 0.6}]
}
rect metal1 37.76 [expr {$n2_y + 1.54}] 48.1 [expr {$n3_y - 1.54}]
via1 47.8 [expr {$n2_y + 1.6}] [expr {$n2_y + 2.2}]

# SECOND STAGE M5
# Two 5u/1u fingers VSS OUT VSS, gate OUT1 from below
set pitch 1.38
device sg13_hv_nmos xm5 46.93 $m5_y w 5 l 1 nf 2 {*}$bare
via1 [stripe 46.93 2 $pitch 0] [expr {$m5_y - 2.1}] [expr {$m5_y + 0.7}]
via1 [stripe 46.93 2 $pitch 2] [expr {$m5_y - 2.1}] [expr {$m5_y + 0.7}]
rect metal2 [expr {[stripe 46.93 2 $pitch 0] - 0.3}] [expr {$m5_y - 2.14}] 49.32 [expr {$m5_y + 0.76}]
via1 49.14 [expr {$m5_y - 2.1}] [expr {$m5_y + 0.7}]
via1 46.93 [expr {$m5_y + 1.31}] [expr {$m5_y + 2.01}]
via2 46.93 [expr {$m5_y + 1.31}] [expr {$m5_y + 2.01}]
via3 46.93 [expr {$m5_y + 1.31}] [expr {$m5_y + 2.01}]
rect metal4 [expr {$out_x - 0.2}] [expr {$m5_y + 1.26}] 47.2 [expr {$m5_y + 2.06}]
rect metal1 45.76 [expr {$m5_y - 2.8}] 48.1 [expr {$m5_y - 2.64}]
via1 46.2 [expr {$m5_y - 2.99}] [expr {$m5_y - 2.7}]
rect metal2 35.0 [expr {$m5_y - 3.24}] 46.4 [expr {$m5_y - 2.84}]

# Substrate ring around the NMOS devices
ring hvpsubdiff hvpsubdiffcont 36.4 0.3 49.32 23.3

# VERTICAL WIRES BESIDE THE NMOS DEVICES
# OUT1 (Metal3 at 35.2), TRIMP (36.0), TRIMN (36.8); MIR rises at 47.8
rect metal3 35.0 [lindex $out1_track 0] 35.4 25.9
via2 35.2 [expr {[lindex $out1_track 0] + 0.05}] [expr {[lindex $out1_track 1] - 0.05}]
via2 35.2 [expr {$m5_y - 3.19}] [expr {$m5_y - 2.89}]
rect metal3 35.8 [lindex $trimp_track 0] 36.2 [expr {$n3_y + 1.3}]
via2 36.0 [expr {[lindex $trimp_track 0] + 0.05}] [expr {[lindex $trimp_track 1] - 0.05}]
via2 36.0 [expr {$n2_y - 1.25}] [expr {$n2_y - 0.75}]
via2 36.0 [expr {$n3_y + 0.75}] [expr {$n3_y + 1.25}]
rect metal3 36.6 [lindex $trimn_track 0] 37.0 [expr {$n3_y - 0.7}]
via2 36.8 [expr {[lindex $trimn_track 0] + 0.05}] [expr {[lindex $trimn_track 1] - 0.05}]
via2 36.8 [expr {$n2_y + 0.75}] [expr {$n2_y + 1.25}]
via2 36.8 [expr {$n3_y - 1.25}] [expr {$n3_y - 0.75}]
rect metal3 47.6 [lindex $mir_track 0] 48.0 [expr {$n2_y + 2.25}]
via2 47.8 [expr {[lindex $mir_track 0] + 0.05}] [expr {[lindex $mir_track 1] - 0.05}]
via2 47.8 [expr {$n2_y + 1.6}] [expr {$n2_y + 2.2}]

# COMPENSATION CAPACITORS
# C1 (OUT1 to VSS) over the wells, CC (OUT to TRIMN) over the NMOS devices. The top plates
# reach their Metal5 islands on TopMetal1, in the band above C1 that CC leaves free.
device cap_cmim xc1 12.4 12.4 w 23 l 23
device cap_cmim xcc 38.8 13.8 w 25.8 l 25.8

# C1 top plate to OUT1
rect metal6 17.6 23.0 19.6 27.3
rect metal5 17.6 25.1 19.6 27.3
rect via5 18.0 26.0 19.2 27.2
via4 18.1 25.4 25.85
rect metal4 17.9 25.35 35.4 25.9
via3 35.2 25.4 25.85

# CC top plate to OUT
rect metal6 21.6 25.4 27.5 27.3
rect metal5 21.6 25.1 24.2 27.3
rect via5 21.9 25.7 23.1 26.9
via4 23.7 26.3 26.9
rect metal4 23.5 26.25 [expr {$out_x + 0.2}] 26.95
via3 $out_x 26.3 26.9

# C1 bottom plate to VSS, from the NMOS ring
via1 38.4 0.335 0.625
via2 38.4 0.335 0.625
via3 38.4 0.335 0.625
rect metal4 22.6 0.275 38.61 0.9
via4 23.0 0.4 0.85

# CC bottom plate to TRIMN
via3 36.8 7.55 8.25
via4 36.8 7.55 8.25

# PORTS
pin VDD metal1 [expr {$cx - 5}] [expr {$row_a_y + 2.8}] [expr {$cx + 5}] [expr {$row_a_y + 3.16}] 1
pin VSS metal1 40.0 22.94 46.0 23.3 2
pin INP metal3 0.3 [expr {$bottom - 0.98}] 1.3 [expr {$bottom - 0.3}] 3
pin INN metal3 0.3 [expr {$top + 0.3}] 1.3 [expr {$top + 0.98}] 4
pin OUT metal3 [expr {$out_x - 0.2}] [expr {$row_b_y + 1.0}] [expr {$out_x + 0.2}] [expr {$row_b_y + 3.0}] 5
pin VBP metal2 [expr {$vbp_x - 0.2}] [expr {$row_b_y + 2.3}] [expr {$vbp_x + 0.2}] [expr {$row_b_y + 2.7}] 6
pin VCASN metal2 37.8 [expr {$n1_y + 2.7}] 38.2 [expr {$n1_y + 2.99}] 7
pin TRIMP metal3 35.8 [expr {$n2_y - 1.0}] 36.2 [expr {$n2_y + 1.0}] 8
pin TRIMN metal3 36.6 [expr {$n2_y - 1.0}] 37.0 [expr {$n2_y + 1.0}] 9

select top cell
gds write ina_opamp_in
quit -noprompt
