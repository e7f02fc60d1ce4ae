# DIETRA comparator array (dietra_array), drawn in Magic from the kit's own device procedures.
#
# Run from build/layout (mk/layout.mk does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/dietra_array.tcl
# Writes dietra_array.gds (and the .mag cells) into the current folder.
#
# Every size and count is in the table below: a resize is a re-run. The script places
# and wires this array only (straight straps on fixed tracks, no general router).
#
# Floorplan (y up):
#   copy rows A, B    2 x 14 PMOS sites: 15 copies, MPD's 8 fingers, 5 dummies (nwell),
#                     each site turned 90 degrees (fingers along x) to keep the rows short
#   Y channel         one met2 track per copy drain net Y0..Y14 and PD
#   cascode rows      15 copy cascodes (one per slot), MPD's 8 cascodes above (nwell)
#   sink slots        per group k (revision 3), bottom to top: XP[k], MC[k], MK[k] (two
#                     rows), the clamp band (MH[k] in its own n-well on C[k], ML[k]); C[k]
#                     is one met2 wire from MC[k]'s drains up to its cascode's, the same
#                     length for every k, that the keeper's and the clamp's source bars cross
#   strap band        one met1 strap per unit drain net (X0..X14, XM, PBI, VCP)
#   unit array        18 x 18 sites: 16 x 16 core (map below) in a ring of dummies;
#                     MIM capacitors (met3/met4) over it; to its right the bias rows and
#                     the capacitors that do not fit over the array
#   net columns       met3 columns at the right edge join each net's lines (VDD, VSS,
#                     IREF, VC, VK, VH, VL, VM, VCP, PB, PBI, XM, XR)
# Layers: devices and short wires on li/met1, tracks on met2, rises on met3, copy drain
# drops on met4; over the unit array met3/met4 belong to the MIM capacitors.
# Supplies: a met3 VSS sheet over the unit array (under the MIMs' bottom plates, which it
# joins) and the bias rows, tied to a met1/met2 mesh (a tap rail under every unit row, a
# met2 strap over every unit column); a met3 VDD sheet over each copy row, tied to every
# copy source strip; the keepers' drains on a met4 line.

# The drawing procedures (rect, vias, tap rails, lines, labels, the kit's device cells
# and their strips and gate pads) are shared with the core script.
source [file join [file dirname [file normalize [info script]]] magic_procs.tcl]

# ----------------------------------------------------------------------------------------
# TABLE (revision 3). W is the total width, as in the netlist; F the drawn finger width.
# ----------------------------------------------------------------------------------------
# unit: half-LSB sink, W/L 8/5 (revision 2: 4 x the first cut's area, R19)
set UNIT    {model nfet_01v8     w 8   l 5   nf 1}
# copy and MPD finger: lvt for headroom, WL 600 um2 for sigma(dI/I) <= 0.45 %
set COPY    {model pfet_01v8_lvt w 200 l 3   nf 10}
# copy cascode (and each of MPD's 8): gate VCP, the same device on MPD, so copies and MPD
# sit at one Vsd (R14); 10 um fingers
set CASC    {model pfet_01v8_lvt w 120 l 1   nf 12}
# group cascode MC[k] (lvt: VC under VDD at ss_cold) and keeper MK[k]: F um of width per
# unit of group current, the pedestal unit included (2k+1+extra fingers of F, extra = 1),
# so every group's X[k] and MNR's XM sit at one level and every keeper at one density;
# netgen merges the fingers into the netlist's single device. MK[k] (source on C[k],
# revision 3, R22) is drawn in two rows of half its fingers each, so the slots stay narrow.
set MC_F    {model nfet_01v8_lvt f 2 l 0.5 extra 1}
set MK_F    {model nfet_01v8     f 4 l 1   extra 1}
# pedestal sink XP[k]: one unit (0.5 LSB, R23), the unit's own W and L
set XP      {model nfet_01v8 w 8 l 5 nf 1}
# high clamp MH[k] (R23): lvt PMOS, source and bulk on C[k] (its own n-well, tapped to
# C[k]), gate VH, drain L[k]; its limit source ML[k] (gate VL, source VSS). The same for
# every k; their W may still move by 2x while the circuit is tuned: placement follows.
set MH      {model pfet_01v8_lvt w 20 l 2   nf 2}
set ML      {model nfet_01v8     w 3  l 1.5 nf 1}
set NGROUPS 15
set MCR_UNITS 2
# longest drawn finger of the clamp and the bias devices: a wider device is drawn with more
# fingers than the netlist's nf (netgen merges them), so the rows keep their height when a
# size is doubled
set FMAX 10
# bias devices: name model W L nf  S G D. MCR: MNR's cascode, MCR_UNITS fingers of MC's,
# MCD one (both follow MC_F). X level:
# MXF (wide lvt follower from NB, weak inversion) over MXS sets XR; MCD stacks VC on it.
# MRN/MRP: the INV1 replica (VM), drawn one above the other (the first of each row, N row
# top-aligned). MKD sets VK = VM + Vgs; MHD (own n-well on VM, BIAS_W) sets VH = VM - Vsg,
# sunk by MHS from NB; MLD is the limit line's diode, fed by MBP4. MBP mirrors the two bias
# units into MBP2 (VC), MBP3 (VK) and MBP4 (VL); MVP is the copy-cascode bias diode on VCP,
# fed by the third bias unit.
set BIAS_N [subst {
  {MRN nfet_01v8     2    0.15 1  VSS VM   VM}
  {MCR nfet_01v8_lvt [expr {$MCR_UNITS*[dget $MC_F f]}] [dget $MC_F l] $MCR_UNITS XM VC IREF}
  {MCD nfet_01v8_lvt [dget $MC_F f] [dget $MC_F l] 1 XR VC VC}
  {MXF nfet_01v8_lvt 40   1    4  XR  IREF VDD}
  {MXS nfet_01v8     16   5    1  VSS IREF XR}
  {MKD nfet_01v8     160  1    16 VM  VK   VK}
  {MHS nfet_01v8     0.42 13   1  VSS IREF VH}
  {MLD nfet_01v8     2    1.5  1  VSS VL   VL}
}]
set BIAS_P {
  {MRP  pfet_01v8     1    0.15 1  VDD VM  VM}
  {MBP  pfet_01v8_lvt 8    2    1  VDD PBI PBI}
  {MBP2 pfet_01v8_lvt 4    2    1  VDD PBI VC}
  {MBP3 pfet_01v8_lvt 0.42 20   1  VDD PBI VK}
  {MBP4 pfet_01v8_lvt 4    2    1  VDD PBI VL}
  {MVP  pfet_01v8_lvt 1    2    1  VDD VCP VCP}
}
# PMOS whose bulk is its source, not VDD: a row of its own n-well, tapped to that source
set BIAS_W {
  {MHD  pfet_01v8_lvt 40   2    4  VM  VH  VH}
}
# bias-line MIM capacitors (top plate net, w, l); bottom plates on VSS; 8 x 5 pF on NB,
# 5 pF on VC, 2.5 pF on VK, VH and VCP
set MIMS {
  {CNB0 IREF 50 50} {CNB1 IREF 50 50} {CNB2 IREF 50 50} {CNB3 IREF 50 50}
  {CNB4 IREF 50 50} {CNB5 IREF 50 50} {CNB6 IREF 50 50} {CNB7 IREF 50 50}
  {CVC VC 50 50} {CVK VK 35 35} {CVH VH 35 35} {CVCP VCP 35 35}
}
# unit map, core 16 x 16, top row first. 0-9, a-e: group 0..14 (drain X[k]);
# M: MNR (XM), P: bias units on PBI, V: bias unit on VCP, '.': dummy. Every group is
# point-symmetric about the centre but for one unit; each group's centroid lies within
# half a pitch of the centre in x and in y; at most 6 drain nets in any column.
set UMAP {
  ....3Pbcc56.....
  ..21ba7997a332..
  ce8edddeeddbe8ec
  489baa7997adb989
  ce86b6544b7a68ec
  ce5eddd99ddbe5ec
  c48baa7ce7adb8ac
  dcc8b451M3676beV
  eea6662M055b9cdd
  ca8bda7ec7aab84c
  ce5ebdd99ddde5ec
  ce86a7b4456b68ec
  989bda7997aab984
  ce8ebddeeddde8ec
  ..233a7997ab12..
  .....65ccbP3....
}
# copy rows, B (top) then A; 0-9, a-e: copy k; P: MPD finger; E, D: dummy copy.
# MPD's fingers point-symmetric about the centre; the largest k nearest the centre.
set CMAP {
  {E 0 P 6 a P e b P 7 3 P 2 E}
  {E 1 P 5 9 P d c P 8 4 P D E}
}
# revision 4: MPD's drain bar (met4 width in um: 2.6 mA at 16 LSB, 20 uA, against the kit's 6.8 mA/um
# at Tj 90 C) and the height of the
# channel left for the core's gain stages between the clamp band and the cascode rows
set PB_BAR_W 6.0
set SRC_STEP 2.0    ;# copy and MPD fingers: a source via stack every SRC_STEP um along each strip
set VDD_PITCH 3.0   ;# grid of the VDD plate's via stacks over the copy rows
set GAINCH 20.0
set TRACKS 6        ;# met2 tracks beside each unit column (the map's largest net count)
set PITCH_TR 0.6    ;# track pitch (tracks 0.2 wide, 0.4 apart: less X[k] capacitance)

