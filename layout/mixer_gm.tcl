# GM ARRAYS
# Each unit is two fingers. The kit's middle contact, its source, is used as the
# drain, so every drain is one stub between two grounded ones. A unit contacted on
# one side only has its diffusion 0.095 um off the cell origin, so units are placed
# by the centre of their diffusion.
set nmos_pitch 1.6
set pmos_pitch 2.4
set offset 0.095
set nmos_track 1.6
set pmos_track 2.0
# Bleed gate length: 0.25 um keeps VSG near 0.83 V at 125 uA a unit, so the bleed
# master's sink in mixer_bias stays saturated at 1.08 V and 85 C
set bleed_l 0.25

proc unit_x {index count pitch} {
    return [expr {($index - ($count - 1) / 2.0) * $pitch}]
}

# Drain to its Metal5 track, from a Metal2 pad that leans towards the track. A stack
# goes straight up and meets the track on a narrow Metal5 stub. A Metal3 stub keeps
# the drain's Metal4 out of the middle of the row, where IAUX runs.
proc drain {x y track_y style} {
    set sign [expr {$track_y > $y ? 1 : -1}]
    set via_y [expr {$y + $sign * 0.25}]
    rect metal2 [expr {$x - 0.15}] [expr {min($y - $sign * 0.15, $y + $sign * 0.45)}] \
        [expr {$x + 0.15}] [expr {max($y - $sign * 0.15, $y + $sign * 0.45)}]
    if {$style eq "stack"} {
        foreach layer {metal3 metal4} {
            rect $layer [expr {$x - 0.15}] [expr {$via_y - 0.25}] [expr {$x + 0.15}] [expr {$via_y + 0.25}]
        }
        via {via2 via3 via4} [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}] 0.05 0
        rect metal5 [expr {$x - 0.1}] [expr {min($via_y, $track_y)}] [expr {$x + 0.1}] [expr {max($via_y, $track_y)}]
        return
    }
    via via2 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}] 0.05 0
    set low [expr {min($y + $sign * 0.1, $track_y - $sign * 0.15)}]
    set high [expr {max($y + $sign * 0.1, $track_y + $sign * 0.15)}]
    rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    rect metal4 [expr {$x - 0.15}] [expr {$track_y - 0.25}] [expr {$x + 0.15}] [expr {$track_y + 0.25}]
    via {via3 via4} [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}] 0.05 0
}

# Sources straight down or up to their rail on Metal1
proc sources {x y sides width rail_y} {
    foreach side $sides {
        set source_x [expr {$x + $side}]
        rect metal1 [expr {$source_x - $width / 2.0}] [expr {min($y, $rail_y)}] \
            [expr {$source_x + $width / 2.0}] [expr {max($y, $rail_y)}]
    }
}

# Tie row with its metal up to the given layer
proc rail {type y half height top} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    set low [expr {$y - $height / 2.0}]
    set high [expr {$y + $height / 2.0}]
    rect $type -$half $low $half $high
    rect $contact [expr {0.07 - $half}] [expr {$low + 0.07}] [expr {$half - 0.07}] [expr {$high - 0.07}]
    rect metal1 -$half $low $half $high
    set cuts [lrange {via1 via2} 0 [expr {$top eq "metal3" ? 1 : 0}]]
    via $cuts [expr {0.3 - $half}] [expr {$low + 0.1}] [expr {$half - 0.3}] [expr {$high - 0.1}] 0.05 0
    rect $top -$half [expr {$low - 0.05}] $half [expr {$high + 0.05}]
}

