# moltro drawn core

# Device sizes: width of a finger um, length um, fingers (resistor: width, total length, segments;
# capacitor: width, length). ring.pd and ring.nd are the mirror's diodes and its VBN copy, drawn in
# the ring's source rows as three chains of three of the sources' unit in series, nine fingers.
array set size {
    sensor.p    {20 0.35 24}
    sensor.nl   {2.03 16 1}
    sensor.nn   {0.92 20 1}
    mirror.inv  {0.42 0.15 1}
    mirror.vi   {2 1 1}
    mirror.r1   {0.35 40 1}
    mirror.envi {2 0.15 1}
    mirror.rs   {0.35 70 2}
    mirror.ens  {0.42 6 1}
    ring.inv    {0.42 0.15 1}
    ring.sp     {8 1 1}
    ring.pd     {8 1 9}
    ring.ip     {1.68 0.5 1}
    ring.in     {1.68 0.5 1}
    ring.sn     {4 1 1}
    ring.nd     {4 1 9}
    ring.ep     {0.42 0.15 1}
    ring.en     {1.68 0.15 1}
    ring.hold   {0.42 0.15 1}
    ring.cap    {2.41 2.41}
    buffer.p1   {0.84 0.15 1}
    buffer.n1   {0.42 0.15 1}
    buffer.p2   {1.68 0.15 1}
    buffer.n2   {0.84 0.15 1}
}

snap internal
proc u {x} {return [expr {round($x * 200)}]}
proc paintbox {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}
proc bbox_of {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return [lmap v $found {expr {$v / 200.0}}]
}

# Draw one device into its own cell and return its terminals in um
proc device {cell model key side kind} {
    global size
    lassign $size($key) w l fingers
    if {$kind eq "dummy"} {set fingers 1}
    set gates_top [expr {$side eq "up"}]
    load $cell
    if {[string match res_* $model]} {
        set segment [expr {$l / $fingers}]
        set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list l $segment nx $fingers guard 0]]
        sky130::sky130_fd_pr__${model}_draw $params
        select top cell
        lassign [box values] x0 y0 x1 y1
        lassign [bbox_of xpolycontact $x0 1 $x1 $y1] cx0 ty0 cx1 ty1
        lassign [bbox_of xpolycontact $x0 $y0 $x1 -1] - by0 - by1
        set pitch [expr {$fingers > 1 ? ($cx1 - $cx0 - $w) / ($fingers - 1) : 0}]
        set xs {}
        for {set k 0} {$k < $fingers} {incr k} {lappend xs [expr {$cx0 + $w / 2 + $k * $pitch}]}
        # Join the segments in series, bottom then top
        for {set k 0} {$k < $fingers - 1} {incr k} {
            set xa [lindex $xs $k]
            set xb [lindex $xs [expr {$k + 1}]]
            if {$k % 2 == 0} {set ya $by0; set yb $by1} else {set ya $ty0; set yb $ty1}
            paintbox m1 [expr {$xa - 0.125}] $ya [expr {$xb + 0.125}] $yb
        }
        set gates [list [lindex $xs 0] [lindex $xs end]]
        return [dict create bbox [lmap v [list $x0 $y0 $x1 $y1] {expr {$v / 200.0}}] \
            stripes {} cy {0 0} gates $gates gy [list $ty0 $ty1] resistor 1 \
            by [expr {$fingers % 2 ? [list $by0 $by1] : [list $ty0 $ty1]}]]
    }
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $fingers guard 0 topc $gates_top botc [expr {!$gates_top}]]]
    # Leave a bare device's stripes in li: metal 1 along them doubles their wiring capacitance
    if {$kind eq "bare"} {set params [dict merge $params {viasrc 0 viadrn 0 diffcov 40}]}
    sky130::sky130_fd_pr__${model}_draw $params
    select top cell
    lassign [box values] x0 y0 x1 y1
    switch -glob $model {
        pfet* {set contact pdiffc}
        nfet_05v0* {set contact mvndiffc}
        default {set contact ndiffc}
    }
    lassign [bbox_of $contact $x0 $y0 $x1 $y1] cx0 cy0 cx1 cy1
    lassign [bbox_of [string range $contact 0 end-1] $x0 $y0 $x1 $y1] - dy0 - dy1
    lassign [bbox_of polycont $x0 $y0 $x1 $y1] - gy0 - gy1
    set pitch [expr {($cx1 - $cx0 - 0.17) / $fingers}]
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$cx0 + 0.085 + $k * $pitch}]
        if {$k < $fingers} {lappend gates [expr {$cx0 + 0.085 + ($k + 0.5) * $pitch}]}
    }
    lassign [bbox_of polycont $x0 $y0 $x1 $y1] px0 py0 px1 py1
    return [dict create bbox [lmap v [list $x0 $y0 $x1 $y1] {expr {$v / 200.0}}] \
        stripes $stripes cy [list $cy0 $cy1] gates $gates gy [list $gy0 $gy1] resistor 0 \
        ends [list $dy0 $dy1] \
        pad [list [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]]]
}

# Paint a tap stack from a ring's li up to a rail's m2
proc tie {x y} {
    paintbox mcon [expr {$x - 0.085}] [expr {$y - 0.13}] [expr {$x + 0.085}] [expr {$y + 0.13}]
    paintbox m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paintbox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a device with the diffusion edge on its gates' side at y, record its terminals in um
proc put {cell dev model key x y side nets {kind {}}} {
    global at
    set d [device ${cell}_$dev $model $key $side $kind]
    lassign [dict get $d ends] e0 e1
    set oy [expr {$side eq "up" ? $y - $e1 : $y - $e0}]
    load $cell
    box values [u $x] [u $oy] [u $x] [u $oy]
    getcell ${cell}_$dev child 0 0
    lassign [dict get $d pad] p0 q0 p1 q1
    set pad [list [expr {$x + $p0}] [expr {$oy + $q0}] [expr {$x + $p1}] [expr {$oy + $q1}]]
    paintbox m1 {*}$pad
    lassign [dict get $d cy] c0 c1
    set terms [dict create ends [list [expr {$oy + $e0}] [expr {$oy + $e1}]] pad $pad \
        contacts [list [expr {$oy + $c0}] [expr {$oy + $c1}]] bare [expr {$kind eq "bare"}]]
    lassign $nets left right
    set k 0
    foreach s [dict get $d stripes] {
        dict lappend terms [expr {$k % 2 ? $right : $left}] [expr {$x + $s}]
        incr k
    }
    dict set at $dev $terms
}
proc stripes {dev net} {global at; return [dict get $at $dev $net]}
proc ends {dev} {global at; return [dict get $at $dev ends]}
proc contacts {dev} {global at; return [dict get $at $dev contacts]}
proc pad {dev} {global at; return [dict get $at $dev pad]}

# Paint an m1 path down or up from (x0, y0) to ymid, across, and on to (x1, y1)
proc link {x0 y0 x1 y1 ymid} {
    paintbox m1 [expr {$x0 - 0.115}] $y0 [expr {$x0 + 0.115}] [expr {$ymid - 0.115}]
    paintbox m1 [expr {min($x0, $x1) - 0.115}] [expr {$ymid - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$ymid + 0.115}]
    paintbox m1 [expr {$x1 - 0.115}] $ymid [expr {$x1 + 0.115}] $y1
}

# Drop from metal 1 to a bare stripe's li at its end, the stripe lying towards dir
proc drop {x end dir} {
    paintbox m1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] [expr {$end + $dir * 0.32}]
    paintbox mcon [expr {$x - 0.085}] [expr {$end + $dir * 0.06}] [expr {$x + 0.085}] [expr {$end + $dir * 0.23}]
}

