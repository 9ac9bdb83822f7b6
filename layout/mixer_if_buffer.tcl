# The kit's procedure clamps a cap_cmim to 30 um a side, so the coupling capacitors raise
# its limits. Each 960 um resistor is one array of stripes joined head to head on Metal2,
# 27 stripes of 35.555 um under each coupling capacitor and 28 of 34.285 um in the filter.
set follower [master sg13_lv_nmos w 5 l 0.13 nf 12 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set sink [master sg13_lv_nmos w 5 l 1 nf 14 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set coupling [master cap_cmim w 36.5 l 36.5 wmax 40 lmax 40 doports 0]
set filter [master cap_cmim w 26 l 26 doports 0]
set gate_length 35.555
set filter_length 34.285
set gate_resistor [master rppd w 0.5 l $gate_length nx 27 bar 0 guard 0]
set filter_resistor [master rppd w 0.5 l $filter_length nx 28 bar 0 guard 0]
set pitch 0.98

# FLOORPLAN
# From the axis out on each side: the filter (RSF under CSF) in the middle, the
# follower's isolated well, the sink with its substrate tie, and the coupling capacitor
# over its bias resistor. The capacitor's plate also covers the sink.
set top 37.7
set edge 60.14
set resistor_y 18.55
set capacitor_x 41.29
set capacitor_y 18.85
set gate_x 46.465
set sink_x 28.7
set sink_y 13.4
set tie_x 31.995
set well_x 20.16
set follower_y 9.405
set nbl_bottom 4.0
set nbl_top 20.0
set nbl_half 5.0
set vdd_rail {0.0 1.4}
set vss_rail {1.8 3.2}
set vb_y 33.3
set sg_y 37.25

# Rectangle and via in absolute x, mirrored to the P side (-1) or the N side (+1)
proc side_rect {layer side x1 y1 x2 y2} {
    rect $layer [expr {min($side * $x1, $side * $x2)}] $y1 [expr {max($side * $x1, $side * $x2)}] $y2
}
proc side_via {types side x1 y1 x2 y2 {grow 0.06} {inner 0.6}} {
    via $types [expr {min($side * $x1, $side * $x2)}] $y1 [expr {max($side * $x1, $side * $x2)}] $y2 $grow $inner
}

# RAILS
foreach rail [list $vdd_rail $vss_rail] {
    rect metal3 -$edge [lindex $rail 0] $edge [lindex $rail 1]
}

# SINK GATE FILTER
# RSF runs from VB_N at its left head to SG at its right one, both at the top. CSF has
# its bottom plate on VSS, so SG leaves the top plate on a TopMetal1 tab to a Metal5
# island above the plate.
place XRSF $filter_resistor 0 $resistor_y
set head_top [expr {$resistor_y + $filter_length / 2.0 + 0.24}]
set head_bottom [expr {$resistor_y - $filter_length / 2.0 - 0.24}]
proc filter_stripe {index} {
    global pitch
    return [expr {($index - 13.5) * $pitch}]
}
for {set index 0} {$index < 27} {incr index} {
    set y [expr {$index % 2 == 0 ? $head_bottom : $head_top}]
    rect metal2 [expr {[filter_stripe $index] - 0.18}] [expr {$y - 0.185}] \
        [expr {[filter_stripe [expr {$index + 1}]] + 0.18}] [expr {$y + 0.185}]
}

# The kit's head pad alone is under the Metal2 minimum area, so each free head gets more.
set vb_x [filter_stripe 0]
rect metal2 [expr {$vb_x - 0.18}] [expr {$head_top - 0.185}] [expr {$vb_x + 0.18}] [expr {$head_top + 0.435}]
via via2 [expr {$vb_x - 0.1}] [expr {$head_top - 0.1}] [expr {$vb_x + 0.1}] [expr {$head_top + 0.1}] 0.06 0
rect metal3 [expr {$vb_x - 0.2}] [expr {$vb_y - 0.3}] [expr {$vb_x + 0.2}] [expr {$head_top + 0.16}]
rect metal3 -$edge [expr {$vb_y - 0.3}] [expr {$vb_x + 0.2}] [expr {$vb_y + 0.3}]

set sg_x [filter_stripe 27]
rect metal2 [expr {$sg_x - 0.18}] [expr {$head_top - 0.185}] [expr {$sg_x + 0.18}] [expr {$sg_y + 0.2}]

place XCSF $filter 0 21.6
rect metal5 -1.5 [lindex $vss_rail 0] 1.5 8.0
via {via3 via4} -1.3 2.0 1.3 3.0 0.06 0
rect metal6 -0.9 33.5 0.9 37.5
rect metal5 -0.9 35.8 0.9 37.5
via via5 -0.31 36.35 0.31 36.97 0.06 0
via {via2 via3 via4} -0.1 [expr {$sg_y - 0.1}] 0.1 [expr {$sg_y + 0.1}]

# SG bar across both sinks
set sg_end [expr {$sink_x - 2.3}]
rect metal2 -$sg_end [expr {$sg_y - 0.2}] $sg_end [expr {$sg_y + 0.2}]

foreach {side name} {-1 P 1 N} {
    # COUPLING CAPACITOR AND GATE BIAS
    # Stripe 0 is the outer one. Its foot is the VDD end, on the rail, and the head of
    # the inner stripe is the gate end, under the bottom plate.
    place XCF$name $coupling [expr {$side * $capacitor_x}] $capacitor_y
    place XRF$name $gate_resistor [expr {$side * $gate_x}] $resistor_y
    set head_top [expr {$resistor_y + $gate_length / 2.0 + 0.24}]
    set head_bottom [expr {$resistor_y - $gate_length / 2.0 - 0.24}]
    for {set index 0} {$index < 26} {incr index} {
        set y [expr {$index % 2 == 0 ? $head_top : $head_bottom}]
        set outer [expr {$gate_x + (13 - $index) * $pitch}]
        side_rect metal2 $side [expr {$outer + 0.18}] [expr {$y - 0.185}] [expr {$outer - $pitch - 0.18}] [expr {$y + 0.185}]
    }
    set foot [expr {$gate_x + 13 * $pitch}]
    set gate_end [expr {$gate_x - 13 * $pitch}]
    side_rect metal2 $side [expr {$foot - 0.18}] [lindex $vdd_rail 0] [expr {$foot + 0.18}] [expr {$head_bottom + 0.185}]
    side_via via2 $side [expr {$foot - 0.1}] [expr {$head_bottom - 0.1}] [expr {$foot + 0.1}] [expr {$head_bottom + 0.1}] 0.06 0
    side_rect metal2 $side [expr {$gate_end - 0.18}] [expr {$head_top - 0.185}] [expr {$gate_end + 0.18}] [expr {$head_top + 0.435}]
    cut {via2 via3 via4} [expr {$side * $gate_end}] $head_top

    # SINK
    # The fingers stay 5 um wide like those of the bias diode, because the model's current
    # per um grows with finger width (two 35 um fingers carry 46% more at tt). The device
    # is turned so that its stripes run across the column. Even stripes are the source and
    # odd ones the drain, each on its own Metal2 strap, and the gate bar faces the well.
    set orient [expr {$side < 0 ? 90 : 270}]
    place XMS$name $sink [expr {$side * $sink_x}] $sink_y $orient
    set stripe_high [expr {$sink_x + 2.525}]
    set source_strap [list [expr {$sink_x + 0.3}] [expr {$tie_x + 0.3}]]
    set drain_strap [list [expr {$sink_x - 2.3}] [expr {$sink_x - 0.3}]]
    for {set index 0} {$index < 15} {incr index} {
        set y [expr {$sink_y - 9.66 + 1.38 * $index}]
        set strap [expr {$index % 2 == 0 ? $source_strap : $drain_strap}]
        side_via via1 $side [expr {[lindex $strap 0] + 0.2}] [expr {$y - 0.1}] \
            [expr {min([lindex $strap 1], $stripe_high) - 0.2}] [expr {$y + 0.1}] 0 0
    }
    set sink_top [expr {$sink_y + 9.81}]
    set sink_bottom [expr {$sink_y - 9.81}]
    side_rect psd $side [expr {$tie_x - 0.3}] $sink_bottom [expr {$tie_x + 0.3}] $sink_top
    side_rect psc $side [expr {$tie_x - 0.15}] [expr {$sink_bottom + 0.15}] [expr {$tie_x + 0.15}] [expr {$sink_top - 0.15}]
    side_rect metal1 $side [expr {$tie_x - 0.15}] [expr {$sink_bottom + 0.15}] [expr {$tie_x + 0.15}] [expr {$sink_top - 0.15}]
    side_via via1 $side [expr {$tie_x - 0.1}] [expr {$sink_bottom + 0.2}] [expr {$tie_x + 0.1}] [expr {$sink_top - 0.2}] 0 0
    side_rect metal2 $side [lindex $source_strap 0] [lindex $vss_rail 0] [lindex $source_strap 1] $sink_top
    side_via via2 $side [expr {[lindex $source_strap 0] + 0.1}] [expr {[lindex $vss_rail 0] + 0.1}] \
        [expr {[lindex $source_strap 1] - 0.1}] [expr {[lindex $vss_rail 1] - 0.1}] 0.06 0
    side_rect metal2 $side [lindex $drain_strap 0] $sink_bottom [lindex $drain_strap 1] $sink_top
    set bar [expr {$sink_x - 2.705}]
    side_rect metal1 $side [expr {$bar - 0.05}] [expr {$sink_y + 9.5}] [expr {$bar + 0.16}] [expr {$sg_y + 0.2}]
    side_rect metal1 $side [expr {$bar - 0.15}] [expr {$sg_y - 0.2}] [expr {$bar + 0.16}] [expr {$sg_y + 0.2}]
    side_via via1 $side [expr {$bar - 0.1}] [expr {$sg_y - 0.1}] [expr {$bar + 0.1}] [expr {$sg_y + 0.1}] 0 0

    # ISOLATED WELL
    # nBuLay of 10 by 16 um as the schematic's isolbox, under an N-well ring on VDD that
    # reaches 1.05 um inside it, with the ring's tie in the middle of the ring.
    set inner [expr {$well_x - $nbl_half}]
    set outer [expr {$well_x + $nbl_half}]
    side_rect dnwell $side $inner $nbl_bottom $outer $nbl_top
    foreach {layer out in} {nwell 0.5 -1.05 nsd 0.025 -0.575 metal1 -0.095 -0.455} {
        set x1 [expr {$inner - $out}]
        set x2 [expr {$outer + $out}]
        set x3 [expr {$inner - $in}]
        set x4 [expr {$outer + $in}]
        set y1 [expr {$nbl_bottom - $out}]
        set y2 [expr {$nbl_top + $out}]
        set y3 [expr {$nbl_bottom - $in}]
        set y4 [expr {$nbl_top + $in}]
        side_rect $layer $side $x1 $y1 $x2 $y3
        side_rect $layer $side $x1 $y4 $x2 $y2
        side_rect $layer $side $x1 $y1 $x3 $y2
        side_rect $layer $side $x4 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list \
        [expr {$inner + 0.425}] [expr {$nbl_bottom + 0.125}] [expr {$outer - 0.425}] [expr {$nbl_bottom + 0.425}] \
        [expr {$inner + 0.425}] [expr {$nbl_top - 0.425}] [expr {$outer - 0.425}] [expr {$nbl_top - 0.125}] \
        [expr {$inner + 0.125}] [expr {$nbl_bottom + 0.725}] [expr {$inner + 0.425}] [expr {$nbl_top - 0.725}] \
        [expr {$outer - 0.425}] [expr {$nbl_bottom + 0.725}] [expr {$outer - 0.125}] [expr {$nbl_top - 0.725}]] {
        side_rect nsc $side $x1 $y1 $x2 $y2
    }

    # FOLLOWER
    # Even stripes are the source (IF), odd ones the drain (VDD), each on its own Metal2
    # bar. The well's tie row above the device carries the bulk to the source.
    place XMF$name $follower [expr {$side * $well_x}] $follower_y
    set vdd_bar {7.3 9.1}
    set if_bar {9.9 11.7}
    side_rect metal2 $side [expr {$well_x - 3.25}] [lindex $vdd_bar 0] [expr {$well_x + 3.25}] [lindex $vdd_bar 1]
    side_rect metal2 $side [expr {$well_x - 3.25}] [lindex $if_bar 0] [expr {$well_x + 3.25}] [lindex $if_bar 1]
    for {set index 0} {$index < 13} {incr index} {
        set x [expr {$well_x + ($index - 6) * 0.51}]
        set bar [expr {$index % 2 == 0 ? $if_bar : $vdd_bar}]
        side_via via1 $side [expr {$x - 0.1}] [expr {[lindex $bar 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bar 1] - 0.1}] 0 0
    }

    set tie_y 13.3
    side_rect psd $side [expr {$well_x - 2.5}] [expr {$tie_y - 0.3}] [expr {$well_x + 2.5}] [expr {$tie_y + 0.3}]
    side_rect psc $side [expr {$well_x - 2.4}] [expr {$tie_y - 0.15}] [expr {$well_x + 2.4}] [expr {$tie_y + 0.15}]
    side_rect metal1 $side [expr {$well_x - 2.4}] [expr {$tie_y - 0.15}] [expr {$well_x + 2.4}] [expr {$tie_y + 0.15}]
    side_rect metal2 $side [expr {$well_x - 1.0}] [lindex $if_bar 1] [expr {$well_x + 1.0}] [expr {$tie_y + 0.3}]
    side_via via1 $side [expr {$well_x - 0.9}] [expr {$tie_y - 0.1}] [expr {$well_x + 0.9}] [expr {$tie_y + 0.1}] 0 0

    # Gate from the bottom plate, straight down at the outer end of the gate bar
    set gate_bar [expr {$follower_y - 2.705}]
    set stack_x [expr {$well_x + 2.85}]
    side_rect metal1 $side [expr {$stack_x - 0.2}] [expr {$gate_bar - 0.6}] [expr {$stack_x + 0.2}] [expr {$gate_bar + 0.16}]
    cut {via1 via2 via3 via4} [expr {$side * $stack_x}] [expr {$gate_bar - 0.3}]

    # Drain down to the VDD rail, taking the ring's tie on the way
    set riser [expr {$well_x - 1.5}]
    side_rect metal2 $side [expr {$riser - 0.7}] [lindex $vdd_rail 0] [expr {$riser + 0.7}] [lindex $vdd_bar 0]
    side_via via2 $side [expr {$riser - 0.6}] [expr {[lindex $vdd_rail 0] + 0.2}] [expr {$riser + 0.6}] [expr {[lindex $vdd_rail 1] - 0.2}] 0.06 0
    side_via via1 $side [expr {$riser - 0.6}] [expr {$nbl_bottom + 0.175}] [expr {$riser + 0.6}] [expr {$nbl_bottom + 0.375}] 0 0

    # IF OUTPUT
    # The sink drain joins the source bar on Metal3, and a 2 um Metal4 line takes the
    # output up to its pin on Metal5.
    side_via {via2 via3} $side [expr {$well_x - 0.9}] [expr {[lindex $if_bar 0] + 0.1}] [expr {$well_x + 0.9}] [expr {[lindex $if_bar 1] - 0.1}] 0.06 0
    side_rect metal3 $side [expr {$well_x - 0.96}] [expr {[lindex $if_bar 0] + 0.04}] [expr {$sink_x - 1.0}] [expr {[lindex $if_bar 1] - 0.04}]
    side_via via2 $side [expr {$sink_x - 2.0}] [expr {[lindex $if_bar 0] + 0.1}] [expr {$sink_x - 0.6}] [expr {[lindex $if_bar 1] - 0.1}] 0.06 0
    side_rect metal4 $side [expr {$well_x - 1.0}] [expr {[lindex $if_bar 0] + 0.04}] [expr {$well_x + 1.0}] 36.5
    side_via via4 $side [expr {$well_x - 0.8}] 35.6 [expr {$well_x + 0.8}] 36.4 0.06 0
    side_rect metal5 $side [expr {$well_x - 1.0}] 35.3 [expr {$well_x + 1.0}] $top

    # IFL on TopMetal1 from the plate in to its pin
    side_rect metal6 $side 10.0 0.0 [expr {$capacitor_x - 16.0}] 2.0
}

# PORTS
foreach {name rail} [list VDD $vdd_rail VSS $vss_rail] {
    foreach x [list -$edge [expr {$edge - 1.0}]] {
        pin $name metal3 $x [lindex $rail 0] [expr {$x + 1.0}] [lindex $rail 1]
    }
}
pin VB_N metal3 -$edge [expr {$vb_y - 0.3}] [expr {1.0 - $edge}] [expr {$vb_y + 0.3}]
pin IFL_P metal6 -12.0 0.0 -10.0 2.0
pin IFL_N metal6 10.0 0.0 12.0 2.0
pin IF_P metal5 [expr {-$well_x - 1.0}] [expr {$top - 1.0}] [expr {1.0 - $well_x}] $top
pin IF_N metal5 [expr {$well_x - 1.0}] [expr {$top - 1.0}] [expr {$well_x + 1.0}] $top
