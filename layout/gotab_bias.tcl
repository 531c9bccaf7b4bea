# FINGER COUNTS
set fingers_md 8      ;# iref diode
set fingers_ma 24     ;# ref_a
set fingers_mah 24    ;# ref_a, high range
set fingers_mb 48     ;# ref_b, high range
set fingers_mdr 40    ;# drv, high range
set fingers_mti 5     ;# tnode, low range
set fingers_mt 4      ;# tref diode
set fingers_mdl 48    ;# drv, low range
set units_qt 4
set units_qtm 8
set rt_length 84      ;# RT, um

# CURRENT PATHS (um, cuts)
# Worst corner of either range, extracted cell with its outputs held at their idle levels.
set vcc_strap 1.0     ;# 0.94 mA, metal2 2 mA/um
set vcc_riser 1.0     ;# 0.94 mA, metal3 2 mA/um
set vcc_via 0.8       ;# 2 by 2 via2 cuts a strap, 0.94 mA against 0.4 mA a cut
set ref_b_width 0.8   ;# 0.30 mA, metal2 2 mA/um
set drv_width 0.4     ;# 0.44 mA, metal2 2 mA/um
set ref_a_width 0.4   ;# 0.30 mA, metal2 2 mA/um
set iref_width 0.4    ;# 0.05 mA, metal2 and metal3 2 mA/um
set tnode_width 0.4   ;# under 0.07 mA, metal2 and metal3 2 mA/um
set tref_width 0.4    ;# under 0.07 mA, metal2 and metal3 2 mA/um
set finger_strap 0.3  ;# 0.009 mA a finger, metal1 1 mA/um, one via1 0.4 mA
set emitter_bus 0.6   ;# 0.07 mA, metal2 2 mA/um
set vss_cuts 2        ;# 0.07 mA, via1 0.4 mA a cut

# FLOOR PLAN (um)
set pitch 2.0
set unit_pitch 7.2
set slot_pitch 0.8
set channel_gap 0.4
set gate_offsets {1.3 2.1 2.9}
set band_top -5.4
set switch_y -12.6
set npn_y -14.0
set ptap_top -22.0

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

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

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
# Half of each count is spread by largest deficit and mirrored. Odd leftovers go in the
# middle, the smallest count at the centre, since a lone finger off centre moves its
# leg's centroid the most.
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
    set odd {}
    foreach {name count} $counts {
        if {$count % 2} { lappend odd [list $name $count] }
    }
    set middle {}
    set side 0
    foreach entry [lsort -integer -index 1 $odd] {
        if {$side} { lappend middle [lindex $entry 0] } else { set middle [linsert $middle 0 [lindex $entry 0]] }
        set side [expr {!$side}]
    }
    return [concat $half $middle [lreverse $half]]
}

# Each row holds half of every leg, row A the larger half.
proc rows {counts} {
    set counts_a {}
    set counts_b {}
    foreach {name count} $counts {
        lappend counts_a $name [expr {($count + 1) / 2}]
        lappend counts_b $name [expr {$count / 2}]
    }
    return [list [concat x [spread $counts_a] x] [concat x [spread $counts_b] x]]
}

# Legs: d MD, a MA, h MAH, b MB, r MDR, t MTI, m MT, k MDL, x dummy
array set gate_slot {d 0 a 0 h 1 b 1 r 1 t 2 m 0 k 0}
array set drain_slot {d 0 a 1 h 1 b 2 r 3 t 4 m 0 k 3}
lassign [rows [list d $fingers_md a $fingers_ma h $fingers_mah b $fingers_mb r $fingers_mdr t $fingers_mti]] main_a main_b
lassign [rows [list m $fingers_mt k $fingers_mdl]] tref_a tref_b
puts "gotab_bias main A: [join $main_a {}]"
puts "gotab_bias main B: [join $main_b {}]"
puts "gotab_bias tref A: [join $tref_a {}]"
puts "gotab_bias tref B: [join $tref_b {}]"

