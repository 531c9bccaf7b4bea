# SIZES (um)
set finger_nx 5
set replica_nx 1
set ballast {5.6 10.5}           ;# w l, 15 ohm. 16 contacts an end: 4.14 mA against 4.8 mA
set replica_ballast {0.5 4.2}    ;# one contact an end: 0.25 mA against 0.3 mA
set feed {0.5 100}
set series_a {10 2}
set series_b {10 3}
set pulldown {0.5 140}
set feedback {1 60}
set couple_a 56                  ;# cmim side
set couple_b 49
set bypass_a {37 1}              ;# unit side and units a side, since MIM.g caps one cmim at 5625 um2
set bypass_b {10 1}
set feedback_cap 20
set switch {60 12}               ;# total w, fingers
set pulldown_switch {2 1}
set feedback_switch {20 4}

# DC PATHS (um)
# Sized for fast_cold at -4 dBm of drive in either range, the worst corner: 97 mA into out and
# 105 mA out of vss. The hottest finger carries 4.14 mA in the low range, where group A alone takes
# 66 mA, and 3.05 mA in the high range. rep_a and rep_b each take up to 4.3 mA, which splits
# each way at the pin. Limits are the process specification's maximum current densities. A
# contact bar counts as the 0.16 um contacts that would fit in it at minimum pitch, which is 16
# in the ballast's 5.46 um bar.
set emitter_strap 3.2            ;# finger emitter to ballast, metal2 over the whole plate: 4.14 mA against 6.4 mA
set ballast_pad 1.4              ;# metal1 landing at the ballast, 21 via1 cuts: 4.14 mA against 8.4 mA
set collector_strap 3.9          ;# finger collector to the bus, metal1 and metal5: 4.14 mA against 11.7 mA
set bus_half 4.0                 ;# emitter and ground bus, topmetal1 8 um: 105 mA against 120 mA
set island_half 2.6              ;# stack under the bus, 48 TopVia1 a slot: 8.0 mA against 67 mA
set collector_u {36.9 45.9}      ;# collector bus, topmetal1 9 um: 48 mA a side against 135 mA
set join_height 10.0             ;# collector join and out, topmetal1: 97 mA against 150 mA
set track_w 2.0                  ;# rep_a and rep_b each way, metal2: 2.15 mA against 4.0 mA

# Column from bottom to top, the same in both rows (a palindrome, so the array is
# point-symmetric). A and B are fingers. A pair of replica units shares a slot, the
# first one nearer the bus. Each half holds as many inner RA units as inner RB units.
set column {A B {RA RB} {RB RA} B A {RB RA} B A B A {RA RB}
            {RA RB} A B A B {RB RA} A B {RB RA} {RA RB} B A}

# PLACEMENT GRID (um)
set pitch 7.8
set ballast_u 1.8                ;# inner end of a finger's ballast body, under the bus island
set replica_ballast_u 5.0
set device_u 13.6                ;# finger's outline
set replica_u 10.6               ;# outline of the inner replica unit
set replica_gap 0.7
# The outermost track, rep_a's, must end clear of the collector stacks at collector_u's inner
# edge: an overlap shorts rep_a to out.
set track_u 27.1                 ;# base_b, base_a, rep_b, rep_a outward
set track_pitch 2.4
set bank_u 47.8
set bank_pitch 1.4
set run_end [expr {$bank_u + 24.5}]
set bypass_u [expr {$bank_u + 28.0}]

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# u is the distance from the array's axis, mirrored into the row on side s (-1 or 1)
proc srect {s layer u1 y1 u2 y2} {
    rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    if {$orientation == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

# A ballast lies along the row, its body from u to u + length and centred on y. Turned by 90
# the PCell's length runs along +x and its width along -y.
proc lay_ballast {cell s u length width y} {
    if {$s > 0} {set x $u} else {set x [expr {-$u - $length}]}
    place $cell $x [expr {$y + $width / 2.0}] 90
}

# TopVia1 needs 0.42 of topmetal1 around it, more than the via5 area gives
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
    if {$high == 6} {
        rect metal6 [expr {min($x1, $x2) - 0.5}] [expr {min($y1, $y2) - 0.5}] [expr {max($x1, $x2) + 0.5}] [expr {max($y1, $y2) + 0.5}]
    }
}

proc array_side {side count} {
    return [expr {$count * ($side + 2.0) - 2.0}]
}

# Square array of cmim units with joined plates
proc cap_array {cell side count x y} {
    set gap 2.0
    set step [expr {$side + $gap}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            place $cell [expr {$x + $i * $step}] [expr {$y + $j * $step}]
        }
    }
    set full [array_side $side $count]
    if {$count > 1} {
        rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $full + 0.6}] [expr {$y + $full + 0.6}]
        for {set i 1} {$i < $count} {incr i} {
            set middle [expr {$i * $step - $gap / 2.0}]
            rect metal6 [expr {$x + 1.0}] [expr {$y + $middle - 3.0}] [expr {$x + $full - 1.0}] [expr {$y + $middle + 3.0}]
            rect metal6 [expr {$x + $middle - 3.0}] [expr {$y + 1.0}] [expr {$x + $middle + 3.0}] [expr {$y + $full - 1.0}]
        }
    }
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $number
}

