# ----------------------------------------------------------------------------
# keiva_draw.tcl -- drawing procedures of the KEIVA cells
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing primitives
# ============================================================================
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    square $layer $x $y 0.1
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make
}

# via1 from metal1 to metal2, with end-cap margins on both metals
proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    square m2 $x $y 0.15
    square via1 $x $y 0.1
}

# stacked via4, via3 and via2 from a metal4 line down to a metal2 track
proc via42 {x y} {
    square m4 $x $y 0.15
    square m3 $x $y 0.2
    square m2 $x $y 0.15
    square via3 $x $y 0.1
    square via2 $x $y 0.1
}

proc via54 {x y} {
    square m5 $x $y 0.2
    square m4 $x $y 0.15
    square via4 $x $y 0.1
}

# TopVia1 with its TopMetal1 landing
proc topvia {x y} {
    square m5 $x $y 0.31
    square m6 $x $y 0.82
    square via5 $x $y 0.31
}

# ============================================================================
# Finger row
# ============================================================================
# Neighbouring fingers share diffusion. gates holds one entry a gate, t for a
# contact above the row or b for one below. Returns the x of every contact
# column and gate, and the right edge. Columns are metal1 from y to y + w only.
proc finger_row {pol x y w l gates {gap 0.11}} {
    set diff [expr {$pol eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$pol eq "n" ? "ndc" : "pdc"}]
    set pitch [expr {$l + 2 * $gap + 0.16}]
    set count [llength $gates]
    set x0 [expr {$x + 0.07 + 0.08}]
    set columns {}
    set centres {}
    for {set i 0} {$i <= $count} {incr i} { lappend columns [expr {$x0 + $i * $pitch}] }
    rect $diff $x $y [expr {[lindex $columns end] + 0.15}] [expr {$y + $w}]
    foreach cx $columns {
        rect $cont [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$y + $w - 0.07}]
        rect m1 [expr {$cx - 0.13}] [expr {$y + 0.07}] [expr {$cx + 0.13}] [expr {$y + $w - 0.07}]
    }

    # poly contacts: 0.16 cut, widened head for short gates
    set head [expr {$l < 0.3 ? 0.15 : $l / 2.0}]
    set cut [expr {$l < 0.3 ? 0.08 : $l / 2.0 - 0.07}]
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x0 + ($i + 0.5) * $pitch}]
        lappend centres $gx
        set hl [expr {$l / 2.0}]
        rect poly [expr {$gx - $hl}] [expr {$y - 0.18}] [expr {$gx + $hl}] [expr {$y + $w + 0.18}]
        if {[lindex $gates $i] eq "t"} {
            set cy [expr {$y + $w + 0.14}]
            rect poly [expr {$gx - $hl}] $y [expr {$gx + $hl}] [expr {$cy + 0.23}]
            rect poly [expr {$gx - $head}] [expr {$y + $w + 0.07}] [expr {$gx + $head}] [expr {$cy + 0.23}]
            rect pc [expr {$gx - $cut}] $cy [expr {$gx + $cut}] [expr {$cy + 0.16}]
            rect m1 [expr {$gx - $cut - 0.05}] $cy [expr {$gx + $cut + 0.05}] [expr {$cy + 0.16}]
        } else {
            set cy [expr {$y - 0.30}]
            rect poly [expr {$gx - $hl}] [expr {$cy - 0.07}] [expr {$gx + $hl}] $y
            rect poly [expr {$gx - $head}] [expr {$cy - 0.07}] [expr {$gx + $head}] [expr {$y - 0.07}]
            rect pc [expr {$gx - $cut}] $cy [expr {$gx + $cut}] [expr {$cy + 0.16}]
            rect m1 [expr {$gx - $cut - 0.05}] $cy [expr {$gx + $cut + 0.05}] [expr {$cy + 0.16}]
        }
    }
    return [list $columns $centres [expr {[lindex $columns end] + 0.15}]]
}

# ============================================================================
# MIM cells
# ============================================================================
proc make_mim {name side} {
    load $name -silent
    tech unlock *
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    save $name
}

# TopMetal1 tab from a MIM top plate down to a via stack at (tab, pad)
proc top_plate_tab {tab pad plate_bottom} {
    rect m6 [expr {$tab - 1.0}] [expr {$pad - 0.82}] [expr {$tab + 1.0}] [expr {$plate_bottom + 1.2}]
    topvia $tab $pad
    via54 $tab $pad
}

proc place_mim {name x y half} {
    box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
        [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um
    getcell $name
}

# rppd segment of one width and body length, centred on the origin. Magic
# writes no EXTBlock over it; layout/extblock.py adds it to the GDS.
proc make_rppd {name w l} {
    load $name -silent
    tech unlock *
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
    save $name
}

proc place_rppd {name x y w l} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0 + 0.43}]
    box values [snap [expr {$x - $hw}]]um [snap [expr {$y - $hl}]]um \
        [snap [expr {$x - $hw}]]um [snap [expr {$y - $hl}]]um
    getcell $name
}

# ============================================================================
# Tap ring and tap strips
# ============================================================================
proc tap_strip {pol x1 y1 x2 y2} {
    set diff [expr {$pol eq "n" ? "psd" : "nsd"}]
    set cont [expr {$pol eq "n" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.1}] [expr {$cy - 0.08}] [expr {$x2 - 0.1}] [expr {$cy + 0.08}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$cx - 0.08}] [expr {$y1 + 0.1}] [expr {$cx + 0.08}] [expr {$y2 - 0.1}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

proc tap_ring {x1 y1 x2 y2} {
    set width 0.6
    tap_strip n $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip n $x1 [expr {$y2 - $width}] $x2 $y2
    tap_strip n $x1 $y1 [expr {$x1 + $width}] $y2
    tap_strip n [expr {$x2 - $width}] $y1 $x2 $y2
}

# ============================================================================
# Channel
# ============================================================================
# Items are {net x y}. Returns a dict of each net's span {lo hi} in x.
proc track_spans {items} {
    set spans {}
    foreach item $items {
        lassign $item net xp
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $xp)}] [expr {max($hi, $xp)}]]
        } else {
            dict set spans $net [list $xp $xp]
        }
    }
    return $spans
}

# Risers on metal1 up to their track, drops on metal4 down to it, a metal2
# track over each net's span, and a pin at the left end of each port's track.
proc channel {risers drops track_y spans ports} {
    foreach item $risers {
        lassign $item net xp yp
        set ty [dict get $track_y $net]
        rect m1 [expr {$xp - 0.13}] $yp [expr {$xp + 0.13}] [expr {$ty + 0.15}]
        via12 $xp $ty
    }
    foreach item $drops {
        lassign $item net xp yp
        set ty [dict get $track_y $net]
        rect m4 [expr {$xp - 0.15}] [expr {$ty - 0.15}] [expr {$xp + 0.15}] $yp
        via42 $xp $ty
    }
    dict for {net span} $spans {
        lassign $span lo hi
        set ty [dict get $track_y $net]
        rect m2 [expr {$lo - 0.25}] [expr {$ty - 0.15}] [expr {$hi + 0.25}] [expr {$ty + 0.15}]
        if {$net in $ports} { pin $net m2 [expr {$lo - 0.15}] $ty }
    }
}