mkdev unit [dget $UNIT model] [dget $UNIT w] [dget $UNIT l] 1
mkdev copy [dget $COPY model] [expr {[dget $COPY w]/[dget $COPY nf]}] [dget $COPY l] [dget $COPY nf]
mkdev casc [dget $CASC model] [expr {[dget $CASC w]/[dget $CASC nf]}] [dget $CASC l] [dget $CASC nf]
mkdev xp   [dget $XP model] [dget $XP w] [dget $XP l] 1
proc nfdrawn {w nf} {global FMAX; return [expr {max($nf, int(ceil($w/double($FMAX) - 1e-9)))}]}
set nfh [nfdrawn [dget $MH w] [dget $MH nf]]
mkdev mh   [dget $MH model] [expr {double([dget $MH w])/$nfh}] [dget $MH l] $nfh
# ML is drawn with one finger (drain strip to the L bar, source strip to the tap rail)
if {[dget $ML nf] != 1 || [dget $ML w] > $FMAX} {error "ML: drawn as one finger of at most $FMAX um"}
mkdev ml   [dget $ML model] [dget $ML w] [dget $ML l] 1
for {set k 0} {$k < $NGROUPS} {incr k} {
    mkdev mc$k [dget $MC_F model] [dget $MC_F f] [dget $MC_F l] [expr {2*$k+1+[dget $MC_F extra]}]
    # MK[k] in two rows of fingers (the larger half below), so the slots stay narrow
    set nk [expr {2*$k+1+[dget $MK_F extra]}]
    set NKA($k) [expr {($nk+1)/2}]; set NKB($k) [expr {$nk - $NKA($k)}]
    mkdev mka$k [dget $MK_F model] [dget $MK_F f] [dget $MK_F l] $NKA($k)
    if {$NKB($k) > 0} {mkdev mkb$k [dget $MK_F model] [dget $MK_F f] [dget $MK_F l] $NKB($k)}
}
foreach d [concat $BIAS_N $BIAS_P $BIAS_W] {
    lassign $d name model w l nf
    set nf [nfdrawn $w $nf]
    mkdev $name $model [expr {double($w)/$nf}] $l $nf
}
foreach c $MIMS {
    lassign $c name net w l
    set key mim${w}x$l
    if {![info exists DEV($key,cell)]} {
        # the generator's dialog limits a MIM to 30 um; the draw procedure takes 50
        set DEV($key,cell) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    }
}

units microns
foreach key [array names DEV *,cell] {
    set key [string range $key 0 end-5]
    if {![string match mim* $key]} {readgeom $key} else {
        load $DEV($key,cell); select top cell; set DEV($key,bb) [box values]
    }
}

cellname create dietra_array
load dietra_array
box values 0 0 0 0


# net columns at the right edge: every net's horizontal lines run to its column (met3)
set NETCOLS {VSS VDD IREF VC VK VH VL VM VCP PB PBI XM XR}
array set NETSPAN {}
proc tocol {net y layer xfrom} {
    # a horizontal line of net at height y on layer (1 = met1, 2 = met2) runs from xfrom
    # to the net's column; drawn once the columns' place is known
    global TOCOL
    lappend TOCOL [list $net $y $layer $xfrom]
}
set TOCOL {}

# ----------------------------------------------------------------------------------------
# unit array
# ----------------------------------------------------------------------------------------
lassign $DEV(unit,bb) a b c d
set UW [expr {$c-$a}]; set UH [expr {$d-$b}]
set PX [r5 [expr {$UW + 0.4 + $TRACKS*$PITCH_TR}]]
set PY [r5 [expr {$UH + 1.7}]]
set NS 18
set AW [expr {$NS*$PX}]
set AH [expr {$NS*$PY}]
# label of site (col i, row j), ring included
proc site {i j} {
    global UMAP
    if {$i == 0 || $j == 0 || $i == 17 || $j == 17} {return .}
    set row [lindex $UMAP [expr {16 - $j}]]
    return [string index $row [expr {$i-1}]]
}
proc drainnet {lab} {
    switch -- $lab {
        M {return XM} P {return PBI} V {return VCP} . {return VSS}
        default {return X[scan $lab %x]}
    }
}
# check the map: counts per group
array set CNT {}
for {set i 1} {$i <= 16} {incr i} {for {set j 1} {$j <= 16} {incr j} {
    set n [drainnet [site $i $j]]; if {[info exists CNT($n)]} {incr CNT($n)} else {set CNT($n) 1}
}}
for {set k 0} {$k < $NGROUPS} {incr k} {
    if {$CNT(X$k) != 2*$k+1} {error "unit map: group $k has $CNT(X$k) units, want [expr {2*$k+1}]"}
}
if {$CNT(XM) != $MCR_UNITS || $CNT(PBI) != 2 || $CNT(VCP) != 1} {error "unit map: bias/MNR counts"}
puts "unit map: [expr {256 - $CNT(VSS)}] active units, $CNT(VSS) core dummies, [expr {324-256}] ring dummies"
# centroid of each drain net, in pitches from the array centre (x, y)
set cen ""
foreach n [lsort [array names CNT]] {
    if {$n eq "VSS"} continue
    set sx 0; set sy 0
    for {set i 1} {$i <= 16} {incr i} {for {set j 1} {$j <= 16} {incr j} {
        if {[drainnet [site $i $j]] eq $n} {set sx [expr {$sx + $i - 8.5}]; set sy [expr {$sy + $j - 8.5}]}
    }}
    set cx [expr {double($sx)/$CNT($n)}]; set cy [expr {double($sy)/$CNT($n)}]
    if {[string match X* $n] || $n eq "XM"} {
        if {abs($cx) > 0.5 || abs($cy) > 0.5} {error "unit map: $n centroid ($cx, $cy) pitches off centre"}
    }
    append cen [format " %s(%+.2f,%+.2f)" $n $cx $cy]
}
puts "centroids (x, y in pitches):$cen"

# straps above the array, one per drain net
set STRAPNETS {}
for {set k 0} {$k < $NGROUPS} {incr k} {lappend STRAPNETS X$k}
lappend STRAPNETS XM PBI VCP
set SB0 [expr {$AH + 1.3}]
array set STRAPY {}
set s 0
foreach n $STRAPNETS {set STRAPY($n) [expr {$SB0 + $s*$PITCH_TR}]; incr s}
set SBTOP [expr {$SB0 + [llength $STRAPNETS]*$PITCH_TR + 0.3}]
array set STRAPX {}
foreach n $STRAPNETS {set STRAPX($n,a) 1e9; set STRAPX($n,b) -1e9}
proc strapuse {n x} {
    global STRAPX
    set STRAPX($n,a) [expr {min($STRAPX($n,a),$x)}]; set STRAPX($n,b) [expr {max($STRAPX($n,b),$x)}]
}