proc emitter_label {kind s u y} {
    global emitter_name emitter_count
    box [um [expr {$s * $u}]] [um $y] [um [expr {$s * $u}]] [um $y]
    label "[dict get $emitter_name $kind]_$emitter_count($kind)x" FreeSans 0.1um 0 0 0 c metal2
    incr emitter_count($kind)
}

# The kit's NMOS PCell draws no gate contacts or straps. A poly bar with contacts is added
# above the fingers, the sources go down to a metal1 bar, and the drains go up through via1
# to a metal2 plate.
proc nmos_wire {x0 y0 fingers width} {
    set finger_w [expr {double($width) / $fingers}]
    set device_w [expr {0.51 * $fingers + 0.3}]
    set top [expr {$y0 + $finger_w}]
    rect poly [expr {$x0 - 0.3}] [expr {$top + 0.14}] [expr {$x0 + $device_w + 0.3}] [expr {$top + 0.64}]
    rect pc [expr {$x0 - 0.2}] [expr {$top + 0.22}] [expr {$x0 + $device_w + 0.2}] [expr {$top + 0.56}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set left [expr {$x0 + 0.07 + 0.51 * $j}]
        if {$j % 2 == 0} {
            rect metal1 $left [expr {$y0 - 0.6}] [expr {$left + 0.16}] [expr {$y0 + 0.1}]
        } else {
            set centre [expr {$left + 0.08}]
            rect metal1 [expr {$centre - 0.13}] [expr {$y0 + 0.3}] [expr {$centre + 0.13}] [expr {$top - 0.3}]
            rect via1 [expr {$centre - 0.1}] [expr {$y0 + 0.35}] [expr {$centre + 0.1}] [expr {$top - 0.35}]
        }
    }
    rect metal1 $x0 [expr {$y0 - 1.1}] [expr {$x0 + $device_w}] [expr {$y0 - 0.5}]
    rect metal2 $x0 [expr {$y0 + 0.25}] [expr {$x0 + $device_w}] [expr {$top + 1.0}]
}

# PARTS
proc size_text {pair} {return "w=[lindex $pair 0]u,l=[lindex $pair 1]u"}
exec $::env(PYTHON_EXE) ../../layout/parts.py gotab_power_parts.gds \
    power_finger=npn13G2:Nx=$finger_nx \
    power_replica=npn13G2:Nx=$replica_nx \
    power_ballast=rsil:[size_text $ballast] \
    power_replica_ballast=rsil:[size_text $replica_ballast] \
    power_feed=rsil:[size_text $feed] \
    power_series_a=rsil:[size_text $series_a] \
    power_series_b=rsil:[size_text $series_b] \
    power_pulldown=rsil:[size_text $pulldown] \
    power_feedback=rsil:[size_text $feedback] \
    power_couple_a=cmim:w=${couple_a}u,l=${couple_a}u \
    power_couple_b=cmim:w=${couple_b}u,l=${couple_b}u \
    power_bypass_a=cmim:w=[lindex $bypass_a 0]u,l=[lindex $bypass_a 0]u \
    power_bypass_b=cmim:w=[lindex $bypass_b 0]u,l=[lindex $bypass_b 0]u \
    power_feedback_cap=cmim:w=${feedback_cap}u,l=${feedback_cap}u \
    power_switch=nmos:w=[lindex $switch 0]u,l=0.13u,ng=[lindex $switch 1] \
    power_pulldown_switch=nmos:w=[lindex $pulldown_switch 0]u,l=0.13u,ng=[lindex $pulldown_switch 1] \
    power_feedback_switch=nmos:w=[lindex $feedback_switch 0]u,l=0.13u,ng=[lindex $feedback_switch 1] \
    power_tap=ptap1:w=1u,l=1u

# Start empty: load would read the cell left by the last run.
file delete -force gotab_power.mag
gds readonly true
gds read gotab_power_parts.gds
load gotab_power

