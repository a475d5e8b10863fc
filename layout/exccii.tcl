# exccii layout

# assign follower half units to the slots of the lower rows
# The upper rows are the point images of these, so M1 to M3 (and M4 to M6) share the array centre.
set follower_units {7 13 16}
set slots_inner {3 2 3 1 2 3 3 2 1 3 2 3 3 2 1 3 2 3}
set slots_outer {2 3 1 2 3 2 1 3 2 3 2 1 3 2 3 1 3 2}

# set follower unit widths and pitches (um)
set fn_unit_w 3.5
set fp_unit_w 1.5
set nmos_pitch 3.0
set pmos_pitch 2.8
set bus_pitch 0.7

# derive the rows, buses and rings from the unit widths
# The NMOS inner rows stand so that their gate bars stay 0.375 um off the array centre, where
# the links across the centre join them. The first bus lies about 0.7 um below the inner rows'
# contact strips and the outer rows' strips 0.55 um below the last bus, room for the stubs' via
# pads on either side. The NMOS channel carries a sixth bus, the cascoded drain of M1.
set fn_inner_y [expr {-0.5 - $fn_unit_w / 2.0}]
set fp_inner_y -1.2
set fn_bus_top [expr {$fn_inner_y - $fn_unit_w / 2.0 - 0.7}]
set fp_bus_top -2.675
set fn_outer_y [expr {$fn_bus_top - 5 * $bus_pitch - 0.575 - $fn_unit_w / 2.0}]
set fp_outer_y [expr {$fp_bus_top - 4 * $bus_pitch - 0.575 - $fp_unit_w / 2.0}]
# Each dummy row sits one unit width plus 1.0 um below its outer row, which keeps 0.18 um of
# poly and metal space to the outer row's gate bar with some margin.
set fn_dummy_y [expr {$fn_outer_y - $fn_unit_w - 1.0}]
set fp_dummy_y [expr {$fp_outer_y - $fp_unit_w - 1.0}]
# The rings (0.5 um taps) clear the dummy rows' gate bars by about 0.45 um, and the NWell
# reaches 0.62 um beyond the n-tap ring.
set fn_ring_y [expr {$fn_unit_w / 2.0 + 0.725 - $fn_dummy_y}]
set fp_ring_y [expr {1.5 - $fp_dummy_y}]
set fp_well_y [expr {$fp_ring_y + 0.5 + 0.62}]

# place the drain trunks and their cascodes
# The trunks stand 13 um clear of the sense block, and the cascodes of the follower drains
# stand in that room, MC3 nearest the sense block so that each sensing line ends on its own.
set sense_right 0.0
set sp_trunk [expr {$sense_right + 14.0}]
set sp2_trunk [expr {$sp_trunk - 1.0}]
set n1d_trunk [expr {$sp2_trunk - 1.0}]
set vcn_x [expr {$sense_right + 2.5}]
set mc3_x [expr {$sense_right + 5.0}]
set mc2_x [expr {$sense_right + 8.0}]
set mc1_x [expr {$sense_right + 9.0}]

# stack the arrays with the cascode gate lines and the x lines between them
# The x lines leave for the west edge on metal3, 0.7 um apart, and the output lines of the
# same nodes lie 0.9 um above and below them, so every pin of node A and node B is together.
set fn_y 0.0
set fn_bottom [expr {$fn_y - $fn_ring_y - 0.5}]
set vbp_y [expr {$fn_bottom - 0.5}]
set vbn_y [expr {$vbp_y - 0.7}]
set x_line [dict create X1 [expr {$fn_bottom - 0.6}] Y [expr {$fn_bottom - 1.3}] X2 [expr {$fn_bottom - 2.0}]]
set fp_y [expr {$fn_bottom - 2.6 - $fp_well_y}]
set z_line [dict create \
    Z2N [expr {[dict get $x_line X1] + 1.8}] Z1N [expr {[dict get $x_line X1] + 0.9}] \
    Z1P [expr {[dict get $x_line X2] - 0.9}] VSS [expr {[dict get $x_line X2] - 1.8}] \
    Z1L [expr {[dict get $x_line X2] - 2.7}] Z2P [expr {[dict get $x_line X2] - 3.6}]]

proc fail {message} {
    puts stderr "exccii.tcl: $message"
    exit 1
}

# snap to the 5 nm grid
proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# draw a via with 0.3 um pads on both metals
proc via {level x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect [lindex $metals $level] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack vias
# The middle metals get 0.3 by 0.5 um pads to meet their minimum area.
proc stack {from to x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

# draw a tap strip with one row of contacts
proc tap {type x1 y1 x2 y2} {
    set diffusion [dict get {p hvpsd n hvnsd} $type]
    set contact [dict get {p hvpsc n hvnsc} $type]
    rect $diffusion $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {min($x1, $x2) + 0.17}] [expr {$middle - 0.08}] [expr {max($x1, $x2) - 0.17}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.08}] [expr {min($y1, $y2) + 0.17}] [expr {$middle + 0.08}] [expr {max($y1, $y2) - 0.17}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

proc ring {type x1 y1 x2 y2 width} {
    tap $type [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}]
    tap $type $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]
    tap $type $x1 [expr {$y1 - $width}] $x2 $y1
    tap $type $x1 $y2 $x2 [expr {$y2 + $width}]
}

# generate each kit device once and place copies by their origin
proc device {key kind params} {
    global cell_of geometry
    set full [dict merge [sg13g2::${kind}_defaults] \
        {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0} $params]
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch_$key {*}$full
    set cell_of($key) [instance list celldef scratch_$key]
    select cell scratch_$key
    delete
    set geometry($key) $full
    check_device $key [dict get {sg13_hv_nmos hvndiff sg13_hv_pmos hvpdiff} $kind]
}