# left edge straps: IREF (gate lines) outer, VSS inner
set XIREF -2.0
array set colnets {}
set XVSSL -0.9
for {set j 0} {$j < $NS} {incr j} {
    set y0 [expr {$j*$PY}]
    # VSS rail with its substrate tap, under every row
    taprail p [expr {$XVSSL-.5}] [expr {$AW+.3}] [expr {$y0+.3}]
    v1 $XVSSL [expr {$y0+.3}]
    # IREF gate line above the row (core rows only)
    set yg [expr {$y0 + 0.9 + $UH + 0.4}]
    if {$j >= 1 && $j <= 16} {
        hline metal1 [expr {$XIREF-.2}] [expr {$AW-.3}] $yg 0.3
        v1 $XIREF $yg
    }
    # columns
    for {set i 0} {$i < $NS} {incr i} {
        set lab [site $i $j]
        set d [place unit [expr {$i*$PX}] [expr {$y0+0.9}]]
        lassign [dict get $d s] sS sD
        lassign $sS xs ysl ysh
        lassign $sD xd ydl ydh
        lassign [dict get $d g] gx1 gx2 gy1 gy2
        # source down to the rail
        rect metal1 [expr {$xs-.115}] [expr {$y0+.3}] [expr {$xs+.115}] [expr {$ysl+.1}]
        if {$lab eq "."} {
            # dummy: drain to the rail, gate pad joined to the source strip
            rect metal1 [expr {$xd-.115}] [expr {$y0+.3}] [expr {$xd+.115}] [expr {$ydl+.1}]
            rect metal1 [expr {$xs-.115}] [expr {$ysh-.3}] [expr {$gx1+.3}] [expr {$gy2+.03}]
        } else {
            # gate pad up to the IREF line
            set xm [expr {($gx1+$gx2)/2.}]
            rect metal1 [expr {$xm-.15}] [expr {$gy1}] [expr {$xm+.15}] [expr {$yg}]
            # drain: met1 stub at mid height to this column's track for its net
            set net [drainnet $lab]
            lappend colnets($i) $net
            set UNITAT($i,$j) [list $net [expr {($ydl+$ydh)/2.}] $xd]
        }
    }
}
# tracks: per column, one met2 track per drain net, from its lowest unit up to the strap
for {set i 1} {$i <= 16} {incr i} {
    set nets [lsort -unique $colnets($i)]
    if {[llength $nets] > $TRACKS} {error "column $i needs [llength $nets] tracks"}
    set t 0
    foreach n $nets {
        set xt [expr {$i*$PX + $UW + 0.4 + $t*$PITCH_TR}]
        set ylo 1e9
        for {set j 1} {$j <= 16} {incr j} {
            if {![info exists UNITAT($i,$j)]} continue
            lassign $UNITAT($i,$j) nn ym xd
            if {$nn ne $n} continue
            set ylo [expr {min($ylo,$ym)}]
            hline metal1 [expr {$xd-.115}] [expr {$xt+.18}] $ym 0.3
            v1 $xt $ym
        }
        vline metal2 $xt [expr {$ylo-.18}] [expr {$STRAPY($n)+.18}] 0.2
        v1 $xt $STRAPY($n)
        strapuse $n $xt
        incr t
    }
}
# VSS mesh: a met2 strap over the middle of every unit column, via1 on every rail
for {set i 0} {$i < $NS} {incr i} {
    set xc [expr {$i*$PX + $UW/2.}]
    vline metal2 $xc 0 [expr {($NS-1)*$PY+.6}] 1.0
    for {set j 0} {$j < $NS} {incr j} {v1 $xc [expr {$j*$PY+.3}]}
}
# left straps
vline metal2 $XIREF [expr {$PY}] [expr {$SBTOP + 2.5}] 0.4
vline metal2 $XVSSL 0 [expr {$SBTOP + 1.2}] 0.6
# top VSS rail closing the array
taprail p [expr {$XVSSL-.5}] [expr {$AW+.3}] [expr {$NS*$PY+.3}]
v1 $XVSSL [expr {$NS*$PY+.3}]
for {set i 0} {$i < $NS} {incr i} {
    set xc [expr {$i*$PX + $UW/2.}]
    vline metal2 $xc [expr {($NS-1)*$PY}] [expr {$NS*$PY+.6}] 1.0
    v1 $xc [expr {$NS*$PY+.3}]
}

