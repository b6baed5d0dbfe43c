# Honsar clock buffer layout

# Device sizes (um), as in the cell's schematic
set input_n_w 0.5
set input_p_w 1
set comp_n_w 1
set comp_p_w 2
set logic_n_w 0.5
set logic_p_w 1
set gate_l 0.13

# Floorplan constants (um)
set pitch 0.5               ;# Metal3 track pitch
set device_gap 0.45         ;# diffusion to diffusion between devices in a row
set vss_strap_x -2.2
set avdd_strap_x -1.2
set strap_w 0.6
set rail_h 1.0              ;# tap diffusion height; 1 um keeps the n-tap's nBuLay legal (NBL.a)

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

# Device templates
# Every gate is 0.13 um long, where the generator's own gate via sits too close to the source and drain vias
# (V1.b, M2.b), so the gate via is drawn here, 0.225 um above the gate contact.
array set templates {}
proc template {kind w l} {
    global templates
    set key "$kind $w $l"
    if {[info exists templates($key)]} { return $templates($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind template_cell w $w l $l nf 1 guard 0 \
        topc 1 botc 0 viagate 0 conn_gates 0 polycov 100
    set cell [instance list celldef template_cell]
    select cell template_cell
    delete
    select clear
    set templates($key) $cell
    return $cell
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# Rows
# A row is a tap rail (its supply), Metal3 tracks for the drains, the devices, and Metal3 tracks for the
# gates. Drains and sources reach down by Metal2, gates up by Metal2.
array set track_x {}        ;# row,zone,net -> x of each via on that net's track
array set track_y {}        ;# row,zone,net -> y of the track
set rows {}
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

proc connect_gate {row x ygate net} {
    global track_y track_x
    set yt $track_y($row,g,$net)
    set yv [expr {$ygate + 0.225}]
    rect m1 [expr {$x - 0.13}] $ygate [expr {$x + 0.13}] [expr {$yv + 0.15}]
    via via1 $x $yv
    m2v $x [expr {$yv - 0.145}] [expr {$yt + 0.145}]
    via via2 $x $yt
    lappend track_x($row,g,$net) $x
}

# row NAME KIND RAIL SD_TRACKS GATE_TRACKS DEVICES
# Each device is {name w drain source gate}, one finger, drain on the left stripe.
proc row {name kind rail sdspec gspec devices} {
    global ybase rowinfo track_y track_x rows pitch device_gap rail_h gate_l vss_strap_x avdd_strap_x
    set yr [expr {$ybase + $rail_h / 2.0 + 0.3}]
    set i 0
    foreach n $sdspec {
        set track_y($name,sd,$n) [expr {$yr + 0.9 + $i * $pitch}]
        incr i
    }
    set sd_top [expr {$yr + 0.9 + ($i - 1) * $pitch}]

    # Device origin: lowest diffusion 0.5 um above the last track
    set half 0.0
    foreach d $devices { set half [expr {max($half, [lindex $d 1] / 2.0)}] }
    set y [expr {$sd_top + 0.5 + 0.095 + $half}]
    set high [expr {-0.095 + $half + 0.22}]
    set i 0
    foreach n $gspec {
        set track_y($name,g,$n) [expr {$y + $high + 0.8 + $i * $pitch}]
        incr i
    }
    set ytop [expr {$y + $high + 0.8 + ($i - 1) * $pitch + 0.45}]
    dict set rowinfo($name) yr $yr
    dict set rowinfo($name) rail $rail
    dict set rowinfo($name) difftop [expr {$y - 0.095 + $half}]

    # Devices, left to right, bottoms aligned
    set p [expr {$gate_l + 0.38}]
    set x 0.0
    foreach d $devices {
        lassign $d n w drain source gate
        set xc [expr {$x + $p / 2.0 + 0.15}]
        set dy [expr {$half - $w / 2.0}]
        place [template $kind $w $gate_l] $n $xc [expr {$y - $dy}]
        set ys [expr {$y - $dy - 0.095}]
        connect_stripe $name [expr {$xc - $p / 2.0}] $ys $drain
        connect_stripe $name [expr {$xc + $p / 2.0}] $ys $source
        connect_gate $name $xc [expr {$y - $dy - 0.095 + $w / 2.0 + 0.22}] $gate
        set x [expr {$xc + $p / 2.0 + 0.15 + $device_gap}]
    }
    set xend [expr {$x - $device_gap}]
    dict set rowinfo($name) xend $xend

    # Tap rail
    set x1 [expr {$xend + 0.3}]
    set h [expr {$rail_h / 2.0}]
    if {$kind eq "nmos"} {
        rect psd -0.3 [expr {$yr - $h}] $x1 [expr {$yr + $h}]
        rect psc -0.2 [expr {$yr - 0.15}] [expr {$x1 - 0.1}] [expr {$yr + 0.15}]
    } else {
        rect nsd -0.3 [expr {$yr - $h}] $x1 [expr {$yr + $h}]
        rect nsc -0.2 [expr {$yr - 0.15}] [expr {$x1 - 0.1}] [expr {$yr + 0.15}]
    }
    rect m1 [expr {$vss_strap_x - 0.4}] [expr {$yr - 0.4}] $x1 [expr {$yr + 0.4}]
    lappend rows $name
    set ybase $ytop
    puts [format "row %-8s %d devices, y %5.2f to %5.2f, x to %5.2f" $name [llength $devices] $yr $ytop $xend]
}

# Vertical Metal4 wire joining every track of a net
array set trunks {}
proc trunk {net x} {
    global track_y track_x trunks
    set ys {}
    foreach key [array names track_y "*,$net"] {
        set yt $track_y($key)
        via via3 $x $yt
        lappend track_x($key) $x
        lappend ys $yt
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    set trunks($net) [list $x $y0 $y1]
    rect m4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Metal3 tracks, each from its first via to its last
proc draw_tracks {} {
    global track_x track_y
    foreach key [array names track_x] {
        set x0 [expr {[tcl::mathfunc::min {*}$track_x($key)] - 0.145}]
        set x1 [expr {[tcl::mathfunc::max {*}$track_x($key)] + 0.145}]
        if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
        set yt $track_y($key)
        rect m3 $x0 [expr {$yt - 0.1}] $x1 [expr {$yt + 0.1}]
    }
}

proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# A fresh top cell; nothing is saved as .mag
file delete -force honsar_clkbuf.mag
load honsar_clkbuf
box values 0 0 0 0

# One row of three inverters: NMOS below, PMOS above
row inverters_n nmos vss {clk_bar clk_comp clk_logic} {clk clk_bar} [list \
    [list input_n $input_n_w clk_bar vss clk] \
    [list comp_n $comp_n_w clk_comp vss clk_bar] \
    [list logic_n $logic_n_w clk_logic vss clk_bar]]
row inverters_p pmos avdd {clk_bar clk_comp clk_logic} {clk clk_bar} [list \
    [list input_p $input_p_w clk_bar avdd clk] \
    [list comp_p $comp_p_w clk_comp avdd clk_bar] \
    [list logic_p $logic_p_w clk_logic avdd clk_bar]]

# n-well of the PMOS row
rect nwell -0.8 [expr {[dict get $rowinfo(inverters_p) yr] - 0.85}] \
    [expr {[dict get $rowinfo(inverters_p) xend] + 0.8}] [expr {[dict get $rowinfo(inverters_p) difftop] + 0.4}]

# Trunks
trunk clk -0.5
trunk clk_bar 0.9
trunk clk_comp 2.1
trunk clk_logic 3.6
draw_tracks

# Supply straps, joined to every rail of their net
set ytop $ybase
foreach {net x} [list vss $vss_strap_x avdd $avdd_strap_x] {
    rect m2 [expr {$x - $strap_w / 2.0}] 0 [expr {$x + $strap_w / 2.0}] $ytop
    foreach r $rows {
        if {[dict get $rowinfo($r) rail] eq $net} { via via1 $x [dict get $rowinfo($r) yr] }
    }
}

# Ports
foreach net {clk clk_comp clk_logic} {
    lassign $trunks($net) x y0 y1
    label_port $net m4 $x [expr {($y0 + $y1) / 2.0}]
}
label_port avdd m2 $avdd_strap_x 1.0
label_port vss m2 $vss_strap_x 1.0

# Magic's own rule check, for the log
select top cell
drc catchup
puts "magic drc: [drc list count total]"

gds write honsar_clkbuf.gds
select top cell
puts "wrote honsar_clkbuf.gds, [box width] um x [box height] um"
quit -noprompt
