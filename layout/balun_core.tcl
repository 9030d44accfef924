# sizes: transistors as {finger width, length, fingers per group}
set src  {10 0.6 30}            ;# xmsrc
set cg   {5 0.45 30}            ;# xmcg
set cgc  {5 0.45 20}            ;# xmcgc
set cs   {5 0.45 47}            ;# xmcs
set csc  {5 0.45 20}            ;# xmcsc
set pair {10 0.45 15}           ;# xmop, xmon, two groups each
set casc {10 0.6 40}            ;# xmopc, xmonc, two groups each
set tail {10 0.6 70}            ;# xmtail, four groups

# sizes: poly resistors as {width, length}
set rsh {1 3.6}                 ;# xrsh
set rl  {2 4.0}                 ;# xrlp, xrln, two in parallel each
set rcs {0.5 6.2}               ;# xrcs
set rd  {1 7.44}                ;# xrdp, xrdn
set rf  {0.5 38}                ;# xrfp, xrfn

# sizes: mim sides and unit counts
set unit 30                     ;# every 30 um unit
set ceq 7.3                     ;# xceq
set cd 12                       ;# xcdp, xcdn
set cf 2                        ;# xcfp, xcfn
set cin_units 15                ;# xcin1 to xcin15
set cs_units 2                  ;# xcs1, xcs2
set cc_units 4                  ;# xccp1 to xccp4, xccn1 to xccn4

# geometry
set gap 3.3
set pitch [expr {$unit + 3.0}]
set yc 30.0
set row [expr {[lindex $casc 0] + 4.0}]
set yt [expr {$yc + $row}]
set yp [expr {$yt + $row}]

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f [expr {min($x1,$x2)}]]um [format %.3f [expr {min($y1,$y2)}]]um \
        [format %.3f [expr {max($x1,$x2)}]]um [format %.3f [expr {max($y1,$y2)}]]um
    paint $layer
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3f $x]um [format %.3f $y]um
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# one via layer, or a stack from metal lo to metal hi, grown where the upper cuts need it
proc stack {x1 y1 x2 y2 lo hi} {
    set metal {0 m1 m2 m3 m4 m5 m6 m7}
    set least {0 0.2 0.2 0.2 0.2 1.0 2.0}
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    for {set m $lo} {$m < $hi} {incr m} {
        set hw [expr {max(($x2 - $x1) / 2.0, [lindex $least $m] / 2.0)}]
        set hh [expr {max(($y2 - $y1) / 2.0, [lindex $least $m] / 2.0)}]
        set below [expr {$m == 5 ? 0.0 : ($m == 6 ? 0.0 : 0.05)}]
        set above [expr {$m == 5 ? 0.32 : ($m == 6 ? 0.0 : 0.05)}]
        set bw [expr {max($hw + $below, 0.2)}]
        set bh [expr {max($hh + $below, 0.2)}]
        set aw [expr {max($hw + $above, 0.2)}]
        set ah [expr {max($hh + $above, 0.2)}]
        rect [lindex $metal $m] [expr {$cx-$bw}] [expr {$cy-$bh}] [expr {$cx+$bw}] [expr {$cy+$bh}]
        rect [lindex $metal [expr {$m+1}]] [expr {$cx-$aw}] [expr {$cy-$ah}] [expr {$cx+$aw}] [expr {$cy+$ah}]
        rect via$m [expr {$cx-$hw}] [expr {$cy-$hh}] [expr {$cx+$hw}] [expr {$cy+$hh}]
    }
}

# device cells, each drawn by the kit's generator at the origin of its own cell
proc nmos {cell size} {
    lassign $size w l nf
    load $cell -silent
    box 0 0 0 0
    sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 doports 0 viadrn -45 viasrc +45]]
}

proc rppd {cell size} {
    lassign $size w l
    load $cell -silent
    box 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l bar 0 guard 0 doports 0]]
    # magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS need,
    # so the mask hint adds it over the body, 0.18 um around the poly
    set hw [expr {$w / 2.0 + 0.18}]
    set hl [expr {$l / 2.0 + 0.61}]
    units microns
    property MASKHINTS_EXTBLOCK "-$hw -$hl $hw $hl"
    units internal
}

proc mim {cell side} {
    load $cell -silent
    box 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $side l $side guard 0 doports 0]]
}

# transistor geometry
proc width {size} {
    lassign $size w l nf
    expr {$nf * ($l + 0.38) + 0.3}
}

proc column {x size k} {
    lassign $size w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# metal3 strap over every other source/drain column; band is "upper" or "lower"
proc strap {x y size parity band} {
    lassign $size w l nf
    set top [expr {$w / 2.0 - 0.45}]
    if {$band eq "upper"} {
        set y1 [expr {$y + 0.45}]
        set y2 [expr {$y + $top}]
    } else {
        set y1 [expr {$y - $top}]
        set y2 [expr {$y - 0.45}]
    }
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set c [column $x $size $k]
        rect via2 [expr {$c-0.1}] $y1 [expr {$c+0.1}] $y2
    }
    rect m3 [expr {[column $x $size 0]-0.1}] [expr {$y1-0.1}] [expr {[column $x $size $nf]+0.1}] [expr {$y2+0.1}]
}

proc band {y size which} {
    lassign $size w
    set top [expr {$w / 2.0 - 0.35}]
    if {$which eq "upper"} {
        return [list [expr {$y + 0.3}] [expr {$y + $top}]]
    }
    return [list [expr {$y - $top}] [expr {$y - 0.3}]]
}

