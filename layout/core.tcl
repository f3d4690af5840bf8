set out build/layout
file mkdir $out
drc off
snap internal
load core -silent
box values 0 0 0 0

# GEOMETRY HELPERS

proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y flip} {
    if {$flip} {
        getcell $cell h child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    }
}

# Every terminal is a metal3 stub that rises (or falls) to the track of its
# net in the channel of its row. Tracks are metal4, trunks between channels
# are metal5.

set stubs {}
proc stub {net x y} { lappend ::stubs [list $net $x $y] }

# MOS DEVICES
# Gate contacts are drawn at both ends, because with the bottom one left off
# the generator leaves pSD short of the gate (pSD.i, pSD.j). The offsets
# below are the generator's own geometry: stripes at a pitch of l + 0.38 and
# the ring's centre line 0.51 beyond the last stripe and 0.59 beyond the
# diffusion.

proc mos {kind wf l nf x y flip nets {guard 1}} {
    lassign $nets d g s b
    set cell [magic::gencell_makecell sg13g2::sg13_hv_${kind}mos w $wf l $l nf $nf \
        guard $guard viasrc 0 viadrn 0 viagate 100 full_metal 1 topc 1 botc 1 \
        conn_gates 1 doports 0]
    place $cell $x $y $flip
    set sign [expr {$flip ? -1 : 1}]
    set pitch [expr {$l + 0.38}]
    set ytop [expr {$y + $wf / 2.0 - 0.07}]
    set ybot [expr {$y - $wf / 2.0 + 0.07}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} { lappend drains $xs } else { lappend sources $xs }
    }
    if {$nf == 1} {
        set yd $y
        set ys $y
    } else {
        set yd [expr {$ybot + 0.25}]
        set ys [expr {$ytop - 0.25}]
    }
    strap $drains $yd [expr {$nf == 1}]
    strap $sources $ys [expr {$nf == 1}]
    set x0 [lindex $drains 0]
    set x1 [lindex $sources 0]
    square via2 $x0 $yd 0.2
    square via2 $x1 $ys 0.2
    stub $d $x0 $yd
    stub $s $x1 $ys
    set xg [expr {($x0 + $x1) / 2.0}]
    set yg [expr {$y + $wf / 2.0 + 0.22}]
    square via2 $xg $yg 0.2
    stub $g $xg $yg
    if {$guard} {
        set xb [expr {$x + $sign * ($nf / 2.0 * $pitch + 0.51)}]
        set yb [expr {$y + $wf / 2.0 + 0.59}]
        square metal1 $xb $yb 0.34
        square metal2 $xb $yb 0.4
        square via1 $xb $yb 0.2
        square via2 $xb $yb 0.2
        stub $b $xb $yb
    }
}

proc strap {xs y {upright 0}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set half 0.12
    if {$upright} {
        set half 0.25
    } elseif {$x2 - $x1 < 0.7} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.35}]
        set x2 [expr {$x1 + 0.7}]
    }
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach xs1 $xs { square via1 $xs1 $y 0.2 }
}

proc halfwidth {kind l nf} {
    set edge [expr {$kind eq "p" ? 1.28 : 0.97}]
    return [expr {$nf / 2.0 * ($l + 0.38) + $edge}]
}

proc halfheight {kind wf} {
    return [expr {$wf / 2.0 + ($kind eq "p" ? 1.36 : 1.05)}]
}

# A row is a list of {kind wf l nf flip d g s b}, packed from the left and
# centred on x = 0.

proc row {y devices {gap 2.0}} {
    set total [expr {-$gap}]
    set height 0
    foreach dev $devices {
        lassign $dev kind wf l nf
        set total [expr {$total + 2 * [halfwidth $kind $l $nf] + $gap}]
        set height [expr {max($height, [halfheight $kind $wf])}]
    }
    set x [expr {-$total / 2.0}]
    set yc [expr {$y + $height}]
    foreach dev $devices {
        lassign $dev kind wf l nf flip d g s b
        set hw [halfwidth $kind $l $nf]
        mos $kind $wf $l $nf [expr {$x + $hw}] $yc $flip [list $d $g $s $b]
        set x [expr {$x + 2 * $hw + $gap}]
    }
    set ::rowedge [expr {max($::rowedge, $total / 2.0)}]
    set ::rowwidth $total
    return [expr {2 * $height}]
}
set rowedge 0

