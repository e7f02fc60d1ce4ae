# DIETRA input mirror (dietra_input), drawn in Magic from the kit's own device procedures.
#
# Run from a scratch folder under build/ (never build/layout itself):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/dietra_input.tcl
# Writes dietra_input.mag, dietra_input.gds (and the kit's device .mag cells) into the
# current folder.
#
# Schematic (build/xschem/dietra_input.spice): MNI (drain A2) under its self-cascode MNIC
# (drain and gate ANODE), and eight MNM (drains M2) under eight MNMC (drains PB); every gate
# on ANODE, bulk VSS; VDD is a port with nothing on it (a labelled met3 stub here).
#
# Floorplan (y up): a 3 x 3 grid of pair cells, MNI/MNIC at the centre, the eight MNM/MNMC
# around it, so the MNM centroid is MNI's and a linear gradient in x or y cancels in the
# 1:8 ratio. A pair cell, bottom to top: VSS tap rail; the bottom device B (20 fingers of
# 5 um, L 0.5, its gate pads on top); the cascode C (40 fingers of 5 um, L 0.25; at this
# length the kit's generator alternates its gate pads top and bottom). B's top pads and C's
# bottom pads: a met1 bar each between the rows, joined by three met1 joiners; C's top pads
# a met1 bar above C.
# Every row of fingers has one dummy gate finger at each end (drawn as nf + 2 by the
# generator; its gate and outer diffusion tied to the end strip's net: VSS in B, A2 / M2
# in C; shorted, so netgen drops it), no dummy devices (R33).
#
# Nets and layers:
#   VSS    met1 tap rail (psubdiff) under every grid row and above the top one (every
#          n-diffusion within 14 um of one), met2 over the rails, met2 columns at both edges,
#          and a met4 sheet over the cell tied to every rail by via stacks every 3 um (pin).
#          The sheet is what makes the 1:8 ratio: with the sources' 2.9 mA carried on the
#          rails to a corner, the resistive extraction gave +2.7 % (MNI's sources 5 mV up);
#          with the sheet, -0.07 % against the schematic.
#   M2/A2  B's drains and C's sources: a met2 bar on each, joined by four met2 straps across
#          the gate bars, in the cell. The eight M2 cells join by met1 jumpers across the
#          gaps and met2 verticals in two gaps (no DC on that net between cells: each cell's
#          0.32 mA stays inside it).
#   PB     C's drains: a met2 bar (via2 every 1.6 um) under a 3 um met3 bus per grid row, to a
#          3.5 um met3 column on the right edge (pin). The middle row's left cell climbs to
#          the top row's bus on a met3 strap (the row's own track passes MNIC's drain).
#   ANODE  Kelvin (R31): the pin (met3, left edge, middle row) runs on one met3 line to the
#          point K at the centre column's gate spine; from K the input current goes up on its
#          own met3 feed to MNIC's drain bar, and the gate branch leaves K: a via2 into the
#          centre spine and two met3 lines (to the left and right spines). Spines are met2
#          verticals left of each grid column; every gate bar reaches its spine by a via1 and
#          a short met2 stub. No DC flows anywhere on the gate branch.

source [file join [file dirname [file normalize [info script]]] magic_procs.tcl]
# device cells named apart from the other scripts' in build/layout (magic_procs.tcl)
set CELLPREFIX in

