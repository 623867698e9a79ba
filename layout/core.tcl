# moltro drawn core

# Device sizes: width um, length um, fingers (resistor: width, total length, segments)
array set size {
    sensor.p    {20 0.35 24}
    sensor.nl   {2.03 16 1}
    sensor.nn   {0.92 20 1}
    mirror.vi   {0.46 6 1}
    mirror.envi {1 0.15 1}
    mirror.rs   {0.35 160 16}
    mirror.dio  {4.4 1 1}
    mirror.ens  {0.42 5.4 1}
    mirror.pd   {3 0.5 1}
    mirror.nd   {1 0.5 1}
    ring.sp     {3 0.5 1}
    ring.ip     {1.68 0.5 1}
    ring.in     {0.84 0.5 1}
    ring.sn     {1 0.5 1}
    ring.ep     {0.42 0.15 1}
    ring.en     {0.42 0.15 1}
    ring.enb    {0.42 0.15 1}
    ring.hold   {0.42 0.15 1}
    buffer.p1   {0.84 0.15 1}
    buffer.n1   {0.42 0.15 1}
    buffer.p2   {1.68 0.15 1}
    buffer.n2   {0.84 0.15 1}
}

# Wiring pitch: m2 tracks across, m3 columns down
set track 0.55
set margin 0.3
set column_pitch 0.8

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
proc device {cell model key side dummy} {
    global size
    lassign $size($key) w l fingers
    if {$dummy eq "dummy"} {set fingers 1}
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
        set pitch [expr {($cx1 - $cx0 - $w) / ($fingers - 1)}]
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
            stripes {} cy {0 0} gates $gates gy [list $ty0 $ty1] resistor 1]
    }
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $fingers guard 0 topc $gates_top botc [expr {!$gates_top}]]]
    sky130::sky130_fd_pr__${model}_draw $params
    select top cell
    lassign [box values] x0 y0 x1 y1
    switch -glob $model {
        pfet* {set contact pdiffc}
        nfet_05v0* {set contact mvndiffc}
        default {set contact ndiffc}
    }
    lassign [bbox_of $contact $x0 $y0 $x1 $y1] cx0 cy0 cx1 cy1
    lassign [bbox_of polycont $x0 $y0 $x1 $y1] - gy0 - gy1
    set pitch [expr {($cx1 - $cx0 - 0.17) / $fingers}]
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$cx0 + 0.085 + $k * $pitch}]
        if {$k < $fingers} {lappend gates [expr {$cx0 + 0.085 + ($k + 0.5) * $pitch}]}
    }
    return [dict create bbox [lmap v [list $x0 $y0 $x1 $y1] {expr {$v / 200.0}}] \
        stripes $stripes cy [list $cy0 $cy1] gates $gates gy [list $gy0 $gy1] resistor 0]
}

