# SIZES
set cab_w 9.43                       ;# tcoil XCA and XCB
set r1_w 5.0;    set r1_l 2.043       ;# tcoil XR1
set r2_w 5.0;    set r2_l 1.250       ;# tcoil XR2
set r3_w 0.5;    set r3_l 9.567       ;# tcoil XR3
set m1_w 3.3;    set m1_l 0.13;  set m1_nf 24   ;# finger width of cs_amp XM1
set mb_nf 2                           ;# XMB, fingers of XM1's size
set rl_w 8.0;    set rl_l 8.326;  set rlb_units 12   ;# XRL and XRLB1 to XRLB12
set rb_w 0.5;    set rb_l 3.6
set cdec_w 25.8
set cvdd_w 78.0; set cvdd_l 25.8      ;# cs_amp XCVDD
set cc_w 25.8;   set cs_w 25.8        ;# det_core XCC, XCSD and XCSR
set rg_w 0.5;    set rg_l 15.47
set pair_w 3.0;  set pair_l 0.75; set pair_fingers 2   ;# finger width and fingers of a pair unit
set tail_w 24.0; set tail_l 6.0;  set tail_fingers 1

# Drain, source and gate of each device in the pair array, and its four rows. The rows are
# point-symmetric in the pair (MD1, MD2) and in the replica (MR1, MR2), so both share the
# array's centre. MD2 is a single unit and sits next to it.
set nets {
    xdet_xmd1  {VDD SD G1}
    xdet_xmd2  {VDD SD VB}
    xdet_xmr1  {VDD SR VB}
    xdet_xmr2  {VDD SR VB}
    xdet_dummy {VSS VSS VSS_GATE}
}
set pair_rows {
    {xdet_xmr1 xdet_xmr2 xdet_xmr1 xdet_xmr1 xdet_xmr1}
    {xdet_xmr1 xdet_xmd1 xdet_xmd1 xdet_xmr1 xdet_xmr2}
    {xdet_xmr2 xdet_xmr1 xdet_xmd1 xdet_xmd2 xdet_xmr1}
    {xdet_xmr1 xdet_xmr1 xdet_xmr1 xdet_xmr2 xdet_xmr1}
}

# Tail units from the diode outwards. SD's units sit at the fourth and eighth places on each
# side, which puts both tails' centroids on the diode with nearly equal spread.
set tail_half {SR SR SR SD SR SR SR SD SR SR}

# GRID
set pitch 0.6                         ;# track pitch on metal3
set gap 0.6                           ;# between devices in an array
set tail_y 2.0
set band_y 4.8                        ;# capacitors over the tail row
set bus_y 34.4;  set bus_top 38.0     ;# VSS bus under XM1 and the T-coil
set cap_y 44.5
set pair_y [expr {$cap_y + 0.8}]
set row_h [expr {9 * $pitch + $pair_w + 1.8}]
set top_y [expr {$pair_y + [llength $pair_rows] * $row_h - $pitch}]   ;# VBCS track over the pair array

random seed 1
load rfcore -silent
box 0 0 0 0

