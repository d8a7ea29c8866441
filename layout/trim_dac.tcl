# trim_dac layout: unit array in common centroid with a dummy ring, steering switches beside it
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl

# device sizes (one finger each, as in the schematic)
set unit   {w 1.1 l 20}
set switch {w 0.42 l 1}
set vddsw  {w 0.42 l 0.5}
set pullup {w 0.42 l 0.5}
set pulldn {w 0.42 l 0.5}

set cell trim_dac
set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cellname rename (UNNAMED) $cell
snap internal

# Coordinates are in Magic's internal units of 5 nm (200 to the um), since the generators'
# pads sit on that grid.
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1)}] [expr {round($y1)}] [expr {round($x2)}] [expr {round($y2)}]
    paint $layer
}
proc device {name type params x y} {
    box values $x $y $x $y
    magic::gencell sky130::$type $name {*}$params nf 1 guard 0 topc 1 botc 0
}
# One via cut at (x, y). Magic draws a via with its 0.055 um enclosure (0.26 um for via1,
# 0.28 um for via2), so the landings only add the wider pair of sides.
proc via1 {x y} {
    rect m1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect m2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect m3 [expr {$x - 35}] [expr {$y - 35}] [expr {$x + 35}] [expr {$y + 35}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
# substrate or well tap strip, 0.41 um of diffusion with contacts, li and metal 1 along it
proc tap {diff cont x1 y1 x2 y2 {inset 40}} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set xm1 [expr {$x1 + $inset}]; set xm2 [expr {$x2 - $inset}]
        set ym1 [expr {($y1 + $y2) / 2 - 17}]; set ym2 [expr {$ym1 + 34}]
        rect $cont $xm1 $ym1 $xm2 $ym2
        rect li [expr {$xm1 - 20}] $ym1 [expr {$xm2 + 20}] $ym2
        rect mcon [expr {$xm1 + 10}] $ym1 [expr {$xm2 - 10}] $ym2
        rect m1 $xm1 [expr {$ym1 - 12}] $xm2 [expr {$ym2 + 12}]
    } else {
        set ym1 [expr {$y1 + $inset}]; set ym2 [expr {$y2 - $inset}]
        set xm1 [expr {($x1 + $x2) / 2 - 17}]; set xm2 [expr {$xm1 + 34}]
        rect $cont $xm1 $ym1 $xm2 $ym2
        rect li $xm1 [expr {$ym1 - 20}] $xm2 [expr {$ym2 + 20}]
        rect mcon $xm1 [expr {$ym1 + 10}] $xm2 [expr {$ym2 - 10}]
        rect m1 [expr {$xm1 - 12}] $ym1 [expr {$xm2 + 12}] $ym2
    }
}

# ---- unit array: 11 x 3 core in a ring of dummies, 13 rows x 5 columns
# R reference diode, 3/2/1/0 a unit of that bit, x a dummy. Every group is point-symmetric
# about the centre, which holds bit 0's unit; row 0 is at the bottom.
set core {
    {R x R}
    {R 3 R}
    {R 3 R}
    {3 R 3}
    {2 R 2}
    {1 0 1}
    {2 R 2}
    {3 R 3}
    {R 3 R}
    {R 3 R}
    {R x R}
}
set rows 13
set cols 5

# unit cell: 4116 x 334, pads 6..52 and 4064..4110 wide, 26..246 high; gate strip 62..4054, 278..324
set uw 4116
set rowpitch 420
set gap 200
# column c has its drain on the right for even c, on the left for odd c, so that the gaps
# alternate drain|drain and source|source. Every gap is equal and holds a substrate tap, so
# the columns lie symmetric about the centre one.
for {set c 0} {$c < $cols} {incr c} {
    set colx($c) [expr {$c * ($uw + $gap)}]
}
set arrayw [expr {$colx([expr {$cols - 1}]) + $uw}]
set arrayh [expr {($rows - 1) * $rowpitch + 334}]

