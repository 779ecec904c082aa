# painting helpers of the drawn blocks

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {type lower upper x y} {
    set half 0.15
    set metal 0.25
    if {$type eq "via5"} {set half 0.31; set metal 0.9}
    rect $lower [expr {$x - $half - 0.1}] [expr {$y - $half - 0.1}] [expr {$x + $half + 0.1}] [expr {$y + $half + 0.1}]
    rect $upper [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic's own DRC count on the top cell, then the GDS to the path that ends the command line
proc write_checked {} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc count: $errors"
    foreach {reason boxes} [drc listall why] {puts "drc: [llength $boxes] x $reason, first at [lindex $boxes 0]"}
    set out [lindex $::argv end]
    file mkdir [file dirname $out]
    gds write $out
    quit -noprompt
}
