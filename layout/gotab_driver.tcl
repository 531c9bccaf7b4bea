# SIZES (um)
set driver_nx 4
set feed {0.5 20}                ;# w l
set feedback {0.5 140}
set bypass_side 20
set coupling_side 13

# Column from bottom to top: X dummy, R replica, D driver, S sense. Every third slot of the
# driver group is a sense unit, and the column is a palindrome, so both groups share one centroid.
set column [concat X [lrepeat 8 R] [lrepeat 8 D S D] [lrepeat 8 R] X]

# FLOOR PLAN (um)
set pitch 7.8
set vss_bus {-14.5 -8.5}         ;# 10.2 mA, limit 12 mA on Metal3
set drv_track {8.5 10.0}         ;# 0.44 mA, limit 3 mA on Metal3
set in_track {11.5 13.5}         ;# 64 uA, limit 4 mA on Metal3
set sense_track {15.0 16.5}      ;# 1.8 mA, limit 3 mA on Metal3, and 0.23 mA a unit in 9 cuts
set out_bus {18.0 24.0}          ;# 8.1 mA, limit 12 mA on Metal3
set collector_strap {1.02 2.3}   ;# 0.51 mA a driver, limit 1.28 mA on Metal1 and 16.8 mA in 42 cuts
set emitter_strap {-0.785 0.77}  ;# 0.51 mA a driver, limit 3.1 mA on Metal2 and 15.6 mA in 39 cuts
set base_strap {-1.42 -1.02}     ;# 3.6 uA a driver, limit 0.4 mA on Metal1 and 1.6 mA in 4 cuts
set diode_strap {-0.4 0.4}       ;# 28 uA a replica unit, limit 0.8 mA on Metal1 and 1.2 mA in 3 cuts
set pin_bottom -13.0
set pin_top -7.0                 ;# vss 10.2 mA and out 8.1 mA, limit 62 mA in 156 cuts a level, 69 mA in 49 TopVia1
set feedback_x 26.0
set top_y [expr {([llength $column] - 1) * $pitch + 8.6}]

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Cuts from metal low to metal high over the box, each metal 0.1 around it.
# TopVia1 needs 0.42 of topmetal1 around it (TV1.d).
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level == 6 ? 0.5 : 0.1}]
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $number
}

# PARTS
exec $::env(PYTHON_EXE) ../../layout/parts.py gotab_driver_parts.gds \
    driver_finger=npn13G2:Nx=$driver_nx \
    driver_unit=npn13G2:Nx=1 \
    driver_feed=rsil:w=[lindex $feed 0]u,l=[lindex $feed 1]u \
    driver_feedback=rsil:w=[lindex $feedback 0]u,l=[lindex $feedback 1]u \
    driver_bypass=cmim:w=${bypass_side}u,l=${bypass_side}u \
    driver_coupling=cmim:w=${coupling_side}u,l=${coupling_side}u \
    driver_tap=ptap1:w=1u,l=[format %.1f [expr {$top_y - 1.0}]]u

# Start empty: load would read the cell left by the last run.
file delete -force gotab_driver.mag
gds readonly true
gds read gotab_driver_parts.gds
load gotab_driver

# COLUMN
# Each unit is centred on x = 0. Emitters leave left on metal2 for the vss bus, collectors and
# bases right on metal1 for their tracks, and every track drops to metal3 through its own vias.
proc collector {y left track} {
    global collector_strap
    lassign $collector_strap bottom top
    lassign $track x1 x2
    rect metal1 $left [expr {$y + $bottom}] $x2 [expr {$y + $top}]
    stack 1 3 [expr {$x1 + 0.2}] [expr {$y + $bottom + 0.1}] [expr {$x2 - 0.2}] [expr {$y + $top - 0.1}]
}

