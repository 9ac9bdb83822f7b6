# METAL3 LINES
# Each net has one Metal3 line down the cell, which picks up the Metal2 tracks of the
# rows with via2. A line that lands on a gate bar sits on a gate of the 1.38 um finger
# grid, clear of the stubs.
set pitch 1.38
set top_y 0.0
set gap 0.6
set lines {
    NA -14.49 IREF -13.11 VB_B -11.73 VB_N -10.35 VBL -8.97 IB_LO -7.59
    VB_T -4.83 VB_BLEED -2.07 VBP 0.69 VB_DAC 3.45 VB_MAIN 15.87 VB_QUAD 18.63
}
proc line_x {net} {
    global lines
    return [dict get $lines $net]
}

proc line {net low high} {
    global top_y
    set x [line_x $net]
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {min($high + 0.16, $top_y)}]
}

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.15}]
}

# KIT DEVICES
proc stripe {x nf index {step 1.38}} {
    return [expr {$x + ($index - $nf / 2.0) * $step}]
}

# Stub span and gate bar of a device at y, gate contacts on top (up 1) or below (up 0)
proc stub_span {y w up} {
    if {$up} {
        return [list [expr {$y - $w / 2.0 - 0.025}] [expr {$y + $w / 2.0 - 0.165}]]
    }
    return [list [expr {$y - $w / 2.0 + 0.165}] [expr {$y + $w / 2.0 + 0.025}]]
}
proc bar_y {y w up} {
    return [expr {$up ? $y + $w / 2.0 + 0.125 : $y - $w / 2.0 - 0.125}]
}

# Device by the diffusion edge away from its gate contacts. With joined 0 each finger
# keeps a gate contact of its own.
proc fet {name type x edge w l nf up {joined 1}} {
    set y [expr {$up ? $edge + $w / 2.0 + 0.095 : $edge - $w / 2.0 - 0.095}]
    set contacts [expr {$up ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device $name $type $x $y {} w $w l $l nf $nf {*}$contacts conn_gates $joined guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    return $y
}

# A dummy's gate contact is tied to its outer stub (side -1 left, 1 right), which is on
# the rail, because LVS drops a dummy only when gate, drain and source are one net.
proc dummy_gate {x l span bar {side -1}} {
    set pad [expr {max(0.13, $l / 2.0 - 0.02)}]
    set inner [expr {$x + $side * ($pad - 0.05)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.32)}]
    set end [expr {$bar > [lindex $span 1] ? [lindex $span 1] : [lindex $span 0]}]
    rect metal1 [expr {min($inner, $outer)}] [expr {min($bar - 0.08, $end)}] \
        [expr {max($inner, $outer)}] [expr {max($bar + 0.08, $end)}]
}

proc gate_bar {x nf first last bar {step 1.38}} {
    set left [expr {[stripe $x $nf $first $step] + $step / 2.0 - 0.3}]
    set right [expr {[stripe $x $nf $last $step] + $step / 2.0 + 0.3}]
    rect metal1 $left [expr {$bar - 0.08}] $right [expr {$bar + 0.08}]
}

proc to_rail {x span rail} {
    lassign $span low high
    rect metal1 [expr {$x - 0.13}] [expr {min($low, $rail)}] [expr {$x + 0.13}] [expr {max($high, $rail)}]
}

proc tie {type x1 x2 y height} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    set low [expr {$y - $height / 2.0}]
    set high [expr {$y + $height / 2.0}]
    rect $type $x1 $low $x2 $high
    rect $contact [expr {$x1 + 0.07}] [expr {$low + 0.07}] [expr {$x2 - 0.07}] [expr {$high - 0.07}]
    rect metal1 $x1 $low $x2 $high
}

