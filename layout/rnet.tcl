# rnet: 95 rppd units in five strings to X, with dummies, for the weighted phase sum

# Placement, one row per line from the top, one character per column from
# the left: 1 to 5 is a unit of the string from P1 to P5, 0 a dummy.
# Columns are x = -9..9 with dummy columns at -10 and 10, rows y = 2..-2.
# A column holds one string, or two split at one row gap, so every string
# is a few vertical runs. Four such splits are the fewest for which every
# string's sums of x and of y over its units can both be zero, which gives
# all five strings the array's centroid, so a linear gradient moves their
# weights alike. We searched all column orders of that split for zero sums
# and took the one whose strings come closest in mean x squared (28.7 to
# 31.8 against 30 for the array). P2 and P4 are mirror images.
set placement {
    035241515432511524130
    035241515432511524130
    015241515432511524150
    015241315432513524150
    015241315432513524150
}

# Series order of each string's columns, and the edge (t or b) where its
# port enters. The order keeps the links of a string along one edge apart,
# except for the 13-unit string, which takes a second track at each edge.
set chains {
    P1 b {-9 -5 -3 3 4 8}
    P2 t {-7 1 6}
    P3 t {9 -9 0 -4 4}
    P4 t {7 -1 -6}
    P5 b {9 5 2 -2 -4 -8}
}

# grid and tracks, um
set pitch_x 2.0
set pitch_y 17.0
set head 7.89
set offset 0.5
set wire 0.4
set via 0.26
set first_track 43.0
set track_pitch 0.8
array set track {
    t,P1 0 t,P2 1 t,P3 2 t,P3+ 3 t,P4 4 t,P5 5
    b,P1 0 b,P2 1 b,P3 2 b,P3+ 3 b,P4 4 b,P5 5 b,X 6
}

units microns
snap internal
drc off
load rnet
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc track_y {edge name} {
    global first_track track_pitch track
    set y [expr {$first_track + $track($edge,$name) * $track_pitch}]
    return [expr {$edge eq "t" ? $y : -$y}]
}

# unit resistor
magic::gencell sg13g2::rppd unit0 w 1 l 15.3 nx 1 m 1 guard 0 bar 0 doports 0
set unit [lindex [cellname list children rnet] 0]
select cell unit0
delete
select clear

# units
set rows [llength $placement]
set row_top [expr {($rows - 1) / 2}]
set r 0
foreach line $placement {
    set row [expr {$row_top - $r}]
    set y [expr {$row * $pitch_y}]
    set c 0
    foreach s [split $line ""] {
        set col [expr {$c - 10}]
        set x [expr {$col * $pitch_x}]
        box [expr {$x - 0.5}] [expr {$y - 8.08}] [expr {$x - 0.5}] [expr {$y - 8.08}]
        getcell $unit
        set cell($col,$row) $s
        incr c
    }
    incr r
}
set row_bottom [expr {$row_top - $rows + 1}]

# runs of a string within a column, joined across the row gaps
foreach col [lsort -integer -unique [lmap k [array names cell] {lindex [split $k ,] 0}]] {
    set x [expr {$col * $pitch_x}]
    for {set row $row_top} {$row > $row_bottom} {incr row -1} {
        set s $cell($col,$row)
        if {$s ne "0" && $s eq $cell($col,[expr {$row - 1}])} {
            set y [expr {$row * $pitch_y}]
            rect metal1 [expr {$x - 0.48}] [expr {$y - $head - 0.145}] [expr {$x + 0.48}] [expr {$y - $pitch_y + $head + 0.145}]
        }
    }
}

# Ends of a run in column col for string s: a run reaching an array edge
# ends there on a Metal1 stub left of the column centre. Its other end, at
# a cut inside the column, climbs to Metal3 and runs back over the run to
# the same edge, right of the centre. Each end is {edge x kind head_y}.
proc run_ends {col s} {
    global cell row_top row_bottom pitch_x pitch_y head offset
    set x [expr {$col * $pitch_x}]
    set rows {}
    for {set row $row_top} {$row >= $row_bottom} {incr row -1} {
        if {$cell($col,$row) eq $s} {lappend rows $row}
    }
    set top [lindex $rows 0]
    set bottom [lindex $rows end]
    set ends {}
    if {$top == $row_top} {
        lappend ends [list t [expr {$x - $offset}] stub [expr {$top * $pitch_y + $head}]]
    } else {
        lappend ends [list b [expr {$x + $offset}] lane [expr {$top * $pitch_y + $head}]]
    }
    if {$bottom == $row_bottom} {
        lappend ends [list b [expr {$x - $offset}] stub [expr {$bottom * $pitch_y - $head}]]
    } else {
        lappend ends [list t [expr {$x + $offset}] lane [expr {$bottom * $pitch_y - $head}]]
    }
    return $ends
}

# bring an end to a track
proc connect {end y} {
    global wire via
    lassign $end edge x kind head_y
    set h [expr {$wire / 2.0}]
    set reach [expr {$edge eq "t" ? $y + $h : $y - $h}]
    if {$kind eq "stub"} {
        rect metal1 [expr {$x - $h}] $head_y [expr {$x + $h}] $reach
        square metal2 $x $y $wire
        square m2c $x $y $via
    } else {
        rect metal2 [expr {$x - 0.5}] [expr {$head_y - $h}] [expr {$x + $h}] [expr {$head_y + $h}]
        square m3c $x $head_y $via
        set back [expr {$edge eq "t" ? $head_y - $h : $head_y + $h}]
        rect metal3 [expr {$x - $h}] $back [expr {$x + $h}] $reach
        square metal2 $x $y $wire
        square m3c $x $y $via
    }
}

