# CAPACITORS
# Top plate (TopMetal1) on IFL, bottom plate (Metal5) on VDD.
set cap_x 11.0
device CLP cap_cmim -$cap_x 0 {} w 18 l 18
device CLN cap_cmim $cap_x 0 {} w 18 l 18

# LOAD RESISTORS
# Six 2 um stripes in one guard ring: dummy, P, N, N, P, dummy. Each side is two
# stripes in parallel, so the pair shares one centroid.
set res_y 17.5
set res_length 5.0
device RL rppd 0 $res_y {} w 2 l $res_length nx 6 bar 0 guard 1
set pitch 2.48
set head_top [expr {$res_y + $res_length / 2.0 + 0.055}]
set head_bottom [expr {$res_y - $res_length / 2.0 - 0.425}]
proc stripe {index} {
    global pitch
    return [expr {($index - 2.5) * $pitch}]
}

# VDD heads
rect metal2 -7.13 $head_top 7.13 [expr {$head_top + 0.37}]
rect metal2 -1.5 $head_top 1.5 [expr {$res_y + 3.8}]
foreach index {0 5} {
    set x [stripe $index]
    rect metal3 [expr {$x - 0.93}] $head_bottom [expr {$x + 0.93}] [expr {$head_top + 0.37}]
    via via2 [expr {$x - 0.93}] $head_bottom [expr {$x + 0.93}] [expr {$head_bottom + 0.37}] 0.06 0
    via via2 [expr {$x - 0.93}] $head_top [expr {$x + 0.93}] [expr {$head_top + 0.37}] 0.06 0
}

# VDD down to the bottom plates
# One Metal5 sheet joins both bottom plates and covers the resistors, so that both sides
# see the same plate above them.
via {via2 via3 via4} -1.4 [expr {$head_top + 0.1}] 1.4 [expr {$res_y + 3.7}] 0.06 0
rect metal5 -8.0 9.0 8.0 [expr {$res_y + 4.0}]

# IFL_N from the two middle stripes
set ifl_n_y 10.4
rect metal2 [expr {[stripe 2] - 0.93}] $head_bottom [expr {[stripe 3] + 0.93}] [expr {$head_bottom + 0.37}]
via via2 -0.3 $head_bottom 0.3 [expr {$head_bottom + 0.37}] 0.06 0
rect metal3 -0.3 $ifl_n_y 0.3 [expr {$head_bottom + 0.37}]
rect metal3 -0.3 $ifl_n_y [expr {$cap_x + 0.31}] [expr {$ifl_n_y + 0.6}]

# IFL_P from stripes 1 and 4
set ifl_p_y 11.8
foreach index {1 4} {
    set x [stripe $index]
    via via2 [expr {$x - 0.3}] $head_bottom [expr {$x + 0.3}] [expr {$head_bottom + 0.37}] 0.06 0
    rect metal3 [expr {$x - 0.3}] $ifl_p_y [expr {$x + 0.3}] [expr {$head_bottom + 0.37}]
    via via3 [expr {$x - 0.3}] $ifl_p_y [expr {$x + 0.3}] [expr {$ifl_p_y + 0.6}] 0.06 0
}
rect metal4 [expr {-$cap_x - 0.31}] $ifl_p_y [expr {[stripe 4] + 0.3}] [expr {$ifl_p_y + 0.6}]

# Top plate taps
# The bottom plate fills Metal5 under each cap, so the top plate reaches out on a
# TopMetal1 tab to a Metal5 island of its own, where IFL comes up.
foreach {x y} [list -$cap_x $ifl_p_y $cap_x $ifl_n_y] {
    rect metal6 [expr {$x - 1.0}] 8.0 [expr {$x + 1.0}] 13.0
    rect metal5 [expr {$x - 0.6}] 10.2 [expr {$x + 0.6}] 12.6
}
via {via4 via5} [expr {-$cap_x - 0.31}] $ifl_p_y [expr {-$cap_x + 0.31}] [expr {$ifl_p_y + 0.62}] 0.06 0
via {via3 via4 via5} [expr {$cap_x - 0.31}] $ifl_n_y [expr {$cap_x + 0.31}] [expr {$ifl_n_y + 0.62}] 0.06 0

# PORTS
pin VDD metal2 -1.5 $head_top 1.5 [expr {$head_top + 0.37}]
pin VSS metal1 -7.84 [expr {$res_y - 1.0}] -7.68 [expr {$res_y + 1.0}]
pin IFL_P metal4 -8.0 $ifl_p_y -6.0 [expr {$ifl_p_y + 0.6}]
pin IFL_N metal3 6.0 $ifl_n_y 8.0 [expr {$ifl_n_y + 0.6}]