# Finger pairs in one diffusion, drains in the middle, a dummy finger at each end
proc pair_row {name x edge up rail pattern tracks} {
    set count [llength $pattern]
    set nf [expr {2 * $count + 2}]
    set y [fet $name sg13_lv_pmos $x $edge 10 1 $nf $up 0]
    set span [stub_span $y 10 $up]
    set bar [bar_y $y 10 $up]
    gate_bar $x $nf 1 [expr {$nf - 2}] $bar
    dummy_gate [expr {[stripe $x $nf 0] + 0.69}] 1 $span $bar
    dummy_gate [expr {[stripe $x $nf [expr {$nf - 1}]] + 0.69}] 1 $span $bar 1
    for {set index 0} {$index <= $nf} {incr index} {
        set sx [stripe $x $nf $index]
        if {$index % 2 == 1 || $index == 0 || $index == $nf} {
            to_rail $sx $span $rail
        } else {
            set net [lindex $pattern [expr {$index / 2 - 1}]]
            cut via1 $sx [expr {$y + [dict get $tracks $net]}]
        }
    }
    dict for {net offset} $tracks {
        track [expr {$y + $offset}] [stripe $x $nf 0] [stripe $x $nf $nf]
    }
    return $y
}

# VBP MIRRORS
# Two rows of 13 pairs, the lower one the upper read backwards, so that each mirror has
# its centroid at the middle of the two rows: P MP0, B MP1, M MP2, Q MP3, T MP9, N MP10.
set names {P VBP B VB_N M VB_MAIN Q VB_QUAD T VB_T N VB_B}
set upper_pattern [lmap unit {M P B T M Q M N M T B P M} {dict get $names $unit}]
set vbp_tracks {VBP 2.4 VB_N 1.6 VB_MAIN 0.8 VB_QUAD 0.0 VB_T -0.8 VB_B -1.6}

set upper_top [expr {$top_y - 1.2}]
set vdd_upper [expr {$upper_top - 10.0 - $gap - 0.5}]
set upper_y [pair_row PU 0 [expr {$vdd_upper + 0.5 + $gap}] 1 [expr {$vdd_upper + 0.5}] \
    $upper_pattern $vbp_tracks]
set lower_y [pair_row PL 0 [expr {$vdd_upper - 0.5 - $gap}] 0 [expr {$vdd_upper - 0.5}] \
    [lreverse $upper_pattern] $vbp_tracks]
tie nsubdiff -19.6 19.6 $vdd_upper 1.0
set upper_bar [bar_y $upper_y 10 1]
set lower_bar [bar_y $lower_y 10 0]

# VBL MIRROR
# MP8 (L) and MP7 (I), symmetric about the middle pair
set vbl_top [expr {$lower_bar - 1.42}]
set vdd_lower [expr {$vbl_top - 10.0 - $gap - 0.5}]
set vbl_pattern [lmap unit {I L I I L L L I I L I} {dict get {I IB_LO L VBL} $unit}]
set vbl_y [pair_row PV 0 [expr {$vdd_lower + 0.5 + $gap}] 1 [expr {$vdd_lower + 0.5}] \
    $vbl_pattern {VBL 1.0 IB_LO -1.0}]
tie nsubdiff -19.6 19.6 $vdd_lower 1.0
set vbl_bar [bar_y $vbl_y 10 1]

# DAC REFERENCE, PTAT FEED AND BLEED MASTER
set dac_edge [expr {$vdd_lower - 0.5 - $gap}]
set rail [expr {$vdd_lower - 0.5}]

# MPD, 16 unit fingers between two dummies
set mpd_x [expr {-5 * $pitch}]
set y [fet MPD sg13_lv_pmos $mpd_x $dac_edge 1 1 18 0 0]
set span [stub_span $y 1 0]
set mpd_bar [bar_y $y 1 0]
set mpd_drains [expr {$y + 0.095}]
gate_bar $mpd_x 18 1 16 $mpd_bar
foreach {index side} {0 -1 17 1} {
    dummy_gate [expr {[stripe $mpd_x 18 $index] + 0.69}] 1 $span $mpd_bar $side
}
for {set index 0} {$index <= 18} {incr index} {
    set sx [stripe $mpd_x 18 $index]
    if {$index % 2 == 0 && $index > 0 && $index < 18} {
        cut via1 $sx $mpd_drains
    } else {
        to_rail $sx $span $rail
    }
}
track $mpd_drains [stripe $mpd_x 18 2] [line_x VB_DAC]

