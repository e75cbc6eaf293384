# int1: the first integrator of Nyacap, drawn (architecture section 8).
#   int1_cap  Cf1 (2 x 4 common-centroid MIM array with a ring of dummy units), the summing-node
#             wiring XP/XN (met4, shielded) and FP/FN (met3 bottom plates), the two bleed capacitors.
#   int1_act  OTA1, its CMFB and the switches (its proc stands between int1_cap and the top cell).
#   int1      int1_cap above int1_act, the joins, one substrate tie ring, the ports; writes the GDS.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl
# (from the project root; writes build/layout/int1.gds). Set ::int1_no_build to only define the procs.
#
# Coordinates are in um, on the 5 nm grid. Units of Cf1 are the kit's sky130_fd_pr__cap_mim_m3_1,
# W = L = 7.07 (100 fF), made by the kit's generator and placed rotated so that each unit's bottom-plate
# contact (met3 -> via3 -> met4 strip) faces away from the middle channel: row 1 north, row 2 south.
# Unit frame after rotation (centre 0,0): met3 plate +-3.735 x +-4.465; top-plate met4 +-3.34 in x and
# -4.07..2.61 (contact north) or -2.61..4.07 (contact south) in y; contact strip met4 +-3.675 in x at
# 3.965..4.445 from the centre.

# Paint one rectangle (um).
proc int1cap_rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A via as a Magic contact area (Magic writes the cuts); the metal around it is the caller's.
proc int1cap_via {type x1 y1 x2 y2} {
    int1cap_rect $type $x1 $y1 $x2 $y2
}

