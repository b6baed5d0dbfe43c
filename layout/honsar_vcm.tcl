# Honsar common-mode divider layout

# Device sizes (um)
# Each size is the one in the cell's schematic.
set segment_w 0.5           ;# R1 to R8 rhigh: 195 kohm at vcm holds the switch leakage at fast_hot
set segment_l 30
set decoupling_w 30         ;# C1, C2 cap_cmim: absorb the middle-node charge of both T-switches
set decoupling_l 30

# Floorplan constants (um)
set segment_pitch 1.5       ;# resistor centre to centre; 1 um between their implants
set segment_x 1.0           ;# centre of the left dummy
set contact_reach [expr {$segment_l / 2.0 + 0.28}] ;# centre to end contact, from the generator
set segment_y [expr {$contact_reach + 2.72}]
set rail_y 0.6              ;# vss tap rail under the row
set vcm_y -1.0              ;# vcm bus on Metal3
set vref_y -2.0             ;# end of the vref stub
set capacitor_x 32.5        ;# centre of the left capacitor
set capacitor_y 18.0        ;# centre of both capacitors
set capacitor_pitch 33.2    ;# 2 um between the Metal5 plates
set plate_half 15.6         ;# half the generator's Metal5 plate
set top_plate_half 14.8     ;# half the generator's TopMetal1 plate
set ground_x 20.0           ;# vss stack under the left plate
set vcm_x 25.0              ;# vcm stack under the left plate

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

proc device {generator name args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator template_cell {*}$args
    set cell [instance list celldef template_cell]
    select cell template_cell
    delete
    select clear
    return $cell
}

proc label_port {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# Via stack from Metal1 or Metal3 up to a given metal, with a pad on each level
proc stack {x y from to} {
    set levels {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set start [lsearch $levels $from]
    set stop [lsearch $levels $to]
    foreach layer [lrange $levels $start $stop] {
        if {[string match via* $layer]} { square $layer $x $y 0.1 } else { square $layer $x $y 0.4 }
    }
}

# GDS rectangles for the resistor implants
# Magic writes the kit's rhigh without nSD (7/0) and without EXTBlock (111/0), so the kit's deck and Magic's
# own GDS reader see a p-doped rppd. The output style has a mask hint for EXTBlock but none for nSD, so both
# are added to the top cell of the written GDS here, after the last element of the top cell.
proc gds_add_rectangles {path top layer datatype rectangles} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set position 0
    set name ""
    set end -1
    set scale 0
    while {$position < [string length $data]} {
        binary scan $data "@${position}SuSu" length type
        if {$length < 4} { error "bad GDS record at $position" }
        if {$type == 0x0305} {
            # Database unit in metres, an 8-byte excess-64 real
            binary scan $data "@[expr {$position + 12}]Wu" real
            set mantissa [expr {$real & 0xffffffffffffff}]
            set metres [expr {$mantissa / pow(2, 56) * pow(16, (($real >> 56) & 0x7f) - 64)}]
            set scale [expr {1e-6 / $metres}]
        }
        if {$type == 0x0606} { set name [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] "\0"] }
        if {$type == 0x0700 && $name eq $top} { set end $position }
        incr position $length
    }
    if {$end < 0 || $scale == 0} { error "no top cell $top or no units in $path" }
    set elements ""
    foreach r $rectangles {
        lassign [lmap v $r { expr {round($v * $scale)} }] x0 y0 x1 y1
        append elements [binary format SS 4 0x0800] [binary format SSS 6 0x0d02 $layer] \
            [binary format SSS 6 0x0e02 $datatype] [binary format SSI10 44 0x1003 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]] \
            [binary format SS 4 0x1100]
    }
    set file [open $path wb]
    puts -nonewline $file "[string range $data 0 [expr {$end - 1}]]$elements[string range $data $end end]"
    close $file
    puts "added [llength $rectangles] rectangles on $layer/$datatype to $top"
}

# A fresh top cell; nothing is saved as .mag
file delete -force honsar_vcm.mag
load honsar_vcm
box values 0 0 0 0

