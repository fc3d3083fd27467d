# ============================================================================
# magic_common.tcl  drawing helpers shared by the layout scripts
# ============================================================================
# The sourcing script sets grid, the top cell's name in top_cell, and for
# track_y the channel arrays, channel_gap and track_pitch.

proc grid_snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_snap $x1]um [grid_snap $y1]um [grid_snap $x2]um [grid_snap $y2]um
    paint $layer
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc via {type x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cell_name {text} {
    return [string map {. p - m} $text]
}

# one generated cell, drawn at its own origin
proc generate {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    $generator $parameters
    save $name
}

proc fixed_bbox {name} {
    load $name -silent
    units microns
    set bbox [property FIXED_BBOX]
    if {$bbox eq ""} {
        select top cell
        set bbox [box values]
        select clear
    }
    return $bbox
}

proc label_position {name text} {
    load $name -silent
    units microns
    box values 0 0 0 0
    findlabel $text
    set found [box values]
    return [list [expr {([lindex $found 0] + [lindex $found 2]) / 2.0}] \
                 [expr {([lindex $found 1] + [lindex $found 3]) / 2.0}]]
}

proc mos_parameters {type width length fingers} {
    if {$type eq "n"} {
        set parameters [sg13g2::sg13_hv_nmos_defaults]
    } else {
        set parameters [sg13g2::sg13_hv_pmos_defaults]
    }
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf $fingers
    dict set parameters guard 1
    dict set parameters topc 0
    dict set parameters botc 1
    dict set parameters conn_gates 0
    # A ring 0.3 um wide gets a thick-oxide strip under TGO.f's 0.86 um
    # wherever it stands clear of its device, so the rings are widened and
    # moved out by the added half width.
    dict set parameters diff_width 0.4
    dict set parameters diff_tap_space [expr {[dict get $sg13g2::ruleset diff_spacing] + 0.05}]
    return $parameters
}

proc mos_generator {type} {
    if {$type eq "n"} {return sg13g2::sg13_hv_nmos_draw}
    return sg13g2::sg13_hv_pmos_draw
}

proc generate_rppd {name width length} {
    set parameters [sg13g2::rppd_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters bar 0
    # A ring this close shares the resistor's pSD, and its contacts then fall
    # under Rppd.c, so the resistor stands on the substrate without one.
    dict set parameters guard 0
    generate $name sg13g2::rppd_draw $parameters
}

# rppd cell, with its R1 end and bbox
proc resistor_cell {name width length} {
    generate_rppd $name $width $length
    return [list [label_position $name R1] [fixed_bbox $name]]
}

# instance in the top cell, its origin at x y
proc place {cell x y instance {orientation 0}} {
    global top_cell
    load $top_cell -silent
    box values 0 0 0 0
    units microns
    getcell $cell $orientation child 0 0 parent $x $y
    identify $instance
}

proc add_net {list_name net} {
    upvar $list_name nets
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}

proc track_y {channel net part} {
    global channel_tracks channel_split channel_bottom channel_gap track_pitch
    set tracks $channel_tracks($channel)
    if {$part eq "below"} {
        set index [lsearch -exact [lrange $tracks 0 [expr {$channel_split($channel) - 1}]] $net]
    } else {
        set index [lsearch -exact [lrange $tracks $channel_split($channel) end] $net]
        incr index $channel_split($channel)
    }
    return [grid_snap [expr {$channel_bottom($channel) + $channel_gap + ($index + 0.5) * $track_pitch}]]
}

proc track_reach {channel part net x} {
    global track_left track_right
    set key $channel,$part,$net
    if {![info exists track_left($key)]} {
        set track_left($key) $x
        set track_right($key) $x
    }
    set track_left($key) [expr {min($track_left($key), $x)}]
    set track_right($key) [expr {max($track_right($key), $x)}]
}

# label on metal, a 0.2 um square at x y
proc net_label {net x y layer} {
    box values [grid_snap [expr {$x - 0.1}]]um [grid_snap [expr {$y - 0.1}]]um \
               [grid_snap [expr {$x + 0.1}]]um [grid_snap [expr {$y + 0.1}]]um
    label $net center $layer
}

proc port_label {net x y layer} {
    net_label $net $x $y $layer
    port make
}

# tracks of each channel, the upper nets of the row below, then the lower
# nets of the row above
proc channel_tracks_from_rows {row_count} {
    global upper_nets lower_nets channel_tracks channel_split
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set below [expr {$channel > 0 ? $upper_nets([expr {$channel - 1}]) : {}}]
        set above [expr {$channel < $row_count ? $lower_nets($channel) : {}}]
        set channel_tracks($channel) [concat $below $above]
        set channel_split($channel) [llength $below]
    }
}

# Source and drain stripes rise to the channel above their row, gates fall
# to the channel below, and each ring tie joins the rail track above.
proc draw_stubs {row_count} {
    global stubs_up stubs_down ties row_center row_type stub_width via_size
    for {set row 0} {$row < $row_count} {incr row} {
        set channel [expr {$row + 1}]
        foreach stub $stubs_up($row) {
            lassign $stub net x
            set top [track_y $channel $net below]
            vwire metal2 $x $row_center($row) $top $stub_width
            via via2 $x $top $via_size
            track_reach $channel below $net $x
        }
        set rail [expr {$row_type($row) eq "n" ? "vss" : "vdd"}]
        set top [track_y $channel $rail below]
        foreach tie $ties($row) {
            lassign $tie x ring_top
            via via1 $x $ring_top $via_size
            vwire metal2 $x $ring_top $top $via_size
            via via2 $x $top $via_size
            track_reach $channel below $rail $x
        }
        foreach stub $stubs_down($row) {
            lassign $stub net x pad_y
            set bottom [track_y $row $net above]
            vwire metal2 $x $pad_y $bottom $stub_width
            via via2 $x $bottom $via_size
            track_reach $row above $net $x
        }
    }
}
