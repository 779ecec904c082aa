# comparator: rows of kit devices, each row with a metal3 channel for its sources and drains above and one
# for its gates below, nets joined between channels by metal4 spines

source [file join [file dirname [info script]] shapes.tcl]

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# The generator draws a device about its centre on the 5 nm grid, so a width or length of an odd number of
# 5 nm steps comes out 5 nm larger.
proc drawn {size} {
    return [expr {ceil($size * 100 - 1e-6) / 100.0}]
}

# device table from the schematic
set deck [open [file join [file dirname [file normalize [info script]]] .. spice comparator.spice]]
while {[gets $deck line] >= 0} {
    if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(\w+)\s+(.*)$} $line -> name d g s b kind rest]} {
        continue
    }
    regexp {w=([0-9.]+)u} $rest -> w
    regexp {l=([0-9.]+)u} $rest -> l
    regexp {ng=([0-9]+)} $rest -> ng
    set device($name) [list $kind $d $g $s [drawn $w] [drawn $l] $ng]
}
close $deck

# placement
# A name placed as NAME/2 is one half of a device of even ng, and ~ mirrors a device about its own centre. The
# offset cells' xa halves fill the left of the quad's rows, and their xb halves repeat them mirrored on the right,
# each current source beside its own switch.
# A well tap after every second cell keeps each p diffusion within 20 um of a tap. The tail cut's gates stand at
# the ends of the latch rows, since deca and decb drawn down to the bias rows carried 55 fF each.
proc cells {bits} {
    set items {}
    foreach bit $bits {
        if {[llength $items] == 4} {lappend items tap}
        lappend items XMK${bit}A XMU${bit}A
    }
    return $items
}

proc mirror {items} {
    set mirrored {}
    foreach item [lreverse $items] {
        lappend mirrored [expr {$item eq "tap" ? "tap" : "~[regsub {A$} $item B]"}]
    }
    return $mirrored
}

proc cell_row {outer centre} {
    return [concat tap $outer tap $centre tap [mirror $outer] tap]
}

# The quad's second row is its first turned about the centre, so the two halves of each input device share
# one centroid, and the devices of each tail sit side by side in every row. In the last row a substrate tie
# stands on each side of XMBU, so that every part of its 30 um channel lies within 20 um of a tie (LU.b).
set rows [list \
    nmos {tap XMEN1 XMEN2 XMEN3 tap XMS4 XMS3 XMDAN XMROA XMRXA XMLNA ~XMLNB ~XMRXB ~XMROB ~XMDBN ~XMR3 ~XMR4 tap} \
    pmos {tap XMEP1 XMEP2 tap XMS2 XMS1 XMDAP XMLPA ~XMLPB ~XMDBP ~XMR1 ~XMR2 tap XMEP3 tap} \
    pmos [cell_row [cells {5 6 0 1}] {XM1/2 XM3/2 XM2/2 XM4/2}] \
    pmos [cell_row [cells {7 2 3 4}] {~XM4/2 ~XM2/2 ~XM3/2 ~XM1/2}] \
    pmos {tap XMAP XMSP XMKP ~XMKN ~XMSN ~XMAN tap} \
    pmos {tap XMCKP XMBP XMDU XMI0P XMI1P XMI2P tap
          XMI3P XMI4P XMI6P XMO1P XMO2P XMIS1P XMA1P XMA2P XMIS3P tap} \
    nmos {tap XMCKN XMBN tap XMBU XMI0N XMI1N XMI2N tap
          XMI3N XMI4N XMI6N XMO1N XMO2N XMIS1N XMA1N XMA2N XMIS3N tap}]

# geometry
load comparator -silent
snap internal
box 0um 0um 1um 1um
set count 0
set pitch 0.5
array set side {pmos 0.65 nmos 0.34}
array set spacing {pmos -0.3 nmos 0.3}
array set supply {pmos VDDA nmos VSSA}

# kind, finger width, length, fingers, drain, gate, source and mirror flag of a placed item
proc item_info {item} {
    global device
    set flip [string match ~* $item]
    set name [string trimleft $item ~]
    set half [string match */2 $name]
    set name [lindex [split $name /] 0]
    lassign $device($name) kind d g s w l ng
    set nf [expr {$half ? $ng / 2 : $ng}]
    return [list $kind [expr {$w / $ng}] $l $nf $d $g $s $flip]
}

proc item_width {kind item} {
    global side
    if {$item eq "tap"} {return 1.0}
    lassign [item_info $item] kind w l nf
    return [grid [expr {$nf * $l + ($nf - 1) * 0.38 + 2 * $side($kind)}]]
}

