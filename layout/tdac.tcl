# tdac layout

set out_dir build/layout
file mkdir $out_dir
box values 0 0 0 0
load tdac_draw
snap internal

# snap to the 5 nm grid
proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# paint a via with pads on both metals
proc via {level x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.07}]
    set lower [lindex {m1 m1 m2 m3 m4} $level]
    set upper [lindex {m1 m2 m3 m4 m5} $level]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# draw a straight wire between two points
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# draw a substrate tie strip
proc ptap {x1 y1 x2 y2} {
    rect hvpsubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set mid [expr {($y1 + $y2) / 2.0}]
        rect hvpsubdiffcont [expr {$x1 + 0.17}] [expr {$mid - 0.08}] [expr {$x2 - 0.17}] [expr {$mid + 0.08}]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        rect hvpsubdiffcont [expr {$mid - 0.08}] [expr {$y1 + 0.17}] [expr {$mid + 0.08}] [expr {$y2 - 0.17}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# draw a well tie strip
proc ntap {x1 y1 x2 y2} {
    rect hvnsubdiff $x1 $y1 $x2 $y2
    set mid [expr {($y1 + $y2) / 2.0}]
    rect hvnsubdiffcont [expr {$x1 + 0.17}] [expr {$mid - 0.08}] [expr {$x2 - 0.17}] [expr {$mid + 0.08}]
    rect m1 $x1 $y1 $x2 $y2
}

# generate a kit device once
proc device_cell {key kind params} {
    global cell_of
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch_$key {*}[dict merge [sg13g2::${kind}_defaults] $params]
    set cell_of($key) [instance list celldef scratch_$key]
    select cell scratch_$key
    delete
}

# place a copy by its origin
proc place {name key x y {orient ""}} {
    global cell_of
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell_of($key) child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell_of($key) $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# wire a multi-finger device: drains to one bar, sources to the other
# The generator leaves contacts 0.38 um plus L apart and shifts the diffusion 0.095 um away from
# the single gate bar, so the pads are found from those figures.
proc comb {x y fingers length width drain_bar source_bar {gate_top 0}} {
    set pitch [expr {$length + 0.38}]
    set shift [expr {$gate_top ? -0.095 : 0.095}]
    set reach [expr {$width / 2.0 - 0.07}]
    set pad_low [expr {$y + $shift - $reach}]
    set pad_high [expr {$y + $shift + $reach}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        set bar [expr {$k % 2 ? $source_bar : $drain_bar}]
        if {$bar > $y} {
            set at [expr {$pad_high - 0.2}]
            set far [expr {$at - 0.2}]
        } else {
            set at [expr {$pad_low + 0.2}]
            set far [expr {$at + 0.2}]
        }
        rect via1 [expr {$cx - 0.1}] [expr {$at - 0.13}] [expr {$cx + 0.1}] [expr {$at + 0.13}]
        rect m2 [expr {$cx - 0.13}] $far [expr {$cx + 0.13}] $bar
    }
    foreach bar [list $drain_bar $source_bar] first {0 1} {
        set last [expr {$fingers - ($fingers - $first) % 2}]
        set left [expr {$x + ($first - $fingers / 2.0) * $pitch - 0.13}]
        set right [expr {$x + ($last - $fingers / 2.0) * $pitch + 0.13}]
        if {$last >= $first} {
            rect m2 $left [expr {$bar - 0.2}] $right [expr {$bar + 0.2}]
        }
    }
}

# spread groups over slots ordered from the centre outwards
proc spread {weights slots} {
    set total 0
    foreach {name count} $weights {
        dict set taken $name 0
        incr total $count
    }
    set groups {}
    set position 0
    foreach slot $slots {
        set best ""
        set best_lag -1e9
        foreach {name count} $weights {
            set lag [expr {$count * ($position + 1.0) / $total - [dict get $taken $name]}]
            if {$lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        dict incr taken $best
        lappend groups $best
        incr position
    }
    return $groups
}

# wire one array unit
# Units of column 0 have the drain on the left, column 1 is mirrored. A diode ties the gate to
# the drain end, and a dummy ties gate, drain and source to the centre VSS sheet.
proc unit_wiring {column cx y half role track} {
    set side [expr {$column == 0 ? -1 : 1}]
    set drain [expr {$cx + $side * ($half - 0.15)}]
    set gate_end [expr {$half - 0.36}]
    if {$role eq "dummy" || $role eq "diode"} {
        rect m1 [expr {$cx + $side * ($half - 0.02)}] [expr {$y - 0.8}] \
            [expr {$cx + $side * ($gate_end - 0.1)}] [expr {$y + 0.8}]
    }
    if {$role eq "dummy"} {
        rect m1 [expr {$cx - $side * ($half - 0.02)}] [expr {$y - 0.8}] \
            [expr {$cx - $side * ($gate_end - 0.1)}] [expr {$y + 0.8}]
        return
    }
    if {$track eq ""} {
        return
    }
    rect m1 $drain [expr {$y - 0.2}] [expr {$track + $side * 0.19}] [expr {$y + 0.2}]
    rect via1 [expr {$track - 0.13}] [expr {$y - 0.13}] [expr {$track + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$track - 0.2}] [expr {$y - 0.2}] [expr {$track + 0.2}] [expr {$y + 0.2}]
    if {$role eq "gate"} {
        foreach sign {1 -1} {
            set gy [expr {$y + $sign * 0.72}]
            rect m1 [expr {$cx - 0.35}] [expr {$gy - 0.15}] [expr {$cx + 0.35}] [expr {$gy + 0.15}]
            rect via1 [expr {$cx - 0.13}] [expr {$gy - 0.13}] [expr {$cx + 0.13}] [expr {$gy + 0.13}]
        }
    }
}

# generate the kit devices
puts "generating the kit devices"
device_cell unit sg13_hv_nmos {w 1.0 l 40.0 nf 1 viasrc 0 viadrn 0 viagate 0}
device_cell pedestal sg13_hv_nmos {w 1.0 l 20.0 nf 1 viasrc 0 viadrn 0 viagate 0}
device_cell casc_bias sg13_hv_nmos {w 1.0 l 80.0 nf 1 viasrc 0 viadrn 0 viagate 0}
device_cell mirror_p sg13_hv_pmos {w 1.0 l 10.0 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0}
device_cell switch sg13_hv_nmos {w 0.5 l 0.45 nf 1 botc 0}
device_cell inv_n sg13_hv_nmos {w 0.5 l 0.45 nf 1 botc 0 viasrc 0 viadrn 0}
device_cell inv_p sg13_hv_pmos {w 1.0 l 0.4 nf 1 botc 0 viasrc 0 viadrn 0}
device_cell kb1 sg13_hv_nmos {w 12.0 l 1.0 nf 12 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
device_cell kb2 sg13_hv_nmos {w 8.0 l 1.0 nf 12 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set bit_units {1 2 4 8 16}
set base_units 60
foreach fingers [lsort -integer -unique [concat $bit_units $base_units]] {
    device_cell casc$fingers sg13_hv_nmos \
        [list w 1.0 l 1.0 nf $fingers topc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
}
device_cell filter_res rhigh {w 0.5 l 34 bar 0 guard 0}
device_cell filter_cap cap_cmim {w 26 l 26 wmax 75 lmax 75}
device_cell share_res rppd {w 0.5 l 158 bar 0 guard 0}
device_cell share_pair sg13_hv_nmos {w 2.0 l 2.0 nf 1 viasrc 0 viadrn 0 viagate 0}
device_cell share_casc sg13_hv_nmos {w 4.0 l 1.0 nf 1 viasrc 0 viadrn 0 viagate 0}

# set the floorplan
set pitch 2.3
set row_base 36.8
set ring_low 35.0
set line_vgate 34.0
set line_mid 33.0
set line_nib2 32.0
set line_vcasc 30.8
set line_pbias 29.0
set array_x {39.34 82.82}
set strip_x 118.0
set pedestal_x {131.64 155.12}
set outer_left 4.0
set outer_right 173.5
set vdd_trunk 1.1
set vss_trunk 175.5
set vcasc_trunk 174.3

# open three tie rows in both arrays
# The 40 um channels would otherwise lie up to 25 um from a substrate tie (LU.b allows 20 um).
# The rows sit symmetrically about the centre, so the common centroid is kept.
set tie_after {14 30 46}
set tie_gap 1.5
proc row_y {row} {
    global row_base pitch tie_after tie_gap
    set y [expr {$row_base + $row * $pitch}]
    foreach after $tie_after {
        if {$row > $after} {
            set y [expr {$y + $tie_gap}]
        }
    }
    return $y
}
set ring_high [expr {[row_y 61] + 1.3}]

# weigh the main array groups
# Two columns of 60 active rows give 60 pairs of slots mirrored about the centre. The middle
# pair holds D0's unit and the odd reference unit, every other group takes whole pairs, and
# the outermost pair is the one spare, left to dummies.
set weights {ref 13 base 30}
set pairs 43
foreach bit {1 2 3 4} {
    set count [expr {[lindex $bit_units $bit] / 2}]
    dict set weights b$bit $count
    incr pairs $count
}
if {$pairs < 58} {
    dict set weights dummy [expr {58 - $pairs}]
}

# order the slots from the centre outwards
# Each distance starts on the other side from the one before, so that the base, which takes
# about every other slot, does not gather in one half of a column.
set order {30}
for {set d 1} {$d <= 29} {incr d} {
    set low [expr {29 - $d}]
    set high [expr {30 + $d}]
    if {$d % 2} {
        lappend order $low $high
    } else {
        lappend order $high $low
    }
}
set spare [lindex $order end]
set order [lrange $order 0 end-1]

# assign the main array slots
foreach row $order group [spread $weights $order] {
    dict set slot "0 $row" $group
    dict set slot "1 [expr {59 - $row}]" $group
}
dict set slot "0 29" b0
dict set slot "1 30" ref
dict set slot "0 $spare" dummy
dict set slot "1 [expr {59 - $spare}]" dummy

# report the pattern, bottom row first
set letter {ref R base . b0 0 b1 1 b2 2 b3 3 b4 4 dummy D}
foreach column {0 1} {
    set text ""
    for {set row 0} {$row < 60} {incr row} {
        append text [dict get $letter [dict get $slot "$column $row"]]
    }
    puts "main array column $column: D${text}D"
}

set group_net {ref IREF base nbase b0 n0 b1 n1 b2 n2 b3 n3 b4 n4}
set track_order {IREF nbase n4 n3 n2 n1 n0}

proc track_x {column net} {
    global array_x track_order
    set index [lsearch $track_order $net]
    if {$column == 0} {
        return [expr {[lindex $array_x 0] - 20.34 - 1.0 - 2.0 * $index}]
    }
    return [expr {[lindex $array_x 1] + 20.34 + 1.0 + 2.0 * $index}]
}

proc band_y {net} {
    global band_base track_order
    return [expr {$band_base + 2.0 * ([lsearch $track_order $net] - 1)}]
}

# place the main array, dummies on the end rows
puts "placing the main array"
for {set row 0} {$row < 62} {incr row} {
    set y [row_y $row]
    foreach column {0 1} cx $array_x orient {"" h} {
        if {$row == 0 || $row == 61} {
            set group dummy
        } else {
            set group [dict get $slot "$column [expr {$row - 1}]"]
        }
        place unit_${column}_$row unit $cx $y $orient
        if {$group eq "dummy"} {
            unit_wiring $column $cx $y 20.34 dummy ""
        } else {
            set role [expr {$group eq "ref" ? "diode" : "gate"}]
            set net [dict get $group_net $group]
            unit_wiring $column $cx $y 20.34 $role [track_x $column $net]
            if {![info exists lowest($column,$net)]} {
                set lowest($column,$net) $y
            }
        }
    }
}

# run the gate straps down to the vgate line
set top_row [row_y 61]
foreach cx $array_x {
    rect m2 [expr {$cx - 0.3}] [expr {$line_vgate - 0.25}] [expr {$cx + 0.3}] [expr {$top_row + 0.9}]
    via 2 $cx $line_vgate
}

# run IREF down and the other drain tracks up to the band
set band_base [expr {$ring_high + 2.0}]
foreach column {0 1} {
    foreach net $track_order {
        set x [track_x $column $net]
        if {$net eq "IREF"} {
            rect m2 [expr {$x - 0.2}] [expr {$line_mid - 0.2}] [expr {$x + 0.2}] [expr {$top_row + 0.2}]
            via 2 $x $line_mid
        } elseif {[info exists lowest($column,$net)]} {
            set line_y [band_y $net]
            rect m2 [expr {$x - 0.2}] [expr {$lowest($column,$net) - 0.2}] [expr {$x + 0.2}] $line_y
            via 2 $x $line_y
        }
    }
}

# shield the tracks from each other with VSS
# An off bit's drain node is dumped to VDD and rides the supply, so without shields its track
# couples the supply tone into the neighbouring tracks of bits that feed ISET.
foreach column {0 1} side {-1 1} {
    set edge [expr {[lindex $array_x $column] + $side * 20.34}]
    for {set j 0} {$j < [llength $track_order] - 1} {incr j} {
        set x [expr {$edge + $side * (2.0 + 2.0 * $j)}]
        wire m2 $x [expr {$ring_low + 0.25}] $x [expr {$ring_high + 0.25}] 0.3
        via 1 $x [expr {$ring_low + 0.25}]
        via 1 $x [expr {$ring_high + 0.25}]
    }
}

# tie the sources to the centre sheet
set array_mid [expr {([lindex $array_x 0] + [lindex $array_x 1]) / 2.0}]
ptap [expr {$array_mid - 0.25}] $ring_low [expr {$array_mid + 0.25}] [expr {$ring_high + 0.5}]
rect m1 [expr {[lindex $array_x 0] + 20.2}] $ring_low [expr {[lindex $array_x 1] - 20.2}] [expr {$ring_high + 0.5}]

# assign the pedestal slots, IB1 to IB2 as 3 to 2
set porder {}
for {set d 0} {$d < 30} {incr d} {
    lappend porder [expr {29 - $d}] [expr {30 + $d}]
}
foreach row $porder group [spread {nib1 36 nib2 24} $porder] {
    dict set pslot "0 $row" $group
    dict set pslot "1 [expr {59 - $row}]" $group
}

proc pedestal_track {column net} {
    global pedestal_x
    set index [expr {$net eq "nib1" ? 0 : 1}]
    if {$column == 0} {
        return [expr {[lindex $pedestal_x 0] - 10.34 - 1.0 - $index}]
    }
    return [expr {[lindex $pedestal_x 1] + 10.34 + 1.0 + $index}]
}

# place the pedestal array
puts "placing the pedestal array"
for {set row 0} {$row < 62} {incr row} {
    set y [row_y $row]
    foreach column {0 1} cx $pedestal_x orient {"" h} {
        place pedestal_${column}_$row pedestal $cx $y $orient
        if {$row == 0 || $row == 61} {
            unit_wiring $column $cx $y 10.34 dummy ""
        } else {
            set net [dict get $pslot "$column [expr {$row - 1}]"]
            unit_wiring $column $cx $y 10.34 gate [pedestal_track $column $net]
        }
    }
}

# run the pedestal straps and tracks down
set pedestal_top [row_y 61]
foreach cx $pedestal_x {
    rect m2 [expr {$cx - 0.3}] [expr {$line_vgate - 0.25}] [expr {$cx + 0.3}] [expr {$pedestal_top + 0.9}]
    via 2 $cx $line_vgate
}
foreach column {0 1} {
    foreach net {nib1 nib2} line_y [list $line_mid $line_nib2] {
        set x [pedestal_track $column $net]
        rect m2 [expr {$x - 0.2}] [expr {$line_y - 0.2}] [expr {$x + 0.2}] [expr {$pedestal_top + 0.2}]
        via 2 $x $line_y
    }
}
set pedestal_mid [expr {([lindex $pedestal_x 0] + [lindex $pedestal_x 1]) / 2.0}]
ptap [expr {$pedestal_mid - 0.25}] $ring_low [expr {$pedestal_mid + 0.25}] [expr {$ring_high + 0.5}]
rect m1 [expr {[lindex $pedestal_x 0] + 10.2}] $ring_low [expr {[lindex $pedestal_x 1] - 10.2}] [expr {$ring_high + 0.5}]

# draw the substrate ring and tie rows
ptap $outer_left 1.0 $outer_right 1.5
ptap $outer_left $ring_low $outer_right [expr {$ring_low + 0.5}]
ptap $outer_left $ring_high $outer_right [expr {$ring_high + 0.5}]
ptap $outer_left 1.0 [expr {$outer_left + 0.5}] [expr {$ring_high + 0.5}]
ptap $outer_right 1.0 [expr {$outer_right + 0.5}] [expr {$ring_high + 0.5}]
ptap $strip_x $ring_low [expr {$strip_x + 0.5}] [expr {$ring_high + 0.5}]
foreach after $tie_after {
    set y [expr {([row_y $after] + [row_y [expr {$after + 1}]]) / 2.0}]
    ptap $outer_left [expr {$y - 0.25}] $outer_right [expr {$y + 0.25}]
}

# draw the lines under the arrays
wire m3 [lindex $array_x 0] $line_vgate [lindex $pedestal_x 1] $line_vgate 0.5
wire m3 8.72 $line_mid [track_x 1 IREF] $line_mid 0.4
wire m3 [pedestal_track 0 nib1] $line_mid [pedestal_track 1 nib1] $line_mid 0.4
wire m3 [pedestal_track 0 nib2] $line_nib2 [pedestal_track 1 nib2] $line_nib2 0.4
wire m3 [expr {$array_mid - 41.39}] $line_vcasc $vcasc_trunk $line_vcasc 0.4
wire m3 [expr {[lindex $array_x 0] - 20.85}] $line_pbias [expr {[lindex $array_x 1] + 20.85}] $line_pbias 0.4

# place MBIAS as two mirrored units and a third above column 0
puts "placing the bias devices"
set bias_y 24.5
set bias_high [expr {$bias_y + $pitch}]
foreach column {0 1 0} y [list $bias_y $bias_y $bias_high] orient {"" h ""} index {0 1 2} {
    set cx [lindex $array_x $column]
    place bias_$index unit $cx $y $orient
    set side [expr {$column == 0 ? -1 : 1}]
    set pad [expr {$cx + $side * 20.19}]
    set via_x [expr {$cx + $side * 20.85}]
    rect m1 $pad [expr {$y - 0.2}] [expr {$via_x - $side * 0.19}] [expr {$y + 0.2}]
    via 1 $via_x $y
    wire m2 $via_x $y $via_x $line_pbias 0.26
    via 2 $via_x $line_pbias
    foreach sign {1 -1} {
        set gy [expr {$y + $sign * 0.72}]
        rect m1 [expr {$cx - 0.35}] [expr {$gy - 0.15}] [expr {$cx + 0.35}] [expr {$gy + 0.15}]
        rect via1 [expr {$cx - 0.13}] [expr {$gy - 0.13}] [expr {$cx + 0.13}] [expr {$gy + 0.13}]
    }
    rect m2 [expr {$cx - 0.3}] [expr {$y - 0.9}] [expr {$cx + 0.3}] [expr {$line_vgate + 0.25}]
    via 2 $cx $line_vgate
}
rect m1 [expr {[lindex $array_x 0] + 20.2}] [expr {$bias_y - 0.6}] [expr {[lindex $array_x 1] - 20.2}] [expr {$bias_high + 0.6}]
via 1 $array_mid $bias_y
wire m2 $array_mid $bias_y $array_mid [expr {$ring_low + 0.25}] 0.26
via 1 $array_mid [expr {$ring_low + 0.25}]

# place the vcasc diode
set vc_y 21.5
place vcasc_diode casc_bias $array_mid $vc_y
unit_wiring 0 $array_mid $vc_y 40.34 diode ""
set vc_drain [expr {$array_mid - 40.19}]
set vc_riser [expr {$vc_drain - 1.2}]
rect m1 $vc_drain [expr {$vc_y - 0.2}] [expr {$vc_riser + 0.2}] [expr {$vc_y + 0.2}]
via 1 $vc_riser $vc_y
wire m2 $vc_riser $vc_y $vc_riser $line_vcasc 0.26
via 2 $vc_riser $line_vcasc
set vc_source [expr {$array_mid + 40.19}]
set vc_tie [expr {$vc_source + 1.0}]
rect m1 $vc_source [expr {$vc_y - 0.2}] [expr {$vc_tie + 0.2}] [expr {$vc_y + 0.2}]
via 1 $vc_tie $vc_y
wire m2 $vc_tie $vc_y $vc_tie [expr {$ring_low + 0.25}] 0.26
via 1 $vc_tie [expr {$ring_low + 0.25}]

# place the gate filter resistor, IREF on the left end
set res_y 18.0
set res_x 26.0
place filter_res filter_res $res_x $res_y 90
foreach end {-1 1} {
    set x [expr {$res_x + $end * 17.28}]
    rect m2 [expr {$x - 0.2}] [expr {$res_y - 0.2}] [expr {$x + 0.2}] [expr {$res_y + 0.2}]
}
wire m2 [expr {$res_x - 17.28}] 0.0 [expr {$res_x - 17.28}] $line_mid 0.3
via 2 [expr {$res_x - 17.28}] $line_mid
wire m2 [expr {$res_x + 17.28}] $res_y [expr {$res_x + 17.28}] $line_vgate 0.3
via 2 [expr {$res_x + 17.28}] $line_vgate

# place the PMOS mirror, gates at the bottom
set mp_y 12.0
place mirror_1 mirror_p 64.0 $mp_y
place mirror_2 mirror_p 80.0 $mp_y
rect nwell 56.0 8.8 88.0 16.0
ntap 57.0 14.5 87.0 15.0
foreach cx {64.0 80.0} {
    rect m1 [expr {$cx + 5.06}] [expr {$mp_y + 0.2}] [expr {$cx + 5.32}] 14.75
}
rect m1 [expr {64.0 - 5.32}] [expr {$mp_y - 0.705}] [expr {64.0 - 4.7}] [expr {$mp_y + 0.525}]
rect m1 [expr {64.0 + 4.9}] [expr {$mp_y - 0.705}] [expr {80.0 - 4.9}] [expr {$mp_y - 0.545}]
rect m1 [expr {64.0 - 5.19}] [expr {$mp_y - 0.1}] 58.1 [expr {$mp_y + 0.3}]
via 1 58.1 [expr {$mp_y + 0.1}]
wire m2 58.1 [expr {$mp_y + 0.1}] 58.1 $line_pbias 0.26
via 2 58.1 $line_pbias
rect m1 [expr {80.0 - 5.19}] [expr {$mp_y - 0.1}] 73.9 [expr {$mp_y + 0.3}]
via 1 73.9 [expr {$mp_y + 0.1}]
wire m2 73.9 [expr {$mp_y + 0.1}] 73.9 $line_vcasc 0.26
via 2 73.9 $line_vcasc
wire m3 $vdd_trunk 14.75 57.5 14.75 0.6
stack 1 3 57.5 14.75
stack 3 4 $vdd_trunk 14.75

# place the filter capacitor
set cap_x 120.0
set cap_y 16.0
place filter_cap filter_cap $cap_x $cap_y

# take the top plate up to the vgate line
rect m6 [expr {$cap_x - 1.0}] [expr {$cap_y + 5.0}] [expr {$cap_x + 1.0}] [expr {$line_vgate + 1.0}]
rect m5 [expr {$cap_x - 0.7}] [expr {$line_vgate - 0.7}] [expr {$cap_x + 0.7}] [expr {$line_vgate + 0.7}]
rect via5 [expr {$cap_x - 0.5}] [expr {$line_vgate - 0.5}] [expr {$cap_x + 0.5}] [expr {$line_vgate + 0.5}]
via 3 $cap_x $line_vgate
via 4 $cap_x $line_vgate

# take the bottom plate down to the ring
rect m5 [expr {$cap_x - 0.7}] 0.6 [expr {$cap_x + 0.7}] [expr {$cap_y - 13.0}]
stack 1 5 $cap_x 1.25

# place the pedestal cascodes, drains down to the pins
puts "placing the pedestal cascodes"
set kb_y 16.0
set kb_x {145.72 164.04}
foreach name {kb1 kb2} cx $kb_x width {12.0 8.0} net {nib1 nib2} {
    place $name $name $cx $kb_y
    set top [expr {$kb_y + ($width + 0.55) / 2.0}]
    set source_bar [expr {$top + 1.2}]
    set drain_bar [expr {$kb_y - ($width + 0.55) / 2.0 - 1.2}]
    comb $cx $kb_y 12 1.0 $width $drain_bar $source_bar 1
    set line_y [expr {$net eq "nib1" ? $line_mid : $line_nib2}]
    wire m2 $cx $source_bar $cx $line_y 0.3
    via 2 $cx $line_y
    wire m2 $cx $drain_bar $cx 0.0 0.3
    set gate_y [expr {$top - 0.15}]
    set stack_x [expr {$cx - 6 * 1.38 - 0.9}]
    rect m1 $stack_x [expr {$gate_y - 0.08}] [expr {$cx - 6 * 1.38}] [expr {$gate_y + 0.08}]
    via 1 $stack_x $gate_y
    wire m2 $stack_x $gate_y $stack_x $line_vcasc 0.3
    via 2 $stack_x $line_vcasc
}

# place the cascode row above the main array
puts "placing the cascodes, switches and inverters"
set switch_y [expr {$ring_high + 16.0}]
set vdd_line [expr {$ring_high + 18.5}]
set source_bar [expr {$ring_high + 20.0}]
set casc_y [expr {$ring_high + 22.0}]
set iset_bar [expr {$ring_high + 23.8}]
set casc_gate [expr {$casc_y - 0.625}]
set x 8.5
set casc_centre {}
foreach name {base b4 b3 b2 b1 b0} fingers [concat $base_units [lreverse $bit_units]] {
    set half [expr {$fingers * 0.69 + 0.34}]
    set cx [expr {$x + $half}]
    dict set casc_centre $name $cx
    place casc_$name casc$fingers $cx $casc_y
    comb $cx $casc_y $fingers 1.0 1.0 $iset_bar $source_bar
    set x [expr {$cx + $half + 5.0}]
}
set row_end [expr {$x - 5.0}]

# join the cascode gates, ISET and the dump supply
rect m1 8.5 [expr {$casc_gate - 0.08}] $vcasc_trunk [expr {$casc_gate + 0.08}]
rect m1 [expr {$vcasc_trunk - 0.2}] [expr {$casc_gate - 0.2}] [expr {$vcasc_trunk + 0.2}] [expr {$casc_gate + 0.2}]
stack 1 4 $vcasc_trunk $casc_gate
wire m2 3.5 $iset_bar $row_end $iset_bar 0.6
wire m3 $vdd_trunk $vdd_line [expr {$row_end + 4.34}] $vdd_line 0.6
stack 3 4 $vdd_trunk $vdd_line

# draw the band that joins both track sets
foreach net [lrange $track_order 1 end] {
    set right [track_x 1 $net]
    if {$net ne "nbase"} {
        set right [expr {max($right, [dict get $casc_centre b[string index $net 1]])}]
    }
    wire m3 [track_x 0 $net] [band_y $net] $right [band_y $net] 0.4
}

# shield the band lines with VSS
set shield_x [expr {$outer_left + 0.25}]
for {set j 0} {$j < [llength $track_order] - 2} {incr j} {
    set y [expr {$band_base + 2.0 * $j + 1.0}]
    wire m3 $shield_x $y [expr {$row_end + 1.34}] $y 0.3
    via 2 $shield_x $y
}
wire m2 $shield_x [expr {$ring_high + 0.25}] $shield_x [expr {$band_base + 2.0 * $j - 1.0}] 0.3
via 1 $shield_x [expr {$ring_high + 0.25}]
set base_left [expr {[dict get $casc_centre base] + (1 - $base_units / 2.0) * 1.38}]
rect m2 [expr {[track_x 0 nbase] - 0.2}] [expr {$band_base - 0.2}] [expr {[track_x 0 nbase] + 0.2}] [expr {$source_bar + 0.2}]
rect m2 [track_x 0 nbase] [expr {$source_bar - 0.2}] $base_left [expr {$source_bar + 0.2}]

# place each bit's switch pair and inverters under and over its cascode
set vss_rail [expr {$ring_high + 26.25}]
set n_row [expr {$ring_high + 28.0}]
set tap_y [expr {$ring_high + 29.7}]
set land_y [expr {$ring_high + 30.8}]
set p_row [expr {$ring_high + 32.5}]
set vdd_rail [expr {$ring_high + 35.05}]
set top_edge [expr {$ring_high + 37.0}]
foreach bit {4 3 2 1 0} {
    set cx [dict get $casc_centre b$bit]
    set xs [expr {$cx - 0.8}]
    place switch_$bit switch $xs $switch_y
    place dump_$bit switch [expr {$xs + 1.6}] $switch_y h

    # join both sources and run them down to the band
    rect m2 [expr {$xs + 0.315}] [expr {$switch_y - 0.315}] [expr {$xs + 1.285}] [expr {$switch_y - 0.05}]
    set line_y [band_y n$bit]
    wire m2 [expr {$xs + 0.8}] [expr {$switch_y - 0.2}] [expr {$xs + 0.8}] $line_y 0.26
    via 2 [expr {$xs + 0.8}] $line_y

    # run the switch drain up to the cascode sources
    set fingers [lindex $bit_units $bit]
    set last_source [expr {$fingers == 1 ? 1 : $fingers - 1}]
    set casc_source [expr {$cx + ($last_source - $fingers / 2.0) * 1.38}]
    rect m2 [expr {$xs - 0.7}] [expr {$switch_y - 0.315}] [expr {$xs - 0.45}] [expr {$source_bar + 0.2}]
    rect m2 [expr {$xs - 0.7}] [expr {$source_bar - 0.2}] [expr {max($casc_source, $xs) + 0.13}] [expr {$source_bar + 0.2}]

    # run the dump drain up to VDD
    rect m2 [expr {$xs + 2.05}] [expr {$switch_y - 0.315}] [expr {$xs + 2.3}] [expr {$vdd_line + 0.1}]
    via 2 [expr {$xs + 2.175}] $vdd_line

    # run both gates up to the inverter outputs
    foreach gx [list $xs [expr {$xs + 1.6}]] tx [list [expr {$xs - 1.9}] [expr {$xs + 2.6}]] {
        rect m2 [expr {$gx - 0.115}] [expr {$switch_y + 0.23}] [expr {$gx + 0.115}] [expr {$switch_y + 0.95}]
        via 2 $gx [expr {$switch_y + 0.75}]
        via 3 $gx [expr {$switch_y + 0.75}]
        wire m4 $gx [expr {$switch_y + 0.75}] $gx $tap_y 0.3
        wire m4 $gx $tap_y $tx $tap_y 0.3
    }

    # place the inverters, b for the switch and a for the pin
    foreach which {b a} ix [list [expr {$xs - 1.0}] [expr {$xs + 3.5}]] {
        place inv_n_${bit}$which inv_n $ix $n_row
        place inv_p_${bit}$which inv_p $ix $p_row v
        rect m2 [expr {$ix - 0.13}] [expr {$n_row + 0.23}] [expr {$ix + 0.13}] [expr {$p_row - 0.48}]
        rect m1 [expr {$ix - 1.0}] [expr {$n_row - 0.275}] [expr {$ix - 0.265}] [expr {$n_row + 0.085}]
        rect m1 [expr {$ix - 1.0}] [expr {$p_row - 0.1}] [expr {$ix - 0.26}] [expr {$p_row + 0.3}]
        rect m1 [expr {$ix - 1.0}] [expr {$n_row - 0.275}] [expr {$ix - 0.8}] [expr {$p_row + 0.3}]
        rect m1 [expr {$ix + 0.265}] $vss_rail [expr {$ix + 0.565}] [expr {$n_row + 0.085}]
        rect m1 [expr {$ix + 0.26}] [expr {$p_row - 0.335}] [expr {$ix + 0.52}] $vdd_rail
        set tap_x [expr {$ix - 0.9}]
        rect m1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.2}]
        stack 1 4 $tap_x $tap_y
    }

    # feed inverter b from a, and a from the pin
    set ib [expr {$xs - 1.0}]
    set ia [expr {$xs + 3.5}]
    wire m3 [expr {$xs + 2.6}] $tap_y $ib $tap_y 0.4
    rect m2 [expr {$ib - 0.2}] [expr {$tap_y - 0.2}] [expr {$ib + 0.2}] [expr {$tap_y + 0.2}]
    via 2 $ib $tap_y
    via 2 $ia $land_y
    wire m3 $ia $land_y $ia $top_edge 0.4
    rect m3 [expr {$ia - 0.2}] [expr {$top_edge - 0.6}] [expr {$ia + 0.2}] $top_edge
    set pin_x($bit) $ia
}

# draw the inverter well and rails
set inv_left [expr {[dict get $casc_centre b4] - 0.8 - 3.0}]
set inv_right [expr {[dict get $casc_centre b0] - 0.8 + 5.2}]
rect nwell $inv_left [expr {$ring_high + 30.9}] $inv_right [expr {$ring_high + 36.0}]
ntap [expr {$inv_left + 0.7}] [expr {$vdd_rail - 0.25}] [expr {$inv_right - 0.7}] [expr {$vdd_rail + 0.25}]
rect m1 $vdd_trunk [expr {$vdd_rail - 0.25}] $inv_right [expr {$vdd_rail + 0.25}]
ptap $outer_left [expr {$vss_rail - 0.25}] $inv_right [expr {$vss_rail + 0.25}]
rect m1 $inv_right [expr {$vss_rail - 0.25}] [expr {$vss_trunk + 0.5}] [expr {$vss_rail + 0.25}]

# draw the supply and vcasc trunks
# vcasc runs up the VSS side, because beside the VDD trunk it would pick up the supply tone
# and pass it to every cascode.
wire m4 $vdd_trunk 14.75 $vdd_trunk $vdd_rail 1.0
stack 1 4 $vdd_trunk $vdd_rail
wire m4 $vcasc_trunk $line_vcasc $vcasc_trunk $casc_gate 0.4
stack 3 4 $vcasc_trunk $line_vcasc
wire m4 $vss_trunk 1.25 $vss_trunk $vss_rail 1.0
foreach y [list 1.25 [expr {$ring_low + 0.25}] [expr {$ring_high + 0.25}] $vss_rail] {
    rect m1 $outer_right [expr {$y - 0.25}] [expr {$vss_trunk + 0.5}] [expr {$y + 0.25}]
    stack 1 4 $vss_trunk $y
}


# place the share resistor, 32 strips of 158 um for the 16 segments of 316 um
# Two strips in series stand for one schematic segment, and LVS merges the chain. A dummy strip
# on each side, both ends on VSS, keeps the outer strips' edges like the inner ones.
puts "placing the share loop"
set strip_first 181.0
set strip_pitch 1.6
set strip_y 88.6
set pad_reach 79.24
set strip_top [expr {$strip_y + $pad_reach}]
set strip_bottom [expr {$strip_y - $pad_reach}]
for {set k -1} {$k <= 32} {incr k} {
    place share_res_$k share_res [expr {$strip_first + $k * $strip_pitch}] $strip_y
}
for {set k 0} {$k < 31} {incr k} {
    set y [expr {$k % 2 ? $strip_bottom : $strip_top}]
    set x [expr {$strip_first + $k * $strip_pitch}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + $strip_pitch + 0.18}] [expr {$y + 0.185}]
}
foreach k {-1 32} side {-1 1} {
    set x [expr {$strip_first + $k * $strip_pitch}]
    set riser [expr {$x + $side * 0.8}]
    foreach y [list $strip_bottom $strip_top] {
        rect m2 [expr {min($x, $riser) - 0.18}] [expr {$y - 0.185}] [expr {max($x, $riser) + 0.18}] [expr {$y + 0.185}]
    }
    wire m2 $riser 1.25 $riser $strip_top 0.3
    via 1 $riser 1.25
}
wire m2 $strip_first 1.25 $strip_first $strip_bottom 0.36
via 1 $strip_first 1.25
set vshare_x [expr {$strip_first + 31 * $strip_pitch}]

# set the share floorplan
set share_right 280.0
set tail_x 258.0
set tail_y {4.5 6.8 9.1}
set pair_y 14.0
set pair_x {240.0 244.0 248.0 252.0}
set pair_net {a b b a}
set casc_y 24.0
set share_casc_x {242.0 250.0}
set pass_x 236.8
set line_ntail 10.6
set line_gate_a 12.45
set line_vshare 15.55
set line_npa 18.0
set line_npb 19.0
set line_vpass 36.5
set line_nload 38.9
set line_ncopy 42.4
set line_copy_out 49.0
set line_iref_low -1.0
set copy_rows {40.0 43.5}
set copy_x {244.0 257.0 270.0}

# draw the substrate ties of the share loop
ptap 176.0 1.0 $share_right 1.5
ptap 236.0 10.75 $share_right 11.25
ptap [expr {$share_right - 0.5}] 1.0 $share_right 11.25

# place the tail as three units, drains left and sources right
foreach y $tail_y index {0 1 2} {
    place share_tail_$index unit $tail_x $y
    foreach sign {1 -1} {
        set gy [expr {$y + $sign * 0.72}]
        rect m1 [expr {$tail_x - 0.35}] [expr {$gy - 0.15}] [expr {$tail_x + 0.35}] [expr {$gy + 0.15}]
        rect via1 [expr {$tail_x - 0.13}] [expr {$gy - 0.13}] [expr {$tail_x + 0.13}] [expr {$gy + 0.13}]
    }
    rect m1 [expr {$tail_x - 20.19 - 1.2}] [expr {$y - 0.2}] [expr {$tail_x - 20.06}] [expr {$y + 0.2}]
    via 1 [expr {$tail_x - 21.2}] $y
    rect m1 [expr {$tail_x + 20.06}] [expr {$y - 0.2}] $share_right [expr {$y + 0.2}]
}
rect m2 [expr {$tail_x - 0.3}] [expr {[lindex $tail_y 0] - 0.9}] [expr {$tail_x + 0.3}] [expr {$line_gate_a + 0.2}]
via 2 $tail_x $line_gate_a
set ntail_riser [expr {$tail_x - 21.2}]
wire m2 $ntail_riser [lindex $tail_y 0] $ntail_riser $line_ntail 0.3
via 2 $ntail_riser $line_ntail

# place the input pair as a b b a, sources down, drains up
# Pair a takes vgate on its lower gate contact and pair b vshare on its upper one, so that
# the two gate lines never cross.
foreach x $pair_x net $pair_net index {0 1 2 3} {
    place share_pair_$index share_pair $x $pair_y
    set source [expr {$x - 1.19}]
    set drain [expr {$x + 1.19}]
    via 1 $source $pair_y
    wire m2 $source $line_ntail $source $pair_y 0.26
    via 2 $source $line_ntail
    via 1 $drain $pair_y
    set drain_line [expr {$net eq "a" ? $line_npa : $line_npb}]
    wire m2 $drain $pair_y $drain $drain_line 0.26
    via 2 $drain $drain_line
    if {$net eq "a"} {
        set gy [expr {$pair_y - 1.22}]
        rect m1 [expr {$x - 0.35}] [expr {$line_gate_a - 0.2}] [expr {$x + 0.35}] [expr {$gy + 0.08}]
        via 1 $x $line_gate_a
        via 2 $x $line_gate_a
    } else {
        set gy [expr {$pair_y + 1.22}]
        rect m1 [expr {$x - 0.35}] [expr {$gy - 0.08}] [expr {$x + 0.35}] [expr {$line_vshare + 0.2}]
        via 1 $x $line_vshare
        via 2 $x $line_vshare
    }
}

# place the cascodes, sources down to the pair and gates up to vcasc
foreach x $share_casc_x index {0 1} line [list $line_npa $line_npb] {
    place share_casc_$index share_casc $x $casc_y
    set source [expr {$x - 0.69}]
    via 1 $source $casc_y
    wire m2 $source $line $source $casc_y 0.26
    via 2 $source $line
    via 1 [expr {$x + 0.69}] $casc_y
    set gy [expr {$casc_y + 2.22}]
    rect m1 [expr {$x - 0.35}] [expr {$gy - 0.08}] [expr {$x + 0.35}] [expr {$gy + 0.6}]
    via 1 $x [expr {$gy + 0.4}]
    wire m2 $x [expr {$gy + 0.4}] $x $line_vcasc 0.26
    via 2 $x $line_vcasc
}
set nload_x [expr {[lindex $share_casc_x 0] + 0.69}]
set vpass_x [expr {[lindex $share_casc_x 1] + 0.69}]
wire m2 $nload_x $casc_y $nload_x $line_nload 0.26
via 2 $nload_x $line_nload
wire m2 $vpass_x $casc_y $vpass_x $line_vpass 0.26
via 2 $vpass_x $line_vpass

# place the pass device, source on vshare, drain up to the copy
place share_pass share_pair $pass_x $casc_y
set source [expr {$pass_x - 1.19}]
set drain [expr {$pass_x + 1.19}]
via 1 $source $casc_y
wire m2 $source $line_vshare $source $casc_y 0.26
via 2 $source $line_vshare
set pass_drain $drain
via 1 $drain $casc_y
wire m2 $drain $casc_y $drain $line_ncopy 0.26
via 2 $drain $line_ncopy
set gy [expr {$casc_y + 1.22}]
rect m1 [expr {$pass_x - 0.35}] [expr {$gy - 0.08}] [expr {$pass_x + 0.35}] [expr {$gy + 0.6}]
via 1 $pass_x [expr {$gy + 0.4}]
wire m2 $pass_x [expr {$gy + 0.4}] $pass_x $line_vpass 0.26
via 2 $pass_x $line_vpass

# take vshare from the last strip to the pair and the pass device
wire m2 $vshare_x $strip_bottom $vshare_x $line_vshare 0.36
via 2 $vshare_x $line_vshare

# place the PMOS loads and the copy, sources right on VDD
# Row 0 holds load a, a copy diode finger and load b, row 1 the other two diode fingers about
# the copy output, so that the 3 : 1 copy shares one centroid column.
set copy_role {{nload ncopy vpass} {ncopy IREF ncopy}}
set gate_role {{nload ncopy nload} {ncopy ncopy ncopy}}
foreach y $copy_rows row {0 1} {
    foreach x $copy_x column {0 1 2} {
        place share_p_${row}_$column mirror_p $x $y
        set drain [expr {$x - 5.19}]
        set source [expr {$x + 5.19}]
        via 1 $source $y
        via 1 $drain $y
        set gate_net [lindex $gate_role $row $column]
        set gate_via [expr {$row == 0 ? $line_nload : $line_ncopy}]
        rect m1 [expr {$x - 0.35}] [expr {$gate_via - 0.2}] [expr {$x + 0.35}] [expr {$y - 0.64}]
        via 1 $x $gate_via
        if {$gate_net eq "nload" || $row == 1} {
            via 2 $x $gate_via
        } else {
            wire m2 $x $gate_via $x $line_ncopy 0.26
            via 2 $x $line_ncopy
        }
        set drain_net [lindex $copy_role $row $column]
        switch $drain_net {
            nload { set line $line_nload }
            vpass { set line $line_vpass }
            ncopy { set line $line_ncopy }
            IREF { set line $line_copy_out }
        }
        wire m2 $drain $y $drain $line 0.26
        via 2 $drain $line
    }
}

# draw the copy well, its tie and the VDD risers
set well_top [expr {[lindex $copy_rows 1] + 4.3}]
rect nwell 237.0 [expr {[lindex $copy_rows 0] - 1.7}] 277.5 $well_top
set tie_y [expr {$well_top - 0.95}]
ntap 238.0 [expr {$tie_y - 0.25}] 276.5 [expr {$tie_y + 0.25}]
rect m1 276.5 [expr {$tie_y - 0.25}] 281.0 [expr {$tie_y + 0.25}]
foreach x $copy_x {
    set source [expr {$x + 5.19}]
    wire m2 $source [lindex $copy_rows 0] $source $tie_y 0.26
    via 1 $source $tie_y
}
set vdd_riser 280.5
stack 1 4 $vdd_riser $tie_y
wire m4 $vdd_riser $tie_y $vdd_riser $vdd_rail 1.0
wire m4 $vdd_trunk $vdd_rail $vdd_riser $vdd_rail 1.0

# draw the share lines
wire m3 $ntail_riser $line_ntail [expr {[lindex $pair_x 3] - 1.19}] $line_ntail 0.4
wire m3 [lindex $pair_x 0] $line_gate_a $tail_x $line_gate_a 0.4
wire m3 $vshare_x $line_vshare [lindex $pair_x 2] $line_vshare 0.4
wire m3 [expr {[lindex $pair_x 0] + 1.19}] $line_npa [expr {[lindex $pair_x 3] + 1.19}] $line_npa 0.4
wire m3 [expr {[lindex $pair_x 1] + 1.19}] $line_npb [expr {[lindex $share_casc_x 1] - 0.69}] $line_npb 0.4
wire m3 $pass_x $line_vpass [expr {[lindex $copy_x 2] - 5.19}] $line_vpass 0.4
wire m3 [expr {[lindex $copy_x 0] - 5.19}] $line_nload [lindex $copy_x 2] $line_nload 0.4
wire m3 $pass_drain $line_ncopy [lindex $copy_x 2] $line_ncopy 0.4
wire m3 $vcasc_trunk $line_vcasc [lindex $share_casc_x 1] $line_vcasc 0.4
wire m3 [lindex $pedestal_x 1] $line_vgate 256.0 $line_vgate 0.5
wire m2 256.0 $line_gate_a 256.0 $line_vgate 0.26
via 2 256.0 $line_gate_a
via 2 256.0 $line_vgate

# take the copy output round to IREF below the block
set iref_riser 282.0
set copy_out [expr {[lindex $copy_x 1] - 5.19}]
wire m3 $copy_out $line_copy_out $iref_riser $line_copy_out 0.4
stack 3 4 $iref_riser $line_copy_out
wire m4 $iref_riser $line_iref_low $iref_riser $line_copy_out 0.4
stack 3 4 $iref_riser $line_iref_low
wire m3 [expr {$res_x - 17.28}] $line_iref_low $iref_riser $line_iref_low 0.4
wire m2 [expr {$res_x - 17.28}] [expr {$line_iref_low - 0.2}] [expr {$res_x - 17.28}] 0.2 0.3
via 2 [expr {$res_x - 17.28}] $line_iref_low

# place the loop capacitor over the copy, top plate down to vpass
set share_cap_x 258.0
set share_cap_y 75.0
place share_cap filter_cap $share_cap_x $share_cap_y
rect m6 [expr {$share_cap_x - 1.0}] [expr {$line_vpass - 1.0}] [expr {$share_cap_x + 1.0}] [expr {$share_cap_y - 5.0}]
rect m5 [expr {$share_cap_x - 0.7}] [expr {$line_vpass - 0.7}] [expr {$share_cap_x + 0.7}] [expr {$line_vpass + 0.7}]
rect via5 [expr {$share_cap_x - 0.5}] [expr {$line_vpass - 0.5}] [expr {$share_cap_x + 0.5}] [expr {$line_vpass + 0.5}]
via 3 $share_cap_x $line_vpass
via 4 $share_cap_x $line_vpass
set plate_x 268.0
rect m5 [expr {$plate_x - 0.7}] 0.6 [expr {$plate_x + 0.7}] [expr {$share_cap_y - 13.0}]
stack 1 5 $plate_x 1.25

# flatten and drop the generator labels
puts "flattening"
select top cell
flatten tdac
load tdac
select top cell
box values {*}[box values]
erase labels

# label the ports on metal
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin VDD m1 1.5 [expr {$vdd_rail - 0.25}] 3.0 [expr {$vdd_rail + 0.25}] 1
pin VSS m1 $outer_left 1.0 10.0 1.5 2
pin IREF m2 8.57 0.0 8.87 0.6 3
foreach bit {0 1 2 3 4} {
    pin D$bit m3 [expr {$pin_x($bit) - 0.2}] [expr {$top_edge - 0.6}] [expr {$pin_x($bit) + 0.2}] $top_edge [expr {$bit + 4}]
}
pin ISET m2 3.5 [expr {$iset_bar - 0.3}] 5.0 [expr {$iset_bar + 0.3}] 9
foreach name {IB1 IB2} cx $kb_x index {10 11} {
    pin $name m2 [expr {$cx - 0.15}] 0.0 [expr {$cx + 0.15}] 0.6 $index
}

# write the views
select top cell
puts "tdac bounding box [box values] um"
puts "writing $out_dir/tdac.mag and $out_dir/tdac.gds"
gds write $out_dir/tdac_magic.gds
save $out_dir/tdac.mag

# add the rhigh implant layers to the GDS
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Both are copied from the pSD that
# covers the resistor, and EXTBlock also covers its SalBlock, as the kit's own cell draws them.
set marker_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))
body = region(128)
rhigh = db.Region()
for shape in body.each():
    if max(shape.bbox().width(), shape.bbox().height()) < 100 / layout.dbu:
        rhigh.insert(shape)
psd = region(14).interacting(body)
extblock = (psd + region(28).interacting(body)).merged()
top.shapes(layout.layer(7, 0)).insert(region(14).interacting(rhigh))
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(sys.argv[2])
print(f"added EXTBlock over {body.count()} resistor bodies and nSD over {rhigh.count()} rhigh bodies")
}
puts [exec python3 -c $marker_script $out_dir/tdac_magic.gds $out_dir/tdac.gds]
quit -noprompt
