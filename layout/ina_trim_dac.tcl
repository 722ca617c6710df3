drc off
cellname create ina_trim_dac
load ina_trim_dac
units microns

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Via of one cut, with 0.3 um pads on both metals. The via area is 0.21 um so that the 0.19 um cut
# always finds a place on Magic's 0.01 um cut grid.
proc via {type x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3}} $type]
    foreach metal $metals {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $type [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
}

# Tie strip along a box 0.3 um wide: diffusion 0.36 wide, so that its thick-oxide cover reaches
# the 0.86 um minimum, with a row of contacts and metal1 over them
proc tie {kind x1 y1 x2 y2} {
    set diffusion [dict get {n hvnsd p hvpsd} $kind]
    set contact [dict get {n hvnsc p hvpsc} $kind]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $diffusion [expr {$x1 - 0.03}] [expr {$y - 0.18}] [expr {$x2 + 0.03}] [expr {$y + 0.18}]
        rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $diffusion [expr {$x - 0.18}] [expr {$y1 - 0.03}] [expr {$x + 0.18}] [expr {$y2 + 0.03}]
        rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    }
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    if {$index ne ""} {
        select area label
        port make $index
    }
}

# One generated device, kept as a cell definition for placing by hand
proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    set definition [instance list celldef scratch]
    select cell scratch
    delete
    return $definition
}

proc place {definition name x y} {
    getcell $definition child 0 0 parent [snap $x] [snap $y]
    identify $name
}

# DEVICES
set unit [device sg13_hv_pmos w 0.5 l 40 nf 1 viagate 0]
set finger 8                   ;# widest switch finger
for {set bit 0} {$bit < 7} {incr bit} {
    set width($bit) [expr {min(1 << $bit, $finger)}]
    set fingers($bit) [expr {max(1, (1 << $bit) / $finger)}]
    set switch($bit) [device sg13_hv_pmos w $width($bit) l 1 nf $fingers($bit) conn_gates 1 viagate 0]
}
set driver_n [device sg13_hv_nmos w 0.6 l 0.45 nf 1 topc 0 viagate 0]
set driver_p [device sg13_hv_pmos w 1.2 l 0.4 nf 1 botc 0 viagate 0]

# FLOORPLAN
# The unit array has 3 columns by 45 rows, with a dummy row at the top and at the bottom.
# Drains are on the left of each unit, and each column's drain channel holds its COM tracks.
# The channel of column 0 lies outside the array, so the array sits 2.31 um right of x = 0
# to keep the well symmetric.
set column_pitch 45.0
set row_pitch 2.4
set columns 3
set rows 45
set array_x 2.31
set unit_end 20.19             ;# drain and source contact centres from the unit centre
set track_start 20.75          ;# first COM track, from the centre of the column to the left
set track_pitch 0.6
set ring_x 68.91               ;# n+ ring of the VDD well
set outer_x 70.91              ;# p+ ring
set com_top -2.0               ;# COM0 line; COMk lies 0.6 um lower per bit
set switch_p_y -11.0           ;# switch rows 10.2 um apart for 8 um fingers
set switch_n_y -21.2
set ring_bottom -26.9
set vss_y -29.0
set driver_n_y -30.2
set driver_p_y -33.2
set vddd_y -34.7
set outer_bottom -36.7
set outer_top 108.8
set bus_vbdac_y 107.5

proc column_x {column} { return [expr {($column - 1) * $::column_pitch + $::array_x}] }
proc row_y {row} { return [expr {$row * $::row_pitch}] }
proc track_x {column bit} {
    return [expr {[column_x [expr {$column - 1}]] + $::track_start + $bit * $::track_pitch}]
}
proc com_y {bit} { return [expr {$::com_top - 0.6 * $bit}] }
set top_tie [expr {[row_y [expr {$rows - 1}]] + $row_pitch / 2}]
set bottom_tie [expr {-$row_pitch / 2}]

# COMMON-CENTROID ASSIGNMENT
# The 3 by 43 inner slots pair up point-symmetrically about the centre slot, which holds the odd
# unit of bit 0. Pair n (1 to 63) goes to bit 6 - (trailing zeros of n), so every bit is spread
# evenly over the half array; pair 0 is left as two more dummies.
set pairs {}
for {set row 0} {$row < 21} {incr row} {
    for {set slot 0} {$slot < 3} {incr slot} { lappend pairs [list $slot $row] }
}
lappend pairs {0 21}
set bit_of(1,21) 0
for {set index 1} {$index < 64} {incr index} {
    set zeros 0
    while {(($index >> $zeros) & 1) == 0} { incr zeros }
    lassign [lindex $pairs $index] slot row
    set bit_of($slot,$row) [expr {6 - $zeros}]
    set bit_of([expr {2 - $slot}],[expr {42 - $row}]) [expr {6 - $zeros}]
}

