# LECTRO comparator layout: generator devices in rows, wired with straight metal

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load lectro_comparator -force
box 0 0 0 0

# geometry helpers, in um
proc grid {x} { return [expr {round($x * 200.0) / 200.0}] }

# Every metal1 to metal3 shape of the wiring is kept with its net, and a shape closer than the
# layer's spacing to another net's is reported, so that a short shows here and not in LVS.
set net ""
set shapes {}
set conflicts 0
array set spacing {metal1 0.14 metal2 0.14 metal3 0.3}
set dry 0
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    if {$::net ne "" && [info exists ::spacing($layer)]} {
        set space $::spacing($layer)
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

# Two vias of one net on one track closer than their pads' spacing share one bridged pad,
# and the second cut is left out where the cuts would be too close.
set vias {}
proc neighbour {kind x y} {
    foreach v $::vias {
        lassign $v k n vx vy
        if {$k eq $kind && $n eq $::net && abs($vy - $y) < 0.01 && abs($vx - $x) < 0.7} { return $vx }
    }
    return ""
}

proc via1 {x y} {
    set near [neighbour via1 $x $y]
    lappend ::vias [list via1 $::net $x $y]
    rect metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    if {$near ne ""} {
        rect metal1 $near [expr {$y - 0.17}] $x [expr {$y + 0.17}]
        rect metal2 $near [expr {$y - 0.17}] $x [expr {$y + 0.17}]
        if {abs($near - $x) < 0.45} return
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set near [neighbour via2 $x $y]
    lappend ::vias [list via2 $::net $x $y]
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    if {$near ne ""} {
        rect metal3 $near [expr {$y - 0.35}] $x [expr {$y + 0.35}]
        if {abs($near - $x) < 0.5} return
    }
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
# with the poly contact on one side only the generator centres the guard ring, not the device
proc shift {type} { return [expr {[string match p* $type] ? 0.18 : 0.155}] }
# outer edge of the ring, and of the implant or well around it
proc ringedge {type w} { return [expr {[ringy $type $w] - [shift $type] + 0.085}] }
proc welledge {type w} { return [expr {[ringedge $type $w] + ([string match p* $type] ? 0.18 : 0.125)}] }

# one generator call per distinct device, then copies placed by their centre
set generated [dict create]
proc place {name device x y args} {
    global generated
    if {$::dry} return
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

# bulk of each device
proc bulk {name type} {
    if {$name in {xpa xpb}} { return cs2 }
    return [expr {[string match p* $type] ? "vdd" : "vss"}]
}

# Rows of devices, bottom first, each device as {name type w l nf columns gates flip}. The
# columns repeat over the nf + 1 source and drain columns. Gates names one net, or one net a
# finger where "tie" joins a dummy's gate to its outer column (on a one-finger device, the
# right column, which makes a diode). A flipped device (flip 1) has its gate contact below and
# its columns rising.
# arming delay and power-down sinks, NMOS
set rows {}
lappend rows {gap 0.8 devices {
    xarn   nfet_01v8 0.42 6    1 {vss arm_mid} compare 0
    xarc   nfet_01v8 2    2    1 {vss vss} arm_mid 0
    xaon   nfet_01v8 0.42 0.15 1 {vss armed} arm_mid 0
    xddio  nfet_01v8 0.42 4    1 {vss bias_tap} bias_tap 0
    xdsink nfet_01v8 0.84 4    1 {vss bias_off} bias_tap 0
    xdmem  nfet_01v8 0.84 4    1 {vss bias_steady} bias_tap 0
    xdhold nfet_01v8 4    4    1 {vss vss} bias_tap 0
}}

# arming delay, PMOS, gates down to meet the NMOS gates
lappend rows {gap 1.4 devices {
    xarp   pfet_01v8 0.42 0.15 1 {vdd arm_mid} compare 1
    xaop   pfet_01v8 0.42 0.15 1 {vdd armed} arm_mid 1
    xdpull pfet_01v8 0.42 16   1 {vdd bias_off} bias_tap 1
}}

# switch gates and output gate, NMOS
lappend rows {gap 0.8 devices {
    xdinvn nfet_01v8 0.42 0.15 1 {vss bias_on} bias_off 0
    xcen2 nfet_01v8 0.42 0.15 1 {vss compare_s} bias_on 0
    xcen1 nfet_01v8 0.42 0.15 1 {compare_s compare_n} phi 0
    xcin  nfet_01v8 0.42 0.15 1 {vss compare} compare_n 0
    xzn   nfet_01v8 0.42 0.15 1 {vss zero} compare 0
    xzin  nfet_01v8 0.42 0.15 1 {vss zero_n} zero 0
    xson2 nfet_01v8 0.42 0.15 1 {vss sense_on_s} ref_on_n 0
    xson1 nfet_01v8 0.42 0.15 1 {sense_on_s sense_on_n} compare 0
    xsoin nfet_01v8 0.42 0.15 1 {vss sense_on} sense_on_n 0
    xrn1  nfet_01v8 0.42 0.15 1 {vss ref_on} compare 0
    xrn2  nfet_01v8 0.42 0.15 1 {vss ref_on} sense_on 0
    xrin  nfet_01v8 0.42 0.15 1 {vss ref_on_n} ref_on 0
    xdn1  nfet_01v8 0.42 0.15 1 {vss decided} crossed_n 0
    xdn2  nfet_01v8 0.42 0.15 1 {vss decided} sense_on_n 0
    xon3  nfet_01v8 1    0.15 1 {vss out_s2} compare 0
    xon2  nfet_01v8 1    0.15 1 {out_s2 out_s1} armed 0
    xon1  nfet_01v8 1    0.15 1 {out_s1 out} decided 0
}}

# switch gates and output gate, PMOS
lappend rows {gap 1.4 devices {
    xdinvp pfet_01v8 0.42 0.35 1 {vdd bias_on} bias_off 1
    xcep2 pfet_01v8 0.42 0.15 1 {vdd compare_n} bias_on 1
    xcep1 pfet_01v8 0.42 0.15 1 {vdd compare_n} phi 1
    xcip  pfet_01v8 0.84 0.15 1 {vdd compare} compare_n 1
    xzp   pfet_01v8 0.84 0.15 1 {vdd zero} compare 1
    xzip  pfet_01v8 0.84 0.15 1 {vdd zero_n} zero 1
    xsop2 pfet_01v8 0.42 0.15 1 {vdd sense_on_n} ref_on_n 1
    xsop1 pfet_01v8 0.42 0.15 1 {vdd sense_on_n} compare 1
    xsoip pfet_01v8 0.84 0.15 1 {vdd sense_on} sense_on_n 1
    xrp1  pfet_01v8 0.84 0.15 1 {vdd ref_on_p} compare 1
    xrp2  pfet_01v8 0.84 0.15 1 {ref_on_p ref_on} sense_on 1
    xrip  pfet_01v8 0.84 0.15 1 {vdd ref_on_n} ref_on 1
    xdp1  pfet_01v8 0.84 0.15 1 {vdd decided_p} crossed_n 1
    xdp2  pfet_01v8 0.84 0.15 1 {decided_p decided} sense_on_n 1
    xop1  pfet_01v8 1    0.15 1 {vdd out} compare 1
    xop2  pfet_01v8 1    0.15 1 {vdd out} armed 1
    xop3  pfet_01v8 1    0.15 1 {vdd out} decided 1
}}

# bias mirror and power-down sources
lappend rows {gap 1.4 devices {
    xdkick pfet_01v8_lvt 0.42 1 1 {vdd bias_off} bias_steady 0
    xdfast pfet_01v8_lvt 4    8 1 {vdd bias_steady} ibias 0
    xdtap  pfet_01v8_lvt 1    8 1 {vdd bias_tap} ibias 0
    xmref  pfet_01v8_lvt 4    4 1 {vdd ibias} ibias 0
}}

# Signal path. The second stage's and the output stage's sources turn their gates down to
# the bias row and their drains up, each under the devices that it feeds, so that cs2 and d3
# stay in the channel above.
lappend rows {gap 1.4 quiet 1 devices {
    xl3    pfet_01v8_lvt 5    4 2 {vdd d3s vdd} ibias 1
    xl3s   pfet_01v8     1    0.15 1 {d3s d3} arm_mid 1
    xt2    pfet_01v8_lvt 3    4 2 {vdd cs2 vdd} ibias 1
}}

# Output stage and its readers, the lower row of the second-stage pair, and the first stage.
# The pair's two rows hold two fingers of 0.5/0.5 um a side each, A A B B below and B B A A
# above, and the upper row is turned over so that both rows' gates meet in the channel between.
# The first stage is turned over too, so that every terminal of d1 lies in that channel. The
# generator centres each gate on the 5 nm grid, so xk1's 1.575 um is drawn as 1.58 um, which
# LVS accepts.
lappend rows {gap 1.4 quiet 1 devices {
    xbp   pfet_01v8 0.42 0.35 1 {vdd crossed_n} d3 1
    xbn   nfet_01v8 1    0.15 1 {vss crossed_n} d3 1
    xdlow nfet_01v8 0.42 0.15 1 {vss d3} arm_mid 0
    xa3   nfet_01v8 1.5  0.5  2 {vss d3 vss} o2 0
    xpb   pfet_01v8_lvt 0.5 0.5 6 {cs2 cs2 o2 cs2 md cs2 cs2} {tie m m d1 d1 tie} 0
    xk1   nfet_01v8 0.42 1.575 1 {vss d1} tie 1
    xa1   nfet_01v8 2    0.5  2 {vss d1 vss} g1 1
    xl1   pfet_01v8_lvt 4    4 2 {vdd d1 vdd} ibias 1
}}

# mirror, diode, upper row of the pair and the zeroing switches
lappend rows {gap 1.4 quiet 1 devices {
    xk2   nfet_01v8 0.42 1.4 1 {vss o2} tie 0
    xnm   nfet_01v8 0.75 0.5 6 {vss vss md vss o2 vss vss} {tie md md md md tie} 0
    xpa   pfet_01v8_lvt 0.5 0.5 6 {cs2 cs2 md cs2 o2 cs2 cs2} {tie d1 d1 m m tie} 1
    xsm   nfet_01v8 0.84 0.15 1 {o2 m} zero 0
    xsmd  nfet_01v8 0.42 0.15 1 {m m} zero_n 0
    xsf   nfet_01v8 0.84 0.15 1 {d1 g1} zero 0
    xsfd  nfet_01v8 0.5  0.15 1 {g1 g1} zero_n 0
}}

# Plate switches under the coupling capacitor, turned over so that pl and the inputs meet the
# capacitor in the top channel while their gates stay below
lappend rows {gap 0.8 start {xsfd 2.0} devices {
    xsin   nfet_01v8 1    0.15 1 {inn pl} sense_on 1
    xsref  nfet_01v8 0.42 0.15 1 {inp pl} ref_on 1
    xsrefd nfet_01v8 0.42 0.15 1 {inp inp} ref_on_n 1
}}

set ports {vdd vss inp inn ibias phi out}
set nrows [llength $rows]
set pitch 0.6

# channel contents: channel r lies below row r, channel nrows above the last row
proc join_net {channel net side} {
    global members
    if {![dict exists $members $channel $net]} {
        dict set members $channel $net $side
    } elseif {[dict get $members $channel $net] ne $side} {
        dict set members $channel $net both
    }
}
set members [dict create]
for {set r 0} {$r < $nrows} {incr r} {
    foreach {name type w l nf columns gates flip} [dict get [lindex $rows $r] devices] {
        set down $r
        set up [expr {$r + 1}]
        set columnchannel [expr {$flip ? $up : $down}]
        set gatechannel [expr {$flip ? $down : $up}]
        set columnside [expr {$flip ? "below" : "above"}]
        set gateside [expr {$flip ? "above" : "below"}]
        for {set k 0} {$k <= $nf} {incr k} {
            join_net $columnchannel [lindex $columns [expr {$k % [llength $columns]}]] $columnside
        }
        foreach gate $gates {
            if {$gate ne "tie"} { join_net $gatechannel $gate $gateside }
        }
        join_net $gatechannel [bulk $name $type] $gateside
    }
}

# capacitors: top plate first, both plates down into the top channel
set caps {xcc g1 pl xcm m vss}
foreach {name top bottom} $caps {
    join_net $nrows $top above
    join_net $nrows $bottom above
}

# Tracks from the top of each channel down: nets from the row above first, nets from both
# rows next and nets from the row below last, so that few wires from either side cross. Once
# the spans of a trial placement are known, nets whose spans lie 1.6 um apart share a track,
# except nets with a trunk, whose track reaches wherever the trunk lands.
set trackys [dict create]
set trackof [dict create]
proc channel_tracks {channel top} {
    global members trackys trackof pitch
    dict for {net side} [dict get $members $channel] {
        dict set trackys $channel $net [expr {$top - 0.5 - [dict get $trackof $channel $net] * $pitch}]
    }
}
proc channel_height {channel} {
    global members trackof pitch
    if {![dict exists $trackof $channel]} {
        set k 0
        foreach side {above both below} {
            foreach net [lsort [dict keys [dict get $members $channel]]] {
                if {[dict get $members $channel $net] ne $side} continue
                dict set trackof $channel $net $k
                incr k
            }
        }
    }
    set n 0
    if {[dict exists $members $channel]} {
        dict for {net side} [dict get $members $channel] {
            set n [expr {max($n, [dict get $trackof $channel $net] + 1)}]
        }
    }
    return [expr {max(2.0, ($n - 1) * $pitch + 1.0)}]
}
proc share_tracks {} {
    global members trackof drops
    set reach [dict create]
    foreach d $drops {
        lassign $d channel net x
        if {[dict exists $reach $channel $net]} {
            lassign [dict get $reach $channel $net] lo hi
            dict set reach $channel $net [list [expr {min($lo, $x - 0.8)}] [expr {max($hi, $x + 0.8)}]]
        } else {
            dict set reach $channel $net [list [expr {$x - 0.8}] [expr {$x + 0.8}]]
        }
    }
    set count [dict create]
    dict for {channel nets} $members {
        dict for {net side} $nets { dict incr count $net }
    }
    set trackof [dict create]
    dict for {channel nets} $members {
        set used {}
        foreach side {above both below} {
            foreach net [lsort [dict keys $nets]] {
                if {[dict get $nets $net] ne $side} continue
                if {[dict get $count $net] > 1 || $net in $::ports} {
                    dict set trackof $channel $net [llength $used]
                    lappend used {{-1e9 1e9}}
                    continue
                }
                lassign [dict get $reach $channel $net] lo hi
                set k 0
                while {$k < [llength $used]} {
                    set free 1
                    foreach span [lindex $used $k] {
                        if {$lo < [lindex $span 1] && [lindex $span 0] < $hi} { set free 0 }
                    }
                    if {$free} break
                    incr k
                }
                if {$k == [llength $used]} { lappend used {} }
                lset used $k [concat [lindex $used $k] [list [list $lo $hi]]]
                dict set trackof $channel $net $k
            }
        }
    }
}

# row heights from their tallest device
proc row_half {row} {
    set half 0
    foreach {name type w l nf columns gates flip} [dict get $row devices] {
        set half [expr {max($half, [welledge $type $w])}]
    }
    return [expr {$half + 0.2}]
}

# Floorplan: channel and row heights bottom up. The logic rows come first, NMOS below PMOS
# with their gates in the channel between, then the bias row and the signal path, with the
# capacitors on top. The switch gates rise to the top rows on trunks beside the signal path.
set x0 2.0
proc floorplan {} {
    global rowys rows nrows caps_bottom
    set y 0.0
    set rowys {}
    for {set r 0} {$r < $nrows} {incr r} {
        set top [expr {$y + [channel_height $r]}]
        channel_tracks $r $top
        set half [row_half [lindex $rows $r]]
        lappend rowys [expr {$top + $half}]
        set y [expr {$top + 2 * $half}]
    }
    set top [expr {$y + [channel_height $nrows]}]
    channel_tracks $nrows $top
    set caps_bottom $top
}

set drops {}

# The wiring that leaves one device: columns reach their channel on metal1, gates and the
# guard ring on metal3. Gates of neighbouring fingers on the same net share one via, and a
# dummy's gate ("tie") is joined to its outer column instead.
proc device_drops {r x y type w l nf columns gates flip ring} {
    set sign [expr {$flip ? -1 : 1}]
    set yd [expr {$y - $sign * [shift $type]}]
    set colchannel [expr {$flip ? $r + 1 : $r}]
    set gatechannel [expr {$flip ? $r : $r + 1}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [list $colchannel [lindex $columns [expr {$k % [llength $columns]}]] [expr {$x + [colx $l $nf $k]}] $yd metal1]
    }
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    set gy [expr {$yd + $sign * ([pady $type $w] + 0.12)}]
    set f 0
    while {$f < $nf} {
        set gate [lindex $gates $f]
        set last $f
        while {$last + 1 < $nf && [lindex $gates [expr {$last + 1}]] eq $gate} { incr last }
        if {$gate ne "tie"} {
            lappend result [list $gatechannel $gate [expr {$x + [gatex $l $nf $f]}] $gy metal3 $f $last]
        }
        set f [expr {$last + 1}]
    }
    lappend result [list $gatechannel $ring [expr {$x - [ringx $l $nf]}] $y metal3]
    return $result
}

proc rowdevice {name type w l nf x y columns gates flip ring r} {
    set sign [expr {$flip ? -1 : 1}]
    set yd [expr {$y - $sign * [shift $type]}]
    place $name $type $x $y w $w l $l nf $nf guard 1 viagl 100 [expr {$flip ? "topc" : "botc"}] 0
    set py [expr {$yd + $sign * [pady $type $w]}]
    foreach f {0 end} k [list 0 $nf] side {-1 1} {
        if {[lindex $gates $f] ne "tie" || ($nf == 1 && $k == 0)} continue
        set cx [expr {$x + [colx $l $nf $k]}]
        set gx [expr {$x + [gatex $l $nf [expr {$k == 0 ? 0 : $nf - 1}]]}]
        set ::net [lindex $columns [expr {$k % [llength $columns]}]]
        rect metal1 [expr {$cx + $side * 0.115}] [expr {$yd + $sign * ($w / 2.0 - 0.05)}] $gx [expr {$py + $sign * 0.115}]
    }
    foreach d [device_drops $r $x $y $type $w $l $nf $columns $gates $flip $ring] {
        lassign $d channel net dx dy layer first last
        if {$layer eq "metal3"} {
            set ::net $net
            if {$first ne "" && $last > $first} {
                hwire metal1 [expr {$dx - $l / 2}] [expr {$x + [gatex $l $nf $last] + $l / 2}] $py 0.23
            }
            via1 $dx $dy
            via2 $dx $dy
        }
        lappend ::drops [lrange $d 0 4]
    }
}

# Where a device's wiring would pass too close to wiring of the row on the other side of its
# channel, the device moves right until it clears.
proc extent {d} {
    lassign $d channel net x y
    set ty [dict get $::trackys $channel $net]
    return [list [expr {min($y, $ty) - 0.35}] [expr {max($y, $ty) + 0.35}]]
}
proc blocked {r x y type w l nf columns gates flip ring} {
    foreach m [device_drops $r $x $y $type $w $l $nf $columns $gates $flip $ring] {
        lassign $m mc mn mx - ml
        lassign [extent $m] mlo mhi
        set reach [expr {$ml eq "metal1" ? 0.5 : 0.75}]
        foreach d $::drops {
            lassign $d channel net dx - layer
            if {$channel != $mc || $layer ne $ml || abs($mx - $dx) >= $reach} continue
            if {$net eq $mn && abs($mx - $dx) < 0.2} continue
            lassign [extent $d] lo hi
            if {$lo < $mhi + 0.3 && $mlo < $hi + 0.3} { return 1 }
        }
    }
    return 0
}

# devices, left to right in each row
proc place_rows {} {
    global rows nrows rowys x0 xmax centres fence
    set xmax 0
    set fence 0
    set centres [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set x $x0
        if {[dict exists $row start]} {
            lassign [dict get $row start] after offset
            set x [expr {[dict get $centres $after] + $offset}]
        }
        foreach {name type w l nf columns gates flip} [dict get $row devices] {
            set half [expr {[ringx $l $nf] + 0.3}]
            set x [expr {$x + $half}]
            set y [lindex $rowys $r]
            while {[blocked $r $x $y $type $w $l $nf $columns $gates $flip [bulk $name $type]]} { set x [expr {$x + 0.1}] }
            rowdevice $name $type $w $l $nf $x $y $columns $gates $flip [bulk $name $type] $r
            dict set centres $name $x
            if {[dict exists $row quiet]} { set fence [expr {max($fence, $x + $half + 1.0)}] }
            set x [expr {$x + $half + [dict get $row gap]}]
        }
        set xmax [expr {max($xmax, $x)}]
    }
}

# Capacitors side by side above the top channel, the coupling capacitor over the switches and
# the hold capacitor to its left, over the pair.
# Both plates leave on metal4 (the bottom plate through the generator's strip on the right)
# and drop to metal3 1.3 um below the bottom plate, which no other metal3 may come nearer to
# than 1.2 um.
set caph 10.4
proc cap_drops {} {
    global caps caph capy caps_bottom centres drops nrows
    set capy [expr {$caps_bottom + 1.6 + $caph / 2}]
    set ccx [expr {[dict get $centres xsfd] + 2.0}]
    set capx [dict create xcc $ccx xcm [expr {$ccx - 13.0}]]
    foreach {name top bottom} $caps {
        set cx [dict get $capx $name]
        place $name cap_mim_m3_1 $cx $capy w 10 l 10
        set vy [expr {$capy - $caph / 2 - 1.5}]
        foreach net [list $top $bottom] x [list [expr {$cx - 2.0}] [expr {$cx + 5.67}]] from [list 4.6 5.0] {
            set ::net $net
            rect metal4 [expr {$x - 0.2}] [expr {$vy - 0.2}] [expr {$x + 0.2}] [expr {$capy - $from}]
            via3 $x $vy
            rect metal3 [expr {$x - 0.2}] [expr {$vy - 1.0}] [expr {$x + 0.2}] $vy
            lappend drops [list $nrows $net $x $vy metal3]
        }
    }
}

# A trial placement with a track for each net gives the spans, then the real one follows on
# shared tracks.
set dry 1
set drops {}
floorplan
place_rows
cap_drops
share_tracks
set dry 0
set drops {}
set vias {}
floorplan
place_rows
cap_drops

# drops to their tracks
foreach d $drops {
    lassign $d channel net x y layer
    set ::net $net
    set ty [dict get $trackys $channel $net]
    if {$layer eq "metal1"} {
        vwire metal1 $x $y $ty 0.23
        via1 $x $ty
    } else {
        vwire metal3 $x $y $ty 0.3
        via2 $x $ty
    }
}

# extent of every net's drops in each channel
set spans [dict create]
foreach d $drops {
    lassign $d channel net x
    if {[dict exists $spans $net $channel]} {
        lassign [dict get $spans $net $channel] lo hi
        dict set spans $net $channel [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net $channel [list $x $x]
    }
}

# A metal3 trunk at the clear x nearest to x, searched outwards in steps of 0.1 um. The trunks
# of the stored and sensed nets and those of the switch gates keep 1.5 um from each other's
# metal3, so that no edge couples into a stored node along a trunk.
set quiet {g1 pl inn m d1}
set fast {zero zero_n sense_on sense_on_n ref_on ref_on_n compare compare_n armed}
proc clear {net x lo hi} {
    set quiet [expr {$net in $::quiet}]
    set fast [expr {$net in $::fast}]
    foreach s $::shapes {
        lassign $s layer n sa sb sc sd
        set r [expr {($quiet && $n in $::fast) || ($fast && $n in $::quiet) ? 1.7 : 0.5}]
        if {$layer ne "metal3" || $sa >= $x + $r || $x - $r >= $sc || $sb >= $hi + 0.3 || $lo - 0.3 >= $sd} continue
        # a shape of the same net may overlap the trunk but not leave a notch beside it
        if {$n eq $net && $sa < $x + 0.2 && $x - 0.2 < $sc} continue
        return 0
    }
    return 1
}
# The switch gates' trunks stay right of the signal path's rows (rows marked quiet), since over
# the devices they would kick g1 and m through the devices' own metal, which no trunk sees.
proc clearx {net x lo hi} {
    if {$net in $::fast} { set x [expr {max($x, $::fence)}] }
    for {set k 0} {$k < 2000} {incr k} {
        foreach candidate [list [expr {$x + $k * 0.1}] [expr {$x - $k * 0.1}]] {
            if {$net in $::fast && $candidate < $::fence} continue
            if {[clear $net $candidate $lo $hi]} { return [grid $candidate] }
        }
    }
    error "no clear x for $net"
}

# Trunks for nets in more than one channel and for the ports, longest first
set trunks [dict create]
set order {}
dict for {net channels} $spans {
    if {[dict size $channels] < 2 && $net ni $ports} continue
    set ys {}
    set xs {}
    dict for {channel range} $channels {
        lappend ys [dict get $trackys $channel $net]
        lappend xs {*}$range
    }
    lappend order [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
}
set order [lsort -command {apply {{a b} {
    set da [expr {[lindex $a 2] - [lindex $a 1]}]
    set db [expr {[lindex $b 2] - [lindex $b 1]}]
    expr {$da < $db ? 1 : ($da > $db ? -1 : 0)}
}}} $order]
foreach item $order {
    lassign $item net lo hi mid
    set x [clearx $net $mid [expr {$lo - 0.35}] [expr {$hi + 0.35}]]
    dict set trunks $net $x
    set ::net $net
    vwire metal3 $x [expr {$lo - 0.35}] [expr {$hi + 0.35}] 0.4
}

# tracks, out to the trunk where there is one
dict for {net channels} $spans {
    set ::net $net
    dict for {channel range} $channels {
        lassign $range lo hi
        set ty [dict get $trackys $channel $net]
        if {[dict exists $trunks $net]} {
            set tx [dict get $trunks $net]
            set lo [expr {min($lo, $tx)}]
            set hi [expr {max($hi, $tx)}]
            via2 $tx $ty
        }
        hwire metal2 [expr {$lo - 0.17}] [expr {$hi + 0.17}] $ty
    }
}

# Ports and the internal nets that the benches name, labelled on their trunks at the highest
# track, or on their one track where they have no trunk
proc netlabel {net} {
    global trunks spans trackys
    set hi 0
    dict for {channel range} [dict get $spans $net] {
        set ty [dict get $trackys $channel $net]
        if {$ty > $hi} {
            set hi $ty
            lassign $range lo up
        }
    }
    if {[dict exists $trunks $net]} {
        set sx [dict get $trunks $net]
        box [grid [expr {$sx - 0.2}]]um [grid [expr {$hi - 0.3}]]um [grid [expr {$sx + 0.2}]]um [grid [expr {$hi + 0.3}]]um
        label $net c metal3
    } else {
        set sx [expr {($lo + $up) / 2}]
        box [grid [expr {$sx - 0.1}]]um [grid [expr {$hi - 0.1}]]um [grid [expr {$sx + 0.1}]]um [grid [expr {$hi + 0.1}]]um
        label $net c metal2
    }
}
set index 1
foreach net $ports {
    netlabel $net
    port make $index
    incr index
}
foreach net {cs2 g1 d1 m o2 d3} {
    netlabel $net
}
puts "conflicts: $conflicts"
puts "size: [grid $xmax] x [grid [expr {$capy + $caph / 2}]]"

select top cell
box 0 0 0 0
gds write $out_dir/lectro_comparator.gds
quit -noprompt