# Metal 2 buses over each column near its drain end, one per net, 1 um apart: at minimum
# spacing the neighbouring buses made most of D0's 36 fF.
set busnets {IDAC D0 D1 D2 D3 VSS}
set buspitch 200
proc busx {c net} {
    global colx uw busnets buspitch
    set d [expr {3960 - $buspitch * [lsearch $busnets $net]}]
    return [expr {$c % 2 ? $colx($c) + $uw - $d : $colx($c) + $d}]
}

set nref 0
set nunit(0) 0; set nunit(1) 1; set nunit(2) 3; set nunit(3) 7
set ndum 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set kind x
        if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $cols - 1} {
            set kind [lindex $core [expr {$r - 1}] [expr {$c - 1}]]
        }
        switch $kind {
            R { set name MREF$nref; incr nref; set drain IDAC; set gate IDAC }
            x { set name MDUM$ndum; incr ndum; set drain VSS; set gate VSS }
            default {
                set name MU$nunit($kind); incr nunit($kind); set drain D$kind; set gate IDAC
            }
        }
        set x0 $colx($c)
        set y0 [expr {$r * $rowpitch}]
        device $name sky130_fd_pr__nfet_01v8 $unit $x0 $y0
        # drain: metal 1 from the pad to the bus, via1
        set bx [busx $c $drain]
        if {$c % 2} {
            rect m1 [expr {$x0 + 6}] [expr {$y0 + 40}] [expr {$bx + 32}] [expr {$y0 + 92}]
        } else {
            rect m1 [expr {$bx - 32}] [expr {$y0 + 40}] [expr {$x0 + 4110}] [expr {$y0 + 92}]
        }
        via1 $bx [expr {$y0 + 66}]
        # gate: via1 from the gate strip to the bus
        via1 [busx $c $gate] [expr {$y0 + 301}]
        foreach net [list $drain $gate] {
            if {![info exists low($c,$net)]} { set low($c,$net) $y0 }
        }
    }
}

# ---- substrate ring, and a tap in every gap between columns
set ringin 110
set rl [expr {-$ringin - 82}]
set rr [expr {$arrayw + $ringin + 82}]
set rb [expr {-$ringin - 82}]
set rt [expr {$arrayh + $ringin + 82}]
tap psd psc $rl $rb $rr [expr {$rb + 82}]
tap psd psc $rl [expr {$rt - 82}] $rr $rt
# the side strips' contacts stop short of the top and bottom strips'
tap psd psc $rl $rb [expr {$rl + 82}] $rt 120
tap psd psc [expr {$rr - 82}] $rb $rr $rt 120
rect m1 $rl [expr {$rb + 12}] $rr [expr {$rb + 70}]
rect m1 $rl [expr {$rt - 70}] $rr [expr {$rt - 12}]
rect m1 [expr {$rl + 12}] $rb [expr {$rl + 70}] $rt
rect m1 [expr {$rr - 70}] $rb [expr {$rr - 12}] $rt
for {set c 0} {$c < $cols - 1} {incr c} {
    set gx [expr {$colx($c) + $uw}]
    tap psd psc [expr {$gx + 59}] $rb [expr {$gx + 141}] $rt 120
    # sources of both columns onto the tap
    if {$c % 2} { rect m1 [expr {$gx - 34}] $rb [expr {$gx + $gap + 34}] $rt }
}
# sources of column 0 onto the ring
rect m1 [expr {$rl + 12}] 0 34 $arrayh