# Resistor row: dummy, R1 to R8, dummy
# Each segment's ends are joined to its neighbour's on Metal2, alternately at the bottom and the top.
set segment [device rhigh segment w $segment_w l $segment_l bar 0 guard 0]
set bottom [expr {$segment_y - $contact_reach}]
set top [expr {$segment_y + $contact_reach}]
set implants {}
set extblock {}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$segment_x + $i * $segment_pitch}]
    set name [expr {$i == 0 || $i == 9 ? "dummy_$i" : "R$i"}]
    place $segment $name $x $segment_y
    set half [expr {$segment_l / 2.0 + 0.61}]
    lappend implants [list [expr {$x - 0.43}] [expr {$segment_y - $half}] [expr {$x + 0.43}] [expr {$segment_y + $half}]]
    lappend extblock [list [expr {$x - 0.45}] [expr {$segment_y - $half}] [expr {$x + 0.45}] [expr {$segment_y + $half}]]
    set column($i) $x
}
puts "placed 8 segments and 2 dummies"
foreach {a b y} [list 1 2 $top 2 3 $bottom 3 4 $top 4 5 $bottom 5 6 $top 6 7 $bottom 7 8 $top] {
    rect m2 [expr {$column($a) - 0.18}] [expr {$y - 0.185}] [expr {$column($b) + 0.18}] [expr {$y + 0.185}]
}

# Dummies: both ends on vss, the top end by Metal3 over the body
foreach i {0 9} {
    set x $column($i)
    square via2 $x $top 0.1
    square m2 $x $top 0.2
    square via2 $x $bottom 0.1
    rect m3 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
}

# vss tap rail under the row, out to the capacitors' stack
rect psd -0.5 [expr {$rail_y - 0.5}] [expr {$ground_x + 1.0}] [expr {$rail_y + 0.5}]
rect psc -0.4 [expr {$rail_y - 0.15}] [expr {$ground_x + 0.9}] [expr {$rail_y + 0.15}]
rect m1 -0.5 [expr {$rail_y - 0.4}] [expr {$ground_x + 1.0}] [expr {$rail_y + 0.4}]
foreach i {0 8 9} {
    set x $column($i)
    rect m2 [expr {$x - 0.18}] [expr {$rail_y - 0.2}] [expr {$x + 0.18}] $bottom
    square via1 $x $rail_y 0.1
}

# vref stub from R1
set x $column(1)
rect m2 [expr {$x - 0.18}] [expr {$vref_y - 0.3}] [expr {$x + 0.18}] $bottom
set vref_x $x

# vcm bus from the R4 to R5 link to the capacitors' stack
set x [expr {($column(4) + $column(5)) / 2.0}]
rect m2 [expr {$x - 0.18}] [expr {$vcm_y - 0.3}] [expr {$x + 0.18}] $bottom
square via2 $x $vcm_y 0.1
rect m3 [expr {$x - 0.3}] [expr {$vcm_y - 0.3}] [expr {$vcm_x + 0.4}] [expr {$vcm_y + 0.3}]
set vcm_port_x $x

# Decoupling capacitors beside the row, side by side
# Their Metal5 plates (vss) are joined by a bridge, their TopMetal1 plates (vcm) by another.
set capacitor [device cap_cmim capacitor w $decoupling_w l $decoupling_l]
set right_x [expr {$capacitor_x + $capacitor_pitch}]
place $capacitor C1 $capacitor_x $capacitor_y
place $capacitor C2 $right_x $capacitor_y
puts "placed 2 capacitors"
rect m5 [expr {$capacitor_x + $plate_half - 0.5}] [expr {$capacitor_y - 12.0}] [expr {$right_x - $plate_half + 0.5}] [expr {$capacitor_y - 10.0}]
rect m6 [expr {$capacitor_x + $top_plate_half - 0.5}] [expr {$capacitor_y - 2.0}] [expr {$right_x - $top_plate_half + 0.5}] [expr {$capacitor_y + 2.0}]

# vss: left plate down to the tap rail
rect m5 [expr {$ground_x - 1.0}] [expr {$rail_y - 0.4}] [expr {$ground_x + 1.0}] [expr {$capacitor_y - $plate_half + 0.5}]
stack $ground_x $rail_y m1 m5

# vcm: left top plate down to the bus
stack $vcm_x $vcm_y m3 m5
square via5 $vcm_x $vcm_y 0.31
rect m6 [expr {$vcm_x - 1.0}] [expr {$vcm_y - 1.0}] [expr {$vcm_x + 1.0}] [expr {$capacitor_y - $top_plate_half + 0.5}]

# Ports
label_port vref m2 $vref_x $vref_y
label_port vcm m3 $vcm_port_x $vcm_y
label_port vss m1 0.0 $rail_y

# Magic's own rule check, for the log
select top cell
drc catchup
puts "magic drc: [drc list count total]"

gds write honsar_vcm.gds
gds_add_rectangles honsar_vcm.gds honsar_vcm 7 0 $implants
gds_add_rectangles honsar_vcm.gds honsar_vcm 111 0 $extblock
select top cell
puts "wrote honsar_vcm.gds, [box width] um x [box height] um"
quit -noprompt