# ----------------------------------------------------------------------------------------
# sink slots (revision 3), per group k, bottom to top: XP[k] and MC[k] on X[k]; the keeper
# MK[k] in two rows; the clamp band (MH[k] in its own n-well on C[k], ML[k] beside it); the
# copy cascode. C[k] is one vertical met2 wire from MC[k]'s drain bar to the cascode's,
# the same length for every k, and every C[k] device (MK's sources, MH's sources and well
# tap) joins it on a met2 bar that crosses it: only C[k] swings, so its wiring is kept to
# that wire and the devices' own bars. X[k] stays below MC[k] (a short met3 rise).
# ----------------------------------------------------------------------------------------
set HMK 0; for {set k 0} {$k < $NGROUPS} {incr k} {set HMK [expr {max($HMK,[bbh mka$k])}]}
set HMC 0; for {set k 0} {$k < $NGROUPS} {incr k} {set HMC [expr {max($HMC,[bbh mc$k])}]}
set HMH [expr {max([bbh mh],[bbh ml])}]
set YK [expr {$SBTOP + 1.5}]           ;# VSS tap rail (XP's source)
set YXP [expr {$YK + 0.9}]
set YI [expr {$YXP + [bbh xp] + 0.4}]  ;# IREF line (XP's gate)
set YMB [expr {$YI + 0.7}]             ;# MC's source bar (X)
set YMC [expr {$YMB + 0.6}]
set YVC [expr {$YMC + $HMC + 0.4}]     ;# VC line
set YPT2 [expr {$YVC + 0.75}]          ;# tap rail (latch-up: every ndiff within 15 um of a tap)
set YV [expr {$YPT2 + 0.8}]            ;# VDD line: keeper drains, lower row
set YMK [expr {$YV + 0.75}]
set YVK [expr {$YMK + $HMK + 0.4}]
set YV2 [expr {$YVK + 0.7}]            ;# VDD line, upper row
set YMK2 [expr {$YV2 + 0.75}]
set YVK2 [expr {$YMK2 + $HMK + 0.4}]
set YPT3 [expr {$YVK2 + 0.75}]         ;# tap rail: ML's source, the upper keeper row's tap
set YL [expr {$YPT3 + 0.75}]           ;# L[k] bars (met1)
set YMH [expr {$YL + 0.6}]
set YVH [expr {$YMH + $HMH + 0.4}]     ;# VH line (clamp gates)
set YVL [expr {$YVH + 0.7}]            ;# VL line (limit gates, met2 over VH)
set YKTOP [expr {$YVL + 0.15}]
# free x for a via stack in the strap band (away from the unit tracks)
proc freex {x} {
    global PX UW TRACKS PITCH_TR
    for {set i 1} {$i <= 16} {incr i} {
        set a [expr {$i*$PX + $UW + 0.4 - 0.7}]
        set b [expr {$i*$PX + $UW + 0.4 + ($TRACKS-1)*$PITCH_TR + 0.7}]
        if {$x > $a && $x < $b} {return [freex [expr {$b + 0.05}]]}
    }
    return $x
}
set x0 0.5
array set MCD {}
set SLOTMID {}
for {set k 0} {$k < $NGROUPS} {incr k} {
    set n X$k
    set SLOTX($k) $x0
    # XP[k]: left strip drain (X), right strip source (VSS rail)
    set dxp [place xp $x0 $YXP]
    lassign [dict get $dxp s] s0 s1
    lassign $s1 xs ysl
    rect metal1 [expr {$xs-.115}] [expr {$YK+.3}] [expr {$xs+.115}] [expr {$ysl+.1}]
    lassign [upbar [list $s0]] a b yxp
    set xs0 [lindex $s0 0]
    lassign [dict get $dxp g] gx1 gx2 gy1 gy2
    set xm [expr {($gx1+$gx2)/2.}]
    rect metal1 [expr {$xm-.15}] $gy1 [expr {$xm+.15}] $YI
    # MC[k]: even strips source (X, met1 bar below, out to the X rise), odd strips drain
    # (C, met2 bar), gate VC
    set dmc [place mc$k $x0 $YMC]
    downbar [pick $dmc 0] $YMB [expr {$xs0-.3}]
    lassign [upbar [pick $dmc 1]] a b ymc
    gatebar $dmc
    lassign [dict get $dmc g] gx1 gx2 gy1 gy2
    set xm [expr {($gx1+$gx2)/2.}]
    rect metal1 [expr {$xm-.15}] $gy1 [expr {$xm+.15}] $YVC
    # C[k] rises from MC's middle drain strip
    set dst [pick $dmc 1]
    set xcd [lindex [lindex $dst [expr {[llength $dst]/2}]] 0]
    set MCD($k) [list $xcd $ymc]
    set xright [lindex [dict get $dmc bb] 2]
    # MK[k], two rows: odd strips drain (VDD line below), even strips source (C: a met2 bar
    # across the C wire), gate to the VK line above
    foreach key [list mka$k mkb$k] yd [list $YMK $YMK2] yvd [list $YV $YV2] yvk [list $YVK $YVK2] {
        if {![info exists DEV($key,cell)]} continue
        set dmk [place $key $x0 $yd]
        downbar [pick $dmk 1] $yvd
        # the bar at mid-finger, away from the gate bar (less C[k]-VK coupling)
        set s0 [lindex [dict get $dmk s] 0]
        upbar [pick $dmk 0] [expr {$xcd-.15}] [expr {$xcd+.15}] [expr {([lindex $s0 1]+[lindex $s0 2])/2.}]
        gatebar $dmk
        lassign [dict get $dmk g] gx1 gx2 gy1 gy2
        set xm [expr {($gx1+$gx2)/2.}]
        rect metal1 [expr {$xm-.15}] $gy1 [expr {$xm+.15}] $yvk
        set xright [expr {max($xright,[lindex [dict get $dmk bb] 2])}]
    }
    # clamp band: MH[k] centred on the C wire (or at the slot's left, its well tap left of
    # it), ML[k] to its right. MH: outer strips source (C, met2 bar across the C wire, and
    # the well tap), middle strip drain (L, met1 bar below to ML's left strip); ML: right
    # strip source (tap rail below), gate over VH to VL by a met2 jumper.
    set xmh [expr {max($x0 + 1.0, $xcd - [bbw mh]/2.)}]
    set dmh [place mh $xmh $YMH]
    lassign [dict get $dmh bb] hx1 hy1 hx2 hy2
    set xtap [expr {$hx1 - 0.5}]
    set ya [expr {$hy1 + 0.3}]; set yb [expr {$hy2 - 0.3}]
    rect nsubdiff [expr {$xtap-.25}] $ya [expr {$xtap+.25}] $yb
    rect nsubdiffcont [expr {$xtap-.085}] [expr {$ya+.2}] [expr {$xtap+.085}] [expr {$yb-.2}]
    rect locali [expr {$xtap-.17}] [expr {$ya+.12}] [expr {$xtap+.17}] [expr {$yb-.12}]
    rect viali [expr {$xtap-.085}] [expr {$ya+.3}] [expr {$xtap+.085}] [expr {$yb-.3}]
    rect metal1 [expr {$xtap-.15}] [expr {$ya+.2}] [expr {$xtap+.15}] [expr {$yb-.2}]
    rect nwell [expr {$xtap-.45}] $hy1 $hx2 $hy2
    set hs [pick $dmh 0]
    lassign [upbar $hs [expr {min($xtap,$xcd)-.15}] [expr {$xcd+.15}]] a b yhu
    v1 $xtap $yhu
    set dml [place ml [expr {$hx2 + 1.0}] $YMH]
    lassign [dict get $dml s] m0 m1
    downbar [concat [pick $dmh 1] [list $m0]] $YL
    lassign $m1 xs ysl
    rect metal1 [expr {$xs-.115}] [expr {$YPT3+.3}] [expr {$xs+.115}] [expr {$ysl+.1}]
    gatebar $dmh
    lassign [dict get $dmh g] gx1 gx2 gy1 gy2
    set xm [expr {($gx1+$gx2)/2.}]
    rect metal1 [expr {$xm-.15}] $gy1 [expr {$xm+.15}] $YVH
    set yg [gatebar $dml]
    lassign [dict get $dml g] gx1 gx2 gy1 gy2
    set xm [expr {($gx1+$gx2)/2.}]
    v1 $xm $yg
    vline metal2 $xm $yg $YVL 0.3
    v1 $xm $YVL
    set xright [expr {max($xright,[lindex [dict get $dml bb] 2])}]
    # X rise (met3) on XP's drain strip from the strap band to MC's source bar
    set xf [freex $xs0]
    stack $xf $STRAPY($n) 1 3
    strapuse $n $xf
    if {$xf != $xs0} {rect metal3 [expr {$xs0-.25}] [expr {$STRAPY($n)-.25}] [expr {$xf+.25}] [expr {$STRAPY($n)+.25}]}
    vline metal3 $xs0 [expr {$STRAPY($n)-.2}] [expr {$YMB+.2}] 0.4
    v2 $xs0 $yxp
    stack $xs0 $YMB 1 3
    set w [expr {max([bbw xp],[bbw casc],$xright - $x0)}]
    # the keepers' VDD stacks (met1 to met4): mid-slot, clear of the C wire
    set xst [expr {$x0 + $w/2. + 0.8}]
    if {abs($xst - $xcd) < 1.2} {set xst [expr {$xcd + 1.2}]}
    lappend SLOTMID $xst
    set x0 [expr {$x0 + $w + 1.5}]
}
set XKEND $x0
# straps
foreach n $STRAPNETS {
    if {[string match X\[0-9\]* $n]} {hline metal1 [expr {$STRAPX($n,a)-.2}] [expr {$STRAPX($n,b)+.2}] $STRAPY($n) 0.3}
}
# left straps up to the slots' VSS rail and IREF line
vline metal2 $XVSSL [expr {$SBTOP}] [expr {$YK+.5}] 0.6
v1 $XVSSL [expr {$YK+.3}]
vline metal2 $XIREF [expr {$SBTOP}] [expr {$YI+.2}] 0.4
v1 $XIREF $YI

# ----------------------------------------------------------------------------------------
# cascode rows (nwell): copy cascode k in slot k, its drains on a met1 bar that reaches
# over MC[k]'s middle drain, so C[k] is the same short vertical met2 wire for every k;
# above them MPD's cascodes (drains on PB); gates on VCP; nwell tapped to VDD above
# ----------------------------------------------------------------------------------------
# the gain channel (revision 4): left empty here for the core's 15 gain stages and their T[k]
# tracks (layout/dietra_core.tcl); every C[k] wire crosses it to its cascode's drain bar
set YG0 [expr {$YKTOP + 1.0}]
set YG1 [expr {$YG0 + $GAINCH}]
set YC [expr {$YG1 + 1.0}]
set WC [bbw casc]
set HC [bbh casc]
array set CRISE {}
set RISES {}
set YCD [expr {$YC - 0.25}]   ;# the C via clear of the cascode's source strips
set RX1 {}
for {set k 0} {$k < $NGROUPS} {incr k} {
    lassign $MCD($k) xcd ymc
    set d [place casc $SLOTX($k) $YC]
    set CS($k) $d
    lassign [downbar [pick $d 1] $YCD [expr {$xcd-.2}] [expr {$xcd+.2}]] xa xb
    # the bar as tall as the via's pad, so no notch is left between pad and strips
    hline metal1 $xa $xb $YCD 0.4
    v1 $xcd $YCD
    vline metal2 $xcd $ymc $YCD 0.3
    lab C$k metal2 $xcd [expr {($ymc+$YCD)/2.}]
    set CWIRE [expr {$YCD - $ymc}]
    # sources (Y[k]) to a met2 bar; the rise leaves from the first source strip
    lassign [upbar [pick $d 0]] a b yu
    set xr [lindex [lindex [dict get $d s] 0] 0]
    set CRISE($k) [list $xr $yu]
    lappend RX1 $xr
}
set YVCP1 [expr {$YC + $HC + 0.4}]
set YNT1 [expr {$YVCP1 + 0.8}]
set YC2 [expr {$YNT1 + 1.0}]
set YVCP2 [expr {$YC2 + $HC + 0.4}]
set NMPD [llength [lsearch -all [concat {*}$CMAP] P]]
for {set f 0} {$f < $NMPD} {incr f} {
    set d [place casc [expr {0.5 + $f*($WC+1.5)}] $YC2]
    set CS(P$f) $d
    downbar [pick $d 1] [expr {$YC2 - 0.1}]
    lassign [upbar [pick $d 0]] a b yu
    # PD rise from a source strip clear of the copy cascodes' rises below
    set xr ""
    foreach st [pick $d 0] {
        set x [lindex $st 0]; set ok 1
        foreach r $RX1 {if {abs($x-$r) < 1.0} {set ok 0}}
        if {$ok} {set xr $x; break}
    }
    if {$xr eq ""} {error "MPD cascode $f: no source strip clear of the rises"}
    set CRISE(P$f) [list $xr $yu]
}
set XCEND 0
foreach key [array names CS] {
    set d $CS($key)
    set XCEND [expr {max($XCEND,[lindex [dict get $d bb] 2] + 1.0)}]
    gatebar $d
    lassign [dict get $d g] gx1 gx2 gy1 gy2
    set xm [expr {($gx1+$gx2)/2.}]
    if {[string match P* $key]} {set yl $YVCP2} else {set yl $YVCP1}
    rect metal1 [expr {$xm-.15}] $gy1 [expr {$xm+.15}] $yl
}
# MPD cascodes' drains (R31, revision 4): MPD's whole current, up to 16 LSB through each of
# its fingers (2.6 mA at 20 uA), on a wide met4 bar (PB_BAR_W) fed at its left end, the
# Kelvin point KPB: the PB port, where the input's current enters. The current leaves the
# bar through a via stack on every drain strip of MPD's cascodes (clear of the copy cascodes'
# met3 rises). The gates of the copies and of MPD's fingers hang on a met2 column that leaves
# KPB and carries no DC current (below, with the copy rows); nothing else joins the bar, so no
# gate tap sees the bar's drop.
set d0 $CS(P0)
set YPBB [expr {$YC2 - 0.1}]
set XPBK -1.5
set XPBE [lindex [dict get $CS(P[expr {$NMPD-1}]) bb] 2]
hline metal1 [lindex [lindex [dict get $d0 s] 1] 0] $XPBE $YPBB 0.3
hline metal4 $XPBK $XPBE $YPBB $PB_BAR_W
set npbv 0
for {set f 0} {$f < $NMPD} {incr f} {
    foreach st [pick $CS(P$f) 1] {
        set x [lindex $st 0]; set ok 1
        foreach r $RX1 {if {abs($x-$r) < 1.0} {set ok 0}}
        if {$ok} {stack $x $YPBB 1 4; incr npbv}
    }
}
if {$npbv < 2*$NMPD} {error "PB bar: only $npbv via stacks to MPD's cascodes"}
stack $XPBK $YPBB 2 4
set xv1 0.5
hline metal1 $xv1 $XCEND $YVCP1 0.3
tocol VCP $YVCP1 1 $XCEND
hline metal1 $xv1 $XCEND $YVCP2 0.3
tocol VCP $YVCP2 1 $XCEND
set YVCP $YVCP2
# nwell tap between the two cascode rows (latch-up: every pdiff within 15 um of a tap)
taprail n $xv1 $XCEND $YNT1
tocol VDD $YNT1 1 $XCEND
set YNT [expr {$YVCP + 0.8}]
set YCWELL [expr {$YC - 0.3}]

