# OUTPUT
# Run from the project's root. Old cells go first, since Magic would read them
# back in place of the new ones.
set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]
drc off

# GRID AND DEVICE PITCH
set pitch 0.64        ;# contacted finger pitch at l = 0.26
set length 0.26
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
# Slot i holds gate i; region j is the source or drain left of slot j.
proc region_x {x0 j} {
    global pitch region
    return [expr {$x0 + $j * $pitch + $region / 2}]
}

proc gate_x {x0 i} {
    global pitch region length
    return [expr {$x0 + $region + $i * $pitch + $length / 2}]
}

# One diffusion with a gate net for every slot; "-" leaves the slot empty and
# splits the diffusion there. Each gate gets a contacted pad on the given side,
# or on its own side where sides is a list.
proc finger_row {kind x0 y0 width gates sides} {
    global pitch length region
    if {$kind eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set y1 [expr {$y0 + $width}]
    set slots [llength $gates]

    # sources and drains
    for {set j 0} {$j <= $slots} {incr j} {
        set left [expr {$j > 0 && [lindex $gates [expr {$j - 1}]] ne "-"}]
        set right [expr {$j < $slots && [lindex $gates $j] ne "-"}]
        if {!$left && !$right} continue
        set x [expr {$x0 + $j * $pitch}]
        shape $diff $x $y0 [expr {$x + $region}] $y1
        shape metal1 [expr {$x + 0.06}] [expr {$y0 + 0.07}] [expr {$x + 0.32}] [expr {$y1 - 0.07}]
        shape $contact [expr {$x + 0.11}] [expr {$y0 + 0.07}] [expr {$x + 0.27}] [expr {$y1 - 0.07}]
    }

    # gates and their pads
    for {set i 0} {$i < $slots} {incr i} {
        if {[lindex $gates $i] eq "-"} continue
        set x [expr {$x0 + $region + $i * $pitch}]
        set gx [expr {$x + $length / 2}]
        shape $diff $x $y0 [expr {$x + $length}] $y1
        if {[lindex $sides [expr {[llength $sides] > 1 ? $i : 0}]] eq "top"} {
            shape poly $x [expr {$y0 - 0.18}] [expr {$x + $length}] [expr {$y1 + 0.1}]
            set pad [expr {$y1 + 0.25}]
        } else {
            shape poly $x [expr {$y0 - 0.1}] [expr {$x + $length}] [expr {$y1 + 0.18}]
            set pad [expr {$y0 - 0.25}]
        }
        shape poly [expr {$gx - 0.15}] [expr {$pad - 0.15}] [expr {$gx + 0.15}] [expr {$pad + 0.15}]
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
# Input pair and latch share one diffusion, each device placed symmetrically
# about the middle, with the latch in the middle to keep its gate lines short
# and a dummy at each end. A slot set to "-" is left out.
set pair_row {
    tail inp inp inn inn inp inp inn inn inp inp inn inn inp inp inn inn inp outp inn outn outp outp outn outn
    outn outn outp outp outn inn outp inp inn inn inp inp inn inn inp inp inn inn inp inp inn inn inp inp tail
}

# Tail stacks: each band's cascode above its own switch, in groups of fingers.
set tail_groups {vbc0 1 vbc3 8 vbc1 2 vbc4 16 vbc2 4 vbc 13}

# PMOS loads: each row holds one side's fingers, both rows with the same gates.
set load_half {vbp4 vbp vbp3 vbp4 vbp vbp2 vbp4 vbp3 vbp vbp4 vbp1 vbp4 vbp vbp3 vbp4 vbp2 vbp vbp4 vbp3 vbp vbp4}

proc draw_dcell {} {
    global pitch region ring pair_row tail_groups load_half cell
    cellname create dcell
    load dcell

    # ROWS AND TRACKS
    set wn 2.0
    set wp 0.5
    set track 0.5
    set pair_x [expr {$ring + 0.6}]
    set width [expr {2 * $pair_x + [llength $pair_row] * $pitch + $region}]
    set tail_x [expr {($width - 44 * $pitch - $region) / 2}]
    set load_x $tail_x

    set y_vbn 1.0
    set y_switch 1.6
    set y_vss [expr {$y_switch + 0.5}]
    set y_nt [expr {$y_switch + $wn + 0.3}]
    set y_cascode [expr {$y_switch + $wn + 0.6}]
    set y_tail_b [expr {$y_cascode + 1.5}]
    set y_vbc [expr {$y_cascode + $wn + 0.8}]
    set y_pair [expr {$y_vbc + 5 * $track + 2.2}]
    set y_outn_c [expr {$y_pair + 0.4}]
    set y_tail_c [expr {$y_pair + 1.0}]
    set y_outp_c [expr {$y_pair + 1.6}]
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

    # SWITCH AND CASCODE ROWS
    set switch_gates {}
    set cascode_gates {}
    foreach {net count} $tail_groups {
        for {set k 0} {$k < $count} {incr k} {
            lappend switch_gates vbn
            lappend cascode_gates $net
        }
    }
    finger_row n $tail_x $y_switch $wn $switch_gates bottom
    finger_row n $tail_x $y_cascode $wn $cascode_gates top

    # Regions alternate between the rails (vss below, tail above) and the
    # group's own node, which joins the two rows.
    set node [string map {vbc nt} [lindex $cascode_gates 0]]
    set nodes [list $node]
    foreach net $cascode_gates {
        if {[string match nt* $node]} {
            set node rail
        } else {
            set node [string map {vbc nt} $net]
        }
        lappend nodes $node
    }

    # The switches' rail runs edge to edge; it meets the ring on the left
    # side only, since a via on both sides would sit too close to the
    # neighbour's once the cells abut.
    hwire metal2 $y_vss 0 $width
    cut 1 [expr {$ring / 2}] $y_vss
    set tail_b {}
    array unset spans
    for {set j 0} {$j < [llength $nodes]} {incr j} {
        set x [region_x $tail_x $j]
        set node [lindex $nodes $j]
        if {$node eq "rail"} {
            cut 1 $x $y_vss
            cut 1 $x $y_tail_b
            lappend tail_b $x
        } else {
            vwire metal1 $x [expr {$y_switch + 0.07}] [expr {$y_cascode + $wn - 0.07}]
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
    hwire metal2 $y_tail_b [expr {[lindex $tail_b 0] - 0.145}] [expr {[lindex $tail_b end] + 0.145}]

    # switch gates down to vbn, cascode gates up to their band line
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
    for {set i 0} {$i < [llength $cascode_gates]} {incr i} {
        set x [gate_x $tail_x $i]
        vwire metal1 $x $y_vbn [expr {$y_switch - 0.12}] 0.21
        cut 1 $x $y_vbn
        set y [dict get $lines [lindex $cascode_gates $i]]
        vwire metal1 $x [expr {$y_cascode + $wn + 0.12}] $y 0.21
        cut 1 $x $y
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
    finger_row n $pair_x $y_pair $wn $pair_row $sides
    set drain {inp outn outp outn inn outp outn outp}
    set slots [llength $pair_row]
    set row_left [expr {[region_x $pair_x 0] - 0.145}]
    set row_right [expr {[region_x $pair_x $slots] + 0.145}]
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
        cut 1 [region_x $pair_x $j] [set y_${net}_c]
    }

    # The inputs' lines run along the whole row, the latch's over the
    # middle only.
    set ports [dict create outn 19 inp 22 inn 27 outp 30]
    set low [expr {$y_pair - 1.1}]
    set high [expr {$y_gates + $track}]
    set gate_lines [dict create inp $low outp [expr {$low + $track}] outn $y_gates inn $high]
    set latch {}
    for {set i 0} {$i < $slots} {incr i} {
        if {[lindex $pair_row $i] in {outp outn}} {
            lappend latch [gate_x $pair_x $i]
        }
    }
    dict for {net i} $ports {
        if {$net in {outp outn}} {
            lappend latch [gate_x $pair_x $i]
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
        set x [gate_x $pair_x $i]

        # Each dummy is shorted, its gate tied to its own outer diffusion.
        if {$net eq "tail"} {
            set outer [region_x $pair_x [expr {$i == 0 ? 0 : $slots}]]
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

    # tail straps from the cascodes to the pair
    foreach i {4 12 37 45} {
        set x [gate_x $pair_x $i]
        vwire metal3 $x [expr {$y_tail_b - 0.145}] [expr {$y_tail_c + 0.145}]
        cut 2 $x $y_tail_b
        cut 2 $x $y_tail_c
    }

    # LOAD ROWS
    # The lower row loads outn and the upper row outp; their gates meet on
    # shared lines between the rows, and their sources run to the ring.
    set load_gates [concat $load_half {vbp vbp0} [lreverse $load_half]]
    finger_row p $load_x $y_load_d $wp $load_gates top
    finger_row p $load_x $y_load_e $wp $load_gates bottom
    set slots [llength $load_gates]
    set row_left [expr {[region_x $load_x 1] - 0.145}]
    set row_right [expr {[region_x $load_x [expr {$slots - 1}]] + 0.145}]
    hwire metal2 $y_outn_d $row_left $row_right
    hwire metal2 $y_outp_e $row_left $row_right
    for {set j 0} {$j <= $slots} {incr j} {
        set x [region_x $load_x $j]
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
        set x [gate_x $load_x $i]
        vwire metal1 $x [expr {$y_load_d + $wp + 0.12}] [expr {$y_load_e - 0.12}] 0.21
        cut 1 $x [dict get $lines [lindex $load_gates $i]]
    }

    # OUTPUTS AND INPUTS
    # Four straight metal3 lines from below the row to the top edge, placed
    # symmetrically, all crossing the same tracks.
    dict for {net i} $ports {
        set x [gate_x $pair_x $i]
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

# A block of vias for a supply, size um square, from metal N to N+1.
proc supply_cut {level x y size} {
    set half [expr {$size / 2}]
    set pad [expr {$half + 0.1}]
    shape metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    shape metal[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    shape via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw_vco {} {
    global cell stage_nets band_nets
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

    cellname create vco
    load vco

    # RING
    for {set k 1} {$k <= 4} {incr k} {
        place dcell x$k [expr {($k - 1) * $width}] 0
    }

    # STAGE LINKS
    # Every link runs on metal4 over the whole row between shields tied to
    # vdda, and every stage's taps cross the whole band on metal3, so all
    # eight outputs see the same wiring.
    set row [expr {4 * $width}]
    set step 0.7            ;# 0.5 um from each shield
    set bottom [expr {$height + 0.8}]
    set top [expr {$bottom + 16 * $step}]
    for {set k 0} {$k <= 16} {incr k} {
        hwire metal4 [expr {$bottom + $k * $step}] 0.5 [expr {$row - 0.5}] 0.2
    }
    foreach x [list 2.0 [expr {$row - 2.0}]] {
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
    set gap [expr {3.0 + [dict size $lines] * 0.6 + 2 * 1.4}]
    lassign $bias bx1 by1 bx2 by2
    set dx [expr {-$gap - $bx2}]
    set pin_ys [lmap net [dict keys $lines] {lindex [dict get $pins $net] 1}]
    set line_ys [dict values $lines]
    set dy [expr {([tcl::mathop::+ {*}$line_ys] - [tcl::mathop::+ {*}$pin_ys]) / [llength $line_ys]}]
    place rbias xbias [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
    lassign $cell(rails) a b c d
    shape metal5 [expr {-$gap}] $a 0 $b
    shape metal5 [expr {-$gap}] $c 0 $d

    # Pins sit 0.5 um apart, so their via stacks alternate between two
    # distances from the edge.
    set by_pin [lsort -real -index 1 -stride 2 [concat {*}[lmap net [dict keys $targets] {
        list $net [lindex [dict get $pins $net] 1]}]]]
    set xc [expr {-$gap + 2.5}]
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
            hwire metal2 $target [expr {$xc - 0.145}] 0.2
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

# MAIN
# Magic exits with 0 after a script error, so errors leave with 1 here.
# rbias.tcl draws rbias alone unless vco_layout is set.
set vco_layout 1
if {[catch {
    source [file join $root layout rbias.tcl]
    draw_vco
    gds write vco
} message]} {
    puts stderr "layout/vco.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
