# DC PATHS (um)
# Currents are the fast_cold figures at -4 dBm of drive in doc/records.rst (Current densities),
# the worst corner, and limits are the process specification's maximum current densities.
set vss_trunk 10.0               ;# topmetal1: 115 mA (power 106, driver 8.9) against 150 mA
set power_vss 8.0                ;# topmetal1 from the power's vss pin: 106 mA against 120 mA
set driver_vss 6.8               ;# topmetal1, the pin's height: 10.2 mA against 102 mA
set vcc_trunk 4.0                ;# topmetal1: 10.4 mA (boost 9.5, bias 0.9) against 60 mA
set boost_vcc 5.0                ;# metal4 to the boost's riser: 9.5 mA against 10 mA, 45 via3 and 10 TopVia1
set rep_track 2.5                ;# rep_a and rep_b, metal3: 4.26 mA against 5 mA
set rep_tap 2.25                 ;# metal4 into the power's lines: 4.26 mA against 4.5 mA, 48 via2 and via3
set boost_tap {2.05 2.25}        ;# metal4 from boost_a and boost_b, the lines' heights: 3.97 and 3.92 mA against 4.1 and 4.5 mA
set sense_w 1.5                  ;# metal3 and metal4: 1.8 mA against 3 mA
set bias_vcc 1.0                 ;# metal4 from the bias's vcc line: 0.9 mA against 2 mA
set signal_w 0.6                 ;# drv, iref, hi, hi_b, avg and the bias's legs: 0.45 mA at most against 1.2 mA
set line_tap 0.4                 ;# metal4 on a leaf's 0.4 um line: 0.45 mA against 0.8 mA

# RF LINES (um)
set pwr_in_w 6.0                 ;# metal5, no DC
set drv_out_w 6.0                ;# metal5: 8.1 mA against 12 mA
set in_w 2.0                     ;# metal5, 64 uA

# FLOOR PLAN (um)
# Core coordinates are gotab_power's own. The driver (mirrored), boost, bias and power-down
# cell stand below it with their pin edges on one line, and the channel to their left holds a
# metal3 track a net, the two supply trunks and the RF lines to the left edge.
set driver_at {-80.8 -240.6}     ;# flipped left to right, so its pins face the channel
set boost_at {-93.3 -289.5}
set bias_at {-93.3 -333.08}
set powerdown_at {-93.9 -374.31}
set left_edge -140.0
set bottom_edge -385.0
set track_x {rep_a -98.0 rep_b -102.0 drv -105.0 sense -108.0 hi -111.0 hi_b -113.0 iref -115.0 avg -117.0}
set track_w [dict create rep_a $rep_track rep_b $rep_track drv $signal_w sense $sense_w \
    hi $signal_w hi_b $signal_w iref $signal_w avg $signal_w]
set vcc_x -122.0
set vss_x -133.0

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# Cuts from metal low to metal high over the box, each metal 0.1 around it.
# TopVia1 needs 0.42 of topmetal1 around it (TV1.d).
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level == 6 ? 0.5 : 0.1}]
        rect metal$level [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $number
}

# A net's label on its track, so the extracted netlist keeps the schematic's name
proc net_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Leaf coordinates to core coordinates
proc at {leaf x y} {
    global driver_at boost_at bias_at powerdown_at
    if {$leaf eq "driver"} {
        return [list [expr {[lindex $driver_at 0] - $x}] [expr {[lindex $driver_at 1] + $y}]]
    }
    set offset [set ${leaf}_at]
    return [list [expr {[lindex $offset 0] + $x}] [expr {[lindex $offset 1] + $y}]]
}

# A leaf's metal2 line at its pin edge: via2 and via3 on the line, then metal4 to the net's track.
proc line_tap {net leaf x y height width cuts} {
    lassign [at $leaf $x $y] cx cy
    set half [expr {$height / 2.0 - 0.1}]
    rect metal3 $cx [expr {$cy - $height / 2.0}] [expr {$cx + $cuts + 0.2}] [expr {$cy + $height / 2.0}]
    rect via2 [expr {$cx + 0.1}] [expr {$cy - $half}] [expr {$cx + $cuts + 0.1}] [expr {$cy + $half}]
    rect via3 [expr {$cx + 0.1}] [expr {$cy - $half}] [expr {$cx + $cuts + 0.1}] [expr {$cy + $half}]
    to_track $net [expr {$cx + $cuts + 0.2}] $cy $width
}

