# ----------------------------------------------------------------------------
# keiva_core.tcl -- layout of the KEIVA mirror core cells
# ----------------------------------------------------------------------------

# ============================================================================
# Device sizes (um), equal to xschem/keiva_ncore.sch and xschem/keiva_pcore.sch
# ============================================================================
# One row for each matched group (M3 stands for M3/M4, M8 for M8/M10, M12 for
# M12 to M15). The mirror dummies MD1/MD2 are one finger of M1 each.
#  device   w      l      ng
array set size {
    n,M1    {80    2      8}
    n,M3    {4     1      1}
    n,MD3   {4     1      1}
    n,M5    {0.3   0.13   1}
    n,M7    {1     0.13   1}
    n,M8    {1     0.13   1}
    n,M9    {2     0.13   1}
    n,M12   {0.3   2      1}
    p,M1    {160   1      16}
    p,M3    {8     1      1}
    p,MD3   {8     1      1}
    p,M5    {0.3   0.13   1}
    p,M7    {2     0.13   1}
    p,M8    {1     0.13   1}
    p,M9    {2     0.13   1}
    p,M12   {0.3   2      1}
    p,M16   {0.3   0.13   1}
    p,M18   {2     0.13   1}
}
# MIM unit (C1, C2 and their dummies) and battery, side in um
set unit_side     6.0
set c1_units      2
set c2_units      4
set battery_side  50.0

source [file join [file dirname [file normalize [info script]]] keiva_draw.tcl]

