# LECTRO comparator layout, drawn with the PDK's device generators and straight metal
#
# The matched blocks stand side by side in signal order (input pair, loads, second-stage
# pair) above the mirror, and the devices on o, the third stage and the inverters sit right
# of the second-stage pair. Their nets run on metal2 tracks to short metal3 trunks between
# the blocks. Bias, clamp and power-down devices sit in rows above and below with channels
# of tracks, and their quiet nets run to metal3 spines on the right.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load lectro_comparator -force
box 0 0 0 0

# geometry helpers, in um
proc grid {x} { return [expr {round($x * 200.0) / 200.0}] }

# Every metal2 and metal3 shape is kept with its net, and a shape closer than the
# layer's spacing to another net's is reported, so that a short shows here and not in LVS.
set net ""
set shapes {}
set conflicts 0
proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    if {$::net ne "" && ($layer eq "metal2" || $layer eq "metal3")} {
        set space [expr {$layer eq "metal2" ? 0.14 : 0.3}]
        foreach s $::shapes {
            lassign $s l n sa sb sc sd
            if {$l ne $layer || $n eq $::net} continue
            if {$xa < $sc + $space && $sa < $xb + $space && $ya < $sd + $space && $sb < $yb + $space} {
                puts "CONFLICT $layer $::net ($xa $ya $xb $yb) with $n ($sa $sb $sc $sd)"
                incr ::conflicts
            }
        }
        lappend ::shapes [list $layer $::net $xa $ya $xb $yb]
    }
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# MOS generator geometry: column pitch l + 0.29, poly contact 0.32 (PMOS) or 0.275 (NMOS)
# beyond the diffusion, guard ring 0.51 beyond that and 0.57 beyond the outer columns
proc gpc {type} { return [expr {[string match p* $type] ? 0.32 : 0.275}] }
proc colx {l nf k} { return [expr {($k - $nf / 2.0) * ($l + 0.29)}] }
proc gatex {l nf k} { return [expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}] }
proc pady {type w} { return [expr {$w / 2.0 + [gpc $type]}] }
proc ringy {type w} { return [expr {$w / 2.0 + [gpc $type] + 0.51}] }
proc ringx {l nf} { return [expr {$nf / 2.0 * ($l + 0.29) + 0.57}] }
# without the bottom poly contact the generator centres the guard ring, not the device
proc shift {type} { return [expr {[string match p* $type] ? 0.18 : 0.155}] }

# one generator call per distinct device, then copies placed by their centre
set generated [dict create]
proc place {name device x y args} {
    global generated
    set key "$device $args"
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device gen_$name {*}$args
        dict set generated $key [instance list celldef gen_$name]
        select cell gen_$name
        delete
    }
    select clear
    getcell [dict get $generated $key] child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# metal2 segments of each net, joined later to the net's trunk or to another named trunk
