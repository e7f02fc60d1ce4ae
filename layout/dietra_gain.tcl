# DIETRA comparator gain stage (dietra_gain): INV1 + INV2, drawn in Magic from the kit's
# device procedures. Matches build/xschem/dietra_gain.spice.
#
# Run from a build folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/dietra_gain.tcl
# Writes dietra_gain.mag / dietra_gain.gds (and the device .mag cells) into that folder.
#
# Floorplan (y up, lower-left at 0,0), one column per inverter, INV1 left, INV2 right:
#   VDD rail   met1 + n-tap along the top edge, full width (the cell's own n-well)
#   PMOS row   XP1, XP2: gate contacts at the bottom, sources up to the VDD rail
#   gate band  each inverter's two gate pads joined by a short met1 stub; IN leaves INV1's
#              stub to the left (met1, then a via to the met2 pad at the left edge); MID on
#              met2 from INV1's drains to INV2's stub; OUT on met2 from INV2's drains to the
#              met2 pad at the right edge
#   NMOS row   XN1, XN2: gate contacts at the top, sources down to the VSS rail
#   VSS rail   met1 + substrate tap along the bottom edge, full width
# The cell is placed alone (not abutted); the core script runs each rail on in met1 past the
# cell's right edge to a via stack up to the gain row's met4 VDD or VSS strap.

source [file join [file dirname [file normalize [info script]]] magic_procs.tcl]
# device cells named apart from the other scripts' in build/layout (magic_procs.tcl)
set CELLPREFIX gn

# ----------------------------------------------------------------------------------------
# TABLE. Device sizes as in xschem/dietra_gain.sch (one finger each).
# ----------------------------------------------------------------------------------------
# INV1 is skewed low (W_N/W_P = 2/1): its trip VM (~0.77 V at tt) sits inside the window
# on C[k], between the keeper's level K and the clamp's level H; minimum L and small W keep
# IN's capacitance (the comparator node's load) low. The array's replica (MRP, MRN) copies
# XP1 and XN1: the same generator cells, one finger each.
set XP1 {model pfet_01v8 w 1 l 0.15}
set XN1 {model nfet_01v8 w 2 l 0.15}
# INV2 skewed the other way (W_P/W_N = 2/1): restores a mid-rail trip for the next stage
# and drives the T[k] track.
set XP2 {model pfet_01v8 w 2 l 0.15}
set XN2 {model nfet_01v8 w 1 l 0.15}
set XC1   1.30    ;# x of INV1's gate
set XC2   2.90    ;# x of INV2's gate (1.6 um pitch: room for MID's via between the columns)
set WCELL 3.80    ;# cell width
set YVSS  0.375   ;# VSS rail centre: met1 0.075..0.675, its p-tap's implant ends at y = 0
set YNDIF 0.975   ;# bottom of the taller NMOS diffusion (0.35 um above the p-tap)
set NWGAP 0.35    ;# n-well edge to NMOS diffusion (rule 0.34)
set TAPGAP 0.30   ;# PMOS diffusion to the n-tap (rule 0.27)
set PADGAP 0.20   ;# NMOS to PMOS gate contact, one poly and li bridge (mcon rule 0.19)
set INPAD {0 0.55} ;# IN met2 pad: x from the left edge (small: IN's capacitance)

# ----------------------------------------------------------------------------------------
# devices (gate contact towards the gate band: top for NMOS, bottom for PMOS)
# ----------------------------------------------------------------------------------------
proc mkdevtb {key spec topc botc} {
    global DEV
    set g [magic::gencell_makecell sky130::sky130_fd_pr__[dget $spec model] \
               w [dget $spec w] l [dget $spec l] nf 1 guard 0 topc $topc botc $botc]
    set g [uniquecell $g]
    set DEV($key,cell) $g
    set DEV($key,nf) 1
}
mkdevtb xn1 $XN1 1 0
mkdevtb xn2 $XN2 1 0
mkdevtb xp1 $XP1 0 1
mkdevtb xp2 $XP2 0 1
units microns
foreach key {xn1 xn2 xp1 xp2} {readgeom $key}

cellname create dietra_gain
load dietra_gain
box values 0 0 0 0

# NMOS row: the taller device's diffusion starts YNDIF up; both gate pads at one height.
# (The strip ends are the diffusion's ends within 0.07 um.)
proc striplo {key} {global DEV; return [lindex [lindex $DEV($key,strips) 0] 1]}
proc striphi {key} {global DEV; return [lindex [lindex $DEV($key,strips) 0] 2]}
proc padlo {key}   {global DEV; return [lindex [lindex $DEV($key,pads) 0] 2]}
proc padhi {key}   {global DEV; return [lindex [lindex $DEV($key,pads) 0] 3]}
proc bblo  {key}   {global DEV; return [lindex $DEV($key,bb) 1]}
proc bbhi  {key}   {global DEV; return [lindex $DEV($key,bb) 3]}
proc bbxw  {key}   {return [expr {[bbw $key]/2.}]}

# origin y of xn1 so that its diffusion bottom (strip bottom - 0.06) sits at YNDIF
set oyn1 [expr {$YNDIF - ([striplo xn1] - 0.06)}]
set ypadn [expr {$oyn1 + [padlo xn1]}]
set oyn2 [expr {$ypadn - [padlo xn2]}]
set n1 [place xn1 [expr {$XC1 - [bbxw xn1]}] [expr {$oyn1 + [bblo xn1]}]]
set n2 [place xn2 [expr {$XC2 - [bbxw xn2]}] [expr {$oyn2 + [bblo xn2]}]]
set yndtop [expr {$oyn1 + [striphi xn1] + 0.06}]   ;# top of the NMOS diffusions