# HELPERS
proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name gen x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# A via of the given level (1 for metal1 to metal2 up to 5 for metal5 to metal6)
proc via {level x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    set m [expr {$h + 0.06}]
    rect m$level [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    set upper [expr {$level + 1}]
    if {$upper == 6} {set m [expr {max($h + 0.33, 0.82)}]}
    rect m$upper [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {bottom top x y {size 0.7}} {
    for {set level $bottom} {$level < $top} {incr level} {via $level $x $y $size}
}

# Metal on every level from bottom to top over one rectangle, with a via array filling each
# level. Magic cuts the arrays on output, so the rectangle sets the cut count.
proc sheet {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {rect m$level $x1 $y1 $x2 $y2}
    for {set level $bottom} {$level < $top} {incr level} {
        set inset [expr {$level == 5 ? 0.35 : 0.1}]   ;# TopVia1 keeps 0.32 um of TopMetal1
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# A bare cut where a wire of each level already covers it
proc cut {level x y} {rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# Metal2 from a device terminal to a metal3 track
proc drop {x y track} {
    rect m2 [expr {$x - 0.1}] [expr {min($y, $track - 0.16)}] [expr {$x + 0.1}] [expr {max($y, $track + 0.16)}]
    cut 2 $x $track
}

proc track {x1 x2 y} {rect m3 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]}

proc strap {x y1 y2} {rect m4 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2}

proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect psc [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# An nmos with its gate contact on top. Returns the x of each source and drain strip,
# the centre of the device and the centre of the gate bar.
proc mos {name x y w l nf args} {
    lassign [place $name sg13_lv_nmos $x $y w $w l $l nf $nf topc 1 botc 0 \
        conn_gates [expr {$nf > 1}] {*}$args] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set p [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$cx + ($k - $nf / 2.0) * $p}]}
    set bar [expr {($nf - 1) * $p / 2.0 + max(0.1, $l / 2.0 - 0.11)}]
    return [dict create strips $strips cx $cx x1 $x1 x2 $x2 bar $bar \
        bottom $cy gate [expr {$cy + $w / 2.0 + 0.125}]]
}

# Metal2 from the gate bar up to a track. It covers the bar's via landings, which
# would otherwise leave notches beside the stub.
proc rise {m track} {
    set x [dict get $m cx]
    set y [dict get $m gate]
    set bar [dict get $m bar]
    rect m2 [expr {$x - $bar}] [expr {$y - 0.145}] [expr {$x + $bar}] [expr {$y + 0.145}]
    drop $x $y $track
}

# An rppd with both heads on metal2. Returns the centre x and the y of the heads.
proc res {name x y w l} {
    lassign [place $name rppd $x $y w $w l $l bar 0 guard 0] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set head [expr {$l / 2.0 + 0.28}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$cy + $head}] [expr {$cy - $head}]]
}

# Metal2 over a resistor head, out to the given y
proc head_strap {x head y w} {
    set h [expr {$w / 2.0 - 0.07}]
    rect m2 [expr {$x - $h}] [expr {min($y, $head - 0.185)}] [expr {$x + $h}] [expr {max($y, $head + 0.185)}]
}

# Metal1 and metal2 from a wide resistor head out to the given y, with via1 cuts clear of
# the head's own row, so the head's current leaves on both levels
proc spread {x head y w} {
    set h [expr {$w / 2.0 - 0.07}]
    set out [expr {$y > $head ? 1 : -1}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $h}] [expr {min($y, $head - 0.1 * $out)}] [expr {$x + $h}] [expr {max($y, $head - 0.1 * $out)}]
    }
    set inner [expr {$head + 0.32 * $out}]
    set outer [expr {$y - 0.1 * $out}]
    rect via1 [expr {$x - $h + 0.1}] [expr {min($inner, $outer)}] [expr {$x + $h - 0.1}] [expr {max($inner, $outer)}]
}

# The generator stops at 30 um a side unless told otherwise, far short of MIM.g (5625 um2).
proc cap {name x y w {l ""}} {
    if {$l eq ""} {set l $w}
    lassign [place $name cap_cmim $x $y w $w l $l wmax 80.0 lmax 80.0] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
}

# CAPACITOR BAND
# CVDD, CSD and CSR stand over the tail row. Their bottom plates are all VSS and are joined
# into one metal5 plane, which carries the VSS returns of CVDD and CDEC to the bus.
lassign [cap xcs_xcvdd 0.5 $band_y $cvdd_w $cvdd_l] cvdd_x cvdd_y - - cvdd_x2 band_top
lassign [cap xdet_xcsd [expr {$cvdd_x2 + 1.6}] $band_y $cs_w] csd_x csd_y - - csd_x2
lassign [cap xdet_xcsr [expr {$csd_x2 + 1.6}] $band_y $cs_w] csr_x csr_y - - csr_x2
rect m5 0.5 $band_y $csr_x2 $band_top

