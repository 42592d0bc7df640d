# Magic script: draws error_amp, sizes from its netlist.
# Run from the project root after make netlist.

set out build/layout
file mkdir $out

# DEVICE SIZES
# The netlist gives every size, so a resized amplifier needs only a rerun. The Miller capacitor may be split into
# parallel devices of at most 30 um a side, which is as large as Magic draws one. A series input resistor (RIN),
# where there is one, puts the A gates on its far end.
set sizes [dict create]
set gates [dict create]
set bodies [dict create]
set resistors [dict create]
set capacitors {}
set handle [open build/cells/error_amp.spice]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^X(M\w+)\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s+(sg13_hv_\w+)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)} $line -> name gate body model w l ng]} {
        dict set sizes $name [list $model $w $l $ng]
        dict set gates $name $gate
        dict set bodies $name $body
    } elseif {[regexp {^X(R\w+)\s+(\S+)\s+(\S+)\s+VSS\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> name a b w l]} {
        dict set resistors $name [list $a $b $w $l]
    } elseif {[regexp {^XCC\w*\s+NZ\s+OUT\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> w l]} {
        lappend capacitors [list $w $l]
    }
}
close $handle
foreach name {MT MA1 MA2 MA3 MA4 MB1 MB2 MB3 MB4 ML1 ML2 MS MP} {
    if {![dict exists $sizes $name]} { error "error_amp netlist has no $name" }
}
if {![dict exists $resistors RZ] || [llength $capacitors] == 0} { error "error_amp netlist has no RZ or no Miller capacitor" }
set gate_a [dict get $gates MA1]
set gate_b [dict get $gates MB1]
set pair_body [dict get $bodies MA1]

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_box {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Places a transistor centred at (x, y), w per finger, and returns its box.
proc transistor {name model w l nf x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0
    select cell $name
    set bbox [box values]
    set dx [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    move ${dx}um ${dy}um
    set bbox [box values]
    select clear
    return $bbox
}

# Tap ring inside a box: diffusion from 0.5 to 2.0 um in, its contact from 0.8 to 1.7 um in.
proc ring {x1 y1 x2 y2 diffusion contact} {
    foreach layer [list $diffusion $contact] near {0.5 0.8} far {2.0 1.7} {
        paint_box $layer [expr {$x1 + $near}] [expr {$y1 + $near}] [expr {$x1 + $far}] [expr {$y2 - $near}]
        paint_box $layer [expr {$x1 + $near}] [expr {$y1 + $near}] [expr {$x2 - $near}] [expr {$y1 + $far}]
        paint_box $layer [expr {$x1 + $near}] [expr {$y2 - $far}] [expr {$x2 - $near}] [expr {$y2 - $near}]
        paint_box $layer [expr {$x2 - $far}] [expr {$y1 + $near}] [expr {$x2 - $near}] [expr {$y2 - $near}]
    }
}

load error_amp
snap user

# INPUT PAIR
# Two rows in common centroid, A B B A over B A A B, in one well on the pair's body net. In every device the outer and centre
# strips are the source (TAIL) and the other two the drain, and the gate heads are strapped at both ends. Each
# row carries five Metal3 lines: the gate of the A devices on their upper heads, the gate of the B devices on
# their lower heads, and D1, TAIL and D2 across the strips.
lassign [dict get $sizes MA1] model w l ng
set finger [expr {$w / $ng}]
set strip [expr {$l + 0.38}]
set half_w [expr {$finger / 2.0}]
set pair_pitch_x [expr {$ng * $strip + 3.0}]
set pair_pitch_y [expr {$finger + 8.0}]
set order {{A1 B1 B2 A2} {B3 A3 A4 B4}}
set pair_left [expr {-$ng * $strip / 2.0 - 1.0}]
set pair_right [expr {3 * $pair_pitch_x + $ng * $strip / 2.0 + 1.0}]
set line_y [dict create $gate_a [expr {$half_w + 0.22}] $gate_b [expr {-$half_w - 0.22}] D1 [expr {$half_w / 2.0}] TAIL 0.0 D2 [expr {-$half_w / 2.0}]]

# NMOS ROW
# The mirror is split into four halves, A B B A, each half of ML1 or ML2; MS sits at the end of the row.
lassign [dict get $sizes ML1] nmodel ml_w ml_l ml_ng
lassign [dict get $sizes MS] - ms_w ms_l ms_ng
if {$ml_ng != 1 || $ms_ng != 1} { error "the NMOS row expects single-finger ML1, ML2 and MS" }
set ml_half [expr {$ml_w / 2.0}]
set n_rows_x {}
set x $pair_left
foreach name {ML1a ML2a ML2b ML1b} {
    set x [expr {$x + ($ml_l + 0.38) / 2.0 + 1.5}]
    lappend n_rows_x [list $name $x $ml_half $ml_l]
    set x [expr {$x + ($ml_l + 0.38) / 2.0 + 1.5}]
}
set x [expr {$x + ($ms_l + 0.38) / 2.0 + 1.5}]
lappend n_rows_x [list MS $x $ms_w $ms_l]
set n_right [expr {$x + ($ms_l + 0.38) / 2.0 + 2.5}]

# PMOS ROW
lassign [dict get $sizes MT] pmodel mt_w mt_l mt_ng
lassign [dict get $sizes MP] - mp_w mp_l mp_ng
if {$mt_ng != 1 || $mp_ng != 1} { error "the PMOS row expects single-finger MT and MP" }

# BUS
# One Metal4 trunk a net on the right of every block; each block's Metal3 lines end on their trunks.
set bus_nets [lsort -unique [list INP INN $gate_a $gate_b D1 TAIL D2 OUT PBIAS VDD VSS NZ]]
set bus_nets [concat [lsearch -all -inline -not $bus_nets NZ] NZ]
set bus_x0 [expr {max($pair_right, $n_right) + 6.0}]
set bus [dict create]
set i 0
foreach net $bus_nets {
    dict set bus $net [expr {$bus_x0 + 1.5 * $i}]
    incr i
}

proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            paint_box metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        paint_box via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc bus_line {net y x_from} {
    global bus
    set tx [dict get $bus $net]
    paint_box metal3 $x_from [expr {$y - 0.2}] [expr {$tx + 0.3}] [expr {$y + 0.2}]
    via_stack $tx $y 3 4
}

# A transistor with its heads strapped, each gate brought down to its line by a Metal2 jog over the channel, and
# each strip to the line of its net. Nets are {gate even-strips odd-strips}; lines maps nets to y.
proc wired_mos {name model finger l nf x y nets lines} {
    lassign $nets gate even odd
    set strip [expr {$l + 0.38}]
    set half [expr {$finger / 2.0}]
    transistor $name $model $finger $l $nf $x $y
    set reach [expr {$nf * $strip / 2.0 - 0.25}]
    foreach end {1 -1} {
        paint_box metal1 [expr {$x - $reach}] [expr {$y + $end * ($half + 0.115)}] \
            [expr {$x + $reach}] [expr {$y + $end * ($half + 0.325)}]
    }
    set gy [expr {$y + [dict get $lines $gate]}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k - ($nf - 1) / 2.0) * $strip}]
        paint_box metal2 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$y + $half + 0.365}]
        paint_box via2 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    }
    for {set s 0} {$s <= $nf} {incr s} {
        set sx [expr {$x + ($s - $nf / 2.0) * $strip}]
        set net [expr {$s % 2 == 0 ? $even : $odd}]
        set sy [expr {$y + [dict get $lines $net]}]
        paint_box metal2 [expr {$sx - 0.15}] [expr {$sy - 0.3}] [expr {$sx + 0.15}] [expr {$sy + 0.3}]
        paint_box via2 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$sx + 0.15}] [expr {$sy + 0.15}]
    }
}