# NMOS row between two VSS rails. P and N take their drains to the GM_P and GM_N
# tracks, X is the replica diode on the IAUX track and D a dummy. The kinds in up
# have their gate contacts on the upper bus and their drains on the upper track, and
# the sources of every unit go to the rail on the other side. Two contacts per strip
# and a single drain via keep the drain's own metal short. A dummy has no gate via,
# which makes the kit draw longer stubs, so its vias cover 80% to clear the gate buses.
proc nmos_row {name y pattern up style top_metal} {
    global nmos_pitch nmos_track offset
    set count [string length $pattern]
    set top_rail [expr {$y + 2.35}]
    set bottom_rail [expr {$y - 2.35}]
    set common {w 2 l 0.13 nf 2 guard 0 doports 0 conn_gates 1 viasrc 1 viadrn 0 diffcov 30}
    set upper {topc 1 botc 0}
    set lower {topc 0 botc 1}
    for {set index 0} {$index < $count} {incr index} {
        set kind [string index $pattern $index]
        set x [unit_x $index $count $nmos_pitch]
        set cell "${name}$index"
        if {$kind eq "D"} {
            device $cell sg13_lv_nmos $x [expr {$y - $offset}] 0 {*}$common topc 0 botc 1 viagate 0 \
                viasrc 80 viadrn 80 diffcov 100
            rect metal1 [expr {$x - 0.66}] [expr {$bottom_rail + 0.25}] [expr {$x + 0.66}] [expr {$y - 0.7}]
            continue
        }
        if {$kind eq "X"} {
            device $cell sg13_lv_nmos $x [expr {$y + $offset}] 0 {*}$common {*}$upper viagate 0
            foreach layer {metal2 metal3} {
                rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            }
            via {via2 via3} [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.05 0
            rect metal1 [expr {$x - 0.13}] [expr {$y + 0.1}] [expr {$x + 0.13}] [expr {$y + 1.15}]
            sources $x $y {-0.51 0.51} 0.26 [expr {$bottom_rail + 0.3}]
            continue
        }
        set sign [expr {$kind in $up ? 1 : -1}]
        set contacts [expr {$sign > 0 ? $upper : $lower}]
        device $cell sg13_lv_nmos $x [expr {$y + $sign * $offset}] 0 {*}$common {*}$contacts
        drain $x $y [expr {$y + $sign * $nmos_track}] $style
        sources $x $y {-0.51 0.51} 0.26 [expr {$sign > 0 ? $bottom_rail + 0.3 : $top_rail - 0.3}]
    }
    set half [expr {[unit_x [expr {$count - 1}] $count $nmos_pitch] + 0.66}]
    rail psubdiff $top_rail $half 0.6 $top_metal
    rail psubdiff $bottom_rail $half 0.6 metal2
    return $half
}

# PMOS bleed row between two VDD rails, laid out like the NMOS rows. Full-length
# stubs would come within 0.15 um of the gate bar, so the dummies' vias cover 90%.
# The top rail is fed through the end columns only.
proc pmos_row {name y pattern up} {
    global pmos_pitch pmos_track offset bleed_l
    set count [string length $pattern]
    set top_rail [expr {$y + 3.8}]
    set bottom_rail [expr {$y - 3.9}]
    set common [list w 5 l $bleed_l nf 2 guard 0 doports 0 conn_gates 1]
    set stub [expr {$bleed_l + 0.38}]
    set edge [expr {$bleed_l + 0.53}]
    for {set index 0} {$index < $count} {incr index} {
        set kind [string index $pattern $index]
        set x [unit_x $index $count $pmos_pitch]
        if {$kind eq "D"} {
            device ${name}$index sg13_lv_pmos $x $y 0 {*}$common topc 1 botc 1 viasrc 90 viadrn 90 viagate 0
            rect metal1 [expr {$x - $edge}] [expr {$bottom_rail + 0.45}] [expr {$x + $edge}] [expr {$y - 2.4}]
            continue
        }
        set sign [expr {$kind in $up ? 1 : -1}]
        set contacts [expr {$sign > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
        device ${name}$index sg13_lv_pmos $x [expr {$y + $sign * $offset}] 0 {*}$common {*}$contacts \
            viasrc 1 viadrn 0 diffcov 20
        drain $x $y [expr {$y + $sign * $pmos_track}] stack
        sources $x $y [list -$stub $stub] 0.3 [expr {$sign > 0 ? $bottom_rail + 0.5 : $top_rail - 0.5}]
    }
    set half [expr {[unit_x [expr {$count - 1}] $count $pmos_pitch] + $edge}]
    rect nwell [expr {-$half - 1.0}] [expr {$y - 5.0}] [expr {$half + 1.0}] [expr {$y + 4.7}]
    rail nsubdiff $top_rail $half 1.0 metal2
    rail nsubdiff $bottom_rail $half 1.0 metal2
    return $half
}

# The main pair runs ABBA. The auxiliary pair and its replica repeat PNXXNP three
# times, so that all three share one centroid. GM_N takes the upper track of the
# auxiliary row, next to its own main track. The bleed row has GM_N outermost, which
# evens out the longer GM_P tracks of the other rows.
set main_y -2.9
set aux_y -7.6
set bleed_y -15.75
set top_y 0.0
set main_pattern DPNNPPNNPPNNPPNNPPNNPD
set aux_pattern DDPNXXNPPNXXNPPNXXNPDD
set bleed_pattern DNPPNNPPNNPPND

set nmos_half [nmos_row XMM $main_y $main_pattern P stack metal3]
nmos_row XMA $aux_y $aux_pattern N metal3 metal2
set pmos_half [pmos_row XMB $bleed_y $bleed_pattern P]

# Gate buses on Metal2
foreach y [list $main_y $aux_y] {
    rect metal2 -$nmos_half [expr {$y + 1.12}] $nmos_half [expr {$y + 1.365}]
    rect metal2 -$nmos_half [expr {$y - 1.365}] $nmos_half [expr {$y - 1.12}]
}
rect metal2 -$pmos_half [expr {$bleed_y - 3.0}] $pmos_half [expr {$bleed_y - 2.7}]
rect metal2 -$pmos_half [expr {$bleed_y + 2.7}] $pmos_half [expr {$bleed_y + 3.0}]

# Tie rows joined on Metal1 at both ends of each array, under the gate buses; at the
# bleed row the strap is as wide as the end dummy's outer source stub. Only
# the top rail, which carries the VSS current to the pin, has Metal3.
set vss_rails [list [expr {$main_y + 2.35}] [expr {$main_y - 2.35}] [expr {$aux_y - 2.35}]]
set vdd_top [expr {$bleed_y + 3.8}]
set vdd_bottom [expr {$bleed_y - 3.9}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $nmos_half}] [lindex $vss_rails end] [expr {$sign * ($nmos_half - 1.32)}] [lindex $vss_rails 0]
    rect metal1 [expr {$sign * $pmos_half}] $vdd_bottom [expr {$sign * ($pmos_half - 0.3)}] $vdd_top
}

# GM TRACKS AND STRAPS
# GM_P and GM_N are Metal5 above the stubs, strapped at the left and right end of the
# arrays, so that no track crosses the other net's strap. Each track runs from its
# strap to its last unit. Widths follow the kit's 2 mA/um for Metal5 at 2.6 mA a
# side. The main track carries all of it at the strap and half past the middle, and
# the straps below it only the bleed current.
set strap_x [expr {$nmos_half + 1.2}]

proc track {strap_x y widths pattern pitch kind} {
    set count [string length $pattern]
    set far 0
    for {set index 0} {$index < $count} {incr index} {
        if {[string index $pattern $index] eq $kind} {
            set far [expr {max($far, abs([unit_x $index $count $pitch] - $strap_x))}]
        }
    }
    set toward [expr {$strap_x < 0 ? 1 : -1}]
    set end [expr {$strap_x + $toward * ($far + 0.15)}]
    lassign $widths near rest
    rect metal5 [expr {min($strap_x, 0)}] [expr {$y - $near / 2.0}] [expr {max($strap_x, 0)}] [expr {$y + $near / 2.0}]
    rect metal5 [expr {min(0, $end)}] [expr {$y - $rest / 2.0}] [expr {max(0, $end)}] [expr {$y + $rest / 2.0}]
}

foreach {sign net} {1 P -1 N} {
    set x [expr {-$sign * $strap_x}]
    set main_track [expr {$main_y + $sign * $nmos_track}]
    set aux_track [expr {$aux_y - $sign * $nmos_track}]
    set bleed_track [expr {$bleed_y + $sign * $pmos_track}]
    track $x $main_track {1.3 0.65} $main_pattern $nmos_pitch $net
    track $x $aux_track {0.3 0.3} $aux_pattern $nmos_pitch $net
    track $x $bleed_track {0.5 0.5} $bleed_pattern $pmos_pitch $net

    rect metal5 [expr {$x - 0.65}] [expr {$main_track - 0.65}] [expr {$x + 0.65}] $top_y
    set bottom [expr {min($aux_track, $bleed_track) - 0.25}]
    rect metal5 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $main_track
}

# IAUX across the auxiliary row on Metal4
rect metal4 -20.4 [expr {$aux_y - 0.1}] 20.4 [expr {$aux_y + 0.1}]

# SERIES RESISTORS
# Straight rppd stripes joined head to head on Metal1, links alternating bottom and
# top. The stripes share their tops, except a last one linked at the bottom, which
# shares the bottom. Returns the centres of the two free heads.
# The pitch is 1.2 um because the EXTBlock over each stripe needs 0.31 um to the
# next. The kit's head vias leave Metal2 pads under the area rule, so the heads are
# drawn without them and the two free heads get a larger via of their own.
proc resistor {name x0 step top_y lengths} {
    set count [llength $lengths]
    set long [lindex $lengths 0]
    for {set index 0} {$index < $count} {incr index} {
        set length [lindex $lengths $index]
        set x [expr {$x0 + $index * $step}]
        if {$index == $count - 1 && $index % 2 == 1} {
            set top [expr {$top_y - $long + $length}]
        } else {
            set top $top_y
        }
        set bottom [expr {$top - $length}]
        device ${name}_$index rppd $x [expr {($top + $bottom) / 2.0}] 0 \
            w 0.5 l $length b 0 guard 0 bar 0 vias 0 doports 0
        set ends($index) [list $top $bottom]
    }
    for {set index 0} {$index < $count - 1} {incr index} {
        set x1 [expr {$x0 + $index * $step}]
        set x2 [expr {$x1 + $step}]
        set left [expr {min($x1, $x2) - 0.23}]
        set right [expr {max($x1, $x2) + 0.23}]
        if {$index % 2 == 0} {
            set end [lindex $ends($index) 1]
            rect metal1 $left [expr {$end - 0.385}] $right [expr {$end - 0.095}]
        } else {
            set end [lindex $ends($index) 0]
            rect metal1 $left [expr {$end + 0.095}] $right [expr {$end + 0.385}]
        }
    }
    set last [expr {$count - 1}]
    set x_last [expr {$x0 + $last * $step}]
    set heads [list [list $x0 [expr {[lindex $ends(0) 0] + 0.24}]]]
    if {$count % 2 == 1} {
        lappend heads [list $x_last [expr {[lindex $ends($last) 1] - 0.24}]]
    } else {
        lappend heads [list $x_last [expr {[lindex $ends($last) 0] + 0.24}]]
    }
    foreach head $heads {
        lassign $head x y
        via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.05 0
    }
    return $heads
}

# COUPLING CAPACITORS AND GATE BIAS
# P on the left, N mirrored on the right. Each gate resistor lies under its own
# coupling capacitor, whose bottom plate is the same gate node. The kit's generator
# stops cap_cmim at 30 um a side, so wmax and lmax are raised for the 36.5 um
# capacitors, which the deck's MIM rules allow.
set cap_edge 26.0
set big 36.5
set small 26.0
set long_lengths [concat [lrepeat 28 33.0] 36.0]
set aux_lengths [concat [lrepeat 15 24.0] 25.0]
set pitch 1.2
set channel_y -22.1
set bottom_y -73.0

foreach {sign side} {-1 P 1 N} {
    set main_x [expr {$sign * ($cap_edge + $big / 2.0 + 0.6)}]
    set aux_x [expr {$sign * ($cap_edge + $small / 2.0 + 0.6)}]
    device XCM$side cap_cmim $main_x [expr {$top_y - $big / 2.0 - 0.6}] 0 w $big l $big wmax 40 lmax 40 doports 0
    device XCA$side cap_cmim $aux_x [expr {$top_y - $big - 1.2 - 3.0 - $small / 2.0 - 0.6}] 0 \
        w $small l $small wmax 40 lmax 40 doports 0

    set inner [expr {$sign * 27.5}]
    set heads [resistor XRM$side $inner [expr {$sign * $pitch}] -1.5 $long_lengths]
    lassign [lindex $heads 0] gate_x gate_y
    lassign [lindex $heads 1] bias_x bias_y

    # Main gate: resistor head, plate tab and the row's gate bus meet at one stack
    set bus_y [expr {$main_y - $sign * 1.2425}]
    set stack_x [expr {$sign * 21.7}]
    via {via2 via3 via4} [expr {$stack_x - 0.2}] [expr {$bus_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$bus_y + 0.2}] 0.05 0
    rect metal2 [expr {$sign * $nmos_half}] [expr {$bus_y - 0.1225}] $stack_x [expr {$bus_y + 0.1225}]
    rect metal5 [expr {$sign * ($cap_edge + 0.1)}] [expr {$bus_y - 0.5}] [expr {$stack_x - $sign * 0.3}] [expr {$bus_y + 0.5}]
    rect metal2 $gate_x [expr {$gate_y - 0.185}] $stack_x [expr {$gate_y + 0.185}]
    rect metal2 [expr {$stack_x - 0.25}] [expr {min($gate_y, $bus_y) - 0.185}] [expr {$stack_x + 0.25}] [expr {max($gate_y, $bus_y) + 0.2}]

    # VB_MAIN through the gap between the capacitors and up the channel
    set line_x [expr {$sign * 24.7}]
    set run_y [expr {$bias_y - 1.6}]
    rect metal2 [expr {$bias_x - 0.15}] [expr {$run_y - 0.2}] [expr {$bias_x + 0.15}] $bias_y
    rect metal2 $bias_x [expr {$run_y - 0.2}] $line_x [expr {$run_y + 0.2}]
    via via2 [expr {$line_x - 0.2}] [expr {$run_y - 0.2}] [expr {$line_x + 0.2}] [expr {$run_y + 0.2}] 0.05 0
    set line_bottom [expr {$sign < 0 ? $bottom_y : $run_y - 0.25}]
    rect metal3 [expr {$line_x - 0.3}] $line_bottom [expr {$line_x + 0.3}] [expr {$channel_y + 0.25}]
    via via2 [expr {$line_x - 0.2}] [expr {$channel_y - 0.2}] [expr {$line_x + 0.2}] [expr {$channel_y + 0.2}] 0.05 0

    # Auxiliary gate and IAUX
    set heads [resistor XRA$side $inner [expr {$sign * $pitch}] -42.5 $aux_lengths]
    lassign [lindex $heads 0] gate_x gate_y
    lassign [lindex $heads 1] iaux_x iaux_y
    set line_x [expr {$sign * 22.7}]
    set bus_y [expr {$aux_y + $sign * 1.2425}]
    rect metal2 [expr {$sign * $nmos_half}] [expr {$bus_y - 0.1225}] $line_x [expr {$bus_y + 0.1225}]
    via {via2 via3} [expr {$line_x - 0.2}] [expr {$bus_y - 0.2}] [expr {$line_x + 0.2}] [expr {$bus_y + 0.2}] 0.05 0
    rect metal4 [expr {$line_x - 0.3}] [expr {$gate_y - 0.35}] [expr {$line_x + 0.3}] [expr {$bus_y + 0.25}]
    rect metal2 $gate_x [expr {$gate_y - 0.185}] $line_x [expr {$gate_y + 0.185}]
    via {via2 via3 via4} [expr {$line_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$line_x + 0.2}] [expr {$gate_y + 0.2}] 0.05 0
    rect metal5 [expr {$sign * ($cap_edge + 0.1)}] [expr {$gate_y - 0.5}] [expr {$line_x - $sign * 0.35}] [expr {$gate_y + 0.5}]

    set line_x [expr {$sign * 20.7}]
    rect metal2 $iaux_x [expr {$iaux_y - 0.19}] $line_x [expr {$iaux_y + 0.19}]
    via {via2 via3} [expr {$line_x - 0.2}] [expr {$iaux_y - 0.19}] [expr {$line_x + 0.2}] [expr {$iaux_y + 0.19}] 0.05 0
    set line_bottom [expr {$sign < 0 ? $bottom_y : $iaux_y - 0.3}]
    rect metal4 [expr {$line_x - 0.3}] $line_bottom [expr {$line_x + 0.3}] [expr {$aux_y + 0.2}]
}

# VB_MAIN across the channel between the arrays and the bleed filter
rect metal2 -24.95 [expr {$channel_y - 0.25}] 24.95 [expr {$channel_y + 0.25}]

# BLEED GATE FILTER
# RBF lies under CBF, whose bottom plate is VDD. BG comes off the top plate on a
# TopMetal1 tab to a Metal5 island of its own, because TopVia1 must stay off the
# plate's Metal5, and goes down to the bleed row's gate bus on Metal3.
set filter_top -26.0
device XCBF cap_cmim 0 [expr {$filter_top - $big / 2.0 - 0.6}] 0 w $big l $big wmax 40 lmax 40 doports 0
set heads [resistor XRBF -16.8 $pitch [expr {$filter_top - 1.7}] $long_lengths]
lassign [lindex $heads 0] gate_x gate_y
lassign [lindex $heads 1] bias_x bias_y

set bg_x -17.3
foreach bus_y [list [expr {$bleed_y - 2.85}] [expr {$bleed_y + 2.85}]] {
    rect metal2 [expr {$bg_x - 0.2}] [expr {$bus_y - 0.15}] -$pmos_half [expr {$bus_y + 0.15}]
    via via2 [expr {$bg_x - 0.1}] [expr {$bus_y - 0.1}] [expr {$bg_x + 0.1}] [expr {$bus_y + 0.1}] 0.05 0
}
rect metal3 [expr {$bg_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$bg_x + 0.2}] [expr {$bus_y + 0.15}]
rect metal3 [expr {$bg_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.2}]
rect metal2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
via via2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}] 0.05 0
set island_y [expr {$filter_top + 2.7}]
rect metal4 [expr {$bg_x - 0.2}] [expr {$island_y - 0.2}] [expr {$bg_x + 0.2}] [expr {$island_y + 0.2}]
via {via3 via4} [expr {$bg_x - 0.1}] [expr {$island_y - 0.1}] [expr {$bg_x + 0.1}] [expr {$island_y + 0.1}] 0.05 0
rect metal5 -18.6 [expr {$filter_top + 0.7}] -16.0 [expr {$filter_top + 3.3}]
via via5 -17.61 [expr {$filter_top + 1.1}] -16.99 [expr {$filter_top + 1.72}] 0.05 0
rect metal6 -18.05 [expr {$filter_top - 1.0}] -16.35 [expr {$filter_top + 2.12}]