# nets of each row's two channels, and the tallest finger
set row_count [expr {[llength $rows] / 2}]
for {set r 0} {$r < $row_count} {incr r} {
    set kind [lindex $rows [expr {2 * $r}]]
    set items [lindex $rows [expr {2 * $r + 1}]]
    set terminals($r) [list $supply($kind)]
    set gates($r) {}
    set tallest($r) 1.0
    set width($r) 0.0
    foreach item $items {
        set width($r) [expr {$width($r) + [item_width $kind $item] + $spacing($kind)}]
        if {$item eq "tap"} continue
        lassign [item_info $item] kind w l nf d g s
        foreach net [list $d $s] {
            if {[lsearch -exact $terminals($r) $net] < 0} {lappend terminals($r) $net}
        }
        if {[lsearch -exact $gates($r) $g] < 0} {lappend gates($r) $g}
        set tallest($r) [expr {max($tallest($r), $w)}]
    }
}

# Every channel carries the gate, input and latch nets next to its row, each with an empty track beside it,
# then a VSSA track that shields them from the clock and code nets beyond it. The clock nets keep an empty
# track on either side as well.
# The members of each pair take turns to lie nearer the row from one row to the next, so that their straps
# are equally long over the block.
set quiet {xa xb outa outb tailp tailn GSP GSN GRP GRN mp mn vbp NBD}
set loud {CLKC clkb swg}
proc channel_order {nets r} {
    global quiet loud
    set order $quiet
    if {$r % 2} {
        set order [string map {xa xb xb xa outa outb outb outa tailp tailn tailn tailp GSP GSN GSN GSP GRP GRN GRN GRP
                               mp mn mn mp} $quiet]
    }
    set first {}
    foreach net $order {
        if {$net in $nets} {lappend first $net -}
    }
    set rest {}
    foreach net $nets {
        if {$net in $loud} {
            lappend rest - $net -
        } elseif {$net ni $quiet && $net ne "VSSA"} {
            lappend rest $net
        }
    }
    return [concat $first VSSA $rest]
}
for {set r 0} {$r < $row_count} {incr r} {
    set terminals($r) [channel_order $terminals($r) $r]
    set gates($r) [channel_order $gates($r) $r]
}

# rows from the top down: terminal channel, devices, gate channel
set y_cursor 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set tracks [llength $terminals($r)]
    set row_top [grid [expr {$y_cursor - 0.8 - ($tracks - 1) * $pitch - 0.8}]]
    for {set i 0} {$i < $tracks} {incr i} {
        set track_y($r,[lindex $terminals($r) $i]) [expr {$row_top + 0.8 + $i * $pitch}]
    }
    unset -nocomplain track_y($r,-)
    set base($r) [grid [expr {$row_top - 0.545 - $tallest($r) - 0.4}]]
    set tracks [llength $gates($r)]
    for {set i 0} {$i < $tracks} {incr i} {
        set gate_y($r,[lindex $gates($r) $i]) [expr {$base($r) - 0.9 - $i * $pitch}]
    }
    unset -nocomplain gate_y($r,-)
    set y_cursor [expr {$base($r) - 0.9 - ($tracks - 1) * $pitch - 0.5}]
}

# metal2 strap from a pad to a channel track, with its via2
proc strap {x from to} {
    set end [expr {$to + ($to > $from ? 0.15 : -0.15)}]
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $end
    rect via2 [expr {$x - 0.1}] [expr {$to - 0.1}] [expr {$x + 0.1}] [expr {$to + 0.1}]
}

