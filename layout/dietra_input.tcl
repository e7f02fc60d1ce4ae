# DIETRA input mirror (dietra_input), drawn in Magic from the kit's own device procedures.
#
# Run from a scratch folder under build/ (never build/layout itself):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/dietra_input.tcl
# Writes dietra_input.mag, dietra_input.gds (and the kit's device .mag cells) into the
# current folder.
#
# Schematic (build/xschem/dietra_input.spice): MNI (drain A2) under its self-cascode MNIC
# (drain A3), and eight MNM (drains M2) under eight MNMC (drains M3), every gate on ANODE;
# the cascodes MNIK (drain ANODE, source A3) and MNMK = 8 x MNIK (drain PB, source M3), gates
# on VGK; bulk VSS; VDD is a port with nothing on it (a labelled met3 stub here).
#
# Floorplan (y up): a row of the two cascodes at the bottom, MNIK at the left end (by the
# ANODE pin), MNMK at the right end (by the M3 and PB columns), both 10 um fingers, L 0.5,
# gate pads on top on one met1 line (VGK, pin at the left edge); above it a 3 x 3 grid of
# pair cells, MNI/MNIC at the centre, the eight MNM/MNMC around it, so the MNM centroid is
# MNI's and a linear gradient in x or y cancels in the 1:8 ratio. A pair cell, bottom to top:
# VSS tap rail; the bottom device B (20 fingers of 5 um, L 0.5, its gate pads on top); the
# self-cascode C (40 fingers of 5 um, L 0.25; at this length the kit's generator alternates
# its gate pads top and bottom). B's top pads and C's bottom pads: a met1 bar each between
# the rows, joined by three met1 joiners; C's top pads a met1 bar above C.
# Every row of fingers has one dummy gate finger at each end (drawn as nf + 2 by the
# generator; its gate and outer diffusion tied to the end strip's net: VSS in B, A2 / M2
# in C; shorted, so netgen drops it), no dummy devices (R33).
#
# Nets and layers:
#   VSS    met1 tap rail (psubdiff) under the cascode row, every grid row and above the top one (every
#          n-diffusion within 14 um of one), met2 over the rails, met2 columns at both edges,
#          and a met4 sheet over the cell tied to every rail by via stacks every 3 um (pin).
#          The sheet is what makes the 1:8 ratio: with the sources' 2.9 mA carried on the
#          rails to a corner, the resistive extraction gave +2.7 % (MNI's sources 5 mV up);
#          with the sheet, -0.07 % against the schematic.
#   M2/A2  B's drains and C's sources: a met2 bar on each, joined by four met2 straps across
#          the gate bars, in the cell. The eight M2 cells join by met1 jumpers across the
#          gaps and met2 verticals in two gaps (no DC on that net between cells: each cell's
#          0.32 mA stays inside it).
#   M3     the MNMCs' drains: a met2 bar (via2 every 1.6 um) under a 3 um met3 bus per grid row,
#          to a 3.5 um met3 column right of the grid, down to the cascode row, where a met2
#          plate over MNMK's lower half takes it to MNMK's sources (a via1 every 0.6 um on each).
#          The middle row's left cell climbs to the top row's bus on a met3 strap (the row's own
#          track passes MNIC's drain, A3).
#   PB     MNMK's drains: a met2 plate over its upper half (a via1 every 0.6 um on each drain),
#          under the M3 column, to a 3.5 um met3 column at the right edge (pin, at the middle
#          row's height).
#   ANODE  the pin (met3, left edge, at the cascode row's drain height) runs on one met3 line
#          to MNIK's drain, where the input current goes down (a met2 and a met3 strap over the
#          drain strip, a via every 0.6 um); the gate branch leaves that line at the left
#          margin: a met3 vertical up to the middle row and one met3 line across it at Y2, a
#          via2 into each grid column's gate spine. Spines are met2 verticals left of each grid
#          column; every gate bar reaches its spine by a via1 and a short met2 stub. No DC flows
#          anywhere on the gate branch (R31).
#   A3     MNIK's sources: a met2 plate over its lower half, a met2 vertical at the left margin
#          up to the middle row, a met3 line at Y1 to the centre column's gap and a met3 feed up
#          to MNIC's drain bar (a via2 every 1.6 um).
#   VGK    MNIK's and MNMK's gate pads: a met1 line along the cascode row's top to the left
#          edge (pin); no DC.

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
# cascodes MNIK / MNMK: W 20 / 160, L 0.5, 10 um fingers, nf 2 / 16 (lvt: A3 = M3 sits 0.1 ..
# 0.2 V under ANODE and MNIC must stay saturated above it); no dummy fingers (their ratio
# only sets A3 against M3, a few mV; R33's device budget)
set CASK  {model nfet_01v8_lvt wf 10 l 0.5}
set NFIK  2
set NFMK  16
set DUM   1          ;# dummy gate fingers at each end of every row of fingers (the grid)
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
set XCELL0 4.6       ;# first cell's left edge (VSS column, the ANODE gate branch, A3's rise
                     ;# and the left spine before it)
