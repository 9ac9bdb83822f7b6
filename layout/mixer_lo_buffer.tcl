set half [master sg13_lv_nmos w 2 l 0.13 nf 8 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
set dummy [master sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
set edge 65.2
set top_y 41.0

# PAIR ROW
# Each device is four halves of eight 2 um fingers, in two groups either side of the
# loads. The left group runs A B B A and the right one B A A B (A is M1, B is M2), so
# that the mirror about the axis takes M1 to M2 and each LO net to its partner. The
# odd stubs of a half are its drain, the even ones its source.
set row_y 4.4
set pitch 5.0
set inner_x 11.9
set dummy_x 8.7
set outer_dummy_x 30.1
set tie_x 31.3
set tie_y 8.2
set groups {-1 {A B B A} 1 {B A A B}}
set drain_net {A LOB_N B LOB_P}
set gate_net {A LGP B LGN}
proc half_x {side index} {
    global inner_x pitch
    return [expr {$side * ($inner_x + $pitch * $index)}]
}

# LOB tracks under the row, kept 1.5 um apart because the two nets swing in
# antiphase. Left of the axis LOB_P has the outer track, right of it LOB_N.
set outer_y 0.75
set inner_y 2.75
proc lob_track {net side} {
    global outer_y inner_y
    set outer [expr {$side < 0 ? "LOB_P" : "LOB_N"}]
    return [expr {$net eq $outer ? $outer_y : $inner_y}]
}

# Gate lines over the row, LGP on the upper one left of the axis
set line_low [expr {$row_y + 2.0}]
set line_high [expr {$row_y + 3.0}]
set line_mid [expr {($line_low + $line_high) / 2.0}]
proc gate_line {net side} {
    global line_low line_high
    set upper [expr {$side < 0 ? "LGP" : "LGN"}]
    return [expr {$net eq $upper ? $line_high : $line_low}]
}

foreach {side pattern} $groups {
    set name [expr {$side < 0 ? "L" : "R"}]
    foreach index {0 1 2 3} {
        set kind [lindex $pattern [expr {$side < 0 ? 3 - $index : $index}]]
        set x [half_x $side $index]
        place X$kind$name$index $half $x $row_y

        # drain line and its riser down to the track
        rect metal2 [expr {$x - 1.69}] [expr {$row_y - 0.95}] [expr {$x + 1.69}] [expr {$row_y - 0.45}]
        foreach stub {1 3 5 7} {
            cut via1 [expr {$x - 2.04 + 0.51 * $stub}] [expr {$row_y - 0.7}] 0
        }
        set track [lob_track [dict get $drain_net $kind] $side]
        rect metal2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$row_y - 0.45}]
        cut via2 $x $track

        # source stubs onto the group's tail line
        foreach stub {0 2 4 6 8} {
            cut via1 [expr {$x - 2.04 + 0.51 * $stub}] [expr {$row_y + 0.55}] 0
        }

        # gate riser
        set line [gate_line [dict get $gate_net $kind] $side]
        rect metal1 [expr {$x - 0.16}] [expr {$row_y + 1.045}] [expr {$x + 0.16}] [expr {$line + 0.16}]
        cut via1 $x $line
    }
    set near [half_x $side 0]
    set far [half_x $side 3]
    rect metal2 [expr {min($near, $far) - 2.2}] [expr {$row_y + 0.3}] [expr {max($near, $far) + 2.2}] [expr {$row_y + 0.8}]

    # Dummies at both ends of the group, gate and stubs on VSS, and the end tie
    foreach x [list [expr {$side * $dummy_x}] [expr {$side * $outer_dummy_x}]] {
        place XD$name[expr {abs(round($x))}] $dummy $x $row_y
        rect metal1 [expr {$x - 0.385}] [expr {$row_y - 0.4}] [expr {$x + 0.385}] [expr {$row_y + 1.205}]
        rect metal1 [expr {$x - 0.15}] [expr {$row_y + 1.0}] [expr {$x + 0.15}] [expr {$tie_y + 0.2}]
    }
    set x [expr {$side * $tie_x}]
    rect psd [expr {$x - 0.3}] [expr {$row_y - 1.5}] [expr {$x + 0.3}] [expr {$tie_y + 0.3}]
    rect psc [expr {$x - 0.15}] [expr {$row_y - 1.35}] [expr {$x + 0.15}] [expr {$tie_y + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$row_y - 1.35}] [expr {$x + 0.15}] [expr {$tie_y + 0.15}]
    rect metal1 [expr {min($side * $outer_dummy_x, $x)}] [expr {$row_y - 0.4}] [expr {max($side * $outer_dummy_x, $x)}] [expr {$row_y - 0.1}]
}