# generate a resistor or capacitor once
proc passive {key kind params} {
    global cell_of
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch_$key {*}[dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    set cell_of($key) [instance list celldef scratch_$key]
    select cell scratch_$key
    delete
}

# The wiring follows the generator's spacing rules, written out in the geometry procs below,
# so the diffusion and gate contact of every generated cell are checked against them.
proc check_device {key diffusion} {
    global cell_of geometry
    set nf [dict get $geometry($key) nf]
    set w [dict get $geometry($key) w]
    set centre [expr {-0.095 * [gate_side $key]}]
    set expected [list [contact_x $key -0.15 0] [expr {$centre - $w / 2.0}] \
        [contact_x $key 0.15 $nf] [expr {$centre + $w / 2.0}] [gate_y $key 0]]
    load $cell_of($key)
    select top cell
    select area $diffusion
    set drawn [select bbox]
    select top cell
    select area polycont
    lassign [select bbox] -> low -> high
    lappend drawn [expr {($low + $high) / 2.0}]
    load exccii_draw
    foreach value $drawn target $expected {
        if {abs($value - $target) > 0.006} {
            fail "device $key is drawn at {$drawn}, the script expects {$expected}"
        }
    }
}

proc place {key x y {orient 0}} {
    global cell_of
    box values 0 0 0 0
    getcell $cell_of($key) $orient child 0 0 parent [um $x] [um $y]
}

# locate contacts, strips and gate contacts of a device
proc contact_x {key x k} {
    global geometry
    set l [dict get $geometry($key) l]
    set nf [dict get $geometry($key) nf]
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc finger_x {key x k} {
    global geometry
    set l [dict get $geometry($key) l]
    set nf [dict get $geometry($key) nf]
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_side {key} {
    global geometry
    return [expr {[dict get $geometry($key) topc] ? 1 : -1}]
}

proc strip_y {key y end} {
    global geometry
    set w [dict get $geometry($key) w]
    set centre [expr {$y - 0.095 * [gate_side $key]}]
    if {$end eq "low"} {
        return [expr {$centre - $w / 2.0 + 0.07}]
    }
    return [expr {$centre + $w / 2.0 - 0.07}]
}

proc gate_y {key y} {
    global geometry
    set w [dict get $geometry($key) w]
    return [expr {$y + [gate_side $key] * ($w / 2.0 + 0.125)}]
}

proc gate_half {key} {
    global geometry
    return [expr {[dict get $geometry($key) l] / 2.0 - 0.02}]
}

# draw a gate bar over a row of gate contacts
proc gate_bar {key y x1 x2} {
    set g [gate_y $key $y]
    set side [gate_side $key]
    rect metal1 $x1 [expr {$g - 0.08 * $side}] $x2 [expr {$g + 0.16 * $side}]
}

# draw half of a point-symmetric array and its image turned by 180 degrees
proc twice {layer x1 y1 x2 y2} {
    global centre_x centre_y
    rect $layer [expr {$centre_x + $x1}] [expr {$centre_y + $y1}] [expr {$centre_x + $x2}] [expr {$centre_y + $y2}]
    rect $layer [expr {$centre_x - $x1}] [expr {$centre_y - $y1}] [expr {$centre_x - $x2}] [expr {$centre_y - $y2}]
}

proc twice_via {x y {to 2}} {
    global centre_x centre_y
    stack 1 $to [expr {$centre_x + $x}] [expr {$centre_y + $y}]
    stack 1 $to [expr {$centre_x - $x}] [expr {$centre_y - $y}]
}

proc twice_place {key x y} {
    global centre_x centre_y
    place $key [expr {$centre_x + $x}] [expr {$centre_y + $y}]
    place $key [expr {$centre_x - $x}] [expr {$centre_y - $y}] 180
}

# find the x of a follower slot
# Both rows sit on one grid half a pitch apart, so the stubs of facing rows interleave.
proc row_x {pitch row slot count} {
    set centre [expr {($count - 1) / 2 + 0.5}]
    set shift [expr {$row == 1 ? $pitch / 4.0 : -$pitch / 4.0}]
    return [expr {$pitch * ($slot - $centre) + $shift}]
}

# size the tap ring around a follower array
proc ring_half {key pitch gap} {
    global slots_outer slots_inner
    set edge 0.0
    foreach row {0 1} count [list [llength $slots_outer] [llength $slots_inner]] {
        foreach slot [list -1 $count] {
            set edge [expr {max($edge, abs([row_x $pitch $row $slot $count]))}]
        }
    }
    return [expr {$edge + [contact_x $key 0 1] + 0.15 + $gap}]
}

# draw a follower array
# Rows 0 and 1 lie below the centre and are drawn again turned about it, each pair of rows
# with its buses in the channel between them.
proc follower_array {spec} {
    global centre_x centre_y slots_inner slots_outer
    dict with spec {}
    set centre_x $x
    set centre_y $y
    set half [gate_half $up]
    set offset [expr {[contact_x $up 0 1]}]

    # place rows 0 and 1 with end dummies
    set counts [list [llength $slots_outer] [llength $slots_inner]]
    foreach row {0 1} key [list $down $up] row_y [list $outer_y $inner_y] count $counts {
        for {set slot -1} {$slot <= $count} {incr slot} {
            set unit_x [row_x $pitch $row $slot $count]
            twice_place $key $unit_x $row_y
            dict set units $row $slot $unit_x
        }
        dict set last $row [expr {$count - 1}]
    }

    # draw gate bars over the active units
    foreach row {0 1} key [list $down $up] row_y [list $outer_y $inner_y] {
        set first [expr {[dict get $units $row 0] - $half}]
        set end [expr {[dict get $units $row [dict get $last $row]] + $half}]
        set g [gate_y $key $row_y]
        set side [gate_side $key]
        twice metal1 $first [expr {$g - 0.08 * $side}] $end [expr {$g + 0.16 * $side}]
        dict set bar_y $row $g
    }

    # join the inner bars across the centre
    set inner_bar [expr {[dict get $bar_y 1] + 0.16}]
    foreach link_x {0.0 12.0} {
        twice metal1 [expr {$link_x - 0.15}] $inner_bar [expr {$link_x + 0.15}] [expr {-$inner_bar}]
    }

    # draw the channel buses
    set bus_y {}
    set index 0
    foreach net $buses {
        dict set bus_y $net [expr {$bus_top - $index * $bus_pitch}]
        incr index
    }
    set span_left [expr {min([dict get $units 0 0], [dict get $units 1 0]) - $offset - 0.15}]
    set span_right [expr {max([dict get $units 0 [dict get $last 0]], [dict get $units 1 [dict get $last 1]]) + $offset + 0.15}]
    foreach net $buses {
        set yb [dict get $bus_y $net]
        twice [expr {$net in $upper ? "metal3" : "metal2"}] $span_left [expr {$yb - 0.15}] $span_right [expr {$yb + 0.15}]
    }

    # run stubs to the buses, diode drains to the bar
    foreach row {0 1} key [list $down $up] row_y [list $outer_y $inner_y] slots [list $slots_outer $slots_inner] {
        set toward [expr {$row == 1 ? "low" : "high"}]
        set away [expr {$row == 1 ? "high" : "low"}]
        set strip_end [strip_y $key $row_y $toward]
        set strip_back [strip_y $key $row_y $away]
        set g [dict get $bar_y $row]
        for {set slot 0} {$slot < [llength $slots]} {incr slot} {
            set unit [lindex $slots $slot]
            set unit_x [dict get $units $row $slot]
            set drain_x [expr {$unit_x - $offset}]
            set source_x [expr {$unit_x + $offset}]
            foreach terminal_x [list $drain_x $source_x] net [list [lindex $drains $unit-1] [lindex $sources $unit-1]] {
                if {$net eq "bar"} {
                    twice metal1 [expr {$terminal_x - 0.13}] $strip_back [expr {$terminal_x + 0.13}] $g
                    continue
                }
                set yb [dict get $bus_y $net]
                set stub_end [expr {$row == 1 ? $yb - 0.15 : $yb + 0.15}]
                twice metal1 [expr {$terminal_x - 0.13}] $strip_end [expr {$terminal_x + 0.13}] $stub_end
                twice_via $terminal_x $yb [expr {$net in $upper ? 3 : 2}]
            }
        }
    }

    # tie dummy gates, drains and sources to the ring
    foreach row {0 1} key [list $down $up] row_y [list $outer_y $inner_y] {
        set toward [expr {$row == 1 ? "low" : "high"}]
        set away [expr {$row == 1 ? "high" : "low"}]
        set strip_end [strip_y $key $row_y $toward]
        set strip_back [strip_y $key $row_y $away]
        set g [gate_y $key $row_y]
        set side [gate_side $key]
        set strap_far [expr {$strip_end + ($row == 1 ? 0.26 : -0.26)}]
        foreach slot [list -1 [expr {[dict get $last $row] + 1}]] outward {-1 1} {
            set unit_x [dict get $units $row $slot]
            set outer_x [expr {$unit_x + $outward * $offset}]
            twice metal1 [expr {$outward * $ring_x}] [expr {$g - 0.08 * $side}] [expr {$unit_x - $outward * $half}] [expr {$g + 0.16 * $side}]
            twice metal1 [expr {$outer_x - 0.13}] $strip_back [expr {$outer_x + 0.13}] $g
            twice metal1 [expr {$unit_x - $offset - 0.13}] $strip_end [expr {$unit_x + $offset + 0.13}] $strap_far
        }
    }

    # place a dummy row outside each outer row, every terminal on the ring
    set count [llength $slots_outer]
    set g [gate_y $down $dummy_y]
    twice metal1 [expr {-$ring_x}] [expr {$g - 0.16}] $ring_x [expr {$g + 0.08}]
    for {set slot -1} {$slot <= $count} {incr slot} {
        set unit_x [row_x $pitch 0 $slot $count]
        twice_place $down $unit_x $dummy_y
        foreach terminal_x [list [expr {$unit_x - $offset}] [expr {$unit_x + $offset}]] {
            twice metal1 [expr {$terminal_x - 0.13}] [strip_y $down $dummy_y low] [expr {$terminal_x + 0.13}] $g
        }
    }

    # draw the tap ring
    ring $tap [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}] 0.5

    return [dict create bus_y $bus_y bar_y $bar_y units $units last $last span [list $span_left $span_right]]
}

# pack groups leftwards from a right edge
proc pack {right groups} {
    global geometry
    set centres {}
    set x $right
    set gap 0.9
    foreach group [lreverse $groups] {
        set key [lindex $group 0]
        set l [dict get $geometry($key) l]
        set nf [dict get $geometry($key) nf]
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x - $gap - $half}]
        lappend centres $x
        set x [expr {$x - $half}]
        # a joined group shares the diffusion of the one to its left, contacts 0.34 um apart
        set gap [expr {[lindex $group 5] eq "joined" ? 0.04 : 0.9}]
    }
    return [lreverse $centres]
}

