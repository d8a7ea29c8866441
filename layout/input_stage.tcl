# input_stage layout: the kit's device generators, hand-drawn wires, ports on metal 3

# device sizes (the generator's w is one finger)
set npair  {w 10 l 2 nf 4}
set ndummy {w 10 l 2 nf 2}
set ppair  {w 20 l 0.25 nf 3}
set pdummy {w 20 l 0.25 nf 1}
set load   {w 2.85 l 37}   ;# two segments of l in series per load
set tail   {w 8 l 2 nf 2}
set mirror1 {w 3.5 l 1 nf 2}
set mirror {w 5 l 1 nf 2}
set switch {w 0.42 l 0.15 nf 1}

set cell input_stage
set outdir build/layout
cellname rename (UNNAMED) $cell
snap internal

proc i {x} { return [expr {round($x * 200)}] }
proc bx {x1 y1 x2 y2} { box values [i $x1] [i $y1] [i $x2] [i $y2] }
proc r {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc v1 {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vertical metal 3 of each net: x, and the y of every via2 on it. The p-pair sits above the
# n-pair's centre with INP, INN and XN1, XN2 mirrored about x = 0; the loads' outputs XP1, XP2
# come down on their left, the mirror and tail nets in a channel on their right.
array set vx {
    VSW 0 INP -1.5 INN 1.5 XN1 -4.5 XN2 4.5
    CSP 11.5 PM 12.5 CSN 13.5 VSS 14.5 VDD 15.5
}
# loads' centre and pitch. XP1 and XP2 leave from the bottom pads of positions 1 and 3 and come
# down in the gaps beside position 2, mirrored about the centre of the n-pair's left MSW units,
# so both cross the same devices and stay clear of the units either side.
set xl -24.0
set rp 4.25
set vx(XP1) [expr {$xl - $rp}]
set vx(XP2) $xl
array set vy {}
proc tovert {net y} {
    global vx vy
    v2 $vx($net) $y
    lappend vy($net) $y
}

# horizontal metal 2 track of net from x1 to x2, joined to the net's vertical if it has one
proc track {net y x1 x2} {
    global vx
    if {[info exists vx($net)]} {
        set x1 [expr {min($x1, $vx($net))}]
        set x2 [expr {max($x2, $vx($net))}]
        tovert $net $y
    }
    r m2 [expr {$x1 - 0.2}] [expr {$y - 0.16}] [expr {$x2 + 0.2}] [expr {$y + 0.16}]
}

# place a generated device with its diffusion's lower-left corner at (x, y); returns the diffusion box
proc device {name type params x y} {
    bx $x $y $x $y
    magic::gencell sky130::$type $name {*}$params guard 0 botc 0
    select cell $name
    set bb [box values]
    select clear
    box values {*}$bb
    select area ndiff,pdiff
    set d [select bbox]
    select clear
    set dx [expr {[i $x] - [lindex $d 0]}]
    set dy [expr {[i $y] - [lindex $d 1]}]
    select cell $name
    move to [expr {[lindex $bb 0] + $dx}] [expr {[lindex $bb 1] + $dy}]
    select clear
    return [list $x $y [expr {$x + ([lindex $d 2] - [lindex $d 0]) / 200.0}] \
                [expr {$y + ([lindex $d 3] - [lindex $d 1]) / 200.0}]]
}

# diffusion width of a device, and its stripe centres: first contact 0.145 in from the diffusion edge, pitch l + 0.29
proc span {params} {
    return [expr {[dict get $params nf] * ([dict get $params l] + 0.29) + 0.29}]
}
proc stripes {d params} {
    set l [dict get $params l]
    set nf [dict get $params nf]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {[lindex $d 0] + 0.145 + $k * ($l + 0.29)}]
    }
    return $xs
}