# UNIT ARRAY
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set drain_x [expr {$x - $unit_end}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        set key $column,[expr {$row - 1}]
        if {[info exists bit_of($key)]} {
            set bit $bit_of($key)
            place $unit XMU_${column}_${row} $x $y
            lappend bits_in($column) $bit
            set top_of($column,$bit) $y
            foreach side {1 -1} {
                via via1 $x [expr {$y + $side * 0.47}]
            }
            set track [track_x $column $bit]
            rect m2 [expr {$track - 0.15}] [expr {$y - 0.15}] [expr {$drain_x + 0.1}] [expr {$y + 0.15}]
            via via2 $track $y
        } else {
            # Dummy: gate tied to the tie strips on both sides, drain jogged to the VDD line
            place $unit XMD_${column}_${row} $x $y
            foreach offset {-10 0 10} {
                set link [expr {$x + $offset}]
                rect m1 [expr {$link - 0.15}] [expr {$y + 0.39}] [expr {$link + 0.15}] [expr {$y + $row_pitch / 2 + 0.13}]
                rect m1 [expr {$link - 0.15}] [expr {$y - $row_pitch / 2 - 0.13}] [expr {$link + 0.15}] [expr {$y - 0.39}]
            }
            set line [expr {[column_x [expr {$column - 1}]] + $unit_end}]
            rect m2 [expr {$line - 0.15}] [expr {$y - 0.15}] [expr {$drain_x + 0.1}] [expr {$y + 0.15}]
        }
    }
}

# VDD WELL, TIES AND LINES
set well_bottom [expr {$ring_bottom - 0.8}]
rect nwell [expr {-$ring_x - 0.8}] $well_bottom [expr {$ring_x + 0.8}] [expr {$top_tie + 0.8}]
for {set gap -1} {$gap < $rows} {incr gap} {
    set y [expr {[row_y $gap] + $row_pitch / 2}]
    tie n [expr {-$ring_x - 0.15}] [expr {$y - 0.15}] [expr {$ring_x + 0.15}] [expr {$y + 0.15}]
}
tie n [expr {-$ring_x - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_x + 0.15}] [expr {$ring_bottom + 0.15}]
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    tie n [expr {$x - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$x + 0.15}] [expr {$top_tie + 0.15}]
}
set vdd_lines {}
for {set column -1} {$column < $columns} {incr column} {
    lappend vdd_lines [expr {[column_x $column] + $unit_end}]
}
foreach x $vdd_lines {
    rect m2 [expr {$x - 0.15}] [expr {$bottom_tie - 0.15}] [expr {$x + 0.15}] [expr {$top_tie + 0.15}]
    for {set gap -1} {$gap < $rows} {incr gap} {
        via via1 $x [expr {[row_y $gap] + $row_pitch / 2}]
    }
}

# VBDAC
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    rect m2 [expr {$x - 0.15}] [expr {[row_y 1] - 0.62}] [expr {$x + 0.15}] [expr {$bus_vbdac_y + 0.15}]
}
rect m2 [expr {[column_x 0] - 0.15}] [expr {$bus_vbdac_y - 0.15}] [expr {[column_x 2] + 0.15}] [expr {$bus_vbdac_y + 0.15}]

# COM TRACKS
for {set column 0} {$column < $columns} {incr column} {
    foreach bit [lsort -unique -integer $bits_in($column)] {
        set x [track_x $column $bit]
        rect m3 [expr {$x - 0.15}] [expr {[com_y $bit] - 0.15}] [expr {$x + 0.15}] [expr {$top_of($column,$bit) + 0.15}]
        via via2 $x [com_y $bit]
    }
}