# draw a sense block
# A block holds a main row of mirror groups, two wiring levels and a cascode row. dir is 1
# where the main row lies above the channel (PMOS) and -1 where it lies below (NMOS).
# A group lists its device, the net of each contact, its gate, its lift, its dummy fingers,
# whether it shares the diffusion of the group to its left, and its cascodes (source, drain
# and offset from the group centre). Every row has a dummy finger at each end and its diode
# in the middle, and the 0.9 copies share the diffusion of their mirror.
proc sense_block {spec} {
    global geometry
    dict with spec {}
    set toward [expr {$dir > 0 ? "low" : "high"}]
    set away [expr {$dir > 0 ? "high" : "low"}]

    # place the main row and its supply strips
    set centres [pack $right $groups]
    set bars {}
    set tap_near [expr {$tap_y - $dir * 0.25}]
    set diffusion [expr {$dir > 0 ? "hvpdiff" : "hvndiff"}]
    foreach group $groups centre $centres {
        lassign $group key nets gate lift dummies joined
        set y [expr {$main_y + $lift}]
        place $key $centre $y
        set nf [dict get $geometry($key) nf]
        set half [gate_half $key]
        set g [gate_y $key $y]
        set active [lmap k [lsearch -all $nets *] {expr {$k < $nf && $k ni $dummies ? $k : [continue]}}]
        dict lappend bars $gate [expr {[finger_x $key $centre [lindex $active 0]] - $half}] \
            [expr {[finger_x $key $centre [lindex $active end]] + $half}]
        dict set bar_y $gate $g
        foreach net $nets k [lsearch -all $nets *] {
            set cx [contact_x $key $centre $k]
            if {$net eq $supply} {
                vwire metal1 $cx [strip_y $key $y $away] $tap_near 0.26
            } else {
                set via_y [expr {[strip_y $key $y $toward] + 0.15 * $dir}]
                via 1 $cx $via_y
                dict lappend drops $net [list $cx $via_y]
            }
        }

        # tie each dummy finger's gate to the supply contact beside it
        foreach k $dummies {
            set outer_x [contact_x $key $centre [expr {$k == 0 ? 0 : $nf}]]
            set fx [finger_x $key $centre $k]
            rect metal1 [expr {min($outer_x - 0.13, $fx - $half)}] [expr {$g - 0.16 * $dir}] \
                [expr {max($outer_x + 0.13, $fx + $half)}] [expr {$g + 0.08 * $dir}]
            vwire metal1 $outer_x $g [strip_y $key $y $toward] 0.26
        }

        # bridge the diffusion and the supply strips to the group on the left
        if {$joined eq "joined"} {
            set first_x [contact_x $key $centre 0]
            set w [dict get $geometry($key) w]
            set middle [expr {$y - 0.095 * [gate_side $key]}]
            rect $diffusion [expr {$first_x - 0.34 + 0.15}] [expr {$middle - $w / 2.0}] [expr {$first_x - 0.15}] [expr {$middle + $w / 2.0}]
            rect metal1 [expr {$first_x - 0.34 - 0.13}] [strip_y $key $y $toward] [expr {$first_x + 0.13}] $tap_near
        }
    }

    # draw one gate bar per mirror
    foreach {gate spans} $bars {
        set x1 [tcl::mathfunc::min {*}$spans]
        set x2 [tcl::mathfunc::max {*}$spans]
        set g [dict get $bar_y $gate]
        rect metal1 $x1 [expr {$g - 0.16 * $dir}] $x2 [expr {$g + 0.08 * $dir}]
        dict set bar_span $gate [list $x1 $x2]
    }

    # draw the supply tap
    set row_left [expr {[lindex $centres 0] - 6.0}]
    tap $tap $row_left [expr {$tap_y - 0.25}] [expr {$right + 0.3}] [expr {$tap_y + 0.25}]

    # place each group's cascodes beside its main row and wire them to the drains
    # A single drain drops on metal2 onto its cascode's source and jogs at most 0.64 um beside
    # it. A net with two drains joins them on metal3 at the join level. The levels sit 0.66 and
    # 1.36 um from the gate bar, clear of it and of the stacks on it.
    set casc_toward [expr {$dir > 0 ? "high" : "low"}]
    set line_y [expr {[dict get $bar_y [lindex $groups 0 2]] - 0.66 * $dir}]
    set join_y [expr {$line_y - 0.7 * $dir}]
    set first ""
    foreach group $groups centre $centres {
        foreach column [lindex $group 6] {
            lassign $column source drain dx
            set cx [expr {$centre + $dx}]
            place $cascode $cx $casc_y
            set start [strip_y $cascode $casc_y $casc_toward]
            set source_y [expr {$start - 0.15 * $dir}]
            via 1 $cx $source_y
            set pins [dict get $drops $source]
            if {[llength $pins] == 1} {
                lassign [lindex $pins 0] x y
                vwire metal2 $x $y $source_y
                rect metal2 [expr {min($x, $cx) - 0.15}] [expr {$source_y - 0.15}] [expr {max($x, $cx) + 0.15}] [expr {$source_y + 0.15}]
            } else {
                set xs [list $cx]
                foreach pin $pins {
                    lassign $pin x y
                    vwire metal2 $x $y $join_y
                    via 2 $x $join_y
                    lappend xs $x
                }
                via 2 $cx $join_y
                vwire metal2 $cx $join_y $source_y
                hwire metal3 $join_y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            }

            # link diode drains up to their bar
            foreach k {0 2} {
                set drain_x [contact_x $cascode $cx $k]
                if {[dict exists $bar_y $drain]} {
                    lassign [dict get $bar_span $drain] x1 x2
                    if {$drain_x - 0.13 > $x1 && $drain_x + 0.13 < $x2} {
                        vwire metal1 $drain_x $start [dict get $bar_y $drain] 0.26
                    }
                }
            }

            # run the second sensing line from its diode's link to its trunk
            if {$drain eq $gate_line} {
                set drain_x [contact_x $cascode $cx 2]
                stack 1 3 $drain_x $line_y
                hwire metal3 $line_y $drain_x [expr {$trunk_x + 0.15}]
                via 2 $trunk_x $line_y
            }
            dict set column_x $drain $cx
            if {$first eq ""} {
                set first $cx
            }
        }
    }
    gate_bar $cascode $casc_y [expr {[finger_x $cascode $first 0] - [gate_half $cascode]}] \
        [expr {[finger_x $cascode $cx 1] + [gate_half $cascode]}]
    return [dict create column_x $column_x bar_y $bar_y centres $centres row_left $row_left]
}

# start from an empty work cell
# load would read an exccii_draw.mag left on disk and draw over it, so any such file goes first.
file mkdir build/layout
cd build/layout
file delete -force exccii_draw.mag
box values 0 0 0 0
load exccii_draw
snap internal

# generate the follower devices
puts "generating devices"
device fn_up sg13_hv_nmos [list w $fn_unit_w l 2 nf 1 topc 1 botc 0]
device fn_down sg13_hv_nmos [list w $fn_unit_w l 2 nf 1 topc 0 botc 1]
device fp_up sg13_hv_pmos [list w $fp_unit_w l 0.5 nf 1 topc 1 botc 0]
device fp_down sg13_hv_pmos [list w $fp_unit_w l 0.5 nf 1 topc 0 botc 1]

# check the unit counts
foreach unit {1 2 3} total $follower_units {
    set count 0
    foreach slot [concat $slots_inner $slots_outer] {
        if {$slot == $unit} {
            incr count
        }
    }
    if {$count != $total} {
        fail "follower $unit has $count half units in each half, expected $total"
    }
}

# size the arrays from the slot counts
set fn_ring_x [ring_half fn_up $nmos_pitch 0.41]
set fp_ring_x [ring_half fp_up $pmos_pitch 0.61]
set fn_x [expr {$sp_trunk + 1.5 + $fn_ring_x}]
set fp_x $fn_x