set XANG   1.3       ;# ANODE gate branch (met3 vertical), x
set XA3    2.3       ;# A3's rise (met2 vertical, 0.5 wide), x
set XIK    2.9       ;# MNIK's left edge
set YKD    1.3       ;# the cascode row's device bottom (bbox) above the cell's bottom
set YKRAIL 0.75      ;# device top to the next rail's centre (its met1 0.2 clear of the gate line)
set VPITCH 0.6       ;# vias along a strip (each carries under 0.05 mA)
# DC ratings: the kit's 6.8 mA/um (met3/met4) and 2.8 mA/um (met1/met2) at Tj 90 C, taken
# as 1.9 and 0.8 mA/um at 125 C (EM lifetime scaled by Black, n = 2); every via carries
# under 0.05 mA
set PBW    3.0       ;# PB bus (met3) width: at most 1.28 mA (the top row's, four cells)
set PBCW   3.5       ;# M3 and PB columns (met3) width: 2.56 mA, 0.73 mA/um
set VSSCW  1.0       ;# VSS edge columns (met2) width
set STRAPS {-6 -2 2 6}   ;# M2/A2 straps (met2, 0.6 wide), x from the cell's centre
set PBSX   3.0       ;# middle-left cell's PB strap (met3), x from the cell's centre

set nfb [expr {[dget $BOT nf] + 2*$DUM}]
set nfc [expr {[dget $CAS nf] + 2*$DUM}]
mkdev bot [dget $BOT model] [dget $BOT wf] [dget $BOT l] $nfb
mkdev cas [dget $CAS model] [dget $CAS wf] [dget $CAS l] $nfc
mkdev kin [dget $CASK model] [dget $CASK wf] [dget $CASK l] $NFIK
mkdev kmn [dget $CASK model] [dget $CASK wf] [dget $CASK l] $NFMK
units microns
readgeom bot
readgeom cas
readgeom kin
readgeom kmn

cellname create dietra_input
load dietra_input
box values 0 0 0 0

