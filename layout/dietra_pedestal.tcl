# DIETRA pedestal cell (dietra_pedestal): MPPD (diode, PPD) and MPPM (copy into ANODE), and
# the bias of the input's cascodes, MPKS (a third copy, into VGK) and the follower MPKF (gate
# ANODE, source VGK, drain VSS), drawn in Magic from the kit's device procedure. Devices as in
# the subcircuit dietra_pedestal of cells/dietra_core.spice:
#   XMPPD PPD   PPD   VDD VDD pfet_01v8_lvt w=4 l=4
#   XMPPM ANODE PPD   VDD VDD pfet_01v8_lvt w=4 l=4
#   XMPKS VGK   PPD   VDD VDD pfet_01v8_lvt w=4 l=4
#   XMPKF VSS   ANODE VGK VDD pfet_01v8_lvt w=4 l=0.5
#
# Run from a build folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/dietra_pedestal.tcl
# Writes dietra_pedestal.mag / dietra_pedestal.gds (and the device .mag cell) there.
#
# Floorplan (y up, lower-left at 0,0), all in one n-well (VDD):
#   n-tap ring (met1, VDD) round the cell and between the two rows
#   row B      MPKS | MPKF   (gate pads on top; PPD to MPKS's by met2 from row A's gate bar,
#                             ANODE to MPKF's by met3 from the ANODE pad)
#   row A      dummy poly | MPPD | MPPM | dummy poly
# The pair is one two-finger device of the kit's generator: the fingers share their source
# strip (VDD) in the middle, one gate bar (PPD) joins both gates, the outer strips are the
# two drains (PPD on the left, ANODE on the right). Both devices see the same source strip,
# the same gate bar and, with the dummy poly at each end, the same poly on both sides.
# PPD: met2 pad at the left edge; ANODE: met2 pad at the right edge; VGK: met2 pad at the
# right edge, VGK_DY above ANODE's (MPKS's drain and MPKF's source joined by a met2 bar at
# row B's foot, down the right margin); VSS: a met2 stub out of the top edge from MPKF's
# drain (a few uA). No substrate tap in the cell (it holds no NMOS).

source [file join [file dirname [file normalize [info script]]] magic_procs.tcl]
# device cells named apart from the other scripts' in build/layout (magic_procs.tcl)
set CELLPREFIX pd

# ----------------------------------------------------------------------------------------
# TABLE
# ----------------------------------------------------------------------------------------
# MPPD/MPPM: lvt for headroom at 1.62 V, W/L 4/4 (16 um2 each) for matching: the
# pedestal's mismatch is an offset on every threshold (architecture, pedestal)
set MPP {model pfet_01v8_lvt w 4 l 4}
set TAPW   0.50   ;# n-tap ring: diffusion width (met1 0.6 over it)
set WELLEN 0.18   ;# n-well enclosure of the n-tap (diff/tap.10)
set TAPGAP 0.40   ;# ring diffusion to the device's diffusion and to the dummy poly
set DPGAP  0.075  ;# dummy poly to the device diffusion (poly.4 minimum: closest to the
                  ;# 0.29 um gate-to-gate spacing of the fingers themselves)
set DPW    4.0    ;# dummy poly width = L
# MPKS: MPPD's third copy (I_REF/2 into VGK); MPKF: W/L 8, its Vsg sets VGK - ANODE
set MPKS {model pfet_01v8_lvt w 4 l 4}
set MPKF {model pfet_01v8_lvt w 4 l 0.5}
set ROWGAP 0.40   ;# ring row to row B's diffusion (as TAPGAP)
set VGK_DY 1.0    ;# VGK pad above the ANODE pad

mkdev pp [dget $MPP model] [dget $MPP w] [dget $MPP l] 2
mkdev ks [dget $MPKS model] [dget $MPKS w] [dget $MPKS l] 1
mkdev kf [dget $MPKF model] [dget $MPKF w] [dget $MPKF l] 1
units microns
readgeom pp
readgeom ks
readgeom kf

cellname create dietra_pedestal
load dietra_pedestal
box values 0 0 0 0

