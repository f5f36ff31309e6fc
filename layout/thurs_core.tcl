# ---------------------------------------------------------------
# thurs_core.tcl   draws thurs_core from the kit's generators
# ---------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/thurs_core.tcl            (make layout; writes build/gds/thurs_core.gds)
#
# From the top down: the trim array (left), the bridge capacitors and the CS/CF
# plates (right), channel U, the switch row, channel G, the bit inverters and
# channel J. Channels are horizontal Metal3 tracks, one per net; devices reach
# them on Metal2, the arrays above on Metal4. The trim bit nets live only in
# channel G and J, below the switch row; the summing nodes only above it.

set gds [expr {[info exists env(GDS)] ? $env(GDS) : "build/gds/thurs_core.gds"}]
load thurs_core -silent

proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
               [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc erase_rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    erase $layer
}
# one cut with its two metals; half sizes of cut box, lower and upper metal
array set VIA {
    via1 {metal1 metal2 0.1 0.15 0.15}  via2 {metal2 metal3 0.1 0.15 0.15}
    via3 {metal3 metal4 0.1 0.15 0.15}  via4 {metal4 metal5 0.1 0.15 0.15}
    via5 {metal5 metal6 0.31 0.41 0.82} via6 {metal6 metal7 0.95 0.95 1.0}
}
proc via {type x y} {
    lassign $::VIA($type) lo hi c l h
    rect $lo [expr {$x-$l}] [expr {$y-$l}] [expr {$x+$l}] [expr {$y+$l}]
    rect $hi [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $type [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
}
proc place {cell x y {orient 0}} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell $orient child 0 0
}
proc pin {net layer x y} {
    set x [expr {$x - 0.3}]
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    port make
}

# ---------------------------------------------------------------
# channels: one Metal3 track per net, spanning its connections
# ---------------------------------------------------------------
# a "-" leaves a free track, to keep sensitive nets apart; returns the top track's y
proc channel {name y0 nets} {
    set i 0
    foreach net $nets {
        if {$net ne "-"} { set ::TRACK($name,$net) [expr {$y0 + 0.42 * $i}] }
        incr i
    }
    return [expr {$y0 + 0.42 * ($i - 1)}]
}
# a vertical wire on layer from (x, y) to the track of net in channel ch
proc reach {ch net layer x y} {
    set yt $::TRACK($ch,$net)
    rect $layer [expr {$x-0.1}] [expr {min($y,$yt)-0.15}] [expr {$x+0.1}] [expr {max($y,$yt)+0.15}]
    rect metal3 [expr {$x-0.15}] [expr {$yt-0.1}] [expr {$x+0.15}] [expr {$yt+0.1}]
    rect [expr {$layer eq "metal2" ? "via2" : "via3"}] [expr {$x-0.1}] [expr {$yt-0.1}] [expr {$x+0.1}] [expr {$yt+0.1}]
    lappend ::TAPS($ch,$net) $x
}
proc draw_tracks {} {
    foreach key [array names ::TAPS] {
        lassign [split $key ,] ch net
        lappend ends($ch) {*}$::TAPS($key)
    }
    foreach key [array names ::TAPS] {
        lassign [split $key ,] ch net
        set xs [lsort -real $::TAPS($key)]
        if {[string match *#* $net]} { set xs [lsort -real $ends($ch)] }
        set y $::TRACK($key)
        rect metal3 [expr {[lindex $xs 0]-0.45}] [expr {$y-0.1}] [expr {[lindex $xs end]+0.15}] [expr {$y+0.1}]
    }
}

set A {ap bp an bn}
set PATH {ap a bp b an a bn b}
set ROWS {}
foreach X $A { for {set k 0} {$k < 7} {incr k} { lappend UNETS u$k$X } }
set top [channel J 1.0 [list avss avdd {*}[lmap k {0 1 2 3 4 5 6} {set _ tba$k}] {*}[lmap k {0 1 2 3 4 5 6} {set _ tbb$k}]]]
set YI [expr {$top + 2.7}]   ;# active centre of the inverter row
set top [channel G [expr {$YI + 2.3}] [concat [lmap k {0 1 2 3 4 5 6} {set _ trima$k}] [lmap k {0 1 2 3 4 5 6} {set _ tba$k}] \
                       [lmap k {0 1 2 3 4 5 6} {set _ trimb$k}] [lmap k {0 1 2 3 4 5 6} {set _ tbb$k}] \
                       bpa bpb ss gap gan gbp gbn]]
set YA [expr {$top + 3.7}]   ;# active centre of the switch row
# Channel U: the nets of the sampling network lowest, nearest the switches, so that
# their wires are short; the summing nodes apart; the trim unit nets on top, where only
# the array's drops and the trim switches reach them
# (avss#N: full-length avss shields)
set top [channel U [expr {$YA + 4.5}] [concat vinp - tap1 tap2 cfap - tbp1 tbp2 cfbp - vinn - \
                       tan1 tan2 cfan - tbn1 tbn2 cfbn - avss#1 - - - sap - - - - sbp - - - - \
                       san - - - - sbn - - - avss#2 - shp shn vcmi - xap - xbp - xan - xbn - - \
                       vcm avss $UNETS]]

# ---------------------------------------------------------------
# transistors: a row of kit devices, S/D columns on a 0.51 um pitch
# ---------------------------------------------------------------
proc fet {type w nf cov} {
    set key $type,$w,$nf,$cov
    if {![info exists ::FET($key)]} {
        set ::FET($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf \
            topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 diffcov $cov]
    }
    return $::FET($key)
}
# row S: gate down to channel G, S/D up to channel U; row I: flipped, gate up, S/D down to J
# cov < 100 keeps the source and drain Metal1 short, away from the gate (selection switches)
proc device {row type wtot nf d gate s {cov 100}} {
    set w [expr {$wtot / $nf}]
    set cell [fet $type $w $nf $cov]
    set half [expr {0.51 * $nf / 2.0 + 0.5}]
    set x0 [expr {$::CURSOR($row) + $half}]
    set sgn [expr {$row eq "S" ? 1 : -1}]
    set yc [expr {$row eq "S" ? $::YA : $::YI}]
    set sdch [expr {$row eq "S" ? "U" : "J"}]
    place $cell $x0 [expr {$yc - $sgn * 0.095}] [expr {$row eq "S" ? 0 : "v"}]
    if {$nf >= 6} {
        strapped $sdch $x0 $yc $w $nf $d $s
        set nf -1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + ($i - $nf / 2.0) * 0.51}]
        set net [expr {$i % 2 ? $s : $d}]
        set yv [expr {$yc + $sgn * ($w / 2.0 + ($cov < 100 ? 0.6 : 0.25))}]
        if {$cov < 100 && [string match s?? $net]} {
            # the summing node leaves sideways, outwards, not along the gate
            set out [expr {$i == 0 ? -0.6 : 0.6}]
            rect metal1 $x [expr {$yc-0.13}] [expr {$x+$out*1.25}] [expr {$yc+0.13}]
            via via1 [expr {$x+$out}] $yc
            reach $sdch $net metal2 [expr {$x+$out}] $yc
            continue
        } elseif {$cov < 100} {
            rect metal1 [expr {$x-0.08}] $yc [expr {$x+0.08}] $yv
        } else {
            rect metal1 [expr {$x-0.13}] [expr {$yc + $sgn * ($w / 2.0 - 0.1)}] [expr {$x+0.13}] $yv
        }
        rect metal1 [expr {$x-0.13}] [expr {$yv-0.15}] [expr {$x+0.13}] [expr {$yv+0.15}]
        via via1 $x $yv
        reach $sdch $net metal2 $x $yv
    }
    set yg [expr {$yc - $sgn * ($w / 2.0 + 0.22)}]
    set yv [expr {$yg - $sgn * 0.3}]
    rect metal1 [expr {$x0-0.15}] $yg [expr {$x0+0.15}] [expr {$yv - $sgn * 0.15}]
    via via1 $x0 $yv
    if {$row eq "S"} {
        reach G $gate metal2 $x0 $yv
    } else {
        # the inverters' gates go up on Metal4, clear of the switch row's gates on Metal2
        via via2 $x0 $yv
        via via3 $x0 $yv
        foreach layer {metal2 metal3} { rect $layer [expr {$x0-0.15}] [expr {$yv-0.25}] [expr {$x0+0.15}] [expr {$yv+0.25}] }
        reach G $gate metal4 $x0 $yv
    }
    set ::CURSOR($row) [expr {$x0 + $half + 0.6}]
}
# A wide switch joins its drains on a Metal2 strap and its sources on a Metal1 strap just
# above the device, and each strap rises once: no long parallel risers of drain and source.
proc strapped {ch x0 yc w nf d s} {
    set y1 [expr {$yc + $w / 2.0 + 0.35}]
    set y2 [expr {$y1 + 0.6}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + ($i - $nf / 2.0) * 0.51}]
        set top [expr {$i % 2 ? $y2 : $y1}]
        rect metal1 [expr {$x-0.13}] [expr {$yc + $w / 2.0 - 0.1}] [expr {$x+0.13}] [expr {$top+0.15}]
        if {$i % 2 == 0} { via via1 $x $y1 }
    }
    set xl [expr {$x0 - $nf / 2.0 * 0.51}]
    set xr [expr {$x0 + $nf / 2.0 * 0.51}]
    rect metal2 [expr {$xl-0.15}] [expr {$y1-0.15}] [expr {$xr+0.15}] [expr {$y1+0.15}]
    rect metal1 [expr {$xl+0.51-0.13}] [expr {$y2-0.15}] [expr {$xr-0.51+0.13}] [expr {$y2+0.15}]
    reach $ch $d metal2 $xl $y1
    via via1 [expr {$xr-0.51}] $y2
    reach $ch $s metal2 [expr {$xr-0.51}] $y2
}

