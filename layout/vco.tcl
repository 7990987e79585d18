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
    pair    {length 0.26 width 2.0 fingers 27}
    latch   {length 0.26 width 2.0 fingers 9}
    load    {length 0.75 width 3.0 fingers 13 band0 1}
    switch  {length 1.0 width 2.0 fingers 26 band0 2}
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
    xr1 {inp vdda inn vss outp nrepx outn nrep}
    xr2 {inp vdda inn vss outp nrepx outn nrep}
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
# Ring side: the bias lines, the replica's low level nrep and both rails end at
# the right edge as Metal2 stubs with their port labels, the rails 1 um wide.
# Inputs: b0 to b4, vctrl and ibcp end as Metal2 stubs at x = 0. Every stub
# sits on its channel track, so its height follows the rows; after the call
# rbias::ports holds every stub's y.
#
# The devices sit in banks of rows around two channels of Metal2 tracks, from
# the bottom: PMOS in wells of their own, P bank B, channel B, N bank B,
# N bank A, channel A, PMOS in wells of their own and P bank A. Each bank
# fills its rows left to right and opens a row further from its channel when
# one is full, so sizes change by editing the tables.

namespace eval rbias {
    variable tracks {}
    variable used {}
    variable stubs {}
    variable right 0.0
    variable ports {}
    variable rows {}
    variable turn {}

    # DEVICES
    # Kind, width and length in um, fingers, drain, gate, source and bulk, as
    # in the schematic; a bulk left out is the bank's rail. Each finger is
    # w / ng wide.
    variable devices {
        Mr1 {n 32 2 16 nb nc vss}
        Mr2 {n 40 0.5 8 na nb nc}
        Mr3 {p 128 2 32 na na vdda}
        Mr4 {p 256 8 64 nb na vdda}
        Msu1 {p 0.15 2 1 nsu vss vdda}
        Msu2 {n 1 0.5 1 nsu nb vss}
        Msu3 {n 4 0.5 1 na nsu vss}
        Mcp {n 10.7 2 4 ibcp nc vss}
        Mfix {p 396 2 99 nfx na vdda}
        Mfc {p 192 0.5 48 vbn ncp nfx nfx}
        Msw {n 64 2 32 vsw nc vss}
        Mbc1 {p 128 2 32 nbc1 na vdda}
        Mbcc {p 64 0.5 16 vbc ncp nbc1 nbc1}
        Mbc2 {n 16 0.26 8 nbc nbc vss}
        Mcb1 {p 4 2 2 ncp ncp vdda}
        Mcb2 {n 16 2 8 ncp nc vss}
        Mv1 {n 10 1 2 nga vctrl nvt}
        Mv2 {n 10 1 2 nge nx nvt}
        Mv3 {n 24 8 6 nvt nc vss}
        Mv4 {p 4 1 2 nge nge vdda}
        Mv5 {p 4 1 2 nga nge vdda}
        Mv6 {p 80 1 16 nv6 nga vdda}
        Mv6c {p 64 0.5 16 nx ncp nv6 nv6}
        Mv7 {p 240 1 48 nv7 nga vdda}
        Mvc {p 128 0.5 32 vbn ncp nv7 nv7}
        Mdc {n 96 0.5 24 vbn vbc ndd}
        Mds {n 48 1 24 ndd vbn vss}
        Mo1 {n 20 2 4 no1 nrep not}
        Mo2 {n 20 2 4 no2 vswf not}
        Mo3 {n 32 2 16 not nc vss}
        Mo4 {p 12 0.75 4 no1 no1 vdda}
        Mo5 {p 12 0.75 4 no2 no2 vdda}
        Mo6 {p 12 0.75 4 vbp no1 vdda}
        Mo7 {p 12 0.75 4 no3 no2 vdda}
        Mo8 {n 12 0.75 4 no3 no3 vss}
        Mo9 {n 12 0.75 4 vbp no3 vss}
        Mkp {p 75 8 15 vdda nkp vdda}
        Mby {p 16 0.13 4 vsw nbyp vswf}
        Mbn {n 8 0.13 2 vsw nbypn vswf}
        Mbip {p 0.5 0.13 1 nbypn nbyp vdda}
        Mbin {n 0.5 0.13 1 nbypn nbyp vss}
        Mbr {n 1 0.5 1 nbyp nsu vss}
        Mbs {n 0.15 20 1 nbyp nc vss}
        Mbt {p 1 1 1 nbyp nb vdda}
        Mcf {p 200 10 40 vswf vdda vswf vswf}
        Mkcp {p 40 5 8 vdda ncp vdda}
        Mkn {n 40 10 8 vss vbn vss}
        Mkc {n 160 10 32 vss vbc vss}
        Mks {n 50 30 10 vss vdda vss}
    }

