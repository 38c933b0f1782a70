# Drawn core of ilmdice from the kit's Magic device generators (make layout)

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out
snap internal

# device sizes (w l) of circuits/ilm_dice.sp
set size(pu)  {0.42 0.15}
set size(pd)  {0.84 0.15}
set size(acc) {0.42 0.15}

# One generator cell per kind and size. The generator centres the cell on its
# bounding box, so the gate sits below the origin by half the contact's overhang.
proc device {kind w l topc} {
    global gate_offset
    set gpc [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set name [string map {. p} "${kind}_w${w}_l${l}_t${topc}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set par [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 topc $topc botc 0 \
                 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
        sky130::sky130_fd_pr__${kind}_01v8_draw $par
        save $name
        set gate_offset($name) [expr {$topc ? ($gpc + 0.035) / 2. : 0}]
    }
    return $name
}

proc um {v} { return [format %.3fum $v] }

proc place {cell x y {name ""}} {
    global gate_offset
    box position [um $x] [um [expr {$y + $gate_offset($cell)}]]
    getcell $cell child 0 0
    if {$name ne ""} { identify $name }
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square pad of a layer centred on (x, y)
proc pad {layer x y wx {wy ""}} {
    if {$wy eq ""} { set wy $wx }
    rect $layer [expr {$x - $wx/2.}] [expr {$y - $wy/2.}] [expr {$x + $wx/2.}] [expr {$y + $wy/2.}]
}

proc mcon {x y} { pad li $x $y 0.17; pad m1 $x $y 0.23 0.29; pad mcon $x $y 0.17 }
proc via1 {x y} { pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.26 0.32; pad via1 $x $y 0.26 }
proc via2 {x y} { pad m2 $x $y 0.37; pad m3 $x $y 0.38; pad via2 $x $y 0.28 }
proc via3 {x y} { pad m3 $x $y 0.5; pad m4 $x $y 0.38; pad via3 $x $y 0.32 }

proc tap {diff contact x y} {
    pad $diff $x $y 0.41 0.29
    pad $contact $x $y 0.17
    pad li $x $y 0.35 0.17
    mcon $x $y
}

# horizontal and vertical wires
proc hwire {layer y x1 x2 width} {
    rect $layer [expr {min($x1,$x2) - $width/2.}] [expr {$y - $width/2.}] \
        [expr {max($x1,$x2) + $width/2.}] [expr {$y + $width/2.}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width/2.}] [expr {min($y1,$y2) - $width/2.}] \
        [expr {$x + $width/2.}] [expr {max($y1,$y2) + $width/2.}]
}

# a port label needs a shape of its own in the top cell
proc label_at {text layer x y} {
    pad $layer $x $y [expr {$layer in {m3 m4} ? 0.3 : 0.23}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# ports numbered in the order given, on labels already drawn
proc make_ports {names} {
    set i 1
    foreach n $names {
        select clear
        findlabel $n
        port make $i
        incr i
    }
}

# ---------------------------------------------------------------- ilm_dice
# Four node columns n0 n1 n2 n3 along the wordline, so each pair (n0 n2,
# n1 n3) is one column apart. A column holds the node's pull-down, access
# and pull-up devices, joined by a metal1 strap. Pull-downs and pull-ups
# take their gate from the next and previous column over metal2, which
# closes the ring with two long tracks (n0 to xn3, n3 to xp0).

set dice(pitch) 1.95
set dice(x0) 0.9
set dice(height) 4.4
set dice(width) [expr {$dice(x0) + 3*$dice(pitch) + 0.9}]

# rows of the cell (device centres, metal2 and metal4 tracks)
set y(pd) 1.0
set y(acc) 2.28
set y(pu) 3.38
set y(pd_gate) 1.695
set y(acc_gate) 2.765
set y(pu_gate) 3.91
set y(bl) 0.5
set y(pd_wrap) 1.05
set y(blb) 2.28
set y(pu_wrap) 3.3
set y(wwl) 1.65
set y(rwl) 2.765
set y(rwlx) 3.75
set y(wwlx) 0.55

proc draw_dice {} {
    global size dice y
    set H $dice(height)
    set W $dice(width)
    set pu [device pfet {*}$size(pu) 1]
    set pd [device nfet {*}$size(pd) 1]
    set acc [device nfet {*}$size(acc) 1]
    load ilm_dice -silent
    box values 0 0 0 0

    for {set k 0} {$k < 4} {incr k} {
        set X [expr {$dice(x0) + $k*$dice(pitch)}]
        set col($k) $X
        place $pd $X $y(pd) xn$k
        place $acc [expr {$X - 0.44}] $y(acc) xa$k
        place $pu $X $y(pu) xp$k

        # node strap
        foreach yy [list $y(pd) $y(acc) $y(pu)] { mcon [expr {$X - 0.22}] $yy }
        vwire m1 [expr {$X - 0.22}] $y(pd) $y(pu_gate) 0.23
        label_at n$k m1 [expr {$X - 0.22}] $y(pu)

        # source to vss through a substrate tap on the rail
        vwire li [expr {$X + 0.22}] 0 $y(pd) 0.17
        tap psd psc [expr {$X + 0.22}] 0

        # source to vdd, well tap on the rail
        mcon [expr {$X + 0.22}] $y(pu)
        vwire m1 [expr {$X + 0.22}] $y(pu) $H 0.23
        tap nsd nsc [expr {$X + 0.5}] $H

        # gate pins: pull-down to the right, access and pull-up to the left
        hwire li $y(pd_gate) $X [expr {$X + 0.3}] 0.17
        mcon [expr {$X + 0.3}] $y(pd_gate)
        via1 [expr {$X + 0.3}] $y(pd_gate)
        hwire li $y(acc_gate) [expr {$X - 0.44}] [expr {$X - 0.62}] 0.17
        mcon [expr {$X - 0.62}] $y(acc_gate)
        via1 [expr {$X - 0.62}] $y(acc_gate)
        hwire li $y(pu_gate) $X [expr {$X - 0.68}] 0.17
        mcon [expr {$X - 0.68}] $y(pu_gate)

        # bitline contact of the access device
        mcon [expr {$X - 0.66}] $y(acc)
    }

    # ring: pull-down k from node k+1, pull-up k from node k-1
    for {set k 0} {$k < 3} {incr k} {
        set j [expr {$k + 1}]
        via1 [expr {$col($j) - 0.22}] $y(pd_gate)
        hwire m2 $y(pd_gate) [expr {$col($k) + 0.3}] [expr {$col($j) - 0.22}] 0.2
        via1 [expr {$col($k) - 0.22}] $y(pu_gate)
        via1 [expr {$col($j) - 0.68}] $y(pu_gate)
        hwire m2 $y(pu_gate) [expr {$col($k) - 0.22}] [expr {$col($j) - 0.68}] 0.2
    }
    # n0 to the pull-down of n3
    via1 [expr {$col(0) - 0.22}] $y(pd_wrap)
    vwire m1 [expr {$col(3) + 0.3}] $y(pd_wrap) $y(pd_gate) 0.26
    via1 [expr {$col(3) + 0.3}] $y(pd_wrap)
    hwire m2 $y(pd_wrap) [expr {$col(0) - 0.22}] [expr {$col(3) + 0.3}] 0.2
    # n3 to the pull-up of n0
    via1 [expr {$col(3) - 0.22}] $y(pu_wrap)
    vwire m1 [expr {$col(0) - 0.68}] $y(pu_wrap) $y(pu_gate) 0.26
    via1 [expr {$col(0) - 0.68}] $y(pu_wrap)
    via1 [expr {$col(0) - 0.68}] $y(pu_gate)
    hwire m2 $y(pu_wrap) [expr {$col(0) - 0.68}] [expr {$col(3) - 0.22}] 0.2

    # bitlines on metal3: a0 and a1 stack up, a2 and a3 come over metal2
    foreach {k net} {0 bl 1 blb} {
        set xb [expr {$col($k) - 0.66}]
        vwire m3 $xb 0 $H 0.3
        label_at $net m3 $xb [expr {$H / 2.}]
    }
    via1 [expr {$col(0) - 0.66}] $y(acc)
    via2 [expr {$col(0) - 0.66}] $y(acc)
    via1 [expr {$col(1) - 0.66}] $y(acc)
    via2 [expr {$col(1) - 0.66}] $y(acc)
    vwire m1 [expr {$col(2) - 0.66}] $y(bl) $y(acc) 0.23
    via1 [expr {$col(2) - 0.66}] $y(bl)
    hwire m2 $y(bl) [expr {$col(0) - 0.66}] [expr {$col(2) - 0.66}] 0.2
    via2 [expr {$col(0) - 0.66}] $y(bl)
    via1 [expr {$col(3) - 0.66}] $y(acc)
    hwire m2 $y(blb) [expr {$col(1) - 0.66}] [expr {$col(3) - 0.66}] 0.2

    # wordlines on metal4: rwl gates a0 a1, wwl gates a2 a3
    hwire m2 $y(acc_gate) [expr {$col(0) - 0.62}] [expr {$col(1) - 0.62}] 0.2
    hwire m2 $y(acc_gate) [expr {$col(2) - 0.62}] [expr {$col(3) - 0.62}] 0.2
    set xr 1.3
    via2 $xr $y(acc_gate)
    via3 $xr $y(rwl)
    set xw [expr {$col(2) + 0.2}]
    via2 $xw $y(acc_gate)
    vwire m3 $xw $y(wwl) $y(acc_gate) 0.3
    via3 $xw $y(wwl)
    foreach net {rwl wwl} {
        hwire m4 $y($net) 0 $W 0.3
        label_at $net m4 [expr {$W - 0.3}] $y($net)
    }

    # rails and wells
    rect m1 0 -0.17 $W 0.17
    rect m1 0 [expr {$H - 0.17}] $W [expr {$H + 0.17}]
    rect nwell 0 2.85 $W [expr {$H + 0.33}]
    label_at vss m1 0.2 0
    label_at vdd m1 0.2 $H

    make_ports {bl blb rwl wwl vdd vss}
    save ilm_dice
    puts "ilm_dice drawn"
}

# ---------------------------------------------------------------- ilm_precharge
# Three pull-ups in a row in one well: bl to vdd, the equaliser, blb to vdd.
# Their gates share one li bar above the row.

set size(pre) {1 0.15}
set size(eq)  {0.5 0.15}

proc draw_precharge {} {
    global size
    set pre [device pfet {*}$size(pre) 1]
    set eq [device pfet {*}$size(eq) 1]
    load ilm_precharge -silent
    box values 0 0 0 0
    place $pre 0.5 0 xp_bl
    place $eq 1.5 0 xp_eq
    place $pre 2.5 0 xp_blb

    # bitline bars and their stacks to metal3
    set ygate [expr {[lindex $size(pre) 0] / 2. + 0.32}]
    set yeq [expr {[lindex $size(eq) 0] / 2. + 0.32}]
    hwire li 0 0.72 1.28 0.17
    hwire li 0 1.72 2.28 0.17
    foreach {net x} {bl 1.0 blb 2.0} {
        mcon $x 0
        via1 $x 0
        via2 $x 0
        pad m3 $x 0 0.5
        label_at $net m3 $x 0
    }

    # gates
    hwire li $ygate 0.5 2.5 0.17
    rect li 1.335 $yeq 1.665 $ygate
    mcon 1.0 $ygate
    pad m1 1.0 $ygate 0.4 0.29
    label_at pre_n m1 1.0 $ygate

    # vdd rail below, well tap at its end
    foreach x {0.28 2.72} {
        mcon $x 0
        vwire m1 $x 0 -0.9 0.23
    }
    rect m1 -0.2 -1.07 3.7 -0.73
    tap nsd nsc 3.4 -0.9
    rect nwell -0.3 -1.3 3.8 1.3
    label_at vdd m1 0.5 -0.9
    save ilm_precharge
}

# ---------------------------------------------------------------- ilm_colmux
# One mux leg: the read pass pair in a well above, the write pass pair below,
# each pair's gates on one li bar. The bitlines cross on metal1.

set size(rpass) {1 0.15}
set size(wpass) {1 0.15}

proc draw_colmux {} {
    global size
    set rpass [device pfet {*}$size(rpass) 1]
    set wpass [device nfet {*}$size(wpass) 1]
    load ilm_colmux -silent
    box values 0 0 0 0
    set yn -2.0
    place $rpass 0.5 0 xp_bl
    place $rpass 2.5 0 xp_blb
    place $wpass 0.5 $yn xn_bl
    place $wpass 2.5 $yn xn_blb

    # bitlines
    foreach {net x} {bl 0.72 blb 2.28} {
        mcon $x 0
        mcon $x $yn
        vwire m1 $x $yn 0 0.23
        via1 $x [expr {$yn / 2.}]
        via2 $x [expr {$yn / 2.}]
        pad m3 $x [expr {$yn / 2.}] 0.5
        label_at $net m3 $x [expr {$yn / 2.}]
    }

    # read and write sides
    foreach {net x y} [list sa_bl 0.28 0 sa_blb 2.72 0 wd_bl 0.28 $yn wd_blb 2.72 $yn] {
        mcon $x $y
        pad m1 $x $y 0.23 0.4
        label_at $net m1 $x $y
    }

    # gates
    foreach {net y} [list rsel_n [expr {[lindex $size(rpass) 0] / 2. + 0.32}] \
                         wsel [expr {$yn + [lindex $size(wpass) 0] / 2. + 0.275}]] {
        hwire li $y 0.5 2.5 0.17
        mcon 1.5 $y
        pad m1 1.5 $y 0.4 0.29
        label_at $net m1 1.5 $y
    }

    # bodies
    tap nsd nsc 3.4 0
    rect nwell -0.3 -0.85 3.8 1.3
    pad m1 3.4 0 0.23 0.4
    label_at vdd m1 3.4 0
    tap psd psc 3.4 $yn
    pad m1 3.4 $yn 0.23 0.4
    label_at vss m1 3.4 $yn
    save ilm_colmux
}

# ---------------------------------------------------------------- ilm_cells
# Eight rows of the column, odd rows flipped so neighbours share their rails.
# The other column's wordlines pass over on metal4; vss and vdd rails meet
# metal1 straps beyond the left and right edge.

proc draw_cells {} {
    global dice y
    set H $dice(height)
    set W $dice(width)
    load ilm_cells -silent
    box values 0 0 0 0
    for {set r 0} {$r < 8} {incr r} {
        if {$r % 2} {
            box position 0 [um [expr {($r + 1) * $H}]]
            getcell ilm_dice v child 0 0
        } else {
            box position 0 [um [expr {$r * $H}]]
            getcell ilm_dice child 0 0
        }
        identify xc0r$r
        foreach {net local} [list rwl$r rwl wwl$r wwl rwlx$r rwlx wwlx$r wwlx] {
            set yy [expr {$r % 2 ? ($r + 1) * $H - $y($local) : $r * $H + $y($local)}]
            if {$local in {rwlx wwlx}} { hwire m4 $yy 0 $W 0.3 }
            label_at $net m4 0.3 $yy
        }
    }
    for {set r 0} {$r <= 8} {incr r} {
        if {$r % 2} {
            rect m1 $W [expr {$r * $H - 0.17}] [expr {$W + 0.8}] [expr {$r * $H + 0.17}]
        } else {
            rect m1 -0.8 [expr {$r * $H - 0.17}] 0 [expr {$r * $H + 0.17}]
        }
    }
    rect m1 -0.8 -0.17 -0.4 [expr {8 * $H + 0.17}]
    rect m1 [expr {$W + 0.4}] [expr {$H - 0.17}] [expr {$W + 0.8}] [expr {7 * $H + 0.17}]
    label_at vss m1 -0.6 [expr {4 * $H}]
    label_at vdd m1 [expr {$W + 0.6}] [expr {4 * $H}]
    label_at bl0 m3 [expr {$dice(x0) - 0.66}] [expr {4 * $H}]
    label_at blb0 m3 [expr {$dice(x0) + $dice(pitch) - 0.66}] [expr {4 * $H}]
    save ilm_cells
}

# ---------------------------------------------------------------- periphery blocks
# The write driver is drawn as rows of devices, NMOS and PMOS in turn. An
# NMOS row takes its gates up and its sources and drains down, a PMOS row the
# other way, so each row has a channel of metal2 tracks on either side, one
# track per net. A net that meets more than one channel, and every port, gets
# its own metal3 column through the block; ports are labelled at the block's
# top edge. Wide devices are drawn as separate fingers and matched pairs in an
# interleaved order with a dummy at each end.

set track(pitch) 0.6
set track(edge) 0.3
set m3(pitch) 0.85

# diffusion half width along the row, and source/drain contact offset
proc half_width {l} { return [expr {$l / 2. + 0.29}] }
proc sd_offset {l} { return [expr {$l / 2. + 0.145}] }

# one device cell with its gate contact on the top or the bottom
proc finger {kind w l side} {
    global gate_offset
    set topc [expr {$side eq "top"}]
    set botc [expr {!$topc}]
    set name [string map {. p} "${kind}_w${w}_l${l}_${side}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set par [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc \
                 viasrc 0 viadrn 0 viagate 0 full_metal 0]]
        sky130::sky130_fd_pr__${kind}_01v8_draw $par
        save $name
        set gpc [expr {$kind eq "pfet" ? 0.32 : 0.275}]
        set gate_offset($name) [expr {($topc ? 1 : -1) * ($gpc + 0.035) / 2.}]
    }
    return $name
}

# nets named in first come first, in that order, then the rest by name
proc ordered {nets first} {
    set out {}
    foreach n $first { if {$n in $nets && $n ni $out} { lappend out $n } }
    foreach n [lsort $nets] { if {$n ni $out} { lappend out $n } }
    return $out
}

# One row of devices and taps at its x positions, gates toward the channel
# above when up. Fills far (the diffusion contact row away from the gates),
# gate and tapy for the straps. With tie, a dummy's gate is tied to its source
# in metal1, so it needs no rail track on the gate side.
proc place_row {r kind up items xs e y0 y1 width tie} {
    upvar 1 far far gate gate tapy tapy k k
    set side [expr {$up ? "top" : "bottom"}]
    set fet [expr {$kind eq "n" ? "nfet" : "pfet"}]
    set gpc [expr {$kind eq "p" ? 0.32 : 0.275}]
    foreach item $items x $xs {
        switch [lindex $item 0] {
            space continue
            tap {
                set yt [expr {$up ? $y0 + 0.345 : $y1 - 0.345}]
                if {$kind eq "n"} { tap psd psc $x $yt } else { tap nsd nsc $x $yt }
                set tapy($r,$x) $yt
                continue
            }
            dummy {
                lassign $item - w l
                set name xdummy$k
            }
            default { lassign $item name w l }
        }
        incr k
        place [finger $fet $w $l $side] $x [expr {$up ? $e - $w / 2. : $e + $w / 2.}] $name
        set far($r,$x) [expr {$up ? $e - $w + 0.12 : $e + $w - 0.12}]
        set gate($r,$x) [expr {$up ? $e + $gpc : $e - $gpc}]
        if {$tie && [lindex $item 0] eq "dummy"} {
            set xsource [expr {$x - [sd_offset $l]}]
            mcon $x $gate($r,$x)
            vwire m1 $xsource $far($r,$x) $gate($r,$x) 0.23
            hwire m1 $gate($r,$x) $xsource $x 0.29
        }
    }
    if {$kind eq "p"} {
        rect nwell 0 [expr {$y0 - 0.2}] $width [expr {$y1 + 0.2}]
    }
}

proc finish_block {cell width height} {
    global blockport
    set blockport($cell,size) [list $width $height]
    save $cell
    puts "$cell drawn, [format %.2f $width] x [format %.2f $height] um"
}

# metal1 strap from a device terminal up or down to its track
proc strap {x ydevice ytrack contact} {
    if {$contact} { mcon $x $ydevice }
    vwire m1 $x $ydevice $ytrack 0.23
    via1 $x $ytrack
}

# Row items: {name w l gate source drain}, {dummy w l} or {tap}. A dummy has
# gate, source and drain on the rail, so LVS drops it.
proc draw_block {cell rows ports {first {}} {orders {}} {bottom {}}} {
    global track m3 blockport
    set rail(n) vss
    set rail(p) vdd

    # row and channel positions, bottom up
    set nrows [llength $rows]
    set yy 0
    set width 0
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] kind items
        set up [expr {$kind eq "n"}]
        set wmax 0.42
        set x 0.5
        set xs {}
        set prev ""
        foreach item $items {
            if {[lindex $item 0] eq "tap"} {
                set hw 0.205
            } elseif {[lindex $item 0] eq "dummy"} {
                set hw [half_width [lindex $item 2]]
                set wmax [expr {max($wmax, [lindex $item 1])}]
            } else {
                set hw [half_width [lindex $item 2]]
                set wmax [expr {max($wmax, [lindex $item 1])}]
            }
            if {$prev ne ""} {
                set gap [expr {($prev eq "tap" || [lindex $item 0] eq "tap") ? 0.5 : 0.3}]
                set x [expr {$x + $gap + $hw}]
            } else {
                set x [expr {$x + $hw}]
            }
            lappend xs $x
            set x [expr {$x + $hw}]
            set prev [lindex $item 0]
        }
        set width [expr {max($width, $x + 0.5)}]
        set row($r,xs) $xs
        set row($r,wmax) $wmax
        set row($r,up) $up
    }

    # terminals: channel r,0 is below row r, r,1 above
    set nets {}
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] kind items
        set sd [expr {$row($r,up) ? 0 : 1}]
        set g [expr {1 - $sd}]
        set term($r,0) {}
        set term($r,1) {}
        foreach item $items x $row($r,xs) {
            switch [lindex $item 0] {
                tap { lappend term($r,$sd) [list $rail($kind) $x tap] }
                dummy {
                    set d [sd_offset [lindex $item 2]]
                    lappend term($r,$sd) [list $rail($kind) [expr {$x - $d}] sd $x]
                    lappend term($r,$sd) [list $rail($kind) [expr {$x + $d}] sd $x]
                    lappend term($r,$g) [list $rail($kind) $x gate]
                }
                default {
                    lassign $item name w l gnet snet dnet
                    set d [sd_offset $l]
                    lappend term($r,$sd) [list $snet [expr {$x - $d}] sd $x]
                    lappend term($r,$sd) [list $dnet [expr {$x + $d}] sd $x]
                    lappend term($r,$g) [list $gnet $x gate]
                }
            }
        }
    }

    # channel membership
    set where [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        foreach s {0 1} {
            set list {}
            foreach t $term($r,$s) {
                set n [lindex $t 0]
                if {$n ni $list} { lappend list $n }
            }
            if {[dict exists $orders "$r,$s"]} {
                set chan($r,$s) [dict get $orders "$r,$s"]
                foreach n $list {
                    if {$n ni $chan($r,$s)} { error "$cell: channel $r,$s leaves out $n" }
                }
            } else {
                set chan($r,$s) [ordered $list $first]
            }
            foreach n $chan($r,$s) {
                dict lappend where [lindex [split $n @] 0] "$r,$s,$n"
                if {$n ni $list} { set shield($r,$s,$n) 1 }
            }
        }
    }
    foreach n $ports { if {![dict exists $where $n]} { error "$cell: port $n meets no device" } }

    # vertical positions
    for {set r 0} {$r < $nrows} {incr r} {
        set n0 [llength $chan($r,0)]
        set base [expr {$yy + $track(edge)}]
        for {set i 0} {$i < $n0} {incr i} {
            set ytrack($r,0,[lindex $chan($r,0) $i]) [expr {$base + $i * $track(pitch)}]
        }
        set yy [expr {$base + max($n0 - 1, 0) * $track(pitch) + $track(edge)}]
        set wmax $row($r,wmax)
        if {$row($r,up)} {
            set row($r,edge) [expr {$yy + 0.2 + $wmax}]
            set row($r,y0) $yy
            set yy [expr {$row($r,edge) + 0.55}]
        } else {
            set row($r,edge) [expr {$yy + 0.6}]
            set row($r,y0) $yy
            set yy [expr {$row($r,edge) + $wmax + 0.2}]
        }
        set row($r,y1) $yy
        set n1 [llength $chan($r,1)]
        set base [expr {$yy + $track(edge)}]
        for {set i 0} {$i < $n1} {incr i} {
            set ytrack($r,1,[lindex $chan($r,1) $i]) [expr {$base + $i * $track(pitch)}]
        }
        set yy [expr {$base + max($n1 - 1, 0) * $track(pitch) + $track(edge)}]
    }
    set height $yy

    # Metal3 columns. Nets in first take a column each, in that order ("-" is
    # an empty one), kept to themselves over the span of that group; the other
    # nets share a column where their spans lie 0.9 um or more apart.
    set column [dict create]
    foreach n [dict keys $where] {
        if {[llength [dict get $where $n]] < 2 && $n ni $ports} continue
        set ys {}
        foreach rsn [dict get $where $n] { lappend ys $ytrack($rsn) }
        set span_lo($n) [tcl::mathfunc::min {*}$ys]
        set span_hi($n) [expr {$n in $ports && $n ni $bottom ? $height + 0.5 : [tcl::mathfunc::max {*}$ys]}]
        if {$n in $bottom} { set span_lo($n) -0.5 }
    }
    set group {}
    foreach n $first {
        if {[info exists span_lo($n)] && $n ni {vdd vss}} { lappend group $span_lo($n) $span_hi($n) }
    }
    set slots {}
    if {$group ne ""} {
        set glo [tcl::mathfunc::min {*}$group]
        set ghi [tcl::mathfunc::max {*}$group]
        foreach n $first {
            if {$n ne "-" && ![info exists span_lo($n)]} continue
            if {$n ne "-"} { dict set column $n [expr {0.6 + [llength $slots] * $m3(pitch)}] }
            set lo [expr {$n eq "-" ? $glo : min($glo, $span_lo($n))}]
            set hi [expr {$n eq "-" ? $ghi : max($ghi, $span_hi($n))}]
            lappend slots [list $lo $hi]
        }
    }
    foreach n [lsort [dict keys $where]] {
        if {![info exists span_lo($n)] || [dict exists $column $n]} continue
        set lo $span_lo($n)
        set hi $span_hi($n)
        set pick -1
        for {set i 0} {$i < [llength $slots]} {incr i} {
            set free 1
            foreach {a b} [lindex $slots $i] { if {$lo < $b + 0.9 && $hi > $a - 0.9} { set free 0 } }
            if {$free} { set pick $i; break }
        }
        if {$pick < 0} {
            set pick [llength $slots]
            lappend slots {}
        }
        lset slots $pick [concat [lindex $slots $pick] $lo $hi]
        dict set column $n [expr {0.6 + $pick * $m3(pitch)}]
    }
    set width [expr {max($width, 0.6 + [llength $slots] * $m3(pitch))}]

    # devices; the generator cells come first, since making one changes the edit cell
    foreach spec $rows {
        lassign $spec kind items
        set fet [expr {$kind eq "n" ? "nfet" : "pfet"}]
        set side [expr {$kind eq "n" ? "top" : "bottom"}]
        foreach item $items {
            if {[lindex $item 0] eq "tap"} continue
            finger $fet [lindex $item 1] [lindex $item 2] $side
        }
    }
    load $cell -silent
    box values 0 0 0 0
    set k 0
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] kind items
        place_row $r $kind $row($r,up) $items $row($r,xs) $row($r,edge) $row($r,y0) $row($r,y1) $width 0
    }

    # straps from each terminal to its track
    for {set r 0} {$r < $nrows} {incr r} {
        foreach s {0 1} {
            foreach t $term($r,$s) {
                lassign $t n x what xc
                set yt $ytrack($r,$s,$n)
                switch $what {
                    tap { strap $x $tapy($r,$x) $yt 0 }
                    sd { strap $x $far($r,$xc) $yt 1 }
                    gate { strap $x $gate($r,$x) $yt 1 }
                }
                lappend span($r,$s,$n) $x
            }
        }
    }

    # tracks, and metal3 columns up to the top edge for ports
    foreach n [dict keys $where] {
        set ys {}
        foreach rsn [dict get $where $n] {
            lassign [split $rsn ,] r s tn
            set xs {}
            if {[info exists span($r,$s,$tn)]} { set xs $span($r,$s,$tn) }
            if {[info exists shield($r,$s,$tn)]} { lappend xs 0.3 [expr {$width - 0.3}] }
            set yt $ytrack($rsn)
            if {[dict exists $column $n]} {
                set xm [dict get $column $n]
                lappend xs $xm
                via2 $xm $yt
                lappend ys $yt
            }
            hwire m2 $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.37
        }
        if {[dict exists $column $n]} {
            set xm [dict get $column $n]
            if {$n in $ports} { lappend ys [expr {$n in $bottom ? -0.5 : $height + 0.5}] }
            vwire m3 $xm [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.38
        }
    }

    foreach n $ports {
        set xm [dict get $column $n]
        set yp [expr {$n in $bottom ? -0.5 : $height + 0.5}]
        label_at $n m3 $xm $yp
        set blockport($cell,$n) [list $xm $yp]
    }
    make_ports $ports
    finish_block $cell $width $height
}