# TRACK HEIGHTS
# Channel slots, bottom up: iref or tref, ref_a, ref_b, drv, tnode.
set gate_a_y {}
foreach offset $gate_offsets { lappend gate_a_y [expr {-$offset}] }
set ntap_a_top [expr {[lindex $gate_a_y end] - 0.7}]
set channel_y {}
set edge 5.7
foreach width [list $iref_width $ref_a_width $ref_b_width $drv_width $tnode_width] {
    lappend channel_y [expr {$edge + $width / 2.0}]
    set edge [expr {$edge + $width + $channel_gap}]
}
set row_b_y [expr {$edge - $channel_gap + 0.7}]
set row_b_top [expr {$row_b_y + 5.0}]
set gate_b_y {}
foreach offset $gate_offsets { lappend gate_b_y [expr {$row_b_top + $offset}] }
set ntap_b_top [expr {[lindex $gate_b_y end] + 1.7}]

# FINGERS
# One 5 um PCell a finger, whose gate is contacted on the outer side and dropped to its
# gate track on metal1. Dummies tie gate, drain and source to vcc.
proc finger {x bottom kind side drain_dx source_dx} {
    global gate_a_y gate_b_y channel_y gate_slot drain_slot ntap_a_top ntap_b_top finger_strap
    place bias_pmos $x $bottom
    set drain_x [expr {$x + $drain_dx}]
    set source_x [expr {$x + $source_dx}]
    set gate_x [expr {$x + 0.84}]
    if {$side eq "a"} {
        set poly_y1 -0.65; set poly_y2 -0.18
        set contact_y -0.5
        set source_end [expr {$ntap_a_top - 0.2}]
        set source_start 0.1
        set drain_start 4.9
        set gates $gate_a_y
    } else {
        set top [expr {$bottom + 5.0}]
        set poly_y1 [expr {$top + 0.18}]; set poly_y2 [expr {$top + 0.65}]
        set contact_y [expr {$top + 0.5}]
        set source_end [expr {$ntap_b_top - 0.8}]
        set source_start [expr {$top - 0.1}]
        set drain_start [expr {$bottom + 0.1}]
        set gates $gate_b_y
    }
    rect poly [expr {$x + 0.34}] $poly_y1 [expr {$x + 1.34}] $poly_y2
    rect metal1 [expr {$x + 0.51}] [expr {$contact_y - 0.08}] [expr {$x + 1.17}] [expr {$contact_y + 0.08}]
    rect pc [expr {$x + 0.56}] [expr {$contact_y - 0.08}] [expr {$x + 1.12}] [expr {$contact_y + 0.08}]
    vline metal1 $source_x $source_start $source_end $finger_strap

    if {$kind eq "x"} {
        vline metal1 $gate_x $contact_y $source_end 0.3
        if {$side eq "a"} {
            rect metal1 $x 4.9 [expr {$x + 1.68}] 5.3
        } else {
            rect metal1 $x [expr {$bottom - 0.3}] [expr {$x + 1.68}] [expr {$bottom + 0.1}]
        }
        return
    }
    set gate_y [lindex $gates $gate_slot($kind)]
    vline metal1 $gate_x $contact_y $gate_y 0.3
    via1 $gate_x $gate_y
    set channel [lindex $channel_y $drain_slot($kind)]
    vline metal1 $drain_x $drain_start $channel $finger_strap
    via1 $drain_x $channel
}

# Row B is centred on row A. An odd difference in length puts row B half a pitch over, with
# its drains on the right strip, between row A's drains; otherwise its drains take the left.
proc array_end {x0 row_a row_b} {
    global pitch
    set offset_b [expr {([llength $row_a] - [llength $row_b]) * $pitch / 2.0}]
    set end_a [expr {$x0 + ([llength $row_a] - 1) * $pitch + 1.68}]
    set end_b [expr {$x0 + $offset_b + ([llength $row_b] - 1) * $pitch + 1.68}]
    return [expr {max($end_a, $end_b)}]
}

proc array_rows {x0 row_a row_b} {
    global pitch row_b_y
    set shift [expr {[llength $row_a] - [llength $row_b]}]
    set offset_b [expr {$shift * $pitch / 2.0}]
    if {$shift % 2} {
        lassign {1.53 0.15} drain_b source_b
    } else {
        lassign {0.15 1.53} drain_b source_b
    }
    set x $x0
    foreach kind $row_a {
        finger $x 0.0 $kind a 1.53 0.15
        set x [expr {$x + $pitch}]
    }
    set x [expr {$x0 + $offset_b}]
    foreach kind $row_b {
        finger $x $row_b_y $kind b $drain_b $source_b
        set x [expr {$x + $pitch}]
    }
}