# gate: metal1 stubs from the top gate strap up to a metal2 line from y1 to y2
proc gate {x y size y1 y2} {
    lassign $size w l nf
    set span [expr {[column $x $size $nf] - [column $x $size 0]}]
    set count [expr {max(1, int($span / 4.0))}]
    for {set i 0} {$i < $count} {incr i} {
        set s [expr {$x + ($i - ($count - 1) / 2.0) * $span / $count}]
        rect m1 [expr {$s-0.15}] [expr {$y + $w/2.0 + 0.14}] [expr {$s+0.15}] [expr {$y2+0.05}]
        rect via1 [expr {$s-0.1}] [expr {($y1+$y2)/2.0-0.1}] [expr {$s+0.1}] [expr {($y1+$y2)/2.0+0.1}]
    }
}

proc line {x1 x2 y1 y2} {
    rect m2 $x1 $y1 $x2 $y2
}

# substrate tie under a row, with its metal2 line
proc ties {x1 x2 y} {
    box [format %.3f $x1]um [format %.3f [expr {$y-0.15}]]um [format %.3f $x2]um [format %.3f [expr {$y+0.15}]]um
    sg13g2::hvsubconn_draw
    rect m2 [expr {$x1-0.1}] [expr {$y-0.3}] [expr {$x2+0.1}] [expr {$y+0.3}]
    rect via1 [expr {$x1+0.1}] [expr {$y-0.1}] [expr {$x2-0.1}] [expr {$y+0.1}]
}

# decoupling tab: metal2 line end at y to the top plate of a unit at x side
proc tab {side y1 y2} {
    global xch xdec unit
    set edge [expr {$xdec - $unit/2.0 + 0.2}]
    set x1 [expr {$side * ($xch + 6.5)}]
    set x2 [expr {$side * ($xch + 9.5)}]
    set ym [expr {($y1 + $y2) / 2.0}]
    stack [expr {min($x1,$x2)}] $y1 [expr {max($x1,$x2)}] $y2 2 5
    rect m5 [expr {min($x1,$x2)}] [expr {$ym-1.0}] [expr {max($x1,$x2)}] [expr {$ym+1.0}]
    stack [expr {min($x1,$x2)+0.5}] [expr {$ym-0.5}] [expr {max($x1,$x2)-0.5}] [expr {$ym+0.5}] 5 6
    rect m6 [expr {$side * $edge}] [expr {$ym-1.0}] $x1 [expr {$ym+1.0}]
}

# bias line from x0 at y to decoupling unit idx, over a channel track when the unit is out of reach
proc bias {side x0 y idx track} {
    global xch yc pitch
    set yu [expr {$yc + $idx * $pitch}]
    set ym [expr {$y + 0.3}]
    set yt [expr {min(max($ym, $yu - 13.5), $yu + 13.5)}]
    set xtab [expr {$side * ($xch + 9.5)}]
    if {$yt == $ym} {
        line $x0 $xtab $y [expr {$y+0.6}]
    } else {
        set xt [expr {$side * ($xch + $track)}]
        line $x0 [expr {$xt + 0.5*$side}] $y [expr {$y+0.6}]
        stack [expr {$xt-0.5}] $y [expr {$xt+0.5}] [expr {$y+0.6}] 2 3
        rect m3 [expr {$xt-0.5}] [expr {min($yt,$ym)-0.3}] [expr {$xt+0.5}] [expr {max($yt,$ym)+0.3}]
        stack [expr {$xt-0.5}] [expr {$yt-0.3}] [expr {$xt+0.5}] [expr {$yt+0.3}] 2 3
        line [expr {$xt - 0.5*$side}] $xtab [expr {$yt-0.3}] [expr {$yt+0.3}]
    }
    tab $side [expr {$yt-0.3}] [expr {$yt+0.3}]
    return $yt
}

# device cells
nmos balun_core_src $src
nmos balun_core_cg $cg
nmos balun_core_cgc $cgc
nmos balun_core_cs $cs
nmos balun_core_csc $csc
nmos balun_core_pair $pair
nmos balun_core_casc $casc
nmos balun_core_tail $tail
rppd balun_core_rsh $rsh
rppd balun_core_rl $rl
rppd balun_core_rcs $rcs
rppd balun_core_rd $rd
rppd balun_core_rf $rf
mim balun_core_unit $unit
mim balun_core_ceq $ceq
mim balun_core_cd $cd
mim balun_core_cf $cf

load balun_core -silent
box 0 0 0 0

# output stage: cascode, tail and pair rows, groups P N N P
set wc [width $casc]
set inner [expr {$gap/2.0 + $wc/2.0}]
set outer [expr {$inner + $wc + $gap}]
set groups [list [expr {-$outer}] [expr {-$inner}] $inner $outer]
set wt [width $tail]
set tin [expr {$gap/2.0 + $wt/2.0}]
set tout [expr {$tin + $wt + $gap}]
set tails [list [expr {-$tout}] [expr {-$tin}] $tin $tout]
set tend [expr {$tout + $wt/2.0}]
set xcd [expr {$outer + 3.0 + $cd/2.0 + 0.6 + 1.0}]
set rfend [expr {[lindex $rf 1]/2.0 + 0.24}]
set xcf [expr {$xcd + 2.0 * $rfend}]
set xch [expr {max(96.5, 3.0 * $pitch - $pitch/2.0 + $unit/2.0 + 0.6 - 1.6, $xcf - 3.5, $tend + 1.0)}]
set xdec [expr {$xch + 10.5 + $unit/2.0 + 0.6}]
set xedge [expr {$xdec + $unit/2.0 + 0.6 + 5.0}]