# LOB TRACKS
# LOB_N steps from its inner to its outer track on Metal3 at the axis, and LOB_P
# crosses under it on Metal2.
set track_end [expr {[half_x 1 3] + 0.3}]
set lob_x 46.62
set lob_mid 1.9
rect metal3 [expr {-$lob_x - 0.4}] [expr {$outer_y - 0.25}] -0.58 [expr {$outer_y + 0.25}]
rect metal3 0.58 [expr {$inner_y - 0.25}] $track_end [expr {$inner_y + 0.25}]
rect metal3 -$track_end [expr {$inner_y - 0.25}] 0.15 [expr {$inner_y + 0.25}]
rect metal3 -0.15 [expr {$outer_y - 0.25}] [expr {$lob_x + 0.4}] [expr {$outer_y + 0.25}]
rect metal3 -0.15 [expr {$outer_y - 0.25}] 0.15 [expr {$inner_y + 0.25}]
cut via2 -0.9 $outer_y
cut via2 0.9 $inner_y
rect metal2 -1.06 [expr {$outer_y - 0.16}] -0.74 [expr {$lob_mid + 0.15}]
rect metal2 -1.06 [expr {$lob_mid - 0.15}] 1.06 [expr {$lob_mid + 0.15}]
rect metal2 0.74 [expr {$lob_mid - 0.15}] 1.06 [expr {$inner_y + 0.16}]

# Pin stacks up to TopMetal1, where the quad's straps land
foreach x [list -$lob_x $lob_x] {
    via {via3 via4 via5} [expr {$x - 0.31}] [expr {$outer_y - 0.31}] [expr {$x + 0.31}] [expr {$outer_y + 0.31}] 0.06 0
    rect metal6 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$outer_y + 0.95}]
}

# GATE LINES
# LGP steps down on Metal3 at the axis over the Metal2 step of LGN. Each line runs out
# to a stack under its coupling capacitor.
set plate_x 39.5
set last_low [expr {[half_x 1 2] + 0.16}]
rect metal2 -$plate_x [expr {$line_high - 0.2}] -0.75 [expr {$line_high + 0.2}]
rect metal2 -$last_low [expr {$line_low - 0.2}] 0.15 [expr {$line_low + 0.2}]
rect metal2 -0.15 [expr {$line_high - 0.2}] $plate_x [expr {$line_high + 0.2}]
rect metal2 0.75 [expr {$line_low - 0.2}] $last_low [expr {$line_low + 0.2}]
rect metal2 -0.15 [expr {$line_low - 0.2}] 0.15 [expr {$line_high + 0.2}]
cut via2 -0.9 $line_high
cut via2 0.9 $line_low
rect metal3 -1.06 [expr {$line_mid - 0.15}] 1.06 [expr {$line_mid + 0.15}]
rect metal3 -1.06 $line_mid -0.74 [expr {$line_high + 0.16}]
rect metal3 0.74 [expr {$line_low - 0.16}] 1.06 $line_mid
foreach x [list -$plate_x $plate_x] {
    via {via2 via3 via4} [expr {$x - 0.2}] [expr {$line_high - 0.2}] [expr {$x + 0.2}] [expr {$line_high + 0.2}] 0.06 0
}

# LOADS
# Ten 1 um stripes in one guard ring: dummy, P N N P N P P N, dummy. Each side is four
# stripes in parallel, with one centroid, and the mirror takes P to N. The heads at
# the top are VDD and those at the bottom LOB.
set load_y [expr {$row_y - 1.0}]
device XRL rppd 0 $load_y {} w 1 l 4.2 nx 10 bar 0 guard 1 vias 0 doports 0
set load_pattern {D LOB_P LOB_N LOB_N LOB_P LOB_N LOB_P LOB_P LOB_N D}
set foot_y [expr {$load_y - 2.38}]
set head_y [expr {$load_y + 2.38}]
for {set index 0} {$index < 10} {incr index} {
    set x [expr {-6.66 + 1.48 * $index}]
    set net [lindex $load_pattern $index]
    if {$net eq "D"} {
        rect metal1 [expr {$x - 0.15}] [expr {$foot_y - 0.08}] [expr {$x + 0.15}] $head_y
        continue
    }
    set track [lob_track $net [expr {$x < 0 ? -1 : 1}]]
    cut via1 $x $foot_y
    rect metal2 [expr {$x - 0.2}] [expr {min($foot_y, $track) - 0.16}] [expr {$x + 0.2}] [expr {max($foot_y, $track) + 0.16}]
    cut via2 $x $track
}
rect metal1 -7.14 [expr {$head_y - 0.12}] 7.14 [expr {$head_y + 0.12}]

