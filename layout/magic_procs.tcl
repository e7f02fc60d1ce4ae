# DIETRA layout: drawing procedures shared by the Magic scripts of the comparator array
# (layout/dietra_array.tcl) and the core (layout/dietra_core.tcl). Sourced by both; draws
# nothing by itself. Coordinates in um, snapped to the 5 nm grid.
proc dget {d k} {return [dict get $d $k]}

# ----------------------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------------------
proc r5 {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
               [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    paint $layer
}
# contacts with their metal pads, centred on (x, y)
proc v1 {x y} {
    rect metal1 [expr {$x-.18}] [expr {$y-.18}] [expr {$x+.18}] [expr {$y+.18}]
    rect metal2 [expr {$x-.18}] [expr {$y-.18}] [expr {$x+.18}] [expr {$y+.18}]
    rect via1   [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc v2 {x y} {
    rect metal2 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
    rect metal3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    rect via2   [expr {$x-.15}] [expr {$y-.15}] [expr {$x+.15}] [expr {$y+.15}]
}
proc v3 {x y} {
    rect metal3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    rect metal4 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
    rect via3   [expr {$x-.17}] [expr {$y-.17}] [expr {$x+.17}] [expr {$y+.17}]
}
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {v$m $x $y}
}
# substrate / nwell tap rail centred on y, metal1 0.6 tall
proc taprail {kind x1 x2 y} {
    if {$kind eq "p"} {set d psubdiff; set c psubdiffcont} else {set d nsubdiff; set c nsubdiffcont}
    rect $d      $x1 [expr {$y-.25}] $x2 [expr {$y+.25}]
    rect $c      [expr {$x1+.2}] [expr {$y-.085}] [expr {$x2-.2}] [expr {$y+.085}]
    rect locali  [expr {$x1+.12}] [expr {$y-.17}] [expr {$x2-.12}] [expr {$y+.17}]
    rect viali   [expr {$x1+.3}] [expr {$y-.085}] [expr {$x2-.3}] [expr {$y+.085}]
    rect metal1  $x1 [expr {$y-.3}] $x2 [expr {$y+.3}]
}
proc hline {layer x1 x2 y {w 0.3}} {rect $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}]}
proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2}
proc lab {name layer x y} {
    box values [r5 [expr {$x-.1}]] [r5 [expr {$y-.1}]] [r5 [expr {$x+.1}]] [r5 [expr {$y+.1}]]
    label $name c $layer
}


# ----------------------------------------------------------------------------------------
# device cells from the kit's procedures (w per finger, as Magic's generator takes it)
# ----------------------------------------------------------------------------------------
array set DEV {}
# The generator names its cells after the kit device and a suffix that a new Magic process
# may give again: a script that shares its folder with another (the core loads the array's,
# the input's, the gain stage's and the pedestal's cells from build/layout) sets CELLPREFIX,
# and its device cells are renamed with it before they are written.
proc uniquecell {g} {
    if {![info exists ::CELLPREFIX] || $::CELLPREFIX eq ""} {return $g}
    set n "${::CELLPREFIX}_$g"
    cellname rename $g $n
    return $n
}
proc mkdev {key model wf l nf} {
    global DEV
    if {[info exists DEV($key,cell)]} {return}
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$model \
               w $wf l $l nf $nf guard 0 topc 1 botc 0]
    set g [uniquecell $g]
    set DEV($key,cell) $g
    set DEV($key,nf) $nf
}

# geometry of each device cell: bbox, S/D strips (viali columns), top gate pads
proc readgeom {key} {
    global DEV
    set g $DEV($key,cell)
    load $g
    select top cell
    set DEV($key,bb) [box values]
    writeall force $g
    set f [open $g.mag]; set txt [read $f]; close $f
    set sc 0.01
    if {[regexp {magscale 1 2} $txt]} {set sc 0.005}
    set strips {}; set pads {}; set sec ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} {continue}
        if {$sec eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set a [expr {$a*$sc}]; set b [expr {$b*$sc}]; set c [expr {$c*$sc}]; set d [expr {$d*$sc}]
            # a source/drain strip is a column of contacts taller than wide; a gate pad is
            # one contact row, wider than tall or a single square
            if {($d-$b) > ($c-$a) + 0.01} {lappend strips [list [expr {($a+$c)/2.}] $b $d]} \
            else {lappend pads [list $a $c $b $d]}
        }
    }
    set DEV($key,strips) [lsort -real -index 0 $strips]
    set DEV($key,pads) $pads
}