# substrate or well tie ring, Metal1 on top
proc ring {type x1 y1 x2 y2 {t 0.3}} {
    rect $type $x1 $y1 $x2 [expr {$y1+$t}]
    rect $type $x1 [expr {$y2-$t}] $x2 $y2
    rect $type $x1 $y1 [expr {$x1+$t}] $y2
    rect $type [expr {$x2-$t}] $y1 $x2 $y2
}

# ---------------------------------------------------------------
# trim array: 32 unit columns between dummy columns, two halves of 8
# ---------------------------------------------------------------
set P 3.8                    ;# unit pitch
set AX 2.0                   ;# lower left of the array
set AY [expr {$top + 2.0}]
set unit [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2]
proc ux {c} { return [expr {$::AX + $c * $::P + 1.6}] }
proc uy {r} { return [expr {$::AY + $r * $::P + 1.6}] }
set TOPPAT {ap bp an bn bn an bp ap}
array set SWAP {ap bp bp ap an bn bn an}
# half-columns of each array: top (rows 9-16) and bottom (rows 1-8)
for {set k 0} {$k < 32} {incr k} {
    set X [lindex $TOPPAT [expr {$k % 8}]]
    set HALF($k,top) $X
    set HALF($k,bot) $SWAP($X)
    lappend OWN($X,top) $k
    lappend OWN($SWAP($X),bot) $k
}
# bits by pairs of half-columns mirrored about the centre, outermost pair first
proc pairs {ks} {
    set ks [lsort -integer $ks]
    return [lmap i {0 1 2 3} { list [lindex $ks $i] [lindex $ks end-$i] }]
}
foreach X $A {
    lassign [pairs $OWN($X,top)] t0 t1 t2 t3
    lassign [pairs $OWN($X,bot)] b0 b1 b2 b3
    foreach k [concat $t0 $t3] { set BIT($k,top) 6 }
    foreach k [concat $b1 $b2] { set BIT($k,bot) 6 }
    foreach k $t1 { set BIT($k,top) 5 }
    foreach k $b0 { set BIT($k,bot) 5 }
    foreach k $t2 { set BIT($k,top) 4 }
    set BIT([lindex $b3 0],bot) 3
    set BIT([lindex $b3 1],bot) mixed
}
# the mixed half-column, from the outer dummy row inwards; s is the spare, a dummy
set MIXED {s 2 1 2 0 2 1 2}