# draw the NMOS followers M1 to M3
# The drain buses run on metal3, a layer above the other buses and the stubs that cross
# them, which takes about a fifth off each sensing line's wiring capacitance.
puts "drawing the NMOS followers"
set fn [follower_array [dict create x $fn_x y $fn_y up fn_up down fn_down pitch $nmos_pitch \
    inner_y $fn_inner_y outer_y $fn_outer_y dummy_y $fn_dummy_y bus_top $fn_bus_top bus_pitch $bus_pitch \
    buses {X1 d2 Y d3 X2 n1d} upper {d2 d3} drains {n1d d2 d3} sources {Y X1 X2} \
    tap p ring_x $fn_ring_x ring_y $fn_ring_y]]

# draw the PMOS followers M4 to M6 in the Y well
puts "drawing the PMOS followers"
set fp [follower_array [dict create x $fp_x y $fp_y up fp_up down fp_down pitch $pmos_pitch \
    inner_y $fp_inner_y outer_y $fp_outer_y dummy_y $fp_dummy_y bus_top $fp_bus_top bus_pitch $bus_pitch \
    buses {X1 sn1 Y sn2 X2} upper {sn1 sn2} drains {bar sn1 sn2} sources {Y X1 X2} \
    tap n ring_x $fp_ring_x ring_y $fp_ring_y]]
set fp_well_x [expr {$fp_ring_x + 0.5 + 0.62}]
rect nwell [expr {$fp_x - $fp_well_x}] [expr {$fp_y - $fp_well_y}] [expr {$fp_x + $fp_well_x}] [expr {$fp_y + $fp_well_y}]

# generate the sense devices
device pm_row10 sg13_hv_pmos {w 4 l 1 nf 10 topc 0 botc 1}
device pm_row6 sg13_hv_pmos {w 4 l 1 nf 6 topc 0 botc 1}
device pm_row5 sg13_hv_pmos {w 4 l 1 nf 5 topc 0 botc 1}
device pm_copy3 sg13_hv_pmos {w 3.6 l 1 nf 3 topc 0 botc 1}
device pm_cascode sg13_hv_pmos {w 4 l 1 nf 2 topc 0 botc 1}
device nm_row10 sg13_hv_nmos {w 2 l 1 nf 10 topc 1 botc 0}
device nm_row6 sg13_hv_nmos {w 2 l 1 nf 6 topc 1 botc 0}
device nm_row5 sg13_hv_nmos {w 2 l 1 nf 5 topc 1 botc 0}
device nm_copy3 sg13_hv_nmos {w 1.8 l 1 nf 3 topc 1 botc 0}
device nm_cascode sg13_hv_nmos {w 2 l 1 nf 2 topc 1 botc 0}

# set the sense row positions
# Each main row and its cascode row are apart by the gate bars and the two wiring levels. The
# PMOS rows face the NMOS followers and the NMOS rows face the PMOS followers, so that each
# first sensing bar lies within its trunk.
set p_main_y 3.8
set p_cascode_y -3.5
set n_main_y [expr {$fp_y - 2.8}]
set n_cascode_y [expr {$n_main_y + 5.5}]

puts "drawing the PMOS sense lines"
set sense_p [sense_block [dict create dir 1 right $sense_right main_y $p_main_y supply VDD tap n \
    tap_y [expr {$p_main_y + 2.095 + 0.75}] \
    groups {
        {pm_row6 {VDD z2n_p VDD q2_s VDD z2n_p VDD} q2 0.0 {0 5} {} {{q2_s q2 0.0} {z2n_p Z2N 3.4}}}
        {pm_row6 {VDD z1n_p VDD q1_s VDD z1n_p VDD} q1 0.0 {0 5} {} {{q1_s q1 0.0} {z1n_p Z1N 3.4}}}
        {pm_row5 {VDD VDD r2_p VDD sp2_s VDD} sp2 0.0 {0} {} {{r2_p r2 -1.33} {sp2_s sp2 2.07}}}
        {pm_copy3 {VDD z2p_p VDD VDD} sp2 -0.2 {2} joined {{z2p_p Z2P -0.39}}}
        {pm_row10 {VDD r1_p VDD z1p_p VDD sp1_s VDD z1l_p VDD r1_p VDD} sp1 0.0 {0 9} {}
            {{r1_p r1 -6.8} {z1p_p Z1P -3.4} {sp1_s sp1 0.0} {z1l_p Z1L 3.4}}}
    } \
    cascode pm_cascode casc_y $p_cascode_y gate_line sp2 trunk_x $mc3_x]]

puts "drawing the NMOS sense lines"
set sense_n [sense_block [dict create dir -1 right [expr {$sense_right + 2.1}] main_y $n_main_y supply VSS tap p \
    tap_y [expr {$n_main_y - 0.095 - 1.0 - 0.75}] \
    groups {
        {nm_row6 {VSS z2n_n VSS r2_s VSS z2n_n VSS} r2 0.0 {0 5} {} {{r2_s r2 0.0} {z2n_n Z2N 3.4}}}
        {nm_row6 {VSS z1n_n VSS r1_s VSS z1n_n VSS} r1 0.0 {0 5} {} {{r1_s r1 0.0} {z1n_n Z1N 3.4}}}
        {nm_row5 {VSS VSS q2_n VSS sn2_s VSS} sn2 0.0 {0} {} {{q2_n q2 -1.33} {sn2_s sn2 2.07}}}
        {nm_copy3 {VSS z2p_n VSS VSS} sn2 0.1 {2} joined {{z2p_n Z2P -0.39}}}
        {nm_row10 {VSS q1_n VSS z1p_n VSS sn1_s VSS z1l_n VSS q1_n VSS} sn1 0.0 {0 9} {}
            {{q1_n q1 -6.8} {z1p_n Z1P -3.4} {sn1_s sn1 0.0} {z1l_n Z1L 3.4}}}
    } \
    cascode nm_cascode casc_y $n_cascode_y gate_line sn2 trunk_x $sp2_trunk]]

# draw the sense PMOS well
rect nwell [expr {[dict get $sense_p row_left] - 0.62}] [expr {$p_cascode_y + 0.095 - 2.0 - 0.62}] 0.92 [expr {$p_main_y + 2.095 + 1.0 + 0.62}]

# join cascode drains, run the outputs and cross lines along the channel
# Each cascode's two drains are joined beside its own row and one strap runs from the column
# centre to the net's line. P and N columns sit 2.1 um apart, so their straps never meet.
puts "drawing the output channel"
set west [expr {min([dict get $sense_p row_left], [dict get $sense_n row_left]) - 0.62}]
set left_edge [expr {$west - 0.5}]
set p_drain_via [expr {[strip_y pm_cascode $p_cascode_y low] + 0.15}]
set n_drain_via [expr {[strip_y nm_cascode $n_cascode_y high] - 0.15}]
set p_join [expr {[gate_y pm_cascode $p_cascode_y] - 0.16 - 0.45}]
set n_join [expr {[gate_y nm_cascode $n_cascode_y] + 0.16 + 0.45}]
set cross_y [dict get $z_line Z2N]
foreach net {r1 q1 r2 q2} {
    set cross_y [expr {$cross_y + 0.9}]
    dict set z_line $net $cross_y
}
foreach sense [list $sense_p $sense_n] drain_via [list $p_drain_via $n_drain_via] join [list $p_join $n_join] {
    foreach {net cx} [dict get $sense column_x] {
        if {![dict exists $z_line $net]} {
            continue
        }
        foreach dx {-1.38 1.38} {
            via 1 [expr {$cx + $dx}] $drain_via
            vwire metal2 [expr {$cx + $dx}] $drain_via $join
        }
        hwire metal2 $join [expr {$cx - 1.53}] [expr {$cx + 1.53}]
        set zy [dict get $z_line $net]
        vwire metal2 $cx $join $zy
        via 2 $cx $zy
        dict lappend line_x $net $cx
    }
}
foreach {net xs} $line_x {
    set zy [dict get $z_line $net]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$net in {q1 q2 r1 r2}} {
        hwire metal3 $zy [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $right
        continue
    }
    hwire metal3 $zy $left_edge $right
    dict set port_at $net [list metal3 $left_edge [expr {$zy - 0.15}] [expr {$left_edge + 0.6}] [expr {$zy + 0.15}]]
}

# join the first sensing lines' bars to their trunks
# The bar stops short of the end dummy, so a stack on the bar beside the last supply contact
# takes the line over the dummy on metal3.
foreach sense [list $sense_p $sense_n] net {sp1 sn1} key {pm_row10 nm_row10} end [list $mc2_x $sp_trunk] {
    set g [expr {[dict get $sense bar_y $net] + ($net eq "sp1" ? -0.04 : 0.04)}]
    set bar_end [contact_x $key [lindex [dict get $sense centres] end] 8]
    stack 1 3 $bar_end $g
    hwire metal3 $g $bar_end [expr {$end + 0.15}]
}

