# Magic script: draws core_res, sizes from its netlist.
# Run from the project root after make netlist.

set out build/layout
file mkdir $out

# RESISTORS AND CAPACITORS
# Every resistor is drawn as segments of about SEGMENT um in series. The kit counts two contact heads in each
# device, so the segments are shortened to keep the extra heads out of the total: at 35 ohm um a head and
# 260 ohm a square, one head pair is worth 0.27 um of body at any width.
set SEGMENT 60.0
set HEAD_UM 0.2692
set resistors {}
set capacitors {}
set handle [open build/cells/core_res.spice]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^X(R\w+)\s+(\S+)\s+(\S+)\s+VSS\s+rppd\s+w=([0-9.e-]+)\s+l=([0-9.e-]+)} $line -> name a b w l]} {
        lappend resistors [list $name $a $b [expr {$w * 1e6}] [expr {$l * 1e6}]]
    } elseif {[regexp {^XCFF\w*\s+X\s+B\s+cap_cmim\s+w=([0-9.e-]+)\s+l=([0-9.e-]+)} $line -> w l]} {
        lappend capacitors [list [expr {$w * 1e6}] [expr {$l * 1e6}]]
    }
}
close $handle
if {[llength $resistors] != 6 || [llength $capacitors] == 0} {
    error "core_res netlist: [llength $resistors] resistors and [llength $capacitors] capacitors"
}

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_box {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            paint_box metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        paint_box via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Places an rppd segment centred at (x, 0).
proc segment {name w l x} {
    box ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    set bbox [box values]
    move [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um [expr {-([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    select clear
}

load core_res
snap user

# ORDER OF SEGMENTS
# Half the segments of every resistor are spread evenly over the left half of the row, odd ones go to the
# middle, and the right half mirrors the left, so every resistor has its centroid at the centre of the row.
set counts [dict create]
set lengths [dict create]
foreach resistor $resistors {
    lassign $resistor name a b w l
    set n [expr {max(1, int(round($l / $SEGMENT)))}]
    dict set counts $name $n
    dict set lengths $name [expr {($l - ($n - 1) * $HEAD_UM) / $n}]
}
set half {}
set placed [dict create]
set total_half 0
dict for {name n} $counts { incr total_half [expr {$n / 2}]; dict set placed $name 0 }
for {set j 0} {$j < $total_half} {incr j} {
    set best ""
    set best_deficit -1e9
    dict for {name n} $counts {
        set want [expr {($j + 0.5) * ($n / 2) / double($total_half)}]
        set deficit [expr {$want - [dict get $placed $name]}]
        if {[dict get $placed $name] < $n / 2 && $deficit > $best_deficit} {
            set best $name
            set best_deficit $deficit
        }
    }
    lappend half $best
    dict incr placed $best
}
set middle {}
dict for {name n} $counts { if {$n % 2} { lappend middle $name } }
set order [concat $half $middle [lreverse $half]]

# SEGMENT ROW
set pitch 4.0
set x 0.0
set positions [dict create]
set dummy_w [lindex $resistors 0 3]
set dummy_l [dict get $lengths [lindex $resistors 0 0]]
segment DUMMY_L $dummy_w $dummy_l $x
set dummies [list [list $x $dummy_w $dummy_l]]
set k 0
foreach name $order {
    set x [expr {$x + $pitch}]
    set resistor [lsearch -inline -index 0 $resistors $name]
    lassign $resistor - a b w l
    segment ${name}_$k $w [dict get $lengths $name] $x
    dict lappend positions $name $x
    incr k
}
set x [expr {$x + $pitch}]
segment DUMMY_R $dummy_w $dummy_l $x
lappend dummies [list $x $dummy_w $dummy_l]
set row_right [expr {$x + 3.0}]
set row_left -3.0

# TRACKS
# Above and below the row, each resistor has a Metal3 track for the links of its own chain, and each net a
# track that runs to its trunk on the right. Heads reach the tracks through Metal2 jogs over their own column.
set names {}
foreach resistor $resistors { lappend names [lindex $resistor 0] }
set nets {VREF X TOP B C Z VSS}
set max_l 0
dict for {name length} $lengths { set max_l [expr {max($max_l, $length)}] }
set head_y [expr {$max_l / 2.0 + 0.24}]
set track [dict create]
set i 0
foreach item [concat $names $nets] {
    dict set track $item [expr {$head_y + 3.0 + 0.9 * $i}]
    incr i
}
set bus_x0 [expr {$row_right + 4.0}]
set bus [dict create]
set i 0
foreach net $nets {
    dict set bus $net [expr {$bus_x0 + 1.5 * $i}]
    incr i
}

# A head at (x, side) of a segment of length l, brought to the track of item on that side.
proc head_to_track {x l side item} {
    global track
    set y [expr {$side * ($l / 2.0 + 0.24)}]
    set ty [expr {$side * [dict get $track $item]}]
    paint_box metal2 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    paint_box via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
}

set used_tracks {}
foreach resistor $resistors {
    lassign $resistor name a b w l
    set xs [dict get $positions $name]
    set length [dict get $lengths $name]
    set n [llength $xs]
    # the chain runs from a at the lower head of its first segment, alternately through upper and lower links
    head_to_track [lindex $xs 0] $length -1 $a
    lappend used_tracks [list $a -1]
    for {set s 1} {$s < $n} {incr s} {
        set side [expr {$s % 2 == 1 ? 1 : -1}]
        head_to_track [lindex $xs [expr {$s - 1}]] $length $side $name
        head_to_track [lindex $xs $s] $length $side $name
        set ty [expr {$side * [dict get $track $name]}]
        paint_box metal3 [expr {[lindex $xs [expr {$s - 1}]] - 0.2}] [expr {$ty - 0.2}] [expr {[lindex $xs $s] + 0.2}] [expr {$ty + 0.2}]
    }
    set side [expr {$n % 2 == 1 ? 1 : -1}]
    head_to_track [lindex $xs end] $length $side $b
    lappend used_tracks [list $b $side]
}
foreach dummy $dummies {
    lassign $dummy x w l
    head_to_track $x $l 1 VSS
    head_to_track $x $l -1 VSS
}
lappend used_tracks {VSS 1} {VSS -1}
foreach used [lsort -unique $used_tracks] {
    lassign $used net side
    set ty [expr {$side * [dict get $track $net]}]
    set tx [dict get $bus $net]
    paint_box metal3 $row_left [expr {$ty - 0.2}] [expr {$tx + 0.3}] [expr {$ty + 0.2}]
    via_stack $tx $ty 3 4
}

# SUBSTRATE RING
set ring_y [expr {[dict get $track VSS] + 2.0}]
set x1 [expr {$row_left - 3.0}]
set x2 [expr {$row_right + 1.0}]
set y1 [expr {-$ring_y - 2.0}]
set y2 [expr {$ring_y + 2.0}]
foreach layer {psd psc} near {0.0 0.3} far {1.5 1.2} {
    paint_box $layer [expr {$x1 + $near}] [expr {$y1 + $near}] [expr {$x1 + $far}] [expr {$y2 - $near}]
    paint_box $layer [expr {$x1 + $near}] [expr {$y1 + $near}] [expr {$x2 - $near}] [expr {$y1 + $far}]
    paint_box $layer [expr {$x1 + $near}] [expr {$y2 - $far}] [expr {$x2 - $near}] [expr {$y2 - $near}]
    paint_box $layer [expr {$x2 - $far}] [expr {$y1 + $near}] [expr {$x2 - $near}] [expr {$y2 - $near}]
}
via_stack [expr {$x2 - 0.75}] [expr {$y1 + 0.75}] 1 3
paint_box metal3 [expr {$x2 - 1.0}] [expr {$y1 + 0.55}] [expr {[dict get $bus VSS] + 0.3}] [expr {$y1 + 0.95}]
via_stack [dict get $bus VSS] [expr {$y1 + 0.75}] 3 4

# FEED-FORWARD CAPACITOR
# Top plates (X) through TopVia1 to a Metal5 pad on the X trunk, bottom plates (Metal5) run left to B.
set cap_x [expr {[lindex [dict values $bus] end] + 6.0}]
set cap_y [expr {$y1 + 4.0}]
set cap_top -1e9
set k 0
foreach capacitor $capacitors {
    lassign $capacitor cw cl
    set cx [expr {$cap_x + $cw / 2.0 + 0.6}]
    box ${cx}um ${cap_y}um ${cx}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim CFF$k w $cw l $cl
    select cell CFF$k
    set bbox [box values]
    move [expr {$cx - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um [expr {$cap_y + $cl / 2.0 - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    select clear
    set cap_top [expr {max($cap_top, $cap_y + $cl + 0.6)}]
    set cap_x [expr {$cap_x + $cw + 3.0}]
    incr k
}
set b_x [dict get $bus B]
set x_x [dict get $bus X]
paint_box metal5 [expr {$b_x - 0.5}] [expr {$cap_y - 3.0}] [expr {$cap_x - 2.4}] [expr {$cap_y - 0.3}]
paint_box via4 [expr {$b_x - 0.3}] [expr {$cap_y - 2.3}] [expr {$b_x + 0.3}] [expr {$cap_y - 1.7}]
paint_box metal5 [expr {$x_x - 0.5}] [expr {$cap_top + 2.0}] [expr {$x_x + 1.5}] [expr {$cap_top + 4.0}]
paint_box via4 [expr {$x_x - 0.3}] [expr {$cap_top + 2.7}] [expr {$x_x + 0.3}] [expr {$cap_top + 3.3}]
paint_box via5 [expr {$x_x + 0.4}] [expr {$cap_top + 2.6}] [expr {$x_x + 1.2}] [expr {$cap_top + 3.4}]
paint_box metal6 [expr {$x_x - 0.4}] [expr {$cap_top - 2.0}] [expr {$cap_x - 3.0}] [expr {$cap_top + 5.0}]

# TRUNKS AND PORTS
set bus_top [expr {max($y2, $cap_top + 6.0)}]
dict for {net tx} $bus {
    paint_box metal4 [expr {$tx - 0.3}] $y1 [expr {$tx + 0.3}] $bus_top
    label_box $net metal4 [expr {$tx - 0.3}] [expr {$bus_top - 1.0}] [expr {$tx + 0.3}] $bus_top
}

gds write $out/core_res.gds
quit -noprompt