# gate strap over the poly contacts above (side 1) or below (side -1) the diffusion, out to edge
proc gatebar {d params side edge} {
    set xs [stripes $d $params]
    set x1 [expr {[lindex $xs 0] + 0.165}]
    set x2 [expr {[lindex $xs end] - 0.165}]
    if {$x2 - $x1 < 0.5} {
        set xm [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$xm - 0.25}]
        set x2 [expr {$xm + 0.25}]
    }
    if {$side > 0} {
        r m1 $x1 [expr {[lindex $d 3] + 0.21}] $x2 $edge
    } else {
        r m1 $x1 $edge $x2 [expr {[lindex $d 1] - 0.21}]
    }
}

# one unit: device, stripe vias to its tracks, gate vias to its gate tracks
#   nets: {even-stripe net, odd-stripe net, gate net}
#   sd, gates: dicts net -> list of track y; mode over (tracks on the diffusion) or below
proc unit {name type params x y nets sd gates band mode {sides 1}} {
    set d [device $name $type $params $x $y]
    set xs [stripes $d $params]
    set k 0
    foreach xk $xs {
        set net [lindex $nets [expr {$k % 2}]]
        foreach ty [dict get $sd $net] {
            if {$mode eq "below"} {
                r m1 [expr {$xk - 0.115}] $ty [expr {$xk + 0.115}] [lindex $d 1]
            }
            v1 $xk $ty
        }
        incr k
    }
    set g [lindex $nets 2]
    set xm [expr {([lindex $d 0] + [lindex $d 2]) / 2.0}]
    foreach side $sides {
        set edge [expr {$side > 0 ? [lindex $band 1] : [lindex $band 0]}]
        gatebar $d $params $side $edge
        foreach ty [dict get $gates $g] {
            if {($ty - [lindex $d 1]) * $side > 0} { v1 $xm $ty }
        }
    }
    return $d
}

# dummy: every terminal strapped by one metal 1 plate, tied to the ring at x = ring
proc dummy {name type params x y ring y1 y2} {
    set d [device $name $type $params $x $y]
    r m1 [lindex $d 0] $y1 [lindex $d 2] $y2
    r m1 [expr {min($ring, [lindex $d 0])}] $y1 [expr {max($ring, [lindex $d 2])}] $y2
    return $d
}

# guard ring on the centre line x1 y1 x2 y2: tap, local interconnect, metal 1
proc ring {kind x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach {a b c e} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        r mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$e + 0.085}]
        r m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$e + 0.145}]
    }
    foreach {a b c e} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        r mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$e - 0.3}]
        r m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$e + 0.145}]
    }
}

# ---- n-pair, two rows of D S A B B A S D over D S B A A B S D (A = MN1, B = MN2, S = MSW)
# INP and INN swap places between the rows, so each meets VSW's track once
set gap 1.0
set nrow(1) {D S A B B A S D}
set nrow(2) {D S B A A B S D}
set hn [expr {[dict get $npair w] / 2.0}]
set ny(1) 0
set ny(2) [expr {-2 * $hn - 4}]
set nunit(A) {CSN XP1 INP}
set nunit(B) {CSN XP2 INN}
set nunit(S) {CSN PM VSW}
set wu [span $npair]
set wd [span $ndummy]
set nx0 [expr {-(2 * $wd + 6 * $wu + 7 * $gap) / 2.0}]
set nring [expr {$nx0 - 1.6}]
foreach row {1 2} {
    set yc $ny($row)
    set sd [dict create CSN [list [expr {$yc + 0.72 * $hn}] [expr {$yc - 0.72 * $hn}]] \
        XP1 [expr {$yc + 0.36 * $hn}] PM $yc XP2 [expr {$yc - 0.36 * $hn}]]
    set g1 [expr {$row == 1 ? "INP" : "INN"}]
    set g2 [expr {$row == 1 ? "INN" : "INP"}]
    set gates [dict create $g1 [expr {$yc + $hn + 0.75}] $g2 [expr {$yc + $hn + 1.35}] \
        VSW [expr {$yc + $hn + 1.95}]]
    set band [list 0 [expr {$yc + $hn + 2.3}]]
    set x $nx0
    set k 0
    foreach u $nrow($row) {
        set name "N${row}_$k"
        if {$u eq "D"} {
            set ring [expr {$k == 0 ? $nring : -$nring}]
            dummy $name sky130_fd_pr__nfet_01v8_lvt $ndummy $x [expr {$yc - $hn}] $ring \
                [expr {$yc - $hn}] [lindex $band 1]
            set x [expr {$x + $wd + $gap}]
        } else {
            unit $name sky130_fd_pr__nfet_01v8_lvt $npair $x [expr {$yc - $hn}] $nunit($u) \
                $sd $gates $band over
            set x [expr {$x + $wu + $gap}]
        }
        incr k
    }
    dict for {net ys} $sd {
        foreach ty $ys { track $net $ty [expr {$nx0 + $wd}] [expr {-$nx0 - $wd}] }
    }
    dict for {net ty} $gates { track $net $ty [expr {$nx0 + $wd}] [expr {-$nx0 - $wd}] }
}
set nringbot [expr {$ny(2) - $hn - 1.6}]
set nringtop [expr {$ny(1) + $hn + 3.5}]
ring p $nring $nringbot [expr {-$nring}] $nringtop

