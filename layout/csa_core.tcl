# csa_core layout: csa_amp + Cf, Ccal and the reset switch (ip/csa_core.spice and its files).
# Built headless by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_core.tcl
# Writes build/layout/csa_core.gds (nothing else).  Every device comes from the kit's
# generators (magic::gencell_makecell sky130::...), placed by coordinates (um) and wired
# with straight metal:
#   m1/m2  inside a device: gate bar on the top poly contacts, drain and source bars across
#          the diffusion (via1 on every finger column), bar on the guard ring's strip;
#   m3     one straight vertical stub from each bar to its net's track, at the first x
#          along the bar that keeps 0.3 um from the stubs already drawn;
#   m4     one horizontal track a net in each of two channels (bus 1 between the nfet row
#          and the resistor row, bus 2 between the pfet row and row 4); nets used in both
#          channels join through straight m3 verticals in a spine at the left edge.  `in`
#          has its own short track over the switch, Ccal and Cf, so that it crosses neither
#          amp_out nor the channel tracks of rst and rst_b.
# Floor plan (bottom to top): row 1 nfets (folding sinks ABBA ABBA, cascodes ABBA, bias) |
# bus 1 | row 2 resistors (sink degeneration ABBA over the sinks) | row 3 pfets (tail,
# lvt mirror ABBA, bias, second-stage load; the input-pair block at the right end) |
# bus 2 | row 4: tail-filter MOS capacitor and resistors, bypass, Miller MIM, reset switch
# with its dummies, Ccal and Cf side by side.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
load csa_core
snap internal
units internal