# SWITCHES
# name, cell, left and right diffusion, gate
set switches {
    MSH3 bias_hold   vcc  gate_hi hi
    MSH2 bias_pass_p iref gate_hi hi_b
    MSL2 bias_pass_p iref gate_lo hi
    MSL3 bias_hold   vcc  gate_lo hi_b
    MTU  bias_hold   vcc  tref    hi_b
    MSH1 bias_pass_n iref gate_hi hi
    MSL1 bias_pass_n iref gate_lo hi_b
}

# FLOOR PLAN ACROSS
set main_end [array_end 0.0 $main_a $main_b]
set x_iref [expr {$main_end + 1.0}]
set x_gate_hi [expr {$x_iref + $slot_pitch}]
set x_gate_lo [expr {$x_gate_hi + $slot_pitch}]
set x_tnode [expr {$x_gate_lo + $slot_pitch}]
set x_vcc [expr {$x_tnode + 0.6 + $vcc_riser / 2.0}]
set x_tref [expr {$x_vcc + $vcc_riser / 2.0 + 0.6}]
set tref_x0 [expr {$x_tref + 1.2}]
set tref_end [array_end $tref_x0 $tref_a $tref_b]
set switch_x [expr {$x_tref + 3.0}]
set switch_end [expr {$switch_x + 2.0 * [llength $switches] / 5 + 4.0}]
set strip_start -0.6
set strip_end [expr {$tref_end + 0.6}]
set strip_length [format %.1f [expr {$strip_end - $strip_start}]]
set npn_last [expr {$x_iref - 6.0}]
set npn_first [expr {$npn_last - ($units_qt + $units_qtm - 1) * $unit_pitch}]
set x_drop [expr {$npn_last + 4.0}]
set rt_x [expr {min($npn_first - 3.72, $x_drop - 2.5 - $rt_length)}]
set x_join [expr {$rt_x - 0.28}]
set ptap_start [expr {$x_join - 1.0}]
set ptap_length [format %.1f [expr {$switch_end + 2.0 - $ptap_start}]]

# KIT PARTS
exec $::env(PYTHON_EXE) ../../layout/parts.py gotab_bias_parts.gds \
    bias_pmos=pmos:w=5u,l=1u,ng=1 \
    bias_pass_n=nmos:w=2u,l=0.13u,ng=1 \
    bias_pass_p=pmos:w=2u,l=0.13u,ng=1 \
    bias_hold=pmos:w=1u,l=0.13u,ng=1 \
    bias_npn=npn13G2:Nx=1 \
    bias_rt=rppd:w=0.5u,l=${rt_length}u,b=0 \
    bias_switch_ntap=ntap1:w=1u,l=2u \
    bias_switch_ptap=ptap1:w=1u,l=2u \
    bias_ntap=ntap1:w=1u,l=${strip_length}u \
    bias_ptap=ptap1:w=1u,l=${ptap_length}u

# Start from an empty cell: load would otherwise reopen the last run's .mag and paint over it.
file delete -force gotab_bias.mag
gds readonly true
gds read gotab_bias_parts.gds
load gotab_bias

# ARRAYS
array_rows 0.0 $main_a $main_b
array_rows $tref_x0 $tref_a $tref_b

# GATE AND CHANNEL TRACKS
# The iref and tref nets share slot 0 on either side of the risers.
foreach rows_y [list $gate_a_y $gate_b_y] {
    hline metal2 -0.3 [expr {$x_iref + 0.2}] [lindex $rows_y 0] $iref_width
    hline metal2 -0.3 [expr {$x_gate_hi + 0.2}] [lindex $rows_y 1] 0.4
    hline metal2 -0.3 [expr {$x_gate_lo + 0.2}] [lindex $rows_y 2] 0.4
    hline metal2 [expr {$x_tref - 0.2}] [expr {$tref_end + 0.3}] [lindex $rows_y 0] $tref_width
    via2 $x_iref [lindex $rows_y 0]
    via2 $x_gate_hi [lindex $rows_y 1]
    via2 $x_gate_lo [lindex $rows_y 2]
    via2 $x_tref [lindex $rows_y 0]
}
lassign $channel_y y_iref y_ref_a y_ref_b y_drv y_tnode
hline metal2 -0.3 [expr {$x_iref + 0.2}] $y_iref $iref_width
hline metal2 [expr {$x_tref - 0.2}] [expr {$tref_end + 0.3}] $y_iref $tref_width
hline metal2 -0.3 $main_end $y_ref_a $ref_a_width
hline metal2 -0.3 $main_end $y_ref_b $ref_b_width
hline metal2 -0.3 [expr {$tref_end + 0.3}] $y_drv $drv_width
hline metal2 -0.3 [expr {$x_tnode + 0.2}] $y_tnode $tnode_width
via2 $x_iref $y_iref
via2 $x_tref $y_iref
via2 $x_tnode $y_tnode

