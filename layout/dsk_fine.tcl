# DEVICE SIZES (um)
set w_chain_p 0.8
set w_chain_n 0.4
set w_tag_p 0.3
set w_tag_n 0.15
set w_nor_p 3.6
set w_nor_n 0.6
set w_ldb_p 1.2       ;# XMPB, each of two fingers
set w_ldb_n 1.2       ;# XMNB, each of two fingers
set w_pass_p 0.6
set w_pass_n 0.15
set w_keep 0.15
set l_keep 1.0
set w_outp 0.9        ;# XMPS
set w_outn 1.8        ;# XMNS, reaches past the tap row, which stops short of it
set w_load 0.50
set l_load 0.45
set l_min 0.13

# FLOORPLAN (um)
set pitch 4.2         ;# one code bit: pass gates, output and keeper inverters, load above
set bits 16
set x_window_n 9.8
set x_chain 16.9
set x_bits 23.3
set y_p 0.70          ;# bottom of every PMOS row
set y_n 3.12          ;# bottom of every NMOS row
set y_well 2.81
set y_vss 4.80        ;# VSS rail on Metal2, over the substrate taps
# The n2 line keeps 1.27 um from the VSS rail. At the minimum space the rail added 12 fF to n2 and
# almost nothing to n1, and at 0.87 um still 1.5 fF, so n1 and n2 would not carry equal wiring.
set y_load 6.67        ;# bottom of the load strips
set y_n2 [expr {$y_load - 0.31}]
set y_n1 [expr {$y_load + max($w_load, 0.3) + 0.31}]

set out_dir [lindex $argv end]
set deferred {}

# PRIMITIVES
proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    global deferred
    set box [list [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]]
    if {$layer in {ndc pdc nsc psc pc via1 via2 via3}} {
        lappend deferred $layer $box
        return
    }
    box values {*}[lmap v $box {expr {$v}}]um
    paint $layer
}

proc paint_box {layer box} {
    lassign $box x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contacts and vias go down last, so no later paint can cut them.
proc flush_contacts {} {
    global deferred
    foreach {layer box} $deferred { paint_box $layer $box }
    set deferred {}
}

proc m1 {x1 y1 x2 y2} { rect m1 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { rect m2 $x1 $y1 $x2 $y2 }
proc m4 {x1 y1 x2 y2} { rect m4 $x1 $y1 $x2 $y2 }

# diffusion contact with Metal1 end caps along y
proc dcont {type cx cy} {
    rect $type [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    m1 [expr {$cx - 0.08}] [expr {$cy - 0.13}] [expr {$cx + 0.08}] [expr {$cy + 0.13}]
}

# via1 on a vertical Metal1 strap and a horizontal Metal2 line
proc via {cx cy} {
    rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    m1 [expr {$cx - 0.105}] [expr {$cy - 0.145}] [expr {$cx + 0.105}] [expr {$cy + 0.145}]
    m2 [expr {$cx - 0.145}] [expr {$cy - 0.1}] [expr {$cx + 0.145}] [expr {$cy + 0.1}]
}

# via1 with both pads along x, for a spot that has no room for end caps in y
proc via_x {cx cy} {
    rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    m1 [expr {$cx - 0.145}] [expr {$cy - 0.105}] [expr {$cx + 0.145}] [expr {$cy + 0.105}]
    m2 [expr {$cx - 0.145}] [expr {$cy - 0.1}] [expr {$cx + 0.145}] [expr {$cy + 0.1}]
}

# via2 from a horizontal Metal2 pad to a vertical Metal3 line
proc via2 {cx cy} {
    rect via2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    m2 [expr {$cx - 0.145}] [expr {$cy - 0.1}] [expr {$cx + 0.145}] [expr {$cy + 0.1}]
    rect m3 [expr {$cx - 0.1}] [expr {$cy - 0.145}] [expr {$cx + 0.1}] [expr {$cy + 0.145}]
}

# via2 and via3 stacked on a Metal2 pad, up to a horizontal Metal4 line. The Metal2 and Metal3
# pads are stretched along x to their minimum area (0.144 um2).
proc up_to_m4 {cx cy} {
    rect via2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    rect via3 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$cx - 0.38}] [expr {$cy - 0.1}] [expr {$cx + 0.38}] [expr {$cy + 0.1}]
    }
}

