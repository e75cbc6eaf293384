# int1: the first integrator of Nyacap, drawn (architecture section 8).
#   int1_cap  Cf1 (2 x 4 common-centroid MIM array with a ring of dummy units), the summing-node
#             wiring XP/XN (met4, shielded) and FP/FN (met3 bottom plates), the two bleed capacitors.
#   int1_act  OTA1 (proc act::ota), its CMFB, the switches and OTA1's load capacitors (its proc stands
#             between int1_cap and the top cell).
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

# Paint one rectangle (um): the one painter of the script, act::rect below (snapped to the 5 nm grid).
proc int1cap_rect {layer x1 y1 x2 y2} { act::rect $layer $x1 $y1 $x2 $y2 }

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
# int1_act: the active part of Nyacap's first integrator (int1), drawn in Magic on sky130A.
#   OTA1 (cells/ota_fc.sch, drawn by proc act::ota), its switched-capacitor CMFB (cells/cmfb_sc.sch,
#   switches and its four MIM caps) and int1's own devices (cells/int1.sch: the wide autozero TGs and
#   the small ones in parallel, the AZAL delay chain, Cf1 connect TGs, bleed switches, OTA1's load
#   capacitors CLP/CLN). The Cf1 array
#   and the bleed caps (cell int1_cap) sit above the top edge (y = 0); XP XN FP FN BLP BLN and VSS
#   leave that edge as labelled met2 stubs.
#
# Devices come from the kit's own generators (sky130::*_draw), each with its guard ring (local taps).
# Wiring style, by hand: every row has its gate pads on one side and its source/drain stripes on the
# other; met1 stubs run from pads and stripes into a channel of horizontal met2 tracks (one net a
# track), a via1 where a stub meets its own net; met3 runs vertically between channels. Stubs from the
# row above and the row below land in separate halves of a channel, so that they never meet.
# Axis of symmetry: x = 0, P side (XP, GP = OTA INP, O1N) on the left, N side on the right.
#
# Top edge (y = 0), met2 stubs 0.3 wide from y = -0.5, labelled at y = -0.1:
#   BLP -8, FP -6, XP -4 | XN 4, FN 6, BLN 8; VSS at -43.9 and 43.9 (the VSS rails).
# Phase lines (met2, labelled at x = -44.35): AZA AZAB INE INEB AZDB INB, AZD IN RS; AZAL AZALB
# (int1's own, from the delay chain at the left end of row SW1) below them, labelled but not ports.
# Use: the top cell below calls `int1_act`; it leaves the cell int1_act loaded
# and unsaved (it draws int1_act and its act_* device cells afresh, in memory).

namespace eval act {
    variable made {}
    variable vias {}      ;# via1/via2 landings: {x y} pairs, for trimming the tracks
    variable tracks {}    ;# declared tracks: {x1 x2 y keepleft}
}

