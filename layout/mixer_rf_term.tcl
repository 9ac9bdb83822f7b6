# RESISTOR
# One 4 um rppd stripe across the axis, its heads left and right, in a guard ring on VSS
set resistor [master rppd w 4 l 1.4 b 0 guard 1 bar 0 doports 0]
place RT $resistor 0 0 90
set bottom_y -4.5
set top_y 4.5

# RF FEEDS
# Each head goes up to TopMetal1 and on to a bar at x = 9 to 12 um that runs from edge to
# edge, where the macro's RF pin and mixer_gm's feed meet it.
foreach sign {-1 1} {
    rect metal2 [expr {$sign * 0.8}] -1.8 [expr {$sign * 4.1}] 1.8
    via {via2 via3 via4} [expr {$sign * 3.6 - 0.2}] -0.2 [expr {$sign * 3.6 + 0.2}] 0.2 0.05 0
    rect metal5 [expr {$sign * 3.0}] -1.5 [expr {$sign * 8.0}] 1.5
    set x [expr {$sign * 6.89}]
    via via5 [expr {$x - 0.31}] -0.31 [expr {$x + 0.31}] 0.31 0.05 0
    rect metal6 [expr {$sign * 6.18}] -2.0 [expr {$sign * 12.0}] 1.6
    rect metal6 [expr {$sign * 9.0}] $bottom_y [expr {$sign * 12.0}] $top_y
}

# VSS
# from the guard ring down to the bottom edge
rect metal1 -1.0 $bottom_y 1.0 -2.5
via via1 -0.8 [expr {$bottom_y + 0.2}] 0.8 [expr {$bottom_y + 0.6}] 0.05 0
rect metal2 -0.85 $bottom_y 0.85 [expr {$bottom_y + 0.65}]

# PORTS
pin RF_P metal6 -12.0 $bottom_y -9.0 $top_y
pin RF_N metal6 9.0 $bottom_y 12.0 $top_y
pin VSS metal2 -0.85 $bottom_y 0.85 [expr {$bottom_y + 0.65}]