# units, with the bottom plate taken down to a Metal3 track under the column
set NC 34
set NR 18
set ylow [expr {$AY - 1.0}]
rect metal4 [expr {$AX-0.3}] [expr {$AY-0.3}] [expr {$AX+$NC*$P-0.3}] [expr {$AY+$NR*$P-0.3}]  ;# vcm shield
for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} { place $unit [ux $c] [uy $r] }
}
proc unit_via {x y net} {
    erase_rect metal4 [expr {$x-0.45}] [expr {$y-0.75}] [expr {$x+0.45}] [expr {$y+0.75}]
    via via4 $x [expr {$y+0.3}]
    via via3 $x [expr {$y-0.3}]
    rect metal4 [expr {$x-0.15}] [expr {$y-0.45}] [expr {$x+0.15}] [expr {$y+0.45}]
}
set SPARES {}
for {set k 0} {$k < 32} {incr k} {
    set c [expr {$k + 1}]
    set xc [ux $c]
    foreach half {top bot} rows {{9 16} {1 8}} {
        lassign $rows r0 r1
        set X $HALF($k,$half)
        set bit $BIT($k,$half)
        if {$bit eq "mixed"} { set slots $MIXED } else { set slots [lrepeat 8 $bit] }
        set rtop -1
        foreach slot $slots r [expr {$half eq "top" ? {16 15 14 13 12 11 10 9} : {1 2 3 4 5 6 7 8}}] {
            if {$slot eq "s"} { lappend SPARES $c $r; continue }
            set off [expr {$half eq "top" ? -1.05 : ($slot == 0 ? 1.05 : ($slot == 1 ? 0.35 : -0.35))}]
            if {$bit ne "mixed"} { set off [expr {$half eq "top" ? -1.05 : -0.35}] }
            set x [expr {$xc + $off}]
            unit_via $x [uy $r] u$slot$X
            if {![info exists TOPU($x)] || [uy $r] > $TOPU($x)} { set TOPU($x) [uy $r]; set TNET($x) u$slot$X }
            if {$r > $rtop} { set rtop $r }
        }
        # top plates of the half-column joined by a TopMetal1 strip
        set ra [expr {$half eq "top" ? 9 : ($bit eq "mixed" ? 2 : 1)}]
        set rb [expr {$half eq "top" ? 16 : 8}]
        rect metal6 [expr {$xc-0.82}] [uy $ra] [expr {$xc+0.82}] [uy $rb]
        # and lifted to the bar of its array on TopMetal2
        set a [lsearch $A $X]
        set rbar [expr {$half eq "top" ? 10 + 2 * $a : 2 + 2 * $a}]
        via via6 $xc [uy $rbar]
        lappend BARX($X,$half) $xc
    }
}
# Metal3 tracks under the columns, down to Metal4 drops into channel U
foreach x [array names TOPU] {
    rect metal3 [expr {$x-0.1}] [expr {$ylow-0.15}] [expr {$x+0.1}] [expr {$TOPU($x)}]
    via via3 $x $ylow
    reach U $TNET($x) metal4 $x $ylow
}
# dummy ring and spares: plates joined on Metal5 and TopMetal1, both on vcm
proc join_units {c1 r1 c2 r2} {
    set x1 [ux $c1]; set y1 [uy $r1]; set x2 [ux $c2]; set y2 [uy $r2]
    if {$x1 == $x2} {
        rect metal5 [expr {$x1-1.6}] $y1 [expr {$x1+1.6}] $y2
    } else {
        rect metal5 $x1 [expr {$y1-1.6}] $x2 [expr {$y1+1.6}]
    }
    rect metal6 [expr {$x1-0.82}] [expr {$y1-0.82}] [expr {$x2+0.82}] [expr {$y2+0.82}]
}
join_units 0 0 [expr {$NC-1}] 0
join_units 0 [expr {$NR-1}] [expr {$NC-1}] [expr {$NR-1}]
join_units 0 0 0 [expr {$NR-1}]
join_units [expr {$NC-1}] 0 [expr {$NC-1}] [expr {$NR-1}]
foreach {c r} $SPARES { join_units $c 0 $c $r }
# TopMetal1 of the ring down to its Metal5, and Metal5 to the shield
set xd [expr {([ux 0] + [ux 1]) / 2.0}]
via via5 $xd [uy 0]
for {set r 0} {$r < $NR} {incr r 2} { via via4 [ux 0] [uy $r]; via via4 [ux [expr {$NC-1}]] [uy $r] }
rect metal4 [ux 0] $ylow [expr {[ux 0]+0.2}] $AY
reach U vcm metal4 [expr {[ux 0]+0.1}] $ylow