# Mirror a half row about the axis, exchanging the sides of each net.
set mirror {da db folda foldb sna snb spa spb psa psb csp csn csb_p csb_n
    outn outp fp fn xp xn inp inn ap an kt1 kt2}
proc mirrored {half} {
    set map {}
    foreach {a b} $::mirror { lappend map $a $b $b $a }
    set right {}
    foreach dev [lreverse $half] {
        lassign $dev kind wf l nf flip d g s b
        set nets [string map $map [list $d $g $s $b]]
        lappend right [list $kind $wf $l $nf [expr {!$flip}] {*}$nets]
    }
    return [concat $half $right]
}

# CHANNELS

set pitch 0.6

# Every signal track has a vss track on each side, so a net and its mirror
# image see the same neighbours. The clocks and vdd follow the last vss
# track. A net and its mirror image share a track when their spans do not
# overlap.

set clocks {ph1 ph1b ph2 ph2b}
proc rank {net} {
    if {$net eq "vss"} { return 1 }
    if {$net in $::clocks} { return 2 }
    if {$net eq "vdd"} { return 3 }
    return 0
}

proc partner {net} {
    foreach {a b} $::mirror {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return ""
}

proc channel {y dir} {
    set nets {}
    foreach st $::stubs {
        set net [lindex $st 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set ordered {}
    foreach r {0 2 3} {
        foreach net $nets { if {[rank $net] == $r} { lappend ordered $net } }
    }

    foreach net [concat $ordered vss] {
        set xs {}
        foreach st $::stubs { if {[lindex $st 0] eq $net} { lappend xs [lindex $st 1] } }
        if {[info exists ::trunk($net)]} {
            lappend xs {*}$::trunk($net)
        } elseif {[info exists ::seen($net)]} {
            error "net $net needs a trunk"
        }
        set ::seen($net) 1
        set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    set count 0
    foreach net $ordered {
        if {[rank $net] == 0} {
            set other [partner $net]
            if {[info exists slot($other)]} {
                lassign $span($net) a1 a2
                lassign $span($other) b1 b2
                if {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1} {
                    set slot($net) $slot($other)
                    continue
                }
            }
            set slot($net) [expr {2 * $count + 1}]
            incr count
        }
    }
    set slot(vss) [expr {2 * $count}]
    set shields {}
    for {set k 0} {$k < $count} {incr k} { lappend shields [expr {2 * $k}] }
    set next [expr {2 * $count + 1}]
    foreach net $ordered {
        if {[rank $net] > 0} { set slot($net) $next; incr next }
    }

    foreach net [concat $ordered vss] {
        set yt [expr {$dir eq "up" ? $y + ($slot($net) + 0.5) * $::pitch : $y - ($slot($net) + 0.5) * $::pitch}]
        foreach st $::stubs {
            lassign $st n xs1 ys1
            if {$n ne $net} continue
            rect metal3 [expr {$xs1 - 0.1}] $ys1 [expr {$xs1 + 0.1}] \
                [expr {$dir eq "up" ? $yt + 0.15 : $yt - 0.15}]
            rect metal3 [expr {$xs1 - 0.1}] [expr {$ys1 - 0.15}] [expr {$xs1 + 0.1}] [expr {$ys1 + 0.15}]
            square via3 $xs1 $yt 0.2
        }
        track $net $yt {*}$span($net)
    }
    foreach k $shields {
        set yt [expr {$dir eq "up" ? $y + ($k + 0.5) * $::pitch : $y - ($k + 0.5) * $::pitch}]
        track vss $yt {*}$span(vss)
    }
    set ::stubs {}
    return [expr {$next * $::pitch + 0.6}]
}

proc track {net yt x1 x2} {
    if {[info exists ::trunk($net)]} {
        foreach xt $::trunk($net) { square via4 $xt $yt 0.2 }
        lappend ::levels($net) $yt
    }
    rect metal4 [expr {$x1 - 0.3}] [expr {$yt - 0.15}] [expr {$x2 + 0.3}] [expr {$yt + 0.15}]
    set ::track($net) [list $x1 $yt]
}

proc uprow {y devices} {
    set h [row $y $devices]
    set y [expr {$y + $h + 0.8}]
    return [expr {$y + [channel $y up] + 0.8}]
}

# A chopper row sits inside its own substrate ring on vss as well as the
# rings of its devices. The ring is drawn wider than the minimum because the
# thick-oxide band that Magic grows around a minimum ring is narrower than
# TGO.f allows.
proc ringrow {y devices} {
    set margin 1.6
    set h [row [expr {$y + $margin}] $devices]
    set xr [expr {$::rowwidth / 2.0 + $margin}]
    set yb $y
    set yt [expr {$y + $h + 2 * $margin}]
    set params [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc
        sub_type psub full_metal 1 diff_width 0.4}]
    box values 0 [grid [expr {($yb + $yt) / 2.0}]] 0 [grid [expr {($yb + $yt) / 2.0}]]
    sg13g2::guard_ring [expr {2 * $xr}] [expr {$yt - $yb}] $params
    square metal1 [expr {-$xr}] $yt 0.34
    square metal2 [expr {-$xr}] $yt 0.4
    square via1 [expr {-$xr}] $yt 0.2
    square via2 [expr {-$xr}] $yt 0.2
    stub vss [expr {-$xr}] $yt
    set y [expr {$yt + 0.8}]
    return [expr {$y + [channel $y up] + 0.8}]
}

# CMIM CAPACITORS
# The top plate leaves on TopMetal1 and drops through TopVia1 well clear of
# the MIM edge, so the via never sits over the dielectric.

proc cap {x y size top bot} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
    place $cell $x $y 0
    set hb [expr {$size / 2.0 + 0.6}]
    set hm [expr {$size / 2.0 - 0.2}]

    set xb [expr {$x - $hb + 0.5}]
    set yb [expr {$y + $hb + 1.2}]
    rect metal5 [expr {$x - $hb}] [expr {$y + $hb - 0.1}] [expr {$x - $hb + 1.0}] [expr {$y + $hb + 1.5}]
    square via4 $xb $yb 0.2
    square metal4 $xb $yb 0.4
    square via3 $xb $yb 0.2
    stub $bot $xb $yb

    set xt [expr {$x + $hm - 0.85}]
    set yt [expr {$y + $hb + 2.7}]
    rect metal6 [expr {$x + $hm - 1.7}] [expr {$y + $hm - 0.5}] [expr {$x + $hm}] [expr {$y + $hb + 3.5}]
    square via5 $xt $yt 0.62
    rect metal5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 1.0}]
    set yv [expr {$yt + 0.75}]
    square via4 $xt $yv 0.2
    square metal4 $xt $yv 0.4
    square via3 $xt $yv 0.2
    stub $top $xt $yv
    return [expr {$y + $hb + 4.0}]
}