# Paint a via1 on a landing of m1 and a strip of m2 between two points at one height
proc via1 {x y} {
    # Centre on the 0.01 um grid: a via narrower than 0.26 um gets no cut
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    paintbox m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paintbox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc hop {x0 x1 y} {
    via1 $x0 $y
    via1 $x1 $y
    paintbox m2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}
proc pin {net index layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    label $net c $layer
    port make $index
}

# Place a resistor with its top at y and its first head at x, record its two heads in um
proc put_resistor {cell dev key x y nets} {
    global at
    set d [device ${cell}_$dev res_high_po_0p35 $key up {}]
    lassign [dict get $d bbox] - - - y1
    lassign [dict get $d gates] first last
    set oy [expr {$y - $y1}]
    set x [expr {$x - $first}]
    load $cell
    box values [u $x] [u $oy] [u $x] [u $oy]
    getcell ${cell}_$dev child 0 0
    lassign [dict get $d gy] t0 t1
    lassign [dict get $d by] b0 b1
    dict set at $dev [dict create [lindex $nets 0] [list [expr {$x + $first}] [expr {$oy + ($t0 + $t1) / 2}]] \
        [lindex $nets 1] [list [expr {$x + $last}] [expr {$oy + ($b0 + $b1) / 2}]]]
}
proc head {dev net} {global at; return [dict get $at $dev $net]}

# Join a PMOS's and an NMOS's gates across the well edge, and their drains by a column beside the gates
proc pair {p n net side clear} {
    global gate column column_low column_high
    lassign [pad $p] a0 b0 a1
    lassign [pad $n] - - - c1
    set gate($p) [expr {($a0 + $a1) / 2}]
    paintbox m1 [expr {$gate($p) - 0.13}] $c1 [expr {$gate($p) + 0.13}] $b0
    if {$side == 0} return
    set edge [expr {$side > 0 ? $a1 + $clear : $a0 - $clear}]
    set outer [expr {$edge + $side * 0.26}]
    set column($net) [expr {$edge + $side * 0.13}]
    # Reach a bare stripe where its li begins
    global at
    set bare [dict get $at $p bare]
    set which [expr {$bare ? "contacts" : "ends"}]
    set yn [expr {[lindex [$which $n] 1] + ($bare ? 0.06 : 0)}]
    set yp [expr {[lindex [$which $p] 0] - ($bare ? 0.06 : 0)}]
    paintbox m1 $edge $yn $outer $yp
    set column_low($net) $yn
    set column_high($net) $yp
    # Widen each end over its drain stripe, so that no neck narrower than a stripe joins them
    set stripe [lindex [stripes $p $net] 0]
    foreach y [list $yn $yp] inward {-0.23 0.23} {
        paintbox m1 [expr {$stripe - $side * 0.115}] $y $outer [expr {$y + $inward}]
        if {$bare} {drop $stripe $y [expr {$inward > 0 ? 1 : -1}]}
    }
}

# Tie a dummy's gate to its stripes over the end where its gate contacts lie
proc tie_dummy {dev net side} {
    set xs [stripes $dev $net]
    lassign [pad $dev] - b0 - b1
    lassign [ends $dev] e0 e1
    paintbox m1 [expr {[lindex $xs 0] - 0.115}] [expr {$side eq "up" ? $e1 : $b0}] \
        [expr {[lindex $xs end] + 0.115}] [expr {$side eq "up" ? $b1 : $e0}]
}

# Name the stripes of n chains of n fingers in series: the outer and inner nets in turn at the
# chains' ends, and the joins inside each chain left unnamed
proc series {dev outer inner n} {
    global at
    set xs [lsort -real [concat [dict get $at $dev $outer] [dict get $at $dev $inner]]]
    set ends($outer) {}
    set ends($inner) {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend ends([expr {$k % 2 ? $inner : $outer}]) [lindex $xs [expr {$k * $n}]]
    }
    dict set at $dev $outer $ends($outer)
    dict set at $dev $inner $ends($inner)
}

# Join a diode's drain stripe to its gate contacts
proc diode {dev net side} {
    set x [lindex [stripes $dev $net] end]
    lassign [pad $dev] a0 b0 a1 b1
    lassign [ends $dev] e0 e1
    paintbox m1 [expr {($a0 + $a1) / 2}] [expr {$side eq "up" ? $e1 : $b0}] \
        [expr {$x + 0.115}] [expr {$side eq "up" ? $b1 : $e0}]
}

# Lay the n-well from its edge up with its ring, and the substrate ring round the cell
proc enclose {well} {
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] bx0 by0 bx1 by1
    set nx0 [expr {$bx0 - 0.8}]
    set nx1 [expr {$bx1 + 0.8}]
    paintbox nwell $nx0 $well $nx1 [expr {$by1 + 0.6}]
    box values [u $nx0] [u $well] [u $nx1] [u [expr {$by1 + 0.6}]]
    sky130::nwell_draw
    set px0 [expr {$nx0 - 1.3}]
    set px1 [expr {$nx1 + 1.3}]
    box values [u $px0] [u [expr {$by0 - 0.9}]] [u $px1] [u [expr {$by1 + 1.9}]]
    sky130::subconn_guard_draw
    return [list $nx0 $nx1 $px0 $px1]
}

