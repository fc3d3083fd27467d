# ============================================================================
# goats_amp_core.tcl  amplifier core layout from the kit's generators
# ============================================================================
source [file join [file dirname [file normalize [info script]]] magic_common.tcl]
set top_cell goats_amp_core

# ---------------------------------------------------------------- devices
# Total W as sized, split into equal units of equal fingers.
#        name      type  drain     gate     source    W     L    units fingers
set device_table {
    xin_np    n     fold_p2   inp      tail_n     96    1.5    4     2
    xin_nn    n     fold_p1   inn      tail_n     96    1.5    4     2
    xsteer    n     steer     steer    vss        96    2      4     2
    xtail_n   n     tail_n    steer    vss        96    2      4     2
    xcopy_n   n     track     steer    vss        12    2      1     1
    xbot1     n     fold_n1   mirror   vss       144    4      4     2
    xbot2     n     fold_n2   mirror   vss       144    4      4     2
    xcasn1    n     mirror    casc_n   fold_n1    96    0.6    4     2
    xcasn2    n     gn        casc_n   fold_n2    96    0.6    4     2
    xbn       n     ibn       ibn      vss         8    4      1     1
    xcn_dio   n     casc_n    casc_n   vss         2    4      1     1
    xcp_snk   n     casc_p    ibn      vss         4    4      1     1
    xsp_snk   n     class_p   ibn      vss        16    4      1     2
    xdead     n     steer     ibn      vss        16    4      1     2
    xtkeep    n     track     ibn      vss         1    8      1     1
    xsn_ab    n     class_n   class_n  rep_n       4    1      1     1
    xsn_out   n     rep_n     rep_n    vss         6    0.6    1     1
    xfl_n     n     left_top  class_n  mirror      1    2      1     1
    xab_n     n     gp        class_n  gn        4.8    1      1     1
    xvsw_dio  n     vsw       vsw      vsw_low    42    1.5    1     4
    xoff_bn   n     ibn       enb      vss         1    0.6    1     1
    xoff_gn   n     gn        enb      vss         4    0.6    1     1
    xoff_cn   n     class_n   enb      vss         1    0.6    1     1
    xoff_vsw  n     vsw       enb      vss         1    0.6    1     1
    xoff_st   n     steer     enb      vss         1    0.6    1     1
    xin_pp    p     fold_n2   inp      tail_p    128    1      4     2
    xin_pn    p     fold_n1   inn      tail_p    128    1      4     2
    xsw       p     steer     vsw      tail_p    256    1      8     2
    xtail_p   p     tail_p    ibp      vdd       360    3      9     2
    xtop1     p     fold_p1   ibp      vdd       200    3      4     2
    xtop2     p     fold_p2   ibp      vdd       200    3      4     2
    xtrk1     p     fold_p1   track    vdd       120    1.5    4     2
    xtrk2     p     fold_p2   track    vdd       120    1.5    4     2
    xtrack    p     track     track    vdd        30    1.5    1     2
    xcasp1    p     left_top  casc_p   fold_p1   200    0.5    4     4
    xcasp2    p     gp        casc_p   fold_p2   200    0.5    4     4
    xbp       p     ibp       ibp      vdd        40    3      1     2
    xcn_src   p     casc_n    ibp      vdd        20    3      1     1
    xsn_src   p     class_n   ibp      vdd        80    3      2     2
    xvsw_src  p     vsw       ibp      vdd        40    3      1     2
    xcp_dio   p     casc_p    casc_p   vdd         8    3      1     1
    xsp_ab    p     class_p   class_p  rep_p      10    1      1     1
    xsp_out   p     rep_p     rep_p    vdd       100    0.5    1    10
    xfl_p     p     mirror    class_p  left_top   50    1      1     2
    xab_p     p     gn        class_p  gp         12    1      1     1
    xoff_bp   p     ibp       en       vdd         1    0.5    1     1
    xoff_gp   p     gp        en       vdd         4    0.5    1     1
    xoff_cp   p     class_p   en       vdd         1    0.5    1     1
    xoff_tr   p     track     en       vdd         1    0.5    1     1
}