# ROWS
set slots [llength $column]
set track_net {B 0 A 1 RB 2 RA 3}
set emitter_name {A emit_a B emit_b RA emit_ra RB emit_rb}
foreach kind {A B RA RB} {set emitter_count($kind) 0}
foreach k {0 1 2 3} {set track_top($k) -1000}
lassign $ballast ballast_w ballast_l
lassign $replica_ballast replica_w replica_l
lassign $collector_u c_in c_out
set span [expr {1.85 * ($finger_nx - 1)}]
set origin [expr {$device_u + 3.35}]
set finger_in [expr {$origin - 0.925}]
set finger_out [expr {$origin + $span + 0.925}]
set pad_in [expr {$ballast_u + $ballast_l + 0.07}]
set pad_out [expr {$ballast_u + $ballast_l + 0.35 + $ballast_pad}]
set replica_pad [expr {$replica_ballast_u + $replica_l + 0.07}]
set first_finger 1000
set stacks {}
foreach s {-1 1} {
    for {set k 0} {$k < $slots} {incr k} {
        set slot [lindex $column $k]
        set y [expr {($k - ($slots - 1) / 2.0) * $pitch}]

        if {[llength $slot] == 1} {
            set kind $slot
            set track [dict get $track_net $kind]
            set t_in [expr {$track_u + $track_pitch * $track}]
            set t_out [expr {$t_in + $track_w}]
            place power_finger [expr {$s > 0 ? $origin : -$origin - $span}] $y

            # emitter plate to the ballast's outer end
            # The strap covers the whole plate, which alone is too narrow for the finger's current.
            lay_ballast power_ballast $s $ballast_u $ballast_l $ballast_w $y
            set head_y1 [expr {$y - $ballast_w / 2.0 + 0.02}]
            set head_y2 [expr {$y + $ballast_w / 2.0 - 0.02}]
            srect $s metal1 $pad_in $head_y1 $pad_out $head_y2
            srect $s via1 [expr {$pad_in + 0.38}] [expr {$y - 1.5}] [expr {$pad_out - 0.05}] [expr {$y + 1.5}]
            srect $s metal2 [expr {$pad_in + 0.28}] [expr {$y - $emitter_strap / 2.0}] $finger_out [expr {$y + $emitter_strap / 2.0}]
            emitter_label $kind $s [expr {($pad_out + $finger_in) / 2.0}] $y

            # collector over the finger to the bus, base to its group's track
            set strap_y1 [expr {$y + 1.02}]
            set strap_y2 [expr {$strap_y1 + $collector_strap}]
            srect $s metal1 $finger_in $strap_y1 [expr {$c_out - 0.1}] $strap_y2

            # A metal5 run doubles the strap to the bus. On metal5 it adds the least capacitance
            # to the base tracks that it crosses.
            srect $s metal5 $finger_in $strap_y1 $c_in $strap_y2
            set via_y1 [expr {$y + $emitter_strap / 2.0 + 0.3}]
            stack 1 5 [expr {$s * ($finger_in + 0.2)}] $via_y1 [expr {$s * $finger_out}] [expr {$strap_y2 - 0.1}]
            stack 1 5 [expr {$s * $c_in}] $strap_y1 [expr {$s * $c_out}] $strap_y2
            srect $s via5 [expr {$c_in + 0.5}] [expr {$strap_y1 + 0.05}] [expr {$c_out - 0.5}] [expr {$strap_y2 - 0.05}]
            set first_finger [expr {min($first_finger, $strap_y1)}]
            lappend stacks $strap_y1 $strap_y2
            srect $s metal1 [expr {$finger_out - 0.3}] [expr {$y - 1.42}] $t_out [expr {$y - 1.02}]
            srect $s via1 [expr {$t_in + 0.05}] [expr {$y - 1.37}] [expr {$t_out - 0.05}] [expr {$y - 1.07}]
            set track_top($track) [expr {max($track_top($track), $y - 0.72)}]
            continue
        }

        # Replica pair. The outer unit's emitter crosses the inner unit on metal2 above its
        # plate, and the inner unit's diode reaches its track on metal1 below the outer unit.
        set centres [list [expr {$replica_u + 3.35}] [expr {$replica_u + 10.05 + $replica_gap}]]
        foreach kind $slot centre $centres ballast_y [list [expr {$y - 0.65}] [expr {$y + 1.25}]] side {inner outer} {
            set track [dict get $track_net $kind]
            set t_in [expr {$track_u + $track_pitch * $track}]
            set t_out [expr {$t_in + $track_w}]
            place power_replica [expr {$s * $centre}] $y
            set plate_in [expr {$centre - 0.925}]
            set plate_out [expr {$centre + 0.925}]

            lay_ballast power_replica_ballast $s $replica_ballast_u $replica_l $replica_w $ballast_y
            set head_y1 [expr {$ballast_y - $replica_w / 2.0 + 0.02}]
            set head_y2 [expr {$ballast_y + $replica_w / 2.0 - 0.02}]
            srect $s metal1 [expr {$bus_half - 0.1}] $head_y1 [expr {$replica_ballast_u - 0.07}] $head_y2
            srect $s metal1 $replica_pad $head_y1 [expr {$replica_pad + 0.93}] $head_y2
            srect $s via1 [expr {$replica_pad + 0.43}] [expr {$ballast_y - 0.13}] [expr {$replica_pad + 0.88}] [expr {$ballast_y + 0.13}]
            set strap_in [expr {$replica_pad + 0.38}]
            srect $s metal1 [expr {$plate_out - 0.275}] [expr {$y - 1.26}] [expr {$plate_out + 0.725}] [expr {$y + 1.25}]
            if {$side eq "inner"} {
                srect $s metal2 $strap_in [expr {$ballast_y - 0.25}] [expr {$plate_in + 0.6}] [expr {$y + 0.5}]
                emitter_label $kind $s [expr {($strap_in + $plate_in) / 2.0}] [expr {$y - 0.2}]
                set diode_y [expr {$y - 2.3}]
                srect $s metal1 [expr {$plate_out - 0.275}] [expr {$y - 2.6}] [expr {$plate_out + 0.725}] [expr {$y - 1.2}]
                srect $s metal1 [expr {$plate_out - 0.275}] [expr {$diode_y - 0.3}] $t_out [expr {$diode_y + 0.3}]
            } else {
                srect $s metal2 $strap_in [expr {$ballast_y - 0.25}] [expr {$strap_in + 0.75}] [expr {$y + 2.6}]
                srect $s metal2 $strap_in [expr {$y + 2.0}] [expr {$centre + 0.6}] [expr {$y + 2.6}]
                srect $s metal2 [expr {$centre - 0.6}] $y [expr {$centre + 0.6}] [expr {$y + 2.6}]
                emitter_label $kind $s [expr {($strap_in + $centre) / 2.0}] [expr {$y + 2.3}]
                set diode_y $y
                srect $s metal1 [expr {$plate_out + 0.2}] [expr {$diode_y - 0.3}] $t_out [expr {$diode_y + 0.3}]
            }
            srect $s via1 [expr {$t_in + 0.05}] [expr {$diode_y - 0.25}] [expr {$t_out - 0.05}] [expr {$diode_y + 0.25}]
            set track_top($track) [expr {max($track_top($track), $diode_y + 0.6)}]
        }
    }
}
set row_bottom [expr {-($slots - 1) / 2.0 * $pitch - 3.33}]
set row_top [expr {($slots - 1) / 2.0 * $pitch + 3.78}]

