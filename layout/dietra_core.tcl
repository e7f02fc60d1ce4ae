# DIETRA analog core (dietra_core), drawn in Magic around the drawn comparator array.
#
# Run from build/layout after the array, input, gain and pedestal scripts have written their
# cells there (mk/layout.mk does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/dietra_core.tcl
# Writes dietra_core.gds (and dietra_core.mag) into the current folder.
#
# It places cells and draws straight wires on fixed tracks (no general router): the array
# (dietra_array, in its own coordinates), the input mirror (dietra_input), the pedestal
# mirror (dietra_pedestal), the pedestal's reference unit MNPD, and the 15 gain stages
# (dietra_gain) in the channel that the array leaves for them. Where it connects into the
# array it reads the array's dietra_array.geom (written by layout/dietra_array.tcl); the
# leaf cells' pins are read from their labels.
#
# Floorplan (y up):
#   left of the copy rows, at MPD's height: the input mirror; its PB leaves on the right on
#     met4 straight into the array's PB Kelvin point (MPD's drain bar), its ANODE on the
#     left on met3 to the ANODE pin, over the pedestal cell, which adds P there and biases
#     the input's cascodes (VGK, met2 and met1 across the gap; its VSS on met2 over the top
#     into the input's VSS column)
#   left of the sink slots, beside the pedestal sinks XP[k] (same device, same row, same
#     orientation): MNPD; its drain PPD runs to the pedestal mirror
#   the gain channel (between the clamp band and the cascode rows): gain stage k right of
#     its C[k] wire, joined by a 1 um met2 jog; its T[k] rises on met2 to track k (met3, T0
#     lowest), which runs right, steps down to met2 before the net columns and ends at the
#     right edge (pins T0..T14 in order). Tracks cross the C wires only at right angles.
#   the gain row's VDD and VSS: met4 straps in the channel, a via stack at every stage, back
#     to the pins; the input's VSS: a met5 strap over the top back to the VSS pin; neither
#     touches the copies' VDD sheets or the units' VSS mesh
#   right edge: VSS and VDD pins, met5 bars over the whole height; the array's VSS and VDD
#     columns, the gain straps and the input's strap each join their bar there; IREF (met4)
#     from the array's IREF column to the right edge

source [file join [file dirname [file normalize [info script]]] magic_procs.tcl]
# device cells named apart from the other scripts' in build/layout (magic_procs.tcl)
set CELLPREFIX co

# ----------------------------------------------------------------------------------------
# TABLE (revision 4)
# ----------------------------------------------------------------------------------------
# MNPD: the pedestal's reference unit, the array's unit (and pedestal sink XP) device
set MNPD    {model nfet_01v8 w 8 l 5 nf 1}
set GAP_IN  8.0    ;# input cell's right edge to the array's left edge
set GAP_PED 3.0    ;# pedestal cell's right edge to the input cell's left edge
set EDGE    2.0    ;# left and right margins to the core's edge (pins end there)
set PB_W    3.0    ;# PB route, input to MPD's bar (met4): 2.6 mA at 16 LSB, 20 uA
set GAIN_DX 1.0    ;# a gain stage's left edge right of its C[k] wire's centre
set GAIN_DY 0.8    ;# gain stages' bottom above the channel's bottom
set T_GAP   1.0    ;# first T track above the gain stages' top
set T_PITCH 0.7    ;# T[k] tracks (met3, 0.3 wide): 0.3 clear of a neighbour's via pad
set T_STEP  0.8    ;# T track k steps down to met2 at x = first column - 2 - k T_STEP
set OUT_DX  0.5    ;# a stage's T[k] rise (met2) right of its right edge
set SUP_DX  1.8    ;# a stage's supply via stacks right of its right edge
set SUP_W   1.2    ;# gain row VDD and VSS straps (met4)
set BAR_W   3.0    ;# VSS and VDD pin bars (met5)
set BAR_GAP 2.0    ;# array to the VSS bar, VSS bar to the VDD bar
set VSSIN_W 4.0    ;# input's VSS strap (met5): 2.9 mA at 16 LSB, 20 uA
set VDD_Y   310.0  ;# pedestal's and input's VDD line (met3), into copy row A's VDD sheet
set NGROUPS 15