# ------------------------------------------------------------------ helpers
proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc bx {x1 y1 x2 y2} {box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um}
proc R {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
# m3 shapes drawn so far (to keep the stubs apart)
set ::M3 {}
set ::NTAB {}
proc m3 {x1 y1 x2 y2} {R m3 $x1 $y1 $x2 $y2; lappend ::M3 [list $x1 $y1 $x2 $y2]}
# vias centred on (x, y); sizes are the kit's minimum contact areas
proc v1 {x y {h 0.27}} {bx [expr {$x-0.135}] [expr {$y-$h/2}] [expr {$x+0.135}] [expr {$y+$h/2}]; sky130::via1_draw}
proc v2 {x y} {bx [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw}
proc v3 {x y} {bx [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw}
proc mk {gen params} {
    return [magic::gencell_makecell sky130::$gen {*}[dict merge [sky130::${gen}_defaults] $params]]
}
# extents of a generated cell about its origin: {x1 y1 x2 y2} in um (cached)
proc ext {cell} {
    if {[info exists ::EXT($cell)]} {return $::EXT($cell)}
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    set b {}
    foreach v [box values] {lappend b [expr {$v * 0.005}]}
    delete
    select clear
    set ::EXT($cell) $b
    return $b
}
# x given as "left:X": the footprint's left edge at X
proc xleft {cell x fp} {
    if {![string match left:* $x]} {return $x}
    lassign [ext $cell] ex1 ey1 ex2 ey2
    return [expr {[string range $x 5 end] + max(($ex2-$ex1)/2.0, $fp/2.0)}]
}
# place a generated cell with its origin (the device centre) at (x, y)
proc put {name cell x y} {
    # y may be "top:Y" or "bot:Y": the cell's top or bottom edge at Y
    lassign [ext $cell] ex1 ey1 ex2 ey2
    if {[string match top:* $y]} {set y [expr {[string range $y 4 end] - $ey2}]}
    if {[string match bot:* $y]} {set y [expr {[string range $y 4 end] - $ey1}]}
    set ::Y $y
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
    select cell $name
    set b {}
    foreach v [box values] {lappend b [expr {$v * 0.005}]}
    select clear
    return $b
}

# Terminals: ::T is a list of {net x1 x2 y row}: an m2 bar at height y spanning x1..x2 whose
# net is reached by one m3 stub (placed later, at a free x in x1..x2).
set ::T {}
proc term {net x1 x2 y row} {lappend ::T [list $net $x1 $x2 $y $row]}

# MOS device with its straps.  nets = {drain gate source bulk}; the kit's generator draws the
# fingers left to right, drain column first, so even columns are drains, odd ones sources.
# w >= 2: drain bar in the lower half, source bar in the upper half, gate bar on the top
# contacts, bulk on the bottom strip of the guard ring.  w < 2 (switch and bypass devices):
# no bottom gate contacts, drain and source columns carried down in m1 to bars under the
# device, bulk on the top strip of the ring.
proc mos {name type w l nf x y nets row {guard 1} {fp 0} {tie 0}} {
    lassign $nets nd ng ns nb
    set small [expr {$w < 2}]
    set p [list w $w l $l nf $nf guard $guard]
    if {$small} {lappend p botc 0 viagt 100} elseif {$guard} {lappend p viagb 100}
    set c [mk $type $p]
    set x [xleft $c $x $fp]
    set b [put $name $c $x $y]
    set y $::Y
    lassign $b bx1 by1 bx2 by2
    set dx [expr {$l + 0.29}]
    set gpc [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    # the top poly contacts sit 0.51 um under the ring's top strip (the generator moves the
    # device off the cell's centre when the bottom contacts are left out)
    if {$guard} {
        set yg [expr {$by2 - 0.775}]
        set y [expr {$yg - $w/2 - $gpc}]
    } else {
        set yg [expr {$y + $w/2 + $gpc}]
    }
    set x0 [expr {$x - $nf*$dx/2.0}]
    # footprint: the ring, or wider where the stubs need room
    set half [expr {max(($bx2-$bx1)/2.0, $fp/2.0)}]
    set fx1 [expr {$x - $half}]; set fx2 [expr {$x + $half}]
    # gate: m1 bar over the top contacts, via1 at each finger, m2 bar
    set gx1 [expr {$x0 + $dx/2 - 0.145}]; set gx2 [expr {$x0 + ($nf-0.5)*$dx + 0.145}]
    R m1 $gx1 [expr {$yg-0.115}] $gx2 [expr {$yg+0.115}]
    for {set f 0} {$f < $nf} {incr f} {v1 [expr {$x0 + ($f+0.5)*$dx}] $yg}
    R m2 $fx1 [expr {$yg-0.19}] $fx2 [expr {$yg+0.19}]
    term $ng $fx1 $fx2 $yg $row
    if {!$small} {
        # the bottom contacts joined by an m1 bar (no lone contact islands)
        set yb0 [expr {$y - $w/2 - $gpc}]
        set ge [expr {$nf == 1 ? 0.1 : 0.0}]
        R m1 [expr {$gx1-$ge}] [expr {$yb0-0.115}] [expr {$gx2+$ge}] [expr {$yb0+0.115}]
    }
    if {!$small} {
        set h [expr {$w/2 - 0.45}]
        set yd [expr {$y - 0.2 - $h/2}]; set ys [expr {$y + 0.2 + $h/2}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k*$dx}]
            if {$k % 2 == 0} {v1 $xk $yd $h} else {v1 $xk $ys $h}
        }
        R m2 $fx1 [expr {$yd-$h/2-0.05}] $fx2 [expr {$yd+$h/2+0.05}]
        R m2 $fx1 [expr {$ys-$h/2-0.05}] $fx2 [expr {$ys+$h/2+0.05}]
        if {$tie} {
            # a dummy: gate, drain and source bars joined by an m2 strap at its right edge
            set ::T [lrange $::T 0 end-1]
            R m2 [expr {$fx2-0.4}] [expr {$yd-$h/2-0.05}] $fx2 [expr {$yg+0.18}]
        } else {
            term $nd $fx1 $fx2 $yd $row
        }
        term $ns $fx1 $fx2 $ys $row
        if {$guard} {
            set yb [expr {$by1 + 0.265}]
            set rx [expr {($bx2-$bx1)/2.0 - 0.6}]
            R m1 [expr {$x-$rx}] [expr {$yb-0.115}] [expr {$x+$rx}] [expr {$yb+0.115}]
            for {set xv [expr {$x-$rx+0.2}]} {$xv < $x+$rx-0.2} {set xv [expr {$xv+1.0}]} {v1 $xv $yb}
            R m2 $fx1 [expr {$yb-0.19}] $fx2 [expr {$yb+0.19}]
            term $nb $fx1 $fx2 $yb $row
        }
    } else {
        # nf = 1: drain column at x0, source column at x0 + dx
        set yd [expr {$y - $w/2 - 0.75}]; set ys [expr {$y - $w/2 - 1.55}]
        R m1 [expr {$x0-0.115}] [expr {$yd-0.13}] [expr {$x0+0.115}] [expr {$y-$w/2+0.05}]
        R m1 [expr {$x0+$dx-0.115}] [expr {$ys-0.13}] [expr {$x0+$dx+0.115}] [expr {$y-$w/2+0.05}]
        v1 $x0 $yd; v1 [expr {$x0+$dx}] $ys
        R m2 $fx1 [expr {$yd-0.19}] [expr {$x0+0.18}] [expr {$yd+0.19}]
        R m2 [expr {$x0+$dx-0.18}] [expr {$ys-0.19}] $fx2 [expr {$ys+0.19}]
        term $nd $fx1 [expr {$x0-0.3}] $yd $row
        term $ns [expr {$x0+$dx+0.3}] $fx2 $ys $row
        if {$guard} {
            # via 0.1 um over the strip's centre: its m2 clears the gate bar's
            set yb [expr {$by2 - 0.265 + 0.1}]
            set rx [expr {($bx2-$bx1)/2.0 - 0.6}]
            v1 [expr {$x+$rx-0.2}] $yb
            R m2 [expr {$x+$rx-0.5}] [expr {$yb-0.19}] $fx2 [expr {$yb+0.19}]
            term $nb [expr {$x+$rx-0.5}] $fx2 $yb $row
        }
    }
    return [list $fx1 $by1 $fx2 $by2]
}

# res_high_po by width name.  nets = {end1 end2}.  The end contacts sit 1.91 um inside the
# guard ring's outer edge; a snake with an even nx has both ends at the bottom.
proc res {name type w l nx x y nets row {fp 0}} {
    set snake [expr {$nx > 1}]
    set c [mk $type [list w $w l $l nx $nx snake $snake]]
    lassign [ext $c] ex1 ey1 ex2 ey2
    if {$snake} {set fp [expr {max($fp, $ex2 - $ex1 + 4.0)}]}
    set x [xleft $c $x $fp]
    set b [put $name $c $x $y]
    set y $::Y
    lassign $b bx1 by1 bx2 by2
    set half [expr {max(($bx2-$bx1)/2.0, $fp/2.0)}]
    set fx1 [expr {$x - $half}]; set fx2 [expr {$x + $half}]
    set pitch [expr {$w + 0.48}]
    set ybot [expr {$by1 + 1.91}]; set ytop [expr {$by2 - 1.91}]
    if {$snake} {
        set xa [expr {$x - ($nx-1)/2.0*$pitch}]; set xb [expr {$x + ($nx-1)/2.0*$pitch}]
        set ya $ybot; set yb [expr {$nx % 2 ? $ytop : $ybot}]
        foreach xe [list $xa $xb] ye [list $ya $yb] {
            bx [expr {$xe-0.095}] [expr {$ye-0.95}] [expr {$xe+0.095}] [expr {$ye+0.95}]
            sky130::mcon_draw vert
        }
    } else {
        set xa $x; set xb $x; set ya $ybot; set yb $ytop
    }
    foreach xe [list $xa $xb] ye [list $ya $yb] net $nets side {a b} {
        v1 $xe $ye 1.6
        if {$xa != $xb} {
            if {$side eq "a"} {set t1 $fx1; set t2 [expr {$xe+0.18}]} else {set t1 [expr {$xe-0.18}]; set t2 $fx2}
        } else {set t1 $fx1; set t2 $fx2}
        R m2 $t1 [expr {$ye-0.85}] $t2 [expr {$ye+0.85}]
        if {$xa != $xb} {
            if {$side eq "a"} {set t2 [expr {$xe-0.3}]} else {set t1 [expr {$xe+0.3}]}
        }
        term $net $t1 $t2 $ye $row
    }
    return [list $fx1 $by1 $fx2 $by2]
}

# cap_mim_m3_1, top plate first in nets.  The generator draws the top plate on m4 over the
# capm and brings the bottom plate (m3) up to an m4 strip on its right; both are taken down
# on the south side: the top plate through an m4 tab and via3 to an m3 pad, the bottom plate
# through an m3 tab on its right.
proc mim {name w x y nets row} {
    set c [mk sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]
    if {[string match left:* $x]} {set x [expr {[string range $x 5 end] + $w/2 + 0.93}]}
    set b [put $name $c $x $y]
    set y $::Y
    lassign $b bx1 by1 bx2 by2
    lassign $nets nt nb
    # the cell's extent is its bottom plate (m3), 0.2 um beyond the capm
    set ys $by1
    # plate m3, kept 1.4 um clear of unrelated m3 (capm.2b, capm.11)
    lappend ::M3 [list [expr {$bx1-1.1}] [expr {$by1-1.1}] [expr {$bx2+1.1}] [expr {$by2+1.1}] fix]
    set xt [expr {$bx1 + 1.2}]
    if {$nt eq "in"} {
        # top plate on `in`: an m4 tab north to the `in` track over row 4, so that `in`
        # crosses no other net (painted once the track's height is known)
        lappend ::NTAB [list $xt [expr {$by2 - 2.0}]]
    } else {
    # top plate: m4 tab from the plate down to a pad 2 um under the bottom plate's edge
    set yp [expr {$ys - 2.0}]
    R m4 [expr {$xt-0.4}] [expr {$yp-0.3}] [expr {$xt+0.4}] [expr {$ys+2.0}]
    v3 $xt $yp; v2 $xt $yp
    R m3 [expr {$xt-0.35}] [expr {$yp-0.35}] [expr {$xt+0.35}] [expr {$yp+0.35}]
    lappend ::M3 [list [expr {$xt-0.35}] [expr {$yp-0.35}] [expr {$xt+0.35}] [expr {$yp+0.35}]]
    R m2 [expr {$bx1-2.4}] [expr {$yp-0.3}] [expr {$xt+0.3}] [expr {$yp+0.3}]
    term $nt [expr {$bx1-2.4}] [expr {$xt-0.7}] $yp $row
    }
    # bottom plate: m3 tab on the right
    set xb [expr {$bx2 - 0.3}]
    m3 [expr {$xb-0.3}] [expr {$ys-3.3}] [expr {$xb+0.3}] [expr {$ys+0.5}]
    set yq [expr {$ys - 3.0}]
    v2 $xb $yq
    set fx2 [expr {$bx2+3.6}]
    R m2 [expr {$xb-0.3}] [expr {$yq-0.3}] $fx2 [expr {$yq+0.3}]
    term $nb [expr {$bx2+1.1}] $fx2 $yq $row
    return [list $bx1 [expr {$ys-3.3}] $fx2 $by2]
}

# a tap ring (dtype/ctype: nsd/nsc in an n-well, psd/psc on the substrate) on the centre line
# x1 y1 x2 y2, with m1 and a via1 row on its top side, whose m2 bar is the terminal of net
proc tapring {x1 y1 x2 y2 dtype ctype net row} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        R $dtype [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        R li [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        R $ctype [expr {$a+0.4}] [expr {$b-0.085}] [expr {$c-0.4}] [expr {$d+0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        R $dtype [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        R li [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        R $ctype [expr {$a-0.085}] [expr {$b+0.4}] [expr {$c+0.085}] [expr {$d-0.4}]
    }
    bx [expr {$x1+0.5}] [expr {$y2-0.085}] [expr {$x2-0.5}] [expr {$y2+0.085}]
    sky130::mcon_draw horz
    for {set xv [expr {$x1+1.0}]} {$xv < $x2-1.0} {set xv [expr {$xv+2.0}]} {v1 $xv $y2}
    R m2 [expr {$x1+0.6}] [expr {$y2-0.19}] [expr {$x2-0.6}] [expr {$y2+0.19}]
    term $net [expr {$x1+0.6}] [expr {$x2-0.6}] $y2 $row
}

# m3 stubs: one straight vertical from each terminal's bar to its net's track
# a stub of `in` from the pair keeps 2 um from every other m3, those of n1 and x 1 um (no
# bias line runs beside them), the others 0.3 um (the rule)
proc m3free {x y1 y2 sep} {
    foreach r $::M3 {
        lassign $r a b c d rs
        if {$rs eq ""} {set rs 0.3}
        # shapes marked fix (MIM plates, already widened by their own clearance) take 0.3
        set s [expr {$rs eq "fix" ? 0.3 : max($sep, $rs)}]
        if {$b > $d} {lassign [list $d $b] b d}
        if {$x + 0.21 + $s > $a && $x - 0.21 - $s < $c && $y2 + $s > $b && $y1 - $s < $d} {return 0}
    }
    return 1
}
proc stubs {} {
    # the stubs of `in` first, each with its wide clearance
    set ts [concat [lsearch -all -inline -index 0 $::T in] [lsearch -all -inline -not -index 0 $::T in]]
    foreach t $ts {
        lassign $t net x1 x2 y row
        set bus [expr {$row <= 2 ? 1 : 2}]
        if {$net eq "in"} {set bus N}
        if {![info exists ::TRK($bus,$net)]} {error "no track for $net in bus $bus"}
        set yt $::TRK($bus,$net)
        set lo [expr {min($y,$yt) - 0.2}]; set hi [expr {max($y,$yt) + 0.2}]
        set xs ""
        set sep 0.3
        if {$net eq "in" && $row == 3} {set sep 2.0}
        if {$net in {n1 x}} {set sep 1.0}
        # byp and bypb (the gates of the tail-filter bypass and of its dummy) take the free
        # x furthest right along their bars, away from the stubs of vbtf: a stub of byp
        # beside one of vbtf coupled 1.9 fF of the bypass's falling edge into vbtf, 0.2 fF
        # with it moved (doc/failures.md F30)
        if {$net in {byp bypb}} {
            for {set xv [expr {$x2 - 0.25}]} {$xv >= $x1 + 0.25} {set xv [expr {$xv - 0.05}]} {
                if {[m3free $xv $lo $hi $sep]} {set xs [g $xv]; break}
            }
        } else {
        for {set xv [expr {$x1 + 0.25}]} {$xv <= $x2 - 0.25} {set xv [expr {$xv + 0.05}]} {
            if {[m3free $xv $lo $hi $sep]} {set xs [g $xv]; break}
        }
        }
        if {$xs eq ""} {error "no room for the stub of $net at $x1..$x2, y $y"}
        R m3 [expr {$xs-0.21}] $lo [expr {$xs+0.21}] $hi
        lappend ::M3 [list [expr {$xs-0.21}] $lo [expr {$xs+0.21}] $hi $sep]
        v2 $xs $y; v3 $xs $yt
        lappend ::SPAN($bus,$net) $xs
    }
}

# ------------------------------------------------------------------ placement
set nf1 sky130_fd_pr__nfet_01v8
set pf1 sky130_fd_pr__pfet_01v8
set pfl sky130_fd_pr__pfet_01v8_lvt
set r035 sky130_fd_pr__res_high_po_0p35
set r141 sky130_fd_pr__res_high_po_1p41
set r285 sky130_fd_pr__res_high_po_2p85
set r573 sky130_fd_pr__res_high_po_5p73
set gap 2.0
set X0 18.0
# track order: n1 (the first stage's high-impedance output) and x (its mirror's gate)
# lie between vdd, amp_out and vss, away from the bias lines (vcn, vcp, vbt), whose noise
# a long run beside n1 would inject into it; the spine keeps the same order
# channel heights: row 1 tops at 0; bus 1; row 2 (resistors); row 3 (pfets, tops aligned);
# bus 2; row 4
set bus1 {ib_csa vcn vcp vbt foldl foldr vdd n1 amp_out x vss ss1 ss2 sbn sbt sbc rcn vcq}
set bus2 {tail d1 d2 vcm vcq foldl foldr vbtf pl pr vcp vbt vcn pcp rf1 rf2 rf3 rf4 byp bypb cal rst rst_b m vdd n1 amp_out x vss}
set Yb1 2.5
set Y2 [expr {$Yb1 + [llength $bus1]*0.9 + 3.0}]
set Y3 [expr {$Y2 + 66.0}]
set Yb2 [expr {$Y3 + 2.5}]
set Y4 [expr {$Yb2 + [llength $bus2]*0.9 + 4.0}]
set i 0; foreach n $bus1 {set ::TRK(1,$n) [expr {$Yb1 + $i*0.9}]; incr i}
set i 0; foreach n $bus2 {set ::TRK(2,$n) [expr {$Yb2 + $i*0.9}]; incr i}
set ::TOP 0
proc adv {box} {global X gap; set X [expr {[lindex $box 2] + $gap}]; set ::TOP [expr {max($::TOP, [lindex $box 3])}]}

# ---- row 1: nfets (tops at 0), stubs up to bus 1
set X $X0
# bias diode and its mirrors 
adv [mos Mbn  $nf1 10 1 1 left:$X top:0 {ib_csa ib_csa sbn vss} 1 1 4]
adv [mos Mbt  $nf1 10 1 2 left:$X top:0 {vbt ib_csa sbt vss} 1 1 4]
adv [mos Mbcp $nf1 10 1 1 left:$X top:0 {vcp ib_csa sbc vss} 1 1 4]
adv [mos Mdcn $nf1 10 0.5 2 left:$X top:0 {vcn vcn rcn vss} 1 1 4]
# nfet cascodes, 400/0.5 a side as two 200 um units (20 um fingers), ABBA
foreach {n d s} {Mc1a x foldl Mc2a n1 foldr Mc2b n1 foldr Mc1b x foldl} {
    adv [mos $n $nf1 20 0.5 10 left:$X top:0 [list $d vcn $s vss] 1]
}
# folding sinks, 800/1 a side as four 200 um units (20 um fingers), ABBA ABBA; their
# degeneration resistors sit over them in row 2, ABBA
set Xs $X
foreach {n d s} {Ms1a foldl ss1 Ms2a foldr ss2 Ms2b foldr ss2 Ms1b foldl ss1 Ms1c foldl ss1 Ms2c foldr ss2 Ms2d foldr ss2 Ms1d foldl ss1} {
    adv [mos $n $nf1 20 1 10 left:$X top:0 [list $d ib_csa $s vss] 1]
}
# second stage: W/L = 20/0.5 (at the row's end, clear of the resistor row's stubs)
adv [mos Mn2 $nf1 10 0.5 2 left:$X top:0 {amp_out n1 vss vss} 1 1 8]
set Xrow1 $X

# ---- row 2: resistors (bottoms at Y2), stubs down to bus 1
# snake lengths: Magic extracts a snake of nx segments of length l as nx*l less a fixed
# amount for its bends (1p41: 1.59 um at nx = 4, 3.45 at 6; 2p85: 5.91 at 4; 0p35: 1.69 at 20),
# so l is chosen for the schematic's total length
set X $X0
adv [res Rcq $r285 2.85 20.2275 4 left:$X bot:$Y2 {vcq vss} 2 5]
adv [res Rbn $r141 1.41 28.65  4 left:$X bot:$Y2 {sbn vss} 2 5]
adv [res Rbt $r285 2.85 29.725 4 left:$X bot:$Y2 {sbt vss} 2 5]
adv [res Rbc $r141 1.41 28.65  4 left:$X bot:$Y2 {sbc vss} 2 5]
adv [res Rcn $r141 1.41 33.075 6 left:$X bot:$Y2 {rcn vss} 2 5]
set X [expr {max($X, $Xs)}]
foreach {n a} {Rs1a ss1 Rs2a ss2 Rs2b ss2 Rs1b ss1} {
    adv [res $n $r573 5.73 11.5 1 left:$X bot:$Y2 [list $a vss] 2 8]
}

# ---- row 4: capacitors, filter, reset switch (bottoms at Y4), stubs down to bus 2
set X $X0
# tail-filter capacitor: 240/20 pfet gate, inverted, as four stacked 60/20 units (three
# 20 um fingers each, so that every p-diffusion is within 15 um of its n-tap)
set Xc $X
foreach k {0 1 2 3} {
    set b [mos Mcft$k $pf1 20 20 3 left:$Xc bot:[expr {$Y4 + $k*25.0}] {vdd vbtf vdd vdd} 4]
}
adv $b
# tail-filter resistor: five 1000 um snakes of ten segments
set prev vbt
foreach k {1 2 3 4 5} {
    set nx [expr {$k < 5 ? "rf$k" : "vbtf"}]
    adv [res Rf$k $r035 0.35 100.3 10 left:$X bot:$Y4 [list $prev $nx] 4 5]
    set prev $nx
}
adv [mos Mfb $nf1 2 0.15 1 left:$X bot:$Y4 {vbtf byp vbt vss} 4 1 5]
# its dummy on vbtf (gate bypb; W 0.84, the width nearest half that this row's
# small-device drawing takes) and the minimum inverter that makes bypb
adv [mos Mfbd $nf1 0.84 0.15 1 left:$X bot:$Y4 {vbtf bypb vbtf vss} 4 1 5]
adv [mos Mbin $nf1 0.42 0.15 1 left:$X bot:$Y4 {bypb byp vss vss} 4 1 5]
adv [mos Mbip $pf1 0.84 0.15 1 left:$X bot:$Y4 {bypb byp vdd vdd} 4 1 5]
# Miller capacitor, 31 x 31 um: top plate n1, bottom plate amp_out
adv [mim Cc 31 left:[expr {$X+2.5}] bot:[expr {$Y4+6}] {n1 amp_out} 4]
# reset switch: series resistor, transmission gate and its half-size dummies
adv [res Rs $r035 0.35 100.3 10 left:$X bot:$Y4 {m amp_out} 4 5]
set ::TOP 0
adv [mos Mn   $nf1 0.84 0.15 1 left:$X bot:$Y4 {in rst m vss} 4 1 5]
adv [mos Mp   $pf1 0.84 0.15 1 left:$X bot:$Y4 {in rst_b m amp_out} 4 1 5]
adv [mos Mnda $nf1 0.42 0.15 1 left:$X bot:$Y4 {in rst_b in vss} 4 1 5]
adv [mos Mpda $pf1 0.42 0.15 1 left:$X bot:$Y4 {in rst in amp_out} 4 1 5]
adv [mos Mndb $nf1 0.42 0.15 1 left:$X bot:$Y4 {m rst_b m vss} 4 1 5]
adv [mos Mpdb $pf1 0.42 0.15 1 left:$X bot:$Y4 {m rst m amp_out} 4 1 5]
# Cf and Ccal side by side, same orientation, top plates on in
adv [mim Ccal 4.85 left:[expr {$X+2.5}] bot:[expr {$Y4+6}] {in cal} 4]
adv [mim Cf   4.75 left:[expr {$X+2.5}] bot:[expr {$Y4+6}] {in amp_out} 4]
set Xrow4 $X

# `in` has its own track just over the switch, Ccal and Cf: they reach it northwards and
# the pair's gates through the empty part of row 4 over the pair block
set ::TRK(N,in) [expr {$::TOP + 2.0}]
foreach t $::NTAB {
    lassign $t xt y0
    R m4 [expr {$xt-0.4}] $y0 [expr {$xt+0.4}] [expr {$::TRK(N,in)+0.2}]
    lappend ::SPAN(N,in) $xt
}

# ---- row 3: pfets (tops at Y3), stubs up to bus 2
set X $X0
# tail source 1000/0.5 as two 500 um units (20 um fingers)
foreach n {Mta Mtb2} {adv [mos $n $pf1 20 0.5 25 left:$X top:$Y3 {tail vbtf vdd vdd} 3]}
# lvt cascode mirror: 240/1 and 480/0.5 a side as two units each (20 um fingers), ABBA
foreach {n d s} {Mp1a pl vdd Mp2a pr vdd Mp2b pr vdd Mp1b pl vdd} {
    adv [mos $n $pfl 20 1 6 left:$X top:$Y3 [list $d x $s vdd] 3]
}
foreach {n d g s} {Mpc1a x vcp pl Mpc2a n1 vcp pr Mpc2b n1 vcp pr Mpc1b x vcp pl} {
    adv [mos $n $pfl 20 0.5 12 left:$X top:$Y3 [list $d $g $s vdd] 3 1 8]
}
adv [mos Mtb  $pf1 8.35 0.5 2 left:$X top:$Y3 {vbt vbt vdd vdd} 3 1 4]
# (6 um footprint: at its new x a 4 um one left no room for its vdd stub)
adv [mos Mbcn $pf1 8.35 0.5 1 left:$X top:$Y3 {vcn vbtf vdd vdd} 3 1 6]
adv [mos Mbcq $pf1 16.7 2 20 left:$X top:$Y3 {vcq vbtf vdd vdd} 3]
# vcp replica: the cascode copy (24/0.5 as two 12 um fingers) over the mirror-device copy
adv [mos Mdcp $pfl 12 0.5 2 left:$X top:$Y3 {vcp vcp pcp vdd} 3 1 6]
adv [mos Mtcp $pfl 5.5 1 1 left:$X top:$Y3 {pcp vcp vdd vdd} 3 1 6]
adv [mos Ml2  $pf1 20.83 0.5 6 left:$X top:$Y3 {amp_out vbtf vdd vdd} 3 1 5]

# ---- the input pair block (right end of row 3, past Cf): one n-well at tail with its
# tap ring; rows top to bottom: cascode Mq1, pair row ABBA, pair row BAAB, cascode Mq2.
# A = M1 (gate in, drain d1), B = M2 (gate vcm, drain d2); 600 um a side as four 150 um
# units (16 fingers of 9.375 um); a dummy finger (gate, drain and source on tail) at each
# row end.
set X [expr {max($X, $Xrow4) + 4.0}]
set px1 $X
set uw 10.09
set pitch [expr {$uw + 1.0}]
set rowx [expr {$px1 + 2.5}]
set ytop [expr {$Y3 - 2.0}]
proc prow {tag order ytop} {
    global pf1 rowx pitch
    set x $rowx
    mos ${tag}dl $pf1 9.375 0.3 1 left:$x top:$ytop {tail tail tail tail} 3 0 3 1
    set x [expr {$x + 4.0}]
    set i 0
    foreach u $order {
        if {$u eq "A"} {set nets {d1 in tail tail}} else {set nets {d2 vcm tail tail}}
        mos ${tag}$u$i $pf1 9.375 0.3 16 left:$x top:$ytop $nets 3 0
        set x [expr {$x + $pitch}]; incr i
    }
    mos ${tag}dr $pf1 9.375 0.3 1 left:[expr {$x + 0.2}] top:$ytop {tail tail tail tail} 3 0 3 1
    return [expr {$x + 3.5}]
}
set qx [expr {$rowx + 4.0 + 2*$pitch - 20.8}]
mos Mq1 $pfl 9.375 0.35 64 left:$qx top:$ytop {foldl vcq d1 tail} 3 0
set ytop [expr {$ytop - 13.5}]
set px2 [prow P1 {A B B A} $ytop]
set ytop [expr {$ytop - 13.5}]
prow P2 {B A A B} $ytop
set ytop [expr {$ytop - 13.5}]
mos Mq2 $pfl 9.375 0.35 64 left:$qx top:$ytop {foldr vcq d2 tail} 3 0
set pyb [expr {$ytop - 11.5}]
set px2 [expr {max($px2, $qx + 42.0) + 1.0}]
tapring $px1 $pyb $px2 [expr {$Y3 - 1.0}] nsd nsc tail 3
# n-tap strips between the rows, joined to the ring (every p-diffusion within 15 um of a tap)
foreach k {1 2 3} {
    set ys [expr {$Y3 - 2.0 - $k*13.5 + 1.4}]
    R nsd [expr {$px1}] [expr {$ys-0.145}] [expr {$px2}] [expr {$ys+0.145}]
    R li [expr {$px1}] [expr {$ys-0.145}] [expr {$px2}] [expr {$ys+0.145}]
    R nsc [expr {$px1+0.6}] [expr {$ys-0.085}] [expr {$px2-0.6}] [expr {$ys+0.085}]
}
R nwell [expr {$px1-0.6}] [expr {$pyb-0.6}] [expr {$px2+0.6}] [expr {$Y3-0.4}]
set Xend [expr {$px2 + 2.0}]

# ---- wiring: stubs, tracks, the spine between the two channels
set sx 2.0
foreach n $bus1 {
    if {[lsearch $bus2 $n] < 0} continue
    m3 [expr {$sx-0.21}] [expr {$::TRK(1,$n)-0.2}] [expr {$sx+0.21}] [expr {$::TRK(2,$n)+0.2}]
    v3 $sx $::TRK(1,$n); v3 $sx $::TRK(2,$n)
    lappend ::SPAN(1,$n) $sx; lappend ::SPAN(2,$n) $sx
    set sx [expr {$sx + 1.0}]
}
stubs
foreach key [array names ::SPAN] {
    lassign [split $key ,] bus n
    set xs [lsort -real $::SPAN($key)]
    set y $::TRK($bus,$n)
    R m4 [expr {[lindex $xs 0]-0.3}] [expr {$y-0.2}] [expr {[lindex $xs end]+0.3}] [expr {$y+0.2}]
}
# ports, labelled on their tracks
foreach {port bus} {in N vcm 2 amp_out 2 cal 2 rst 2 rst_b 2 byp 2 vdd 2 vss 2 ib_csa 1} {
    set x [expr {[lindex [lsort -real $::SPAN($bus,$port)] 0] + 0.1}]
    set y $::TRK($bus,$port)
    bx $x [expr {$y-0.1}] [expr {$x+0.2}] [expr {$y+0.1}]
    label $port c metal4
    port make
}
select top cell
set bb {}
foreach v [box values] {lappend bb [expr {$v * 0.005}]}
puts [format "csa_core: %.1f x %.1f um" [expr {[lindex $bb 2]-[lindex $bb 0]}] [expr {[lindex $bb 3]-[lindex $bb 1]}]]
gds write $out/csa_core.gds
quit -noprompt
