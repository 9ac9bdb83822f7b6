# LEAVES
# The drawn leaves are read back from their own GDS, unchanged, and placed by their origins.
# The macro's axis is x = 0. The signal path runs up it from the RF pins on the bottom edge to
# the IF pins on the top edge, and the LO comes in on the two side edges.
gds readonly true
set leaves {mixer_rf_term mixer_gm mixer_quad mixer_lo_buffer mixer_load mixer_if_buffer mixer_bias mixer_trim_dac}
foreach leaf $leaves {
    gds read [file join $gds_folder $leaf.gds]
}
load mixer
edit

proc leaf {name cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# A stack of cuts centred on x y, from one metal (1 to 7) up to another, each metal a pad
# around its cuts
proc tower {x y low high} {
    set cuts {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
    set pads {1 0.4 2 0.4 3 0.4 4 0.4 5 0.5 6 1.0 7 1.0}
    set areas {1 0.3 2 0.3 3 0.3 4 0.3 5 0.31 6 0.95}
    for {set level $low} {$level <= $high} {incr level} {
        set pad [dict get $pads $level]
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set area [dict get $areas $level]
        rect [dict get $cuts $level] [expr {$x - $area}] [expr {$y - $area}] [expr {$x + $area}] [expr {$y + $area}]
    }
}

# FLOORPLAN
# Bottom to top: the termination on the bottom edge with the bias left of it and the DAC
# right of it, a routing channel, mixer_gm, the abutting quad, the LO buffer over the quad's
# coupling capacitors, the load and the IF buffer. A channel left of the leaves carries the
# bias lines up, and the supply trunks run up both sides, VSS inside VDD.
set bottom_y -146.0
set channel_top -73.0
set channel_bottom -78.0
set gm_y 0.0
set quad_y 6.0
set lo_y 56.0
set load_y 108.6
set if_y 130.6
set top_y 168.3
set edge_x 79.3
set vdd_trunk {76.5 79.3}
set vss_trunk {71.0 74.0}
set dac_x 18.0
set dac_y [expr {$channel_bottom - 1.3}]
set bias_x -41.0

leaf xterm mixer_rf_term 0 [expr {$bottom_y + 4.5}]
leaf xbias mixer_bias $bias_x $channel_bottom
leaf xdac mixer_trim_dac $dac_x $dac_y
leaf xgm mixer_gm 0 $gm_y
leaf xquad mixer_quad 0 $quad_y
leaf xlo mixer_lo_buffer 0 $lo_y
leaf xload mixer_load 0 $load_y
leaf xif mixer_if_buffer 0 $if_y

# RF
# Straight TopMetal1 lines from the termination up to the Gm feeds
set term_top [expr {$bottom_y + 9.0}]
foreach sign {-1 1} {
    rect metal6 [expr {$sign * 9.0}] $term_top [expr {$sign * 12.0}] [expr {$gm_y - 72.0}]
}

# GM DRAINS
# mixer_gm brings each drain out on Metal5 at x = 18.66 um, the quad takes it on Metal2 at
# x = 12 um: a Metal5 jog in the gap and one stack down.
set jog_low [expr {$gm_y + 0.3}]
set jog_high [expr {$gm_y + 1.7}]
foreach sign {-1 1} {
    rect metal5 [expr {$sign * 19.16}] [expr {$gm_y - 0.6}] [expr {$sign * 18.16}] $jog_high
    rect metal5 [expr {$sign * 19.16}] $jog_low [expr {$sign * 11.5}] $jog_high
    via {via2 via3 via4} [expr {$sign * 12.4}] [expr {$jog_low + 0.1}] [expr {$sign * 11.6}] [expr {$jog_high - 0.1}] 0.05 0
    rect metal2 [expr {$sign * 12.5}] $jog_low [expr {$sign * 11.5}] [expr {$quad_y - 3.1}]
}

# LO
# The buffer's outputs drop straight onto the quad's plates, and its inputs run out to the
# side edges on TopMetal1.
foreach sign {-1 1} {
    set x [expr {$sign * 46.62}]
    rect metal6 [expr {$x - 1.0}] [expr {$quad_y + 47.0}] [expr {$x + 1.0}] [expr {$lo_y + 1.0}]
    rect metal6 [expr {$sign * 64.2}] [expr {$lo_y + 15.6}] [expr {$sign * $edge_x}] [expr {$lo_y + 17.6}]
}

# IF
# Each IFL bus of the quad rises at x = 11 um to a TopMetal2 line over the LO buffer, which
# comes down onto the load's top plate. The plate's tab goes on up to the IF buffer's input
# on TopMetal1.
set riser_y [expr {$quad_y + 7.0}]
set tab_y [expr {$load_y + 10.5}]
foreach {sign bus} {-1 2.0 1 2.9} {
    set x [expr {$sign * 11.0}]
    set bus_y [expr {$quad_y + $bus}]
    via via3 [expr {$x - 0.3}] [expr {$bus_y - 0.15}] [expr {$x + 0.3}] [expr {$bus_y + 0.15}] 0.05 0
    rect metal4 [expr {$x - 0.3}] [expr {$bus_y - 0.2}] [expr {$x + 0.3}] $riser_y
    tower $x $riser_y 4 7
    rect metal7 [expr {$x - 1.0}] $riser_y [expr {$x + 1.0}] $tab_y
    tower $x $tab_y 6 7
    rect metal6 [expr {$x - 1.0}] [expr {$load_y + 12.0}] [expr {$x + 1.0}] [expr {$if_y + 1.0}]
}

# BIAS CHANNEL
# Pins of mixer_bias on its top edge, by x in the cell
set bias_pins {IREF -13.11 VB_N -10.35 IB_LO -7.59 VB_T -4.83 VB_BLEED -2.07 VB_DAC 3.45 VB_MAIN 15.87 VB_QUAD 18.63}
proc bias_x {net} {
    global bias_pins bias_x
    return [expr {$bias_x + [dict get $bias_pins $net]}]
}
# Metal2 tracks across the channel, each taken by one net going left and one going right;
# Metal3 stubs from the pins and risers on the left
set tracks {-77.4 -76.6 -75.8 -75.0 -74.2}
proc track {index} {
    global tracks
    return [lindex $tracks $index]
}
proc hline {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}
proc vline {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}
proc turn {x y} {
    via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.05 0
}
proc stub {net index} {
    global channel_bottom
    set x [bias_x $net]
    vline $x $channel_bottom [track $index]
    turn $x [track $index]
}
set risers {VB_QUAD -66.6 VB_T -67.4 IB_LO -68.2 VB_N -69.0}

# IREF out to the left edge
stub IREF 0
hline [bias_x IREF] [expr {0.15 - $edge_x}] [track 0]

# VB_BLEED to the Gm's pin on Metal2
stub VB_BLEED 0
hline [bias_x VB_BLEED] 16.8 [track 0]
vline 16.8 [track 0] [expr {$gm_y - 72.8}]
turn 16.8 [track 0]
rect metal2 16.6 -73.1 17.0 [expr {$gm_y - 72.5}]
turn 16.8 -72.8

# VB_DAC to the DAC's rail
stub VB_DAC 1
hline [bias_x VB_DAC] [expr {$dac_x - 2.4}] [track 1]
turn [expr {$dac_x - 2.4}] [track 1]
vline [expr {$dac_x - 2.4}] [track 1] [expr {$channel_bottom - 0.6}]
turn [expr {$dac_x - 2.4}] [expr {$channel_bottom - 0.6}]

# VB_MAIN straight up
rect metal3 [expr {[bias_x VB_MAIN] - 0.15}] $channel_bottom -24.4 [expr {$gm_y - 72.5}]

# IAUX from the DAC's exit to a Metal4 riser under the Gm's pin
set iaux_y [expr {$dac_y - 26.8}]
set iaux_x [expr {$dac_x - 4.45}]
rect metal3 [expr {$iaux_x - 0.15}] [expr {$iaux_y - 0.17}] [expr {$dac_x - 3.5}] [expr {$iaux_y + 0.17}]
vline $iaux_x $iaux_y [track 2]
turn $iaux_x [track 2]
hline $iaux_x -20.7 [track 2]
via {via2 via3} -20.85 [expr {[track 2] - 0.1}] -20.55 [expr {[track 2] + 0.1}] 0.05 0
rect metal3 -21.0 [expr {[track 2] - 0.2}] -20.4 [expr {[track 2] + 0.2}]
rect metal4 -21.0 [expr {[track 2] - 0.2}] -20.4 [expr {$gm_y - 72.5}]

# Bias lines up the left channel
foreach {net index} {VB_N 1 IB_LO 2 VB_T 3 VB_QUAD 4} {
    stub $net $index
    set x [dict get $risers $net]
    hline [bias_x $net] $x [track $index]
    turn $x [track $index]
}

# VB_QUAD along the gap over the quad to its pin on the axis
set gap_y [expr {$lo_y - 1.0}]
vline [dict get $risers VB_QUAD] [track 4] $gap_y
turn [dict get $risers VB_QUAD] $gap_y
hline [dict get $risers VB_QUAD] 0 $gap_y
rect metal2 -0.5 [expr {$quad_y + 47.5}] 0.5 [expr {$gap_y + 0.15}]

# VB_T and IB_LO into the LO buffer's left edge
set vb_t_y [expr {$lo_y + 40.34}]
vline [dict get $risers VB_T] [track 3] $vb_t_y
turn [dict get $risers VB_T] $vb_t_y
hline [dict get $risers VB_T] -64.5 $vb_t_y
set ib_lo_y [expr {$lo_y + 38.5}]
vline [dict get $risers IB_LO] [track 2] $ib_lo_y
turn [dict get $risers IB_LO] $ib_lo_y
hline [dict get $risers IB_LO] -64.7 $ib_lo_y
turn -64.7 $ib_lo_y

# VB_N into the IF buffer's left edge
set vb_n_y [expr {$if_y + 33.3}]
vline [dict get $risers VB_N] [track 1] $vb_n_y
rect metal3 [dict get $risers VB_N] [expr {$vb_n_y - 0.3}] -59.14 [expr {$vb_n_y + 0.3}]

# TRIM down to the bottom edge
foreach bit {0 1 2 3} {
    set x [expr {$dac_x + 1.8 + 3.2 * $bit}]
    rect metal3 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] [expr {$dac_y - 34.6}]
}

# SUPPLY
# TopMetal2 trunks up both sides. A VDD strap crosses the VSS trunk under it on TopMetal1.
foreach sign {-1 1} {
    rect metal7 [expr {$sign * [lindex $vdd_trunk 0]}] $bottom_y [expr {$sign * [lindex $vdd_trunk 1]}] $top_y
    rect metal7 [expr {$sign * [lindex $vss_trunk 0]}] $bottom_y [expr {$sign * [lindex $vss_trunk 1]}] $top_y
}
set vdd_tap 78.0
set vss_tap 72.5

# VSS along the bottom edge, under the termination, the bias and the DAC
set rail_top [expr {$bottom_y + 0.6}]
rect metal2 -$vss_tap $bottom_y $vss_tap $rail_top
foreach sign {-1 1} {
    tower [expr {$sign * $vss_tap}] [expr {$bottom_y + 1.0}] 2 7
}
set bias_vss_y [expr {$channel_bottom - 44.11}]
rect metal2 [expr {$bias_x + 26.7}] [expr {$bias_vss_y - 0.5}] [expr {$bias_x + 27.9}] [expr {$bias_vss_y + 0.5}]
rect metal2 [expr {$bias_x + 27.3}] $bottom_y [expr {$bias_x + 27.9}] [expr {$bias_vss_y + 0.5}]
set dac_vss_y [expr {$dac_y - 34.25}]
via via1 [expr {$dac_x - 1.1}] [expr {$dac_vss_y - 0.1}] [expr {$dac_x - 0.5}] [expr {$dac_vss_y + 0.1}] 0.05 0
rect metal2 [expr {$dac_x - 1.15}] $bottom_y [expr {$dac_x - 0.45}] [expr {$dac_vss_y + 0.15}]

# Bias VDD to the left trunk, DAC VDD to the right one over the DAC on Metal5
set bias_vdd_y [expr {$channel_bottom - 12.3}]
rect metal2 -$vdd_tap [expr {$bias_vdd_y - 0.5}] [expr {$bias_x - 20.7}] [expr {$bias_vdd_y + 0.5}]
tower -$vdd_tap $bias_vdd_y 2 7
set dac_vdd_y [expr {$dac_y - 11.7}]
tower [expr {$dac_x - 3.2}] $dac_vdd_y 2 5
rect metal5 [expr {$dac_x - 3.7}] [expr {$dac_vdd_y - 0.5}] $vdd_tap [expr {$dac_vdd_y + 0.5}]
tower $vdd_tap $dac_vdd_y 5 7

# Gm: VSS from its top edge up to a TopMetal2 strap in the gap, VDD from its Metal5 pad
tower 0 [expr {$gm_y + 1.2}] 2 7
rect metal2 -0.5 [expr {$gm_y - 0.6}] 0.5 [expr {$gm_y + 1.2}]
rect metal7 -$vss_tap [expr {$gm_y + 0.2}] $vss_tap [expr {$gm_y + 2.2}]
set gm_vdd_y [expr {$gm_y - 22.0}]
tower 0 $gm_vdd_y 5 7
foreach sign {-1 1} {
    rect metal7 0 [expr {$gm_vdd_y - 1.0}] [expr {$sign * 67.5}] [expr {$gm_vdd_y + 1.0}]
    tower [expr {$sign * 67.5}] $gm_vdd_y 6 7
    rect metal6 [expr {$sign * 67.5}] [expr {$gm_vdd_y - 1.0}] [expr {$sign * $vdd_tap}] [expr {$gm_vdd_y + 1.0}]
    tower [expr {$sign * $vdd_tap}] $gm_vdd_y 6 7
}

# Quad: its substrate tie row out to both VSS trunks on Metal1
set tie_y [expr {$quad_y - 2.2}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 23.0}] [expr {$tie_y - 0.3}] [expr {$sign * $vss_tap}] [expr {$tie_y + 0.3}]
    tower [expr {$sign * $vss_tap}] $tie_y 1 7
}

