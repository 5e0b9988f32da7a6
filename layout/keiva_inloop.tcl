# ----------------------------------------------------------------------------
# keiva_inloop.tcl -- layout of the KEIVA input loop
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] keiva_draw.tcl]

# ============================================================================
# Devices, equal to xschem/keiva_inloop.sch
# ============================================================================
#  name   pol  S         G       D         w     l     ng
array set device {
    M7    {p   IN        VB      GX        96    0.5   8}
    M8    {n   VSS       VBN     SINK      24    2     12}
    M9    {n   SINK      NCAS    GX        24    0.5   12}
    M10   {p   VDD       VBP     SOURCE    48    2     12}
    M11   {p   SOURCE    PCAS    IN        48    0.5   12}
    M12   {n   SG        RSTSB   NCAS      1     0.13  1}
    M13   {n   VSS       RSTS    NCAS      0.5   0.13  1}
    M14   {p   VBPC      RSTS    PCAS      1     0.13  1}
    M15   {p   VDD       RSTSB   PCAS      0.5   0.13  1}
    M16   {n   VSS       RSTS    IN        2     0.13  1}
    M17   {n   VXR       RSTS    GX        2     0.13  1}
    M18   {p   SG        RSTS    NCAS      1     0.13  1}
    M19   {n   VBPC      RSTSB   PCAS      1     0.13  1}
    M20   {p   VDD       RSTSB   DIVIDER1  2     0.13  1}
    M21   {p   DIVIDER1  ENIB    DIVIDER2  8     0.5   1}
    M22   {n   VSS       FS      SA        4     1     1}
    M23   {p   VDD       VBP     SA        4     2     1}
    M24   {n   SA        RSTF    FS        0.3   0.13  1}
    M25   {n   SREF      RSTS    SPS       1     0.13  1}
    M26   {n   SINK      RSTSB   SPS       2     0.13  1}
    M27   {n   VSS       VBN     SREF      2     2     1}
    M28   {n   SREF      VBNC    RTOP      2     0.5   1}
    M29   {p   VDD       ENIB    RTOP      1     0.5   1}
}

# rppd resistors: ends, width, length and the straight segments they are
# drawn in (um); the segments are joined in series by metal1
array set resistor {
    R1    {DIVIDER2  VXR  1.0  118  10}
    R2    {VXR       VSS  1.0  82   8}
}

# MIM capacitors: top plate, bottom plate, side (um)
array set capacitor {
    C1    {GX   VSS  50}
    C2    {FS   VSS  8}
    C3    {FS   SPS  12}
    C4    {SA   VSS  8}
}

# ============================================================================
# Floor plan
# ============================================================================
# Strip, left to right: the NMOS part on the substrate, then the PMOS part in
# one well. Reset switches sit at the outer ends, away from IN and GX.
set strip {
    {dev M24} {dev M25} {dev M26} {dev M13} {dev M12} {dev M17} {dev M16}
    {gap 1.0}
    {dev M27} {dev M28} {dev M22}
    {gap 1.0}
    {res R1} {res R2}
    {gap 1.0}
    {dev M8}
    {dev M9}
    {gap 1.0}
    {dev M19}
    {well}
    {rail VDD}
    {dev M10}
    {dev M11}
    {dev M7}
    {gap 1.0}
    {dev M23} {dev M29} {dev M21} {dev M20}
    {dev M14} {dev M15} {dev M18}
    {well}
}

# Channel tracks, bottom to top. The reset lines run at the bottom, IN and
# GX at the top, with a VSS track between the two groups.
set tracks {
    RSTF RSTS RSTSB ENIB VBPC SG DIVIDER1 DIVIDER2 VXR NCAS PCAS RTOP SREF SPS FS SA
    VSS VB VBN VBNC VBP SOURCE SINK VDD VSS IN VSS GX
}

set ports {VDD VSS IN GX VB VBN VBNC VBP VBPC ENIB RSTS RSTSB RSTF SA SG}

# Capacitors over the channel, left to right
set cap_order {C1 C3 C2 C4}