# Run a rail on metal 2 between two ring sides, with a via on each stripe of its net
proc rail {net index y x0 x1 devices} {
    tie $x0 $y
    tie $x1 $y
    foreach dev $devices {foreach x [stripes $dev $net] {via1 $x $y}}
    paintbox m2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
    if {$index > 0} {pin $net $index metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]}
}

# Print a cell's size
proc report {cell} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "layout: $cell [format %.2f [expr {($x1 - $x0) / 200.0}]] x [format %.2f [expr {($y1 - $y0) / 200.0}]] um"
}

# Paint a via stack from a landing of m1 up to m4, each via a step above the last
proc stack {x y {step 0.5}} {
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    via1 $x $y
    paintbox m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + $step + 0.2}]
    paintbox via2 [expr {$x - 0.14}] [expr {$y + $step - 0.14}] [expr {$x + 0.14}] [expr {$y + $step + 0.14}]
    paintbox m3 [expr {$x - 0.2}] [expr {$y + $step - 0.2}] [expr {$x + 0.2}] [expr {$y + 2 * $step + 0.2}]
    # Draw via3 0.32 um wide: narrower gets no cut
    paintbox via3 [expr {$x - 0.16}] [expr {$y + 2 * $step - 0.16}] [expr {$x + 0.16}] [expr {$y + 2 * $step + 0.16}]
    paintbox m4 [expr {$x - 0.2}] [expr {$y + 2 * $step - 0.2}] [expr {$x + 0.2}] [expr {$y + 2 * $step + 0.2}]
}

# Paint a via stack from a landing of m1 up to m3, the via2 a step above the via1
proc stack3 {x y step} {
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    via1 $x $y
    paintbox m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + $step + 0.2}]
    paintbox via2 [expr {$x - 0.14}] [expr {$y + $step - 0.14}] [expr {$x + 0.14}] [expr {$y + $step + 0.14}]
    paintbox m3 [expr {$x - 0.2}] [expr {$y + $step - 0.2}] [expr {$x + 0.2}] [expr {$y + $step + 0.2}]
}

# Draw a MIM capacitor into its own cell and return its plate's box, contact end up, in um
proc capacitor {cell key} {
    global size
    lassign $size($key) w l
    load $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l ccov 10]]
    select top cell
    lassign [box values] x0 y0 x1 y1
    lassign [bbox_of mimcap $x0 $y0 $x1 $y1] cx0 cy0 cx1 cy1
    # Turn by 270: x becomes y
    return [list [expr {-$cy1}] $cx0 [expr {-$cy0}] $cx1 [expr {-$y1 / 200.0}] [expr {$x0 / 200.0}] [expr {-$y0 / 200.0}] [expr {$x1 / 200.0}]]
}