# ----------------------------------------------------------------------------------------
# the array's geometry and the leaf cells' pins
# ----------------------------------------------------------------------------------------
set M4LINES {}
set f [open dietra_array.geom]
foreach line [split [read $f] \n] {
    set w [split [regsub -all {\s+} [string trim $line] " "] " "]
    switch -- [lindex $w 0] {
        bbox    {set ABB [lrange $w 1 4]}
        channel {set CH [lrange $w 1 4]}
        cwire   {set CW([lindex $w 1]) [lrange $w 2 4]}
        port    {set APORT([lindex $w 1]) [lrange $w 2 4]}
        column  {set ACOL([lindex $w 1]) [lrange $w 2 4]}
        line    {set ALINE([lindex $w 1]) [lrange $w 2 3]}
        xprow   {set XPROW [lrange $w 1 2]}
        vddsheet {lappend VDDSHEET [lrange $w 1 3]}
        vddplate {set VPLATE [lrange $w 1 4]}
        m4line  {lappend M4LINES [lindex $w 2]}
    }
}
close $f
foreach v {ABB CH XPROW VDDSHEET VPLATE} {if {![info exists $v]} {error "dietra_array.geom: no $v"}}
for {set k 0} {$k < $NGROUPS} {incr k} {if {![info exists CW($k)]} {error "dietra_array.geom: no C$k wire"}}