# ----------------------------------------------------------------------------------------
# Y channel and copy rows
# ----------------------------------------------------------------------------------------
set YY0 [expr {$YNT + 1.3}]
proc ytrack {lab} {
    global YY0 PITCH_TR NGROUPS
    if {$lab eq "P"} {return [expr {$YY0 + $NGROUPS*$PITCH_TR}]}
    return [expr {$YY0 + [scan $lab %x]*$PITCH_TR}]
}
array set YSPAN {}
proc yuse {t x} {
    global YSPAN
    if {![info exists YSPAN($t,a)]} {set YSPAN($t,a) $x; set YSPAN($t,b) $x}
    set YSPAN($t,a) [expr {min($YSPAN($t,a),$x)}]; set YSPAN($t,b) [expr {max($YSPAN($t,b),$x)}]
}
# cascode rises
foreach key [array names CS] {
    lassign $CRISE($key) xr yu
    if {[string match P* $key]} {set lab P} else {set lab [format %x $key]}
    set yt [ytrack $lab]
    v2 $xr $yu
    vline metal3 $xr $yu $yt 0.4
    v2 $xr $yt
    yuse $yt $xr
    lappend RISES [list $xr $yt]
}
set YPA [expr {$YY0 + ($NGROUPS+1)*$PITCH_TR + 1.0}]
# Copy sites are drawn as two subcells in the device's own frame (fingers vertical, gate
# pads on top) and placed turned 90 degrees clockwise, so that the fingers lie along x and
# a row of 14 sites is about as wide as the sink slots. In the turned frame: gate bar on
# the site's right (to the PB line above the row), sources to a met1 bar on its left (to
# the VDD tap rail below the row), drains to a met2 bar beside the gate bar.
# site frame -> top frame for a site placed at (X0, Y0): x = X0 + (ly - ly1), y = Y0 + (lx2 - lx)
proc sitecell {name dummy} {
    global SITE
    cellname create $name
    load $name
    set d [place copy 0 0]
    lassign [dict get $d bb] bx1 by1 bx2 by2
    set yg [gatebar $d]
    set yv [expr {$by1 - 0.2}]
    if {$dummy} {
        lassign [downbar [pick $d all] $yv] va vb
        set s0 [lindex [dict get $d s] 0]
        lassign [dict get $d g] gx1 gx2 gy1 gy2
        rect metal1 [expr {[lindex $s0 0]-.115}] [expr {[lindex $s0 2]-.3}] [expr {$gx1+.3}] [expr {$gy2+.03}]
        set SITE($name,d) {}
    } else {
        lassign [downbar [pick $d 0] $yv] va vb
        set SITE($name,d) [upbar [pick $d 1]]
    }
    lassign [dict get $d g] gx1 gx2 gy1 gy2
    set SITE($name,g) [list $gx1 $yg]
    set SITE($name,v) [list $vb $yv]
    set SITE($name,sx) {}
    foreach st [pick $d 0] {lappend SITE($name,sx) [lindex $st 0]}
    set SITE($name,ss) [pick $d 0]
    select top cell
    set SITE($name,bb) [box values]
}
sitecell dietra_copy_site 0
sitecell dietra_copy_dummy 1
load dietra_array
proc s2t {name X0 Y0 lx ly} {
    global SITE
    lassign $SITE($name,bb) lx1 ly1 lx2 ly2
    return [list [expr {$X0 + $ly - $ly1}] [expr {$Y0 + $lx2 - $lx}]]
}
lassign $SITE(dietra_copy_site,bb) lx1 ly1 lx2 ly2
set SW [expr {$ly2 - $ly1}]
set SH [expr {$lx2 - $lx1}]
set CPX [expr {$SW + 1.2}]
set XP0 1.5
set ncol [llength [lindex $CMAP 0]]
set XPEND [expr {$XP0 + $ncol*$CPX}]
set yrow $YPA
set rowi 0
set DROPSTACKS {}
set DROPM4 {}
set SRCSTACKS {}
set VDDPLANES {}
foreach row [lreverse $CMAP] {
    # rows bottom (A) first: tap rail, sites, PB line
    taprail n $XP0 $XPEND [expr {$yrow+.3}]
    tocol VDD [expr {$yrow+.3}] 1 $XPEND
    set Y0 [expr {$yrow + 1.0}]
    set ypb [expr {$Y0 + $SH + 0.5}]
    hline metal1 $XPBK $XPEND $ypb 0.3
    v1 $XPBK $ypb
    set YPBTOP $ypb
    tocol PB $ypb 1 $XPEND
    set i 0
    foreach lab $row {
        set X0 [expr {$XP0 + $i*$CPX}]
        incr i
        if {$lab eq "E" || $lab eq "D"} {set cn dietra_copy_dummy} else {set cn dietra_copy_site}
        box values [r5 $X0] [r5 $Y0] [r5 $X0] [r5 $Y0]
        getcell $cn 90
        # sources: the bar's lower end down to the tap rail
        lassign $SITE($cn,v) vb yv
        lassign [s2t $cn $X0 $Y0 $vb $yv] x y
        vline metal1 $x [expr {$yrow+.3}] [expr {$y+.15}] 0.3
        if {$cn eq "dietra_copy_dummy"} continue
        # sources also to the row's VDD plane (met3), on every source strip: at the bar's end
        # and (revision 4, R31) every SRC_STEP um along the strip, clear of the drain bar, so
        # a finger's own source drop stays small at any current (placed after the rows, clear
        # of the drain drops)
        lassign $SITE($cn,d) da db ydb
        foreach st $SITE($cn,ss) {
            lassign $st xs yl yh
            lassign [s2t $cn $X0 $Y0 $xs $yv] x y
            stack $x $y 1 3
            for {set ly [expr {$yl + 0.6}]} {$ly < $ydb - 0.9} {set ly [expr {$ly + $SRC_STEP}]} {
                lappend SRCSTACKS [s2t $cn $X0 $Y0 $xs $ly]
            }
        }
        # gate bar's upper end up to the PB line
        lassign $SITE($cn,g) gx1 yg
        lassign [s2t $cn $X0 $Y0 $gx1 $yg] x y
        vline metal1 $x [expr {$y-.15}] $ypb 0.3
        # drain bar: its lower end, then a met4 drop to the Y track (row B one pitch aside,
        # clear of row A's stacks), away from the cascode rises
        lassign $SITE($cn,d) da db yu
        lassign [s2t $cn $X0 $Y0 [expr {$db-.2}] $yu] xb yb
        set yt [ytrack $lab]
        if {$rowi == 0} {set offs {0 -1.2 -2.4 -3.6}} else {set offs {1.2 2.4 3.6 -2.4}}
        set xdrop ""
        foreach o $offs {
            set x [expr {$xb + $o}]; set ok 1
            foreach r $RISES {
                lassign $r xr ytr
                if {abs($x-$xr) < 1.0 && $ytr > $yt - 0.5} {set ok 0}
            }
            if {$ok} {set xdrop $x; break}
        }
        if {$xdrop eq ""} {error "copy site $lab: no drop free"}
        stack $xb $yb 2 4
        lappend DROPSTACKS [list $xb $yb]
        if {$xdrop != $xb} {hline metal4 $xb $xdrop $yb 0.5}
        vline metal4 $xdrop $yt $yb 0.5
        lappend DROPM4 [list [expr {min($xb,$xdrop)-.25}] [expr {$yb-.25}] [expr {max($xb,$xdrop)+.25}] [expr {$yb+.25}]]
        lappend DROPM4 [list [expr {$xdrop-.25}] [expr {$yt-.25}] [expr {$xdrop+.25}] [expr {$yb+.25}]]
        stack $xdrop $yt 2 4
        yuse $yt $xdrop
    }
    # nwell taps between the sites (and at both row ends), each on the rail below
    for {set i 0} {$i <= $ncol} {incr i} {
        set x [expr {$XP0 + $i*$CPX - 0.6}]
        set ya [expr {$Y0 + 0.5}]; set yb [expr {$Y0 + $SH - 0.5}]
        rect nsubdiff [expr {$x-.25}] $ya [expr {$x+.25}] $yb
        rect nsubdiffcont [expr {$x-.085}] [expr {$ya+.2}] [expr {$x+.085}] [expr {$yb-.2}]
        rect locali [expr {$x-.17}] [expr {$ya+.12}] [expr {$x+.17}] [expr {$yb-.12}]
        rect viali [expr {$x-.085}] [expr {$ya+.3}] [expr {$x+.085}] [expr {$yb-.3}]
        rect metal1 [expr {$x-.15}] [expr {$yrow+.3}] [expr {$x+.15}] [expr {$yb-.2}]
    }
    lappend VDDPLANES [list [expr {$Y0 + 0.3}] [expr {$Y0 + $SH - 0.3}]]
    set yrow [expr {$ypb + 0.5}]
    incr rowi
}
taprail n $XP0 $XPEND [expr {$yrow+.3}]
tocol VDD [expr {$yrow+.3}] 1 $XPEND
set YPTOP [expr {$yrow + 0.9}]
set nsrc 0
foreach st $SRCSTACKS {
    lassign $st x y; set ok 1
    foreach dp $DROPSTACKS {lassign $dp xd yd; if {abs($x-$xd) < 1.4 && abs($y-$yd) < 1.4} {set ok 0}}
    if {$ok} {stack $x $y 1 3; incr nsrc}
}
puts "copy rows: $nsrc source via stacks along the strips"
# the gates' PB column (met2, no DC current) from the Kelvin point up past both rows' PB lines;
# the rows' lines also meet at the right in the PB net column (gates only there too)
vline metal2 $XPBK [expr {$YPBB-.3}] [expr {$YPBTOP+.3}] 0.4
# Y tracks
foreach key [array names YSPAN *,a] {
    set yt [string range $key 0 end-2]
    hline metal2 [expr {$YSPAN($yt,a)-.2}] [expr {$YSPAN($yt,b)+.2}] $yt 0.3
}
# cascode row tap and one nwell over cascodes, Y channel and copies
taprail n $xv1 $XCEND $YNT
tocol VDD $YNT 1 $XCEND
rect nwell [expr {min($xv1,$XP0)-1.0}] $YCWELL [expr {max($XCEND,$XPEND)+0.5}] $YPTOP

