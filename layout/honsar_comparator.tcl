# Honsar comparator layout

# Device sizes (um)
# Each size is the one in the cell's schematic; a wide device is drawn as parallel fingers of the finger width.
set tail_finger_w 5         ;# Mtail1..5 and Mbias, 10u each as two fingers
set tail_l 2
set input_finger_w 5        ;# Minp, Minn: 20u ng=4, two pieces of two fingers each
set input_l 0.3
set load_w 0.65             ;# Mloadp, Mloadn: 1.3u as two pieces each
set load_l 5.5
set link_w 0.5              ;# Rlink rppd
set link_l 4
set latch_input_w 2         ;# StrongARM Minp, Minn: 4u as two pieces each
set latch_input_l 1
set latch_tail_w 0.5
set latch_tail_l 1
set cross_w 2
set cross_l 0.5
set drain_reset_w 0.15
set drain_reset_l 2
set out_reset_w 0.15
set out_reset_l 1
set sr_l 0.13
set sr_inverter_p_w 0.5
set sr_inverter_n_w 1
set sr_buffer_p_w 1
set sr_buffer_n_w 0.5
set sr_gate_p_w 0.5
set sr_gate_n_w 0.6
set unit_w 1                ;# trim DAC unit current source
set unit_l 7.5
set steer_w 0.5             ;# trim DAC steering switches
set steer_l 0.13
set trim_inverter_p_w 0.5
set trim_inverter_n_w 0.3
set trim_inverter_l 0.13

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
# downwards. Fingers are joined by the gate tracks, since the generator's gate strip across fingers comes too
# close to the source and drain vias (M2.b). Under 0.3 um width a half-width gate contact keeps clear of the
# dogbone contacts (M1.b).
array set templates {}
proc template {kind w l nf} {
    global templates
    set key "$kind $w $l $nf"
    if {[info exists templates($key)]} { return $templates($key) }
    box values 0 0 0 0
    if {$kind eq "rppd"} {
        magic::gencell sg13g2::rppd template_cell w $w l $l bar 0 guard 0
    } else {
        magic::gencell sg13g2::sg13_lv_$kind template_cell w $w l $l nf $nf guard 0 \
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

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $name
    select clear
}

# Rows
# A row is a tap rail (its supply), Metal3 tracks for sources and drains, the devices, and Metal3 tracks for
# gates. Sources and drains reach their tracks by Metal2 downwards, gates by Metal2 upwards.
array set track_x {}        ;# row,zone,net -> x of each via on that net's track
array set track_y {}        ;# row,zone,net -> y of the track
set rows {}
set ybase 0.0
set extblock {}             ;# EXTBlock rectangles over the resistors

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
# Each device is {name kind w l nf drain source gate} (drain on the even stripes, counted from the left),
# {dummy name kind w l nf}, {rppd name w l end1 end2} or {skip width}.
proc row {name kind rail sdspec gspec devices {extra 0}} {
    global ybase rowinfo track_y track_x rows pitch device_gap rail_h
    global vss_strap_x avdd_strap_x extblock
    set yr [expr {$ybase + $extra + $rail_h / 2.0 + 0.3}]
    set i 0
    foreach entry $sdspec {
        foreach n $entry { set track_y($name,sd,$n) [expr {$yr + 0.9 + $i * $pitch}] }
        incr i
    }
    set sd_top [expr {$yr + 0.9 + ($i - 1) * $pitch}]
    if {$i == 0} { set sd_top [expr {$yr + 0.4}] }

    # Device origin height: lowest diffusion 0.5 um above the last track
    set low 0.0
    set high 0.0
    set top 0.0
    foreach d $devices {
        set type [lindex $d 0]
        if {$type eq "skip"} continue
        if {$type eq "rppd"} {
            set low [expr {min($low, -0.45)}]
            set top [expr {max($top, 0.45)}]
            continue
        }
        if {$type eq "dummy"} { lassign $d type n k w l nf } else { lassign $d n k w l nf }
        set g [geometry $w $l]
        set low [expr {min($low, [dict get $g y0] - [dict get $g half])}]
        set high [expr {max($high, [dict get $g gate])}]
        set top [expr {max($top, [dict get $g y0] + [dict get $g half])}]
    }
    set y [expr {$sd_top + 0.5 - $low}]
    set i 0
    foreach entry $gspec {
        foreach n $entry { set track_y($name,g,$n) [expr {$y + $high + 0.8 + $i * $pitch}] }
        incr i
    }
    set ytop [expr {$y + max($high + 0.8 + ($i - 1) * $pitch, $top + 0.4) + 0.45}]
    dict set rowinfo($name) yr $yr
    dict set rowinfo($name) rail $rail
    dict set rowinfo($name) kind $kind
    dict set rowinfo($name) y $y
    dict set rowinfo($name) difftop [expr {$y + $top}]
    dict set rowinfo($name) ytop $ytop

    # Devices, left to right
    set x 0.0
    foreach d $devices {
        set type [lindex $d 0]
        if {$type eq "skip"} {
            set x [expr {$x + [lindex $d 1] + $device_gap}]
            continue
        }
        if {$type eq "rppd"} {
            lassign $d type n w l end1 end2
            set cell [template rppd $w $l 1]
            set xc [expr {$x + $l / 2.0 + 0.6}]
            place $cell $n $xc $y 90
            # Magic's GDS leaves out the resistor's EXTBlock (111/0); a mask hint on the top cell draws it.
            set ex [expr {$l / 2.0 + 0.65}]
            foreach v [list [expr {$xc - $ex}] [expr {$y - 0.45}] [expr {$xc + $ex}] [expr {$y + 0.45}]] {
                lappend extblock "[snap $v]um"
            }
            property dimension MASKHINTS_EXTBLOCK $extblock
            set reach [expr {$l / 2.0 + 0.24}]
            connect_stripe $name [expr {$xc - $reach}] $y $end1
            connect_stripe $name [expr {$xc + $reach}] $y $end2
            set x [expr {$xc + $l / 2.0 + 0.6 + $device_gap + 0.5}]
            continue
        }
        if {$type eq "dummy"} {
            lassign $d type n k w l nf
            set drain $rail; set source $rail; set gate $rail
        } else {
            lassign $d n k w l nf drain source gate
        }
        set g [geometry $w $l]
        set p [expr {$l + 2 * [dict get $g contact]}]
        set hx [expr {$nf * $p / 2.0 + 0.15}]
        set xc [expr {$x + $hx}]
        place [template $k $w $l $nf] $n $xc $y
        set ys [expr {$y + [dict get $g y0]}]
        set yg [expr {$y + [dict get $g gate]}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
            connect_stripe $name $xs $ys [expr {$j % 2 == 0 ? $drain : $source}]
        }
        if {$w < 0.35} {
            # Narrow fingers: more first metal on each stripe (M1.d)
            for {set j 0} {$j <= $nf} {incr j} {
                set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
                if {$w < 0.3} {
                    rect m1 [expr {$xs - 0.15}] [expr {$ys - 0.4}] [expr {$xs + 0.15}] [expr {$ys + 0.15}]
                } else {
                    rect m1 [expr {$xs - 0.13}] [expr {$ys - 0.3}] [expr {$xs + 0.13}] [expr {$ys + 0.1}]
                }
            }
        }
        if {$type eq "dummy"} {
            # Gate tied to the stripes over the device
            set yv [gate_via [expr {$xc + (0.5 - $nf / 2.0) * $p}] $yg $w $l]
            rect m2 [expr {$xc - $nf * $p / 2.0 - 0.1}] $ys [expr {$xc + $nf * $p / 2.0 + 0.1}] [expr {$yv + 0.145}]
        } else {
            for {set j 0} {$j < $nf} {incr j} {
                connect_gate $name [expr {$xc + ($j + 0.5 - $nf / 2.0) * $p}] $yg $w $l $gate
            }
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
    set count [llength [lsearch -all -inline -not -index 0 $devices skip]]
    puts [format "row %-10s %3d devices, y %6.2f to %6.2f, x to %5.2f" $name $count $yr $ytop $xend]
}

# Well of consecutive PMOS rows on one net
proc well {first last} {
    global rowinfo
    set x1 0
    foreach r [list $first $last] { set x1 [expr {max($x1, [dict get $rowinfo($r) xend])}] }
    rect nwell -0.8 [expr {[dict get $rowinfo($first) yr] - 0.85}] [expr {$x1 + 0.8}] \
        [expr {[dict get $rowinfo($last) difftop] + 0.4}]
}

# Tie a row's rail to the same net's source/drain track
proc railtie {row net x} {
    global rowinfo track_y track_x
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
    array set spans {}
    foreach key [lsort [array names track_x]] {
        set xs $track_x($key)
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
        set yt $track_y($key)
        set slot "[lindex [split $key ,] 0],$yt"
        if {[info exists spans($slot)]} {
            foreach s $spans($slot) {
                lassign $s sx0 sx1 skey
                if {$x0 < $sx1 + 0.3 && $sx0 < $x1 + 0.3} { error "track $key overlaps $skey" }
            }
        }
        lappend spans($slot) [list $x0 $x1 $key]
        rect m3 $x0 [expr {$yt - 0.1}] $x1 [expr {$yt + 0.1}]
    }
}

proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# A fresh top cell; nothing is saved as .mag
file delete -force honsar_comparator.mag
load honsar_comparator
box values 0 0 0 0

# Logic rows: SR latch, StrongARM and trim inverters side by side
# Nets of different sections share a track where their spans do not meet.
set sr_n [list \
    [list set_input_n nmos $sr_inverter_n_w $sr_l 1 s_inverted vss latchn] \
    [list set_buffer_n nmos $sr_buffer_n_w $sr_l 1 s_buffered vss s_inverted] \
    [list reset_input_n nmos $sr_inverter_n_w $sr_l 1 r_inverted vss latchp] \
    [list reset_buffer_n nmos $sr_buffer_n_w $sr_l 1 r_buffered vss r_inverted] \
    [list set_n nmos $sr_gate_n_w $sr_l 1 comp stack_q s_buffered] \
    [list set_hold_n nmos $sr_gate_n_w $sr_l 1 stack_q vss compb] \
    [list reset_n nmos $sr_gate_n_w $sr_l 1 compb stack_qb r_buffered] \
    [list reset_hold_n nmos $sr_gate_n_w $sr_l 1 stack_qb vss comp] \
    [list valid_set_n nmos $sr_gate_n_w $sr_l 1 valid stack_valid s_buffered] \
    [list valid_reset_n nmos $sr_gate_n_w $sr_l 1 stack_valid vss r_buffered]]
set sr_p [list \
    [list set_input_p pmos $sr_inverter_p_w $sr_l 1 s_inverted avdd latchn] \
    [list set_buffer_p pmos $sr_buffer_p_w $sr_l 1 s_buffered avdd s_inverted] \
    [list reset_input_p pmos $sr_inverter_p_w $sr_l 1 r_inverted avdd latchp] \
    [list reset_buffer_p pmos $sr_buffer_p_w $sr_l 1 r_buffered avdd r_inverted] \
    [list set_p pmos $sr_gate_p_w $sr_l 1 comp avdd s_buffered] \
    [list set_hold_p pmos $sr_gate_p_w $sr_l 1 comp avdd compb] \
    [list reset_p pmos $sr_gate_p_w $sr_l 1 compb avdd r_buffered] \
    [list reset_hold_p pmos $sr_gate_p_w $sr_l 1 compb avdd comp] \
    [list valid_set_p pmos $sr_gate_p_w $sr_l 1 valid avdd s_buffered] \
    [list valid_reset_p pmos $sr_gate_p_w $sr_l 1 valid avdd r_buffered]]
# StrongARM input pair as ABBA
set latch_n [list \
    [list latch_inp_a nmos $latch_input_w $latch_input_l 1 drain_p tail outp] \
    [list latch_inn_a nmos $latch_input_w $latch_input_l 1 drain_n tail outn] \
    [list latch_inn_b nmos $latch_input_w $latch_input_l 1 drain_n tail outn] \
    [list latch_inp_b nmos $latch_input_w $latch_input_l 1 drain_p tail outp] \
    [list latch_tail nmos $latch_tail_w $latch_tail_l 1 tail vss clk] \
    [list cross_n_outn nmos $cross_w $cross_l 1 latchn drain_p latchp] \
    [list cross_n_outp nmos $cross_w $cross_l 1 latchp drain_n latchn]]
set latch_p [list \
    [list cross_p_outn pmos $cross_w $cross_l 1 latchn avdd latchp] \
    [list cross_p_outp pmos $cross_w $cross_l 1 latchp avdd latchn] \
    [list reset_drain_p pmos $drain_reset_w $drain_reset_l 1 drain_p avdd clk] \
    [list reset_outn pmos $out_reset_w $out_reset_l 1 latchn avdd clk] \
    [list reset_outp pmos $out_reset_w $out_reset_l 1 latchp avdd clk] \
    [list reset_drain_n pmos $drain_reset_w $drain_reset_l 1 drain_n avdd clk]]
set inverters_n {}
set inverters_p {}
for {set k 0} {$k < 5} {incr k} {
    lappend inverters_n [list inverter_n$k nmos $trim_inverter_n_w $trim_inverter_l 1 complement$k vss trim$k]
    lappend inverters_p [list inverter_p$k pmos $trim_inverter_p_w $trim_inverter_l 1 complement$k avdd trim$k]
}
row logic_n n vss {{stack_q stack_qb stack_valid drain_p complement0} {s_inverted drain_n complement1} \
        {s_buffered tail complement2} {r_inverted latchn complement3} {r_buffered latchp complement4} \
        comp compb valid} \
    {latchn latchp {s_inverted outp trim0} {r_inverted outn trim1} {s_buffered clk trim2} \
        {r_buffered trim3} {compb trim4} comp} \
    [concat $sr_n $latch_n $inverters_n]
row logic_p p avdd {{s_inverted latchn complement0} {s_buffered latchp complement1} \
        {r_inverted drain_p complement2} {r_buffered drain_n complement3} {comp complement4} compb valid} \
    {latchn latchp {s_inverted clk trim0} {r_inverted trim1} {s_buffered trim2} {r_buffered trim3} \
        {compb trim4} comp} \
    [concat $sr_p $latch_p $inverters_p]

# Preamplifier loads as ABBA, and the link resistor
row loads n vss {outp outn ibias bias} {outp outn} [list \
    [list load_p_a nmos $load_w $load_l 1 outp vss outp] \
    [list load_n_a nmos $load_w $load_l 1 outn vss outn] \
    [list load_n_b nmos $load_w $load_l 1 outn vss outn] \
    [list load_p_b nmos $load_w $load_l 1 outp vss outp] \
    [list rppd link $link_w $link_l ibias bias]]

# Preamplifier input pair: cross-quad in the well of its common source, dummies at the ends
row input_a p common {outn outp common} {inp inn} [list \
    [list dummy input_dummy_a1 pmos $input_finger_w $input_l 1] \
    [list input_p_a pmos $input_finger_w $input_l 2 outn common inp] \
    [list input_n_a pmos $input_finger_w $input_l 2 outp common inn] \
    [list dummy input_dummy_a2 pmos $input_finger_w $input_l 1]]
row input_b p common {outn outp common} {inp inn} [list \
    [list dummy input_dummy_b1 pmos $input_finger_w $input_l 1] \
    [list input_n_b pmos $input_finger_w $input_l 2 outp common inn] \
    [list input_p_b pmos $input_finger_w $input_l 2 outn common inp] \
    [list dummy input_dummy_b2 pmos $input_finger_w $input_l 1]]
railtie input_a common -0.3
railtie input_b common -0.3

# Tail mirror: bias diode between the two halves of the tail
# 0.6 um more below the row keeps its well 1.8 um from the common well (NW.b1).
row tail p avdd {common ibias} {bias ibias} [list \
    [list dummy tail_dummy_1 pmos $tail_finger_w $tail_l 1] \
    [list tail_a pmos $tail_finger_w $tail_l 5 common avdd bias] \
    [list bias_diode pmos $tail_finger_w $tail_l 2 ibias avdd ibias] \
    [list tail_b pmos $tail_finger_w $tail_l 5 common avdd bias] \
    [list dummy tail_dummy_2 pmos $tail_finger_w $tail_l 1]] 0.6

# Trim DAC unit array
# Group of each unit cell, bottom row first. Groups 1 to 4 have their centroid at the array's centre; group 0
# and the dummy (d) take the two cells beside it. Each cell is a unit source and its own pair of switches.
set trim_map {
    {4 3 4 4}
    {3 4 4 3}
    {4 3 2 4}
    {4 1 0 2}
    {2 d 1 4}
    {4 2 3 4}
    {3 4 4 3}
    {4 4 3 4}
}
set steer_span [expr {2 * ($steer_l + 0.38 + 0.3) + $device_gap}]
set r 0
foreach slots $trim_map {
    set devices {}
    set cells {}
    set groups {}
    set c 0
    foreach k $slots {
        set cell cell_${r}_$c
        if {$k eq "d"} {
            lappend devices [list dummy unit_dummy_${r}_$c pmos $unit_w $unit_l 1] [list skip $steer_span]
        } else {
            lappend devices [list unit_${r}_$c pmos $unit_w $unit_l 1 $cell avdd bias] \
                [list steer_p_${r}_$c pmos $steer_w $steer_l 1 outp $cell complement$k] \
                [list steer_n_${r}_$c pmos $steer_w $steer_l 1 outn $cell trim$k]
            lappend cells $cell
            if {[lsearch $groups $k] < 0} { lappend groups $k }
        }
        incr c
    }
    set gates bias
    foreach k [lsort $groups] { lappend gates complement$k trim$k }
    # The unit cells' own track lies between outp and outn, so that both outputs see the same neighbours.
    row trim_$r p avdd [list outp $cells outn] $gates $devices
    incr r
}

# Wells
well logic_p logic_p
well input_a input_b
well tail tail
well trim_0 trim_7

# Trunks, each in a column beside the devices it joins
# SR latch
trunk s_inverted 1.0
trunk r_inverted 3.5
trunk s_buffered 5.0
trunk comp 6.5
trunk r_buffered 7.0
trunk compb 7.5
trunk valid 10.5
# StrongARM
trunk latchn 13.0
trunk latchp 13.5
trunk drain_p 15.0
trunk clk 20.0
trunk drain_n 24.0
# Preamplifier and trim outputs, bias
trunk outn 14.5
trunk outp 16.0
trunk common 0.5
trunk inp 3.0
trunk inn 3.5
trunk ibias 18.0
trunk bias 34.0
# Trim code and its complement
for {set k 0} {$k < 5} {incr k} {
    trunk complement$k [expr {27.0 + $k}]
    trunk trim$k [expr {27.5 + $k}]
}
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
foreach {net} {inp inn clk trim4 trim3 trim2 trim1 trim0 ibias comp valid} {
    lassign $trunks($net) x y0 y1
    label_port $net m4 $x [expr {($y0 + $y1) / 2.0}]
}
label_port avdd m2 $avdd_strap_x 1.0
label_port vss m2 $vss_strap_x 1.0

# Magic's own rule check, for the log
select top cell
drc catchup
puts "magic drc: [drc list count total]"

gds write honsar_comparator.gds
select top cell
puts "wrote honsar_comparator.gds, [box width] um x [box height] um"
quit -noprompt