proc reach {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

proc place_tap {kind r x} {
    global base track_y supply
    set y [expr {$base($r) + 0.865}]
    if {$kind eq "pmos"} {
        rect ntapc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    } else {
        rect ptap [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        rect ptapc [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via1 metal1 metal2 $x $y
    strap $x $y $track_y($r,$supply($kind))
    reach "$r,$supply($kind)" $x
}

# Every device's channel ends at the top of its row, so the source and drain straps are short.
# The generated device's bounding box starts at its left well or diffusion edge and at its lower gate pad,
# whose metal2 begins 5 nm above it. Source and drain columns alternate from the left, source first unless
# mirrored. Each is lifted to metal2 only above the channel and goes up to its track, so the fingers carry no
# metal2 beside each other. The gate pads are joined below the device and go down to their track.
# A short, narrow device gets its gate contact drawn here, 0.18 um further from the channel, because the
# generated one leaves its metal1 and metal2 too close to the source and drain contacts.
proc place_device {item r x0} {
    global count side base track_y gate_y tallest
    lassign [item_info $item] kind w l nf d g s flip
    set y0 [grid [expr {$base($r) + $tallest($r) - $w}]]
    if {$w < 0.6 && $l < 0.3} {
        set channel [expr {$y0 + 0.545}]
        set well [expr {$kind eq "pmos" ? 0.31 : 0.18}]
        box position ${x0}um [expr {$channel - $well}]um
        magic::gencell sg13g2::sg13_lv_$kind dev$count w $w l $l nf 1 topc 0 botc 0 viasrc 0 viadrn 0
        set x [grid [expr {$x0 + $side($kind) + $l / 2}]]
        set contact [expr {$channel - 0.4}]
        rect poly [expr {$x - $l / 2}] [expr {$contact + 0.1}] [expr {$x + $l / 2}] [expr {$channel - 0.1}]
        rect poly [expr {$x - 0.15}] [expr {$contact - 0.15}] [expr {$x + 0.15}] [expr {$contact + 0.15}]
        rect polycont [expr {$x - 0.08}] [expr {$contact - 0.08}] [expr {$x + 0.08}] [expr {$contact + 0.08}]
        rect metal1 [expr {$x - 0.215}] [expr {$contact - 0.105}] [expr {$x + 0.215}] [expr {$contact + 0.105}]
        rect metal2 [expr {$x - 0.1}] [expr {$contact - 0.145}] [expr {$x + 0.1}] [expr {$contact + 0.145}]
        rect via1 [expr {$x - 0.1}] [expr {$contact - 0.1}] [expr {$x + 0.1}] [expr {$contact + 0.1}]
        set y0 [expr {$contact - 0.145}]
    } else {
        set y0 [expr {$y0 + 0.18}]
        set channel [expr {$y0 + 0.365}]
        box position ${x0}um [expr {$y0 - 0.005}]um
        magic::gencell sg13g2::sg13_lv_$kind dev$count w $w l $l nf $nf topc 0 viasrc 0 viadrn 0
    }
    incr count

    set top [expr {$channel + $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [grid [expr {$x0 + $side($kind) - 0.19 + $k * ($l + 0.38)}]]
        set net [expr {(($flip ? $nf - $k : $k) % 2) ? $d : $s}]
        rect metal1 [expr {$x - 0.13}] [expr {$top - min($w / 2, 0.3)}] [expr {$x + 0.13}] [expr {$top + 0.45}]
        rect via1 [expr {$x - 0.1}] [expr {$top + 0.15}] [expr {$x + 0.1}] [expr {$top + 0.35}]
        strap $x [expr {$top + 0.1}] $track_y($r,$net)
        reach "$r,$net" $x
    }

    set first [expr {$x0 + $side($kind) + $l / 2}]
    set last [expr {$first + ($nf - 1) * ($l + 0.38)}]
    set x [grid [expr {($first + $last) / 2}]]
    if {$nf > 1} {
        rect metal2 [grid [expr {$first - 0.1}]] [expr {$y0 - 0.4}] [grid [expr {$last + 0.1}]] [expr {$y0 + 0.1}]
    }
    strap $x [expr {$y0 + 0.1}] $gate_y($r,$g)
    reach "g$r,$g" $x
}

set right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set kind [lindex $rows [expr {2 * $r}]]
    set x [grid [expr {-$width($r) / 2}]]
    set left $x
    foreach item [lindex $rows [expr {2 * $r + 1}]] {
        set item_w [item_width $kind $item]
        if {$item eq "tap"} {
            place_tap $kind $r [expr {$x + 0.5}]
        } else {
            place_device $item $r $x
        }
        set x [grid [expr {$x + $item_w + $spacing($kind)}]]
    }
    if {$kind eq "pmos"} {
        # Magic reads a p diffusion in a well narrower than 2.28 um back as a pnp, so no well is that narrow
        set well_top [expr {$base($r) + 0.545 + max($tallest($r), 1.2) + 0.5}]
        rect nwell [expr {$left - 0.3}] [expr {$base($r) - 0.4}] [expr {$x - $spacing($kind) + 0.3}] $well_top
    }
    reach "$r,VSSA" $left
    reach "$r,VSSA" $x
    reach "g$r,VSSA" $left
    reach "g$r,VSSA" $x
    set right [expr {max($right, $x)}]
}

# ports in the schematic's order
set deck [open [file join [file dirname [file normalize [info script]]] .. spice comparator.spice]]
while {[gets $deck line] >= 0} {
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} break
}
close $deck

# spines: every port, and every net found in more than one channel. The quiet nets run in a block on the
# block's axis, each between two VSSA spines with an empty slot on either side. Every other spine stands at
# the middle of its net's tracks, and the capacitor's two nets stand right of the rows.
foreach key [array names span] {
    set net [lindex [split $key ,] 1]
    incr channels($net)
    lassign $span($key) low high
    lappend middles($net) [expr {($low + $high) / 2}]
}
set block {VSSA}
foreach net {GSP GRP GSN GRN xa xb outa outb tailp tailn NBD} {
    if {$channels($net) > 1 || $net in $ports} {lappend block - $net - VSSA}
}
set first [expr {-([llength $block] - 1) / 2}]
foreach net $block {
    if {$net ne "-"} {lappend spine_x($net) [expr {$first * $pitch}]}
    set taken($first) 1
    incr first
}
foreach slot [list [expr {$first}] [expr {[lindex [lsort -integer [array names taken]] 0] - 1}]] {
    set taken($slot) 1
}
# The clock nets are placed first and keep an empty slot on either side, since a clock spine beside a code
# spine coupled 24 fF into it over the block's height.
set others [lsort [array names channels]]
foreach net $loud {
    set others [lsearch -all -inline -not -exact $others $net]
}
foreach net [concat $loud $others] {
    if {![info exists channels($net)]} continue
    if {($channels($net) == 1 && $net ni $ports) || [info exists spine_x($net)] || $net in {VDDA vbp}} continue
    set sum 0.0
    foreach middle $middles($net) {set sum [expr {$sum + $middle}]}
    set want [expr {round($sum / [llength $middles($net)] / $pitch)}]
    set clear [expr {$net in $loud ? 1 : 0}]
    for {set step 0} {[info exists taken($want)] || ($clear && ([info exists taken([expr {$want - 1}])]
            || [info exists taken([expr {$want + 1}])]))} {incr step} {
        set want [expr {$want + ($step % 2 ? $step : -$step)}]
    }
    set taken($want) 1
    if {$clear} {
        set taken([expr {$want - 1}]) 1
        set taken([expr {$want + 1}]) 1
    }
    set spine_x($net) [expr {$want * $pitch}]
}
set x [grid [expr {$right + 1.0}]]
foreach net {VDDA vbp} {
    set x [expr {$x + 0.5}]
    set spine_x($net) $x
    set x [expr {$x + 1.0}]
}
set spine_right $x

# tracks, with a via3 onto each of the net's spines
foreach key [array names span] {
    lassign [split $key ,] row net
    lassign $span($key) low high
    if {[string match g* $row]} {
        set y $gate_y([string range $row 1 end],$net)
    } else {
        set y $track_y($row,$net)
    }
    if {[info exists spine_x($net)]} {
        foreach spine $spine_x($net) {
            rect via3 [expr {$spine - 0.1}] [expr {$y - 0.1}] [expr {$spine + 0.1}] [expr {$y + 0.1}]
            set low [expr {min($low, $spine)}]
            set high [expr {max($high, $spine)}]
        }
        lappend spine_y($net) $y
    }
    set high [expr {max($high, $low + 0.5)}]
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
}

# tail bias capacitor right of the spines, its top plate on vbp and its bottom plate on VDDA
set cap_x [grid [expr {$spine_right + 2.0 + 15.6}]]
set cap_y -16.0
box position [expr {$cap_x - 15.6}]um [expr {$cap_y - 15.6}]um
magic::gencell sg13g2::cap_cmim cap0 w 30 l 30
lappend spine_y(VDDA) [expr {$cap_y - 8.0}]
via via4 metal4 metal5 $spine_x(VDDA) [expr {$cap_y - 8.0}]
rect metal5 $spine_x(VDDA) [expr {$cap_y - 8.5}] [expr {$cap_x - 15.0}] [expr {$cap_y - 7.5}]
lappend spine_y(vbp) [expr {$cap_y + 8.0}]
via via4 metal4 metal5 $spine_x(vbp) [expr {$cap_y + 8.0}]
set tab [expr {$cap_x - 17.0}]
rect metal5 $spine_x(vbp) [expr {$cap_y + 7.75}] $tab [expr {$cap_y + 8.25}]
via via5 metal5 metal6 $tab [expr {$cap_y + 8.0}]
rect metal6 [expr {$tab - 0.9}] [expr {$cap_y + 7.1}] [expr {$cap_x - 14.75}] [expr {$cap_y + 8.9}]

# spines on metal4, each port labelled at its spine's top
foreach net [array names spine_x] {
    set ys [lsort -real $spine_y($net)]
    set high [expr {$net in $ports ? 0.0 : [lindex $ys end] + 0.15}]
    foreach x $spine_x($net) {
        rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] $high
    }
}
foreach net $ports {
    set x [lindex $spine_x($net) end]
    box [expr {$x - 0.1}]um -0.4um [expr {$x + 0.1}]um 0.0um
    label $net FreeSans 0.2um 0 0 0 c metal4
    port make
}

puts "devices placed: $count"
write_checked