set BW [bbw bot]; set BH [bbh bot]
set CW [bbw cas]; set CH [bbh cas]
set PXC [expr {$CW + $GAPX}]                        ;# column pitch
set PYR [expr {$RAILB + $BH + $GAPBC + $CH + $RAILT}] ;# row pitch (rail to rail)
set NC 3; set NR 3
set XEND [expr {$XCELL0 + $NC*$CW + ($NC-1)*$GAPX}]  ;# right edge of the last cell
set XM3L [expr {$XEND + 1.0}]                        ;# M3 column
set XM3R [expr {$XM3L + $PBCW}]
set XPBL [expr {$XM3R + 1.0}]                        ;# PB column
set XPBR [expr {$XPBL + $PBCW}]
set XRIGHT [expr {$XPBR + 1.4}]                      ;# the right VSS column (met2) beyond it
# the cascode row under the grid: its rail at 0.3, the grid's first rail at YG0 + 0.3
set KH [bbh kin]
set YG0 [r5 [expr {$YKD + $KH + $YKRAIL - 0.3}]]
puts [format "pair cell %.2f x %.2f um (B %.2f x %.2f, C %.2f x %.2f), pitch %.2f x %.2f; cascode row %.2f tall" \
    $CW [expr {$PYR}] $BW $BH $CW $CH $PXC $PYR $YG0]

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
        set y0 [expr {$YG0 + $j*$PYR}]
        set t [lindex $row $i]
        set PC($i,$j) [paircell $x $y0 $t]
        set TYPE($i,$j) $t
    }
}
# centroids (cell centres, um): MNI against the eight MNM
set sx 0; set sy 0; set n 0
for {set j 0} {$j < $NR} {incr j} {for {set i 0} {$i < $NC} {incr i} {
    set cx [dget $PC($i,$j) xc]; set cy [expr {$YG0 + $j*$PYR + $PYR/2.}]
    if {$TYPE($i,$j) eq "I"} {set ix $cx; set iy $cy} else {set sx [expr {$sx+$cx}]; set sy [expr {$sy+$cy}]; incr n}
}}
if {$n != 8} {error "grid: $n MNM cells, want 8"}
puts [format "centroids: MNI (%.3f, %.3f) um, MNM x8 (%.3f, %.3f) um, difference (%.3f, %.3f)" \
    $ix $iy [expr {$sx/8.}] [expr {$sy/8.}] [expr {$sx/8.-$ix}] [expr {$sy/8.-$iy}]]