# VDD down to the bottom plate
via {via2 via3 via4} -1.5 [expr {$vdd_bottom - 0.3}] 1.5 [expr {$vdd_bottom + 0.3}] 0.05 0
rect metal5 -1.7 [expr {$vdd_bottom - 1.5}] 1.7 [expr {$vdd_bottom + 0.35}]
rect metal5 -5.0 [expr {$filter_top - 0.1}] 5.0 [expr {$vdd_bottom - 1.5}]

# VB_BLEED to the bottom edge
rect metal2 [expr {$bias_x - 0.15}] $bottom_y [expr {$bias_x + 0.15}] $bias_y

# RF FEEDS
# RF_P and RF_N come down from the top plates on TopMetal1 to the bottom edge, where
# mixer_rf_term abuts.
set rt_y -70.5
foreach sign {-1 1} {
    set plate_x [expr {$sign * ($cap_edge + $small / 2.0 + 0.6)}]
    rect metal6 [expr {$sign * 9.0}] [expr {$rt_y - 2.0}] [expr {$plate_x + $sign * 5.0}] [expr {$rt_y + 1.6}]
    rect metal6 [expr {$plate_x - 5.0}] [expr {$rt_y - 2.0}] [expr {$plate_x + 5.0}] -66.0
    rect metal6 [expr {$plate_x - 5.0}] -42.0 [expr {$plate_x + 5.0}] -36.5
}