# Ring of a well or of the substrate, tied up to its trunk by a via stack on the right side.
proc tied_ring {x1 y1 x2 y2 diffusion contact net} {
    ring $x1 $y1 $x2 $y2 $diffusion $contact
    set ty [expr {$y1 + 1.25}]
    via_stack [expr {$x2 - 1.25}] $ty 1 3
    bus_line $net $ty [expr {$x2 - 1.6}]
}

for {set row 0} {$row < 2} {incr row} {
    set y [expr {-$row * $pair_pitch_y}]
    for {set column 0} {$column < 4} {incr column} {
        set side [string index [lindex $order $row $column] 0]
        set device M[lindex $order $row $column]
        set x [expr {$column * $pair_pitch_x}]
        transistor $device $model $finger $l $ng $x $y
        set reach [expr {$ng * $strip / 2.0 - 0.25}]
        foreach end {1 -1} {
            paint_box metal1 [expr {$x - $reach}] [expr {$y + $end * ($half_w + 0.115)}] \
                [expr {$x + $reach}] [expr {$y + $end * ($half_w + 0.325)}]
        }
        if {$side eq "A"} {
            set gate_y [expr {$y + $half_w + 0.22}]
            set drain D1
        } else {
            set gate_y [expr {$y - $half_w - 0.22}]
            set drain D2
        }
        for {set gate 0} {$gate < $ng} {incr gate} {
            set gx [expr {$x + ($gate - ($ng - 1) / 2.0) * $strip}]
            paint_box via2 [expr {$gx - 0.15}] [expr {$gate_y - 0.145}] [expr {$gx + 0.15}] [expr {$gate_y + 0.145}]
        }
        for {set s 0} {$s <= $ng} {incr s} {
            set sx [expr {$x + ($s - $ng / 2.0) * $strip}]
            set net [expr {$s % 2 == 0 ? "TAIL" : $drain}]
            set sy [expr {$y + [dict get $line_y $net]}]
            paint_box metal2 [expr {$sx - 0.15}] [expr {$sy - 0.3}] [expr {$sx + 0.15}] [expr {$sy + 0.3}]
            paint_box via2 [expr {$sx - 0.15}] [expr {$sy - 0.15}] [expr {$sx + 0.15}] [expr {$sy + 0.15}]
        }
    }
    foreach net [list $gate_a $gate_b D1 TAIL D2] {
        bus_line $net [expr {$y + [dict get $line_y $net]}] $pair_left
    }
}
set pair_top [expr {$half_w + 2.0}]
set pair_bottom [expr {-$pair_pitch_y - $half_w - 2.0}]