# Ring: a column for each stage with its capacitor over its PMOS source, the EN buffer at the ends,
# and the bias diodes in the source rows between the stages
proc draw_ring {} {
    global at size gate column column_low column_high join
    set at {}
    set cell core_ring
    lassign [capacitor core_ring_cap ring.cap] px0 py0 px1 py1 bx0 by0 bx1 by1
    set cap_width [expr {$bx1 - $bx0}]
    # Space the stages by the widest stage device, or by the capacitors of stages 1 and 3
    set widest 0
    foreach key {ring.sp ring.ip ring.in ring.sn} {
        lassign $size($key) w l fingers
        set widest [expr {max($widest, $fingers * ($l + 0.29) + 0.29)}]
    }
    # Columns: dummy, stage 1, VBP diode, stage 2, VBN copy, stage 3, dummy, 1 um apart
    lassign $size(ring.pd) - lpd fpd
    set wide [expr {$fpd * ($lpd + 0.29) + 0.29}]
    set step [expr {$widest / 2 + 1.0 + $wide / 2}]
    set xe 0.0
    set xs(1) [expr {$xe + $widest + 1.0}]
    set xd [expr {$xs(1) + $step}]
    set xs(2) [expr {$xd + $step}]
    set xc [expr {$xs(2) + $step}]
    set xs(3) [expr {$xc + $step}]
    set xh [expr {$xs(3) + $widest + 1.0}]
    set side_step [expr {max(1.2, $widest / 2 + 0.75)}]
    set xi [expr {$xh + $side_step}]
    set xa [expr {$xe - $side_step}]
    lassign $size(ring.sp) wsp
    lassign $size(ring.ip) wip
    lassign $size(ring.in) win
    lassign $size(ring.sn) wsn

    # Rows from the top: sources, switches, well edge, switches, sources
    set top_p 0.0
    set top_ip [expr {-$wsp - 0.6}]
    set bottom_ip [expr {$top_ip - $wip}]
    set well [expr {$bottom_ip - 0.7}]
    set top_in [expr {$bottom_ip - 1.35}]
    set top_n [expr {$top_in - $win - 0.6}]
    set bottom_n [expr {$top_n - $wsn}]

    # Place the PMOS sources, the VBP diode and its VBN copy in one row between dummies, gates up
    put $cell dpl pfet_01v8_lvt ring.sp $xe $top_p up {VDD VDD} dummy
    foreach k {1 2 3} {put $cell sp$k pfet_01v8_lvt ring.sp $xs($k) $top_p up [list VDD p$k]}
    put $cell pd pfet_01v8_lvt ring.pd $xd $top_p up {VDD VBP}
    put $cell pc pfet_01v8_lvt ring.pd $xc $top_p up {VDD VBN}
    series pd VDD VBP 3
    series pc VDD VBN 3
    put $cell dpr pfet_01v8_lvt ring.sp $xh $top_p up {VDD VDD} dummy
    # Place the PMOS switches, the EN pull-up and the EN buffer's PMOS, gates down
    put $cell enlp pfet_01v8 ring.inv $xa $bottom_ip down {VDD enl}
    put $cell ep1 pfet_01v8 ring.ep $xe $bottom_ip down {VDD n1out}
    put $cell ip1 pfet_01v8_lvt ring.ip $xs(1) $bottom_ip down {p1 n1out} bare
    put $cell ip2 pfet_01v8_lvt ring.ip $xs(2) $bottom_ip down {p2 OUT} bare
    put $cell ip3 pfet_01v8_lvt ring.ip $xs(3) $bottom_ip down {p3 n3out} bare
    put $cell enbp pfet_01v8 ring.inv $xi $bottom_ip down {enb VDD}
    # Place the NMOS switches, the EN series device, hold and the EN buffer's NMOS, gates up
    put $cell enln nfet_01v8 ring.inv $xa $top_in up {VSS enl}
    put $cell en1 nfet_01v8 ring.en $xe $top_in up {n1 m1}
    put $cell in1 nfet_01v8_lvt ring.in $xs(1) $top_in up {m1 n1out} bare
    put $cell in2 nfet_01v8_lvt ring.in $xs(2) $top_in up {n2 OUT} bare
    put $cell in3 nfet_01v8_lvt ring.in $xs(3) $top_in up {n3 n3out} bare
    put $cell hold nfet_01v8 ring.hold $xh $top_in up {OUT VSS}
    put $cell enbn nfet_01v8 ring.inv $xi $top_in up {enb VSS}
    # Place the NMOS sources and the VBN diode in one row between dummies, gates down: the diode
    # under the copy, and a dummy of the sources' size under the VBP diode
    put $cell dnl nfet_01v8 ring.sn $xe $bottom_n down {VSS VSS} dummy
    foreach k {1 2 3} {put $cell sn$k nfet_01v8 ring.sn $xs($k) $bottom_n down [list VSS n$k]}
    put $cell dnm nfet_01v8 ring.nd $xd $bottom_n down {VSS VSS}
    put $cell nd nfet_01v8 ring.nd $xc $bottom_n down {VSS VBN}
    series nd VSS VBN 3
    put $cell dnr nfet_01v8 ring.sn $xh $bottom_n down {VSS VSS} dummy
    load $cell

    # Join the source gates to VBP along the PMOS row
    lassign [pad sp1] a0 b0
    lassign [pad sp3] - - a1 b1
    paintbox m1 $a0 $b0 $a1 $b1
    pin VBP 1 metal1 $a0 $b0 $a1 $b1
    # Join the NMOS gates to VBN from stage 2 to stage 3, and hop stage 1's over the middle dummy
    lassign [pad sn2] a0 b0
    lassign [pad sn3] - - a1 b1
    paintbox m1 $a0 $b0 $a1 $b1
    pin VBN 2 metal1 $a0 $b0 $a1 $b1
    set y [expr {round(($b0 + $b1) / 2 * 100) / 100.0}]
    # Land on a gate, where no stripe ends above the pad
    set right [expr {([lindex [stripes sn1 n1] 0] + [lindex [stripes sn1 VSS] end]) / 2}]
    set left [expr {([lindex [stripes sn2 n2] 0] + [lindex [stripes sn2 VSS] 0]) / 2}]
    hop [expr {round($right * 100) / 100.0}] [expr {round($left * 100) / 100.0}] $y
    # Tie the dummies' gates to their stripes
    foreach dev {dpl dpr dnl dnm dnr} net {VDD VDD VSS VSS VSS} side {up up down down down} {tie_dummy $dev $net $side}
    set join(VBP) [list [expr {[lindex [pad sp1] 0] + 0.2}] [expr {([lindex [pad sp1] 1] + [lindex [pad sp1] 3]) / 2}]]
    # Join each diode's drain stripe to its gates
    foreach x [stripes pd VBP] {
        paintbox m1 [expr {$x - 0.115}] [lindex [ends pd] 1] [expr {$x + 0.115}] [lindex [pad pd] 1]
    }
    foreach x [stripes nd VBN] {
        paintbox m1 [expr {$x - 0.115}] [lindex [pad nd] 3] [expr {$x + 0.115}] [lindex [ends nd] 0]
    }
    # Drop the copy's drain to the VBN diode on metal 3, clear of the ring's metal 2 between the rows
    # Join the chains' ends of the copy under it, and of the diode over it, by metal 1 to the
    # column's middle, farthest from the capacitors
    set x [expr {round($xc * 100) / 100.0}]
    set xn $x
    set e0 [lindex [ends pc] 0]
    set ya [expr {$e0 - 0.3}]
    foreach xv [stripes pc VBN] {paintbox m1 [expr {$xv - 0.115}] [expr {$ya - 0.115}] [expr {$xv + 0.115}] $e0}
    paintbox m1 [expr {min($x, [lindex [stripes pc VBN] 0]) - 0.115}] [expr {$ya - 0.115}] \
        [expr {max($x, [lindex [stripes pc VBN] end]) + 0.115}] [expr {$ya + 0.115}]
    stack3 $x $ya 0.6
    set e1 [lindex [ends nd] 1]
    set yb [expr {$e1 + 0.3}]
    foreach xv [stripes nd VBN] {paintbox m1 [expr {$xv - 0.115}] $e1 [expr {$xv + 0.115}] [expr {$yb + 0.115}]}
    paintbox m1 [expr {min($xn, [lindex [stripes nd VBN] 0]) - 0.115}] [expr {$yb - 0.115}] \
        [expr {max($xn, [lindex [stripes nd VBN] end]) + 0.115}] [expr {$yb + 0.115}]
    stack3 $xn $yb 0.6
    paintbox m3 [expr {$x - 0.2}] [expr {$yb + 0.4}] [expr {$xn + 0.2}] [expr {$ya + 0.8}]
    set vbn_top [expr {$ya + 0.8}]

    # Join each source's drain to its switch through the gap between the rows
    set gap_p [expr {$top_ip + 0.3}]
    set gap_n [expr {$top_n + 0.3}]
    foreach k {1 2 3} {
        set x1 [lindex [stripes ip$k p$k] 0]
        set y1 [expr {[lindex [contacts ip$k] 1] + 0.06}]
        foreach x [stripes sp$k p$k] {link $x [lindex [ends sp$k] 0] $x1 $y1 $gap_p}
        drop $x1 $y1 -1
        set upper [expr {$k == 1 ? "en1" : "in$k"}]
        set x0 [lindex [stripes $upper n$k] 0]
        set y0 [expr {$k > 1 ? [lindex [contacts $upper] 0] - 0.06 : [lindex [ends $upper] 0]}]
        foreach x [stripes sn$k n$k] {link $x0 $y0 $x $top_n $gap_n}
        if {$k > 1} {drop $x0 $y0 1}
    }
    # Join stage 1's NMOS switch to the EN device beside it, and the EN pull-up and hold to the dummies
    set y [expr {[lindex [contacts in1] 0] - 0.06}]
    paintbox m1 [expr {[lindex [stripes en1 m1] 0] - 0.115}] $y [expr {[lindex [stripes in1 m1] 0] + 0.115}] [expr {$y + 0.4}]
    drop [lindex [stripes in1 m1] 0] $y 1
    link [lindex [stripes ep1 VDD] 0] [lindex [ends ep1] 1] [lindex [stripes dpl VDD] 0] [lindex [ends dpl] 0] $gap_p
    link [lindex [stripes hold VSS] 0] [lindex [ends hold] 0] [lindex [stripes dnr VSS] end] $top_n $gap_n

    # Join each column's gates, and its two drains by a column set off from the gates
    foreach {p n net side clear} {ep1 en1 - 0 0 ip1 in1 n1out 1 0.44 ip2 in2 OUT 1 0.44 ip3 in3 n3out 1 0.44
        enbp enbn enb -1 0.15 enlp enln enl 1 0.15} {
        pair $p $n $net $side $clear
    }
    # Feed each stage's output to the next stage's gates along the PMOS switch pads, enb to hold
    foreach from {n1out OUT enb} to {ip2 ip3 hold} {
        lassign [pad $to] a0 b0 a1 b1
        paintbox m1 [expr {min($a0, $column($from) - 0.13)}] $b0 [expr {max($a1, $column($from) + 0.13)}] $b1
    }
    # Return n3out to stage 1 across the top of the PMOS switches, where no other ring node runs
    lassign [pad ip1] - b0 - b1
    lassign [pad in1] - - - c1
    set middle [expr {($b0 + $c1) / 2}]
    set ya [expr {($b0 + $b1) / 2}]
    set yb [expr {[lindex [contacts ip3] 0] + 0.1}]
    via1 $gate(ip1) $ya
    via1 $column(n3out) $yb
    set across [expr {$top_ip - 0.23}]
    foreach x [list $gate(ip1) $column(n3out)] y [list $ya $yb] {
        paintbox m2 [expr {$x - 0.15}] [expr {$y - 0.22}] [expr {$x + 0.15}] [expr {$across + 0.15}]
    }
    paintbox m2 [expr {$gate(ip1) - 0.15}] [expr {$across - 0.15}] [expr {$column(n3out) + 0.15}] [expr {$across + 0.15}]
    # Hop the EN pull-up's drain to n1out, and OUT to hold's drain
    set y [expr {[lindex [contacts ip1] 0] - 0.06}]
    set x [lindex [stripes ep1 n1out] 0]
    paintbox m1 [expr {$x - 0.115}] $y [expr {[lindex [stripes ip1 n1out] 0] + 0.115}] [expr {$y + 0.23}]
    paintbox m1 [expr {$x - 0.115}] [lindex [ends ep1] 0] [expr {$x + 0.115}] $y
    set x0 $column(OUT)
    set x1 [lindex [stripes hold OUT] 0]
    set y0 [expr {round(($column_low(OUT) + 0.2) * 100) / 100.0}]
    set y1 [expr {[lindex [ends hold] 0] + 0.13}]
    via1 $x0 $y0
    via1 $x1 $y1
    paintbox m2 [expr {$x0 - 0.2}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y0 + 0.15}]
    paintbox m2 [expr {$x1 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] $y1
    paintbox m2 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    pin OUT 3 metal2 $x0 [expr {$y0 - 0.15}] $x1 [expr {$y0 + 0.15}]
    set join(OUT) [list $x1 $y0]
    # Feed enl to the EN devices' gates beside its buffer
    paintbox m1 [expr {$column(enl) - 0.13}] [expr {$middle - 0.115}] $gate(ep1) [expr {$middle + 0.115}]
    # Run enb round the outside from its buffer's drain to the enl buffer's gates
    set left [expr {$xa - 0.9}]
    set low [expr {[lindex [pad sn1] 1] - 0.4}]
    set right [lindex [stripes enbn enb] 0]
    link $gate(enlp) $middle $left $low $middle
    paintbox m1 [expr {$right - 0.115}] [expr {$low - 0.115}] [expr {$right + 0.115}] [lindex [ends enbn] 0]
    paintbox m1 [expr {$left - 0.115}] [expr {$low - 0.115}] [expr {$right + 0.115}] [expr {$low + 0.115}]
    pin EN 6 metal1 [expr {$gate(enbp) - 0.13}] $c1 [expr {$gate(enbp) + 0.13}] $b0
    set join(EN) [list $gate(enbp) $c1 $b0]

    # Place the capacitors over the PMOS sources in one row
    set low_y [expr {-$wsp - $by0}]
    foreach k {1 2 3} net {n1out OUT n3out} oy [list $low_y $low_y $low_y] {
        set ox [expr {$xs($k) - ($px0 + $px1) / 2}]
        box values [u $ox] [u $oy] [u $ox] [u $oy]
        getcell core_ring_cap 270 child 0 0
        # Stack the node up to metal 4 and run it into the top plate
        stack $column($net) $middle
        set x $column($net)
        set y [expr {$middle + 1.0}]
        paintbox m4 [expr {min($x, $column($net)) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $column($net)) + 0.2}] [expr {$y + 0.2}]
        paintbox m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$oy + ($py0 + $py1) / 2}]
    }
    # Join the bottom plates along their tops, clear of the VBN drop between them
    set plate_top [expr {$low_y + $by1}]
    set plate_bottom [expr {$low_y + $by0}]
    set plate_left [expr {$xs(1) - ($px0 + $px1) / 2 + $bx0}]
    set plate_right [expr {$xs(3) - ($px0 + $px1) / 2 + $bx1}]
    set strip [expr {max($plate_top - 1.0, $vbn_top + 0.35)}]
    paintbox m3 $plate_left $strip $plate_right $plate_top

    # Lay the rings, run VDD and VSS on metal 2 across the source rows to them
    lassign [enclose $well] nx0 nx1 px0 px1
    foreach net {VDD VSS} row {sp sn} x0 [list $nx0 $px0] x1 [list $nx1 $px1] index {4 5} {
        lassign [ends ${row}1] e0 e1
        set y [expr {($e0 + $e1) / 2}]
        set rail($net) $y
        set buffers [expr {$net eq "VDD" ? {enlp enbp} : {enln enbn}}]
        foreach buffer $buffers {
            set x [lindex [stripes $buffer $net] 0]
            paintbox m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex [ends $buffer] [expr {$net eq "VDD"}]]
        }
        set row_devices [expr {$net eq "VDD" ? {pd pc} : {dnm nd}}]
        rail $net $index $y $x0 $x1 [list {*}$buffers d[string index $row 1]l ${row}1 ${row}2 ${row}3 {*}$row_devices d[string index $row 1]r]
        set join(rail,$net) [list $y $x0 $x1]
    }
    # Run the bottom plates down the right side to the VSS rail
    set x [expr {$px1 - 0.6}]
    paintbox m3 $plate_right $plate_bottom [expr {$x + 0.25}] $plate_top
    paintbox m3 [expr {$x - 0.25}] [expr {$rail(VSS) - 0.25}] [expr {$x + 0.25}] $plate_top
    paintbox via2 [expr {$x - 0.14}] [expr {$rail(VSS) - 0.14}] [expr {$x + 0.14}] [expr {$rail(VSS) + 0.14}]
    set join(plate) [list $x [expr {$rail(VSS) - 0.25}] $plate_top]
    set join(n1out) [list $column(n1out) $middle]
    report core_ring
}

