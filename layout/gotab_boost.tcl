# FINGER COUNTS
set fingers_d 32    ;# diode MD
set fingers_a 34    ;# leg MA, boost_a
set fingers_b 83    ;# leg MB, boost_b
set fingers_h 50    ;# leg MAH, boost_a, gate on gate_b
set unit_fingers 4  ;# fingers of a full unit
set finger_w 4      ;# um
set gate_l 0.8      ;# um
set pass_w 10       ;# um, a finger of MSB1 and MSB2
set pass_ng 4

# AVERAGING PARTS (um)
set ra_length 5
set rs_width 2.4                 ;# RS, 7 contacts an end: 1.81 mA against 2.1 mA
set rs_length 25.65              ;# more than in proportion, since RS's end resistance falls as it widens
set cs_side 15
set ca_side 12

# DC PATHS (um)
# Sized for fast_cold at -4 dBm of drive, the worst corner, against the process specification's
# maximum current densities. A contact bar counts as the 0.16 um contacts that would fit in it
# at minimum pitch. A strap's share of vcc is its row's share of the fingers, 103 of 199 in
# row B.
set channel_w {1.1 2.05 2.25}    ;# drain tracks d a b, metal2: 1.81, 3.97, 3.92 mA against 2.2, 4.1, 4.5 mA
set strap_w 2.4                  ;# vcc strap over row A's tap row, metal2: 4.59 mA against 4.8 mA
set strap_b_w 2.7                ;# the same over row B's, grown upward: 4.93 mA against 5.4 mA
set vcc_riser {2.4 2.0}          ;# metal3 width, landing height of 20 via2 a strap: row A's 4.59 mA against 4.8 mA
set diode_riser {1.2 0.7}        ;# metal3 width, landing height of 6 via2 on the track: 1.81 mA against 2.4 mA
set head_pad 1.0                 ;# metal1 beyond RS's diode end, 2.36 um across, 10 via1 and 15 via2: 1.81 mA against 2.36 mA
set column_w 0.3                 ;# metal1 over each strip's length, one via1 on a drain: two fingers, 0.095 mA against 0.3 and 0.4 mA

# FLOOR PLAN (um)
# The array ends against the risers, so the side block, the ports and the core's wiring to them
# keep their places; boost_a and boost_b run on their tracks to the cell's left edge, where the
# core taps them. The source current enters the straps near the vcc riser.
set pitch 1.18                   ;# strip pitch of the kit's PCell at l = 0.8 um
set riser_x 153.1
set contact_half 0.6             ;# gate contact bar about a drain strip, clear of the source strips
set row_b_y 11.0
set gate_a_y {-1.3 -2.1 -2.9}
set channel_y {5.05 6.875 9.275}  ;# a and b widened upward, 0.25 um apart for the wide-metal spacing
set drain_via_y {5.4 6.75 9.05}  ;# the diode's clear of row A's source strips, which end at 5 um
set gate_b_y {17.3 18.1 18.9}
set ntap_a_top -4.2
set ntap_b_top 21.1

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc via3 {x y} { via via3 metal3 metal4 $x $y }
proc via4 {x y} { via via4 metal4 metal5 $x $y }

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    if {$orientation == 0} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

proc port_label {name layer x y number} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $number
}

# INTERDIGITATION
# A leg is drawn in units of four fingers and one smaller unit for the rest. Row A takes the
# odd full unit of a leg and row B the smaller unit. Half of a row's full units is spread by
# largest deficit and mirrored, and the odd and smaller units go in the middle. Row B must sit
# an odd number of strips over row A (see STRIPS), which centres the rows on each other only
# when their lengths differ by two strips modulo four. Otherwise the shorter row's middle takes
# a dummy of two fingers. Every order of the two middles is tried, and the one that puts the
# legs' centroids nearest the middle of the array is drawn.
proc spread {counts} {
    set half {}
    set total 0
    foreach {name count} $counts {
        set want($name) [expr {$count / 2}]
        set placed($name) 0
        incr total $want($name)
    }
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        foreach {name count} $counts {
            set deficit [expr {double($want($name)) * $i / $total - $placed($name)}]
            if {$best eq "" || $deficit > $best_deficit + 1e-9} {
                set best $name
                set best_deficit $deficit
            }
        }
        lappend half $best
        incr placed($best)
    }
    return $half
}