    # RESISTORS
    # Width, length, bends, the nets of the two heads and the layer (pres for
    # rppd, xres for rhigh)
    variable resistors {
        Rref {6.3 8.72 4 nc vss pres}
        Rsw {1 14 0 vdda vsw pres}
        Rbc {2 10.5 0 vbc nbc pres}
        Rvi {2.2 24.2 4 nx vss pres}
        Rkp {1 2 0 vbp nkp pres}
        Rf {0.5 200 0 vsw vswf xres}
    }

    # MIM CAPACITORS
    # Width, length, top and bottom plate
    variable mims {
        Cc {50 50 nga vdda}
        Cnb {32 32 nb vss}
        Cbt {42 42 nbyp vss}
        Cm {34 34 vbp nrep}
    }

    # BANKS
    # Kind, channel, the side facing it and the rail, then the items in order:
    # a device, a pair interleaved a b b a, or a resistor. On
    # the rail "bulk" each strip sits in a well of its own, tied to its bulk.
    variable banks {
        pc {p a b bulk {Mv6c Mvc Mbcc Mfc}}
        pa {p a b vdda {{pair Mv4 Mv5} Mv6 Mv7 Mbc1 Mr3 Mfix Msu1 Mcb1 Mbt Mkcp Mr4}}
        na {n a t vss {{pair Mv1 Mv2} Mv3 Mcp Msw Mcb2 Mr1 Mr2 Msu2 Msu3 Mbr Mbs Mbc2 Mdc Mds Rsw Rbc Rvi Rref Mkn Mkc Mks}}
        nb {n b b vss {{pair Mo1 Mo2} Mo3 {pair Mo8 Mo9} Mbn Mbin Rkp Rf}}
        pb {p b t vdda {{pair Mo4 Mo5} {pair Mo6 Mo7} Mby Mbip Mkp}}
        well {p b t bulk {Mcf}}
    }
}

proc rbias::q {v} {
    return [expr {round($v * 200) / 200.0}]
}

