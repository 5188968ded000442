# ============================================================================
# kakra_core.tcl   Magic layout of the mixer core: gm pair, injection, quad
# ============================================================================

# Runs in build/layout/, where layout/npn13g2.py has written the npn13G2
# cells that Magic cannot generate for this kit's DRC deck. Every p and n
# track pair swaps at x = 0, so that the mirror about the centre takes each
# p device and wire onto its n twin.

# ----------------------------------------------------------------------------
# Painting helpers, all in microns on the 5 nm grid
# ----------------------------------------------------------------------------

proc g {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# A wire of width w from (x1, y1) to (x2, y2), horizontal or vertical.
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# One via cut area (0.2 um square, one cut) at (x, y).
proc cut {via x y} { rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Array of nx by ny cuts at (x, y). Magic fills the via area with 0.19 um
# cuts at 0.41 um pitch; both metals run 0.05 um past it in x for V*.c1.
proc vias {via x y nx ny} {
    set hx [expr {(0.41 * $nx - 0.21) / 2}]
    set hy [expr {(0.41 * $ny - 0.21) / 2}]
    set m [string index $via end]
    foreach layer [list metal$m metal[expr {$m + 1}]] {
        rect $layer [expr {$x - $hx - 0.05}] [expr {$y - $hy}] [expr {$x + $hx + 0.05}] [expr {$y + $hy}]
    }
    rect $via [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Via stack from metal $from to metal $to with 0.4 um landing pads between.
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        cut via$m $x $y
        if {$m > $from} { wire metal$m 0.4 $x $y $x $y }
    }
}

# Two tracks at yl and yu, w wide, swap over at x0: the net on the lower left
# goes on to the upper right in $top, the other drops through $low (wl wide)
# and arrays of nx by ny $via cuts under it.
proc swap {x0 yl yu top low via {w 0.5} {wl 0.3} {nx 1} {ny 1}} {
    set e [expr {max(0.8, $w / 2 + 0.25)}]
    set d [expr {$e + max(0.2, 0.205 * $nx - 0.055)}]
    box [g [expr {$x0 - $e}]] [g [expr {$yl - $w / 2}]] [g [expr {$x0 + $e}]] [g [expr {$yu + $w / 2}]]
    erase $top
    wire $top $w [expr {$x0 - $e}] $yl $x0 $yl
    wire $top $w $x0 $yl $x0 $yu
    wire $top $w $x0 $yu [expr {$x0 + $e}] $yu
    wire $low $wl [expr {$x0 - $d}] $yu [expr {$x0 - $d}] $yl
    wire $low $wl [expr {$x0 - $d}] $yl [expr {$x0 + $d}] $yl
    vias $via [expr {$x0 - $d}] $yu $nx $ny
    vias $via [expr {$x0 + $d}] $yl $nx $ny
}

# Track of a net: side p on the upper track left of the centre, lower right.
proc track {side x yl yu} {
    expr {($side eq "p") == ($x < 0) ? $yu : $yl}
}

# A subcell with its origin at (x, y).
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} { set orient "" }
    getcell $cell {*}$orient child 0 0 parent [g $x] [g $y]
}

# Label on a 0.3 um patch of metal at (x, y); a port with pin.
proc tag {name layer x y} {
    wire $layer 0.3 $x $y $x $y
    label $name c $layer
}
proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}