# MP5 and MP6 lie on their sides under MPD, each with a dummy finger on its source
# side, and their gates meet under the VBP line. MP5 keeps its single 19.2 um finger,
# because the kit's model gives a finger wider than 10 um less current per um and the
# PTAT current was set on that finger. Sources are on the upper stubs, drains below.
set ptat_y [expr {$dac_edge - 3.1}]
set mp5_x [expr {[line_x VBP] - 10.055}]
set mp6_x [expr {$mp5_x + 19.2 / 2 + 6.4 / 2 + 0.91}]
place MP5 [master sg13_lv_pmos w 19.2 l 1 nf 2 topc 1 botc 0 conn_gates 0 guard 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0] $mp5_x $ptat_y 90
place MP6 [master sg13_lv_pmos w 6.4 l 1 nf 2 topc 1 botc 0 conn_gates 0 guard 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0] $mp6_x $ptat_y 270
set mp5_pad [expr {$mp5_x + 19.2 / 2 + 0.125}]
set mp6_pad [expr {$mp6_x - 6.4 / 2 - 0.125}]
set joint_y [expr {$ptat_y - 0.69}]
rect metal1 [expr {$mp5_pad - 0.08}] [expr {$joint_y - 0.24}] [expr {$mp6_pad + 0.08}] [expr {$joint_y + 0.24}]
foreach {pad stub} [list $mp5_pad [expr {$mp5_x + 19.2 / 2 - 0.165}] $mp6_pad [expr {$mp6_x - 6.4 / 2 + 0.165}]] {
    rect metal1 [expr {min($pad, $stub) - 0.13}] [expr {$ptat_y + 0.9}] [expr {max($pad, $stub) + 0.08}] \
        [expr {$ptat_y + 1.51}]
}

# Sources to the VDD strap on the left and to the rail on the right
rect metal1 -21.3 [expr {$ptat_y - 0.13}] [expr {$mp5_x - 19.2 / 2 + 0.105}] [expr {$ptat_y + 1.51}]
set right_stub [expr {$mp6_x + 6.4 / 2 + 0.025}]
rect metal1 [expr {$right_stub - 0.13}] [expr {$ptat_y - 0.13}] [expr {$right_stub + 0.33}] $rail

# MP4 beside a dummy on its source side, drain stub down to its gate
set bleed_x [expr {9 * $pitch}]
set bleed_y [expr {$ptat_y + 0.69}]
set y [fet MP4 sg13_lv_pmos $bleed_x $dac_edge 5 0.25 2 0 0]
set span [stub_span $y 5 0]
set mp4_bar [bar_y $y 5 0]
foreach index {0 1} {
    to_rail [stripe $bleed_x 2 $index 0.63] $span $rail
}
dummy_gate [expr {$bleed_x - 0.315}] 0.25 $span $mp4_bar
set drain_x [stripe $bleed_x 2 2 0.63]
rect metal1 [expr {$drain_x - 0.24}] [expr {$mp4_bar - 0.08}] [expr {$drain_x + 0.13}] [lindex $span 0]
cut via1 $drain_x $bleed_y
track $bleed_y [line_x VB_BLEED] $drain_x

set nwell_bottom [expr {$mp4_bar - 0.45}]
rect nwell -20.1 $nwell_bottom 20.1 [expr {$upper_top + 0.6}]

# NMOS SINKS
# MN3 in two pieces round the MN5-MN7 pair, then the LO tail diode MN4
set vss_upper [expr {$nwell_bottom - 1.2}]
set sink_edge [expr {$vss_upper - 0.3 - $gap}]
set rail [expr {$vss_upper - 0.3}]
tie psubdiff -19.6 21.3 $vss_upper 0.6

