drc off
cellname create ref_core
load ref_core

# DRAWING
# Units are um. Devices sit in rows, each on an M1 rail over the bottom side of its guard
# rings. Terminals rise on M3 to M4 tracks in the channel beside their row, and a net that
# uses several channels is joined by an M3 spine left of the rows. M2 carries the straps
# across fingers. The first row hangs upside down under its rail, so that it and the
# resistor bank share the bottom channel.

# Magic has its own snap command, which the device generators call.

proc ongrid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.37; square metal3 $x $y 0.33; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.38; square metal4 $x $y 0.33; square via3 $x $y 0.32 }

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# CHANNELS AND SPINES

set track_pitch 0.8

# A dash in the list leaves a track empty.
proc channel {name base nets} {
    global track
    set index 0
    foreach net $nets {
        if {$net ne "-"} { set track($name,$net) [expr {$base + $index * $::track_pitch}] }
        incr index
    }
    return [expr {$base + ($index - 1) * $::track_pitch}]
}

# Take a pin ({x y} on M2) up or down on M3 to the net's track, and note the x for the trunk.
proc drop {pin net chan} {
    global track reach
    lassign $pin x y
    via2 $x $y
    vwire metal3 $x $y $track($chan,$net)
    via3 $x $track($chan,$net)
    lappend reach($chan,$net) $x
}

# Same from a pin that is already on M3.
proc drop3 {pin net chan} {
    global track reach
    lassign $pin x y
    vwire metal3 $x $y $track($chan,$net)
    via3 $x $track($chan,$net)
    lappend reach($chan,$net) $x
}

proc trunks {} {
    global track reach
    foreach key [array names reach] {
        set xs [lsort -real $reach($key)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 1.0)}]
        hwire metal4 $track($key) $x1 $x2 0.4
    }
}

# An M3 spine at x joins the net's tracks in the channels listed and the M1 rails at the
# heights listed.
proc spine {net x width channels rails} {
    global track reach
    set ys $rails
    foreach chan $channels {
        lappend ys $track($chan,$net)
        via3 $x $track($chan,$net)
        lappend reach($chan,$net) $x
    }
    foreach y $rails { via1 $x $y; via2 $x $y }
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] $width
}

proc label_at {text layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $text c $layer
}

# TRANSISTORS
# A device is placed by the lower left corner of its guard ring centre line. The local
# geometry below is that of the kit generator with its gate contacts on top only.

proc mos {name model width length nf x y {flip 0}} {
    global dev
    set type [string index $model 0]
    set finger [expr {$width / double($nf)}]
    set pitch [expr {$length + 0.29}]
    set ring_w [expr {$nf * $pitch + 1.14}]
    set ring_h [expr {$finger + ($type eq "n" ? 1.26 : 1.31)}]
    set params [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $finger l $length nf $nf botc 0 viagb 100] {
        dict set params $key $value
    }
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    if {$flip} { upsidedown }
    select clear
    set center [expr {$type eq "n" ? -0.155 : -0.18}]
    set dev($name) [dict create nf $nf pitch $pitch finger $finger \
        cx [expr {$x + $ring_w / 2.0}] cy [expr {$y + $ring_h / 2.0}] sign [expr {$flip ? -1 : 1}] \
        bottom [expr {-$ring_h / 2.0}] top [expr {$ring_h / 2.0}] \
        diff [expr {$center - $finger / 2.0}] gate [expr {$finger / 2.0 + ($type eq "n" ? 0.12 : 0.14)}]]
    return [expr {$x + $ring_w}]
}

proc geo {name key} { dict get $::dev($name) $key }
proc stripe {name k} { expr {[geo $name cx] + ($k - [geo $name nf] / 2.0) * [geo $name pitch]} }
proc ay {name local} { expr {[geo $name cy] + [geo $name sign] * $local} }

# M1 from each stripe down to the ring's bottom side, which lies on the row rail.
proc tie {name stripes} {
    foreach k $stripes {
        set x [stripe $name $k]
        rect metal1 [expr {$x - 0.115}] [ay $name [geo $name bottom]] \
            [expr {$x + 0.115}] [ay $name [expr {[geo $name diff] + 0.2}]]
    }
}

# A via on one stripe at a fraction of the finger height.
proc pin {name k {fraction 0.5}} {
    set x [stripe $name $k]
    set y [ay $name [expr {[geo $name diff] + $fraction * [geo $name finger]}]]
    via1 $x $y
    list $x $y
}

# An M2 strap across stripes, with a via on each; the pin is on the first.
proc strap {name stripes fraction} {
    set y [ay $name [expr {[geo $name diff] + $fraction * [geo $name finger]}]]
    set xs {}
    foreach k $stripes {
        lappend xs [stripe $name $k]
        via1 [lindex $xs end] $y
    }
    hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    list [lindex $xs 0] $y
}

# M1 across the gate contacts. The pin sits right of the last stripe, or over finger k.
proc gate {name {where right}} {
    set nf [geo $name nf]
    set pitch [geo $name pitch]
    set left [expr {-$nf * $pitch / 2.0 + 0.165}]
    set right [expr {$nf * $pitch / 2.0 - 0.165}]
    if {$where eq "right"} {
        set px [expr {$nf * $pitch / 2.0 + 0.75}]
        set right [expr {$px + 0.16}]
    } else {
        set px [expr {($where + 0.5 - $nf / 2.0) * $pitch}]
    }
    set cx [geo $name cx]
    set gy [geo $name gate]
    rect metal1 [expr {$cx + $left}] [ay $name [expr {$gy - 0.115}]] \
        [expr {$cx + $right}] [ay $name [expr {$gy + 0.115}]]
    set x [expr {$cx + $px}]
    set y [ay $name [expr {$gy + 0.045}]]
    via1 $x $y
    list $x $y
}

# A device with its source stripes on the rail.
proc tied {name model width length nf x y flip sources} {
    set right [mos $name $model $width $length $nf $x $y $flip]
    tie $name $sources
    return $right
}

# UNITS WITHOUT A RING
# Matched pairs are built from guard-less pfet_01v8_lvt units in one hand-drawn ring.