# A kit device from Magic's generator, kept as a cell and not placed.
proc device {args} {
    box 0 0 0 0
    magic::gencell {*}$args
    set cell [instance list celldef]
    delete
    return $cell
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

load kakra_core
set pmos  [device sg13g2::sg13_hv_pmos pm w 2 l 0.5 nf 1 guard 0 viagate 0 topc 0 botc 1]
set rgm   [device sg13g2::rppd rg w 2 l 1.28 bar 0 guard 1]
set rinj  [device sg13g2::rppd ri w 2 l 1.65 bar 0 guard 1]
gds readonly true
gds read npn13g2_nx1.gds
gds read npn13g2_nx2.gds
load kakra_core

# ----------------------------------------------------------------------------
# Transconductor: eight Nx 2 npn13G2 at 7.65 um (substrate rings shared),
# p at even places, each over its 200 ohm emitter rppd
# ----------------------------------------------------------------------------

set base_yl -3.6;  set base_yu -2.0
set em_yl    2.3;  set em_yu    4.1
set gm_edge  28.675
set tail_y  -7.195

for {set k 0} {$k < 8} {incr k} {
    set cx [expr {($k - 3.5) * 7.65}]
    set side [expr {$k % 2 ? "n" : "p"}]
    place npn13g2_nx2 [expr {$cx - 0.925}] 0
    place $rgm $cx -5.5
    wire metal2 1.0 $cx -4.6 $cx -0.8                ;# emitter to rppd
    tag xgm_em_$side[expr {$k / 2 + 1}] metal2 $cx -3.6  ;# xgm/em_p1.. (Magic refuses /)
    foreach dx {-1.6 1.6} {
        set x [expr {$cx + $dx}]
        cut via1 $x -1.14                            ;# base strip
        set yb [track $side $x $base_yl $base_yu]
        wire metal2 0.3 $x -1.19 $x $yb
        cut via2 $x $yb
        set xc [expr {$x - 0.15 * $dx / abs($dx)}]
        set ye [track $side $xc $em_yl $em_yu]
        vias via1 $xc 1.24 2 1                       ;# collector strip
        wire metal2 0.3 $xc 1.24 $xc $ye
        vias via2 $xc $ye 2 1
    }
}
foreach y [list $base_yl $base_yu $em_yl $em_yu] {
    wire metal3 0.5 -$gm_edge $y $gm_edge $y
}
swap 0 $base_yl $base_yu metal3 metal2 via2
swap 0 $em_yl $em_yu metal3 metal2 via2 0.5 0.45 1 3
wire metal1 0.6 -33 -7.35 33 -7.35                   ;# gnd bus over the rppd rings

# Tail bus on Metal2 through the rppd feet, its top edge flush with theirs to
# keep it off the resistor bodies. Each half carries 3 mA into the centre pin.
wire metal2 2.0 -26.775 $tail_y 26.775 $tail_y

# ----------------------------------------------------------------------------
# Quad: 2 x 4 Nx 1 npn13G2 at 5.8 um, rings shared, row 1 flipped so that
# both rows' collectors face the IF tracks between them. Each device's two
# instances sit on a diagonal about the centre; D is a shorted dummy.
#   row 1:  D  Q6B Q5B Q4B Q3B  D
#   row 0:  D  Q3A Q4A Q5A Q6A  D
# ----------------------------------------------------------------------------

set q0 7.51;  set q1 14.17
set if_yl [expr {$q0 + 2.4}];  set if_yu [expr {$q0 + 4.25}]

foreach c {0 1 2 3} {
    set x [expr {($c - 1.5) * 5.8}]
    place npn13g2_nx1 $x $q0
    place npn13g2_nx1 $x $q1 v
    # Collectors to the nearer IF track, three cuts a via. The Via1 row sits on
    # Metal1 drawn out from the collector strip, which keeps the wide Metal2
    # pad 0.6 um off the emitter's own Metal2.
    rect metal1 [expr {$x - 0.56}] [expr {$q0 + 1.01}] [expr {$x + 0.56}] [expr {$q0 + 1.65}]
    vias via1 $x [expr {$q0 + 1.5}] 3 1
    rect metal2 [expr {$x - 0.25}] [expr {$q0 + 1.4}] [expr {$x + 0.25}] [expr {$if_yl + 0.1}]
    vias via2 $x $if_yl 3 1
    rect metal1 [expr {$x - 0.56}] [expr {$q1 - 1.65}] [expr {$x + 0.56}] [expr {$q1 - 1.01}]
    vias via1 $x [expr {$q1 - 1.5}] 3 1
    rect metal2 [expr {$x - 0.25}] [expr {$if_yu - 0.1}] [expr {$x + 0.25}] [expr {$q1 - 1.4}]
    vias via2 $x $if_yu 3 1
}
foreach x {-14.5 14.5} {
    # a shorted dummy at each row end, so that every column sees neighbours
    foreach {y orient} [list $q0 0 $q1 v] {
        place npn13g2_nx1 $x $y $orient
        rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.26}]
        wire metal1 0.6 $x $y [expr {$x < 0 ? -33 : 33}] $y
    }
}
wire metal3 0.5 -9.0 $if_yl 9.0 $if_yl
wire metal3 0.5 -9.0 $if_yu 9.0 $if_yu
foreach x0 {-5.8 0 5.8} { swap $x0 $if_yl $if_yu metal3 metal2 via2 0.5 0.45 1 3 }