# EMITTER AND GROUND BUS
# Each slot has its own metal1 to metal5 stack under the topmetal1 bus. The thin metals then
# carry no current along the bus.
for {set k 0} {$k < $slots} {incr k} {
    set y [expr {($k - ($slots - 1) / 2.0) * $pitch}]
    stack 1 5 -$bus_half [expr {$y - $island_half}] $bus_half [expr {$y + $island_half}]
    rect via5 [expr {0.5 - $bus_half}] [expr {$y - $island_half + 0.1}] [expr {$bus_half - 0.5}] [expr {$y + $island_half - 0.1}]
    place power_tap -0.5 [expr {$y - 0.5}]
}
set bus_top [expr {$y + $island_half + 0.5}]

# COLLECTOR BUS
set join_bottom [expr {$row_top + 1.5}]
set join_top [expr {$join_bottom + $join_height}]
foreach s {-1 1} {
    srect $s metal6 $c_in $first_finger $c_out $join_top
}
rect metal6 -$c_out $join_bottom $c_out $join_top

# GROUP LINES BELOW THE ROWS
# Each track drops to its own line, and an inner track ends above the outer lines, so no
# line crosses a track. Upwards a track reaches its metal4 run to the feed bank.
# The first line's top stands 0.23 above the rows' lower edge, which puts the 1.6 um pins of
# rep_a and rep_b at the facing edges of their lines.
lassign $feed feed_w feed_l
set bank_bottom [expr {-$feed_l / 2.0}]
set bank_top [expr {$feed_l / 2.0}]
# A metal4 run over a collector stack shorts its net to out, so the script stops on one.
set run_y [dict create 0 [expr {$bank_bottom - 3.2}] 1 [expr {$bank_bottom - 1.0}] \
    2 [expr {$bank_top - 2.0}] 3 $bank_top]
foreach k {0 1 2 3} {
    set y1 [dict get $run_y $k]
    foreach {low high} $stacks {
        if {$y1 < $high + 0.3 && $y1 + 1.3 > $low} {error "metal4 run $k at $y1 meets a collector stack"}
    }
    set t_in [expr {$track_u + $track_pitch * $k}]
    set line_end($k) [expr {$t_in + $track_w}]
    set line_top($k) [expr {$row_bottom + 0.23 - $track_pitch * $k}]
    set line_bottom($k) [expr {$line_top($k) - $track_w}]
    set top [expr {max($track_top($k), [dict get $run_y $k] + 1.5)}]
    foreach s {-1 1} {
        srect $s metal2 $t_in $line_bottom($k) $line_end($k) $top
    }
    rect metal2 -$line_end($k) $line_bottom($k) $line_end($k) $line_top($k)
}

