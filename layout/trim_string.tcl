# Magic script: draws trim_string from its netlist, one rppd segment per row with a dummy at each end.
# Run from the project root after make netlist.

set out build/layout
file mkdir $out

# SEGMENTS
# Sizes come from the xschem netlist, so a regraded string needs only a rerun.
set segments {}
set handle [open build/cells/trim_string.spice]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^XR(\d+)\s+(\S+)\s+(\S+)\s+VSS\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> k high low w l]} {
        lappend segments [list $k $high $low $w $l]
    }
}
close $handle
set segments [lsort -integer -index 0 $segments]
if {[llength $segments] != 32} { error "trim_string netlist has [llength $segments] segments, expected 32" }

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places a segment with its centre at (0, y) and returns the centres of its lower and upper heads. The generated
# cell has its origin at the centre of its poly, which is what Magic reports as its box.
proc segment {name w l y} {
    box 0um ${y}um 0um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    set bbox [box values]
    set dx [expr {-([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    move ${dx}um ${dy}um
    select clear
    return [list [expr {$y - $l / 2.0 - 0.24}] [expr {$y + $l / 2.0 + 0.24}]]
}

load trim_string
snap user

# STRING
# Segment k runs from T(k-1) at its lower head to Tk at its upper head, and the last one ends at TOP. Cells sit
# 0.8 um apart beyond their poly heads (0.43 um past the body), so that the EXTBlock of neighbours keeps 0.31 um.
set width [lindex $segments 0 3]
set half [expr {$width / 2.0}]
set reach 0.43
set gap 0.8

set dummy_l [lindex $segments 0 4]
set y 0.0
set dummy_low_heads [segment dummy_low $width $dummy_l $y]
set edge [expr {$y + $dummy_l / 2.0 + $reach + $gap}]
set previous_top {}
foreach segment $segments {
    lassign $segment k high low w l
    if {$w != $width} { error "segment $k is $w um wide, the string is $width um" }
    set y [expr {$edge + $reach + $l / 2.0}]
    lassign [segment seg$k $w $l $y] lower upper
    if {$previous_top ne ""} {
        paint_box metal1 [expr {-$half + 0.1}] [expr {$previous_top - 0.1}] [expr {$half - 0.1}] [expr {$lower + 0.1}]
    }
    box [expr {-$half + 0.3}]um [expr {$lower - 0.1}]um [expr {-$half + 2.0}]um [expr {$lower + 0.1}]um
    label $low FreeSans 0.3 0 0 0 c metal2
    port make
    set previous_top $upper
    set edge [expr {$y + $l / 2.0 + $reach + $gap}]
}
box [expr {-$half + 0.3}]um [expr {$previous_top - 0.1}]um [expr {-$half + 2.0}]um [expr {$previous_top + 0.1}]um
label TOP FreeSans 0.3 0 0 0 c metal2
port make
set dummy_l [lindex $segments end 4]
set y [expr {$edge + $reach + $dummy_l / 2.0}]
set dummy_high_heads [segment dummy_high $width $dummy_l $y]
set string_top [expr {$y + $dummy_l / 2.0 + $reach}]
set string_bottom [expr {-[lindex $segments 0 4] / 2.0 - $reach}]

# SUBSTRATE RING
# pSD of the segments reaches 0.18 um past their poly; the ring keeps 2 um clear of it.
set x1 [expr {-$half - 4.0}]
set x2 [expr {$half + 4.0}]
set y1 [expr {$string_bottom - 4.0}]
set y2 [expr {$string_top + 4.0}]
foreach layer {psd psc} inset {0.0 0.3} {
    paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + 1.0 - $inset}] [expr {$y2 - $inset}]
    paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + 1.0 - $inset}]
    paint_box $layer [expr {$x1 + $inset}] [expr {$y2 - 1.0 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    paint_box $layer [expr {$x2 - 1.0 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# DUMMIES TO VSS
foreach head [concat $dummy_low_heads $dummy_high_heads] {
    paint_box metal1 [expr {$x1 + 0.3}] [expr {$head - 0.14}] [expr {-$half + 0.5}] [expr {$head + 0.14}]
}
box [expr {$x1 + 0.3}]um [expr {$y1 + 2.0}]um [expr {$x1 + 0.7}]um [expr {$y1 + 3.0}]um
label VSS FreeSans 0.3 0 0 0 c metal1
port make

gds write $out/trim_string.gds
quit -noprompt