# ============================================================================
# Unit capacitor array
# ============================================================================
# Floating-gate plates. Columns are A B B A (A = first gate), each column a
# stack of C2, C1, C2 units, all inside one ring of dummies on the rail.
# Returns {net x y} for every metal4 line to be dropped to the channel.
proc unit_array {x0 y0 gates senses rail} {
    global unit_side c1_units c2_units
    set u $unit_side
    set half [expr {$u / 2.0 + 0.6}]
    set pitch [expr {$u + 2.0}]
    set below 3.8
    set outer_gap 1.0
    set above 2.0

    # column stack: half of C2 below and above the C1 units
    set c1 [expr {$c1_units / 2}]
    set c2 [expr {$c2_units / 2}]
    set stack {}
    for {set i 0} {$i < $c2 / 2} {incr i} { lappend stack c2 }
    for {set i 0} {$i < $c1} {incr i} { lappend stack c1 }
    for {set i [expr {$c2 / 2}]} {$i < $c2} {incr i} { lappend stack c2 }
    set rows [llength $stack]

    # an extra gap to the dummy columns trims the A columns' coupling to the
    # rail, which the inner B columns do not have
    set xs {}
    for {set i 0} {$i < 6} {incr i} {
        lappend xs [expr {$x0 + $half + $i * $pitch + ($i > 0) * $outer_gap + ($i > 4) * $outer_gap}]
    }
    set bottom [expr {$y0 + $half}]
    set first [expr {$bottom + $u + $below}]
    set ys {}
    for {set r 0} {$r < $rows} {incr r} { lappend ys [expr {$first + $r * $pitch}] }
    set last [lindex $ys end]
    set top [expr {$last + $u + $above}]

    # units
    foreach x $xs { place_mim keiva_mim_unit $x $bottom $half; place_mim keiva_mim_unit $x $top $half }
    foreach y $ys {
        foreach x $xs { place_mim keiva_mim_unit $x $y $half }
    }

    # rail: dummy ring and C1 rows on metal5, dummy top plates on TopMetal1
    set xl [lindex $xs 0]
    set xr [lindex $xs end]
    set t [expr {$u / 2.0 - 0.2}]
    foreach y [list $bottom $top] {
        rect m5 [expr {$xl - $half}] [expr {$y - $half}] [expr {$xr + $half}] [expr {$y + $half}]
        rect m6 [expr {$xl - $t}] [expr {$y - $t}] [expr {$xr + $t}] [expr {$y + $t}]
    }
    foreach x [list $xl $xr] {
        rect m5 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect m6 [expr {$x - $t}] $bottom [expr {$x + $t}] $top
    }
    foreach y $ys kind $stack {
        if {$kind eq "c1"} {
            rect m5 [expr {$xl - $half}] [expr {$y - $half}] [expr {$xr + $half}] [expr {$y + $half}]
        }
    }
    set flap [expr {$xr + $u / 2.0}]
    rect m5 [expr {$flap + 0.5}] [expr {$bottom - $half}] [expr {$flap + 2.6}] [expr {$top + $half}]
    rect m6 [expr {$flap - 0.2}] [expr {$bottom - $t}] [expr {$flap + 2.6}] [expr {$top + $t}]
    for {set y [expr {$bottom}]} {$y < $top} {set y [expr {$y + 3.0}]} {
        topvia [expr {$flap + 1.6}] $y
    }

    # floating gates: A in the outer columns, B in the inner pair. Every
    # column drops on its own from the gap below, so A and B see alike wiring.
    lassign $gates gate_a gate_b
    lassign $senses sense_a sense_b
    set xa0 [lindex $xs 1]
    set xb0 [lindex $xs 2]
    set xb1 [lindex $xs 3]
    set xa1 [lindex $xs 4]
    set yf [lindex $ys 0]
    set via_y [expr {$yf - $u / 2.0 - 1.3}]
    set drops {}
    foreach x [list $xa0 $xb0 $xb1 $xa1] net [list $gate_a $gate_b $gate_b $gate_a] {
        rect m6 [expr {$x - $t}] [expr {$via_y - 0.82}] [expr {$x + $t}] [expr {$last + $t}]
        topvia $x $via_y
        via54 $x $via_y
        lappend drops [list $net $x $via_y]
    }

    # sense plates: A on tabs beside the outer columns, B on one tab across the
    # inner gap. Via4 must stay 0.81 um clear of any MIM, hence the tabs.
    set outer [expr {$u / 2.0 + 0.95}]
    set inner [expr {$u / 2.0 + 1.0}]
    set sense_top {}
    foreach y $ys kind $stack {
        if {$kind ne "c2"} continue
        rect m5 $xb0 [expr {$y - 0.5}] $xb1 [expr {$y + 0.5}]
        rect m5 [expr {$xa0 - $outer - 0.15}] [expr {$y - 0.5}] $xa0 [expr {$y + 0.5}]
        rect m5 $xa1 [expr {$y - 0.5}] [expr {$xa1 + $outer + 0.15}] [expr {$y + 0.5}]
        via54 [expr {$xa0 - $outer}] $y
        via54 [expr {$xb0 + $inner}] $y
        via54 [expr {$xa1 + $outer}] $y
        set sense_top $y
    }
    lappend drops [list $sense_a [expr {$xa0 - $outer}] $sense_top]
    lappend drops [list $sense_b [expr {$xb0 + $inner}] $sense_top]
    lappend drops [list $sense_a [expr {$xa1 + $outer}] $sense_top]

    via54 [expr {$flap + 1.0}] $bottom
    lappend drops [list $rail [expr {$flap + 1.0}] $bottom]
    return [list $drops [expr {$xr + $half + 2.0}] [expr {$top + $half}]]
}