# bars of the bridge nodes on TopMetal2, joined right of the array on TopMetal1
set XV [expr {$AX + $NC * $P + 1.5}]
set XB [expr {$XV + 4 * 3.6 + 1.5}]
set bridge [magic::gencell_makecell sg13g2::cap_cmim w 5.247 l 5.247]
set LANE0 [expr {$XB + 6.447 + 3.0}]
foreach X $A {
    set a [lsearch $A $X]
    set xv [expr {$XV + 0.82 + $a * 3.6}]
    foreach half {top bot} rbar [list [expr {10 + 2 * $a}] [expr {2 + 2 * $a}]] {
        set xs [lsort -real $BARX($X,$half)]
        rect metal7 [expr {[lindex $xs 0]-1.0}] [expr {[uy $rbar]-1.0}] [expr {$xv+1.0}] [expr {[uy $rbar]+1.0}]
        via via6 $xv [uy $rbar]
    }
    rect metal6 [expr {$xv-0.82}] [uy [expr {2 + 2 * $a}]] [expr {$xv+0.82}] [uy [expr {10 + 2 * $a}]]
    # bridge capacitor: bottom plate is the bridge node, top plate is CF's outer plate
    set yb [uy [expr {6 + 2 * $a}]]
    place $bridge [expr {$XB + 3.2235}] $yb
    via via5 $xv $yb
    rect metal5 $xv [expr {$yb-0.4}] $XB [expr {$yb+0.4}]
    # lanes by path, x cf cf x: no CF wire beside the other path's bridge node
    set lx [expr {$LANE0 + 0.8 * [dict get {ap 0 an 3 bp 5 bn 8} $X]}]
    set lc [expr {$LANE0 + 0.8 * [dict get {ap 1 an 2 bp 6 bn 7} $X]}]
    rect metal5 [expr {$XB+6.4}] [expr {$yb-1.9}] [expr {$lx+0.15}] [expr {$yb-1.1}]
    via via4 $lx [expr {$yb-1.5}]
    reach U x$X metal4 $lx [expr {$yb-1.5}]
    rect metal6 [expr {$XB+3.2}] [expr {$yb+0.68}] [expr {$XB+6.447+1.5}] [expr {$yb+2.32}]
    via via5 [expr {$XB+6.447+1.5}] [expr {$yb+1.5}]
    rect metal5 [expr {$XB+6.447+1.5}] [expr {$yb+1.2}] [expr {$lc+0.15}] [expr {$yb+1.8}]
    via via4 $lc [expr {$yb+1.5}]
    reach U cf$X metal4 $lc [expr {$yb+1.5}]
}