# poly pad with its contact. Magic cannot stack via1 on a poly contact, so a via sits beside it,
# via_dx along the Metal2 line.
proc pad {cx cy {via_dx 0}} {
    rect poly [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    m1 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    if {$via_dx != 0} {
        set vx [expr {$cx + $via_dx}]
        m1 [expr {min($cx, $vx) - 0.15}] [expr {$cy - 0.15}] [expr {max($cx, $vx) + 0.15}] [expr {$cy + 0.15}]
        via $vx $cy
    }
}

# MOS STRIP
# A row of gates along x on one diffusion, bottom aligned at y0. Items: c (contacted region,
# optionally {c gap_left gap_right}) and {g length width}. A region that is wider than a gate keeps
# its contact 0.14 from that gate, so the step in the diffusion stays 0.07 from the poly.
# Returns the contact centres along x and the gate spans.
proc strip {diff cont x0 y0 items {centre 0}} {
    set n [llength $items]
    set heights {}
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "c"} {
            set h 0.3
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $n && [lindex $items $j 0] eq "g"} {
                    set h [expr {max($h, [lindex $items $j 2])}]
                }
            }
            lappend heights $h
        } else {
            lappend heights [lindex $item 2]
        }
    }
    set tallest [tcl::mathfunc::max {*}$heights]
    set x $x0
    set contacts {}
    set gates {}
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        set h [lindex $heights $i]
        if {[lindex $item 0] eq "g"} {
            set length [lindex $item 1]
            lappend gates [list $x [expr {$x + $length}]]
            set y1 [expr {$centre ? $y0 + [on_grid [expr {($tallest - $h) / 2}]] : $y0}]
            rect $diff $x $y1 [expr {$x + $length}] [expr {$y1 + $h}]
            set x [expr {$x + $length}]
            continue
        }
        set gap_left 0.07
        set gap_right 0.07
        if {$i > 0} {
            set gap_left [expr {[lindex $heights [expr {$i - 1}]] == $h ? 0.11 : 0.14}]
        }
        if {$i < $n - 1} {
            set gap_right [expr {[lindex $heights [expr {$i + 1}]] == $h ? 0.11 : 0.14}]
        }
        if {[llength $item] == 3} {
            set gap_left [expr {max($gap_left, [lindex $item 1])}]
            set gap_right [expr {max($gap_right, [lindex $item 2])}]
        }
        set cx [expr {$x + $gap_left + 0.08}]
        set x_end [expr {$cx + 0.08 + $gap_right}]
        # narrow neck to each gate, wide around the contact
        set left [expr {min([lindex $heights [expr {max($i - 1, 0)}]], $h)}]
        set right [expr {min([lindex $heights [expr {min($i + 1, $n - 1)}]], $h)}]
        set y1 [expr {$centre ? $y0 + [on_grid [expr {($tallest - $left) / 2}]] : $y0}]
        rect $diff $x $y1 [expr {$cx + 0.15}] [expr {$y1 + $left}]
        set y1 [expr {$centre ? $y0 + [on_grid [expr {($tallest - $right) / 2}]] : $y0}]
        rect $diff [expr {$cx - 0.15}] $y1 $x_end [expr {$y1 + $right}]
        set y1 [expr {$centre ? $y0 + [on_grid [expr {($tallest - $h) / 2}]] : $y0}]
        rect $diff [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] [expr {$y1 + $h}]
        set top [expr {$y1 + $h - 0.15}]
        for {set y [expr {$y1 + 0.15}]} {$y <= $top + 1e-6} {set y [expr {$y + 0.34}]} {
            rect $cont [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [expr {$y + 0.08}]
            set y_last $y
        }
        m1 [expr {$cx - 0.08}] [expr {$y1 + 0.02}] [expr {$cx + 0.08}] [expr {$y_last + 0.13}]
        lappend contacts $cx
        set x $x_end
    }
    return [list $contacts $gates]
}