proc permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set orders {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        foreach rest [permutations [lreplace $items $i $i]] {
            lappend orders [concat [list [lindex $items $i]] $rest]
        }
    }
    return $orders
}

proc row {half middle} {
    return [concat {{x 1}} $half $middle [lreverse $half] {{x 1}}]
}

# STRIPS
# Neighbouring units share their outer source strip. A unit that ends on a drain gets three
# strips of space after it, so the next one starts on its own diffusion, sources keep their
# parity, and the two PCells' pSD stay 0.31 um apart at this pitch.
proc strips {units} {
    set j 0
    set shared 1
    set placed {}
    foreach unit $units {
        lassign $unit name ng
        if {!$shared} { incr j 3 }
        lappend placed [list $name $ng $j]
        incr j $ng
        set shared [expr {$name eq "x" || $ng % 2 == 0}]
    }
    return [list $placed $j]
}

# Row B is set an odd number of strips over, the one nearest to centring it on row A, so that
# its drains fall on row A's source strips and pass between row A's drains.
proc rows {row_a row_b} {
    global pitch column_w
    lassign [strips $row_a] placed_a last_a
    lassign [strips $row_b] placed_b last_b
    set shift [expr {2 * int(ceil(($last_a - $last_b) / 4.0)) - 1}]
    set start_a [expr {max(0, -$shift)}]
    set start_b [expr {$start_a + $shift}]
    set row_end [expr {max($start_a + $last_a, $start_b + $last_b) * $pitch + $column_w}]
    return [list $placed_a $placed_b $start_a $start_b $row_end]
}

# Centroid of each leg against the middle of the array, x and y
proc centroids {row_a row_b} {
    global pitch row_b_y finger_w
    lassign [rows $row_a $row_b] placed_a placed_b start_a start_b row_end
    foreach placed [list $placed_a $placed_b] start [list $start_a $start_b] bottom [list 0.0 $row_b_y] {
        foreach unit $placed {
            lassign $unit name ng j
            if {$name eq "x"} { continue }
            if {![info exists weight($name)]} { lassign {0 0.0 0.0} weight($name) moment_x($name) moment_y($name) }
            set x [expr {($start + $j) * $pitch}]
            incr weight($name) $ng
            set moment_x($name) [expr {$moment_x($name) + $ng * ($x + $ng * $pitch / 2.0 + 0.15)}]
            set moment_y($name) [expr {$moment_y($name) + $ng * ($bottom + $finger_w / 2.0)}]
        }
    }
    set offsets {}
    foreach name [lsort [array names weight]] {
        lappend offsets $name [expr {$moment_x($name) / $weight($name) - $row_end / 2.0}] \
            [expr {$moment_y($name) / $weight($name) - ($row_b_y + $finger_w) / 2.0}]
    }
    return $offsets
}

# Units of each row
set full_a {}
set full_b {}
set rests {}
foreach {name count} [list d $fingers_d a $fingers_a b $fingers_b h $fingers_h] {
    set full [expr {$count / $unit_fingers}]
    lappend full_a $name [expr {($full + 1) / 2}]
    lappend full_b $name [expr {$full / 2}]
    if {$count % $unit_fingers} { lappend rests [list $name [expr {$count % $unit_fingers}]] }
}
foreach side {a b} {
    set counts [set full_$side]
    set half_$side [lmap name [spread $counts] {list $name $unit_fingers}]
    set middle_$side {}
    foreach {name count} $counts {
        if {$count % 2} { lappend middle_$side [list $name $unit_fingers] }
    }
}
lappend middle_b {*}$rests

# Centring dummy
set length_a [lindex [strips [row $half_a $middle_a]] 1]
set length_b [lindex [strips [row $half_b $middle_b]] 1]
if {($length_a - $length_b) % 4 == 0} {
    if {$length_a < $length_b} { lappend middle_a {x 2} } else { lappend middle_b {x 2} }
}