# Miller branches, top plate on the output gate, both resistors ending on out
#        branch  top   cap_w  cap_l  res_w  res_l
set miller_table {
    p       gp    30     30     1      13
    n       gn    39     39     1      12
}

# hand-over stack resistor, left of the rows, low end on its net's track and
# high end on a VSS track in the top channel
#        name     low      high   w    l
set bias_resistor {xvsw_r   vsw_low  vss    1    230}

# ---------------------------------------------------------------- floorplan
# Rows from the bottom. A unit list names a device once per unit. "dummyN"
# is a one-finger unit with every terminal on the rail, named xdummyN_k as
# in the schematic, of the size of its left neighbour, or of its right one
# where the left is another dummy or the row's end. Each matched pair is
# ABBA BAAB, and the current switch flanks the PMOS pair, four units a side.
set row_table {
    n  {dummy1 xbot1 xbot2 xbot2 xbot1 xbot2 xbot1 xbot1 xbot2 dummy1}
    n  {dummy2 xcasn1 xcasn2 xcasn2 xcasn1 xcasn2 xcasn1 xcasn1 xcasn2 dummy2
        xbn xcp_snk xsp_snk xdead xtkeep xcn_dio xsn_out xsn_ab xfl_n xab_n xvsw_dio
        xoff_bn xoff_gn xoff_cn xoff_vsw xoff_st}
    n  {dummy3 xin_np xin_nn xin_nn xin_np xin_nn xin_np xin_np xin_nn dummy3
        dummy8 xsteer xtail_n xtail_n xsteer xtail_n xsteer xsteer xtail_n dummy8 xcopy_n}
    p  {dummy4 xsw xsw xsw xsw xin_pp xin_pn xin_pn xin_pp xin_pn xin_pp xin_pp xin_pn
        xsw xsw xsw xsw dummy4}
    p  {dummy5 xcasp1 xcasp2 xcasp2 xcasp1 xcasp2 xcasp1 xcasp1 xcasp2 dummy5
        xcp_dio xsp_out xsp_ab xab_p xoff_bp xoff_gp xoff_cp xoff_tr}
    p  {dummy6 xtop1 xtop2 xtop2 xtop1 xtop2 xtop1 xtop1 xtop2 dummy6
        dummy7 xtrk1 xtrk2 xtrk2 xtrk1 xtrk2 xtrk1 xtrk1 xtrk2 dummy7 xtrack xfl_p}
    p  {xtail_p xtail_p xtail_p xtail_p xtail_p xtail_p xtail_p xtail_p xtail_p
        xbp xcn_src xsn_src xsn_src xvsw_src}
}

set ports {inp inn out gp gn ibn ibp en enb vdd vss}

# inner nets that benches probe on the extraction
set probes {vsw}

# ---------------------------------------------------------------- wiring rules
set grid          0.005
set track_pitch   0.8
set track_width   0.3
set stub_width    0.24
set via_size      0.3
set spine_pitch   1.2
set spine_width   0.5
set channel_gap   0.8
set guard_margin  0.8

# ---------------------------------------------------------------- helpers
# via stack with pads that meet the minimum metal area
proc stack {x y vias} {
    global via_size
    foreach type $vias {
        via $type $x $y $via_size
    }
    foreach layer {metal2 metal3 metal4} {
        via $layer $x $y 0.42
    }
}

# ---------------------------------------------------------------- unit list
foreach {name type drain gate source width length units fingers} $device_table {
    set device($name) [list $type $drain $gate $source $width $length $units $fingers]
    set placed($name) 0
}

# Each row entry: instance type drain gate source finger_width length fingers
set row_index 0
foreach {type names} $row_table {
    set entries {}
    set count [llength $names]
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        if {[regexp {^dummy([0-9]+)$} $name - group]} {
            set neighbour [lindex $names [expr {$k - 1}]]
            if {$k == 0 || [string match dummy* $neighbour]} {
                set neighbour [lindex $names [expr {$k + 1}]]
            }
            lassign $device($neighbour) - - - - width length units fingers
            set rail [expr {$type eq "n" ? "vss" : "vdd"}]
            set finger_width [expr {$width / double($units * $fingers)}]
            incr dummy_count($group)
            lappend entries [list xdummy${group}_$dummy_count($group) \
                $type $rail $rail $rail $finger_width $length 1]
        } else {
            lassign $device($name) device_type drain gate source width length units fingers
            set finger_width [expr {$width / double($units * $fingers)}]
            incr placed($name)
            set instance [expr {$units > 1 ? "${name}_$placed($name)" : $name}]
            lappend entries [list $instance $type $drain $gate $source \
                $finger_width $length $fingers]
        }
    }
    set row_entries($row_index) $entries
    set row_type($row_index) $type
    incr row_index
}
set row_count $row_index

