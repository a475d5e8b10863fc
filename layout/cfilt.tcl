# cfilt layout

# 28.4 pF for C1 and for C2 from four units each
set unit 68.7

# TopMetal1 line width, above the 1.64 um TM1.a and wide enough for a 1.9 um TopVia2 pad
set wire 2.0

# Every TopMetal1 line of the other net or of VSS keeps 3.5 um from a top plate,
# wider than the 1.64 um rule, to hold the coupling to each plate down.
set gap 3.5

# Tabs are five line widths wide, so a tab adds little resistance beside its trunk.
set tab [expr {5 * $wire}]

# A TopMetal2 jumper sits this far off its column centre, so the two jumpers
# of one column keep 8 um apart, above the 2 um TM2.b.
set jumper_offset 5.0

# ABBA / BAAB, bottom row first
set rows {{B A A B} {A B B A}}

proc fail {message} {
    puts stderr "cfilt.tcl: $message"
    exit 1
}

# snap to the 5 nm grid
proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# draw a VSS line on TopMetal1 tied to the Metal5 sheet by one row of TopVia1
# The via strip is 1 um wide, above the 0.62 um that Magic needs for one cut,
# and centred in the line.
proc vss_line {x1 y1 x2 y2} {
    rect metal6 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect via5 [expr {$x1 + 0.5}] [expr {$middle - 0.5}] [expr {$x2 - 0.5}] [expr {$middle + 0.5}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect via5 [expr {$middle - 0.5}] [expr {$y1 + 0.5}] [expr {$middle + 0.5}] [expr {$y2 - 0.5}]
    }
}

proc pin {name layer number x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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
set sizes {}
foreach layer {metal5 mimcap mimcc} {
    select top cell
    select area $layer
    dict set sizes $layer [select bbox]
}
set mim [dict get $sizes mimcap]
set mim_w [expr {[lindex $mim 2] - [lindex $mim 0]}]
set mim_l [expr {[lindex $mim 3] - [lindex $mim 1]}]
puts "unit MIM drawn $mim_w um x $mim_l um"
if {abs($mim_w - $unit) > 1e-3 || abs($mim_l - $unit) > 1e-3} {
    fail "unit MIM is $mim_w x $mim_l um, expected $unit um"
}

# take the plate sizes from the generator
set bottom_plate [dict get $sizes metal5]
set top_plate [dict get $sizes mimcc]
set plate_size [expr {[lindex $bottom_plate 2] - [lindex $bottom_plate 0]}]
set plate_in [expr {[lindex $top_plate 0] - [lindex $bottom_plate 0]}]
set plate_out [expr {$plate_size - $plate_in}]
puts "unit Metal5 $plate_size um, top plate inset $plate_in um"

# set the array pitch
# Columns step by the plate and 0.6 um, so that neighbouring top plates keep
# 2.2 um, above the 1.64 um TM1.b. The channel
# between the rows holds, from the bottom: a jumper pad, CA, VSS, CB and a
# jumper pad, each line with its gap.
set pitch_x [expr {$plate_size + 0.6}]
set channel [expr {4 * $gap + 5 * $wire}]
set pitch_y [expr {$plate_out - $plate_in + $channel}]
set origin_x [expr {$wire + $gap - $plate_in}]
set origin_y $origin_x

# place the ABBA / BAAB array
puts "placing 2 x 4 units"
load cfilt_units
select cell unit_0_0
delete
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$origin_x + $column * $pitch_x}]
        set y [expr {$origin_y + $row * $pitch_y}]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $unit_cell
        identify unit_${row}_${column}
    }
}

# flatten into the block
flatten cfilt
load cfilt
cellname delete cfilt_units
cellname delete $unit_cell

set plates_right [expr {$origin_x + 3 * $pitch_x + $plate_out}]
set row0_top [expr {$origin_y + $plate_out}]
set row1_bottom [expr {$origin_y + $pitch_y + $plate_in}]
set plates_top [expr {$origin_y + $pitch_y + $plate_out}]
set right [expr {$plates_right + $gap + $wire}]
set top [expr {$plates_top + $gap + $wire}]

# paint the VSS sheet on Metal5
rect metal5 0 0 $right $top

# set the channel lines
set pad0 $row0_top
set ca_y [expr {$pad0 + $wire + $gap}]
set vss_y [expr {$ca_y + $wire + $gap}]
set cb_y [expr {$vss_y + $wire + $gap}]
set pad1 [expr {$cb_y + $wire + $gap}]

# run both trunks from the west edge, with VSS between them
rect metal6 0 $ca_y $plates_right [expr {$ca_y + $wire}]
rect metal6 0 $cb_y $plates_right [expr {$cb_y + $wire}]
vss_line 0 $vss_y $right [expr {$vss_y + $wire}]

# guard the block edges with VSS, open on the west for the trunks
vss_line 0 0 $right $wire
vss_line 0 [expr {$top - $wire}] $right $top
vss_line [expr {$right - $wire}] 0 $right $top
vss_line 0 0 $wire [expr {$ca_y - $gap}]
vss_line 0 [expr {$cb_y + $wire + $gap}] $wire $top

# join each top plate to its net
# A plate beside its own trunk gets a tab. A plate beside the other trunk gets
# a TopMetal2 jumper that crosses that trunk and the VSS line.
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set net [lindex $rows $row $column]
        set center [expr {$origin_x + $column * $pitch_x + $plate_size / 2.0}]
        if {$row == 0} {
            set edge $row0_top
            set pad_y $pad0
            set near A
        } else {
            set edge $row1_bottom
            set pad_y $pad1
            set near B
        }
        set trunk_y [expr {$net == "A" ? $ca_y : $cb_y}]
        if {$net == $near} {
            set y1 [expr {$row == 0 ? $edge : $trunk_y + $wire}]
            set y2 [expr {$row == 0 ? $trunk_y : $edge}]
            rect metal6 [expr {$center - $tab / 2.0}] $y1 [expr {$center + $tab / 2.0}] $y2
            continue
        }
        set side [expr {$column < 2 ? 1 : -1}]
        set side [expr {$row == 0 ? $side : -$side}]
        set x [expr {$center + $side * $jumper_offset}]
        set x1 [expr {$x - $wire / 2.0}]
        set x2 [expr {$x + $wire / 2.0}]
        rect metal7 $x1 [expr {min($pad_y, $trunk_y)}] $x2 [expr {max($pad_y, $trunk_y) + $wire}]
        rect via6 $x1 $pad_y $x2 [expr {$pad_y + $wire}]
        rect via6 $x1 $trunk_y $x2 [expr {$trunk_y + $wire}]
    }
}

# label the ports on the west edge
pin CA metal6 1 0 $ca_y $wire [expr {$ca_y + $wire}]
pin CB metal6 2 0 $cb_y $wire [expr {$cb_y + $wire}]
pin VSS metal6 3 0 $vss_y $wire [expr {$vss_y + $wire}]

# write the block
select top cell
puts "cfilt bbox (um): [box values]"
save cfilt
gds write cfilt.gds
puts "wrote build/layout/cfilt.mag and build/layout/cfilt.gds"
quit -noprompt