# metal4 from x at height y to the net's track, with via3 across the track
proc to_track {net x y width} {
    global track_x track_w
    set track [dict get $track_x $net]
    set across [expr {[dict get $track_w $net] / 2.0}]
    hline metal4 [expr {$track - $across}] $x $y $width
    set half [expr {$width / 2.0 - 0.1}]
    rect via3 [expr {$track - $across + 0.1}] [expr {$y - $half}] [expr {$track + $across - 0.1}] [expr {$y + $half}]
}

# metal4 from x at height y to a topmetal1 trunk, stacked up there
proc to_trunk {trunk x y width} {
    hline metal4 [expr {$trunk - 1.0}] $x $y $width
    set half [expr {$width / 2.0 - 0.1}]
    stack 4 6 [expr {$trunk - 1.0}] [expr {$y - max($half, 0.4)}] [expr {$trunk + 1.0}] [expr {$y + max($half, 0.4)}]
}

# Start empty: load would read the cell left by the last run.
file delete -force gotab_core.mag
load gotab_core

# CELLS
place gotab_power xpower 0 0
place gotab_driver xdriver {*}$driver_at h
place gotab_boost xboost {*}$boost_at
place gotab_bias xbias {*}$bias_at
place gotab_powerdown xpowerdown {*}$powerdown_at

# TRACKS
# Each runs from its highest tap to the bottom edge or its lowest tap.
set track_top {rep_a -99.9 rep_b -97.5 drv -230.9 sense -224.0 hi -202.6 hi_b -168.6 iref -334.0 avg -261.3}
set track_bottom {rep_a -369.2 rep_b -368.4 drv -367.6 sense -307.5 hi $bottom_edge hi_b $bottom_edge iref $bottom_edge avg $bottom_edge}
foreach {net x} $track_x {
    set width [dict get $track_w $net]
    set bottom [subst [dict get $track_bottom $net]]
    vline metal3 $x $bottom [dict get $track_top $net] $width
    # A pin's own label names its net, and port make refuses a second label under it
    if {$net ni {hi hi_b iref avg}} {
        net_label $net metal3 $x [expr {$bottom + 1.0}]
    }
}

# SUPPLY TRUNKS
set trunk_top -198.0
vline metal6 $vss_x $bottom_edge $trunk_top $vss_trunk
vline metal6 $vcc_x $bottom_edge -262.0 $vcc_trunk

# OUTPUT STAGE
# vss leaves the emitter bus's pin straight down, then runs left to the trunk.
set vss_band -206.0
rect metal6 -4.0 -194.0 4.0 [expr {$vss_band - $power_vss / 2.0}]
hline metal6 [expr {$vss_x - $vss_trunk / 2.0}] 4.0 $vss_band $power_vss
# rep_a and rep_b: cuts on the bias lines below the rows, clear of the base_b tab at -14 to -7
# Each tap's metal4 is wider than its stack and grows away from the other tap.
foreach {net y side} {rep_a -101.0 -1 rep_b -98.6 1} {
    stack 2 4 -26.0 [expr {$y - 0.9}] -21.0 [expr {$y + 0.9}]
    to_track $net -21.0 [expr {$y + $side * ($rep_tap / 2.0 - 1.0)}] $rep_tap
}
# hi from below the pin, hi_b from the vertical line on the left edge
stack 2 3 -76.0 -196.2 -75.5 -194.9
vline metal3 -75.74 -203.5 -194.8 0.6
stack 3 4 -76.04 -203.6 -75.44 -202.4
to_track hi -75.44 -203.0 $signal_w
stack 2 4 -94.2 -170.0 -93.7 -168.0
to_track hi_b -93.7 -169.0 $signal_w
# RF input of the stage: cuts on the pin, metal5 to the left edge
stack 2 5 -35.4 -180.93 -33.6 -179.13
hline metal5 $left_edge -33.5 -180.0 $pwr_in_w

# DRIVER
# out and vss leave on the pins' own metal, in on metal5 from a stack on its metal3 pin
lassign [at driver 10.0 21.0] x y
hline metal5 $left_edge -88.0 $y $drv_out_w
lassign [at driver 10.0 -11.5] x y
hline metal6 [expr {$vss_x - $vss_trunk / 2.0}] -88.0 $y $driver_vss
lassign [at driver 12.0 12.5] x y
stack 3 5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
hline metal5 $left_edge [expr {$x + 1.0}] $y $in_w
foreach {net y} {sense 15.75 drv 9.25} {
    lassign [at driver 12.0 $y] x cy
    set width [expr {$net eq "sense" ? $sense_w : $signal_w}]
    rect via3 [expr {$x - 0.8}] [expr {$cy - $width / 2.0 + 0.1}] [expr {$x + 0.8}] [expr {$cy + $width / 2.0 - 0.1}]
    to_track $net [expr {$x + 0.9}] $cy $width
}