set sink_tracks {DR -0.9 QS -1.6 VB_MAIN -2.5 VB_T -3.3 VBL -4.1 VB_B -4.9 VB_BLEED -5.7}
proc sink_track {net} {
    global sink_tracks sink_edge
    return [expr {$sink_edge + [dict get $sink_tracks $net]}]
}

# name, centre, fingers and the net of each stub (- for the rail)
set sinks [list \
    DSINK0 [expr {-13.5 * $pitch}] 1 {- -} \
    MN3A [expr {-11 * $pitch}] 2 {- VB_BLEED -} \
    MN57 [expr {-8 * $pitch}] 2 {VB_B - VBL} \
    MN3B [expr {-4.5 * $pitch}] 3 {VB_BLEED - VB_BLEED -} \
    DSINK1 [expr {-1.5 * $pitch}] 1 {- -}]
foreach {name x nf nets} $sinks {
    set y [fet $name sg13_lv_nmos $x $sink_edge 10 1 $nf 0]
    set span [stub_span $y 10 0]
    for {set index 0} {$index <= $nf} {incr index} {
        set net [lindex $nets $index]
        set sx [stripe $x $nf $index]
        if {$net eq "-"} {
            to_rail $sx $span $rail
        } else {
            cut via1 $sx [sink_track $net]
        }
    }
    if {[string match D* $name]} {
        dummy_gate $x 1 $span [bar_y $y 10 0]
    }
}
set sink_bar [bar_y $y 10 0]
rect metal1 [expr {-12 * $pitch}] [expr {$sink_bar - 0.08}] [expr {-3 * $pitch}] [expr {$sink_bar + 0.08}]

set mn4_x 0.5
set y [fet MN4 sg13_lv_nmos $mn4_x $sink_edge 10 0.5 1 0]
set span [stub_span $y 10 0]
to_rail [expr {$mn4_x + 0.44}] $span $rail
cut via1 [expr {$mn4_x - 0.44}] [sink_track VB_T]
rect metal1 [expr {$mn4_x - 0.57}] [expr {$sink_bar - 0.08}] [expr {$mn4_x - 0.18}] [lindex $span 0]

# REPLICAS
# MNR of the main device, MNQ of the switch and MNQ2 of the switch over the main device,
# side by side right of the sinks. Gates come down on Metal1 clear of the stubs.
set mnr_x [line_x VB_MAIN]
set y [fet MNR sg13_lv_nmos $mnr_x $sink_edge 2.5 0.13 1 0]
set span [stub_span $y 2.5 0]
to_rail [expr {$mnr_x + 0.255}] $span $rail
cut via1 [expr {$mnr_x - 0.255}] [sink_track DR]
set landing [expr {$sink_edge - 7.0}]
rect metal1 [expr {$mnr_x - 0.13}] [expr {$landing - 0.16}] [expr {$mnr_x + 0.13}] [bar_y $y 2.5 0]

set mnq_x [line_x VB_QUAD]
set y [fet MNQ sg13_lv_nmos $mnq_x $sink_edge 4 0.13 1 0]
set span [stub_span $y 4 0]
set mnq_bar [bar_y $y 4 0]
cut via1 [expr {$mnq_x + 0.255}] [sink_track QS]
rect metal1 [expr {$mnq_x - 0.385}] [expr {$mnq_bar - 0.08}] [expr {$mnq_x - 0.1}] [lindex $span 0]

