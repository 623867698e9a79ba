# moltro drawn core

# Device sizes: width of a finger um, length um, fingers (resistor: width, total length, segments;
# capacitor: width, length)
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
    mirror.pd   {8 1 1}
    mirror.nd   {4 1 1}
    ring.inv    {0.42 0.15 1}
    ring.sp     {8 1 1}
    ring.ip     {1.68 0.5 1}
    ring.in     {1.68 0.5 1}
    ring.sn     {4 1 1}
    ring.ep     {0.42 0.15 1}
    ring.en     {1.68 0.15 1}
    ring.hold   {0.42 0.15 1}
    ring.cap    {2.2 2.2}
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
proc stack {x y} {
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    set step 0.5
    via1 $x $y
    paintbox m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + $step + 0.2}]
    paintbox via2 [expr {$x - 0.14}] [expr {$y + $step - 0.14}] [expr {$x + 0.14}] [expr {$y + $step + 0.14}]
    paintbox m3 [expr {$x - 0.2}] [expr {$y + $step - 0.2}] [expr {$x + 0.2}] [expr {$y + 2 * $step + 0.2}]
    # Draw via3 0.32 um wide: narrower gets no cut
    paintbox via3 [expr {$x - 0.16}] [expr {$y + 2 * $step - 0.16}] [expr {$x + 0.16}] [expr {$y + 2 * $step + 0.16}]
    paintbox m4 [expr {$x - 0.2}] [expr {$y + 2 * $step - 0.2}] [expr {$x + 0.2}] [expr {$y + 2 * $step + 0.2}]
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

# Ring: a column for each stage with its capacitor over its PMOS source, the EN buffer at the ends
proc draw_ring {} {
    global at size gate column column_low column_high
    set at {}
    set cell ring
    lassign [capacitor ring_cap ring.cap] px0 py0 px1 py1 bx0 by0 bx1 by1
    set cap_width [expr {$bx1 - $bx0}]
    # Space the stages by the widest stage device, or by the capacitors of stages 1 and 3
    set widest 0
    foreach key {ring.sp ring.ip ring.in ring.sn} {
        lassign $size($key) w l fingers
        set widest [expr {max($widest, $fingers * ($l + 0.29) + 0.29)}]
    }
    set pitch [expr {max($widest + 0.52, ($cap_width + 0.5) / 2)}]
    set xe 0.0
    foreach k {1 2 3} {set xs($k) [expr {$xe + $k * $pitch}]}
    set xh [expr {$xe + 4 * $pitch}]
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

    # Place the PMOS sources between dummies, gates up
    put $cell dpl pfet_01v8_lvt ring.sp $xe $top_p up {VDD VDD} dummy
    foreach k {1 2 3} {put $cell sp$k pfet_01v8_lvt ring.sp $xs($k) $top_p up [list VDD p$k]}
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
    # Place the NMOS sources between dummies, gates down
    put $cell dnl nfet_01v8 ring.sn $xe $bottom_n down {VSS VSS} dummy
    foreach k {1 2 3} {put $cell sn$k nfet_01v8 ring.sn $xs($k) $bottom_n down [list VSS n$k]}
    put $cell dnr nfet_01v8 ring.sn $xh $bottom_n down {VSS VSS} dummy
    load $cell

    # Join the source gates to VBP and VBN, tie the dummies' gates to their stripes
    foreach net {VBP VBN} row {sp sn} index {1 2} {
        lassign [pad ${row}1] a0 b0
        lassign [pad ${row}3] - - a1 b1
        paintbox m1 $a0 $b0 $a1 $b1
        pin $net $index metal1 $a0 $b0 $a1 $b1
    }
    foreach dev {dpl dpr dnl dnr} net {VDD VDD VSS VSS} side {up up down down} {tie_dummy $dev $net $side}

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

    # Place the capacitors over the PMOS sources, stages 1 and 3 low, stage 2 high between them
    set low_y [expr {-$wsp - $by0}]
    set high_y [expr {$low_y + $by1 - $by0 + 0.15}]
    foreach k {1 2 3} net {n1out OUT n3out} oy [list $low_y $high_y $low_y] {
        set ox [expr {$xs($k) - ($px0 + $px1) / 2}]
        box values [u $ox] [u $oy] [u $ox] [u $oy]
        getcell ring_cap 270 child 0 0
        # Stack the node up to metal 4 and run it into the top plate
        stack $column($net) $middle
        set x [expr {$k == 2 ? $xs(2) : $column($net)}]
        set y [expr {$middle + 1.0}]
        paintbox m4 [expr {min($x, $column($net)) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $column($net)) + 0.2}] [expr {$y + 0.2}]
        paintbox m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$oy + ($py0 + $py1) / 2}]
    }
    # Join the bottom plates into one: the kit keeps separate plates 1.2 um apart
    set plate_top [expr {$high_y + $by1}]
    set plate_bottom [expr {$low_y + $by0}]
    set plate_left [expr {$xs(1) - ($px0 + $px1) / 2 + $bx0}]
    set plate_right [expr {$xs(3) - ($px0 + $px1) / 2 + $bx1}]
    paintbox m3 $plate_left $plate_bottom $plate_right $plate_top
    # Clear the plate under stage 2's lead between the low capacitors
    set gap [expr {$pitch - ($bx1 - $bx0) / 2}]
    box values [u [expr {$xs(2) - $gap}]] [u $plate_bottom] [u [expr {$xs(2) + $gap}]] [u [expr {$high_y + $by0}]]
    erase m3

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
        rail $net $index $y $x0 $x1 [list {*}$buffers d[string index $row 1]l ${row}1 ${row}2 ${row}3 d[string index $row 1]r]
    }
    # Run the bottom plates down the right side to the VSS rail
    set x [expr {$px1 - 0.6}]
    paintbox m3 $plate_right $plate_bottom [expr {$x + 0.25}] $plate_top
    paintbox m3 [expr {$x - 0.25}] [expr {$rail(VSS) - 0.25}] [expr {$x + 0.25}] $plate_top
    paintbox via2 [expr {$x - 0.14}] [expr {$rail(VSS) - 0.14}] [expr {$x + 0.14}] [expr {$rail(VSS) + 0.14}]
    report ring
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

