# LECTRO comparator layout, drawn with the PDK's device generators and straight metal
#
# Matched groups sit in two-row common-centroid blocks with their wiring on metal2 tracks
# across the fingers. The other devices sit in a PMOS row and an NMOS row between wiring
# channels: sources and drains drop on metal1 into the channel below, gates and guard rings
# rise on metal3 into the channel above. Every channel track runs right to a metal3 spine
# of its net.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load lectro_comparator -force
box 0 0 0 0

# geometry helpers, in um
proc grid {x} { return [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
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

# channel tracks and spines
set tracks [dict create]
proc track {channel net x} {
    global tracks
    dict lappend tracks $channel,$net $x
}

set drops {}
proc drop {channel net x y layer} {
    global drops
    lappend drops [list $channel $net $x $y $layer]
    track $channel $net $x
}

# A device of the NMOS or PMOS row: columns drop on metal1 to the channel below, the gate
# and the left side of the guard ring rise on metal3 to the channel above.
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
    via1 $gx $gy
    via2 $gx $gy
    drop $above $gate $gx $gy metal3
    set rx [expr {$x - [ringx $l $nf]}]
    via1 $rx $y
    via2 $rx $y
    drop $above $ring $rx $y metal3
}

# A two-row common-centroid block of nf = 6 fingers a row, dummies at both ends. Columns and
# gates are wired by metal2 tracks across the row. The dummy gates are joined on metal1 to the
# outer columns, and the guard ring above the row has a track of its own to the bulk net.
proc pairrow {name type w l x y columns gates bottom top body bulk} {
    set nf 6
    place $name $type $x $y w $w l $l nf $nf guard 1 viagt 100 viagb 100
    set py [pady $type $w]
    set ry [ringy $type $w]
    foreach k {0 6} finger {0 5} side {-1 1} {
        set cx [expr {$x + [colx $l $nf $k]}]
        set gx [expr {$x + [gatex $l $nf $finger]}]
        rect metal1 [expr {$cx + $side * 0.115}] [expr {$y + $w / 2.0 - 0.05}] $gx [expr {$y + $py + 0.115}]
    }
    set ringtrack [expr {$x + [colx $l $nf 0] - 0.3}]
    via1 $ringtrack [expr {$y + $ry}]
    lappend ::blocktracks [list $bulk $ringtrack [expr {$y + $ry}]]
    # each track starts at its leftmost via, to keep the fast nets short
    foreach {net offset} $body {
        set ty [expr {$y + $offset}]
        set start {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $columns $k] eq $net} {
                via1 [expr {$x + [colx $l $nf $k]}] $ty
                if {$start eq ""} { set start [expr {$x + [colx $l $nf $k] - 0.3}] }
            }
        }
        lappend ::blocktracks [list $net $start $ty]
    }
    foreach {net side} [list $bottom -1 $top 1] {
        if {$net eq ""} continue
        set ty [expr {$y + $side * $py}]
        set start {}
        for {set f 0} {$f < $nf} {incr f} {
            if {[lindex $gates $f] eq $net} {
                via1 [expr {$x + [gatex $l $nf $f]}] $ty
                if {$start eq ""} { set start [expr {$x + [gatex $l $nf $f] - 0.3}] }
            }
        }
        lappend ::blocktracks [list $net $start $ty]
    }
}
set blocktracks {}

# floorplan
set pgap 1.6
set ngap 0.8
set pitch 0.8

