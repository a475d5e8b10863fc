# cfilt layout

set unit 68.7
set wire 2.0
set tab 10.0
set rows {{B A A B} {A B B A}}

# unit geometry of the cap_cmim generator, Metal5 box at 0,0
set plate_size [expr {$unit + 1.2}]
set plate_in 0.8
set plate_out [expr {$plate_size - $plate_in}]

# array pitch
# TopMetal1 of the other net keeps 3.5 um from each top plate, wider than the
# 1.64 um rule, to hold the CA to CB coupling down.
set gap 3.5
set pitch_x [expr {$plate_size + 0.6}]
set pitch_y [expr {$plate_out - $plate_in + 2 * $gap + $wire}]
set origin_x [expr {$gap + $wire - $plate_in}]
set origin_y $origin_x

proc fail {message} {
    puts stderr "cfilt.tcl: $message"
    exit 1
}

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc label_box {name layer number x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

file mkdir build/layout
cd build/layout

# draw one unit
puts "drawing the cap_cmim unit"
cellname create cfilt_units
load cfilt_units
set params [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $unit l $unit wmax 75 lmax 75 doports 0]]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_0_0 {*}$params
set unit_cell [instance list celldef unit_0_0]

# check the unit size
# The generator clamps w and l to its wmax and lmax and only warns, so both
# the stored parameters and the drawn MIM are read back.
set drawn [cellname list property $unit_cell parameters]
foreach key {w l} {
    if {abs([dict get $drawn $key] - $unit) > 1e-6} {
        fail "unit $key is [dict get $drawn $key] um, expected $unit um"
    }
}
load $unit_cell
select top cell
select area mimcap
set mim [select bbox]
set mim_w [expr {[lindex $mim 2] - [lindex $mim 0]}]
set mim_l [expr {[lindex $mim 3] - [lindex $mim 1]}]
puts "unit MIM drawn $mim_w um x $mim_l um"
if {abs($mim_w - $unit) > 1e-3 || abs($mim_l - $unit) > 1e-3} {
    fail "unit MIM is $mim_w x $mim_l um, expected $unit um"
}

# place the ABBA / BAAB array
puts "placing 2 x 4 units"
load cfilt_units
select cell unit_0_0
delete
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$origin_x + $column * $pitch_x}]
        set y [expr {$origin_y + $row * $pitch_y}]
        box values $x $y $x $y
        getcell $unit_cell
        identify unit_${row}_${column}
    }
}

# flatten into the block
flatten cfilt
load cfilt
cellname delete cfilt_units
cellname delete $unit_cell

set left $origin_x
set bottom $origin_y
set right [expr {$origin_x + 3 * $pitch_x + $plate_size}]
set top [expr {$origin_y + $pitch_y + $plate_size}]

# paint the VSS sheet on Metal5
paint_box metal5 $left $bottom $right $top

# run CA around the left side
set ca_left [expr {$left + $plate_in - $gap - $wire}]
set ca_bottom [expr {$bottom + $plate_in - $gap - $wire}]
set ca_top [expr {$top - $plate_in + $gap + $wire}]
set ca_right [expr {$right - $plate_in}]
paint_box metal6 $ca_left $ca_bottom [expr {$ca_left + $wire}] $ca_top
paint_box metal6 $ca_left $ca_bottom $ca_right [expr {$ca_bottom + $wire}]
paint_box metal6 $ca_left [expr {$ca_top - $wire}] $ca_right $ca_top

# run CB between the rows
set channel_bottom [expr {$bottom + $plate_out + $gap}]
set channel_top [expr {$channel_bottom + $wire}]
set cb_end [expr {$right - $plate_in + $gap + $wire}]
paint_box metal6 [expr {$left + $plate_in}] $channel_bottom $cb_end $channel_top

# join each top plate to its net
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set net [lindex $rows $row $column]
        set center [expr {$origin_x + $column * $pitch_x + $plate_size / 2.0}]
        set y [expr {$origin_y + $row * $pitch_y}]
        set x1 [expr {$center - $tab / 2.0}]
        set x2 [expr {$center + $tab / 2.0}]
        if {$net == "A" && $row == 0} {
            paint_box metal6 $x1 [expr {$ca_bottom + $wire}] $x2 [expr {$y + $plate_in}]
        } elseif {$net == "A"} {
            paint_box metal6 $x1 [expr {$y + $plate_out}] $x2 [expr {$ca_top - $wire}]
        } elseif {$row == 0} {
            paint_box metal6 $x1 $channel_top $x2 [expr {$y + $plate_out}]
        } else {
            paint_box metal6 $x1 [expr {$y + $plate_in}] $x2 $channel_bottom
        }
    }
}

# label the ports
set middle [expr {($bottom + $top) / 2.0}]
label_box CA metal6 1 $ca_left [expr {$middle - 1.0}] [expr {$ca_left + $wire}] [expr {$middle + 1.0}]
label_box CB metal6 2 [expr {$cb_end - $wire}] $channel_bottom $cb_end $channel_top
label_box VSS metal5 3 [expr {$right - 1.0}] [expr {$bottom + $plate_size + 0.2}] \
    $right [expr {$bottom + $pitch_y - 0.2}]

# write the block
select top cell
puts "cfilt bbox (um): [box values]"
save cfilt
gds write cfilt.gds
puts "wrote build/layout/cfilt.mag and build/layout/cfilt.gds"
quit -noprompt
