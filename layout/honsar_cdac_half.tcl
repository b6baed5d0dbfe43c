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
set driver_l 0.13
set pmos_w {0.3 0.3 0.3 0.3 0.4 0.8 1.6 3.2 6.4}       ;# bits 0 to 8
set nmos_w {0.15 0.15 0.15 0.15 0.15 0.3 0.6 1.2 2.4}

# Floorplan constants (um)
set row_pitch 0.5           ;# Metal3 track pitch in the driver rows
set device_gap 0.45
set rail_h 1.0              ;# tap diffusion height; 1 um keeps the n-tap's nBuLay legal (NBL.a)
set centre_x 5.0            ;# x of column 15's centre, above the drivers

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

# Driver rows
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
    set yt $track_y($row,g,$net)
    set yv [gate_via $x $ygate $w $l]
    m2v $x [expr {$yv - 0.145}] [expr {$yt + 0.145}]
    via via2 $x $yt
    lappend track_x($row,g,$net) $x
}

# row NAME KIND RAIL SD_TRACKS GATE_TRACKS DEVICES; each device is {name kind w l drain source gate}
proc row {name kind rail sdspec gspec devices} {
    global ybase rowinfo track_y track_x row_pitch device_gap rail_h
    set yr [expr {$ybase + $rail_h / 2.0 + 0.3}]
    set i 0
    foreach n $sdspec {
        set track_y($name,sd,$n) [expr {$yr + 0.9 + $i * $row_pitch}]
        incr i
    }
    set sd_top [expr {$yr + 0.9 + ($i - 1) * $row_pitch}]

    # Device origin height: lowest diffusion 0.5 um above the last track
    set low 0.0
    set high 0.0
    set top 0.0
    foreach d $devices {
        lassign $d n k w l
        set g [geometry $w $l]
        set low [expr {min($low, [dict get $g y0] - [dict get $g half])}]
        set high [expr {max($high, [dict get $g gate])}]
        set top [expr {max($top, [dict get $g y0] + [dict get $g half])}]
    }
    set y [expr {$sd_top + 0.5 - $low}]
    set i 0
    foreach n $gspec {
        set track_y($name,g,$n) [expr {$y + $high + 0.8 + $i * $row_pitch}]
        incr i
    }
    set ytop [expr {$y + max($high + 0.8 + ($i - 1) * $row_pitch, $top + 0.4) + 0.45}]
    dict set rowinfo($name) yr $yr
    dict set rowinfo($name) rail $rail
    dict set rowinfo($name) difftop [expr {$y + $top}]

    # Devices, left to right
    set x 0.0
    foreach d $devices {
        lassign $d n k w l drain source gate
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
    set x0 -0.3
    set x1 [expr {$xend + 0.3}]
    set h [expr {$rail_h / 2.0}]
    if {$kind eq "n"} {
        rect psd $x0 [expr {$yr - $h}] $x1 [expr {$yr + $h}]
        rect psc [expr {$x0 + 0.1}] [expr {$yr - 0.15}] [expr {$x1 - 0.1}] [expr {$yr + 0.15}]
    } else {
        rect nsd $x0 [expr {$yr - $h}] $x1 [expr {$yr + $h}]
        rect nsc [expr {$x0 + 0.1}] [expr {$yr - 0.15}] [expr {$x1 - 0.1}] [expr {$yr + 0.15}]
    }
    rect m1 -0.6 [expr {$yr - 0.4}] $x1 [expr {$yr + 0.4}]
    set ybase $ytop
    puts [format "row %-10s %3d devices, y %6.2f to %6.2f, x to %5.2f" $name [llength $devices] $yr $ytop $xend]
}

# Vertical Metal4 trunk joining every driver-row track of a net and the given array track heights
array set trunks {}
proc trunk {net x {more {}}} {
    global track_y track_x trunks
    set ys $more
    foreach key [array names track_y "*,$net"] {
        if {[lindex [split $key ,] 2] ne $net} continue
        lappend track_x($key) $x
        lappend ys $track_y($key)
    }
    foreach yt $ys { via via3 $x $yt }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    foreach other [array names trunks] {
        lassign $trunks($other) ox oy0 oy1
        if {abs($ox - $x) < 0.45 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} { error "trunk $net collides with $other" }
    }
    set trunks($net) [list $x $y0 $y1]
    m4v $x $y0 $y1
}

# Metal3 tracks of the driver rows, each from its first via to its last
proc draw_tracks {} {
    global track_x track_y
    foreach key [lsort [array names track_x]] {
        set xs $track_x($key)
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
        set yt $track_y($key)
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

# A fresh top cell; nothing is saved as .mag
file delete -force honsar_cdac_half.mag
load honsar_cdac_half
box values 0 0 0 0

# Drivers, bit 8 first
set drivers_n {}
set drivers_p {}
set bottoms {}
set gates {}
for {set b 8} {$b >= 0} {incr b -1} {
    lappend drivers_n [list driver_n$b nmos [lindex $nmos_w $b] $driver_l bottom$b vss d$b]
    lappend drivers_p [list driver_p$b pmos [lindex $pmos_w $b] $driver_l bottom$b vref d$b]
    lappend bottoms bottom$b
    lappend gates d$b
}
row drivers_n n vss [concat vss $bottoms] $gates $drivers_n
row drivers_p p vref $bottoms $gates $drivers_p
railtie drivers_n vss -0.3
rect nwell -0.8 [expr {[dict get $rowinfo(drivers_p) yr] - 0.85}] \
    [expr {[dict get $rowinfo(drivers_p) xend] + 0.8}] [expr {[dict get $rowinfo(drivers_p) difftop] + 0.4}]

# Array geometry
# Sites run from row -1 to 16 and column -1 to 32; the outer ones are the dummy ring.
set x_origin [expr {$centre_x - 15 * $pitch}]
set y_origin [expr {$ybase + 1.0 + $half + 1.94 + $pitch}]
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
    trunk bottom$net $trunk_x($net) $ys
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
trunk vss $trunk_x(vss) $centre_ys
foreach x [list $ring_left $ring_right] {
    foreach yt $ring_ys { via via3 $x $yt }
    m4v $x [expr {[lindex $ring_ys 0] - 0.145}] [expr {[lindex $ring_ys end] + 0.145}]
}

# Gate trunks, left of the drivers
for {set b 0} {$b <= 8} {incr b} {
    trunk d$b [expr {-1.5 - 0.5 * $b}]
}
draw_tracks

# Ports
for {set b 0} {$b <= 8} {incr b} {
    lassign $trunks(d$b) x y0 y1
    label_port "d\[$b\]" m4 $x [expr {($y0 + $y1) / 2.0}]
}
label_port vss m1 -0.45 [dict get $rowinfo(drivers_n) yr]
label_port vref m1 -0.45 [dict get $rowinfo(drivers_p) yr]
label_port top m6 [site_x 15] [site_y 7]

# Magic's own rule check, for the log
select top cell
drc catchup
puts "magic drc: [drc list count total]"

gds write honsar_cdac_half.gds
select top cell
puts "wrote honsar_cdac_half.gds, [box width] um x [box height] um"
quit -noprompt