# Mirror: EN buffer on the left, matched diodes between dummies, V->I, supply share and their poly below
proc draw_mirror {} {
    global at size gate column column_low column_high
    set at {}
    set cell mirror
    lassign $size(mirror.pd) wpd lpd
    lassign $size(mirror.nd) wnd
    lassign $size(mirror.inv) winv
    lassign $size(mirror.ens) - lens
    set pitch [expr {$lpd + 0.58 + 0.52}]
    set xa 0.0
    set xb $pitch
    foreach k {2 3 4 5} {set xc($k) [expr {$k * $pitch}]}

    # Rows from the top: diodes, EN buffer, well edge, EN buffer, NMOS diode, V->I and switches, poly
    set top_ip [expr {-$wpd - 0.6}]
    set bottom_ip [expr {$top_ip - $winv}]
    set well [expr {$bottom_ip - 0.7}]
    set top_in [expr {$bottom_ip - 1.35}]
    set top_n [expr {$top_in - $winv - 0.6}]
    set bottom_n [expr {$top_n - $wnd}]
    set top_v [expr {$bottom_n - 1.6}]

    # Place the PMOS diode and its copy between dummies, gates up
    put $cell dl pfet_01v8_lvt mirror.pd $xc(2) 0 up {VDD VDD} dummy
    put $cell pd pfet_01v8_lvt mirror.pd $xc(3) 0 up {VDD VBP}
    put $cell pc pfet_01v8_lvt mirror.pd $xc(4) 0 up {VDD VBN}
    put $cell dr pfet_01v8_lvt mirror.pd $xc(5) 0 up {VDD VDD} dummy
    # Place the EN buffer: two inverters as columns
    put $cell eip pfet_01v8 mirror.inv $xa $bottom_ip down {VDD enb}
    put $cell elp pfet_01v8 mirror.inv $xb $bottom_ip down {VDD enl}
    put $cell ein nfet_01v8 mirror.inv $xa $top_in up {VSS enb}
    put $cell eln nfet_01v8 mirror.inv $xb $top_in up {VSS enl}
    # Place the NMOS diode under the PMOS copy, between dummies, gates down
    put $cell dnl nfet_01v8 mirror.nd $xc(3) $bottom_n down {VSS VSS} dummy
    put $cell nd nfet_01v8 mirror.nd $xc(4) $bottom_n down {VSS VBN}
    put $cell dnr nfet_01v8 mirror.nd $xc(5) $bottom_n down {VSS VSS} dummy
    # Place the V->I, its enable switch and the share's triode device, gates up
    put $cell vi nfet_01v8_lvt mirror.vi $xa $top_v up {vis VBP}
    put $cell envi nfet_01v8 mirror.envi $xb $top_v up {VSS vr1}
    set xens [expr {$xb + 0.5 + 0.65 + $lens / 2}]
    put $cell ens nfet_01v8 mirror.ens $xens $top_v up {VSS rs}
    load $cell

    # Join the diodes' gates to VBP and VBN, tie the dummies' gates to their stripes
    lassign [pad pd] a0 b0
    lassign [pad pc] - - a1 b1
    paintbox m1 $a0 $b0 $a1 $b1
    pin VBP 2 metal1 $a0 $b0 $a1 $b1
    diode pd VBP up
    diode nd VBN down
    foreach dev {dl dr dnl dnr} net {VDD VDD VSS VSS} side {up up down down} {tie_dummy $dev $net $side}
    # Drop the copy's drain straight to the NMOS diode
    set x [lindex [stripes pc VBN] 0]
    paintbox m1 [expr {$x - 0.115}] [lindex [ends nd] 1] [expr {$x + 0.115}] [lindex [ends pc] 0]
    pin VBN 3 metal1 [expr {$x - 0.115}] [lindex [ends nd] 1] [expr {$x + 0.115}] [lindex [ends pc] 0]

    # Join the EN buffer's columns, feed enb to the second inverter's gates
    pair eip ein enb 1 0.15
    pair elp eln enl 1 0.15
    lassign [pad elp] a0 b0 a1 b1
    paintbox m1 [expr {$column(enb) - 0.13}] $b0 $a1 $b1
    pin EN 6 metal1 [expr {$gate(eip) - 0.13}] [lindex [pad ein] 3] [expr {$gate(eip) + 0.13}] [lindex [pad eip] 1]
    # Run enl down to the switches' gates
    lassign [pad envi] a0 b0 - b1
    lassign [pad ens] - - a1
    paintbox m1 [expr {$column(enl) - 0.13}] $b0 [expr {$column(enl) + 0.13}] $column_low(enl)
    paintbox m1 $a0 $b0 $a1 $b1
    paintbox m1 $a0 $b0 [expr {$column(enl) + 0.13}] $b1
    lassign [pad vi] a0 b0 a1 b1
    pin VCTRL 1 metal1 $a0 $b0 $a1 $b1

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

    # Run VBP from the diodes' gates round the right side to the V->I's drain and the share's poly
    lassign [head rs VBP] vx vy
    select top cell
    set right [expr {max($vx, [lindex [box values] 2] / 200.0 + 0.5)}]
    lassign [pad pc] - b0 a1 b1
    set y [expr {($b0 + $b1) / 2}]
    hop [expr {$a1 - 0.2}] $right $y
    paintbox m1 [expr {$right - 0.13}] [expr {$vy - 0.13}] [expr {$right + 0.13}] $y
    paintbox m1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$right + 0.13}] [expr {$vy + 0.13}]
    set x [lindex [stripes vi VBP] 0]
    set y [expr {[lindex [ends vi] 0] - 0.6}]
    hop $x $right $y
    paintbox m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [lindex [ends vi] 0]

    # Lay the rings, run VDD across the PMOS row and VSS across the NMOS rows
    foreach dev {eip elp} {
        set x [lindex [stripes $dev VDD] 0]
        paintbox m1 [expr {$x - 0.115}] [lindex [ends $dev] 1] [expr {$x + 0.115}] [expr {-$wpd / 2}]
    }
    foreach dev {ein eln} {
        set x [lindex [stripes $dev VSS] 0]
        paintbox m1 [expr {$x - 0.115}] [expr {($top_n + $bottom_n) / 2}] [expr {$x + 0.115}] [lindex [ends $dev] 0]
    }
    lassign [enclose $well] nx0 nx1 px0 px1
    rail VDD 4 [expr {-$wpd / 2}] $nx0 $nx1 {eip elp dl pd pc dr}
    rail VSS 5 [expr {($top_n + $bottom_n) / 2}] $px0 $px1 {ein eln dnl nd dnr}
    lassign [ends envi] e0 e1
    rail VSS 0 [expr {$e1 - 0.3}] $px0 $px1 {envi ens}
    report mirror
}

