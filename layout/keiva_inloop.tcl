# ----------------------------------------------------------------------------
# keiva_inloop.tcl -- layout of the KEIVA input loop
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] keiva_draw.tcl]

# ============================================================================
# Devices, equal to xschem/keiva_inloop.sch
# ============================================================================
#  name   pol  S         G       D         w     l     ng
array set device {
    M7    {p   IN        G7      GX        160   0.5   16}
    M8    {n   VSS       NGATE   SINK      144   6     12}
    M9    {n   SINK      NCAS    GX        48    0.5   24}
    M10   {p   VDD       PGATE   SOURCE    216   3     12}
    M11   {p   SOURCE    RSTS    IN        12    1     3}
    M12   {n   SG        RSTSB   NCAS      1     0.13  1}
    M13   {n   VSS       RSTS    NCAS      0.5   0.13  1}
    M16   {n   VSS       ENIB    IN        2     0.13  1}
    M17   {n   VXR       RSTS    GX        2     0.13  1}
    M18   {p   SG        RSTS    NCAS      1     0.13  1}
    M20   {p   VDD       RSTSB   DIVIDER1  2     0.13  1}
    M21   {p   DIVIDER1  ENIB    DIVIDER2  8     0.5   1}
    M22   {n   VSS       FS      AUXD      4     1     1}
    M23   {p   VDD       VBP     SA        4     2     1}
    M24   {n   SA        RSTF    FS        0.3   0.13  1}
    M25   {n   SREF      RSTS    SPS       1     0.13  1}
    M26   {n   SINK      RSTSB   SPS       2     0.13  1}
    MA1   {n   VSS       VBN     PTAIL     2     2     1}
    MA2   {n   VSS       VBN     PTAIL     2     2     1}
    MA3   {n   PFEED     ENI     PGATE     0.3   0.13  1}
    MA4   {p   VDD       PGATE   PGATE     18    3     1}
    MA5   {p   VDD       PGATE   PGATE     18    3     1}
    MA6   {p   VDD       PGATE   PCOPY     18    3     1}
    MA7   {p   VDD       PGATE   PCOPY     18    3     1}
    MA8   {p   VDD       PGATE   PCOPY     18    3     1}
    MA9   {p   VDD       PGATE   PCOPY     18    3     1}
    MA10  {p   PDROP     VB      NFEED     36    0.5   3}
    MA11  {n   NGATE     ENI     NFEED     4     0.13  1}
    MA12  {n   SREF      VBNC    NGATE     12    1     1}
    MA13  {n   VSS       NGATE   SREF      12    6     1}
    MA14  {n   VSS       NGATE   SREF      12    6     1}
    MA15  {n   VSS       NGATE   SREF      12    6     1}
    MA16  {n   VSS       NGATE   SREF      12    6     1}
    MA17  {p   VDD       ENI     PGATE     0.5   0.13  1}
    MA18  {n   VSS       ENIB    NGATE     0.5   0.13  1}
    MA19  {n   AUXD      VBNC    SA        4     0.5   1}
    MA20  {n   PTAIL     VBNC    PFEED     4     0.5   1}
    MA21  {p   PCOPY     ENIB    PDROP     4     1     1}
    MA22  {p   VDD       VBP     LIFT      4     2     1}
    MA23  {p   VDD       VBP     LIFT      4     2     1}
    MA24  {p   VDD       VBP     LIFT      4     2     1}
    MA25  {p   VDD       VBP     LIFT      4     2     1}
    MA26  {p   LIFT      RSTSB   LIFT2     8     0.5   1}
    MA27  {p   LIFT2     ENIB    VXR       8     0.5   1}
    MB1   {p   GB        GX      VSS       160   0.25  16}
    MB2   {p   BS        BQ      GB        64    0.5   8}
    MB3   {p   BS        BQ      BQ        10.7  0.5   1}
    MB4   {n   VSS       VBN     BN        2     2     1}
    MB5   {p   VDD       ENIB    BS        20    0.5   4}
    MB6   {n   BN        VBNC    BQ        2     0.5   1}
    MC1   {p   VDD       ENIB    HN        0.5   0.3   1}
    MC2   {p   HN        RSTSB   HOLD      0.5   0.13  1}
    MC3   {n   VSS       ENIB    HOLD      0.3   0.13  1}
    MC4   {n   VSS       RSTSB   HOLD      0.3   0.13  1}
    MC5   {p   VDD       HOLD    HOLDB     0.5   0.13  1}
    MC6   {n   VSS       HOLD    HOLDB     0.3   0.13  1}
    MC7   {p   VDD       HOLDB   RS        1     0.13  1}
    MC8   {p   RS        VBP     REF       4     2     1}
    MC9   {p   REF       VB      RD        10    0.5   1}
    MC10  {n   TAIL      REF     Z         1     4     1}
    MC11  {n   TAIL      IN      DM        1     4     1}
    MC12  {p   VDD       DM      DM        1     0.5   1}
    MC13  {p   VDD       DM      Z         1     0.5   1}
    MC14  {n   TS        VBN     TAIL      2     2     1}
    MC15  {n   VSS       HOLD    TS        0.3   0.13  1}
    MC16  {p   VDD       HOLD    Z         0.5   0.13  1}
    MC17  {p   VO        Z       XO        28    0.5   4}
    MC18  {p   XO        HOLDB   IN        12    0.2   2}
    MC19  {n   VSS       VBN     XS        20    1     10}
    MC20  {n   XS        HOLD    IN        4     0.13  1}
    MC21  {n   VB        RSTSB   G7        1     0.13  1}
    MC22  {p   G7        RSTS    VB        2     0.5   1}
    MC23  {p   G7        RSTSB   GU        1     0.5   1}
    MC24  {n   VSS       HOLD    GQ        1     0.13  1}
    MC25  {n   GQ        RSTSB   G7        1     0.13  1}
    MC26  {n   VSS       RD      RD        2     2     1}
    MC27  {p   VDD       HOLDB   VO        12    0.5   2}
    ME1   {p   GU        ENIB    VDD       2     0.5   1}
}