set mnq2_x [expr {$mnq_x + 1.77}]
set y [fet MNQ2 sg13_lv_nmos $mnq2_x $sink_edge 20 0.13 1 0]
set mnq2_bar [bar_y $y 20 0]
cut via1 [expr {$mnq2_x - 0.255}] [sink_track DR]
cut via1 [expr {$mnq2_x + 0.255}] [sink_track VB_MAIN]
rect metal1 [expr {$mnq_x - 0.13}] [expr {$mnq2_bar - 0.08}] $mnq2_x [expr {$mnq2_bar + 0.08}]
rect metal1 [expr {$mnq_x - 0.13}] [expr {$mnq2_bar - 0.08}] [expr {$mnq_x + 0.13}] $mnq_bar

foreach {net x1 x2} [list \
    DR [expr {$mnr_x - 0.255}] [expr {$mnq2_x - 0.255}] \
    QS [expr {$mnq_x + 0.255}] 25.4 \
    VB_MAIN [line_x VB_MAIN] [expr {$mnq2_x + 0.255}] \
    VB_T [line_x VB_T] [expr {$mn4_x - 0.44}] \
    VBL [line_x VBL] [expr {-7 * $pitch}] \
    VB_B [expr {-9 * $pitch}] [line_x VB_B] \
    VB_BLEED [expr {-12 * $pitch}] [line_x VB_BLEED]] {
    track [sink_track $net] $x1 $x2
}

# CHANNEL
# Lines from above end on their own tracks, and stubs from the row below on theirs.
set channel {VB_DAC -11.1 NA -11.8 IREF -12.5 VB_N -13.2 VBP -13.9}
proc channel_y {net} {
    global channel sink_edge
    return [expr {$sink_edge + [dict get $channel $net]}]
}

# REFERENCE ROW
# MN0 beside MN1, the VB_N diode MN2, and MNA between the halves of MNB
set ref_edge [expr {[channel_y VBP] - 1.4}]
set ref_bar [expr {$ref_edge + 0.22}]
set vss_lower [expr {$ref_edge - 5.0 - $gap - 0.3}]
set rail [expr {$vss_lower + 0.3}]
tie psubdiff -19.6 17.4 $vss_lower 0.6

# name, centre, width, fingers and the net of each stub (- for the rail)
set references [list \
    DREF0 [expr {-13.5 * $pitch}] 5 1 {- -} \
    MN01 [expr {-11 * $pitch}] 5 2 {IREF - VBP} \
    DREF1 [expr {-8.5 * $pitch}] 5 1 {- -} \
    MN2 [expr {-6.5 * $pitch}] 5 1 {VB_N -} \
    DREF2 [expr {-4.5 * $pitch}] 5 1 {- -} \
    DREF3 [expr {-2.5 * $pitch}] 2 1 {- -} \
    MNBA [expr {1 * $pitch}] 2 4 {NP VB_DAC NP VB_DAC NP} \
    MNA [expr {4.5 * $pitch}] 2 1 {NA -} \
    MNBB [expr {8 * $pitch}] 2 4 {NP VB_DAC NP VB_DAC NP} \
    DREF4 [expr {11.5 * $pitch}] 2 1 {- -}]
set np_y [expr {$ref_edge - 2.6}]
set mnb_drains [expr {$ref_edge - 1.0}]
foreach {name x w nf nets} $references {
    set y [fet $name sg13_lv_nmos $x [expr {$ref_edge - $w}] $w 1 $nf 1]
    set span [stub_span $y $w 1]
    for {set index 0} {$index <= $nf} {incr index} {
        set net [lindex $nets $index]
        set sx [stripe $x $nf $index]
        switch -- $net {
            - {
                to_rail $sx $span $rail
            }
            NP {
                rect metal1 [expr {$sx - 0.13}] [expr {$np_y - 0.16}] [expr {$sx + 0.13}] [lindex $span 0]
                cut via1 $sx $np_y
            }
            VB_DAC {
                cut via1 $sx $mnb_drains
            }
            VBP {
                cut {via1 via2} $sx [expr {$ref_edge - 0.4}]
                rect metal3 [expr {$sx - 0.15}] [expr {$ref_edge - 0.4}] [expr {$sx + 0.15}] [channel_y VBP]
                cut via2 $sx [channel_y VBP]
            }
            default {
                # diode
                rect metal1 [expr {$sx - 0.13}] [lindex $span 1] [expr {$sx + 0.13}] [expr {$ref_bar + 0.08}]
                if {$nf == 1} {
                    rect metal1 [expr {$sx - 0.13}] [expr {$ref_bar - 0.08}] $x [expr {$ref_bar + 0.08}]
                }
            }
        }
    }
    if {[string match D* $name]} {
        dummy_gate $x 1 $span $ref_bar
    }
}
rect metal1 [expr {-1 * $pitch}] [expr {$ref_bar - 0.08}] [expr {10 * $pitch}] [expr {$ref_bar + 0.08}]
track $np_y [expr {-1 * $pitch}] 23.3
track $mnb_drains 0 [expr {10 * $pitch}]