# Sensor: PMOS fingers between dummies over the two NMOS diodes, VS down the right side
proc draw_sensor {} {
    global at size
    set at {}
    set cell sensor
    lassign $size(sensor.p) wp lp fingers
    lassign $size(sensor.nl) wl
    set wide [expr {$fingers * ($lp + 0.29) + 0.29}]
    set xd [expr {$wide / 2 + $lp / 2 + 0.29 + 0.5}]
    set well [expr {-$wp - 0.7}]
    set top_nl [expr {-$wp - 2.0}]
    set top_nn [expr {$top_nl - $wl - 2.5}]

    # Place the PMOS and its dummies, gates up, and the two NMOS diodes below the well edge
    put $cell dl pfet_01v8 sensor.p -$xd 0 up {VREF VREF} dummy
    put $cell p pfet_01v8 sensor.p 0 0 up {VREF VS}
    put $cell dr pfet_01v8 sensor.p $xd 0 up {VREF VREF} dummy
    put $cell nl nfet_01v8_lvt sensor.nl 0 $top_nl up {VSS VS}
    put $cell nn nfet_05v0_nvt sensor.nn 0 $top_nn up {VSS VS}
    load $cell
    select top cell
    set right [expr {[lindex [box values] 2] / 200.0 + 0.6}]

    # Join the PMOS's VS stripes to its gates, tie the dummies, join each diode
    lassign [pad p] - b0
    foreach x [stripes p VS] {paintbox m1 [expr {$x - 0.115}] [lindex [ends p] 1] [expr {$x + 0.115}] $b0}
    foreach dev {dl dr} {tie_dummy $dev VREF up}
    foreach dev {nl nn} {diode $dev VS up}

    # Run VS down the right side from the PMOS's gates to both diodes
    lassign [pad p] - b0 - b1
    set y [expr {($b0 + $b1) / 2}]
    hop [lindex [stripes p VS] end] $right $y
    foreach dev {nl nn} {
        lassign [pad $dev] - b0 - b1
        paintbox m1 [expr {[lindex [stripes $dev VS] end] - 0.115}] $b0 $right $b1
        set low $b0
    }
    paintbox m1 [expr {$right - 0.13}] $low [expr {$right + 0.13}] [expr {$y + 0.2}]
    pin VS 2 metal1 [expr {$right - 0.13}] $low [expr {$right + 0.13}] $y

    # Lay the rings, run VREF across the PMOS and VSS across each diode
    lassign [enclose $well] nx0 nx1 px0 px1
    rail VREF 1 [expr {-$wp / 2}] $nx0 $nx1 {dl p dr}
    foreach dev {nl nn} index {3 0} {
        lassign [ends $dev] e0 e1
        rail VSS $index [expr {($e0 + $e1) / 2}] $px0 $px1 $dev
    }
    report sensor
}