# LO buffer: VDD on Metal4 and VSS on Metal5 from both edges
foreach sign {-1 1} {
    set vdd_y [expr {$lo_y + 32.05}]
    rect metal4 [expr {$sign * 64.2}] [expr {$vdd_y - 0.75}] [expr {$sign * $vdd_tap}] [expr {$vdd_y + 0.75}]
    tower [expr {$sign * $vdd_tap}] $vdd_y 4 7
    set vss_y [expr {$lo_y + 40.2}]
    rect metal5 [expr {$sign * 64.2}] [expr {$vss_y - 0.8}] [expr {$sign * $vss_tap}] [expr {$vss_y + 0.8}]
    tower [expr {$sign * $vss_tap}] $vss_y 5 7
}

# Load and IF buffer: the buffer's Metal3 rails along its bottom edge go out on Metal4 to both
# sides. The load's VDD pad and its guard ring come up to them.
set if_vdd_y [expr {$if_y + 0.7}]
set if_vss_y [expr {$if_y + 2.5}]
foreach sign {-1 1} {
    via via3 [expr {$sign * 59.94}] [expr {$if_vdd_y - 0.5}] [expr {$sign * 59.34}] [expr {$if_vdd_y + 0.5}] 0.05 0
    rect metal4 [expr {$sign * 59.14}] [expr {$if_vdd_y - 0.7}] [expr {$sign * $vdd_tap}] [expr {$if_vdd_y + 0.7}]
    tower [expr {$sign * $vdd_tap}] $if_vdd_y 4 7
    via via3 [expr {$sign * 59.94}] [expr {$if_vss_y - 0.5}] [expr {$sign * 59.34}] [expr {$if_vss_y + 0.5}] 0.05 0
    rect metal4 [expr {$sign * 59.14}] [expr {$if_vss_y - 0.7}] [expr {$sign * $vss_tap}] [expr {$if_vss_y + 0.7}]
    tower [expr {$sign * $vss_tap}] $if_vss_y 4 7
}
# The load's supply comes up on Metal3, from the load's own VDD stack, and on Metal4 only:
# the IF buffer has resistor heads on Metal2 under its rails.
set load_vdd_y [expr {$load_y + 20.24}]
rect metal3 -1.25 [expr {$load_vdd_y - 0.15}] 1.25 [expr {$if_vdd_y + 0.5}]
set ring_y [expr {$load_y + 17.5}]
rect metal1 -9.6 [expr {$ring_y - 0.3}] -7.7 [expr {$ring_y + 0.3}]
via {via1 via2 via3} -9.4 [expr {$ring_y - 0.1}] -9.0 [expr {$ring_y + 0.1}] 0.05 0
rect metal4 -9.5 [expr {$ring_y - 0.15}] -8.9 [expr {$if_vss_y + 0.4}]
via via3 -9.4 [expr {$if_vss_y - 0.3}] -9.0 [expr {$if_vss_y + 0.3}] 0.05 0