foreach x $groups orient {0 0 h h} {
    place balun_core_casc $x $yc $orient
    place balun_core_pair $x $yp $orient
}
foreach x $tails {
    place balun_core_tail $x $yt
}

# cascode straps: sources up (sp, sn), drains down (dp, dn)
foreach x $groups {
    strap $x $yc $casc 0 upper
    strap $x $yc $casc 1 lower
}

# pair straps: drains up, sources down on one strap across the row
set pend [expr {$outer + [width $pair]/2.0}]
set wp [lindex $pair 2]
foreach x $groups side {-1 -1 1 1} {
    set parity [expr {$side < 0 ? 0 : $wp % 2}]
    strap $x $yp $pair $parity upper
    strap $x $yp $pair [expr {1 - $parity}] lower
}
lassign [band $yp $pair lower] y1 y2
rect m3 [expr {-$pend}] $y1 $pend $y2

# tail straps: drains up, sources down, both across the row
foreach x $tails {
    strap $x $yt $tail 0 upper
    strap $x $yt $tail 1 lower
}
lassign [band $yt $tail upper] y1 y2
rect m3 [expr {-$tend}] $y1 $tend $y2
lassign [band $yt $tail lower] y1 y2
rect m3 [expr {-$tend-4.0}] $y1 [expr {$tend+4.0}] $y2

# pair drains to cascode sources over the tail row
lassign [band $yp $pair upper] - ytop
lassign [band $yc $casc upper] ybot
foreach x $groups {
    rect m4 [expr {$x-2.0}] [expr {$ybot+0.2}] [expr {$x+2.0}] [expr {$ytop-0.2}]
    stack [expr {$x-1.9}] [expr {$ytop-1.4}] [expr {$x+1.9}] [expr {$ytop-0.2}] 3 4
    stack [expr {$x-1.9}] [expr {$ybot+0.2}] [expr {$x+1.9}] [expr {$ybot+1.4}] 3 4
}

# sp and sn groups joined on metal5 over the tail's source strap
lassign [band $yt $tail lower] yvss0 yvss1
set ysp [expr {$yvss1 - 1.0}]
set ysn [expr {$yvss0 + 1.0}]
foreach x $groups y [list $ysp $ysn $ysn $ysp] {
    stack [expr {$x-1.5}] [expr {$y-0.75}] [expr {$x+1.5}] [expr {$y+0.75}] 4 5
}
rect m5 [expr {-$outer-1.5}] [expr {$ysp-0.75}] [expr {$outer+1.5}] [expr {$ysp+0.75}]
rect m5 [expr {-$inner-1.5}] [expr {$ysn-0.75}] [expr {$inner+1.5}] [expr {$ysn+0.75}]

# pair sources to tail drains
lassign [band $yp $pair lower] y1 y2
lassign [band $yt $tail upper] y3 y4
foreach x [list [expr {-($inner+$outer)/2.0}] 0.0 [expr {($inner+$outer)/2.0}]] {
    rect m4 [expr {$x-3.0}] [expr {$y3+0.2}] [expr {$x+3.0}] [expr {$y2-0.2}]
    stack [expr {$x-2.9}] [expr {$y1+0.2}] [expr {$x+2.9}] [expr {$y2-0.2}] 3 4
    stack [expr {$x-2.9}] [expr {$y3+0.2}] [expr {$x+2.9}] [expr {$y4-0.2}] 3 4
}

# gate lines
set wcasc [lindex $casc 0]
set wpair [lindex $pair 0]
set wtail [lindex $tail 0]
set yvboc [expr {$yc + $wcasc/2.0 + 0.6}]
set yvbtail [expr {$yt + $wtail/2.0 + 0.6}]
set ygn [expr {$yp + $wpair/2.0 + 0.6}]
set ygp [expr {$ygn + 1.0}]
foreach x $groups {
    gate $x $yc $casc $yvboc [expr {$yvboc+0.6}]
}
foreach x $tails {
    gate $x $yt $tail $yvbtail [expr {$yvbtail+0.6}]
}
foreach x $groups net {gp gn gn gp} {
    if {$net eq "gp"} {
        gate $x $yp $pair $ygp [expr {$ygp+0.6}]
    } else {
        gate $x $yp $pair $ygn [expr {$ygn+0.6}]
    }
}
foreach side {-1 1} {
    set ytvboc [bias $side 0.0 $yvboc 0 3.0]
    set ytvbtail [bias $side 0.0 $yvbtail 1 3.0]
}

# substrate ties under each row, joined by risers at the row ends
set ytc [expr {$yc - $wcasc/2.0 - 1.4}]
set ytt [expr {$yt - $wtail/2.0 - 1.4}]
set ytp [expr {$yp - $wpair/2.0 - 1.4}]
set xriser [expr {$tend + 3.5}]
ties [expr {-$outer-$wc/2.0}] [expr {$outer+$wc/2.0}] $ytc
ties [expr {-$tend}] $tend $ytt
ties [expr {-$pend}] $pend $ytp
line [expr {-$xedge+0.7}] [expr {$xedge-0.7}] [expr {$ytc-0.3}] [expr {$ytc+0.3}]
foreach side {-1 1} {
    set x [expr {$side * $xriser}]
    line [expr {$side*$tend}] $x [expr {$ytt-0.3}] [expr {$ytt+0.3}]
    line [expr {$side*$pend}] $x [expr {$ytp-0.3}] [expr {$ytp+0.3}]
    rect m3 [expr {$x-0.5}] [expr {$ytc-0.3}] [expr {$x+0.5}] [expr {$ytp+0.3}]
    foreach y [list $ytc $ytt $ytp] {
        stack [expr {$x-0.4}] [expr {$y-0.25}] [expr {$x+0.4}] [expr {$y+0.25}] 2 3
    }
    stack [expr {$side*($xedge-2.2)-1.0}] [expr {$ytc-0.25}] [expr {$side*($xedge-2.2)+1.0}] [expr {$ytc+0.25}] 2 5
}