# ----------------------------------------------------------------------------------------
# TABLE. W per finger as Magic's generator takes it; nf the netlist's, DUM extra end fingers.
# ----------------------------------------------------------------------------------------
# bottom device MNI / MNM: W 100 L 0.5 nf 20 (the schematic's; area for sigma(I)/I, R19)
set BOT   {model nfet_01v8     wf 5 l 0.5  nf 20}
# self-cascode MNIC / MNMC: W 200 L 0.25 nf 40 (lvt: it must stay in saturation under B
# with ANODE <= 1.0 V at ss_cold)
set CAS   {model nfet_01v8_lvt wf 5 l 0.25 nf 40}
set DUM   1          ;# dummy gate fingers at each end of every row of fingers
# grid, top row first: I = MNI/MNIC (drain A2 / ANODE), M = MNM/MNMC (drain M2 / PB)
set GRID {
  {M M M}
  {M I M}
  {M M M}
}
set GAPX   2.0       ;# between pair cells in x (the gate spine runs here)
set GAPBC  0.5       ;# between B's and C's bounding boxes (poly pad rows 0.66 apart)
set RAILB  0.9       ;# tap rail centre to B's bbox bottom
set RAILT  0.8       ;# C's bbox top to the next rail's centre (met1 0.49 from C's top stub)
set XCELL0 2.6       ;# first cell's left edge (VSS column and the left spine before it)
# DC ratings: the kit's 6.8 mA/um (met3/met4) and 2.8 mA/um (met1/met2) at Tj 90 C, taken
# as 1.9 and 0.8 mA/um at 125 C (EM lifetime scaled by Black, n = 2); every via carries
# under 0.05 mA
set PBW    3.0       ;# PB bus (met3) width: at most 1.28 mA (the top row's, four cells)
set PBCW   3.5       ;# PB column (met3) width: 2.56 mA, 0.73 mA/um
set VSSCW  1.0       ;# VSS edge columns (met2) width
set STRAPS {-6 -2 2 6}   ;# M2/A2 straps (met2, 0.6 wide), x from the cell's centre
set PBSX   3.0       ;# middle-left cell's PB strap (met3), x from the cell's centre

set nfb [expr {[dget $BOT nf] + 2*$DUM}]
set nfc [expr {[dget $CAS nf] + 2*$DUM}]
mkdev bot [dget $BOT model] [dget $BOT wf] [dget $BOT l] $nfb
mkdev cas [dget $CAS model] [dget $CAS wf] [dget $CAS l] $nfc
units microns
readgeom bot
readgeom cas

cellname create dietra_input
load dietra_input
box values 0 0 0 0

set BW [bbw bot]; set BH [bbh bot]
set CW [bbw cas]; set CH [bbh cas]
set PXC [expr {$CW + $GAPX}]                        ;# column pitch
set PYR [expr {$RAILB + $BH + $GAPBC + $CH + $RAILT}] ;# row pitch (rail to rail)
set NC 3; set NR 3
set XEND [expr {$XCELL0 + $NC*$CW + ($NC-1)*$GAPX}]  ;# right edge of the last cell
set XRIGHT [expr {$XEND + 1.0 + $PBCW}]
puts [format "pair cell %.2f x %.2f um (B %.2f x %.2f, C %.2f x %.2f), pitch %.2f x %.2f" \
    $CW [expr {$PYR}] $BW $BH $CW $CH $PXC $PYR]

# pad list of a placed device: {xc yc} per finger, in finger order (x)
proc pads {key d} {
    global DEV
    set ox [dget $d ox]; set oy [dget $d oy]
    set out {}
    foreach p $DEV($key,pads) {
        lassign $p a c b e
        lappend out [list [expr {($a+$c)/2.+$ox}] [expr {($b+$e)/2.+$oy}]]
    }
    return [lsort -real -index 0 $out]
}