# ---------------------------------------------------------------- ilm_wdriver
proc draw_wdriver {} {
    set n {
        {tap}
        {xn_inv 0.42 0.15 din din_n vss}
        {xn_d0 2 0.15 din_n vss s0}
        {xn_en0 2 0.15 wen s0 wd_bl}
        {xn_en1 2 0.15 wen wd_blb s1}
        {xn_d1 2 0.15 din s1 vss}
        {tap}
    }
    set p {
        {tap}
        {xp_inv 0.84 0.15 din din_n vdd}
        {xp_i0 0.42 0.15 wen vdd wd_bl}
        {xp_k0 0.84 0.15 wd_blb vdd wd_bl}
        {xp_k1 0.84 0.15 wd_bl wd_blb vdd}
        {xp_i1 0.42 0.15 wen vdd wd_blb}
        {tap}
    }
    draw_block ilm_wdriver [list [list n $n] [list p $p]] {wd_bl wd_blb din wen vdd vss}
}

# ---------------------------------------------------------------- ilm_sense
# The sense amplifier has a placement of its own. Its rows are drawn as in
# draw_block, but the channel between two rows is shared by both, each
# channel's track order is given by hand, and a track runs only over its own
# net's stretch. Nets in more than one channel take a metal3
# column in a given slot, only as long as needed. Dummies tie their gate to
# their source in metal1, so no rail track is needed on the gate side.