# FEED BANKS
# Half of each group's feeds beside each row, the replica end up, joined by metal4
# over the collector bus at the track. The metal4 runs pass between the collector stacks.
set a_feeds [llength [lsearch -all $column A]]
set b_feeds [llength [lsearch -all $column B]]
foreach s {-1 1} {
    for {set i 0} {$i < $a_feeds + $b_feeds} {incr i} {
        set u [expr {$bank_u + $bank_pitch * $i}]
        if {$s > 0} {set x $u} else {set x [expr {-$u - $feed_w}]}
        place power_feed $x $bank_bottom
        srect $s via1 [expr {$u + 0.07}] [expr {$bank_top + 0.1}] [expr {$u + $feed_w - 0.07}] [expr {$bank_top + 0.3}]
        srect $s via1 [expr {$u + 0.07}] [expr {$bank_bottom - 0.3}] [expr {$u + $feed_w - 0.07}] [expr {$bank_bottom - 0.1}]
    }
    set a_end [expr {$bank_u + $bank_pitch * ($a_feeds - 1) + $feed_w}]
    set b_start [expr {$bank_u + $bank_pitch * $a_feeds}]
    set b_end [expr {$bank_u + $bank_pitch * ($a_feeds + $b_feeds - 1) + $feed_w}]
    srect $s metal2 $bank_u [expr {$bank_top - 0.1}] $a_end [expr {$bank_top + 2.5}]
    srect $s metal2 $b_start [expr {$bank_top - 2.5}] $b_end [expr {$bank_top + 0.5}]
    srect $s metal2 $bank_u [expr {$bank_bottom + 0.1}] $a_end [expr {$bank_bottom - 2.5}]
    srect $s metal2 $b_start [expr {$bank_bottom + 0.1}] $b_end [expr {$bank_bottom - 5.0}]

    # metal4 from each track to its strap, rep_b on to bypass B on the left, rep_a to A on the right
    foreach {k strap_start strap_end strap_run} [list \
            3 $bank_u $a_end [expr {$s > 0 ? $run_end : $a_end}] \
            2 $b_start $b_end [expr {$s < 0 ? $run_end : $b_end}] \
            1 $bank_u $a_end $a_end \
            0 $b_start $b_end $b_end] {
        set y1 [dict get $run_y $k]
        set t_in [expr {$track_u + $track_pitch * $k}]
        set y2 [expr {$y1 + 1.0}]
        srect $s metal4 $t_in $y1 $strap_run $y2
        srect $s via2 $t_in $y1 [expr {$t_in + 1.0}] $y2
        srect $s via3 $t_in $y1 [expr {$t_in + 1.0}] $y2
        set middle [expr {($strap_start + $strap_end) / 2.0}]
        srect $s via2 [expr {$middle - 1.5}] $y1 [expr {$middle + 1.5}] $y2
        srect $s via3 [expr {$middle - 1.5}] $y1 [expr {$middle + 1.5}] $y2
    }
}

# COUPLING CAPACITORS
# Each bottom plate reaches up to its base line with a metal5 tab. The caps stand clear of
# the ground line's topmetal1 by TM1.b.
set cap_top [expr {$row_bottom - 10.0}]
set couple_b_x [expr {-6.0 - $couple_b}]
place power_couple_b $couple_b_x [expr {$cap_top - $couple_b}]
place power_couple_a 6.0 [expr {$cap_top - $couple_a}]
rect metal5 -14 [expr {$cap_top + 0.6}] -7 [expr {$line_bottom(0) + 1.0}]
stack 2 5 -14 $line_bottom(0) -7 [expr {$line_bottom(0) + 1.0}]
rect metal5 7 [expr {$cap_top + 0.6}] 14 [expr {$line_bottom(1) + 1.0}]
stack 2 5 7 $line_bottom(1) 14 [expr {$line_bottom(1) + 1.0}]

# SERIES RESISTORS AND INPUT
# Each top plate leaves on topmetal1 and drops to its series resistor's upper end.
set in_y [expr {$row_bottom - 87.0}]
foreach {cell series size centre} [list \
        power_series_b $series_b $couple_b [expr {-6.0 - $couple_b / 2.0}] \
        power_series_a $series_a $couple_a [expr {6.0 + $couple_a / 2.0}]] {
    lassign $series series_w series_l
    set cap_bottom [expr {$cap_top - $size}]
    set left [expr {$centre - $series_w / 2.0}]
    set right [expr {$centre + $series_w / 2.0}]
    set series_y [expr {$cap_bottom - 12.0 - $series_l}]
    place $cell $left $series_y
    set upper [expr {$series_y + $series_l}]
    rect metal1 [expr {$left + 0.02}] [expr {$upper + 0.07}] [expr {$right - 0.02}] [expr {$upper + 1.5}]
    stack 1 6 [expr {$left + 0.5}] [expr {$upper + 1.5}] [expr {$right - 0.5}] [expr {$upper + 4.5}]
    rect metal6 [expr {$left + 0.5}] [expr {$upper + 1.5}] [expr {$right - 0.5}] [expr {$cap_bottom + 3.0}]
    rect metal1 [expr {$left + 1.0}] [expr {$in_y - 0.8}] [expr {$right - 1.0}] [expr {$series_y - 0.07}]
    rect via1 [expr {$left + 1.0}] [expr {$in_y - 0.8}] [expr {$right - 1.0}] [expr {$in_y + 0.8}]
    lappend in_ends $left
}