# ----------------------------------------------------------------------------------------
# one pair cell at (x, y0): y0 is its rail's bottom. type I or M. Returns a dict of the
# points the global wiring needs.
# ----------------------------------------------------------------------------------------
proc paircell {x y0 type} {
    global BW CW CH BH RAILB GAPBC STRAPS DUM
    set yr [expr {$y0 + 0.3}]
    set xc [expr {$x + $CW/2.}]
    # B centred under C
    set db [place bot [expr {$xc - $BW/2.}] [expr {$y0 + $RAILB}]]
    set dc [place cas $x [expr {$y0 + $RAILB + $BH + $GAPBC}]]
    set sb [dget $db s]; set sc [dget $dc s]
    set nb [llength $sb]; set nc [llength $sc]
    # B: strips 0..nb-1; outer dummy strips 0 and nb-1 and the odd ones are sources (VSS),
    # the even inner ones drains (A2 / M2)
    set bs {}; set bd {}
    for {set i 0} {$i < $nb} {incr i} {
        if {$i == 0 || $i == $nb-1 || $i % 2 == 1} {lappend bs [lindex $sb $i]} else {lappend bd [lindex $sb $i]}
    }
    downbar $bs $yr
    lassign [upbar $bd] bxa bxb ybd
    # B's dummy gates: pad to its outer strip (VSS) by an L of met1 above the strip ends
    set pb [pads bot $db]
    foreach k [list 0 [expr {[llength $pb]-1}]] st [list [lindex $sb 0] [lindex $sb end]] {
        lassign [lindex $pb $k] px py
        lassign $st sx syl syh
        rect metal1 [expr {$sx-.115}] [expr {$syh-.3}] [expr {$sx+.115}] [expr {$py+.115}]
        rect metal1 [expr {min($sx-.115,$px-.2)}] [expr {$py-.115}] [expr {max($sx+.115,$px+.2)}] [expr {$py+.115}]
    }
    # C: strips 0..nc-1; outer dummy strips and the odd ones sources (A2 / M2), even inner
    # ones drains (ANODE / PB)
    set cs {}; set cd {}
    for {set i 0} {$i < $nc} {incr i} {
        if {$i == 0 || $i == $nc-1 || $i % 2 == 1} {lappend cs [lindex $sc $i]} else {lappend cd [lindex $sc $i]}
    }
    set cyl [lindex [lindex $sc 0] 1]; set cyh [lindex [lindex $sc 0] 2]
    lassign [upbar $cs "" "" [expr {$cyl + .4}]] cxa cxb ycs
    lassign [upbar $cd "" "" [expr {$cyh - .4}]] dxa dxb ycd
    hline metal2 $dxa $dxb $ycd 0.6                 ;# drain bar widened: 0.32 mA at its ends
    # M2/A2 straps across the gate block
    foreach s $STRAPS {vline metal2 [expr {$xc+$s}] [expr {$ybd-.18}] [expr {$ycs+.18}] 0.6}
    # C's pads: bottom row (fingers 0, 2, ...) and top row (1, 3, ...)
    set pc [pads cas $dc]
    set ymid [expr {$y0 + $RAILB + $BH + $GAPBC + $CH/2.}]
    set cbot {}; set ctop {}
    foreach p $pc {if {[lindex $p 1] < $ymid} {lappend cbot $p} else {lappend ctop $p}}
    set npc [llength $pc]
    # the dummy fingers are the first and last of all pads (x order)
    set dl [lindex $pc 0]; set dr [lindex $pc end]
    # gate block: a met1 bar on B's pads 1..n-2, one on C's active bottom pads
    set pbx1 [lindex [lindex $pb 1] 0]; set pbx2 [lindex [lindex $pb end-1] 0]
    set pby [lindex [lindex $pb 1] 1]
    set cb1 {}
    foreach p $cbot {if {$p ne $dl && $p ne $dr} {lappend cb1 $p}}
    set cbx1 [lindex [lindex $cb1 0] 0]; set cbx2 [lindex [lindex $cb1 end] 0]
    set cby [lindex [lindex $cb1 0] 1]
    rect metal1 [expr {$pbx1-.2}] [expr {$pby-.115}] [expr {$pbx2+.2}] [expr {$pby+.115}]
    rect metal1 [expr {$cbx1-.115}] [expr {$cby-.115}] [expr {$cbx2+.115}] [expr {$cby+.115}]
    # three joiners between the two pad rows, clear of the straps (less ANODE under met2)
    foreach jx {-4 0 4} {vline metal1 [expr {$xc+$jx}] $pby $cby 0.4}
    # C's top bar over its active top pads
    set ct1 {}
    foreach p $ctop {if {$p ne $dl && $p ne $dr} {lappend ct1 $p}}
    set ctx1 [lindex [lindex $ct1 0] 0]; set ctx2 [lindex [lindex $ct1 end] 0]
    set cty [lindex [lindex $ct1 0] 1]
    rect metal1 [expr {$ctx1-.115}] [expr {$cty-.115}] [expr {$ctx2+.115}] [expr {$cty+.115}]
    # C's dummy gates: pad to its outer strip (A2 / M2) by an L of met1 beyond the strip's
    # end, so gate, source and drain are one net (Vgs = 0) and netgen drops the finger (a
    # gate on VSS with source and drain on M2 is not a shorted device to it)
    foreach p [list $dl $dr] st [list [lindex $sc 0] [lindex $sc end]] {
        lassign $p px py
        lassign $st sx syl syh
        if {$py < $ymid} {
            rect metal1 [expr {$sx-.115}] [expr {$py-.115}] [expr {$sx+.115}] [expr {$syl+.3}]
        } else {
            rect metal1 [expr {$sx-.115}] [expr {$syh-.3}] [expr {$sx+.115}] [expr {$py+.115}]
        }
        rect metal1 [expr {min($sx-.115,$px-.2)}] [expr {$py-.115}] [expr {max($sx+.115,$px+.2)}] [expr {$py+.115}]
    }
    # gate stubs to this column's spine: the block's via1 on a tab below C's first active
    # bottom pad (clear of C's strip ends), the top bar's via1 left of C (its bar runs on)
    set yv1 [expr {$cby - .45}]
    vline metal1 $cbx1 $yv1 $cby 0.36
    v1 $cbx1 $yv1
    set xv2 [expr {$x - .35}]
    rect metal1 [expr {$xv2-.18}] [expr {$cty-.115}] $ctx1 [expr {$cty+.115}]
    v1 $xv2 $cty
    return [dict create xc $xc ybd $ybd ycd $ycd dxa $dxa dxb $dxb yg1 $yv1 yg2 $cty \
                xg1 $cbx1 xg2 $xv2 yr $yr]
}

