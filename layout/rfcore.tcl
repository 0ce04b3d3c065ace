# SIZES
set r1_w 5.0;    set r1_l 2.043       ;# tcoil XR1
set r2_w 5.0;    set r2_l 1.250       ;# tcoil XR2
set r3_w 0.5;    set r3_l 9.567       ;# tcoil XR3
set cab_w 9.534                       ;# tcoil XCA and XCB
set m1_w 3.3;    set m1_l 0.13;  set m1_nf 24   ;# finger width of cs_amp XM1
set mb_w 1.65;   set mb_l 0.13
set rl_w 8.0;    set rl_l 8.326
set rb_w 0.5;    set rb_l 3.6
set cdec_w 25.8
set cc_w 25.8;   set cs_w 25.8        ;# det_core XCC, XCSD and XCSR
set rg_w 0.5;    set rg_l 15.47
set pair_w 12.0; set pair_l 0.75; set pair_units 2; set pair_fingers 2   ;# units per device, an even count
set tail_w 24.0; set tail_l 6.0; set tail_units 4; set tail_fingers 1     ;# units per tail, an even count

# GRID
set pitch 0.6                         ;# track pitch on metal3
set gap 0.6                           ;# between devices in an array
set pair_y 18.5
set tail_y 2.0
set pair_finger_w [expr {$pair_w / ($pair_units * $pair_fingers)}]
set row_h [expr {9 * $pitch + $pair_finger_w + 1.8}]
set tail_h [expr {6 * $pitch + $tail_w / $tail_fingers + 2.0}]
set cap_y [expr {max(36.0, $pair_y + $pair_units * $row_h + 0.3, $tail_y + $tail_h + 1.0)}]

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
proc lead {x head y w} {
    set h [expr {$w / 2.0 - 0.07}]
    rect m2 [expr {$x - $h}] [expr {min($y, $head - 0.185)}] [expr {$x + $h}] [expr {max($y, $head + 0.185)}]
}

