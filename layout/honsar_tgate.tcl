# Honsar T-switch layout

# Device sizes (um)
# Each size is the one in the cell's schematic; a wide device is drawn as parallel fingers.
set driver_l 0.13           ;# gate drivers: fast edges
set first_p_w 1             ;# M1: small, light load on sample
set first_n_w 0.5           ;# M2
set second_p_w 2            ;# M3: drives the inner PMOS gate
set second_n_w 1            ;# M4
set delay_l 1               ;# M5, M6: slow on purpose, delays the outer gate past the inner
set delay_p_w 0.5           ;# M5
set delay_n_w 0.3           ;# M6
set late_p_w 6              ;# M7: drives the 45u outer NMOS and the vcm PMOS
set late_p_fingers 2
set late_n_w 3              ;# M8
set switch_l 0.3            ;# M9, M10, M12 to M14: low threshold
set outer_n_w 45            ;# M9: flat R_on; its charge never reaches top
set outer_n_fingers 9
set outer_p_w 42            ;# M10; fingers under 12 um, where the kit's PMOS model holds
set outer_p_fingers 7
set inner_n_w 10            ;# M11: R_on up to mid-range at slow_cold, against droop at fast_hot
set inner_n_l 0.2           ;# halo: less leakage for its R_on than 0.3 um
set inner_n_fingers 2
set inner_p_w 16            ;# M12: mid-range R_on, held down by the hold error at fast_hot
set inner_p_fingers 4
set vcm_n_w 1               ;# M13: only charges the middle node
set vcm_p_w 1               ;# M14

# Well ties
# Both switch PMOS sit in wells of their own on the middle node, which removes their body effect.
set outer_p_well middle     ;# M10
set inner_p_well middle     ;# M12