# Bias: the mirror's EN buffer over its V->I, supply share and their poly; its diodes are drawn
# in the ring's source rows
proc draw_bias {} {
    global at size gate column column_low column_high join
    set at {}
    set cell core_bias
    lassign $size(mirror.inv) winv
    lassign $size(mirror.vi) - lvi
    lassign $size(mirror.ens) - lens
    set pitch [expr {$lvi + 0.58 + 0.52}]
    set xa 0.0
    set xb $pitch

    # Rows from the top: VDD rail, EN buffer, well edge, EN buffer, VSS rail, V->I and switches, poly
    set bottom_ip [expr {-$winv}]
    set well [expr {$bottom_ip - 0.7}]
    set top_in [expr {$bottom_ip - 1.35}]
    set rail_vdd 0.45
    set rail_vss [expr {$top_in - $winv - 0.45}]
    set top_v [expr {$rail_vss - 1.3}]

    # Place the EN buffer: two inverters as columns
    put $cell eip pfet_01v8 mirror.inv $xa $bottom_ip down {VDD enb}
    put $cell elp pfet_01v8 mirror.inv $xb $bottom_ip down {VDD enl}
    put $cell ein nfet_01v8 mirror.inv $xa $top_in up {VSS enb}
    put $cell eln nfet_01v8 mirror.inv $xb $top_in up {VSS enl}
    # Place the V->I, its enable switch and the share's triode device, gates up
    put $cell vi nfet_01v8_lvt mirror.vi $xa $top_v up {vis VBP}
    put $cell envi nfet_01v8 mirror.envi $xb $top_v up {VSS vr1}
    set xens [expr {$xb + 0.5 + 0.65 + $lens / 2}]
    put $cell ens nfet_01v8 mirror.ens $xens $top_v up {VSS rs}
    load $cell

    # Join the EN buffer's columns, feed enb to the second inverter's gates
    pair eip ein enb 1 0.15
    pair elp eln enl 1 0.15
    lassign [pad elp] a0 b0 a1 b1
    paintbox m1 [expr {$column(enb) - 0.13}] $b0 $a1 $b1
    set low [lindex [pad ein] 3]
    set high [lindex [pad eip] 1]
    pin EN 6 metal1 [expr {$gate(eip) - 0.13}] $low [expr {$gate(eip) + 0.13}] $high
    set join(bias_EN) [list $gate(eip) $low $high]
    # Run enl down to the switches' gates
    lassign [pad envi] a0 b0 - b1
    lassign [pad ens] - - a1
    paintbox m1 [expr {$column(enl) - 0.13}] $b0 [expr {$column(enl) + 0.13}] $column_low(enl)
    paintbox m1 $a0 $b0 $a1 $b1
    paintbox m1 $a0 $b0 [expr {$column(enl) + 0.13}] $b1
    lassign [pad vi] a0 b0 a1 b1
    pin VCTRL 1 metal1 $a0 $b0 $a1 $b1
    set join(VCTRL) [list $a0 $b0 $a1 $b1]

    # Place the poly below: the V->I's under its source, the share's under the triode device's drain
    set top_r [expr {[lindex [ends vi] 0] - 1.2}]
    put_resistor $cell r1 mirror.r1 [lindex [stripes vi vis] 0] $top_r {vis vr1}
    put_resistor $cell rs mirror.rs [lindex [stripes ens rs] 0] $top_r {rs VBP}
    foreach dev {vi ens} net {vis rs} res {r1 rs} {
        set x [lindex [stripes $dev $net] 0]
        lassign [head $res $net] hx hy
        paintbox m1 [expr {$x - 0.115}] $hy [expr {$x + 0.115}] [lindex [ends $dev] 0]
    }
    # Return the V->I's poly to its switch beside it
    lassign [head r1 vr1] hx hy
    set x [lindex [stripes envi vr1] 0]
    set low [expr {$hy - 0.6}]
    paintbox m1 [expr {$hx - 0.125}] $low [expr {$hx + 0.125}] $hy
    paintbox m1 [expr {$hx - 0.125}] [expr {$low - 0.23}] [expr {$x + 0.115}] $low
    paintbox m1 [expr {$x - 0.115}] [expr {$low - 0.23}] [expr {$x + 0.115}] [lindex [ends envi] 0]

    # Run VBP up the right side from the share's poly and the V->I's drain to a landing over the VDD rail
    lassign [head rs VBP] vx vy
    select top cell
    set right [expr {max($vx, [lindex [box values] 2] / 200.0 + 0.5)}]
    set top [expr {$rail_vdd + 0.7}]
    paintbox m1 [expr {$right - 0.13}] [expr {$vy - 0.13}] [expr {$right + 0.13}] [expr {$top + 0.2}]
    paintbox m1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$right + 0.13}] [expr {$vy + 0.13}]
    via1 $right $top
    pin VBP 2 metal1 [expr {$right - 0.13}] $vy [expr {$right + 0.13}] $top
    set join(bias_VBP) [list $right $top]
    set x [lindex [stripes vi VBP] 0]
    set y [expr {[lindex [ends vi] 0] - 0.6}]
    hop $x $right $y
    paintbox m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex [ends vi] 0]

    # Lay the rings, run VDD over the PMOS row and VSS under the NMOS rows
    foreach dev {eip elp} {
        set x [lindex [stripes $dev VDD] 0]
        paintbox m1 [expr {$x - 0.115}] [lindex [ends $dev] 1] [expr {$x + 0.115}] $rail_vdd
    }
    foreach dev {ein eln} {
        set x [lindex [stripes $dev VSS] 0]
        paintbox m1 [expr {$x - 0.115}] $rail_vss [expr {$x + 0.115}] [lindex [ends $dev] 0]
    }
    lassign [enclose $well] nx0 nx1 px0 px1
    rail VDD 4 $rail_vdd $nx0 $nx1 {eip elp}
    rail VSS 5 $rail_vss $px0 $px1 {ein eln}
    lassign [ends envi] e0 e1
    set rail_low [expr {$e1 - 0.3}]
    rail VSS 0 $rail_low $px0 $px1 {envi ens}
    set join(bias_rails) [list VDD $rail_vdd $nx1 VSS $rail_vss $px1 VSS $rail_low $px1]
    report core_bias
}