# Middle orders
set best_offset ""
foreach order_a [permutations $middle_a] {
    set candidate_a [row $half_a $order_a]
    foreach order_b [permutations $middle_b] {
        set candidate_b [row $half_b $order_b]
        set offset 0.0
        foreach {name dx dy} [centroids $candidate_a $candidate_b] {
            set offset [expr {max($offset, abs($dx))}]
        }
        if {$best_offset eq "" || $offset < $best_offset - 1e-9} {
            set best_offset $offset
            set row_a $candidate_a
            set row_b $candidate_b
        }
    }
}
puts "gotab_boost row A: [lmap unit $row_a {join $unit {}}]"
puts "gotab_boost row B: [lmap unit $row_b {join $unit {}}]"
lassign [rows $row_a $row_b] placed_a placed_b start_a start_b row_end
set array_x [expr {$riser_x - 1.0 - $row_end}]
if {$array_x < 0} { error "gotab_boost: the array is [format %.2f $row_end] um long, longer than the room left of the risers" }
set array_end [expr {$array_x + $row_end}]
puts [format "gotab_boost array from %.3f to %.3f um" $array_x $array_end]

# RISERS AND SIDE BLOCK
lassign $diode_riser diode_w diode_landing
lassign $vcc_riser vcc_w vcc_landing
set x_diode [expr {$riser_x + 0.4}]
set x_avg [expr {$riser_x + 1.6}]
set x_gate_b [expr {$riser_x + 2.4}]
set x_vcc [expr {$riser_x + 3.0 + $vcc_w / 2.0}]
set side_x [expr {$x_vcc + $vcc_w / 2.0 + 1.0}]
set strip_start [expr {$array_x - 0.6}]
set strip_length [format %.1f [expr {$x_vcc + 0.8 - $strip_start}]]

set ra_x [expr {$x_avg - $ra_length - 0.2}]
set ra_y -6.9
set rs_x [expr {$x_diode - 0.2 - $rs_length}]
set rs_y -8.9
set ca_x [expr {$side_x + 12.0}]
set ca_y -4.0
set cs_x [expr {$side_x + 26.0}]
set cs_y -11.2
set ptap_start [expr {$ra_x - 1.0}]
set ptap_length [format %.1f [expr {$side_x + 31.0 - $ptap_start}]]
set ptap_top -12.2

# KIT PARTS
set unit_parts {}
foreach ng [lsort -unique -integer [lmap unit [concat $row_a $row_b] {lindex $unit 1}]] {
    lappend unit_parts boost_pmos$ng=pmos:w=[expr {$finger_w * $ng}]u,l=${gate_l}u,ng=$ng
}
exec $::env(PYTHON_EXE) ../../layout/parts.py gotab_boost_parts.gds {*}$unit_parts \
    boost_pass_n=nmos:w=[expr {$pass_w * $pass_ng}]u,l=0.13u,ng=$pass_ng \
    boost_pass_p=pmos:w=[expr {$pass_w * $pass_ng}]u,l=0.13u,ng=$pass_ng \
    boost_hold=pmos:w=1u,l=0.13u,ng=1 \
    boost_rs=rsil:w=${rs_width}u,l=${rs_length}u \
    boost_ra=rsil:w=1u,l=${ra_length}u \
    boost_cs=cmim:w=${cs_side}u,l=${cs_side}u \
    boost_ca=cmim:w=${ca_side}u,l=${ca_side}u \
    boost_ntap=ntap1:w=1u,l=${strip_length}u \
    boost_ptap=ptap1:w=1u,l=${ptap_length}u \
    boost_ptap_pass=ptap1:w=1u,l=1u \
    boost_stack_sense=via_stack:b_layer=Metal1,t_layer=TopMetal1 \
    boost_stack_avg=via_stack:b_layer=Metal2,t_layer=TopMetal1 \
    boost_stack_vss=via_stack:b_layer=Metal1,t_layer=Metal5

# Start from an empty cell: load would otherwise reopen the last run's .mag and paint over it.
file delete -force gotab_boost.mag
gds readonly true
gds read gotab_boost_parts.gds
load gotab_boost