# Guard ring to the inner dummies
foreach side {-1 1} {
    rect metal1 [expr {min($side * 7.6, $side * 8.4)}] [expr {$row_y - 0.4}] [expr {max($side * 7.6, $side * 8.4)}] [expr {$row_y - 0.1}]
}

# VDD
# One Metal4 line over the gate lines, fed from both edges through the gaps between the
# row and the coupling capacitors
set vdd_y [expr {$row_y + 2.5}]
set vdd_x 34.0
set vdd_pin_y 32.05
rect metal4 [expr {-$vdd_x - 0.75}] [expr {$vdd_y - 0.9}] [expr {$vdd_x + 0.75}] [expr {$vdd_y + 0.9}]
foreach side {-1 1} {
    set x [expr {$side * 5.92}]
    via {via1 via2} [expr {$x - 0.1}] [expr {$head_y - 0.1}] [expr {$x + 0.1}] [expr {$head_y + 0.1}] 0.06 0
    rect metal2 [expr {$x - 0.4}] [expr {$head_y - 0.16}] [expr {$x + 0.4}] [expr {$head_y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$head_y - 0.16}] [expr {$x + 0.2}] [expr {$vdd_y + 0.16}]
    cut via3 $x $vdd_y
    set x [expr {$side * $vdd_x}]
    rect metal4 [expr {$x - 0.75}] [expr {$vdd_y - 0.9}] [expr {$x + 0.75}] [expr {$vdd_pin_y + 0.75}]
    rect metal4 [expr {min($x, $side * $edge)}] [expr {$vdd_pin_y - 0.75}] [expr {max($x, $side * $edge)}] [expr {$vdd_pin_y + 0.75}]
}

# TAIL
# 55 fingers of 10 um, sources on the even stubs. The sources reach down to the tie
# row under the array and up to a Metal2 line with stacks to the filter capacitor's
# plate. The drains meet the pair's two tail straps on a Metal2 line.
set tail_y 13.95
place XMT [master sg13_lv_nmos w 10 l 0.5 nf 55 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0] 0 $tail_y
set tail_drain_y [expr {$tail_y - 4.0}]
set tail_source_y [expr {$tail_y + 2.2}]
rect psd -$tie_x [expr {$tie_y - 0.3}] $tie_x [expr {$tie_y + 0.3}]
rect psc [expr {-$tie_x + 0.15}] [expr {$tie_y - 0.15}] [expr {$tie_x - 0.15}] [expr {$tie_y + 0.15}]
rect metal1 -$tie_x [expr {$tie_y - 0.2}] $tie_x [expr {$tie_y + 0.2}]
rect metal2 -24.4 [expr {$tail_drain_y - 0.5}] 24.4 [expr {$tail_drain_y + 0.5}]
rect metal2 -24.4 [expr {$tail_source_y - 1.0}] 24.4 [expr {$tail_source_y + 1.0}]
for {set stub 0} {$stub <= 55} {incr stub} {
    set x [expr {-24.2 + 0.88 * $stub}]
    if {$stub % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] $tie_y [expr {$x + 0.13}] [expr {$tail_y - 4.9}]
        cut via1 $x [expr {$tail_source_y - 0.5}] 0
        cut via1 $x [expr {$tail_source_y + 0.5}] 0
    } else {
        cut via1 $x $tail_drain_y 0
    }
}
foreach x {-12.0 -6.0 0.0 6.0 12.0 18.0} {
    via {via2 via3 via4} [expr {$x - 0.6}] [expr {$tail_source_y - 0.6}] [expr {$x + 0.6}] [expr {$tail_source_y + 0.6}] 0.06 0
}
foreach side {-1 1} {
    set x [expr {$side * 19.4}]
    cut via2 $x [expr {$row_y + 0.55}]
    via via2 [expr {$x - 0.3}] [expr {$tail_drain_y - 0.3}] [expr {$x + 0.3}] [expr {$tail_drain_y + 0.3}] 0.06 0
    rect metal3 [expr {$x - 0.5}] [expr {$row_y + 0.39}] [expr {$x + 0.5}] [expr {$tail_drain_y + 0.36}]
}