set well_x1 [expr {$pair_left - 3.0}]
set well_x2 [expr {$pair_right + 3.0}]
set well_y1 [expr {$pair_bottom - 3.0}]
set well_y2 [expr {$pair_top + 3.0}]
paint_box nwell $well_x1 $well_y1 $well_x2 $well_y2
tied_ring $well_x1 $well_y1 $well_x2 $well_y2 nsd nsc $pair_body

# A tap strip between the rows keeps every part of the pair within 20 um of a tie along the well.
set strip_y [expr {-$pair_pitch_y / 2.0}]
paint_box nsd [expr {$well_x1 + 0.5}] [expr {$strip_y - 0.75}] [expr {$well_x2 - 0.5}] [expr {$strip_y + 0.75}]
paint_box nsc [expr {$well_x1 + 0.8}] [expr {$strip_y - 0.45}] [expr {$well_x2 - 0.8}] [expr {$strip_y + 0.45}]

# PMOS DEVICES
set p_half [expr {max($mt_w, $mp_w) / 2.0}]
set p_y [expr {$well_y2 + 4.0 + $p_half + 2.0}]
set p_lines [dict create PBIAS 1.35 VDD 0.45 TAIL -0.45 OUT -1.35]
set x [expr {$pair_left + ($mt_l + 0.38) / 2.0 + 1.5}]
wired_mos MT $pmodel $mt_w $mt_l 1 $x $p_y {PBIAS VDD TAIL} $p_lines
set x [expr {$x + ($mt_l + 0.38) / 2.0 + 3.0 + ($mp_l + 0.38) / 2.0}]
wired_mos MP $pmodel $mp_w $mp_l 1 $x $p_y {PBIAS VDD OUT} $p_lines
dict for {net offset} $p_lines {
    bus_line $net [expr {$p_y + $offset}] $pair_left
}
set pwell_x1 $well_x1
set pwell_x2 [expr {$x + ($mp_l + 0.38) / 2.0 + 4.5}]
set pwell_y1 [expr {$p_y - $p_half - 4.0}]
set pwell_y2 [expr {$p_y + $p_half + 4.0}]
paint_box nwell $pwell_x1 $pwell_y1 $pwell_x2 $pwell_y2
tied_ring $pwell_x1 $pwell_y1 $pwell_x2 $pwell_y2 nsd nsc VDD

# NMOS DEVICES
set n_half [expr {max($ml_half, $ms_w) / 2.0}]
set n_y [expr {$well_y1 - 4.0 - $n_half - 2.0}]
set n_lines [dict create D2 1.35 D1 0.45 VSS -0.45 OUT -1.35]
foreach device $n_rows_x {
    lassign $device name x finger length
    switch -glob $name {
        ML1* { set nets {D2 VSS D1} }
        ML2* { set nets {D2 VSS D2} }
        MS   { set nets {D1 VSS OUT} }
    }
    wired_mos $name $nmodel $finger $length 1 $x $n_y $nets $n_lines
}
dict for {net offset} $n_lines {
    bus_line $net [expr {$n_y + $offset}] $pair_left
}