proc unit {name width length nf cx ring_y} {
    global dev
    set finger [expr {$width / double($nf)}]
    set pitch [expr {$length + 0.29}]
    set cy [expr {$ring_y + $finger / 2.0 + 0.655}]
    set params [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
    foreach {key value} [list w $finger l $length nf $nf botc 0 guard 0] {
        dict set params $key $value
    }
    set x [expr {$cx - $nf * $pitch / 2.0 - 0.325}]
    set y [expr {$cy - $finger / 2.0 - 0.49}]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name {*}$params
    select clear
    set dev($name) [dict create nf $nf pitch $pitch finger $finger cx $cx cy $cy sign 1 \
        bottom [expr {$ring_y - $cy}] top [expr {$cy - $ring_y}] \
        diff [expr {-0.18 - $finger / 2.0}] gate [expr {$finger / 2.0 + 0.14}]]
}

# A dummy unit: stripes to the ring's bottom side, gate to its top side.
proc dummy {name} {
    tie $name [lsort -integer [concat [evens $name] [odds $name]]]
    set gy [geo $name gate]
    set cx [geo $name cx]
    set half [expr {[geo $name nf] * [geo $name pitch] / 2.0 - 0.165}]
    rect metal1 [expr {$cx - $half}] [ay $name [expr {$gy - 0.115}]] [expr {$cx + $half}] [ay $name [expr {$gy + 0.115}]]
    rect metal1 [expr {$cx - 0.15}] [ay $name $gy] [expr {$cx + 0.15}] [ay $name [geo $name top]]
}

proc evens {name} { set list {}; for {set k 0} {$k <= [geo $name nf]} {incr k 2} { lappend list $k }; return $list }
proc odds {name} { set list {}; for {set k 1} {$k <= [geo $name nf]} {incr k 2} { lappend list $k }; return $list }

# N-tap ring on its centre line, with M1 on the bottom and top sides and n-well around it.
proc ntap_ring {x1 y1 x2 y2} {
    set h 0.085
    set c 0.395
    foreach {xc yc dx dy} [list $x1 $y1 1 1 $x2 $y1 -1 1 $x1 $y2 1 -1 $x2 $y2 -1 -1] {
        rect nsubdiff [expr {$xc - $dx * $h}] [expr {$yc - $h}] [expr {$xc + $dx * $c}] [expr {$yc + $h}]
        rect nsubdiff [expr {$xc - $h}] [expr {$yc - $dy * $h}] [expr {$xc + $h}] [expr {$yc + $dy * $c}]
        rect locali [expr {$xc - $h}] [expr {$yc - $c}] [expr {$xc + $h}] [expr {$yc + $c}]
        rect locali [expr {$xc - $c}] [expr {$yc - $h}] [expr {$xc + $c}] [expr {$yc + $h}]
    }
    rect nsubdiffcont [expr {$x1 + $c}] [expr {$y1 - $h}] [expr {$x2 - $c}] [expr {$y1 + $h}]
    rect nsubdiffcont [expr {$x1 + $c}] [expr {$y2 - $h}] [expr {$x2 - $c}] [expr {$y2 + $h}]
    rect nsubdiffcont [expr {$x1 - $h}] [expr {$y1 + $c}] [expr {$x1 + $h}] [expr {$y2 - $c}]
    rect nsubdiffcont [expr {$x2 - $h}] [expr {$y1 + $c}] [expr {$x2 + $h}] [expr {$y2 - $c}]
    foreach y [list $y1 $y2] {
        rect viali [expr {$x1 + $h}] [expr {$y - $h}] [expr {$x2 - $h}] [expr {$y + $h}]
        rect metal1 [expr {$x1 + 0.025}] [expr {$y - 0.115}] [expr {$x2 - 0.025}] [expr {$y + 0.115}]
    }
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
}

# RESISTORS AND CAPACITORS
# res_high_po strips stand upright with their contacts at both ends, each drawn by the kit
# generator of its width (0.35 or 0.69 um).

proc res {name width length x y} {
    global dev
    set model res_high_po_[string map {. p} [format %.2f $width]]
    set params [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $width l $length viagb 100] {
        dict set params $key $value
    }
    set ring_w [expr {$width + 1.13}]
    set ring_h [expr {$length + 5.29}]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select clear
    set dev($name) [dict create cx [expr {$x + $ring_w / 2.0}] cy [expr {$y + $ring_h / 2.0}] \
        length $length ring $y pad [expr {($width - 0.1) / 2.0}]]
    return [expr {$x + $ring_w}]
}

proc end_y {name end} {
    expr {[geo $name cy] + ($end eq "top" ? 1 : -1) * ([geo $name length] / 2.0 + 1.0)}
}

proc rpin {name end} {
    set x [geo $name cx]
    set y [end_y $name $end]
    via1 $x $y
    list $x $y
}

# The lower contact to the ring's bottom side, which is on vss.
proc rtie {name} {
    set x [geo $name cx]
    set half [geo $name pad]
    rect metal1 [expr {$x - $half}] [geo $name ring] [expr {$x + $half}] [end_y $name bottom]
}

# Two strips in series, joined at one end.
proc rlink {first second end} {
    hwire metal1 [end_y $first $end] [geo $first cx] [geo $second cx] 0.6
}

# cap_mim_m3_1, placed by the lower left corner of its M3 plate. The generator puts an M4
# strap on the bottom plate along the right edge, so the top plate never leaves to the right.
proc mim_cell {name width length x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $width
    dict set params l $length
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select clear
}

# The top plate leaves on M4 to the left, the bottom plate on M3 from its upper edge far
# enough from the MIM edge.
proc mim {name width length x y} {
    mim_cell $name $width $length $x $y
    set mid [expr {$y + $length / 2.0 + 0.2}]
    rect metal4 [expr {$x - 2.2}] [expr {$mid - 0.5}] [expr {$x + 0.6}] [expr {$mid + 0.5}]
    via3 [expr {$x - 1.9}] $mid
    set right [expr {$x + $width + 1.7}]
    list [list [expr {$x - 1.9}] $mid] [list $right [expr {$y + $length + 0.3}]] [expr {$x + $width + 1.86}]
}

# ROWS

proc place {row name model width length nf {sources {}}} {
    global cursor row_y row_flip row_high gap
    set finger [expr {$width / double($nf)}]
    set ring_h [expr {$finger + ([string index $model 0] eq "n" ? 1.26 : 1.31)}]
    set y [expr {$row_flip($row) ? $row_y($row) - $ring_h : $row_y($row)}]
    set right [mos $name $model $width $length $nf $cursor($row) $y $row_flip($row)]
    if {[string index $model 0] eq "p"} { well $row $cursor($row) $right $ring_h }
    if {$sources ne ""} { tie $name $sources }
    set cursor($row) [expr {$right + $gap}]
    set row_high($row) [expr {max($row_high($row), $ring_h)}]
    return $right
}

# One n-well along a PMOS row, following the ring heights, so that neighbouring wells
# never stand closer than the well spacing.
proc well {row x1 x2 height} {
    global row_y last_well row_high
    set row_high($row) [expr {max($row_high($row), $height)}]
    set y [expr {$row_y($row) - 0.4}]
    rect nwell [expr {$x1 - 0.4}] $y [expr {$x2 + 0.4}] [expr {$row_y($row) + $height + 0.4}]
    if {[info exists last_well($row)]} {
        lassign $last_well($row) right low
        rect nwell $right $y $x1 [expr {$row_y($row) + min($low, $height) + 0.4}]
    }
    set last_well($row) [list $x2 $height]
}

proc bank_res {name width length count} {
    global cursor gap bank_y
    set parts {}
    for {set k 0} {$k < $count} {incr k} {
        set cursor(bank) [expr {[res ${name}_$k $width $length $cursor(bank) $bank_y] + $gap}]
        lappend parts ${name}_$k
    }
    if {$count > 1} { rtie [lindex $parts 0] }
    for {set k 1} {$k < $count} {incr k} {
        rlink [lindex $parts [expr {$k - 1}]] [lindex $parts $k] [expr {$k % 2 ? "top" : "bottom"}]
    }
    return [lindex $parts end]
}

# FLOORPLAN
# From the bottom: bottom channel, the NMOS row of ptat_gen hanging from its rail, the NMOS
# row of ctat_gen, error_amp and startup, channel 2, the PMOS row, channel 3, the PTAT pair,
# channel 4, the start-up PMOS stacks with the start capacitor MCS beside them, channel 5.
# The resistor bank stands on the left, with CH over it, then the spines. The error
# amplifier keeps its own spines between its PMOS and the input pair. XCU fills the free
# end of the PTAT row and MCA that of the start-up band, both tied to the amplifier by
# the right edge. The hold on arm fills the free end of the NMOS row in two tiers, with
# tracks of its own between them.
#
# Track and spine order keeps the PTAT loop's two gate nets apart and each beside nets that
# move with its own rail at 100 kHz: pg (PMOS gates, follows vdd) between sr, vcp, d2 and
# vdd; start (NMOS gates, follows vss) between the source nets, ictat, vcn and y. Each fF
# from pg to a vss-like net, or from start to a vdd-like one, adds about 3 nA/V of supply
# ripple to the PTAT current at 100 kHz (psrr_100k, slow_cold).

set gap 1.2
set bottom_top [channel bottom 1.0 {start s1 s2 s3 sb sq ssense d1 d3 vcnm vcnm2 vcn x iamp vcq vcp sr pg}]
set bank_y [expr {$bottom_top + 1.4}]
set row_y(1) [expr {$bank_y + 11.26 + 0.6}]
set row_y(2) [expr {$row_y(1) + 1.2}]
set c2_top [channel c2 [expr {$row_y(2) + 12.3}] {nc1 nc2 mid casc mc3 x1 vdd x2 - avcn - vg - u pgu oe od apg ictat vctat x y}]
set row_y(3) [expr {$c2_top + 1.2}]
set c3_top [channel c3 [expr {$row_y(3) + 22.3}] {d3p d4 idac fb_sense iamp x1 tail x2 avcn - vg - u pgu oe od apg vctat ictat start vcn vcq vcp d2 pg vdd}]
set row_y(4) [expr {$c3_top + 1.2}]
set c4_top [channel c4 [expr {$row_y(4) + 12.3}] {pg sr d2}]
set row_y(5) [expr {$c4_top + 1.2}]
channel c5 [expr {$row_y(5) + 39.6}] {x y start vss vdd_start}

# arm shares the pg track in channel 3. pg ends over the PTAT mirrors and arm starts at
# the amplifier, so that both keep vdd as their only neighbour there.
set track(c3,arm) $track(c3,pg)

array set row_flip {1 1 2 0 3 0 4 0 5 0}

set bank_right 58.0
set spine_x(vss) [expr {$bank_right + 1.0}]
set spine_x(vdd) [expr {$bank_right + 2.6}]
set x [expr {$bank_right + 4.0}]
foreach net {vdd_start sr pg vcp vcq iamp x d2 ictat vctat vcn start y} {
    set spine_x($net) $x
    set x [expr {$x + 0.9}]
}
set x0 [expr {$x + 1.5}]
set cursor(bank) 1.0
foreach row {1 2 3 4 5} {
    set cursor($row) $x0
    set row_high($row) 0
}

# PTAT_GEN

proc ptat_gen {} {
    global cursor row_y spine_x dev

    # degeneration resistors, R3 with vdd on top
    drop [rpin [bank_res ptat_RSQ 0.35 150 4] bottom] sq bottom
    drop [rpin [bank_res ptat_RSB 0.35 150 2] bottom] sb bottom
    foreach net {s1 s2 s3} {
        drop [rpin [bank_res ptat_R[string toupper $net] 0.69 101.25 2] bottom] $net bottom
    }
    bank_res ptat_R3 0.69 101.1 1
    drop [rpin ptat_R3_0 bottom] sr bottom
    rpin ptat_R3_0 top
    hwire metal1 [end_y ptat_R3_0 top] [geo ptat_R3_0 cx] $spine_x(vdd) 0.6

    # NMOS mirrors and cascodes, hanging over the bottom channel
    place 1 ptat_XMN1C nfet_01v8_lvt 10 1 2
    drop [strap ptat_XMN1C {0 2} 0.3] d1 bottom
    drop [pin ptat_XMN1C 1 0.7] pg bottom
    drop [gate ptat_XMN1C] vcn bottom
    foreach {name source drain} {XMN1 s1 d1 XMN2 s2 start XMN3 s3 d3} {
        place 1 ptat_$name nfet_01v8 10 10 2
        drop [strap ptat_$name {0 2} 0.3] $source bottom
        drop [pin ptat_$name 1 0.7] $drain bottom
        drop [gate ptat_$name] start bottom
    }
    place 1 ptat_XMN3C nfet_01v8_lvt 10 1 2
    drop [strap ptat_XMN3C {0 2} 0.3] d3 bottom
    drop [pin ptat_XMN3C 1 0.7] iamp bottom
    drop [gate ptat_XMN3C] vcn bottom
    foreach {name width source drain} {XMNB 10 sb vcp XMNQ 5 sq vcq} {
        place 1 ptat_$name nfet_01v8 $width 20 1
        drop [pin ptat_$name 0] $source bottom
        drop [pin ptat_$name 1] $drain bottom
        drop [gate ptat_$name] start bottom
    }
    foreach {name source drain} {XMNN vcnm vcn XMNN2 vcnm2 vcnm} {
        place 1 ptat_$name nfet_01v8 0.5 20 1
        drop [pin ptat_$name 0] $source bottom
        drop [pin ptat_$name 1] $drain bottom
        drop [gate ptat_$name] vcn bottom
    }
    place 1 ptat_XMNN3 nfet_01v8 0.5 20 1 {0}
    drop [pin ptat_XMNN3 1] vcnm2 bottom
    drop [gate ptat_XMNN3] vcn bottom

    # PMOS mirror outputs, cascodes and bias
    foreach {name width length drain gate} {XMPB 2 10 vcp vcp XMPN 1 20 vcn vcp XMPQ 3 6 vcq vcq} {
        place 3 ptat_$name pfet_01v8_lvt $width $length 1 {0}
        drop [pin ptat_$name 1] $drain c3
        drop [gate ptat_$name] $gate c3
    }
    place 3 ptat_XMP3 pfet_01v8_lvt 20 4 2 {0 2}
    drop [pin ptat_XMP3 1 0.7] d3p c3
    drop [gate ptat_XMP3] pg c3
    place 3 ptat_XMP3C pfet_01v8_lvt 40 1 2
    drop [strap ptat_XMP3C {0 2} 0.3] d3p c3
    drop [pin ptat_XMP3C 1 0.7] ictat c3
    drop [gate ptat_XMP3C] vcq c3
    place 3 ptat_XMP4 pfet_01v8_lvt 90 4 8 {0 2 4 6 8}
    drop [strap ptat_XMP4 {1 3 5 7} 0.7] d4 c3
    drop [gate ptat_XMP4] pg c3
    place 3 ptat_XMP4C pfet_01v8_lvt 45 1 4
    drop [strap ptat_XMP4C {0 2 4} 0.3] d4 c3
    drop [strap ptat_XMP4C {1 3} 0.7] idac c3
    drop [gate ptat_XMP4C] vcp c3
    place 3 ptat_XMP2C pfet_01v8_lvt 20 1 2
    drop [strap ptat_XMP2C {0 2} 0.3] d2 c3
    drop [pin ptat_XMP2C 1 0.7] start c3
    drop [gate ptat_XMP2C] vcp c3

    # PTAT pair: XMP1 (A) and XMP2 (B) in units of two fingers, dummies at both ends
    set pattern {D B B B B A B B B B B B B B A B B B B D}
    set pitch 9.47
    set left $cursor(4)
    set first [expr {$left + 0.57 + 4.29}]
    set index 0
    foreach kind $pattern {
        set name ptat_U$index
        unit $name 20 4 2 [expr {$first + $index * $pitch}] $row_y(4)
        switch $kind {
            D { dummy $name }
            A {
                tie $name {0 2}
                drop [pin $name 1 0.5] pg c4
            }
            B {
                strap $name {0 2} 0.3
                strap $name {1} 0.7
            }
        }
        incr index
    }
    set last ptat_U[expr {$index - 1}]
    set right [expr {[stripe $last 2] + 0.57}]
    ntap_ring $left $row_y(4) $right [expr {$row_y(4) + 11.31}]
    set reals [list ptat_U1 ptat_U[expr {$index - 2}]]
    foreach {fraction net} {0.3 sr 0.7 d2} {
        set y [ay ptat_U1 [expr {[geo ptat_U1 diff] + $fraction * 10}]]
        hwire metal2 $y [stripe ptat_U1 0] [stripe [lindex $reals 1] 2]
    }
    drop [pin ptat_U1 0 0.3] sr c4
    drop [pin ptat_U1 1 0.7] d2 c4
    set gy [geo ptat_U1 gate]
    rect metal1 [expr {[stripe ptat_U1 0] + 0.165}] [ay ptat_U1 [expr {$gy - 0.115}]] \
        [expr {[stripe [lindex $reals 1] 2] - 0.165}] [ay ptat_U1 [expr {$gy + 0.115}]]
    set x [expr {[stripe ptat_U2 0] + 2.145}]
    set y [ay ptat_U2 [expr {$gy + 0.045}]]
    via1 $x $y
    drop [list $x $y] pg c4
    hwire metal1 $row_y(4) $spine_x(vdd) [expr {$left + 0.1}] 0.23
    set cursor(4) [expr {$right + 1.2}]
}

# ERROR_AMP

proc error_amp {} {
    global cursor row_y row_high pmos_end spine_x gap arm_x flim_at

    # MDA and MOA widen the PMOS row above, and the spines with it. The NMOS half moves
    # right by as much, so that its channel 2 tracks to the spines keep their length.
    foreach {length nf} {4 1 1 1} {
        set cursor(2) [expr {$cursor(2) + $nf * ($length + 0.29) + 1.14 + $gap}]
    }

    # NMOS bias, pull-up control, loads, cross-coupled pair and detector copies. The output
    # device XMC2 comes last, nearest the spines, to keep vg short.
    foreach {name model length drain gate} {XMD nfet_01v8 8 avcn avcn XMU1 nfet_01v8 1 u avcn
                                           XMR nfet_01v8 1 apg u XMR2 nfet_01v8_lvt 0.5 pgu u} {
        place 2 amp_$name $model 0.42 $length 1 {0}
        drop [pin amp_$name 1] $drain c2
        drop [gate amp_$name] $gate c2
    }
    place 2 amp_XMC1 nfet_01v8 6 0.5 1
    drop [pin amp_XMC1 0] nc1 c2
    drop [pin amp_XMC1 1] apg c2
    drop [gate amp_XMC1] avcn c2
    foreach {name width length drain gate} {
        XMN1 7.56 0.7 nc1 x1
        XML1 4.2 0.7 x1 x1
        XMX1 2.31 0.7 x1 x2
        XMO1 5.25 1.75 od x1
        XMO2 5.25 1.75 oe x2
        XMX2 2.31 0.7 x2 x1
        XML2 4.2 0.7 x2 x2
        XMN2 7.56 0.7 nc2 x2
    } {
        place 2 amp_$name nfet_01v8_lvt $width $length 1 {0}
        drop [pin amp_$name 1] $drain c2
        drop [gate amp_$name] $gate c2
    }
    place 2 amp_XMC2 nfet_01v8 6 0.5 1
    drop [pin amp_XMC2 0] nc2 c2
    drop [pin amp_XMC2 1] vg c2
    drop [gate amp_XMC2] avcn c2

    # PMOS bias and detector mirror
    foreach {name model width length drain gate} {
        XMB pfet_01v8_lvt 8 4 iamp iamp
        XMT pfet_01v8_lvt 13 4 tail iamp
        XMS pfet_01v8_lvt 0.42 2 avcn iamp
        XMSU pfet_01v8_lvt 0.42 2 pgu iamp
        XMU2 pfet_01v8 0.42 8 u avcn
        XMOE pfet_01v8_lvt 4 4 oe oe
        XMOD pfet_01v8_lvt 7 4 od oe
    } {
        place 3 amp_$name $model $width $length 1 {0}
        drop [pin amp_$name 1] $drain c3
        drop [gate amp_$name] $gate c3
    }

    # pull-up limiter: MDA, MOA and MOF side by side, MOF's source on MOA's drain
    place 3 amp_XMDA pfet_01v8_lvt 1 4 1 {0}
    place 3 amp_XMOA pfet_01v8_lvt 10 1 1 {0}
    place 3 amp_XMOF pfet_01v8 4 0.25 1
    lassign [pin amp_XMOA 1 0.2] x1 y
    lassign [pin amp_XMOF 0 0.5] x2
    hwire metal2 $y $x1 $x2
    set flim_at [list [expr {($x1 + $x2) / 2.0}] $y]
    drop [pin amp_XMOF 1] vg c3
    drop [gate amp_XMOF] od c3

    # arm leaves from MOA's gate alone. MDA's drain and gate join it on M2, which spares
    # two more drops across the od and oe tracks.
    lassign [pin amp_XMDA 1] x1 y1
    lassign [gate amp_XMDA] x2
    lassign [gate amp_XMOA 0] x3 y3
    hwire metal2 $y1 $x1 $x2
    vwire metal2 $x2 [expr {$y1 - 0.15}] [expr {$y3 + 0.15}]
    hwire metal2 $y3 $x2 $x3
    drop [list $x3 $y3] arm c3

    # main mirror and slow pull-up, with the vg drains nearest the spines
    foreach {name model width length drain gate} {
        XMP2 pfet_01v8 4 1 vg apg
        XMP1 pfet_01v8 4 1 apg apg
        XMPU pfet_01v8_lvt 1 1 vg pgu
    } {
        set pmos_end [place 3 amp_$name $model $width $length 1 {0}]
        drop [pin amp_$name 1] $drain c3
        drop [gate amp_$name] $gate c3
    }

    # The amplifier's spines run here, beside the input pair and over the NMOS half, and
    # not with the others on the left. Their tracks stay short, which keeps the internal
    # poles of the amplifier high and the wire on vg within its budget. Empty slots flank
    # vg and part x1 from x2. od and oe sit between nets that rest near vdd, away from vg,
    # whose swing would otherwise couple into the detector.
    set offset 1.2
    foreach net {vg - avcn u pgu oe od apg x1 - x2} {
        if {$net ne "-"} { set spine_x($net) [expr {$pmos_end + $offset}] }
        set offset [expr {$offset + 0.9}]
    }

    # input pair: XMIN (A) and XMIP (B), one finger each, common centroid, own n-well on tail
    set left [expr {$pmos_end + $offset + 1.4}]
    set first [expr {$left + 0.57 + 0.645}]
    set index 0
    foreach kind {D A B B A D} {
        set name amp_U$index
        unit $name 10 1 1 [expr {$first + $index * 2.18}] $row_y(3)
        switch $kind {
            D { dummy $name }
            A {
                tie $name {0}
                drop [pin $name 1] x1 c3
                drop [gate $name 0] vctat c3
            }
            B {
                tie $name {0}
                drop [pin $name 1] x2 c3
                drop [gate $name 0] fb_sense c3
            }
        }
        incr index
    }
    set right [expr {[stripe amp_U[expr {$index - 1}] 1] + 0.57}]
    set top [expr {$row_y(3) + 11.31}]
    ntap_ring $left $row_y(3) $right $top
    via1 [expr {$left + 0.4}] $top
    drop [list [expr {$left + 0.4}] $top] tail c3

    set cursor(3) [expr {$right + 1.2}]

    # The arm riser runs up the right edge, from MSA in row 2 past the input pair to MCA in
    # the start-up band. It keeps 2 um from the input pair's ring, which holds its coupling
    # to x1 near 0.3 fF.
    set arm_x [expr {$right + 2.0}]

    # compensation capacitor XCU: vdd on the top plate, u on the bottom plate
    # It sits in the free end of the PTAT row, so that the PMOS row alone sets the core's
    # width. u drops from there past the arm track.
    set x [expr {$arm_x - 8.06}]
    if {$x - 2.2 < $cursor(4)} { error "XCU runs into the PTAT pair" }
    lassign [mim amp_XCU 5 5 $x [expr {$row_y(4) + 1.0}]] top_plate bottom_plate edge
    drop3 $top_plate vdd c3
    drop3 $bottom_plate u c3
    set cursor(4) [expr {$edge + 1.2}]
}

# CTAT_GEN

proc ctat_gen {} {
    global row_y spine_x

    place 2 ctat_XMC2 nfet_01v8_lvt 4 8 1
    drop [pin ctat_XMC2 0] mid c2
    drop [pin ctat_XMC2 1] ictat c2
    drop [gate ctat_XMC2] ictat c2
    place 2 ctat_XMC1 nfet_01v8_lvt 4 8 1 {0}
    drop [pin ctat_XMC1 1] mid c2
    drop [gate ctat_XMC1] mid c2
    place 2 ctat_XMC5 nfet_01v8_lvt 40 1 4
    drop [strap ctat_XMC5 {0 2 4} 0.3] casc c2
    drop [strap ctat_XMC5 {1 3} 0.7] vdd c2
    drop [gate ctat_XMC5] ictat c2
    foreach {name source drain} {XMC3A mc3 casc XMC3B vctat mc3} {
        place 2 ctat_$name nfet_01v8_lvt 2.9 20 1
        drop [pin ctat_$name 0] $source c2
        drop [pin ctat_$name 1] $drain c2
        drop [gate ctat_$name] ictat c2
    }
    place 2 ctat_XMC4 nfet_01v8_lvt 5.4 16 1 {0}
    drop [pin ctat_XMC4 1] vctat c2
    drop [gate ctat_XMC4] mid c2

    # hold capacitor CH over RS1 to RS3: vctat on the top plate, vss on the bottom plate
    # The top plate leaves upwards and crosses the spines on M4 at the height of row 3,
    # where no channel track runs.
    set center [expr {([geo ptat_RS1_0 cx] + [geo ptat_RS3_1 cx]) / 2.0}]
    set x [expr {$center - 11.2}]
    set exit [expr {$row_y(3) + 10.0}]
    set y [expr {$exit - 23.5}]
    mim_cell ctat_XCH 22 22 $x $y
    vwire metal4 [expr {$x + 21.5}] [expr {$y + 21.5}] [expr {$exit + 0.2}] 0.6
    hwire metal4 $exit [expr {$x + 21.2}] [expr {$spine_x(vctat) + 0.2}] 0.4
    via3 $spine_x(vctat) $exit
    hwire metal3 [expr {$y + 11.2}] [expr {$x + 23.5}] $spine_x(vss) 1.0
}

# STARTUP

# A column of equal long PMOS in series, bottom one first: the source of each sits over
# the drain of the one below, and the gates share an M2 bus on the right.
proc stack {prefix names length x} {
    global row_y
    set count 0
    set width [expr {$length + 1.43}]
    foreach name $names {
        mos $prefix$name pfet_01v8_lvt 0.6 $length 1 $x [expr {$row_y(5) + $count * 2.41}]
        set bus [gate $prefix$name]
        if {$count == 0} {
            tie $prefix$name {0}
            set bus_low $bus
        } else {
            set stripe [expr {$count % 2}]
            lassign [pin $prefix$below [expr {1 - ($count - 1) % 2}]] x1 y1
            lassign [pin $prefix$name $stripe] x2 y2
            vwire metal2 $x1 $y1 $y2
        }
        set below $name
        incr count
    }
    vwire metal2 [lindex $bus 0] [lindex $bus_low 1] [lindex $bus 1]
    well 5 $x [expr {$x + $width}] [expr {($count - 1) * 2.41 + 1.91}]
    list $bus [pin $prefix$below [expr {1 - ($count - 1) % 2}]] [expr {$x + $width}]
}

proc startup {} {
    global cursor row_y spine_x x0 row_high

    # sense resistor and sense device
    drop [rpin [bank_res startup_RSS 0.35 150 2] bottom] ssense bottom
    place 1 startup_XMS1 nfet_01v8 2.5 10 1
    drop [pin startup_XMS1 0] ssense bottom
    drop [pin startup_XMS1 1] x bottom
    drop [gate startup_XMS1] start bottom
    place 2 startup_XMIN nfet_01v8 1 1 1 {0}
    drop [pin startup_XMIN 1] y c2
    drop [gate startup_XMIN] x c2

    # pull-up, hysteresis and injection stacks on vdd_start
    set pull {}
    for {set k 0} {$k < 16} {incr k} { lappend pull XMU$k }
    lassign [stack startup_ $pull 20 $x0] bus out right
    drop $bus vss c5
    drop $out x c5
    lassign [stack startup_ {XMH0 XMH1 XMH2 XMH3 XMH4 XMH5 XMH6 XMH7} 20 [expr {$right + 2.0}]] bus out right
    drop $bus y c5
    drop $out x c5
    lassign [stack startup_ {XMJ0 XMJ1} 10 [expr {$right + 2.0}]] bus out right
    drop $bus y c5
    drop $out start c5
    set cursor(5) [expr {$right + 2.0}]
    set right [place 5 startup_XMIP pfet_01v8_lvt 1 1 1 {0}]
    drop [pin startup_XMIP 1] y c5
    drop [gate startup_XMIP] x c5
    hwire metal1 $row_y(5) $spine_x(vdd_start) $right 0.4

    # start-up capacitor XCX: vdd_start on the top plate, x on the bottom plate
    lassign [mim startup_XCX 5 5 [expr {$right + 3.5}] [expr {$row_y(5) + 0.5}]] top_plate bottom_plate edge
    drop3 $top_plate vdd_start c5
    drop3 $bottom_plate x c5
    set cursor(5) [expr {$edge + 1.2}]
}

# START CAPACITOR
# MCS of ptat_gen fills the free end of the start-up band, just under the start and vss
# tracks of c5, so that start gains no neighbour and little wire.

proc start_cap {} {
    global cursor track gap
    lassign {36 20 4} width length nf
    set height [expr {$width / double($nf) + 1.26}]
    set right [mos ptat_XMCS nfet_01v8 $width $length $nf $cursor(5) [expr {$track(c5,x) - 1.4 - $height}]]
    tie ptat_XMCS [lsort -integer [concat [evens ptat_XMCS] [odds ptat_XMCS]]]
    drop [gate ptat_XMCS 0] start c5

    # The ring has M1 on its bottom side only, so vss leaves there and rises over the last
    # stripe.
    set x [stripe ptat_XMCS $nf]
    set y [ay ptat_XMCS [geo ptat_XMCS bottom]]
    via1 $x $y
    drop [list $x $y] vss c5
    set cursor(5) [expr {$right + $gap}]
}

# OVERSHOOT ARM
# arm follows vdd through MDA and lags it by the charge of MCA. Its wire is one M3 riser
# at the right edge, one track in channel 3 and one between the hold's tiers, clear of x1,
# x2, vg, od and start.

proc overshoot_arm {} {
    global cursor row_y track gap arm_x

    # MSA at the right end of row 2, its drain on the riser
    set x [expr {$arm_x - 0.3 - (8 + 0.29 + 1.14)}]
    if {$x < $cursor(2)} { error "MSA runs into row 2" }
    set cursor(2) $x
    place 2 amp_XMSA nfet_01v8 0.42 8 1 {0}
    lassign [pin amp_XMSA 1] x y
    hwire metal2 $y $x $arm_x
    drop [list $arm_x $y] arm c3
    drop [gate amp_XMSA 0] avcn c2

    # MCA upside down at the right end of the start-up band, gate down to the riser
    # It hangs from the top of the band, as MCS does, to keep its gate strip clear of pg
    # on the PTAT pair below. Its 30 um fingers leave the middle ones of a single ring
    # more than 15 um from any tap (LU.2), so it is drawn as two rings of five fingers.
    lassign {150 4 5} width length nf
    set ring_w [expr {$nf * ($length + 0.29) + 1.14}]
    set height [expr {$width / double($nf) + 1.26}]
    set x [expr {$arm_x - 0.18 - 2 * $ring_w - $gap}]
    if {$x < $cursor(5)} { error "MCA runs into MCS" }
    set y [expr {$track(c5,x) - 1.4 - $height}]
    foreach half {0 1} {
        set name amp_XMCA_$half
        mos $name nfet_01v8_lvt $width $length $nf [expr {$x + $half * ($ring_w + $gap)}] $y 1
        tie $name [lsort -integer [concat [evens $name] [odds $name]]]
        lappend gates [gate $name]
    }
    lassign [lindex $gates 0] x1 y1
    lassign [lindex $gates 1] x2
    hwire metal2 $y1 $x1 $x2
    drop [lindex $gates 1] arm c3

    # vss leaves the rings' M1 sides, now on top, over the first stripe
    set top [ay amp_XMCA_0 [geo amp_XMCA_0 bottom]]
    hwire metal1 $top [stripe amp_XMCA_0 $nf] [stripe amp_XMCA_1 0] 0.23
    set x [stripe amp_XMCA_0 0]
    via1 $x $top
    drop [list $x $top] vss c5
}

# HOLD
# MH1 copies MDA directly above it, in the PMOS row's well. The rest of the hold fills the
# free end of row 2 in two tiers: MHR, MHP and MHS on the rail beside MSA, and MHM, MHL,
# MHB, MHT and MHG hanging from a rail under channel 2, with MHM and MHL in a well of their
# own. Its nets run on tracks between the tiers, so that only hb1 and vdd cross channel 2.

proc ring_width {length nf} { expr {$nf * ($length + 0.29) + 1.14} }

proc hold {} {
    global cursor row_y row_flip row_high gap arm_x pmos_end track reach exits

    channel hold [expr {$row_y(2) + 6.0}] {hct hb1 hc1 arm gf}

    # MH1 on top of MDA, hb1 leaving down by its drain
    set x [expr {[geo amp_XMDA cx] - [ring_width 4 1] / 2.0}]
    set y [expr {$row_y(3) + [geo amp_XMDA top] * 2.0 + 0.5}]
    mos amp_XMH1 pfet_01v8_lvt 0.5 4 1 $x $y
    tie amp_XMH1 {0}
    lassign [pin amp_XMH1 1] x1 y1
    lassign [gate amp_XMH1 0] x2 y2
    hwire metal2 $y1 $x2 $x1
    vwire metal2 $x2 [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]
    drop [list $x1 $y1] hb1 hold
    lappend exits hb1 $x1

    # MH1's ring reaches the rail by an M1 strap left of MDA. Its source would otherwise be
    # fed through the well alone.
    set strap [expr {$x - 0.52}]
    vwire metal1 $strap $row_y(3) $y 0.3
    hwire metal1 $y $strap [expr {$x + 0.2}] 0.23
    rect nwell [expr {$strap - 0.5}] $row_y(3) [expr {[geo amp_XMOA cx] - 1.0}] \
        [expr {$y + [geo amp_XMH1 top] * 2.0 + 0.4}]

    # on the rail: MHR and MHP side by side, MHS next to MSA
    set saved $cursor(2)
    set msa [expr {[geo amp_XMSA cx] - [ring_width 8 1] / 2.0}]
    set cursor(2) [expr {$msa - 3 * $gap - [ring_width 16 1] - 2 * [ring_width 4 1]}]
    set left $cursor(2)
    place 2 amp_XMHR nfet_01v8_lvt 4 4 1
    place 2 amp_XMHP nfet_01v8_lvt 1 4 1
    place 2 amp_XMHS nfet_01v8 0.42 16 1 {1}
    set cursor(2) $saved
    drop [pin amp_XMHR 1] hct hold
    drop [gate amp_XMHR 0] hb1 hold
    drop [pin amp_XMHP 0] hct hold
    drop [gate amp_XMHP] arm hold
    drop [pin amp_XMHP 1] hc1 hold
    drop [pin amp_XMHS 0] hb1 hold
    drop [gate amp_XMHS] avcn c2

    # Hanging tier. MHM and MHL hang from a vdd rail, MHB, MHT and MHG from a vss rail, and
    # MHT's gate is bridged to MHG's.
    set row_y(h) [expr {$track(c2,nc1) - 1.3}]
    set row_flip(h) 1
    set row_high(h) 0
    # MHM starts 1.7 um left of MHR, so that the vdd drop to MHR's drain lands on the tier's
    # vdd rail between MHM's stripes.
    set cursor(h) [expr {$left - 1.7}]
    if {$cursor(h) < [geo startup_XMIN cx] + [ring_width 1 1] / 2.0 + $gap} {
        error "the hold runs into row 2"
    }
    set y [expr {$row_y(h) - 1.0 - 1.31}]
    set right [tied amp_XMHM pfet_01v8_lvt 1 2 1 $cursor(h) $y 1 {1}]
    set right [tied amp_XMHL pfet_01v8_lvt 1 2 1 [expr {$right + 0.5}] $y 1 {1}]
    rect nwell [expr {$cursor(h) - 0.4}] [expr {$y - 0.4}] [expr {$right + 0.4}] [expr {$row_y(h) + 0.4}]
    hwire metal1 $row_y(h) $cursor(h) $right 0.4

    # MHB sits with its drain and gate drops between MHP's
    set cursor(h) [expr {[stripe amp_XMHP 0] + 0.17}]
    if {$cursor(h) < $right + $gap} { error "MHB runs into MHL" }
    place h amp_XMHB nfet_01v8 2 1 1 {1}
    place h amp_XMHT nfet_01v8 0.42 8 1 {0}
    set last [place h amp_XMHG nfet_01v8 0.42 16 1 {1}]

    # gf and hc1 stay in the tier
    drop [pin amp_XMHM 0] gf hold
    set gy [ay amp_XMHM [geo amp_XMHM gate]]
    hwire metal1 $gy [expr {[stripe amp_XMHM 0] + 0.165}] [expr {[stripe amp_XMHL 1] - 0.165}] 0.23
    set x [expr {([stripe amp_XMHM 1] + [stripe amp_XMHL 0]) / 2.0}]
    lassign [pin amp_XMHL 0] x2 y2
    hwire metal2 $y2 $x $x2
    vwire metal2 $x [expr {$gy - 0.15}] [expr {$y2 + 0.15}]
    via1 $x [expr {$gy - 0.045}]
    drop [list $x [expr {$gy - 0.045}]] hc1 hold
    drop [pin amp_XMHB 0] arm hold
    drop [gate amp_XMHB] gf hold
    drop [pin amp_XMHT 1] hct hold
    drop [pin amp_XMHG 0] gf hold
    drop [gate amp_XMHG] avcn c2
    set gy [ay amp_XMHT [geo amp_XMHT gate]]
    hwire metal1 $gy [expr {[stripe amp_XMHT 0] + 0.165}] [expr {[stripe amp_XMHG 1] - 0.165}] 0.23

    # vdd comes straight down from the PMOS rail to MHL and MHM's rail and on to MHR's drain
    lassign [pin amp_XMHR 0] x y
    if {$x > $pmos_end - 0.5} { error "MHR's drain is past the PMOS rail" }
    via2 $x $y
    vwire metal3 $x $y $row_y(3)
    foreach at [list $row_y(h) $row_y(3)] {
        via1 $x $at
        via2 $x $at
    }
    lappend exits vdd $x

    # vss rail of the tier, tied down between MHR and MHP
    set x [expr {([geo amp_XMHR cx] + [geo amp_XMHP cx]) / 2.0 + 0.1}]
    vwire metal1 $x $row_y(2) $row_y(h) 0.3
    hwire metal1 $row_y(h) $x $last 0.4

    # arm's track meets the riser
    via3 $arm_x $track(hold,arm)
    lappend reach(hold,arm) $arm_x
}

# BUILD

ptat_gen
ctat_gen
error_amp
startup
start_cap
overshoot_arm
hold
if {$cursor(bank) > $bank_right} { error "the resistor bank runs into the spines" }
if {$row_y(1) - $row_high(1) < $bottom_top + 1.0} { error "row 1 runs into the bottom channel" }
if {[lindex [lsort -real $reach(c3,pg)] end] + 2.0 > [lindex [lsort -real $reach(c3,arm)] 0]} {
    error "arm and pg meet on their shared track"
}
# The hold's runs down across channel 2 must clear every other net's drop there.
foreach {net x} $exits {
    foreach key [concat [array names reach c2,*] [array names reach hold,*]] {
        lassign [split $key ,] chan other
        if {$other eq $net} continue
        foreach at $reach($key) {
            if {abs($at - $x) < 0.65} { error "$net crosses channel 2 too close to $other" }
        }
    }
}
if {$row_y(h) - $row_high(h) < [geo amp_XMHR cy] + [geo amp_XMHR top] + 1.0} { error "the hold's tiers meet" }
foreach {row chan first} {2 c2 nc1 3 c3 d3p 5 c5 x} {
    if {$row_y($row) + $row_high($row) > $track($chan,$first) - 0.8} { error "row $row runs into channel $chan" }
}

# RAILS AND WELLS

set far [expr {max($cursor(1), $cursor(2)) - $gap}]
rect metal1 [expr {$spine_x(vss) - 0.5}] [expr {$row_y(1) - 0.2}] $far [expr {$row_y(2) + 0.2}]
hwire metal1 $bank_y 0.6 [expr {$spine_x(vss) + 0.5}] 0.4
hwire metal1 $row_y(3) [expr {$spine_x(vdd) - 0.5}] $pmos_end 0.4

# SPINES AND TRUNKS

set rails [expr {($row_y(1) + $row_y(2)) / 2.0}]
spine vss $spine_x(vss) 1.0 {c5} [list $bank_y $rails]
spine vdd $spine_x(vdd) 1.0 {c2 c3} [list $row_y(3) $row_y(4) [end_y ptat_R3_0 top]]
spine vdd_start $spine_x(vdd_start) 0.4 {c5} [list $row_y(5)]
foreach {net channels} {
    sr {bottom c4}  start {bottom c3 c5}  pg {bottom c3 c4}  vcn {bottom c3}  vcp {bottom c3}
    vcq {bottom c3}  iamp {bottom c3}  x {bottom c2 c5}  y {c2 c5}  d2 {c3 c4}  ictat {c2 c3}
    vctat {c2 c3}  x1 {c2 c3}  x2 {c2 c3}  apg {c2 c3}  vg {c2 c3}  avcn {c2 c3}  u {c2 c3}  pgu {c2 c3}
    od {c2 c3}  oe {c2 c3}
} {
    spine $net $spine_x($net) 0.4 $channels {}
}
trunks

# LABELS
# Ports, and the inner nets that testbenches probe or read by name, named as signoff names
# them.

foreach {net text chan} {vdd vdd c3 vss vss c5 vdd_start vdd_start c5 vg vg c3 vctat vctat c3 start start c3 pg xptat_pg c3
                         od xamp_od c3} {
    label_at $text metal3 $spine_x($net) [expr {$track($chan,$net) - 0.4}]
}
foreach {net text} {fb_sense fb_sense idac idac tail xamp_tail arm xamp_arm} {
    label_at $text metal4 [lindex [lsort -real $reach(c3,$net)] 0] $track(c3,$net)
}
label_at xamp_flim metal2 {*}$flim_at

select top cell
file mkdir build/layout
gds write build/layout/ref_core.gds
quit -noprompt
