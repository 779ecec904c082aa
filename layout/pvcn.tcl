# phase-to-voltage network: six 200 fF pairs in one row, switches below, rails below the switches

source [file join [file dirname [info script]] shapes.tcl]

# A generated one-finger device with its lower gate contact only lands with the lower left corner of its
# bounding box (well or diffusion at the side, gate contact poly at the bottom) at the box. The numbers
# below place its channel centre at (x, y); its drain and source pads then sit at x -+ (l/2 + 0.19) and
# its gate pad at y - w/2 - 0.22.
proc device {kind x y w l} {
    global count
    set side [expr {$kind eq "pmos" ? 0.65 : 0.34}]
    box position [expr {$x - $l / 2 - $side}]um [expr {$y - $w / 2 - 0.37}]um
    magic::gencell sg13g2::sg13_lv_$kind dev$count w $w l $l nf 1 topc 0
    incr count
}

# via2 beside a device's terminal pad, which carries via1 all along: the pad is extended on metal2 by
# `reach` (up or down) and a metal3 run goes from the via2 to x_to. Returns the run's height.
proc pad_via {px y reach x_to} {
    rect metal2 [expr {$px - 0.1}] $y [expr {$px + 0.1}] [expr {$y + $reach}]
    set y [expr {$y + $reach - ($reach > 0 ? 0.2 : -0.2)}]
    rect metal3 [expr {min($px - 0.145, $x_to)}] [expr {$y - 0.1}] [expr {max($px + 0.145, $x_to)}] [expr {$y + 0.1}]
    rect via2 [expr {$px - 0.1}] [expr {$y - 0.1}] [expr {$px + 0.1}] [expr {$y + 0.1}]
    return $y
}

# metal2 from a device terminal to its rail. A strap to RP runs on past it to just above RN
# and stops there, so that the loads of the two stay within 0.6 fF of each other.
proc strap {x from rail} {
    global y
    set end $y($rail)
    if {$rail eq "RP"} {set end [expr {$y(RN) + 0.6}]}
    rect metal2 [expr {$x - 0.25}] $end [expr {$x + 0.25}] $from
    via via2 metal2 metal3 $x $y($rail)
}

# One device and its wiring. A terminal on a column node is lifted to the column's metal4 bar, any other
# terminal goes to its rail: drain on the left, source on the right.
proc place_switch {kind x y w l drain gate source} {
    global row_y
    device $kind $x $y $w $l
    set reach 1.0
    set half [expr {$l / 2 + 0.19}]
    foreach {px node side} [list [expr {$x - $half}] $drain -1 [expr {$x + $half}] $source 1] {
        if {[string match c?? $node]} {
            set run [pad_via $px $y $reach [expr {$px + $side * 0.9}]]
            via via3 metal3 metal4 [expr {$px + $side * 0.6}] $run
        } else {
            set sx [expr {$x + $side * 1.3}]
            set run [pad_via $px $y $reach $sx]
            via via2 metal2 metal3 $sx $run
            strap $sx $run $node
        }
    }
    set pad [expr {$y - $w / 2 - 0.22}]
    if {$kind eq "pmos"} {
        strap $x $pad $gate
    } else {
        # the n row's gate pad faces away from the rails, so it is led round the device on metal3
        set run [pad_via $x $pad -0.8 [expr {$x - 2.6}]]
        via via2 metal2 metal3 [expr {$x - 2.6}] $run
        strap [expr {$x - 2.6}] $run $gate
    }
}

load pvcn -silent
snap internal
set count 0

# geometry
set pitch 14.0
set columns 8
set cap_y 40.0
set row_y 26.0
set width [expr {$pitch * $columns}]

# the three inverters that drive the injection dummies stand left of the first column, 5 um apart
set inverter_x {-4.5 -9.5 -14.5}
set left -21.0