# NMOS row: name type w l nf columns gate
set nmos {
    xddio   nfet_01v8     0.42 4    1 {vss bias_tap}          bias_tap
    xdsink  nfet_01v8     0.84 4    1 {vss bias_off}          bias_tap
    xdinvn  nfet_01v8     0.42 0.15 1 {vss bias_on}           bias_off
    xdclamp nfet_01v8     0.42 0.15 1 {vss clamp_top}         bias_off
    xcr     nfet_01v8_lvt 0.42 0.5  1 {clamp_bottom clamp_top} clamp_top
    xcb     nfet_01v8_lvt 8    0.5  8 {vss clamp_bottom}      clamp_bottom
    xdoffo  nfet_01v8     0.42 0.15 1 {vss o}                 bias_off
    xcl     nfet_01v8_lvt 1    0.5  1 {o cs2}                 clamp_top
    xm31    nfet_01v8_lvt 2    0.5  1 {vss p}                 o
    xi1n    nfet_01v8     0.42 0.15 1 {vss q}                 p
    xi2n    nfet_01v8     1    0.15 1 {vss out}               q
}
set pmos {
    xmref   pfet_01v8_lvt 4    4    1 {vdd ibias}     ibias
    xct     pfet_01v8_lvt 1    8    1 {vdd clamp_top} ibias
    xmt1    pfet_01v8_lvt 8    4    1 {vdd cs1}       ibias
    xmt2    pfet_01v8_lvt 8    4    1 {vdd cs2}       ibias
    xmt3    pfet_01v8_lvt 2    4    1 {vdd p}         ibias
    xdoffp  pfet_01v8     0.42 0.35 1 {vdd p}         bias_on
    xi1p    pfet_01v8     1    0.35 1 {vdd q}         p
    xi2p    pfet_01v8     2    0.35 1 {vdd out}       q
    xdinvp  pfet_01v8     0.42 0.35 1 {vdd bias_on}   bias_off
    xdtap   pfet_01v8_lvt 1    8    1 {vdd bias_tap}  ibias
    xdpull  pfet_01v8     0.42 16   1 {vdd bias_off}  bias_tap
}

# The spines run up a corridor right of the matched blocks, which is kept clear of devices.
# The fast nets come first, nearest the blocks, each between two quiet ones.
set nets {d1 vss d2 vdd o cs1 m cs2 inp ibias inn clamp_bottom p clamp_top q bias_tap out bias_off bias_on}
set spine_pitch 1.4
set corridor_left [expr {2 * [ringx 6 6] + 3.0}]
set corridor_right [expr {$corridor_left + [llength $nets] * $spine_pitch + 0.6}]
proc skip_corridor {x width} {
    if {$x < $::corridor_right && $x + $width > $::corridor_left - 0.8} {
        return [expr {$::corridor_right + 0.8}]
    }
    return $x
}

# channel 0, PMOS row, channel 1, NMOS row, channel 2, then the matched blocks, so that the
# NMOS devices on o sit next to the mirror
set ch0_top 9.0
set prow_y [expr {$ch0_top + 0.5 + 4.0 + 1.3}]
set x 0.0
foreach {name type w l nf columns gate} $pmos {
    set half [expr {[ringx $l $nf] + 0.3}]
    set x [expr {[skip_corridor $x [expr {2 * $half}]] + $half}]
    rowdevice $name $type $w $l $nf $x $prow_y $columns $gate vdd ch0 ch1
    set x [expr {$x + $half + $pgap}]
}
set ch1_bottom [expr {$prow_y + 4.0 + 1.3 + 1.0}]
set ch1_top [expr {$ch1_bottom + 12.0}]
set nrow_y [expr {$ch1_top + 0.5 + 4.0 + 1.3}]
set x 0.0
foreach {name type w l nf columns gate} $nmos {
    set half [expr {[ringx $l $nf] + 0.3}]
    set x [expr {[skip_corridor $x [expr {2 * $half}]] + $half}]
    rowdevice $name $type $w $l $nf $x $nrow_y $columns $gate vss ch1 ch2
    set x [expr {$x + $half + $ngap}]
}
set ch2_bottom [expr {$nrow_y + 4.0 + 1.3 + 1.0}]
set ch2_top [expr {$ch2_bottom + 7.0}]