# Buffer: two inverters as columns, PMOS over NMOS
proc draw_buffer {} {
    global at size gate column column_low column_high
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
    report buffer
}

# Draw each cell with its ports in the schematic's order
draw_sensor
draw_mirror
draw_ring
draw_buffer

# Place the core: mirror and ring side by side, sensor beside the ring, buffer above the ring
load moltro_core
set x 0.0
foreach cell {mirror ring sensor} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load moltro_core
    box values [u [expr {$x - $x0 / 200.0}]] [u [expr {-$y0 / 200.0}]] 0 0
    box values [u [expr {$x - $x0 / 200.0}]] [u [expr {-$y0 / 200.0}]] [u [expr {$x - $x0 / 200.0}]] [u [expr {-$y0 / 200.0}]]
    getcell $cell child 0 0
    dict set origin $cell [list $x [expr {($y1 - $y0) / 200.0}]]
    set x [expr {$x + ($x1 - $x0) / 200.0 + 1.0}]
}
load buffer
select top cell
lassign [box values] x0 y0 x1 y1
load moltro_core
lassign [dict get $origin ring] rx rh
box values [u [expr {$rx - $x0 / 200.0}]] [u [expr {$rh + 1.0 - $y0 / 200.0}]] [u [expr {$rx - $x0 / 200.0}]] [u [expr {$rh + 1.0 - $y0 / 200.0}]]
getcell buffer child 0 0
select top cell
lassign [box values] x0 y0 x1 y1
puts "layout: moltro_core [format %.2f [expr {($x1 - $x0) / 200.0}]] x [format %.2f [expr {($y1 - $y0) / 200.0}]] um"

# Write every cell, and the core as GDS for the picture
writeall force
gds write moltro_core.gds
quit -noprompt