# ----------------------------------------------------------------------------------------
# bias rows, right of the unit array: NMOS row (top-aligned, so MRN sits just under MRP),
# PMOS row (nwell on VDD), and the row of MHD in its own n-well on VM. Each device: sources
# (even strips) down to a band of met1 tracks below, gate and drain (odd strips) up to a
# band above; every track runs on to its net column. wellnet: the net whose source track
# is the row's tap rail (VSS for NMOS, the n-well's net for PMOS).
# ----------------------------------------------------------------------------------------
proc biasrow {devs x0 y0 kind {align bottom} {wellnet ""}} {
    global DEV
    set snets {}; set tnets {}
    foreach d $devs {
        lassign $d name model w l nf S G D
        if {[lsearch $snets $S] < 0} {lappend snets $S}
        if {[lsearch $tnets $G] < 0} {lappend tnets $G}
        if {[lsearch $tnets $D] < 0} {lappend tnets $D}
    }
    # bottom band
    set yb [expr {$y0 + 0.6}]
    array set TY {}
    foreach n $snets {set SY($n) $yb; set yb [expr {$yb + 0.9}]}
    set ydev [expr {$yb + 0.6}]
    set hmax 0
    foreach d $devs {set hmax [expr {max($hmax,[bbh [lindex $d 0]])}]}
    set x $x0
    set places {}
    foreach d $devs {
        lassign $d name
        set yd $ydev
        if {$align eq "top"} {set yd [expr {$ydev + $hmax - [bbh $name]}]}
        lappend places [place $name $x $yd]
        set x [expr {$x + [bbw $name] + 2.5}]
    }
    set xend $x
    set yt [expr {$ydev + $hmax + 0.6}]
    foreach n $tnets {set TY($n) $yt; set yt [expr {$yt + 0.6}]}
    foreach n $snets {
        if {$wellnet eq ""} {set wellnet [expr {$kind eq "n" ? "VSS" : "VDD"}]}
        if {$n eq $wellnet} {
            taprail [expr {$kind eq "n" ? "p" : "n"}] [expr {$x0-1.0}] $xend $SY($n)
        } else {
            hline metal1 [expr {$x0-1.0}] $xend $SY($n) 0.3
        }
        tocol $n $SY($n) 1 $xend
    }
    foreach n $tnets {hline metal1 [expr {$x0-1.0}] $xend $TY($n) 0.3; tocol $n $TY($n) 1 $xend}
    foreach d $devs pl $places {
        lassign $d name model w l nf S G D
        lassign [dict get $pl bb] bx1 by1 bx2 by2
        # sources
        set ydb [expr {$by1 - 0.3}]
        lassign [downbar [pick $pl 0] $ydb [expr {$bx1-.6}]] xa xb
        v1 [expr {$bx1-.45}] $ydb
        vline metal2 [expr {$bx1-.45}] [expr {$SY($S)-.18}] $ydb 0.3
        v1 [expr {$bx1-.45}] $SY($S)
        # gate: bar extended left past the device, up to its track
        set yg [gatebar $pl [expr {$bx1-.6}]]
        v1 [expr {$bx1-.45}] $yg
        vline metal2 [expr {$bx1-.45}] $yg [expr {$TY($G)+.18}] 0.3
        v1 [expr {$bx1-.45}] $TY($G)
        # drains: met2 bar, up from its right end
        lassign [upbar [pick $pl 1]] xa xb yu
        set xdv [expr {$xb - .18}]
        vline metal2 $xdv $yu [expr {$TY($D)+.18}] 0.3
        v1 $xdv $TY($D)
    }
    if {$kind eq "n"} {
        # a second substrate tap above the top band (latch-up: the tall row's upper diff)
        set yt [expr {$yt + 0.3}]
        taprail p [expr {$x0-1.0}] $xend $yt
        tocol VSS $yt 1 $xend
        set yt [expr {$yt + 0.6}]
    }
    return [list $xend [expr {$yt + 0.3}]]
}
set XB0 [expr {$AW + 4.0}]
lassign [biasrow $BIAS_N $XB0 1.0 n top] xe1 yn
lassign [biasrow $BIAS_P $XB0 [expr {$yn + 2.0}] p] xe2 yp
rect nwell [expr {$XB0-1.8}] [expr {$yn + 2.0 + 0.1}] [expr {max($xe1,$xe2)+0.5}] [expr {$yp + 0.2}]
# MHD's row: its n-well on VM (its source), 1.8 um clear of the VDD well
set ypw [expr {$yp + 2.0}]
lassign [biasrow $BIAS_W $XB0 $ypw p bottom [lindex [lindex $BIAS_W 0] 5]] xe3 yp
rect nwell [expr {$XB0-1.8}] [expr {$ypw + 0.1}] [expr {$xe3+0.5}] [expr {$yp + 0.2}]
set XBEND [expr {max($xe1,$xe2,$xe3)}]