# Stubs up to the channel
foreach {net x} [list IREF [expr {-11 * $pitch}] VB_N [expr {-6.5 * $pitch}] NA [expr {4.5 * $pitch}]] {
    set stack_y [expr {$ref_bar + 0.35}]
    rect metal1 [expr {$x - 0.16}] $ref_bar [expr {$x + 0.16}] $stack_y
    cut {via1 via2} $x $stack_y
    rect metal3 [expr {$x - 0.15}] $stack_y [expr {$x + 0.15}] [channel_y $net]
    cut via2 $x [channel_y $net]
}
set x [expr {2 * $pitch}]
cut via2 $x $mnb_drains
rect metal3 [expr {$x - 0.15}] $mnb_drains [expr {$x + 0.15}] [channel_y VB_DAC]
cut via2 $x [channel_y VB_DAC]

foreach {net x1 x2} [list \
    VB_DAC [line_x VB_DAC] [expr {2 * $pitch}] \
    NA [line_x NA] [expr {4.5 * $pitch}] \
    IREF [expr {-11 * $pitch}] [line_x IREF] \
    VB_N [line_x VB_N] [expr {-6.5 * $pitch}] \
    VBP [expr {-10 * $pitch}] [line_x VBP]] {
    track [channel_y $net] $x1 $x2
}

# RESISTORS
# Lower heads NP and QS, upper heads to the VSS strap
set rp_x 23.6
set rq_x 25.4
set strap_x 27.0
device RP rppd $rp_x [expr {$np_y + 12.74}] {} w 1 l 25 b 0 guard 0 bar 0 doports 0
set rq_bottom [expr {$np_y - 1.2}]
device RQ rppd $rq_x [expr {$rq_bottom + 25.24}] {} w 1 l 50 b 0 guard 0 bar 0 doports 0
set qs_y [sink_track QS]
cut via2 $rq_x $qs_y
rect metal3 [expr {$rq_x - 0.15}] $rq_bottom [expr {$rq_x + 0.15}] $qs_y
cut via2 $rq_x $rq_bottom
foreach {x y} [list $rp_x [expr {$np_y + 25.48}] $rq_x [expr {$rq_bottom + 50.48}]] {
    rect metal2 $x [expr {$y - 0.185}] $strap_x [expr {$y + 0.185}]
}