# SERIES RESISTORS
# RZ and RIN in series segments of at most 30 um, side by side, joined head to head. Each starts at its first net
# on the lower head of its first segment and ends on its second net.
proc folded_resistor {name w l x0 y} {
    set count [expr {int(ceil($l / 30.0))}]
    set segment_l [expr {$l / $count}]
    set pitch [expr {$w + 2.0}]
    set head [expr {$segment_l / 2.0 + 0.24}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::rppd $name$k w $w l $segment_l bar 0 guard 0
        select cell $name$k
        set bbox [box values]
        move [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
        select clear
        if {$k > 0} {
            set end [expr {$k % 2 == 1 ? 1 : -1}]
            paint_box metal1 [expr {$x - $pitch - $w / 2.0 + 0.05}] [expr {$y + $end * $head - 0.14}] \
                [expr {$x + $w / 2.0 - 0.05}] [expr {$y + $end * $head + 0.14}]
        }
    }
    set last_end [expr {$count % 2 == 1 ? 1 : -1}]
    return [list [list $x0 [expr {$y - $head}]] \
                 [list [expr {$x0 + ($count - 1) * $pitch}] [expr {$y + $last_end * $head}]] \
                 [expr {$x0 + $count * $pitch}] $segment_l]
}

set r_y_top [expr {$n_y - $n_half - 6.0}]
set r_x $pair_left
set r_bottom $r_y_top
set r_index 0
dict for {name resistor} $resistors {
    lassign $resistor first second w l
    set segment_l [expr {$l / int(ceil($l / 30.0))}]
    # each resistor sits 1 um lower than the one before, so the lines from their heads never coincide
    set y [expr {$r_y_top - $segment_l / 2.0 - $r_index}]
    incr r_index
    lassign [folded_resistor $name $w $l [expr {$r_x + 2.0}] $y] start finish r_x segment_l
    foreach end [list $start $finish] net [list $first $second] {
        lassign $end ex ey
        via_stack $ex $ey 2 3
        bus_line $net $ey $ex
    }
    set r_x [expr {$r_x + 4.0}]
    set r_bottom [expr {min($r_bottom, $y - $segment_l / 2.0)}]
}

set sub_x1 $well_x1
set sub_x2 [expr {$n_right + 3.0}]
set sub_y1 [expr {$r_bottom - 6.0}]
set sub_y2 [expr {$n_y + $n_half + 4.0}]
tied_ring $sub_x1 $sub_y1 $sub_x2 $sub_y2 psd psc VSS

# A tie strip under the NMOS row keeps every part of its diffusion within 20 um of a tie.
set tie_y [expr {$n_y - $n_half - 3.0}]
paint_box psd [expr {$sub_x1 + 0.5}] [expr {$tie_y - 0.75}] [expr {$sub_x2 - 0.5}] [expr {$tie_y + 0.75}]
paint_box psc [expr {$sub_x1 + 0.8}] [expr {$tie_y - 0.45}] [expr {$sub_x2 - 0.8}] [expr {$tie_y + 0.45}]

# MILLER CAPACITOR
# Bottom plates (Metal5) run left to OUT, top plates rise through TopVia1 from a Metal5 pad on the NZ trunk.
set cap_x [expr {[dict get $bus NZ] + 6.0}]
set cap_y 0.0
set cap_top -1e9
set cap_bottom 1e9
foreach capacitor $capacitors {
    lassign $capacitor cw cl
    set cx [expr {$cap_x + $cw / 2.0 + 0.6}]
    box ${cx}um ${cap_y}um ${cx}um ${cap_y}um
    set name CC[llength [info vars cap_done_*]]
    set cap_done_$name 1
    magic::gencell sg13g2::cap_cmim $name w $cw l $cl
    select cell $name
    set bbox [box values]
    move [expr {$cx - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um [expr {$cap_y + $cl / 2.0 - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    select clear
    set cap_top [expr {max($cap_top, $cap_y + $cl + 0.6)}]
    set cap_x [expr {$cap_x + $cw + 3.0}]
}
set out_x [dict get $bus OUT]
set nz_x [dict get $bus NZ]
paint_box metal5 [expr {$out_x - 0.5}] [expr {$cap_y - 3.0}] [expr {$cap_x - 2.4}] [expr {$cap_y - 0.3}]
paint_box via4 [expr {$out_x - 0.3}] [expr {$cap_y - 2.3}] [expr {$out_x + 0.3}] [expr {$cap_y - 1.7}]
paint_box metal5 [expr {$nz_x - 0.5}] [expr {$cap_top + 2.0}] [expr {$nz_x + 1.5}] [expr {$cap_top + 4.0}]
paint_box via4 [expr {$nz_x - 0.3}] [expr {$cap_top + 2.7}] [expr {$nz_x + 0.3}] [expr {$cap_top + 3.3}]
paint_box via5 [expr {$nz_x + 0.4}] [expr {$cap_top + 2.6}] [expr {$nz_x + 1.2}] [expr {$cap_top + 3.4}]
paint_box metal6 [expr {$nz_x - 0.4}] [expr {$cap_top - 2.0}] [expr {$cap_x - 3.0}] [expr {$cap_top + 5.0}]

# TRUNKS AND PORTS
set bus_top [expr {max($pwell_y2, $cap_top + 6.0)}]
dict for {net tx} $bus {
    paint_box metal4 [expr {$tx - 0.3}] $sub_y1 [expr {$tx + 0.3}] $bus_top
}
foreach net {INP INN OUT D1 PBIAS VDD VSS} {
    set tx [dict get $bus $net]
    label_box $net metal4 [expr {$tx - 0.3}] [expr {$bus_top - 1.0}] [expr {$tx + 0.3}] $bus_top
}

gds write $out/error_amp.gds
quit -noprompt