# CAPACITORS
# The coupling capacitors sit at the outer edges above the LOB pins, the filter and
# decoupling capacitors between them over the tail, with their bottom plates on VSS.
set cap_x 51.6
set cap_y 16.6
set ctf_x 3.35
set cdb_x -26.75
device XCIP cap_cmim -$cap_x $cap_y {} w 26 l 26 doports 0
device XCIN cap_cmim $cap_x $cap_y {} w 26 l 26 doports 0
device XCTF cap_cmim $ctf_x [expr {$top_y - 18.85}] {} w 36.5 l 36.5 wmax 40 lmax 40 doports 0
device XCDB cap_cmim $cdb_x [expr {$top_y - 10.6}] {} w 20 l 20 doports 0

# Resistor stripes are joined head to head on Metal2, each link at the other end
# from the one before, starting at the far end from the free heads.
set stripe_pitch 0.98
proc stripe_links {count first free_end far_end vertical} {
    global stripe_pitch
    for {set index 0} {$index < $count - 1} {incr index} {
        set end [expr {$index % 2 == 0 ? $far_end : $free_end}]
        set a [expr {$first + $stripe_pitch * $index}]
        set b [expr {$a + $stripe_pitch}]
        if {$vertical} {
            rect metal2 [expr {$a - 0.18}] [expr {$end - 0.185}] [expr {$b + 0.18}] [expr {$end + 0.185}]
        } else {
            rect metal2 [expr {$end - 0.185}] [expr {min($a, $b) - 0.18}] [expr {$end + 0.185}] [expr {max($a, $b) + 0.18}]
        }
    }
}

# GATE BIAS RESISTORS
# Fourteen 27.5 um stripes under each coupling capacitor with both free heads at the
# top: the outer one drops back under the plate to reach it (the gate) and the inner
# one rises past the plate's edge to the IB_LO line.
set gate_stripe_length 27.5
set gate_heads_top [expr {$cap_y + $gate_stripe_length / 2 + 0.24}]
set gate_heads_bottom [expr {$cap_y - $gate_stripe_length / 2 - 0.24}]
set ib_y 38.5
set ib_end 63.3
foreach {side name} {-1 P 1 N} {
    set x [expr {$side * $cap_x}]
    device XRI$name rppd $x $cap_y {} w 0.5 l $gate_stripe_length nx 14 bar 0 guard 0 doports 0
    stripe_links 14 [expr {$x - 6.37}] $gate_heads_top $gate_heads_bottom 1

    set gate_x [expr {$x + $side * 6.37}]
    set bias_x [expr {$x - $side * 6.37}]
    set plate_y [expr {$cap_y + 13.2}]
    rect metal2 [expr {$gate_x - 0.18}] [expr {$plate_y - 0.3}] [expr {$gate_x + 0.18}] [expr {$gate_heads_top + 0.185}]
    cut {via2 via3 via4} $gate_x $plate_y
    rect metal2 [expr {$bias_x - 0.18}] [expr {$gate_heads_top - 0.185}] [expr {$bias_x + 0.18}] [expr {$ib_y + 0.3}]
    via {via2 via3} [expr {$bias_x - 0.1}] [expr {$ib_y - 0.1}] [expr {$bias_x + 0.1}] [expr {$ib_y + 0.1}] 0.08
}

# IB_LO
# One Metal4 line along the top joins both bias resistors, the replica and the pin.
# The decoupling capacitor's top plate reaches out on a TopMetal1 tab to a Metal5
# island left of its bottom plate, and drops to the line.
rect metal4 -$ib_end [expr {$ib_y - 0.4}] [expr {$cap_x - 6.0}] [expr {$ib_y + 0.4}]
cut via3 [expr {-$ib_end + 0.2}] $ib_y 0.1
rect metal3 -$edge [expr {$ib_y - 0.3}] [expr {-$ib_end + 0.5}] [expr {$ib_y + 0.3}]
set ib_island_x -40.2
set ib_island_y 34.5
rect metal6 [expr {$ib_island_x - 0.9}] [expr {$ib_island_y - 0.9}] [expr {$cdb_x - 9.0}] [expr {$ib_island_y + 0.9}]
rect metal5 [expr {$ib_island_x - 1.2}] [expr {$ib_island_y - 1.2}] [expr {$ib_island_x + 1.2}] [expr {$ib_island_y + 1.2}]
via via5 [expr {$ib_island_x - 0.31}] [expr {$ib_island_y - 0.31}] [expr {$ib_island_x + 0.31}] [expr {$ib_island_y + 0.31}] 0.06 0
via via4 [expr {$ib_island_x - 0.2}] [expr {$ib_island_y - 0.2}] [expr {$ib_island_x + 0.2}] [expr {$ib_island_y + 0.2}] 0.1 0
rect metal4 [expr {$ib_island_x - 0.3}] [expr {$ib_island_y - 0.3}] [expr {$ib_island_x + 0.3}] [expr {$ib_y + 0.4}]