# Paint a tap stack from a ring's li up to a track's m2
proc tie {x y} {
    paintbox mcon [expr {$x - 0.085}] [expr {$y - 0.13}] [expr {$x + 0.085}] [expr {$y + 0.13}]
    paintbox m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paintbox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Find the channel next above or below a row
proc channel_of {channels row where} {
    set found {}
    foreach channel $channels {
        set index [lindex $channel 0]
        if {$where eq "above" && $index == $row} {set found $channel}
        if {$where eq "below" && $index == $row + 1} {return $channel}
    }
    return $found
}

# Draw a cell from its plan: channels of tracks, rows of devices, the well edge, columns
proc draw_cell {name plan ports well_net} {
    global track margin column_pitch
    # Draw the devices first, for their sizes
    set info {}
    foreach item $plan {
        if {[lindex $item 0] ne "row"} continue
        lassign $item - side mode spacing devices
        foreach entry $devices {
            if {$entry eq "-"} continue
            lassign $entry dev model key left right gate dummy
            dict set info $dev [device ${name}_$dev $model $key $side $dummy]
            dict set info $dev entry $entry
        }
    }
    load $name

    # Stack the plan from the top down
    set y 0.0
    set channels {}
    set rows {}
    set placed {}
    set break_y 0
    set xmin 1e9
    set xmax -1e9
    foreach item $plan {
        switch [lindex $item 0] {
            channel {
                set lines [lrange $item 1 end]
                set ys {}
                set line_y [expr {$y - $margin - $track / 2}]
                foreach line $lines {lappend ys $line_y; set line_y [expr {$line_y - $track}]}
                lappend channels [list [expr {[llength $rows]}] $lines $ys]
                set y [expr {$y - 2 * $margin - [llength $lines] * $track}]
            }
            well {
                set break_y [expr {$y - 0.7}]
                set y [expr {$y - 1.4}]
            }
            row {
                lassign $item - side mode spacing devices
                set height 0
                foreach entry $devices {
                    if {$entry eq "-"} continue
                    lassign [dict get $info [lindex $entry 0] bbox] x0 y0 x1 y1
                    set height [expr {max($height, $y1 - $y0)}]
                }
                set center [expr {$y - $height / 2}]
                set cursor 0.0
                set slot 0
                foreach entry $devices {
                    if {$entry ne "-"} {
                        set dev [lindex $entry 0]
                        lassign [dict get $info $dev bbox] x0 y0 x1 y1
                        if {$mode eq "slot"} {
                            set ox [expr {$slot * $spacing}]
                        } else {
                            set ox [expr {$cursor - $x0}]
                            set cursor [expr {$ox + $x1 + $spacing}]
                        }
                        set oy [expr {$center - ($y0 + $y1) / 2}]
                        box values [u $ox] [u $oy] [u $ox] [u $oy]
                        getcell ${name}_$dev child 0 0
                        dict set placed $dev [list $ox $oy $side [llength $rows]]
                        set xmin [expr {min($xmin, $ox + $x0)}]
                        set xmax [expr {max($xmax, $ox + $x1)}]
                    }
                    incr slot
                }
                lappend rows [list $side [expr {$y}] [expr {$y - $height}]]
                set y [expr {$y - $height}]
            }
        }
    }
    set bottom $y

    # Run each terminal to the line of its net
    set tracks {}
    dict for {dev where} $placed {
        lassign $where ox oy side row
        set d [dict get $info $dev]
        lassign [dict get $d entry] - - - left right gate
        set terminals {}
        set k 0
        foreach x [dict get $d stripes] {
            set net [expr {$k % 2 ? $right : $left}]
            lappend terminals [list [expr {$ox + $x}] [expr {$oy + [tcl::mathop::+ {*}[dict get $d cy]] / 2}] $net sd]
            incr k
        }
        set k 0
        foreach x [dict get $d gates] {
            if {[dict get $d resistor]} {set net [expr {$k ? $right : $left}]} else {set net $gate}
            lappend terminals [list [expr {$ox + $x}] [expr {$oy + [tcl::mathop::+ {*}[dict get $d gy]] / 2}] $net gate]
            incr k
        }
        foreach terminal $terminals {
            lassign $terminal x ty net kind
            set toward [expr {($kind eq "gate") == ($side eq "up") ? "above" : "below"}]
            set channel [channel_of $channels $row $toward]
            if {$channel eq ""} {error "$name $dev: no channel $toward"}
            lassign $channel - lines ys
            set found 0
            foreach line $lines line_y $ys {
                if {[lsearch -exact $line $net] < 0} continue
                set reach [expr {$toward eq "above" ? $line_y + 0.2 : $line_y - 0.2}]
                paintbox m1 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $reach
                paintbox via1 [expr {$x - 0.13}] [expr {$line_y - 0.13}] [expr {$x + 0.13}] [expr {$line_y + 0.13}]
                dict lappend tracks [list $net $line_y] $x
                set found 1
            }
            if {!$found} {error "$name $dev: net $net has no line $toward"}
        }
    }

    # Place the columns that join one net's tracks
    set columns {}
    set right [expr {$xmax + 1.0}]
    foreach item $plan {
        if {[lindex $item 0] ne "column"} continue
        lassign $item - net at
        if {$at eq "right"} {
            set x $right
            set right [expr {$right + $column_pitch}]
        } else {
            lassign $at dev k
            lassign [dict get $placed $dev] ox
            set x [expr {$ox + [lindex [dict get $info $dev stripes] $k]}]
        }
        dict set columns $net $x
        set xmax [expr {max($xmax, $x + 0.2)}]
    }
    dict for {key xs} $tracks {
        lassign $key net line_y
        if {[dict exists $columns $net]} {dict lappend tracks $key [dict get $columns $net]}
        set xmin [expr {min($xmin, [tcl::mathfunc::min {*}$xs] - 0.2)}]
    }

    # Lay the rings around the devices
    set top 0.0
    set nring [list [expr {$xmin - 1.0}] $break_y [expr {$xmax + 1.0}] [expr {$top + 0.6}]]
    set pring [list [expr {$xmin - 2.3}] [expr {$bottom - 0.9}] [expr {$xmax + 2.3}] [expr {$top + 1.9}]]
    lassign $nring nx0 ny0 nx1 ny1
    paintbox nwell $nx0 $ny0 $nx1 $ny1
    box values [u $nx0] [u $ny0] [u $nx1] [u $ny1]
    sky130::nwell_draw
    lassign $pring px0 py0 px1 py1
    box values [u $px0] [u $py0] [u $px1] [u $py1]
    sky130::subconn_guard_draw

    # Paint the tracks, tie the supplies to their rings, drop vias to the columns
    set labelled {}
    dict for {key xs} $tracks {
        lassign $key net line_y
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net eq $well_net && $line_y > $break_y} {
            tie $nx0 $line_y
            set x0 [expr {$nx0 - 0.2}]
        } elseif {$net eq "VSS"} {
            tie $px0 $line_y
            set x0 [expr {$px0 - 0.2}]
        }
        paintbox m2 $x0 [expr {$line_y - 0.15}] $x1 [expr {$line_y + 0.15}]
        if {[dict exists $columns $net]} {
            set x [dict get $columns $net]
            paintbox via2 [expr {$x - 0.14}] [expr {$line_y - 0.14}] [expr {$x + 0.14}] [expr {$line_y + 0.14}]
            dict lappend spans $net $line_y
        }
        set index [lsearch -exact $ports $net]
        if {$index >= 0 && ![dict exists $labelled $net]} {
            box values [u $x0] [u [expr {$line_y - 0.15}]] [u $x1] [u [expr {$line_y + 0.15}]]
            label $net c metal2
            port make [expr {$index + 1}]
            dict set labelled $net 1
        }
    }
    dict for {net x} $columns {
        set ys [dict get $spans $net]
        paintbox m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
    foreach net $ports {
        if {![dict exists $labelled $net]} {error "$name: port $net has no track"}
    }
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "layout: $name [format %.2f [expr {($x1 - $x0) / 200.0}]] x [format %.2f [expr {($y1 - $y0) / 200.0}]] um"
    return [dict create rows $rows]
}

# Sensor: interleaved PMOS fingers over the two NMOS diodes
set sensor {
    {channel {VS} {VREF}}
    {row up pack 0.5 {
        {dl pfet_01v8 sensor.p VREF VREF VREF dummy}
        {p pfet_01v8 sensor.p VREF VS VS}
        {dr pfet_01v8 sensor.p VREF VREF VREF dummy}}}
    {channel {VREF} {VS}}
    {well}
    {channel {VS}}
    {row up pack 1.0 {{nl nfet_01v8_lvt sensor.nl VS VSS VS}}}
    {channel {VS} {VSS}}
    {row down pack 1.0 {{nn nfet_05v0_nvt sensor.nn VS VSS VS}}}
    {channel {VS}}
    {column VS right}
}

# Mirror: matched diodes between dummies, V->I, supply share and its poly
set mirror {
    {channel {VDD} {VBP}}
    {row up pack 0.4 {
        {dl pfet_01v8_lvt mirror.pd VDD VDD VDD dummy}
        {pd pfet_01v8_lvt mirror.pd VBP VDD VBP}
        {pc pfet_01v8_lvt mirror.pd VDD VBN VBP}
        {dr pfet_01v8_lvt mirror.pd VDD VDD VDD dummy}}}
    {channel {VDD} {VBP} {VBN}}
    {well}
    {channel {EN} {VSS} {VBN}}
    {row up pack 0.6 {
        {dnl nfet_01v8 mirror.nd VSS VSS VSS dummy}
        {nd nfet_01v8 mirror.nd VBN VSS VBN}
        {dnr nfet_01v8 mirror.nd VSS VSS VSS dummy}
        {envi nfet_01v8 mirror.envi vis VSS EN}
        {ens nfet_01v8 mirror.ens rd VSS EN}}}
    {channel {VBN} {vis} {rd} {VSS}}
    {channel {rs} {VCTRL}}
    {row up pack 0.8 {
        {vi nfet_01v8_lvt mirror.vi VBP vis VCTRL}
        {dio nfet_01v8_lvt mirror.dio rs rd rs}}}
    {channel {VBP} {vis} {rs} {rd}}
    {channel {VBP} {rs}}
    {row up pack 0.8 {{rs res_high_po_0p35 mirror.rs VBP rs -}}}
    {column VBP right}
    {column VBN right}
    {column vis right}
    {column rd right}
    {column rs right}
}

# Ring: stages in slots, sources in rows between dummies, enable logic to the sides
set ring {
    {channel {VDD} {VBP}}
    {row up slot 1.6 {
        -
        {dpl pfet_01v8_lvt ring.sp VDD VDD VDD dummy}
        {sp1 pfet_01v8_lvt ring.sp VDD p1 VBP}
        {sp2 pfet_01v8_lvt ring.sp VDD p2 VBP}
        {sp3 pfet_01v8_lvt ring.sp VDD p3 VBP}
        {dpr pfet_01v8_lvt ring.sp VDD VDD VDD dummy}}}
    {channel {VDD} {p1 p2 p3} {n1out OUT n3out enb}}
    {row down slot 1.6 {
        {enbp pfet_01v8 ring.enb VDD enb EN}
        {ep1 pfet_01v8 ring.ep VDD n1out EN}
        {ip1 pfet_01v8_lvt ring.ip n1out p1 n3out}
        {ip2 pfet_01v8_lvt ring.ip OUT p2 n1out}
        {ip3 pfet_01v8_lvt ring.ip n3out p3 OUT}}}
    {well}
    {channel {n3out EN} {n1out} {OUT} {enb}}
    {row up slot 1.6 {
        {enbn nfet_01v8 ring.enb VSS enb EN}
        {en1 nfet_01v8 ring.en n1 m1 EN}
        {in1 nfet_01v8 ring.in n1out m1 n3out}
        {in2 nfet_01v8 ring.in OUT n2 n1out}
        {in3 nfet_01v8 ring.in n3out n3 OUT}
        {hold nfet_01v8 ring.hold OUT VSS enb}}}
    {channel {enb m1 OUT} {n1 n2 n3 n3out} {n1out} {VSS}}
    {row down slot 1.6 {
        -
        {dnl nfet_01v8 ring.sn VSS VSS VSS dummy}
        {sn1 nfet_01v8 ring.sn VSS n1 VBN}
        {sn2 nfet_01v8 ring.sn VSS n2 VBN}
        {sn3 nfet_01v8 ring.sn VSS n3 VBN}
        {dnr nfet_01v8 ring.sn VSS VSS VSS dummy}}}
    {channel {VBN} {VSS}}
    {column n1out {ip1 0}}
    {column OUT {ip2 0}}
    {column n3out {ip3 0}}
    {column enb {enbp 1}}
}

# Buffer: two inverters, PMOS over NMOS on one gate line
set buffer {
    {channel {VDD} {mid} {OUT}}
    {row down slot 1.2 {
        {p1 pfet_01v8 buffer.p1 VDD mid IN}
        {p2 pfet_01v8 buffer.p2 VDD OUT mid}}}
    {well}
    {channel {IN} {mid}}
    {row up slot 1.2 {
        {n1 nfet_01v8 buffer.n1 VSS mid IN}
        {n2 nfet_01v8 buffer.n2 VSS OUT mid}}}
    {channel {mid} {OUT} {VSS}}
    {column mid {p1 1}}
    {column OUT {p2 1}}
}

# Draw each cell with its ports in the schematic's order
draw_cell sensor $sensor {VREF VS VSS} VREF
draw_cell mirror $mirror {VCTRL VBP VBN VDD VSS EN} VDD
draw_cell ring $ring {VBP VBN OUT VDD VSS EN} VDD
draw_cell buffer $buffer {IN OUT VDD VSS} VDD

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