# ----------------------------------------------------------------------------------------
# grid
# ----------------------------------------------------------------------------------------
array set PC {}
for {set j 0} {$j < $NR} {incr j} {
    set row [lindex $GRID [expr {$NR-1-$j}]]
    for {set i 0} {$i < $NC} {incr i} {
        set x [expr {$XCELL0 + $i*$PXC}]
        set y0 [expr {$j*$PYR}]
        set t [lindex $row $i]
        set PC($i,$j) [paircell $x $y0 $t]
        set TYPE($i,$j) $t
    }
}
# centroids (cell centres, um): MNI against the eight MNM
set sx 0; set sy 0; set n 0
for {set j 0} {$j < $NR} {incr j} {for {set i 0} {$i < $NC} {incr i} {
    set cx [dget $PC($i,$j) xc]; set cy [expr {$j*$PYR + $PYR/2.}]
    if {$TYPE($i,$j) eq "I"} {set ix $cx; set iy $cy} else {set sx [expr {$sx+$cx}]; set sy [expr {$sy+$cy}]; incr n}
}}
if {$n != 8} {error "grid: $n MNM cells, want 8"}
puts [format "centroids: MNI (%.3f, %.3f) um, MNM x8 (%.3f, %.3f) um, difference (%.3f, %.3f)" \
    $ix $iy [expr {$sx/8.}] [expr {$sy/8.}] [expr {$sx/8.-$ix}] [expr {$sy/8.-$iy}]]

# ----------------------------------------------------------------------------------------
# VSS: tap rails under every row and above the top one; met2 over them (within each cell
# on the inner rails, where the spines cross the gaps; whole on the outer two); met2 edge
# columns; met3 bars over the outer rails (the pin)
# ----------------------------------------------------------------------------------------
set XL 0.1
for {set j 0} {$j <= $NR} {incr j} {
    set yr [expr {$j*$PYR + 0.3}]
    taprail p $XL $XEND $yr
    if {$j == 0 || $j == $NR} {
        hline metal2 $XL $XRIGHT $yr 0.6
        hline metal1 $XEND $XRIGHT $yr 0.6
        for {set x [expr {$XL+.5}]} {$x < $XRIGHT-.3} {set x [expr {$x+1.5}]} {v1 $x $yr}
        # met3 bar: the bottom one 1.5 tall (the pin; the whole 2.9 mA), the top one 0.6
        if {$j == 0} {rect metal3 $XL 0 $XRIGHT 1.5} else {hline metal3 $XL [expr {$XRIGHT-2.5}] $yr 0.6}
    } else {
        for {set i 0} {$i < $NC} {incr i} {
            set xa [expr {$XCELL0 + $i*$PXC - .3}]; set xb [expr {$xa + $CW + .3}]
            hline metal2 $xa $xb $yr 0.6
            for {set x [expr {$xa+.4}]} {$x < $xb-.3} {set x [expr {$x+1.5}]} {v1 $x $yr}
        }
        hline metal1 $XEND $XRIGHT $yr 0.6
    }
}
# edge columns (met2), via1 on every rail
set XVL [expr {$XL + $VSSCW/2.}]
set XVR [expr {$XRIGHT - $VSSCW/2. - 0.1}]
foreach xv [list $XVL $XVR] {
    vline metal2 $xv 0 [expr {$NR*$PYR + 0.6}] $VSSCW
    for {set j 0} {$j <= $NR} {incr j} {v1 $xv [expr {$j*$PYR + 0.3}]}
}