# RHIGH KEEPER RESISTOR
# Drawn as straight segments in series, joined by metal2 at alternate ends,
# so both terminals end at the bottom.

proc resistor {y count length first last} {
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length nx 1 snake 0 bar 0 guard 0 doports 0]
    set step 1.5
    set x0 [expr {-($count - 1) * $step / 2.0}]
    set yc [expr {$y + $length / 2.0 + 0.45}]
    set yh [expr {$length / 2.0 + 0.24}]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x0 + $i * $step}] $yc 0
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [expr {$x0 + $i * $step - 0.18}]
        set xb [expr {$x0 + ($i + 1) * $step + 0.18}]
        set yj [expr {$i % 2 == 0 ? $yc + $yh : $yc - $yh}]
        rect metal2 $xa [expr {$yj - 0.185}] $xb [expr {$yj + 0.185}]
    }
    foreach {i net} [list 0 $first [expr {$count - 1}] $last] {
        set xr [expr {$x0 + $i * $step}]
        square metal2 $xr [expr {$yc - $yh}] 0.4
        square via2 $xr [expr {$yc - $yh}] 0.2
        stub $net $xr [expr {$yc - $yh}]
    }
    set ::rowedge [expr {max($::rowedge, -$x0 + 1.0)}]
    return [expr {$length + 1.0}]
}

# INPUT PAIR
# Two rows of six units (dummy, ABBA or BAAB, dummy) share one n-well on
# tail inside their own guard ring. The tail device is split into four
# pieces at the row ends, each in its own vdd well.