# place device key with its bbox lower-left at (x, y); returns geometry in place:
# dict bb {x1 y1 x2 y2}, s {{xc ylo yhi} ...} (strip met1 columns), g {xlo xhi ylo yhi}
# (union of the top gate pads), ox/oy (offset of the cell's origin)
proc place {key x y} {
    global DEV
    lassign $DEV($key,bb) bx1 by1 bx2 by2
    box values [r5 $x] [r5 $y] [r5 $x] [r5 $y]
    getcell $DEV($key,cell)
    set ox [expr {$x - $bx1}]; set oy [expr {$y - $by1}]
    set res [dict create bb [list $x $y [expr {$x+$bx2-$bx1}] [expr {$y+$by2-$by1}]] ox $ox oy $oy]
    if {[info exists DEV($key,strips)]} {
        set s {}
        foreach st $DEV($key,strips) {
            lassign $st xc yl yh
            lappend s [list [expr {$xc+$ox}] [expr {$yl+$oy-.012}] [expr {$yh+$oy+.012}]]
        }
        dict set res s $s
        set gx1 1e9; set gx2 -1e9; set gy1 1e9; set gy2 -1e9
        foreach p $DEV($key,pads) {
            lassign $p a c b d
            set gx1 [expr {min($gx1,$a+$ox)}]; set gx2 [expr {max($gx2,$c+$ox)}]
            set gy1 [expr {min($gy1,$b+$oy)}]; set gy2 [expr {max($gy2,$d+$oy)}]
        }
        dict set res g [list $gx1 $gx2 $gy1 $gy2]
    }
    return $res
}
# gate bar: met1 over all top pads, from x1 to x2 at least (pads are 0.17 viali, met1 0.23+)
proc gatebar {d {x1 ""} {x2 ""}} {
    lassign [dict get $d g] gx1 gx2 gy1 gy2
    if {$x1 eq ""} {set x1 $gx1}; if {$x2 eq ""} {set x2 $gx2}
    rect metal1 [expr {min($x1,$gx1-.06)}] [expr {$gy1-.03}] [expr {max($x2,$gx2+.06)}] [expr {$gy2+.03}]
    return [expr {($gy1+$gy2)/2.}]
}
# strips with index parity par (0 even, 1 odd), or all
proc pick {d par} {
    set out {}; set i 0
    foreach s [dict get $d s] {
        if {$par eq "all" || ($i % 2) == $par} {lappend out $s}
        incr i
    }
    return $out
}
# down: extend strips in met1 to a met1 bar whose centre is y (below the device)
proc downbar {strips y {x1 ""} {x2 ""}} {
    set xa 1e9; set xb -1e9
    foreach s $strips {
        lassign $s xc yl yh
        rect metal1 [expr {$xc-.115}] [expr {$y}] [expr {$xc+.115}] [expr {$yl+.1}]
        set xa [expr {min($xa,$xc-.115)}]; set xb [expr {max($xb,$xc+.115)}]
    }
    if {$x1 ne ""} {set xa [expr {min($xa,$x1)}]}
    if {$x2 ne ""} {set xb [expr {max($xb,$x2)}]}
    hline metal1 $xa $xb $y 0.3
    return [list $xa $xb]
}
# up: via1 near the top of each strip (or at height at), joined by a met2 bar; returns
# {xa xb y}
proc upbar {strips {x1 ""} {x2 ""} {at ""}} {
    set xa 1e9; set xb -1e9; set y 1e9
    foreach s $strips {set y [expr {min($y, [lindex $s 2] - .4)}]}
    if {$at ne ""} {set y $at}
    foreach s $strips {
        lassign $s xc yl yh
        v1 $xc $y
        set xa [expr {min($xa,$xc-.18)}]; set xb [expr {max($xb,$xc+.18)}]
    }
    if {$x1 ne ""} {set xa [expr {min($xa,$x1)}]}
    if {$x2 ne ""} {set xb [expr {max($xb,$x2)}]}
    hline metal2 $xa $xb $y 0.36
    return [list $xa $xb $y]
}

# width and height of a device cell's bounding box
proc bbw {key} {global DEV; lassign $DEV($key,bb) a b c d; return [expr {$c-$a}]}
proc bbh {key} {global DEV; lassign $DEV($key,bb) a b c d; return [expr {$d-$b}]}