# ============================================================================
# One core cell
# ============================================================================
# Devices in the strip, left to right. Each single device is
# {name size-key pol S G D}; a mirror row, a gap or the rail riser stand alone.
set strip(n) {
    {dev M12 M12 n GN PR1 PR1}
    {dev M13 M12 n PR2 PR1 PR1}
    {dev M14 M12 n PR2 PR3 PR3}
    {dev M15 M12 n VNQ PR3 PR3}
    {dev M7 M7 n VNQ RSTF GN}
    {gap 1.5}
    {mirror}
    {gap 1.5}
    {rail}
    {gap 1.0}
    {dev MD3 MD3 n VSS VSS VSS}
    {dev M3 M3 n VSS FN3 AN3}
    {dev M4 M3 n VSS FN4 AN4}
    {dev MD4 MD3 n VSS VSS VSS}
    {gap 1.0}
    {dev M5 M5 n AN3 RSTF FN3}
    {dev M6 M5 n FN4 RSTF AN4}
    {dev M8 M8 n VDTN RSTS SP3}
    {dev M9 M9 n DN1 RSTSB SP3}
    {dev M10 M8 n VDTN RSTS SP4}
    {dev M11 M9 n DN2 RSTSB SP4}
}
set strip(p) {
    {dev M18 M18 n VPQ RSTF GP}
    {well}
    {dev M12 M12 p PR1 PR1 GP}
    {dev M13 M12 p PR1 PR1 PR2}
    {dev M14 M12 p PR3 PR3 PR2}
    {dev M15 M12 p PR3 PR3 VPQ}
    {dev M7 M7 p GP RSTFB VPQ}
    {gap 1.5}
    {mirror}
    {gap 1.5}
    {rail}
    {gap 1.0}
    {dev MD3 MD3 p VDD VDD VDD}
    {dev M3 M3 p VDD FP3 AP3}
    {dev M4 M3 p VDD FP4 AP4}
    {dev MD4 MD3 p VDD VDD VDD}
    {gap 1.0}
    {dev M5 M5 p AP3 RSTFB FP3}
    {dev M6 M5 p FP4 RSTFB AP4}
    {dev M8 M8 p VDTP RSTSB SP3}
    {dev M9 M9 p DP1 RSTS SP3}
    {dev M10 M8 p VDTP RSTSB SP4}
    {dev M11 M9 p DP2 RSTS SP4}
    {well}
    {dev M16 M16 n AP3 RSTF FP3}
    {dev M17 M16 n FP4 RSTF AP4}
}

# Channel tracks, bottom to top. Reset lines sit far from the floating gates,
# and each floating gate runs between two rail tracks.
set tracks(n) {RSTF RSTS RSTSB VDTN VNQ PR1 PR2 PR3 AN3 AN4 DN1 DN2 SP3 SP4 VSS FN3 VSS FN4 VSS GN}
set tracks(p) {RSTF RSTFB RSTS RSTSB VDTP VPQ PR1 PR2 PR3 AP3 AP4 DP1 DP2 SP3 SP4 VDD FP3 VDD FP4 VDD GP}

set ports(n) {VSS GX GN DN1 DN2 AN3 AN4 FN3 FN4 SP3 SP4 VNQ VDTN RSTF RSTS RSTSB}
set ports(p) {VDD VSS GX GP DP1 DP2 AP3 AP4 FP3 FP4 SP3 SP4 VPQ VDTP RSTF RSTFB RSTS RSTSB}