# n-tap ring pieces (centre lines); the met1 is 0.6 wide, the diffusion TAPW
proc ntapv {x y1 y2} {
    global TAPW
    set h [expr {$TAPW/2.}]
    rect nsubdiff     [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
    rect nsubdiffcont [expr {$x-.085}] [expr {$y1+.2}] [expr {$x+.085}] [expr {$y2-.2}]
    rect locali       [expr {$x-.17}] [expr {$y1+.12}] [expr {$x+.17}] [expr {$y2-.12}]
    rect viali        [expr {$x-.085}] [expr {$y1+.3}] [expr {$x+.085}] [expr {$y2-.3}]
    rect metal1       [expr {$x-.3}] $y1 [expr {$x+.3}] $y2
}

# geometry of the two-finger device cell (cell coordinates of the generator)
lassign $DEV(pp,bb) bx1 by1 bx2 by2
set strips $DEV(pp,strips)
set sxl [lindex [lindex $strips 0] 0]          ;# left strip centre (PPD drain)
set dl  [expr {$sxl - 0.145}]                   ;# left edge of the device diffusion
set dyl [expr {[lindex [lindex $strips 0] 1] - 0.06}]   ;# bottom of the diffusion
set pyl [expr {$dyl - 0.13}]                    ;# bottom of the gate poly (endcap 0.13)
set pyh [expr {[lindex [lindex $DEV(pp,pads) 0] 3] + 0.08}] ;# top of the gate pads' poly

# x: ring column | gap | dummy | gap | device | gap | dummy | gap | ring column
set xring0 [expr {$WELLEN + $TAPW/2.}]
set xd1    [expr {$xring0 + $TAPW/2. + $TAPGAP}]            ;# left dummy poly, left edge
set xdev   [expr {$xd1 + $DPW + $DPGAP - $dl}]              ;# device cell origin x
set xd2    [expr {$xdev - $dl + $DPGAP}]                    ;# right dummy, left edge
set xring1 [expr {$xd2 + $DPW + $TAPGAP + $TAPW/2.}]
set WCELL  [r5 [expr {$xring1 + $TAPW/2. + $WELLEN}]]
# y: ring row | gap | dummies' VDD contact | device | gate bar | gap | ring row
set yring0 [expr {$WELLEN + $TAPW/2.}]
set ydpc   [expr {$yring0 + $TAPW/2. + 0.15}]   ;# dummy contacts: poly bottom (contact 0.23 from the tap, licon.14 0.19)
set ydev   [expr {max($ydpc + 0.33 + 0.30 - $pyl, $yring0 + $TAPW/2. + $TAPGAP - $dyl)}]
set p [place pp [expr {$xdev + $bx1}] [expr {$ydev + $by1}]]
set ygtop  [expr {$ydev + $pyh}]
set yring1 [expr {$ygtop + $TAPGAP + $TAPW/2.}]
# row B: the generator's cells have their diffusion ~0.37 above their bbox bottom (the
# poly endcap and gate pad rows); place them ROWGAP clear of the middle ring row's tap
set ybdev [expr {$yring1 + $TAPW/2. + $ROWGAP - 0.19}]
set kbh [expr {max([bbh ks], [bbh kf])}]
set yring2 [expr {$ybdev + $kbh + $TAPGAP + $TAPW/2.}]
set HCELL  [r5 [expr {$yring2 + $TAPW/2. + $WELLEN}]]

# n-well over the whole cell; the n-tap ring round it (VDD)
rect nwell 0 0 $WCELL $HCELL
taprail n [expr {$xring0-$TAPW/2.}] [expr {$xring1+$TAPW/2.}] $yring0
taprail n [expr {$xring0-$TAPW/2.}] [expr {$xring1+$TAPW/2.}] $yring1
taprail n [expr {$xring0-$TAPW/2.}] [expr {$xring1+$TAPW/2.}] $yring2
ntapv $xring0 [expr {$yring0+$TAPW/2.}] [expr {$yring1-$TAPW/2.}]
ntapv $xring1 [expr {$yring0+$TAPW/2.}] [expr {$yring1-$TAPW/2.}]
ntapv $xring0 [expr {$yring1+$TAPW/2.}] [expr {$yring2-$TAPW/2.}]
ntapv $xring1 [expr {$yring1+$TAPW/2.}] [expr {$yring2-$TAPW/2.}]
# the ring's met1 joined at the corners (taprail's met1 runs the rows' length)
rect metal1 [expr {$xring0-.3}] [expr {$yring0-.3}] [expr {$xring0+.3}] [expr {$yring2+.3}]
rect metal1 [expr {$xring1-.3}] [expr {$yring0-.3}] [expr {$xring1+.3}] [expr {$yring2+.3}]

# dummy poly, the gate's length plus a contact row at its foot, tied to VDD (off, and no
# floating poly beside the pair)
foreach xd [list $xd1 $xd2] {
    set x2 [expr {$xd + $DPW}]
    rect poly     $xd $ydpc $x2 $ygtop
    rect polycont [expr {$xd+.08}] [expr {$ydpc+.08}] [expr {$x2-.08}] [expr {$ydpc+.25}]
    rect locali   [expr {$xd+.0}]  [expr {$ydpc+.08}] [expr {$x2-.0}]  [expr {$ydpc+.25}]
    rect viali    [expr {$xd+.12}] [expr {$ydpc+.08}] [expr {$x2-.12}] [expr {$ydpc+.25}]
    rect metal1   [expr {$xd+.06}] [expr {$yring0}]   [expr {$x2-.06}] [expr {$ydpc+.31}]
}

# source (middle strip, shared) down to the ring's bottom row
downbar [pick $p 1] $yring0
# PPD: the left drain strip up into the gate bar (the diode), the gate bar over both pads
set sl [lindex [dict get $p s] 0]
set sr [lindex [dict get $p s] 2]
lassign $sl xl yl yh
set ygb [gatebar $p [expr {$xl-.115}]]
rect metal1 [expr {$xl-.115}] [expr {$yh-.1}] [expr {$xl+.115}] $ygb
# drains to the met2 pads at the cell's sides, at the diffusion's mid-height; PPD's DC
# current enters its strip there, the gate tap (strip top) carries none
set ymid [expr {$ydev + $dyl + [dget $MPP w]/2.}]
v1 $xl $ymid
hline metal2 0 $xl $ymid 0.36
lassign $sr xr yl yh
v1 $xr $ymid
hline metal2 $xr $WCELL $ymid 0.36

# ----------------------------------------------------------------------------------------
# row B: MPKS left of the cell's middle, MPKF over the ANODE pad's span (its gate rises from
# the pad on met3)
# ----------------------------------------------------------------------------------------
set xks [expr {$xdev - 0.5}]
set dks [place ks $xks [expr {$ybdev}]]
set xkf [expr {$xr + 0.6}]
set dkf [place kf $xkf [expr {$ybdev}]]
lassign [dict get $dks s] ks0 ks1
lassign [dict get $dkf s] kf0 kf1
# MPKS source to the middle ring row (VDD)
downbar [list $ks0] $yring1
# VGK: MPKS's drain and MPKF's source on a met2 bar near their foot, on to the right margin,
# down to VGK_DY above the ANODE pad and out at the right edge
set yvb [expr {[lindex $ks1 1] + .4}]
set xvr [expr {$WCELL - 1.6}]
v1 [lindex $ks1 0] $yvb
v1 [lindex $kf0 0] $yvb
hline metal2 [expr {[lindex $ks1 0]-.18}] [expr {$xvr+.18}] $yvb 0.36
set yvgk [expr {$ymid + $VGK_DY}]
vline metal2 $xvr [expr {$yvgk-.18}] [expr {$yvb+.18}] 0.36
hline metal2 $xvr $WCELL $yvgk 0.36
# VSS: MPKF's drain at mid-height, right 1 um, up out of the top edge
set yvs [expr {([lindex $kf1 1] + [lindex $kf1 2])/2.}]
set xvs [expr {[lindex $kf1 0] + 1.0}]
v1 [lindex $kf1 0] $yvs
hline metal2 [expr {[lindex $kf1 0]-.18}] [expr {$xvs+.18}] $yvs 0.36
vline metal2 $xvs [expr {$yvs-.18}] $HCELL 0.36
# MPKS's gate (PPD): a via1 on row A's gate bar, met2 up across the middle ring row to the
# gate pad
lassign [dict get $dks g] gx1 gx2 gy1 gy2
set xgs [expr {($gx1+$gx2)/2. - 0.8}]
set ygs [expr {($gy1+$gy2)/2.}]
gatebar $dks
v1 $xgs $ygb
v1 $xgs $ygs
vline metal2 $xgs $ygb $ygs 0.36
# MPKF's gate (ANODE): a via2 on the ANODE pad, met3 up to the gate pad, via2 and via1 down
lassign [dict get $dkf g] fx1 fx2 fy1 fy2
set xgf [expr {($fx1+$fx2)/2.}]
set ygf [expr {($fy1+$fy2)/2.}]
gatebar $dkf
v2 $xgf $ymid
vline metal3 $xgf $ymid $ygf 0.5
v1 $xgf $ygf
v2 $xgf $ygf

lab PPD   metal2 0.3 $ymid
lab ANODE metal2 [expr {$WCELL-0.3}] $ymid
lab VGK   metal2 [expr {$WCELL-0.3}] $yvgk
lab VSS   metal2 $xvs [expr {$HCELL-0.3}]
lab VDD   metal1 [expr {$WCELL/2.}] $yring0

puts "DIETRA_PEDESTAL size $WCELL x $HCELL; pads y [r5 $ymid] (VGK [r5 $yvgk]); ring rows y [r5 $yring0], [r5 $yring1], [r5 $yring2];\
 ring columns x [r5 $xring0], [r5 $xring1]"
select top cell
puts "DIETRA_PEDESTAL bbox [box values]"
writeall force dietra_pedestal
gds write dietra_pedestal.gds
quit -noprompt