# BOOST
lassign $boost_tap tap_a tap_b
line_tap rep_a boost 0.3 6.875 $tap_a $tap_a 1.2
line_tap rep_b boost 0.3 9.275 $tap_b $tap_b 1.2
# avg, hi_b and hi rise on metal3 above the cell. vcc comes down from metal4 onto the riser over
# the upper strap's landing, so the riser below carries only row A's 4.59 mA, against 4.8 mA.
set band [expr {[lindex $boost_at 1] + 21.8}]
lassign [at boost 154.7 18.0] x y
vline metal3 $x $y [expr {$band + 6.0}] 0.4
stack 3 4 [expr {$x - 0.2}] [expr {$band + 5.7}] [expr {$x + 0.2}] [expr {$band + 6.3}]
to_track avg [expr {$x + 0.3}] [expr {$band + 6.0}] $signal_w
lassign [at boost 159.905 13.8] x y
stack 1 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
vline metal3 $x [expr {$y - 0.2}] [expr {$band + 8.0}] 0.4
stack 3 4 [expr {$x - 0.2}] [expr {$band + 7.7}] [expr {$x + 0.2}] [expr {$band + 8.3}]
to_track hi_b [expr {$x + 0.3}] [expr {$band + 8.0}] $signal_w
lassign [at boost 163.5 5.98] x y
stack 2 3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
vline metal3 $x [expr {$y - 0.2}] [expr {$band + 10.0}] 0.6
stack 3 4 [expr {$x - 0.3}] [expr {$band + 9.7}] [expr {$x + 0.3}] [expr {$band + 10.3}]
to_track hi [expr {$x + 0.3}] [expr {$band + 10.0}] $signal_w
lassign [at boost 157.3 0.0] x y
set riser_top [expr {$band - 4.0}]
rect via3 [expr {$x - 1.1}] $riser_top [expr {$x + 1.1}] [expr {$band - 0.1}]
rect metal4 [expr {$x - 1.2}] [expr {$riser_top - 0.1}] [expr {$x + 1.2}] [expr {$band + 3.0}]
to_trunk $vcc_x [expr {$x + 1.2}] [expr {$band + 3.0 - $boost_vcc / 2.0}] $boost_vcc
# sense comes up on topmetal1 into the sense line's stack, vss on metal4 to the stack at the tap's end
set under [expr {[lindex $boost_at 1] - 13.23}]
lassign [at boost 127.45 -10.1] x y
stack 4 6 [expr {$x - 0.9}] [expr {$under - 4.75}] [expr {$x + 0.9}] [expr {$under - 2.75}]
rect metal6 [expr {$x - 0.9}] [expr {$under - 5.25}] [expr {$x + 0.9}] [expr {$y + 0.5}]
to_track sense [expr {$x - 0.9}] [expr {$under - 3.75}] $sense_w
lassign [at boost 189.5 -12.7] x y
vline metal4 $x [expr {$under - 6.5}] [expr {$y + 0.3}] 0.7
to_trunk $vss_x $x [expr {$under - 6.5}] $signal_w