# run the cascode gate lines out between the arrays
set vbp_bar [gate_y pm_cascode $p_cascode_y]
set vbn_bar [gate_y nm_cascode $n_cascode_y]
rect metal1 [dict get $sense_p column_x Z1L] [expr {$vbp_bar - 0.16}] 0.55 [expr {$vbp_bar + 0.08}]
vwire metal1 0.4 [expr {$vbp_bar + 0.08}] [expr {$vbp_y - 0.15}]
rect metal1 [dict get $sense_n column_x Z1L] [expr {$vbn_bar - 0.08}] 1.15 [expr {$vbn_bar + 0.16}]
vwire metal1 1.0 [expr {$vbn_bar - 0.08}] [expr {$vbn_y + 0.15}]

# draw the sensing line trunks
puts "drawing the sensing line trunks"
foreach block [list $fn $fp] bx [list $fn_x $fp_x] by [list $fn_y $fp_y] first {d2 sn1} second {d3 sn2} \
        bar [list [dict get $sense_p bar_y sp1] [dict get $sense_n bar_y sn1]] {
    set bus_y [dict get $block bus_y]
    lassign [dict get $block span] span_left span_right
    set ends [list [expr {$bx + $span_left}] [expr {$bx - $span_right}]]
    set y1 [expr {$by + [dict get $bus_y $first]}]
    set y2 [expr {$by + [dict get $bus_y $second]}]
    foreach yb [list $y1 [expr {2 * $by - $y1}]] end $ends {
        hwire metal3 $yb $sp_trunk $end
    }
    vwire metal3 $sp_trunk $y1 [expr {2 * $by - $y1}]
    foreach yb [list $y2 [expr {2 * $by - $y2}]] end $ends {
        hwire metal3 $yb $sp2_trunk $end
        via 2 $sp2_trunk $yb
    }
    vwire metal2 $sp2_trunk [expr {$y2 - 0.15}] [expr {2 * $by - $y2 + 0.15}]
}

# draw the drain cascodes MC1 to MC3
# MC2 stands above the sensing lines, MC3 and MC1 below them on one gate bar. Each sensing
# line ends on a middle drain contact, so it carries one drain strip and no follower drain.
puts "drawing the drain cascodes"
device nc_x1 sg13_hv_nmos {w 6.5 l 0.5 nf 2 topc 1 botc 0}
device nc_x2 sg13_hv_nmos {w 8 l 0.5 nf 2 topc 0 botc 1}
device nc_n1 sg13_hv_nmos {w 7 l 0.5 nf 1 topc 0 botc 1}
set sp1_y [expr {[dict get $sense_p bar_y sp1] - 0.04}]
set sp2_y [expr {[dict get $sense_p bar_y q2] - 0.66}]
# Each diffusion keeps 0.7 um from the sensing line next to it, room for the drain's via pads.
set mc2_y [expr {$sp1_y + 0.7 + 0.095 + 3.25}]
set mc3_y [expr {$sp2_y - 0.7 - 0.095 - 4.0}]
set mc1_y [expr {$mc3_y - 0.5}]
place nc_x1 $mc2_x $mc2_y
place nc_x2 $mc3_x $mc3_y
place nc_n1 $mc1_x $mc1_y

# join the sensing lines to the middle drains
vwire metal1 $mc2_x $sp1_y [strip_y nc_x1 $mc2_y low] 0.26
stack 1 3 $mc2_x $sp1_y
vwire metal1 $mc3_x [strip_y nc_x2 $mc3_y high] $sp2_y 0.26
stack 1 3 $mc3_x $sp2_y

# join the outer sources to the d2 and d3 trunks on metal3
set d2_y [expr {[strip_y nc_x1 $mc2_y low] + 0.5}]
set d3_y [expr {[strip_y nc_x2 $mc3_y high] - 0.5}]
foreach k {0 2} {
    stack 1 3 [contact_x nc_x1 $mc2_x $k] $d2_y
    stack 1 3 [contact_x nc_x2 $mc3_x $k] $d3_y
}
hwire metal3 $d2_y [expr {[contact_x nc_x1 $mc2_x 0] - 0.15}] [expr {$sp_trunk + 0.15}]
hwire metal3 $d3_y [expr {[contact_x nc_x2 $mc3_x 0] - 0.15}] [expr {$sp2_trunk + 0.15}]
via 2 $sp2_trunk $d3_y

# run the n1d buses to a trunk and MC1's source
set n1d_bus [dict get $fn bus_y n1d]
lassign [dict get $fn span] span_left span_right
foreach yb [list [expr {$fn_y + $n1d_bus}] [expr {$fn_y - $n1d_bus}]] end [list [expr {$fn_x + $span_left}] [expr {$fn_x - $span_right}]] {
    hwire metal2 $yb [expr {$n1d_trunk - 0.15}] $end
}
vwire metal2 $n1d_trunk [expr {$fn_y + $n1d_bus - 0.15}] [expr {$fn_y - $n1d_bus + 0.15}]
set n1d_y [expr {$mc1_y + 0.095}]
via 1 [contact_x nc_n1 $mc1_x 1] $n1d_y
hwire metal2 $n1d_y [contact_x nc_n1 $mc1_x 1] $n1d_trunk

# run MC1's drain to the west end of the lower outer gate bar
set n1_bar [expr {$fn_y + [dict get $fn bar_y 0] - 0.04}]
set n1_end [expr {$fn_x + [dict get $fn units 0 0] - [gate_half fn_down] + 0.15}]
set n1_top [expr {[strip_y nc_n1 $mc1_y high] - 0.15}]
set mc1_drain [contact_x nc_n1 $mc1_x 0]
via 1 $mc1_drain $n1_top
vwire metal2 $mc1_drain $n1_top $n1_bar
hwire metal2 $n1_bar [expr {$mc1_drain - 0.15}] $n1_end
via 1 $n1_end $n1_bar

# draw the VCN bars and run VCN to the west edge
# The line runs one pitch below the last cross line of the output channel.
set vcn_y [expr {[dict get $z_line q2] + 0.9}]
set top_bar [gate_y nc_x1 $mc2_y]
set low_bar [gate_y nc_x2 $mc3_y]
gate_bar nc_x1 $mc2_y [expr {$vcn_x - 0.15}] [expr {[finger_x nc_x1 $mc2_x 1] + [gate_half nc_x1]}]
gate_bar nc_x2 $mc3_y [expr {$vcn_x - 0.15}] [expr {[finger_x nc_n1 $mc1_x 0] + [gate_half nc_n1]}]
via 1 $vcn_x [expr {$top_bar + 0.04}]
via 1 $vcn_x [expr {$low_bar - 0.04}]
vwire metal2 $vcn_x $vcn_y [expr {$top_bar + 0.19}]
via 2 $vcn_x $vcn_y
hwire metal3 $vcn_y $left_edge [expr {$vcn_x + 0.15}]
dict set port_at VCN [list metal3 $left_edge [expr {$vcn_y - 0.15}] [expr {$left_edge + 0.6}] [expr {$vcn_y + 0.15}]]

# draw the x, y and gate trunks
puts "drawing the terminal trunks"
set trunk_left [expr {$fn_x + max($fn_ring_x, $fp_ring_x) + 1.5}]
set trunk_x [list X1 $trunk_left Y [expr {$trunk_left + 0.8}] X2 [expr {$trunk_left + 1.6}]]
set gate_trunk [expr {$trunk_left + 2.4}]
foreach block [list $fn $fp] bx [list $fn_x $fp_x] by [list $fn_y $fp_y] {
    set bus_y [dict get $block bus_y]
    lassign [dict get $block span] span_left span_right
    foreach {net tx} $trunk_x {
        set yb [dict get $bus_y $net]
        foreach y [list [expr {$by + $yb}] [expr {$by - $yb}]] end [list [expr {$bx + $span_right}] [expr {$bx - $span_left}]] {
            hwire metal2 $y $end $tx
            via 2 $tx $y
            dict lappend trunk_span $net $y
        }
    }
}
foreach {net tx} $trunk_x {
    set ys [dict get $trunk_span $net]
    vwire metal3 $tx [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# run the x lines to the west edge
# Y and X2 cross the trunks to their left on metal2 and rise to metal3 beyond them.
foreach {net tx} $trunk_x {
    set y [dict get $x_line $net]
    set turn [expr {$trunk_left - 0.6}]
    via 2 $tx $y
    hwire metal2 $y $turn $tx
    via 2 $turn $y
    hwire metal3 $y $left_edge $turn
    dict set port_at $net [list metal3 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.6}] [expr {$y + 0.15}]]
}