# drains to the output bars on topmetal2
set ydn 16.0
set ydp 8.0
lassign [band $yc $casc lower] y1 y2
foreach x $groups {
    stack [expr {$x-3.0}] [expr {$y1+0.3}] [expr {$x+3.0}] [expr {$y2-0.3}] 3 7
}
foreach x [list [expr {-$inner}] $inner] {
    rect m7 [expr {$x-3.0}] $ydn [expr {$x+3.0}] [expr {$y2-0.3}]
}
foreach x [list [expr {-$outer}] $outer] {
    rect m7 [expr {$x-3.0}] $ydp [expr {$x+3.0}] [expr {$y2-0.3}]
}
rect m7 [expr {-$inner-3.0}] $ydn [expr {$inner+3.0}] [expr {$ydn+4.0}]
rect m7 [expr {-$outer-3.0}] $ydp [expr {$outer+3.0}] [expr {$ydp+4.0}]

# dp leaves straight down, dn under the dp bar on topmetal1
rect m7 -14.0 0.0 -6.0 [expr {$ydp+4.0}]
rect m7 6.0 0.0 14.0 6.0
rect m7 6.0 14.0 14.0 $ydn
rect m6 6.0 4.0 14.0 16.0
stack 6.0 4.0 14.0 6.0 6 7
stack 6.0 14.0 14.0 16.0 6 7
stack -14.0 4.0 -6.0 6.0 6 7

# drain tuning mims, fed from the exits on topmetal1
set ycd 8.0
place balun_core_cd [expr {-$xcd}] $ycd
place balun_core_cd $xcd $ycd
rect m6 -14.0 3.5 [expr {-$xcd}] 6.5
rect m6 6.0 3.5 [expr {$xcd}] 6.5
rect m5 [expr {-$xedge}] 2.0 [expr {-$xcd}] 12.0
rect m5 $xcd 2.0 $xedge 12.0

# stability network: drain, rf lying under the cascode row, cf, gate
set yrf [expr {$ycd + $cd/2.0 + 3.6}]
set ycf [expr {$yrf + 10.5}]
foreach side {-1 1} {
    set xd [expr {$side * $xcd}]
    set xf [expr {$side * ($xcd + 2.0 * $rfend)}]
    place balun_core_rf [expr {$side * ($xcd + $rfend)}] $yrf 90
    place balun_core_cf $xf $ycf
    foreach x [list $xd $xf] {
        stack [expr {$x-0.1}] [expr {$yrf-0.1}] [expr {$x+0.1}] [expr {$yrf+0.1}] 2 6
    }
    rect m6 [expr {$xd-1.0}] $ycd [expr {$xd+1.0}] [expr {$yrf+1.0}]
    rect m6 [expr {$xf-1.0}] [expr {$yrf-1.0}] [expr {$xf+1.0}] $ycf
}
line [expr {-$xcf-1.0}] [expr {$outer+[width $pair]/2.0+0.5}] $ygp [expr {$ygp+0.6}]
line [expr {-$inner-[width $pair]/2.0-0.5}] [expr {$xcf+1.0}] $ygn [expr {$ygn+0.6}]
stack [expr {-$xcf-1.0}] $ygp [expr {-$xcf+1.0}] [expr {$ygp+0.6}] 2 5
stack [expr {$xcf-1.0}] $ygn [expr {$xcf+1.0}] [expr {$ygn+0.6}] 2 5
rect m5 [expr {-$xcf-1.0}] $ycf [expr {-$xcf+1.0}] [expr {$ygp+0.6}]
rect m5 [expr {$xcf-1.0}] $ycf [expr {$xcf+1.0}] [expr {$ygn+0.6}]

# coupling mims, 2 columns a side
set ycc0 [expr {$ygp + 0.6 + 7.0 + $unit/2.0 + 0.6}]
for {set i 0} {$i < $cc_units} {incr i} {
    set colx [expr {($i % 2 + 1) * $pitch}]
    set rowy [expr {$ycc0 + ($i / 2) * $pitch}]
    place balun_core_unit [expr {-$colx}] $rowy
    place balun_core_unit $colx $rowy
}
set cctop [expr {$ycc0 + (($cc_units + 1) / 2 - 1) * $pitch}]
set half [expr {$unit/2.0 + 0.6}]
set plate [expr {$unit/2.0 - 0.2}]
foreach side {-1 1} {
    set xa [expr {$side * $pitch}]
    set xb [expr {$side * 2 * $pitch}]
    rect m5 [expr {min($xa,$xb)}] [expr {$ycc0-$half}] [expr {max($xa,$xb)}] [expr {$cctop+$half}]
    rect m6 [expr {min($xa,$xb)}] [expr {$ycc0-$plate}] [expr {max($xa,$xb)}] [expr {$cctop+$plate}]
    rect m5 [expr {min($xa,$xb)-$half}] $ycc0 [expr {max($xa,$xb)+$half}] $cctop
    rect m6 [expr {min($xa,$xb)-$plate}] $ycc0 [expr {max($xa,$xb)+$plate}] $cctop
}