foreach name [array names device] {
    if {$placed($name) != [lindex $device($name) 6]} {
        error "$name: $placed($name) units placed, [lindex $device($name) 6] in the table"
    }
}

# ---------------------------------------------------------------- unit cells
# A first drawing at a known guard distance gives each unit's core height,
# and the units of a row are redrawn so that all rings share one height.
for {set row 0} {$row < $row_count} {incr row} {
    set core_height 0
    foreach entry $row_entries($row) {
        lassign $entry - type - - - finger_width length fingers
        set probe [cell_name probe_${type}_${finger_width}_${length}_$fingers]
        if {![info exists probed($probe)]} {
            set parameters [mos_parameters $type $finger_width $length $fingers]
            dict set parameters set_y_to_guard 1.0
            generate $probe [mos_generator $type] $parameters
            set bbox [fixed_bbox $probe]
            set probed($probe) [expr {[lindex $bbox 3] - [lindex $bbox 1] - 2.0}]
        }
        set core_height [expr {max($core_height, $probed($probe))}]
    }
    set ring_height($row) [grid_snap [expr {$core_height + 2 * $guard_margin}]]
    foreach entry $row_entries($row) {
        lassign $entry - type - - - finger_width length fingers
        set probe [cell_name probe_${type}_${finger_width}_${length}_$fingers]
        set unit [cell_name unit_${type}_${finger_width}_${length}_${fingers}_$ring_height($row)]
        if {![info exists unit_geometry($unit)]} {
            set parameters [mos_parameters $type $finger_width $length $fingers]
            dict set parameters set_y_to_guard [expr {($ring_height($row) - $probed($probe)) / 2.0}]
            generate $unit [mos_generator $type] $parameters
            set bbox [fixed_bbox $unit]
            set gate [expr {$fingers > 1 ? "G0" : "G"}]
            set unit_geometry($unit) [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
                [expr {[lindex $bbox 3] - [lindex $bbox 1]}] [lindex [label_position $unit $gate] 1]]
        }
        lappend row_units($row) $unit
    }
}

# ---------------------------------------------------------------- placement
load goats_amp_core -silent
box values 0 0 0 0
select clear
units microns

# Row heights first, then the channels between them, bottom up.
for {set row 0} {$row < $row_count} {incr row} {
    set rail [expr {$row_type($row) eq "n" ? "vss" : "vdd"}]
    set upper_nets($row) [list $rail]
    set lower_nets($row) {}
    foreach entry $row_entries($row) {
        lassign $entry - - drain gate source
        add_net upper_nets($row) $drain
        add_net upper_nets($row) $source
        add_net lower_nets($row) $gate
    }
}
add_net upper_nets([expr {$row_count - 1}]) [lindex $bias_resistor 2]

# channel k lies below row k; channel row_count lies above the last row
channel_tracks_from_rows $row_count

set y 0.0
for {set row 0} {$row <= $row_count} {incr row} {
    set tracks [llength $channel_tracks($row)]
    set channel_bottom($row) $y
    set y [expr {$y + $channel_gap + $tracks * $track_pitch + $channel_gap}]
    if {$row < $row_count} {
        set row_center($row) [grid_snap [expr {$y + $ring_height($row) / 2.0}]]
        set y [expr {$y + $ring_height($row)}]
    }
}