set lo_px 10.1;  set lo_nx 1.5

foreach {y ybase sign} [list $q0 [expr {$q0 - 1.14}] -1 $q1 [expr {$q1 + 1.14}] 1] {
    # emitters joined in pairs on Metal2, then down to the emitter tracks:
    # row 0 at x = -5.0 / 5.0, row 1 at x = -6.6 / 6.6
    wire metal2 0.6 -8.7 $y -2.9 $y
    wire metal2 0.6 2.9 $y 8.7 $y
    set xs [expr {$sign < 0 ? 5.0 : 6.6}]
    foreach x [list -$xs $xs] {
        set side [expr {($x < 0) == ($sign < 0) ? "p" : "n"}]
        set ye [track $side $x $em_yl $em_yu]
        vias via2 $x $y 3 1
        vias via3 $x $y 3 1
        wire metal4 0.5 $x $y $x $ye
        vias via3 $x $ye 3 1
    }

    # LO bases out on Metal1 to their risers, lo_p beside the outer columns
    # and lo_n inside the middle ones
    foreach {xb xv} [list 8.7 $lo_px 2.9 $lo_nx] {
        set xe [expr {$xv + ($xv > $xb ? 0.1 : -0.1)}]   ;# Metal1 endcap past the via
        wire metal1 0.24 -$xe $ybase -$xb $ybase
        wire metal1 0.24 $xb $ybase $xe $ybase
        foreach x [list -$xv $xv] { stack $x $ybase 1 4 }
    }
}

# LO rows joined by Metal4 risers and one Metal3 line a net, lo_p below row 0
# and lo_n above row 1. The lo_n line runs on past its own risers to the
# length of the lo_p line, and it sits 0.13 um nearer its emitter track
# (0.98 against 1.11 um) to make up for the four emitter risers that cross
# the lo_p line, so that both LO nets carry the same wiring load.
set lo_py [expr {$q0 - 2.3}]
set lo_ny [expr {$q1 + 2.55}]
foreach {xv y0 y1} [list $lo_px $lo_py [expr {$q1 + 1.14}] $lo_nx [expr {$q0 - 1.14}] $lo_ny] {
    wire metal4 0.5 -$xv $y0 -$xv $y1
    wire metal4 0.5 $xv $y0 $xv $y1
}
foreach {y xv} [list $lo_py $lo_px $lo_ny $lo_nx] {
    wire metal3 0.5 -$lo_px $y $lo_px $y
    foreach x [list -$xv $xv] { cut via3 $x $y }
}

# ----------------------------------------------------------------------------
# Injection pair: 26 single-finger 2 um units, 2 um apart (4 um at the
# centre, where the tracks swap), A = XM1 (inj_p, src_p), B = XM2. ABBA-like,
# the right half the mirror of the left with A and B exchanged; one dummy at
# each end tied to vdd. The right half is flipped, drains outward.
# ----------------------------------------------------------------------------

set yp 20.8
set inj_yl [expr {$yp - 3.0}];  set inj_yu [expr {$yp - 1.5}]
set src_yl [expr {$yp + 3.2}];  set src_yu [expr {$yp + 4.4}]
set tap_y  [expr {$yp + 2.1}]
set left {A B B A A B B A A B B A A}
set order $left
foreach unit [lreverse $left] { lappend order [expr {$unit eq "A" ? "B" : "A"}] }
set order [list D {*}$order D]