# CS STAGE
# Only XM1's drains are lifted to metal2, because metal2 beside both sides of every finger
# put about 25 fF on D. The sources run down on metal1 into the VSS bus, and the drains run
# up over the gate bar, which is left on metal1 for them, into the D bus.
set m1 [mos xcs_xm1 24.0 [expr {$bus_top + 0.05}] $m1_w $m1_l $m1_nf viadrn 0 viasrc 100 viagate 0]
set m1_x2 [dict get $m1 x2]
set m1_gate [dict get $m1 gate]
set d_y1 [expr {$m1_gate + 0.4}]
set d_y2 [expr {$d_y1 + 1.25}]
set k 0
foreach x [dict get $m1 strips] {
    if {$k % 2} {
        rect m2 [expr {$x - 0.1}] [dict get $m1 bottom] [expr {$x + 0.1}] [expr {$d_y1 + 0.1}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$bus_top - 0.1}] [expr {$x + 0.13}] [expr {$bus_top + 0.35}]
    }
    incr k
}
sheet 1 5 0.5 $bus_y $m1_x2 $bus_top
ptap 1.0 [expr {$m1_x2 - 0.5}] [expr {($bus_y + $bus_top) / 2.0}]
rect m5 0.5 $band_top $m1_x2 $bus_y
pin VSS m2 [dict get $m1 cx] [expr {$bus_y + 0.05}]

# load row
# RL is the first unit of a row of thirteen. The replica's twelve units follow it in series,
# joined at alternate heads, from VDD beside RL's own VDD head to VG at the far end.
set rl_pitch [expr {$rl_w + 0.9}]
set rl_x [expr {$m1_x2 + 1.0}]
set rl_y [expr {$d_y1 + 0.35 - $rl_l - 0.71}]
set load_x {}
for {set k 0} {$k <= $rlb_units} {incr k} {
    set name [expr {$k ? "xcs_xrlb$k" : "xcs_xrl"}]
    lassign [res $name [expr {$rl_x + $k * $rl_pitch}] $rl_y $rl_w $rl_l] x rl_top rl_bot
    lappend load_x $x
}
set rl_cx [lindex $load_x 0]
set load_end [expr {[lindex $load_x end] + $rl_w / 2.0}]
for {set k 1} {$k < $rlb_units} {incr k} {
    set y [expr {$k % 2 ? $rl_top : $rl_bot}]
    rect m2 [expr {[lindex $load_x $k] - $rl_w / 2.0 + 0.07}] [expr {$y - 0.185}] \
        [expr {[lindex $load_x $k+1] + $rl_w / 2.0 - 0.07}] [expr {$y + 0.185}]
}

# D bus over the gate bar, out to RL's head
spread $rl_cx $rl_top [expr {$rl_top + 1.1}] $rl_w
sheet 2 3 [expr {[lindex [dict get $m1 strips] 1] - 0.1}] $d_y1 [expr {$rl_cx + $rl_w / 2.0 - 0.07}] $d_y2

# VDD block under the heads of RL and XRLB1, with CVDD's top plate brought up to it
set vdd_x1 [expr {$rl_x + 0.07}]
set vdd_x2 [expr {[lindex $load_x 1] + $rl_w / 2.0 - 0.07}]
set vdd_y [expr {$band_top + 0.65}]
set vdd_y2 [expr {$rl_bot + 0.1}]
spread $rl_cx $rl_bot $vdd_y $rl_w
spread [lindex $load_x 1] $rl_bot $vdd_y $rl_w
sheet 2 5 $vdd_x1 $vdd_y $vdd_x2 $vdd_y2
rect m6 $vdd_x1 [expr {$band_top - 1.5}] $vdd_x2 $vdd_y2
# The block is too low for the sheet's TopVia1 inset, so TopVia1 runs to its lower edge, past
# which TopMetal1 carries on down to the plate.
rect via5 [expr {$vdd_x1 + 0.35}] $vdd_y [expr {$vdd_x2 - 0.35}] [expr {$vdd_y2 - 0.35}]
pin VDD m2 $rl_cx [expr {$vdd_y + 0.05}]

# T-COIL
lassign [cap xtcoil_xca 0.5 $cap_y $cab_w] ca_x ca_y - - - ca_top
lassign [cap xtcoil_xcb [expr {$cab_w + 2.2}] $cap_y $cab_w] cb_x cb_y - - cb_x2
set plate [expr {$cab_w / 2.0 + 0.6}]
rect m5 [expr {$ca_x + $plate - 0.5}] [expr {$cap_y + 1.0}] [expr {$cb_x - $plate + 0.5}] [expr {$cap_y + 2 * $plate - 1.0}]