lassign $vss_bus vss_left vss_right
for {set k 0} {$k < [llength $column]} {incr k} {
    set kind [lindex $column $k]
    set y [expr {$k * $pitch}]
    if {$kind eq "D"} {
        place driver_finger [expr {-1.85 * ($driver_nx - 1) / 2.0}] $y
        set half [expr {0.925 * $driver_nx}]
    } else {
        place driver_unit 0 $y
        set half 0.925
    }
    rect metal2 [expr {$vss_right - 0.1}] [expr {$y + [lindex $emitter_strap 0]}] [expr {0.2 - $half}] [expr {$y + [lindex $emitter_strap 1]}]

    switch $kind {
        D { collector $y -$half $out_bus }
        S { collector $y -$half $sense_track }
        R {
            rect metal1 0.65 [expr {$y - 1.26}] 1.65 [expr {$y + 1.25}]
            lassign $diode_strap bottom top
            rect metal1 1.6 [expr {$y + $bottom}] [lindex $drv_track 1] [expr {$y + $top}]
            stack 1 3 [expr {[lindex $drv_track 0] + 0.2}] [expr {$y + $bottom + 0.1}] [expr {[lindex $drv_track 1] - 0.2}] [expr {$y + $top - 0.1}]
        }
        X {
            # dummy tied to vss
            rect metal1 -1.65 [expr {$y - 1.26}] -0.65 [expr {$y + 1.25}]
            lassign $diode_strap bottom top
            rect metal1 [expr {$vss_right - 0.1}] [expr {$y + $bottom}] -1.6 [expr {$y + $top}]
        }
    }
    if {$kind in {D S}} {
        lassign $base_strap bottom top
        rect metal1 [expr {$half - 0.25}] [expr {$y + $bottom}] [lindex $in_track 1] [expr {$y + $top}]
        stack 1 3 [expr {[lindex $in_track 0] + 0.2}] [expr {$y + $bottom + 0.1}] [expr {[lindex $in_track 1] - 0.2}] [expr {$y + $top - 0.1}]
    }
}
set column_top [expr {([llength $column] - 1) * $pitch}]

# VSS BUS
# The tap runs under the bus, which joins metal1 to metal3 along its whole length.
place driver_tap [expr {($vss_left + $vss_right) / 2.0 - 0.5}] -3.0
set bus_top [expr {$column_top + 4.5}]
rect metal1 $vss_left -3.5 $vss_right $bus_top
rect via1 $vss_left -3.5 $vss_right $bus_top
rect via2 $vss_left -3.5 $vss_right $bus_top
rect metal3 $vss_left $pin_bottom $vss_right [expr {$top_y - 0.4}]

# TRACKS
# Every track runs down to the pin row at the bottom edge.
set sense_top [expr {[lindex [lsearch -all $column S] end] * $pitch + 2.4}]
set out_top [expr {[lindex [lsearch -all $column D] end] * $pitch + 2.4}]
rect metal3 [lindex $drv_track 0] $pin_bottom [lindex $drv_track 1] [expr {$top_y - 1.5}]
rect metal3 [lindex $in_track 0] $pin_bottom [lindex $in_track 1] [expr {$top_y - 1.5}]
rect metal3 [lindex $sense_track 0] $pin_bottom [lindex $sense_track 1] $sense_top
rect metal3 [lindex $out_bus 0] $pin_bottom [lindex $out_bus 1] $out_top

# REPLICA BYPASS
# CR sits above the vss bus. Its bottom plate drops to the bus beside the plate, and its top
# plate reaches the drv track on topmetal1 over the end of the column.
lassign $drv_track drv_left drv_right
place driver_bypass $vss_left $top_y
rect metal5 $vss_left [expr {$top_y - 4.2}] $vss_right [expr {$top_y - 0.5}]
stack 3 5 [expr {$vss_left + 0.2}] [expr {$top_y - 4.0}] [expr {$vss_right - 0.2}] [expr {$top_y - 1.4}]
set drv_stack_y [expr {$top_y - 8.5}]
stack 3 6 [expr {$drv_left + 0.1}] $drv_stack_y [expr {$drv_right - 0.5}] [expr {$drv_stack_y + 2.0}]
rect metal6 [expr {$vss_left + $bypass_side - 4.0}] [expr {$drv_stack_y - 0.5}] [expr {$drv_right}] [expr {$top_y + 1.0}]