# rppd resistors: ends, width, length and the straight segments they are
# drawn in (um); the segments are joined in series by metal1
array set resistor {
    R1    {DIVIDER2  VXR  1.0  414   24}
    R2    {VXR       VSS  1.0  73    8}
    RB1   {GX        GC   1.0  11.5  2}
}

# MIM capacitors: top plate, bottom plate, side (um)
array set capacitor {
    C1    {GC   VSS  49}
    C2    {FS   VSS  8}
    C3    {FS   SPS  12}
    C4    {SA   VSS  8}
    CC1   {Z    XO   37}
    CC9   {GQ   VSS  23}
}

# ============================================================================
# Floor plan
# ============================================================================
# Strip, left to right: switches and logic, the small NMOS, the resistors,
# the NMOS array of the sink and its reference, then the PMOS in the VDD well
# with the source array, and the two wells of the GX buffer. In each array
# the units of the reference (B, C) share the centroid of the copies (A),
# and a dummy closes each end.
set strip {
    {dev M24} {dev M25} {dev M26} {dev M13} {dev M12} {dev MA3} {dev MA11} {dev MA18}
    {dev MC3} {dev MC4} {dev MC6} {dev MC15} {dev MC24} {dev MC25} {dev MC21}
    {dev M16} {dev MC20}
    {gap 1.0}
    {dev M22} {dev MA19} {dev MA1} {dev MA2} {dev MA20} {dev MA12} {dev MB4} {dev MB6}
    {dev MC26} {dev MC14} {dev MC10} {dev MC11} {dev MC19}
    {gap 1.0}
    {res R1} {res R2}
    {gap 1.0}
    {array DAABAAABAABAAABAAD {A M8 B {MA13 MA14 MA15 MA16} D M8}}
    {gap 1.0}
    {res RB1} {dev M17} {dev M9}
    {well GB}
    {dev MB1}
    {well}
    {well VDD}
    {dev M7} {dev M11}
    {gap 1.0}
    {array DAAACAACAPPACAACAAAD {A M10 C {MA6 MA7 MA8 MA9} P {MA4 MA5} D M10}}
    {gap 1.0}
    {dev MC9} {dev MC8} {dev MA10} {dev MA21}
    {dev MA22} {dev MA23} {dev MA24} {dev MA25} {dev MA26} {dev MA27} {dev M20} {dev M21}
    {dev M23} {dev MB5} {dev M18} {dev MA17} {dev ME1}
    {dev MC22} {dev MC23} {dev MC1} {dev MC2} {dev MC5} {dev MC7} {dev MC12} {dev MC13} {dev MC16}
    {dev MC27} {dev MC17} {dev MC18}
    {well}
    {well BS}
    {dev MB3} {dev MB2}
    {well}
}

# Channel tracks, bottom to top. Reset and hold lines run at the bottom; IN,
# GX and the buffer output at the top, below the capacitors, with VSS
# tracks between the groups.
set tracks {
    RSTF RSTS RSTSB ENI ENIB HOLD HOLDB HN RS TS XS TAIL DM Z XO VO
    SG NCAS DIVIDER1 DIVIDER2 LIFT LIFT2 VXR SPS FS SA AUXD
    PTAIL PFEED NFEED PDROP PCOPY BQ BS BN
    VSS VBN VBNC VBP VB GU G7 GQ RD REF SREF NGATE PGATE SOURCE SINK VDD
    VSS IN VSS GX GC GB
}

