# Magic layout of the rivdiv core (circuits/core.spice)

# Device sizes, as in circuits/. Transistors: total w, l and fingers, and
# the number of generator instances (split) that share the fingers.
set sizes {
    mix_gm     {nfet_01v8_lvt  w 60    l 0.15 nf 12 split 2}
    mix_quad   {nfet_01v8_lvt  w 30    l 0.15 nf 6  split 2}
    mix_tail   {nfet_01v8      w 240   l 0.5  nf 48 split 2}
    mix_ref    {nfet_01v8      w 4     l 0.5  nf 1  split 1}
    mix_src    {pfet_01v8_lvt  w 126   l 0.5  nf 30 split 2}
    mix_sref   {pfet_01v8_lvt  w 4.2   l 0.5  nf 1  split 1}
    tia_pair   {nfet_01v8_lvt  w 60    l 0.15 nf 12 split 2}
    tia_tail   {nfet_01v8      w 240   l 0.5  nf 48 split 2}
    tia_ref    {nfet_01v8      w 4     l 0.5  nf 1  split 1}
    tia_src    {pfet_01v8_lvt  w 120   l 0.35 nf 24 split 2}
    tia_sref   {pfet_01v8_lvt  w 4     l 0.35 nf 1  split 1}
    fol_m      {nfet_01v8_lvt  w 80    l 0.15 nf 16 split 1}
    fol_sink   {nfet_01v8      w 120   l 0.5  nf 24 split 1}
    fol_ref    {nfet_01v8      w 4     l 0.5  nf 1  split 1}
    tia_rl     {res_high_po    w 1.41  l 2.92}
    tia_rf     {res_high_po    w 1.41  l 7.77}
    tia_clp    {cap_mim_m3_1   w 7     l 7}
    core_cf    {cap_mim_m3_1   w 12    l 12}
    core_rb    {res_high_po    w 1.41  l 0.86}
    core_rgm   {res_high_po    w 0.35  l 10}
    core_cgm   {cap_mim_m3_1   w 20    l 20}
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force [file join $out cells]
file mkdir [file join $out cells]
cd [file join $out cells]

# Geometry helpers, all in um

proc q {x} { return [expr {round($x / 0.005) * 0.005}] }
proc um {x} { return [format %.3fum [q $x]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# a wire from (x1,y1) to (x2,y2), horizontal or vertical
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# cut box, then the metal pads below and above it, sized for the
# enclosure and minimum area rules
set viaspec {
    via1 {0.26 metal1 0.32 metal2 0.32}
    via2 {0.28 metal2 0.37 metal3 0.5}
    via3 {0.32 metal3 0.5 metal4 0.5}
}
proc via {type x y} {
    lassign [dict get $::viaspec $type] cut lower lowsize upper upsize
    foreach {layer size} [list $lower $lowsize $upper $upsize $type $cut] {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# via stack between metal levels, at one point
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# Rectangles of a generated cell, read back from its .mag, in um
proc magread {cell} {
    set handle [open $cell.mag]
    set layer ""
    set shapes [dict create]
    set scale 0.01
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set shapes fixed [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate a kit device cell once for each parameter set
proc device {type params} {
    global cellcache
    set key "$type $params"
    if {[info exists cellcache($key)]} { return $cellcache($key) }
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {k v} $params { dict set p $k $v }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$p]
    load $cell
    save $cell
    load core
    set cellcache($key) [list $cell [magread $cell]]
    return $cellcache($key)
}

# Place a cell with its origin at (x, y), optionally mirrored left to right
proc place {inst cell x y {flip 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $inst
}


# type, finger width, length and fingers of one generator instance
proc fingers {key} {
    set size [dict get $::sizes $key]
    set p [lrange $size 1 end]
    set nf [dict get $p nf]
    set split [dict get $p split]
    if {$nf % $split} { error "$key: $nf fingers do not split into $split" }
    return [list [lindex $size 0] [expr {double([dict get $p w]) / $nf}] [dict get $p l] [expr {$nf / $split}]]
}

# Transistor rows
#
# A row is a line of generator instances that share their guard rings. Each
# segment is {instance size drain gate source}; drain and source name a track
# net or "gate" (diode). Rows with ends get a two-finger dummy at each end,
# drawn like their first segment and tied to its ring. Gate fingers of the
# kit's short devices alternate top and bottom contacts, so every segment
# gets an m1 strap on both ends joined by a jumper inside its ring, and the
# gate reaches the row's top (gtop) or bottom (gbot) m2 track from there.
proc mosrow {name xc ybottom segments tracks gtop gbot ringnet {ends 0}} {
    global sizes rows
    set cells {}
    set total 0.0
    if {$ends} {
        set key [lindex $segments 0 1]
        set segments [concat [list [list ${name}_dl $key - - -]] $segments \
            [list [list ${name}_dr $key - - -]]]
    }
    foreach seg $segments {
        lassign $seg inst key dnet
        lassign [fingers $key] type w l fingers
        if {$dnet eq "-"} { set fingers 2 }
        set params [list w $w l $l nf $fingers]
        if {$dnet eq "-"} { lappend params viagb 100 }
        if {$ringnet ne ""} { lappend params viagb 100 }
        set dev [device $type $params]
        set shapes [lindex $dev 1]
        lassign [dict get $shapes fixed] fx1 fy1 fx2 fy2
        # rings of unequal height are not shared, their contact rows would not line up
        set sep 0.0
        if {[info exists lasth] && abs($lasth - $fy2) > 0.001} { set sep 0.6 }
        set lasth $fy2
        lappend cells [list $seg $type $w $l $fingers $dev $sep]
        set total [expr {$total + $fx2 - $fx1 + $sep}]
    }

    # Segments right of the axis are drawn as mirror images, jumper on their
    # left, so that both halves of a pair reach their gate track alike. Where
    # the two kinds meet, the rings are split so the jumpers keep apart.
    set x [expr {$xc - $total / 2.0}]
    set last 0
    set mirrored {}
    foreach c $cells {
        lassign [dict get [lindex $c 5 1] fixed] fx1 fy1 fx2 fy2
        set flip [expr {$x + [lindex $c 6] + ($fx2 - $fx1) / 2.0 > 0.3}]
        if {$flip && !$last && [lindex $c 6] == 0.0 && $x > $xc - $total / 2.0} {
            lset c 6 0.6
            set total [expr {$total + 0.6}]
        }
        set x [expr {$x + [lindex $c 6] + $fx2 - $fx1}]
        set last $flip
        lappend mirrored [concat $c $flip]
    }
    set cells $mirrored

    set low 0.0
    foreach c $cells {
        lassign [dict get [lindex $c 5 1] fixed] fx1 fy1
        set low [expr {min($low, $fy1)}]
    }
    set yc [expr {$ybottom + 0.35 - $low}]

    # tracks between the strip ends of the lowest segment
    set wmin 1e9; set padmax 0.0
    foreach c $cells {
        lassign $c seg type w l
        set wmin [expr {min($wmin, $w)}]
        set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
        set padmax [expr {max($padmax, $w / 2.0 + $gap)}]
    }
    set n [llength $tracks]
    set height 0.5
    set span [expr {min($wmin - 0.4 - $height, ($n - 1) * 1.2)}]
    set ty [dict create]
    set k 0
    foreach net $tracks {
        set y [expr {$n == 1 ? 0.0 : -$span / 2.0 + $k * $span / ($n - 1)}]
        dict set ty $net [q [expr {$yc + $y}]]
        incr k
    }
    set ytop [q [expr {$yc + $padmax}]]
    set ybot [q [expr {$yc - $padmax}]]

    set x [expr {$xc - $total / 2.0}]
    set xmin $x
    set spans [dict create]
    set ringbottom 1e9; set ringtop -1e9
    foreach c $cells {
        lassign $c seg type w l fingers dev sep flip
        lassign $seg inst key dnet gnet snet
        lassign $dev cell shapes
        lassign [dict get $shapes fixed] fx1 fy1 fx2 fy2
        set x [expr {$x + $sep}]
        set cx [expr {$x - $fx1}]
        place $inst $cell $cx $yc
        set x [expr {$x + $fx2 - $fx1}]
        set ringbottom [expr {min($ringbottom, $yc + $fy1)}]
        set ringtop [expr {max($ringtop, $yc + $fy2)}]

        set gates {}
        foreach t {nmos nmoslvt pmos pmoslvt} {
            if {[dict exists $shapes $t]} {
                foreach r [dict get $shapes $t] { lappend gates [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
            }
        }
        set gates [lsort -real $gates]
        set pitch [expr {$fingers > 1 ? [lindex $gates 1] - [lindex $gates 0] : $l + 0.29}]
        set hw [expr {$w / 2.0}]
        set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
        set pad [expr {$hw + $gap}]
        set left [expr {$cx + $fx1}]
        set right [expr {$cx + $fx2}]
        set strips {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend strips [expr {$cx + [lindex $gates 0] - $pitch / 2.0 + $i * $pitch}]
        }
        if {$flip} {
            set jx [expr {[lindex $strips 0] - 0.115 - 0.28}]
            set sx1 [expr {$jx - 0.085}]
            set sx2 [expr {[lindex $strips end] + 0.2}]
        } else {
            set jx [expr {[lindex $strips end] + 0.115 + 0.28}]
            set sx1 [expr {[lindex $strips 0] - 0.2}]
            set sx2 [expr {$jx + 0.085}]
        }

        if {$dnet eq "-"} {
            # dummy: everything tied to its own ring
            rect metal1 [expr {$left + 0.2}] [expr {$yc + $fy1 - 0.1}] [expr {$right - 0.2}] [expr {$yc + $pad + 0.115}]
            continue
        }

        # gate straps and jumper
        rect metal1 $sx1 [expr {$yc + $pad - 0.115}] $sx2 [expr {$yc + $pad + 0.115}]
        rect metal1 $sx1 [expr {$yc - $pad - 0.115}] $sx2 [expr {$yc - $pad + 0.115}]
        if {$gnet eq $gtop} {
            rect metal1 [expr {$jx - 0.085}] [expr {$yc - $pad - 0.115}] [expr {$jx + 0.085}] [expr {$ytop + 0.13}]
            via via1 $jx $ytop
            dict lappend spans gtop $jx
        } else {
            rect metal1 [expr {$jx - 0.085}] [expr {$ybot - 0.13}] [expr {$jx + 0.085}] [expr {$yc + $pad + 0.115}]
            via via1 $jx $ybot
            dict lappend spans gbot $jx
        }

        # drains on even strips, sources on odd ones
        set i 0
        foreach sxp $strips {
            set net [expr {$i % 2 == 0 ? $dnet : $snet}]
            if {$net eq "gate"} {
                rect metal1 [expr {$sxp - 0.115}] [expr {$yc + $hw - 0.01}] [expr {$sxp + 0.115}] [expr {$yc + $pad}]
            } else {
                via via1 $sxp [dict get $ty $net]
                dict lappend spans $net $sxp
            }
            incr i
        }

        # well or substrate ring to its supply track
        if {$ringnet ne ""} {
            set rx $cx
            set ry [expr {$yc + $fy1}]
            # join the ring's m1 with its neighbours'
            rect metal1 [expr {$left - 0.1}] [expr {$ry - 0.115}] [expr {$right + 0.1}] [expr {$ry + 0.115}]
            via via1 $rx $ry
            wire metal2 0.26 $rx $ry $rx [dict get $ty $ringnet]
        }
    }
    set xmax $x
    if {[string match pfet* [lindex $cells 0 1]]} {
        rect nwell [expr {$xmin - 0.265}] [expr {$ringbottom - 0.265}] [expr {$xmax + 0.265}] [expr {$ringtop + 0.265}]
    }

    # m2 tracks over the row
    dict for {net xs} $spans {
        if {$net eq "gtop"} {
            set y $ytop; set net $gtop
        } elseif {$net eq "gbot"} {
            set y $ybot; set net $gbot
        } else {
            set y [dict get $ty $net]
        }
        set xs [lsort -real $xs]
        set h [expr {$net eq $gtop || $net eq $gbot ? 0.32 : $height}]
        set rows($name,$net) [list $y $h [lindex $xs 0] [lindex $xs end]]
    }
    set rows($name) [list $xmin [expr {$ringbottom - 0.35}] $xmax [expr {$ringtop + 0.35}]]
    set ::centre($name) $yc
}

# the kit's resistor generator for the width in the size table
proc resistor {key} {
    set p [lrange [dict get $::sizes $key] 1 end]
    set w [dict get $p w]
    set type [format res_high_po_%dp%02d [expr {int($w)}] [expr {round(($w - int($w)) * 100)}]]
    return [device $type [list l [dict get $p l]]]
}

# Resistor rows: {instance size bottom-net top-net}, bottoms aligned
proc resrow {name xc ybottom resistors} {
    global sizes rows
    set cells {}
    set total 0.0
    foreach r $resistors {
        lassign $r inst key
        set dev [resistor $key]
        lassign [dict get [lindex $dev 1] fixed] fx1 fy1 fx2 fy2
        lappend cells [list $r $dev]
        set total [expr {$total + $fx2 - $fx1 + 0.6}]
    }
    set total [expr {$total - 0.6}]
    set x [expr {$xc - $total / 2.0}]
    set xmin $x
    set top -1e9
    set pads {}
    foreach c $cells {
        lassign $c r dev
        lassign $r inst key bnet tnet
        lassign $dev cell shapes
        lassign [dict get $shapes fixed] fx1 fy1 fx2 fy2
        set cx [expr {$x - $fx1}]
        set cy [expr {$ybottom + 0.35 - $fy1}]
        place $inst $cell $cx $cy
        set x [expr {$x + $fx2 - $fx1 + 0.6}]
        set top [expr {max($top, $cy + $fy2)}]
        foreach v [dict get $shapes viali] {
            lassign $v x1 y1 x2 y2
            set net [expr {$y1 < 0 ? $bnet : $tnet}]
            lappend pads [list $inst $net [expr {$cx + ($x1 + $x2) / 2.0}] [expr {$cy + $y1}] [expr {$cy + $y2}]]
        }
    }
    set rows($name) [list $xmin $ybottom [expr {$x - 0.6}] [expr {$top + 0.35}]]
    return $pads
}

# bottom plate of a MIM about its origin
proc mimplate {key flip} {
    global sizes
    set size [dict get $sizes $key]
    set dev [device cap_mim_m3_1 [list w [dict get [lrange $size 1 end] w] l [dict get [lrange $size 1 end] l]]]
    lassign [bounds [dict get [lindex $dev 1] metal3]] a b c d
    if {$flip} { return [list [expr {-$c}] $b [expr {-$a}] $d] }
    return [list $a $b $c $d]
}

# MIM capacitor: returns top plate box and bottom contact strip box
proc mim {inst key x y {flip 0}} {
    global sizes
    set size [dict get $sizes $key]
    set dev [device cap_mim_m3_1 [list w [dict get [lrange $size 1 end] w] l [dict get [lrange $size 1 end] l]]]
    lassign $dev cell shapes
    place $inst $cell $x $y $flip
    set s [expr {$flip ? -1 : 1}]
    lassign [lindex [dict get $shapes mimcapcontact] 0] a b c d
    set top [list [expr {$x + $s * $a}] [expr {$y + $b}] [expr {$x + $s * $c}] [expr {$y + $d}]]
    lassign [lindex [dict get $shapes via3] 0] a b c d
    set bottom [list [expr {$x + $s * $a}] [expr {$y + $b}] [expr {$x + $s * $c}] [expr {$y + $d}]]
    lassign [bounds [dict get $shapes metal3]] a b c d
    set plate [list [expr {$x + $s * $a}] [expr {$y + $b}] [expr {$x + $s * $c}] [expr {$y + $d}]]
    if {$flip} {
        foreach v {top bottom plate} {
            lassign [set $v] a b c d
            set $v [list $c $b $a $d]
        }
    }
    return [list $top $bottom $plate]
}

# Floorplan
#
# The centre column holds the mixer, TIA and their current sources in rows,
# each pair split left and right of x = 0 so that every matched device has
# its centroid on the axis. Nets of the p half route in the left channel and
# nets of the n half in the right one, mirror images of each other. Followers,
# their sinks, the return MIMs and the gate-bias resistors sit outside the
# channels on their own side.

load core
box values 0 0 0 0
set gap 1.2
proc above {name} {
    global rows gap
    return [expr {[lindex $rows($name) 3] + $gap}]
}

mosrow mt 0 0.0 {
    {XMT_a mix_tail tail ib_mix vss}
    {XMREF mix_ref gate ib_mix vss}
    {XMT_b mix_tail tail ib_mix vss}
} {vss tail} ib_mix "" vss
mosrow gm 0 [above mt] {
    {XMG1_a mix_gm src_p gm_p tail}
    {XMG2_a mix_gm src_n gm_n tail}
    {XMG2_b mix_gm src_n gm_n tail}
    {XMG1_b mix_gm src_p gm_p tail}
} {tail src_p src_n} gm_p gm_n "" 1
mosrow q 0 [above gm] {
    {XMQ1_a mix_quad mix_p lo_p src_p}
    {XMQ2_a mix_quad mix_n lo_n src_p}
    {XMQ3_a mix_quad mix_n lo_p src_n}
    {XMQ4_a mix_quad mix_p lo_n src_n}
    {XMQ4_b mix_quad mix_p lo_n src_n}
    {XMQ3_b mix_quad mix_n lo_p src_n}
    {XMQ2_b mix_quad mix_n lo_n src_p}
    {XMQ1_b mix_quad mix_p lo_p src_p}
} {src_p src_n mix_p mix_n} lo_p lo_n "" 1
# more room where the wells change
mosrow mp 0 [expr {[above q] + 0.5}] {
    {XMP1_a mix_src mix_p ib_mixp vdd}
    {XMP2_a mix_src mix_n ib_mixp vdd}
    {XMPREF mix_sref gate ib_mixp vdd}
    {XMP2_b mix_src mix_n ib_mixp vdd}
    {XMP1_b mix_src mix_p ib_mixp vdd}
} {vdd mix_p mix_n} ib_mixp "" vdd
mosrow tpp 0 [above mp] {
    {XTP1_a tia_src tia_p ib_tiap vdd}
    {XTP2_a tia_src tia_n ib_tiap vdd}
    {XTPREF tia_sref gate ib_tiap vdd}
    {XTP2_b tia_src tia_n ib_tiap vdd}
    {XTP1_b tia_src tia_p ib_tiap vdd}
} {vdd tia_p tia_n} ib_tiap "" vdd
set lower $rows(mp)
set upper $rows(tpp)
rect nwell [expr {max([lindex $lower 0], [lindex $upper 0])}] [lindex $lower 1] \
    [expr {min([lindex $lower 2], [lindex $upper 2])}] [lindex $upper 3]
set pads [resrow res 0 [expr {[above tpp] + 0.5}] {
    {XRFN tia_rf mix_p rf_n}
    {XRLP tia_rl tia_p vdd}
    {XRLN tia_rl tia_n vdd}
    {XRFP tia_rf mix_n rf_p}
}]
mosrow tp 0 [above res] {
    {XT2_a tia_pair tia_p mix_n tail_t}
    {XT1_a tia_pair tia_n mix_p tail_t}
    {XT1_b tia_pair tia_n mix_p tail_t}
    {XT2_b tia_pair tia_p mix_n tail_t}
} {tail_t tia_n tia_p} mix_p mix_n "" 1
mosrow tt 0 [above tp] {
    {XTT_a tia_tail tail_t ib_tia vss}
    {XTREF tia_ref gate ib_tia vss}
    {XTT_b tia_tail tail_t ib_tia vss}
} {vss tail_t} ib_tia "" vss

# Routing channels

set half 0.0
foreach name {mt gm q mp tpp res tp tt} {
    set half [expr {max($half, -[lindex $rows($name) 0], [lindex $rows($name) 2])}]
}
set channel {
    lo      0.5
    mix     0.5
    ib_a    0.5
    ib_b    0.5
    rf      0.5
    tia     0.8
    gm      0.8
    vgm_local 0.5
    vdd     1.6
    vss     1.6
    out     0.8
    ib_fol  0.5
}
set sidenets {
    left  {lo lo_p mix mix_p ib_a ib_mix ib_b ib_mixp rf rf_p tia tia_p gm gm_p vgm_local vgm_local vdd vdd vss vss out out_p ib_fol ib_fol}
    right {lo lo_n mix mix_n ib_a ib_tia ib_b ib_tiap rf rf_n tia tia_n gm gm_n vgm_local vgm_local vdd vdd vss vss out out_n ib_fol ib_fol}
}
set x [expr {$half + 1.0}]
foreach {slot width} $channel {
    set x [expr {$x + $width / 2.0}]
    foreach side {left right} sign {-1 1} {
        set net [dict get [dict get $sidenets $side] $slot]
        set column($net,$side) [q [expr {$sign * $x}]]
        set colwidth($net) $width
    }
    set x [expr {$x + $width / 2.0 + 0.6}]
}
set outer [expr {$x + 0.4}]

# Centre rows to the channels

proc colpoint {net side y} {
    global colpts
    lappend colpts($net,$side) $y
}

foreach key [array names rows *,*] {
    lassign [split $key ,] name net
    lassign $rows($key) y h x1 x2
    foreach side {left right} {
        if {[info exists column($net,$side)]} {
            set cx $column($net,$side)
            set x1 [expr {min($x1, $cx)}]
            set x2 [expr {max($x2, $cx)}]
            colpoint $net $side $y
            set vias($net,$side,$y) $cx
        }
    }
    rect metal2 [expr {$x1 - 0.13}] [expr {$y - $h / 2.0}] [expr {$x2 + 0.13}] [expr {$y + $h / 2.0}]
}

# adjacent rows joined inside the column
proc local {net lower upper fractions} {
    global rows
    lassign $rows($lower,$net) y1 h a1 a2
    lassign $rows($upper,$net) y2 h b1 b2
    set x1 [expr {max($a1, $b1)}]
    set x2 [expr {min($a2, $b2)}]
    foreach f $fractions {
        set x [q [expr {$x1 + $f * ($x2 - $x1)}]]
        wire metal3 0.4 $x $y1 $x $y2
        via via2 $x $y1
        via via2 $x $y2
    }
}
local tail mt gm {0.1 0.3 0.7 0.9}
local src_p gm q {0.05 0.3}
local src_n gm q {0.7 0.95}
local tail_t tp tt {0.1 0.3 0.7 0.9}

# resistor ends, each on its own m2 height where lines pass other ends
foreach pad $pads {
    lassign $pad inst net x y1 y2
    set slot 0
    if {$inst in {XRLP XRLN} && $net ni {vdd}} { set slot 1 }
    if {$inst eq "XRFP" && $net eq "rf_p"} { set slot 1 }
    set y [q [expr {$y1 + 0.35 + $slot * 0.8}]]
    set side [expr {$x < 0 ? "left" : "right"}]
    if {![info exists column($net,$side)]} {
        set side [expr {$side eq "left" ? "right" : "left"}]
    }
    set cx $column($net,$side)
    wire metal2 0.4 $x $y $cx $y
    foreach dx {-0.3 0.3} { via via1 [expr {$x + $dx}] $y }
    colpoint $net $side $y
    set vias($net,$side,$y) $cx
}

# Side devices

proc rowwidth {segments} {
    set total 0.0
    foreach seg $segments {
        lassign [fingers [lindex $seg 1]] type w l nf
        set dev [device $type [list w $w l $l nf $nf viagb 100]]
        lassign [dict get [lindex $dev 1] fixed] fx1 fy1 fx2 fy2
        set total [expr {$total + $fx2 - $fx1}]
    }
    return $total
}

# side row tracks: m2 to the row's inner end, up to m4, across to the column
proc siderow {name side} {
    global rows column
    lassign $rows($name) rx1 ry1 rx2 ry2
    set inner [expr {$side eq "left" ? $rx2 + 0.6 : $rx1 - 0.6}]
    foreach key [array names rows $name,*] {
        set net [lindex [split $key ,] 1]
        lassign $rows($key) y h x1 x2
        rect metal2 [expr {min($x1, $inner) - 0.16}] [expr {$y - $h / 2.0}] \
            [expr {max($x2, $inner) + 0.16}] [expr {$y + $h / 2.0}]
        stack 2 4 $inner $y
        m4column $net $side $inner $y
    }
}

# m4 from a point to the net's column on that side
proc m4column {net side x y} {
    global column
    set cx $column($net,$side)
    wire metal4 0.4 $x $y $cx $y
    via via3 $cx $y
    colpoint $net $side $y
}

foreach side {left right} sign {-1 1} {
    set p [expr {$side eq "left" ? "p" : "n"}]
    set flip [expr {$side eq "right"}]

    # Loop return MIM, bottom plate (gm) towards the channel and level with
    # the middle of the gm row, so that both gates' tracks are equally far
    set plate [mimplate core_cf $flip]
    set mx [expr {$sign * ($outer + 1.0) - ($side eq "left" ? [lindex $plate 2] : [lindex $plate 0])}]
    set my $centre(gm)
    lassign [mim XCF[string toupper $p] core_cf $mx $my $flip] top bottom plate
    set stripx [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}]
    set stripy [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
    m4column gm_$p $side $stripx $stripy

    # gate bias resistor under the MIM, vgm_local end on top
    set rb [list [list XRB[string toupper $p] core_rb gm_$p vgm_local]]
    lassign [dict get [lindex [resistor core_rb] 1] fixed] fx1 fy1 fx2 fy2
    set rby [expr {[lindex $plate 1] - $gap - ($fy2 - $fy1) - 0.7}]
    foreach pad [resrow rb$p [expr {$sign * ($outer + 3.0)}] $rby $rb] {
        lassign $pad inst net x y1 y2
        set y [q [expr {($y1 + $y2) / 2.0}]]
        stack 1 4 $x $y
        m4column $net $side $x $y
    }

    # fb pin on the top plate, out pin beside it
    set edge [expr {$side eq "left" ? [lindex $plate 0] - 1.0 : [lindex $plate 2] + 1.0}]
    set fby [expr {[lindex $top 3] - 1.0}]
    set platex [expr {$side eq "left" ? [lindex $top 0] + 0.5 : [lindex $top 2] - 0.5}]
    rect metal4 $edge [expr {$fby - 0.5}] $platex [expr {$fby + 0.5}]
    set pin(fb_$p) [list metal4 $edge [expr {$fby - 0.5}] [expr {$edge - $sign * 1.0}] [expr {$fby + 0.5}]]
    set outy [expr {[lindex $plate 3] + 1.2}]
    set cx $column(out_$p,$side)
    rect metal4 $edge [expr {$outy - 0.5}] $cx [expr {$outy + 0.5}]
    via via3 $cx $outy
    colpoint out_$p $side $outy
    set pin(out_$p) [list metal4 $edge [expr {$outy - 0.5}] [expr {$edge - $sign * 1.0}] [expr {$outy + 0.5}]]

    # follower and its sink
    set fol [list [list XF[expr {$p eq "p" ? 1 : 2}] fol_m vdd tia_$p out_$p]]
    set fw [rowwidth $fol]
    mosrow fol$p [expr {$sign * ($outer + 1.0 + $fw / 2.0)}] [expr {$outy + 1.5}] $fol [list out_$p vdd] tia_$p "" ""
    siderow fol$p $side
    if {$p eq "p"} {
        set sink {{XS1 fol_sink out_p ib_fol vss} {XFREF fol_ref gate ib_fol vss}}
    } else {
        set sink {{XS2 fol_sink out_n ib_fol vss}}
    }
    set sw [rowwidth $sink]
    mosrow snk$p [expr {$sign * ($outer + 1.0 + $sw / 2.0)}] [expr {[lindex $rows(fol$p) 3] + $gap}] $sink [list vss out_$p] ib_fol "" vss
    siderow snk$p $side
}

# Top band: TIA low-pass MIM, then the vgm filter

set ytop [above tt]
set plate [mimplate tia_clp 0]
lassign [mim XCLP tia_clp [expr {-([lindex $plate 0] + [lindex $plate 2]) / 2.0}] [expr {$ytop - [lindex $plate 1]}]] top bottom plate
set y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
m4column tia_p left [lindex $top 0] $y
set y [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
m4column tia_n right [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}] $y
set ytop [expr {[lindex $plate 3] + $gap}]

set plate [mimplate core_cgm 0]
lassign [mim XCGM core_cgm [expr {-([lindex $plate 0] + [lindex $plate 2]) / 2.0}] [expr {$ytop - [lindex $plate 1]}]] top bottom plate
set y [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
m4column vss right [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}] $y
set vgmy [expr {[lindex $plate 3] + 1.0}]
set x [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}]
wire metal4 1.0 $x [expr {[lindex $top 3] - 1.0}] $x $vgmy
rect metal4 $column(vgm_local,left) [expr {$vgmy - 0.5}] $column(vgm_local,right) [expr {$vgmy + 0.5}]
foreach side {left right} {
    via via3 $column(vgm_local,$side) $vgmy
    colpoint vgm_local $side $vgmy
}

# vgm filter resistor left of the filter MIM, vgm end at the bottom
set pads [resrow rgm [expr {[lindex $plate 0] - 3.0}] [lindex $plate 1] {{XRGM core_rgm vgm vgm_local}}]
foreach pad $pads {
    lassign $pad inst net x y1 y2
    set y [q [expr {($y1 + $y2) / 2.0}]]
    stack 1 4 $x $y
    if {$net eq "vgm_local"} {
        wire metal4 0.6 $x $y $x $vgmy
    } else {
        rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        set pin(vgm) [list metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]]
    }
}

# follower bias joined under the core
set y -1.5
rect metal4 $column(ib_fol,left) [expr {$y - 0.3}] $column(ib_fol,right) [expr {$y + 0.3}]
foreach side {left right} {
    via via3 $column(ib_fol,$side) $y
    colpoint ib_fol $side $y
}

# Channel columns, from the lowest to the highest point of each net
set bottom 1e9
foreach key [array names colpts] {
    foreach y $colpts($key) { set bottom [expr {min($bottom, $y)}] }
}
# Bias, supply and LO pins are brought to the bottom edge. The TIA and
# feedback pins stay at the lower end of their columns, so as not to load
# those nodes with more wire.
set edgenets {lo_p lo_n ib_mix ib_mixp ib_tia ib_tiap ib_fol vdd vss}
set endnets {tia_p tia_n rf_p rf_n}
foreach key [lsort [array names colpts]] {
    lassign [split $key ,] net side
    set ys [lsort -real $colpts($key)]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    set x $column($net,$side)
    set h [expr {$colwidth($net) / 2.0}]
    if {$net in $edgenets && ![info exists pin($net)]} {
        set y1 [expr {$bottom - 4.0}]
        set pin($net) [list metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$y1 + 1.0}]]
    }
    if {$net in $endnets && ![info exists pin($net)]} {
        set pin($net) [list metal3 [expr {$x - $h}] [expr {$y1 - 0.3}] [expr {$x + $h}] [expr {$y1 + 0.7}]]
    }
    rect metal3 [expr {$x - $h}] [expr {$y1 - 0.3}] [expr {$x + $h}] [expr {$y2 + 0.3}]
}
foreach key [array names vias] {
    lassign [split $key ,] net side y
    via via2 $vias($key) $y
}

# Port labels, in the order of the subcircuit
set ports {vdd vss lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol fb_p fb_n out_p out_n tia_p tia_n rf_p rf_n}
set index 1
foreach net $ports {
    lassign $pin($net) layer x1 y1 x2 y2
    box values [um [expr {min($x1,$x2)}]] [um $y1] [um [expr {max($x1,$x2)}]] [um $y2]
    label $net c $layer
    port make $index
    incr index
}

select top cell
gds write [file join $out core.gds]
puts "core: [box values]"
quit -noprompt