# Buffer: two inverters as columns, PMOS over NMOS
proc draw_buffer {} {
    global at size gate column column_low column_high join
    set at {}
    set cell buffer
    set pitch 1.6
    put $cell p1 pfet_01v8 buffer.p1 0 0 down {VDD mid}
    put $cell p2 pfet_01v8 buffer.p2 $pitch 0 down {VDD OUT}
    put $cell n1 nfet_01v8 buffer.n1 0 -1.35 up {VSS mid}
    put $cell n2 nfet_01v8 buffer.n2 $pitch -1.35 up {VSS OUT}
    load $cell

    # Join the columns, feed mid to the second inverter's gates
    pair p1 n1 mid 1 0.15
    pair p2 n2 OUT 1 0.15
    lassign [pad p2] a0 b0 a1 b1
    paintbox m1 [expr {$column(mid) - 0.13}] $b0 $a1 $b1
    pin IN 1 metal1 [expr {$gate(p1) - 0.13}] [lindex [pad n1] 3] [expr {$gate(p1) + 0.13}] [lindex [pad p1] 1]
    set join(buffer_IN) [list $gate(p1) [lindex [pad n1] 3] [lindex [pad p1] 1]]
    set join(buffer_OUT) [list $column(OUT) $column_low(OUT) $column_high(OUT)]
    pin OUT 2 metal1 [expr {$column(OUT) - 0.13}] $column_low(OUT) [expr {$column(OUT) + 0.13}] $column_high(OUT)

    # Run the sources out to rails above and below the rows
    set top [expr {max([lindex [ends p1] 1], [lindex [ends p2] 1]) + 0.45}]
    set bottom [expr {min([lindex [ends n1] 0], [lindex [ends n2] 0]) - 0.45}]
    foreach dev {p1 p2 n1 n2} net {VDD VDD VSS VSS} {
        set x [lindex [stripes $dev $net] 0]
        set y [expr {$net eq "VDD" ? $top : $bottom}]
        paintbox m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex [ends $dev] [expr {$net eq "VDD"}]]
    }
    lassign [enclose -0.7] nx0 nx1 px0 px1
    rail VDD 3 $top $nx0 $nx1 {p1 p2}
    rail VSS 4 $bottom $px0 $px1 {n1 n2}
    set join(buffer_rails) [list $top $nx0 $bottom $px0]
    report buffer
}

# Draw each cell with its ports in the schematic's order
draw_sensor
draw_bias
draw_ring
draw_buffer