set ports {VDD VSS IN GX VB VBN VBNC VBP ENIB RSTS RSTSB RSTF SA SG GB ENI}

# Capacitors over the channel, left to right from cap_start (um), so that C1
# sits over RB1 and the GX devices
set cap_order {CC9 C3 C2 C4 C1 CC1}
set cap_start 190.0

# ============================================================================
# Cell
# ============================================================================
# One device of ng fingers at x, sources and drains alternating from the left.
# A terminal on the rail (VSS, or the body of the well it sits in) drops to
# its tap; every other terminal and every gate rises to the channel. Returns
# the x where the next device may start.
proc mos {pol x s g d finger l ng body} {
    upvar risers risers ydev ydev ring_tap ring_tap well_tap well_tap
    set rail [expr {$pol eq "n" ? "VSS" : $body}]
    set low [expr {$pol eq "n" ? $ring_tap : $well_tap}]
    if {$s eq $rail && $g eq $rail && $d eq $rail} {
        lassign [finger_row $pol $x $ydev $finger $l [list b] 0.30] columns centres right
        lassign $columns xs xd
        rect m1 [expr {$xs - 0.13}] $low [expr {$xd + 0.13}] [expr {$ydev - 0.14}]
        foreach cx $columns {
            rect m1 [expr {$cx - 0.13}] [expr {$ydev - 0.2}] [expr {$cx + 0.13}] [expr {$ydev + 0.2}]
        }
        return [expr {$right + 0.45}]
    }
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
    return [expr {$right + 0.45}]
}

proc inloop_cell {} {
    global device resistor capacitor strip tracks ports cap_order cap_start
    foreach name $cap_order {
        make_mim keiva_inloop_mim_$name [lindex $capacitor($name) 2]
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
    set body ""
    set x 2.0
    foreach item $strip {
        switch [lindex $item 0] {
            gap { set x [expr {$x + [lindex $item 1]}] }
            well {
                # an n-well island whose tap carries the body net
                if {$body eq ""} {
                    set body [lindex $item 1]
                    set well_start $x
                    lappend risers [list $body [expr {$x + 1.0}] [expr {$well_tap + 0.3}]]
                    set x [expr {$x + 2.0}]
                } else {
                    set x [expr {$x + 2.0}]
                    lappend wells [list $well_start $x]
                    set x [expr {$x + 2.5}]
                    set body ""
                }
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
                set x [mos $pol $x $s $g $d [expr {double($w) / $ng}] $l $ng $body]
            }
            array {
                # one finger a letter, in the order given; D is a dummy of
                # the unit size with every terminal on the rail
                lassign $item - pattern members
                set used {}
                foreach letter [split $pattern ""] {
                    set names [dict get $members $letter]
                    if {$letter eq "D"} {
                        lassign $device([lindex $names 0]) pol s g d w l ng
                        set rail [expr {$pol eq "n" ? "VSS" : $body}]
                        set x [mos $pol $x $rail $rail $rail [expr {double($w) / $ng}] $l 1 $body]
                        continue
                    }
                    set taken [expr {[dict exists $used $letter] ? [dict get $used $letter] : 0}]
                    set count 0
                    foreach name $names {
                        lassign $device($name) pol s g d w l ng
                        if {$taken < $count + $ng} { break }
                        incr count $ng
                    }
                    dict set used $letter [expr {$taken + 1}]
                    set x [mos $pol $x $s $g $d [expr {double($w) / $ng}] $l 1 $body]
                }
            }
        }
    }
    set strip_end [expr {$x + 1.0}]
    foreach well $wells {
        lassign $well w0 w1
        rect nwell $w0 1.2 $w1 [expr {$chan - 0.2}]
        tap_strip p [expr {$w0 + 0.4}] $well_tap [expr {$w1 - 0.4}] [expr {$well_tap + 0.6}]
    }

    # capacitors in a row over the channel. The top plate leaves through a
    # TopMetal1 tab below the cell, the bottom plate through a Metal5 tab on
    # its left, each 0.8 um or more clear of the MIM for Via4.
    set top0 [expr {$band + 0.6}]
    set cx0 $cap_start
    set cap_top $top0
    foreach name $cap_order {
        lassign $capacitor($name) top bottom side
        set cell "keiva_inloop_mim_$name"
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
        top_plate_tab $tab $pad [expr {$by - $half}]
        lappend drops [list $top $tab $pad]

        set cx0 [expr {$bx + $half + 1.0}]
        set cap_top [expr {max($cap_top, $by + $half)}]
    }
    set caps_end $cx0

    # channel: a metal2 track a net, risers on metal1, drops on metal4
    set spans [track_spans [concat $risers $drops]]
    channel $risers $drops $track_y $spans $ports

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