# LINES AND THEIR VIAS
foreach {net low high} [list \
    VBP [channel_y VBP] $upper_bar \
    VB_N [channel_y VB_N] $top_y \
    VB_MAIN $landing $top_y \
    VB_QUAD $mnq2_bar $top_y \
    VB_T [sink_track VB_T] $top_y \
    VB_B $sink_bar [expr {$upper_y + [dict get $vbp_tracks VB_B]}] \
    VBL [sink_track VBL] $vbl_bar \
    IB_LO [expr {$vbl_y - 1.0}] $top_y \
    VB_BLEED [sink_track VB_BLEED] $top_y \
    NA [channel_y NA] [expr {$ptat_y - 1.38}] \
    VB_DAC [channel_y VB_DAC] $top_y \
    IREF [channel_y IREF] $top_y] {
    line $net $low $high
}
foreach row [list $upper_y $lower_y] {
    dict for {net offset} $vbp_tracks {
        cut via2 [line_x $net] [expr {$row + $offset}]
    }
}
foreach bar [list $upper_bar $lower_bar $joint_y] {
    cut {via1 via2} [line_x VBP] $bar
}
cut via2 [line_x VBL] [expr {$vbl_y + 1.0}]
cut via2 [line_x IB_LO] [expr {$vbl_y - 1.0}]
cut {via1 via2} [line_x VBL] $vbl_bar
cut {via1 via2} [line_x VB_DAC] $mpd_bar
cut via2 [line_x VB_DAC] $mpd_drains
cut via2 [line_x VB_BLEED] $bleed_y
foreach net {NA VB_DAC} {
    cut {via1 via2} [line_x $net] [expr {$ptat_y - 1.38}]
}
foreach net {VB_MAIN VB_T VBL VB_B VB_BLEED} {
    cut via2 [line_x $net] [sink_track $net]
}
cut {via1 via2} [line_x VB_B] $sink_bar
cut {via1 via2} [line_x VB_MAIN] $landing
cut {via1 via2} [line_x VB_QUAD] $mnq2_bar
foreach net {VB_DAC NA IREF VB_N VBP} {
    cut via2 [line_x $net] [channel_y $net]
}

# SUPPLY STRAPS
set vdd_x -21.0
rect metal2 [expr {$vdd_x - 0.3}] [expr {$ptat_y - 0.13}] [expr {$vdd_x + 0.3}] [expr {$vdd_upper + 0.5}]
via via1 [expr {$vdd_x - 0.2}] $ptat_y [expr {$vdd_x + 0.2}] [expr {$ptat_y + 1.38}] 0.05 0
foreach y [list $vdd_upper $vdd_lower] {
    rect metal1 [expr {$vdd_x - 0.3}] [expr {$y - 0.5}] -19.6 [expr {$y + 0.5}]
    via via1 [expr {$vdd_x - 0.2}] [expr {$y - 0.4}] [expr {$vdd_x + 0.2}] [expr {$y + 0.4}] 0.05 0
}
rect metal2 [expr {$strap_x - 0.3}] [expr {$vss_lower - 0.3}] [expr {$strap_x + 0.3}] \
    [expr {$rq_bottom + 50.48 + 0.185}]
foreach {y x1} [list $vss_upper 8.4 $vss_lower 17.4] {
    rect metal1 $x1 [expr {$y - 0.3}] [expr {$strap_x + 0.3}] [expr {$y + 0.3}]
    via via1 [expr {$strap_x - 0.2}] [expr {$y - 0.2}] [expr {$strap_x + 0.2}] [expr {$y + 0.2}] 0.05 0
}

# PORTS
set pin_y [expr {$top_y - 0.5}]
foreach net {VB_DAC IREF VB_N IB_LO VB_T VB_BLEED VB_MAIN VB_QUAD} {
    set x [line_x $net]
    pin $net metal3 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] $top_y
}
pin VDD metal2 [expr {$vdd_x - 0.3}] [expr {$vdd_upper - 0.5}] [expr {$vdd_x + 0.3}] [expr {$vdd_upper + 0.5}]
pin VSS metal2 [expr {$strap_x - 0.3}] [expr {$vss_upper - 0.5}] [expr {$strap_x + 0.3}] [expr {$vss_upper + 0.5}]

# Inner nets named for the bench probes
foreach {net x y} [list \
    VBP [line_x VBP] [channel_y VBP] \
    VB_B [line_x VB_B] [sink_track VB_B] \
    VBL [line_x VBL] [sink_track VBL] \
    NA [line_x NA] [channel_y NA] \
    NP 20.0 $np_y \
    DR [expr {$mnr_x - 0.255}] [sink_track DR] \
    QS 20.0 $qs_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal2
}