# links on a track must not touch another link of the same string
proc free {name x1 x2} {
    global used
    if {![info exists used($name)]} {return 1}
    foreach span $used($name) {
        lassign $span a b
        if {$x1 < $b + 0.6 && $x2 > $a - 0.6} {return 0}
    }
    return 1
}

# strings in series
foreach {port start order} $chains {
    set side $start
    set previous {}
    set n [llength $order]
    set s [string index $port 1]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $order $i]
        set ends [run_ends $col $s]
        lassign $ends first second
        if {[lindex $first 0] ne [lindex $second 0]} {
            if {[lindex $first 0] ne $side} {set ends [list $second $first]}
        } else {
            # both ends on one edge: the first run leaves toward the next
            # column, every other run enters from the side of the last one
            if {$i == 0} {
                set enter_left [expr {[lindex $order 1] > $col}]
            } else {
                set enter_left [expr {[lindex $order [expr {$i - 1}]] < $col}]
            }
            if {([lindex $first 1] < [lindex $second 1]) != $enter_left} {
                set ends [list $second $first]
            }
        }
        lassign $ends entry exit
        set edge [lindex $entry 0]
        if {$edge ne $side} {error "$port cannot enter column $col on edge $side"}
        if {$previous eq ""} {
            set y [track_y $edge $port]
            connect $entry $y
            box [expr {[lindex $entry 1] - 0.1}] [expr {$y - 0.1}] [expr {[lindex $entry 1] + 0.1}] [expr {$y + 0.1}]
            label $port c metal2
            port make
            lappend used($edge$port) [list [lindex $entry 1] [lindex $entry 1]]
        } else {
            set x1 [expr {min([lindex $previous 1], [lindex $entry 1])}]
            set x2 [expr {max([lindex $previous 1], [lindex $entry 1])}]
            set name $port
            if {![free $edge$name $x1 $x2]} {set name $port+}
            lappend used($edge$name) [list $x1 $x2]
            set y [track_y $edge $name]
            connect $previous $y
            connect $entry $y
            rect metal2 [expr {$x1 - $wire / 2.0}] [expr {$y - $wire / 2.0}] [expr {$x2 + $wire / 2.0}] [expr {$y + $wire / 2.0}]
        }
        set previous $exit
        set side [lindex $exit 0]
    }
    if {[lindex $previous 0] ne "b"} {error "$port must end on the bottom edge"}
    connect $previous [track_y b X]
}

# X bus below the array, centred on it
set y [track_y b X]
set reach [expr {10 * $pitch_x}]
rect metal2 -$reach [expr {$y - $wire / 2.0}] $reach [expr {$y + $wire / 2.0}]
box -0.1 [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]
label X c metal2
port make

# VSS: substrate ties at both sides, a Metal1 ring and the dummies
set ring_x [expr {11 * $pitch_x}]
set ring_top [expr {[track_y t P5] + 0.8}]
set ring_bottom [expr {[track_y b X] - 0.8}]
foreach sign {-1 1} {
    set x [expr {$sign * $ring_x}]
    rect psd [expr {$x - 0.4}] [expr {$ring_bottom + 1.0}] [expr {$x + 0.4}] [expr {$ring_top - 1.0}]
    rect psc [expr {$x - 0.2}] [expr {$ring_bottom + 1.2}] [expr {$x + 0.2}] [expr {$ring_top - 1.2}]
    rect metal1 [expr {$x - 0.4}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.4}] [expr {$ring_top + 0.3}]
    set xd [expr {$sign * 10 * $pitch_x}]
    for {set row $row_top} {$row >= $row_bottom} {incr row -1} {
        foreach h [list $head -$head] {
            set yh [expr {$row * $pitch_y + $h}]
            rect metal1 $xd [expr {$yh - 0.145}] $x [expr {$yh + 0.145}]
        }
    }
}
rect metal1 -$ring_x [expr {$ring_top - 0.3}] $ring_x [expr {$ring_top + 0.3}]
rect metal1 -$ring_x [expr {$ring_bottom - 0.3}] $ring_x [expr {$ring_bottom + 0.3}]
box [expr {-$ring_x - 0.1}] -0.1 [expr {-$ring_x + 0.1}] 0.1
label VSS c metal1
port make

# Magic writes rppd without EXTBlock (111/0), and reads a GDS rppd back only
# under it. One block over all units is written here as a small GDS of its
# own and placed read-only, so the layer passes into rnet.gds unchanged.
set block_x [expr {10 * $pitch_x + 1.0}]
set block_y [expr {$row_top * $pitch_y + 8.6}]
proc gds_record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}
set nm_x [expr {round(2000 * $block_x)}]
set nm_y [expr {round(2000 * $block_y)}]
set stamp [string repeat "\0" 24]
set gds [gds_record 0x0002 [binary format S 600]]
append gds [gds_record 0x0102 $stamp]
append gds [gds_record 0x0206 "rnet_extblock\0"]
append gds [gds_record 0x0305 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a53]]
append gds [gds_record 0x0502 $stamp]
append gds [gds_record 0x0606 "rnet_extblock\0"]
append gds [gds_record 0x0800 ""]
append gds [gds_record 0x0d02 [binary format S 111]]
append gds [gds_record 0x0e02 [binary format S 0]]
append gds [gds_record 0x1003 [binary format I* [list 0 0 $nm_x 0 $nm_x $nm_y 0 $nm_y 0 0]]]
append gds [gds_record 0x1100 ""]
append gds [gds_record 0x0700 ""]
append gds [gds_record 0x0400 ""]
set f [open rnet_extblock.gds wb]
puts -nonewline $f $gds
close $f
gds readonly true
gds read rnet_extblock.gds
load rnet
box -$block_x -$block_y -$block_x -$block_y
getcell rnet_extblock

select clear
cif ostyle gdsii
gds write rnet
quit -noprompt