proc pairblock {y} {
    set pitch 8.4
    set rows {{tail db da da db tail} {tail da db db da tail}}
    set y0 [expr {$y + 10.0}]
    set yl [expr {$y0 + 7.6}]
    set yu [expr {$yl + 12.0}]
    set xring [expr {2.5 * $pitch + 3.6 + 1.0}]
    set xtail [expr {$xring + 0.77 + 2.5 + [halfwidth p 6 4]}]

    foreach yr [list $yl $yu] order $rows {
        for {set i 0} {$i < 6} {incr i} {
            set d [lindex $order $i]
            set g [string map {da xp db xn} $d]
            mos p 10 1 5 [expr {($i - 2.5) * $pitch}] $yr [expr {$i >= 3}] [list $d $g tail tail] 0
        }
        mos p 10 6 4 [expr {-$xtail}] $yr 0 {tail vbp vdd vdd}
        mos p 10 6 4 $xtail $yr 1 {tail vbp vdd vdd}
        if {$yr == $yl} {
            set used [channel $y0 down]
            if {$used > 10.0} { error "pair channel is too full" }
        }
    }

    set ybot [expr {$yl - 6.0}]
    set ytop [expr {$yu + 6.0}]
    set params [dict merge $sg13g2::ruleset {plus_diff_type hvnsd plus_contact_type hvnsc
        sub_type nwell guard_sub_type nwell guard_sub_surround 0.62 full_metal 1}]
    box values 0 [grid [expr {($ybot + $ytop) / 2.0}]] 0 [grid [expr {($ybot + $ytop) / 2.0}]]
    sg13g2::guard_ring [expr {2 * $xring}] [expr {$ytop - $ybot}] $params
    rect nwell [expr {-$xring - 0.77}] [expr {$ybot - 0.77}] [expr {$xring + 0.77}] [expr {$ytop + 0.77}]
    square metal1 [expr {-$xring}] $ytop 0.34
    square metal2 [expr {-$xring}] $ytop 0.4
    square via1 [expr {-$xring}] $ytop 0.2
    square via2 [expr {-$xring}] $ytop 0.2
    stub tail [expr {-$xring}] $ytop

    set yc [expr {$ytop + 0.77 + 0.8}]
    set ::rowedge [expr {max($::rowedge, $xtail + [halfwidth p 6 4])}]
    return [expr {$yc + [channel $yc up] + 0.8}]
}

# TRUNKS
# Shared nets and the A side leave on the left, the B side on the right, and
# the clocks take the outermost columns on the left. Extra vss trunks keep
# the shared nets and the clocks off the columns of either side. xp and fp (xn and fn)
# rise side by side just outside the pair's gate tracks, with vss shields
# between and beside them.

set edge 58.0
set left {vss vdd tail da folda sna spa psa csp csb_p outn vss ctrl vcm vbn kd kout vbp
    vss ph2b ph2 ph1b ph1}
set right {vss vdd tail db foldb snb spb psb csn csb_n outp vss}
set i 0
foreach net $left { lappend trunk($net) [expr {-$edge - 1.0 - 1.2 * $i}]; incr i }
set i 0
foreach net $right { lappend trunk($net) [expr {$edge + 1.0 + 1.2 * $i}]; incr i }
set shields {-20.1 -17.7 -15.3 15.3 17.7 20.1}
array set trunk {xp -16.5 xn 16.5 fp -18.9 fn 18.9}

# FLOORPLAN

proc nfet {args} { return [concat n $args] }
proc pfet {args} { return [concat p $args] }

# keeper resistor and CMFB capacitors
set y [expr {[resistor 6.8 34 100 kout ctrl] + 6.8 + 0.8}]
channel 6.0 down
set yk [expr {$y + 7.0}]
set ycap 0
foreach {x size top bot} {-30 8.2 csp csb_p -12 11.5 outn ctrl 12 11.5 outp ctrl 30 8.2 csn csb_n} {
    set ycap [expr {max($ycap, [cap $x $yk $size $top $bot])}]
}
set y [expr {$ycap + 0.8}]
set y [expr {$y + [channel $y up] + 0.8}]

# CMFB switches
set y [uprow $y [mirrored [list \
    [nfet 1 0.45 1 0 csb_p ph2 ctrl vss] [nfet 1 0.45 1 0 csp ph2 outp vss] \
    [nfet 1 0.45 1 0 csb_p ph1 vbn vss] [nfet 1 0.45 1 0 csp ph1 vcm vss]]]]