# mirror: 6/6 um a side as 4 fingers of 1.5/6 um
set y [expr {$ch2_top + 3.0}]
set w 1.5
set l 6
set step [expr {2 * [ringy nfet_01v8_lvt $w]}]
pairrow xm2324a nfet_01v8_lvt $w $l [expr {[ringx $l 6] + 1.0}] $y {vss vss m vss o vss vss} {vss m m m m vss} {} m {o -0.5 vss 0 m 0.5} vss
pairrow xm2324b nfet_01v8_lvt $w $l [expr {[ringx $l 6] + 1.0}] [expr {$y + $step}] {vss vss o vss m vss vss} {vss m m m m vss} {} m {o -0.5 vss 0 m 0.5} vss
set y [expr {$y + $step + [ringy nfet_01v8_lvt $w] + 2.5}]

# second-stage pair: 12/2 um a side as 4 fingers of 3/2 um
set w 3
set l 2
set y [expr {$y + [ringy pfet_01v8 $w]}]
set step [expr {2 * [ringy pfet_01v8 $w]}]
pairrow xm2122a pfet_01v8 $w $l [expr {[ringx $l 6] + 1.0}] $y {cs2 cs2 m cs2 o cs2 cs2} {cs2 d1 d1 d2 d2 cs2} d1 d2 {cs2 -1.0 o 0 m 1.0} cs2
pairrow xm2122b pfet_01v8 $w $l [expr {[ringx $l 6] + 1.0}] [expr {$y + $step}] {cs2 cs2 o cs2 m cs2 cs2} {cs2 d2 d2 d1 d1 cs2} d2 d1 {cs2 -1.0 o 0 m 1.0} cs2
set y [expr {$y + $step + [ringy pfet_01v8 $w] + 2.0}]

# input pair: 40/1.5 um a side as 4 fingers of 10/1.5 um
set w 10
set l 1.5
set y [expr {$y + [ringy pfet_01v8_lvt $w]}]
set step [expr {2 * [ringy pfet_01v8_lvt $w]}]
pairrow xm1112a pfet_01v8_lvt $w $l [expr {[ringx $l 6] + 1.0}] $y {cs1 cs1 d1 cs1 d2 cs1 cs1} {cs1 inp inp inn inn cs1} inp inn {cs1 -3.0 d1 0 d2 3.0} cs1
pairrow xm1112b pfet_01v8_lvt $w $l [expr {[ringx $l 6] + 1.0}] [expr {$y + $step}] {cs1 cs1 d2 cs1 d1 cs1 cs1} {cs1 inn inn inp inp cs1} inn inp {cs1 -3.0 d2 0 d1 3.0} cs1
set y [expr {$y + $step + [ringy pfet_01v8_lvt $w] + 2.0}]

# load resistors: 4 series segments a side, interleaved A B A B B A B A. A segment of
# 34.915 um keeps the extra heads' resistance out of the total of one 143 um body.
set seg 34.915
set rpitch 1.17
set y [expr {$y + 4.0 + $seg / 2 + 2.3}]
set rx 8
place xr1112 res_high_po_0p69 $rx $y w 0.69 l $seg nx 8 guard 1 viagl 100
proc rbody {k} { return [expr {$::rx + ($k - 3.5) * $::rpitch}] }
set rtop [expr {$y + $seg / 2 + 1.0}]
set rbot [expr {$y - $seg / 2 - 1.0}]
set right [expr {$rx + 6.0}]
foreach {a b ty} [list 0 2 [expr {$rtop - 0.5}] 5 7 [expr {$rtop - 0.5}] 1 3 [expr {$rtop + 0.5}] 4 6 [expr {$rtop + 0.5}]] {
    hwire metal2 [rbody $a] [rbody $b] $ty
    via1 [rbody $a] $ty
    via1 [rbody $b] $ty
}
foreach {a b ty} [list 2 5 [expr {$rbot + 0.5}] 3 4 [expr {$rbot - 0.3}]] {
    hwire metal2 [rbody $a] [rbody $b] $ty
    via1 [rbody $a] $ty
    via1 [rbody $b] $ty
}
# ends: d1 and d2 below the guard ring, vss on the lowest track of the heads
foreach {k net ty} [list 0 d1 [expr {$rbot - 3.2}] 1 d2 [expr {$rbot - 4.0}] 7 vss [expr {$rbot - 1.0}] 6 vss [expr {$rbot - 1.0}]] {
    vwire metal1 [rbody $k] $rbot $ty 0.3
    via1 [rbody $k] $ty
    lappend blocktracks [list $net [rbody $k] $ty]
}
set ringleft [expr {$rx - 3.5 * $rpitch - 0.91}]
via1 $ringleft $y
lappend blocktracks [list vss $ringleft $y]