# WELL AND TAPS
place bias_ntap $strip_start $ntap_a_top 90
place bias_ntap $strip_start $ntap_b_top 90
rect nwell [expr {$strip_start - 0.4}] [expr {$ntap_a_top - 1.35}] [expr {$strip_end + 0.4}] [expr {$ntap_b_top + 0.35}]

set strap_a [expr {$ntap_a_top - 0.5}]
set strap_b [expr {$ntap_b_top - 0.5}]
foreach strap_y [list $strap_a $strap_b] {
    hline metal2 -0.3 [expr {$strip_end - 0.3}] $strap_y $vcc_strap
    for {set xv 0.0} {$xv < $strip_end - 0.5} {set xv [expr {$xv + 1.0}]} {
        via1 $xv $strap_y
    }
    rect via2 [expr {$x_vcc - $vcc_via / 2.0}] [expr {$strap_y - $vcc_via / 2.0}] \
        [expr {$x_vcc + $vcc_via / 2.0}] [expr {$strap_y + $vcc_via / 2.0}]
}

# RISERS AND LINES BELOW
# Lines below the array run from the risers to the switches and to the temperature cell.
set band {}
for {set k 0} {$k < 6} {incr k} { lappend band [expr {$band_top - $k * $slot_pitch}] }
lassign $band line_vcc line_iref line_gate_hi line_gate_lo line_tref line_tnode
vline metal3 $x_iref [expr {$line_iref - 0.15}] [expr {[lindex $gate_b_y 0] + 0.15}] $iref_width
vline metal3 $x_gate_hi [expr {$line_gate_hi - 0.15}] [expr {[lindex $gate_b_y 1] + 0.15}] 0.4
vline metal3 $x_gate_lo [expr {$line_gate_lo - 0.15}] [expr {[lindex $gate_b_y 2] + 0.15}] 0.4
vline metal3 $x_tnode [expr {$line_tnode - 0.15}] [expr {$y_tnode + 0.15}] $tnode_width
vline metal3 $x_vcc [expr {$line_vcc - 0.15}] [expr {$strap_b + $vcc_strap / 2.0}] $vcc_riser
vline metal3 $x_tref [expr {$line_tref - 0.15}] [expr {[lindex $gate_b_y 0] + 0.15}] $tref_width
foreach {x y} [list $x_iref $line_iref $x_gate_hi $line_gate_hi $x_gate_lo $line_gate_lo \
        $x_tnode $line_tnode $x_vcc $line_vcc $x_tref $line_tref] {
    via2 $x $y
}

# GATE SWITCHES
# Sources and drains rise to the lines above, gates drop to hi and hi_b below.
set line_hi [expr {$switch_y - 1.3}]
set line_hi_b [expr {$switch_y - 2.1}]
place bias_switch_ntap $switch_x $switch_y
vline metal1 [expr {$switch_x + 0.5}] [expr {$switch_y + 1.0}] $line_vcc 0.3
via1 [expr {$switch_x + 0.5}] $line_vcc
set x [expr {$switch_x + 2.0}]
foreach {name cell left right gate} $switches {
    # The NMOS pair stands one pitch clear of the PMOS well.
    if {$name eq "MSH1"} {
        rect nwell [expr {$switch_x - 0.4}] [expr {$switch_y - 1.2}] [expr {$x - 0.9}] [expr {$switch_y + 2.31}]
        set x [expr {$x + 2.0}]
    }
    place $cell $x $switch_y
    foreach net [list $left $right] dx {0.15 0.66} {
        vline metal1 [expr {$x + $dx}] [expr {$switch_y + 0.1}] [set line_$net] 0.3
        via1 [expr {$x + $dx}] [set line_$net]
    }
    rect poly [expr {$x + 0.34}] [expr {$switch_y - 0.3}] [expr {$x + 0.47}] [expr {$switch_y + 0.01}]
    rect poly [expr {$x + 0.255}] [expr {$switch_y - 0.57}] [expr {$x + 0.555}] [expr {$switch_y - 0.27}]
    rect pc [expr {$x + 0.325}] [expr {$switch_y - 0.5}] [expr {$x + 0.485}] [expr {$switch_y - 0.34}]
    rect metal1 [expr {$x + 0.2}] [expr {$switch_y - 1.02}] [expr {$x + 0.61}] [expr {$switch_y - 0.22}]
    vline metal1 [expr {$x + 0.405}] [expr {$switch_y - 1.0}] [set line_$gate] 0.3
    via1 [expr {$x + 0.405}] [set line_$gate]
    set x [expr {$x + 2.0}]
}
place bias_switch_ptap $switch_end $switch_y
vline metal1 [expr {$switch_end + 0.5}] [expr {$switch_y + 1.0}] [expr {$ptap_top - 0.5}] 0.3
foreach y [list $line_hi $line_hi_b] {
    hline metal2 [expr {$switch_x + 2.0}] [expr {$switch_end - 1.0}] $y 0.4
}
foreach {x y} [list $x_vcc $line_vcc $x_iref $line_iref $x_gate_hi $line_gate_hi $x_gate_lo $line_gate_lo] {
    hline metal2 [expr {$x - 0.2}] [expr {$switch_end - 1.0}] $y 0.4
}