# tie the PMOS follower well to Y
foreach y [list [expr {$fp_y + [dict get $fp bus_y Y]}] [expr {$fp_y - [dict get $fp bus_y Y]}]] {
    via 1 [expr {$fp_x + $fp_ring_x + 0.25}] $y
}

# run the follower gate bars out to the gate trunk
foreach block [list $fn $fp] bx [list $fn_x $fp_x] by [list $fn_y $fp_y] up {fn_up fp_up} down {fn_down fp_down} {
    set units [dict get $block units]
    set half [gate_half $up]
    set outer_end [expr {[dict get $units 0 [dict get $block last 0]] + $half - 0.15}]
    set inner_end [expr {[dict get $units 1 [dict get $block last 1]] + $half - 0.15}]
    set outer_bar [expr {[dict get $block bar_y 0] - 0.04}]
    set inner_bar [expr {[dict get $block bar_y 1] + 0.04}]
    set ends [list $outer_end $outer_bar $inner_end $inner_bar [expr {-[dict get $units 0 0] + $half - 0.15}] [expr {-$outer_bar}]]
    set ys {}
    foreach {ex ey} $ends {
        via 1 [expr {$bx + $ex}] [expr {$by + $ey}]
        hwire metal2 [expr {$by + $ey}] [expr {$bx + $ex}] $gate_trunk
        via 2 $gate_trunk [expr {$by + $ey}]
        lappend ys [expr {$by + $ey}]
    }
    dict set gate_span $up $ys
}

# place the bias and input branch beside the gate trunk
puts "drawing the bias rows"
device pb_iset sg13_hv_pmos {w 8 l 2 nf 4 topc 0 botc 1}
device pb_vbn sg13_hv_pmos {w 2 l 2 nf 1 topc 0 botc 1}
device pb_cascode sg13_hv_pmos {w 4 l 1 nf 1 topc 0 botc 1}
device pb_iset_cascode sg13_hv_pmos {w 4 l 1 nf 2 topc 0 botc 1}
device pb_diode sg13_hv_pmos {w 1 l 1 nf 1 topc 0 botc 1}
device pb_long sg13_hv_pmos {w 1 l 10 nf 1 topc 1 botc 0}
device nb_long sg13_hv_nmos {w 0.5 l 10 nf 1 topc 0 botc 1}
device nb_diode sg13_hv_nmos {w 0.5 l 1 nf 1 topc 1 botc 0}
device nb_cascode sg13_hv_nmos {w 2 l 1 nf 1 topc 1 botc 0}
device nb_input sg13_hv_nmos {w 4 l 2 nf 2 topc 1 botc 0}
set bias_x [expr {$gate_trunk + 0.6}]

proc bx {dx} {
    global bias_x
    return [um [expr {$bias_x + $dx}]]
}

# place MPI, MPS and MPB1 in one diffusion, MPBN beside it
# The ISET row starts 10.5 um from the gate trunk, which leaves room for the n1 and n4 stacks
# and the vbp and vbn drops. MPBN stands 0.9 um of diffusion space beyond it, 3 um lower.
set iset_x [bx 10.5]
set iset_y 4.305
set vbn_source_y [expr {$iset_y - 3.0}]
set vbn_x [expr {[contact_x pb_iset $iset_x 4] + 0.15 + 0.9 + [contact_x pb_vbn 0 1] + 0.15}]
place pb_iset $iset_x $iset_y
place pb_vbn $vbn_x $vbn_source_y
set iset_g [gate_y pb_iset $iset_y]

# cut the ISET bar into MPI, MPS and MPB1 pieces
# MPI, MPB1 and MPBN take their gates from the filtered iset_f and MPS from ISET. The kit gives
# each finger its own gate contact, so the bar is cut between fingers 0 and 1 and 2 and 3. The
# MPB1 piece runs east over MPBN to the iset_f riser, 2.4 um clear of the VSS strap at bx 25.6.
set iset_half [gate_half pb_iset]
set filter_riser [bx 28.0]
foreach {first last x2} [list 0 0 "" 1 2 "" 3 3 [expr {$filter_riser + 0.15}]] {
    set x1 [expr {[finger_x pb_iset $iset_x $first] - $iset_half}]
    if {$x2 eq ""} {
        set x2 [expr {[finger_x pb_iset $iset_x $last] + $iset_half}]
    }
    rect metal1 $x1 [expr {$iset_g - 0.16}] $x2 [expr {$iset_g + 0.08}]
}

# join the iset_f pieces over the MPS piece
set hop_y [expr {$iset_g - 0.04}]
foreach k {0 3} {
    stack 1 3 [finger_x pb_iset $iset_x $k] $hop_y
}
hwire metal3 $hop_y [finger_x pb_iset $iset_x 0] [finger_x pb_iset $iset_x 3]
tap n [bx 2.0] 8.9 [bx 19.5] 9.4
foreach k {1 3} {
    vwire metal1 [contact_x pb_iset $iset_x $k] [strip_y pb_iset $iset_y high] 8.9 0.26
}
vwire metal1 [contact_x pb_vbn $vbn_x 0] [strip_y pb_vbn $vbn_source_y high] 8.9 0.26
set iset_via [expr {[strip_y pb_iset $iset_y low] + 0.15}]

# place MPIC, MPSC, MBPC and MPB1C, with MBPM below
set casc_y -2.7
set diode_y [expr {$casc_y - 1.5}]
set long_y -5.95
# Each cascode's source sits under the drain contact of its ISET finger, MBPC's drain under
# MPB1's middle source and MBPM's drain under MBPC's source.
set step [contact_x pb_cascode 0 1]
set mpic_x [expr {[contact_x pb_iset $iset_x 0] - $step}]
set mpb1c_x [expr {[contact_x pb_iset $iset_x 4] + $step}]
set mbpc_x [expr {[contact_x pb_iset $iset_x 3] + $step}]
set mbpm_x [expr {[contact_x pb_iset $iset_x 3] - [contact_x pb_long 0 1]}]
place pb_cascode $mpic_x $casc_y
place pb_iset_cascode $iset_x $casc_y
place pb_diode $mbpc_x $diode_y
place pb_cascode $mpb1c_x $casc_y
place pb_long $mbpm_x $long_y
set vbp_g [gate_y pb_cascode $casc_y]
rect metal1 [bx 0.25] [expr {$vbp_g - 0.16}] [bx 16.43] [expr {$vbp_g + 0.08}]

# MBPM keeps its gate contact clear of the row above and joins the bar by short links
set long_g [gate_y pb_long $long_y]
foreach dx {4.0 8.0 12.0} {
    rect metal1 [bx $dx] [expr {$long_g - 0.08}] [bx [expr {$dx + 0.3}]] [expr {$vbp_g - 0.16}]
}

# join ISET row drains to their cascodes, MPSC drains to ISET
set casc_top [expr {[strip_y pb_cascode $casc_y high] - 0.15}]
foreach k {0 2 4} {
    set x [contact_x pb_iset $iset_x $k]
    via 1 $x $iset_via
    via 1 $x $casc_top
    vwire metal2 $x $iset_via $casc_top
}
foreach k {0 2} {
    vwire metal1 [contact_x pb_iset_cascode $iset_x $k] [strip_y pb_cascode $casc_y high] $iset_g 0.26
}

# take ISET from the east MPSC drain link to metal3
# The ISET line runs between MPSC's drain strip (top at -0.675) and the iset_f hop.
set iset_line -0.45
set iset_link [contact_x pb_iset_cascode $iset_x 2]
stack 1 3 $iset_link $iset_line