proc cap {name x y w} {
    lassign [place $name cap_cmim $x $y w $w l $w] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# T-COIL
lassign [cap xtcoil_xca 0.5 $cap_y $cab_w] ca_x ca_y
lassign [cap xtcoil_xcb [expr {$cab_w + 2.2}] $cap_y $cab_w] cb_x cb_y
set plate [expr {$cab_w / 2.0 + 0.6}]
rect m5 [expr {$ca_x + $plate - 0.5}] [expr {$cap_y + 1.0}] [expr {$cb_x - $plate + 0.5}] [expr {$cap_y + 2 * $plate - 1.0}]

lassign [res xtcoil_xr1 [expr {$ca_x - $r1_w / 2.0}] 26.0 $r1_w $r1_l] r1_x r1_top r1_bot
lassign [res xtcoil_xr2 [expr {$cb_x - $r2_w / 2.0}] 26.0 $r2_w $r2_l] r2_x r2_top r2_bot
lassign [res xtcoil_xr3 11.25 24.5 $r3_w $r3_l] r3_x r3_top r3_bot

# The termination heads meet the top plates through a wide stack just below the capacitors.
foreach x [list $r1_x $r2_x] top [list $r1_top $r2_top] bot [list $r1_bot $r2_bot] w [list $r1_w $r2_w] net {RFIN B} {
    lead $x $top 32.0 $w
    stack 2 6 $x 31.5 1.2
    rect m6 [expr {$x - 1.2}] 30.5 [expr {$x + 1.2}] [expr {$cap_y + 3.0}]
    pin $net m6 $x 33.0
    lead $x $bot 0.3 $w
    for {set i -1} {$i <= 1} {incr i} {via 2 [expr {$x + $i * 1.4}] 0.6 0.3}
}
lead $r3_x $r3_top 35.8 $r3_w
stack 2 5 $r3_x 35.3 0.7
rect m5 [expr {$r3_x - 0.5}] 34.9 [expr {$r3_x + 0.5}] [expr {$cap_y + 2.0}]

# RAILS AND TRACKS
set rail_y 0.6
set vdd_y 9.5
set vbcs_y 17.0
set d_y 28.0
set vss_y 29.2
set ibcs_y [expr {$d_y - $pitch}]
lead $r3_x $r3_bot [expr {$vbcs_y - 0.16}] $r3_w
cut 2 $r3_x $vbcs_y

# CS STAGE
# Only the drains of XM1 are lifted to metal2. Its sources stay on metal1 down to the substrate
# tie, because metal2 on both sides of every finger put about 25 fF on D.
set m1 [mos xcs_xm1 24.5 30.0 $m1_w $m1_l $m1_nf viadrn 0 viasrc 80]
set mb [mos xcs_xmb 44.5 30.0 $mb_w $mb_l 1]
set m1_x2 [dict get $m1 x2]
set a_y [expr {[dict get $m1 gate] + 0.9}]
set k 0
foreach x [dict get $m1 strips] {
    if {$k % 2} {
        drop $x [dict get $m1 bottom] $d_y
    } else {
        rect m1 [expr {$x - 0.1}] [expr {$vss_y - 0.16}] [expr {$x + 0.1}] [expr {[dict get $m1 bottom] - $m1_w / 2.0 + 0.3}]
        via 1 $x $vss_y 0.2
        rect m2 [expr {$x - 0.16}] [expr {$vss_y - 0.23}] [expr {$x + 0.16}] [expr {$vss_y + 0.23}]
        cut 2 $x $vss_y
    }
    incr k
}
rise $m1 $a_y
track 22.6 $m1_x2 $a_y

# The source track rides on the substrate tie and drops to the rail at its left end.
lassign [dict get $mb strips] mb_s mb_d
track 23.4 [expr {$mb_s + 0.3}] $vss_y
ptap 23.4 [expr {$m1_x2 + 0.4}] $vss_y
stack 1 3 23.7 $vss_y 0.3
cut 3 23.7 $vss_y
strap 23.7 [expr {$rail_y - 0.15}] [expr {$vss_y + 0.15}]
cut 3 23.7 $rail_y

# A from the bridge down to the gate track
stack 3 5 23.0 $a_y 0.7
rect m5 21.5 [expr {$a_y - 0.5}] 23.5 [expr {$cap_y + 2.0}]

# bias diode and its resistor
set ibcs_x [expr {$mb_d + 1.2}]
lassign [res xcs_xrb 47.6 21.0 $rb_w $rb_l] rb_x rb_top rb_bot
drop $mb_s [dict get $mb bottom] $vss_y
drop $mb_d [dict get $mb bottom] $ibcs_y
rise $mb $a_y
track [expr {$mb_d - 0.3}] [expr {$rb_x + 0.3}] $ibcs_y
track [expr {[dict get $mb cx] - 0.3}] [expr {$ibcs_x + 0.3}] $a_y
strap $ibcs_x [expr {$ibcs_y - 0.2}] [expr {$a_y + 0.2}]
cut 3 $ibcs_x $ibcs_y
cut 3 $ibcs_x $a_y
pin IBCS m4 $ibcs_x 31.0
lead $rb_x $rb_top [expr {$ibcs_y + 0.15}] $rb_w
cut 2 $rb_x $ibcs_y
lead $rb_x $rb_bot [expr {$vbcs_y - 0.15}] $rb_w
cut 2 $rb_x $vbcs_y

# load resistor, D on top and VDD below
# Its top head sits just under the D track, because a lead as wide as RL adds about 0.2 fF a micrometre to D.
lassign [res xcs_xrl 26.0 [expr {$d_y - 9.75}] $rl_w $rl_l] rl_x rl_top rl_bot
lead $rl_x $rl_top [expr {$d_y + 0.15}] $rl_w
lead $rl_x $rl_bot [expr {$vdd_y - 0.15}] $rl_w
for {set i -2} {$i <= 2} {incr i} {cut 2 [expr {$rl_x + $i * 1.2}] $vdd_y}

# decoupling capacitor, VBCS on its top plate
lassign [cap xcs_xcdec 24.0 $cap_y $cdec_w] cdec_x cdec_y
set vbcs_x [expr {$cdec_x + $cdec_w / 2.0 - 1.05}]
track [expr {$r3_x - 0.3}] [expr {$vbcs_x + 0.5}] $vbcs_y
stack 3 6 $vbcs_x $vbcs_y 0.7
rect m6 [expr {$vbcs_x - 0.85}] [expr {$vbcs_y - 0.8}] [expr {$vbcs_x + 0.85}] [expr {$cap_y + 1.5}]
stack 4 5 25.5 35.3 0.7
rect m5 25.1 34.9 25.9 [expr {$cap_y + 1.0}]
strap 25.5 [expr {$vss_y - 0.2}] 35.3
cut 3 25.5 $vss_y

# D up to the coupling capacitor
set cc_x1 [expr {$cdec_x + $cdec_w / 2.0 + 1.6}]
lassign [cap xdet_xcc $cc_x1 $cap_y $cc_w] cc_x cc_y
set d_x [expr {$cc_x1 + 4.0}]                ;# away from the VBCS strip on TopMetal1
track [expr {[lindex [dict get $m1 strips] 1] - 0.3}] [expr {$d_x + 0.4}] $d_y
# D climbs on narrow metal5 and steps onto TopMetal1, at least 1.64 um wide, just below the plate.
stack 3 5 $d_x $d_y 0.3
rect m5 [expr {$d_x - 0.25}] [expr {$d_y - 0.25}] [expr {$d_x + 0.25}] [expr {$cap_y - 1.2}]
via 5 $d_x [expr {$cap_y - 1.2}] 0.7
rect m6 [expr {$d_x - 0.85}] [expr {$cap_y - 2.05}] [expr {$d_x + 0.85}] [expr {$cap_y + 1.5}]

# GATE RESISTOR
lassign [res xdet_xrg [expr {$d_x + 1.4}] 18.5 $rg_w $rg_l] rg_x rg_top rg_bot
set g1_y [expr {$rg_top + 0.62}]
lead $rg_x $rg_top [expr {$g1_y + 0.3}] $rg_w
stack 2 5 $rg_x $g1_y 0.7
rect m5 [expr {$rg_x - 0.4}] [expr {$g1_y - 0.4}] [expr {$rg_x + 0.4}] [expr {$cap_y + 1.0}]
lead $rg_x $rg_bot 17.45 $rg_w
cut 2 $rg_x 17.6

# DETECTOR PAIR AND REPLICA
# Every row holds each device once between two dummies and reverses the order of the
# row below, so the four share one centroid.
set unit_pitch [expr {$pair_fingers * ($pair_l + 0.38) + 0.3 + $gap}]
set pair_x [expr {$rg_x + 3.0}]
set devices {{xdet_xmd1 VDD SD G1} {xdet_xmd2 VDD SD VB} {xdet_xmr1 VDD SR VB} {xdet_xmr2 VDD SR VB}}
set pair_end [expr {$pair_x + ([llength $devices] + 2) * $unit_pitch - $gap}]
set dummy {xdet_dummy VSS VSS VSS_GATE}
set below {VSS VDD SR SD}
set above {VB VSS_GATE - G1}
set left {VB - G1}
set right {VDD SD SR VSS}
set i 1
foreach net $left {set strap_x($net) [expr {$pair_x - $i * $pitch}]; incr i}
set i 1
foreach net $right {set strap_x($net) [expr {$pair_end + $i * $pitch}]; incr i}

# G1 loads D through Cc, so its tracks keep a spare track from their neighbours and every
# track ends at the last device or strap on its net.
for {set r 0} {$r < $pair_units} {incr r} {
    set base [expr {$pair_y + $r * $row_h}]
    set span [dict create VSS [expr {$pair_x - 0.6}] VSS_GATE $strap_x(VSS)]
    foreach net [concat $left $right] {dict lappend span $net $strap_x($net)}
    set tracks {}
    set i 0
    foreach net $below {dict set tracks $net [expr {$base + $i * $pitch}]; incr i}
    set order [expr {$r % 2 ? [lreverse $devices] : $devices}]
    set column 0
    foreach device [concat [list $dummy] $order [list $dummy]] {
        lassign $device name drain source gate
        set x [expr {$pair_x + $column * $unit_pitch}]
        # The strips stop short of the gate bar, which crosses a two-finger unit's middle strip.
        set m [mos ${name}_${r}_$column $x [expr {$base + [llength $below] * $pitch + 0.3}] \
            $pair_finger_w $pair_l $pair_fingers viasrc 90 viadrn 90]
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
        if {$net eq "-"} continue
        set xs [lsort -real [dict get $span $net]]
        track [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $y
    }
    ptap [expr {$pair_x - 0.9}] [expr {$pair_end + 0.3}] [dict get $tracks VSS]
    stack 1 3 [expr {$pair_x - 0.6}] [dict get $tracks VSS] 0.3
    foreach net [concat $left $right] {
        if {$net ne "-"} {cut 3 $strap_x($net) [dict get $tracks $net]}
    }
    cut 3 $strap_x(VSS) [dict get $tracks VSS_GATE]
    if {$r == 0} {set bottom_tracks $tracks}
    set top_tracks $tracks
}
set pair_top [expr {[dict get $top_tracks VSS_GATE] + 0.2}]

# gate straps, G1 up to the resistor head and VB down to its foot
strap $strap_x(G1) [expr {[dict get $bottom_tracks G1] - 0.2}] [expr {max($g1_y + 0.16, [dict get $top_tracks G1] + 0.2)}]
rect m4 $rg_x [expr {$g1_y - 0.16}] $strap_x(G1) [expr {$g1_y + 0.16}]
strap $strap_x(VB) 17.4 [expr {[dict get $top_tracks VB] + 0.2}]
track [expr {$rg_x - 0.2}] [expr {$strap_x(VB) + 0.2}] 17.6
cut 3 $strap_x(VB) 17.6
pin VB m4 $strap_x(VB) 18.0

# TAILS
# The diode sits in the middle and the units of the two tails alternate outwards from it
# in mirror order, so each tail centres on the diode.
set tail_finger_w [expr {$tail_w / $tail_fingers}]
set tail_pitch [expr {$tail_fingers * ($tail_l + 0.38) + 0.3 + $gap}]
set tail_x [expr {$strap_x(VSS) + 1.5}]
set half {}
for {set i 0} {$i < $tail_units} {incr i} {
    lappend half [expr {$i % 2 ? {xdet_xtr SR ITAIL} : {xdet_xtd SD ITAIL}}]
}
set row [concat [list $dummy] $half [list {xdet_xtb ITAIL ITAIL}] [lreverse $half] [list $dummy]]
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
set x1 [expr {$strap_x(VDD) - 0.3}]
set x2 [expr {$tail_end + 3 * $pitch}]
dict for {net y} $tracks {
    track [expr {[string match *_GATE $net] ? $tail_x - 0.3 : $x1}] $x2 $y
}
ptap [expr {$tail_x - 0.9}] [expr {$tail_end + 0.3}] [dict get $tracks VSS]
stack 1 3 [expr {$tail_x - 0.6}] [dict get $tracks VSS] 0.3
foreach net {SD SR VSS} {cut 3 $strap_x($net) [dict get $tracks $net]}
set itail_x [expr {$tail_end + $pitch}]
set vss_x [expr {$tail_end + 2 * $pitch}]
strap $itail_x [expr {[dict get $tracks ITAIL] - 0.2}] [expr {[dict get $tracks ITAIL_GATE] + 0.2}]
cut 3 $itail_x [dict get $tracks ITAIL]
cut 3 $itail_x [dict get $tracks ITAIL_GATE]
pin ITAIL m4 $itail_x [expr {[dict get $tracks ITAIL] + 1.0}]
strap $vss_x [expr {$rail_y - 0.15}] [expr {[dict get $tracks VSS_GATE] + 0.2}]
foreach net {VSS VSS_GATE} {cut 3 $vss_x [dict get $tracks $net]}
cut 3 $vss_x $rail_y

# pair straps down to the tail tracks and the supply track
strap $strap_x(VDD) [expr {$vdd_y - 0.2}] $pair_top
foreach net {SD SR VSS} {strap $strap_x($net) [expr {[dict get $tracks $net] - 0.2}] $pair_top}
cut 3 $strap_x(VDD) $vdd_y
track [expr {$rl_x - $rl_w / 2.0 + 0.1}] [expr {$strap_x(VDD) + 0.3}] $vdd_y
pin VDD m3 [expr {$rl_x + 4.0}] $vdd_y
pin SD m4 $strap_x(SD) [expr {$pair_y + 1.0}]
pin SR m4 $strap_x(SR) [expr {$pair_y + 1.0}]

# HOLD CAPACITORS
set csd_x1 [expr {$cc_x + $cc_w / 2.0 + 1.6}]
lassign [cap xdet_xcsd $csd_x1 $cap_y $cs_w] csd_x csd_y
lassign [cap xdet_xcsr [expr {$csd_x1 + $cs_w + 2.2}] $cap_y $cs_w] csr_x csr_y
set big [expr {$cs_w / 2.0 + 0.6}]
# SD's strip keeps clear of the pair's VSS strap, which the via landings would touch.
set sd_strip_x [expr {max($csd_x - $cs_w / 2.0 + 0.85, $strap_x(VSS) + 2.0)}]
foreach strip_x [list $sd_strip_x [expr {$csr_x + $cs_w / 2.0 - 0.85}]] net {SD SR} {
    set y [dict get $tracks $net]
    if {$net eq "SR"} {track $x2 [expr {$strip_x + 0.5}] $y}
    via 3 $strip_x $y 0.3
    via 4 $strip_x $y 0.7
    via 5 $strip_x $y 0.7
    rect m6 [expr {$strip_x - 0.85}] [expr {$y - 0.8}] [expr {$strip_x + 0.85}] [expr {$cap_y + 1.5}]
}
rect m5 [expr {$csd_x + $big - 1.0}] [expr {$cap_y + 1.0}] [expr {$csr_x - $big + 1.0}] [expr {$cap_y + 2 * $big - 1.0}]
set y [dict get $tracks VSS_GATE]
stack 3 5 [expr {$csd_x + $big + 0.5}] $y 0.3
rect m5 [expr {$csd_x + $big + 0.3}] $y [expr {$csd_x + $big + 0.7}] [expr {$cap_y + 1.0}]

# VSS RAIL
track 0.5 [expr {$vss_x + 0.3}] $rail_y
rect m3 0.5 0.3 [expr {$vss_x + 0.3}] 0.9
pin VSS m3 1.0 $rail_y

gds write rfcore
quit -noprompt