# A via stack met4 -> met2 (or met3 -> met2 with from m3) in a square of side 0.6 centred at x y.
proc int1cap_down {from x y} {
    set a [expr {$x-0.3}]; set b [expr {$x+0.3}]
    set c [expr {$y-0.3}]; set d [expr {$y+0.3}]
    if {$from eq "m4"} {
        int1cap_rect m4 $a $c $b $d
        int1cap_via via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    int1cap_rect m3 $a $c $b $d
    int1cap_via via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    int1cap_rect m2 $a $c $b $d
}

# Place one kit cell G rotated (90: contact south, 270: contact north) with its centre at x y.
proc int1cap_place {g orient x y name} {
    box values 0 0 0 0
    getcell $g $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# A label on metal, made a port of the cell.
proc int1cap_pin {name layer x1 y1 x2 y2 idx} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}

proc int1_cap {} {
    # Unit and array pitch. Column pitch 10 um: the 2.53 um channel between plates holds a VSS met4
    # shield and, in the two outer channels of row 2, the XP/XN exit; mid channel 5 um between the
    # met3 plates holds the two crossings of each side (met4/met5 for the top plates, met3/met2 for
    # the bottom plates).
    set Y1 6.965          ;# row centres +-Y1: 2.5 (half the mid channel) + 4.465
    set YD 17.395         ;# dummy row centres +-YD: 1.5 um met3 gap to the active rows
    set gu [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.07 l 7.07]
    set gb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.47 l 4.47]

    # a fresh cell in memory (never a .mag left on disk)
    if {[cellname list exists int1_cap] ne "0" && [cellname list exists int1_cap] ne ""} {
        cellname delete int1_cap
    }
    cellname create int1_cap
    load int1_cap
    tech unlock *
    box values 0 0 0 0

    # --- Cf1: row 1 (top, contact north) A1 B1 B2 A2; row 2 (contact south) B3 A3 A4 B4.
    set cols {-15 -5 5 15}
    foreach x $cols n {A1 B1 B2 A2} { int1cap_place $gu 270 $x $Y1 C$n }
    foreach x $cols n {B3 A3 A4 B4} { int1cap_place $gu 90 $x -$Y1 C$n }

    # --- Dummy ring: 16 units, both plates VSS (top plate painted onto its own contact strip).
    set dum {}
    foreach x {-25 -15 -5 5 15 25} { lappend dum [list $x $YD 270] [list $x -$YD 90] }
    foreach x {-25 25} { lappend dum [list $x $Y1 270] [list $x -$Y1 90] }
    set k 0
    foreach d $dum {
        lassign $d x y o
        int1cap_place $gu $o $x $y CD$k
        incr k
        # short the unit: met4 over its whole met3 footprint
        int1cap_rect m4 [expr {$x-3.735}] [expr {$y-4.465}] [expr {$x+3.735}] [expr {$y+4.465}]
    }
    # Ring of met3 and met4 between the dummies (one VSS sheet), leaving the exits of row 2.
    foreach l {m3 m4} {
        # top and bottom rows
        int1cap_rect $l -28.735 [expr {$YD-4.465}] 28.735 [expr {$YD+4.465}]
        # left and right columns
        int1cap_rect $l -28.735 -[expr {$YD+4.465}] -21.265 [expr {$YD+4.465}]
        int1cap_rect $l 21.265 -[expr {$YD+4.465}] 28.735 [expr {$YD+4.465}]
    }
    # bottom row: met3 whole (the exits pass over it on met4 and under it on met2), met4 broken at the exits
    int1cap_rect m3 -28.735 -[expr {$YD+4.465}] 28.735 -[expr {$YD-4.465}]
    int1cap_rect m4 -28.735 -[expr {$YD+4.465}] -10.45 -[expr {$YD-4.465}]
    int1cap_rect m4 -8.95 -[expr {$YD+4.465}] 9.55 -[expr {$YD-4.465}]
    int1cap_rect m4 11.05 -[expr {$YD+4.465}] 28.735 -[expr {$YD-4.465}]

    # --- VSS met4 bands between the active rows and the dummy rows (they carry the shields)
    int1cap_rect m4 -28.735 [expr {$Y1+4.85}] 28.735 [expr {$YD-4.0}]
    int1cap_rect m4 -28.735 -[expr {$YD-4.0}] -10.45 -[expr {$Y1+4.85}]
    int1cap_rect m4 -8.95 -[expr {$YD-4.0}] 9.55 -[expr {$Y1+4.85}]
    int1cap_rect m4 11.05 -[expr {$YD-4.0}] 28.735 -[expr {$Y1+4.85}]

    # --- VSS met4 shields in the channels between an XP unit and an XN unit
    # row 1: A1|B1 and B2|A2, centred in the channel
    int1cap_rect m4 -10.25 0.9 -9.75 [expr {$Y1+5.0}]
    int1cap_rect m4 9.75 0.9 10.25 [expr {$Y1+5.0}]
    # row 2: between B3 and the XP exit, between A4 and the XN exit
    int1cap_rect m4 -10.9 -[expr {$Y1+5.0}] -10.5 -0.9
    int1cap_rect m4 9.1 -[expr {$Y1+5.0}] 9.5 -0.9
    # (No met3 shield under the exits between the active units: unrelated met3 must stay 1.34 um
    # from a MIM (capm.11); below row 2 the exits run over the dummy row's VSS met3.)

    # --- Centre bridges: B1-B2 (row 1) and A3-A4 (row 2), top plates on met4, bottom plates on met3
    # (met4 and met3 side by side, not stacked: their overlap would add to Cf1)
    foreach y [list $Y1 -$Y1] {
        int1cap_rect m4 -1.7 [expr {$y+0.2}] 1.7 [expr {$y+2.0}]
        int1cap_rect m3 -1.8 [expr {$y-2.0}] 1.8 [expr {$y-0.2}]
    }

    # --- The two crossings in the mid channel. Left (A1-A3 and B3-B1): XP and FP straight on met4
    # and met3, XN and FN jump on met5 and met2. Right: the same turned by 180 degrees (XN and FN
    # straight, XP and FP jump), so that each side has one straight run and one jump.
    foreach s {1 -1} {
        # straight: stub down from the top-left unit, run, stub down into the bottom-right unit;
        # the met4 (top plate) and met3 (bottom plate) paths side by side, not stacked, so that they
        # add no wiring capacitance across Cf1
        int1cap_rect m4 [expr {$s*-13.2}] [expr {$s*0.0}] [expr {$s*-12.4}] [expr {$s*3.0}]
        int1cap_rect m4 [expr {$s*-13.2}] [expr {$s*0.0}] [expr {$s*-6.8}] [expr {$s*0.6}]
        int1cap_rect m4 [expr {$s*-7.6}] [expr {$s*-3.0}] [expr {$s*-6.8}] [expr {$s*0.6}]
        int1cap_rect m3 [expr {$s*-14.0}] [expr {$s*-0.6}] [expr {$s*-13.4}] [expr {$s*2.6}]
        int1cap_rect m3 [expr {$s*-14.0}] [expr {$s*-0.6}] [expr {$s*-6.0}] [expr {$s*-0.3}]
        int1cap_rect m3 [expr {$s*-6.6}] [expr {$s*-2.6}] [expr {$s*-6.0}] [expr {$s*-0.3}]
        # jump: pads on the bottom-left and top-right units
        foreach {l e} {m4 3.0 m3 2.6} {
            int1cap_rect $l [expr {$s*-14.0}] [expr {$s*-$e}] [expr {$s*-12.4}] [expr {$s*-1.0}]
            int1cap_rect $l [expr {$s*-7.6}] [expr {$s*1.0}] [expr {$s*-6.0}] [expr {$s*$e}]
        }
        # met5 S: along the bottom track, across the straight met4 run once (1.6 x 0.6 um), along
        # the top track over the row-1 shield; via4 on the pads
        int1cap_rect m5 [expr {$s*-14.0}] [expr {$s*-2.5}] [expr {$s*-10.6}] [expr {$s*-0.9}]
        int1cap_rect m5 [expr {$s*-12.2}] [expr {$s*-2.5}] [expr {$s*-10.6}] [expr {$s*2.5}]
        int1cap_rect m5 [expr {$s*-12.2}] [expr {$s*0.9}] [expr {$s*-6.0}] [expr {$s*2.5}]
        int1cap_via via4 [expr {$s*-13.8}] [expr {$s*-2.3}] [expr {$s*-12.6}] [expr {$s*-1.1}]
        int1cap_via via4 [expr {$s*-7.4}] [expr {$s*1.1}] [expr {$s*-6.2}] [expr {$s*2.3}]
        # met2 Z under the straight met3 run (not under the met4 one), rising beside the met4 stub's
        # end, with via2 on the pads
        int1cap_rect m2 [expr {$s*-14.0}] [expr {$s*-2.2}] [expr {$s*-12.4}] [expr {$s*-0.3}]
        int1cap_rect m2 [expr {$s*-14.0}] [expr {$s*-0.8}] [expr {$s*-6.0}] [expr {$s*-0.3}]
        int1cap_rect m2 [expr {$s*-6.5}] [expr {$s*-0.8}] [expr {$s*-6.0}] [expr {$s*2.2}]
        int1cap_via via2 [expr {$s*-13.6}] [expr {$s*-2.0}] [expr {$s*-12.8}] [expr {$s*-1.3}]
        int1cap_via via2 [expr {$s*-6.45}] [expr {$s*1.3}] [expr {$s*-6.15}] [expr {$s*2.0}]
    }

    # --- Exits of the summing nodes: XP down the A1|B1 / B3|A3 channel from the left straight run,
    # XN down the B2|A2 / A4|B4 channel from the right one; met4 beside a VSS met4 shield (on the
    # side of the other half's unit), then over the bottom dummy row's VSS met3.
    set ybot -32.0        ;# the cell's bottom edge (the stubs' ends)
    set ystk -31.0        ;# centre of the via stacks down to met2 (1.34 um from the bleed MIMs)
    int1cap_rect m4 -10.0 $ystk -9.4 0.6
    int1cap_rect m4 10.0 $ystk 10.6 0.0
    int1cap_down m4 -9.7 $ystk
    int1cap_down m4 10.3 $ystk
    # --- Exits of the bottom plates on met2, under their own units and under the bottom dummies:
    # FN from the B4 stub of the right crossing, FP from the A3 stub of the left one, moved out to
    # the mirror place of FN under the dummy row (it passes under XP with the dummies' VSS met3 between).
    int1cap_via via2 -6.45 -2.3 -6.15 -1.5
    int1cap_via via2 13.55 -2.3 13.85 -1.5
    int1cap_rect m2 -6.9 -18.0 -5.7 -1.2
    int1cap_rect m2 -14.3 -18.0 -5.7 -16.8
    int1cap_rect m2 -14.3 $ybot -13.1 -16.8
    int1cap_rect m2 13.1 $ybot 14.3 -1.2
    # --- Bleed capacitors below the ring corners, contact north: bottom plate (met3, and its met4
    # strip) joined to the ring, top plate down to the edge.
    set yb -26.025
    foreach x {-22 22} n {BLP BLN} {
        int1cap_place $gb 270 $x $yb C$n
        int1cap_rect m3 [expr {$x-2.0}] [expr {$yb+3.0}] [expr {$x+2.0}] -21.6
        int1cap_rect m4 [expr {$x-2.0}] [expr {$yb+3.0}] [expr {$x+2.0}] -21.6
        int1cap_rect m4 [expr {$x-0.5}] $ystk [expr {$x+0.5}] [expr {$yb-2.0}]
        int1cap_down m4 $x $ystk
    }
    # --- VSS stub: from the ring's met3 straight down
    int1cap_rect m3 -0.5 $ystk 0.5 -21.6
    int1cap_down m3 0 $ystk
    # --- Stubs on met2 at the bottom edge, labelled, P side left and N side right
    set i 0
    foreach {n x w} {BLP -22 0.6 FP -13.7 1.2 XP -9.7 0.6 VSS 0 0.6 XN 10.3 0.6 FN 13.7 1.2 BLN 22 0.6} {
        set a [expr {$x-$w/2.0}]; set b [expr {$x+$w/2.0}]
        int1cap_rect m2 $a $ybot $b $ystk
        int1cap_pin $n m2 $a $ybot $b [expr {$ybot+0.5}] [incr i]
    }
    select clear
}