# Floorplan constants (um)
set pitch 0.5               ;# Metal3 track pitch
set device_gap 0.45         ;# diffusion to diffusion between devices in a row
set vss_strap_x -2.2
set avdd_strap_x -1.2
set strap_w 0.6
set rail_h 1.0              ;# tap diffusion height; 1 um keeps the n-tap's nBuLay legal (NBL.a)
set well_gap 0.8            ;# more room below the inner PMOS row: 1.8 um between the two switch wells (NW.b1)

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Vertical Metal2 wire of minimum width
proc m2v {x y0 y1} {
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Gate vias drawn by this script
# Under 0.42 um length the generator's own gate via sits too close to the source and drain vias (V1.b, M2.b),
# and under 0.3 um width its wide gate pad comes too close to the dogbone contacts (M1.b).
proc own_gate_via {w l} { return [expr {$l < 0.42 || $w < 0.3}] }

# Device templates
# One kit-generated cell per size, gates contacted on top only, so that source and drain wires leave
# downwards. Fingers are joined by the gate tracks, not by the generator's gate strip (M2.b).
array set templates {}
proc template {kind w l nf} {
    global templates
    set key "$kind $w $l $nf"
    if {[info exists templates($key)]} { return $templates($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind template_cell w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viagate [expr {[own_gate_via $w $l] ? 0 : 100}] conn_gates 0 \
        polycov [expr {$w < 0.3 ? 50 : 100}]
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

# Rows
# A row is a tap rail (its well or substrate net), Metal3 tracks for sources and drains, the devices, and
# Metal3 tracks for gates. Sources and drains reach their tracks by Metal2 downwards, gates by Metal2 upwards.
array set track_x {}        ;# row,zone,net -> x of each via on that net's track
array set track_y {}        ;# row,zone,net -> y of the track
set rows {}
set ybase 0.0

proc connect_stripe {row x ystripe net} {
    global rowinfo track_y track_x
    set rail [dict get $rowinfo($row) rail]
    set yr [dict get $rowinfo($row) yr]
    if {$net eq $rail} {
        m2v $x $ystripe [expr {$yr - 0.145}]
        via via1 $x $yr
        return
    }
    if {![info exists track_y($row,sd,$net)]} { error "net $net has no source/drain track in row $row" }
    set yt $track_y($row,sd,$net)
    m2v $x $ystripe [expr {$yt - 0.145}]
    via via2 $x $yt
    lappend track_x($row,sd,$net) $x
}

# Gate via, raised above the contact where the generator drew none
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

# row NAME KIND RAIL SD_TRACKS GATE_TRACKS DEVICES ?EXTRA?
# Each device is {name kind total_w l nf drain source gate}, drain on the even stripes counted from the left.
proc row {name kind rail sdspec gspec devices {extra 0}} {
    global ybase rowinfo track_y track_x rows pitch device_gap rail_h vss_strap_x
    set yr [expr {$ybase + $extra + $rail_h / 2.0 + 0.3}]
    set i 0
    foreach n $sdspec {
        set track_y($name,sd,$n) [expr {$yr + 0.9 + $i * $pitch}]
        incr i
    }
    set sd_top [expr {$yr + 0.9 + ($i - 1) * $pitch}]

    # Device origin height: lowest diffusion 0.5 um above the last track
    set low 0.0
    set high 0.0
    set top 0.0
    foreach d $devices {
        lassign $d n k w l nf
        set g [geometry [expr {$w / $nf}] $l]
        set low [expr {min($low, [dict get $g y0] - [dict get $g half])}]
        set high [expr {max($high, [dict get $g gate])}]
        set top [expr {max($top, [dict get $g y0] + [dict get $g half])}]
    }
    set y [expr {$sd_top + 0.5 - $low}]
    set i 0
    foreach n $gspec {
        set track_y($name,g,$n) [expr {$y + $high + 0.8 + $i * $pitch}]
        incr i
    }
    set ytop [expr {$y + max($high + 0.8 + ($i - 1) * $pitch, $top + 0.4) + 0.45}]
    dict set rowinfo($name) yr $yr
    dict set rowinfo($name) rail $rail
    dict set rowinfo($name) difftop [expr {$y + $top}]
    dict set rowinfo($name) ytop $ytop

    # Devices, left to right
    set x 0.0
    foreach d $devices {
        lassign $d n k w l nf drain source gate
        set fw [expr {$w / $nf}]
        set g [geometry $fw $l]
        set p [expr {$l + 2 * [dict get $g contact]}]
        set hx [expr {$nf * $p / 2.0 + 0.15}]
        set xc [expr {$x + $hx}]
        place [template $k $fw $l $nf] $n $xc $y
        set ys [expr {$y + [dict get $g y0]}]
        set yg [expr {$y + [dict get $g gate]}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
            connect_stripe $name $xs $ys [expr {$j % 2 == 0 ? $drain : $source}]
            if {$fw < 0.35} {
                # Narrow fingers: more first metal on each stripe (M1.d)
                rect m1 [expr {$xs - 0.13}] [expr {$ys - 0.3}] [expr {$xs + 0.13}] [expr {$ys + 0.1}]
            }
        }
        for {set j 0} {$j < $nf} {incr j} {
            connect_gate $name [expr {$xc + ($j + 0.5 - $nf / 2.0) * $p}] $yg $fw $l $gate
        }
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
    set x0 -0.6
    if {$rail eq "vss" || $rail eq "avdd"} { set x0 [expr {$vss_strap_x - 0.4}] }
    rect m1 $x0 [expr {$yr - 0.4}] $x1 [expr {$yr + 0.4}]
    lappend rows $name
    set ybase $ytop
    puts [format "row %-9s %2d devices, rail %-6s y %6.2f to %6.2f, x to %5.2f" \
        $name [llength $devices] $rail $yr $ytop $xend]
}

# N-well of one PMOS row
proc well {row} {
    global rowinfo
    rect nwell -0.8 [expr {[dict get $rowinfo($row) yr] - 0.85}] [expr {[dict get $rowinfo($row) xend] + 0.8}] \
        [expr {[dict get $rowinfo($row) difftop] + 0.4}]
}

# Tie a rail on a signal net to the same net's source/drain track
# Rails on vss and avdd are joined by the supply straps instead.
proc tie_rail {row x} {
    global rowinfo track_y track_x
    set net [dict get $rowinfo($row) rail]
    if {$net eq "vss" || $net eq "avdd"} return
    set yr [dict get $rowinfo($row) yr]
    set yt $track_y($row,sd,$net)
    m2v $x [expr {$yr - 0.145}] [expr {$yt + 0.145}]
    via via1 $x $yr
    via via2 $x $yt
    lappend track_x($row,sd,$net) $x
}

# Vertical Metal4 wire joining every track of a net
array set trunks {}
proc trunk {net x} {
    global track_y track_x trunks
    set ys {}
    foreach key [array names track_y "*,$net"] {
        lassign [split $key ,] r z n
        if {$n ne $net} continue
        set yt $track_y($key)
        via via3 $x $yt
        lappend track_x($key) $x
        lappend ys $yt
    }
    if {[llength $ys] < 2} { error "trunk $net joins [llength $ys] tracks" }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    foreach other [array names trunks] {
        lassign $trunks($other) ox oy0 oy1
        if {abs($ox - $x) < 0.45 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} { error "trunk $net collides with $other" }
    }
    set trunks($net) [list $x $y0 $y1]
    rect m4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Metal3 tracks, each from its first via to its last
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

proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# A fresh top cell; nothing is saved as .mag
file delete -force honsar_tgate.mag
load honsar_tgate
box values 0 0 0 0

# Gate drivers and the vcm switch
# sample -> sample_bar_early -> sample_early -> sample_bar_late -> sample_late
set drivers {sample_bar_early sample_early sample_bar_late sample_late vcm middle}
row driver_n n vss $drivers {sample sample_bar_early sample_early sample_bar_late} [list \
    [list first_n nmos $first_n_w $driver_l 1 sample_bar_early vss sample] \
    [list second_n nmos $second_n_w $driver_l 1 sample_early vss sample_bar_early] \
    [list delay_n nmos $delay_n_w $delay_l 1 sample_bar_late vss sample_early] \
    [list late_n nmos $late_n_w $driver_l 1 sample_late vss sample_bar_late] \
    [list vcm_n nmos $vcm_n_w $switch_l 1 vcm middle sample_bar_late]]
row driver_p p avdd $drivers {sample sample_bar_early sample_early sample_bar_late sample_late} [list \
    [list first_p pmos $first_p_w $driver_l 1 sample_bar_early avdd sample] \
    [list second_p pmos $second_p_w $driver_l 1 sample_early avdd sample_bar_early] \
    [list delay_p pmos $delay_p_w $delay_l 1 sample_bar_late avdd sample_early] \
    [list late_p pmos $late_p_w $driver_l $late_p_fingers sample_late avdd sample_bar_late] \
    [list vcm_p pmos $vcm_p_w $switch_l 1 vcm middle sample_late]]

# Switch NMOS: outer (in to middle) and inner (middle to top)
row switch_n n vss {in middle top} {sample_late sample_early} [list \
    [list outer_n nmos $outer_n_w $switch_l $outer_n_fingers in middle sample_late] \
    [list inner_n nmos $inner_n_w $inner_n_l $inner_n_fingers top middle sample_early]]

# Switch PMOS, each row in a well of its own
row outer_p p $outer_p_well {in middle} {sample_bar_late} [list \
    [list outer_p pmos $outer_p_w $switch_l $outer_p_fingers in middle sample_bar_late]]
row inner_p p $inner_p_well {top middle} {sample_bar_early} [list \
    [list inner_p pmos $inner_p_w $switch_l $inner_p_fingers top middle sample_bar_early]] $well_gap
tie_rail outer_p -0.3
tie_rail inner_p -0.3

# Wells
well driver_p
well outer_p
well inner_p

# Trunks
trunk sample 0.5
trunk sample_bar_early 1.0
trunk sample_early 1.5
trunk sample_bar_late 2.0
trunk sample_late 2.5
trunk vcm 3.0
trunk middle 3.5
trunk in 4.0
trunk top 4.5
draw_tracks

# Supply straps, joined to every rail of their net
set ytop [dict get $rowinfo([lindex $rows end]) ytop]
foreach {net x} [list vss $vss_strap_x avdd $avdd_strap_x] {
    rect m2 [expr {$x - $strap_w / 2.0}] 0 [expr {$x + $strap_w / 2.0}] $ytop
    foreach r $rows {
        if {[dict get $rowinfo($r) rail] eq $net} { via via1 $x [dict get $rowinfo($r) yr] }
    }
}

# Ports
foreach net {in top vcm sample} {
    lassign $trunks($net) x y0 y1
    label_port $net m4 $x [expr {($y0 + $y1) / 2.0}]
}
label_port avdd m2 $avdd_strap_x 1.0
label_port vss m2 $vss_strap_x 1.0

# Magic's own rule check, for the log
select top cell
drc catchup
puts "magic drc: [drc list count total]"

gds write honsar_tgate.gds
select top cell
puts "wrote honsar_tgate.gds, [box width] um x [box height] um"
quit -noprompt