# input chopper
set y [ringrow $y [mirrored [list \
    [pfet 7 0.45 4 0 inp ph2b an vdd] [nfet 7 0.45 2 0 inp ph2 an vss] \
    [pfet 7 0.45 4 0 inp ph1b ap vdd] [nfet 7 0.45 2 0 inp ph1 ap vss]]]]

# feedback chopper
set y [ringrow $y [mirrored [list \
    [pfet 4 0.45 1 0 outp ph2b fp vdd] [nfet 2 0.45 1 0 outp ph2 fp vss] \
    [pfet 4 0.45 1 0 outn ph1b fp vdd] [nfet 2 0.45 1 0 outn ph1 fp vss]]]]

# keeper
set y [uprow $y [list [nfet 2.5 8 1 0 kd kd vss vss] [nfet 2.5 8 1 1 kout kout vss vss]]]
set y [uprow $y [list \
    [pfet 8 6 1 0 kt1 vbp vdd vdd] [pfet 10 1 1 0 kout vcm kt1 kt1] [pfet 10 1 1 0 kd outp kt1 kt1] \
    [pfet 10 1 1 1 kd outn kt2 kt2] [pfet 10 1 1 1 kout vcm kt2 kt2] [pfet 8 6 1 1 kt2 vbp vdd vdd]]]

# sinks, interdigitated
set y [uprow $y [mirrored [list \
    [nfet 10 8 1 0 folda ctrlg vss vss] [nfet 10 8 1 0 folda vbn vss vss] \
    [nfet 10 8 1 0 foldb vbn vss vss] [nfet 10 8 1 0 folda vbn vss vss]]]]

# N quad
set y [uprow $y [mirrored [list \
    [nfet 4 0.45 1 0 folda ph1b snb vss] [nfet 4 0.45 1 0 folda ph2b sna vss]]]]

# N cascodes
set y [uprow $y [mirrored [list [nfet 10 10 4 0 outn vbnc sna vss]]]]

# P cascodes
set y [uprow $y [mirrored [list [pfet 10 2 2 0 outn vbpc spa vdd]]]]

# P quad
set y [uprow $y [mirrored [list \
    [pfet 8 0.45 1 0 psa ph1 spb vdd] [pfet 8 0.45 1 0 psa ph2 spa vdd]]]]

# P sources, interdigitated
set y [uprow $y [mirrored [list \
    [pfet 8 6 2 0 psa vbp vdd vdd] [pfet 8 6 2 0 psb vbp vdd vdd] [pfet 8 6 2 0 psa vbp vdd vdd]]]]

# pair cascodes
set y [uprow $y [mirrored [list [pfet 10 1 2 0 folda vss da vdd]]]]
set y [pairblock $y]

# SHIELDS AND PORT EDGE

set ytop [expr {$y + 1.5}]
rect metal4 [expr {[tcl::mathfunc::min {*}$trunk(vss)] - 0.6}] [expr {$y - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$trunk(vss)] + 0.6}] [expr {$y + 0.15}]
foreach xt $trunk(vss) { square via4 $xt $y 0.2 }
lappend levels(vss) $y
set ylow [lindex [lsort -real $levels(xp)] 0]
foreach xs $shields {
    rect metal5 [expr {$xs - 0.3}] [expr {$ylow - 0.3}] [expr {$xs + 0.3}] $ytop
    square via4 $xs $y 0.2
}
foreach net {xp xn fp fn} { lappend levels($net) $ytop }

foreach net [array names levels] {
    set ys [lsort -real $levels($net)]
    foreach xt $trunk($net) {
        rect metal5 [expr {$xt - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$xt + 0.3}] [expr {[lindex $ys end] + 0.3}]
    }
}
if {$rowedge > $edge} { error "rows reach $rowedge, past the trunks at $edge" }

# PORT LABELS

proc pin {net x y layer} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
}
foreach net {vdd vss outp outn ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vcm ctrl ctrlg xp xn fp fn} {
    if {[info exists levels($net)]} {
        pin $net [lindex $trunk($net) 0] [lindex [lsort -real $levels($net)] end] metal5
    } else {
        pin $net {*}$track($net) metal4
    }
}
foreach net {inp inn ap an} { pin $net {*}$track($net) metal4 }

gds write $out/core.gds
quit -noprompt