# ----------------------------------------------------------------------------------------
# MIM capacitors over the unit array: bottom plates on one met3 sheet (VSS), top plates
# joined on met4
# ----------------------------------------------------------------------------------------
# places: shelves from the lower-left corner of the unit array, IREF's capacitors first and
# leftmost in every shelf (their top plates leave to the left, the others' to the right);
# what does not fit over the array goes over the bias rows to its right. 4 um apart
# (capm spacing 0.84 um; the gap above each shelf carries its top-plate lines on met4).
proc shelves {caps x1 y1 x2 y2 {maxn 99} {avoid {}}} {
    # returns {placed rest}; placed = {name x y}. At most maxn capacitors a shelf; no
    # capacitor within 1.5 um of a y in avoid (other capacitors' top-plate lines)
    set placed {}; set rest {}
    set x $x1; set y $y1; set h 0; set nin 0
    foreach c $caps {
        lassign $c name net w l
        if {$x + $w + 1.5 > $x2 || $nin >= $maxn} {set x $x1; set y [expr {$y + $h + 4}]; set h 0; set nin 0}
        set hit 1
        while {$hit} {
            set hit 0
            foreach ay $avoid {
                if {$ay > $y - 1.5 && $ay < $y + $l + 1.5} {
                    if {$nin > 0} {set x $x1; set h 0; set nin 0}
                    set y [expr {$ay + 1.5}]; set hit 1
                }
            }
        }
        if {$y + $l + 3 > $y2 || $x + $w + 1.5 > $x2} {lappend rest $c; continue}
        lappend placed [list $name $x $y]
        set x [expr {$x + $w + 4}]; set h [expr {max($h,$l)}]; incr nin
    }
    return [list $placed $rest]
}
set nbcaps {}; set othcaps {}
foreach c $MIMS {if {[lindex $c 1] eq "IREF"} {lappend nbcaps $c} else {lappend othcaps $c}}
lassign [shelves [concat $nbcaps $othcaps] 3.0 3.0 [expr {$AW - 1.0}] [expr {$AH - 1.0}]] MIMPOS rest
foreach c $rest {if {[lindex $c 1] eq "IREF"} {error "the NB capacitors do not fit over the unit array"}}
# the rest over the bias rows, two a shelf (one top-plate line leaves above, one below),
# clear of the lines that leave the capacitors over the array to the right
set avoid {}
foreach pp $MIMPOS {
    lassign $pp name mx my
    foreach c $MIMS {
        lassign $c cn net w l
        if {$cn eq $name && $net ne "IREF"} {lappend avoid [expr {$my - 1.0}] [expr {$my + $l + 1.0}]}
    }
}
lassign [shelves $rest [expr {$AW + 4.0}] [expr {$yp + 4.0}] [expr {$XKEND - 2.0}] [expr {$AH - 1.0}] 2 $avoid] more rest2
if {[llength $rest2]} {error "MIM capacitors left without a place: $rest2"}
set MIMPOS [concat $MIMPOS $more]
set KEEPOUT {}
foreach c $MIMS {
    lassign $c name net w l
    foreach pp $MIMPOS {if {[lindex $pp 0] eq $name} {lassign $pp - mx my}}
    set d [place mim${w}x$l $mx $my]
    set MIMBB($name) [dict get $d bb]
    set MIMNET($name) $net
    lappend KEEPOUT [dict get $d bb]
}
set PLX1 [expr {$XVSSL - 0.25}]
set PLY1 1.0
set PLY2 [expr {$AH + 0.4}]
# (the VSS sheet itself is painted once the net columns' place is known, below)
proc inkeep {x y} {
    global KEEPOUT
    foreach b $KEEPOUT {
        lassign $b a c e f
        if {$x > $a-1.0 && $x < $e+1.0 && $y > $c-1.0 && $y < $f+1.0} {return 1}
    }
    return 0
}
# top plates: from each capacitor's centre into the gap above it (or below it, for a second
# capacitor of another net in its shelf; its bottom plate's met4 contact runs along its
# right edge, inside its height), then on met4 to the left to the IREF spine for NB's, to
# the right to the net columns for the others (1 um and 3 um into a 4 um gap)
proc mimc {name} {global MIMBB; lassign $MIMBB($name) a b c d; return [list [expr {($a+$c)/2.-1}] [expr {($b+$d)/2.}] $a $b $c $d]}
set spy1 1e9; set spy2 -1e9
set XSPINE [expr {$XIREF - 0.8}]
# in each shelf the rightmost of the others leaves above, the next one below
array set EXITDN {}
foreach c $MIMS {
    lassign $c name net
    if {$net eq "IREF"} continue
    lassign $MIMBB($name) a b
    set nright 0
    foreach o $MIMS {
        lassign $o on onet
        if {$onet eq "IREF" || $on eq $name} continue
        lassign $MIMBB($on) oa ob
        if {abs($ob - $b) < 0.01 && $oa > $a} {incr nright}
    }
    if {$nright > 1} {error "MIM $name: more than two capacitors of other nets in one shelf"}
    set EXITDN($name) $nright
}
foreach c $MIMS {
    lassign $c name net
    lassign [mimc $name] xc yc a b cc d
    if {$net ne "IREF" && $EXITDN($name)} {set yx [expr {$b - 1.0}]} else {set yx [expr {$d + 1.0}]}
    vline metal4 $xc $yc $yx 0.5
    # the line must pass over no other capacitor
    foreach o $MIMS {
        set on [lindex $o 0]; if {$on eq $name} continue
        lassign $MIMBB($on) oa ob oc od
        if {$yx > $ob-0.6 && $yx < $od+0.6} {
            if {($net eq "IREF" && $oc < $xc) || ($net ne "IREF" && $oa > $xc)} {
                error "MIM $name: its top-plate line at y $yx crosses $on"
            }
        }
    }
    if {$net eq "IREF"} {
        hline metal4 $XSPINE $xc $yx 0.5
        set spy1 [expr {min($spy1,$yx)}]; set spy2 [expr {max($spy2,$yx)}]
    } else {
        tocol $net $yx 4 $xc
    }
}
# IREF spine on met4 left of the array, down to the IREF strap (met2) by a via stack
vline metal4 $XSPINE [expr {$spy1 - 0.5}] [expr {$spy2 + 0.5}] 1.0
stack $XIREF $spy1 2 4
hline metal4 $XIREF $XSPINE $spy1 0.5

# ----------------------------------------------------------------------------------------
# lines of the slots to the net columns; straps XM, PBI, VCP to theirs
# ----------------------------------------------------------------------------------------
taprail p [expr {$XVSSL-.5}] $XKEND [expr {$YK+.3}]
tocol VSS [expr {$YK+.3}] 1 $XKEND
hline metal1 [expr {$XIREF-.2}] $XKEND $YI 0.3
tocol IREF $YI 1 $XKEND
# each of the two keeper rows: its VDD line (met1), the keepers' drain current (up to a
# group's current each) also on a met4 line with a stack in the middle of every slot (clear
# of the X rise and the C wire), and its VK line
foreach yv [list $YV $YV2] yvk [list $YVK $YVK2] {
    hline metal1 0 $XKEND $yv 0.4
    tocol VDD $yv 1 $XKEND
    hline metal4 0 $XKEND $yv 1.6
    tocol VDD $yv 4 $XKEND
    foreach xm $SLOTMID {stack $xm $yv 1 4}
    hline metal1 0 $XKEND $yvk 0.3
    tocol VK $yvk 1 $XKEND
}
# substrate tap rails over MC[k] and under the clamp band (latch-up: every ndiff within
# 15 um of a tap; the upper one is also the limit sources' VSS)
foreach yt [list $YPT2 $YPT3] {
    taprail p 0 $XKEND $yt
    tocol VSS $yt 1 $XKEND
}
hline metal1 0 $XKEND $YVC 0.3
tocol VC $YVC 1 $XKEND
hline metal1 0 $XKEND $YVH 0.3
tocol VH $YVH 1 $XKEND
hline metal1 0 $XKEND $YVL 0.3
tocol VL $YVL 1 $XKEND
foreach n {XM PBI VCP} {
    hline metal1 [expr {$STRAPX($n,a)-.2}] [expr {$STRAPX($n,b)+.2}] $STRAPY($n) 0.3
    tocol $n $STRAPY($n) 1 $STRAPX($n,b)
}
# VSS of the unit array: its right rails end at the array edge; the mesh joins them to the
# slots' rail through the left strap. IREF likewise.