# BIAS
foreach {net y cuts} {rep_a 6.7 0.6 rep_b 7.7 1.2 drv 8.7 1.2 iref -1.3 0.6} {
    set height [expr {$net eq "rep_b" ? 0.8 : 0.4}]
    line_tap $net bias 0.2 $y $height $height $cuts
}
lassign [at bias 0.2 -4.1] x y
rect metal3 $x [expr {$y - 0.5}] [expr {$x + 2.2}] [expr {$y + 0.5}]
rect via2 [expr {$x + 0.1}] [expr {$y - 0.4}] [expr {$x + 2.1}] [expr {$y + 0.4}]
rect via3 [expr {$x + 0.1}] [expr {$y - 0.4}] [expr {$x + 2.1}] [expr {$y + 0.4}]
to_trunk $vcc_x [expr {$x + 2.2}] $y $bias_vcc
# hi and hi_b drop on metal3 from the lines' ends, vss from the tap row's metal1
set under [expr {[lindex $bias_at 1] - 23.03}]
foreach {net x y drop} {hi 178.6 -13.9 3.0 hi_b 176.6 -14.7 5.0} {
    lassign [at bias $x $y] cx cy
    stack 2 3 [expr {$cx - 0.3}] [expr {$cy - 0.1}] [expr {$cx + 0.3}] [expr {$cy + 0.1}]
    vline metal3 $cx [expr {$under - $drop}] [expr {$cy + 0.2}] 0.6
    stack 3 4 [expr {$cx - 0.2}] [expr {$under - $drop - 0.3}] [expr {$cx + 0.2}] [expr {$under - $drop + 0.3}]
    to_track $net [expr {$cx + 0.3}] [expr {$under - $drop}] $signal_w
}
lassign [at bias 67.0 -22.7] x y
rect metal1 [expr {$x - 1.0}] [expr {$under - 8.0}] [expr {$x + 1.0}] [expr {$y + 0.1}]
stack 1 4 [expr {$x - 0.9}] [expr {$under - 8.0}] [expr {$x + 0.9}] [expr {$under - 6.6}]
to_trunk $vss_x [expr {$x - 1.0}] [expr {$under - 7.3}] 1.4   ;# metal4: under the bias's whole 0.94 mA of vcc against 2.8 mA

# POWER-DOWN
foreach {net y} {vss 8.0 drv 7.2 rep_b 6.4 rep_a 5.6 vcc 3.2 hi -1.3 hi_b -2.1} {
    lassign [at powerdown 0.0 $y] x cy
    rect metal3 $x [expr {$cy - 0.2}] [expr {$x + 0.8}] [expr {$cy + 0.2}]
    rect via2 [expr {$x + 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.7}] [expr {$cy + 0.1}]
    rect via3 [expr {$x + 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.7}] [expr {$cy + 0.1}]
    if {$net eq "vss"} {
        to_trunk $vss_x [expr {$x + 0.8}] $cy $line_tap
    } elseif {$net eq "vcc"} {
        to_trunk $vcc_x [expr {$x + 0.8}] $cy $line_tap
    } else {
        to_track $net [expr {$x + 0.8}] $cy $line_tap
    }
}

# PROBED EMITTERS
# The flat extraction of the core loses the emitter labels of gotab_power's own cell, and the RF
# benches read every finger's emitter. Each gets its label again here, under its flattened name.
set file [open gotab_power.mag]
foreach line [split [read $file] "\n"] {
    if {[regexp {^flabel metal2 (-?\d+) (-?\d+) .* (emit_\w+)$} $line -> x y name]} {
        set x [expr {$x * 0.005}]
        set y [expr {$y * 0.005}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        net_label xpower_$name metal2 $x $y
    }
}
close $file

# PINS
# RF on the left edge, pwr_out on the power's own pin at the top, the rest on the bottom edge
pin in 1 metal5 $left_edge [expr {[lindex [at driver 12.0 12.5] 1] - $in_w / 2.0}] [expr {$left_edge + 2.0}] [expr {[lindex [at driver 12.0 12.5] 1] + $in_w / 2.0}]
pin drv_out 2 metal5 $left_edge [expr {[lindex [at driver 10.0 21.0] 1] - $drv_out_w / 2.0}] [expr {$left_edge + 2.0}] [expr {[lindex [at driver 10.0 21.0] 1] + $drv_out_w / 2.0}]
pin pwr_in 3 metal5 $left_edge [expr {-180.0 - $pwr_in_w / 2.0}] [expr {$left_edge + 2.0}] [expr {-180.0 + $pwr_in_w / 2.0}]
pin pwr_out 4 metal6 -10.0 102.98 10.0 104.98
pin vcc 5 metal6 [expr {$vcc_x - $vcc_trunk / 2.0}] $bottom_edge [expr {$vcc_x + $vcc_trunk / 2.0}] [expr {$bottom_edge + 2.0}]
pin vss 6 metal6 [expr {$vss_x - $vss_trunk / 2.0}] $bottom_edge [expr {$vss_x + $vss_trunk / 2.0}] [expr {$bottom_edge + 2.0}]
foreach {net number} {iref 7 hi 8 hi_b 9 avg 10} {
    set x [dict get $track_x $net]
    set y [expr {$bottom_edge + 1.0}]
    stack 3 5 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    pin $net $number metal5 [expr {$x - 0.4}] $bottom_edge [expr {$x + 0.4}] [expr {$y + 0.5}]
}

select top cell
puts "gotab_core box [box values]"
writeall force gotab_core
quit -noprompt