# TAIL GATE FILTER
# Twenty 48 um stripes across the tail, free heads at the right: VB_T at the top
# runs along the top edge to the pin, TG at the bottom drops onto the tail's gate.
set filter_x -7.0
set filter_y 29.8
set filter_left [expr {$filter_x - 24.24}]
set filter_right [expr {$filter_x + 24.24}]
place XRTF [master rppd w 0.5 l 48 nx 20 bar 0 guard 0 doports 0] $filter_x $filter_y 90
stripe_links 20 [expr {$filter_y - 9.31}] $filter_right $filter_left 0
set vb_y 40.34
set tg_y [expr {$filter_y - 9.31}]
rect metal2 [expr {$filter_right - 0.185}] [expr {$filter_y + 9.13}] [expr {$filter_right + 0.185}] [expr {$vb_y + 0.185}]
rect metal2 -$edge [expr {$vb_y - 0.185}] [expr {$filter_right + 0.185}] [expr {$vb_y + 0.185}]
rect metal1 [expr {$filter_right - 0.145}] [expr {$tail_y + 5.045}] [expr {$filter_right + 0.145}] $tg_y
rect metal2 [expr {$filter_right - 0.185}] [expr {$tg_y - 0.3}] [expr {$filter_right + 0.185}] [expr {$tg_y + 0.3}]

# The filter capacitor's top plate reaches TG through an island in the gap beside it
set tg_x 26.0
set gate_bar_y [expr {$tail_y + 5.125}]
set island_y 23.2
rect metal1 24.0 [expr {$tail_y + 5.045}] [expr {$tg_x + 0.3}] [expr {$tail_y + 5.405}]
via {via1 via2} [expr {$tg_x - 0.1}] [expr {$gate_bar_y - 0.1}] [expr {$tg_x + 0.1}] [expr {$gate_bar_y + 0.1}] 0.08
rect metal3 [expr {$tg_x - 0.3}] [expr {$gate_bar_y - 0.18}] [expr {$tg_x + 0.3}] [expr {$island_y + 0.3}]
via {via3 via4} [expr {$tg_x - 0.2}] [expr {$island_y - 0.2}] [expr {$tg_x + 0.2}] [expr {$island_y + 0.2}] 0.1 0
rect metal5 [expr {$tg_x - 1.2}] [expr {$island_y - 1.2}] [expr {$tg_x + 1.2}] [expr {$island_y + 1.2}]
via via5 [expr {$tg_x - 0.31}] [expr {$island_y - 0.31}] [expr {$tg_x + 0.31}] [expr {$island_y + 0.31}] 0.06 0
rect metal6 21.0 [expr {$island_y - 0.9}] [expr {$tg_x + 0.9}] [expr {$island_y + 0.9}]

# REPLICA
# MR and its source resistor in the same gap above, with a tie of their own. RS runs
# from MR's source at its top head to VSS at its bottom head, which meets the
# filter capacitor's plate.
set replica_x 28.5
set replica_y 35.8
place XMR [master sg13_lv_nmos w 1.3 l 0.13 nf 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0] $replica_x $replica_y
set rs_x 31.0
set rs_y 31.6
device XRS rppd $rs_x $rs_y {} w 0.5 l 12 bar 0 guard 0 doports 0
set rs_top [expr {$rs_y + 6.24}]
set rs_bottom [expr {$rs_y - 6.24}]
foreach y [list $rs_top $rs_bottom] {
    rect metal2 [expr {$rs_x - 0.18}] [expr {$y - 0.3}] [expr {$rs_x + 0.18}] [expr {$y + 0.3}]
}

# drain and gate to IB_LO
rect metal1 [expr {$replica_x + 0.125}] [expr {$replica_y + 0.4}] [expr {$replica_x + 0.385}] [expr {$replica_y + 0.855}]
rect metal1 [expr {$replica_x - 0.255}] [expr {$replica_y + 0.695}] [expr {$replica_x + 0.255}] [expr {$replica_y + 1.2}]
via {via1 via2 via3} [expr {$replica_x - 0.1}] [expr {$replica_y + 0.95}] [expr {$replica_x + 0.1}] [expr {$replica_y + 1.15}] 0.08
rect metal4 [expr {$replica_x - 0.3}] [expr {$replica_y + 0.8}] [expr {$replica_x + 0.3}] [expr {$ib_y + 0.4}]