# gate towers up to the coupling mims' bottom plates
set xgt [expr {$pitch - $half - 0.5}]
stack [expr {-$xgt-1.0}] $ygp [expr {-$xgt+1.0}] [expr {$ygp+0.6}] 2 3
rect m3 [expr {-$xgt-1.0}] $ygp [expr {-$xgt+1.0}] [expr {$ygp+2.0}]
stack [expr {-$xgt-1.0}] [expr {$ygp+1.2}] [expr {-$xgt+1.0}] [expr {$ygp+2.0}] 3 5
rect m5 [expr {-$xgt-1.0}] [expr {$ygp+1.2}] [expr {-$xgt+1.0}] [expr {$ycc0-$half+1.0}]
stack [expr {$xgt-1.0}] $ygn [expr {$xgt+1.0}] [expr {$ygn+0.6}] 2 3
rect m3 [expr {$xgt-1.0}] $ygn [expr {$xgt+1.0}] [expr {$ygp+2.0}]
stack [expr {$xgt-1.0}] [expr {$ygp+1.2}] [expr {$xgt+1.0}] [expr {$ygp+2.0}] 3 5
rect m5 [expr {$xgt-1.0}] [expr {$ygp+1.2}] [expr {$xgt+1.0}] [expr {$ycc0-$half+1.0}]

# damping resistors from the gates to vbout
set xrd 9.0
set yrd [expr {$ycc0 - $half + 4.0 + [lindex $rd 1]/2.0}]
set rdend [expr {[lindex $rd 1]/2.0 + 0.24}]
set yvbout [expr {$yrd + $rdend}]
foreach side {-1 1} {
    set x [expr {$side * $xrd}]
    place balun_core_rd $x $yrd
    set yl [expr {$yrd - $rdend}]
    rect m2 [expr {min($x, $side*$xgt)-0.45}] [expr {$yl-0.25}] [expr {max($x, $side*$xgt)+0.45}] [expr {$yl+0.25}]
    stack [expr {$side*$xgt-1.0}] [expr {$yl-0.25}] [expr {$side*$xgt+1.0}] [expr {$yl+0.25}] 2 5
}
line [expr {-$xrd-0.45}] [expr {$xrd+0.45}] [expr {$yvbout-0.3}] [expr {$yvbout+0.3}]
set ytvbout [bias 1 $xrd [expr {$yvbout-0.3}] 2 3.0]

# load resistors, P N N P on the axis
set wrl [lindex $rl 0]
set xrl [expr {$wrl + 2.2}]
set rlend [expr {[lindex $rl 1]/2.0 + 0.24}]
# clear of the vbout line when the coupling capacitors fit in one row
set yrl [expr {max($cctop - 2.0, $yvbout + 1.05 + $rlend)}]
set rls [list [expr {-1.5*$xrl}] [expr {-0.5*$xrl}] [expr {0.5*$xrl}] [expr {1.5*$xrl}]]
foreach x $rls {
    place balun_core_rl $x $yrl
}
set pad [expr {$wrl/2.0 - 0.07}]
set yh [expr {$yrl + $rlend}]
set yl [expr {$yrl - $rlend}]
rect m2 [expr {[lindex $rls 0]-$pad}] [expr {$yh-0.185}] [expr {[lindex $rls 3]+$pad}] [expr {$yh+0.185}]
set xbal 10.5
foreach x [lrange $rls 1 2] {
    stack [expr {$x-0.1}] [expr {$yl-0.1}] [expr {$x+0.1}] [expr {$yl+0.1}] 2 3
    rect m3 [expr {$x-0.15}] [expr {$yl-1.9}] [expr {$x+0.15}] [expr {$yl+0.15}]
}
rect m3 [expr {[lindex $rls 1]-0.15}] [expr {$yl-1.9}] [expr {$xbal+1.0}] [expr {$yl-1.3}]
stack [expr {$xbal-1.0}] [expr {$yl-2.6}] [expr {$xbal+1.0}] [expr {$yl-0.6}] 3 6
foreach x [list [lindex $rls 0] [lindex $rls 3]] {
    stack [expr {$x-0.1}] [expr {$yl-0.1}] [expr {$x+0.1}] [expr {$yl+0.1}] 2 4
}
rect m4 [expr {-$xbal-1.0}] [expr {$yl-0.15}] [expr {[lindex $rls 3]+0.15}] [expr {$yl+0.15}]
stack [expr {-$xbal-1.0}] [expr {$yl-0.6}] [expr {-$xbal+1.0}] [expr {$yl+1.4}] 4 6

# vdd riser and rail
set yvdd0 [expr {$cctop + $half + 2.4}]
set yvdd1 [expr {$yvdd0 + 6.0}]
stack -1.5 [expr {$yh-0.185}] 1.5 [expr {$yh+1.5}] 2 6
rect m6 -1.5 [expr {$yh}] 1.5 $yvdd1
stack -1.5 [expr {$yvdd0+0.5}] 1.5 [expr {$yvdd1-0.5}] 6 7
rect m7 [expr {-$xedge+8.2}] $yvdd0 [expr {$xedge-8.2}] $yvdd1