# BASE FEED
# RB stands between the drv and in tracks, drv end down.
lassign $feed feed_w feed_l
set feed_x [expr {$drv_right + 0.25}]
set feed_y [expr {$top_y - 1.5}]
place driver_feed $feed_x $feed_y
set feed_low [expr {$feed_y - 0.33}]
rect metal1 [expr {$drv_left + 0.1}] [expr {$feed_low - 0.4}] [expr {$feed_x + $feed_w - 0.02}] [expr {$feed_low + 0.26}]
stack 1 3 [expr {$drv_left + 0.2}] [expr {$feed_low - 0.3}] [expr {$drv_right - 0.2}] [expr {$feed_low + 0.16}]
set feed_high [expr {$feed_y + $feed_l + 0.07}]
lassign $in_track in_left in_right
rect metal1 [expr {$feed_x + 0.02}] $feed_high [expr {$in_right - 0.1}] [expr {$feed_high + 0.66}]
stack 1 3 [expr {$in_left + 0.2}] [expr {$feed_high + 0.1}] [expr {$in_right - 0.2}] [expr {$feed_high + 0.56}]
rect metal3 $in_left [expr {$top_y - 2.0}] $in_right [expr {$feed_high + 0.66}]

# SHUNT FEEDBACK
# RF stands beside the out bus, out end down. CF sits above the tracks, its bottom plate on
# the in track and its top plate reached from RF's upper end beside the plate.
lassign $feedback feedback_w feedback_l
set feedback_y [expr {$top_y - 4.0 - $feedback_l}]
place driver_feedback $feedback_x $feedback_y
lassign $out_bus out_left out_right
set out_end [expr {$feedback_y - 0.33}]
rect metal1 [expr {$out_left + 0.1}] [expr {$out_end - 0.7}] [expr {$feedback_x + $feedback_w - 0.02}] [expr {$out_end + 0.26}]
stack 1 3 [expr {$out_left + 0.2}] [expr {$out_end - 0.6}] [expr {$out_right - 0.2}] [expr {$out_end + 0.16}]
set fb_end [expr {$feedback_y + $feedback_l + 0.07}]
rect metal1 [expr {$feedback_x + 0.02}] $fb_end [expr {$feedback_x + $feedback_w - 0.02}] [expr {$fb_end + 0.7}]
stack 1 6 [expr {$feedback_x - 0.7}] [expr {$fb_end + 0.6}] [expr {$feedback_x + $feedback_w + 0.7}] [expr {$fb_end + 2.4}]
set coupling_x [lindex $sense_track 0]
place driver_coupling $coupling_x $top_y
rect metal6 [expr {$feedback_x - 1.2}] [expr {$fb_end + 0.1}] [expr {$feedback_x + $feedback_w + 1.2}] [expr {$top_y + 1.0}]
set in_tab_y [expr {$top_y + 8.0}]
rect metal5 [expr {$in_left - 0.1}] $in_tab_y [expr {$coupling_x}] [expr {$in_tab_y + 4.0}]
stack 3 5 [expr {$in_left + 0.1}] [expr {$in_tab_y + 0.1}] [expr {$in_right - 0.1}] [expr {$in_tab_y + 3.9}]

# PINS
stack 3 6 [expr {$vss_left + 0.1}] $pin_bottom [expr {$vss_right - 0.1}] $pin_top
stack 3 6 [expr {$out_left + 0.1}] $pin_bottom [expr {$out_right - 0.1}] $pin_top
pin in 1 metal3 $in_left $pin_bottom $in_right [expr {$pin_bottom + 2.0}]
pin out 2 metal6 [expr {$out_left - 0.4}] [expr {$pin_bottom - 0.4}] [expr {$out_right + 0.4}] [expr {$pin_top + 0.4}]
pin sense 3 metal3 [lindex $sense_track 0] $pin_bottom [lindex $sense_track 1] [expr {$pin_bottom + 2.0}]
pin drv 4 metal3 $drv_left $pin_bottom $drv_right [expr {$pin_bottom + 2.0}]
pin vss 5 metal6 [expr {$vss_left - 0.4}] [expr {$pin_bottom - 0.4}] [expr {$vss_right + 0.4}] [expr {$pin_top + 0.4}]

# TURN
# The column is drawn upright and turned a quarter counter-clockwise at the end, so the cell
# lies flat with the vss bus along its bottom edge and every pin on its right edge.
select top cell
select area
clockwise 270 -origin
select top cell
puts "gotab_driver size [box size]"
writeall force
quit -noprompt