# ---------------------------------------------------------------
# CS and CF plates: 2 rows of 8 inside a ring of dummies
# ---------------------------------------------------------------
set PX [expr {$LANE0 + 9 * 0.8 + 3.0}]
set PY $AY
set cs [magic::gencell_makecell sg13g2::cap_cmim w 12.86 l 12.86]
set cf2 [magic::gencell_makecell sg13g2::cap_cmim w 12.33 l 12.33]
set PP 19.06                                    ;# column pitch: 14.06 plate and 5 um gap
proc px {j} { return [expr {$::PX + ($j + 1) * $::PP + 7.03}] }
array set PYC {}
set PYC(-1) [expr {$PY + 7.03}]
set PYC(0) [expr {$PYC(-1) + 19.06}]
set PYC(1) [expr {$PYC(0) + 17.06}]
set PYC(2) [expr {$PYC(1) + 17.06}]
# Columns A B B A on the p side, mirrored on the n side; each column holds one path,
# CS in one row and CF in the other, so A and B share one centroid in both axes.
# A row-1 plate drops into the gap it shares with a column of its own path, so no
# drop runs beside the other path's summing node (that coupling reads as a residue error).
set COLS {{A cs1 cf1} {B cs1 cf1} {B cf2 cs2} {A cf2 cs2}}
for {set j 0} {$j < 8} {incr j} {
    lassign [lindex $COLS [expr {$j < 4 ? $j : 7 - $j}]] path el0 el1
    set X [expr {$j < 4 ? ($path eq "A" ? "ap" : "bp") : ($path eq "A" ? "an" : "bn")}]
    foreach i {0 1} el [list $el0 $el1] {
        set top [dict get [list cs1 t${X}1 cs2 t${X}2 cf1 cf$X cf2 cf$X] $el]
        set xc [px $j]; set yc $PYC($i)
        place [expr {$el eq "cf2" ? $cf2 : $cs}] $xc $yc
        set h [expr {$el eq "cf2" ? 6.765 : 7.03}]
        if {$i == 0} {
            # tabs down into the gap above the dummy row
            rect metal6 [expr {$xc-3.82}] [expr {$yc-$h+1.0}] [expr {$xc-2.18}] [expr {$yc-7.03-2.0}]
            via via5 [expr {$xc-3}] [expr {$yc-7.03-2.0}]
            rect metal5 [expr {$xc-3.3}] [expr {$yc-7.03-2.0}] [expr {$xc-2.7}] [expr {$yc-7.03-3.2}]
            via via4 [expr {$xc-3}] [expr {$yc-7.03-3.0}]
            reach U $top metal4 [expr {$xc-3}] [expr {$yc-7.03-3.0}]
            rect metal5 [expr {$xc+2.7}] [expr {$yc-$h+0.1}] [expr {$xc+3.3}] [expr {$yc-7.03-3.2}]
            via via4 [expr {$xc+3}] [expr {$yc-7.03-3.0}]
            reach U s$X metal4 [expr {$xc+3}] [expr {$yc-7.03-3.0}]
            continue
        }
        # tabs sideways into the gap: odd columns to the right, near side of the gap,
        # even columns to the left, far side, at other heights
        if {$j % 2} {
            set s 1; set edge [expr {$xc + 7.03}]; set ytop [expr {$yc+0.5}]; set ybot [expr {$yc-2.0}]
        } else {
            set s -1; set edge [expr {$xc - 7.03}]; set ytop [expr {$yc+4.5}]; set ybot [expr {$yc-5.0}]
        }
        set xt [expr {$edge + $s * 2.0}]
        set xs [expr {$edge + $s * 1.0}]
        rect metal6 [expr {$xc + $s * ($h - 1.0)}] [expr {$ytop-0.82}] $xt [expr {$ytop+0.82}]
        via via5 $xt $ytop
        rect metal5 [expr {$xt-0.3}] [expr {$ytop+0.3}] [expr {$xt+0.3}] [expr {$ytop-1.15}]
        via via4 $xt [expr {$ytop-1.0}]
        reach U $top metal4 $xt [expr {$ytop-1.0}]
        rect metal5 [expr {$xc + $s * ($h - 0.1)}] [expr {$ybot-0.3}] [expr {$xs + $s * 0.3}] [expr {$ybot+0.3}]
        via via4 $xs $ybot
        reach U s$X metal4 $xs $ybot
    }
}
# dummy ring of plates on vcm
proc pjoin {x1 y1 x2 y2} {
    if {$x1 == $x2} { rect metal5 [expr {$x1-7.03}] $y1 [expr {$x1+7.03}] $y2 } \
    else { rect metal5 $x1 [expr {$y1-7.03}] $x2 [expr {$y1+7.03}] }
    rect metal6 [expr {$x1-0.82}] [expr {$y1-0.82}] [expr {$x2+0.82}] [expr {$y2+0.82}]
}
foreach j {-1 0 1 2 3 4 5 6 7 8} { place $cs [px $j] $PYC(-1); place $cs [px $j] $PYC(2) }
foreach i {0 1} { place $cs [px -1] $PYC($i); place $cs [px 8] $PYC($i) }
pjoin [px -1] $PYC(-1) [px 8] $PYC(-1)
pjoin [px -1] $PYC(2) [px 8] $PYC(2)
pjoin [px -1] $PYC(-1) [px -1] $PYC(2)
pjoin [px 8] $PYC(-1) [px 8] $PYC(2)
set xd [expr {[px -1] + 9.53}]
via via5 $xd $PYC(-1)
via via4 [expr {$xd + 1.0}] [expr {$PYC(-1) - 6.0}]
reach U vcm metal4 [expr {$xd + 1.0}] [expr {$PYC(-1) - 6.0}]