# balun row: src, cg, cgc | csc, cs
set yb [expr {$yvdd1 + 10.2}]
set ymim [expr {$yb + 40.0}]
set wsrc [width $src]
set wcg [width $cg]
set wcgc [width $cgc]
set wcs [width $cs]
set wcsc [width $csc]
set xcgc [expr {-($gap/2.0 + $wcgc/2.0)}]
set xcg [expr {$xcgc - $wcgc/2.0 - $gap - $wcg/2.0}]
set xsrc [expr {$xcg - $wcg/2.0 - $gap - $wsrc/2.0}]
set xcsc [expr {$gap/2.0 + $wcsc/2.0}]
set xcs [expr {$xcsc + $wcsc/2.0 + $gap + $wcs/2.0}]
place balun_core_src $xsrc $yb
place balun_core_cg $xcg $yb
place balun_core_cgc $xcgc $yb
place balun_core_csc $xcsc $yb
place balun_core_cs $xcs $yb

# balun straps
strap $xsrc $yb $src 0 upper
strap $xsrc $yb $src 1 lower
strap $xcg $yb $cg 0 upper
strap $xcg $yb $cg 1 lower
strap $xcgc $yb $cgc 0 upper
strap $xcgc $yb $cgc 1 lower
strap $xcsc $yb $csc 0 upper
strap $xcsc $yb $csc 1 lower
strap $xcs $yb $cs 0 upper
strap $xcs $yb $cs 1 lower
lassign [band $yb $cg lower] y1 y2
rect m3 [column $xsrc $src 0] $y1 [column $xcg $cg 0] $y2
lassign [band $yb $cg upper] y1 y2
rect m3 [column $xcg $cg 0] $y1 [column $xcgc $cgc 0] $y2
rect m3 [column $xcsc $csc 0] $y1 [column $xcs $cs [lindex $cs 2]] $y2

# balun gate lines
set wsrcw [lindex $src 0]
set yl1 [expr {$yb + $wsrcw/2.0 + 0.6}]
set yl2 [expr {$yl1 + 1.0}]
set yl3 [expr {$yl2 + 1.0}]
gate $xsrc $yb $src $yl1 [expr {$yl1+0.6}]
gate $xcg $yb $cg $yl2 [expr {$yl2+0.6}]
gate $xcgc $yb $cgc $yl3 [expr {$yl3+0.6}]
gate $xcsc $yb $csc $yl2 [expr {$yl2+0.6}]
gate $xcs $yb $cs $yl1 [expr {$yl1+0.6}]
set ysrcd [bias -1 [expr {$xsrc + $wsrc/2.0}] $yl1 6 3.0]
set ycg [bias -1 [expr {$xcg + $wcg/2.0}] $yl2 4 1.0]
set ycas [bias -1 [expr {$xcgc + $wcgc/2.0}] $yl3 3 5.0]
set ycsc [bias 1 [expr {$xcsc - $wcsc/2.0}] $yl2 4 1.0]

# balun ties and vss
set ytb [expr {$yb - $wsrcw/2.0 - 1.4}]
ties [expr {$xsrc - $wsrc/2.0}] [expr {$xcs + $wcs/2.0}] $ytb
line [expr {-$xedge+0.7}] [expr {$xedge-0.7}] [expr {$ytb-0.3}] [expr {$ytb+0.3}]
foreach side {-1 1} {
    stack [expr {$side*($xedge-2.2)-1.0}] [expr {$ytb-0.25}] [expr {$side*($xedge-2.2)+1.0}] [expr {$ytb+0.25}] 2 5
}
lassign [band $yb $src upper] y1 y2
set x [expr {$xsrc - $wsrc/2.0 - 3.0}]
rect m3 [expr {$x-0.5}] $y1 [column $xsrc $src 0] $y2
rect m3 [expr {$x-0.5}] [expr {$ytb-0.3}] [expr {$x+0.5}] $y2
stack [expr {$x-0.4}] [expr {$ytb-0.25}] [expr {$x+0.4}] [expr {$ytb+0.25}] 2 3
lassign [band $yb $cs lower] y1 y2
set x [expr {$xcs + $wcs/2.0 + 2.0}]
rect m3 [column $xcs $cs [lindex $cs 2]] $y1 [expr {$x+0.5}] $y2
rect m3 [expr {$x-0.5}] [expr {$ytb-0.3}] [expr {$x+0.5}] $y2
stack [expr {$x-0.4}] [expr {$ytb-0.25}] [expr {$x+0.4}] [expr {$ytb+0.25}] 2 3

# balp and baln up to topmetal1 and down to the coupling mims and load resistors
lassign [band $yb $cgc lower] y1 y2
foreach side {-1 1} {
    set x [expr {$side * $xbal}]
    stack [expr {$x-1.5}] [expr {$y1+0.1}] [expr {$x+1.5}] [expr {$y2-0.1}] 3 6
    rect m6 [expr {$x-1.0}] [expr {$yl-2.6}] [expr {$x+1.0}] $y2
    set xe [expr {$side * ($pitch - $plate + 1.0)}]
    rect m6 [expr {min($x,$xe)-1.0}] [expr {$cctop+$plate-6.0}] [expr {max($x,$xe)+1.0}] [expr {$cctop+$plate-1.0}]
}

# input mim array: cs at the bottom of the right column, a free slot above them for rcs and rsh, cin elsewhere
set cols 6
set rows [expr {($cin_units + $cs_units + $cols) / $cols}]
set mimx {}
for {set c 0} {$c < $cols} {incr c} {
    lappend mimx [expr {($c - ($cols - 1) / 2.0) * $pitch}]
}
set slots {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {$c == $cols - 1 && $r <= $cs_units} {
            continue
        }
        if {[llength $slots] < $cin_units} {
            lappend slots [list $c $r]
        }
    }
}
foreach slot $slots {
    lassign $slot c r
    place balun_core_unit [lindex $mimx $c] [expr {$ymim + $r * $pitch}]
}
for {set r 0} {$r < $cs_units} {incr r} {
    place balun_core_unit [lindex $mimx end] [expr {$ymim + $r * $pitch}]
}