# TEMPERATURE CELL
# QT's units stand among QTM's, and the row ends next to the risers.
set units [spread [list qt $units_qt qtm $units_qtm]]
puts "gotab_bias npn row: $units"
set base_line [expr {$npn_y - 4.2}]
set x $npn_first
foreach unit $units {
    place bias_npn $x $npn_y
    set collector [expr {$unit eq "qt" ? $line_tnode : $line_tref}]
    vline metal1 $x [expr {$npn_y + 1.02}] $collector 0.4
    via1 $x $collector
    vline metal1 $x [expr {$npn_y - 1.25}] $base_line 0.4
    via1 $x $base_line
    set x [expr {$x + $unit_pitch}]
}
hline metal2 [expr {$x_join - 0.2}] [expr {$x_tnode + 0.2}] $line_tnode $tnode_width
hline metal2 [expr {$npn_first - 0.2}] [expr {$switch_end - 1.0}] $line_tref $tref_width
hline metal2 [expr {$x_join - 0.2}] [expr {$npn_last + 0.3}] $base_line $tnode_width
hline metal2 [expr {$npn_first - 0.9}] [expr {$x_drop + 0.4}] $npn_y $emitter_bus

# RT lies under the row, its tnode end on the join and its other end on the tap row.
set rt_y [expr {$npn_y - 5.4}]
place bias_rt $rt_x $rt_y 90
vline metal1 $x_join [expr {$rt_y - 0.25}] $line_tnode 0.3
via1 $x_join $base_line
via1 $x_join $line_tnode
vline metal1 [expr {$rt_x + $rt_length + 0.28}] [expr {$rt_y - 0.25}] [expr {$ptap_top - 0.5}] 0.3

for {set cut 0} {$cut < $vss_cuts} {incr cut} {
    via1 [expr {$x_drop + 0.5 * $cut - 0.25 * ($vss_cuts - 1)}] $npn_y
}
vline metal1 $x_drop [expr {$npn_y + 0.3}] [expr {$ptap_top - 0.5}] [expr {0.5 * $vss_cuts}]

# TAP ROW
place bias_ptap $ptap_start $ptap_top 90

# PORTS
port_label iref metal2 0.0 [lindex $gate_a_y 0] 1
port_label drv metal2 0.0 $y_drv 2
port_label ref_a metal2 0.0 $y_ref_a 3
port_label ref_b metal2 0.0 $y_ref_b 4
port_label hi metal2 [expr {$switch_x + 3.0}] $line_hi 5
port_label hi_b metal2 [expr {$switch_x + 3.0}] $line_hi_b 6
port_label vcc metal2 0.5 $strap_a 7
rect metal1 [expr {$ptap_start + 1.5}] [expr {$ptap_top - 0.7}] [expr {$ptap_start + 2.5}] [expr {$ptap_top - 0.3}]
port_label vss metal1 [expr {$ptap_start + 2.0}] [expr {$ptap_top - 0.5}] 8

select top cell
puts "gotab_bias box [box values]"
writeall force
quit -noprompt