# Rows, bottom up: {kind gates items}, gates "up" or "down". Items as in
# draw_block, plus {space w}. Orders, one per channel bottom up: the slots of
# that channel, each a list of nets that share it. Columns: net and metal3
# slot. Ports: net and where it is labelled, at the top or bottom edge or
# (here) on its highest track. A pair on neighbouring slots gets the same
# stretch on both.
proc draw_rows {cell width rows orders columns ports pairs} {
    global m3 track blockport
    set rail(n) vss
    set rail(p) vdd
    set nrows [llength $rows]

    # x positions
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] kind gates items
        set row($r,up) [expr {$gates eq "up"}]
        set wmax 0.42
        set x 0.5
        set xs {}
        set prev ""
        foreach item $items {
            set what [lindex $item 0]
            if {$what eq "space"} {
                set x [expr {$x + [lindex $item 1]}]
                lappend xs {}
                continue
            }
            if {$what eq "tap"} {
                set hw 0.205
            } else {
                set hw [half_width [lindex $item 2]]
                set wmax [expr {max($wmax, [lindex $item 1])}]
            }
            if {$prev ne ""} {
                set gap [expr {($prev eq "tap" || $what eq "tap") ? 0.5 : 0.3}]
                set x [expr {$x + $gap + $hw}]
            } else {
                set x [expr {$x + $hw}]
            }
            lappend xs $x
            set x [expr {$x + $hw}]
            set prev $what
        }
        if {$x + 0.5 > $width + 0.01} { error "$cell: row $r is [format %.2f [expr {$x + 0.5}]] um wide" }
        set row($r,xs) $xs
        set row($r,wmax) $wmax
    }

    # terminals: channel r is below row r, r + 1 above it; side 0 comes from
    # the row below the channel, side 1 from the row above
    for {set c 0} {$c <= $nrows} {incr c} { set term($c) {} }
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] kind gates items
        set sdc [expr {$row($r,up) ? $r : $r + 1}]
        set gc [expr {$row($r,up) ? $r + 1 : $r}]
        set sds [expr {$sdc == $r}]
        set gs [expr {$gc == $r}]
        foreach item $items x $row($r,xs) {
            switch [lindex $item 0] {
                space {}
                tap { lappend term($sdc) [list $rail($kind) $x $sds tap $r $x] }
                dummy {
                    set d [sd_offset [lindex $item 2]]
                    lappend term($sdc) [list $rail($kind) [expr {$x - $d}] $sds sd $r $x]
                    lappend term($sdc) [list $rail($kind) [expr {$x + $d}] $sds sd $r $x]
                }
                default {
                    lassign $item name w l gnet snet dnet
                    set d [sd_offset $l]
                    lappend term($sdc) [list $snet [expr {$x - $d}] $sds sd $r $x]
                    lappend term($sdc) [list $dnet [expr {$x + $d}] $sds sd $r $x]
                    lappend term($gc) [list $gnet $x $gs gate $r $x]
                }
            }
        }
    }

    # slot of each terminal, and each track's stretch
    set partner [dict create]
    foreach pair $pairs {
        lassign $pair a b
        dict set partner $a $b
        dict set partner $b $a
    }
    for {set c 0} {$c <= $nrows} {incr c} {
        set order [lindex $orders $c]
        set nslot($c) [llength $order]
        set tterm($c) {}
        foreach t $term($c) {
            lassign $t n x side
            set i -1
            for {set k 0} {$k < $nslot($c)} {incr k} {
                if {$n in [lindex $order $k]} { set i $k }
            }
            if {$i < 0} { error "$cell: channel $c has no slot for $n" }
            lappend tterm($c) [concat $t $i]
            lappend reach($c,$i,$n) $x
        }
        for {set i 0} {$i < $nslot($c)} {incr i} {
            foreach n [lindex $order $i] {
                if {[dict exists $columns $n]} {
                    lappend reach($c,$i,$n) [expr {0.6 + [dict get $columns $n] * $m3(pitch)}]
                }
                if {![info exists reach($c,$i,$n)]} { error "$cell: $n has nothing in channel $c" }
            }
        }
        foreach pair $pairs {
            lassign $pair a b
            set ia -1
            set ib -1
            for {set i 0} {$i < $nslot($c)} {incr i} {
                if {$a in [lindex $order $i]} { set ia $i }
                if {$b in [lindex $order $i]} { set ib $i }
            }
            if {$ia < 0 || $ib < 0 || abs($ia - $ib) != 1} continue
            set xs [concat $reach($c,$ia,$a) $reach($c,$ib,$b)]
            set reach($c,$ia,$a) $xs
            set reach($c,$ib,$b) $xs
        }
    }

    # checks: nets sharing a slot lie 0.8 um apart, and a strap from below
    # never crosses one from above at the same place
    set faults {}
    for {set c 0} {$c <= $nrows} {incr c} {
        for {set i 0} {$i < $nslot($c)} {incr i} {
            set spans {}
            foreach n [lindex [lindex $orders $c] $i] {
                lappend spans [list [tcl::mathfunc::min {*}$reach($c,$i,$n)] [tcl::mathfunc::max {*}$reach($c,$i,$n)] $n]
            }
            set spans [lsort -real -index 0 $spans]
            for {set k 1} {$k < [llength $spans]} {incr k} {
                if {[lindex $spans $k 0] - [lindex $spans [expr {$k - 1}] 1] < 0.8} {
                    lappend faults "channel $c slot $i, [lindex $spans [expr {$k - 1}] 2] meets [lindex $spans $k 2]"
                }
            }
        }
        foreach a $tterm($c) {
            lassign $a na xa sa - - - ia
            if {$sa} continue
            foreach b $tterm($c) {
                lassign $b nb xb sb - - - ib
                if {!$sb || $na eq $nb} continue
                if {abs($xa - $xb) < 0.45 && $ia >= $ib} {
                    lappend faults "channel $c, $na from below at [format %.2f $xa] crosses $nb from above"
                }
            }
        }
    }
    if {$faults ne ""} { error "$cell: [join $faults {; }]" }

    # vertical positions
    set yy 0
    for {set c 0} {$c <= $nrows} {incr c} {
        set base [expr {$yy + $track(edge)}]
        for {set i 0} {$i < $nslot($c)} {incr i} { set yslot($c,$i) [expr {$base + $i * $track(pitch)}] }
        set yy [expr {$base + max($nslot($c) - 1, 0) * $track(pitch) + $track(edge)}]
        if {$c == $nrows} break
        set r $c
        set wmax $row($r,wmax)
        set row($r,y0) $yy
        if {$row($r,up)} {
            set row($r,edge) [expr {$yy + 0.2 + $wmax}]
            set yy [expr {$row($r,edge) + 0.55}]
        } else {
            set row($r,edge) [expr {$yy + 0.6}]
            set yy [expr {$row($r,edge) + $wmax + 0.2}]
        }
        set row($r,y1) $yy
    }
    set height $yy

    # devices; the generator cells come first, since making one changes the edit cell
    foreach spec $rows {
        lassign $spec kind gates items
        set fet [expr {$kind eq "n" ? "nfet" : "pfet"}]
        set side [expr {$gates eq "up" ? "top" : "bottom"}]
        foreach item $items {
            if {[lindex $item 0] in {tap space}} continue
            finger $fet [lindex $item 1] [lindex $item 2] $side
        }
    }
    load $cell -silent
    box values 0 0 0 0
    set k 0
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] kind gates items
        place_row $r $kind $row($r,up) $items $row($r,xs) $row($r,edge) $row($r,y0) $row($r,y1) $width 1
    }

    # straps to the tracks
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach t $tterm($c) {
            lassign $t n x side what r xc i
            set yt $yslot($c,$i)
            switch $what {
                tap { strap $x $tapy($r,$x) $yt 0 }
                sd { strap $x $far($r,$xc) $yt 1 }
                gate { strap $x $gate($r,$x) $yt 1 }
            }
        }

        # straps of one net that land side by side on a track are joined,
        # since their via pads alone would leave a notch
        foreach a $tterm($c) {
            foreach b $tterm($c) {
                if {[lindex $a 0] ne [lindex $b 0] || [lindex $a 6] != [lindex $b 6]} continue
                set dx [expr {[lindex $b 1] - [lindex $a 1]}]
                if {$dx > 0 && $dx < 0.45} { hwire m1 $yslot($c,[lindex $a 6]) [lindex $a 1] [lindex $b 1] 0.32 }
            }
        }
    }

    # tracks, and metal3 columns through every track of their net
    for {set c 0} {$c <= $nrows} {incr c} {
        for {set i 0} {$i < $nslot($c)} {incr i} {
            foreach n [lindex [lindex $orders $c] $i] {
                set xs $reach($c,$i,$n)
                hwire m2 $yslot($c,$i) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.37
                if {[dict exists $columns $n]} {
                    set xm [expr {0.6 + [dict get $columns $n] * $m3(pitch)}]
                    via2 $xm $yslot($c,$i)
                    lappend ycol($n) $yslot($c,$i)
                }
            }
        }
    }
    foreach {n edge} $ports {
        set xm [expr {0.6 + [dict get $columns $n] * $m3(pitch)}]
        switch $edge {
            top { set yp [expr {$height + 0.5}] }
            bottom { set yp -0.5 }
            default { set yp [tcl::mathfunc::max {*}$ycol($n)] }
        }
        lappend ycol($n) $yp
        set blockport($cell,$n) [list $xm $yp]
    }
    foreach n [dict keys $columns] {
        set xm [expr {0.6 + [dict get $columns $n] * $m3(pitch)}]
        set lo [tcl::mathfunc::min {*}$ycol($n)]
        set hi [tcl::mathfunc::max {*}$ycol($n)]
        if {$hi - $lo < 0.3} { pad m3 $xm $lo 0.5 } else { vwire m3 $xm $lo $hi 0.38 }
    }
    set names {}
    foreach {n edge} $ports {
        label_at $n m3 {*}$blockport($cell,$n)
        lappend names $n
    }
    make_ports $names
    finish_block $cell $width $height
}