# ---- buses: VSS down onto the ring; the others, only in the columns that use them, from
# their lowest device up to the collectors
set ycol(IDAC) [expr {$rt + 700}]
set ycol(D0) [expr {$ycol(IDAC) + 200}]
set ycol(D1) [expr {$ycol(D0) + 200}]
set ycol(D2) [expr {$ycol(D1) + 200}]
set ycol(D3) [expr {$ycol(D2) + 200}]
set yring [expr {$rb + 41}]
for {set c 0} {$c < $cols} {incr c} {
    set bx [busx $c VSS]
    rect m2 [expr {$bx - 26}] [expr {$yring - 32}] [expr {$bx + 26}] [expr {$arrayh}]
    via1 $bx $yring
    if {$c == 0 || $c == $cols - 1} continue
    foreach net {IDAC D0 D1 D2 D3} {
        if {![info exists low($c,$net)]} continue
        set bx [busx $c $net]
        rect m2 [expr {$bx - 26}] [expr {$low($c,$net) + 20}] [expr {$bx + 26}] $ycol($net)
        via2 $bx $ycol($net)
        lappend xs($net) $bx
    }
}
foreach net {IDAC D0 D1 D2 D3} {
    set xmin($net) [tcl::mathfunc::min {*}$xs($net)]
    set xmax($net) [tcl::mathfunc::max {*}$xs($net)]
}

# ---- IDAC pull-down, just above the ring: source onto the ring, drain up to IDAC
set mx [expr {$colx(2) + 1000}]
set my [expr {$rt + 150}]
device MPD sky130_fd_pr__nfet_01v8 $pulldn $mx $my
set mcx [expr {$mx + 108}]
set mcy [expr {$my + 99}]
rect m1 [expr {$mcx - 102}] [expr {$rt - 70}] [expr {$mcx - 56}] [expr {$mcy + 11}]
rect m1 [expr {$mcx + 56}] [expr {$mcy - 73}] [expr {$mcx + 115}] [expr {$mcy + 11}]
via1 [expr {$mcx + 83}] [expr {$mcy - 31}]
rect m2 [expr {$mcx + 57}] [expr {$mcy - 31}] [expr {$mcx + 109}] $ycol(IDAC)
via2 [expr {$mcx + 83}] $ycol(IDAC)
set xmin(IDAC) [expr {min($xmin(IDAC), $mcx + 83)}]
# ENB on the gate strip
rect m1 [expr {$mcx - 46}] [expr {$mcy + 43}] [expr {$mcx + 46}] [expr {$mcy + 89}]
set portbox(ENB) [list [expr {$mcx - 46}] [expr {$mcy + 43}] [expr {$mcx + 46}] [expr {$mcy + 89}] metal1]

# ---- switches: a column for each bit, rows MPU, MSV, MSR, MSL from the bottom
# Every drain is on the right pad, tied by a metal 1 strip down to the bit's collector;
# sources go to metal 2 rails along the rows.
set sx [expr {$colx(2) + 1600}]
set sy [expr {$ycol(D3) + 800}]
set colpitch 700
set swpitch 400
set rowdev {
    {MPU sky130_fd_pr__pfet_01v8 pullup 102 VDD}
    {MSV sky130_fd_pr__pfet_01v8 vddsw 102 VDD}
    {MSR sky130_fd_pr__pfet_01v8_lvt switch 152 OUTR}
    {MSL sky130_fd_pr__pfet_01v8_lvt switch 152 OUTL}
}
set gatenet {MPU EN_I MSV GVB MSR GRB MSL GLB}
for {set k 0} {$k < 4} {incr k} {
    set xd [expr {$sx + $k * $colpitch + 450}]
    for {set j 0} {$j < 4} {incr j} {
        lassign [lindex $rowdev $j] prefix type size half
        set cx [expr {$xd - $half}]
        set cy [expr {$sy + $j * $swpitch}]
        device $prefix$k $type [set $size] [expr {$cx - $half - 42}] [expr {$cy - 140}]
        # source pad widened for its via1
        rect m1 [expr {$cx - $half - 12}] [expr {$cy - 78}] [expr {$cx - $half + 46}] [expr {$cy + 6}]
        via1 [expr {$cx - $half + 17}] [expr {$cy - 36}]
        set srcx($j,$k) [expr {$cx - $half + 17}]
        set gx1 [expr {$cx - $half + 56}]
        set gx2 [expr {$cx + $half - 56}]
        if {$j == 0} {
            via1 $cx [expr {$cy + 70}]
        } else {
            set net [dict get $gatenet $prefix]$k
            rect m1 $gx1 [expr {$cy + 47}] $gx2 [expr {$cy + 93}]
            set portbox($net) [list $gx1 [expr {$cy + 47}] $gx2 [expr {$cy + 93}] metal1]
        }
    }
    # drain strip, down to the collector of bit k
    set yc $ycol(D$k)
    rect m1 [expr {$xd - 28}] [expr {$yc - 40}] [expr {$xd + 30}] [expr {$sy + 3 * $swpitch + 6}]
    rect m2 [expr {$xd - 28}] [expr {$yc - 37}] [expr {$xd + 30}] [expr {$yc + 37}]
    rect via1 [expr {$xd - 25}] [expr {$yc - 26}] [expr {$xd + 27}] [expr {$yc + 26}]
    via2 [expr {$xd + 1}] $yc
    set xmin(D$k) [expr {min($xmin(D$k), $xd)}]
    set xmax(D$k) [expr {max($xmax(D$k), $xd)}]
}