# REPLICA BYPASS
set bypass_b_side [array_side {*}$bypass_b]
set bypass_a_side [array_side {*}$bypass_a]
set bypass_b_x [expr {-$bypass_u - $bypass_b_side}]
cap_array power_bypass_b {*}$bypass_b $bypass_b_x [expr {-$bypass_b_side / 2.0}]
cap_array power_bypass_a {*}$bypass_a $bypass_u [expr {-$bypass_a_side / 2.0}]
set rep_b_y [dict get $run_y 2]
stack 4 6 -$run_end [expr {$rep_b_y - 0.5}] [expr {2.5 - $run_end}] [expr {$rep_b_y + 2.0}]
rect metal6 [expr {-$bypass_u - 2.0}] [expr {min($rep_b_y - 0.5, $bypass_b_side / 2.0 - 5.0)}] [expr {2.5 - $run_end}] [expr {$rep_b_y + 2.0}]
set rep_a_y [dict get $run_y 3]
stack 4 6 [expr {$run_end - 2.5}] [expr {$rep_a_y - 0.5}] $run_end [expr {$rep_a_y + 2.0}]
rect metal6 [expr {$run_end - 2.5}] [expr {min($rep_a_y - 0.5, $bypass_a_side / 2.0 - 5.0)}] [expr {$bypass_u + 2.0}] [expr {$rep_a_y + 2.0}]

# Bypass switch under its capacitor
lassign $switch switch_w switch_ng
set switch_wf [expr {double($switch_w) / $switch_ng}]
set switch_full [expr {0.51 * $switch_ng + 0.3}]
set switch_x [expr {$bypass_b_x + ($bypass_b_side - $switch_full) / 2.0}]
set switch_y [expr {-$bypass_b_side / 2.0 - 11.0}]
place power_switch $switch_x $switch_y
nmos_wire $switch_x $switch_y $switch_ng $switch_w
set plate_bottom [expr {-$bypass_b_side / 2.0 - 0.6}]
set switch_top [expr {$switch_y + $switch_wf}]
rect metal2 $switch_x [expr {$switch_top + 0.9}] [expr {$switch_x + $switch_full}] [expr {$switch_top + 2.5}]
rect metal5 [expr {$switch_x + 2.0}] [expr {$switch_top + 1.0}] [expr {$switch_x + $switch_full - 2.0}] $plate_bottom
stack 2 5 [expr {$switch_x + 2.0}] [expr {$switch_top + 1.0}] [expr {$switch_x + $switch_full - 2.0}] [expr {$switch_top + 2.5}]
set hi_x [expr {$switch_x + $switch_full + 1.6}]
rect metal1 [expr {$switch_x - 0.2}] [expr {$switch_top + 0.22}] [expr {$hi_x + 0.6}] [expr {$switch_top + 0.56}]
rect via1 $hi_x [expr {$switch_top + 0.25}] [expr {$hi_x + 0.5}] [expr {$switch_top + 0.53}]
rect metal1 $switch_x [expr {$switch_y - 2.0}] [expr {$switch_x + $switch_full}] [expr {$switch_y - 0.5}]
foreach step {0.1 0.45 0.8} {
    place power_tap [expr {$switch_x + $step * ($switch_full - 1.0)}] [expr {$switch_y - 1.95}]
}
set switch_vss_x [expr {$switch_x + $switch_full / 2.0 - 6.0}]
stack 1 3 $switch_vss_x [expr {$switch_y - 1.9}] [expr {$switch_vss_x + 4.0}] [expr {$switch_y - 0.6}]

# Pull-down beside the larger capacitor, its upper end on the capacitor's top plate
lassign $pulldown pulldown_w pulldown_l
set pulldown_x [expr {$bypass_b_x - 5.0}]
set pulldown_y [expr {$bypass_b_side / 2.0 - $pulldown_l}]
place power_pulldown $pulldown_x $pulldown_y
set pulldown_top [expr {$pulldown_y + $pulldown_l}]
rect metal1 [expr {$pulldown_x + 0.02}] [expr {$pulldown_top + 0.07}] [expr {$pulldown_x + $pulldown_w - 0.02}] [expr {$pulldown_top + 1.5}]
stack 1 6 [expr {$pulldown_x - 2.5}] [expr {$pulldown_top + 1.0}] [expr {$pulldown_x + 1.0}] [expr {$pulldown_top + 4.0}]
rect metal6 [expr {$pulldown_x - 2.5}] [expr {$pulldown_top - 5.0}] [expr {$bypass_b_x + 2.0}] [expr {$pulldown_top + 4.0}]