# ----------------------------------------------------------------------------------------
# net columns (met3), right of everything
# ----------------------------------------------------------------------------------------
set XR [expr {max($XKEND,$XCEND,$XPEND,$XBEND) + 2.0}]
array set COLX {}
set i 0
foreach n $NETCOLS {set COLX($n) [expr {$XR + $i*1.2}]; set COLY($n,a) 1e9; set COLY($n,b) -1e9; incr i}
foreach t $TOCOL {
    lassign $t n y layer xf
    set xc $COLX($n)
    if {$layer == 4} {
        hline metal4 $xf [expr {$xc+.21}] $y 0.42
        v3 $xc $y
    } else {
        hline metal$layer $xf [expr {$xc+.2}] $y [expr {$layer == 1 ? 0.3 : 0.3}]
        stack $xc $y $layer 3
    }
    set COLY($n,a) [expr {min($COLY($n,a),$y)}]; set COLY($n,b) [expr {max($COLY($n,b),$y)}]
}
foreach n $NETCOLS {
    if {$COLY($n,a) > $COLY($n,b)} {error "net $n has no connection to its column"}
    vline metal3 $COLX($n) [expr {$COLY($n,a)-.3}] [expr {$COLY($n,b)+.3}] 0.6
}
# VSS sheet (met3) over the unit array and the bias rows, out to the VSS column; via2 down
# to the unit array's VSS mesh wherever no MIM capacitor is above
rect metal3 $PLX1 $PLY1 [expr {$COLX(VSS)+.3}] $PLY2
for {set j 0} {$j <= $NS} {incr j} {
    set y [expr {$j*$PY+.3}]
    if {$y < $PLY1+.4 || $y > $PLY2-.4} continue
    v2 $XVSSL $y
    for {set ii 0} {$ii < $NS} {incr ii} {
        set x [expr {$ii*$PX + $UW/2.}]
        if {![inkeep $x $y]} {v2 $x $y}
    }
}
# VDD sheets (met3) over the copy rows, out to the VDD column, with holes at the drop stacks
foreach pl $VDDPLANES {
    lassign $pl ya yb
    rect metal3 [expr {$XP0-.5}] $ya [expr {$COLX(VDD)+.3}] $yb
}
foreach st $DROPSTACKS {
    lassign $st x y
    box values [r5 [expr {$x-.8}]] [r5 [expr {$y-.8}]] [r5 [expr {$x+.8}]] [r5 [expr {$y+.8}]]
    erase metal3
    erase via2
    erase via3
    stack $x $y 2 4
}
# VDD plate (revision 4, R31): met5 over both copy rows, on every free spot of a VDD_PITCH
# grid a via stack down to the rows' met3 sheets (clear of the drain drops' met4), and on
# the VDD column; the VDD port is on the plate. The copies' and MPD's sources then hang on
# a sheet of met3 and met5 in parallel, fed along its whole height at the right edge.
proc m4free {x y} {
    global DROPM4
    foreach r $DROPM4 {
        lassign $r a b c d
        if {$x + 0.9 > $a && $x - 0.9 < $c && $y + 0.9 > $b && $y - 0.9 < $d} {return 0}
    }
    return 1
}
proc v4a {x y} {
    v3 $x $y
    rect metal4 [expr {$x-.6}] [expr {$y-.6}] [expr {$x+.6}] [expr {$y+.6}]
    rect metal5 [expr {$x-.8}] [expr {$y-.8}] [expr {$x+.8}] [expr {$y+.8}]
    rect via4   [expr {$x-.59}] [expr {$y-.59}] [expr {$x+.59}] [expr {$y+.59}]
}
set XVE [expr {$COLX(XR) + 0.3}]
set YVP1 [lindex [lindex $VDDPLANES 0] 0]
set YVP2 [lindex [lindex $VDDPLANES end] 1]
rect metal5 [expr {$XP0-.5}] $YVP1 $XVE $YVP2
set nv4 0
foreach pl $VDDPLANES {
    lassign $pl ya yb
    for {set x [expr {$XP0 + 1.0}]} {$x < $COLX(VDD) - 1.5} {set x [expr {$x + $VDD_PITCH}]} {
        for {set y [expr {$ya + 1.0}]} {$y < $yb - 0.9} {set y [expr {$y + $VDD_PITCH}]} {
            if {[m4free $x $y]} {v4a $x $y; incr nv4}
        }
    }
    for {set y [expr {$ya + 1.0}]} {$y < $yb - 0.9} {set y [expr {$y + 2.0}]} {v4a $COLX(VDD) $y; incr nv4}
}
puts "VDD plate: $nv4 via stacks to the copy rows' sheets and the VDD column"
# ports
lab PB metal4 $XPBK $YPBB
lab IREF metal3 $COLX(IREF) $COLY(IREF,b)
lab VDD metal5 [expr {$XVE - 1.0}] [expr {($YVP1+$YVP2)/2.}]
lab VSS metal3 $COLX(VSS) $COLY(VSS,b)

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "dietra_array: %.1f x %.1f um" [expr {$bx2-$bx1}] [expr {$by2-$by1}]]
# the places the core script (layout/dietra_core.tcl) connects to, in the array's own um:
# bbox; the gain channel; each C[k] wire (x, y from, y to); the ports (x, y, layer); each net
# column (x, y from, y to)
set f [open dietra_array.geom w]
puts $f [format "bbox %.3f %.3f %.3f %.3f" $bx1 $by1 $bx2 $by2]
puts $f [format "channel %.3f %.3f %.3f %.3f" 0 $YG0 $XKEND $YG1]
for {set k 0} {$k < $NGROUPS} {incr k} {
    lassign $MCD($k) xcd ymc
    puts $f [format "cwire %d %.3f %.3f %.3f" $k $xcd $ymc $YCD]
}
puts $f [format "port PB %.3f %.3f metal4" $XPBK $YPBB]
foreach n {IREF VSS} {puts $f [format "port %s %.3f %.3f metal3" $n $COLX($n) $COLY($n,b)]}
puts $f [format "port VDD %.3f %.3f metal5" [expr {$XVE - 1.0}] [expr {($YVP1+$YVP2)/2.}]]
puts $f [format "vddplate %.3f %.3f %.3f %.3f" [expr {$XP0-.5}] $YVP1 $XVE $YVP2]
# met4 lines that run to a net column (the keepers' VDD lines, the MIMs' top plates): the
# core keeps its own met4 off them by the column
foreach t $TOCOL {lassign $t n y layer xf; if {$layer == 4} {puts $f [format "m4line %s %.3f %.3f" $n $y $COLX($n)]}}
foreach n $NETCOLS {puts $f [format "column %s %.3f %.3f %.3f" $n $COLX($n) $COLY($n,a) $COLY($n,b)]}
# the slots' IREF line and VSS tap rail (met1, left ends), the pedestal sinks' row (bottom of
# XP's cell), and each copy row's VDD sheet (met3, x from, y from, y to)
puts $f [format "line IREF %.3f %.3f" [expr {$XIREF-.2}] $YI]
puts $f [format "line VSS %.3f %.3f" [expr {$XVSSL-.5}] [expr {$YK+.3}]]
puts $f [format "xprow %.3f %.3f" $SLOTX(0) $YXP]
foreach pl $VDDPLANES {lassign $pl ya yb; puts $f [format "vddsheet %.3f %.3f %.3f" [expr {$XP0-.5}] $ya $yb]}
close $f
puts "unit pitch $PX x $PY um; copy site $CPX x $SH um; C\[k\] wire (MC drain bar to cascode drain) [format %.2f $CWIRE] um for every k"
writeall force dietra_array
gds write dietra_array.gds
quit -noprompt