# rails on metal3, top to bottom; each device strap drops to its rail
# REFP and REFN, and RP and RN, each have a quiet rail on both sides, the same kind on both, so that
# the switching gate rails couple into neither and the pair sees equal wiring. RP and RN sit between
# empty tracks (-), since their wiring capacitance divides every level before the followers.
# Lower case rails are inner nets.
set rails {VDDA REFP VCM REFN VSSA F1_B F2_B F3_B f1 f2 f3 RVCM_B R1P_B R1N_B R2P_B R2N_B R3P_B R3N_B VDDA - RP - VSSA
           - RN - VDDA VSSA}
set rail_y 22.0
foreach rail $rails {
    if {$rail eq "-"} {
        set rail_y [expr {$rail_y - 1.0}]
        continue
    }
    lappend ys($rail) $rail_y
    if {![info exists y($rail)]} {
        set y($rail) $rail_y
        if {[string is upper [string index $rail 0]]} {
            rect metal3 $left [expr {$rail_y - 0.2}] [expr {$left + 0.4}] [expr {$rail_y + 0.2}]
            box ${left}um [expr {$rail_y - 0.2}]um [expr {$left + 0.4}]um [expr {$rail_y + 0.2}]um
            label $rail FreeSans 0.2um 0 0 0 c metal3
            port make
        }
    }
    rect metal3 $left [expr {$rail_y - 0.2}] [expr {$width + 1.0}] [expr {$rail_y + 0.2}]
    set rail_y [expr {$rail_y - 1.0}]
}
set low_vssa [lindex $ys(VSSA) end]
set tie_y [expr {$low_vssa - 1.2}]
set n_row_y [expr {$tie_y - 2.2}]

# supply rails joined by metal2 at the ends, VDDA on the left and VSSA on the right
foreach {net x} [list VDDA [expr {$left + 0.2}] VSSA [expr {$width + 0.8}]] {
    rect metal2 [expr {$x - 0.25}] [lindex $ys($net) end] [expr {$x + 0.25}] [lindex $ys($net) 0]
    foreach rail_y $ys($net) {via via2 metal2 metal3 $x $rail_y}
}

# capacitors: dummy, 1P 2P 3P 3N 2N 1N, dummy
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$pitch * $i + $pitch / 2}]
    box position [expr {$x - 6.35}]um [expr {$cap_y - 6.35}]um
    magic::gencell sg13g2::cap_cmim cap$i w 11.5 l 11.5
}

# bottom plates joined along the top edge, to VSSA at the right end
rect metal5 0.65 46.35 [expr {$width - 0.65}] 48.35
rect metal5 [expr {$width - 1.35}] 46.35 [expr {$width + 2.35}] 48.35
rect metal3 [expr {$width + 1.0}] [expr {$y(VSSA) - 0.2}] [expr {$width + 2.3}] [expr {$y(VSSA) + 0.2}]
rect metal3 [expr {$width + 1.5}] $y(VSSA) [expr {$width + 2.3}] 47.6
via via3 metal3 metal4 [expr {$width + 1.9}] 46.4
rect metal4 [expr {$width + 1.6}] 46.4 [expr {$width + 2.2}] 47.6
via via4 metal4 metal5 [expr {$width + 1.9}] 47.6

# switches of a column: sampling switch, its injection dummy and the two selectors
# The rail strap of the inner selector runs between the dummy's gate and its own gate, that of the
# outer one between the two selector gates. A p column puts its RP selector inside and an n column
# its RN selector, so that every selector gate rail lies beside RP and RN equally often.
set nodes {c1p c2p c3p c3n c2n c1n}
for {set i 1} {$i <= 6} {incr i} {
    set node [lindex $nodes [expr {$i - 1}]]
    set k [string index $node 1]
    set xc [expr {$pitch * $i + $pitch / 2}]
    if {[string index $node 2] eq "p"} {
        lassign [list REFP RP R${k}P_B RN R${k}N_B] reference inner inner_gate outer outer_gate
    } else {
        lassign [list REFN RN R${k}P_B RP R${k}N_B] reference inner inner_gate outer outer_gate
    }
    place_switch pmos [expr {$xc - 5.25}] $row_y 1.3 0.32 $node F${k}_B $reference
    place_switch pmos [expr {$xc - 1.75}] $row_y 0.65 0.32 $node f$k $node
    place_switch pmos [expr {$xc + 1.75}] $row_y 1.0 1.0 $inner $inner_gate $node
    place_switch pmos [expr {$xc + 5.25}] $row_y 1.0 1.0 $outer $outer_gate $node
}