# While turn holds a point x0 y0, shapes are mirrored about the diagonal
# through it, which turns a resistor's segments upright.
proc rbias::rect {layer x1 y1 x2 y2} {
    variable turn
    if {$turn ne ""} {
        lassign $turn x0 y0
        lassign [list [expr {$x0 + $y1 - $y0}] [expr {$y0 + $x1 - $x0}] [expr {$x0 + $y2 - $y0}] [expr {$y0 + $x2 - $x0}]] x1 y1 x2 y2
    }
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
# seq alternates contacts {net route} and gates {net side ?length?}. A route is t or b
# (Metal1 bus above or below the diffusion) or a number (Metal2 track over the
# diffusion). Gates join a poly strap on side t or b with a contact pad at the
# ends listed in pads. Returns a dict of net -> terminals
# {kind x1 y1 x2 y2}, kinds t b m2 lt rt lb rb (gate pads), gt gb (a gate
# strap with no bus on its side), and the right edge as end.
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
        lassign [lindex $seq $i] net route gl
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
            set g2 [expr {$cx + ($gl eq "" ? $l : $gl)}]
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
        # with no bus on its side the strap itself is a terminal
        set free 1
        foreach {other s c1 c2} $buses {
            if {$s eq $side} {set free 0}
        }
        if {$free} {
            dict lappend out $net [list g$side $x $ys $x2 [expr {$ys + 0.3}]]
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
# Metal3 columns at least 0.5 um from any other column they overlap, and
# leave their terminals on Metal2 pieces (stubs) that keep clear of each
# other.
proc rbias::channel {y nets} {
    variable tracks
    variable used
    variable stubs
    set tracks {}
    set used {}
    set stubs {}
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

# A free column between lo and hi nearest target. With sy, its stub at that
# height runs from sx (or only under its own via) to the column.
proc rbias::column {target lo hi ya yb {sy ""} {sx ""}} {
    variable used
    variable stubs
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
            if {$free && $sy ne ""} {
                set a [expr {min($x, $sx eq "" ? $x : $sx) - 0.14}]
                set b [expr {max($x, $sx eq "" ? $x : $sx) + 0.14}]
                foreach u $stubs {
                    lassign $u uy ua ub
                    if {abs($uy - $sy) < 0.5 && $ua < $b + 0.22 && $ub > $a - 0.22} {set free 0; break}
                }
            }
            if {$free} {
                lappend used [list $x $y1 $y2]
                if {$sy ne ""} {lappend stubs [list $sy $a $b]}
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
        t - b - ring {
            if {$lo eq ""} {set lo $x1; set hi $x2}
            if {$xc eq ""} {set xc [column $mid [expr {$lo + 0.15}] [expr {$hi - 0.15}] $ym $yt $ym]}
            rect m1 [expr {min($x1, $xc - 0.15)}] $y1 [expr {max($x2, $xc + 0.15)}] $y2
            via1 $xc $ym
        }
        m2 {
            if {$xc eq ""} {set xc [column $mid [expr {$x1 - 0.35}] [expr {$x2 + 0.35}] $ym $yt]}
            rect m2 [expr {min($x1, $xc - 0.25)}] $y1 [expr {max($x2, $xc + 0.25)}] $y2
        }
        g* {
            if {$xc eq ""} {set xc [column $mid [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $ym $yt $ym]}
            rect pc [expr {$xc - 0.08}] [expr {$ym - 0.08}] [expr {$xc + 0.08}] [expr {$ym + 0.08}]
            rect m1 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
            via1 $xc $ym
        }
        l* - r* {
            # either way along the strap's height, clear of other stubs
            variable right
            set lo [expr {max($mid - 3.0, 6.5)}]
            set hi [expr {min($mid + 3.0, $right - 0.6)}]
            if {$xc eq ""} {set xc [column $mid $lo $hi $ym $yt $ym $mid]}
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
# rppd (or rhigh on layer xres) of b bends, segments along x stacked upwards
# from x y, with a contact head at each end. Returns the two head pads and the
# right edge.
proc rbias::rppd {x y w l b {ps 0.18} {layer pres}} {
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
        rect $layer $x1 $yi $x2 [expr {$yi + $w}]
        if {$i < $b} {
            if {$i % 2} {
                rect $layer [expr {$x - $w}] $yi $x [expr {$yi + 2 * $w + $ps}]
            } else {
                rect $layer $xr $yi [expr {$xr + $w}] [expr {$yi + 2 * $w + $ps}]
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

# ROWS
# Strips are placed left to right from the cursor of the current row
proc rbias::start {kind y h} {
    variable row
    set row [dict create kind $kind y $y h $h x 7.5]
}

# Bottom of the row above one of height h at y, sharing its guard ring edge
proc rbias::above {y h} {
    return [expr {$y + $h + 2.22}]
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

# Two devices on one source in units a b b a of four fingers,
# da ga s gb db gb s ga da; units share the drains of a
proc rbias::pair {da daroute ga gaside db dbroute gb gbside s sroute units} {
    set seq [list [list $da $daroute]]
    for {set i 0} {$i < $units} {incr i} {
        lappend seq [list $ga $gaside] [list $s $sroute] [list $gb $gbside] [list $db $dbroute] \
            [list $gb $gbside] [list $s $sroute] [list $ga $gaside] [list $da $daroute]
    }
    return $seq
}

# ITEMS
# An item is a dict with its type (fet or res), width, height and gap to the
# next, hooks {net kind} to link to the channel and rails {net} to join to the
# ring edge away from it; a fet has w l seq, a resistor its table entry.

proc rbias::dev {name} {
    variable devices
    if {![dict exists $devices $name]} {error "rbias: no device $name"}
    return [dict get $devices $name]
}

proc rbias::seq_width {w l seq} {
    set sgc [expr {$w < 0.3 ? 0.14 : 0.11}]
    set x 0.07
    set i 0
    foreach part $seq {
        lassign $part net route gl
        if {$i % 2 == 0} {
            set x [expr {$x + 0.16 + $sgc}]
        } else {
            set x [expr {$x + ($gl eq "" ? $l : $gl) + $sgc}]
        }
        incr i
    }
    return [expr {$x - $sgc + 0.07}]
}

proc rbias::fet_item {w l seq hooks rails} {
    return [dict create type fet w $w l $l seq $seq width [seq_width $w $l $seq] \
        height $w gap 2.0 hooks $hooks rails $rails]
}

# A device in strips of equal fingers that each fit in span. Sources and
# drains on the rail take the far bus, any other drain the near bus and any
# other source a Metal2 track; the gate strap runs on the near side.
proc rbias::plain {name near far rail span} {
    lassign [dev $name] kind w l ng d g s bulk
    set island [expr {$rail eq "bulk"}]
    if {$island} {set rail $bulk}
    set wf [expr {$w / double($ng)}]
    set pitch [expr {$l + ($wf < 0.3 ? 0.44 : 0.38)}]
    set per [expr {max(1, int(($span - 0.3) / $pitch))}]
    set parts [expr {($ng + $per - 1) / $per}]
    set rails {}
    set hooks [list [list $g [expr {$d eq $rail && $s eq $rail ? "g" : "l"}]$near]]
    if {$d eq $rail} {
        set droute $far
        lappend rails $d
    } else {
        set droute $near
        lappend hooks [list $d $near]
    }
    if {$s eq $rail} {
        set sroute $far
        lappend rails $s
    } elseif {$s eq $d} {
        set sroute $droute
    } else {
        set sroute 0
        lappend hooks [list $s m2]
    }
    set items {}
    for {set k 0} {$k < $parts} {incr k} {
        set n [expr {($ng * ($k + 1)) / $parts - ($ng * $k) / $parts}]
        set item [fet_item $wf $l [fingers $d $g $s $n $droute $sroute $near] $hooks [lsort -unique $rails]]
        if {$island} {
            # the well's ring reaches the channel from its near edge
            dict lappend item hooks [list $bulk ring]
            dict set item island $bulk
            dict set item gap 2.5
        }
        lappend items $item
    }
    return $items
}

# Two devices on one source, interleaved a b b a; drain a on the near bus,
# drain b on Metal2 track 1
proc rbias::pair_item {a b near far rail} {
    lassign [dev $a] kind wa la nga da ga sa
    lassign [dev $b] kind wb lb ngb db gb sb
    if {$sa ne $sb || $nga != $ngb || $wa != $wb || $la != $lb} {
        error "rbias: $a and $b do not pair"
    }
    set rails {}
    set hooks [list [list $da $near] [list $db m2] [list $ga l$near]]
    if {$sa eq $rail} {
        set sroute $far
        lappend rails $sa
    } else {
        set sroute 0
        lappend hooks [list $sa m2]
    }
    set gbside [expr {$gb eq $ga ? $near : $far}]
    if {$gb ne $ga} {lappend hooks [list $gb l$far]}
    # an odd finger of each at the right end
    set seq [pair $da $near $ga $near $db 1 $gb $gbside $sa $sroute [expr {$nga / 2}]]
    if {$nga % 2} {
        lappend seq [list $ga $near] [list $sa $sroute] [list $gb $gbside] [list $db 1]
    }
    return [list [fet_item [expr {$wa / double($nga)}] $la $seq $hooks $rails]]
}

proc rbias::res_item {name rail} {
    variable resistors
    lassign [dict get $resistors $name] w l b n0 n1 layer
    set ext [expr {$b >= 2 ? $w + 0.5 : 0}]
    set body [expr {$l - 2.0 * $ext / ($b + 1)}]
    set hooks {}
    set rails {}
    foreach net [list $n0 $n1] end {0 1} {
        if {$net eq $rail} {lappend rails $end} else {lappend hooks [list $net $end]}
    }
    # a wide resistor with bends stands upright where that makes it lower
    set across [expr {$body + 2 * $ext + 0.86}]
    set up [expr {($b + 1) * ($w + 0.18) - 0.18}]
    set turn [expr {$up > 8.0 && $across < $up}]
    return [list [dict create type res name $name w $w l $l b $b layer $layer turn $turn \
        width [expr {$turn ? $up : $across}] height [expr {$turn ? $across : $up}] \
        gap 2.5 hooks $hooks rails $rails]]
}

proc rbias::items {bank span} {
    variable banks
    lassign [dict get $banks $bank] kind channel near rail list
    set far [expr {$near eq "t" ? "b" : "t"}]
    set out {}
    foreach entry $list {
        switch -glob -- [lindex $entry 0] {
            pair {lappend out {*}[pair_item [lindex $entry 1] [lindex $entry 2] $near $far $rail]}
            R* {lappend out {*}[res_item $entry $rail]}
            default {lappend out {*}[plain $entry $near $far $rail $span]}
        }
    }
    return $out
}

# PLANNING
# Rows of a bank from its items, row 0 next to the channel starting at x0:
# a list of {height {item x ...}}
proc rbias::plan {items x0 span} {
    set rows {}
    set row {}
    set h 2.0
    set x $x0
    foreach item $items {
        set width [expr {[dict get $item width] + ([dict exists $item island] ? 2.8 : 0)}]
        # a new row where the item does not fit, or where an item over 8 um
        # tall (a resistor with bends) and short strips would meet, so that
        # short strips keep short buses
        set tall [dict get $item height]
        if {$row ne "" && ($x + $width > 7.5 + $span || ($tall > 8.0) != ($h > 8.0))} {
            lappend rows [list [expr {ceil($h * 20) / 20.0}] $row]
            set row {}
            set h 2.0
            # rows start 0.6 um apart in turn and 3 um in from the guard ring,
            # so that the gate pads at their left ends find columns
            set x [expr {10.5 + 0.6 * ([llength $rows] % 4)}]
        }
        lappend row $item [expr {$x + ([dict exists $item island] ? 1.4 : 0)}]
        set h [expr {max($h, [dict get $item height])}]
        set x [expr {$x + $width + [dict get $item gap]}]
    }
    if {$row ne ""} {lappend rows [list [expr {ceil($h * 20) / 20.0}] $row]}
    return $rows
}

# Draw a bank's rows at heights ys; returns {item drawn y h row} for every
# item
proc rbias::draw_bank {kind near rows ys} {
    set out {}
    set index 0
    foreach r $rows y $ys {
        lassign $r h row
        start $kind $y $h
        set ring 0
        foreach {item x} $row {
            if {[dict exists $item island]} {
                # a well of its own, 1.4 um around the strip
                dict set rbias::row x $x
                dict with item {set drawn [put $w $l $seq {t lr b lr} $gap]}
                set x1 [expr {$x - 1.4}]
                set x2 [expr {[dict get $drawn end] + 1.4}]
                ring $kind $x1 $y $x2 [expr {$y + $h + 2.52}]
                lappend rbias::ends [expr {$x2 - 1.1}]
                set ye [expr {$near eq "b" ? $y : $y + $h + 2.22}]
                dict lappend drawn [dict get $item island] [list ring [expr {$x1 + 0.02}] [expr {$ye + 0.02}] [expr {$x2 - 0.02}] [expr {$ye + 0.28}]]
            } elseif {[dict get $item type] eq "fet"} {
                set ring 1
                dict set rbias::row x $x
                dict with item {set drawn [put $w $l $seq {t lr b lr} $gap]}
            } else {
                set ring 1
                set ext [expr {[dict get $item b] >= 2 ? [dict get $item w] + 0.5 : 0}]
                if {[dict get $item turn]} {
                    set x0 $x
                    set y0 [expr {$y + 1.26 + $ext + 0.43}]
                    set rbias::turn [list $x0 $y0]
                    dict with item {set drawn [rppd $x0 $y0 $w $l $b 0.18 $layer]}
                    set rbias::turn {}
                    set heads {}
                    foreach head [lrange $drawn 0 1] {
                        lassign $head k x1 y1 x2 y2
                        lappend heads [list $k [expr {$x0 + $y1 - $y0}] [expr {$y0 + $x1 - $x0}] \
                            [expr {$x0 + $y2 - $y0}] [expr {$y0 + $x2 - $x0}]]
                    }
                    set drawn [list {*}$heads [expr {$x + [dict get $item width]}]]
                } else {
                    dict with item {set drawn [rppd [expr {$x + $ext + 0.43}] [expr {$y + 1.26}] $w $l $b 0.18 $layer]}
                }
                if {[dict get $item layer] eq "xres"} {
                    # marks it for fix_gds.py, which adds rhigh's nSD
                    set xm [q [expr {$x + $ext + 0.43 + 0.5}]]
                    set ym [q [expr {$y + 1.26 + [dict get $item w] / 2.0}]]
                    box values $xm $ym $xm $ym
                    label rhigh c xres
                }
                lappend rbias::ends [lindex $drawn 2]
            }
            lappend out [list $item $drawn $y $h $index]
        }
        if {$ring} {lappend rbias::rows [list $kind $y $h]}
        incr index
    }
    return $out
}

# Rails of drawn items to the ring edge away from the channel
proc rbias::draw_rails {drawn far} {
    foreach entry $drawn {
        lassign $entry item strip y h
        set edge [expr {$far eq "t" ? $y + $h + 2.24 : $y + 0.28}]
        foreach rail [dict get $item rails] {
            if {[dict get $item type] eq "fet"} {
                rail $strip $rail $far $edge
            } else {
                lassign [lindex $strip $rail] k x1 y1 x2 y2
                if {$far eq "t"} {
                    rect m1 $x1 $y2 $x2 $edge
                } else {
                    rect m1 $x1 $edge $x2 $y1
                }
            }
        }
    }
}

# Hooks of drawn items to the current channel, those with the fewest free
# columns first, by the width of their terminal (6 um for a gate pad or a
# resistor head, which may take a column up to 3 um to either side), the
# shortest links first. A gate pad without a free column tries the strip's
# other end.
proc rbias::draw_hooks {drawn} {
    variable tracks
    set jobs {}
    foreach entry $drawn {
        lassign $entry item strip y h index
        foreach hook [dict get $item hooks] {
            lassign $hook net kind
            # gate pads alternate between the left and right ends, row by row
            if {[string match {l[tb]} $kind] && $index % 2} {set kind r[string index $kind 1]}
            if {[dict get $item type] eq "res"} {
                set width 6.0
            } elseif {[string match {[lr][tb]} $kind]} {
                set width 6.0
            } else {
                lassign [term $strip $net $kind] k x1 y1 x2 y2 lo hi
                if {$lo ne ""} {set x1 $lo; set x2 $hi}
                set width [expr {$x2 - $x1}]
            }
            lappend jobs [list $width [expr {abs($y - [dict get $tracks $net y])}] $item $strip $net $kind]
        }
    }
    foreach job [lsort -index 0 -real [lsort -index 1 -real $jobs]] {
        lassign $job width distance item strip net kind
        if {[dict get $item type] eq "res"} {
            reach $net [drop [lindex $strip $kind] [dict get $tracks $net y]]
        } elseif {[string match {[lr][tb]} $kind]} {
            set other [expr {[string index $kind 0] eq "l" ? "r" : "l"}][string index $kind 1]
            if {[catch {hook $strip $net $kind}]} {hook $strip $net $other}
        } else {
            hook $strip $net $kind
        }
    }
}

# MIM CAPACITORS
# cap_cmim of the table at x y. The top plate leaves on a TopMetal1 tab at
# height yt to a Metal5 island dx left of the MIM, and with bottom set the
# bottom plate on a Metal5 tab below its lower left corner. Returns the Via4
# of each, {xt yt xb yb}. A Via4 must stay 0.81 um from the MIM.
proc rbias::mim {name x y yt dx {bottom 1}} {
    variable mims
    lassign [dict get $mims $name] w l
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    set xt [expr {$x - $dx}]
    rect m6 [expr {$xt - 0.7}] [expr {$yt - 0.82}] [expr {$x + 0.6}] [expr {$yt + 0.82}]
    rect m5 [expr {$xt - 0.45}] [expr {$yt - 0.45}] [expr {$xt + 0.45}] [expr {$yt + 0.45}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    via4 $xt $yt
    set out [list $xt $yt]
    if {$bottom} {
        rect m5 [expr {$x - 0.6}] [expr {$y - 1.35}] [expr {$x + 0.2}] $y
        via4 [expr {$x - 0.2}] [expr {$y - 1.0}]
        lappend out [expr {$x - 0.2}] [expr {$y - 1.0}]
    }
    return $out
}

# Bottom plate on vss through a via stack to the guard ring at x = 6 at
# heights ys, left of a MIM at x
proc rbias::mim_vss {x ys} {
    foreach y $ys {
        rect m5 [expr {$x - 1.3}] [expr {$y - 0.35}] [expr {$x - 0.5}] [expr {$y + 0.35}]
        foreach level {4 3 2 1} {via$level [expr {$x - 1.0}] $y}
        rect m1 [expr {$x - 1.15}] [expr {$y - 0.15}] [expr {$x - 0.5}] [expr {$y + 0.15}]
    }
}

# Metal4 from a Via4 at x y to the channel track of net
proc rbias::dive {net x y} {
    variable tracks
    set yt [dict get $tracks $net y]
    column $x $x $x $y $yt
    rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via3 $x $yt
    via2 $x $yt
    reach $net $x
}

# Nets of the hooks of planned rows
proc rbias::plan_nets {rows} {
    set nets {}
    foreach r $rows {
        foreach {item x} [lindex $r 1] {
            foreach hook [dict get $item hooks] {lappend nets [lindex $hook 0]}
        }
    }
    return $nets
}

# Heights of rows stacked from y, the first of rows on top when down is set;
# returns the heights in the order of rows and the top of the last ring
proc rbias::stack_rows {rows y down} {
    set order [expr {$down ? [lreverse $rows] : $rows}]
    set ys {}
    foreach r $order {
        lappend ys $y
        set y [above $y [lindex $r 0]]
    }
    return [list [expr {$down ? [lreverse $ys] : $ys}] [expr {$y + 0.3}]]
}

proc rbias::unique {list} {
    set out {}
    foreach item $list {
        if {$item ni $out} {lappend out $item}
    }
    return $out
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
    set rbias::rows {}

    # PLAN
    # The band switches take the start of the first rows of N bank B and
    # P bank B, each NMOS switch above its PMOS half.
    set span 205.0
    set band [expr {2 * [rbias::seq_width 1 0.13 {- - -}] + 3.0 + [rbias::seq_width 0.5 0.13 {- - - - -}] + 2.0}]
    set x0 [expr {7.5 + 5 * $band}]
    foreach bank {pc pa na nb pb well} {
        set rows($bank) [rbias::plan [rbias::items $bank $span] [expr {$bank in {nb pb} ? $x0 : 10.5}] $span]
    }
    set nets_a [rbias::unique [concat {vctrl ibcp vdda vss nga nb} [rbias::plan_nets $rows(pc)] \
        [rbias::plan_nets $rows(pa)] [rbias::plan_nets $rows(na)]]]
    # The ring side's pins take the top of channel B, just under the vss
    # port. Lower down, the top cell's line joining the replica outputs ran
    # into the vss strap.
    set pins_b {nrep vbp4 vbp3 vbp2 vbp1 vbp0 vbp vbn vbc vbc0 vbc1 vbc2 vbc3 vbc4}
    set nets_b [rbias::unique [concat {b4 b3 b2 b1 b0} [rbias::plan_nets $rows(nb)] [rbias::plan_nets $rows(pb)] \
        [rbias::plan_nets $rows(well)] [expr {[dict exists $rbias::mims Cbt] ? "nbyp" : ""}]]]
    set nets_b [concat [lmap net $nets_b {expr {$net in $pins_b ? [continue] : $net}}] $pins_b]

    # HEIGHTS
    # The wells of their own sit apart from P banks A and B; N banks B and A
    # share their guard rings.
    lassign [rbias::stack_rows $rows(well) 0.6 1] ys(well) top
    lassign [rbias::stack_rows $rows(pb) [expr {$rows(well) eq "" ? 0.6 : $top + 2.5}] 1] ys(pb) top
    set ychb [expr {$top + 0.84}]
    lassign [rbias::stack_rows $rows(nb) [expr {$ychb + ([llength $nets_b] - 1) * 0.5 + 0.9}] 0] ys(nb) top
    lassign [rbias::stack_rows $rows(na) [expr {$top - 0.3}] 1] ys(na) top
    set ycha [expr {$top + 0.9}]
    set y [expr {$ycha + ([llength $nets_a] - 1) * 0.5 + 1.14}]
    lassign [rbias::stack_rows $rows(pc) $y 0] ys(pc) top
    lassign [rbias::stack_rows $rows(pa) [expr {$rows(pc) eq "" ? $y : $top + 2.5}] 0] ys(pa) toppa
    foreach bank {pa na nb pb} {
        set y0($bank) [lindex $ys($bank) 0]
        set h0($bank) [lindex $rows($bank) 0 0]
    }

    # BAND SWITCHES
    rbias::start n $y0(nb) $h0(nb)
    foreach k {0 1 2 3 4} {
        set mp($k) [rbias::put 1 0.13 [list {vbp t} [list b$k t] [list vbp$k b]] {t lr} 1.5]
        set mc($k) [rbias::put 1 0.13 [list {vbc t} [list b$k t] [list vbc$k b]] {t lr} 1.5]
        set mi($k) [rbias::put 0.5 0.13 [list [list vbc$k b] [list nbb$k b] {vss t} [list b$k t] [list nbb$k b]] {t lr b r}]
    }
    rbias::start p $y0(pb) $h0(pb)
    foreach k {0 1 2 3 4} {
        # PMOS half of each cascode line's pass gate under its NMOS half
        dict set rbias::row x [dict get $mc($k) start]
        set mt($k) [rbias::put 1 0.13 [list {vbc b} [list nbb$k t] [list vbc$k b]] {t r}]
        # under the switch of the same band, for a straight link across the channel
        dict set rbias::row x [dict get $mi($k) start]
        set mu($k) [rbias::put 1 0.13 [list [list nbb$k t] [list b$k b] {vdda b} [list b$k b] [list vbp$k t]]]
    }

    # BANKS
    foreach bank {pc pa na nb pb well} {
        lassign [dict get $rbias::banks $bank] kind channel near
        set drawn($bank) [rbias::draw_bank $kind $near $rows($bank) $ys($bank)]
    }

    # GUARD RINGS AND RAILS
    set xl 6.0
    set xr [expr {[tcl::mathfunc::max {*}$rbias::ends] + 1.1}]
    set rbias::right $xr
    foreach row [rbias::unique $rbias::rows] {
        lassign $row kind y h
        rbias::ring $kind $xl $y $xr [expr {$y + $h + 2.52}]
    }
    foreach bank {pc pa na nb pb well} {
        rbias::draw_rails $drawn($bank) [expr {[lindex [dict get $rbias::banks $bank] 2] eq "t" ? "b" : "t"}]
    }
    set top [expr {$y0(nb) + $h0(nb) + 2.24}]
    foreach k {0 1 2 3 4} {
        rbias::rail $mi($k) vss t $top
        rbias::rail $mu($k) vdda b [expr {$y0(pb) + 0.28}]
    }

    # LOCAL JUMPERS
    foreach k {0 1 2 3 4} {
        rbias::jumper [rbias::term $mi($k) nbb$k rb] [rbias::term $mi($k) nbb$k b]
        rbias::jumper [rbias::term $mc($k) vbc$k b] [rbias::term $mi($k) vbc$k b]
        rbias::jumper [rbias::term $mp($k) b$k rt] [rbias::term $mc($k) b$k lt]
        rbias::jumper [rbias::term $mc($k) b$k rt] [rbias::term $mi($k) b$k lt]
    }

    # CAPACITORS
    # Cc over P bank A, below its top; Cnb and Cbt over the N banks, their
    # bottom plates on the guard ring
    set yc [expr {max($ycha + 1.0, min($y0(pa) + 1.0, $toppa - [lindex [dict get $rbias::mims Cc] 1] - 1.0))}]
    set cc [rbias::mim Cc 5.2 $yc [expr {$yc + 7.0}] 1.9]
    set ycnb [expr {$ycha - 0.9 - 2.0 - 32.0}]
    set cnb [rbias::mim Cnb 6.6 $ycnb [expr {$ycnb + 16.0}] 2.6 0]
    rbias::mim_vss 6.6 [list [expr {$ycnb + 10.0}] [expr {$ycnb + 23.0}]]
    if {[dict exists $rbias::mims Cbt]} {
        set ycbt [expr {$y0(nb) + 1.5}]
        if {$ycnb < $ycbt + 22.0} {error "rbias: the N banks are too low for Cnb and Cbt"}
        set cbt [rbias::mim Cbt 6.6 $ycbt [expr {$ycbt + 10.0}] 2.6 0]
        rbias::mim_vss 6.6 [list [expr {$ycbt + 5.0}] [expr {$ycbt + 15.0}]]
    }
    if {[dict exists $rbias::mims Cm]} {
        set cm [rbias::mim Cm 55.0 [expr {$y0(nb) + 3.0}] [expr {$y0(nb) + 12.0}] 2.6]
    }

    # CHANNEL A
    rbias::channel $ycha $nets_a
    rbias::dive nga {*}[lrange $cc 0 1]
    rbias::dive vdda {*}[lrange $cc 2 3]
    rbias::dive nb {*}$cnb
    rbias::draw_hooks [concat $drawn(pc) $drawn(pa) $drawn(na)]
    set y [expr {$y0(na) + $h0(na) + 2.22}]
    rbias::reach vss [rbias::drop [list t 8.0 $y 10.0 [expr {$y + 0.3}]] [dict get $rbias::tracks vss y]]
    set cha $rbias::tracks

    # CHANNEL B
    rbias::channel $ychb $nets_b
    if {[dict exists $rbias::mims Cbt]} {rbias::dive nbyp {*}$cbt}
    if {[dict exists $rbias::mims Cm]} {
        rbias::dive vbp {*}[lrange $cm 0 1]
        rbias::dive nrep {*}[lrange $cm 2 3]
    }
    foreach k {0 1 2 3 4} {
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
    rbias::draw_hooks [concat $drawn(nb) $drawn(pb) $drawn(well)]
    set chb $rbias::tracks

    # SPINES
    # vdda on the left, joined to the first rings of both P banks; every other
    # net of both channels on the right
    set spines {}
    set x [expr {$xr + 0.8}]
    foreach net $nets_a {
        if {$net in $nets_b && $net ni {vdda vss}} {
            dict set spines $net $x
            set x [expr {$x + 0.7}]
        }
    }
    set xe [expr {$x + 0.1}]
    foreach {net x} [list vdda 2.3 {*}$spines] {
        foreach channel {cha chb} {
            set rbias::tracks [set $channel]
            if {![dict exists $rbias::tracks $net]} continue
            rbias::via2 $x [dict get $rbias::tracks $net y]
            rbias::reach $net $x
            set $channel $rbias::tracks
        }
        if {$net ne "vdda"} {
            rbias::rect m3 [expr {$x - 0.105}] [dict get $chb $net y] [expr {$x + 0.105}] [dict get $cha $net y]
        }
    }
    rbias::rect m3 2.0 [expr {$y0(pb) + 3.0}] 2.6 [expr {$y0(pa) + 3.0}]
    foreach y [list [expr {$y0(pb) + 3.0}] [expr {$y0(pa) + 3.0}]] {
        rbias::rect m1 2.0 [expr {$y - 0.15}] 6.2 [expr {$y + 0.15}]
        rbias::via1 2.3 $y
        rbias::via2 2.3 $y
    }

    # PORTS
    set rbias::tracks $chb
    foreach net $pins_b {
        rbias::reach $net [expr {$xe - 0.25}]
        rbias::pin $net [expr {$xe - 0.5}] $xe [dict get $rbias::tracks $net y]
    }
    foreach net {b4 b3 b2 b1 b0} {
        rbias::reach $net 0.25
        rbias::pin $net 0 0.5 [dict get $rbias::tracks $net y]
    }
    rbias::draw_tracks
    set rbias::tracks $cha
    foreach net {vctrl ibcp} {
        rbias::reach $net 0.25
        rbias::pin $net 0 0.5 [dict get $rbias::tracks $net y]
    }
    rbias::draw_tracks
    # vdda above vss, as in the ring, so that the top cell's straps from the
    # two ports do not cross
    foreach {net y} [list vdda [expr {$y0(pa) + ($h0(pa) + 2.52) / 2}] vss [expr {$y0(nb) + ($h0(nb) + 2.52) / 2}]] {
        rbias::rect m1 [expr {$xr - 0.28}] [expr {$y - 0.5}] [expr {$xe - 0.2}] [expr {$y + 0.5}]
        foreach dy {-0.25 0.25} {rbias::via1 [expr {$xe - 0.5}] [expr {$y + $dy}]}
        rbias::pin $net [expr {$xe - 0.8}] $xe $y 0.5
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