lassign $pulldown_switch pd_w pd_ng
set pd_wf [expr {double($pd_w) / $pd_ng}]
set pd_full [expr {0.51 * $pd_ng + 0.3}]
set pd_x [expr {$pulldown_x - 1.0}]
set pd_y [expr {$pulldown_y - 7.0 - $pd_wf}]
place power_pulldown_switch $pd_x $pd_y
nmos_wire $pd_x $pd_y $pd_ng $pd_w
set pd_top [expr {$pd_y + $pd_wf}]
rect metal1 [expr {$pulldown_x + 0.02}] [expr {$pd_top + 2.0}] [expr {$pulldown_x + $pulldown_w - 0.02}] [expr {$pulldown_y - 0.07}]
rect via1 [expr {$pulldown_x + 0.05}] [expr {$pd_top + 2.0}] [expr {$pulldown_x + $pulldown_w - 0.05}] [expr {$pd_top + 2.5}]
rect metal2 $pd_x [expr {$pd_top + 0.9}] [expr {$pulldown_x + $pulldown_w + 0.1}] [expr {$pd_top + 2.6}]
set hi_b_x [expr {$pd_x - 2.4}]
rect metal1 [expr {$hi_b_x - 0.1}] [expr {$pd_top + 0.22}] [expr {$pd_x + 0.5}] [expr {$pd_top + 0.56}]
rect via1 $hi_b_x [expr {$pd_top + 0.25}] [expr {$hi_b_x + 0.5}] [expr {$pd_top + 0.53}]
rect metal1 [expr {$pd_x - 0.5}] [expr {$pd_y - 2.0}] [expr {$pd_x + $pd_full + 2.5}] [expr {$pd_y - 0.5}]
place power_tap [expr {$pd_x + 0.5}] [expr {$pd_y - 1.95}]
set pd_vss_x [expr {$pd_x + $pd_full + 0.3}]
stack 1 3 $pd_vss_x [expr {$pd_y - 1.9}] [expr {$pd_vss_x + 2.0}] [expr {$pd_y - 0.6}]

# BYPASS A TO GROUND
set vss_y [expr {$row_bottom - 97.0}]
set cra_x [expr {$bypass_u + $bypass_a_side / 2.0}]
rect metal5 [expr {$cra_x - 5.0}] [expr {-$bypass_a_side / 2.0 - 4.0}] [expr {$cra_x + 5.0}] [expr {-$bypass_a_side / 2.0 - 0.6}]
stack 3 5 [expr {$cra_x - 5.0}] [expr {-$bypass_a_side / 2.0 - 4.0}] [expr {$cra_x + 5.0}] [expr {-$bypass_a_side / 2.0 - 2.5}]
rect metal3 [expr {$cra_x - 5.0}] [expr {$vss_y - 2.0}] [expr {$cra_x + 5.0}] [expr {-$bypass_a_side / 2.0 - 2.5}]

# OUTPUT FEEDBACK
# out reaches the feedback resistor on metal2 and metal3 from a stack at the join's end.
lassign $feedback feedback_w feedback_l
set rfo_x [expr {$bypass_u + $bypass_a_side + 3.0}]
set rfo_top [expr {($join_bottom + $join_top) / 2.0}]
set rfo_y [expr {$rfo_top - 0.2 - $feedback_l}]
place power_feedback $rfo_x $rfo_y
stack 2 6 [expr {$c_in + 0.5}] [expr {$join_bottom + 2.0}] [expr {$c_out - 0.5}] [expr {$join_top - 2.0}]
rect metal2 $c_in [expr {$join_bottom + 2.0}] [expr {$rfo_x + $feedback_w + 0.3}] [expr {$join_top - 2.0}]
rect metal3 $c_in [expr {$join_bottom + 2.0}] [expr {$rfo_x + $feedback_w + 0.3}] [expr {$join_top - 2.0}]
rect via1 [expr {$rfo_x + 0.1}] [expr {$rfo_top - 0.1}] [expr {$rfo_x + $feedback_w - 0.1}] [expr {$rfo_top + 0.1}]
rect metal1 [expr {$rfo_x + 0.02}] [expr {$rfo_y - 3.0}] [expr {$rfo_x + $feedback_w - 0.02}] [expr {$rfo_y - 0.07}]
stack 1 6 [expr {$rfo_x - 0.5}] [expr {$rfo_y - 6.0}] [expr {$rfo_x + 2.5}] [expr {$rfo_y - 3.0}]
set cfo_x [expr {$rfo_x + 6.0}]
set cfo_y 10.0
place power_feedback_cap $cfo_x $cfo_y
rect metal6 [expr {$rfo_x - 0.5}] [expr {$cfo_y + $feedback_cap - 4.0}] [expr {$cfo_x + 4.0}] [expr {$rfo_y - 3.0}]