# source rails and the EN_I rail
set xl [expr {$sx - 300}]
for {set j 0} {$j < 4} {incr j} {
    set cy [expr {$sy + $j * $swpitch}]
    rect m2 $xl [expr {$cy - 62}] [expr {$srcx($j,3) + 26}] [expr {$cy - 10}]
}
set portbox(OUTR) [list $xl [expr {$sy + 2 * $swpitch - 62}] [expr {$xl + 100}] [expr {$sy + 2 * $swpitch - 10}] metal2]
set portbox(OUTL) [list $xl [expr {$sy + 3 * $swpitch - 62}] [expr {$xl + 100}] [expr {$sy + 3 * $swpitch - 10}] metal2]
rect m2 $xl [expr {$sy + 38}] [expr {$sx + 3 * $colpitch + 450}] [expr {$sy + 102}]
set portbox(EN_I) [list $xl [expr {$sy + 38}] [expr {$xl + 100}] [expr {$sy + 102}] metal2]

# n-well and its tap to VDD, on the left of the switches
set wl [expr {$sx - 250}]
tap nsd nsc [expr {$sx - 141}] [expr {$sy - 150}] [expr {$sx - 59}] [expr {$sy + $swpitch + 150}]
via1 [expr {$sx - 100}] [expr {$sy - 36}]
via1 [expr {$sx - 100}] [expr {$sy + $swpitch - 36}]
rect nwell $wl [expr {$sy - 330}] [expr {$sx + 4 * $colpitch + 100}] [expr {$sy + 3 * $swpitch + 250}]
set portbox(VDD) [list $xl [expr {$sy - 62}] [expr {$xl + 100}] [expr {$sy - 10}] metal2]

# ---- collectors on metal 3
foreach net {IDAC D0 D1 D2 D3} {
    rect m3 [expr {$xmin($net) - 35}] [expr {$ycol($net) - 35}] [expr {$xmax($net) + 35}] [expr {$ycol($net) + 35}]
}
set portbox(IDAC) [list [expr {$xmin(IDAC) - 35}] [expr {$ycol(IDAC) - 35}] [expr {$xmin(IDAC) + 35}] [expr {$ycol(IDAC) + 35}] metal3]
set portbox(VSS) [list $rl [expr {$rb + 12}] [expr {$rl + 200}] [expr {$rb + 70}] metal1]

# ---- ports, in the schematic's order
set idx 0
foreach net {VDD VSS IDAC GLB0 GLB1 GLB2 GLB3 GRB0 GRB1 GRB2 GRB3 GVB0 GVB1 GVB2 GVB3 OUTL OUTR EN_I ENB} {
    lassign $portbox($net) x1 y1 x2 y2 layer
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr idx]
}

select top cell
file mkdir $outdir
gds write $outdir/$cell.gds
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lindex $boxes 0]" }
    puts "DRC count: [drc listall count total]"
    extract all
    ext2spice lvs
    ext2spice -o $outdir/$cell.ext.spice
}
quit -noprompt
