set unit [master sg13_lv_pmos w 1 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set pswitch [master sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set nswitch [master sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

# UNIT ARRAY
# The 23 units (w 1u l 1u) form a 5 x 5 common-centroid core inside a ring of dummies.
# Every source is point-symmetric about the middle unit, which is S0. A dummy has its
# drain, gate and source on VB_DAC.
set core {
    {SP S3 S2 S3 SP}
    {S3 SP S1 SP S3}
    {S2 -  S0 -  S2}
    {S3 SP S1 SP S3}
    {SP S3 S2 S3 SP}
}
set pitch_x 2.2
set pitch_y 3.9
set top 0.0
set left -1.6
set right [expr {6 * $pitch_x + 1.6}]
set vb_x -2.4
set vdd_x -3.4

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}
proc unit_y {row} {
    global top pitch_y
    return [expr {$top - $row * $pitch_y}]
}

# Drain tracks on Metal3 under each row, one per source in that row
proc track_y {row index} {
    return [expr {[unit_y $row] - 1.0 - 0.55 * $index}]
}

for {set row 0} {$row < 7} {incr row} {
    set y [unit_y $row]
    if {$row == 0 || $row == 6} {
        set names [lrepeat 7 -]
    } else {
        set names [list - {*}[lindex $core [expr {$row - 1}]] -]
    }
    set used [lsort -unique [lsearch -all -inline -not $names -]]

    # gate bar, and the VDD rail on a well tie
    rect metal1 $vb_x [expr {$y + 0.545}] [expr {[unit_x 6] + 0.82}] [expr {$y + 0.745}]
    via via1 [expr {$vb_x - 0.1}] [expr {$y + 0.545}] [expr {$vb_x + 0.1}] [expr {$y + 0.745}]
    set rail [expr {$y - 2.7}]
    rect nsd [expr {$left + 0.3}] [expr {$rail - 0.3}] [expr {$right - 0.3}] [expr {$rail + 0.3}]
    rect nsc [expr {$left + 0.4}] [expr {$rail - 0.15}] [expr {$right - 0.4}] [expr {$rail + 0.15}]
    rect metal1 $vdd_x [expr {$rail - 0.15}] [expr {$right - 0.4}] [expr {$rail + 0.15}]
    via via1 [expr {$vdd_x + 0.05}] [expr {$rail - 0.15}] [expr {$vdd_x + 0.35}] [expr {$rail + 0.15}] 0.03

    for {set index 0} {$index < [llength $used]} {incr index} {
        set ty [track_y $row $index]
        rect metal3 $left [expr {$ty - 0.13}] $right [expr {$ty + 0.13}]
    }

    for {set column 0} {$column < 7} {incr column} {
        set x [unit_x $column]
        set net [lindex $names $column]
        place U${row}_$column $unit $x $y
        if {$net eq "-"} {
            rect metal1 [expr {$x - 0.82}] [expr {$y + 0.3}] [expr {$x - 0.56}] [expr {$y + 0.6}]
            rect metal1 [expr {$x + 0.56}] [expr {$y + 0.3}] [expr {$x + 0.82}] [expr {$y + 0.6}]
            continue
        }
        set ty [track_y $row [lsearch $used $net]]
        rect metal1 [expr {$x + 0.56}] [expr {$rail - 0.15}] [expr {$x + 0.82}] [expr {$y - 0.3}]
        via via1 [expr {$x - 0.82}] [expr {$y - 0.45}] [expr {$x - 0.56}] [expr {$y - 0.05}] 0
        rect metal2 [expr {$x - 0.82}] [expr {$ty - 0.13}] [expr {$x - 0.56}] [expr {$y - 0.1}]
        via via2 [expr {$x - 0.82}] [expr {$ty - 0.13}] [expr {$x - 0.56}] [expr {$ty + 0.13}] 0.04
    }
}

# Nwell over the array, the switches and the logic's PMOS
set switch_y [expr {[unit_y 7] - 0.4}]
set logic_p_y [expr {$switch_y - 3.0}]
set logic_n_y [expr {$logic_p_y - 2.2}]
rect nwell [expr {$left - 0.3}] [expr {[unit_y 0] + 1.3}] [expr {$right + 0.3}] [expr {$logic_p_y - 1.0}]

# LOGIC
# Inverter k and NOR section k share one column pair. The NOR devices are mirrored, so
# that the series chain runs left to right on one track.
proc logic_x {index} {
    return [expr {1.0 + 1.6 * $index}]
}

set vdd_logic [expr {$switch_y - 1.75}]
rect nsd [expr {$left + 0.3}] [expr {$vdd_logic - 0.3}] [expr {$right - 0.3}] [expr {$vdd_logic + 0.3}]
rect nsc [expr {$left + 0.4}] [expr {$vdd_logic - 0.15}] [expr {$right - 0.4}] [expr {$vdd_logic + 0.15}]
rect metal1 $vdd_x [expr {$vdd_logic - 0.15}] [expr {$right - 0.4}] [expr {$vdd_logic + 0.15}]
via via1 [expr {$vdd_x + 0.05}] [expr {$vdd_logic - 0.15}] [expr {$vdd_x + 0.35}] [expr {$vdd_logic + 0.15}] 0.03

set vss [expr {$logic_n_y - 1.35}]
rect psd [expr {$left + 0.3}] [expr {$vss - 0.3}] [expr {$right - 0.3}] [expr {$vss + 0.3}]
rect psc [expr {$left + 0.4}] [expr {$vss - 0.15}] [expr {$right - 0.4}] [expr {$vss + 0.15}]
rect metal1 [expr {$left + 0.4}] [expr {$vss - 0.15}] [expr {$right - 0.4}] [expr {$vss + 0.15}]

set chain_y [expr {$logic_p_y - 1.0}]
set anyb_y [expr {$logic_n_y - 0.8}]
rect metal2 [expr {[logic_x 1] + 0.125}] [expr {$anyb_y - 0.1}] [expr {[logic_x 7] + 0.385}] [expr {$anyb_y + 0.1}]

for {set bit 0} {$bit < 4} {incr bit} {
    set xi [logic_x [expr {2 * $bit}]]
    set xn [logic_x [expr {2 * $bit + 1}]]
    place MPI$bit $pswitch $xi $logic_p_y
    place MNI$bit $nswitch $xi $logic_n_y
    place MPN$bit $pswitch $xn $logic_p_y h
    place MNN$bit $nswitch $xn $logic_n_y h

    # TRIM to the four gates
    foreach x [list $xi $xn] {
        rect metal1 [expr {$x - 0.13}] [expr {$logic_n_y + 0.3}] [expr {$x + 0.13}] [expr {$logic_p_y - 0.55}]
    }
    set trim_y [expr {$logic_p_y - 1.45}]
    rect metal1 $xi [expr {$trim_y - 0.1}] $xn [expr {$trim_y + 0.1}]
    set exit_x [expr {($xi + $xn) / 2.0}]
    set exit_y [expr {$trim_y - 0.06}]
    via {via1 via2} [expr {$exit_x - 0.2}] [expr {$exit_y - 0.1}] [expr {$exit_x + 0.2}] [expr {$exit_y + 0.1}] 0.05 0
    rect metal3 [expr {$exit_x - 0.15}] [expr {$vss - 0.6}] [expr {$exit_x + 0.15}] $exit_y
    pin TRIM$bit metal3 [expr {$exit_x - 0.15}] [expr {$vss - 0.6}] [expr {$exit_x + 0.15}] [expr {$vss - 0.3}]

    # inverter and pull-down sources
    rect metal1 [expr {$xi + 0.125}] [expr {$logic_p_y + 0.4}] [expr {$xi + 0.385}] $vdd_logic
    rect metal1 [expr {$xi + 0.125}] $vss [expr {$xi + 0.385}] [expr {$logic_n_y - 0.2}]
    rect metal1 [expr {$xn - 0.385}] $vss [expr {$xn - 0.125}] [expr {$logic_n_y - 0.2}]

    # NOR pull-down drains onto ANYB
    via via1 [expr {$xn + 0.125}] [expr {$logic_n_y - 0.25}] [expr {$xn + 0.385}] [expr {$logic_n_y + 0.05}] 0
    rect metal2 [expr {$xn + 0.125}] [expr {$anyb_y - 0.1}] [expr {$xn + 0.385}] [expr {$logic_n_y}]

    # NOR series chain
    if {$bit == 0} {
        rect metal1 [expr {$xn - 0.385}] [expr {$logic_p_y + 0.4}] [expr {$xn - 0.125}] $vdd_logic
    } else {
        set xprev [logic_x [expr {2 * $bit - 1}]]
        via via1 [expr {$xn - 0.385}] [expr {$logic_p_y - 0.3}] [expr {$xn - 0.125}] [expr {$logic_p_y + 0.1}] 0
        via via1 [expr {$xprev + 0.125}] [expr {$logic_p_y - 0.3}] [expr {$xprev + 0.385}] [expr {$logic_p_y + 0.1}] 0
        rect metal2 [expr {$xn - 0.385}] [expr {$chain_y - 0.1}] [expr {$xn - 0.125}] [expr {$logic_p_y - 0.2}]
        rect metal2 [expr {$xprev + 0.125}] [expr {$chain_y - 0.1}] [expr {$xprev + 0.385}] [expr {$logic_p_y - 0.2}]
        rect metal2 [expr {$xprev + 0.125}] [expr {$chain_y - 0.1}] [expr {$xn - 0.125}] [expr {$chain_y + 0.1}]
    }
}

# SWITCHES
# Each switch sits over the inverter drain that drives it, on a Metal3 riser. The
# pedestal switch sits over the end of the NOR chain.
set switch_sources {}
for {set bit 0} {$bit < 5} {incr bit} {
    if {$bit < 4} {
        set riser [expr {[logic_x [expr {2 * $bit}]] - 0.255}]
        set bottom [expr {$logic_n_y - 0.25}]
    } else {
        set riser [expr {[logic_x 7] + 0.255}]
        set bottom [expr {$anyb_y - 0.15}]
    }
    place MPW$bit $pswitch $riser $switch_y
    lappend switch_sources [expr {$riser + 0.255}]

    # gate riser from the logic drains
    rect metal1 [expr {$riser - 0.13}] [expr {$switch_y - 1.1}] [expr {$riser + 0.13}] [expr {$switch_y - 0.55}]
    via {via1 via2} [expr {$riser - 0.13}] [expr {$switch_y - 1.1}] [expr {$riser + 0.13}] [expr {$switch_y - 0.8}] 0
    via {via1 via2} [expr {$riser - 0.13}] [expr {$logic_p_y - 0.3}] [expr {$riser + 0.13}] [expr {$logic_p_y + 0.1}] 0
    if {$bit < 4} {
        via {via1 via2} [expr {$riser - 0.13}] [expr {$logic_n_y - 0.25}] [expr {$riser + 0.13}] [expr {$logic_n_y + 0.05}] 0
    } else {
        via via2 [expr {$riser - 0.13}] [expr {$anyb_y - 0.1}] [expr {$riser + 0.13}] [expr {$anyb_y + 0.1}] 0.05
    }
    rect metal3 [expr {$riser - 0.13}] $bottom [expr {$riser + 0.13}] [expr {$switch_y - 0.8}]

    # drain onto IAUX
    via via1 [expr {$riser - 0.385}] [expr {$switch_y + 0.1}] [expr {$riser - 0.125}] [expr {$switch_y + 0.5}] 0
    rect metal2 [expr {$riser - 0.385}] [expr {$switch_y + 0.3}] [expr {$riser - 0.125}] [expr {$switch_y + 1.0}]
}
set iaux_y [expr {$switch_y + 0.9}]
rect metal2 [expr {[logic_x 0] - 0.64}] [expr {$iaux_y - 0.12}] [expr {[logic_x 7] + 0.13}] [expr {$iaux_y + 0.12}]

# Source collectors on Metal4, from the tracks of each row down to the switch sources
foreach net {S0 S1 S2 S3 SP} x $switch_sources {
    via {via1 via2 via3} [expr {$x - 0.13}] [expr {$switch_y - 0.3}] [expr {$x + 0.13}] [expr {$switch_y + 0.1}] 0
    rect metal4 [expr {$x - 0.15}] [expr {$switch_y - 0.3}] [expr {$x + 0.15}] [expr {[unit_y 1] - 0.8}]
    for {set row 1} {$row < 6} {incr row} {
        set names [lindex $core [expr {$row - 1}]]
        set used [lsort -unique [lsearch -all -inline -not $names -]]
        set index [lsearch $used $net]
        if {$index >= 0} {
            set ty [track_y $row $index]
            via via3 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}] 0.04
        }
    }
}