# ----------------------------------------------------------------------------------------
# ANODE: spines, the Kelvin point K, the input line and the feed to MNIC's drain
# ----------------------------------------------------------------------------------------
for {set i 0} {$i < $NC} {incr i} {set XSP($i) [expr {$XCELL0 + $i*$PXC - 0.9}]}
set ysp1 [expr {[dget $PC(0,0) yg1] - .2}]
set ysp2 [expr {[dget $PC(0,[expr {$NR-1}]) yg2] + .2}]
for {set i 0} {$i < $NC} {incr i} {
    vline metal2 $XSP($i) $ysp1 $ysp2 0.4
    for {set j 0} {$j < $NR} {incr j} {
        foreach k {1 2} {
            hline metal2 $XSP($i) [dget $PC($i,$j) xg$k] [dget $PC($i,$j) yg$k] 0.36
        }
    }
}
# the centre cell
set ci -1
for {set j 0} {$j < $NR} {incr j} {for {set i 0} {$i < $NC} {incr i} {
    if {$TYPE($i,$j) eq "I"} {set ci $i; set cj $j}
}}
if {$ci != 1 || $cj != 1} {error "the ANODE wiring assumes MNI at the grid's centre"}
set ybase [expr {$cj*$PYR}]
set Y1 [expr {$ybase + $RAILB + 3.1}]   ;# input line and right branch (met3), over B
set Y2 [expr {$ybase + $RAILB + 1.6}]   ;# left branch (met3), under the input line
set XK $XSP($ci)
# input: pin at the left edge to K
hline metal3 0 [expr {$XK+.25}] $Y1 0.5
# K: via2 into the centre spine
v2 $XK $Y1
# left branch: down from K, then to the left spine
vline metal3 $XK $Y2 $Y1 0.5
hline metal3 $XSP(0) [expr {$XK+.25}] $Y2 0.5
v2 $XSP(0) $Y2
# right branch: from K on to the right spine
hline metal3 $XK $XSP(2) $Y1 0.5
v2 $XSP(2) $Y1
# feed: up from K to MNIC's drain bar, then along it with a via2 every 1.6 um
set YF [dget $PC($ci,$cj) ycd]
set fa [dget $PC($ci,$cj) dxa]; set fb [dget $PC($ci,$cj) dxb]
vline metal3 $XK $Y1 [expr {$YF+.25}] 0.5
rect metal3 [expr {$XK-.25}] [expr {$YF-.25}] [expr {$fb}] [expr {$YF+.25}]
for {set x [expr {$fa+.3}]} {$x < $fb-.2} {set x [expr {$x+1.6}]} {v2 $x $YF}
lab ANODE metal3 0.3 $Y1