# Rows, bottom up: the PMOS and NMOS of the output latch, the set and reset
# inverters with the StrongARM's reset devices and PMOS latch, the NMOS latch
# with the tail, the input pair and the clamps. The NMOS latch lies right
# under the input pair, finger for finger, so that each latch source meets its
# input drain in the channel between them, and the PMOS latch right under the
# NMOS latch, so that their gates meet. The inputs stay in the top channel.
proc draw_sense {} {
    set in_a {xn_in_bl 4 0.3 sa_bl tail drain_bl}
    set in_b {xn_in_blb 4 0.3 sa_blb drain_blb tail}
    set in_b2 {xn_in_blb 4 0.3 sa_blb tail drain_blb}
    set in_a2 {xn_in_bl 4 0.3 sa_bl drain_bl tail}
    set inputs [list {space 2.18} {tap} {dummy 4 0.3} $in_a $in_b $in_b2 $in_a2 {dummy 4 0.3} {tap}]

    set clamps [list {space 2.63} {tap} {dummy 1.5 0.15} \
        {xp_clamp_bl 1.5 0.15 clamp_n vdd sa_bl} {xp_clamp_blb 1.5 0.15 clamp_n sa_blb vdd} \
        {xp_clamp_blb 1.5 0.15 clamp_n vdd sa_blb} {xp_clamp_bl 1.5 0.15 clamp_n sa_bl vdd} \
        {dummy 1.5 0.15}]

    set nlatch [list {space 1.15} {tap} {xn_tail 2 0.15 sae vss tail} {dummy 2 0.3} \
        {xn_latch_bl 2 0.3 reset_n set_n drain_bl} {xn_latch_blb 2 0.3 set_n drain_blb reset_n} \
        {xn_latch_blb 2 0.3 set_n reset_n drain_blb} {xn_latch_bl 2 0.3 reset_n drain_bl set_n} \
        {dummy 2 0.3} {xn_tail 2 0.15 sae tail vss} {tap}]

    set platch [list {xp_reset_bl 1 0.15 sae vdd drain_bl} {xp_reset_set 1 0.15 sae vdd set_n} \
        {xp_set 1.5 0.15 set_n vdd set} {dummy 0.75 0.3} \
        {xp_latch_bl 0.75 0.3 reset_n vdd set_n} {xp_latch_blb 0.75 0.3 set_n reset_n vdd} \
        {xp_latch_blb 0.75 0.3 set_n vdd reset_n} {xp_latch_bl 0.75 0.3 reset_n set_n vdd} \
        {dummy 0.75 0.3} {xp_reset 1.5 0.15 reset_n reset vdd} \
        {xp_reset_reset 1 0.15 sae reset_n vdd} {xp_reset_blb 1 0.15 sae drain_blb vdd} {tap}]

    set nout {
        {tap}
        {xn_set 1 0.15 set_n vss set} {xn_qn_a 1 0.15 set q_n vss} {xn_qn_b 1 0.15 q vss q_n}
        {xn_out 1.5 0.15 q_n dout vss} {xn_q_b 1 0.15 q_n vss q} {xn_q_a 1.5 0.15 reset q vss}
        {space 3} {xn_reset 1 0.15 reset_n vss reset}
    }
    set pout {
        {tap}
        {xp_q_b 2 0.15 q_n q q_mid} {xp_out 1.5 0.15 q_n vdd dout} {xp_out 1.5 0.15 q_n dout vdd}
        {xp_qn_a 2 0.15 set vdd qn_mid} {xp_qn_b 2 0.15 q qn_mid q_n}
        {xp_qn_b 2 0.15 q q_n qn_mid} {xp_qn_a 2 0.15 set qn_mid vdd}
        {xp_q_a 2 0.15 reset vdd q_mid}
    }
    # Each pair's slots are mirrored, so that a net beside one side has its
    # counterpart beside the other (set beside set_n, reset beside reset_n).
    set orders {
        {qn_mid q_mid q_n q dout vdd}
        {q q_n {set reset} dout vss}
        {q q_n set set_n {drain_bl drain_blb} reset_n reset vdd}
        {set_n reset_n {} sae}
        {set_n drain_bl drain_blb reset_n {} tail vss}
        {sa_bl sa_blb {} vdd}
        {clamp_n}
    }
    set columns {
        sae 0 clamp_n 5 sa_bl 7 sa_blb 8
        drain_bl 6 set_n 7 reset_n 8 drain_blb 9
        set 3 reset 11 q 4 q_n 5 dout 6
        vss 15 vdd 16
    }
    draw_rows ilm_sense 14.88 [list [list p up $pout] [list n up $nout] [list p up $platch] \
                                   [list n down $nlatch] [list n up $inputs] [list p up $clamps]] \
        $orders $columns {sa_bl here sa_blb here sae here clamp_n here dout bottom vdd top vss top} \
        {{sa_bl sa_blb} {drain_bl drain_blb} {set_n reset_n}}
}