# SWITCH SLICES
# Bit k's slice holds its switch to IOUTP over its switch to IOUTN, and its two drivers below.
# Each switch has COM on its inner contacts and the output on its outer ones. Switches of every
# width share the row's centre line, and the output buses clear the widest.
set pitch 1.38
set reach [expr {$finger / 2.0}]
for {set bit 0} {$bit < 7} {incr bit} {
    set half($bit) [expr {$fingers($bit) * $pitch / 2 + 1.25}]
}
# The COM risers share metal3 with the tracks above the switch rows, so the slices start where
# the COM channel of column 1 ends.
set left [expr {[track_x 1 6] + 0.15}]
set com_left [expr {[track_x 0 0] - 0.15}]
set com_right [expr {[track_x 2 6] + 0.15}]
for {set bit 0} {$bit < 7} {incr bit} {
    set center [expr {$left + $half($bit)}]
    set left [expr {$center + $half($bit) + 0.8}]
    set edge [expr {$fingers($bit) * $pitch / 2}]
    set top [expr {$width($bit) / 2.0}]
    set outputs {}
    set commons {}
    for {set contact 0} {$contact <= $fingers($bit)} {incr contact} {
        set x [expr {$center + ($contact - $fingers($bit) / 2.0) * $pitch}]
        if {$contact % 2} { lappend commons $x } else { lappend outputs $x }
    }
    set riser [lindex $commons [expr {([llength $commons] - 1) / 2}]]
    set com_left [expr {min($com_left, $riser - 0.15)}]
    set com_right [expr {max($com_right, $riser + 0.15)}]
    set gate_x(p,$bit) [expr {$center - $edge - 1.0}]
    set gate_x(n,$bit) [expr {$center + $edge + 1.0}]
    foreach side {p n} y [list $switch_p_y $switch_n_y] {
        place $switch($bit) XMS[string toupper $side]$bit $center $y
        foreach x $commons {
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $top + 0.8}]
        }
        rect m2 [expr {[lindex $commons 0] - 0.25}] [expr {$y + $top + 0.5}] [expr {[lindex $commons end] + 0.25}] [expr {$y + $top + 0.8}]
        foreach x $outputs {
            rect m2 [expr {$x - 0.1}] [expr {$y - $reach - 0.8}] [expr {$x + 0.1}] $y
        }
        via via2 $riser [expr {$y + $top + 0.65}]
        # Gate: bottom contact row carried out beside the switch, up to metal3 for the driver
        set x $gate_x($side,$bit)
        set gate_y [expr {$y - $top - 0.22}]
        rect m1 [expr {min($x, $center) - 0.25}] [expr {$gate_y - 0.08}] [expr {max($x, $center) + 0.25}] [expr {$gate_y + 0.08}]
        rect m1 [expr {$x - 0.25}] [expr {$gate_y - 0.15}] [expr {$x + 0.25}] [expr {$gate_y + 0.15}]
        rect m2 [expr {$x - 0.25}] [expr {$gate_y - 0.15}] [expr {$x + 0.25}] [expr {$gate_y + 0.15}]
        via via1 $x $gate_y
        via via2 $x $gate_y
        rect m3 [expr {$x - 0.15}] [expr {$driver_n_y + 0.1 - 0.15}] [expr {$x + 0.15}] $gate_y
    }
    rect m3 [expr {$riser - 0.15}] [expr {$switch_n_y + $top + 0.65}] [expr {$riser + 0.15}] [expr {[com_y $bit] + 0.15}]
    via via2 $riser [com_y $bit]
    pin COM$bit m2 [expr {$riser - 0.1}] [expr {$switch_p_y + $top + 0.5}] [expr {$riser + 0.1}] [expr {$switch_p_y + $top + 0.8}]
    lappend output_span [lindex $outputs 0] [lindex $outputs end]

    # Drivers: the one for GATEP on the left with its output on its left contact, the one for
    # GATEN on the right with its output on its right contact. Bit 6 is the sign bit and
    # drives GATEN first.
    set driver_x(p) [expr {$center - 0.9}]
    set driver_x(n) [expr {$center + 0.9}]
    set output_x(p) [expr {$driver_x(p) - 0.4025}]
    set output_x(n) [expr {$driver_x(n) + 0.4025}]
    foreach side {p n} direction {-1 1} {
        set x $driver_x($side)
        place $driver_n XMD[string toupper $side]N$bit $x $driver_n_y
        place $driver_p XMD[string toupper $side]P$bit $x $driver_p_y
        # gate bar, output bar and sources
        rect m1 [expr {$x - 0.15}] [expr {$driver_p_y + 0.645}] [expr {$x + 0.15}] [expr {$driver_n_y - 0.345}]
        set bar $output_x($side)
        rect m2 [expr {$bar - 0.1125}] [expr {$driver_p_y - 0.665}] [expr {$bar + 0.1125}] [expr {$driver_n_y + 0.365}]
        set source [expr {$x - $direction * 0.415}]
        rect m1 [expr {$source - 0.15}] $driver_n_y [expr {$source + 0.15}] [expr {$vss_y - 0.13}]
        # the source's own metal2 stub is below the minimum area alone
        rect m2 [expr {$source - 0.1}] [expr {$driver_n_y - 0.175}] [expr {$source + 0.1}] [expr {$driver_n_y + 0.665}]
        set source [expr {$x - $direction * 0.39}]
        rect m1 [expr {$source - 0.15}] [expr {$vddd_y + 0.13}] [expr {$source + 0.15}] $driver_p_y
        # output up to the switch gate
        via via2 $bar [expr {$driver_n_y + 0.1}]
        set gate $gate_x($side,$bit)
        rect m3 [expr {min($gate, $bar) - 0.15}] [expr {$driver_n_y + 0.1 - 0.15}] [expr {max($gate, $bar) + 0.15}] [expr {$driver_n_y + 0.1 + 0.15}]
        pin GATE[string toupper $side]$bit m2 [expr {$bar - 0.1}] [expr {$driver_p_y}] [expr {$bar + 0.1}] [expr {$driver_p_y + 0.3}]
    }
    if {$bit < 6} {
        set first p
        set second n
    } else {
        set first n
        set second p
    }
    # first stage output into the second stage gate, landing on the side away from its output
    set landing [expr {$driver_x($second) + ($second eq "n" ? -0.35 : 0.35)}]
    set jog_y [expr {$driver_p_y + 1.65}]
    rect m1 [expr {min($landing, $driver_x($second)) - 0.15}] [expr {$jog_y - 0.15}] [expr {max($landing, $driver_x($second)) + 0.15}] [expr {$jog_y + 0.15}]
    rect m2 [expr {min($landing, $output_x($first)) - 0.15}] [expr {$jog_y - 0.15}] [expr {max($landing, $output_x($first)) + 0.15}] [expr {$jog_y + 0.15}]
    via via1 $landing $jog_y
    set trim_x $driver_x($first)
    pin TRIM$bit m1 [expr {$trim_x - 0.1}] [expr {$driver_n_y - 0.9}] [expr {$trim_x + 0.1}] [expr {$driver_n_y - 0.7}] [expr {5 + $bit}]
}

