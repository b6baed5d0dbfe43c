# Honsar capacitor DAC half layout

# Unit capacitor and array (um)
# Magic gives every TopMetal1 edge of the top plate over the array a fringe to the substrate, which neither the
# MIM nor Metal5 under it takes, so each micron of edge adds to Cp. Only the rows and two columns carry grid
# strips; the generator's full contact stays, since a smaller one leaves more TopMetal1 edges over the MIM.
set unit_side 5.0                   ;# UNIT_SIDE_UM of scripts/make_cdac.py
set half [expr {$unit_side / 2.0}]
set pitch [expr {$unit_side + 2.0}] ;# plates 0.8 um apart; the bottom-plate tab and its Via4 fit in the gap
set strip_w 1.7                     ;# TopMetal1 grid strips, above the least 1.64 um (TM1.a)
set arm_end [expr {$half + 0.56}]   ;# grid arm towards a ring dummy, 1.64 um from its TopMetal1 (TM1.b)
set centre_gap 1.4                  ;# extra space between rows 7 and 8 for the inner dummy's tie (TM1.b)
set spine_columns {14 17}           ;# columns whose units carry vertical strips, about the centre

# Bit of each site, bottom row first
# Every bit lies about the array's centre, bit 0 beside it; d is the inner dummy, paired with bit 0.
set bit_map {
    88888888887777777777778888888888
    88888888877777766777777888888888
    88888888877776666667777888888888
    88888888777666655666677788888888
    88888887777665555556677778888888
    88888887776655444455667778888888
    88888887776654322345667778888888
    88888887776654301345667778888888
    8888888777665431d345667778888888
    88888887776654322345667778888888
    88888887776655444455667778888888
    88888887777665555556677778888888
    88888888777666655666677788888888
    88888888877776666667777888888888
    88888888877777766777777888888888
    88888888887777777777778888888888
}

# Bus track of each net under a row of plates, from the row's centre
# Bits 1 to 8 lie clear of the TopMetal1 strip over the row's centre, which would see them through the gaps.
array set track_offset {8 -2.75 7 2.75 6 -2.25 5 2.25 4 -1.75 3 1.75 2 -1.25 1 1.25 0 -0.75 vss 0.25}

# Driver sizes (um), as in the schematic
# A gain bit's driver is twice its former width, since its enable device sits in series with it.
set driver_l 0.13
set pmos_w {0.6 0.6 0.6 0.6 0.4 0.8 1.6 3.2 6.4}       ;# bits 0 to 8
set nmos_w {0.3 0.3 0.3 0.3 0.15 0.3 0.6 1.2 2.4}
set gain_bits 4                                         ;# bits 0 to 3 hold the gain units

# Floorplan constants (um)
set row_pitch 0.5           ;# Metal3 track pitch in the driver rows
set device_gap 0.45
set rail_h 1.0              ;# tap diffusion height; 1 um keeps the n-tap's nBuLay legal (NBL.a)
set centre_x 5.0            ;# x of column 15's centre, above the drivers
set gain_x 13.0             ;# left edge of the gain block, clear of the bus trunks of bits 4 to 7
set gain_pitch 11.0         ;# width of one gain bit's devices and trunks
set well_space 1.9          ;# between the vref and avdd n-wells, above 1.8 um (NW.b1)