# gate poly from y1 to y2 over a gate span
proc gate_poly {span y1 y2} {
    lassign $span x1 x2
    rect poly $x1 $y1 $x2 $y2
}

# SUBSTRATE TAPS
# a ptap piece under the VSS rail, its contacts strapped on Metal1 and tied up to the rail
proc ptap {x1 x2 {vias 1}} {
    global y_vss
    rect ptap $x1 [expr {$y_vss - 0.15}] $x2 [expr {$y_vss + 0.15}]
    set count [expr {int(($x2 - $x1 - 0.30) / 0.5) + 1}]
    set first [expr {$x1 + 0.15}]
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$first + $k * 0.5}]
        rect psc [expr {$cx - 0.08}] [expr {$y_vss - 0.08}] [expr {$cx + 0.08}] [expr {$y_vss + 0.08}]
        if {$vias && $k % 2 == 1 && $cx + 0.42 < $x2} { via [expr {$cx + 0.25}] $y_vss }
        set last $cx
    }
    m1 [expr {$first - 0.13}] [expr {$y_vss - 0.08}] [expr {$last + 0.13}] [expr {$y_vss + 0.08}]
}

# INVERTER SLICE
# PMOS and NMOS share one vertical gate. The input pad is pulled left over the supply column, which
# is free in the middle band, so the output strap can run straight up.
proc inverter {x0 wp wn pad_y {via_dx 0}} {
    global y_p y_n l_min
    set p [strip pdiff pdc $x0 $y_p [list {c 0 0.14} [list g $l_min $wp] {c 0.2 0}]]
    set n [strip ndiff ndc $x0 $y_n [list {c 0 0.14} [list g $l_min $wn] {c 0.2 0}]]
    set span [lindex $p 1 0]
    gate_poly $span [expr {$y_p - 0.18}] [expr {$y_n + $wn + 0.18}]
    set gate_right [lindex $span 1]
    pad [expr {$gate_right - 0.15}] $pad_y $via_dx
    set supply [lindex $p 0 0]
    set output [lindex $p 0 1]
    m1 [expr {$output - 0.08}] [expr {$y_p + 0.02}] [expr {$output + 0.08}] [expr {$y_n + 0.28}]
    vdd_strap $supply
    vss_strap $supply
    return [list $supply $output [expr {$gate_right - 0.15}]]
}

# INVERTER PAIR
# Two fingers with the supply in the middle and an output on either side, joined on Metal1 in the
# middle band. The input pad sits left of the pair and its poly runs under the left output to both gates.
proc inverter_pair {x0 wp wn pad_y pad_x {join_y 2.30} {via_dx 0}} {
    global y_p y_n l_min
    set items [list c [list g $l_min $wp] c [list g $l_min $wp] c]
    set p [strip pdiff pdc $x0 $y_p $items]
    set items [list c [list g $l_min $wn] c [list g $l_min $wn] c]
    set n [strip ndiff ndc $x0 $y_n $items]
    lassign [lindex $p 0] left supply right
    lassign [lindex $p 1] g_left g_right
    gate_poly $g_left [expr {$y_p - 0.18}] [expr {$y_n + $wn + 0.18}]
    gate_poly $g_right [expr {$y_p - 0.18}] [expr {$y_n + $wn + 0.18}]
    pad $pad_x $pad_y $via_dx
    rect poly $pad_x [expr {$pad_y - 0.1}] [lindex $g_right 1] [expr {$pad_y + 0.1}]
    foreach cx [list $left $right] {
        m1 [expr {$cx - 0.08}] [expr {$y_p + 0.02}] [expr {$cx + 0.08}] [expr {$y_n + 0.28}]
    }
    m1 [expr {$left - 0.08}] [expr {$join_y - 0.08}] [expr {$right + 0.08}] [expr {$join_y + 0.08}]
    vdd_strap $supply
    vss_strap $supply
    return [list $supply $right $pad_x]
}