set segments {}
proc segment {net x1 x2 y {key ""}} {
    if {$key eq ""} { set key $net }
    lappend ::segments [list $net [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y $key]
}

# channel tracks, one y for each channel and net
set tracks [dict create]
set drops {}
proc drop {channel net x y layer} {
    lappend ::drops [list $channel $net $x $y $layer]
    dict lappend ::tracks $channel,$net $x
}

# A device of a row: columns drop on metal1 to the channel below, the gate and the left
# side of the guard ring rise on metal3 to the channel above.
proc rowdevice {name type w l nf x y columns gate ring below above} {
    place $name $type $x $y w $w l $l nf $nf guard 1 viagl 100 botc 0
    set yd [expr {$y - [shift $type]}]
    for {set k 0} {$k <= $nf} {incr k} {
        drop $below [lindex $columns [expr {$k % [llength $columns]}]] [expr {$x + [colx $l $nf $k]}] [expr {$yd - $w / 2.0}] metal1
    }
    set gy [expr {$yd + [pady $type $w] + 0.12}]
    set gx [expr {$x + [gatex $l $nf 0]}]
    if {$nf > 1} {
        hwire metal1 [expr {$x + [gatex $l $nf 0] - $l / 2}] [expr {$x + [gatex $l $nf [expr {$nf - 1}]] + $l / 2}] [expr {$yd + [pady $type $w]}] 0.23
    }
    set ::net $gate
    via1 $gx $gy
    via2 $gx $gy
    drop $above $gate $gx $gy metal3
    set rx [expr {$x - [ringx $l $nf]}]
    set ::net $ring
    via1 $rx $y
    via2 $rx $y
    drop $above $ring $rx $y metal3
}

set centre [dict create]

# a row of devices from x0 rightwards, each {name type w l nf columns gate}
proc row {devices x0 y ring below above gap} {
    set x $x0
    foreach {name type w l nf columns gate} $devices {
        set half [expr {[ringx $l $nf] + 0.3}]
        set x [expr {$x + $half}]
        rowdevice $name $type $w $l $nf $x $y $columns $gate $ring $below $above
        dict set ::centre $name [list $x [ringx $l $nf]]
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

# A two-row common-centroid block of nf = 6 fingers a row, dummies at both ends. Columns and
# gates are joined by metal2 tracks across the row. The dummy gates are joined on metal1 to
# the outer columns, and the guard ring above the row is reached from its left end.
proc pairrow {name type w l x y columns gates bottom top body bulk {ringkey ""}} {
    set nf 6
    place $name $type $x $y w $w l $l nf $nf guard 1 viagt 100 viagb 100
    set py [pady $type $w]
    set ry [ringy $type $w]
    foreach k {0 6} finger {0 5} side {-1 1} {
        set cx [expr {$x + [colx $l $nf $k]}]
        set gx [expr {$x + [gatex $l $nf $finger]}]
        rect metal1 [expr {$cx + $side * 0.115}] [expr {$y + $w / 2.0 - 0.05}] $gx [expr {$y + $py + 0.115}]
    }
    set ::net $bulk
    set ringx [expr {$x + [colx $l $nf 0] - 0.3}]
    via1 $ringx [expr {$y + $ry}]
    segment $bulk $ringx $ringx [expr {$y + $ry}] $ringkey
    foreach {net offset} $body {
        set ::net $net
        set ty [expr {$y + $offset}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $columns $k] eq $net} {
                via1 [expr {$x + [colx $l $nf $k]}] $ty
                lappend xs [expr {$x + [colx $l $nf $k]}]
            }
        }
        segment $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
    }
    foreach {net side} [list $bottom -1 $top 1] {
        if {$net eq ""} continue
        set ::net $net
        set ty [expr {$y + $side * $py}]
        set xs {}
        for {set f 0} {$f < $nf} {incr f} {
            if {[lindex $gates $f] eq $net} {
                via1 [expr {$x + [gatex $l $nf $f]}] $ty
                lappend xs [expr {$x + [gatex $l $nf $f]}]
            }
        }
        segment $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
    }
}

# floorplan: columns above the mirror
set base 7.0
set xa 9.9
set xb 24.1
set xc 38.8
set xm $xc

# mirror: 6/6 um a side as 4 fingers of 1.5/6 um
set w 1.5
set l 6
set step [expr {2 * [ringy nfet_01v8_lvt $w]}]
pairrow xm2324a nfet_01v8_lvt $w $l $xm 0 {vss vss m vss o vss vss} {vss m m m m vss} {} m {o -0.5 vss 0 m 0.5} vss
pairrow xm2324b nfet_01v8_lvt $w $l $xm $step {vss vss o vss m vss vss} {vss m m m m vss} {} m {o -0.5 vss 0 m 0.5} vss
set mirror_top [expr {$step + [ringy nfet_01v8_lvt $w]}]
set mirror_bottom [expr {-[ringy nfet_01v8_lvt $w]}]

# input pair: 40/1.5 um a side as 4 fingers of 10/1.5 um
set w 10
set l 1.5
set ya [expr {$base + [ringy pfet_01v8_lvt $w]}]
set step [expr {2 * [ringy pfet_01v8_lvt $w]}]
pairrow xm1112a pfet_01v8_lvt $w $l $xa $ya {cs1 cs1 d1 cs1 d2 cs1 cs1} {cs1 inp inp inn inn cs1} inp inn {cs1 -3.0 d1 0 d2 3.0} cs1
pairrow xm1112b pfet_01v8_lvt $w $l $xa [expr {$ya + $step}] {cs1 cs1 d2 cs1 d1 cs1 cs1} {cs1 inn inn inp inp cs1} inn inp {cs1 -3.0 d2 0 d1 3.0} cs1
set pair_top [expr {$ya + $step + [ringy pfet_01v8_lvt $w]}]

# second-stage pair: 12/2 um a side as 4 fingers of 3/2 um, raised so that its gate tracks
# pass above the load heads on their way to the d1 and d2 trunks
set w 3
set l 2
set yc [expr {$base + 5.1}]
set step [expr {2 * [ringy pfet_01v8 $w]}]
pairrow xm2122a pfet_01v8 $w $l $xc $yc {cs2 cs2 m cs2 o cs2 cs2} {cs2 d1 d1 d2 d2 cs2} d1 d2 {cs2 -1.0 o 0 m 1.0} cs2
pairrow xm2122b pfet_01v8 $w $l $xc [expr {$yc + $step}] {cs2 cs2 o cs2 m cs2 cs2} {cs2 d2 d2 d1 d1 cs2} d2 d1 {cs2 -1.0 o 0 m 1.0} cs2
set second_top [expr {$yc + $step + [ringy pfet_01v8 $w]}]

# load resistors: 4 series segments a side, interleaved A B A B B A B A, ends at the bottom.
# A segment of 34.915 um keeps the extra heads' resistance out of the total of one 143 um body.
set seg 34.915
set rpitch 1.17
set yb [expr {$base + 20.2}]
place xr1112 res_high_po_0p69 $xb $yb w 0.69 l $seg nx 8 guard 1 viagl 100 viagr 100
proc rbody {k} { return [expr {$::xb + ($k - 3.5) * $::rpitch}] }
set rtop [expr {$yb + $seg / 2 + 1.0}]
set rbot [expr {$yb - $seg / 2 - 1.0}]
set net ""
foreach {a b ty} [list 0 2 [expr {$rtop - 0.5}] 5 7 [expr {$rtop - 0.5}] 1 3 [expr {$rtop + 0.5}] 4 6 [expr {$rtop + 0.5}] \
        2 5 [expr {$rbot + 0.5}] 3 4 [expr {$rbot - 0.3}]] {
    set net r$a$b
    hwire metal2 [rbody $a] [rbody $b] $ty
    via1 [rbody $a] $ty
    via1 [rbody $b] $ty
}
set net d1
via1 [rbody 0] [expr {$rbot - 0.3}]
segment d1 [rbody 0] [rbody 0] [expr {$rbot - 0.3}]
set net d2
via1 [rbody 1] [expr {$rbot + 0.5}]
segment d2 [rbody 1] [rbody 1] [expr {$rbot + 0.5}]
# the vss ends join the guard ring's right side, which a segment takes to the vss spine
set net vss
set ringright [expr {$xb + 3.5 * $rpitch + 0.91}]
via1 [rbody 6] [expr {$rbot - 0.3}]
via1 [rbody 7] [expr {$rbot - 0.3}]
via1 $ringright [expr {$rbot - 0.3}]
hwire metal2 [rbody 6] $ringright [expr {$rbot - 0.3}]
via1 $ringright [expr {$yb + 12.0}]
segment vss $ringright $ringright [expr {$yb + 12.0}]
set loads_top [expr {$yb + $seg / 2 + 2.9}]

# devices on o, third stage and inverters, right of the second-stage pair
set nmos {
    xcl     nfet_01v8_lvt 1    0.5  1 {o cs2}                 clamp_top
    xdoffo  nfet_01v8     0.42 0.15 1 {vss o}                 bias_off
    xm31    nfet_01v8_lvt 2    0.5  1 {vss p}                 o
    xi1n    nfet_01v8     0.42 0.15 1 {vss q}                 p
    xi2n    nfet_01v8     1    0.15 1 {vss out}               q
}
set pmos {
    xmt3    pfet_01v8_lvt 2    4    1 {vdd p}         ibias
    xdoffp  pfet_01v8     0.42 0.35 1 {vdd p}         bias_on
    xi1p    pfet_01v8     1    0.35 1 {vdd q}         p
    xi2p    pfet_01v8     2    0.35 1 {vdd out}       q
}
set right_x 47.6
set channels [dict create]
dict set channels cn [expr {$mirror_top + 0.9 + 5 * 0.8 + 0.5}]
set ny [expr {[dict get $channels cn] + 0.5 + 1.0 + 1.3}]
row $nmos $right_x $ny vss cn cnp 0.8
dict set channels cnp [expr {$ny + 1.0 + 1.3 + 1.0 + 7 * 0.8 + 0.5}]
set py [expr {[dict get $channels cnp] + 0.5 + 1.0 + 1.3}]
set right_end [row $pmos [expr {$right_x + 0.4}] $py vdd cnp cpt 1.6]
dict set channels cpt [expr {$py + 1.0 + 1.3 + 1.0 + 3 * 0.8 + 0.5}]

# bias, clamp and power-down: PMOS row above everything, NMOS row below the mirror
set bias_pmos {
    xmt1    pfet_01v8_lvt 4    4    2 {vdd cs1 vdd}   ibias
    xmref   pfet_01v8_lvt 4    4    1 {vdd ibias}     ibias
    xmt2    pfet_01v8_lvt 4    4    2 {vdd cs2 vdd}   ibias
    xct     pfet_01v8_lvt 1    8    1 {vdd clamp_top} ibias
    xdtap   pfet_01v8_lvt 1    8    1 {vdd bias_tap}  ibias
    xdinvp  pfet_01v8     0.42 0.35 1 {vdd bias_on}   bias_off
    xdpull  pfet_01v8     0.42 16   1 {vdd bias_off}  bias_tap
    xdkick  pfet_01v8_lvt 0.42 1    1 {vdd bias_off}  bias_steady
    xdfast  pfet_01v8_lvt 4    8    1 {vdd bias_steady} ibias
}
set top_base [expr {max($loads_top, [dict get $channels cpt]) + 1.0}]
dict set channels cb1 [expr {$top_base + 0.5 + 8 * 0.8 + 0.5}]
set ty [expr {[dict get $channels cb1] + 0.5 + 2.0 + 1.3}]
set top_end [row $bias_pmos 3.0 $ty vdd cb1 ctop 1.6]
dict set channels ctop [expr {$ty + 2.0 + 1.3 + 1.0 + 4 * 0.8 + 0.5}]

set bias_nmos {
    xcr     nfet_01v8_lvt 0.42 0.5  1 {clamp_bottom clamp_top} clamp_top
    xcb     nfet_01v8_lvt 4    0.5  16 {vss clamp_bottom}     clamp_bottom
    xdclamp nfet_01v8     0.42 0.15 1 {vss clamp_top}         bias_off
    xddio   nfet_01v8     0.42 4    1 {vss bias_tap}          bias_tap
    xdsink  nfet_01v8     0.84 4    1 {vss bias_off}          bias_tap
    xdinvn  nfet_01v8     0.42 0.15 1 {vss bias_on}           bias_off
    xdmem   nfet_01v8     0.84 4    1 {vss bias_steady}       bias_tap
    xdhold  nfet_01v8     4    4    1 {vss vss}               bias_tap
}
dict set channels cm [expr {$mirror_bottom - 1.2}]
set by [expr {[dict get $channels cm] - 0.5 - 4 * 0.8 - 1.0 - 2.0 - 1.3}]
set bottom_end [row $bias_nmos 19.0 $by vss cbot cm 0.8]
dict set channels cbot [expr {$by - 2.0 - 1.3 - 0.5}]

# trunks of the fast nets between the blocks, spines of the quiet ones on the right
set trunk [dict create inn 0.5 inp 1.5 cs1 2.5 d1 17.0 d2 18.0 cs2 30.2 m [expr {$xc - 0.8}] o 47.0]
set xs [expr {max($right_end, $top_end, $bottom_end) + 0.6}]
foreach net {vss vdd ibias clamp_top clamp_bottom bias_tap bias_off bias_on bias_steady} {
    dict set trunk $net $xs
    set xs [expr {$xs + 1.0}]
}

# local trunks of the third stage, at the first x right of each device clear of the rises
proc clearx {x lo hi} {
    while 1 {
        set clear 1
        foreach s $::shapes {
            lassign $s layer n sa sb sc sd
            if {$layer eq "metal3" && $sa < $x + 0.5 && $x - 0.5 < $sc && $sb < $hi && $lo < $sd} {
                set clear 0
                break
            }
        }
        if {$clear} { return $x }
        set x [expr {$x + 0.1}]
    }
}
foreach net {p q out} name {xm31 xi1n xi2n} {
    lassign [dict get $centre $name] x half
    set x [clearx [expr {$x + $half + 0.5}] [expr {$mirror_top}] [dict get $channels cpt]]
    dict set trunk $net $x
    lappend shapes [list metal3 $net [expr {$x - 0.2}] $mirror_top [expr {$x + 0.2}] [dict get $channels cpt]]
}

# channel tracks, from the top of each channel down, fast nets first
set order {o p q out cs1 cs2 d1 d2 m inp inn vss vdd ibias clamp_top clamp_bottom bias_tap bias_off bias_on bias_steady}
set trackys [dict create]
dict for {channel top} $channels {
    set ty [expr {$top - 0.5}]
    foreach net $order {
        if {![dict exists $tracks $channel,$net]} continue
        dict set trackys $channel,$net $ty
        segment $net [tcl::mathfunc::min {*}[dict get $tracks $channel,$net]] [tcl::mathfunc::max {*}[dict get $tracks $channel,$net]] $ty
        set ty [expr {$ty - 0.8}]
    }
}
foreach d $drops {
    lassign $d channel net x y layer
    set ::net $net
    set ty [dict get $trackys $channel,$net]
    if {$layer eq "metal1"} {
        vwire metal1 $x $y $ty 0.23
        via1 $x $ty
    } else {
        vwire metal3 $x $y $ty 0.3
        via2 $x $ty
    }
}

# segments to their trunks
set span [dict create]
foreach s $segments {
    lassign $s net x1 x2 ty key
    set ::net $net
    set tx [dict get $trunk $key]
    hwire metal2 [expr {min($x1, $tx) - 0.17}] [expr {max($x2, $tx) + 0.17}] $ty
    via2 $tx $ty
    if {![dict exists $span $key]} {
        dict set span $key [list $net $ty $ty]
    } else {
        lassign [dict get $span $key] net lo hi
        dict set span $key [list $net [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
    }
}
dict for {key range} $span {
    lassign $range ::net lo hi
    vwire metal3 [dict get $trunk $key] [expr {$lo - 0.35}] [expr {$hi + 0.35}] 0.4
}

# ports, labelled on the trunks in the top cell
set index 1
foreach net {vdd vss inp inn ibias out cs1} {
    lassign [dict get $span $net] - lo hi
    set sx [dict get $trunk $net]
    set ::net $net
    rect metal3 [expr {$sx - 0.2}] [expr {$hi + 0.2}] [expr {$sx + 0.2}] [expr {$hi + 1.0}]
    box [grid [expr {$sx - 0.2}]]um [grid [expr {$hi + 0.2}]]um [grid [expr {$sx + 0.2}]]um [grid [expr {$hi + 1.0}]]um
    label $net c metal3
    # the benches probe the first-stage tail, which is labelled but no port
    if {$net ne "cs1"} {
        port make $index
        incr index
    }
}
puts "conflicts: $conflicts"

select top cell
box 0 0 0 0
gds write $out_dir/lectro_comparator.gds
quit -noprompt