# PMOS row: the n-well (each device cell's own, joined by the cell's n-well below) starts
# NWGAP above the NMOS diffusion; the taller device's well bottom there, pads aligned.
set oyp2 [expr {max($yndtop + $NWGAP - [bblo xp2], \
                     $ypadn + [padhi xn1] - [padlo xn1] + $PADGAP - [padlo xp2])}]
set ynw [expr {$oyp2 + [bblo xp2]}]
set ypadp [expr {$oyp2 + [padlo xp2]}]
set oyp1 [expr {$ypadp - [padlo xp1]}]
set p1 [place xp1 [expr {$XC1 - [bbxw xp1]}] [expr {$oyp1 + [bblo xp1]}]]
set p2 [place xp2 [expr {$XC2 - [bbxw xp2]}] [expr {$oyp2 + [bblo xp2]}]]
set ypdtop [expr {$oyp2 + [striphi xp2] + 0.06}]   ;# top of the PMOS diffusions

# rails: VSS at the bottom; VDD (n-tap) TAPGAP above the PMOS diffusion, n-well over it
set YVDD [expr {$ypdtop + $TAPGAP + 0.25}]
set HCELL [r5 [expr {$YVDD + 0.25 + 0.18}]]        ;# n-tap + well enclosure 0.18
# the p-tap stays 0.125 inside the cell (its p+ implant ends on the cell's edge, so the
# cell's box is its drawn box); the met1 rail runs the full width
taprail p 0.125 [expr {$WCELL-.125}] $YVSS
hline metal1 0 $WCELL $YVSS 0.6
# the n-tap stays 0.18 inside the well's side edges; the met1 rail runs the full width
taprail n 0.18 [expr {$WCELL-.18}] $YVDD
hline metal1 0 $WCELL $YVDD 0.6
rect nwell 0 $ynw $WCELL $HCELL

# sources (left strips) to the rails
foreach d [list $n1 $n2] {downbar [list [lindex [dict get $d s] 0]] $YVSS}
foreach d [list $p1 $p2] {downbar [list [lindex [dict get $d s] 0]] $YVDD}

# gate stubs: each NMOS gate pad joined to its PMOS gate pad in poly, li and met1
set ygb [expr {($ypadn + [padhi xn1] - [padlo xn1] + $ypadp) / 2.}]  ;# gate band centre
foreach {dn dp} [list $n1 $p1 $n2 $p2] {
    lassign [dict get $dn g] gx1 gx2 gy1 gy2
    lassign [dict get $dp g] hx1 hx2 hy1 hy2
    rect metal1 [expr {$gx1-.06}] [expr {$gy1-.03}] [expr {$gx2+.06}] [expr {$hy2+.03}]
    rect locali [expr {$gx1-.08}] $gy1 [expr {$gx2+.08}] $hy2
    rect poly   [expr {$gx1-.08}] $gy1 [expr {$gx2+.08}] $hy2
}

# IN: met1 from INV1's gate stub left to a via, met2 pad at the left edge (mid-height)
lassign $INPAD px1 px2
set xinv [expr {$px2 - 0.18}]
hline metal1 $xinv $XC1 $ygb 0.29
v1 $xinv $ygb
rect metal2 $px1 [expr {$ygb-.18}] $px2 [expr {$ygb+.18}]
lab IN metal2 [expr {($px1+$px2)/2.}] $ygb

# MID: via on each INV1 drain strip, met2 between them, met2 across the band to a via on a
# met1 stub left of INV2's gate
proc drainvia {d which} {
    # via1 on the drain (right) strip, 0.25 um inside its end towards the gate band and
    # 0.11 um out from the gate, so the met2 above clears the gate stub's met1 (IN-MID
    # coupling is Miller-multiplied on the comparator node)
    lassign [lindex [dict get $d s] 1] xc yl yh
    if {$which eq "top"} {set y [expr {$yh - 0.25}]} else {set y [expr {$yl + 0.25}]}
    set xc [expr {$xc + 0.11}]
    v1 $xc $y
    return [list $xc $y]
}
lassign [drainvia $n1 top] xm ymn
lassign [drainvia $p1 bot] xm ymp
vline metal2 $xm [expr {$ymn-.18}] [expr {$ymp+.18}] 0.36
set xmv [expr {$XC2 - 0.55}]
hline metal2 [expr {$xm-.18}] [expr {$xmv+.18}] $ygb 0.36
v1 $xmv $ygb
hline metal1 $xmv $XC2 $ygb 0.29

# OUT: via on each INV2 drain strip, met2 between them, met2 to the pad at the right edge
lassign [drainvia $n2 top] xo yon
lassign [drainvia $p2 bot] xo yop
vline metal2 $xo [expr {$yon-.18}] [expr {$yop+.18}] 0.36
rect metal2 [expr {$xo-.18}] [expr {$ygb-.18}] $WCELL [expr {$ygb+.18}]
lab OUT metal2 [expr {$WCELL - 0.2}] $ygb

lab VSS metal1 [expr {$WCELL/2.}] $YVSS
lab VDD metal1 [expr {$WCELL/2.}] $YVDD

puts "DIETRA_GAIN size [r5 $WCELL] x $HCELL; VSS rail y [r5 [expr {$YVSS-.3}]]..[r5 [expr {$YVSS+.3}]],\
 VDD rail y [r5 [expr {$YVDD-.3}]]..[r5 [expr {$YVDD+.3}]]; IN/OUT pads centre y [r5 $ygb]"
select top cell
puts "DIETRA_GAIN bbox [box values]"
writeall force dietra_gain
gds write dietra_gain.gds
quit -noprompt