proc vdd_strap {cx} {
    global y_p
    m1 [expr {$cx - 0.08}] 0.2 [expr {$cx + 0.08}] [expr {$y_p + 0.28}]
}

proc vss_strap {cx} {
    global y_n y_vss
    m1 [expr {$cx - 0.08}] [expr {$y_n + 0.02}] [expr {$cx + 0.08}] $y_vss
    via $cx $y_vss
}

# WINDOW GATE
# NOR of ckd and the select, then an inverter. The PMOS stack (3.6 um) runs its gates along x, so
# it fits below the well edge in one finger.
proc window_gate {x0 ld_y ldb_y} {
    global y_p y_n y_vss w_nor_p w_nor_n w_ldb_p w_ldb_n l_min
    set x1 $x0
    set x2 [expr {$x0 + $w_nor_p}]
    rect pdiff $x1 $y_p $x2 [expr {$y_p + 1.17}]
    set y_sel [expr {$y_p + 0.34}]
    set y_ckd [expr {$y_p + 0.70}]
    rect poly [expr {$x1 - 0.6}] $y_sel [expr {$x2 + 0.18}] [expr {$y_sel + $l_min}]
    rect poly [expr {$x1 - 0.18}] $y_ckd [expr {$x2 + 0.6}] [expr {$y_ckd + $l_min}]
    pad [expr {$x1 - 0.45}] [expr {$y_sel + 0.065}]
    pad [expr {$x2 + 0.45}] [expr {$y_ckd + 0.065}]
    for {set cx [expr {$x1 + 0.15}]} {$cx < $x2 - 0.15 + 1e-6} {set cx [expr {$cx + 0.34}]} {
        rect pdc [expr {$cx - 0.08}] [expr {$y_p + 0.07}] [expr {$cx + 0.08}] [expr {$y_p + 0.23}]
        rect pdc [expr {$cx - 0.08}] [expr {$y_p + 0.94}] [expr {$cx + 0.08}] [expr {$y_p + 1.10}]
        set last $cx
    }
    m1 [expr {$x1 + 0.02}] [expr {$y_p + 0.07}] [expr {$last + 0.13}] [expr {$y_p + 0.23}]
    m1 [expr {$x1 + 0.02}] [expr {$y_p + 0.94}] [expr {$last + 0.13}] [expr {$y_p + 1.10}]
    m1 [expr {$x1 + 0.02}] 0.2 [expr {$last + 0.13}] [expr {$y_p + 0.23}]

    # NMOS pair, select on the left, ckd on the right, output between them
    set n [strip ndiff ndc [expr {$x0 + 0.2}] $y_n [list c [list g $l_min $w_nor_n] {c 0.2 0.2} [list g $l_min $w_nor_n] c]]
    lassign [lindex $n 0] vss_left ld vss_right
    lassign [lindex $n 1] g_sel g_ckd
    set y_pads 2.38
    gate_poly $g_sel [expr {$y_pads - 0.15}] [expr {$y_n + $w_nor_n + 0.18}]
    gate_poly $g_ckd [expr {$y_pads - 0.15}] [expr {$y_n + $w_nor_n + 0.18}]
    pad [expr {[lindex $g_sel 1] - 0.15}] $y_pads
    pad [expr {[lindex $g_ckd 0] + 0.15}] $y_pads
    vss_strap $vss_left
    vss_strap $vss_right

    # select and ckd from the PMOS pads up to the NMOS pads
    set x_sel [expr {$x1 - 0.45}]
    set x_ckd [expr {$x2 + 0.45}]
    m1 [expr {$x_sel - 0.08}] [expr {$y_sel - 0.05}] [expr {$x_sel + 0.08}] 3.05
    m1 [expr {$x_sel - 0.08}] [expr {$y_pads - 0.08}] [expr {[lindex $g_sel 1] - 0.15}] [expr {$y_pads + 0.08}]
    m1 [expr {$x_ckd - 0.08}] [expr {$y_ckd}] [expr {$x_ckd + 0.08}] [expr {$y_pads + 0.15}]
    m1 [expr {[lindex $g_ckd 0] + 0.15}] [expr {$y_pads - 0.08}] [expr {$x_ckd + 0.08}] [expr {$y_pads + 0.08}]

    # NOR output from the PMOS drain row up to the NMOS drain and on to the ld line
    m1 [expr {$ld - 0.08}] [expr {$y_p + 0.94}] [expr {$ld + 0.08}] [expr {$y_n + 0.28}]
    m1 [expr {$ld - 0.08}] [expr {$y_n}] [expr {$ld + 0.08}] [expr {$ld_y + 0.1}]
    via $ld $ld_y

    # output inverter, its input pad on the ld jog at 2.80
    set inv [inverter_pair [expr {$x_ckd + 0.67}] $w_ldb_p $w_ldb_n 2.80 [expr {$x_ckd + 0.41}]]
    lassign $inv supply ldb pad_x
    m1 $ld 2.72 $pad_x 2.88

    # ldb steps right off its drain column to reach its line clear of the contacts
    set x_via [expr {$ldb + 0.4}]
    m1 [expr {$ldb - 0.08}] [expr {$ldb_y - 0.08}] $x_via [expr {$ldb_y + 0.08}]
    via $x_via $ldb_y
    return [list $x_sel $x_ckd $ld $x_via]
}

