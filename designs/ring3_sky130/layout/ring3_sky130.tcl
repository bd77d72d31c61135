# Ring3 sky130 layout

set layout_dir [file dirname [info script]]
set sizing_file [expr {[info exists env(RING3_SIZING)] ? $env(RING3_SIZING) : "build/ring3_sky130/sizing.tcl"}]
set build_dir [file dirname $sizing_file]
set build_mag $build_dir/mag
set started [::tcl::clock::milliseconds]

# Cell names
set stage_cell ring3_stage
set iface_cell ring3_iface
set bias_cell ring3_bias
set pair_cell ring3_pair

# Read sizes and helpers
source $sizing_file
source $layout_dir/devices.tcl
source $layout_dir/routing.tcl
source $layout_dir/floorplan.tcl
source $layout_dir/pair.tcl
file mkdir $build_mag

# Count DRC errors of a cell with the full rule set
proc drc_errors {cell} {
    load $cell -quiet
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        incr total [llength $boxes]
        puts "  drc $cell: $why ([llength $boxes]) [lrange $boxes 0 2]"
    }
    return $total
}

# Pair stages with interface stages
puts "ring3: pairing stages with interface stages"
set pairs [pair_instances $block $stage_cell $iface_cell]
lassign [pair_mapping [lindex $pairs 0] $stage_cell $iface_cell] rename pair_ports
foreach pair [lrange $pairs 1 end] {
    if {[pair_mapping $pair $stage_cell $iface_cell] ne [list $rename $pair_ports]} {
        error "pair [lindex $pair 0 0] joins its interface stage differently"
    }
}
puts "ring3: [llength $pairs] pairs, pair ports $pair_ports"

# Draw the pair cell and take its loop pins
set pair_specs [concat [device_specs $stage_cell] [device_specs $iface_cell $rename]]
set pair [pair_build $pair_cell $pair_specs $pair_ports]
set pins [dict get $pair pins]
puts "ring3: pair [to_microns [dict get $pair width]] x [to_microns [dict get $pair height]] um"

# Place the pairs
set cluster [cluster_place [dict get $pair width] [dict get $pair height] $pins]
lassign [dict get $cluster box] x1 y1 x2 y2
puts "ring3: pairs fill [to_microns [expr {$x2 - $x1}]] x [to_microns [expr {$y2 - $y1}]] um,\
    loop wires [to_microns [dict get $cluster target]] um"

# Plan the bias
foreach instance $instances($block) {
    if {[lindex $instance 1] eq $bias_cell} {set bias_nets [lindex $instance 2]}
}
set bias_specs [device_specs $bias_cell]
set line_count [llength [lsearch -all -inline -not -regexp $bias_nets {^(VDD|VSS|VCTRL)$}]]
set bias_plan [bias_choose $bias_cell $bias_specs $ports($bias_cell) $cluster $line_count]
puts "ring3: bias [to_microns [dict get $bias_plan width]] x [to_microns [dict get $bias_plan height]] um"

# Build the block
set top [top_build $block $pair $pins $bias_plan $pairs $rename $bias_nets $cluster]
puts "ring3: block [to_microns [dict get $top width]] x [to_microns [dict get $top height]] um,\
    area [format %.1f [expr {[dict get $top width] * [dict get $top height] / double($grid * $grid)}]] um2"
dict for {net length} [dict get $top lengths] {
    puts "ring3: loop wire $net [to_microns $length] um"
}

# Check every cell
foreach cell [list $pair_cell $bias_cell $block] {
    puts "ring3: $cell DRC errors [drc_errors $cell]"
}

# Write GDS and LEF
load $block
gds write $build_dir/$block.gds
lef write $build_dir/$block.lef -hide
puts "ring3: wrote $build_dir/$block.gds and $build_dir/$block.lef in\
    [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}] s"
quit -noprompt