# Each termination stands on the VSS bus. Its top head climbs on a full-width stack to its
# capacitor's top plate, and the RFIN and B pins sit on that head, so the stack stays out of
# the termination's own current path.
set r_y [expr {$bus_top + 0.35}]
foreach name {xtcoil_xr1 xtcoil_xr2} x [list $ca_x $cb_x] w [list $r1_w $r2_w] l [list $r1_l $r2_l] net {RFIN B} {
    lassign [res $name [expr {$x - $w / 2.0}] $r_y $w $l] x top bot
    foreach layer {m1 m2} {rect $layer [expr {$x - $w / 2.0 + 0.07}] [expr {$bus_top - 0.3}] [expr {$x + $w / 2.0 - 0.07}] [expr {$bot + 0.1}]}
    spread $x $top [expr {$cap_y - 1.0}] $w
    set h [expr {$w / 2.0 - 0.07}]
    sheet 2 6 [expr {$x - $h}] [expr {$top + 0.3}] [expr {$x + $h}] [expr {$cap_y - 1.0}]
    rect m6 [expr {$x - $h}] [expr {$top + 0.3}] [expr {$x + $h}] [expr {$cap_y + 2.0}]
    pin $net m2 $x [expr {$top + 0.1}]
}

# A from CB's plate down to XM1's gate bar. The drains cross the bar on metal2, so its
# metal1 is widened to 0.3 um instead.
set a_x [expr {$cb_x2 - 0.2}]
stack 1 5 $a_x $m1_gate 1.2
rect m5 [expr {$a_x - 0.66}] $m1_gate [expr {$a_x + 0.66}] [expr {$cap_y + 1.0}]
rect m1 $a_x [expr {$m1_gate - 0.08}] [expr {$m1_x2 - 0.15}] [expr {$m1_gate + 0.22}]

# tap resistor over the bridge, VBCS along the top
lassign [res xtcoil_xr3 [expr {($ca_x + $cb_x) / 2.0 - $r3_w / 2.0}] [expr {$ca_top + 0.5}] $r3_w $r3_l] r3_x r3_top r3_bot
head_strap $r3_x $r3_bot [expr {$ca_top - 0.2}] $r3_w
stack 2 5 $r3_x [expr {$ca_top - 0.2}] 0.7
head_strap $r3_x $r3_top [expr {$top_y + 0.15}] $r3_w
cut 2 $r3_x $top_y

# COUPLING CAPACITOR
# D climbs on one narrow stack into the top plate of CC, which stands over XM1 and RL. CC
# keeps 5 um from CB, whose plate is A, because A's coupling to D and G1 is multiplied by
# the stage's gain.
lassign [cap xdet_xcc [expr {$a_x + 5.2}] $cap_y $cc_w] cc_x cc_y - - cc_x2 cc_top
set d_x [expr {$cc_x - 6.0}]
stack 3 5 $d_x [expr {($d_y1 + $d_y2) / 2.0}] 1.2
via 5 $d_x [expr {($d_y1 + $d_y2) / 2.0}] 1.6
rect m6 [expr {$d_x - 1.13}] $d_y1 [expr {$d_x + 1.13}] [expr {$cap_y + 1.5}]

# GATE RESISTOR
lassign [res xdet_xrg [expr {$cc_x2 + 1.6}] [expr {$cap_y + 0.6}] $rg_w $rg_l] rg_x rg_top rg_bot
set vb_y [expr {$rg_bot - 0.7}]
head_strap $rg_x $rg_bot [expr {$vb_y - 0.15}] $rg_w
cut 2 $rg_x $vb_y

# DETECTOR PAIR AND REPLICA
set unit_pitch [expr {$pair_fingers * ($pair_l + 0.38) + 0.3 + $gap}]
set pair_x [expr {$rg_x + 3.0}]
set pair_end [expr {$pair_x + ([llength [lindex $pair_rows 0]] + 2) * $unit_pitch - $gap}]
set below {VSS VDD SR SD}
set above {G1 - VB VSS_GATE}
set left {VB}
set right {VDD SD SR VSS}
set i 1
foreach net $left {set strap_x($net) [expr {$pair_x - $i * $pitch}]; incr i}
set i 1
foreach net $right {set strap_x($net) [expr {$pair_end + $i * $pitch}]; incr i}
set g1_x [expr {$pair_x + 3 * $unit_pitch - $gap / 2.0}]   ;# between MD1's two columns
set g1_rows [lsearch -all [lmap row $pair_rows {expr {"xdet_xmd1" in $row}}] 1]