# ---------------------------------------------------------------
# switch row: trim switches under the trim array, sampling switches under the plates
# ---------------------------------------------------------------
# trim switches under the trim array, so that no CF wire crosses a unit net
set CURSOR(S) 3.0
foreach X $A {
    set bit [expr {[string index $X 0] eq "a" ? "trima" : "trimb"}]
    set inv [expr {[string index $X 0] eq "a" ? "tba" : "tbb"}]
    foreach k {0 1 2 3 4 5 6} w {0.5 0.5 0.5 1 2 4 8} nf {1 1 1 1 1 1 2} {
        if {$nf == 1} {
            device S nmos $w $nf u$k$X $bit$k s$X [expr {$w < 1 ? 100 : 25}]
        } else {
            # the summing node on the outer columns, away from the gate contact
            device S nmos $w $nf s$X $bit$k u$k$X 25
        }
        device S nmos $w $nf u$k$X $inv$k avss
    }
}
# bridge resets beside the bridge capacitors' lanes, sampling switches under the plates
set CURSOR(S) [expr {max($CURSOR(S), $XV - 6.0)}]
foreach X $A {
    set bp [expr {[string index $X 0] eq "a" ? "bpa" : "bpb"}]
    device S nmos 2 1 x$X $bp sh[string index $X 1]
}
set CURSOR(S) [expr {max($CURSOR(S), $PX + 2.0)}]
foreach X {ap an bp bn} {
    set side [string index $X 1]
    set vin [expr {$side eq "p" ? "vinp" : "vinn"}]
    device S nmos 24 6 $vin g$X t${X}1
    device S nmos 24 6 $vin g$X t${X}2
    device S nmos 48 12 $vin g$X cf$X
    device S nmos 40 10 s$X bp[string index $X 0] sh$side
}
device S nmos 48 12 shp ss vcmi
device S nmos 48 12 shn ss vcmi
set SEND $CURSOR(S)
ring psc 1.0 [expr {$YA-3.15}] [expr {$SEND+1.0}] [expr {$YA+3.8}]
via via1 1.6 [expr {$YA+3.65}]
reach U avss metal2 1.6 [expr {$YA+3.65}]