# units side by side, guard rings sharing their vertical strips
set array_right 0.0
for {set row 0} {$row < $row_count} {incr row} {
    set x 0.0
    set row_boundaries($row) [list $x]
    foreach entry $row_entries($row) unit $row_units($row) {
        lassign $entry instance type drain gate source finger_width length fingers
        lassign $unit_geometry($unit) ring_width unit_height gate_y
        set center [grid_snap [expr {$x + $ring_width / 2.0}]]
        place $unit $center $row_center($row) $instance
        # The generator's finger pitch is the gate length plus one contact
        # column of 0.38 um, drain stripes on the even positions.
        set pitch [expr {$length + 0.38}]
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set net [expr {$stripe % 2 == 0 ? $drain : $source}]
            set stripe_x [expr {$center + ($stripe - $fingers / 2.0) * $pitch}]
            lappend stubs_up($row) [list $net $stripe_x]
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set pad_x [expr {$center + ($finger + 0.5 - $fingers / 2.0) * $pitch}]
            lappend stubs_down($row) [list $gate $pad_x [expr {$row_center($row) + $gate_y}]]
        }
        set x [expr {$x + $ring_width}]
        lappend row_boundaries($row) $x
        lappend row_ring_tops($row) [expr {$row_center($row) + $unit_height / 2.0}]
    }
    set row_width($row) $x
    set array_right [expr {max($array_right, $x)}]
}

# ---------------------------------------------------------------- stubs
# ring ties at both row ends
foreach row [lsort -integer [array names row_boundaries]] {
    set ties($row) [list \
        [list [lindex $row_boundaries($row) 0] [lindex $row_ring_tops($row) 0]] \
        [list [lindex $row_boundaries($row) end] [lindex $row_ring_tops($row) end]]]
}
draw_stubs $row_count

# ---------------------------------------------------------------- hand-over resistor
# The resistor stands on the substrate left of the rows, its high end on the
# VSS track of the top channel. The low end turns right and rises or falls on
# Metal2 to its net's track, which runs out to it.
lassign $bias_resistor name low_net high_net res_w res_l
set resistor [cell_name res_${res_w}_$res_l]
lassign [resistor_cell $resistor $res_w $res_l] res_end res_bbox
set high_y [track_y $row_count $high_net below]
set res_center_y [grid_snap [expr {$high_y - [lindex $res_end 1]}]]
set res_x [grid_snap [expr {-4.0 - [lindex $res_bbox 2]}]]
place $resistor $res_x $res_center_y $name
via via2 $res_x $high_y $via_size
track_reach $row_count below $high_net $res_x

for {set channel 1} {$channel <= $row_count} {incr channel} {
    if {[lsearch -exact [lrange $channel_tracks($channel) 0 [expr {$channel_split($channel) - 1}]] $low_net] >= 0} {
        break
    }
}
if {$channel > $row_count} {error "$low_net: no track for the resistor's low end"}
set low_y [expr {$res_center_y - [lindex $res_end 1]}]
set jog_x [grid_snap [expr {$res_x + [lindex $res_bbox 2] + 1.5}]]
set track [track_y $channel $low_net below]
hwire metal2 $low_y $res_x [expr {$jog_x + $via_size / 2.0}] $via_size
vwire metal2 $jog_x [expr {$low_y - $via_size / 2.0}] [expr {$track + $via_size / 2.0}] $via_size
via via2 $jog_x $track $via_size
track_reach $channel below $low_net $jog_x

# ---------------------------------------------------------------- spines
# A net on more than one track, and every port and probe, gets a vertical
# Metal4 spine right of the array, and its tracks run out to it.
foreach key [array names track_left] {
    lassign [split $key ,] channel part net
    lappend net_tracks($net) $channel
}
set spine_x [expr {$array_right + 2.0}]
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] > 1 || [lsearch -exact [concat $ports $probes] $net] >= 0} {
        set spine($net) [grid_snap $spine_x]
        set spine_x [expr {$spine_x + $spine_pitch}]
    }
}
set spines_right $spine_x

foreach key [array names track_left] {
    lassign [split $key ,] channel part net
    set y [track_y $channel $net $part]
    set right $track_right($key)
    if {[info exists spine($net)]} {
        set right $spine($net)
        via via3 $right $y $via_size
        lappend spine_reach($net) $y
    }
    hwire metal3 $y [expr {$track_left($key) - $via_size / 2.0}] [expr {$right + $via_size / 2.0}] $track_width
}