# source round under the drain to RS
set source_x [expr {$replica_x - 0.255}]
set turn_y [expr {$replica_y - 1.2}]
rect metal1 [expr {$source_x - 0.13}] [expr {$turn_y - 0.15}] [expr {$source_x + 0.13}] [expr {$replica_y - 0.4}]
rect metal1 [expr {$source_x - 0.13}] [expr {$turn_y - 0.15}] [expr {$rs_x + 0.13}] [expr {$turn_y + 0.15}]
rect metal1 [expr {$rs_x - 0.13}] [expr {$turn_y - 0.15}] [expr {$rs_x + 0.13}] $rs_top

# tie and RS to the plate
set replica_tie_x 26.8
set plate_tap_x 21.6
rect psd [expr {$replica_tie_x - 0.3}] [expr {$replica_y - 1.0}] [expr {$replica_tie_x + 0.3}] [expr {$replica_y + 1.3}]
rect psc [expr {$replica_tie_x - 0.15}] [expr {$replica_y - 0.85}] [expr {$replica_tie_x + 0.15}] [expr {$replica_y + 1.15}]
rect metal1 [expr {$replica_tie_x - 0.15}] [expr {$rs_bottom - 0.15}] [expr {$replica_tie_x + 0.15}] [expr {$replica_y + 1.15}]
rect metal1 [expr {$replica_tie_x - 0.15}] [expr {$rs_bottom - 0.15}] [expr {$rs_x + 0.23}] [expr {$rs_bottom + 0.15}]
cut via1 $replica_tie_x $rs_bottom
rect metal2 [expr {$plate_tap_x - 0.2}] [expr {$rs_bottom - 0.2}] [expr {$replica_tie_x + 0.2}] [expr {$rs_bottom + 0.2}]
via {via2 via3 via4} [expr {$plate_tap_x - 0.2}] [expr {$rs_bottom - 0.2}] [expr {$plate_tap_x + 0.2}] [expr {$rs_bottom + 0.2}] 0.06 0

# VSS
# Metal5 along the top edge joins the decoupling and filter plates and takes them to
# both sides
set vss_y 40.2
rect metal5 -$edge [expr {$vss_y - 0.8}] [expr {$cdb_x - 10.0}] $top_y
rect metal5 [expr {$ctf_x + 18.0}] [expr {$vss_y - 0.8}] $edge $top_y
rect metal5 [expr {$cdb_x + 10.0}] [expr {$vss_y - 0.8}] [expr {$ctf_x - 18.0}] $top_y

# LO inputs
foreach side {-1 1} {
    rect metal6 [expr {min($side * $edge, $side * 64.0)}] [expr {$cap_y - 1.0}] [expr {max($side * $edge, $side * 64.0)}] [expr {$cap_y + 1.0}]
}

# PORTS
pin LOB_P metal6 [expr {-$lob_x - 1.0}] 0 [expr {-$lob_x + 1.0}] 1.0
pin LOB_N metal6 [expr {$lob_x - 1.0}] 0 [expr {$lob_x + 1.0}] 1.0
pin LO_P metal6 -$edge [expr {$cap_y - 1.0}] [expr {-$edge + 1.0}] [expr {$cap_y + 1.0}]
pin LO_N metal6 [expr {$edge - 1.0}] [expr {$cap_y - 1.0}] $edge [expr {$cap_y + 1.0}]
pin VB_T metal2 -$edge [expr {$vb_y - 0.185}] [expr {-$edge + 1.0}] [expr {$vb_y + 0.185}]
pin IB_LO metal3 -$edge [expr {$ib_y - 0.3}] [expr {-$edge + 1.0}] [expr {$ib_y + 0.3}]
pin VDD metal4 -$edge [expr {$vdd_pin_y - 0.75}] [expr {-$edge + 1.0}] [expr {$vdd_pin_y + 0.75}]
pin VDD metal4 [expr {$edge - 1.0}] [expr {$vdd_pin_y - 0.75}] $edge [expr {$vdd_pin_y + 0.75}]
pin VSS metal5 -$edge [expr {$vss_y - 0.8}] [expr {-$edge + 1.0}] $top_y
pin VSS metal5 [expr {$edge - 1.0}] [expr {$vss_y - 0.8}] $edge $top_y