# the kit's generator takes its sizes before `units microns`
mkdev mnpd [dget $MNPD model] [dget $MNPD w] [dget $MNPD l] [dget $MNPD nf]
units microns
readgeom mnpd
# bbox of a cell (own coordinates) and the centre of one of its labels
proc cellbb {cell} {load $cell; select top cell; return [box values]}
proc pinof {cell name} {
    # from the labels of the cell's .mag (findlabel needs a window)
    set f [open $cell.mag]; set txt [read $f]; close $f
    set sc 0.01
    if {[regexp {magscale 1 2} $txt]} {set sc 0.005}
    foreach line [split $txt \n] {
        if {[regexp {^[rf]label \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> a b c d n] && $n eq $name} {
            return [list [expr {($a+$c)*$sc/2.}] [expr {($b+$d)*$sc/2.}]]
        }
    }
    error "$cell.mag: no label $name"
}
# the leaf cells from their GDS, as signed off (a cell reloaded from Magic's .mag files can
# differ from the GDS its script wrote); their device cells' names are set apart by CELLPREFIX
foreach c {dietra_array dietra_input dietra_gain dietra_pedestal} {gds read $c.gds}
foreach c {dietra_array dietra_input dietra_gain dietra_pedestal} {set BB($c) [cellbb $c]}
foreach p {ANODE PB VGK VDD VSS} {set PIN(dietra_input,$p) [pinof dietra_input $p]}
foreach p {IN OUT VDD VSS} {set PIN(dietra_gain,$p) [pinof dietra_gain $p]}
foreach p {PPD ANODE VGK VSS VDD} {set PIN(dietra_pedestal,$p) [pinof dietra_pedestal $p]}

cellname create dietra_core
load dietra_core
box values 0 0 0 0

# place a leaf cell with its bbox lower-left at (x, y); returns the offset from its own
# coordinates to the core's
proc putcell {cell x y} {
    global BB
    lassign $BB($cell) bx1 by1
    box values [r5 $x] [r5 $y] [r5 $x] [r5 $y]
    getcell $cell
    return [list [expr {[r5 $x] - $bx1}] [expr {[r5 $y] - $by1}]]
}
proc at {off xy} {lassign $off ox oy; lassign $xy x y; return [list [expr {$x+$ox}] [expr {$y+$oy}]]}
# via4: Magic's contact is the 0.8 um cut with its 0.19 um met4 surround
proc v4 {x y} {
    rect metal4 [expr {$x-.6}] [expr {$y-.6}] [expr {$x+.6}] [expr {$y+.6}]
    rect metal5 [expr {$x-.8}] [expr {$y-.8}] [expr {$x+.8}] [expr {$y+.8}]
    rect via4   [expr {$x-.59}] [expr {$y-.59}] [expr {$x+.59}] [expr {$y+.59}]
}

# ----------------------------------------------------------------------------------------
# the array, in its own coordinates
# ----------------------------------------------------------------------------------------
lassign $ABB ax1 ay1 ax2 ay2
putcell dietra_array $ax1 $ay1
set XBDD [expr {$ax2 + $BAR_GAP}]              ;# VDD bar, left edge (joins the array's VDD plate)
set XBSS [expr {$XBDD + $BAR_W + $BAR_GAP}]    ;# VSS bar, left edge
set XRE  [expr {$XBSS + $BAR_W}]               ;# the core's right edge
set XBSSC [expr {$XBSS + $BAR_W/2.}]
set XBDDC [expr {$XBDD + $BAR_W/2.}]

# ----------------------------------------------------------------------------------------
# input mirror: its PB pin at the height of the array's PB Kelvin point
# ----------------------------------------------------------------------------------------
lassign $BB(dietra_input) ib1 ib2 ib3 ib4
set WIN [expr {$ib3 - $ib1}]
lassign $APORT(PB) xkpb ykpb
lassign $PIN(dietra_input,PB) px py
set XIN [expr {$ax1 - $GAP_IN - $WIN}]
set OIN [putcell dietra_input $XIN [expr {$ykpb - ($py - $ib2)}]]
lassign [at $OIN $PIN(dietra_input,PB)] xpb ypb
lassign [at $OIN $PIN(dietra_input,ANODE)] xan yan
# PB: the input's PB column (met3, under its VSS sheet) out past its right edge, down to met4
# there, and on met4 into the Kelvin point (R31: the only DC path into MPD's bar)
set xinr [expr {$XIN + $WIN}]
rect metal3 [expr {$xpb - 1.0}] [expr {$ypb - $PB_W/2.}] [expr {$xinr + 2.5}] [expr {$ypb + $PB_W/2.}]
foreach dy {-1.0 0 1.0} {foreach dx {1.0 1.9} {v3 [expr {$xinr + $dx}] [expr {$ypb + $dy}]}}
hline metal4 [expr {$xinr + 0.5}] $xkpb $ypb $PB_W
if {abs($ypb - $ykpb) > 0.01} {error "input PB pin at y $ypb, array PB at $ykpb"}

# ----------------------------------------------------------------------------------------
# pedestal mirror left of the input, its ANODE pad at the ANODE pin's height; the ANODE line
# (met3) runs from the core's left edge over it (a via onto its ANODE pad) to the input's
# ANODE pin, where the input's Kelvin point takes it
# ----------------------------------------------------------------------------------------
lassign $BB(dietra_pedestal) pb1 pb2 pb3 pb4
set WPED [expr {$pb3 - $pb1}]
lassign $PIN(dietra_pedestal,ANODE) pax pay
set XPED [expr {$XIN - $GAP_PED - $WPED}]
set OPED [putcell dietra_pedestal $XPED [expr {$yan - ($pay - $pb2)}]]
lassign [at $OPED $PIN(dietra_pedestal,ANODE)] xpa ypa
lassign [at $OPED $PIN(dietra_pedestal,PPD)] xpp ypp
lassign [at $OPED $PIN(dietra_pedestal,VDD)] xpv ypv
set XLE [expr {$XPED - $EDGE}]                 ;# the core's left edge
hline metal3 $XLE [expr {$xan + 0.2}] $yan 0.4
v2 [expr {$xpa - 0.2}] $ypa
# VGK: the pedestal's pad (met2, right edge) 1 um into the gap, a via1, met1 to the input's
# VGK pin (met1 at its left edge; the input's VSS column is met2 there)
lassign [at $OPED $PIN(dietra_pedestal,VGK)] xpg ypg
lassign [at $OIN $PIN(dietra_input,VGK)] xig yig
set xgg [expr {$XPED + $WPED + 1.2}]
hline metal2 [expr {$xpg - 0.2}] [expr {$xgg + 0.18}] $ypg 0.36
v1 $xgg $ypg
vline metal1 $xgg [expr {min($ypg,$yig) - 0.18}] [expr {max($ypg,$yig) + 0.15}] 0.36
hline metal1 $xgg [expr {$xig + 0.2}] $yig 0.3
# VSS: the pedestal's VSS stub (met2, top edge) up 1 um, right into the input's VSS column
lassign [at $OPED $PIN(dietra_pedestal,VSS)] xps yps
lassign [at $OIN [list 0.6 0]] xiv0 yiv0
set yvss [expr {$yps + 1.3}]
vline metal2 $xps [expr {$yps - 0.2}] [expr {$yvss + 0.18}] 0.36
hline metal2 [expr {$xps - 0.18}] $xiv0 $yvss 0.36

# ----------------------------------------------------------------------------------------
# MNPD beside the pedestal sinks XP[k]: the same unit, the same row and orientation, left of
# slot 0; source on the slots' VSS rail, gate on their IREF line (both run on to the left)
# ----------------------------------------------------------------------------------------
lassign $XPROW xp0 yxp
lassign $ALINE(IREF) xir yir
lassign $ALINE(VSS) xvs yvs
set XMN [expr {$ax1 - 3.0 - [bbw mnpd]}]
set d [place mnpd $XMN $yxp]
lassign [dict get $d s] s0 s1
lassign $s1 xs ysl
rect metal1 [expr {$xs-.115}] $yvs [expr {$xs+.115}] [expr {$ysl+.1}]
hline metal1 [expr {$xs-.3}] [expr {$xvs+.3}] $yvs 0.6
lassign [dict get $d g] gx1 gx2 gy1 gy2
set xm [expr {($gx1+$gx2)/2.}]
rect metal1 [expr {$xm-.15}] $gy1 [expr {$xm+.15}] $yir
hline metal1 [expr {$xm-.15}] [expr {$xir+.3}] $yir 0.3
# PPD: drain up to a met2 bar, left to the pedestal's column, up to its PPD pad
lassign [upbar [list $s0]] a b ydn
set xppd [expr {$XPED - 1.0}]
hline metal2 $xppd [expr {[lindex $s0 0]+.18}] $ydn 0.36
vline metal2 $xppd [expr {$ydn-.18}] [expr {$ypp+.18}] 0.36
hline metal2 $xppd [expr {$xpp+.2}] $ypp 0.36

# ----------------------------------------------------------------------------------------
# VDD of the pedestal mirror and the input's VDD pin: one met3 line at VDD_Y into copy row
# A's VDD sheet (10 uA: P at 20 uA)
# ----------------------------------------------------------------------------------------
lassign [lindex $VDDSHEET 0] vsx vsy1 vsy2
if {$VDD_Y < $vsy1 + 1.0 || $VDD_Y > $vsy2 - 1.0} {error "VDD_Y $VDD_Y is not over row A's VDD sheet"}
lassign [at $OPED [list [expr {($pb1+$pb3)/2.}] [expr {$pb4 - 0.43}]]] xpv2 ypv2
stack $xpv2 $ypv2 1 3
vline metal3 $xpv2 [expr {$ypv2-.25}] [expr {$VDD_Y+.2}] 0.4
hline metal3 [expr {$xpv2-.2}] [expr {$vsx + 1.0}] $VDD_Y 0.4
lassign [at $OIN $PIN(dietra_input,VDD)] xiv yiv
vline metal3 $xiv [expr {$yiv-.2}] [expr {$VDD_Y+.2}] 0.4

# ----------------------------------------------------------------------------------------
# gain stages in the channel; T tracks; the row's supply straps
# ----------------------------------------------------------------------------------------
lassign $CH chx1 chy1 chx2 chy2
lassign $BB(dietra_gain) gb1 gb2 gb3 gb4
set WG [expr {$gb3 - $gb1}]; set HG [expr {$gb4 - $gb2}]
set YG [expr {$chy1 + $GAIN_DY}]
lassign $PIN(dietra_gain,IN) gix giy
lassign $PIN(dietra_gain,OUT) gox goy
lassign $PIN(dietra_gain,VSS) gsx gsy
lassign $PIN(dietra_gain,VDD) gdx gdy
set YT0 [expr {$YG + $HG + $T_GAP}]
if {$YT0 + ($NGROUPS-1)*$T_PITCH + 0.3 > $chy2} {error "T tracks do not fit in the channel"}
set XCOL1 1e9
foreach n [array names ACOL] {set XCOL1 [expr {min($XCOL1, [lindex $ACOL($n) 0])}]}
set ysup_ss [expr {$YG + ($gsy - $gb2)}]
set ysup_dd [expr {$YG + ($gdy - $gb2)}]
for {set k 0} {$k < $NGROUPS} {incr k} {
    lassign $CW($k) xc yc1 yc2
    set xg [expr {$xc + $GAIN_DX}]
    set og [putcell dietra_gain $xg $YG]
    lassign [at $og $PIN(dietra_gain,IN)] xi yi
    lassign [at $og $PIN(dietra_gain,OUT)] xo yo
    # C[k] to INV1: a met2 jog as tall as the IN pad
    rect metal2 [expr {$xc-.15}] [expr {$yi-.18}] [expr {$xi+.1}] [expr {$yi+.18}]
    # T[k]: OUT right, up on met2, track k on met3, down to met2 before the columns, to the edge
    set xr [expr {$xg + $WG + $OUT_DX}]
    set yt [expr {$YT0 + $k*$T_PITCH}]
    set xd [expr {$XCOL1 - 2.0 - $k*$T_STEP}]
    rect metal2 [expr {$xo-.1}] [expr {$yo-.18}] [expr {$xr+.15}] [expr {$yo+.18}]
    vline metal2 $xr [expr {$yo-.18}] [expr {$yt+.2}] 0.3
    v2 $xr $yt
    hline metal3 $xr $xd $yt 0.3
    v2 $xd $yt
    hline metal2 $xd $XRE $yt 0.3
    lab T$k metal2 [expr {$XRE-.3}] $yt
    # supplies: the stage's rails on to a via stack each, up to the row's met4 straps
    set xs [expr {$xg + $WG + $SUP_DX}]
    foreach ysup [list $ysup_ss $ysup_dd] {
        hline metal1 [expr {$xg + $WG - .3}] [expr {$xs + .3}] $ysup 0.6
        stack $xs $ysup 1 4
    }
    if {$k == 0} {set XSUP0 [expr {$xg + $WG}]}
}
hline metal4 $XSUP0 [expr {$XBSS + $BAR_W}] $ysup_ss $SUP_W
hline metal4 $XSUP0 [expr {$XBDD + $BAR_W}] $ysup_dd $SUP_W
# the array's VDD column also at the channel's middle (the keepers' and bias rows' VDD)
lassign $ACOL(VDD) xcv ycv1 ycv2
set ymid [expr {($ysup_ss + $ysup_dd)/2.}]
if {$ymid < $ycv1 || $ymid > $ycv2} {error "the array's VDD column does not cross the gain channel"}
foreach dy {-0.8 0 0.8} {v3 $xcv [expr {$ymid + $dy}]}
hline metal4 [expr {$xcv-.25}] $XBDDC $ymid 2.2
v4 $XBDDC $ymid
v4 $XBSSC $ysup_ss
v4 $XBDDC $ysup_dd

# ----------------------------------------------------------------------------------------
# pin bars (met5) at the right edge, the array's columns into them, IREF out to the edge
# ----------------------------------------------------------------------------------------
set YBOT $ay1
set YTOPB [expr {$ay2 + 2.0 + $VSSIN_W}]
rect metal5 $XBSS $YBOT [expr {$XBSS + $BAR_W}] $YTOPB
# the VDD bar ends under the input's VSS strap, which crosses over it to the VSS bar
rect metal5 $XBDD $YBOT [expr {$XBDD + $BAR_W}] [expr {$ay2 - 1.0}]
# VDD: the bar joins the array's VDD plate (met5) along the plate's whole height
lassign $VPLATE vpx1 vpy1 vpx2 vpy2
rect metal5 [expr {$vpx2 - 1.0}] $vpy1 [expr {$XBDD + 0.5}] $vpy2
# VSS: the array's VSS column top to the VSS bar by met4 hops (1 um, one via3 each, a via4
# at the bar) every 2 um over its top 26 um, clear of the array's met4 lines that run to
# their columns there (the keepers' VDD lines) and of the IREF line
lassign $APORT(VSS) xv yv
lassign $APORT(IREF) xi yi
set yirl [expr {$yi - 0.45}]
set yvs1 [expr {$yv - 26.0}]
set nhop 0
for {set y [expr {$yv - 0.5}]} {$y > $yvs1 + 0.5} {set y [expr {$y - 2.0}]} {
    set ok 1
    foreach ym [concat $M4LINES $yirl] {if {abs($y - $ym) < 2.2} {set ok 0}}
    if {!$ok} continue
    v3 $xv $y
    hline metal4 [expr {$xv-.25}] [expr {$XBSS + $BAR_W}] $y 1.0
    v4 $XBSSC $y
    incr nhop
}
if {$nhop < 4} {error "VSS: only $nhop hops from the array's VSS column"}
lassign $APORT(IREF) xv yv
set yv [expr {$yv - 0.45}]
v3 $xv $yv
hline metal4 [expr {$xv-.25}] $XRE $yv 0.8
lab IREF metal4 [expr {$XRE-.4}] $yv
lab VSS metal5 $XBSSC [expr {$YBOT + 1.0}]
lab VDD metal5 $XBDDC [expr {$YBOT + 1.0}]

# ----------------------------------------------------------------------------------------
# the input's VSS: from its met5 plate (each pair cell's sources tied to it where they are
# drawn) up on met5 and over the top of the array to the VSS bar
# ----------------------------------------------------------------------------------------
lassign [at $OIN [list $ib1 $ib2]] xi1 yi1
set yst [expr {$ay2 + 1.0 + $VSSIN_W/2.}]
rect metal5 [expr {$xi1 + 3.0}] [expr {$yi1 + 0.2}] [expr {$xi1 + 3.0 + $VSSIN_W}] [expr {$yst + $VSSIN_W/2.}]
hline metal5 [expr {$xi1 + 3.0}] [expr {$XBSS + $BAR_W}] $yst $VSSIN_W
# ANODE pin on the left edge
lab ANODE metal3 [expr {$XLE+.3}] $yan

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "dietra_core: %.1f x %.1f um (%.4f mm2); input %.1f x %.1f um at (%.1f, %.1f)" \
    [expr {$bx2-$bx1}] [expr {$by2-$by1}] [expr {($bx2-$bx1)*($by2-$by1)*1e-6}] $WIN [expr {$ib4-$ib2}] $XIN [lindex $OIN 1]]
writeall force dietra_core
gds write dietra_core.gds
quit -noprompt