# ---------------------------------------------------------------- miller branches
# Each capacitor sits right of the spines beside the rows of its output gate,
# its resistor beside it, and the top plate comes down to Metal3 through a
# tab clear of the bottom plate.
# The column and the resistors beside it are placed by the widest capacitor,
# so every top-plate tab stays clear of the spines and both resistors end on
# one output rail.
set cap_widest 0.0
foreach {branch top cap_w cap_l res_w res_l} $miller_table {
    set cap_widest [expr {max($cap_widest, $cap_w)}]
}
set miller_x [expr {$spines_right + 4.2 + $cap_widest / 2.0}]
# beside the cascode rows whose drains are gp and gn
set miller_rows {p 4 n 1}
foreach {branch top cap_w cap_l res_w res_l} $miller_table {
    set row [dict get $miller_rows $branch]
    set center_y $row_center($row)
    set capacitor [cell_name cap_${cap_w}_$cap_l]
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $cap_w
    dict set parameters l $cap_l
    generate $capacitor sg13g2::cap_cmim_draw $parameters
    set resistor [cell_name res_${res_w}_$res_l]
    lassign [resistor_cell $resistor $res_w $res_l] res_end res_bbox

    place $capacitor $miller_x $center_y xcm_$branch
    set plate_half [expr {$cap_w / 2.0 + 0.8}]
    set resistor_x [expr {$miller_x + $cap_widest / 2.0 + 6.8}]
    place $resistor $resistor_x $center_y xrm_$branch

    # top plate tab and stack to Metal3, then to the spine
    set tab_x [expr {$miller_x - $plate_half - 2.5}]
    hwire metal6 $center_y [expr {$miller_x - $cap_w / 2.0 + 1.0}] [expr {$tab_x - 1.0}] 2.0
    via via5 $tab_x $center_y 1.0
    stack $tab_x $center_y {via4 via3}
    hwire metal3 $center_y [expr {$spine($top) - $via_size / 2.0}] $tab_x $track_width
    via via3 $spine($top) $center_y $via_size
    lappend spine_reach($top) $center_y

    # bottom plate tab to the resistor's near end
    set near_y [expr {$center_y + [lindex $res_end 1]}]
    set bottom_x [expr {$miller_x + $plate_half + 2.0}]
    hwire metal5 $near_y [expr {$miller_x + $cap_w / 2.0}] [expr {$bottom_x + 0.5}] 1.0
    stack $bottom_x $near_y {via4 via3 via2}
    hwire metal2 $near_y [expr {$bottom_x - $via_size / 2.0}] $resistor_x $via_size

    # far end to the output rail
    set far_y [expr {$center_y - [lindex $res_end 1]}]
    set out_x [expr {$resistor_x + [lindex $res_bbox 2] + 2.0}]
    hwire metal2 $far_y $resistor_x [expr {$out_x + $via_size / 2.0}] $via_size
    lappend out_reach $far_y
}
set out_top    [expr {max([lindex $out_reach 0], [lindex $out_reach 1])}]
set out_bottom [expr {min([lindex $out_reach 0], [lindex $out_reach 1])}]
vwire metal2 $out_x [expr {$out_bottom - $via_size / 2.0}] [expr {$out_top + $via_size / 2.0}] $via_size

# ---------------------------------------------------------------- spines and ports
foreach net [array names spine] {
    set high [expr {[tcl::mathfunc::max {*}$spine_reach($net)] + $via_size / 2.0}]
    set low  [expr {[tcl::mathfunc::min {*}$spine_reach($net)] - $via_size / 2.0}]
    vwire metal4 $spine($net) $low $high $spine_width
    set spine_low($net) $low
}
foreach net $ports {
    if {$net eq "out"} {
        set x $out_x
        set y $out_bottom
        set layer metal2
    } else {
        set x $spine($net)
        set y [expr {$spine_low($net) + 0.3}]
        set layer metal4
    }
    port_label $net $x $y $layer
}
foreach net $probes {
    net_label $net $spine($net) [expr {$spine_low($net) + 0.3}] metal4
}

# ---------------------------------------------------------------- output
select top cell
puts "goats_amp_core bbox [box values] um"
save goats_amp_core
gds write goats_amp_core.gds
quit -noprompt