# spines, one a net, right of everything
set xs [expr {$corridor_left + 0.6}]
set spine [dict create]
foreach net $nets {
    dict set spine $net $xs
    set xs [expr {$xs + $spine_pitch}]
}
set spany [dict create]
proc spanto {net y} {
    global spany
    if {![dict exists $spany $net]} {
        dict set spany $net [list $y $y]
    } else {
        lassign [dict get $spany $net] lo hi
        dict set spany $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    }
}

# channel tracks: one y a net, from the leftmost drop to the spine
set chbase [dict create ch0 [expr {$ch0_top - 0.5}] ch1 [expr {$ch1_top - 0.5}] ch2 [expr {$ch2_top - 0.5}]]
set trackys [dict create]
# tracks in the spines' order, so that a fast net has quiet neighbours in the channels too
set keys {}
foreach net $nets {
    foreach channel {ch0 ch1 ch2} {
        if {[dict exists $tracks $channel,$net]} { lappend keys $channel,$net }
    }
}
foreach key $keys {
    lassign [split $key ,] channel net
    set ty [dict get $chbase $channel]
    dict set chbase $channel [expr {$ty - $pitch}]
    dict set trackys $key $ty
    set xmin [tcl::mathfunc::min {*}[dict get $tracks $key] [dict get $spine $net]]
    set xmax [tcl::mathfunc::max {*}[dict get $tracks $key] [dict get $spine $net]]
    hwire metal2 [expr {$xmin - 0.3}] [expr {$xmax + 0.3}] $ty
    via2 [dict get $spine $net] $ty
    spanto $net $ty
}
foreach d $drops {
    lassign $d channel net x y layer
    set ty [dict get $trackys $channel,$net]
    if {$layer eq "metal1"} {
        vwire metal1 $x $y $ty 0.23
        via1 $x $ty
    } else {
        vwire metal3 $x $y $ty 0.3
        via2 $x $ty
    }
}
foreach t $blocktracks {
    lassign $t net x ty
    hwire metal2 $x [dict get $spine $net] $ty
    via2 [dict get $spine $net] $ty
    spanto $net $ty
}
foreach net $nets {
    lassign [dict get $spany $net] lo hi
    vwire metal3 [dict get $spine $net] [expr {$lo - 0.35}] [expr {$hi + 1.0}] 0.5
}

# ports, labelled on the spines in the top cell
set index 1
foreach net {vdd vss inp inn ibias out} {
    lassign [dict get $spany $net] lo hi
    set sx [dict get $spine $net]
    rect metal3 [expr {$sx - 0.2}] [expr {$hi + 0.2}] [expr {$sx + 0.2}] [expr {$hi + 1.0}]
    box [grid [expr {$sx - 0.2}]]um [grid [expr {$hi + 0.2}]]um [grid [expr {$sx + 0.2}]]um [grid [expr {$hi + 1.0}]]um
    label $net c metal3
    port make $index
    incr index
}

# the benches probe the first-stage tail
lassign [dict get $spany cs1] lo hi
set sx [dict get $spine cs1]
box [grid [expr {$sx - 0.2}]]um [grid $hi]um [grid [expr {$sx + 0.2}]]um [grid [expr {$hi + 0.6}]]um
label cs1 c metal3

select top cell
box 0 0 0 0
gds write $out_dir/lectro_comparator.gds
quit -noprompt
