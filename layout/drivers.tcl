# drivers: five phase drivers in one row, buffers below, VREG inverters above

units microns
load drivers -silent

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $index
}

# Fingers run vertically at a 0.51 um pitch: 0.13 um gate, 0.11 um to the
# contact, 0.16 um contact. Sources are the even columns and run in Metal1
# to the rail at rail_y; drains stay inside the diffusion.
proc mos {type x y w nf rail_y} {
    if {$type eq "pmos"} {set diff pdiff; set cont pdc} else {set diff ndiff; set cont ndc}
    rect $diff $x $y [expr {$x + 0.30 + 0.51 * $nf}] [expr {$y + $w}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + 0.34 + 0.51 * $i}]
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + 0.13}] [expr {$y + $w + 0.18}]
        lappend gates [expr {$gx + 0.065}]
    }
    set drains {}
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + 0.07 + 0.51 * $j}]
        rect $cont $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$y + $w - 0.07}]
        rect m1 [expr {$cx - 0.03}] [expr {$y + 0.02}] [expr {$cx + 0.19}] [expr {$y + $w - 0.02}]
        if {$j % 2 == 0} {
            if {$rail_y < $y} {
                rect m1 [expr {$cx - 0.03}] $rail_y [expr {$cx + 0.19}] [expr {$y + 0.1}]
            } else {
                rect m1 [expr {$cx - 0.03}] [expr {$y + $w - 0.1}] [expr {$cx + 0.19}] $rail_y
            }
        } else {
            lappend drains [expr {$cx + 0.08}]
        }
    }
    return [list $gates $drains]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# drain bar in Metal2 across the device, one via per drain column
proc drain_bar {drains y} {
    foreach d $drains {via1 $d $y}
    rect m2 [expr {[lindex $drains 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $drains end] + 0.15}] [expr {$y + 0.15}]
}

# Rows (y, um)
set vdd_rail {0 2.0}
set pmos_top 10.3
set nmos_bottom 11.2
set gap_y 10.75
set vss_rail {14.7 16.7}
set nd_bottom 17.0
set gate_bar {21.18 21.82}
set pd_bottom 22.0
set vreg_rail {27.05 29.05}
set top 29.35
set bottom -0.3
set nd_bar_y 18.75
set pd_bar_y 24.35

# Channel sizes: buffer a (P, N), buffer b (P, N), final PMOS (w, ng), final NMOS (w, ng)
set channels {
    {1.2 0.5 4 1.6 38 8 8 2}
    {1.2 0.5 7 2.8 66 14 14 4}
    {1.2 0.5 8 3.2 76 16 16 4}
    {1.2 0.5 7 2.8 66 14 14 4}
    {1.2 0.5 4 1.6 38 8 8 2}
}