# UNITS
# Each unit is one kit PCell of 4 um fingers, since one finger of 16 um would leave the
# model's range of 10 um. Its gates are joined by a poly bar on the outer side, and each pair
# of fingers takes one contact bar and one riser to its gate track about the drain strip
# between them; a lone last finger takes them about the drain strip after it. A dummy's gate
# contact joins its first source strip. The kit's strips are 0.16 um of metal1 with 11 contacts:
# two fingers, 0.095 mA against 0.16 mA and 3.3 mA. A column of metal1 covers each strip.
array set gate_track {d 0 a 1 b 2 h 2}
array set drain_track {d 0 a 1 b 2 h 1}

proc unit {name ng x bottom side} {
    global pitch column_w finger_w gate_l contact_half gate_a_y gate_b_y drain_via_y gate_track drain_track ntap_a_top ntap_b_top
    place boost_pmos$ng $x $bottom
    set top [expr {$bottom + $finger_w}]
    if {$side eq "a"} {
        set poly_y1 -0.65; set poly_y2 -0.18
        set contact_y -0.5
        set source_end [expr {$ntap_a_top - 0.2}]
        set source_start [expr {$top - 0.1}]
        set drain_start [expr {$bottom + 0.1}]
        set gates $gate_a_y
    } else {
        set poly_y1 [expr {$top + 0.18}]; set poly_y2 [expr {$top + 0.65}]
        set contact_y [expr {$top + 0.5}]
        set source_end [expr {$ntap_b_top - 0.8}]
        set source_start [expr {$bottom + 0.1}]
        set drain_start [expr {$top - 0.1}]
        set gates $gate_b_y
    }
    # Dummy: gate, drain and source all on vcc
    if {$name eq "x"} {
        set gate_end $source_end
    } else {
        set gate_end [lindex $gates $gate_track($name)]
        set channel [lindex $drain_via_y $drain_track($name)]
    }
    set half_w [expr {$column_w / 2.0}]

    # Gates
    set poly_end [expr {$x + ($ng - 1) * $pitch + 0.34 + $gate_l}]
    if {$name eq "x"} {
        rect poly [expr {$x + 0.34}] $poly_y1 $poly_end $poly_y2
        rect pc [expr {$x + 0.45}] [expr {$contact_y - 0.08}] [expr {$x + 0.61}] [expr {$contact_y + 0.08}]
        rect metal1 [expr {$x + 0.15}] [expr {$contact_y - 0.08}] [expr {$x + 0.66}] [expr {$contact_y + 0.08}]
    } else {
        if {$ng % 2} { set poly_end [expr {$x + $ng * $pitch + 0.15 + $contact_half + 0.07}] }
        rect poly [expr {$x + 0.34}] $poly_y1 $poly_end $poly_y2
        for {set k 0} {$k < $ng} {incr k 2} {
            set gate_x [expr {$x + ($k + 1) * $pitch + 0.15}]
            rect pc [expr {$gate_x - $contact_half}] [expr {$contact_y - 0.08}] [expr {$gate_x + $contact_half}] [expr {$contact_y + 0.08}]
            rect metal1 [expr {$gate_x - $contact_half - 0.05}] [expr {$contact_y - 0.08}] [expr {$gate_x + $contact_half + 0.05}] [expr {$contact_y + 0.08}]
            rect metal1 [expr {$gate_x - 0.15}] $contact_y [expr {$gate_x + 0.15}] $gate_end
            via1 $gate_x $gate_end
        }
    }

    # Sources and drains
    for {set j 0} {$j <= $ng} {incr j} {
        set strip_x [expr {$x + $j * $pitch + 0.15}]
        if {$name eq "x" || $j % 2 == 0} {
            rect metal1 [expr {$strip_x - $half_w}] $source_start [expr {$strip_x + $half_w}] $source_end
        } else {
            rect metal1 [expr {$strip_x - $half_w}] $drain_start [expr {$strip_x + $half_w}] $channel
            via1 $strip_x $channel
        }
    }
}

# PLACEMENT
foreach placed [list $placed_a $placed_b] start [list $start_a $start_b] bottom [list 0.0 $row_b_y] side {a b} {
    foreach unit $placed {
        lassign $unit name ng j
        unit $name $ng [expr {$array_x + ($start + $j) * $pitch}] $bottom $side
    }
}
foreach {name dx dy} [centroids $row_a $row_b] {
    puts [format "gotab_boost centroid %s: %+.3f %+.3f um" $name $dx $dy]
}