# join MBPC to vbp, tbp to MBPM, MBPM to the tap
set diode_mid [expr {([strip_y pb_diode $diode_y low] + [strip_y pb_diode $diode_y high]) / 2.0}]
set long_mid [expr {$long_y - 0.095}]
foreach {x y1 y2} [list [contact_x pb_diode $mbpc_x 1] $diode_mid [expr {$vbp_g - 0.04}] \
        [contact_x pb_diode $mbpc_x 0] $diode_mid $long_mid [contact_x pb_long $mbpm_x 0] $long_mid 9.15] {
    via 1 $x $y1
    via 1 $x $y2
    vwire metal2 $x $y1 $y2
}

# run n1 from MPIC to the gate trunk
set n1_x [contact_x pb_cascode $mpic_x 0]
stack 1 3 $n1_x $casc_y
hwire metal3 $casc_y $gate_trunk $n1_x

# draw the bias PMOS well
rect nwell [bx 1.38] [expr {$long_mid - 0.5 - 0.62}] [bx 20.12] 10.02

# place MNBPM and MBNM, with MNBPC, MBNC, MNIC and MNB1C below
tap p [bx 1.5] -8.2 [bx 25.85] -7.8
set long_n_y -8.995
set short_n_g -9.9
set diode_n_y [expr {$short_n_g - 0.375}]
set casc_n_y [expr {$short_n_g - 1.125}]
# Each replica pair shares its middle node, the diode's source over the long device's drain,
# and the second pair repeats the first 11.58 um along. MNIC and MNB1C sit with their
# sources over MNI's and MNB1's drains.
set input_x [bx 7.0]
set pair_x [list [bx 12.5] [bx 24.08]]
set step [contact_x nb_cascode 0 1]
set mnic_x [expr {[contact_x nb_input $input_x 0] - $step}]
set mnb1c_x [expr {[contact_x nb_input $input_x 2] + $step}]
foreach diode_x $pair_x {
    place nb_long [expr {$diode_x + [contact_x nb_diode 0 1] - [contact_x nb_long 0 1]}] $long_n_y
    place nb_diode $diode_x $diode_n_y
}
place nb_cascode $mnic_x $casc_n_y
place nb_cascode $mnb1c_x $casc_n_y

# draw the vbn bars
# Each vbn row gets its own bar, so that the two rows of gate contacts keep their spacing.
set long_n_g [gate_y nb_long $long_n_y]
set vbn_g [expr {$long_n_g - 0.04}]
set long_right [expr {[lindex $pair_x 1] + [contact_x nb_diode 0 1] - [contact_x nb_long 0 1]}]
rect metal1 [bx 0.85] [expr {$long_n_g - 0.16}] [expr {$long_right + [gate_half nb_long]}] [expr {$long_n_g + 0.08}]
rect metal1 [expr {$mnic_x - [gate_half nb_cascode]}] [expr {$short_n_g - 0.08}] [expr {[lindex $pair_x 1] + [gate_half nb_diode]}] [expr {$short_n_g + 0.16}]
foreach dx {6.0 16.0 21.0} {
    rect metal1 [bx $dx] [expr {$short_n_g + 0.16}] [bx [expr {$dx + 0.3}]] [expr {$long_n_g - 0.16}]
}

# tie long sources to the tap, join tbp2, tbn and the MBNC drain
set long_n_mid [expr {$long_n_y + 0.095}]
set diode_n_mid [expr {$diode_n_y - 0.095}]
foreach diode_x $pair_x {
    set long_x [expr {$diode_x + [contact_x nb_diode 0 1] - [contact_x nb_long 0 1]}]
    vwire metal1 [contact_x nb_long $long_x 0] [strip_y nb_long $long_n_y high] -7.8 0.26
}
set mbnc_x [lindex $pair_x 1]
foreach {x y1 y2} [list [contact_x nb_diode [lindex $pair_x 0] 1] $long_n_mid $diode_n_mid \
        [contact_x nb_diode $mbnc_x 1] $long_n_mid $diode_n_mid \
        [contact_x nb_diode $mbnc_x 0] $diode_n_mid [expr {$short_n_g + 0.04}]] {
    via 1 $x $y1
    via 1 $x $y2
    vwire metal2 $x $y1 $y2
}

# run vbp from MNBPC and n4 from MNIC
set vbp_x [contact_x nb_diode [lindex $pair_x 0] 0]
stack 1 3 $vbp_x $diode_n_mid
hwire metal3 $diode_n_mid [bx 0.4] $vbp_x
via 2 [bx 0.4] $diode_n_mid
# The NMOS part of the gate trunk reaches below MNIC, so n4 drops on metal2 past its lowest
# hop before it turns to the trunk.
set n4_y [expr {[strip_y nb_cascode $casc_n_y low] + 0.2}]
set n4_x [contact_x nb_cascode $mnic_x 0]
set n4_hop [expr {[tcl::mathfunc::min {*}[dict get $gate_span fn_up]] - 0.8}]
via 1 $n4_x $n4_y
vwire metal2 $n4_x [expr {$n4_hop - 0.15}] $n4_y
via 2 $n4_x $n4_hop
hwire metal3 $n4_hop $gate_trunk $n4_x

# bring vbn and nbias down to the NMOS rows
set vbn_drain [expr {[strip_y pb_vbn $vbn_source_y low] + 0.15}]
set vbn_drain_x [contact_x pb_vbn $vbn_x 1]
via 1 $vbn_drain_x $vbn_drain
vwire metal2 $vbn_drain_x $vbn_drain $vbn_g
via 1 $vbn_drain_x $vbn_g
set nbias_y -11.2
set nbias_drain [expr {[strip_y pb_cascode $casc_y low] + 0.15}]
set nbias_x [contact_x pb_cascode $mpb1c_x 1]
set mnb1c_drain [contact_x nb_cascode $mnb1c_x 1]
via 1 $nbias_x $nbias_drain
vwire metal2 $nbias_x $nbias_drain $nbias_y
hwire metal2 $nbias_y $mnb1c_drain $nbias_x
via 1 $mnb1c_drain $nbias_y
via 1 $nbias_x $nbias_y

# place MNI and MNB1 on a shared VSS contact
set input_y -14.775
place nb_input $input_x $input_y
set nbias_g [gate_y nb_input $input_y]
rect metal1 [expr {[finger_x nb_input $input_x 0] - [gate_half nb_input]}] [expr {$nbias_g - 0.08}] [expr {$mnb1c_drain + 0.14}] [expr {$nbias_g + 0.16}]
vwire metal1 $mnb1c_drain [strip_y nb_cascode $casc_n_y low] $nbias_g 0.26
set casc_low [expr {[strip_y nb_cascode $casc_n_y low] + 0.15}]
set input_high [expr {[strip_y nb_input $input_y high] - 0.15}]
foreach k {0 2} {
    set x [contact_x nb_input $input_x $k]
    via 1 $x $casc_low
    via 1 $x $input_high
    vwire metal2 $x $casc_low $input_high
}
tap p [bx 2.0] -17.87 [bx 25.85] -17.37
vwire metal1 $input_x [strip_y nb_input $input_y low] -17.37 0.26

# join vbp and vbn to the sense blocks
vwire metal2 [bx 0.4] $vbp_y [expr {$vbp_g - 0.04}]
via 1 [bx 0.4] $vbp_y
via 1 [bx 0.4] [expr {$vbp_g - 0.04}]
vwire metal2 [bx 1.0] $vbn_y $vbn_g
via 1 [bx 1.0] $vbn_y
via 1 [bx 1.0] $vbn_g
hwire metal1 $vbp_y 0.25 [bx 0.55]
hwire metal1 $vbn_y 0.85 [bx 1.15]

# draw the follower gate trunks
vwire metal3 $gate_trunk [expr {[tcl::mathfunc::min {*}[dict get $gate_span fn_up]] - 0.15}] \
    [expr {[tcl::mathfunc::max {*}[dict get $gate_span fn_up]] + 0.15}]
vwire metal3 $gate_trunk [expr {[tcl::mathfunc::min {*}[dict get $gate_span fp_up]] - 0.15}] [expr {$n4_hop + 0.15}]