# ----------------------------------------------------------------------------------------
# PB: a met3 bus per grid row over the C drains (via2 every 1.6 um), a met3 column at the
# right edge; the middle row's left cell rises to the top row's bus on a met3 strap
# ----------------------------------------------------------------------------------------
set XPB [expr {$XRIGHT - $PBCW/2.}]
set PBY {}
for {set j 0} {$j < $NR} {incr j} {
    set yb [dget $PC(0,$j) ycd]
    lappend PBY $yb
    for {set i 0} {$i < $NC} {incr i} {
        if {$TYPE($i,$j) ne "M"} continue
        set a [dget $PC($i,$j) dxa]; set b [dget $PC($i,$j) dxb]
        for {set x [expr {$a+.3}]} {$x < $b-.2} {set x [expr {$x+1.6}]} {v2 $x $yb}
    }
    if {$j == $cj} {
        # left cell: its own bus segment and a strap up to the top row's bus
        rect metal3 [dget $PC(0,$j) dxa] [expr {$yb+.3-$PBW}] [dget $PC(0,$j) dxb] [expr {$yb+.3}]
        set xs [expr {[dget $PC(0,$j) xc] + $PBSX}]
        vline metal3 $xs $yb [dget $PC(0,[expr {$NR-1}]) ycd] 1.0
        # right cell: its bus to the column
        rect metal3 [dget $PC(2,$j) dxa] [expr {$yb+.3-$PBW}] $XRIGHT [expr {$yb+.3}]
    } else {
        rect metal3 [dget $PC(0,$j) dxa] [expr {$yb+.3-$PBW}] $XRIGHT [expr {$yb+.3}]
    }
}
set pby1 [expr {[lindex $PBY 0]+.3-$PBW}]; set pby2 [expr {[lindex $PBY end]+.3}]
rect metal3 [expr {$XRIGHT-$PBCW}] $pby1 $XRIGHT $pby2
lab PB metal3 [expr {$XRIGHT-.3}] [expr {$ybase + $PYR/2.}]

# ----------------------------------------------------------------------------------------
# M2: no DC flows between the cells, so thin wires do. Each MNM's B drain bar runs on in met2
# to the cell's edges; met1 jumpers cross the gaps (under the spines); a met2 vertical in
# the gaps left of the centre and right columns joins the rows (the middle row's side cells
# reach it, the centre cell, on A2, does not)
# ----------------------------------------------------------------------------------------
for {set i 1} {$i < $NC} {incr i} {set XM2($i) [expr {$XCELL0 + $i*$PXC - 1.6}]}
set jt [expr {$NR-1}]
for {set j 0} {$j < $NR} {incr j} {for {set i 0} {$i < $NC} {incr i} {
    if {$TYPE($i,$j) ne "M"} continue
    set x [expr {$XCELL0 + $i*$PXC}]
    set y [dget $PC($i,$j) ybd]
    set xa [expr {$x + .3}]; set xb [expr {$x + $CW - .3}]
    hline metal2 $xa $xb $y 0.36
    # to the right neighbour (or the gap's vertical)
    if {$i < $NC-1} {
        v1 $xb $y
        v1 $XM2([expr {$i+1}]) $y
        if {$TYPE([expr {$i+1}],$j) eq "M"} {
            hline metal1 $xb [expr {$xb + $GAPX + .6}] $y 0.3
        } else {
            hline metal1 $xb $XM2([expr {$i+1}]) $y 0.3
        }
    }
    # from the left gap's vertical, where the left neighbour is not an M cell
    if {$i > 0 && $TYPE([expr {$i-1}],$j) ne "M"} {
        v1 $XM2($i) $y
        v1 $xa $y
        hline metal1 $XM2($i) $xa $y 0.3
    }
    if {$i > 0} {v1 $xa $y}
}}
for {set i 1} {$i < $NC} {incr i} {
    vline metal2 $XM2($i) [expr {[dget $PC(0,0) ybd]-.18}] [expr {[dget $PC(0,$jt) ybd]+.18}] 0.3
}