# ---- loads: D A B B A D segments (A = RL1, B = RL2), each load two segments joined at the top;
# VDD and the outputs at the bottom, over the supply bar
set h [expr {[dict get $load l] / 2.0}]
set ybar [expr {$nringtop + 2.0}]
set yr [expr {$ybar + $h + 2.7}]
for {set p 0} {$p < 6} {incr p} {
    set xr($p) [expr {$xl + ($p - 2.5) * $rp}]
    bx [expr {$xr($p) - 1.425}] [expr {$yr - $h - 2.08}] [expr {$xr($p) - 1.425}] [expr {$yr - $h - 2.08}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 R$p {*}$load guard 0
}
# pads span h - 0.03 to h + 2.02 from the centre. RL1's link spans three pitches and RL2's one,
# so RL1's is three times as wide to give both the same squares of metal 2.
proc link {p q y w} {
    global xr
    v1 $xr($p) $y
    v1 $xr($q) $y
    r m2 [expr {min($xr($p), $xr($q)) - 0.16}] [expr {$y - $w / 2}] \
        [expr {max($xr($p), $xr($q)) + 0.16}] [expr {$y + $w / 2}]
}
link 1 4 [expr {$yr + $h + 0.5}] 0.96
link 2 3 [expr {$yr + $h + 1.5}] 0.32

# supply bar under the bottom pads of the first segments (RL1 at 4, RL2 at 2) and the dummies;
# dummies' top pads down to it
r m1 [expr {$xr(0) - 2.15}] [expr {$ybar - 0.2}] [expr {$xr(5) + 2.15}] [expr {$ybar + 0.2}]
foreach p {0 2 4 5} {
    r m1 [expr {$xr($p) - 1.4}] $ybar [expr {$xr($p) + 1.4}] [expr {$yr - $h - 1.9}]
}
foreach {p s} {0 -1 5 1} {
    set xo [expr {$xr($p) + $s * 2.0}]
    r m1 [expr {$xo - 0.15}] $ybar [expr {$xo + 0.15}] [expr {$yr + $h + 2.0}]
    r m1 [expr {min($xo, $xr($p)) - 0.15}] [expr {$yr + $h + 1.0}] [expr {max($xo, $xr($p)) + 0.15}] \
        [expr {$yr + $h + 2.0}]
}
foreach p {0 2 4 5} { v1 $xr($p) $ybar }
track VDD $ybar $xr(0) $xr(5)

# outputs from the bottom pads of the last segments, out to the gaps beside position 2
set yout [expr {$yr - $h - 1.0}]
foreach {net p} {XP1 1 XP2 3} {
    v1 $xr($p) $yout
    r m2 [expr {min($xr($p), $vx($net)) - 0.16}] [expr {$yout - 0.16}] \
        [expr {max($xr($p), $vx($net)) + 0.16}] [expr {$yout + 0.16}]
    tovert $net $yout
}

# ---- p-pair, two rows of D A B B A D over D B A A B D (A = MP1, B = MP2), well on CSP; CSP's
# tracks run out to the channel on the right
set prow(1) {D A B B A D}
set prow(2) {D B A A B D}
set hp [expr {[dict get $ppair w] / 2.0}]
set pbot [expr {$nringtop + 3.5}]
set py(2) [expr {$pbot + 3.1 + $hp}]
set py(1) [expr {$py(2) + 2 * $hp + 4.2}]
set punit(A) {CSP XN1 INP}
set punit(B) {CSP XN2 INN}
set wpu [span $ppair]
set wpd [span $pdummy]
set px0 [expr {-(2 * $wpd + 4 * $wpu + 5 * $gap) / 2.0}]
set pring [expr {$px0 - 1.5}]
set ptop [expr {$py(1) + $hp + 3.1}]
r nwell $pring $pbot [expr {-$pring}] $ptop
ring n $pring $pbot [expr {-$pring}] $ptop
foreach row {1 2} {
    set yc $py($row)
    set sd [dict create CSP [list [expr {$yc + 0.6 * $hp}] [expr {$yc - 0.6 * $hp}]] \
        XN1 [expr {$yc + 0.2 * $hp}] XN2 [expr {$yc - 0.2 * $hp}]]
    set gates [dict create INP [list [expr {$yc + $hp + 0.7}] [expr {$yc - $hp - 0.7}]] \
        INN [list [expr {$yc + $hp + 1.4}] [expr {$yc - $hp - 1.4}]]]
    set band [list [expr {$yc - $hp - 1.9}] [expr {$yc + $hp + 1.9}]]
    set x $px0
    set k 0
    foreach u $prow($row) {
        set name "P${row}_$k"
        if {$u eq "D"} {
            set ring [expr {$k == 0 ? $pring : -$pring}]
            dummy $name sky130_fd_pr__pfet_01v8 $pdummy $x [expr {$yc - $hp}] $ring \
                [expr {$yc - $hp - 0.5}] [expr {$yc + $hp + 0.5}]
            set x [expr {$x + $wpd + $gap}]
        } else {
            unit $name sky130_fd_pr__pfet_01v8 $ppair $x [expr {$yc - $hp}] $punit($u) \
                $sd $gates $band over {1 -1}
            set x [expr {$x + $wpu + $gap}]
        }
        incr k
    }
    dict for {net ys} $sd {
        foreach ty $ys { track $net $ty [expr {$px0 + $wpd}] [expr {-$px0 - $wpd}] }
    }
    foreach ty [dict get $sd CSP] { v1 $pring $ty; v1 [expr {-$pring}] $ty }
    dict for {net ys} $gates {
        foreach ty $ys { track $net $ty [expr {$px0 + $wpd}] [expr {-$px0 - $wpd}] }
    }
}

# ---- channel on the right: PMOS mirror MPM1, MPM2 and pull-ups MPU1, MPU2 in a VDD well, and
# above it the tail MT and CSP pull-down MPD1 in their own substrate ring
set s2x1 17.5
set s2bot [expr {$nringtop + 3.5}]
set wm [dict get $mirror w]
set ys2 [expr {$s2bot + $wm + 4.2}]
set sd [dict create VDD [expr {$ys2 - $wm - 0.9}] PM [expr {$ys2 - $wm - 1.6}] \
    CSP [expr {$ys2 - $wm - 2.3}] CSN [expr {$ys2 - $wm - 3.0}]]
set gates [dict create PM [expr {$ys2 + 0.75}] EN_I [expr {$ys2 + 1.35}]]
set band [list 0 [expr {$ys2 + 1.7}]]
set x0 [expr {$s2x1 + 1.5}]
set x $x0
set xlast 0
foreach {name type params nets} [list \
    MPM1 sky130_fd_pr__pfet_01v8_lvt $mirror1 {VDD PM PM} \
    MPM2 sky130_fd_pr__pfet_01v8_lvt $mirror {VDD CSP PM} \
    MPU1 sky130_fd_pr__pfet_01v8 $switch {VDD CSN EN_I} \
    MPU2 sky130_fd_pr__pfet_01v8 $switch {VDD PM EN_I}] {
    set w [dict get $params w]
    set d [unit $name $type $params $x [expr {$ys2 - $w}] $nets $sd $gates $band below]
    set xlast [lindex $d 2]
    set x [expr {$xlast + 2.0}]
}
set s2x2 [expr {$xlast + 1.5}]
set s2top [expr {$ys2 + 2.9}]
# EN_I and ENB leave just beside their rings: MPU1, MPU2 and MPD1 have gates of 0.063 um2, so
# their metal must stay short for the antenna rule (400 on each metal).
set vx(EN_I) [expr {$s2x2 + 1.0}]
dict for {net ty} $sd { track $net $ty $x0 $xlast }
dict for {net ty} $gates { track $net $ty $x0 $xlast }
r nwell $s2x1 $s2bot $s2x2 $s2top
ring n $s2x1 $s2bot $s2x2 $s2top
v1 $s2x1 [dict get $sd VDD]
v1 $s2x2 [dict get $sd VDD]

set s1x1 $s2x1
set s1bot [expr {$s2top + 3.0}]
set wt [dict get $tail w]
set ys1 [expr {$s1bot + $wt + 3.6}]
set sd [dict create VSS [expr {$ys1 - $wt - 1.0}] CSN [expr {$ys1 - $wt - 1.7}] CSP [expr {$ys1 - $wt - 2.4}]]
set gates [dict create NB [expr {$ys1 + 0.75}] ENB [expr {$ys1 + 1.35}]]
set band [list 0 [expr {$ys1 + 1.7}]]
set x0 [expr {$s1x1 + 1.5}]
unit MT sky130_fd_pr__nfet_01v8 $tail $x0 [expr {$ys1 - $wt}] {VSS CSN NB} $sd $gates $band below
set d2 [unit MPD1 sky130_fd_pr__nfet_01v8 $switch [expr {$x0 + 8}] [expr {$ys1 - 0.42}] {CSP VSS ENB} $sd $gates $band below]
set s1x2 [expr {[lindex $d2 2] + 1.5}]
set s1top [expr {$ys1 + 2.9}]
set vx(NB) [expr {$s1x2 + 1.0}]
set vx(ENB) [expr {$s1x2 + 2.0}]
dict for {net ty} $sd { track $net $ty $x0 [lindex $d2 2] }
dict for {net ty} $gates { track $net $ty $x0 [lindex $d2 2] }
ring p $s1x1 $s1bot $s1x2 $s1top
v1 $s1x1 [dict get $sd VSS]
v1 $s1x2 [dict get $sd VSS]

# ---- substrate ring of the n-pair to VSS at its top side
v1 $vx(VSS) $nringtop
tovert VSS $nringtop

# ---- verticals, and the ports at their lower ends in the schematic's order
# the two sides of each pair get verticals of the same length
foreach {a b} {XP1 XP2 XN1 XN2 INP INN} {
    set vy($a) [concat $vy($a) $vy($b)]
    set vy($b) $vy($a)
}
foreach net [array names vy] {
    set ys [lsort -real $vy($net)]
    r m3 [expr {$vx($net) - 0.2}] [expr {[lindex $ys 0] - 1.2}] [expr {$vx($net) + 0.2}] \
        [expr {[lindex $ys end] + 0.2}]
}
# PB has no device in this cut: a labelled stub of its own
set vx(PB) [expr {$s1x2 + 3.0}]
set vy(PB) [list [expr {$ys1 - 2.0}]]
r m3 [expr {$vx(PB) - 0.2}] [expr {$vy(PB) - 1.2}] [expr {$vx(PB) + 0.2}] [expr {$vy(PB) + 0.2}]
set idx 0
foreach net {VDD VSS INP INN XP1 XP2 XN1 XN2 NB PB VSW EN_I ENB} {
    set y [expr {[lindex [lsort -real $vy($net)] 0] - 0.8}]
    bx [expr {$vx($net) - 0.2}] [expr {$y - 0.2}] [expr {$vx($net) + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    port make [incr idx]
}

select top cell
file mkdir $outdir
gds write $outdir/$cell.gds
quit -noprompt