proc core_cell {pol} {
    global size strip tracks ports battery_side
    set cell [expr {$pol eq "n" ? "keiva_ncore" : "keiva_pcore"}]
    set rail [expr {$pol eq "n" ? "VSS" : "VDD"}]
    set gate [expr {$pol eq "n" ? "GN" : "GP"}]
    set drains [expr {$pol eq "n" ? {DN1 DN2} : {DP1 DP2}}]
    set fgs [expr {$pol eq "n" ? {FN3 FN4} : {FP3 FP4}}]
    load $cell -silent
    tech unlock *

    # vertical plan
    if {$pol eq "n"} {
        set tap_low 0.0
        set tap_high 0.6
        set ydev 1.6
    } else {
        set tap_low 1.6
        set tap_high 2.2
        set ydev 3.4
    }
    lassign $size($pol,M1) mw ml mng
    set finger [expr {double($mw) / $mng}]
    set chan [expr {$ydev + $finger + 1.6}]
    set pitch 0.8
    set track_y {}
    set shields {}
    set slot 0
    foreach net $tracks($pol) {
        set ty [expr {$chan + 0.4 + $slot * $pitch}]
        if {[dict exists $track_y $net]} { lappend shields [dict get $track_y $net] }
        dict set track_y $net $ty
        incr slot
    }
    set band [expr {$chan + [llength $tracks($pol)] * $pitch + 1.2}]

    # bottom pins {net x ybottom} rise on metal1; top drops {net x ytop} on metal4
    set risers {}
    set drops {}
    set wells {}
    set x 2.0
    foreach item $strip($pol) {
        switch [lindex $item 0] {
            gap { set x [expr {$x + [lindex $item 1]}] }
            well { lappend wells $x; set x [expr {$x + 2.0}] }
            rail {
                rect m1 [expr {$x - 0.13}] $tap_low [expr {$x + 0.13}] $ydev
                lappend risers [list $rail $x $ydev]
                set rail_x $x
                set x [expr {$x + 1.0}]
            }
            mirror {
                # D ABBA BAAB ... D, each letter a finger pair around its drain
                set letters [expr {$mng / 2}]
                set pattern [string range [string repeat ABBABAAB [expr {$letters / 4 + 1}]] 0 [expr {2 * $letters - 1}]]
                set gates [list b]
                set nets [list $rail $rail]
                foreach letter [split $pattern ""] {
                    lappend gates t t
                    lappend nets [expr {$letter eq "A" ? [lindex $drains 0] : [lindex $drains 1]}] $rail
                }
                lappend gates b
                lappend nets $rail
                lassign [finger_row $pol $x $ydev $finger $ml $gates] columns centres right
                rect m1 $x $tap_low $right [expr {$ydev - 0.14}]
                set ya [expr {$ydev + $finger * 0.68}]
                set yb [expr {$ydev + $finger * 0.32}]
                set exit [expr {$right + 0.8}]
                rect m2 [lindex $columns 1] [expr {$ya - 0.5}] [expr {$exit + 0.15}] [expr {$ya + 0.5}]
                rect m2 [lindex $columns 1] [expr {$yb - 0.5}] [expr {$exit + 1.05}] [expr {$yb + 0.5}]
                foreach cx $columns net $nets {
                    if {$net eq $rail} {
                        rect m1 [expr {$cx - 0.13}] [expr {$ydev - 0.2}] [expr {$cx + 0.13}] [expr {$ydev + 0.2}]
                        continue
                    }
                    set yt [expr {$net eq [lindex $drains 0] ? $ya : $yb}]
                    via12 $cx [expr {$yt - 0.21}]
                    via12 $cx [expr {$yt + 0.21}]
                }
                set gy [expr {$ydev + $finger + 0.14}]
                rect m1 [lindex $centres 1] $gy [lindex $centres end-1] [expr {$gy + 0.36}]
                set mid [expr {([lindex $centres 1] + [lindex $centres end-1]) / 2.0}]
                lappend risers [list $gate $mid $gy]
                via12 $exit $ya
                lappend risers [list [lindex $drains 0] $exit $ya]
                via12 [expr {$exit + 0.9}] $yb
                lappend risers [list [lindex $drains 1] [expr {$exit + 0.9}] $yb]
                set x [expr {$exit + 1.8}]
            }
            dev {
                lassign $item - name key dpol source gatenet drain
                lassign $size($pol,$key) w l
                set g [expr {$source eq $rail && $gatenet eq $rail ? "b" : "t"}]
                lassign [finger_row $dpol $x $ydev $w $l [list $g] 0.30] columns centres right
                lassign $columns xs xd
                set gx [lindex $centres 0]
                if {$g eq "b"} {
                    rect m1 [expr {$xs - 0.13}] $tap_low [expr {$xd + 0.13}] [expr {$ydev - 0.14}]
                    foreach cx $columns {
                        rect m1 [expr {$cx - 0.13}] [expr {$ydev - 0.2}] [expr {$cx + 0.13}] [expr {$ydev + 0.2}]
                    }
                } else {
                    foreach net [list $source $drain] cx $columns {
                        if {$net eq $rail} {
                            rect m1 [expr {$cx - 0.13}] $tap_low [expr {$cx + 0.13}] [expr {$ydev + 0.2}]
                        } else {
                            lappend risers [list $net $cx [expr {$ydev + 0.07}]]
                        }
                    }
                    lappend risers [list $gatenet $gx [expr {$ydev + $w + 0.14}]]
                }
                set x [expr {$right + 0.45}]
            }
        }
    }
    set strip_end [expr {$x + 1.0}]

    # rail tap under the strip
    if {$pol eq "p"} {
        lassign $wells w0 w1
        rect nwell $w0 1.2 $w1 [expr {$chan - 0.2}]
        tap_strip p [expr {$w0 + 0.4}] $tap_low [expr {$w1 - 0.4}] $tap_high
    }

    # top band: battery over the left part, unit array over the right
    set top0 [expr {$band + 0.6}]
    set bhalf [expr {$battery_side / 2.0 + 0.6}]
    set bx [expr {2.0 + $bhalf}]
    set by [expr {$top0 + $bhalf}]
    place_mim keiva_mim_battery $bx $by $bhalf
    set tab [expr {$bx + $bhalf - 3.0}]
    set pad [expr {$top0 - 0.6 - 0.31}]
    top_plate_tab $tab $pad [expr {$by - $bhalf}]
    lappend drops [list $gate $tab $pad]
    rect m5 [expr {$bx - 1.0}] [expr {$by - 1.0}] [expr {$bx + 1.0}] [expr {$by + 1.0}]
    pin GX m5 $bx $by

    set ax [expr {$bx + $bhalf + 2.0}]
    lassign [unit_array $ax $top0 $fgs {SP3 SP4} $rail] unit_drops array_right array_top
    set drops [concat $drops $unit_drops]

    # channel: a metal2 track a net, risers on metal1, drops on metal4
    set spans [track_spans [concat $risers $drops]]
    # the two floating gates, and the two sense plates, get tracks of equal span
    foreach pair [list $fgs {SP3 SP4}] {
        lassign $pair one two
        lassign [dict get $spans $one] lo1 hi1
        lassign [dict get $spans $two] lo2 hi2
        set union [list [expr {min($lo1, $lo2)}] [expr {max($hi1, $hi2)}]]
        dict set spans $one $union
        dict set spans $two $union
    }
    set right [expr {max($strip_end, $array_right) + 1.0}]
    channel $risers $drops $track_y $spans $ports($pol)
    lassign [dict get $spans $rail] lo hi
    foreach ty $shields {
        rect m2 [expr {$lo - 0.25}] [expr {$ty - 0.15}] [expr {$hi + 0.25}] [expr {$ty + 0.15}]
        via12 $rail_x $ty
    }

    # substrate ring
    set ring_top [expr {max($array_top, $by + $bhalf) + 1.0}]
    tap_ring -0.6 0.0 $right $ring_top
    if {"VSS" ni [dict keys $spans]} { pin VSS m1 -0.3 [expr {$ring_top / 2.0}] }

    save $cell
}

# ============================================================================
# Both cells into build/layout
# ============================================================================
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain keiva_ncore*.mag keiva_pcore*.mag keiva_mim_*.mag] { file delete $old }
make_mim keiva_mim_unit $unit_side
make_mim keiva_mim_battery $battery_side
foreach pol {n p} {
    core_cell $pol
    set cell [expr {$pol eq "n" ? "keiva_ncore" : "keiva_pcore"}]
    load $cell
    select top cell
    expand
    drc check
    drc catchup
    puts "LAYOUT $cell magic drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
    gds write $cell.gds
}
quit -noprompt