# Place a cell with its origin at (x, y) um
proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}
# Return a cell's box in um
proc bbox {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {expr {$v / 200.0}}]
}
# Paint a strip of metal between two points on one line, w wide, reaching 0.05 um past a via's landing
proc strip {layer x0 y0 x1 y1 w} {
    set e [expr {$w / 2 + 0.05}]
    set across [expr {$w / 2}]
    if {$y0 == $y1} {
        paintbox $layer [expr {min($x0, $x1) - $e}] [expr {$y0 - $across}] [expr {max($x0, $x1) + $e}] [expr {$y0 + $across}]
    } else {
        paintbox $layer [expr {$x0 - $across}] [expr {min($y0, $y1) - $e}] [expr {$x0 + $across}] [expr {max($y0, $y1) + $e}]
    }
}
# Widen a gate strip between two pads into a tab beside it, dir -1 left or 1 right, and return the
# tab's landing for a via
proc tab {x low high dir} {
    set x0 [expr {$x - $dir * 0.13}]
    set x1 [expr {$x + $dir * 1.0}]
    paintbox m1 $x0 $low $x1 $high
    return [list [expr {round(($x + $dir * 0.7) * 100) / 100.0}] [expr {round(($low + $high) / 2 * 100) / 100.0}]]
}
# Paint a via2 or a via3 centred at (x, y)
proc via2 {x y} {paintbox via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc via3 {x y} {paintbox via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# Place the core: the ring and its diode rows in the middle, the bias on its left with the supply
# straps between them, the output buffer on its right at the ring's output
lassign [bbox core_ring] rx0 ry0 rx1 ry1
lassign [bbox core_bias] bx0 by0 bx1 by1
lassign [bbox buffer] fx0 fy0 fx1 fy1
lassign $join(VBP) vbp_x vbp_y
lassign $join(bias_VBP) bias_vbp_x bias_vbp_y
set gap 3.2
set bias_dx [expr {$rx0 - $gap - $bx1}]
set bias_dy [expr {$vbp_y - $bias_vbp_y}]
lassign $join(OUT) out_x out_y
lassign $join(buffer_IN) in_x in_low in_high
set buffer_dx [expr {$rx1 + 1.2 - $fx0}]
set buffer_dy [expr {$out_y - ($in_low + $in_high) / 2}]
load moltro_core
place core_ring 0 0
place core_bias $bias_dx $bias_dy
place buffer $buffer_dx $buffer_dy

# Join VBP from the diode row's gates to the bias's landing on metal 2
set x [expr {$bias_vbp_x + $bias_dx}]
via1 $vbp_x $vbp_y
strip m2 $x $vbp_y $vbp_x $vbp_y 0.3

# Join the ring's output to the buffer's input on metal 2
lassign [tab [expr {$in_x + $buffer_dx}] [expr {$in_low + $buffer_dy}] [expr {$in_high + $buffer_dy}] -1] x y
via1 $x $y
strip m2 $x $y $x $out_y 0.3
strip m2 $out_x $out_y $x $out_y 0.3
lassign $join(buffer_OUT) x low high
pin CLK 2 metal1 [expr {$x + $buffer_dx - 0.13}] [expr {$low + $buffer_dy}] [expr {$x + $buffer_dx + 0.13}] [expr {$high + $buffer_dy}]

# Join EN: up from the ring's pin to metal 3, down to metal 4 under the stage stacks, across to the bias
lassign $join(EN) x low high
lassign [tab $x $low $high 1] x y
set en_y [expr {$ry0 + 7.0}]
via1 $x $y
strip m2 $x $y $x [expr {$y + 0.5}] 0.3
via2 $x [expr {$y + 0.5}]
strip m3 $x [expr {$y + 0.5}] $x $en_y 0.4
via3 $x $en_y
lassign $join(bias_EN) bx low high
lassign [tab [expr {$bx + $bias_dx}] [expr {$low + $bias_dy}] [expr {$high + $bias_dy}] -1] bx by
strip m4 $bx $en_y $x $en_y 0.4
via3 $bx $en_y
strip m3 $bx $en_y $bx [expr {$by - 0.5}] 0.4
via2 $bx [expr {$by - 0.5}]
strip m2 $bx [expr {$by - 0.5}] $bx $by 0.3
via1 $bx $by
pin EN 5 metal4 [expr {$bx + 1.0}] [expr {$en_y - 0.2}] [expr {$x - 1.0}] [expr {$en_y + 0.2}]

# Tie the supplies: a metal 3 strap for each in the gap, each rail run on metal 2 to its strap
set vss_x [expr {$rx0 - $gap + 1.0}]
set vdd_x [expr {$rx0 - $gap + 2.2}]
set tops {}
foreach {net y x} $join(bias_rails) {
    set y [expr {$y + $bias_dy}]
    set x [expr {$x + $bias_dx}]
    set to [expr {$net eq "VDD" ? $vdd_x : $vss_x}]
    strip m2 $x $y $to $y 0.3
    via2 $to $y
    dict lappend ys $net $y
}
foreach net {VDD VSS} {
    lassign $join(rail,$net) y x0 x1
    set to [expr {$net eq "VDD" ? $vdd_x : $vss_x}]
    strip m2 $x0 $y $to $y 0.3
    via2 $to $y
    dict lappend ys $net $y
}
foreach net {VDD VSS} index {3 4} {
    set to [expr {$net eq "VDD" ? $vdd_x : $vss_x}]
    set low [tcl::mathfunc::min {*}[dict get $ys $net]]
    set high [tcl::mathfunc::max {*}[dict get $ys $net]]
    paintbox m3 [expr {$to - 0.25}] [expr {$low - 0.25}] [expr {$to + 0.25}] [expr {$high + 0.25}]
    pin $net $index metal3 [expr {$to - 0.25}] [expr {$low - 0.25}] [expr {$to + 0.25}] [expr {$high + 0.25}]
}
# Run the buffer's VSS to the ring's plate strap, and its VDD up a strap to the ring's VDD rail
lassign $join(buffer_rails) top nx0 bottom px0
lassign $join(plate) px plow phigh
set y [expr {$bottom + $buffer_dy}]
strip m2 [expr {$px0 + $buffer_dx}] $y $px $y 0.3
via2 $px $y
set y [expr {$top + $buffer_dy}]
set x [expr {$fx0 + $buffer_dx - 0.6}]
strip m2 [expr {$nx0 + $buffer_dx}] $y $x $y 0.3
via2 $x $y
lassign $join(rail,VDD) ry - rx
strip m2 $rx $ry $x $ry 0.3
via2 $x $ry
paintbox m3 [expr {$x - 0.25}] [expr {min($y, $ry) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $ry) + 0.25}]

# Drive VCTRL at the V->I's gates
lassign $join(VCTRL) a0 b0 a1 b1
pin VCTRL 1 metal1 [expr {$a0 + $bias_dx}] [expr {$b0 + $bias_dy}] [expr {$a1 + $bias_dx}] [expr {$b1 + $bias_dy}]
# Name the ring's stage-1 output as the schematic does, for the benches' initial condition
lassign $join(n1out) x y
box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
label xring/n1out c metal1
report moltro_core
# Stop if the buffer's VSS rail misses the plate strap that it lands on
set y [expr {$bottom + $buffer_dy}]
if {$y < $plow + 0.3 || $y > $phigh - 0.3} {error "the buffer's VSS rail at $y misses the plate strap"}

# Write every cell, and the core as GDS for the picture
writeall force
gds write moltro_core.gds
quit -noprompt