# ---- int1_act: the active part (OTA1, CMFB, switches) -------------------------------------------
# (its proc and helpers stand here, between int1_cap and the top cell)

# ---- the top cell --------------------------------------------------------------------------------

# Where a label of CELL lies: {x y layer} in um, or {} when the cell has no such label.
proc int1cap_findlbl {cell name} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $name
    select area labels
    set txt [setlabel text]
    set i [lsearch -exact $txt $name]
    if {$i < 0} { select clear; return {} }
    set ly [lindex [setlabel layer] $i]
    set b [box values]
    select clear
    set u [cif scale out]   ;# um per internal unit
    # a label on a via is put on the metal above it
    set ly [string map {via1 metal2 via2 metal3 via3 metal4 via4 metal5 mcon metal1 m2contact metal2} $ly]
    return [list [expr {round([lindex $b 0] * $u * 1000) / 1000.0}] \
                 [expr {round([lindex $b 1] * $u * 1000) / 1000.0}] $ly]
}

# Bounding box of a cell in um.
proc int1cap_bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    set u [cif scale out]   ;# um per internal unit
    set r {}
    foreach v $b { lappend r [expr {round($v * $u * 1000) / 1000.0}] }
    return $r
}

proc int1_top {} {
    set ports {VDD VSS XP XN GP GN O1P O1N VCM VBN CMCO CMCI VBC AZA AZAB INE INEB AZD AZDB IN INB RS}
    set phases {AZA AZAB INE INEB AZD AZDB IN INB RS}
    set joins {BLP XP FP VSS XN FN BLN}
    # track of each join (0 lowest): VSS runs to the active part's VSS stub at its left end; the
    # others move inwards, the outer nets on the lower tracks, so that no two runs meet.
    set trk [dict create VSS 0 BLP 1 BLN 1 FP 2 FN 2 XP 3 XN 3]
    set have_act [expr {[info procs int1_act] ne ""}]
    if {!$have_act} { puts stderr "int1: no proc int1_act; int1 holds the capacitor part alone" }

    int1_cap
    if {$have_act} { int1_act }

    # Stubs of the two parts (um, in each part's own frame)
    foreach n $joins {
        set cs($n) [int1cap_findlbl int1_cap $n]
        set as($n) [expr {$have_act ? [int1cap_findlbl int1_act $n] : {}}]
    }
    foreach p $ports {
        set ap($p) [expr {$have_act ? [int1cap_findlbl int1_act $p] : {}}]
    }

    # The join channel: one met3 track a net between the parts, met2 up and down.
    set tp 0.9
    set y0 1.0
    set gap [expr {$y0 + 4 * $tp + 0.5}]
    set cb [int1cap_bbox int1_cap]
    set ycap [expr {$gap - [lindex $cb 1]}]   ;# int1_cap's origin: its bottom edge at y = gap

    if {[cellname list exists int1] ne "0" && [cellname list exists int1] ne ""} { cellname delete int1 }
    cellname create int1
    load int1
    tech unlock *
    box values 0 0 0 0
    if {$have_act} {
        getcell int1_act child 0 0 parent 0 0
        identify XACT
    }
    box values 0 0 0 0
    getcell int1_cap child 0 0 parent 0um ${ycap}um
    identify XCAP

    # Joins: cap stub (x_c, top of the channel) down on met2 to its track, met3 along it, met2 down
    # to the act stub (x_a, y = 0). The tracks (trk above) keep every met2 run clear of other nets'.
    foreach n $joins {
        set yk [expr {$y0 + [dict get $trk $n] * $tp}]
        if {$cs($n) eq ""} continue
        set xc [lindex $cs($n) 0]
        set yc [expr {[lindex $cs($n) 1] + $ycap}]
        int1cap_rect m2 [expr {$xc-0.3}] [expr {$yk-0.3}] [expr {$xc+0.3}] $yc
        if {$as($n) eq ""} continue
        set xa [lindex $as($n) 0]
        set ya [lindex $as($n) 1]
        # the active part's stubs are 0.3 wide: meet them at their width, widen at the track
        int1cap_rect m2 [expr {$xa-0.15}] $ya [expr {$xa+0.15}] $yk
        int1cap_rect m2 [expr {$xa-0.3}] [expr {$yk-0.3}] [expr {$xa+0.3}] [expr {$yk+0.3}]
        if {abs($xa - $xc) < 0.01} continue
        int1cap_rect m3 [expr {min($xa,$xc)-0.3}] [expr {$yk-0.2}] [expr {max($xa,$xc)+0.3}] [expr {$yk+0.2}]
        int1cap_via via2 [expr {$xc-0.15}] [expr {$yk-0.15}] [expr {$xc+0.15}] [expr {$yk+0.15}]
        int1cap_via via2 [expr {$xa-0.15}] [expr {$yk-0.15}] [expr {$xa+0.15}] [expr {$yk+0.15}]
    }

    # One substrate tie ring (VSS) around the whole cell: p+ tap, local interconnect and met1.
    select top cell
    set b [box values]
    set u [cif scale out]   ;# um per internal unit
    set x1 [expr {[lindex $b 0]*$u - 2.0}]; set y1 [expr {[lindex $b 1]*$u - 2.0}]
    set x2 [expr {[lindex $b 2]*$u + 2.0}]; set y2 [expr {[lindex $b 3]*$u + 2.0}]
    set x1 [expr {round($x1*10)/10.0}]; set y1 [expr {round($y1*10)/10.0}]
    set x2 [expr {round($x2*10)/10.0}]; set y2 [expr {round($y2*10)/10.0}]
    set w 1.0
    foreach {l d} {psd 0 psc 0.3 li 0.1 mcon 0.3 m1 0.1} {
        int1cap_rect $l [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x1+$w-$d}] [expr {$y2-$d}]
        int1cap_rect $l [expr {$x2-$w+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
        int1cap_rect $l [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y1+$w-$d}]
        int1cap_rect $l [expr {$x1+$d}] [expr {$y2-$w+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
    }
    # The ring to the capacitor cell's VSS (its dummy ring, met3 at x = +-28.735): met3 straps at the
    # height of the top dummy row, down to met1 on the ring.
    set ys [expr {$ycap + 17.395}]
    foreach s {-1 1} {
        set xr [expr {$s < 0 ? $x1 + $w/2.0 : $x2 - $w/2.0}]
        int1cap_rect m3 [expr {$s*28.5}] [expr {$ys-1.0}] [expr {$xr + $s*0.4}] [expr {$ys+1.0}]
        int1cap_rect m2 [expr {$xr-0.4}] [expr {$ys-0.4}] [expr {$xr+0.4}] [expr {$ys+0.4}]
        int1cap_via via2 [expr {$xr-0.3}] [expr {$ys-0.3}] [expr {$xr+0.3}] [expr {$ys+0.3}]
        int1cap_via via1 [expr {$xr-0.3}] [expr {$ys-0.3}] [expr {$xr+0.3}] [expr {$ys+0.3}]
    }

    # Ports on metal in the top cell. Phase lines enter from the left: met2 from the active part's
    # left end out over the ring to the cell's edge.
    set i 0
    foreach p $ports {
        incr i
        if {$p eq "VSS"} {
            int1cap_pin VSS m1 $x1 [expr {$y1+$w}] [expr {$x1+$w}] [expr {$y1+$w+1.0}] $i
            continue
        }
        if {$p eq "XP" || $p eq "XN"} {
            if {$cs($p) eq ""} continue
            set xc [lindex $cs($p) 0]; set yc [expr {[lindex $cs($p) 1] + $ycap}]
            int1cap_pin $p m2 [expr {$xc-0.3}] [expr {$yc-0.5}] [expr {$xc+0.3}] $yc $i
            continue
        }
        if {$ap($p) eq ""} continue
        lassign $ap($p) xa ya ly
        if {[lsearch -exact $phases $p] >= 0} {
            int1cap_rect m2 $x1 [expr {$ya-0.15}] $xa [expr {$ya+0.15}]
            int1cap_pin $p m2 $x1 [expr {$ya-0.15}] [expr {$x1+0.5}] [expr {$ya+0.15}] $i
        } else {
            int1cap_pin $p $ly [expr {$xa-0.05}] [expr {$ya-0.05}] [expr {$xa+0.05}] [expr {$ya+0.05}] $i
        }
    }
    select clear
}

# Build int1 and write its GDS (from the project's root).
proc int1_build {} {
    int1_top
    load int1
    file mkdir build/layout
    gds write build/layout/int1.gds
}

# Keep this block last: it runs when Magic reads the file, after every proc above is defined.
if {![info exists ::int1_no_build]} {
    int1_build
    quit -noprompt
}