# cin plates joined: bottoms rfin on metal5, tops in on topmetal1
foreach slot $slots {
    lassign $slot c r
    set x [lindex $mimx $c]
    set y [expr {$ymim + $r * $pitch}]
    if {[lsearch $slots [list [expr {$c+1}] $r]] >= 0} {
        rect m5 $x [expr {$y-8.0}] [expr {$x+$pitch}] [expr {$y+8.0}]
        rect m6 $x [expr {$y-8.0}] [expr {$x+$pitch}] [expr {$y+8.0}]
    }
    if {[lsearch $slots [list $c [expr {$r+1}]]] >= 0} {
        rect m5 [expr {$x-8.0}] $y [expr {$x+8.0}] [expr {$y+$pitch}]
        rect m6 [expr {$x-8.0}] $y [expr {$x+8.0}] [expr {$y+$pitch}]
    }
}
set xcsm [lindex $mimx end]
for {set r 0} {$r < $cs_units} {incr r} {
    set y [expr {$ymim + $r * $pitch}]
    rect m6 [expr {$xcsm-$pitch}] [expr {$y-8.0}] $xcsm [expr {$y+8.0}]
    if {$r > 0} {
        rect m5 [expr {$xcsm-8.0}] [expr {$y-$pitch}] [expr {$xcsm+8.0}] $y
    }
}

# in: tabs from the bottom cin plates down to the src and cg straps
set ytab [expr {$yl3 + 2.0}]
set xin1 [expr {$xsrc + 5.0}]
set xin2 [expr {$xcg - 5.0}]
set mimbot [expr {$ymim - $unit/2.0 + 0.2}]
rect m6 [expr {$xin1-1.5}] $ytab [expr {$xin2+1.5}] $mimbot
lassign [band $yb $cg lower] y1 y2
foreach x [list $xin1 $xin2] {
    stack [expr {$x-1.0}] [expr {$ytab+0.5}] [expr {$x+1.0}] [expr {$ytab+2.5}] 4 6
    rect m4 [expr {$x-1.0}] [expr {$y1+0.1}] [expr {$x+1.0}] [expr {$ytab+2.5}]
    stack [expr {$x-1.0}] [expr {$y1+0.2}] [expr {$x+1.0}] [expr {$y2-0.2}] 3 4
}

# ceq on cgd, bottom plate to vss
set xceq [expr {$xcgc - $wcgc/2.0 - 6.0}]
set yceq [expr {$ytab + 6.0}]
place balun_core_ceq $xceq $yceq
set xcgd [expr {$xceq + $ceq/2.0 + 0.6 + 1.8}]
lassign [band $yb $cg upper] y1 y2
rect m4 [expr {$xcgd-1.0}] [expr {$y1+0.1}] [expr {$xcgd+1.0}] [expr {$yceq+1.0}]
stack [expr {$xcgd-1.0}] [expr {$y1+0.2}] [expr {$xcgd+1.0}] [expr {$y2-0.2}] 3 4
stack [expr {$xcgd-0.68}] [expr {$yceq-0.68}] [expr {$xcgd+0.68}] [expr {$yceq+0.68}] 4 6
rect m6 $xceq [expr {$yceq-1.0}] [expr {$xcgd+1.0}] [expr {$yceq+1.0}]
set xgnd [expr {$xceq - 1.0}]
set yceqb [expr {$yceq - $ceq/2.0 - 0.6}]
rect m5 [expr {$xgnd-1.0}] [expr {$yceqb-1.0}] [expr {$xgnd+1.0}] [expr {$yceqb+0.5}]
rect m4 [expr {$xgnd-1.0}] [expr {$ytb-0.3}] [expr {$xgnd+1.0}] [expr {$yceqb-0.3}]
stack [expr {$xgnd-0.9}] [expr {$yceqb-0.9}] [expr {$xgnd+0.9}] [expr {$yceqb-0.4}] 4 5
stack [expr {$xgnd-0.9}] [expr {$ytb-0.25}] [expr {$xgnd+0.9}] [expr {$ytb+0.25}] 2 4

# gcs: cs bottom plates down to the cs gate line
set xgcs [expr {$xcsm - 11.0}]
line [expr {$xcs - $wcs/2.0}] [expr {$xgcs+1.5}] $yl1 [expr {$yl1+0.6}]
stack [expr {$xgcs-1.5}] $yl1 [expr {$xgcs+1.5}] [expr {$yl1+0.6}] 2 5
rect m5 [expr {$xgcs-1.5}] $yl1 [expr {$xgcs+1.5}] [expr {$ymim - $half + 1.0}]

# rcs and rsh in the free slot above cs
set yslot [expr {$ymim + $cs_units * $pitch}]
set xrcs [expr {$xcsm + 7.5}]
set rcsend [expr {[lindex $rcs 1]/2.0 + 0.24}]
set yrcs [expr {$yslot - $half + 1.5 + $rcsend}]
place balun_core_rcs $xrcs $yrcs
stack [expr {$xrcs-0.1}] [expr {$yrcs-$rcsend-0.1}] [expr {$xrcs+0.1}] [expr {$yrcs-$rcsend+0.1}] 2 5
rect m5 [expr {$xrcs-1.0}] [expr {$yslot-$half-3.0}] [expr {$xrcs+1.0}] [expr {$yrcs-$rcsend+0.5}]
set yvbcs [expr {$yrcs + $rcsend}]
set ytabcs [bias 1 [expr {$xrcs-0.2}] [expr {$yvbcs-0.3}] 7 3.0]