# Lower edge of the array's tie row
# Kept where it was before the gain block came, so that the array does not move; the rows below must fit.
set array_base 32.64

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc m2v {x y0 y1} {
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

proc m4v {x y0 y1} {
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    rect m4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Gate vias drawn by this script
# Under 0.42 um length the generator's own gate via sits too close to the source and drain vias (V1.b, M2.b),
# and under 0.3 um width its wide gate pad comes too close to the dogbone contacts (M1.b).
proc own_gate_via {w l} { return [expr {$l < 0.42 || $w < 0.3}] }

# Device templates, one kit-generated cell per size
array set templates {}
proc template {kind w l} {
    global templates unit_side
    set key "$kind $w $l"
    if {[info exists templates($key)]} { return $templates($key) }
    box values 0 0 0 0
    if {$kind eq "cap"} {
        # guard 1 would draw a cap_rfcmim
        magic::gencell sg13g2::cap_cmim template_cell w $w l $l guard 0
    } else {
        magic::gencell sg13g2::sg13_lv_$kind template_cell w $w l $l nf 1 guard 0 \
            topc 1 botc 0 viagate [expr {[own_gate_via $w $l] ? 0 : 100}] conn_gates 0 \
            polycov [expr {$w < 0.3 ? 50 : 100}]
    }
    set cell [instance list celldef template_cell]
    select cell template_cell
    delete
    select clear
    set templates($key) $cell
    return $cell
}

# Geometry of a generated transistor, relative to its origin
# Fingers under 0.3 um get dogbone contacts, which move the contacts out and the gate contact up.
proc geometry {w l} {
    if {$w < 0.3} {
        return [dict create contact 0.22 y0 -0.100 gate [expr {-0.100 + $w / 2.0 + 0.23}] half 0.15]
    }
    return [dict create contact 0.19 y0 -0.095 gate [expr {-0.095 + $w / 2.0 + 0.22}] half [expr {$w / 2.0}]]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# Device rows
# A row is a tap rail (its supply), Metal3 tracks for drains, the devices, and Metal3 tracks for gates.
# Drains reach their tracks by Metal2 downwards, gates by Metal2 upwards.
array set track_x {}        ;# row,zone,net -> x of each via on that net's track
array set track_y {}        ;# row,zone,net -> y of the track
set ybase 0.0

proc connect_stripe {row x ystripe net} {
    global rowinfo track_y track_x
    set yr [dict get $rowinfo($row) yr]
    if {$net eq [dict get $rowinfo($row) rail]} {
        m2v $x $ystripe [expr {$yr - 0.145}]
        via via1 $x $yr
        return
    }
    if {![info exists track_y($row,sd,$net)]} { error "net $net has no drain track in row $row" }
    set yt $track_y($row,sd,$net)
    m2v $x $ystripe [expr {$yt - 0.145}]
    via via2 $x $yt
    lappend track_x($row,sd,$net) $x
}

proc gate_via {x ygate w l} {
    if {![own_gate_via $w $l]} { return $ygate }
    set yv [expr {$ygate + 0.225}]
    rect m1 [expr {$x - 0.13}] $ygate [expr {$x + 0.13}] [expr {$yv + 0.15}]
    via via1 $x $yv
    return $yv
}

proc connect_gate {row x ygate w l net} {
    global track_y track_x
    if {![info exists track_y($row,g,$net)]} { error "net $net has no gate track in row $row" }
    set yt $track_y($row,g,$net)
    set yv [gate_via $x $ygate $w $l]
    m2v $x [expr {$yv - 0.145}] [expr {$yt + 0.145}]
    via via2 $x $yt
    lappend track_x($row,g,$net) $x
}

# row NAME KIND RAIL X0 SD_TRACKS GATE_TRACKS DEVICES
# Each device is {name kind w l drain source gate}, or {at x} to start the next one no further left than x.
# A track entry may list several nets that share its height, each within its own stretch of the row.
proc row {name kind rail x0 sdspec gspec devices} {
    global ybase rowinfo track_y track_x row_pitch device_gap rail_h
    set yr [expr {$ybase + $rail_h / 2.0 + 0.3}]
    set i 0
    foreach entry $sdspec {
        foreach n $entry { set track_y($name,sd,$n) [expr {$yr + 0.9 + $i * $row_pitch}] }
        incr i
    }
    set sd_top [expr {$yr + 0.9 + ($i - 1) * $row_pitch}]

    # Device origin height: lowest diffusion 0.5 um above the last track
    set low 0.0
    set high 0.0
    set top 0.0
    foreach d $devices {
        lassign $d n k w l
        if {$n eq "at"} continue
        set g [geometry $w $l]
        set low [expr {min($low, [dict get $g y0] - [dict get $g half])}]
        set high [expr {max($high, [dict get $g gate])}]
        set top [expr {max($top, [dict get $g y0] + [dict get $g half])}]
    }
    set y [expr {$sd_top + 0.5 - $low}]
    set i 0
    foreach entry $gspec {
        foreach n $entry { set track_y($name,g,$n) [expr {$y + $high + 0.8 + $i * $row_pitch}] }
        incr i
    }
    set ytop [expr {$y + max($high + 0.8 + ($i - 1) * $row_pitch, $top + 0.4) + 0.45}]
    dict set rowinfo($name) yr $yr
    dict set rowinfo($name) rail $rail
    dict set rowinfo($name) x0 $x0
    dict set rowinfo($name) difftop [expr {$y + $top}]
    dict set rowinfo($name) ytop $ytop

    # Devices, left to right
    set x $x0
    foreach d $devices {
        lassign $d n k w l drain source gate
        if {$n eq "at"} {
            if {$k < $x} { error "row $name runs past $k" }
            set x $k
            continue
        }
        set g [geometry $w $l]
        set p [expr {$l + 2 * [dict get $g contact]}]
        set hx [expr {$p / 2.0 + 0.15}]
        set xc [expr {$x + $hx}]
        place [template $k $w $l] $n $xc $y
        set ys [expr {$y + [dict get $g y0]}]
        set yg [expr {$y + [dict get $g gate]}]
        foreach j {0 1} net [list $drain $source] {
            set xs [expr {$xc + ($j - 0.5) * $p}]
            connect_stripe $name $xs $ys $net
            # Narrow fingers: more first metal on each stripe (M1.d), below the stripe, since at 0.13 um
            # length the gate pad sits between the stripes just above it (M1.b)
            if {$w < 0.3} {
                rect m1 [expr {$xs - 0.15}] [expr {$ys - 0.45}] [expr {$xs + 0.15}] $ys
            } elseif {$w < 0.6} {
                rect m1 [expr {$xs - 0.13}] [expr {$ys - 0.3}] [expr {$xs + 0.13}] [expr {$ys + 0.1}]
            }
        }
        connect_gate $name $xc $yg $w $l $gate
        set x [expr {$xc + $hx + $device_gap}]
    }
    set xend [expr {$x - $device_gap}]
    dict set rowinfo($name) xend $xend

    # Tap rail
    set t0 [expr {$x0 - 0.3}]
    set t1 [expr {$xend + 0.3}]
    set h [expr {$rail_h / 2.0}]
    if {$kind eq "n"} {
        rect psd $t0 [expr {$yr - $h}] $t1 [expr {$yr + $h}]
        rect psc [expr {$t0 + 0.1}] [expr {$yr - 0.15}] [expr {$t1 - 0.1}] [expr {$yr + 0.15}]
    } else {
        rect nsd $t0 [expr {$yr - $h}] $t1 [expr {$yr + $h}]
        rect nsc [expr {$t0 + 0.1}] [expr {$yr - 0.15}] [expr {$t1 - 0.1}] [expr {$yr + 0.15}]
        rect nwell [expr {$x0 - 0.8}] [expr {$yr - 0.85}] [expr {$xend + 0.8}] [expr {$y + $top + 0.4}]
    }
    rect m1 [expr {$x0 - 0.6}] [expr {$yr - 0.4}] $t1 [expr {$yr + 0.4}]
    set ybase $ytop
    puts [format "row %-10s %3d devices, y %6.2f to %6.2f, x %5.2f to %5.2f" $name \
        [llength [lsearch -all -not -index 0 $devices at]] $yr $ytop $x0 $xend]
}

# Join two rows' rails of one net, which lie at one height
proc join_rails {left right} {
    global rowinfo
    set yr [dict get $rowinfo($left) yr]
    if {abs($yr - [dict get $rowinfo($right) yr]) > 1e-6} { error "rails of $left and $right lie apart" }
    rect m1 [dict get $rowinfo($left) xend] [expr {$yr - 0.4}] [dict get $rowinfo($right) x0] [expr {$yr + 0.4}]
}

# Vertical Metal4 trunk joining a net's tracks in the given rows and the given track heights
array set trunks {}
proc trunk {name net x rows {more {}}} {
    global track_y track_x trunks
    set ys $more
    foreach row $rows {
        foreach zone {sd g} {
            if {![info exists track_y($row,$zone,$net)]} continue
            lappend track_x($row,$zone,$net) $x
            lappend ys $track_y($row,$zone,$net)
        }
    }
    if {[llength $ys] < 2} { error "trunk $name joins fewer than two tracks" }
    foreach yt $ys { via via3 $x $yt }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    foreach other [array names trunks] {
        lassign $trunks($other) ox oy0 oy1
        if {abs($ox - $x) < 0.45 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} { error "trunk $name collides with $other" }
    }
    set trunks($name) [list $x $y0 $y1]
    m4v $x $y0 $y1
}

# Metal3 tracks, each from its first via to its last
# Tracks that share a height must keep 0.25 um apart (M3.b).
proc draw_tracks {} {
    global track_x track_y
    set drawn {}
    foreach key [lsort [array names track_x]] {
        set xs $track_x($key)
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
        set yt $track_y($key)
        foreach other $drawn {
            lassign $other okey ox0 ox1 oy
            if {abs($oy - $yt) < 0.41 && $x0 < $ox1 + 0.25 && $ox0 < $x1 + 0.25} {
                error "tracks $key and $okey come too close"
            }
        }
        lappend drawn [list $key $x0 $x1 $yt]
        rect m3 $x0 [expr {$yt - 0.1}] $x1 [expr {$yt + 0.1}]
    }
}

# Tie a row's rail to the same net's track
proc railtie {row net x} {
    global rowinfo track_y track_x
    set yr [dict get $rowinfo($row) yr]
    set yt $track_y($row,sd,$net)
    m2v $x [expr {$yr - 0.145}] [expr {$yt + 0.145}]
    via via1 $x $yr
    via via2 $x $yt
    lappend track_x($row,sd,$net) $x
}

proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

proc label_trunk {name trunk} {
    global trunks
    lassign $trunks($trunk) x y0 y1
    label_port $name m4 $x [expr {($y0 + $y1) / 2.0}]
}

# A fresh top cell; nothing is saved as .mag
file delete -force honsar_cdac_half.mag
load honsar_cdac_half
box values 0 0 0 0

# Drivers of bits 4 to 8, bit 8 first
set drivers_n {}
set drivers_p {}
set bottoms {}
set gates {}
for {set b 8} {$b >= $gain_bits} {incr b -1} {
    lappend drivers_n [list driver_n$b nmos [lindex $nmos_w $b] $driver_l bottom$b vss d$b]
    lappend drivers_p [list driver_p$b pmos [lindex $pmos_w $b] $driver_l bottom$b vref d$b]
    lappend bottoms bottom$b
    lappend gates d$b
}

# Gain bits, bit 3 first
# Each bit's devices start at its own stretch of the block, so that the four bits share their track heights.
# The chain's sizes set the gain units' timing (note "Gain units: timing against the T-switch").
proc gain_group_x {b} {
    global gain_x gain_pitch gain_bits
    return [expr {$gain_x + ($gain_bits - 1 - $b) * $gain_pitch}]
}
set gain_n {}
set gain_p {}
set chain_p {}
foreach key {bottom source_n source_p pass_bar pass drive drive_bar d track} { set slot($key) {} }
for {set b [expr {$gain_bits - 1}]} {$b >= 0} {incr b -1} {
    set x [gain_group_x $b]
    set wn [lindex $nmos_w $b]
    set wp [lindex $pmos_w $b]
    foreach key [array names slot] { lappend slot($key) $key$b }
    lappend gain_n [list at $x]
    lappend gain_n [list driver_n$b nmos $wn $driver_l bottom$b source_n$b d$b]        ;# twice the former width
    lappend gain_n [list enable_n$b nmos $wn $driver_l source_n$b vss drive$b]         ;# as wide as the driver
    lappend gain_n [list pass_bar_n$b nmos 0.15 0.13 pass_bar$b vss track$b]           ;# minimum: acts as track rises
    lappend gain_n [list pass_n$b nmos 0.3 0.13 pass$b vss pass_bar$b]                 ;# twice minimum: falls sharply
    lappend gain_n [list drive_n$b nmos 0.15 0.13 drive$b vss pass$b]                  ;# minimum: acts as track rises
    lappend gain_n [list drive_bar_n$b nmos 0.15 0.13 drive_bar$b vss drive$b]         ;# minimum: drive_bar falls last
    lappend gain_n [list gate_n$b nmos 0.5 0.3 in bottom$b pass$b]                     ;# L 0.3 um for a low threshold
    lappend gain_p [list at $x]
    lappend gain_p [list driver_p$b pmos $wp $driver_l bottom$b source_p$b d$b]        ;# twice the former width
    lappend gain_p [list enable_p$b pmos $wp $driver_l source_p$b vref drive_bar$b]    ;# as wide as the driver
    lappend chain_p [list at $x]
    lappend chain_p [list pass_bar_p$b pmos 0.15 2.0 pass_bar$b avdd track$b]          ;# long: pass_bar rises late
    lappend chain_p [list pass_p$b pmos 0.15 0.13 pass$b avdd pass_bar$b]              ;# minimum: acts as track rises
    lappend chain_p [list drive_p$b pmos 0.15 2.0 drive$b avdd pass$b]                 ;# long: drive rises late
    lappend chain_p [list drive_bar_p$b pmos 0.15 0.13 drive_bar$b avdd drive$b]       ;# minimum: acts as track rises
    lappend chain_p [list gate_p$b pmos 0.5 0.3 in bottom$b pass_bar$b]                ;# as its NMOS
}

# Rows
# Both NMOS rows start at the bottom and both vref rows above them, so that their rails join straight across.
# The gain PMOS in their own avdd well lie above the gain block's vref row. No two nets of the chain lie on
# neighbouring tracks: coupling between two steps slows the chain, and a step coupled to an earlier one that
# moves its way sets it off early, ahead of the T-switch. Empty entries are spare tracks between them.
row drivers_n n vss 0.0 [concat vss $bottoms] $gates $drivers_n
set ybase 0.0
row gain_n n vss $gain_x \
    [list $slot(pass_bar) $slot(bottom) $slot(pass) $slot(source_n) $slot(drive) in $slot(drive_bar)] \
    [list $slot(track) $slot(d) $slot(pass_bar) {} $slot(pass) {} $slot(drive)] $gain_n
set ybase [expr {max([dict get $rowinfo(drivers_n) ytop], [dict get $rowinfo(gain_n) ytop])}]
set p_base $ybase
row drivers_p p vref 0.0 $bottoms $gates $drivers_p
set ybase $p_base
row gain_p p vref $gain_x [list $slot(bottom) $slot(source_p)] [list $slot(d) $slot(drive_bar)] $gain_p
set ybase [expr {max($ybase, [dict get $rowinfo(gain_p) difftop] + 0.4 + $well_space + 0.05)}]
row chain_p p avdd $gain_x \
    [list $slot(drive_bar) $slot(bottom) $slot(pass_bar) in $slot(pass) {} $slot(drive)] \
    [list $slot(track) {} $slot(pass_bar) {} $slot(pass) {} $slot(drive)] $chain_p
join_rails drivers_n gain_n
join_rails drivers_p gain_p
railtie drivers_n vss -0.3

# Links from the gain block's bottom-plate trunks to the array's, above every row
# They must end below the tie row's Metal4 stubs, 1.87 um above the array's lower edge.
set rows_top [tcl::mathfunc::max [dict get $rowinfo(drivers_p) ytop] [dict get $rowinfo(chain_p) ytop]]
for {set b 0} {$b < $gain_bits} {incr b} {
    set link_y($b) [expr {$rows_top + 0.2 + $b * $row_pitch}]
    set track_y(link,sd,bottom$b) $link_y($b)
}
if {$link_y([expr {$gain_bits - 1}]) + 0.145 > $array_base + 1.5} { error "the rows do not fit under the array" }

# Array geometry
# Sites run from row -1 to 16 and column -1 to 32; the outer ones are the dummy ring.
set x_origin [expr {$centre_x - 15 * $pitch}]
set y_origin [expr {$array_base + 1.0 + $half + 1.94 + $pitch}]
proc site_x {c} { global x_origin pitch; return [expr {$x_origin + $c * $pitch}] }
proc site_y {r} {
    global y_origin pitch centre_gap
    return [expr {$y_origin + $r * $pitch + ($r >= 8 ? $centre_gap : 0)}]
}
proc site_kind {r c} {
    global bit_map
    if {$r < 0 || $r > 15 || $c < 0 || $c > 31} { return ring }
    return [string index [lindex $bit_map $r] $c]
}
proc is_unit {r c} { return [string is digit [site_kind $r $c]] }

# Bus trunk of each net, beside column 15's centre
# They lie under the plates, clear of the stubs at the column centres.
set column_16 [expr {$centre_x + $pitch}]
array set trunk_x [list 8 [expr {$centre_x - 1.25}] vss [expr {$centre_x - 1.75}] \
    0 [expr {$centre_x + 1.25}] 1 [expr {$centre_x + 1.75}] 2 [expr {$centre_x + 2.25}] 3 [expr {$centre_x + 2.75}] \
    4 [expr {$column_16 - 2.75}] 5 [expr {$column_16 - 2.25}] 6 [expr {$column_16 - 1.75}] 7 [expr {$column_16 - 1.25}]]

# Dummy ties
# A dummy's top plate reaches its own bottom plate through TopVia1 outside the MIM, on the side away from the
# units: outwards for the ring, into the centre gap for the inner dummy. Corners are in u across and v out.
proc outwards {x y direction corners} {
    switch $direction {
        down  { set m {1 0 0 -1} }
        up    { set m {1 0 0 1} }
        left  { set m {0 -1 1 0} }
        right { set m {0 1 1 0} }
    }
    lassign $m a b cc d
    foreach {layer u0 v0 u1 v1} $corners {
        set xs [list [expr {$x + $a * $u0 + $b * $v0}] [expr {$x + $a * $u1 + $b * $v1}]]
        set ys [list [expr {$y + $cc * $u0 + $d * $v0}] [expr {$y + $cc * $u1 + $d * $v1}]]
        rect $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    }
}
proc tie_corners {} {
    global half
    return [list m5 1.09 [expr {$half + 0.5}] 1.91 [expr {$half + 1.72}] \
        via5 1.19 [expr {$half + 1.0}] 1.81 [expr {$half + 1.62}]]
}
proc tie {x y direction} {
    global half
    outwards $x $y $direction [concat [list m6 -0.85 -0.85 2.32 [expr {$half + 1.94}]] [tie_corners]]
}

# Ring dummy
# The unit's Metal5 and MIM, so that the edge units see the inner ones' surroundings in those layers, but
# TopMetal1 only over one MIM contact on the far side, 4.9 um from the nearest arm. Whole plates, 2.4 um from
# the edge units' plates and 1.64 um from their arms, added 11.8 fF from top to vss.
proc ring_dummy {x y direction} {
    global half
    set bottom [expr {$half + 0.6}]                         ;# MIM.c
    rect m5 [expr {$x - $bottom}] [expr {$y - $bottom}] [expr {$x + $bottom}] [expr {$y + $bottom}]
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set contact [expr {$half - 0.36}]                       ;# MIM.d
    outwards $x $y $direction [concat [list \
        mimcc 0.93 [expr {$contact - 1.14}] 2.07 $contact \
        m6 0.68 [expr {$contact - 1.2}] 2.32 [expr {$half + 1.94}]] [tie_corners]]
}
proc ring_side {r c} {
    if {$r < 0} { return down }
    if {$r > 15} { return up }
    if {$c < 0} { return left }
    return right
}

# Units and dummies
# Each bottom plate drops through a tab below it (Via4 0.82 um from the MIM, MIM.i) to a Metal4 stub that
# meets its net's Metal3 track under the row.
set unit_cell [template cap $unit_side $unit_side]
array set span {}           ;# row,net -> x of the stubs on that track
set units 0
set dummies 0
for {set r -1} {$r <= 16} {incr r} {
    for {set c -1} {$c <= 32} {incr c} {
        set x [site_x $c]
        set y [site_y $r]
        set kind [site_kind $r $c]
        if {[string is digit $kind]} {
            set net $kind
            incr units
            place $unit_cell unit_${r}_$c $x $y
        } elseif {$kind eq "d"} {
            set net vss
            incr dummies
            place $unit_cell dummy_${r}_$c $x $y
        } else {
            set net vss
            incr dummies
            ring_dummy $x $y [ring_side $r $c]
        }
        rect m5 [expr {$x - 0.2}] [expr {$y - $half - 1.07}] [expr {$x + 0.2}] [expr {$y - $half - 0.5}]
        via via4 $x [expr {$y - $half - 0.92}]
        set yt [expr {$y + $track_offset($net)}]
        m4v $x [expr {$y - $half - 1.07}] [expr {$yt + 0.145}]
        via via3 $x $yt
        lappend span($r,$net) $x
    }
}
puts "array: $units units, $dummies dummies"
tie [site_x 16] [site_y 8] down

# Top plate grid
# Rows of strips, joined by the strips of two columns. A unit beside a ring dummy gets an arm over its own
# plate edge instead, so that every unit's plate edges see the same TopMetal1; units beside the inner dummy
# get none towards it.
set strip_half [expr {$strip_w / 2.0}]
for {set r 0} {$r <= 15} {incr r} {
    for {set c 0} {$c <= 31} {incr c} {
        if {![is_unit $r $c]} continue
        set x [site_x $c]
        set y [site_y $r]
        set directions {0 1 0 -1}
        if {[lsearch $spine_columns $c] >= 0} { lappend directions 1 0 -1 0 }
        foreach {dr dc} $directions {
            set kind [site_kind [expr {$r + $dr}] [expr {$c + $dc}]]
            if {$kind eq "d"} continue
            if {[string is digit $kind]} {
                if {$dr < 0 || $dc < 0} continue
                set reach [expr {$dc ? $pitch : [site_y [expr {$r + 1}]] - $y}]
            } else {
                set reach $arm_end
            }
            if {$dc} {
                set xs [list $x [expr {$x + $dc * $reach}]]
                rect m6 [tcl::mathfunc::min {*}$xs] [expr {$y - $strip_half}] \
                    [tcl::mathfunc::max {*}$xs] [expr {$y + $strip_half}]
            } else {
                set ys [list $y [expr {$y + $dr * $reach}]]
                rect m6 [expr {$x - $strip_half}] [tcl::mathfunc::min {*}$ys] \
                    [expr {$x + $strip_half}] [tcl::mathfunc::max {*}$ys]
            }
        }
    }
}

# Bus tracks under each row, joined to the trunks
# vss runs the whole width under the ring rows only; elsewhere a dummy reaches the nearest vss trunk, so that
# no vss track lies under a unit.
set ring_left [expr {[site_x -1] + 1.25}]
set ring_right [expr {[site_x 32] - 1.25}]
foreach net {0 1 2 3 4 5 6 7 8} {
    set ys {}
    for {set r 0} {$r <= 15} {incr r} {
        if {![info exists span($r,$net)]} continue
        set yt [expr {[site_y $r] + $track_offset($net)}]
        set xs [concat $span($r,$net) $trunk_x($net)]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$yt - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$yt + 0.1}]
        lappend ys $yt
    }
    if {$net < $gain_bits} {
        trunk bottom$net bottom$net $trunk_x($net) {} [concat $ys $link_y($net)]
        lappend track_x(link,sd,bottom$net) $trunk_x($net)
    } else {
        trunk bottom$net bottom$net $trunk_x($net) {drivers_n drivers_p} $ys
    }
}
set ring_ys {}
set centre_ys {}
for {set r -1} {$r <= 16} {incr r} {
    set yt [expr {[site_y $r] + $track_offset(vss)}]
    lappend ring_ys $yt
    if {$r == -1 || $r == 16} {
        rect m3 [expr {[site_x -1] - 0.145}] [expr {$yt - 0.1}] [expr {[site_x 32] + 0.145}] [expr {$yt + 0.1}]
        if {$r == -1} { lappend centre_ys $yt }
        continue
    }
    foreach x $span($r,vss) {
        if {$x < $ring_left} {
            set x1 $ring_left
        } elseif {$x > $ring_right} {
            set x1 $ring_right
        } else {
            set x1 $trunk_x(vss)
            lappend centre_ys $yt
        }
        rect m3 [expr {min($x, $x1) - 0.145}] [expr {$yt - 0.1}] [expr {max($x, $x1) + 0.145}] [expr {$yt + 0.1}]
    }
}
trunk vss vss $trunk_x(vss) drivers_n $centre_ys
foreach x [list $ring_left $ring_right] {
    foreach yt $ring_ys { via via3 $x $yt }
    m4v $x [expr {[lindex $ring_ys 0] - 0.145}] [expr {[lindex $ring_ys end] + 0.145}]
}

# Gate trunks of bits 4 to 8, left of the drivers
for {set b $gain_bits} {$b <= 8} {incr b} {
    trunk d$b d$b [expr {-1.5 - 0.5 * ($b - $gain_bits)}] {drivers_n drivers_p}
}

# Trunks of the gain block
# Each bit's trunks lie over its own stretch, so that its tracks stay clear of the next bit's on the same
# heights, 1.5 um apart. Two nets of the chain side by side are two steps apart and move in opposite
# directions, or have a static trunk between them. The bottom-plate trunk rises to the bit's link.
set gain_rows {gain_n gain_p chain_p}
for {set b 0} {$b < $gain_bits} {incr b} {
    set x [expr {[gain_group_x $b] + 0.25}]
    foreach net {pass bottom track drive d pass_bar drive_bar} {
        if {$net eq "bottom"} {
            trunk gain_bottom$b bottom$b $x $gain_rows $link_y($b)
            lappend track_x(link,sd,bottom$b) $x
        } else {
            trunk $net$b $net$b $x $gain_rows
        }
        set x [expr {$x + 1.5}]
    }
}
trunk in in [expr {$gain_x - 0.5}] $gain_rows
draw_tracks

# Ports
for {set b 0} {$b <= 8} {incr b} { label_trunk "d\[$b\]" d$b }
for {set b 0} {$b < $gain_bits} {incr b} { label_trunk "track\[$b\]" track$b }
label_trunk in in
label_port vss m1 -0.45 [dict get $rowinfo(drivers_n) yr]
label_port vref m1 -0.45 [dict get $rowinfo(drivers_p) yr]
label_port avdd m1 [expr {$gain_x - 0.45}] [dict get $rowinfo(chain_p) yr]
label_port top m6 [site_x 15] [site_y 7]

# Magic's own rule check, for the log
select top cell
drc catchup
puts "magic drc: [drc list count total]"

gds write honsar_cdac_half.gds
select top cell
puts "wrote honsar_cdac_half.gds, [box width] um x [box height] um"
quit -noprompt
