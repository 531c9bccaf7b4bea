# CURRENT PATHS (um)
# Every line carries under 1 uA DC in any state. The pull-downs only empty about 7 pF of bias
# node in power-down, so 0.4 um of metal2 (0.8 mA at 2 mA/um) holds every line.
set line_width 0.4
set strap 0.3         ;# metal1 1 mA/um, one via1 0.4 mA

# FLOOR PLAN (um)
set pitch 2.0
set line_pitch 0.8
set row_y 0.0
set tap_gap 2.0       ;# NMOS one pitch clear of the PMOS well

# DEVICES
# name, cell, left and right diffusion, gate line. The pull-downs' gate line is the detector's
# output, brought below the row.
set pmos {
    MPH pd_hold vcc   stack     hi
    MPL pd_hold stack powerdown hi_b
}
set nmos {
    MNH pd_small powerdown vss hi
    MNL pd_small powerdown vss hi_b
    MDA pd_pull  ref_a     vss gate
    MDB pd_pull  ref_b     vss gate
    MDD pd_small drv       vss gate
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc port_label {name x y number} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2um 0 0 0 c metal2
    port make $number
}

# LINES
# Diffusions rise to the lines above the row, gates drop to the lines below it.
set above {vcc stack powerdown ref_a ref_b drv vss}
set below {hi hi_b gate}
set y [expr {$row_y + 3.2}]
foreach net $above {
    set line($net) $y
    set y [expr {$y + $line_pitch}]
}
set y [expr {$row_y - 1.3}]
foreach net $below {
    set line($net) $y
    set y [expr {$y - $line_pitch}]
}

# KIT PARTS
exec $::env(PYTHON_EXE) ../../layout/parts.py gotab_powerdown_parts.gds \
    pd_hold=pmos:w=1u,l=0.13u,ng=1 \
    pd_small=nmos:w=1u,l=0.13u,ng=1 \
    pd_pull=nmos:w=2u,l=0.13u,ng=1 \
    pd_ntap=ntap1:w=1u,l=2u \
    pd_ptap=ptap1:w=1u,l=2u

# Start from an empty cell: load would otherwise reopen the last run's .mag and paint over it.
file delete -force gotab_powerdown.mag
gds readonly true
gds read gotab_powerdown_parts.gds
load gotab_powerdown

# ROW
proc device {x cell left right gate} {
    global row_y line strap
    place $cell $x $row_y
    foreach net [list $left $right] dx {0.15 0.66} {
        vline metal1 [expr {$x + $dx}] [expr {$row_y + 0.1}] $line($net) $strap
        via1 [expr {$x + $dx}] $line($net)
    }
    rect poly [expr {$x + 0.34}] [expr {$row_y - 0.3}] [expr {$x + 0.47}] [expr {$row_y + 0.01}]
    rect poly [expr {$x + 0.255}] [expr {$row_y - 0.57}] [expr {$x + 0.555}] [expr {$row_y - 0.27}]
    rect pc [expr {$x + 0.325}] [expr {$row_y - 0.5}] [expr {$x + 0.485}] [expr {$row_y - 0.34}]
    rect metal1 [expr {$x + 0.2}] [expr {$row_y - 1.02}] [expr {$x + 0.61}] [expr {$row_y - 0.22}]
    vline metal1 [expr {$x + 0.405}] [expr {$row_y - 1.0}] $line($gate) $strap
    via1 [expr {$x + 0.405}] $line($gate)
}

place pd_ntap 0.0 $row_y
vline metal1 0.5 [expr {$row_y + 1.0}] $line(vcc) $strap
via1 0.5 $line(vcc)
set x $pitch
foreach {name cell left right gate} $pmos {
    device $x $cell $left $right $gate
    set x [expr {$x + $pitch}]
}
rect nwell -0.4 [expr {$row_y - 1.2}] [expr {$x - 0.9}] [expr {$row_y + 2.31}]
set x [expr {$x + $tap_gap}]
foreach {name cell left right gate} $nmos {
    device $x $cell $left $right $gate
    set x [expr {$x + $pitch}]
}
place pd_ptap $x $row_y
vline metal1 [expr {$x + 0.5}] [expr {$row_y + 1.0}] $line(vss) $strap
via1 [expr {$x + 0.5}] $line(vss)

# The pull-downs' gate line meets the detector's output beyond the tap.
set row_end [expr {$x + 2.0}]
vline metal1 $row_end $line(gate) $line(powerdown) $strap
via1 $row_end $line(gate)
via1 $row_end $line(powerdown)
foreach net [concat $above $below] {
    hline metal2 -0.3 [expr {$row_end + 0.3}] $line($net) $line_width
}

# PORTS
box [format %.3fum 0.0] [format %.3fum $line(powerdown)] [format %.3fum 0.0] [format %.3fum $line(powerdown)]
label powerdown FreeSans 0.2um 0 0 0 c metal2
foreach net {drv ref_a ref_b hi hi_b vcc vss} number {1 2 3 4 5 6 7} {
    port_label $net 0.0 $line($net) $number
}

select top cell
puts "gotab_powerdown box [box values]"
writeall force
quit -noprompt