# CODE BIT
# Pass gates on the left with their four window lines, then the output inverter and its keeper on
# one diffusion each. The pass gates take their gates from outside the pair of rows, so fine, s and
# next run straight between PMOS and NMOS.
proc code_bit {xb k} {
    global y_p y_n y_vss y_load l_min w_pass_p w_pass_n w_keep l_keep w_outp w_outn
    # the narrow NMOS sets the contact spacing, the PMOS keeps it so their gates line up
    set pass_items [list {c 0 0.14} [list g $l_min $w_pass_p] {c 0.14 0.14} [list g $l_min $w_pass_p] {c 0.14 0}]
    set p [strip pdiff pdc $xb 1.48 $pass_items]
    lset pass_items 1 2 $w_pass_n
    lset pass_items 3 2 $w_pass_n
    set n [strip ndiff ndc $xb $y_n $pass_items]
    lassign [lindex $p 0] fine s next
    lassign [lindex $p 1] g_f g_n
    set pass_top [expr {1.48 + $w_pass_p + 0.18}]
    gate_poly $g_f 1.0 $pass_top
    gate_poly $g_n 0.59 $pass_top
    gate_poly $g_f [expr {$y_n - 0.18}] 3.9
    gate_poly $g_n [expr {$y_n - 0.18}] 4.31
    pad [expr {[lindex $g_f 0] + 0.065}] 1.15 -0.2
    pad [expr {[lindex $g_n 0] + 0.065}] 0.74 0.2
    pad [expr {[lindex $g_f 0] + 0.065}] 3.75 -0.2
    pad [expr {[lindex $g_n 0] + 0.065}] 4.16 0.2
    set x_ldn [expr {[lindex $g_n 0] + 0.265}]
    up_to_m4 $x_ldn 0.74
    up_to_m4 $x_ldn 4.16
    foreach cx [list $fine $s $next] {
        m1 [expr {$cx - 0.08}] 1.5 [expr {$cx + 0.08}] [expr {$y_n + 0.28}]
    }
    label_at fine$k $fine 2.2 m1
    label_at next$k $next 2.2 m1

    # keeper and output inverter
    set a [expr {$xb + 1.65}]
    set inv_items [list c [list g $l_keep $w_keep] {c 0 0.14} [list g $l_min $w_outp] c]
    set p [strip pdiff pdc $a $y_p $inv_items]
    set inv_items [list c [list g $l_keep $w_keep] {c 0 0.14} [list g $l_min $w_outn] c]
    set n [strip ndiff ndc $a $y_n $inv_items]
    lassign [lindex $p 0] s_keep supply sb
    lassign [lindex $p 1] g_keep g_out
    gate_poly $g_keep [expr {$y_p - 0.18}] [expr {$y_n + $w_keep + 0.18}]
    gate_poly $g_out [expr {$y_p - 0.18}] [expr {$y_n + $w_outn + 0.18}]
    vdd_strap $supply
    vss_strap $supply
    m1 [expr {$s_keep - 0.08}] [expr {$y_p + 0.02}] [expr {$s_keep + 0.08}] [expr {$y_n + 0.28}]

    # keeper gate to sb, output gate to s over Metal2
    set x_pc [expr {[lindex $g_keep 1] - 0.17}]
    rect pc [expr {$x_pc - 0.08}] 1.67 [expr {$x_pc + 0.08}] 1.83
    m1 [expr {$x_pc - 0.13}] 1.67 [expr {$sb + 0.08}] 1.83
    rect poly [expr {[lindex $g_out 1] - 0.39}] 2.3 [expr {[lindex $g_out 1]}] 2.6
    pad [expr {[lindex $g_out 1] - 0.24}] 2.45 -0.2
    via $s 2.45
    via $s_keep 2.45
    m2 [expr {$s - 0.145}] 2.35 [expr {[lindex $g_out 1] - 0.09}] 2.55

    # sb to its load on Metal3
    # Magic books the Metal1 of sb as junction on one load device, since that device has sb on both
    # sides. The long run is therefore kept off Metal1 and sb has only short Metal1 pieces.
    set x_sb3 [expr {$sb + 0.4}]
    m1 [expr {$sb - 0.08}] [expr {$y_p + 0.02}] [expr {$sb + 0.08}] 1.83
    via $sb 1.75
    m2 [expr {$sb - 0.205}] 1.65 $x_sb3 1.85
    via2 $x_sb3 1.75
    m1 [expr {$sb - 0.08}] 2.9 [expr {$sb + 0.08}] [expr {$y_n + 0.1}]
    via $sb 3.0
    m2 [expr {$sb - 0.205}] 2.9 $x_sb3 3.1
    via2 $x_sb3 3.0
    set y_bar [expr {$y_load + 0.15}]
    m1 [expr {$sb - 0.545}] [expr {$y_load + 0.02}] [expr {$sb + 0.08}] [expr {$y_load + 0.28}]
    via_x [expr {$sb - 0.4}] $y_bar
    m2 [expr {$sb - 0.545}] [expr {$y_bar - 0.1}] [expr {$x_sb3 + 0.145}] [expr {$y_bar + 0.1}]
    via2 $x_sb3 $y_bar
    rect m3 [expr {$x_sb3 - 0.1}] 1.605 [expr {$x_sb3 + 0.1}] [expr {$y_bar + 0.145}]
    code_load [expr {$sb - 1.04}] 0
    ptap [expr {$xb + 0.1}] [expr {$xb + 2.88}]
}

