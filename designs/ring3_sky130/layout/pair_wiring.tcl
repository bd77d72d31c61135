# Ring3 pair cell wiring

set layout_dir [file dirname [info script]]
set sizing_file [expr {[info exists env(RING3_SIZING)] ? $env(RING3_SIZING) : "build/ring3_sky130/sizing.tcl"}]
set out_dir [expr {[info exists env(PAIR_WIRING_DIR)] ? $env(PAIR_WIRING_DIR) : "[file dirname $sizing_file]/pair_wiring"}]
set out_dir [file normalize $out_dir]
set build_mag $out_dir/mag

# Cell names
set stage_cell ring3_stage
set iface_cell ring3_iface
set pair_cell ring3_pair
set flat_cell ring3_pair_flat

# Read sizes and helpers
source $sizing_file
source $layout_dir/devices.tcl
source $layout_dir/routing.tcl
source $layout_dir/floorplan.tcl
source $layout_dir/pair.tcl
file mkdir $build_mag

# Draw the pair cell alone
set pairs [pair_instances $block $stage_cell $iface_cell]
lassign [pair_mapping [lindex $pairs 0] $stage_cell $iface_cell] rename pair_ports
set pair_specs [concat [device_specs $stage_cell] [device_specs $iface_cell $rename]]
set pair [pair_build $pair_cell $pair_specs $pair_ports]
set pins [dict get $pair pins]
puts "pair_wiring: pair [to_microns [dict get $pair width]] x [to_microns [dict get $pair height]] um"

# Take the loop wire length from the floorplan's own placement
set cluster [cluster_place [dict get $pair width] [dict get $pair height] $pins]
set target [dict get $cluster target]
puts "pair_wiring: loop wires [to_microns $target] um"

# Write the loop wire geometry
set handle [open $out_dir/geometry.txt w]
puts $handle "wire_length [to_microns $target]"
puts $handle "wire_width [to_microns [expr {2 * $wire_half}]]"
puts $handle "wire_bends 2"
puts $handle "wire_vias 2"
close $handle

# Flatten the pair and read it back through GDS, as the sign-off reads the block.
# Taken straight from the drawn cells, the block extracts about 0.3 % more.
load $pair_cell
flatten $flat_cell
load $flat_cell
gds write $out_dir/$flat_cell.gds
load $pair_cell
cellname delete $flat_cell
drc off
gds read $out_dir/$flat_cell.gds
load $flat_cell

# Extract with the sign-off's settings. Extract do local writes the .ext file to the
# current folder, so run there.
cd $out_dir
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $out_dir/$pair_cell.spice
puts "pair_wiring: wrote $out_dir/$pair_cell.spice"
quit -noprompt