# ---------------------------------------------------------------
# bit inverters: NMOS in a substrate ring, PMOS in a well ring
# ---------------------------------------------------------------
set CURSOR(I) 3.0
foreach p {a b} { foreach k {0 1 2 3 4 5 6} { device I nmos 0.3 1 tb$p$k trim$p$k avss } }
set NEND $CURSOR(I)
ring psc 1.0 8.4 [expr {$NEND+0.6}] 11.6
via via1 1.6 8.55
reach J avss metal2 1.6 8.55
set CURSOR(I) [expr {$NEND + 3.0}]
set PSTART $CURSOR(I)
foreach p {a b} { foreach k {0 1 2 3 4 5 6} { device I pmos 0.5 1 tb$p$k trim$p$k avdd } }
set PEND $CURSOR(I)
rect nwell [expr {$PSTART-1.6}] 8.0 [expr {$PEND+1.0}] 12.0
ring nsc [expr {$PSTART-1.2}] 8.4 [expr {$PEND+0.6}] 11.6
via via1 [expr {$PSTART-0.6}] 8.55
reach J avdd metal2 [expr {$PSTART-0.6}] 8.55
# inverted bits from channel J up to channel G, and avss from J up to U
set x [expr {$PEND + 2.0}]
foreach p {a b} {
    foreach k {0 1 2 3 4 5 6} {
        reach J tb$p$k metal4 $x $TRACK(G,tb$p$k)
        reach G tb$p$k metal4 $x $TRACK(G,tb$p$k)
        set x [expr {$x + 0.6}]
    }
}
reach J avss metal4 0.5 $TRACK(U,avss)
reach U avss metal4 0.5 $TRACK(U,avss)
reach U avss#1 metal4 0.5 $TRACK(U,avss#1)
reach U avss#2 metal4 0.5 $TRACK(U,avss#2)
draw_tracks

# ---------------------------------------------------------------
# ports, labelled on their tracks
# ---------------------------------------------------------------
foreach net {vinp vinn vcmi vcm tap1 tap2 sap cfap tan1 tan2 san cfan
             tbp1 tbp2 sbp cfbp tbn1 tbn2 sbn cfbn avss} {
    pin $net metal3 [lindex [lsort -real $TAPS(U,$net)] 0] $TRACK(U,$net)
}
foreach net {gap gan gbp gbn ss bpa bpb trima0 trima1 trima2 trima3 trima4 trima5 trima6
             trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6} {
    pin $net metal3 [lindex [lsort -real $TAPS(G,$net)] 0] $TRACK(G,$net)
}
pin avdd metal3 [lindex [lsort -real $TAPS(J,avdd)] 0] $TRACK(J,avdd)

select top cell
puts "thurs_core: [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