# CODE LOAD
# Gate A on n1 and gate B on n2 are mirror images about the strip's centre line: A reaches up to the
# n1 line and B down to the n2 line through equal poly and equal pads. All three diffusion regions
# are sb, so the load adds no drain of its own beyond three minimum contacted regions.
proc code_load {xl dummy} {
    global l_load w_load y_n1 y_n2 y_vss y_load
    set items [list c [list g $l_load $w_load] c [list g $l_load $w_load] c]
    set y0 $y_load
    set strip [strip ndiff ndc $xl $y0 $items 1]
    lassign [lindex $strip 0] c0 c1 c2
    lassign [lindex $strip 1] g_a g_b
    gate_poly $g_a [expr {$y0 - 0.18}] [expr {$y_n1 + 0.15}]
    gate_poly $g_b [expr {$y_n2 - 0.15}] [expr {$y0 + max($w_load, 0.3) + 0.18}]
    set x_a [expr {([lindex $g_a 0] + [lindex $g_a 1]) / 2}]
    set x_b [expr {([lindex $g_b 0] + [lindex $g_b 1]) / 2}]
    set bar_bottom [expr {$y0 + 0.07}]
    set bar_top [expr {$y0 + 0.23}]
    m1 [expr {$c0 - 0.08}] $bar_bottom [expr {$c2 + 0.08}] $bar_top
    if {!$dummy} {
        pad $x_a $y_n1 -0.2
        pad $x_b $y_n2 0.2
        return
    }
    # end dummy: both gates and the diffusion on VSS
    pad $x_a $y_n1
    pad $x_b $y_n2
    m1 [expr {$x_a - 0.08}] $bar_bottom [expr {$x_a + 0.08}] [expr {$y_n1}]
    m1 [expr {$x_b - 0.08}] [expr {$y_n2}] [expr {$x_b + 0.08}] $bar_top
    m1 [expr {$c1 - 0.08}] $y_vss [expr {$c1 + 0.08}] $bar_top
    via $c1 $y_vss
}