# ----------------------------------------------------------------------------------------
# VSS sheet (met4) over the cell, tied to every rail by via stacks every 3 um (the sources'
# 2.9 mA reach it beside each cell, so every cell sees the same rail drop); holes over the
# ANODE met3 (input line, branches, feed) to keep ANODE's wiring off it
# ----------------------------------------------------------------------------------------
set YTOP [expr {$NR*$PYR + 0.6}]
rect metal4 0 0 $XRIGHT $YTOP
set XSTRAP [expr {[dget $PC(0,$cj) xc] + $PBSX}]
for {set j 0} {$j <= $NR} {incr j} {
    set yr [expr {$j*$PYR + 0.3}]
    for {set i 0} {$i < $NC} {incr i} {
        set xa [expr {$XCELL0 + $i*$PXC}]
        for {set x [expr {$xa + 0.6}]} {$x < $xa + $CW - .3} {set x [expr {$x + 3.0}]} {
            if {$j == $NR-1 && abs($x - $XSTRAP) < 1.5} continue
            stack $x $yr 2 4
        }
    }
}
# and over the gate spines (the sheet stays whole above and below them)
for {set i 0} {$i < $NC} {incr i} {
    box values [r5 [expr {$XSP($i)-.6}]] [r5 [expr {$ysp1-.4}]] [r5 [expr {$XSP($i)+.6}]] [r5 [expr {$ysp2+.4}]]
    erase metal4
}
box values [r5 0] [r5 [expr {$Y2-.65}]] [r5 [expr {$XSP(2)+.6}]] [r5 [expr {$Y1+.8}]]
erase metal4
box values [r5 [expr {$XK-.8}]] [r5 $Y1] [r5 [expr {$XK+.8}]] [r5 [expr {$YF+.8}]]
erase metal4
box values [r5 [expr {$XK-.8}]] [r5 [expr {$YF-1.0}]] [r5 [expr {$fb+.5}]] [r5 [expr {$YF+.8}]]
erase metal4
# VSS plate (met5, revision 4) over the whole cell, a via4 on every point of a 3 um grid where
# the met4 sheet is whole: every pair cell's source current rises to met5 where it is drawn, so
# no cell's current runs far past another's sources (a drop that grows along the sheet is
# parabolic, which the 1:8 common centroid does not cancel). With the sheet fed from its
# bottom edge alone, MNM's mean Vgs stood 0.06 mV under MNI's at 15 LSB, 20 uA on the
# resistive extraction (design note 49).
set HOLES [list]
for {set i 0} {$i < $NC} {incr i} {lappend HOLES [list [expr {$XSP($i)-.6}] [expr {$ysp1-.4}] [expr {$XSP($i)+.6}] [expr {$ysp2+.4}]]}
lappend HOLES [list 0 [expr {$Y2-.65}] [expr {$XSP(2)+.6}] [expr {$Y1+.8}]]
lappend HOLES [list [expr {$XK-.8}] $Y1 [expr {$XK+.8}] [expr {$YF+.8}]]
lappend HOLES [list [expr {$XK-.8}] [expr {$YF-1.0}] [expr {$fb+.5}] [expr {$YF+.8}]]
rect metal5 0 0 $XRIGHT $YTOP
set nv4 0
for {set x 1.5} {$x < $XRIGHT - 1.4} {set x [expr {$x + 3.0}]} {
    for {set y 1.5} {$y < $YTOP - 1.4} {set y [expr {$y + 3.0}]} {
        set ok 1
        foreach h $HOLES {
            lassign $h a b c d
            if {$x > $a - 1.0 && $x < $c + 1.0 && $y > $b - 1.0 && $y < $d + 1.0} {set ok 0}
        }
        if {!$ok} continue
        rect metal4 [expr {$x-.6}] [expr {$y-.6}] [expr {$x+.6}] [expr {$y+.6}]
        rect via4 [expr {$x-.59}] [expr {$y-.59}] [expr {$x+.59}] [expr {$y+.59}]
        incr nv4
    }
}
puts "VSS plate: $nv4 via4 from the met4 sheet"

# ----------------------------------------------------------------------------------------
# pins: VSS on the met5 plate (bottom centre); VDD a met3 stub at the top right (no device)
# ----------------------------------------------------------------------------------------
lab VSS metal5 [expr {$XRIGHT/2.}] 0.5
rect metal3 [expr {$XRIGHT-2.0}] [expr {$NR*$PYR}] $XRIGHT [expr {$NR*$PYR+.6}]
lab VDD metal3 [expr {$XRIGHT-1.0}] [expr {$NR*$PYR+.3}]

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "dietra_input: %.2f x %.2f um, lower-left (%.3f, %.3f)" [expr {$bx2-$bx1}] [expr {$by2-$by1}] $bx1 $by1]
puts [format "pins: ANODE met3 (0.300, %.3f); PB met3 (%.3f, %.3f); VSS met5 (%.3f, 0.500); VDD met3 (%.3f, %.3f)" \
    $Y1 [expr {$XRIGHT-.3}] [expr {$ybase + $PYR/2.}] [expr {$XRIGHT/2.}] [expr {$XRIGHT-1.0}] [expr {$NR*$PYR+.3}]]
writeall force dietra_input
gds write dietra_input.gds
quit -noprompt