# COM LINES AND OUTPUT BUSES
for {set bit 0} {$bit < 7} {incr bit} {
    rect m2 $com_left [expr {[com_y $bit] - 0.15}] $com_right [expr {[com_y $bit] + 0.15}]
}
set bus_left [expr {[lindex $output_span 0] - 0.1}]
set bus_right [expr {[lindex $output_span end] + 0.1}]
foreach name {IOUTP IOUTN} y [list $switch_p_y $switch_n_y] index {12 13} {
    rect m2 $bus_left [expr {$y - $reach - 0.95}] $bus_right [expr {$y - $reach - 0.65}]
    pin $name m2 $bus_left [expr {$y - $reach - 0.95}] [expr {$bus_left + 1.0}] [expr {$y - $reach - 0.65}] $index
}

# DRIVER ROW SUPPLIES
set row_left [expr {$bus_left - 1.5}]
set row_right [expr {$bus_right + 1.5}]
tie p [expr {-$outer_x - 0.15}] [expr {$vss_y - 0.15}] [expr {$outer_x + 0.15}] [expr {$vss_y + 0.15}]
rect nwell [expr {$row_left - 0.65}] [expr {$vddd_y - 0.8}] [expr {$row_right + 0.65}] [expr {$driver_p_y + 1.25}]
tie n $row_left [expr {$vddd_y - 0.15}] $row_right [expr {$vddd_y + 0.15}]

# SUBSTRATE RING
foreach y [list $outer_bottom $outer_top] {
    tie p [expr {-$outer_x - 0.15}] [expr {$y - 0.15}] [expr {$outer_x + 0.15}] [expr {$y + 0.15}]
}
foreach side {-1 1} {
    set x [expr {$side * $outer_x}]
    tie p [expr {$x - 0.15}] [expr {$outer_bottom - 0.15}] [expr {$x + 0.15}] [expr {$outer_top + 0.15}]
}

# PORTS
pin VDD m1 [expr {-$ring_x - 0.13}] 50 [expr {-$ring_x + 0.13}] 51 1
pin VDDD m1 [expr {$row_left}] [expr {$vddd_y - 0.13}] [expr {$row_left + 1.0}] [expr {$vddd_y + 0.13}] 2
pin VSS m1 [expr {-$outer_x}] [expr {$vss_y - 0.13}] [expr {-$outer_x + 1.0}] [expr {$vss_y + 0.13}] 3
pin VBDAC m2 [expr {[column_x 0] - 0.15}] [expr {$bus_vbdac_y - 0.15}] [expr {[column_x 0] + 0.85}] [expr {$bus_vbdac_y + 0.15}] 4

gds write ina_trim_dac
quit -noprompt