# ----------------------------------------------------------------------------------------
# VSS: tap rails under the cascode row, every grid row and above the top one; met2 over them
# (within each cell on the grid's inner rails, where the spines and A3's rise cross; whole on
# the outer two); met2 edge columns; met3 bars over the outer rails
# ----------------------------------------------------------------------------------------
set XL 0.1
set YRAILS [list 0.3]
for {set j 0} {$j <= $NR} {incr j} {lappend YRAILS [expr {$YG0 + $j*$PYR + 0.3}]}
foreach yr $YRAILS {
    taprail p $XL $XEND $yr
    if {$yr == [lindex $YRAILS 0] || $yr == [lindex $YRAILS end]} {
        hline metal2 $XL $XRIGHT $yr 0.6
        hline metal1 $XEND $XRIGHT $yr 0.6
        for {set x [expr {$XL+.5}]} {$x < $XRIGHT-1.3} {set x [expr {$x+1.5}]} {v1 $x $yr}
        # met3 bar: the bottom one 1.5 tall, the top one 0.6
        if {$yr == [lindex $YRAILS 0]} {rect metal3 $XL 0 $XRIGHT 1.5} else {hline metal3 $XL [expr {$XRIGHT-2.5}] $yr 0.6}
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
    vline metal2 $xv 0 [expr {[lindex $YRAILS end] + 0.3}] $VSSCW
    foreach yr $YRAILS {v1 $xv $yr}
}

# ----------------------------------------------------------------------------------------
# the cascode row: MNIK at the left end, MNMK at the right end; plates over their halves
# ----------------------------------------------------------------------------------------
# vias on a strip from y1 to y2 (met1 strip to a met2 plate), every VPITCH
proc stripvias {st y1 y2} {
    global VPITCH
    set xc [lindex $st 0]
    for {set y $y1} {$y <= $y2 + 1e-6} {set y [expr {$y + $VPITCH}]} {v1 $xc $y}
}
set dk [place kin $XIK $YKD]
set dm [place kmn [expr {$XEND - 0.5 - [bbw kmn]}] $YKD]
set YPL1 2.0                            ;# lower plates (A3, M3): met2 2.0 .. YPL2
set YPL2 [r5 [expr {$YKD + $KH/2. - 0.4}]]
set YPU1 [r5 [expr {$YKD + $KH/2. + 0.4}]]  ;# upper plates and straps (ANODE, PB): YPU1 .. YPU2
set YPU2 [r5 [expr {$YKD + $KH - 0.67}]]
# MNIK: strips 0 and 2 the sources (A3), strip 1 the drain (ANODE)
lassign [dict get $dk s] k0 k1 k2
stripvias $k0 [expr {$YPL1+.2}] [expr {$YPL2-.2}]
stripvias $k2 [expr {$YPL1+.2}] [expr {$YPL2-.2}]
rect metal2 [expr {$XA3-.25}] $YPL1 [expr {[lindex $k2 0]+.18}] $YPL2
stripvias $k1 [expr {$YPU1+.2}] [expr {$YPU2-.2}]
set XKD [lindex $k1 0]
vline metal2 $XKD $YPU1 $YPU2 0.36
vline metal3 $XKD $YPU1 $YPU2 0.5
for {set y [expr {$YPU1+.2}]} {$y <= $YPU2 - .2 + 1e-6} {set y [expr {$y + $VPITCH}]} {v2 $XKD $y}
# MNMK: even strips the sources (M3), odd ones the drains (PB)
set ms [dict get $dm s]
set nm [llength $ms]
for {set i 0} {$i < $nm} {incr i} {
    if {$i % 2 == 0} {stripvias [lindex $ms $i] [expr {$YPL1+.2}] [expr {$YPL2-.2}]} \
    else {stripvias [lindex $ms $i] [expr {$YPU1+.2}] [expr {$YPU2-.2}]}
}
set xm1 [expr {[lindex [lindex $ms 0] 0] - .18}]
rect metal2 $xm1 $YPL1 $XM3R $YPL2
rect metal2 $xm1 $YPU1 $XPBR $YPU2
# the M3 and PB columns take the plates by a via2 array
proc viagrid {x1 y1 x2 y2} {
    for {set x [expr {$x1+.3}]} {$x <= $x2 - .3 + 1e-6} {set x [expr {$x + .6}]} {
        for {set y [expr {$y1+.3}]} {$y <= $y2 - .3 + 1e-6} {set y [expr {$y + .6}]} {v2 $x $y}
    }
}
viagrid $XM3L $YPL1 $XM3R $YPL2
viagrid $XPBL $YPU1 $XPBR $YPU2
# VGK: one met1 line over both devices' gate pads, on to the left edge (pin)
set YVG [gatebar $dk 0]
gatebar $dm $XIK
puts [format "cascode row: MNIK at x %.2f, MNMK at x %.2f .. %.2f; VGK line y %.3f" $XIK \
    [lindex [dict get $dm bb] 0] [lindex [dict get $dm bb] 2] $YVG]
lab VGK metal1 0.3 $YVG
# ANODE pin line at the drain strap's middle
set YK [r5 [expr {($YPU1 + $YPU2)/2.}]]

# ----------------------------------------------------------------------------------------
# ANODE: spines, the pin line to MNIK's drain and the gate branch; A3: the rise and the feed
# to MNIC's drain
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
set ybase [expr {$YG0 + $cj*$PYR}]
set Y1 [expr {$ybase + $RAILB + 3.1}]   ;# A3's line (met3), over B
set Y2 [expr {$ybase + $RAILB + 1.6}]   ;# the gate branch's line (met3), under A3's
set XK $XSP($ci)
# ANODE: the pin line at the left edge to MNIK's drain strap (the input current goes down it)
hline metal3 0 [expr {$XKD+.25}] $YK 0.5
# the gate branch: up from the pin line at the left margin, then one line across the middle
# row with a via2 into each spine (no DC)
vline metal3 $XANG [expr {$YK-.25}] [expr {$Y2+.25}] 0.5
hline metal3 [expr {$XANG-.25}] [expr {$XSP(2)+.25}] $Y2 0.5
for {set i 0} {$i < $NC} {incr i} {v2 $XSP($i) $Y2}
# A3: MNIK's source plate rises at the left margin (met2) to Y1, three via2 onto a met3 line
# to the centre column's gap, and a feed up to MNIC's drain bar with a via2 every 1.6 um
vline metal2 $XA3 $YPL1 [expr {$Y1+.85}] 0.5
vline metal3 $XA3 [expr {$Y1-.85}] [expr {$Y1+.85}] 0.5
foreach dy {-0.6 0 0.6} {v2 $XA3 [expr {$Y1+$dy}]}
hline metal3 [expr {$XA3-.25}] [expr {$XK+.25}] $Y1 0.5
set YF [dget $PC($ci,$cj) ycd]
set fa [dget $PC($ci,$cj) dxa]; set fb [dget $PC($ci,$cj) dxb]
vline metal3 $XK $Y1 [expr {$YF+.25}] 0.5
rect metal3 [expr {$XK-.25}] [expr {$YF-.25}] [expr {$fb}] [expr {$YF+.25}]
for {set x [expr {$fa+.3}]} {$x < $fb-.2} {set x [expr {$x+1.6}]} {v2 $x $YF}
lab ANODE metal3 0.3 $YK

# ----------------------------------------------------------------------------------------
# M3: a met3 bus per grid row over the MNMCs' drains (via2 every 1.6 um), the M3 column right
# of the grid down to MNMK's source plate; the middle row's left cell rises to the top row's
# bus on a met3 strap. PB: the column at the right edge from MNMK's drain plate (pin).
# ----------------------------------------------------------------------------------------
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
        rect metal3 [dget $PC(2,$j) dxa] [expr {$yb+.3-$PBW}] $XM3R [expr {$yb+.3}]
    } else {
        rect metal3 [dget $PC(0,$j) dxa] [expr {$yb+.3-$PBW}] $XM3R [expr {$yb+.3}]
    }
}
set pby2 [expr {[lindex $PBY end]+.3}]
rect metal3 $XM3L $YPL1 $XM3R $pby2
set YPB [expr {$ybase + $PYR/2.}]
rect metal3 $XPBL $YPU1 $XPBR [expr {$YPB + 2.5}]
set XPB [expr {($XPBL + $XPBR)/2.}]
lab PB metal3 $XPB $YPB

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
# ANODE met3 (pin line, drain strap, gate branch) to keep ANODE's wiring off it, and over A3's
# line and feed
# ----------------------------------------------------------------------------------------
set YTOP [expr {[lindex $YRAILS end] + 0.3}]
rect metal4 0 0 $XRIGHT $YTOP
set XSTRAP [expr {[dget $PC(0,$cj) xc] + $PBSX}]
foreach yr $YRAILS {
    for {set i 0} {$i < $NC} {incr i} {
        set xa [expr {$XCELL0 + $i*$PXC}]
        for {set x [expr {$xa + 0.6}]} {$x < $xa + $CW - .3} {set x [expr {$x + 3.0}]} {
            if {$yr == [lindex $YRAILS end-1] && abs($x - $XSTRAP) < 1.5} continue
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
set KHOLES [list [list 0 [expr {$YK-.8}] [expr {$XKD+.8}] [expr {$YK+.8}]] \
                 [list [expr {$XKD-.8}] [expr {$YPU1-.3}] [expr {$XKD+.8}] [expr {$YPU2+.3}]] \
                 [list [expr {$XANG-.8}] [expr {$YK-.8}] [expr {$XANG+.8}] [expr {$Y2}]]]
foreach h $KHOLES {
    lassign $h a b c d
    box values [r5 $a] [r5 $b] [r5 $c] [r5 $d]
    erase metal4
}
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
set HOLES [concat $HOLES $KHOLES]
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
set YRT [lindex $YRAILS end]
rect metal3 [expr {$XRIGHT-2.0}] [expr {$YRT-.3}] $XRIGHT [expr {$YRT+.3}]
lab VDD metal3 [expr {$XRIGHT-1.0}] $YRT

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "dietra_input: %.2f x %.2f um, lower-left (%.3f, %.3f)" [expr {$bx2-$bx1}] [expr {$by2-$by1}] $bx1 $by1]
puts [format "pins: ANODE met3 (0.300, %.3f); VGK met1 (0.300, %.3f); PB met3 (%.3f, %.3f); VSS met5 (%.3f, 0.500); VDD met3 (%.3f, %.3f)" \
    $YK $YVG $XPB $YPB [expr {$XRIGHT/2.}] [expr {$XRIGHT-1.0}] $YRT]
writeall force dietra_input
gds write dietra_input.gds
quit -noprompt