# PINS
# On metal at the macro's edge
pin RF_P metal6 -12.0 $bottom_y -9.0 [expr {$bottom_y + 1.0}]
pin RF_N metal6 9.0 $bottom_y 12.0 [expr {$bottom_y + 1.0}]
foreach bit {0 1 2 3} {
    set x [expr {$dac_x + 1.8 + 3.2 * $bit}]
    pin TRIM$bit metal3 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] [expr {$bottom_y + 1.0}]
}
pin IREF metal2 -$edge_x [expr {[track 0] - 0.15}] [expr {1.0 - $edge_x}] [expr {[track 0] + 0.15}]
pin LO_P metal6 -$edge_x [expr {$lo_y + 15.6}] [expr {1.0 - $edge_x}] [expr {$lo_y + 17.6}]
pin LO_N metal6 [expr {$edge_x - 1.0}] [expr {$lo_y + 15.6}] $edge_x [expr {$lo_y + 17.6}]
pin IF_P metal5 -21.16 [expr {$top_y - 1.0}] -19.16 $top_y
pin IF_N metal5 19.16 [expr {$top_y - 1.0}] 21.16 $top_y
foreach sign {-1 1} {
    pin VDD metal7 [expr {$sign * [lindex $vdd_trunk 0]}] [expr {$top_y - 2.0}] [expr {$sign * [lindex $vdd_trunk 1]}] $top_y
    pin VSS metal7 [expr {$sign * [lindex $vss_trunk 0]}] [expr {$top_y - 2.0}] [expr {$sign * [lindex $vss_trunk 1]}] $top_y
}

# NET NAMES
# Inner nets of the top level named as in spice/mixer.spice, for the extracted netlist
proc name {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}
name GM_P metal5 -15.0 [expr {$gm_y + 1.0}]
name GM_N metal5 15.0 [expr {$gm_y + 1.0}]
name LOB_P metal6 -46.62 [expr {$lo_y - 1.0}]
name LOB_N metal6 46.62 [expr {$lo_y - 1.0}]
name IFL_P metal7 -11.0 [expr {$lo_y + 20.0}]
name IFL_N metal7 11.0 [expr {$lo_y + 20.0}]
name VB_MAIN metal3 -24.8 [expr {$channel_bottom + 1.0}]
name IAUX metal4 -20.7 [expr {$channel_top - 1.0}]
name VB_BLEED metal3 16.8 [expr {$channel_top - 1.0}]
name VB_DAC metal2 0.0 [track 1]
name VB_QUAD metal2 -30.0 $gap_y
name VB_T metal3 [dict get $risers VB_T] 0.0
name IB_LO metal3 [dict get $risers IB_LO] 0.0
name VB_N metal3 [dict get $risers VB_N] 0.0
