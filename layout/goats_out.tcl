# ============================================================================
# goats_out.tcl  output stage layout from the kit's generators
# ============================================================================
source [file join [file dirname [file normalize [info script]]] magic_common.tcl]
set top_cell goats_out

# ---------------------------------------------------------------- devices
# Total W as sized, split into equal units of equal fingers, gates vertical
# as in the core's replicas.
#        name      type  drain  gate  source    W     L    units fingers
set device_table {
    xout_n    n     out    gn    vss      162   0.6    1     18
    xclamp_n  n     pad    vss   vss       20   0.6    1      2
    xout_p    p     out    gp    vdd     1700   0.5    5     34
    xclamp_p  p     pad    vdd   vdd       20   0.5    1      2
}

# Rows from the bottom. The clamps stand apart at the pad edge, right of the
# series resistor, and the rows' other units abut from the left.
set row_table {
    n  {xout_n xclamp_n}
    p  {xout_p xout_p xout_p xout_p xout_p xclamp_p}
}
set clamps {xclamp_n xclamp_p}

#        name  core side  pad side  w    l
set series_resistor {xrs out pad 40 2.8}

set ports {gp gn out pad vdd vss}

# ---------------------------------------------------------------- wiring rules
# Tracks and spines are wide for the load current of some milliamperes.
set grid          0.005
set track_pitch   1.8
set track_width   1.0
set stub_width    0.24
set via_size      0.3
set spine_pitch   3.0
set spine_width   2.0
set channel_gap   0.8
set guard_margin  0.8
set resistor_gap  4.0

# ---------------------------------------------------------------- unit cells
foreach {name type drain gate source width length units fingers} $device_table {
    set device($name) [list $type $drain $gate $source $width $length $units $fingers]
    set placed($name) 0
}

set row_count [expr {[llength $row_table] / 2}]
set row 0
foreach {type names} $row_table {
    set row_type($row) $type
    set row_entries($row) {}
    set row_height($row) 0
    foreach name $names {
        lassign $device($name) - drain gate source width length units fingers
        set finger_width [expr {$width / double($units * $fingers)}]
        incr placed($name)
        set instance [expr {$units > 1 ? "${name}_$placed($name)" : $name}]
        set unit [cell_name unit_${type}_${finger_width}_${length}_$fingers]
        if {![info exists unit_geometry($unit)]} {
            set parameters [mos_parameters $type $finger_width $length $fingers]
            dict set parameters set_y_to_guard $guard_margin
            generate $unit [mos_generator $type] $parameters
            set bbox [fixed_bbox $unit]
            set unit_geometry($unit) [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
                [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
                [lindex [label_position $unit [expr {$fingers > 1 ? "G0" : "G"}]] 1]]
        }
        set row_height($row) [expr {max($row_height($row), [lindex $unit_geometry($unit) 1])}]
        lappend row_entries($row) [list $instance $name $unit $drain $gate $source $length $fingers]
    }
    incr row
}
foreach name [array names device] {
    if {$placed($name) != [lindex $device($name) 6]} {
        error "$name: $placed($name) units placed, [lindex $device($name) 6] in the table"
    }
}

# ---------------------------------------------------------------- channels
# Channel k lies below row k, channel row_count above the last row. Sources
# and drains rise to the channel above their row, gates fall to the one below.
for {set row 0} {$row < $row_count} {incr row} {
    set upper_nets($row) [list [expr {$row_type($row) eq "n" ? "vss" : "vdd"}]]
    set lower_nets($row) {}
    foreach entry $row_entries($row) {
        lassign $entry - - - drain gate source
        add_net upper_nets($row) $drain
        add_net upper_nets($row) $source
        add_net lower_nets($row) $gate
    }
}
channel_tracks_from_rows $row_count

set y 0.0
for {set row 0} {$row <= $row_count} {incr row} {
    set channel_bottom($row) $y
    set y [expr {$y + 2 * $channel_gap + [llength $channel_tracks($row)] * $track_pitch}]
    if {$row < $row_count} {
        set row_center($row) [grid_snap [expr {$y + $row_height($row) / 2.0}]]
        set y [expr {$y + $row_height($row)}]
    }
}

# ---------------------------------------------------------------- placement
# The resistor column starts right of the widest row of output units.
set devices_right 0.0
for {set row 0} {$row < $row_count} {incr row} {
    set width 0.0
    foreach entry $row_entries($row) {
        lassign $entry - name unit
        if {[lsearch -exact $clamps $name] < 0} {
            set width [expr {$width + [lindex $unit_geometry($unit) 0]}]
        }
    }
    set devices_right [expr {max($devices_right, $width)}]
}
lassign $series_resistor resistor_name core_net pad_net res_w res_l
set resistor [cell_name res_${res_w}_$res_l]
lassign [resistor_cell $resistor $res_w $res_l] res_end res_bbox
# Turned a quarter, the resistor is as wide as it is drawn high.
set res_half [expr {([lindex $res_bbox 3] - [lindex $res_bbox 1]) / 2.0}]
set res_x [grid_snap [expr {$devices_right + $resistor_gap + $res_half}]]
set clamp_x [expr {$res_x + $res_half + $resistor_gap}]

load $top_cell -silent
units microns
set cell_right 0.0
for {set row 0} {$row < $row_count} {incr row} {
    set x 0.0
    foreach entry $row_entries($row) {
        lassign $entry instance name unit drain gate source length fingers
        lassign $unit_geometry($unit) ring_width unit_height gate_y
        if {[lsearch -exact $clamps $name] >= 0} {set x $clamp_x}
        set center [grid_snap [expr {$x + $ring_width / 2.0}]]
        place $unit $center $row_center($row) $instance
        # The generator's finger pitch is the gate length plus one contact
        # column of 0.38 um, drain stripes on the even positions.
        set pitch [expr {$length + 0.38}]
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set net [expr {$stripe % 2 == 0 ? $drain : $source}]
            lappend stubs_up($row) [list $net [expr {$center + ($stripe - $fingers / 2.0) * $pitch}]]
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend stubs_down($row) [list $gate \
                [expr {$center + ($finger + 0.5 - $fingers / 2.0) * $pitch}] \
                [expr {$row_center($row) + $gate_y}]]
        }
        # ring ties at both sides
        set unit_top [expr {$row_center($row) + $unit_height / 2.0}]
        foreach side [list $x [expr {$x + $ring_width}]] {
            lappend ties($row) [list $side $unit_top]
        }
        set x [expr {$x + $ring_width}]
    }
    set cell_right [expr {max($cell_right, $x)}]
}