proc label_at {name x y layer} {
    box values [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    label $name c $layer
    port make
}

# CELL
proc build {} {
    global out_dir y_load w_tag_p w_tag_n w_chain_p w_chain_n y_n1 y_n2 y_vss y_well bits pitch x_bits
    global x_window_n x_chain
    drc off
    cd $out_dir
    # start from an empty cell, never from an earlier run's .mag
    file delete -force dsk_fine.mag dsk_fine.gds
    load dsk_fine -silent
    snap internal

    # WINDOWS AND TAG INVERTER
    # The window lines leave on Metal2 at fixed heights and run over the chain to every code bit:
    # ldnb 0.74, ldfb 1.15, ldf 3.75, ldn 4.16. ckd, tagb and tag cross on Metal2 at 1.95, 2.36, 2.80.
    set tag [inverter 0.6 $w_tag_p $w_tag_n 2.80 -0.2]
    lassign $tag tag_supply tagb tag_pad
    via $tagb 2.36
    label_at tag [expr {$tag_pad - 0.2}] 2.80 m2

    set window_f [window_gate 2.3 3.75 1.15]
    set window_n [window_gate $x_window_n 4.16 0.74]
    lassign $window_f sel_f ckd_f ld_f ldb_f
    lassign $window_n sel_n ckd_n ld_n ldb_n
    up_to_m4 $ld_n 4.16
    up_to_m4 $ldb_n 0.74
    via $sel_f 2.80
    m2 [expr {$tag_pad - 0.2}] 2.70 $sel_f 2.90
    via $sel_n 2.36
    m2 $tagb 2.26 $sel_n 2.46
    via $ckd_f 1.95
    via $ckd_n 1.95
    label_at ckd $ckd_f 1.95 m2

    # DELAY CHAIN
    # x1 and x2 are two fingers each, their input pads left of the pair, and x3 and x4 one finger.
    # ckd comes in on Metal2 at the first pad. n1 and n2 rise straight to their own Metal2 lines
    # above the loads. Other wires only cross them, none runs alongside.
    set x_first [expr {$x_chain + 0.61}]
    set x_second [expr {$x_first + 1.9}]
    set first [inverter_pair $x_first $w_chain_p $w_chain_n 1.95 [expr {$x_first - 0.26}] 2.30 -0.2]
    set second [inverter_pair $x_second $w_chain_p $w_chain_n 2.80 [expr {$x_second - 0.26}] 2.30]
    set n1 [lindex $first 1]
    set n2 [lindex $second 1]
    set first_pad [expr {$x_first - 0.46}]
    m1 $n1 2.72 [expr {$x_second - 0.26}] 2.88
    set x_third [expr {$x_second + 1.54}]
    lassign [inverter $x_third $w_chain_p $w_chain_n 2.40] supply n3 pad_x
    m1 $n2 2.32 $pad_x 2.48
    lassign [inverter [expr {$x_third + 1.15}] $w_chain_p $w_chain_n 2.40] supply out pad_x
    m1 $n3 2.32 $pad_x 2.48
    m2 $ckd_f 1.85 $first_pad 2.05
    m1 [expr {$n1 - 0.08}] 3.3 [expr {$n1 + 0.08}] $y_n1
    via $n1 $y_n1
    m1 [expr {$n2 - 0.08}] 3.3 [expr {$n2 + 0.08}] $y_n2
    via $n2 $y_n2
    label_at out $out 2.9 m1

    ptap 0.3 [expr {$x_chain + 1.2}] 0
    ptap [expr {$x_chain + 2.3}] [expr {$x_chain + 3.3}] 0
    ptap [expr {$x_chain + 4.25}] [expr {$x_bits - 0.3}] 0

    # CODE BITS
    # Equal slices at a fixed pitch, so every load sees the same wiring. The end slots carry dummy loads
    # on VSS, so bit 0 and bit 15 have the same neighbours as the rest.
    for {set k 0} {$k < $bits} {incr k} {
        code_bit [expr {$x_bits + $k * $pitch}] $k
    }
    set x_load [expr {$x_bits + 1.65 + 2.13 - 1.04}]
    code_load [expr {$x_load - $pitch}] 1
    code_load [expr {$x_load + $bits * $pitch}] 1

    # LINES AND RAILS
    # VDD on Metal1 under the PMOS rows, VSS on Metal2 over the tap row, so the chain's n1 and n2
    # straps pass under VSS on Metal1. n1 and n2 run on past both dummy loads.
    set x_end [expr {$x_bits + $bits * $pitch}]
    set x_far [expr {$x_load + $bits * $pitch + 2.5}]
    set x_f_end [expr {$x_end - $pitch + 0.38}]
    set x_n_end [expr {$x_end - $pitch + 1.35}]
    m4 [expr {$ldb_n - 0.145}] 0.64 $x_n_end 0.84
    m2 $ldb_f 1.05 $x_f_end 1.25
    m2 $ld_f 3.65 $x_f_end 3.85
    m4 [expr {$ld_n - 0.145}] 4.06 $x_n_end 4.26
    set x_chain_end [expr {$x_load + $bits * $pitch + 2.15}]
    m2 [expr {$n2 - 0.145}] [expr {$y_n2 - 0.1}] $x_chain_end [expr {$y_n2 + 0.1}]
    m2 [expr {$n1 - 0.145}] [expr {$y_n1 - 0.1}] $x_chain_end [expr {$y_n1 + 0.1}]
    m2 0 [expr {$y_vss - 0.19}] $x_far [expr {$y_vss + 0.19}]
    m1 0 0 [expr {$x_end + 0.2}] 0.4
    rect ntap 0.3 0.05 [expr {$x_end - 0.1}] 0.35
    for {set cx 0.45} {$cx < $x_end - 0.3} {set cx [expr {$cx + 0.5}]} {
        rect nsc [expr {$cx - 0.08}] 0.12 [expr {$cx + 0.08}] 0.28
    }
    rect nwell 0 -0.25 [expr {$x_end + 0.2}] $y_well
    label_at VDD 0.3 0.2 m1
    label_at VSS 0.3 $y_vss m2

    flush_contacts
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC_COUNT $errors"
    save dsk_fine
    gds write dsk_fine.gds
}

if {[catch build]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