lassign $feedback_switch fb_w fb_ng
set fb_wf [expr {double($fb_w) / $fb_ng}]
set fb_full [expr {0.51 * $fb_ng + 0.3}]
set fb_x [expr {$cfo_x + $feedback_cap / 2.0 - $fb_full / 2.0}]
set fb_y [expr {$cfo_y - 10.0}]
place power_feedback_switch $fb_x $fb_y
nmos_wire $fb_x $fb_y $fb_ng $fb_w
set fb_top [expr {$fb_y + $fb_wf}]
rect metal2 [expr {$fb_x - 0.5}] [expr {$fb_top + 0.9}] [expr {$fb_x + $fb_full + 0.5}] [expr {$cfo_y - 2.0}]
rect metal5 [expr {$fb_x - 0.5}] [expr {$cfo_y - 3.0}] [expr {$fb_x + $fb_full + 0.5}] [expr {$cfo_y - 0.6}]
stack 2 5 [expr {$fb_x - 0.5}] [expr {$cfo_y - 3.0}] [expr {$fb_x + $fb_full + 0.5}] [expr {$cfo_y - 2.0}]
set fb_hi_x [expr {$fb_x + $fb_full + 1.6}]
rect metal1 [expr {$fb_x - 0.2}] [expr {$fb_top + 0.22}] [expr {$fb_hi_x + 0.6}] [expr {$fb_top + 0.56}]
rect via1 $fb_hi_x [expr {$fb_top + 0.25}] [expr {$fb_hi_x + 0.5}] [expr {$fb_top + 0.53}]
set fb_in_x [expr {$fb_x + $fb_full / 2.0 - 0.5}]
rect via1 $fb_in_x [expr {$fb_y - 1.0}] [expr {$fb_in_x + 1.0}] [expr {$fb_y - 0.6}]

# Latch-up tie beside the switch, whose source is the input
set fb_tap_x [expr {$fb_hi_x + 2.0}]
place power_tap $fb_tap_x $fb_y
stack 1 3 [expr {$fb_tap_x + 0.15}] [expr {$fb_y + 0.15}] [expr {$fb_tap_x + 0.85}] [expr {$fb_y + 0.85}]

# BOTTOM LINES
set left_end [expr {min([lindex $in_ends 0], [lindex $in_ends 1])}]
rect metal2 $left_end [expr {$in_y - 1.0}] [expr {$fb_in_x + 1.0}] [expr {$in_y + 1.0}]
rect metal2 $fb_in_x [expr {$in_y - 1.0}] [expr {$fb_in_x + 1.0}] [expr {$fb_y - 0.6}]

set hi_y [expr {$vss_y - 5.5}]
rect metal2 [expr {$hi_x - 0.1}] [expr {$hi_y - 0.75}] [expr {$fb_hi_x + 0.6}] [expr {$hi_y + 0.75}]
rect metal2 [expr {$hi_x - 0.1}] [expr {$hi_y - 0.75}] [expr {$hi_x + 0.6}] [expr {$switch_top + 0.6}]
rect metal2 [expr {$fb_hi_x - 0.1}] [expr {$hi_y - 0.75}] [expr {$fb_hi_x + 0.6}] [expr {$fb_top + 0.6}]
set hi_b_y [expr {$vss_y - 9.0}]
rect metal2 [expr {$hi_b_x - 0.1}] [expr {$hi_b_y - 0.75}] [expr {$hi_b_x + 0.6}] [expr {$pd_top + 0.6}]

# Ground: the emitter bus goes down on topmetal1 to the vss pin, where the switches' metal3
# line joins it.
rect metal6 -$bus_half [expr {$vss_y - 4.0}] $bus_half $bus_top
stack 3 6 [expr {0.5 - $bus_half}] [expr {$vss_y - 1.9}] [expr {$bus_half - 0.5}] [expr {$vss_y + 1.9}]
rect metal3 $pd_vss_x [expr {$vss_y - 2.0}] [expr {$fb_tap_x + 1.0}] [expr {$vss_y + 2.0}]
rect metal3 $fb_tap_x [expr {$vss_y - 2.0}] [expr {$fb_tap_x + 1.0}] [expr {$fb_y + 0.9}]
rect metal3 $pd_vss_x [expr {$vss_y - 2.0}] [expr {$pd_vss_x + 2.0}] [expr {$pd_y - 0.6}]
rect metal3 $switch_vss_x [expr {$vss_y - 2.0}] [expr {$switch_vss_x + 4.0}] [expr {$switch_y - 0.6}]

# PORTS
pin in 1 metal2 $left_end [expr {$in_y - 1.0}] [expr {$left_end + 2.0}] [expr {$in_y + 1.0}]
pin out 2 metal6 -10.0 $join_bottom 10.0 $join_top
pin rep_a 3 metal2 -2.0 [expr {$line_top(3) - 1.6}] 2.0 $line_top(3)
pin rep_b 4 metal2 -2.0 $line_bottom(2) 2.0 [expr {$line_bottom(2) + 1.6}]
pin hi 5 metal2 [expr {$hi_x - 0.1}] [expr {$hi_y - 0.75}] [expr {$hi_x + 0.6}] [expr {$hi_y + 0.75}]
pin hi_b 6 metal2 [expr {$hi_b_x - 0.1}] [expr {$hi_b_y - 0.75}] [expr {$hi_b_x + 0.6}] [expr {$hi_b_y + 0.75}]
pin vss 7 metal6 -$bus_half [expr {$vss_y - 4.0}] $bus_half [expr {$vss_y + 4.0}]

select top cell
puts "gotab_power size [box size]"
writeall force
quit -noprompt