# Left straps
rect metal2 [expr {$vb_x - 0.15}] [expr {[unit_y 6] + 0.5}] [expr {$vb_x + 0.15}] [expr {[unit_y 0] + 0.8}]
rect metal2 [expr {$vdd_x + 0.05}] [expr {$vdd_logic - 0.2}] [expr {$vdd_x + 0.35}] [expr {[unit_y 0] - 2.5}]

# PORTS
pin VDD metal2 [expr {$vdd_x + 0.05}] [expr {[unit_y 3] - 0.5}] [expr {$vdd_x + 0.35}] [expr {[unit_y 3] + 0.5}]
pin VB_DAC metal2 [expr {$vb_x - 0.15}] [expr {[unit_y 3] - 0.5}] [expr {$vb_x + 0.15}] [expr {[unit_y 3] + 0.5}]
pin VSS metal1 [expr {$left + 0.4}] [expr {$vss - 0.15}] [expr {$left + 1.4}] [expr {$vss + 0.15}]
# IAUX out to the left edge on Metal3, over the two rails, and up to Metal5 for the Gm
set exit_left [expr {$vdd_x - 0.6}]
rect metal2 -1.9 [expr {$iaux_y - 0.12}] [logic_x 0] [expr {$iaux_y + 0.12}]
via via2 -1.85 [expr {$iaux_y - 0.12}] -1.35 [expr {$iaux_y + 0.12}] 0.05 0
rect metal3 $exit_left [expr {$iaux_y - 0.17}] -1.3 [expr {$iaux_y + 0.17}]
pin IAUX metal3 $exit_left [expr {$iaux_y - 0.17}] [expr {$exit_left + 0.5}] [expr {$iaux_y + 0.17}]