# draw the supply rails
puts "drawing the supply rails"
set vdd_rail [expr {$fn_y + $fn_ring_y + 1.3}]
set vss_rail [expr {$fp_y - $fp_well_y - 1.2}]
hwire metal1 $vdd_rail $west [bx 19.45] 0.6
vwire metal1 -38.3 6.4 $vdd_rail 0.5
vwire metal1 [bx 19.2] 9.15 $vdd_rail 0.5
hwire metal1 $vss_rail $west [bx 25.85] 0.6
vwire metal1 -36.2 [expr {$n_main_y - 1.845}] $vss_rail 0.5
vwire metal1 [bx 25.6] $vss_rail -7.8 0.5
hwire metal1 -8.0 [expr {$fn_x + $fn_ring_x + 0.4}] [bx 1.6] 0.4
dict set port_at VDD [list metal1 $west [expr {$vdd_rail - 0.3}] [expr {$west + 2.0}] [expr {$vdd_rail + 0.3}]]

# place the ISET gate filter east of the bias rows
# Eight 25 um rhigh strips in series make the 200 um resistor, ISET on strip 0 and iset_f on
# strip 7, both at the west ends. The 26 um cap_cmim lies below them with its top plate on
# iset_f and its Metal5 bottom plate on VDD.
puts "drawing the ISET filter"
set strip_length 25.0
set strip_count 8
set strip_pitch 1.6
passive filter_strip rhigh [list w 0.5 l $strip_length bar 0 guard 0]
passive filter_cap cap_cmim {w 26 l 26 wmax 75 lmax 75}
# The generator puts each strip's end contact 0.28 um beyond the body.
set strip_end [expr {$strip_length / 2.0 + 0.28}]
# The strips' west pads stand 1 um east of the iset_f riser, clear of its metal2.
set strip_west [expr {$filter_riser + 1.0}]
set strip_x [expr {$strip_west + $strip_end}]
set strip_east [expr {$strip_x + $strip_end}]
for {set k 0} {$k < $strip_count} {incr k} {
    place filter_strip $strip_x [expr {$iset_line + $k * $strip_pitch}] 90
}

# join the strips end to end
for {set k 0} {$k < $strip_count - 1} {incr k} {
    set x [expr {$k % 2 ? $strip_west : $strip_east}]
    set y [expr {$iset_line + $k * $strip_pitch}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + $strip_pitch + 0.185}]
}

# place the cap below the strips
# Its Metal5 plate (the generator's 26 um plus 0.6 um each side) keeps 2 um below the iset_f
# landing pad, which sits 1.75 um below strip 0.
set plate_half [expr {26.0 / 2.0 + 0.6}]
set landing_y [expr {$iset_line - 1.75}]
set cap_x $strip_x
set cap_y [expr {$landing_y - 0.7 - 2.0 - $plate_half}]
place filter_cap $cap_x $cap_y
set east_edge [expr {$cap_x + $plate_half}]

# run ISET from MPSC to strip 0 and on to the east edge
# Strip 0's west pad gets a 0.5 um metal2 pad to meet the metal2 minimum area.
hwire metal3 $iset_line [expr {$iset_link - 0.15}] $east_edge
via 2 $strip_west $iset_line
vwire metal2 $strip_west [expr {$iset_line - 0.25}] [expr {$iset_line + 0.25}] 0.36

# run iset_f from the MPB1 piece to strip 7 and the landing pad
set strip_top [expr {$iset_line + ($strip_count - 1) * $strip_pitch}]
# The landing pad and the VDD riser stand 10 um either side of the cap centre, inside its
# 25.6 um top plate contact.
set landing_x [expr {$cap_x - 10.0}]
via 1 $filter_riser $hop_y
vwire metal2 $filter_riser [expr {$landing_y - 0.15}] [expr {$strip_top + 0.15}]
hwire metal2 $strip_top $filter_riser $strip_west
hwire metal2 $landing_y $filter_riser [expr {$landing_x + 0.15}]
stack 2 5 $landing_x $landing_y

# take the top plate up to the landing pad over TopMetal1
rect metal5 [expr {$landing_x - 0.7}] [expr {$landing_y - 0.7}] [expr {$landing_x + 0.7}] [expr {$landing_y + 0.7}]
rect via5 [expr {$landing_x - 0.5}] [expr {$landing_y - 0.5}] [expr {$landing_x + 0.5}] [expr {$landing_y + 0.5}]
rect metal6 [expr {$landing_x - 1.0}] [expr {$cap_y + 5.0}] [expr {$landing_x + 1.0}] [expr {$landing_y + 1.0}]

# take the bottom plate up to the VDD rail
set plate_riser [expr {$cap_x + 10.0}]
hwire metal1 $vdd_rail [bx 19.2] [expr {$plate_riser + 0.3}] 0.6
stack 1 5 $plate_riser $vdd_rail
rect metal5 [expr {$plate_riser - 0.7}] [expr {$cap_y + 5.0}] [expr {$plate_riser + 0.7}] [expr {$vdd_rail + 0.15}]

# run a VSS line between the node pins and the output copies' pins
set vss_y [dict get $z_line VSS]
set vss_drop [expr {$west + 0.3}]
hwire metal3 $vss_y $left_edge [expr {$vss_drop + 0.15}]
via 2 $vss_drop $vss_y
vwire metal2 $vss_drop $vss_rail $vss_y
via 1 $vss_drop $vss_rail
dict set port_at VSS [list metal3 $left_edge [expr {$vss_y - 0.15}] [expr {$left_edge + 0.6}] [expr {$vss_y + 0.15}]]
dict set port_at ISET [list metal3 [expr {$east_edge - 0.6}] [expr {$iset_line - 0.15}] $east_edge [expr {$iset_line + 0.15}]]

# shield the followers, buses and sensing lines with a VSS plate
# The plate is cut into bands 0.8 um apart, because Metal4 wider than 30 um needs slits.
# Each band reaches VSS through stacks on the top strip of the NMOS follower ring.
puts "drawing the VSS plate"
set plate_left [expr {$sense_right + 1.5}]
set plate_right [expr {$gate_trunk + 0.5}]
set bands [expr {int(ceil(($plate_right - $plate_left) / 29.0))}]
set band [expr {($plate_right - $plate_left + 0.8) / $bands}]
set ring_top [expr {$fn_y + $fn_ring_y + 0.25}]
for {set k 0} {$k < $bands} {incr k} {
    set left [expr {$plate_left + $k * $band}]
    rect metal4 $left [expr {$fp_y - $fp_well_y}] [expr {$left + $band - 0.8}] [expr {$fn_y + $fn_ring_y + 0.5}]
    foreach dx {-6.0 0.0 6.0} {
        set x [expr {$left + ($band - 0.8) / 2.0 + $dx}]
        if {$x > $fn_x - $fn_ring_x && $x < $fn_x + $fn_ring_x} {
            stack 1 4 $x $ring_top
        }
    }
}

# flatten into the block
flatten exccii
load exccii
cellname delete exccii_draw
foreach key [array names cell_of] {
    cellname delete $cell_of($key)
}

# label the ports
set number 1
foreach net {VDD VSS Y X1 X2 Z1P Z1N Z1L Z2P Z2N ISET VCN} {
    lassign [dict get $port_at $net] layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $number
    incr number
}

# write the block
select top cell
puts "exccii bbox (um): [box values]"
save exccii
gds write exccii_magic.gds

# add nofill markers over the block, and the rhigh implant layers
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Both are copied from the pSD that
# covers the resistor, and EXTBlock also covers its SalBlock, as the kit's own cell draws them.
# Magic reads the kit's Activ marker (1/23) onto its active plane, where it takes the
# diffusion and the rhigh bodies out of the extraction, so that marker keeps 1 um off every
# active shape and resistor body.
set marker_script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))
block = db.Region(top.bbox())
body = region(128)
active = (region(1) + body).sized(round(1.0 / layout.dbu))
top.shapes(layout.layer(1, 23)).insert(block - active)
for layer in (5, 8, 10, 30, 50, 67, 126, 134):
    top.shapes(layout.layer(layer, 23)).insert(block)
psd = region(14).interacting(body)
extblock = (psd + region(28).interacting(body)).merged()
top.shapes(layout.layer(7, 0)).insert(psd)
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(sys.argv[2])
print("added nofill markers on Activ, GatPoly, Metal1 to Metal5 and both top metals")
print(f"added nSD and EXTBlock over {body.count()} rhigh bodies")
}
puts [exec python3 -c $marker_script exccii_magic.gds exccii.gds]
puts "wrote build/layout/exccii.mag and build/layout/exccii.gds"
quit -noprompt
