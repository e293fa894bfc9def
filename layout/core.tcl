# Magic layout of the rivdiv core (circuits/core.spice)

# Device sizes, as in circuits/. Transistors: total w, l and fingers, and
# the number of generator instances (split) that share the fingers. Current
# sources on the signal nets have their contacts and strips cut to cov
# percent of the finger width, which takes about a third off the coupling of
# their strips to the gates and to each other. The strips still reach every
# row track.
set sizes {
    mix_gm     {nfet_01v8_lvt  w 60    l 0.15 nf 12 split 2}
    mix_quad   {nfet_01v8_lvt  w 72    l 0.18 nf 12 split 2}
    mix_tail   {nfet_01v8      w 240   l 0.5  nf 48 split 2}
    mix_ref    {nfet_01v8      w 4     l 0.5  nf 1  split 1}
    mix_src    {pfet_01v8_lvt  w 151.2 l 0.5  nf 24 split 4 cov 70}
    mix_bleed  {pfet_01v8_lvt  w 37.8  l 0.5  nf 6  split 2}
    mix_sref   {pfet_01v8_lvt  w 6.3   l 0.5  nf 1  split 1}
    tia_pair   {nfet_01v8_lvt  w 60    l 0.15 nf 12 split 2}
    tia_tail   {nfet_01v8      w 240   l 0.5  nf 48 split 2}
    tia_ref    {nfet_01v8      w 4     l 0.5  nf 1  split 1}
    tia_src    {pfet_01v8_lvt  w 120   l 0.35 nf 24 split 4 cov 80}
    tia_sref   {pfet_01v8_lvt  w 4     l 0.35 nf 1  split 1}
    fol_m      {nfet_01v8_lvt  w 80    l 0.15 nf 16 split 1}
    fol_sink   {nfet_01v8      w 120   l 0.5  nf 24 split 1}
    fol_ref    {nfet_01v8      w 4     l 0.5  nf 1  split 1}
    tia_rl     {res_high_po    w 1.41  l 2.92}
    tia_rf     {res_high_po    w 1.41  l 5.2}
    tia_clp    {cap_mim_m3_1   w 5     l 5}
    core_cf    {cap_mim_m3_1   w 12    l 12}
    core_rb    {res_high_po    w 2.85  l 2.0}
    core_rgm   {res_high_po    w 0.35  l 10}
    core_cgm   {cap_mim_m3_1   w 20    l 20}
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force [file join $out cells]
file mkdir [file join $out cells]
cd [file join $out cells]

# Geometry procedures, all in um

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

# left end of a row of the given width: about its centre, or from one end
proc rowstart {x total align} {
    switch $align {
        left { return $x }
        right { return [expr {$x - $total}] }
        default { return [expr {$x - $total / 2.0}] }
    }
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
# A row beside another is placed from its end nearer the axis (align left
# or right at xc) and can take the other's centre line (ycentre), so that
# tracks of equal count and width line up.
proc mosrow {name xc ybottom segments tracks gtop gbot ringnet {ends 0} {align centre} {ycentre ""}} {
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
        set size [lrange [dict get $sizes $key] 1 end]
        if {[dict exists $size cov]} {
            set cov [dict get $size cov]
            lappend params diffcov $cov viasrc $cov viadrn $cov full_metal 0
        }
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
    set x [rowstart $xc $total $align]
    set start $x
    set last 0
    set mirrored {}
    foreach c $cells {
        lassign [dict get [lindex $c 5 1] fixed] fx1 fy1 fx2 fy2
        set flip [expr {$x + [lindex $c 6] + ($fx2 - $fx1) / 2.0 > 0.3}]
        if {$flip && !$last && [lindex $c 6] == 0.0 && $x > $start} {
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
    if {$ycentre ne ""} { set yc $ycentre }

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
    # 1.7 um apart where the strips allow, to keep the coupling between
    # neighbouring signal tracks down
    set span [expr {min($wmin - 0.4 - $height, ($n - 1) * 1.7)}]
    set ty [dict create]
    set k 0
    foreach net $tracks {
        set y [expr {$n == 1 ? 0.0 : -$span / 2.0 + $k * $span / ($n - 1)}]
        dict set ty $net [q [expr {$yc + $y}]]
        incr k
    }
    set ytop [q [expr {$yc + $padmax}]]
    set ybot [q [expr {$yc - $padmax}]]

    set x [rowstart $xc $total $align]
    set xmin $x
    set spans [dict create]
    set rings {}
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
        lappend rings [list [expr {$cx + $fx1}] [expr {$yc + $fy1}] [expr {$cx + $fx2}] [expr {$yc + $fy2}]]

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
        # each ring's own well, and the band they all share across the gaps
        set low -1e9; set high 1e9
        foreach r $rings {
            lassign $r a b c d
            rect nwell [expr {$a - 0.265}] [expr {$b - 0.265}] [expr {$c + 0.265}] [expr {$d + 0.265}]
            set low [expr {max($low, $b)}]; set high [expr {min($high, $d)}]
        }
        rect nwell [expr {$xmin - 0.265}] [expr {$low - 0.265}] [expr {$xmax + 0.265}] [expr {$high + 0.265}]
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
        # supply tracks wide, signal tracks as narrow as their cuts
        set h [expr {$net in {vdd vss} ? $height : 0.32}]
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

# Resistor rows: {instance size bottom-net top-net}, bottoms aligned. Each
# contact gets its cuts at its outer end.
proc resrow {name xc ybottom resistors {align centre}} {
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
    set x [rowstart $xc $total $align]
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
            set yvia [expr {$y1 < 0 ? $y1 + 0.35 : $y2 - 0.35}]
            lappend pads [list $inst $net [expr {$cx + ($x1 + $x2) / 2.0}] [expr {$cy + $y1}] [expr {$cy + $y2}] [q [expr {$cy + $yvia}]]]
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
# The blocks are stacked on the centre line in signal order: mixer tail, gm
# pair, quad, mixer PMOS sources, TIA pair, TIA PMOS, loop low-pass and TIA
# tail. Every pair is split left and right of x = 0 so that each matched
# device has its centroid on the axis, and rows that share a signal net are
# neighbours joined by short m3 straps. The quad bleed, the TIA resistors, the
# followers and the return MIMs sit beside the row they serve, p half on the
# left. Bias and supply nets leave the rows sideways to channels outside all
# of it, and the vgm filter sits under the stack.

load core
box values 0 0 0 0
set gap 1.2
proc above {args} {
    global rows gap
    set top -1e9
    foreach name $args { set top [expr {max($top, [lindex $rows($name) 3])}] }
    return [expr {$top + $gap}]
}
proc halfwidth {args} {
    global rows
    set half 0.0
    foreach name $args {
        set half [expr {max($half, -[lindex $rows($name) 0], [lindex $rows($name) 2])}]
    }
    return $half
}

# a row track lengthened to reach x
proc reach {name net x} {
    global rows
    lassign $rows($name,$net) y h x1 x2
    set rows($name,$net) [list $y $h [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

# Mixer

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
} {mix_p mix_n src_p src_n} lo_p lo_n "" 1

# Bleed sources level with the quad, their source tracks in line with the
# quad's, and the PMOS reference outside the left one. The reference is a
# row of its own because its taller gate track would run into the mixer
# PMOS above.
set x [expr {[halfwidth q] + 1.5}]
mosrow blp [expr {-$x}] 0 {
    {XMB1_a mix_bleed src_p ib_mixp vdd}
    {XMB2_a mix_bleed src_n ib_mixp vdd}
} {vdd spare src_p src_n} ib_mixp "" vdd 0 right $centre(q)
mosrow bln $x 0 {
    {XMB2_b mix_bleed src_n ib_mixp vdd}
    {XMB1_b mix_bleed src_p ib_mixp vdd}
} {vdd spare src_p src_n} ib_mixp "" vdd 0 left $centre(q)
mosrow mref [expr {[lindex $rows(blp) 0] - 0.6}] 0 {
    {XMPREF mix_sref gate ib_mixp vdd}
} {vdd spare src_p src_n} ib_mixp "" vdd 0 right $centre(q)
rect nwell [expr {[lindex $rows(mref) 2] - 0.3}] [expr {[lindex $rows(blp) 1] + 0.35 - 0.265}] \
    [expr {[lindex $rows(blp) 0] + 0.3}] [expr {[lindex $rows(blp) 3] - 0.35 + 0.265}]
foreach net {src_p src_n} {
    foreach name {blp bln} {
        lassign $rows($name,$net) y h x1 x2
        reach q $net $x1
        reach q $net $x2
    }
}

# more room where the wells change
mosrow mp1 0 [expr {[above q blp bln] + 0.5}] {
    {XMP1_a mix_src mix_p ib_mixp vdd}
    {XMP2_a mix_src mix_n ib_mixp vdd}
    {XMP2_b mix_src mix_n ib_mixp vdd}
    {XMP1_b mix_src mix_p ib_mixp vdd}
} {vdd mix_p mix_n} ib_mixp "" vdd
mosrow mp2 0 [above mp1] {
    {XMP2_c mix_src mix_n ib_mixp vdd}
    {XMP1_c mix_src mix_p ib_mixp vdd}
    {XMP1_d mix_src mix_p ib_mixp vdd}
    {XMP2_d mix_src mix_n ib_mixp vdd}
} {vdd mix_p mix_n} ib_mixp "" vdd

# TIA

mosrow tp 0 [expr {[above mp2] + 0.5}] {
    {XT2_a tia_pair tia_p mix_n tail_t}
    {XT1_a tia_pair tia_n mix_p tail_t}
    {XT1_b tia_pair tia_n mix_p tail_t}
    {XT2_b tia_pair tia_p mix_n tail_t}
} {tail_t tia_n tia_p} mix_p mix_n "" 1
mosrow tpp1 0 [expr {[above tp] + 0.5}] {
    {XTP1_a tia_src tia_p ib_tiap vdd}
    {XTP2_a tia_src tia_n ib_tiap vdd}
    {XTPREF tia_sref gate ib_tiap vdd}
    {XTP2_b tia_src tia_n ib_tiap vdd}
    {XTP1_b tia_src tia_p ib_tiap vdd}
} {vdd tia_p tia_n} ib_tiap "" vdd
mosrow tpp2 0 [above tpp1] {
    {XTP2_c tia_src tia_n ib_tiap vdd}
    {XTP1_c tia_src tia_p ib_tiap vdd}
    {XTP1_d tia_src tia_p ib_tiap vdd}
    {XTP2_d tia_src tia_n ib_tiap vdd}
} {vdd tia_p tia_n} ib_tiap "" vdd

# Feedback resistors and loads beside the pair, bottoms level with its ring,
# feedback resistors inside
set rx [expr {[halfwidth tp tpp1 tpp2] + 1.0}]
set rpads [concat \
    [resrow rl [expr {-$rx}] [lindex $rows(tp) 1] {{XRLP tia_rl vdd tia_p} {XRFN tia_rf mix_p rf_n}} right] \
    [resrow rr $rx [lindex $rows(tp) 1] {{XRFP tia_rf mix_n rf_p} {XRLN tia_rl vdd tia_n}} left]]

# Followers beside the upper TIA PMOS row, tracks in line with it, so that
# its vdd track runs on through the follower's. Their gates take the bottom
# track, as the PMOS gate track runs past their tops to the channel.
set fx [expr {[halfwidth tpp2] + 1.5}]
mosrow folp [expr {-$fx}] 0 {{XF1 fol_m vdd tia_p out_p}} {vdd out_p spare} "" tia_p "" 0 right $centre(tpp2)
mosrow foln $fx 0 {{XF2 fol_m vdd tia_n out_n}} {vdd out_n spare} "" tia_n "" 0 left $centre(tpp2)
mosrow snkp [expr {-$fx}] [above folp] {
    {XS1 fol_sink out_p ib_fol vss}
    {XFREF fol_ref gate ib_fol vss}
} {vss out_p} ib_fol "" vss 0 right
mosrow snkn $fx [above foln] {{XS2 fol_sink out_n ib_fol vss}} {vss out_n} ib_fol "" vss 0 left
set side(blp) left; set side(mref) left; set side(folp) left; set side(snkp) left
set side(bln) right; set side(foln) right; set side(snkn) right

# TIA low-pass MIM above the PMOS rows, then the TIA tail
set ytop [above tpp2]
set plate [mimplate tia_clp 0]
lassign [mim XCLP tia_clp [expr {-([lindex $plate 0] + [lindex $plate 2]) / 2.0}] [expr {$ytop - [lindex $plate 1]}]] clptop clpstrip clpplate
mosrow tt 0 [expr {max([lindex $clpplate 3] + $gap, [above snkp snkn])}] {
    {XTT_a tia_tail tail_t ib_tia vss}
    {XTREF tia_ref gate ib_tia vss}
    {XTT_b tia_tail tail_t ib_tia vss}
} {vss tail_t} ib_tia "" vss

# Loop return beside the gm row: the LO line in the gap beside the quad,
# the gate bias resistor, then the MIM with its bottom plate towards the row.
# The MIM stays below the bleed rows.
set lox [q [expr {[halfwidth q] + 0.75}]]
set rbx [expr {$lox + 0.7}]
lassign [dict get [lindex [resistor core_rb] 1] fixed] fx1 fy1 fx2 fy2
set rbwidth [expr {$fx2 - $fx1}]
set padoff {}
foreach v [dict get [lindex [resistor core_rb] 1] viali] {
    lassign $v x1 y1 x2 y2
    lappend padoff [expr {0.35 - $fy1 + ($y1 < 0 ? $y1 + 0.35 : $y2 - 0.35)}]
}
set padoff [lsort -real $padoff]
set ygmp [lindex $rows(gm,gm_p) 0]
set ygmn [lindex $rows(gm,gm_n) 0]
set rbpads [concat \
    [resrow rbp [expr {-$rbx}] [expr {$ygmp - [lindex $padoff end]}] {{XRBP core_rb vgm_local gm_p}} right] \
    [resrow rbn $rbx [expr {$ygmn - [lindex $padoff 0]}] {{XRBN core_rb gm_n vgm_local}} left]]
set cfx [expr {$rbx + $rbwidth + 0.8}]
set cftop [expr {[lindex $rows(q) 1] - 0.5}]
foreach p {p n} sign {-1 1} flip {0 1} {
    set plate [mimplate core_cf $flip]
    set mx [expr {$p eq "p" ? -$cfx - [lindex $plate 2] : $cfx - [lindex $plate 0]}]
    lassign [mim XCF[string toupper $p] core_cf $mx [expr {$cftop - [lindex $plate 3]}] $flip] top strip plate
    set cfplate($p) $plate
    set pin(fb_$p) [concat metal4 $top]
    set stripx [q [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]]
    set y [lindex $rows(gm,gm_$p) 0]
    reach gm gm_$p $stripx
    via via2 $stripx $y
}

# vgm filter under the stack: its MIM's top plate is the vgm_local bus
set ybus [expr {[lindex $rows(mt) 1] - 1.0}]
set plate [mimplate core_cgm 0]
lassign [mim XCGM core_cgm [expr {-([lindex $plate 0] + [lindex $plate 2]) / 2.0}] [expr {$ybus - 1.0 - [lindex $plate 3]}]] cgmtop cgmstrip cgmplate
set x [q [expr {([lindex $cgmtop 0] + [lindex $cgmtop 2]) / 2.0}]]
wire metal4 1.0 $x [expr {[lindex $cgmtop 3] - 1.0}] $x $ybus
rect metal4 [expr {-$rbx - $rbwidth}] [expr {$ybus - 0.3}] [expr {$rbx + $rbwidth}] [expr {$ybus + 0.3}]
lassign [dict get [lindex [resistor core_rgm] 1] fixed] fx1 fy1 fx2 fy2
set rgmpads [resrow rgm [expr {-$lox - 1.0}] [lindex $cgmplate 1] {{XRGM core_rgm vgm vgm_local}} right]
foreach pad $rgmpads {
    lassign $pad inst net x y1 y2 y
    stack 1 4 $x $y
    if {$net eq "vgm_local"} {
        wire metal4 0.6 $x $y $x $ybus
    } else {
        rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        set pin(vgm) [list metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]]
    }
}


# Routing channels, outside everything above

set half 0.0
foreach name [array names rows] {
    if {[string first , $name] < 0} { set half [expr {max($half, [halfwidth $name])}] }
}
# the return MIMs' plates keep 1.5 um to the columns' m3 (capm.2b_a, capm.11)
foreach p {p n} {
    set half [expr {max($half, -[lindex $cfplate($p) 0] + 0.5, [lindex $cfplate($p) 2] + 0.5)}]
}
set channel {
    ib_mixp 0.5
    ib_tiap 0.5
    ib_mix  0.5
    ib_tia  0.5
    ib_fol  0.5
    vdd     1.6
    vss     1.6
}
set x [expr {$half + 1.0}]
foreach {net width} $channel {
    set x [expr {$x + $width / 2.0}]
    foreach s {left right} sign {-1 1} {
        set column($net,$s) [q [expr {$sign * $x}]]
    }
    set colwidth($net) $width
    set x [expr {$x + $width / 2.0 + 0.6}]
}

proc colpoint {net side y} {
    global colpts
    lappend colpts($net,$side) $y
}

# m4 from a point to the net's column on that side
proc m4column {net side x y} {
    global column
    set cx $column($net,$side)
    wire metal4 0.4 $x $y $cx $y
    via via3 $cx $y
    colpoint $net $side $y
}

# Straps between rows, at given x, tracks lengthened to reach them

proc strap {net lower upper xs} {
    global rows
    foreach x $xs {
        set x [q $x]
        reach $lower $net $x
        reach $upper $net $x
        set y1 [lindex $rows($lower,$net) 0]
        set y2 [lindex $rows($upper,$net) 0]
        wire metal3 0.4 $x $y1 $x $y2
        via via2 $x $y1
        via via2 $x $y2
    }
}

# the same at fractions of the span the two tracks share
proc local {net lower upper fractions} {
    global rows
    lassign $rows($lower,$net) y1 h a1 a2
    lassign $rows($upper,$net) y2 h b1 b2
    set x1 [expr {max($a1, $b1)}]
    set x2 [expr {min($a2, $b2)}]
    set xs {}
    foreach f $fractions { lappend xs [expr {$x1 + $f * ($x2 - $x1)}] }
    strap $net $lower $upper $xs
}

# Straps get fixed places, mirrored about the axis, so that those of
# different nets that run side by side keep apart.
strap tail mt gm {-6.5 -2.5 2.5 6.5}
strap src_p gm q {-7 7}
strap src_n gm q {-3 3}
strap mix_p q mp1 {-5 5}
strap mix_n q mp1 {-1 1}
strap mix_p mp1 mp2 {-5 5}
strap mix_n mp1 mp2 {-1 1}
strap mix_p mp2 tp {-7 7}
strap mix_n mp2 tp {-3 3}
# tia_p in line with its drop from the low-pass MIM, clear of the plate
set xtia [q [expr {[lindex $clpplate 0] - 1.6}]]
strap tia_p tp tpp1 [list $xtia [expr {-$xtia}]]
strap tia_n tp tpp1 {-8 8}
strap tia_p tpp1 tpp2 [list $xtia [expr {-$xtia}]]
strap tia_n tpp1 tpp2 {-8 8}
strap vdd tpp1 tpp2 {-2.5 2.5}
strap ib_tiap tpp1 tpp2 {-1 1}
strap tail_t tp tt {-9.5 9.5}
local out_p folp snkp {0.3 0.7}
local out_n foln snkn {0.3 0.7}
set inner {tpp1}

# TIA to the followers, through the gaps beside the upper PMOS row
set x [q [expr {$fx - 0.75}]]
foreach p {p n} sign {-1 1} {
    set xj [expr {$sign * $x}]
    set y1 [lindex $rows(tpp2,tia_$p) 0]
    set y2 [lindex $rows(fol$p,tia_$p) 0]
    reach tpp2 tia_$p $xj
    reach fol$p tia_$p $xj
    wire metal3 0.4 $xj $y1 $xj $y2
    via via2 $xj $y1
    via via2 $xj $y2
    set pin(tia_$p) [list metal3 [expr {$xj - 0.2}] [expr {$y1 - 0.2}] [expr {$xj + 0.2}] [expr {$y1 + 0.2}]]
    lassign $rows(fol$p,out_$p) y h x1 x2
    set end [expr {$sign < 0 ? $x1 : $x2}]
    set pin(out_$p) [list metal2 [expr {min($end, $end - $sign * 1.0)}] [expr {$y - $h / 2.0}] \
        [expr {max($end, $end - $sign * 1.0)}] [expr {$y + $h / 2.0}]]
}

# Low-pass MIM: bottom plate down to tia_n, top plate out to the left and
# down to tia_p
set x [q [expr {([lindex $clpstrip 0] + [lindex $clpstrip 2]) / 2.0}]]
set y [lindex $rows(tpp2,tia_n) 0]
reach tpp2 tia_n $x
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {[lindex $clpplate 1] + 0.5}]
via via2 $x $y
set x $xtia
set y [q [expr {([lindex $clptop 1] + [lindex $clptop 3]) / 2.0}]]
set ytia [lindex $rows(tpp2,tia_p) 0]
rect metal4 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {[lindex $clptop 0] + 0.5}] [expr {$y + 0.5}]
via via3 $x $y
wire metal3 0.4 $x $y $x $ytia
via via2 $x $ytia
reach tpp2 tia_p $x

# LO lines from the quad's gate tracks straight down past the gm row and
# the tail to the bottom edge
set lobottom [expr {[lindex $cgmplate 1] - 4.0}]
foreach p {p n} sign {-1 1} {
    set x [expr {$sign * $lox}]
    set y [lindex $rows(q,lo_$p) 0]
    reach q lo_$p $x
    wire metal3 0.4 $x $lobottom $x $y
    via via2 $x $y
    set pin(lo_$p) [list metal3 [expr {$x - 0.2}] $lobottom [expr {$x + 0.2}] [expr {$lobottom + 1.0}]]
}

# Resistor ends. Each contact row gets two cuts to an m2 pad. Ends on a row
# track are on its height already (gate bias) or reach it through m3 beside
# the row (feedback, loads); vdd ends run out to the channel.
proc padvias {x y} {
    foreach dx {-0.3 0.3} { via via1 [expr {$x + $dx}] $y }
    rect metal2 [expr {$x - 0.46}] [expr {$y - 0.2}] [expr {$x + 0.46}] [expr {$y + 0.2}]
}
proc padtrack {x y name net {xj ""}} {
    global rows
    if {$xj eq ""} { set xj $x }
    set ty [lindex $rows($name,$net) 0]
    if {$xj != $x} { wire metal2 0.4 $x $y $xj $y }
    via via2 $xj $y
    wire metal3 0.4 $xj $y $xj $ty
    via via2 $xj $ty
    reach $name $net $xj
}
foreach pad [concat $rpads $rbpads] {
    lassign $pad inst net x y1 y2 y
    set s [expr {$x < 0 ? "left" : "right"}]
    set sign [expr {$x < 0 ? -1 : 1}]
    padvias $x $y
    switch -glob $inst,$net {
        XRF?,mix_* { padtrack $x $y mp2 $net }
        XRL?,tia_* { padtrack $x $y tp $net [q [expr {$sign * ($rx - 0.5)}]] }
        XRF?,rf_* {
            set pin($net) [list metal2 [expr {$x - 0.46}] [expr {$y - 0.2}] [expr {$x + 0.46}] [expr {$y + 0.2}]]
        }
        *,vdd {
            wire metal2 0.4 $x $y $column(vdd,$s) $y
            colpoint vdd $s $y
            set vias(vdd,$s,$y) $column(vdd,$s)
        }
        XRB?,gm_* { reach gm $net $x }
        XRB?,vgm_local {
            via via2 $x $y
            wire metal3 0.4 $x $y $x $ybus
            via via3 $x $ybus
        }
        default { error "no route for $inst end $net" }
    }
}

# Row tracks, out to the channels where the net has one. Rows in the middle
# reach both sides, side rows their own.
foreach key [array names rows *,*] {
    lassign [split $key ,] name net
    lassign $rows($key) y h x1 x2
    if {$name ni $inner} {
        foreach s {left right} {
            if {[info exists side($name)] && $side($name) ne $s} continue
            if {[info exists column($net,$s)]} {
                set cx $column($net,$s)
                set x1 [expr {min($x1, $cx)}]
                set x2 [expr {max($x2, $cx)}]
                colpoint $net $s $y
                set vias($net,$s,$y) $cx
            }
        }
    }
    rect metal2 [expr {$x1 - 0.13}] [expr {$y - $h / 2.0}] [expr {$x2 + 0.13}] [expr {$y + $h / 2.0}]
}

# vgm filter MIM's bottom plate to vss
set y [q [expr {([lindex $cgmstrip 1] + [lindex $cgmstrip 3]) / 2.0}]]
m4column vss right [expr {([lindex $cgmstrip 0] + [lindex $cgmstrip 2]) / 2.0}] $y

# follower bias joined under the core
set y [expr {$lobottom + 2.0}]
rect metal4 $column(ib_fol,left) [expr {$y - 0.3}] $column(ib_fol,right) [expr {$y + 0.3}]
foreach s {left right} {
    via via3 $column(ib_fol,$s) $y
    colpoint ib_fol $s $y
}

# Channel columns, from the lowest to the highest point of each net, the
# pins at the bottom edge
foreach key [lsort [array names colpts]] {
    lassign [split $key ,] net s
    set ys [lsort -real $colpts($key)]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    set x $column($net,$s)
    set h [expr {$colwidth($net) / 2.0}]
    if {![info exists pin($net)]} {
        set y1 $lobottom
        set pin($net) [list metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$y1 + 1.0}]]
    }
    rect metal3 [expr {$x - $h}] [expr {$y1 - 0.3}] [expr {$x + $h}] [expr {$y2 + 0.3}]
}
foreach key [array names vias] {
    lassign [split $key ,] net s y
    via via2 $vias($key) $y
}

# TIA inputs, ports for the coupling from the other core, at the left end
# of their upper PMOS row's tracks
foreach p {p n} {
    lassign $rows(mp1,mix_$p) y h x1 x2
    set pin(cpl_$p) [list metal2 $x1 [expr {$y - $h / 2.0}] [expr {$x1 + 0.3}] [expr {$y + $h / 2.0}]]
}

# Port labels, in the order of the subcircuit
set ports {vdd vss lo_p lo_n vgm ib_mix ib_mixp ib_tia ib_tiap ib_fol fb_p fb_n out_p out_n tia_p tia_n rf_p rf_n cpl_p cpl_n}
set index 1
foreach net $ports {
    lassign $pin($net) layer x1 y1 x2 y2
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $net c $layer
    port make $index
    incr index
}

# Inner nets named as the schematic's flattened netlist names them, so
# that the extracted netlist reads alike
foreach {net row track} {
    gm_p gm gm_p  gm_n gm gm_n
    xmix_src_p gm src_p  xmix_src_n gm src_n  xmix_tail mt tail  xtia_tail tt tail_t
} {
    lassign $rows($row,$track) y h x1 x2
    box values [um $x1] [um [expr {$y - $h / 2.0}]] [um [expr {$x1 + 0.3}]] [um [expr {$y + $h / 2.0}]]
    label $net c metal2
}
box values [um [expr {-$rbx}]] [um [expr {$ybus - 0.3}]] [um [expr {-$rbx + 0.6}]] [um [expr {$ybus + 0.3}]]
label vgm_local c metal4

select top cell
gds write [file join $out core.gds]
puts "core: [box values]"
quit -noprompt