# ---- small wire helpers (um) --------------------------------------------------------------------
proc act::g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc act::rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc act::hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc act::vw {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# via1 with its met1 grown along y (stubs) and met2 along x (tracks)
proc act::v1 {x y} {
    variable vias; lappend vias [list $x $y]
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2: met2 grown along x (tracks), met3 square
proc act::v2 {x y} {
    variable vias; lappend vias [list $x $y]
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3: met3 grown along y, met4 square
proc act::v3 {x y} {
    rect m3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# mcon on a guard ring's li, met1 grown along y
proc act::mc {x y} {
    rect m1 [expr {$x-0.115}] [expr {$y-0.18}] [expr {$x+0.115}] [expr {$y+0.18}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc act::lbl {name layer x y} {
    set x [g $x]; set y [g $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# an empty cell of this name, in memory only (a .mag of the same name on disk is not read)
proc act::fresh {cell} {
    set e [cellname list exists $cell]
    if {$e ne "0" && $e ne ""} { cellname delete $cell }
    cellname create $cell
    load $cell
}

# ---- kit devices ---------------------------------------------------------------------------------
# One Magic cell for each size, drawn by the kit's generator with its guard ring; gside t or b says
# which side carries the poly contacts (the other side is left free for the source/drain stubs).
proc act::devcell {model w l nf gside} {
    variable made
    set cell [string map {. p} "act_${model}_w${w}_l${l}_n${nf}_${gside}"]
    set cell [string map {sky130_fd_pr__ {} _01v8 {}} $cell]
    if {[lsearch $made $cell] < 0} {
        fresh $cell
        set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
                   [list w $w l $l nf $nf guard 1 full_metal 1 \
                        topc [expr {$gside eq "t"}] botc [expr {$gside eq "b"}]]]
        sky130::sky130_fd_pr__${model}_draw $p
        lappend made $cell
        load int1_act
    }
    return $cell
}

# the kit's MIM generator, one cell a size
proc act::capcell {w l} {
    variable made
    set cell [string map {. p} "act_cap_mim_m3_1_w${w}_l${l}"]
    if {[lsearch $made $cell] < 0} {
        fresh $cell
        sky130::sky130_fd_pr__cap_mim_m3_1_draw \
            [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        lappend made $cell
        load int1_act
    }
    return $cell
}

# Geometry of a generated device whose origin is placed at (x0, y0), from the generator's rules:
# stripe pitch l + 0.29; gate centre shifted by half the one-sided poly contact; ring centre lines
# at half of (nf*p + 1.14) and (w + gpc + 0.985).
proc act::dev {inst model w l nf gside x0 y0} {
    variable D
    set cell [devcell $model $w $l $nf $gside]
    set x0 [g $x0]; set y0 [g $y0]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell child 0 0
    identify $inst
    set ptype [string match pfet* $model]
    set gpc [expr {$ptype ? 0.32 : 0.275}]
    set pe $l
    if {$nf > 1 && $l < 0.185} { set pe 0.185 }
    set p [expr {$pe + 0.29}]
    set T [expr {$w/2.0 + $gpc + 0.165}]
    set B [expr {$w/2.0 + 0.13}]
    set yc [expr {$y0 + ($gside eq "t" ? -1 : 1) * ($T - $B) / 2.0}]
    set sx {}
    for {set i 0} {$i <= $nf} {incr i} { lappend sx [expr {$x0 + ($i - $nf/2.0) * $p}] }
    set fx {}
    for {set k 0} {$k < $nf} {incr k} { lappend fx [expr {$x0 + ($k + 0.5 - $nf/2.0) * $p}] }
    set s [expr {$gside eq "t" ? 1 : -1}]
    set D($inst) [dict create x $x0 y $y0 yc $yc w $w l $l nf $nf s $s ptype $ptype sx $sx fx $fx \
        pady [expr {$yc + $s * ($w/2.0 + $gpc)}] \
        padh [expr {max($l/2.0 - 0.02, 0.145)}] \
        sdend [expr {$yc - $s * $w/2.0}] \
        rx [expr {($nf * $p + 1.14) / 2.0}] ry [expr {($T + $B + 0.69) / 2.0}]]
    return $D($inst)
}
proc act::dget {inst key} { variable D; return [dict get $D($inst) $key] }

# stub from stripe i of inst to the met2 track at y (source/drain side), with its via1
proc act::sd {inst i y} {
    set x [lindex [dget $inst sx] $i]
    set e [dget $inst sdend]; set s [dget $inst s]
    vw m1 $x [expr {$e + $s * 0.3}] $y 0.23
    v1 $x $y
}
# stub from the poly contact of finger k to the met2 track at y (gate side)
proc act::gt {inst k y} {
    set x [lindex [dget $inst fx] $k]
    vw m1 $x [dget $inst pady] $y 0.23
    v1 $x $y
}
# met1 strap over the poly contacts of fingers k1..k2 (one gate net)
proc act::gstrap {inst k1 k2} {
    set fx [dget $inst fx]; set h [dget $inst padh]
    hw m1 [expr {[lindex $fx $k1] - $h}] [expr {[lindex $fx $k2] + $h}] [dget $inst pady] 0.23
}
# guard ring tie: mcon on the ring corner (gate side, left), met1 stub to the track at y
proc act::tie {inst y} {
    set x [expr {[dget $inst x] - [dget $inst rx]}]
    set yr [expr {[dget $inst y] + [dget $inst s] * [dget $inst ry]}]
    mc $x $yr
    vw m1 $x $yr $y 0.23
    v1 $x $y
}
# n-well over a group of PMOS (merges the generators' wells)
proc act::well {insts} {
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach i $insts {
        set x1 [expr {min($x1, [dget $i x] - [dget $i rx] - 0.27)}]
        set x2 [expr {max($x2, [dget $i x] + [dget $i rx] + 0.27)}]
        set y1 [expr {min($y1, [dget $i y] - [dget $i ry] - 0.27)}]
        set y2 [expr {max($y2, [dget $i y] + [dget $i ry] + 0.27)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}
# met2 track at height y, searched for its vias between x1 and x2; drawn at the end (trkdraw) from its
# first via to its last one, or from x1 when keepleft is set (the phase lines start at the left edge)
proc act::trk {x1 x2 y {keepleft 0}} { variable tracks; lappend tracks [list $x1 $x2 $y $keepleft] }
# label a track on met2 at its via nearest to x
proc act::lbltrk {name y x} {
    variable vias
    set best {}
    foreach v $vias {
        lassign $v vx vy
        if {abs($vy - $y) < 0.01 && ($best eq {} || abs($vx - $x) < abs($best - $x))} { set best $vx }
    }
    lbl $name m2 $best $y
}
proc act::trkdraw {} {
    variable tracks; variable vias
    foreach t $tracks {
        lassign $t x1 x2 y keep
        set xs {}
        foreach v $vias {
            lassign $v vx vy
            if {abs($vy - $y) < 0.01 && $vx >= $x1 && $vx <= $x2} { lappend xs $vx }
        }
        if {[llength $xs] == 0} { error "track at y = $y, x $x1..$x2 has no via" }
        set xa [expr {$keep ? $x1 : [tcl::mathfunc::min {*}$xs] - 0.3}]
        hw m2 $xa [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.3
    }
}
# met3 riser joining tracks at ys (via2 on each)
proc act::riser {x ys} {
    set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
    vw m3 $x [expr {$ya - 0.165}] [expr {$yb + 0.165}] 0.4
    foreach y $ys { v2 $x $y }
}

# A row of switches, drawn on the left and mirrored on the right. rows: inst model W L nf
# {a b gate} x (left side): the stripes from the outer side run a b a ..., so the mirrored device on the
# right starts from the axis side. twin: right-hand names; swap: left net -> right net. Source/drain
# stubs go to tracks sdch, gates to gch, rings to the supply tracks vddy/vssy; back: the PMOS of each
# side (for their wells). Track keys are the left-side names (a left/right pair shares one height).
# joins: {inst neighbour net} (left-side names): inst's stripe on net gets no stub to its track but a
# met1 jog just outside inst's ring to the nearest stripe of the neighbour on the same net, so that
# no stub of that net runs beside inst's other stripe up to the channel.
# the stripe of inst on net n (stripe nets sn) nearest to x
proc act::nearest {inst sn n x} {
    set best {}; set kb -1; set k 0
    foreach m $sn xs [dget $inst sx] {
        if {$m eq $n && ($best eq {} || abs($xs - $x) < $best)} { set best [expr {abs($xs - $x)}]; set kb $k }
        incr k
    }
    return $kb
}
proc act::swrow {rows twin swap gside y sdch gch vddy vssy {joins {}}} {
    set back [dict create L {} R {}]
    set unswap {}
    foreach {a b} $swap { lappend unswap $b $a }
    # a joined stripe is the one of its net nearest the neighbour's centre; it gets no stub. A device
    # may join two stripes, one to each side.
    set xc [dict create]
    foreach {inst model w l nf nets x} $rows {
        dict set xc $inst $x; dict set xc [dict get $twin $inst] [expr {-$x}]
    }
    set jl {}
    foreach {i b n} $joins {
        lappend jl [list $i $b $n] [list [dict get $twin $i] [dict get $twin $b] [string map $swap $n]]
    }
    foreach {inst model w l nf nets x} $rows {
        foreach side {L R} {
            if {$side eq "L"} { set i $inst; set xx $x; set nn $nets } else {
                set i [dict get $twin $inst]; set xx [expr {-$x}]; set nn [string map $swap $nets]
            }
            dev $i $model $w $l $nf $gside $xx $y
            set sn($i) {}
            for {set k 0} {$k <= $nf} {incr k} {
                set j [expr {$side eq "L" ? $k : $nf - $k}]
                lappend sn($i) [lindex $nn [expr {$j % 2}]]
            }
            set sj {}
            foreach jn $jl {
                lassign $jn ji jb jnet
                if {$ji eq $i} {
                    set k [nearest $i $sn($i) $jnet [dict get $xc $jb]]
                    set js($i,$jb) $k
                    lappend sj $k
                }
            }
            for {set k 0} {$k <= $nf} {incr k} {
                if {[lsearch -exact $sj $k] >= 0} continue
                set n [lindex $sn($i) $k]
                sd $i $k [dict get $sdch [string map $unswap $n]]
            }
            if {$nf > 1} { gstrap $i 0 [expr {$nf - 1}] }
            gt $i 0 [dict get $gch [lindex $nn 2]]
            if {[string match pfet* $model]} {
                tie $i $vddy
                dict lappend back $side $i
            } else {
                tie $i $vssy
            }
        }
    }
    foreach jn $jl {
        lassign $jn i b n
        set xs [lindex [dget $i sx] $js($i,$b)]
        set xn [lindex [dget $b sx] [nearest $b $sn($b) $n $xs]]
        set s [dget $i s]
        set yj [expr {[dget $i y] - $s * ([dget $i ry] + 0.4)}]
        vw m1 $xs [expr {[dget $i sdend] + $s * 0.3}] [expr {$yj - $s * 0.115}] 0.23
        hw m1 $xs $xn $yj 0.23
    }
    return $back
}

# A channel of tracks from y downwards at the track pitch: {name y ...}.
proc act::chan {y names} {
    set d {}
    foreach n $names { dict set d $n [g $y]; set y [expr {$y - 0.7}] }
    return $d
}
proc act::last {ch} { return [lindex [dict values $ch] end] }

# ---- OTA1 (cells/ota_fc.sch) ---------------------------------------------------------------------
# Six rows on the axis x = 0 (P side left), each symmetric about it, poly contacts on top and stripes
# down, from the gate channel of its first row (top track at y) down. Draws the OTA's own tracks and
# risers; returns its channels (dicts of track heights, left-side names) with ybot, vss and vdd (the
# heights of its supply tracks, for the rails of the cell that places it). Its pins: VDD, VSS (tracks
# to the rails), INP/INN (cF2 INP/INN), OUTN/OUTP (cD and cF O1N/O1P, risers at x = -10/10), CMC (cE2
# CMCI), VBN (cG2 VBN), VBC (riser at x = 14.5).
proc act::ota {y} {
    variable XL; variable XW
    set xa [expr {$XL + 4}]; set xb [expr {$XW - 4}]

    # ---- Row O1: PMOS cascodes M6/M7 at the axis, each as two halves of 2 fingers (finger W 7.5,
    # L 1) in the order M6 M7 | M7 M6: common centroid on the axis. Outside them the VBP mirror units
    # (W 8 L 2 nf 2, as M4/M5's units) M13 (reference, drain VBX) and M18 (VBC branch) at equal distance
    # from the axis; M13's cascode M20 (finger W 7.5, as M6/M7) and M16 beyond M13, M15 beyond M18:
    # M16 is M15's copy on VCP and its mirror image about the axis.
    set cC2 [chan $y {VCP VBP VDD}]
    set yO1 [expr {[last $cC2] - 5.4}]
    set cD [chan [expr {$yO1 - 5.2}] {O1N O1P FA FB VDD VBP VCN VBX}]
    set cD2 [chan [expr {[last $cD] - 1.0}] {VBP VDD}]
    # each half: drain (output) on the middle stripe, sources (folding node) on the outer two
    foreach {i x f o} {M6a -6.6 FA O1N M7a -2.2 FB O1P M7b 2.2 FB O1P M6b 6.6 FA O1N} {
        dev X$i pfet_01v8 7.5 1 2 t $x $yO1
        sd X$i 0 [dict get $cD $f]; sd X$i 2 [dict get $cD $f]; sd X$i 1 [dict get $cD $o]
        gstrap X$i 0 1
        gt X$i 0 [dict get $cC2 VCP]
        tie X$i [dict get $cC2 VDD]
    }
    # name W L nf x gate {stripe nets}: VBP|VBC and VCN|VCP share a height (left half | right half)
    foreach {i w l nf x g nets} {
        M13 4   2   2 -12.0 VBP {VDD VBX VDD}   M18 4 2 2 12.0 VBP {VDD VBP VDD}
        M20 7.5 1   2 -17.4 VCP {VBX VBP VBX}   M16 0.42 1.3 1 -21.7 VCP {VDD VCN}
        M15 0.42 1.3 1 17.0 VCP {VDD VCN}
    } {
        dev X$i pfet_01v8 $w $l $nf t $x $yO1
        foreach n $nets k {0 1 2} { if {$n ne ""} { sd X$i $k [dict get $cD $n] } }
        if {$nf > 1} { gstrap X$i 0 [expr {$nf - 1}] }
        gt X$i 0 [dict get $cC2 $g]
        tie X$i [dict get $cC2 VDD]
    }
    well {XM16 XM20 XM13 XM6a XM7a XM7b XM6b XM18 XM15}
    foreach n {VCP VBP} { trk $xa $xb [dict get $cC2 $n] }
    trk $XL $XW [dict get $cC2 VDD]
    foreach n {O1N O1P FA FB} { trk $xa $xb [dict get $cD $n] }
    foreach n {VBP VCN} { trk $xa -0.5 [dict get $cD $n]; trk 0.5 $xb [dict get $cD $n] }
    trk $xa -0.5 [dict get $cD VBX]
    trk $XL $XW [dict get $cD VDD]
    trk $xa $xb [dict get $cD2 VBP]
    trk $XL $XW [dict get $cD2 VDD]

    # ---- Row O2: PMOS sources M4/M5 as one interdigitated row of 26 fingers (L 2, finger W 4):
    # their 12 units (2 fingers sharing the drain) in the order BAAB ABBA BAAB (A = M4 on FA), common
    # centroid on the axis and mirror-symmetric; M5 outermost here and M6 (FA) outermost in row O1, so
    # that FA's and FB's tracks come out alike; shared sources between units; one dummy finger at each
    # end (gate, source and drain at VDD).
    set yO2 [expr {[last $cD2] - 3.4}]
    set cE [chan [expr {$yO2 - 3.3}] {VDD FA FB}]
    set cE2 [chan [expr {[last $cE] - 1.0}] {VCN CMCI VBC VSS}]
    dev XM4M5 pfet_01v8 4 2 26 t 0.0 $yO2
    set order {B A A B A B B A B A A B}
    for {set st 0} {$st <= 26} {incr st} {
        if {$st % 2 == 1 || $st == 0 || $st == 26} { sd XM4M5 $st [dict get $cE VDD]; continue }
        sd XM4M5 $st [dict get $cE [expr {[lindex $order [expr {$st / 2 - 1}]] eq "A" ? "FA" : "FB"}]]
    }
    gstrap XM4M5 1 24
    foreach k {4 10 15 21} { gt XM4M5 $k [dict get $cD2 VBP] }
    gt XM4M5 0 [dict get $cD2 VDD]; gt XM4M5 25 [dict get $cD2 VDD]
    tie XM4M5 [dict get $cD2 VDD]
    well {XM4M5}
    foreach n {FA FB} { trk $xa $xb [dict get $cE $n] }
    trk $XL $XW [dict get $cE VDD]
    foreach n {VCN CMCI VBC} { trk $xa $xb [dict get $cE2 $n] }
    trk $XL $XW [dict get $cE2 VSS]

    # ---- Row O3: NMOS cascodes M8/M9 (finger W 6, L 1) and sinks M10/M11 (units W 4 L 2), each as
    # two single-finger halves, in the order M10 M11 M8 M9 | M9 M8 M11 M10: both pairs common centroid
    # on the axis, mirror-symmetric. Beyond them M12's cascode M21 (W 6, as M8/M9's fingers) and the
    # weak VCN diode M17 on the left, the VBC diode M19 (one sink unit) on the right.
    set yO3 [expr {[last $cE2] - 4.3}]
    set cF [chan [expr {$yO3 - 4.3}] {O1N O1P SN SP VSS VCN VBP VBY}]
    set cF2 [chan [expr {[last $cF] - 1.0}] {INP INN VSS}]
    # name W L x {stripe0 stripe1} gate: stripe 0 outward on the left, inward on the right (mirrored)
    foreach {i w l x nets g} {
        M10a 4 2 -12.4 {SN VSS} CMCI   M11a 4 2 -8.2 {SP VSS} CMCI
        M8a  6 1 -4.5 {O1N SN}  VCN    M9a  6 1 -1.5 {O1P SP} VCN
        M9b  6 1  1.5 {SP O1P}  VCN    M8b  6 1  4.5 {SN O1N} VCN
        M11b 4 2  8.2 {VSS SP}  CMCI   M10b 4 2 12.4 {VSS SN} CMCI
        M21  6 1 -16.1 {VBY VBP} VCN   M17 0.42 3 -20.3 {VSS VCN} VCN
        M19  4 2 16.6 {VSS VCN} VBC
    } {
        dev X$i nfet_01v8 $w $l 1 t $x $yO3
        sd X$i 0 [dict get $cF [lindex $nets 0]]; sd X$i 1 [dict get $cF [lindex $nets 1]]
        gt X$i 0 [dict get $cE2 $g]
        tie X$i [dict get $cE2 VSS]
    }
    foreach n {O1N O1P SN SP} { trk $xa $xb [dict get $cF $n] }
    trk $xa -0.5 [dict get $cF VCN]; trk 0.5 $xb [dict get $cF VCN]
    foreach n {VBP VBY} { trk $xa -0.5 [dict get $cF $n] }
    trk $XL $XW [dict get $cF VSS]
    foreach n {INP INN} { trk $xa $xb [dict get $cF2 $n] }
    trk $XL $XW [dict get $cF2 VSS]

    # ---- Rows O4a/O4b: the input pair M1/M2 (LVT, finger W 4, L 1) as a cross-coupled quad of two
    # rows, 8 drain-sharing finger pairs a row: ABBA ABBA over BAAB BAAB (pairs of M1 = A, M2 = B), so
    # that each device has its centroid on the axis and midway between the rows, and each row is
    # interdigitated. Tail on the shared sources; a dummy finger at each row end, its gate tied to its
    # outer stripe (tail): off, a shorted dummy for LVS, and the end fingers see the same neighbours.
    set yO4a [expr {[last $cF2] - 3.3}]
    set cQ [chan [expr {$yO4a - 3.3}] {TAIL FA FB}]
    set cQ2 [chan [expr {[last $cQ] - 1.0}] {INP INN VSS}]
    set yO4b [expr {[last $cQ2] - 3.3}]
    set cG [chan [expr {$yO4b - 3.3}] {TAIL FA FB}]
    set cG2 [chan [expr {[last $cG] - 1.0}] {VBN VSS}]
    foreach {i y order sdch gch} [list XM1M2a $yO4a {A B B A A B B A} $cQ $cF2 \
                                       XM1M2b $yO4b {B A A B B A A B} $cG $cQ2] {
        dev $i nfet_01v8_lvt 4 1 18 t 0.0 $y
        for {set st 0} {$st <= 18} {incr st} {
            if {$st % 2 == 1 || $st == 0 || $st == 18} { sd $i $st [dict get $sdch TAIL]; continue }
            set pr [lindex $order [expr {$st / 2 - 1}]]
            sd $i $st [dict get $sdch [expr {$pr eq "A" ? "FA" : "FB"}]]
        }
        for {set k 0} {$k < 18} {incr k} {
            if {$k == 0 || $k == 17} {
                set st [expr {$k == 0 ? 0 : 18}]
                set xs [lindex [dget $i sx] $st]; set xg [lindex [dget $i fx] $k]
                set yp [dget $i pady]
                vw m1 $xs [expr {[dget $i yc] + 1.0}] [expr {$yp + 0.115}] 0.23
                hw m1 $xs $xg $yp 0.23
                continue
            }
            set pr [lindex $order [expr {($k - 1) / 2}]]
            gt $i $k [dict get $gch [expr {$pr eq "A" ? "INP" : "INN"}]]
        }
        tie $i [dict get $gch VSS]
    }
    foreach c [list $cQ $cG] { foreach n {TAIL FA FB} { trk $xa $xb [dict get $c $n] } }
    foreach n {INP INN} { trk $xa $xb [dict get $cQ2 $n] }
    trk $XL $XW [dict get $cQ2 VSS]
    trk $xa $xb [dict get $cG2 VBN]
    trk $XL $XW [dict get $cG2 VSS]

    # ---- Row O5: tail source M3 (8 units of W 12 nf 2, 16 fingers) on the axis; its VBN mirrors, the
    # unit M12 (VBP branch, drain VBY under M21) and M14 (VCP branch), on either side.
    set yO5 [expr {[last $cG2] - 4.3}]
    set cH [chan [expr {$yO5 - 4.3}] {TAIL VSS VBY}]
    dev XM3 nfet_01v8 6 1 16 t 0.0 $yO5
    for {set st 0} {$st <= 16} {incr st} { sd XM3 $st [dict get $cH [expr {$st % 2 ? "TAIL" : "VSS"}]] }
    gstrap XM3 0 15
    gt XM3 7 [dict get $cG2 VBN]; gt XM3 8 [dict get $cG2 VBN]
    tie XM3 [dict get $cG2 VSS]
    foreach {i nf x nets} {M12 2 -13.5 {VSS VBY VSS} M14 1 12.8 {VBY VSS}} {
        dev X$i nfet_01v8 6 1 $nf t $x $yO5
        foreach n $nets k {0 1 2} { if {$n ne ""} { sd X$i $k [dict get $cH $n] } }
        if {$nf > 1} { gstrap X$i 0 [expr {$nf - 1}] }
        gt X$i 0 [dict get $cG2 VBN]
        tie X$i [dict get $cG2 VSS]
    }
    trk $xa $xb [dict get $cH TAIL]
    trk $XL $XW [dict get $cH VSS]
    trk $xa -0.5 [dict get $cH VBY]; trk 0.5 $xb [dict get $cH VBY]
    set ybot [expr {[last $cH] - 0.7}]

    # ---- met3 risers between channels (one net each, left/right twins at mirrored x), each placed
    # next to the devices it joins, to keep the output and folding-node wiring short. Split tracks
    # carry the right-hand net under the left-hand key (cD VBP|VBC, VCN|VCP; cF VCN|VBC; cH VBY|VCP).
    riser -10.0 [list [dict get $cD O1N] [dict get $cF O1N]]
    riser  10.0 [list [dict get $cD O1P] [dict get $cF O1P]]
    riser -8.6 [list [dict get $cD FA] [dict get $cE FA] [dict get $cQ FA] [dict get $cG FA]]
    riser  8.6 [list [dict get $cD FB] [dict get $cE FB] [dict get $cQ FB] [dict get $cG FB]]
    riser -12.0 [list [dict get $cC2 VBP] [dict get $cD VBP] [dict get $cD2 VBP] [dict get $cF VBP]]
    riser  13.0 [list [dict get $cC2 VCP] [dict get $cD VCN] [dict get $cH VBY]]
    riser -15.0 [list [dict get $cD VCN] [dict get $cE2 VCN] [dict get $cF VCN]]
    riser  14.5 [list [dict get $cD VBP] [dict get $cE2 VBC] [dict get $cF VCN]]
    riser -14.0 [list [dict get $cF VBY] [dict get $cH VBY]]
    riser 0.0 [list [dict get $cQ TAIL] [dict get $cG TAIL] [dict get $cH TAIL]]
    # the quad's gates: the two rows' INP (INN) tracks joined beside the quad
    riser -5.5 [list [dict get $cF2 INP] [dict get $cQ2 INP]]
    riser  5.5 [list [dict get $cF2 INN] [dict get $cQ2 INN]]

    set vss [list [dict get $cE2 VSS] [dict get $cF VSS] [dict get $cF2 VSS] [dict get $cQ2 VSS] \
                 [dict get $cG2 VSS] [dict get $cH VSS]]
    set vdd [list [dict get $cC2 VDD] [dict get $cD VDD] [dict get $cD2 VDD] [dict get $cE VDD]]
    return [dict create cC2 $cC2 cD $cD cD2 $cD2 cE $cE cE2 $cE2 cF $cF cF2 $cF2 cQ $cQ cQ2 $cQ2 \
                cG $cG cG2 $cG2 cH $cH ybot $ybot vss $vss vdd $vdd]
}

# =================================================================================================
proc int1_act {} {
    namespace eval act {
        set made {}
        set vias {}
        set tracks {}
        array unset D
    }
    act::fresh int1_act
    namespace eval act {
    # ---- global frame ----------------------------------------------------------------------------
    # half width: set by the load capacitors CLP/CLN beside the input pair and tail rows; rails at
    # the edges.
    set XW 44.5
    set XL [expr {-$XW}]
    set tp 0.7                 ;# track pitch (met2 0.3 wide, 0.4 apart)

    # =============================================================================================
    # Channel A (top edge): source/drain tracks of the int1 switch row; XP/FP/BLP leave upwards.
    set yA 0.0
    set cA [dict create XP -1.0 FP -1.7 BLP -2.4 O1N -3.1 VCM -3.8]
    foreach n {XP FP BLP O1N} m {XN FN BLN O1P} {
        trk [expr {$XL + 4}] -0.5 [dict get $cA $n]
        trk 0.5 [expr {$XW - 4}] [dict get $cA $n]
    }
    trk [expr {$XL + 4}] [expr {$XW - 4}] [dict get $cA VCM]

    # ---- Row SW1: int1 switches, poly contacts at the bottom (phase lines below), source/drain up.
    # Each side from the axis outwards: the NMOS (Cf1 connect, the small autozero switch's two fingers,
    # the wide one) in one p-well group, then the five LVT PMOS in one n-well; the right side mirrors
    # the left one, so XP and XN see the same switch layout and the same clock coupling. The autozero
    # switches' fingers face each other with like stripes (XP to XP, O1N to O1N). The small switches
    # (XMSZPa/b and XMSPP on AZAL/AZALB, open ~8 ns after the wide ones and set the final sample): the
    # NMOS as two single fingers (a two-finger L = 0.15 device puts its gate strap too near its middle
    # stripe), the PMOS as one two-finger device with O1N on both end stripes, between XMIPP and the wide
    # switch's PMOS, so that both end stripes join their neighbours' O1N stripes above the row.
    set ySW1 -9.4
    # name  model  W  L  nf  nets(left: outer stripe, next stripe, gate)  x (left side)
    set sw1 {
        XMINP  nfet_01v8_lvt 2  0.15 1 {O1N FP INE}    -1.8
        XMSZPa nfet_01v8_lvt 7  0.15 1 {XP O1N AZAL}   -4.2
        XMSZPb nfet_01v8_lvt 7  0.15 1 {O1N XP AZAL}   -6.6
        XMAZP  nfet_01v8_lvt 8  0.15 1 {XP O1N AZA}    -9.0
        XMIPP  pfet_01v8_lvt 4  0.35 1 {O1N FP INEB}   -13.0
        XMSPP  pfet_01v8_lvt 9  0.35 2 {O1N XP AZALB}  -16.0
        XMAPP  pfet_01v8_lvt 6  0.35 2 {O1N XP AZAB}   -19.32
        XMBIP  pfet_01v8_lvt 1  0.35 1 {XP BLP INB}    -22.24
        XMBRP  pfet_01v8_lvt 1  0.35 1 {VCM BLP AZDB}  -24.84
    }
    # right-side twins: same sizes, mirrored x, P nets swapped for N nets
    set twin {XMINP XMINN XMSZPa XMSZNa XMSZPb XMSZNb XMAZP XMAZN XMIPP XMIPN XMSPP XMSPN XMAPP XMAPN
              XMBIP XMBIN XMBRP XMBRN}
    set swap {O1N O1P FP FN XP XN BLP BLN}
    # channel B, upper half: SW1 gates (from above)
    # (AZAL and AZALB lowest: their stubs run from the poly contacts away from row SW1, and their
    # tracks are as far from XP/XN in channel A as the channel allows)
    set cB [chan -16.2 {AZA AZAB INE INEB AZDB INB AZAL AZALB VDD1 VSS1}]
    # channel B, lower half: SW2 gates (from below)
    set cB2 [chan [expr {[last $cB] - 1.0}] {AZD AZDB2 IN INB2 RS VDD2 VSS2}]
    # O1N stripes of the small switches join their neighbours' O1N stripes just above the row, so that
    # fewer O1N stubs run beside XP stubs up to channel A (O1N-XP coupling 8.5 fF a side, extracted)
    set j1 {XMSZPa XMINP O1N XMSZPb XMAZP O1N XMSPP XMIPP O1N XMSPP XMAPP O1N}
    set pw [swrow $sw1 $twin $swap b $ySW1 $cA $cB [dict get $cB VDD1] [dict get $cB VSS1] $j1]
    well [dict get $pw L]; well [dict get $pw R]
    foreach n {AZA AZAB INE INEB AZDB INB} { trk $XL [expr {$XW - 4}] [dict get $cB $n] 1 }
    foreach n {AZAL AZALB} { trk $XL [expr {$XW - 4}] [dict get $cB $n] }
    foreach n {AZD AZDB2 IN INB2 RS} { trk $XL [expr {$XW - 4}] [dict get $cB2 $n] 1 }
    foreach n {VDD1 VSS1} { trk $XL $XW [dict get $cB $n] }
    foreach n {VDD2 VSS2} { trk $XL $XW [dict get $cB2 $n] }
    # the two AZDB and INB tracks joined at the left edge (met1 across the tracks between)
    foreach {a b xj} [list AZDB AZDB2 [expr {$XL + 3.4}] INB INB2 [expr {$XL + 2.8}]] {
        set ya [dict get $cB $a]; set yb [dict get $cB2 $b]
        vw m1 $xj $ya $yb 0.23
        v1 $xj $ya; v1 $xj $yb
    }

    # ---- The AZAL chain (XMLP1..4, XMLN1..4): AZA -> AZL1 -> AZL2 through two inverters at L = 3 (the
    # lag), then AZALB and AZAL through two restoring ones. It sits at the left end of row SW1, beyond
    # the bleed switches and next to where AZA enters, so that row SW1 keeps its places and its mirror
    # symmetry, and its slow edges stay 4 um or more from the nearest XP wire (the bleed switch's) and
    # further from O1N's, on the side of neither half's switches. Four columns, one inverter
    # each, in signal order from the left: PMOS above (poly contact down), NMOS below (poly contact up),
    # the two gates joined by met1 across the middle; sources and rings to local VDD/VSS tracks that end
    # on the rails; each output on a met3 riser in the gap to its right, which feeds the next gate in
    # the middle (met2) and, for AZALB and AZAL, runs down to its track in channel B. AZA comes up from
    # its track on a riser over the first column. One n-well over the four PMOS, 1.27 um (the rule's
    # minimum) from row SW1's n-well; the NMOS rings sit in the substrate.
    set yLP -4.0                ;# PMOS row (ring centre)
    set yLN -7.6                ;# NMOS row
    set yLV -1.3                ;# VDD track, on the VDD rail
    set yLPo -2.0               ;# PMOS drains
    set yLM -6.0                ;# the middle: each gate's input
    set yLNo -9.3               ;# NMOS drains
    set yLS -10.0               ;# VSS track, on the VSS rail
    # PMOS NMOS L W(P) W(N) output x(column centre), sizes from cells/int1.sch: rings 0.7 apart (as OTA1's rows), the last ring's
    # right edge at -27.54, the first ring's left edge at -41.66
    set chain {
        XMLP1 XMLN1 3    0.42 0.42 AZL1  -39.445
        XMLP2 XMLN2 3    0.42 0.42 AZL2  -34.315
        XMLP3 XMLN3 0.15 1.3  0.65 AZALB -30.61
        XMLP4 XMLN4 0.15 1.3  0.65 AZAL  -28.33
    }
    set xaz -40.64              ;# AZA's riser, over the first column
    set xin $xaz
    foreach {ip in l wp wn out x} $chain {
        dev $ip pfet_01v8 $wp $l 1 b $x $yLP
        dev $in nfet_01v8 $wn $l 1 t $x $yLN
        # gates: met1 from pad to pad; the input arrives on met2 in the middle
        vw m1 $x [dget $in pady] [dget $ip pady] 0.23
        v1 $x $yLM
        hw m2 $xin $x $yLM 0.3
        v2 $xin $yLM
        # sources (left stripe) and rings (left corner on the source side) to the supply tracks
        sd $ip 0 $yLV; sd $in 0 $yLS
        set xr [expr {$x - [dget $ip rx]}]
        set yr [expr {$yLP + [dget $ip ry]}]
        mc $xr $yr; vw m1 $xr $yr $yLV 0.23; v1 $xr $yLV
        set yr [expr {$yLN - [dget $in ry]}]
        mc $xr $yr; vw m1 $xr $yr $yLS 0.23; v1 $xr $yLS
        # drains (right stripe) to the output's riser, midway to the next ring
        set xo [expr {$x + [dget $ip rx] + 0.35}]
        foreach i [list $ip $in] y [list $yLPo $yLNo] {
            sd $i 1 $y
            hw m2 [lindex [dget $i sx] 1] $xo $y 0.3
            v2 $xo $y
        }
        if {$out eq "AZALB" || $out eq "AZAL"} {
            set yt [dict get $cB $out]
            v2 $xo $yt
        } else {
            set yt $yLNo
        }
        vw m3 $xo [expr {$yt - 0.165}] [expr {$yLPo + 0.165}] 0.4
        lbl $out m2 $xo $yLPo
        # the next column's input
        set xin $xo
    }
    # AZA's riser from its track up to the first gate
    vw m3 $xaz [expr {[dict get $cB AZA] - 0.165}] [expr {$yLM + 0.165}] 0.4
    v2 $xaz [dict get $cB AZA]
    well {XMLP1 XMLP2 XMLP3 XMLP4}
    # local supply tracks, from the rails (met3 at x = -43.9 VSS, -42.7 VDD) to the last column
    v2 [expr {-($XW - 1.8)}] $yLV
    v2 [expr {-($XW - 0.6)}] $yLS
    trk $XL -27.1 $yLV
    trk $XL -27.1 $yLS

    # ---- Row SW2: CMFB switches, poly contacts on top (phase lines above), source/drain down.
    # O1N side on the left, O1P side on the right (the CMFB senses both outputs alike); the reset
    # switch M11 (CMC to VBC) on the axis.
    set ySW2 [expr {[last $cB2] - 2.3}]
    set sw2 {
        XCM_M3  nfet_01v8_lvt 0.5 0.15 1 {O1N TN IN}   -2.6
        XCM_M6  nfet_01v8_lvt 0.5 0.15 1 {BN CMCO IN}  -5.0
        XCM_M10 nfet_01v8_lvt 0.5 0.15 1 {BN VBC AZD}  -7.4
        XCM_M4  pfet_01v8_lvt 1 0.35 1 {O1N TN INB2}   -11.4
        XCM_M8  pfet_01v8_lvt 1 0.35 1 {VCM TN AZDB2}  -14.0
    }
    set twin2 {XCM_M3 XCM_M1 XCM_M6 XCM_M5 XCM_M10 XCM_M9 XCM_M4 XCM_M2 XCM_M8 XCM_M7}
    set swap2 {O1N O1P TN TP BN BP}
    # channel C: SW2 source/drain (from above); OTA1's first gate channel follows below
    set cC [chan [expr {$ySW2 - 2.7}] {O1N TN BN CMCO VBC VCM}]
    set pw [swrow $sw2 $twin2 $swap2 t $ySW2 $cC $cB2 [dict get $cB2 VDD2] [dict get $cB2 VSS2]]
    well [dict get $pw L]; well [dict get $pw R]
    # reset switch on the axis: CMC held at VBC in reset
    dev XCM_M11 nfet_01v8_lvt 0.42 0.15 1 t 0.0 $ySW2
    sd XCM_M11 0 [dict get $cC CMCO]
    sd XCM_M11 1 [dict get $cC VBC]
    gt XCM_M11 0 [dict get $cB2 RS]
    tie XCM_M11 [dict get $cB2 VSS2]
    foreach n {O1N TN BN} { trk [expr {$XL + 4}] -0.5 [dict get $cC $n]; trk 0.5 [expr {$XW - 4}] [dict get $cC $n] }
    foreach n {CMCO VBC VCM} { trk [expr {$XL + 4}] [expr {$XW - 4}] [dict get $cC $n] }

    # ---- CMFB capacitors (kit MIM, 5 x 5 um): Cc (outputs to CMC) and Cs (T to B), beside the
    # outputs' tracks, O1N's pair on the left and O1P's on the right, mirrored. Bottom plate (met3)
    # via2 straight down onto its track; top plate (met4) out towards the axis, via3/via2 down.
    set ycap [expr {([dict get $cC O1N] + [dict get $cC VCM]) / 2.0}]
    set caps {
        XCM_C2 O1N CMCO -22.0
        XCM_C4 TN  BN   -31.0
    }
    foreach {inst top bot x} $caps {
        foreach side {L R} {
            if {$side eq "L"} { set i $inst; set xx $x; set tn $top; set bn $bot; set sg -1 } else {
                set i [string map {C2 C1 C4 C3} $inst]; set xx [expr {-$x}]
                set tn [string map {O1N O1P TN TP} $top]; set bn [string map {BN BP} $bot]; set sg 1
            }
            set cell [capcell 5 5]
            box ${xx}um ${ycap}um ${xx}um ${ycap}um
            getcell $cell child 0 0
            identify $i
            # generator cell: capm x -3.23..1.77, met3 -3.43..3.43, bottom met4 strip 2.93..3.41
            if {$side eq "L"} { sideways }
            # bottom plate: via2 under the plate margin outside capm
            set xb [expr {$xx + $sg * 2.35}]
            v2 $xb [dict get $cC [string map {TP TN BP BN O1P O1N} $bn]]
            # top plate: met4 out towards the axis, beyond the bottom plate, via3 then met3 to its track
            # (capm keeps 1.34 um from unrelated met3: capm.11)
            set xt [expr {$xx - $sg * 4.9}]
            set yt [expr {$ycap + 1.5}]
            rect m4 [expr {$xx - $sg * 1.2}] [expr {$yt - 0.3}] [expr {$xt - $sg * 0.2}] [expr {$yt + 0.3}]
            v3 $xt $yt
            set ytr [dict get $cC [string map {TP TN BP BN O1P O1N} $tn]]
            vw m3 $xt [expr {min($yt, $ytr) - 0.3}] [expr {max($yt, $ytr) + 0.3}] 0.4
            v2 $xt $ytr
        }
    }

    # =============================================================================================
    # OTA1 below the CMFB, its channels' names taken into this frame (cC2 ... cH, ybot)
    set ota [ota [expr {[last $cC] - 1.0}]]
    dict with ota {}

    # ---- joins between OTA1 and the switch rows: outputs, VBC, VCM
    riser -10.0 [list [dict get $cA O1N] [dict get $cC O1N] [dict get $cD O1N]]
    riser  10.0 [list [dict get $cA O1N] [dict get $cC O1N] [dict get $cD O1P]]
    riser  14.5 [list [dict get $cC VBC] [dict get $cD VBP]]
    riser -14 [list [dict get $cA VCM] [dict get $cC VCM]]

    # ---- OTA1's load capacitors CLN (O1N, left) and CLP (O1P, right): kit MIM 25 x 25 um beside the
    # input pair and tail rows, mirrored about the axis, their bottom-plate contact outwards where the
    # met3 plate joins the VSS rail. Top plate (met4) up and in to the output riser's foot (via3).
    set cl [capcell 25 25]
    set ycl [expr {$ybot + 13.6}]
    foreach sg {-1 1} i {XCLN XCLP} n {O1N O1P} {
        # generator cell: capm x -13.23..11.77, y +-12.5; met3 +-13.43 x +-12.7; top plate met4 to 11.575
        set xc [expr {$sg * 30.23}]
        box ${xc}um ${ycl}um ${xc}um ${ycl}um
        getcell $cl child 0 0
        identify $i
        if {$sg < 0} { sideways }
        set xr [expr {$sg * 10.0}]; set yr [dict get $cF [expr {$sg < 0 ? "O1N" : "O1P"}]]
        set xs [expr {$sg * 18.0}]
        v3 $xr $yr
        hw m4 $xr $xs $yr 0.6
        vw m4 $xs [expr {$yr + 0.3}] [expr {$ycl + 11.3}] 0.6
    }

    # ---- supply rails (met3, both edges): VSS outside, VDD inside; every VSS/VDD track ends on them.
    # VDD stops above the load capacitors (no PMOS below row O2).
    set xs [expr {$XW - 0.6}]; set xd [expr {$XW - 1.8}]
    set vss [concat [list [dict get $cB VSS1] [dict get $cB2 VSS2]] $vss]
    set vdd [concat [list [dict get $cB VDD1] [dict get $cB2 VDD2]] $vdd]
    set yvd [expr {[tcl::mathfunc::min {*}$vdd] - 0.5}]
    foreach sg {-1 1} {
        vw m3 [expr {$sg * $xs}] $ybot $yA 0.8
        vw m3 [expr {$sg * $xd}] $yvd [expr {$yA - 1.0}] 0.8
        foreach y $vss { v2 [expr {$sg * $xs}] $y }
        foreach y $vdd { v2 [expr {$sg * $xd}] $y }
    }
    lbl VDD m3 [expr {-$xd}] [expr {$yA - 1.5}]
    # VSS leaves the top edge on met2 too (for the Cf1 array's dummy ring)
    foreach sg {-1 1} {
        v2 [expr {$sg * $xs}] -0.35
        vw m2 [expr {$sg * $xs}] -0.5 $yA 0.3
    }
    lbl VSS m2 [expr {-$xs}] -0.1

    # ---- exports at the top edge: XP/XN straight up (top track), FP/FN and BLP/BLN over met3
    foreach sg {-1 1} nx {XP XN} nf {FP FN} nb {BLP BLN} {
        set x [expr {$sg * 4.0}]
        vw m2 $x [dict get $cA XP] $yA 0.3
        lbl $nx m2 $x -0.1
        foreach n [list $nf $nb] x [list [expr {$sg * 6.0}] [expr {$sg * 8.0}]] tk {FP BLP} {
            set y [dict get $cA $tk]
            vw m3 $x [expr {$y - 0.165}] -0.185 0.4
            v2 $x $y; v2 $x -0.35
            vw m2 $x -0.5 $yA 0.3
            lbl $n m2 $x -0.1
        }
    }
    trkdraw
    # ---- port labels on their tracks
    lbltrk O1N [dict get $cA O1N] -10;  lbltrk O1P [dict get $cA O1N] 10
    lbltrk VCM [dict get $cA VCM] -14
    lbltrk CMCO [dict get $cC CMCO] 0; lbltrk VBC [dict get $cC VBC] 0
    lbltrk CMCI [dict get $cE2 CMCI] 0
    lbltrk GP [dict get $cF2 INP] -1;   lbltrk GN [dict get $cF2 INN] 1
    lbltrk VBN [dict get $cG2 VBN] 0
    # phase lines enter here, on met2, at the left edge only
    foreach n {AZA AZAB INE INEB AZDB INB} { lbl $n m2 [expr {$XL + 0.15}] [dict get $cB $n] }
    foreach n {AZD IN RS} { lbl $n m2 [expr {$XL + 0.15}] [dict get $cB2 $n] }
    }
}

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
    int1_cap
    int1_act

    # Stubs of the two parts (um, in each part's own frame)
    foreach n $joins {
        set cs($n) [int1cap_findlbl int1_cap $n]
        set as($n) [int1cap_findlbl int1_act $n]
    }
    foreach p $ports {
        set ap($p) [int1cap_findlbl int1_act $p]
    }
    # every stub and port label must be there: a missing one is an error, never a skipped join
    foreach n $joins {
        if {$cs($n) eq "" || $as($n) eq ""} { error "int1: no stub $n in int1_cap or int1_act" }
    }
    foreach p $ports {
        if {$p ne "VSS" && $ap($p) eq ""} { error "int1: no label $p in int1_act" }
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
    getcell int1_act child 0 0 parent 0 0
    identify XACT
    box values 0 0 0 0
    getcell int1_cap child 0 0 parent 0um ${ycap}um
    identify XCAP

    # Joins: cap stub (x_c, top of the channel) down on met2 to its track, met3 along it, met2 down
    # to the act stub (x_a, y = 0). The tracks (trk above) keep every met2 run clear of other nets'.
    foreach n $joins {
        set yk [expr {$y0 + [dict get $trk $n] * $tp}]
        set xc [lindex $cs($n) 0]
        set yc [expr {[lindex $cs($n) 1] + $ycap}]
        int1cap_rect m2 [expr {$xc-0.3}] [expr {$yk-0.3}] [expr {$xc+0.3}] $yc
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
            set xc [lindex $cs($p) 0]; set yc [expr {[lindex $cs($p) 1] + $ycap}]
            int1cap_pin $p m2 [expr {$xc-0.3}] [expr {$yc-0.5}] [expr {$xc+0.3}] $yc $i
            continue
        }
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