# G1 loads D through Cc. Its track is the first over the gates, with a spare track above it,
# and only MD1's two rows have one. The lower row holds two of MD1's units and alone runs out
# to RG, and the strap between MD1's columns takes G1 up to the third.
for {set r 0} {$r < [llength $pair_rows]} {incr r} {
    set base [expr {$pair_y + $r * $row_h}]
    set span [dict create VSS [expr {$pair_x - 0.6}] VSS_GATE $strap_x(VSS)]
    foreach net [concat $left $right] {dict lappend span $net $strap_x($net)}
    if {$r in $g1_rows} {dict lappend span G1 $g1_x}
    if {$r == [lindex $g1_rows 0]} {dict lappend span G1 $rg_x}
    set tracks {}
    set i 0
    foreach net $below {dict set tracks $net [expr {$base + $i * $pitch}]; incr i}
    set column 0
    foreach name [concat xdet_dummy [lindex $pair_rows $r] xdet_dummy] {
        lassign [dict get $nets $name] drain source gate
        set x [expr {$pair_x + $column * $unit_pitch}]
        # The strips stop short of the gate bar, which crosses a two-finger unit's middle strip.
        set m [mos ${name}_${r}_$column $x [expr {$base + [llength $below] * $pitch + 0.3}] \
            $pair_w $pair_l $pair_fingers viasrc 90 viadrn 90]
        if {$column == 0} {
            set i 0
            foreach net $above {dict set above_y $net [expr {[dict get $m gate] + 0.9 + $i * $pitch}]; incr i}
        }
        set k 0
        foreach x [dict get $m strips] {
            set net [expr {$k % 2 ? $source : $drain}]
            drop $x [dict get $m bottom] [dict get $tracks $net]
            dict lappend span $net $x
            incr k
        }
        rise $m [dict get $above_y $gate]
        dict lappend span $gate [dict get $m cx]
        incr column
    }
    set tracks [dict merge $tracks $above_y]
    dict for {net y} $tracks {
        if {![dict exists $span $net]} continue
        set xs [lsort -real [dict get $span $net]]
        track [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $y
    }
    ptap [expr {$pair_x - 0.9}] [expr {$pair_end + 0.3}] [dict get $tracks VSS]
    stack 1 3 [expr {$pair_x - 0.6}] [dict get $tracks VSS] 0.3
    foreach net [concat $left $right] {
        if {$net ne "-"} {cut 3 $strap_x($net) [dict get $tracks $net]}
    }
    cut 3 $strap_x(VSS) [dict get $tracks VSS_GATE]
    lappend row_tracks $tracks
}
set top_tracks [lindex $row_tracks end]
set pair_top [expr {[dict get $top_tracks VSS_GATE] + 0.2}]

# gate straps, G1 between MD1's rows and VB down to RG's foot, and RG's head on the lower G1 track
set g1_low [dict get [lindex $row_tracks [lindex $g1_rows 0]] G1]
set g1_high [dict get [lindex $row_tracks [lindex $g1_rows end]] G1]
strap $g1_x [expr {$g1_low - 0.2}] [expr {$g1_high + 0.2}]
cut 3 $g1_x $g1_low
cut 3 $g1_x $g1_high
set g1_y $g1_low
head_strap $rg_x $rg_top [expr {$g1_y + 0.3}] $rg_w
stack 2 5 $rg_x $g1_y 0.7
rect m5 [expr {$cc_x2 - 1.0}] [expr {$g1_y - 0.4}] [expr {$rg_x + 0.4}] [expr {$g1_y + 0.4}]
strap $strap_x(VB) [expr {$vb_y - 0.2}] [expr {[dict get $top_tracks VB] + 0.2}]
track [expr {$rg_x - 0.2}] [expr {$strap_x(VB) + 0.2}] $vb_y
cut 3 $strap_x(VB) $vb_y
pin VB m4 $strap_x(VB) [expr {$pair_y + 1.0}]

# TAILS
# The diode sits in the middle and the units of the two tails alternate outwards from it
# in mirror order, so each tail centres on the diode.
set tail_finger_w [expr {$tail_w / $tail_fingers}]
set tail_pitch [expr {$tail_fingers * ($tail_l + 0.38) + 0.3 + $gap}]
set tail_x 2.5                          ;# VSS strap at the core's left edge
set half {}
foreach net $tail_half {lappend half [expr {$net eq "SD" ? {xdet_xtd SD ITAIL} : {xdet_xtr SR ITAIL}}]}
set dummy {xdet_dummy VSS VSS_GATE}
set row [concat [list $dummy] [lreverse $half] [list {xdet_xtb ITAIL ITAIL}] $half [list $dummy]]
set tail_end [expr {$tail_x + [llength $row] * $tail_pitch - $gap}]
set below {VSS ITAIL SR SD}
set tracks {}
set i 0
foreach net $below {dict set tracks $net [expr {$tail_y + $i * $pitch}]; incr i}
set column 0
foreach device $row {
    lassign $device name drain gate
    set source VSS
    set m [mos ${name}_t$column [expr {$tail_x + $column * $tail_pitch}] \
        [expr {$tail_y + [llength $below] * $pitch + 0.3}] $tail_finger_w $tail_l $tail_fingers \
        viasrc 90 viadrn 90]
    if {$column == 0} {
        dict set tracks ITAIL_GATE [expr {[dict get $m gate] + 0.9}]
        dict set tracks VSS_GATE [expr {[dict get $m gate] + 0.9 + $pitch}]
    }
    set k 0
    foreach x [dict get $m strips] {
        drop $x [dict get $m bottom] [dict get $tracks [expr {$k % 2 ? $drain : $source}]]
        incr k
    }
    rise $m [dict get $tracks [expr {$gate eq "ITAIL" ? "ITAIL_GATE" : "VSS_GATE"}]]
    incr column
}
set vss_x [expr {$tail_x - 1.5}]
set itail_x [expr {$tail_end + $pitch}]
dict for {net y} $tracks {track [expr {$vss_x - 0.3}] [expr {$itail_x + 0.3}] $y}
ptap [expr {$tail_x - 0.9}] [expr {$tail_end + 0.3}] [dict get $tracks VSS]
stack 1 3 [expr {$tail_x - 0.6}] [dict get $tracks VSS] 0.3

# A second substrate tie runs under the VSS_GATE track over the gates, because the units are
# 24 um tall and LU.b allows 20 um from any part of N+Activ to a tie. It meets the track in
# every gap between units, and the capacitors' VSS plane on metal5 in each gap that is under
# the plane and clear of the pair's straps.
set tie_y [dict get $tracks VSS_GATE]
ptap [expr {$tail_x - 0.9}] [expr {$tail_end + 0.3}] $tie_y
for {set k 1} {$k < [llength $row]} {incr k} {
    set x [expr {$tail_x + $k * $tail_pitch - $gap / 2.0}]
    set top 5
    if {$x > $csr_x2 - 1.0} {set top 3}
    foreach net $right {if {abs($x - $strap_x($net)) < 1.5} {set top 3}}
    stack 1 $top $x $tie_y 0.3
}
strap $itail_x [expr {[dict get $tracks ITAIL] - 0.2}] [expr {[dict get $tracks ITAIL_GATE] + 0.2}]
cut 3 $itail_x [dict get $tracks ITAIL]
cut 3 $itail_x [dict get $tracks ITAIL_GATE]
pin ITAIL m4 $itail_x [expr {[dict get $tracks ITAIL] + 1.0}]
strap $vss_x [expr {[dict get $tracks VSS] - 0.2}] [expr {$bus_y + 0.5}]
foreach net {VSS VSS_GATE} {cut 3 $vss_x [dict get $tracks $net]}

# pair straps down to the tail tracks and the VDD track
set vdd_track [expr {$rl_bot - 0.1}]
strap $strap_x(VDD) [expr {$vdd_track - 0.2}] $pair_top
foreach net {SD SR VSS} {
    strap $strap_x($net) [expr {[dict get $tracks $net] - 0.2}] $pair_top
    cut 3 $strap_x($net) [dict get $tracks $net]
}
track $vdd_x2 [expr {$strap_x(VDD) + 0.3}] $vdd_track
cut 3 $strap_x(VDD) $vdd_track
pin SD m4 $strap_x(SD) [expr {$pair_y + 1.0}]
pin SR m4 $strap_x(SR) [expr {$pair_y + 1.0}]

# SD and SR climb from their tracks into the hold capacitors' top plates.
foreach strip_x [list $csd_x $csr_x] net {SD SR} {
    set y [dict get $tracks $net]
    via 3 $strip_x $y 0.3
    via 4 $strip_x $y 0.7
    via 5 $strip_x $y 0.7
    rect m6 [expr {$strip_x - 0.85}] [expr {$y - 0.8}] [expr {$strip_x + 0.85}] [expr {$band_y + 1.5}]
}

# REPLICA BIAS
# CDEC stands at the right end, and its bottom plate reaches the capacitor band over the
# load row. XMB takes its VSS from that plate and its gate from the row's far end.
lassign [cap xcs_xcdec [expr {$load_end - $cdec_w - 1.2 + 0.7}] $cap_y $cdec_w] cdec_x cdec_y cdec_x1
rect m5 $cdec_x1 $band_top [expr {$cdec_x1 + $cdec_w + 1.2}] $cap_y
set mb [mos xcs_xmb [expr {$cdec_x1 - 9.0}] [expr {$cap_y + 2.0}] $m1_w $m1_l $mb_nf viadrn 0 viasrc 100]
lassign [dict get $mb strips] mb_s1 mb_d mb_s2
set mb_y1 [expr {[dict get $mb bottom] - $m1_w / 2.0 - 0.1}]
rect m2 [expr {$mb_d - 0.1}] [dict get $mb bottom] [expr {$mb_d + 0.1}] [dict get $mb gate]
foreach x [list $mb_s1 $mb_s2] {rect m1 [expr {$x - 0.13}] [expr {$mb_y1 - 0.9}] [expr {$x + 0.13}] [expr {$mb_y1 + 0.4}]}
ptap [expr {$mb_s1 - 0.3}] [expr {$mb_s2 + 0.3}] [expr {$mb_y1 - 0.7}]
rect m1 [expr {$mb_s1 - 0.3}] [expr {$mb_y1 - 0.92}] [expr {$mb_s2 + 0.3}] [expr {$mb_y1 - 0.48}]
stack 1 5 [expr {$mb_s2 + 1.2}] [expr {$mb_y1 - 0.7}] 1.2
rect m1 $mb_s2 [expr {$mb_y1 - 0.92}] [expr {$mb_s2 + 1.2}] [expr {$mb_y1 - 0.48}]
rect m5 [expr {$mb_s2 + 0.6}] [expr {$mb_y1 - 1.36}] [expr {$cdec_x1 + 1.0}] [expr {$mb_y1 - 0.04}]

set vg_y [expr {[dict get $mb gate] + 0.9}]
set vg_x [expr {$cdec_x1 - 2.5}]
lassign [res xcs_xrb [expr {$vg_x + 0.8}] [expr {$vg_y - 0.4}] $rb_w $rb_l] rb_x rb_top rb_bot
rise $mb $vg_y
track [expr {[dict get $mb cx] - 0.3}] [expr {$rb_x + 0.3}] $vg_y
head_strap $rb_x $rb_bot [expr {$vg_y + 0.15}] $rb_w
cut 2 $rb_x $vg_y
strap $vg_x [expr {$rl_bot - 0.2}] [expr {$vg_y + 0.2}]
cut 3 $vg_x $vg_y
track [expr {$vg_x - 0.3}] [expr {[lindex $load_x end] + 0.3}] $rl_bot
cut 3 $vg_x $rl_bot
cut 2 [lindex $load_x end] $rl_bot

head_strap $rb_x $rb_top [expr {$top_y + 0.15}] $rb_w
cut 2 $rb_x $top_y
set vbcs_x [expr {$cdec_x1 + 2.0}]
track [expr {$r3_x - 0.3}] [expr {$vbcs_x + 0.5}] $top_y
stack 3 6 $vbcs_x $top_y 0.7
rect m6 [expr {$vbcs_x - 0.82}] [expr {$cap_y + $cdec_w}] [expr {$vbcs_x + 0.82}] [expr {$top_y + 0.82}]

gds write rfcore
quit -noprompt