set x0 0
set k 0
foreach channel $channels {
    incr k
    lassign $channel wpa wna wpb wnb wpd ngpd wnd ngnd

    # buffers a and b, one finger each, gates shared through the gap
    set buffers {}
    foreach {wp wn dx} [list $wpa $wna 0.9 $wpb $wnb 2.5] {
        set x [expr {$x0 + $dx}]
        lassign [mos pmos $x [expr {$pmos_top - $wp}] $wp 1 [lindex $vdd_rail 1]] gates drains
        mos nmos $x $nmos_bottom $wn 1 [lindex $vss_rail 0]
        set gc [lindex $gates 0]
        set dc [lindex $drains 0]
        rect poly [expr {$gc - 0.065}] [expr {$pmos_top - 0.1}] [expr {$gc + 0.065}] [expr {$nmos_bottom + 0.1}]
        rect poly [expr {$gc - 0.40}] [expr {$gap_y - 0.15}] $gc [expr {$gap_y + 0.15}]
        rect pc [expr {$gc - 0.33}] [expr {$gap_y - 0.08}] [expr {$gc - 0.17}] [expr {$gap_y + 0.08}]
        rect m1 [expr {$gc - 0.41}] [expr {$gap_y - 0.16}] [expr {$gc - 0.09}] [expr {$gap_y + 0.16}]
        rect m1 [expr {$dc - 0.11}] [expr {$pmos_top - 0.1}] [expr {$dc + 0.11}] [expr {$nmos_bottom + 0.1}]
        lappend buffers [expr {$gc - 0.25}] $dc
    }
    lassign $buffers a_gate a_drain b_gate b_drain

    # input Q from the bottom edge in Metal2
    set qx [expr {$x0 + 0.35}]
    via1 $a_gate $gap_y
    rect m2 [expr {$qx - 0.15}] [expr {$gap_y - 0.1}] [expr {$a_gate + 0.15}] [expr {$gap_y + 0.1}]
    rect m2 [expr {$qx - 0.15}] $bottom [expr {$qx + 0.15}] [expr {$gap_y + 0.1}]
    pin Q$k [expr {3 + $k}] m2 [expr {$qx - 0.15}] $bottom [expr {$qx + 0.15}] [expr {$bottom + 0.3}]

    # a: drain of buffer a to the gate of buffer b
    rect m1 [expr {$a_drain - 0.11}] [expr {$gap_y - 0.1}] [expr {$b_gate + 0.1}] [expr {$gap_y + 0.1}]

    # final inverter on VREG, PMOS and NMOS centred on one axis
    set wpd_finger [expr {round(200.0 * $wpd / $ngpd) / 200.0}]
    set wnd_finger [expr {$wnd / double($ngnd)}]
    set pd_width [expr {0.30 + 0.51 * $ngpd}]
    set axis [expr {$x0 + 3.9 + $pd_width / 2.0}]
    set pd_x [expr {$axis - $pd_width / 2.0}]
    set nd_x [expr {$axis - (0.30 + 0.51 * $ngnd) / 2.0}]
    lassign [mos pmos $pd_x $pd_bottom $wpd_finger $ngpd [lindex $vreg_rail 0]] pd_gates pd_drains
    lassign [mos nmos $nd_x $nd_bottom $wnd_finger $ngnd [lindex $vss_rail 1]] nd_gates nd_drains

    # gates of both joined by one poly bar between them
    set bar_left [expr {[lindex $pd_gates 0] - 0.065}]
    set bar_right [expr {[lindex $pd_gates end] + 0.065}]
    foreach g $nd_gates {
        rect poly [expr {$g - 0.065}] [expr {$nd_bottom + $wnd_finger}] [expr {$g + 0.065}] [lindex $gate_bar 0]
    }
    rect poly $bar_left [lindex $gate_bar 0] $bar_right [lindex $gate_bar 1]
    set bar_y [expr {([lindex $gate_bar 0] + [lindex $gate_bar 1]) / 2.0}]
    rect pc [expr {$bar_left + 0.07}] [expr {$bar_y - 0.08}] [expr {$bar_right - 0.07}] [expr {$bar_y + 0.08}]

    # b: drain of buffer b up to the gate bar in Metal2
    via1 $b_drain $gap_y
    via1 $b_drain $bar_y
    rect m2 [expr {$b_drain - 0.1}] [expr {$gap_y - 0.15}] [expr {$b_drain + 0.1}] [expr {$bar_y + 0.15}]
    rect m1 [expr {$b_drain - 0.145}] [expr {$bar_y - 0.13}] [expr {$bar_right - 0.02}] [expr {$bar_y + 0.13}]

    # P: drains of both to the top edge; the riser is the same in every channel
    drain_bar $nd_drains $nd_bar_y
    drain_bar $pd_drains $pd_bar_y
    rect m2 [expr {$axis - 0.15}] [expr {$nd_bar_y - 0.15}] [expr {$axis + 0.15}] $top
    pin P$k [expr {8 + $k}] m2 [expr {$axis - 0.15}] [expr {$top - 0.3}] [expr {$axis + 0.15}] $top

    set x0 [expr {$pd_x + $pd_width + 0.4}]
}
set width $x0

# Wells and ties. The VDD well holds the buffer PMOS, the VREG well the final
# PMOS; they are 11 um apart against the 1.8 um that different nets need.
rect nwell 0 $bottom $width [expr {$pmos_top + 0.35}]
rect nwell 0 [expr {$pd_bottom - 0.35}] $width $top
foreach {rail tie cont} {vdd_rail nsd nsc vss_rail psd psc vreg_rail nsd nsc} {
    set y [expr {[lindex [set $rail] 0] + 0.5}]
    rect $tie 0.3 $y [expr {$width - 0.3}] [expr {$y + 1.0}]
    rect $cont 0.37 [expr {$y + 0.07}] [expr {$width - 0.37}] [expr {$y + 0.93}]
}

# Rails are 2 um of Metal1 over the ties. A driver's rail drop must stay
# under 0.1% of its string's current times the string's resistance, which is
# VREG/2 = 0.44 V for every string, so 0.44 mV. At worst all five strings
# carry their full current (4.23 + 7.33 + 8.46 + 7.33 + 4.23 = 31.6 uA)
# along the whole 53.6 um row from a feed at one end. That is 27 squares
# at 0.135 Ohm (Metal1 at its high corner), 3.6 Ohm and 0.11 mV, so any
# rail above 0.52 um would do.
rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect m1 0 [lindex $vreg_rail 0] $width [lindex $vreg_rail 1]
pin VDD 1 m1 0 [lindex $vdd_rail 0] 2.0 [lindex $vdd_rail 1]
pin VREG 2 m1 0 [lindex $vreg_rail 0] 2.0 [lindex $vreg_rail 1]
pin VSS 3 m1 0 [lindex $vss_rail 0] 2.0 [lindex $vss_rail 1]

# Magic's own rules, for the log
select top cell
drc check
drc catchup
puts "drivers: [format %.2f $width] um wide, magic DRC count [drc list count total]"
gds write drivers.gds
quit -noprompt