# dummy columns: the zero switches
foreach {i zero_rail} {0 RP 7 RN} {
    place_switch pmos [expr {$pitch * $i + $pitch / 2}] $row_y 1.0 1.0 $zero_rail RVCM_B VCM
}

foreach x $inverter_x k {1 2 3} {
    place_switch pmos $x $row_y 0.6 0.13 f$k F${k}_B VDDA
    place_switch nmos $x $n_row_y 0.6 0.13 f$k F${k}_B VSSA
}

rect nwell [expr {$left + 0.5}] 24.6 [expr {$width + 0.5}] 27.6

# top plates: a tab below each capacitor down to metal4, which joins the column's drains,
# or for a dummy runs down to VSSA
for {set i 0} {$i < $columns} {incr i} {
    set xc [expr {$pitch * $i + $pitch / 2}]
    if {$i == 0 || $i == $columns - 1} {
        rect metal4 [expr {$xc - 0.3}] $y(VSSA) [expr {$xc + 0.3}] 30.5
        via via3 metal3 metal4 $xc $y(VSSA)
    } else {
        set bar [expr {$row_y + 0.8}]
        rect metal4 [expr {$xc - 6.5}] [expr {$bar - 0.3}] [expr {$xc + 6.5}] [expr {$bar + 0.3}]
        rect metal4 [expr {$xc - 0.3}] $bar [expr {$xc + 0.3}] 30.5
    }
    via via4 metal4 metal5 $xc 30.2
    rect metal5 [expr {$xc - 0.9}] 29.6 [expr {$xc + 0.9}] 32.3
    via via5 metal5 metal6 $xc 31.4
    rect metal6 [expr {$xc - 1.0}] 30.5 [expr {$xc + 1.0}] 34.5
}

# well taps between columns and left of the inverters, to VDDA
for {set i -1} {$i <= $columns} {incr i} {
    set x [expr {$i < 0 ? $left + 1.0 : $pitch * $i}]
    rect ntapc [expr {$x - 0.2}] [expr {$row_y - 0.2}] [expr {$x + 0.2}] [expr {$row_y + 0.2}]
    rect metal1 [expr {$x - 0.3}] [expr {$row_y - 0.3}] [expr {$x + 0.3}] [expr {$row_y + 0.3}]
    via via1 metal1 metal2 $x $row_y
    strap $x $row_y VDDA
}

# substrate ties under the rails, to the lowest VSSA rail
for {set i -1} {$i <= $columns} {incr i} {
    set x [expr {$i < 0 ? $left + 1.0 : $pitch * $i}]
    rect ptap [expr {$x - 0.35}] [expr {$tie_y - 0.35}] [expr {$x + 0.35}] [expr {$tie_y + 0.35}]
    rect ptapc [expr {$x - 0.15}] [expr {$tie_y - 0.15}] [expr {$x + 0.15}] [expr {$tie_y + 0.15}]
    rect metal1 [expr {$x - 0.3}] [expr {$tie_y - 0.3}] [expr {$x + 0.3}] [expr {$tie_y + 0.3}]
    via via1 metal1 metal2 $x $tie_y
    rect metal2 [expr {$x - 0.25}] $tie_y [expr {$x + 0.25}] $low_vssa
    via via2 metal2 metal3 $x $low_vssa
}

write_checked