# TRACKS
# Gate tracks end at their own riser, so each passes only the risers before it.
set ends [list $x_diode $x_avg $x_gate_b]
foreach y $gate_a_y end $ends {
    rect metal2 [expr {$array_x - 0.3}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
    via2 $end $y
}
foreach y $gate_b_y end $ends {
    rect metal2 [expr {$array_x - 0.3}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
    via2 $end $y
}
foreach y $channel_y width $channel_w start [list [expr {$array_x - 0.3}] -0.3 -0.3] \
    end [list [expr {$x_diode + $diode_w / 2.0}] $array_end $array_end] {
    rect metal2 $start [expr {$y - $width / 2.0}] [expr {$end + 0.2}] [expr {$y + $width / 2.0}]
}
rect via2 [expr {$x_diode - $diode_w / 2.0 + 0.05}] [expr {[lindex $channel_y 0] - $diode_landing / 2.0}] \
    [expr {$x_diode + $diode_w / 2.0 - 0.05}] [expr {[lindex $channel_y 0] + $diode_landing / 2.0}]

# WELL AND TAPS
place boost_ntap $strip_start $ntap_a_top 90
place boost_ntap $strip_start $ntap_b_top 90
rect nwell [expr {$strip_start - 0.4}] [expr {$ntap_a_top - 1.35}] [expr {$side_x + 4.2}] [expr {$ntap_b_top + 0.35}]

# Metal2 straps over the tap rows carry each row's source current to the vcc riser.
set strap_end [expr {$x_vcc + $vcc_w / 2.0}]
foreach strap_y [list [expr {$ntap_a_top - 0.5}] [expr {$ntap_b_top - 0.5}]] width [list $strap_w $strap_b_w] {
    rect metal2 [expr {$array_x - 0.3}] [expr {$strap_y - $strap_w / 2.0}] $strap_end [expr {$strap_y - $strap_w / 2.0 + $width}]
    for {set xv $array_x} {$xv < $x_vcc - $vcc_w} {set xv [expr {$xv + 1.0}]} {
        via1 $xv $strap_y
    }
    rect via2 [expr {$x_vcc - $vcc_w / 2.0 + 0.05}] [expr {$strap_y - $vcc_landing / 2.0}] \
        [expr {$x_vcc + $vcc_w / 2.0 - 0.05}] [expr {$strap_y + $vcc_landing / 2.0}]
}

# RISERS
rect metal3 [expr {$x_diode - $diode_w / 2.0}] [expr {$rs_y - $rs_width}] [expr {$x_diode + $diode_w / 2.0}] [expr {[lindex $gate_b_y 0] + 0.15}]
rect metal3 [expr {$x_avg - 0.2}] [expr {$ra_y - 0.65}] [expr {$x_avg + 0.2}] [expr {[lindex $gate_b_y 1] + 0.15}]
rect metal3 [expr {$x_gate_b - 0.2}] [expr {[lindex $gate_a_y 2] - 0.15}] [expr {$x_gate_b + 0.2}] [expr {[lindex $gate_b_y 2] + 0.15}]
rect metal3 [expr {$x_vcc - $vcc_w / 2.0}] [expr {$ntap_a_top - 0.5 - $strap_w / 2.0}] [expr {$x_vcc + $vcc_w / 2.0}] [expr {$ntap_b_top - 0.5 + $strap_w / 2.0}]

# GATE SWITCH
# MSB2 and MSB3 sit in the array's well, MSB1 outside it with its own tap. The pass gates'
# strips alternate avg and gate_b, from avg at the left; their gates are bridged above the
# fingers and contacted over the first.
set pass_y 3.0
set avg_y 3.35
set gate_b_line 4.65
set vcc_line 2.2
set hi_line 5.98
set pass_dx {0.0 [expr {$pass_ng * 0.51 + 0.56}] 5.5}
lassign [subst $pass_dx] pass_p_dx hold_dx pass_n_dx
place boost_pass_p $side_x $pass_y
place boost_hold [expr {$side_x + $hold_dx}] [expr {$pass_y + 1.0}]
place boost_pass_n [expr {$side_x + $pass_n_dx}] $pass_y

proc gate_head {x top ng} {
    rect poly [expr {$x + 0.34}] [expr {$top - 0.01}] [expr {$x + ($ng - 1) * 0.51 + 0.47}] [expr {$top + 0.3}]
    rect poly [expr {$x + 0.255}] [expr {$top + 0.27}] [expr {$x + 0.555}] [expr {$top + 0.57}]
    rect metal1 [expr {$x + 0.2}] [expr {$top + 0.22}] [expr {$x + 0.61}] [expr {$top + 1.02}]
    rect pc [expr {$x + 0.325}] [expr {$top + 0.34}] [expr {$x + 0.485}] [expr {$top + 0.5}]
}
set pass_top [expr {$pass_y + $pass_w + 0.18}]
foreach dx [list $pass_p_dx $pass_n_dx] {
    gate_head [expr {$side_x + $dx}] $pass_top $pass_ng
    for {set j 0} {$j <= $pass_ng} {incr j} {
        via1 [expr {$side_x + $dx + $j * 0.51 + 0.15}] [expr {$j % 2 ? $gate_b_line : $avg_y}]
    }
}
gate_head [expr {$side_x + $hold_dx}] [expr {$pass_y + 2.18}] 1
via1 [expr {$side_x + $hold_dx + 0.66}] $gate_b_line
via1 [expr {$side_x + $hold_dx + 0.405}] $hi_line
# MSB1's gate head is at its top, over its strips on metal2
set hi_head [expr {$pass_top + 0.8}]
via1 [expr {$side_x + $pass_n_dx + 0.405}] $hi_head
rect metal2 [expr {$side_x + $pass_n_dx + 0.205}] $hi_line [expr {$side_x + $pass_n_dx + 0.605}] [expr {$hi_head + 0.15}]

set pass_n_end [expr {$side_x + $pass_n_dx + $pass_ng * 0.51 + 0.3}]
rect metal2 [expr {$x_avg - 0.2}] [expr {$avg_y - 0.2}] [expr {$side_x + 10.2}] [expr {$avg_y + 0.2}]
via2 $x_avg $avg_y
rect metal2 [expr {$x_gate_b - 0.2}] [expr {$gate_b_line - 0.2}] [expr {$pass_n_end + 0.1}] [expr {$gate_b_line + 0.2}]
via2 $x_gate_b $gate_b_line
rect metal2 [expr {$side_x + $hold_dx + 0.2}] [expr {$hi_line - 0.2}] [expr {$side_x + $pass_n_dx + 0.605}] [expr {$hi_line + 0.2}]

# MSB3 source to vcc
rect metal1 [expr {$side_x + $hold_dx}] [expr {$vcc_line - 0.15}] [expr {$side_x + $hold_dx + 0.3}] [expr {$pass_y + 1.1}]
via1 [expr {$side_x + $hold_dx + 0.15}] $vcc_line
rect metal2 [expr {$x_vcc - 0.2}] [expr {$vcc_line - 0.2}] [expr {$side_x + $hold_dx + 0.3}] [expr {$vcc_line + 0.2}]
via2 $x_vcc $vcc_line

# MSB1 tap, dropped to the vss tap row
place boost_ptap_pass [expr {$pass_n_end + 0.4}] $pass_y
rect metal1 [expr {$pass_n_end + 0.7}] [expr {$ptap_top - 0.2}] [expr {$pass_n_end + 1.1}] [expr {$pass_y + 0.5}]

# RESISTORS
# RA and RS lie under the array. RA's diode end rises to the diode gate track, and RS's
# diode end sits under the diode riser.
place boost_ra $ra_x $ra_y 90
place boost_rs $rs_x $rs_y 90
set ra_head_y [expr {$ra_y - 0.5}]
set rs_head_y [expr {$rs_y - $rs_width / 2.0}]
foreach x [list [expr {$ra_x - 0.2}] $x_avg] {
    rect metal2 [expr {$x - 0.15}] [expr {$ra_head_y - 0.3}] [expr {$x + 0.15}] [expr {$ra_head_y + 0.3}]
    via1 $x $ra_head_y
    via2 $x $ra_head_y
}
set ra_diode_x [expr {$ra_x - 0.2}]
rect metal3 [expr {$ra_diode_x - 0.2}] [expr {$ra_head_y - 0.15}] [expr {$ra_diode_x + 0.2}] [expr {[lindex $gate_a_y 0] + 0.15}]
via2 $ra_diode_x [lindex $gate_a_y 0]
# The diode current leaves RS through a metal1 pad beside its contact bar.
set head_half [expr {$rs_width / 2.0 - 0.2}]
rect metal1 [expr {$x_diode - 0.13}] [expr {$rs_y - $rs_width + 0.02}] [expr {$x_diode + $head_pad}] [expr {$rs_y - 0.02}]
rect via1 [expr {$x_diode + 0.12}] [expr {$rs_head_y - $head_half}] [expr {$x_diode + $head_pad - 0.02}] [expr {$rs_head_y + $head_half}]
rect metal2 [expr {$x_diode - $diode_w / 2.0}] [expr {$rs_head_y - $head_half - 0.05}] [expr {$x_diode + $head_pad}] [expr {$rs_head_y + $head_half + 0.05}]
rect via2 [expr {$x_diode - $diode_w / 2.0 + 0.05}] [expr {$rs_head_y - $head_half}] [expr {$x_diode + $diode_w / 2.0 - 0.05}] [expr {$rs_head_y + $head_half}]

# CAPACITORS
# Top plates are reached through stacks beside the plates, since a stack under one would
# short its bottom plate. TopMetal1 must be at least 1.64 um wide (TM1.a).
place boost_ca $ca_x $ca_y
place boost_stack_avg [expr {$side_x + 10.0}] $avg_y
rect metal6 [expr {$side_x + 10.0}] [expr {$avg_y - 0.82}] [expr {$ca_x + 0.6}] [expr {$avg_y + 0.82}]
rect metal5 [expr {$ca_x - 1.2}] -3.4 [expr {$ca_x - 0.4}] -2.6
via4 [expr {$ca_x - 1.0}] -3.0
rect metal4 [expr {$x_vcc - 0.2}] -3.2 [expr {$ca_x - 0.8}] -2.8
via3 $x_vcc -3.0

place boost_cs $cs_x $cs_y
set sense_x [expr {$rs_x - 0.2}]
place boost_stack_sense $sense_x $rs_head_y
rect metal6 $sense_x [expr {$rs_head_y - 0.82}] [expr {$cs_x + 0.6}] [expr {$rs_head_y + 0.82}]

place boost_ptap $ptap_start $ptap_top 90
set vss_x [expr {$cs_x + 4.0}]
set vss_y [expr {$ptap_top - 0.5}]
place boost_stack_vss $vss_x $vss_y
rect metal5 [expr {$vss_x - 0.35}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.35}] [expr {$cs_y - 0.5}]

# PORTS
rect metal1 [expr {$sense_x - 0.13}] [expr {$rs_y - $rs_width + 0.02}] [expr {$sense_x + 0.13}] [expr {$rs_y - 0.02}]
port_label sense metal1 $sense_x $rs_head_y 1
port_label boost_a metal2 0.0 [lindex $drain_via_y 1] 2
port_label boost_b metal2 0.0 [lindex $drain_via_y 2] 3
port_label avg metal3 $x_avg 0.0 4
port_label hi metal2 [expr {$side_x + 4.0}] $hi_line 5
port_label hi_b metal1 [expr {$side_x + 0.405}] [expr {$pass_top + 0.62}] 6
port_label vcc metal3 $x_vcc 1.0 7
rect metal1 [expr {$ptap_start + 2.0}] [expr {$ptap_top - 0.7}] [expr {$ptap_start + 3.0}] [expr {$ptap_top - 0.3}]
port_label vss metal1 [expr {$ptap_start + 2.5}] [expr {$ptap_top - 0.5}] 8

select top cell
puts "gotab_boost box [box values]"
writeall force
quit -noprompt
