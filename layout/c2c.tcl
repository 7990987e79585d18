# OUTPUT
# Run from the project's root, after layout/vco.tcl, which clears build/layout.
# An old c2c.mag goes first, since Magic would read it back.
set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force c2c.mag c2c.gds
drc off
units microns

# DEVICE GRID
set region 0.38       ;# a source or drain, contact 0.11 from each gate
set ring 0.36         ;# guard ring width

# DRAWING HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc shape {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Even metals run across, odd metals up.
proc hwire {layer y x1 x2 {width 0.2}} {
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

# Vias from metal1 up to metal3 at one point. The metal2 between gets a
# square pad that meets the area rule.
proc to_metal3 {x y} {
    cut 1 $x $y
    shape metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut 2 $x $y
}

# Poly contact with a metal1 pad large enough for the area rule.
proc poly_contact {x y} {
    shape pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc port_label {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# FINGER ROWS
# One diffusion from x0 with the nets of its regions and gates in turn,
# region gate region ... region. Every region gets a column of contacts
# under metal1, and gates end 0.18 um past the diffusion until a strap takes
# them. Returns the centres of the regions and of the gates.
proc finger_row {kind x0 y0 width length nets} {
    global region
    if {$kind eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set y1 [expr {$y0 + $width}]
    set regions {}
    set gates {}
    set x $x0
    foreach {net gate} [concat $nets {{}}] {
        shape $diff $x $y0 [expr {$x + $region}] $y1
        shape metal1 [expr {$x + 0.06}] $y0 [expr {$x + 0.32}] $y1
        shape $contact [expr {$x + 0.11}] [expr {$y0 + 0.07}] [expr {$x + 0.27}] [expr {$y1 - 0.07}]
        lappend regions [expr {$x + $region / 2}]
        set x [expr {$x + $region}]
        if {$gate eq ""} break
        shape $diff $x $y0 [expr {$x + $length}] $y1
        shape poly $x [expr {$y0 - 0.18}] [expr {$x + $length}] [expr {$y1 + 0.18}]
        lappend gates [expr {$x + $length / 2}]
        set x [expr {$x + $length}]
    }
    return [list $regions $gates]
}

# A poly strap 0.3 um high from x1 to x2, centred 0.51 um below (b) or above
# (t) a row, joining the listed gates.
proc strap {side y0 width length gates x1 x2} {
    if {$side eq "b"} {
        set yc [expr {$y0 - 0.51}]
        set edge $y0
    } else {
        set yc [expr {$y0 + $width + 0.51}]
        set edge [expr {$y0 + $width}]
    }
    shape poly $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    foreach gx $gates {
        shape poly [expr {$gx - $length / 2}] $edge [expr {$gx + $length / 2}] $yc
    }
    return $yc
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

# Straight rppd with its body from x1 to x2 and a contact head at each end,
# as the kit's cell draws one with no bend. Returns the heads' contact centres.
proc rppd {x1 x2 y width} {
    shape pres $x1 $y $x2 [expr {$y + $width}]
    set heads {}
    foreach x [list $x1 $x2] dir {-1 1} {
        shape poly $x $y [expr {$x + $dir * 0.43}] [expr {$y + $width}]
        set xc [expr {$x + $dir * 0.28}]
        set yc [expr {$y + $width / 2}]
        shape pc [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
        shape metal1 [expr {$xc - 0.13}] [expr {$yc - 0.18}] [expr {$xc + 0.13}] [expr {$yc + 0.18}]
        lappend heads [list $xc $yc]
    }
    return $heads
}

# C2C
proc draw_c2c {} {
    global region ring
    cellname create c2c
    load c2c

    # PLACES
    # The transistors sit over the right end of R1, the bias end, about the
    # middle of the input pair at x = xc. The second stage is stacked over
    # the pair so that ny and x each run straight up from M8 and M9 to the
    # loads.
    set xc 47.4                        ;# the rings' right side over R1's nbias head
    set y_res 0.4
    set y_tail 2.65
    set y_pair [expr {$y_tail + 2.85}]
    set y_da [expr {$y_pair - 1.5}]
    set y_db [expr {$y_pair - 1.05}]
    set y_second [expr {$y_pair + 2.5}]
    set p_top [expr {$y_second + 1.4 + $ring}]
    set well [expr {$p_top + 0.34}]
    set n_bottom [expr {$well + 0.24}]
    set y_load [expr {$n_bottom + $ring + 0.87}]
    set n_top [expr {$y_load + 1.5 + 0.97 + $ring}]
    set height [expr {$n_top + 0.24}]
    set left [expr {$xc - 4.11}]
    set right [expr {$xc + 4.3}]
    set mid 0.5                        ;# tracks over a 1 um row

    # WELL AND GUARD RINGS
    set p_bottom [expr {$y_tail - 1.25}]
    guard_ring p $left $p_bottom $right $p_top
    shape nwell $left $well $right $height
    guard_ring n [expr {$left + 0.24}] $n_bottom [expr {$right - 0.24}] $n_top

    # BIAS RESISTOR
    # R1 runs under the whole cell, with its vddd head at the far left.
    lassign [rppd 1.2 [expr {1.2 + 50}] $y_res 0.5] head_vddd head_bias

    # TAIL AND BIAS DIODE
    # M10 shares the diffusion and the gate strap of M5, so the mirror's two
    # sides sit side by side. Its drain is the row's right end, nearest R1's
    # head.
    lassign [finger_row n [expr {$xc - 1.95}] $y_tail 1 0.5 \
        {tail nbias vss nbias tail nbias vss nbias nbias}] tail_regions tail_gates
    lassign $tail_regions t0 v1 t2 v3 nbias
    set y_nbias [strap b $y_tail 1 0.5 $tail_gates [expr {[lindex $tail_gates 0] - 0.25}] [expr {$nbias + 0.15}]]
    vwire metal1 $nbias $y_nbias $y_tail
    poly_contact $nbias $y_nbias
    foreach x [list $v1 $v3] {
        vwire metal1 $x [expr {$p_bottom + $ring - 0.05}] $y_tail
    }
    set y_tail_track [expr {$y_tail + $mid}]
    foreach x [list $t0 $t2] {
        cut 1 $x $y_tail_track
    }

    # nbias to R1 inside the ring, then down across it
    lassign $head_bias xh yh
    cut 1 $nbias $y_nbias
    hwire metal2 $y_nbias [expr {$nbias - 0.145}] [expr {$xh + 0.1}]
    vwire metal2 $xh $yh $y_nbias 0.2
    cut 1 $xh $yh

    # INPUT PAIR
    # Two copies of M1 and M2, the left one mirrored, so the row reads
    # db inn tail inp da | da inp tail inn db. The two devices share one
    # centroid at xc and each has a finger with its drain on either side.
    # Each drain is its own end of a diffusion, with a shorted dummy at each
    # end at the copies' spacing, so both devices see the same neighbours
    # and the same drain area. inp joins its inner gates on a strap below the
    # row and inn its outer gates on one above, each with its contact at xc.
    set gap 0.64                       ;# room for the input contacts at the middle
    set copy [expr {3 * $region + 2 * 0.13}]
    set dummy [expr {2 * $region + 0.13}]
    set x_dummy_left [expr {$xc - $gap / 2 - $copy - $gap - $dummy}]
    set x_copy1 [expr {$xc - $gap / 2 - $copy}]
    set x_copy2 [expr {$xc + $gap / 2}]
    set x_dummy_right [expr {$xc + $gap / 2 + $copy + $gap}]
    lassign [finger_row n $x_dummy_left $y_pair 1 0.13 {tail tail tail}] dl_regions dl_gates
    lassign [finger_row n $x_copy1 $y_pair 1 0.13 {db inn tail inp da}] c1_regions c1_gates
    lassign [finger_row n $x_copy2 $y_pair 1 0.13 {da inp tail inn db}] c2_regions c2_gates
    lassign [finger_row n $x_dummy_right $y_pair 1 0.13 {tail tail tail}] dr_regions dr_gates

    set y_inp [strap b $y_pair 1 0.13 [list [lindex $c1_gates 1] [lindex $c2_gates 0]] \
        [expr {[lindex $c1_gates 1] - 0.065}] [expr {[lindex $c2_gates 0] + 0.065}]]
    set y_inn [strap t $y_pair 1 0.13 [list [lindex $c1_gates 0] [lindex $c2_gates 1]] \
        [expr {[lindex $c1_gates 0] - 0.065}] [expr {[lindex $c2_gates 1] + 0.065}]]
    foreach y [list $y_inp $y_inn] {
        poly_contact $xc $y
        to_metal3 $xc $y
        shape metal3 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
    }

    # Each dummy's gate is tied to its outer region on tail, the left one
    # below the row and the right one above.
    set y_dummy_low [expr {$y_pair - 0.51}]
    set y_dummy_high [expr {$y_pair + 1.51}]
    foreach {regions gates y} [list $dl_regions $dl_gates $y_dummy_low $dr_regions $dr_gates $y_dummy_high] {
        set gx [lindex $gates 0]
        set outer [lindex $regions [expr {$y < $y_pair ? 0 : 1}]]
        if {$y < $y_pair} {
            shape poly [expr {$gx - 0.065}] $y [expr {$gx + 0.065}] $y_pair
            vwire metal1 $outer [expr {$y - 0.18}] $y_pair
        } else {
            shape poly [expr {$gx - 0.065}] [expr {$y_pair + 1}] [expr {$gx + 0.065}] $y
            vwire metal1 $outer [expr {$y_pair + 1}] [expr {$y + 0.18}]
        }
        shape poly [expr {$gx - 0.15}] [expr {$y - 0.15}] [expr {$gx + 0.15}] [expr {$y + 0.15}]
        poly_contact $gx $y
        shape metal1 [expr {min($gx, $outer) - 0.13}] [expr {$y - 0.18}] [expr {max($gx, $outer) + 0.13}] [expr {$y + 0.18}]
    }

    # tail over the middle of the row, down to the tail row at each copy
    set y_pair_track [expr {$y_pair + $mid}]
    hwire metal2 $y_tail_track [expr {$t0 - 0.145}] [expr {[lindex $c2_regions 1] + 0.145}]
    hwire metal2 $y_pair_track [expr {[lindex $dl_regions 0] - 0.145}] [expr {[lindex $dr_regions 1] + 0.145}]
    foreach x [concat $dl_regions $dr_regions [lindex $c1_regions 1] [lindex $c2_regions 1]] {
        cut 1 $x $y_pair_track
    }
    foreach x [list [lindex $c1_regions 1] [lindex $c2_regions 1]] {
        vwire metal3 $x [expr {$y_tail_track - 0.145}] [expr {$y_pair_track + 0.145}] 0.2
        cut 2 $x $y_pair_track
        cut 2 $x $y_tail_track
    }

    # LOADS AND MIRRORS
    # M3 and M7 on da, M6 and M4 on db, the row its own mirror image with
    # da and db exchanged. Each diode's drain is a row end, under the gate
    # strap's contact. The straps are above the row to leave the space below
    # it to x.
    lassign [finger_row p [expr {$xc - 1.72}] $y_load 1.5 0.13 \
        {da da vddd da ny da vddd db x db vddd db db}] load_regions load_gates
    lassign $load_regions l_da l_v1 l_ny l_v2 l_x l_v3 l_db
    set y_load_strap [strap t $y_load 1.5 0.13 [lrange $load_gates 0 2] [expr {$l_da - 0.15}] \
        [expr {[lindex $load_gates 2] + 0.065}]]
    strap t $y_load 1.5 0.13 [lrange $load_gates 3 5] [expr {[lindex $load_gates 3] - 0.065}] [expr {$l_db + 0.15}]
    foreach x [list $l_da $l_db] {
        vwire metal1 $x [expr {$y_load + 1.5}] [expr {$y_load_strap + 0.18}]
        poly_contact $x $y_load_strap
        to_metal3 $x $y_load_strap
    }
    foreach x [list $l_v1 $l_v2 $l_v3] {
        vwire metal1 $x [expr {$y_load + 1.5}] [expr {$n_top - $ring + 0.05}]
    }

    # da and db from the pair, on two tracks below it and up past the row's
    # ends on metal3, clear of the tail line over the row. da takes the lower
    # track, so the inp via stack sits over db's track and inp couples to both
    # drains rather than to da alone.
    lassign $c1_regions c1_db c1_tail c1_da
    lassign $c2_regions c2_da c2_tail c2_db
    foreach {y xs x_load} [list $y_da [list $c1_da $c2_da] $l_da $y_db [list $c1_db $c2_db] $l_db] {
        foreach x $xs {
            vwire metal1 $x [expr {$y - 0.145}] $y_pair
            cut 1 $x $y
        }
        set xs [lsort -real [concat $xs $x_load]]
        hwire metal2 $y [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}]
        cut 2 $x_load $y
        vwire metal3 $x_load [expr {$y - 0.145}] $y_load_strap 0.2
    }

    # SECOND STAGE
    # M8 and M9 sit between the pair and the loads with ny and x right under
    # the loads' ny and x, M11 beside M9 and M12 beside the loads.
    set x_second [expr {$l_ny - $region / 2}]
    lassign [finger_row n $x_second $y_second 1 0.13 {ny ny vss ny x}] m_regions m_gates
    lassign $m_regions m_ny m_vss m_x
    set x_inv [expr {$m_x + $region / 2 + 0.3}]
    lassign [finger_row n $x_inv $y_second 1 0.13 {vss x out}] i_regions i_gates
    lassign $i_regions i_vss i_out
    set x_up [expr {$l_db + $region / 2 + 0.23}]
    lassign [finger_row p $x_up $y_load 1.5 0.13 {vddd x out x vddd}] u_regions u_gates
    lassign $u_regions u_v1 u_out u_v2
    foreach x [list $m_vss $i_vss] {
        vwire metal1 $x [expr {$y_second + 1}] [expr {$p_top - $ring + 0.05}]
    }
    foreach x [list $u_v1 $u_v2] {
        vwire metal1 $x [expr {$y_load + 1.5}] [expr {$n_top - $ring + 0.05}]
    }

    # ny from M8's diode straight up to M7's drain
    set y_m [strap b $y_second 1 0.13 $m_gates [expr {$m_ny - 0.15}] [expr {[lindex $m_gates end] + 0.065}]]
    vwire metal1 $m_ny [expr {$y_m - 0.18}] $y_second
    poly_contact $m_ny $y_m
    set y_mid_second [expr {$y_second + $mid}]
    set y_mid_load [expr {$y_load + 0.75}]
    foreach x [list $m_ny $m_x] {
        cut 1 $x $y_mid_second
        cut 1 $x $y_mid_load
        vwire metal2 $x [expr {$y_mid_second - 0.145}] [expr {$y_mid_load + 0.145}] 0.2
    }

    # x from M9's drain straight up to M6's drain, below M9 to M11's gate
    # and below the loads to M12's gates
    set gx [lindex $i_gates 0]
    shape poly [expr {$gx - 0.065}] $y_m [expr {$gx + 0.065}] $y_second
    shape poly [expr {$gx - 0.15}] [expr {$y_m - 0.15}] [expr {$gx + 0.15}] [expr {$y_m + 0.15}]
    poly_contact $gx $y_m
    vwire metal1 $m_x [expr {$y_m - 0.08}] $y_second 0.16
    hwire metal1 $y_m [expr {$m_x - 0.08}] $gx 0.16
    set y_u [strap b $y_load 1.5 0.13 $u_gates [expr {$x_up - 0.05}] [expr {[lindex $u_gates end] + 0.065}]]
    set x_contact [expr {$x_up + 0.1}]
    poly_contact $x_contact $y_u
    cut 1 $m_x $y_u
    hwire metal1 $y_u [expr {$m_x - 0.1}] $x_contact 0.16

    # out from M11 across and up to M12
    cut 1 $i_out $y_mid_second
    hwire metal2 $y_mid_second [expr {$i_out - 0.145}] [expr {$u_out + 0.1}]
    vwire metal2 $u_out [expr {$y_mid_second - 0.1}] [expr {$y_mid_load + 0.145}] 0.2
    cut 1 $u_out $y_mid_load

    # SUPPLY RAILS
    # Metal2 over the outer sides of the rings, with a via every micron. The
    # vddd rail runs left over the whole cell to R1's far head, and the vss
    # rail stops short of the nbias drop to R1.
    set x_drop [lindex $head_bias 0]
    lassign $head_vddd xh yh
    shape metal1 [expr {$xh - 0.13}] [expr {$n_top - $ring}] $right $n_top
    vwire metal1 $xh $yh $n_top
    set rail_vss [expr {$p_bottom + $ring / 2}]
    set rail_vddd [expr {$n_top - $ring / 2}]
    hwire metal2 $rail_vss $left [expr {$x_drop - 0.45}] $ring
    hwire metal2 $rail_vddd [expr {$xh - 0.13}] $right $ring
    for {set x [expr {$left + 0.5}]} {$x < $x_drop - 0.6} {set x [expr {$x + 1.0}]} {
        shape via1 [expr {$x - 0.1}] [expr {$rail_vss - 0.1}] [expr {$x + 0.1}] [expr {$rail_vss + 0.1}]
        shape via1 [expr {$x - 0.1}] [expr {$rail_vddd - 0.1}] [expr {$x + 0.1}] [expr {$rail_vddd + 0.1}]
    }

    # PORTS
    port_label inp metal3 $xc [expr {$y_inp - 0.16}]
    port_label inn metal3 $xc [expr {$y_inn + 0.16}]
    port_label out metal2 $u_out [expr {($y_mid_second + $y_mid_load) / 2}]
    port_label vddd metal2 [expr {($left + $right) / 2}] $rail_vddd
    port_label vss metal2 [expr {($left + $right) / 2}] $rail_vss
    save c2c
}

# MAIN
# Magic exits with 0 after a script error, so errors leave with 1 here.
if {[catch {
    draw_c2c
    gds write c2c
} message]} {
    puts stderr "layout/c2c.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