for {set i 0} {$i < 28} {incr i} {
    set x [expr {($i - 13.5) * 2.0 + ($i < 14 ? -1.0 : 1.0)}]
    set flip [expr {$x < 0 ? 1 : -1}]
    place $pmos $x $yp [expr {$x < 0 ? 0 : "h"}]
    set xd [expr {$x - 0.44 * $flip}]
    set xs [expr {$x + 0.44 * $flip}]
    set unit [lindex $order $i]
    if {$unit eq "D"} {
        rect metal1 [expr {$x - 0.59}] [expr {$yp - 1.205}] [expr {$x + 0.59}] [expr {$yp - 0.835}]
        foreach xt [list $xd $xs] { wire metal1 0.3 $xt [expr {$yp + 1.0}] $xt $tap_y }
        continue
    }
    set side [expr {$unit eq "A" ? "p" : "n"}]
    set yi [track $side $x $inj_yl $inj_yu]
    wire metal2 0.2 $xd [expr {$yp - 0.9}] $xd [expr {$yi - 0.15}]
    wire metal2 0.3 $xd [expr {$yi - 0.15}] $xd $yi
    cut via2 $xd $yi
    set ys [track $side $x $src_yl $src_yu]
    wire metal2 0.2 $xs [expr {$yp + 1.0}] $xs [expr {$ys + 0.15}]
    wire metal2 0.3 $xs $ys $xs [expr {$ys + 0.15}]
    cut via2 $xs $ys
}
wire metal1 0.355 -26.23 [expr {$yp - 1.2225}] 26.23 [expr {$yp - 1.2225}] ;# gates
# The drain tracks grew inward to 0.7 um with their outer edges and 0.8 um gap
# kept, so that neither the lo_n line nor the other side sees more of them.
foreach y [list $inj_yl $inj_yu] { wire metal3 0.7 -26.7 $y 26.7 $y }
foreach y [list $src_yl $src_yu] { wire metal3 0.8 -25.8 $y 25.8 $y }
swap 0 $inj_yl $inj_yu metal3 metal4 via3 0.7 0.5 3 1
swap 0 $src_yl $src_yu metal3 metal4 via3 0.8 0.8 2 2

# nwell over the row and its hv tap strip to vdd
rect nwell -29.5 [expr {$yp - 1.6}] 29.5 [expr {$yp + 3.0}]
rect hvnsubdiff -28.8 [expr {$tap_y - 0.2}] 28.8 [expr {$tap_y + 0.2}]
rect hvnsubdiffcont -28.6 [expr {$tap_y - 0.08}] 28.6 [expr {$tap_y + 0.08}]
wire metal1 0.3 -28.6 $tap_y 28.6 $tap_y

# drains to the emitter tracks at x = -14.5 / 14.5
foreach x {-14.5 14.5} {
    vias via3 $x $inj_yu 2 2
    wire metal4 0.8 $x $inj_yu $x $em_yu
    vias via3 $x $em_yu 2 2
}

# ----------------------------------------------------------------------------
# Source rppd (250 ohm) at x = -21 / 21, vdd bus, gnd rails
# ----------------------------------------------------------------------------

set yr  [expr {$yp + 7.22}]
set vdd_y [expr {$yp + 10.3}]
foreach x {-21 21} {
    place $rinj $x $yr
    wire metal2 0.8 $x [expr {$yr - 1.125}] $x $src_yu    ;# to its source track
    vias via2 $x $src_yu 2 2
    wire metal2 0.8 $x [expr {$yr + 1.125}] $x $vdd_y     ;# to vdd
    vias via2 $x $vdd_y 2 2
    set xg [expr {$x < 0 ? -33 : 33}]
    wire metal1 0.6 [expr {$x + ($x < 0 ? -1.7 : 1.7)}] $yr $xg $yr
    wire metal1 0.6 $xg -7.35 $xg $yr
}
wire metal3 1.6 -29 $vdd_y 29 $vdd_y
foreach x {-28 28} {
    stack $x $tap_y 1 4
    wire metal4 0.5 $x $tap_y $x $vdd_y
    cut via3 $x $vdd_y
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin base_p metal3 -28 $base_yu
pin base_n metal3 -28 $base_yl
pin lo_p   metal4 -$lo_px [expr {($q0 + $q1) / 2}]
pin lo_n   metal4 -$lo_nx [expr {($q0 + $q1) / 2}]
# IF pins between the swaps, so that no IF track carries more than one
# instance's current on either side of a pin
pin if_p   metal3 -1.6 $if_yu
pin if_n   metal3 1.6 $if_yu
pin vgp    metal1 0 [expr {$yp - 1.2225}]
pin tail   metal2 0 $tail_y
pin vdd    metal3 0 $vdd_y
pin gnd    metal1 0 -7.35

gds write kakra_core_magic.gds
quit -noprompt