# ============================================================================
# Cell
# ============================================================================
proc inloop_cell {} {
    global device resistor capacitor strip tracks ports cap_order
    foreach name $cap_order {
        set side [lindex $capacitor($name) 2]
        make_mim keiva_inloop_mim_$side $side
    }
    foreach name [array names resistor] {
        lassign $resistor($name) a b w l count
        make_rppd keiva_inloop_rppd_$name $w [expr {double($l) / $count}]
    }
    load keiva_inloop -silent
    tech unlock *

    # vertical plan: n tap ring at 0, n-well tap at 1.6, devices from 3.4
    set ring_tap 0.0
    set well_tap 1.6
    set ydev 3.4
    set tallest 0.0
    foreach name [array names device] {
        lassign $device($name) pol s g d w l ng
        set tallest [expr {max($tallest, double($w) / $ng)}]
    }
    foreach name [array names resistor] {
        lassign $resistor($name) a b w l count
        set tallest [expr {max($tallest, double($l) / $count + 0.86)}]
    }
    set chan [expr {$ydev + $tallest + 1.6}]
    set pitch 0.8
    set track_y {}
    set shields {}
    set slot 0
    foreach net $tracks {
        set ty [expr {$chan + 0.4 + $slot * $pitch}]
        if {[dict exists $track_y $net]} { lappend shields [list $net [dict get $track_y $net]] }
        dict set track_y $net $ty
        incr slot
    }
    set band [expr {$chan + [llength $tracks] * $pitch + 1.2}]

    # devices: rail nets drop to their tap, every other terminal rises to its track
    set risers {}
    set drops {}
    set wells {}
    set in_well 0
    set x 2.0
    foreach item $strip {
        switch [lindex $item 0] {
            gap { set x [expr {$x + [lindex $item 1]}] }
            well {
                lappend wells $x
                set in_well [expr {!$in_well}]
                set x [expr {$x + 2.0}]
            }
            rail {
                set net [lindex $item 1]
                set low [expr {$in_well ? $well_tap : $ring_tap}]
                rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $ydev
                lappend risers [list $net $x $ydev]
                set x [expr {$x + 1.0}]
            }
            res {
                # segments side by side, joined at alternate ends; both ends
                # of the resistor come out on top
                set name [lindex $item 1]
                lassign $resistor($name) a b w l count
                set segment [expr {double($l) / $count}]
                set yc [expr {$ydev + $segment / 2.0 + 0.43}]
                set reach [expr {$segment / 2.0 + 0.24}]
                set xs {}
                for {set k 0} {$k < $count} {incr k} {
                    set xk [expr {$x + 0.7 + $k * 2.0}]
                    lappend xs $xk
                    place_rppd keiva_inloop_rppd_$name $xk $yc $w $segment
                }
                for {set k 0} {$k < $count - 1} {incr k} {
                    set side [expr {$k % 2 == 0 ? -1 : 1}]
                    set yj [expr {$yc + $side * $reach}]
                    rect m1 [expr {[lindex $xs $k] - 0.43}] [expr {$yj - 0.15}] \
                        [expr {[lindex $xs [expr {$k + 1}]] + 0.43}] [expr {$yj + 0.15}]
                }
                lappend risers [list $a [lindex $xs 0] [expr {$yc + $reach}]]
                lappend risers [list $b [lindex $xs end] [expr {$yc + $reach}]]
                set x [expr {[lindex $xs end] + 1.2}]
            }
            dev {
                set name [lindex $item 1]
                lassign $device($name) pol s g d w l ng
                set rail [expr {$pol eq "n" ? "VSS" : "VDD"}]
                set low [expr {$pol eq "n" ? $ring_tap : $well_tap}]
                set finger [expr {double($w) / $ng}]
                lassign [finger_row $pol $x $ydev $finger $l [lrepeat $ng t] 0.30] columns centres right
                set index 0
                foreach cx $columns {
                    set net [expr {$index % 2 == 0 ? $s : $d}]
                    if {$net eq $rail} {
                        rect m1 [expr {$cx - 0.13}] $low [expr {$cx + 0.13}] [expr {$ydev + 0.2}]
                    } else {
                        lappend risers [list $net $cx [expr {$ydev + 0.07}]]
                    }
                    incr index
                }
                foreach gx $centres {
                    lappend risers [list $g $gx [expr {$ydev + $finger + 0.14}]]
                }
                set x [expr {$right + 0.45}]
            }
        }
    }
    set strip_end [expr {$x + 1.0}]
    lassign $wells w0 w1
    rect nwell $w0 1.2 $w1 [expr {$chan - 0.2}]
    tap_strip p [expr {$w0 + 0.4}] $well_tap [expr {$w1 - 0.4}] [expr {$well_tap + 0.6}]

    # capacitors in a row over the channel. The top plate leaves through a
    # TopMetal1 tab below the cell, the bottom plate through a Metal5 tab on
    # its left, each 0.8 um or more clear of the MIM for Via4.
    set top0 [expr {$band + 0.6}]
    set cx0 2.0
    set cap_top $top0
    foreach name $cap_order {
        lassign $capacitor($name) top bottom side
        set cell "keiva_inloop_mim_$side"
        set half [expr {$side / 2.0 + 0.6}]
        set tabx [expr {$cx0 + 1.2}]
        set bx [expr {$cx0 + 2.4 + $half}]
        set by [expr {$top0 + $half}]
        place_mim $cell $bx $by $half

        rect m5 [expr {$cx0 + 0.2}] [expr {$by - 1.0}] [expr {$bx - $half + 0.1}] [expr {$by + 1.0}]
        via54 $tabx $by
        lappend drops [list $bottom $tabx $by]

        set tab [expr {$bx + $half - 1.6}]
        set pad [expr {$top0 - 0.6 - 0.31}]
        rect m6 [expr {$tab - 1.0}] [expr {$pad - 0.82}] [expr {$tab + 1.0}] [expr {$by - $half + 1.2}]
        topvia $tab $pad
        via54 $tab $pad
        lappend drops [list $top $tab $pad]

        set cx0 [expr {$bx + $half + 1.0}]
        set cap_top [expr {max($cap_top, $by + $half)}]
    }
    set caps_end $cx0

    # channel: a metal2 track a net, risers on metal1, drops on metal4
    set spans {}
    foreach item [concat $risers $drops] {
        lassign $item net xp
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $xp)}] [expr {max($hi, $xp)}]]
        } else {
            dict set spans $net [list $xp $xp]
        }
    }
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

    # every VSS track runs the whole span and ties to the ring at its left end
    set right [expr {max($strip_end, $caps_end) + 1.0}]
    lassign [dict get $spans VSS] lo hi
    set vss_tracks [list [dict get $track_y VSS]]
    foreach shield $shields { lappend vss_tracks [lindex $shield 1] }
    foreach ty $vss_tracks {
        rect m2 -0.45 [expr {$ty - 0.15}] [expr {$hi + 0.25}] [expr {$ty + 0.15}]
        via12 -0.3 $ty
    }

    # substrate ring
    set ring_top [expr {$cap_top + 1.0}]
    tap_ring -0.6 0.0 $right $ring_top

    save keiva_inloop
}

# ============================================================================
# Cell into build/layout
# ============================================================================
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain keiva_inloop*.mag] { file delete $old }
inloop_cell
load keiva_inloop
select top cell
expand
drc check
drc catchup
puts "LAYOUT keiva_inloop magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
}
gds write keiva_inloop.gds
quit -noprompt
