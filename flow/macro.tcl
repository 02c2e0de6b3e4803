# Places and routes mustick_macro. Each ring, chain and bank is one abutted group in its own row,
# stepping over the taps, and the placer takes the decoder and mux. Nothing is resized, buffered,
# moved after grouping or removed, and the end of the flow checks that.

source [file join [file dirname [info script]] steps.tcl]

foreach name {BLOCK_DIR OWN_LEFS PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set block_dir $::env(BLOCK_DIR)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set platform $::env(FLOW_HOME)/platforms/sky130hd
set top mustick_macro
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set fills {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
set_thread_count 2

# margins in sites and rows, for the pins and the straps' ends
set margin_sites 12
set margin_rows 2
# length and width in um of a met3 pin that the plan puts on the left edge: 0.3 um wide, and
# 0.8 um long for the layer's least area
set edge_pin_size {0.8 0.3}

# design
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
foreach lef $::env(OWN_LEFS) {
  read_lef $lef
}
source $block_dir/plan.tcl
read_verilog $block_dir/$top.v
link_design $top
set masters [netlist_masters]

# floorplan
set site NULL
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite unithd]] ne "NULL"} {
    set site $found
  }
}
if {$site eq "NULL"} {
  error "the tech LEF has no site unithd"
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set core_left [expr {$margin_sites * $site_width}]
set core_bottom [expr {$margin_rows * $row_height}]
set core_right [expr {$core_left + $plan(sites) * $site_width}]
set core_top [expr {$core_bottom + $plan(rows) * $row_height}]
initialize_floorplan -site unithd \
  -die_area [list 0 0 [expr {$core_right + $core_left}] [expr {$core_top + $core_bottom}]] \
  -core_area [list $core_left $core_bottom $core_right $core_top]
source $platform/make_tracks.tcl
set rows [[ord::get_db_block] getRows]
if {[llength $rows] != $plan(rows)} {
  error "the floorplan has [llength $rows] rows, the plan $plan(rows)"
}
foreach row $rows {
  if {[$row getSiteCount] != $plan(sites)} {
    error "row [$row getName] has [$row getSiteCount] sites, the plan $plan(sites)"
  }
}

# taps, as the platform's tapcell.tcl
tapcell -distance 14 -tapcell_master $tap

# power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_connect -grid core -layers {met1 met4}
pdngen
check_supply_pins {VPWR VGND}

# pins: those of the plan on the left edge beside their rows, the others anywhere
place_edge_pins $plan(edge_pins) met3 $edge_pin_size
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2

# groups, then the decoder and mux
set placed [place_groups $plan(groups) $tap]
global_placement -density 0.6
detailed_placement
check_placement

# fill, kit fill cells only: a decap has transistors that no schematic here holds
filler_placement $fills
global_connect
check_placement

# route
set_routing_layers -signal met1-met4
global_route
# A long met1 run to a gate breaks the side-area ratio, so the router hops it up a layer. Jumpers
# only: a diode is a device that no schematic here holds.
repair_antennas sky130_fd_sc_hd__diode_2 -jumper_only
detailed_route -droute_end_iter 20 -or_seed 1 -output_drc $block_dir/route_drc.rpt
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  error "the router left $violations violations (see $block_dir/route_drc.rpt)"
}

# antennas: a stale report is removed first, so that a checker that writes none fails
set antenna_report $block_dir/antenna.rpt
file delete $antenna_report
set antenna_violations [check_antennas -verbose -report_file $antenna_report]
puts [check_antenna_report $antenna_report $antenna_violations [routed_gate_pins]]

# nothing resized, inserted, removed or moved
check_unchanged $placed $masters [list $tap {*}$fills]

# outputs
write_def $block_dir/$top.def
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $block_dir/$top.spef
write_db $block_dir/$top.odb
puts [format "die %.2f x %.2f um" [expr {$core_right + $core_left}] [expr {$core_top + $core_bottom}]]