# PORTS
# GM_P, GM_N and VSS on the top edge, where the quad abuts, the inputs on the bottom
set pin_y [expr {$top_y - 0.6}]
pin GM_P metal5 [expr {-$strap_x - 0.5}] $pin_y [expr {-$strap_x + 0.5}] $top_y
pin GM_N metal5 [expr {$strap_x - 0.5}] $pin_y [expr {$strap_x + 0.5}] $top_y
foreach layer {metal2 metal3} {
    rect $layer -0.7 [lindex $vss_rails 0] 0.7 $top_y
}
pin VSS metal2 -0.5 $pin_y 0.5 $top_y
pin VDD metal5 -5.0 [expr {$filter_top + 0.5}] 5.0 [expr {$filter_top + 1.5}]
set pin_y [expr {$bottom_y + 0.5}]
pin VB_MAIN metal3 -25.0 $bottom_y -24.4 $pin_y
pin IAUX metal4 -21.0 $bottom_y -20.4 $pin_y
pin VB_BLEED metal2 [expr {$bias_x - 0.15}] $bottom_y [expr {$bias_x + 0.15}] $pin_y
pin RF_P metal6 -12.0 [expr {$rt_y - 2.0}] -9.0 [expr {$rt_y - 1.0}]
pin RF_N metal6 9.0 [expr {$rt_y - 2.0}] 12.0 [expr {$rt_y - 1.0}]
