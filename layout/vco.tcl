# OUTPUT
# Run from the project's root. Old cells go first, since Magic would read them
# back in place of the new ones.
set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]
drc off

# GRID
set region 0.38       ;# a source or drain between two gates
set ring 0.36         ;# guard ring width

# DRAWING HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc shape {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Even metals run across, odd metals up.
proc hwire {layer y x1 x2 {width 0.26}} {
    shape $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    shape $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Via from metal N to N+1, each pad long along its own metal's direction.
proc cut {level x y} {
    set upper [expr {$level + 1}]
    foreach metal [list $level $upper] {
        if {$metal % 2} {
            shape metal$metal [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        } else {
            shape metal$metal [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        }
    }
    shape via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Supply stack from metal1 to metal5 on a ring side; the pads meet the metal
# area rule and stay within the ring's width.
proc stack {x y} {
    global ring
    set half [expr {$ring / 2}]
    for {set level 1} {$level <= 4} {incr level} {
        shape metal$level [expr {$x - 0.22}] [expr {$y - $half}] [expr {$x + 0.22}] [expr {$y + $half}]
        shape via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc port_label {name layer x y} {
    shape $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# FINGER ROWS
# A row is a dict of the middles of its regions and gates. Region j is the
# source or drain left of slot j, and slot i holds gate i with its own length.
proc row {left region lengths} {
    set regions {}
    set gates {}
    set x $left
    foreach length $lengths {
        lappend regions [expr {$x + $region / 2}]
        lappend gates [expr {$x + $region + $length / 2}]
        set x [expr {$x + $region + $length}]
    }
    lappend regions [expr {$x + $region / 2}]
    return [dict create region $region lengths $lengths regions $regions gates $gates \
        left $left right [expr {$x + $region}]]
}

proc region_x {row j} {
    return [lindex [dict get $row regions] $j]
}

proc gate_x {row i} {
    return [lindex [dict get $row gates] $i]
}

# One diffusion with a gate net for every slot; "-" leaves the slot empty and
# splits the diffusion there. Each gate gets a contacted pad on the given side,
# or on its own side where sides is a list.
proc finger_row {kind row y0 width gates sides} {
    if {$kind eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set y1 [expr {$y0 + $width}]
    set slots [llength $gates]
    set half [expr {[dict get $row region] / 2}]

    # sources and drains
    for {set j 0} {$j <= $slots} {incr j} {
        set left [expr {$j > 0 && [lindex $gates [expr {$j - 1}]] ne "-"}]
        set right [expr {$j < $slots && [lindex $gates $j] ne "-"}]
        if {!$left && !$right} continue
        set x [region_x $row $j]
        shape $diff [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        shape metal1 [expr {$x - 0.13}] [expr {$y0 + 0.07}] [expr {$x + 0.13}] [expr {$y1 - 0.07}]
        shape $contact [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y1 - 0.07}]
    }

    # gates and their pads
    for {set i 0} {$i < $slots} {incr i} {
        if {[lindex $gates $i] eq "-"} continue
        set gx [gate_x $row $i]
        set length [lindex [dict get $row lengths] $i]
        set x [expr {$gx - $length / 2}]
        shape $diff $x $y0 [expr {$x + $length}] $y1
        if {[lindex $sides [expr {[llength $sides] > 1 ? $i : 0}]] eq "top"} {
            shape poly $x [expr {$y0 - 0.18}] [expr {$x + $length}] [expr {$y1 + 0.1}]
            set pad [expr {$y1 + 0.25}]
        } else {
            shape poly $x [expr {$y0 - 0.1}] [expr {$x + $length}] [expr {$y1 + 0.18}]
            set pad [expr {$y0 - 0.25}]
        }
        set reach [expr {max(0.15, $length / 2)}]
        shape poly [expr {$gx - $reach}] [expr {$pad - 0.15}] [expr {$gx + $reach}] [expr {$pad + 0.15}]
        shape metal1 [expr {$gx - 0.105}] [expr {$pad - 0.13}] [expr {$gx + 0.105}] [expr {$pad + 0.13}]
        shape pc [expr {$gx - 0.08}] [expr {$pad - 0.08}] [expr {$gx + 0.08}] [expr {$pad + 0.08}]
    }
}

# Ring of taps inside a rectangle: psd for a p+ ring, nsd for an n+ ring.
proc guard_ring {kind x1 y1 x2 y2} {
    global ring
    if {$kind eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring}]] \
        [list $x1 [expr {$y2 - $ring}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring}] $y2] \
        [list [expr {$x2 - $ring}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        shape $diff $a $b $c $d
        shape metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        shape $contact [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

# DCELL
# Gate length, finger width and fingers of one device of each group. The loads
# and tail stacks give the full-width device, and band 0 of them, whose fingers
# double with each band. Every switch has its cascode straight above it.
set dcell_sizes {
    pair    {length 0.26 width 2.0 fingers 21}
    latch   {length 0.26 width 2.0 fingers 7}
    load    {length 0.7 width 2.8 fingers 13 band0 1}
    switch  {length 1.0 width 4.0 fingers 26 band0 2}
    cascode {length 0.5 width 4.0 fingers 26 band0 2}
}

# Tail stacks go in groups of fingers, one a band, in this order.
set tail_order {vbc0 vbc3 vbc1 vbc4 vbc2 vbc}

proc dcell_size {group key} {
    global dcell_sizes
    set value [dict get $dcell_sizes $group $key]
    return [expr {$key in {length width} ? double($value) : $value}]
}

# Fingers of each line of a banded group, the full-width line first.
proc band_fingers {group line} {
    set counts [dict create $line [dcell_size $group fingers]]
    for {set k 0} {$k < 5} {incr k} {
        dict set counts $line$k [expr {[dcell_size $group band0] << $k}]
    }
    return $counts
}

# Input pair and latch share one diffusion with a dummy at each end. In each
# half the fingers draining into outn (inp, then the latch's outp) and into
# outp (inn, then outn) alternate two by two, which leaves the latch in the
# middle. The right half mirrors the left; an odd finger of inp or outn goes
# to the left half and one of inn or outp to the right.
proc pair_slots {} {
    set pair [dcell_size pair fingers]
    set latch [dcell_size latch fingers]
    if {($pair + $latch) % 2} {
        error "pair and latch fingers must add up to an even number"
    }
    set units [expr {($pair + $latch) / 2}]
    set halves {}
    foreach side {left right} units [list [expr {($units + 1) / 2}] [expr {$units / 2}]] {
        set more [expr {($pair + 1) / 2}]
        set less [expr {$pair / 2}]
        set inp [expr {$side eq "left" ? $more : $pair - $more}]
        set inn [expr {$side eq "left" ? $less : $pair - $less}]
        set outn [concat [lrepeat $inp inp] [lrepeat [expr {2 * $units - $inp}] outp]]
        set outp [concat [lrepeat $inn inn] [lrepeat [expr {2 * $units - $inn}] outn]]
        set half {}
        for {set k 0} {$k < [llength $outn]} {incr k 2} {
            lappend half {*}[lrange $outn $k $k+1] {*}[lrange $outp $k $k+1]
        }
        lappend halves $half
    }
    return [concat tail [lindex $halves 0] [lreverse [lindex $halves 1]] tail]
}

# Gates of one load row: each line's fingers spread evenly over each half,
# which is itself symmetric, and the odd finger of a line in the middle.
proc load_slots {} {
    set counts [band_fingers load vbp]
    set total 0
    dict for {net count} $counts {
        incr total [expr {$count / 2}]
    }
    set keyed {}
    set middle {}
    set rank 0
    dict for {net count} $counts {
        set n [expr {$count / 2}]
        for {set k 0} {$k < $n} {incr k} {
            set at [expr {round(($k + 0.5) * $total / $n * 1e6) / 1e6}]
            lappend keyed [list $at [expr {$at < $total / 2.0 ? $rank : -$rank}] $net]
        }
        if {$count % 2} {
            lappend middle $net
        }
        incr rank
    }
    set keyed [lsort -real -index 0 [lsort -integer -index 1 $keyed]]
    set half [lmap item $keyed {lindex $item 2}]
    return [concat $half $middle [lreverse $half]]
}

# Gates and regions of one tier of tail rows. Regions alternate between the
# rails (vss below, tail above) and the group's own node, which joins the two
# rows. A group with an odd number of fingers ends on its node, so the next
# one starts after an empty slot.
proc tail_slots {nets} {
    set counts [band_fingers cascode vbc]
    set gates {}
    set regions {}
    set node start
    foreach net $nets {
        set count [dict get $counts $net]
        set own [string map {vbc nt} $net]
        if {$node ne "start" && $node ne "rail"} {
            lappend gates -
            set node start
        }
        if {$node eq "start"} {
            set node [expr {$count % 2 ? $own : "rail"}]
            lappend regions $node
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend gates $net
            set node [expr {$node eq "rail" ? $own : "rail"}]
            lappend regions $node
        }
    }
    return [list $gates $regions]
}

# Groups of each tier of tail rows: as few tiers as keep each within limit,
# filled largest group first into the shortest tier.
proc tail_tiers {limit pitch} {
    global tail_order
    foreach key {fingers band0} {
        if {[dcell_size switch $key] != [dcell_size cascode $key]} {
            error "switches and cascodes must have the same fingers"
        }
    }
    set counts [band_fingers cascode vbc]
    set total 0
    dict for {net count} $counts {
        incr total $count
    }
    set count [expr {min([llength $tail_order], int(ceil($total * $pitch / $limit)))}]
    set sums [lrepeat $count 0]
    set picks [lrepeat $count {}]
    foreach item [lsort -integer -decreasing -index 1 [lmap net $tail_order {list $net [dict get $counts $net]}]] {
        lassign $item net fingers
        set t [lsearch -exact $sums [tcl::mathfunc::min {*}$sums]]
        lset sums $t [expr {[lindex $sums $t] + $fingers}]
        lset picks $t [concat [lindex $picks $t] $net]
    }
    return [lmap pick $picks {lmap net $tail_order {expr {$net in $pick ? $net : [continue]}}}]
}

proc draw_dcell {} {
    global region ring cell
    cellname create dcell
    load dcell

    # ROWS
    set pair_row [pair_slots]
    set pair_lengths {}
    foreach net $pair_row {
        lappend pair_lengths [dcell_size [expr {$net in {outp outn} ? "latch" : "pair"}] length]
    }
    set load_gates [load_slots]
    set load_lengths [lrepeat [llength $load_gates] [dcell_size load length]]
    set pair_length [dict get [row 0 $region $pair_lengths] right]
    set load_length [dict get [row 0 $region $load_lengths] right]

    # A tail much longer than the other rows is split into tiers. Every
    # second tier is mirrored above the cascode lines of the one below,
    # which both share, and switches of neighbouring pairs share a vbn line.
    set tail_pitch [expr {$region + max([dcell_size switch length], [dcell_size cascode length])}]
    set skew [expr {abs([dcell_size switch length] - [dcell_size cascode length])}]
    set tiers [tail_tiers [expr {1.15 * max($pair_length, $load_length)}] $tail_pitch]
    set tail_lengths {}
    foreach tier $tiers {
        lassign [tail_slots $tier] gates nodes
        lappend tail_lengths [expr {([llength $gates] + [llength $tiers] - 1) * $tail_pitch + $region + $skew}]
    }

    set pair_x [expr {$ring + 0.6}]
    set width [expr {2 * $pair_x + max($pair_length, $load_length, [tcl::mathfunc::max {*}$tail_lengths])}]
    set pair [row [expr {($width - $pair_length) / 2}] $region $pair_lengths]
    set load [row [expr {($width - $load_length) / 2}] $region $load_lengths]

    # TRACKS
    set wn [dcell_size pair width]
    set ws [dcell_size switch width]
    set wc [dcell_size cascode width]
    set wp [dcell_size load width]
    if {[dcell_size latch width] != $wn} {
        error "pair and latch fingers must have the same width"
    }
    set spread [expr {min(0.6, $wn / 2 - 0.215)}]
    if {$spread < 0.47} {
        error "pair fingers of $wn um leave no room for three tracks"
    }
    set track 0.5
    set y_vbns {1.0}
    set y_vbcs {}
    set y_last 1.0
    for {set t 0} {$t < [llength $tiers]} {incr t} {
        if {$t % 2 == 0} {
            set y_switch($t) [expr {$y_last + 0.6}]
            set y_cascode($t) [expr {$y_switch($t) + $ws + 0.6}]
            lappend y_vbcs [expr {$y_cascode($t) + $wc + 0.8}]
            set y_last [expr {[lindex $y_vbcs end] + 5 * $track}]
        } else {
            set y_cascode($t) [expr {$y_last + 0.8}]
            set y_switch($t) [expr {$y_cascode($t) + $wc + 0.6}]
            set y_last [expr {$y_switch($t) + $ws + 0.6}]
            lappend y_vbns $y_last
        }
    }
    set y_vbn [lindex $y_vbns 0]
    set y_vbc [lindex $y_vbcs 0]
    set y_pair [expr {$y_last + 2.2}]
    set y_tail_c [expr {$y_pair + $wn / 2}]
    set y_outn_c [expr {$y_tail_c - $spread}]
    set y_outp_c [expr {$y_tail_c + $spread}]
    set y_gates [expr {$y_pair + $wn + 0.6}]
    set p_top [expr {$y_gates + $track + 1.0 + $ring}]
    set well [expr {$p_top + 0.34}]
    set n_bottom [expr {$well + 0.24}]
    set y_outn_d [expr {$n_bottom + $ring + 0.8}]
    set y_load_d [expr {$y_outn_d + 0.5}]
    set y_vbp [expr {$y_load_d + $wp + 0.8}]
    set y_load_e [expr {$y_vbp + 6 * $track}]
    set y_outp_e [expr {$y_load_e + $wp + 0.5}]
    set n_top [expr {$y_outp_e + 0.8 + $ring}]
    set height [expr {$n_top + 0.24}]
    set cell(width) $width
    set cell(height) $height

    # WELLS AND GUARD RINGS
    shape nwell 0 $well $width $height
    guard_ring p 0 0 $width $p_top
    guard_ring n 0.24 $n_bottom [expr {$width - 0.24}] $n_top

    # BIAS LINES
    set lines [dict create vbn $y_vbn]
    foreach net {vbc vbc0 vbc1 vbc2 vbc3 vbc4} k {0 1 2 3 4 5} {
        dict set lines $net [expr {$y_vbc + $k * $track}]
    }
    foreach net {vbp vbp0 vbp1 vbp2 vbp3 vbp4} k {0 1 2 3 4 5} {
        dict set lines $net [expr {$y_vbp + $k * $track}]
    }
    dict for {net y} $lines {
        hwire metal2 $y 0 $width
    }

    # Further vbn lines and cascode line sets join the first on metal3
    # columns at the left edge.
    set columns [list vbn $y_vbns]
    foreach net {vbc vbc0 vbc1 vbc2 vbc3 vbc4} k {0 1 2 3 4 5} {
        dict set columns $net [lmap y $y_vbcs {expr {$y + $k * $track}}]
    }
    set x 0.7
    set edge 0.0
    dict for {net ys} $columns {
        if {[llength $ys] < 2} continue
        foreach y [lrange $ys 1 end] {
            hwire metal2 $y 0 $width
        }
        vwire metal3 $x [expr {[lindex $ys 0] - 0.145}] [expr {[lindex $ys end] + 0.145}]
        foreach y $ys {
            cut 2 $x $y
        }
        set edge [expr {$x + 0.5}]
        set x [expr {$x + 0.5}]
    }

    # SWITCH AND CASCODE ROWS
    # A mirrored tier's gates sit half a pitch off those of the tier below,
    # so that the stubs of both reach their shared lines side by side.
    set tail_b {}
    set y_tail_b {}
    set first 0
    for {set t 0} {$t < [llength $tiers]} {incr t} {
        lassign [tail_slots [lindex $tiers $t]] cascode_gates nodes
        set slots [llength $cascode_gates]
        set middle [expr {($width - $slots * $tail_pitch) / 2}]
        if {$t % 2} {
            if {$tail_pitch < 0.78} {
                error "two tail tiers need gates of 0.4 um or longer"
            }
            set steps [expr {round(($middle - $first) / $tail_pitch - 0.5)}]
            set middle [expr {$first + ($steps + 0.5) * $tail_pitch}]
        }
        set first $middle
        set y_low [lindex $y_vbns [expr {$t / 2}]]
        set y_high [lindex $y_vbns [expr {($t + 1) / 2}]]
        set offset [expr {$y_vbc - [lindex $y_vbcs [expr {$t / 2}]]}]
        foreach group {switch cascode} {
            set length [dcell_size $group length]
            set gap [expr {$tail_pitch - $length}]
            set $group [row [expr {$middle - $gap / 2}] $gap [lrepeat $slots $length]]
        }
        set switch_gates [lmap net $cascode_gates {expr {$net eq "-" ? "-" : "vbn"}}]
        set ys $y_switch($t)
        set yc $y_cascode($t)
        if {$t % 2 == 0} {
            finger_row n $switch $ys $ws $switch_gates bottom
            finger_row n $cascode $yc $wc $cascode_gates top
            set y_vss [expr {$ys + $ws / 4}]
            set y_rail [expr {$yc + 3 * $wc / 4}]
            set y_nt [expr {$ys + $ws + 0.3}]
            set link [list [expr {$ys + 0.07}] [expr {$yc + $wc - 0.07}]]
        } else {
            finger_row n $switch $ys $ws $switch_gates top
            finger_row n $cascode $yc $wc $cascode_gates bottom
            set y_vss [expr {$ys + 3 * $ws / 4}]
            set y_rail [expr {$yc + $wc / 4}]
            set y_nt [expr {$yc + $wc + 0.3}]
            set link [list [expr {$yc + 0.07}] [expr {$ys + $ws - 0.07}]]
        }

        # The switches' rail runs edge to edge; it meets the ring on the left
        # side only, since a via on both sides would sit too close to the
        # neighbour's once the cells abut.
        hwire metal2 $y_vss 0 $width
        cut 1 [expr {$ring / 2}] $y_vss
        set rails {}
        array unset spans
        for {set j 0} {$j < [llength $nodes]} {incr j} {
            set x [region_x $switch $j]
            set node [lindex $nodes $j]
            if {$node eq "rail"} {
                cut 1 $x $y_vss
                cut 1 $x $y_rail
                lappend rails $x
            } elseif {$node ne ""} {
                vwire metal1 $x {*}$link
                lappend spans($node) $x
            }
        }
        foreach node [array names spans] {
            set xs [lsort -real $spans($node)]
            if {[llength $xs] < 2} continue
            hwire metal2 $y_nt [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}]
            foreach x $xs {
                cut 1 $x $y_nt
            }
        }
        hwire metal2 $y_rail [expr {[lindex $rails 0] - 0.145}] [expr {[lindex $rails end] + 0.145}]
        lappend tail_b [list [lindex $rails 0] [lindex $rails end]]
        lappend y_tail_b $y_rail

        # switch gates to vbn, cascode gates to their band line
        for {set i 0} {$i < $slots} {incr i} {
            set net [lindex $cascode_gates $i]
            if {$net eq "-"} continue
            set x [gate_x $switch $i]
            set y [expr {[dict get $lines $net] - $offset}]
            if {$t % 2 == 0} {
                vwire metal1 $x $y_low [expr {$ys - 0.12}] 0.21
                cut 1 $x $y_low
                vwire metal1 $x [expr {$yc + $wc + 0.12}] $y 0.21
            } else {
                vwire metal1 $x [expr {$ys + $ws + 0.12}] $y_high 0.21
                cut 1 $x $y_high
                vwire metal1 $x $y [expr {$yc - 0.12}] 0.21
            }
            cut 1 $x $y
        }
    }

    # PAIR AND LATCH ROW
    # Gates of inp and of the latch half driven by outp have their pads below
    # the row, those of inn and outn above, so that the row is its own mirror
    # image with p and n swapped: each line has a twin at the same distance
    # on the other side, and every stub runs to the outer line.
    set sides {}
    foreach net $pair_row {
        lappend sides [expr {$net in {inp outp} ? "bottom" : "top"}]
    }
    finger_row n $pair $y_pair $wn $pair_row $sides
    set drain {inp outn outp outn inn outp outn outp}
    set slots [llength $pair_row]
    set row_left [expr {[region_x $pair 0] - 0.145}]
    set row_right [expr {[region_x $pair $slots] + 0.145}]
    foreach y [list $y_outn_c $y_tail_c $y_outp_c] {
        hwire metal2 $y $row_left $row_right
    }
    for {set j 0} {$j <= $slots} {incr j} {
        set left [lindex $pair_row [expr {$j - 1}]]
        set right [lindex $pair_row $j]
        if {$left eq "-" && $right eq "-"} continue
        set net tail
        if {$j % 2 == 0 && [dict exists $drain $left]} {
            set net [dict get $drain $left]
        } elseif {$j % 2 == 0 && [dict exists $drain $right]} {
            set net [dict get $drain $right]
        }
        cut 1 [region_x $pair $j] [set y_${net}_c]
    }

    # The inputs' lines run along the whole row, the latch's over the
    # middle only. The ports come up over the middle too, at slots that
    # mirror each other.
    set centre [expr {$slots / 2}]
    set ports [dict create outn [expr {$centre - 6}] inp [expr {$centre - 3}] \
        inn [expr {$centre + 2}] outp [expr {$centre + 5}]]
    set low [expr {$y_pair - 1.1}]
    set high [expr {$y_gates + $track}]
    set gate_lines [dict create inp $low outp [expr {$low + $track}] outn $y_gates inn $high]
    set latch {}
    for {set i 0} {$i < $slots} {incr i} {
        if {[lindex $pair_row $i] in {outp outn}} {
            lappend latch [gate_x $pair $i]
        }
    }
    dict for {net i} $ports {
        if {$net in {outp outn}} {
            lappend latch [gate_x $pair $i]
        }
    }
    set latch [lsort -real $latch]
    dict for {net y} $gate_lines {
        if {$net in {outp outn}} {
            hwire metal2 $y [expr {[lindex $latch 0] - 0.145}] [expr {[lindex $latch end] + 0.145}]
        } else {
            hwire metal2 $y $row_left $row_right
        }
    }
    for {set i 0} {$i < $slots} {incr i} {
        set net [lindex $pair_row $i]
        if {$net eq "-"} continue
        set x [gate_x $pair $i]

        # Each dummy is shorted, its gate tied to its own outer diffusion.
        if {$net eq "tail"} {
            set outer [region_x $pair [expr {$i == 0 ? 0 : $slots}]]
            vwire metal1 $outer [expr {$y_pair + $wn - 0.1}] [expr {$y_pair + $wn + 0.38}]
            shape metal1 [expr {min($x, $outer) - 0.13}] [expr {$y_pair + $wn + 0.12}] \
                [expr {max($x, $outer) + 0.13}] [expr {$y_pair + $wn + 0.38}]
            continue
        }
        if {$net in {inp outp}} {
            vwire metal1 $x [expr {$low - 0.145}] [expr {$y_pair - 0.12}] 0.21
        } else {
            vwire metal1 $x [expr {$y_pair + $wn + 0.12}] [expr {$high + 0.145}] 0.21
        }
        cut 1 $x [dict get $gate_lines $net]
    }

    # Tail straps from the cascodes to the pair, at slots that mirror each
    # other and within the cascodes' rail lines.
    set first [expr {max($edge + 0.4, [tcl::mathfunc::max {*}[lmap span $tail_b {lindex $span 0}]] + 0.2)}]
    set last [expr {[tcl::mathfunc::min {*}[lmap span $tail_b {lindex $span 1}]] - 0.2}]
    foreach i [list [expr {$slots / 12}] [expr {$slots / 4}]] {
        foreach x [list [gate_x $pair $i] [gate_x $pair [expr {$slots - 1 - $i}]]] {
            set x [expr {min(max($x, $first), $last)}]
            vwire metal3 $x [expr {[lindex $y_tail_b 0] - 0.145}] [expr {$y_tail_c + 0.145}]
            foreach y [concat $y_tail_b $y_tail_c] {
                cut 2 $x $y
            }
        }
    }

    # LOAD ROWS
    # The lower row loads outn and the upper row outp; their gates meet on
    # shared lines between the rows, and their sources run to the ring.
    finger_row p $load $y_load_d $wp $load_gates top
    finger_row p $load $y_load_e $wp $load_gates bottom
    set slots [llength $load_gates]
    set row_left [expr {[region_x $load 1] - 0.145}]
    set row_right [expr {[region_x $load [expr {$slots - 1}]] + 0.145}]
    hwire metal2 $y_outn_d $row_left $row_right
    hwire metal2 $y_outp_e $row_left $row_right
    for {set j 0} {$j <= $slots} {incr j} {
        set x [region_x $load $j]
        if {$j % 2 == 0} {
            vwire metal1 $x [expr {$n_bottom + 0.1}] [expr {$y_load_d + 0.07}]
            vwire metal1 $x [expr {$y_load_e + $wp - 0.07}] [expr {$n_top - 0.1}]
        } else {
            vwire metal1 $x [expr {$y_outn_d - 0.145}] [expr {$y_load_d + 0.07}]
            cut 1 $x $y_outn_d
            vwire metal1 $x [expr {$y_load_e + $wp - 0.07}] [expr {$y_outp_e + 0.145}]
            cut 1 $x $y_outp_e
        }
    }
    for {set i 0} {$i < $slots} {incr i} {
        set x [gate_x $load $i]
        vwire metal1 $x [expr {$y_load_d + $wp + 0.12}] [expr {$y_load_e - 0.12}] 0.21
        cut 1 $x [dict get $lines [lindex $load_gates $i]]
    }

    # OUTPUTS AND INPUTS
    # Four straight metal3 lines from below the row to the top edge, placed
    # symmetrically, all crossing the same tracks.
    dict for {net i} $ports {
        set x [gate_x $pair $i]
        set cell($net) $x
        vwire metal3 $x [expr {$low - 0.145}] $height 0.2
        cut 2 $x [dict get $gate_lines $net]
    }
    cut 2 $cell(outn) $y_outn_c
    cut 2 $cell(outp) $y_outp_c
    cut 2 $cell(outn) $y_outn_d
    cut 2 $cell(outp) $y_outp_e

    # SUPPLY RAILS
    # Metal5 rails over the bottom and top sides of the rings feed the row
    # along its length rather than through the rings' metal1.
    set rail_vss [expr {$ring / 2}]
    set rail_vdda [expr {$n_top - $ring / 2}]
    set cell(rails) [list 0 1.6 [expr {$n_top - $ring}] $height]
    lassign $cell(rails) a b c d
    shape metal5 0 $a $width $b
    shape metal5 0 $c $width $d
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        stack $x $rail_vss

        # clear of the port lines
        set clear 1
        dict for {net i} $ports {
            if {abs($x - $cell($net)) < 0.6} {
                set clear 0
            }
        }
        if {$clear} {
            stack $x $rail_vdda
        }
    }

    # PORTS
    foreach net {inp inn outp outn} {
        port_label $net metal3 $cell($net) [expr {$height - 0.2}]
    }
    dict for {net y} $lines {
        port_label $net metal2 0.1 $y
    }
    port_label vdda metal5 [expr {$width / 2}] $rail_vdda
    port_label vss metal5 [expr {$width / 2}] $rail_vss
    set cell(lines) $lines
    set cell(vdda) $rail_vdda
    set cell(vss) $rail_vss
    set cell(bottom) [expr {$low - 0.145}]
    save dcell
}

# VCO

# Stage k takes stage k-1; stage 1 takes stage 4 crossed.
set stage_nets {
    x1 {inp s4n inn s4p outp s1p outn s1n}
    x2 {inp s1p inn s1n outp s2p outn s2n}
    x3 {inp s2p inn s2n outp s3p outn s3n}
    x4 {inp s3p inn s3n outp s4p outn s4n}
}
set band_nets {s1p s1n s2p s2n s3p s3n s4p s4n}

# Replica cells, left of the ring in this order, their inputs on the rails.
set replica_nets {
}

# Middle and layer of a labelled pin of a cell, in the cell's own frame.
proc pin {cell name} {
    load $cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    select area labels
    set layer [setlabel layer]
    select clear
    return [list $x $y $layer]
}

proc bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

proc place {cell id x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    identify $id
}

# Vias from a pin's own layer to metal4, stacked at one point; a metal
# between the two ends gets a square pad that meets the area rule.
proc to_metal4 {x y layer} {
    for {set level [string index $layer end]} {$level < 4} {incr level} {
        cut $level $x $y
        if {$level < 3} {
            shape metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Vias from metal3 to a metal5 rail, with a metal4 pad that meets the area rule.
proc to_rail {x y} {
    cut 3 $x $y
    cut 4 $x $y
    shape metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# A block of vias for a supply, size um square, from metal N to N+1.
proc supply_cut {level x y size} {
    set half [expr {$size / 2}]
    set pad [expr {$half + 0.1}]
    shape metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    shape metal[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    shape via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw_vco {} {
    global cell stage_nets band_nets replica_nets
    draw_dcell
    draw_rbias
    save rbias
    set width $cell(width)
    set height $cell(height)
    set lines $cell(lines)
    set bias [bounds rbias]
    set pins {}
    foreach net [concat [dict keys $lines] {vctrl b0 b1 b2 b3 b4 ibcp vdda vss}] {
        dict set pins $net [pin rbias $net]
    }
    set outputs {}
    dict for {id nets} $replica_nets {
        dict for {port net} $nets {
            if {$port in {outp outn} && $net ni $outputs} {
                lappend outputs $net
            }
        }
    }
    set fed {}
    foreach net $outputs {
        if {[dict exists $rbias::ports $net]} {
            lappend fed $net
            dict set pins $net [pin rbias $net]
        }
    }

    cellname create vco
    load vco

    # RING AND REPLICA
    # The replica cells abut the ring, so that every bias line and both
    # rails run through them.
    for {set k 1} {$k <= 4} {incr k} {
        place dcell x$k [expr {($k - 1) * $width}] 0
    }
    set left [expr {-[dict size $replica_nets] * $width}]
    set x0 $left
    set taps {}
    dict for {id nets} $replica_nets {
        place dcell $id $x0 0
        dict for {port net} $nets {
            set x [expr {$x0 + $cell($port)}]
            switch -- $net {
                vdda {
                    to_rail $x $cell(vdda)
                }
                vss {
                    # down to the rail below the pair row, clear of its stacks
                    set y [expr {[lindex $cell(rails) 1] - 0.4}]
                    vwire metal3 $x [expr {$y - 0.145}] [expr {$cell(bottom) + 0.2}] 0.2
                    to_rail $x $y
                }
                default {
                    dict lappend taps $net $x
                }
            }
        }
        set x0 [expr {$x0 + $width}]
    }

    # Each replica output joins its twins on a metal4 line of its own above
    # the replica cells.
    set joins {}
    set y [expr {$height + 0.6}]
    foreach net $outputs {
        dict set joins $net $y
        set xs [lsort -real [dict get $taps $net]]
        foreach x $xs {
            vwire metal3 $x [expr {$height - 0.3}] [expr {$y + 0.145}] 0.2
            cut 3 $x $y
        }
        if {[llength $xs] > 1} {
            hwire metal4 $y [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}] 0.2
        }
        set y [expr {$y + 0.7}]
    }

    # STAGE LINKS
    # Every link runs on metal4 over the whole row between shields tied to
    # vdda, and every stage's taps cross the whole band on metal3, so all
    # eight outputs see the same wiring.
    set row [expr {4 * $width}]
    set step 1.6            ;# 1.4 um from each shield
    set bottom [expr {$height + 0.8}]
    set top [expr {$bottom + 16 * $step}]
    for {set k 0} {$k <= 16} {incr k} {
        hwire metal4 [expr {$bottom + $k * $step}] 0.5 [expr {$row - 0.5}] 0.2
    }
    # The shield columns sit halfway between two of the cells' supply stacks.
    foreach x [list 2.0 [expr {3 * $width + 2 * floor(($width - 2.0) / 2)}]] {
        vwire metal3 $x [expr {$cell(vdda) - 0.2}] [expr {$top + 0.145}] 0.2
        supply_cut 3 $x $cell(vdda) 0.2
        supply_cut 4 $x $cell(vdda) 0.2
        for {set k 0} {$k <= 16} {incr k 2} {
            cut 3 $x [expr {$bottom + $k * $step}]
        }
    }
    for {set k 1} {$k <= 4} {incr k} {
        set x0 [expr {($k - 1) * $width}]
        dict for {port net} [dict get $stage_nets x$k] {
            set x [expr {$x0 + $cell($port)}]
            vwire metal3 $x [expr {$height - 0.3}] [expr {$top + 0.145}] 0.2
            cut 3 $x [expr {$bottom + (2 * [lsearch $band_nets $net] + 1) * $step}]
        }
    }
    foreach net $band_nets k {1 3 5 7 9 11 13 15} {
        port_label $net metal4 [expr {$row - 1.0}] [expr {$bottom + $k * $step}]
    }

    # BIAS AND SUPPLIES
    # rbias sits left of the row with its bias and rail pins facing it. Each
    # net leaves its pin on metal4, turns on a column of its own on metal3
    # and meets the row at its own height, a bias line on metal2 and a rail
    # on metal5, so no two nets cross on one metal whatever the pins' order.
    # The rails take the columns nearest the row, where no pin's metal4
    # passes their vias, and run 0.8 um wide.
    set targets [lsort -real -index 1 -stride 2 $lines]
    lappend targets vss $cell(vss) vdda $cell(vdda)
    set gap [expr {3.0 + ([dict size $lines] + [llength $fed]) * 0.6 + 2 * 1.4}]
    lassign $bias bx1 by1 bx2 by2
    set dx [expr {$left - $gap - $bx2}]
    set pin_ys [lmap net [dict keys $lines] {lindex [dict get $pins $net] 1}]
    set line_ys [dict values $lines]
    set dy [expr {([tcl::mathop::+ {*}$line_ys] - [tcl::mathop::+ {*}$pin_ys]) / [llength $line_ys]}]
    place rbias xbias [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
    lassign $cell(rails) a b c d
    shape metal5 [expr {$left - $gap}] $a $left $b
    shape metal5 [expr {$left - $gap}] $c $left $d

    # Pins sit 0.5 um apart, so their via stacks alternate between two
    # distances from the edge.
    set by_pin [lsort -real -index 1 -stride 2 [concat {*}[lmap net [concat [dict keys $targets] $fed] {
        list $net [lindex [dict get $pins $net] 1]}]]]
    set xc [expr {$left - $gap + 2.5}]

    # Replica outputs that rbias reads take the columns nearest rbias and
    # rise above the row to their join.
    foreach net $fed {
        lassign [dict get $pins $net] x y layer
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        set rank [expr {[lsearch $by_pin $net] / 2}]
        set xs [expr {$bx2 + $dx + 0.5 + ($rank % 2) * 0.8}]
        set join [dict get $joins $net]
        hwire $layer $y $x $xs 0.2
        to_metal4 $xs $y $layer
        hwire metal4 $y $xs [expr {$xc + 0.145}] 0.2
        cut 3 $xc $y
        vwire metal3 $xc [expr {min($y, $join) - 0.145}] [expr {max($y, $join) + 0.145}]
        cut 3 $xc $join
        hwire metal4 $join [expr {$xc - 0.145}] [lindex [lsort -real [dict get $taps $net]] 0] 0.2
        set xc [expr {$xc + 0.6}]
    }
    foreach {net target} $targets {
        lassign [dict get $pins $net] x y layer
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        set rank [expr {[lsearch $by_pin $net] / 2}]
        set xs [expr {$bx2 + $dx + 0.5 + ($rank % 2) * 0.8}]
        set middle [expr {($y + $target) / 2}]
        set reach [expr {max(abs($y - $target) / 2 + 0.145, 0.3)}]
        if {$net in {vdda vss}} {
            set xc [expr {$xc + 0.8}]
            hwire $layer $y $x $xs 0.8
            supply_cut 2 $xs $y 0.6
            supply_cut 3 $xs $y 0.6
            hwire metal4 $y $xs $xc 0.8
            supply_cut 3 $xc $y 0.6
            vwire metal3 $xc [expr {$middle - $reach}] [expr {$middle + $reach}] 0.8
            supply_cut 3 $xc $target 0.6
            supply_cut 4 $xc $target 0.6
            set xc [expr {$xc + 0.6}]
        } else {
            hwire $layer $y $x $xs 0.2
            to_metal4 $xs $y $layer
            hwire metal4 $y $xs [expr {$xc + 0.145}] 0.2
            cut 3 $xc $y
            vwire metal3 $xc [expr {$middle - $reach}] [expr {$middle + $reach}]
            cut 2 $xc $target
            hwire metal2 $target [expr {$xc - 0.145}] [expr {$left + 0.2}]
            set xc [expr {$xc + 0.6}]
        }
    }
    port_label vss metal5 [expr {$row / 2}] $cell(vss)
    port_label vdda metal5 [expr {$row / 2}] $cell(vdda)

    # CONTROL INPUTS
    foreach net {vctrl b0 b1 b2 b3 b4 ibcp} {
        lassign [dict get $pins $net] x y layer
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        port_label $net $layer $x $y
    }
    save vco
}

# RBIAS
# draw_rbias draws the cell rbias (cells/rbias.sch) in the current Magic session
# and leaves it as the edit cell. The ring row goes on its right.
#
# Ring side, right edge at x = 191.64: the outputs and both rails end there as
# Metal2 stubs with their port labels. From the bottom up (y of the stub centre):
#   vdda 4.36 (1 um wide), vbp4 13.46, vbp3 13.96, vbp2 14.46, vbp1 14.96,
#   vbp0 15.46, vbp 15.96, vbn 16.46, vbc 16.96, vbc0 17.46, vbc1 17.96,
#   vbc2 18.46, vbc3 18.96, vbc4 19.46, vss 26.62 (1 um wide)
# Inputs, left edge at x = 0, Metal2 stubs from the bottom up:
#   b4 8.96, b3 9.46, b2 9.96, b1 10.46, b0 10.96, vctrl 60.16, ibcp 60.66
# After the call rbias::ports holds every stub's y.

namespace eval rbias {
    variable tracks {}
    variable used {}
    variable ports {}
}

proc rbias::q {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rbias::rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

# VIAS
proc rbias::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
}

proc rbias::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.12}] [expr {$x + 0.14}] [expr {$y + 0.12}]
    rect m3 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

proc rbias::via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc rbias::via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# DIFFUSION STRIP
# seq alternates contacts {net route} and gates {net side}. A route is t or b
# (Metal1 bus above or below the diffusion) or a number (Metal2 track over the
# diffusion). Gates join a poly strap on side t or b with a contact pad at the
# ends listed in pads. Returns a dict of net -> terminals
# {kind x1 y1 x2 y2}, kinds t b m2 lt rt lb rb, and the right edge as end.
proc rbias::fet {kind x y w l h seq {pads {t lr b lr}}} {
    if {$kind eq "n"} {
        set diff ndiff; set cont ndc
    } else {
        set diff pdiff; set cont pdc
    }
    set pads [dict merge {t lr b lr} $pads]
    # narrow fingers get wider diffusion at the contacts
    set dogbone [expr {$w < 0.3}]
    set sgc [expr {$dogbone ? 0.14 : 0.11}]
    set yc [expr {$y + $w / 2.0}]
    if {$dogbone} {
        set cy1 [expr {$yc - 0.08}]; set cy2 [expr {$yc + 0.08}]
    } else {
        set cy1 [expr {$y + 0.07}]; set cy2 [expr {$y + $w - 0.07}]
    }
    set level [dict create t [expr {$y + $h + 0.36}] b [expr {$y - 0.66}]]
    set out [dict create]
    set gates {t {} b {}}
    set buses {}
    set tracks {}

    # contacts and gates
    set cx [expr {$x + 0.07}]
    set n [llength $seq]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $seq $i] net route
        if {$i % 2 == 0} {
            set c1 $cx
            set c2 [expr {$cx + 0.16}]
            rect $cont $c1 $cy1 $c2 $cy2
            if {$dogbone} {
                rect $diff [expr {$c1 - 0.07}] [expr {$yc - 0.15}] [expr {$c2 + 0.07}] [expr {$yc + 0.15}]
            }
            switch -- $route {
                t {
                    rect m1 $c1 [expr {$cy1 - 0.05}] $c2 [expr {[dict get $level t] + 0.3}]
                    lappend buses $net t $c1 $c2
                }
                b {
                    rect m1 $c1 [dict get $level b] $c2 [expr {$cy2 + 0.05}]
                    lappend buses $net b $c1 $c2
                }
                default {
                    rect m1 $c1 [expr {$cy1 - 0.05}] $c2 [expr {$cy2 + 0.05}]
                    set ty [expr {$y + 0.25 + 0.5 * $route}]
                    set xm [expr {($c1 + $c2) / 2.0}]
                    rect via1 [expr {$xm - 0.1}] [expr {$ty - 0.1}] [expr {$xm + 0.1}] [expr {$ty + 0.1}]
                    rect m1 [expr {$xm - 0.105}] [expr {$ty - 0.145}] [expr {$xm + 0.105}] [expr {$ty + 0.145}]
                    lappend tracks $net $ty $xm
                }
            }
            set cx [expr {$c2 + $sgc}]
        } else {
            set g2 [expr {$cx + $l}]
            if {$route eq "t"} {
                rect poly $cx [expr {$y - 0.18}] $g2 [expr {[dict get $level t] + 0.3}]
            } else {
                rect poly $cx [dict get $level b] $g2 [expr {$y + $w + 0.18}]
            }
            dict lappend gates $route $net
            set cx [expr {$g2 + $sgc}]
        }
    }
    set x2 [expr {$cx - $sgc + 0.07}]
    rect $diff $x $y $x2 [expr {$y + $w}]

    # Metal1 buses, each free to grow up to the stripes of other nets
    set span {}
    foreach {net side c1 c2} $buses {
        dict lappend span [list $net $side] $c1 $c2
    }
    dict for {key xs} $span {
        lassign $key net side
        set ys [dict get $level $side]
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        set lo [expr {[string match *l* [dict get $pads $side]] && [dict get $gates $side] ne "" ? $x : $x - 0.55}]
        set hi [expr {[string match *r* [dict get $pads $side]] && [dict get $gates $side] ne "" ? $x2 : $x2 + 0.55}]
        foreach {other s c1 c2} $buses {
            if {$other eq $net || $s ne $side} continue
            if {$c2 < $xa} {set lo [expr {max($lo, $c2 + 0.18)}]}
            if {$c1 > $xb} {set hi [expr {min($hi, $c1 - 0.18)}]}
        }
        rect m1 $xa $ys $xb [expr {$ys + 0.3}]
        dict lappend out $net [list $side $xa $ys $xb [expr {$ys + 0.3}] $lo $hi]
    }

    # Metal2 tracks over the diffusion
    set tspan {}
    foreach {net ty xm} $tracks {
        dict lappend tspan $net $ty $xm
    }
    dict for {net list} $tspan {
        set ty [lindex $list 0]
        set xs {}
        foreach {t xm} $list {lappend xs $xm}
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.32}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.32}]
        rect m2 $xa [expr {$ty - 0.12}] $xb [expr {$ty + 0.12}]
        dict lappend out $net [list m2 $xa [expr {$ty - 0.12}] $xb [expr {$ty + 0.12}]]
    }

    # gate straps and their pads
    foreach side {t b} {
        set nets [dict get $gates $side]
        if {$nets eq ""} continue
        set net [lindex $nets 0]
        set ys [dict get $level $side]
        rect poly [expr {$x - 0.5}] $ys [expr {$x2 + 0.5}] [expr {$ys + 0.3}]
        foreach end [split [dict get $pads $side] ""] {
            set px [expr {$end eq "l" ? $x - 0.35 : $x2 + 0.35}]
            rect pc [expr {$px - 0.08}] [expr {$ys + 0.07}] [expr {$px + 0.08}] [expr {$ys + 0.23}]
            rect m1 [expr {$px - 0.15}] $ys [expr {$px + 0.15}] [expr {$ys + 0.3}]
            dict lappend out $net [list $end$side [expr {$px - 0.15}] $ys [expr {$px + 0.15}] [expr {$ys + 0.3}]]
        }
    }
    dict set out start $x
    dict set out end $x2
    return $out
}

# Fingers of one device, sources at both ends when n is even
proc rbias::fingers {d g s n {droute t} {sroute b} {gside t}} {
    set seq {}
    for {set i 0} {$i <= $n} {incr i} {
        if {$i > 0} {lappend seq [list $g $gside]}
        lappend seq [expr {$i % 2 ? [list $d $droute] : [list $s $sroute]}]
    }
    return $seq
}

# n series pairs, drain gate gd, source gate gs; the middle nodes are joined
# on Metal2 as in the schematic, where each device has ng fingers
proc rbias::stack {d gd gs s n droute sroute gdside gsside} {
    set seq [list [list $d $droute]]
    for {set i 1} {$i <= 2 * $n} {incr i} {
        set k [expr {$i % 4}]
        if {$k == 1 || $k == 0} {
            lappend seq [list $gd $gdside]
        } else {
            lappend seq [list $gs $gsside]
        }
        switch $k {
            1 - 3 {lappend seq [list - 0]}
            2 {lappend seq [list $s $sroute]}
            0 {lappend seq [list $d $droute]}
        }
    }
    return $seq
}

proc rbias::term {strip net kind} {
    foreach t [dict get $strip $net] {
        if {[lindex $t 0] eq $kind} {return $t}
    }
    error "rbias: no $kind terminal of $net"
}

# GUARD RINGS AND RAILS
# Taps 0.3 um wide with Metal1 over them, outer edges x1 y1 x2 y2
proc rbias::ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set tap psd; set cont psc
    } else {
        set tap nsd; set cont nsc
        rect nwell [expr {$x1 - 0.24}] [expr {$y1 - 0.24}] [expr {$x2 + 0.24}] [expr {$y2 + 0.24}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
    }
}

# Join a bus of a strip to the ring edge at y with Metal1 over its whole length
proc rbias::rail {strip net side y} {
    foreach t [dict get $strip $net] {
        lassign $t kind x1 y1 x2 y2
        if {$kind ne $side} continue
        if {$side eq "b"} {
            rect m1 $x1 $y $x2 $y1
        } else {
            rect m1 $x1 $y2 $x2 $y
        }
    }
}

# Metal1 between two terminals at the same height
proc rbias::jumper {t1 t2} {
    lassign $t1 k a1 b1 a2 b2
    lassign $t2 k c1 d1 c2 d2
    rect m1 [expr {min($a1, $c1)}] [expr {max($b1, $d1)}] [expr {max($a2, $c2)}] [expr {min($b2, $d2)}]
}

# CHANNELS
# Metal2 tracks, one a net, 0.5 um apart upwards from y. Links reach them on
# Metal3 columns at least 0.5 um from any other column they overlap.
proc rbias::channel {y nets} {
    variable tracks
    variable used
    set tracks {}
    set used {}
    foreach net $nets {
        dict set tracks $net y $y
        dict set tracks $net xs {}
        set y [expr {$y + 0.5}]
    }
    return $y
}

proc rbias::reach {net x} {
    variable tracks
    set xs [dict get $tracks $net xs]
    lappend xs $x
    dict set tracks $net xs $xs
}

proc rbias::column {target lo hi ya yb} {
    variable used
    set y1 [expr {min($ya, $yb) - 0.35}]
    set y2 [expr {max($ya, $yb) + 0.35}]
    for {set k 0} {$k <= 200} {incr k} {
        foreach x [list [expr {$target + 0.05 * $k}] [expr {$target - 0.05 * $k}]] {
            if {$x < $lo || $x > $hi} continue
            set free 1
            foreach u $used {
                lassign $u ux uy1 uy2
                if {abs($ux - $x) < 0.5 && $uy1 < $y2 && $uy2 > $y1} {set free 0; break}
            }
            if {$free} {
                lappend used [list $x $y1 $y2]
                return [q $x]
            }
        }
    }
    error "rbias: no free column near $target"
}

# Bring a terminal to a height on Metal2 at a free column; returns the column
proc rbias::drop {term yt {xc ""}} {
    lassign $term kind x1 y1 x2 y2 lo hi
    set ym [expr {($y1 + $y2) / 2.0}]
    set mid [expr {($x1 + $x2) / 2.0}]
    switch -glob $kind {
        t - b {
            if {$lo eq ""} {set lo $x1; set hi $x2}
            if {$xc eq ""} {set xc [column $mid [expr {$lo + 0.15}] [expr {$hi - 0.15}] $ym $yt]}
            rect m1 [expr {min($x1, $xc - 0.15)}] $y1 [expr {max($x2, $xc + 0.15)}] $y2
            via1 $xc $ym
        }
        m2 {
            if {$xc eq ""} {set xc [column $mid [expr {$x1 - 0.35}] [expr {$x2 + 0.35}] $ym $yt]}
            rect m2 [expr {min($x1, $xc - 0.25)}] $y1 [expr {max($x2, $xc + 0.25)}] $y2
        }
        l* - r* {
            if {[string index $kind 0] eq "l"} {
                set lo [expr {$mid - 0.9}]; set hi $mid
            } else {
                set lo $mid; set hi [expr {$mid + 0.9}]
            }
            if {$xc eq ""} {set xc [column $mid $lo $hi $ym $yt]}
            via1 $mid $ym
            rect m2 [expr {min($mid, $xc) - 0.14}] [expr {$ym - 0.15}] [expr {max($mid, $xc) + 0.14}] [expr {$ym + 0.15}]
        }
    }
    via2 $xc $ym
    via2 $xc $yt
    rect m3 [expr {$xc - 0.105}] $ym [expr {$xc + 0.105}] $yt
    return $xc
}

# Link a terminal of a strip to the channel track of its net
proc rbias::hook {strip net kind {xc ""}} {
    variable tracks
    set yt [dict get $tracks $net y]
    if {[catch {drop [term $strip $net $kind] $yt $xc} xc]} {
        error "rbias: $net $kind: $xc"
    }
    reach $net $xc
}

# Two terminals joined straight across a channel
proc rbias::direct {t1 t2} {
    lassign $t1 k a1 b1 a2 b2
    lassign $t2 k c1 d1 c2 d2
    set y2 [expr {($d1 + $d2) / 2.0}]
    set xc [drop $t1 $y2]
    if {$xc < $c1 || $xc > $c2} {
        rect m1 [expr {min($c1, $xc - 0.15)}] $d1 [expr {max($c2, $xc + 0.15)}] $d2
    }
    via1 $xc $y2
}

proc rbias::draw_tracks {} {
    variable tracks
    dict for {net info} $tracks {
        set xs [dict get $info xs]
        if {[llength $xs] < 2} continue
        set y [dict get $info y]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.12}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.12}]
    }
}

# Port label on a Metal2 stub ending at the cell edge x
proc rbias::pin {net x1 x2 y {half 0.12}} {
    variable ports
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    box values [q $x1] [q [expr {$y - $half}]] [q $x2] [q [expr {$y + $half}]]
    label $net c m2
    port make
    dict set ports $net [q $y]
}

# RESISTORS
# rppd of b bends, segments along x stacked upwards from x y, with a contact
# head at each end. Returns the two head pads and the right edge.
proc rbias::rppd {x y w l b {ps 0.18}} {
    set pitch [expr {$w + $ps}]
    # The end segments run 1 um past the bends to keep the heads clear of them;
    # the body keeps the length of b bends drawn by the kit's cell.
    set ext [expr {$b >= 2 ? $w + 0.5 : 0}]
    set l [expr {$l - 2.0 * $ext / ($b + 1)}]
    set xr [expr {$x + $l}]
    for {set i 0} {$i <= $b} {incr i} {
        set yi [expr {$y + $i * $pitch}]
        set x1 $x
        set x2 $xr
        if {$i == 0 || ($i == $b && $b % 2)} {set x1 [expr {$x - $ext}]}
        if {$i == $b && $b % 2 == 0} {set x2 [expr {$xr + $ext}]}
        rect pres $x1 $yi $x2 [expr {$yi + $w}]
        if {$i < $b} {
            if {$i % 2} {
                rect pres [expr {$x - $w}] $yi $x [expr {$yi + 2 * $w + $ps}]
            } else {
                rect pres $xr $yi [expr {$xr + $w}] [expr {$yi + 2 * $w + $ps}]
            }
        }
    }
    set out {}
    set ends [list [expr {$x - $ext}] $y -1]
    if {$b % 2} {
        lappend ends [expr {$x - $ext}] [expr {$y + $b * $pitch}] -1
    } else {
        lappend ends [expr {$xr + $ext}] [expr {$y + $b * $pitch}] 1
    }
    foreach {xe ye dir} $ends {
        rect poly $xe $ye [expr {$xe + $dir * 0.43}] [expr {$ye + $w}]
        set xc [expr {$xe + $dir * 0.28}]
        set yc [expr {$ye + $w / 2.0}]
        rect pc [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
        rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.18}] [expr {$xc + 0.13}] [expr {$yc + 0.18}]
        lappend out [list [expr {$dir < 0 ? "lt" : "rt"}] [expr {$xc - 0.13}] [expr {$yc - 0.18}] \
            [expr {$xc + 0.13}] [expr {$yc + 0.18}]]
    }
    lappend out [expr {$xr + $ext + 0.43}]
    return $out
}

# MIM CAPACITOR
# cap_cmim of w by l with its lower left corner at x y, as the kit's cell draws it
proc rbias::cmim {x y w l} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

# ROWS
# Strips are placed left to right from the cursor of the current row
proc rbias::start {kind y h} {
    variable row
    set row [dict create kind $kind y $y h $h x 7.5]
}

proc rbias::put {w l seq {pads {t lr b lr}} {gap 2.0}} {
    variable row
    variable ends
    dict with row {
        set s [fet $kind $x [expr {$y + 1.26}] $w $l $h $seq $pads]
        set x [expr {[dict get $s end] + $gap}]
        lappend ends [dict get $s end]
    }
    return $s
}

# CELL
proc draw_rbias {} {
    set saved [units]
    units microns
    load rbias
    select top cell
    erase *
    erase labels
    set rbias::ends {}
    set rbias::ports {}

    # ROW HEIGHTS
    set ypb 0.6
    set ychb [expr {$ypb + 7.52 + 0.84}]
    set ynb [expr {$ychb + 26 * 0.5 + 0.9}]
    set yd1 [expr {$ynb + 7.52 - 0.3}]
    set yd2 [expr {$yd1 + 7.52 - 0.3}]
    set yd3 [expr {$yd2 + 7.52 - 0.3}]
    set yna [expr {$yd3 + 7.52 - 0.3}]
    set ycha [expr {$yna + 7.52 + 0.9}]
    set ypa [expr {$ycha + 15 * 0.5 + 1.14}]

    # P ROW A: V-I mirrors under Cc, then the reference mirror
    rbias::start p $ypa 5
    set mv45 [rbias::put 2 1 {{nge b} {nge t} {vdda t} {nge t} {nga b}}]
    set seq {}
    foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
        if {$k > 0} {lappend seq {nga t}}
        if {$k % 2 == 0} {
            lappend seq {vdda t}
        } elseif {$k == 7 || $k == 9} {
            lappend seq {nx 0}
        } else {
            lappend seq {vbn b}
        }
    }
    set mv67 [rbias::put 5 1 $seq]
    set msu1 [rbias::put 0.15 2 {{nsu b} {vss t} {vdda t}}]
    set mr34 [rbias::put 4 2 {{vdda t} {na t} {na b} {na t} {vdda t} {na t} {nb 0} {na t} {vdda t} {na t} {na b} {na t} {vdda t}}]
    set mbc1 [rbias::put 4 2 [rbias::fingers vbc na vdda 8 b t]]
    set mfix [rbias::put 4.04 2 [rbias::fingers vbn na vdda 24 b t]]

    # N ROW A: V-I pair and Rvi, reference core, vbc and vbn diodes, resistors
    rbias::start n $yna 5
    set mv12 [rbias::put 5 1 {{nga t} {vctrl t} {nvt 0} {nx b} {nge b} {nx b} {nvt 0} {vctrl t} {nga t}}]
    set mv3 [rbias::put 2 8 [rbias::fingers nvt nc vss 2]]
    set y [expr {$yna + 1.26}]
    set rvi [rbias::rppd [expr {[dict get $mv3 end] + 3.5}] $y 0.5 24.2 4]
    dict set rbias::row x [expr {[lindex $rvi 2] + 2.5}]
    set mcp [rbias::put 2.14 2 [rbias::fingers ibcp nc vss 4]]
    set msw [rbias::put 2 2 [rbias::fingers vsw nc vss 2]]
    set mr1 [rbias::put 2 2 [rbias::fingers nb nc vss 2]]
    set mr2 [rbias::put 5 0.5 [rbias::fingers na nb nc 8 t 0 b]]
    set msu2 [rbias::put 1 0.5 [rbias::fingers nsu nb vss 1]]
    set msu3 [rbias::put 0.5 0.5 [rbias::fingers na nsu vss 1]]
    set mbc2 [rbias::put 2 0.26 [rbias::fingers nbc nbc vss 2]]
    set mds [rbias::put 2 0.26 [rbias::stack vbn vbc vbn vss 6 t b t b]]

    set rsw [rbias::rppd [expr {[dict get $mds end] + 3.5}] $y 0.5 19.1 4]
    set rref [rbias::rppd [expr {[lindex $rsw 2] + 3.5}] $y 0.5 8.72 4]
    set rbc [rbias::rppd [expr {[lindex $rref 2] + 2.5}] $y 0.5 10.5 0]
    lappend rbias::ends [lindex $rbc 2]

    # N ROW B: replica, its amplifier and the band switches
    rbias::start n $ynb 5
    foreach k {0 1 2 3 4} {
        set mp($k) [rbias::put 1 0.13 [list {vbp t} [list b$k t] [list vbp$k b]] {t lr} 1.5]
        set mc($k) [rbias::put 1 0.13 [list {vbc t} [list b$k t] [list vbc$k b]] {t lr} 1.5]
        set mi($k) [rbias::put 0.5 0.13 [list [list vbc$k b] [list nbb$k b] {vss t} [list b$k t] [list nbb$k b]] {t lr b r}]
    }
    set mo3 [rbias::put 2 2 [rbias::fingers not nc vss 8 b t b]]
    set mo12 [rbias::put 5 0.5 {{no1 b} {nrep t} {not 0} {vsw b} {no2 b}}]
    set mo89 [rbias::put 4 0.5 {{no3 b} {no3 b} {vss t} {no3 b} {vbp 0} {no3 b} {vss t} {no3 b} {no3 b}}]
    set mrin [rbias::put 2 0.26 [rbias::fingers nrep vdda nrt 12 t b t]]
    set mrf [rbias::put 1 0.26 [rbias::stack nrt vbc vbn vss 13 b t b t]]
    foreach k {0 1 2 3 4} {
        set mr($k) [rbias::put 1 0.26 [rbias::stack nrt vbc$k vbn vss [expr {1 << $k}] b t b t]]
    }

    # P ROW B: replica loads, amplifier mirrors, vbp decap, band switches
    rbias::start p $ypb 5
    foreach k {0 1 2 3 4} {
        # PMOS half of each cascode line's pass gate under its NMOS half
        dict set rbias::row x [dict get $mc($k) start]
        set mt($k) [rbias::put 1 0.13 [list {vbc b} [list nbb$k t] [list vbc$k b]] {t r}]
        # under the switch of the same band, for a straight link across the channel
        dict set rbias::row x [dict get $mi($k) start]
        set mu($k) [rbias::put 1 0.13 [list [list nbb$k t] [list b$k b] {vdda b} [list b$k b] [list vbp$k t]]]
    }
    set mo45 [rbias::put 4 0.5 {{no1 t} {no1 t} {vdda b} {no2 b} {no2 0} {no2 b} {vdda b} {no1 t} {no1 t}}]
    set mo67 [rbias::put 4 0.5 {{vbp t} {no1 t} {vdda b} {no2 b} {no3 0} {no2 b} {vdda b} {no1 t} {vbp t}}]
    set mrlf [rbias::put 0.25 0.26 [rbias::fingers nrep vbp vdda 13 t b]]
    foreach k {0 1 2 3 4} {
        set ml($k) [rbias::put 0.25 0.26 [rbias::fingers nrep vbp$k vdda [expr {1 << $k}] t b]]
    }
    set mkp [rbias::put 5 8 [rbias::fingers vdda nkp vdda 10 b b]]

    # Rkp in N row B, its right head over Mkp's right gate pad
    set rkp [rbias::rppd [expr {[dict get $mkp end] - 1.23}] [expr {$ynb + 1.26}] 1 1.3 0]
    lappend rbias::ends [lindex $rkp 2]

    # DECAPS: vdda, vbn and vbc to vss
    rbias::start n $yd1 5
    set mks1 [rbias::put 5 30 [rbias::fingers vss vdda vss 4 b b]]
    set mkc [rbias::put 5 10 [rbias::fingers vss vbc vss 2 b b]]
    rbias::start n $yd2 5
    set mks2 [rbias::put 5 30 [rbias::fingers vss vdda vss 3 b b]]
    set mkn1 [rbias::put 5 10 [rbias::fingers vss vbn vss 4 b b]]
    rbias::start n $yd3 5
    set mks3 [rbias::put 5 30 [rbias::fingers vss vdda vss 3 b b]]
    set mkn2 [rbias::put 5 10 [rbias::fingers vss vbn vss 4 b b]]

    # GUARD RINGS
    set xl 6.0
    set xr [expr {[tcl::mathfunc::max {*}$rbias::ends] + 1.1}]
    rbias::ring p $xl $ypa $xr [expr {$ypa + 7.52}]
    rbias::ring n $xl $yna $xr [expr {$yna + 7.52}]
    foreach y [list $yd3 $yd2 $yd1 $ynb] {
        rbias::ring n $xl $y $xr [expr {$y + 7.52}]
    }
    rbias::ring p $xl $ypb $xr [expr {$ypb + 7.52}]

    # RAILS
    set top [expr {$ypa + 7.24}]
    foreach s [list $msu1 $mr34 $mbc1 $mfix $mv45 $mv67] {rbias::rail $s vdda t $top}
    set bot [expr {$yna + 0.28}]
    foreach s [list $mv3 $mcp $msw $mr1 $msu2 $msu3 $mbc2 $mds] {rbias::rail $s vss b $bot}
    set top [expr {$ynb + 7.24}]
    foreach s [list $mo3 $mo89 $mrf] {rbias::rail $s vss t $top}
    foreach k {0 1 2 3 4} {
        rbias::rail $mr($k) vss t $top
        rbias::rail $mi($k) vss t $top
    }
    set bot [expr {$ypb + 0.28}]
    foreach s [list $mkp $mo45 $mo67 $mrlf] {rbias::rail $s vdda b $bot}
    foreach k {0 1 2 3 4} {
        rbias::rail $ml($k) vdda b $bot
        rbias::rail $mu($k) vdda b $bot
    }
    foreach {s y} [list $mks1 $yd1 $mkc $yd1 $mks2 $yd2 $mkn1 $yd2 $mks3 $yd3 $mkn2 $yd3] {
        rbias::rail $s vss b [expr {$y + 0.28}]
    }
    foreach r [list $rvi $rref] {
        lassign [lindex $r 0] k x1 y1 x2 y2
        rbias::rect m1 $x1 [expr {$yna + 0.28}] $x2 $y1
    }

    # LOCAL JUMPERS
    rbias::jumper [rbias::term $mbc2 nbc lt] [rbias::term $mbc2 nbc t]
    rbias::jumper [rbias::term $mo45 no1 lt] [rbias::term $mo45 no1 t]
    rbias::jumper [rbias::term $mo89 no3 lb] [rbias::term $mo89 no3 b]
    foreach k {0 1 2 3 4} {
        rbias::jumper [rbias::term $mi($k) nbb$k rb] [rbias::term $mi($k) nbb$k b]
        rbias::jumper [rbias::term $mc($k) vbc$k b] [rbias::term $mi($k) vbc$k b]
        rbias::jumper [rbias::term $mp($k) b$k rt] [rbias::term $mc($k) b$k lt]
        rbias::jumper [rbias::term $mc($k) b$k rt] [rbias::term $mi($k) b$k lt]
    }

    # CHANNEL A
    rbias::channel $ycha {vctrl ibcp nvt nc vsw nbc vdda vbc vbn nb na nsu nx nge nga vss}
    foreach {s net kind} [list \
            $msu1 nsu b $msu1 vss lt \
            $mr34 na b $mr34 nb m2 $mr34 na rt \
            $mbc1 vbc b $mbc1 na rt \
            $mfix vbn b $mfix na lt $mfix na rt \
            $mv45 nge b $mv45 nga b $mv45 nge rt \
            $mv67 vbn b $mv67 nx m2 $mv67 nga lt \
            $mv3 nvt t $mv3 nc rt \
            $mv12 nga t $mv12 vctrl lt $mv12 nvt m2 $mv12 nx rb $mv12 nge b \
            $mcp ibcp t $mcp nc rt \
            $msw vsw t $msw nc rt \
            $mr1 nb t $mr1 nc rt \
            $mr2 na t $mr2 nc m2 $mr2 nb rb \
            $msu2 nsu t $msu2 nb lt \
            $msu3 na t $msu3 nsu lt \
            $mbc2 nbc t \
            $mds vbn t $mds vbc rt $mds vbn rb \
            ] {
        rbias::hook $s $net $kind
    }
    foreach {r a b} [list $rvi {} nx $rsw vsw vdda $rref {} nc $rbc vbc nbc] {
        foreach net [list $a $b] t [lrange $r 0 1] {
            if {$net eq ""} continue
            rbias::reach $net [rbias::drop $t [dict get $rbias::tracks $net y]]
        }
    }

    # capacitor drops, left spine, right spine and input ports
    # Cc lies over P row A, Cnb over the decaps; both reach channel A on Metal4.
    set yc [expr {$ypa - 6.0}]
    set ycnb [expr {$yd1 - 5.0}]
    foreach {net x y} [list nga 3.3 [expr {$yc + 7.0}] nx 5.0 [expr {$yc - 1.0}] nb 4.0 [expr {$ycnb + 16.0}]] {
        rbias::column $x $x $x $y [dict get $rbias::tracks $net y]
    }
    foreach {net x y} [list nga 3.3 [expr {$yc + 7.0}] nx 5.0 [expr {$yc - 1.0}] nb 4.0 [expr {$ycnb + 16.0}]] {
        set yt [dict get $rbias::tracks $net y]
        rbias::rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
        rbias::via3 $x $yt
        rbias::via2 $x $yt
        rbias::reach $net $x
    }
    foreach {net x} {nc 0.7 vsw 1.4 vdda 2.3} {
        rbias::via2 $x [dict get $rbias::tracks $net y]
        rbias::reach $net $x
    }
    foreach {net x} [list vbn [expr {$xr + 0.8}] vbc [expr {$xr + 1.5}]] {
        rbias::via2 $x [dict get $rbias::tracks $net y]
        rbias::reach $net $x
    }
    foreach net {vctrl ibcp} {
        rbias::reach $net 0.25
        rbias::pin $net 0 0.5 [dict get $rbias::tracks $net y]
    }
    rbias::reach vss [rbias::drop [list t 8.0 [expr {$yna + 7.22}] 10.0 [expr {$yna + 7.52}]] [dict get $rbias::tracks vss y]]
    set cha $rbias::tracks

    # CHANNEL B
    rbias::channel $ychb {b4 b3 b2 b1 b0 nrep no1 no2 no3 vbp4 vbp3 vbp2 vbp1 vbp0 vbp vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4 nrt not vsw nc vdda}
    foreach {s net kind} [list \
            $mo3 not b $mo3 nc rb \
            $mo12 no1 b $mo12 no2 b $mo12 not m2 $mo12 nrep lt $mo12 vsw rb \
            $mo89 no3 b $mo89 vbp m2 \
            $mrin nrep t $mrin nrt b $mrin vdda rt \
            $mrf nrt b $mrf vbc rb $mrf vbn rt \
            $mo45 no1 t $mo45 no2 m2 $mo45 no2 rb \
            $mo67 vbp t $mo67 no3 m2 $mo67 no1 lt $mo67 no2 rb \
            $mrlf nrep t $mrlf vbp rt \
            ] {
        rbias::hook $s $net $kind
    }
    foreach k {0 1 2 3 4} {
        rbias::hook $mr($k) nrt b
        rbias::hook $mr($k) vbc$k rb
        rbias::hook $mr($k) vbn rt
        rbias::hook $ml($k) nrep t
        rbias::hook $ml($k) vbp$k rt
        rbias::hook $mp($k) vbp t
        rbias::hook $mp($k) vbp$k b
        rbias::hook $mc($k) vbc t
        rbias::hook $mi($k) vbc$k b
        rbias::hook $mi($k) b$k rt
        rbias::hook $mu($k) b$k rb
        rbias::hook $mu($k) vbp$k t
        rbias::direct [rbias::term $mi($k) nbb$k b] [rbias::term $mu($k) nbb$k t]
        rbias::jumper [rbias::term $mt($k) nbb$k rt] [rbias::term $mu($k) nbb$k t]
        rbias::hook $mt($k) vbc b
        rbias::hook $mt($k) vbc$k b
    }
    rbias::reach vbp [rbias::drop [lindex $rkp 0] [dict get $rbias::tracks vbp y]]
    rbias::direct [lindex $rkp 1] [rbias::term $mkp nkp rt]

    # left spine, right spine and ports
    foreach {net x} {nc 0.7 vsw 1.4 vdda 2.3} {
        rbias::via2 $x [dict get $rbias::tracks $net y]
        rbias::reach $net $x
    }
    set xe [expr {$xr + 2.5}]
    foreach {net x} [list vbn [expr {$xr + 0.8}] vbc [expr {$xr + 1.5}]] {
        rbias::via2 $x [dict get $rbias::tracks $net y]
    }
    foreach net {vbp4 vbp3 vbp2 vbp1 vbp0 vbp vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4} {
        rbias::reach $net [expr {$xe - 0.25}]
        rbias::pin $net [expr {$xe - 0.5}] $xe [dict get $rbias::tracks $net y]
    }
    foreach net {b4 b3 b2 b1 b0} {
        rbias::reach $net 0.25
        rbias::pin $net 0 0.5 [dict get $rbias::tracks $net y]
    }
    rbias::draw_tracks
    set chb $rbias::tracks
    set rbias::tracks $cha
    rbias::draw_tracks

    # SPINES
    foreach {net x} [list nc 0.7 vsw 1.4 vbn [expr {$xr + 0.8}] vbc [expr {$xr + 1.5}]] {
        rbias::rect m3 [expr {$x - 0.105}] [dict get $chb $net y] [expr {$x + 0.105}] [dict get $cha $net y]
    }
    rbias::rect m3 2.0 [expr {$ypb + 3.0}] 2.6 [expr {$ypa + 3.0}]
    foreach y [list [expr {$ypb + 3.0}] [expr {$ypa + 3.0}]] {
        rbias::rect m1 2.0 [expr {$y - 0.15}] 6.2 [expr {$y + 0.15}]
        rbias::via1 2.3 $y
        rbias::via2 2.3 $y
    }
    foreach s [list $mks1 $mks2 $mks3] {
        lassign [rbias::term $s vdda lt] k x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rbias::via1 [expr {($x1 + $x2) / 2.0}] $y
        rbias::rect m2 2.05 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        rbias::via2 2.3 $y
    }
    foreach {s net x} [list $mkn1 vbn [expr {$xr + 0.8}] $mkn2 vbn [expr {$xr + 0.8}] $mkc vbc [expr {$xr + 1.5}]] {
        lassign [rbias::term $s $net rt] k x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rbias::via1 [expr {($x1 + $x2) / 2.0}] $y
        rbias::rect m2 $x1 [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        rbias::via2 $x $y
    }

    # RAIL PORTS
    foreach {net y} [list vdda [expr {$ypb + 3.76}] vss [expr {$ynb + 3.76}]] {
        rbias::rect m1 [expr {$xr - 0.28}] [expr {$y - 0.5}] [expr {$xe - 0.2}] [expr {$y + 0.5}]
        foreach dy {-0.25 0.25} {rbias::via1 [expr {$xe - 0.5}] [expr {$y + $dy}]}
        rbias::pin $net [expr {$xe - 0.8}] $xe $y 0.5
    }

    # CAPACITORS
    # Cc: nga on the top plate, nx below; Cnb: nb on the top plate, vss below
    # vias to a bottom plate keep 0.81 um from the MIM
    rbias::cmim 5.2 $yc 14 14
    rbias::rect m5 4.6 [expr {$yc - 1.35}] 5.4 $yc
    rbias::via4 5.0 [expr {$yc - 1.0}]
    rbias::rect m6 2.6 [expr {$yc + 6.18}] 5.8 [expr {$yc + 7.82}]
    rbias::rect m5 2.85 [expr {$yc + 6.55}] 3.75 [expr {$yc + 7.45}]
    rbias::rect via5 2.99 [expr {$yc + 6.69}] 3.61 [expr {$yc + 7.31}]
    rbias::via4 3.3 [expr {$yc + 7.0}]
    rbias::cmim 6.6 $ycnb 32 32
    set y [expr {$ycnb + 16.0}]
    rbias::rect m6 3.2 [expr {$y - 0.82}] 7.2 [expr {$y + 0.82}]
    rbias::rect m5 3.55 [expr {$y - 0.45}] 4.45 [expr {$y + 0.45}]
    rbias::rect via5 3.69 [expr {$y - 0.31}] 4.31 [expr {$y + 0.31}]
    rbias::via4 4.0 $y
    foreach y [list [expr {$ycnb + 10.0}] [expr {$ycnb + 23.0}]] {
        rbias::rect m5 5.3 [expr {$y - 0.35}] 6.1 [expr {$y + 0.35}]
        rbias::via4 5.6 $y
        rbias::via3 5.6 $y
        rbias::via2 5.6 $y
        rbias::via1 5.6 $y
        rbias::rect m1 5.45 [expr {$y - 0.15}] 6.1 [expr {$y + 0.15}]
    }

    units {*}$saved
}

# MAIN
# Magic exits with 0 after a script error, so errors leave with 1 here.
if {[catch {
    draw_vco
    gds write vco
} message]} {
    puts stderr "layout/vco.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