# ---------------------------------------------------------------- ilm_column
# The cell stack on top, then the precharge and the two mux legs side by side,
# a channel of metal3 tracks for the nets they share with the periphery, the
# sense amplifier, and the write driver at the bottom. Read-side mux pins drop
# on metal2 and write-side pins on metal1, so the read tracks sit above the
# write tracks. The periphery's ports come up on metal4; the write driver's
# pass over the sense amplifier, which has no metal4.

proc draw_column {} {
    global dice y blockport
    set H $dice(height)
    set W $dice(width)
    load ilm_column -silent
    box values 0 0 0 0

    box position 0 0
    getcell ilm_cells child 0 0
    identify xcells
    set pre(x) -0.76
    set pre(y) -2.0
    box position [um $pre(x)] [um $pre(y)]
    getcell ilm_precharge child 0 0
    identify xpre0
    set mux(0) -0.48
    set mux(1) 4.02
    set ymux -4.3
    foreach k {0 1} {
        box position [um $mux($k)] [um $ymux]
        getcell ilm_colmux child 0 0
        identify xmux$k
    }
    rect nwell -1.06 -5.15 7.82 -3.0

    # periphery below the track channel
    set top -13.0
    lassign $blockport(ilm_sense,size) wsa hsa
    lassign $blockport(ilm_wdriver,size) wwd hwd
    set origin(ilm_sense) [list -1.5 [expr {$top - $hsa}]]

    # the write driver's metal4 passes the sense amplifier's port vias 0.7 um clear
    set taken {}
    foreach n {sa_bl sa_blb vdd vss} { lappend taken [expr {-1.5 + [lindex $blockport(ilm_sense,$n) 0]}] }
    for {set step 0} {$step < 400} {incr step} {
        set xw [expr {-1.0 + 0.05 * $step}]
        set clear 1
        foreach n {wd_bl wd_blb vdd vss} {
            set xx [expr {$xw + [lindex $blockport(ilm_wdriver,$n) 0]}]
            foreach xt $taken { if {abs($xx - $xt) < 0.7} { set clear 0 } }
        }
        if {$clear} break
    }
    if {!$clear} { error "ilm_column: no place for the write driver's metal4" }
    set origin(ilm_wdriver) [list $xw [expr {$top - $hsa - 2.5 - $hwd}]]
    foreach cell {ilm_sense ilm_wdriver} inst {xsa xwd} {
        lassign $origin($cell) ox oy
        box position [um $ox] [um $oy]
        getcell $cell child 0 0
        identify $inst
    }

    # bitlines from the stack to the precharge and the mux
    set xbl [expr {$dice(x0) - 0.66}]
    set xblb [expr {$dice(x0) + $dice(pitch) - 0.66}]
    set pre_blb [expr {$pre(x) + 2.0}]
    set mux_blb [expr {$mux(0) + 2.28}]
    vwire m3 $xbl 0 [expr {$ymux - 1.0}] 0.3
    vwire m3 $xblb 0 -1.0 0.3
    hwire m3 -1.0 $xblb $pre_blb 0.3
    vwire m3 $pre_blb -1.0 [expr {$ymux + 0.2}] 0.3
    hwire m3 [expr {$ymux + 0.2}] $pre_blb $mux_blb 0.3
    vwire m3 $mux_blb [expr {$ymux + 0.2}] [expr {$ymux - 1.0}] 0.3

    # supplies: vss down the left, vdd down the right, the precharge rail across
    set xvss -1.5
    set xvdd [expr {$W + 0.6}]
    hwire m1 0 $xvss -0.4 0.34
    hwire m1 [expr {$pre(y) - 0.9}] [expr {$pre(x) + 3.7}] $xvdd 0.34

    # track channel
    set tracks {sa_bl vdd sa_blb wd_bl vss wd_blb}
    set i 0
    foreach n $tracks {
        set yt($n) [expr {-7.4 - 0.85 * $i}]
        set span($n) {}
        incr i
    }
    foreach k {0 1} {
        set x0 $mux($k)
        foreach {n dx dy layer} {sa_bl 0.28 0 m2 sa_blb 2.72 0 m2 vdd 3.4 0 m2
                                 wd_bl 0.28 -2 m1 wd_blb 2.72 -2 m1 vss 3.4 -2 m1} {
            set xx [expr {$x0 + $dx}]
            set yp [expr {$ymux + $dy}]
            if {$layer eq "m2"} {
                via1 $xx $yp
                vwire m2 $xx $yp $yt($n) 0.2
            } else {
                vwire m1 $xx $yp $yt($n) 0.23
                via1 $xx $yt($n)
            }
            via2 $xx $yt($n)
            lappend span($n) $xx
        }
    }
    vwire m1 $xvss 0 $yt(vss) 0.23
    vwire m1 $xvdd $H $yt(vdd) 0.23
    foreach {n xx} [list vss $xvss vdd $xvdd] {
        via1 $xx $yt($n)
        via2 $xx $yt($n)
        lappend span($n) $xx
    }

    # periphery ports up to the tracks on metal4
    foreach {cell n} {ilm_sense sa_bl ilm_sense sa_blb ilm_sense vdd ilm_sense vss
                      ilm_wdriver wd_bl ilm_wdriver wd_blb ilm_wdriver vdd ilm_wdriver vss} {
        lassign $origin($cell) ox oy
        lassign $blockport($cell,$n) px py
        set xx [expr {$ox + $px}]
        set yp [expr {$oy + $py}]
        via3 $xx $yp
        vwire m4 $xx $yp $yt($n) 0.3
        via3 $xx $yt($n)
        lappend span($n) $xx
    }
    foreach n $tracks {
        hwire m3 $yt($n) [tcl::mathfunc::min {*}$span($n)] [tcl::mathfunc::max {*}$span($n)] 0.5
    }

    # port labels
    for {set r 0} {$r < 8} {incr r} {
        foreach {net local} [list rwl$r rwl wwl$r wwl rwlx$r rwlx wwlx$r wwlx] {
            set yy [expr {$r % 2 ? ($r + 1) * $H - $y($local) : $r * $H + $y($local)}]
            label_at $net m4 0.3 $yy
        }
    }
    set ygate [expr {$ymux + 0.82}]
    set ysel [expr {$ymux - 2.0 + 0.775}]
    label_at bl1 m3 [expr {$mux(1) + 0.72}] [expr {$ymux - 1.0}]
    label_at blb1 m3 [expr {$mux(1) + 2.28}] [expr {$ymux - 1.0}]
    label_at pre_n m1 [expr {$pre(x) + 1.0}] [expr {$pre(y) + 0.82}]
    label_at rcol1_n m1 [expr {$mux(1) + 1.5}] $ygate
    label_at rcol0_n m1 [expr {$mux(0) + 1.5}] $ygate
    label_at wcol1 m1 [expr {$mux(1) + 1.5}] $ysel
    label_at wcol0 m1 [expr {$mux(0) + 1.5}] $ysel
    foreach {cell n} {ilm_wdriver wen ilm_wdriver din ilm_sense sae ilm_sense clamp_n ilm_sense dout} {
        lassign $origin($cell) ox oy
        lassign $blockport($cell,$n) px py
        label_at $n m3 [expr {$ox + $px}] [expr {$oy + $py}]
    }
    label_at vdd m1 $xvdd [expr {$H / 2.}]
    label_at vss m1 $xvss -1.0

    set ports {}
    foreach p {rwl wwl rwlx wwlx} { for {set r 7} {$r >= 0} {incr r -1} { lappend ports $p$r } }
    lappend ports bl1 blb1 pre_n rcol1_n rcol0_n wcol1 wcol0 wen din sae clamp_n dout vdd vss
    make_ports $ports
    save ilm_column
    select top cell
    puts "ilm_column drawn, [box width] x [box height] internal units"
}

draw_dice
draw_cells
draw_precharge
draw_colmux
draw_wdriver
draw_sense
draw_column
foreach cell {ilm_dice ilm_cells ilm_precharge ilm_colmux ilm_wdriver ilm_sense ilm_column} {
    load $cell
    gds write $out/$cell.gds
}
quit -noprompt