set xrsh [expr {$xcsm - 9.0}]
set rshend [expr {[lindex $rsh 1]/2.0 + 0.24}]
set yrsh [expr {$yslot + 6.0}]
place balun_core_rsh $xrsh $yrsh
stack [expr {$xrsh-0.1}] [expr {$yrsh+$rshend-0.1}] [expr {$xrsh+0.1}] [expr {$yrsh+$rshend+0.1}] 2 5
rect m5 [lindex $mimx end-1] [expr {$yrsh+$rshend-1.0}] [expr {$xrsh+0.5}] [expr {$yrsh+$rshend+1.0}]
line [expr {$xrsh-0.2}] [expr {$xedge-0.7}] [expr {$yrsh-$rshend-0.185}] [expr {$yrsh-$rshend+0.185}]
stack [expr {$xedge-3.2}] [expr {$yrsh-$rshend-0.185}] [expr {$xedge-1.2}] [expr {$yrsh-$rshend+0.185}] 2 5

# bias decoupling columns, bottom plates on the vss strips
set left {vboc vbtail vbcas vbcas vbcg vbcg vbsrc vbsrc}
set right {vboc vbtail vbout vbout vbcsc vbcsc vbcs vbcs}
set ydec0 $yc
set ytop [expr {max($ydec0 + 7 * $pitch, $ymim + ($rows - 1) * $pitch) + $half}]
foreach side {-1 1} nets [list $left $right] {
    set x [expr {$side * $xdec}]
    set last ""
    set i 0
    foreach net $nets {
        set y [expr {$ydec0 + $i * $pitch}]
        place balun_core_unit $x $y
        if {$net eq $last} {
            rect m6 [expr {$x-8.0}] [expr {$y-$pitch}] [expr {$x+8.0}] $y
        }
        set last $net
        incr i
    }
    set xs [expr {$side * $xedge}]
    set xp [expr {$side * ($xdec + $half)}]
    rect m5 [expr {min($xs,$xp)}] 0.0 [expr {max($xs,$xp)}] $ytop
    rect m5 [expr {$x-8.0}] $ydec0 [expr {$x+8.0}] [expr {$ydec0 + 7 * $pitch}]
    set xt [expr {$side * ($xedge - 3.8)}]
    set xr [expr {$side * ($xedge - 6.0)}]
    rect m6 $xs 0.0 $xt $ytop
    rect m7 $xs 0.0 $xr $ytop
    for {set y 2.0} {$y < $ytop - 4.0} {set y [expr {$y + 10.0}]} {
        stack [expr {min($xs,$xt)+0.1}] $y [expr {max($xs,$xt)-0.1}] [expr {$y+2.0}] 5 7
    }
}

# ports
set xrfin [lindex $mimx 2]
set rtop 0
foreach slot $slots {
    lassign $slot c r
    if {$c == 2} {
        set rtop [expr {max($rtop, $r)}]
    }
}
rect m5 [expr {$xrfin-2.0}] [expr {$ymim + $rtop * $pitch + $half - 1.0}] [expr {$xrfin+2.0}] [expr {$ytop+3.0}]
pin RFIN m5 [expr {$xrfin-2.0}] [expr {$ytop+1.0}] [expr {$xrfin+2.0}] [expr {$ytop+3.0}]
pin DP m7 -14.0 0.0 -6.0 2.0
pin DN m7 6.0 0.0 14.0 2.0
pin BALP m6 [expr {-$xbal-1.0}] [expr {$yvdd1+1.0}] [expr {-$xbal+1.0}] [expr {$yvdd1+3.0}]
pin BALN m6 [expr {$xbal-1.0}] [expr {$yvdd1+1.0}] [expr {$xbal+1.0}] [expr {$yvdd1+3.0}]
set edge [expr {$xdec - $unit/2.0 + 0.2}]
pin VBCG m6 [expr {-$edge-2.0}] [expr {$ycg-1.0}] [expr {-$edge}] [expr {$ycg+1.0}]
pin VBCS m6 $edge [expr {$ytabcs-1.0}] [expr {$edge+2.0}] [expr {$ytabcs+1.0}]
pin VBCAS m6 [expr {-$edge-2.0}] [expr {$ycas-1.0}] [expr {-$edge}] [expr {$ycas+1.0}]
pin VBCSC m6 $edge [expr {$ycsc-1.0}] [expr {$edge+2.0}] [expr {$ycsc+1.0}]
pin VBOC m6 [expr {-$edge-2.0}] [expr {$ytvboc-1.0}] [expr {-$edge}] [expr {$ytvboc+1.0}]
pin VBOUT m6 $edge [expr {$ytvbout-1.0}] [expr {$edge+2.0}] [expr {$ytvbout+1.0}]
pin VBTAIL m6 [expr {-$edge-2.0}] [expr {$ytvbtail-1.0}] [expr {-$edge}] [expr {$ytvbtail+1.0}]
pin VBSRC m6 [expr {-$edge-2.0}] [expr {$ysrcd-1.0}] [expr {-$edge}] [expr {$ysrcd+1.0}]
pin VDD m7 -20.0 $yvdd0 20.0 $yvdd1
pin VSS m7 [expr {-$xedge}] 0.0 [expr {-$xedge+6.0}] 6.0

file mkdir build/layout
gds write build/layout/balun_core.gds
quit -noprompt
