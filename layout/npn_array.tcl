# Magic script: draws npn_array from the placement plan in cells/make_arrays.py.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/npn_array.tcl

set root [pwd]
set out build/layout
file mkdir $out

# KIT CELL
# The kit's own npn13G2 from sg13g2_pr.gds passes the kit's deck; Magic's generator does not.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# PLAN
set plan {}
set handle [open $root/cells/make_arrays.py]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^#\|\s+\d+\s+(.*)$} $line -> places]} {
        lappend plan [regexp -all -inline {\S} $places]
    }
}
close $handle
set rows [llength $plan]
set columns [llength [lindex $plan 0]]
if {$rows != 20 || $columns != 20} { error "placement plan is $rows x $columns, expected 20 x 20" }

# GEOMETRY, um
set pitch 8.0
set track_y {A 2.40 C 3.00 Z 3.60}
set trunk_x {A 4.0 C 6.0 Z 8.0}
set right [expr {($columns - 1) * $pitch + 3.35}]
set top [expr {($rows - 1) * $pitch}]

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load npn_array
snap user

# DEVICES
# Row 0 of the plan is the top row. Each unit is diode connected by a Metal1 bar from base to collector.
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($rows - 1 - $r) * $pitch}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch}]
        set place [lindex $plan $r $c]
        getcell npn13G2 child 0 0 parent ${x}um ${y}um
        paint_box metal1 [expr {$x + 0.90}] [expr {$y - 1.26}] [expr {$x + 1.20}] [expr {$y + 2.30}]
        if {$place eq "D"} {
            # dummy: base strap to the emitter plate, so every pin is on VSS
            paint_box via1 [expr {$x - 0.15}] [expr {$y - 1.26}] [expr {$x + 0.15}] [expr {$y - 1.02}]
            paint_box metal2 [expr {$x - 0.30}] [expr {$y - 1.26}] [expr {$x + 0.30}] [expr {$y - 0.70}]
            continue
        }
        set net [dict get {A A C C Z Z} $place]
        set ty [dict get $track_y $net]
        paint_box via1 [expr {$x + 0.90}] [expr {$y + 1.95}] [expr {$x + 1.20}] [expr {$y + 2.25}]
        paint_box metal2 [expr {$x + 0.90}] [expr {$y + 1.90}] [expr {$x + 1.20}] [expr {$y + $ty + 0.15}]
        paint_box via2 [expr {$x + 0.90}] [expr {$y + $ty - 0.15}] [expr {$x + 1.20}] [expr {$y + $ty + 0.15}]
    }

    # emitter rail and the three net tracks of the row
    paint_box metal2 -6.0 [expr {$y - 0.30}] [expr {$right + 1.0}] [expr {$y + 0.30}]
    foreach net {A C Z} {
        set ty [expr {$y + [dict get $track_y $net]}]
        set tx [expr {$right + [dict get $trunk_x $net]}]
        paint_box metal3 0.5 [expr {$ty - 0.15}] [expr {$tx + 0.3}] [expr {$ty + 0.15}]
        paint_box via3 [expr {$tx - 0.3}] [expr {$ty - 0.15}] [expr {$tx + 0.3}] [expr {$ty + 0.15}]
    }
}

# SUBSTRATE RING
# The units' own p+ rings carry no contact, so a contacted ring ties the substrate to VSS. Via1 stays off the
# diffusion, where Magic would turn the strip into one large contact.
set ring_left -5.6
set ring_bottom -5.6
set ring_top [expr {$top + 5.6}]
set ring_right [expr {$right + 2.0}]
foreach layer {psd psc} inset {0.0 0.3} {
    set x1 [expr {$ring_left + $inset}]
    set y1 [expr {$ring_bottom + $inset}]
    set x2 [expr {$ring_right - $inset}]
    set y2 [expr {$ring_top - $inset}]
    paint_box $layer $x1 $y1 [expr {$ring_left + 1.0 - $inset}] $y2
    paint_box $layer $x1 $y1 $x2 [expr {$ring_bottom + 1.0 - $inset}]
    paint_box $layer $x1 [expr {$ring_top - 1.0 + $inset}] $x2 $y2
    paint_box $layer [expr {$ring_right - 1.0 + $inset}] $y1 $x2 $y2
}
paint_box metal1 -7.0 -4.0 [expr {$ring_left + 0.7}] [expr {$top + 4.0}]
for {set y -4.0} {$y < $top + 4.0} {set y [expr {$y + 2.0}]} {
    paint_box via1 -6.8 $y -6.2 [expr {$y + 0.6}]
}

# TRUNKS AND PORTS
paint_box metal2 -7.0 -4.0 -6.0 [expr {$top + 4.0}]
foreach net {A C Z} {
    set tx [expr {$right + [dict get $trunk_x $net]}]
    paint_box metal4 [expr {$tx - 0.5}] 0.0 [expr {$tx + 0.5}] [expr {$top + 3.9}]
    box [expr {$tx - 0.5}]um [expr {$top + 3.0}]um [expr {$tx + 0.5}]um [expr {$top + 3.9}]um
    label $net FreeSans 0.5 0 0 0 c metal4
    port make
}
box -7.0um 0um -6.0um 1um
label VSS FreeSans 0.5 0 0 0 c metal2
port make

gds write $out/npn_array.gds
quit -noprompt