# ---------------------------------------------------------------- stubs
draw_stubs $row_count

# ---------------------------------------------------------------- series resistor
# The resistor stands on the substrate between the output units and the
# clamps, centred on the span of the tracks that its heads take.
foreach key [array names track_left] {
    lassign [split $key ,] channel part net
    if {$net eq $core_net || $net eq $pad_net} {
        set y [track_y $channel $net $part]
        lappend head_tracks [list $channel $part $net $y]
        lappend head_ys $y
    }
}
set res_y [grid_snap [expr {([tcl::mathfunc::min {*}$head_ys] + [tcl::mathfunc::max {*}$head_ys]) / 2.0}]]
set head_half [expr {([lindex $res_bbox 2] - [lindex $res_bbox 0]) / 2.0 - 1.0}]
place $resistor $res_x $res_y $resistor_name 90
set head_offset [expr {abs([lindex $res_end 1])}]
foreach track $head_tracks {
    lassign $track channel part net y
    if {abs($y - $res_y) > $head_half} {error "$net track at $y um misses the resistor's head"}
    set x [expr {$net eq $core_net ? $res_x - $head_offset : $res_x + $head_offset}]
    rect via2 [expr {$x - $via_size / 2.0}] [expr {$y - $track_width / 2.0}] \
              [expr {$x + $via_size / 2.0}] [expr {$y + $track_width / 2.0}]
    track_reach $channel $part $net $x
}

# ---------------------------------------------------------------- spines
# Every port gets a vertical Metal4 spine, the pad's at the pad edge and the
# others left of the rows, and its tracks run out to it.
set spine_x [expr {-2.0 - $spine_width / 2.0}]
foreach net [lsort $ports] {
    if {$net eq $pad_net} {
        set spine($net) [grid_snap [expr {$cell_right + 2.0 + $spine_width / 2.0}]]
    } else {
        set spine($net) [grid_snap $spine_x]
        set spine_x [expr {$spine_x - $spine_pitch}]
    }
}

foreach key [array names track_left] {
    lassign [split $key ,] channel part net
    set y [track_y $channel $net $part]
    set left [expr {min($track_left($key), $spine($net))}]
    set right [expr {max($track_right($key), $spine($net))}]
    hwire metal3 $y [expr {$left - $via_size / 2.0}] [expr {$right + $via_size / 2.0}] $track_width
    set half [expr {($track_width - 0.1) / 2.0}]
    rect via3 [expr {$spine($net) - $half}] [expr {$y - $half}] [expr {$spine($net) + $half}] [expr {$y + $half}]
    lappend spine_reach($net) $y
}

foreach net $ports {
    set low [expr {[tcl::mathfunc::min {*}$spine_reach($net)] - $track_width / 2.0}]
    set high [expr {[tcl::mathfunc::max {*}$spine_reach($net)] + $track_width / 2.0}]
    vwire metal4 $spine($net) $low $high $spine_width
    port_label $net $spine($net) [expr {$low + 0.3}] metal4
}

# ---------------------------------------------------------------- output
select top cell
puts "goats_out bbox [box values] um"
save goats_out
gds write goats_out.gds
quit -noprompt
