# Place and route one block with plain OpenROAD Tcl (run it with -threads 1).
# jlc.block.pnr.config() writes run.tcl, which sets
#   tech_lef cell_lefs libs netlist sdc top site rail_w core_util place_density margin
#   strap_pitch tap_master tap_run_max filler_masters cell_cdls data_inputs sinks out_dir
# and then sources this script; it writes out_dir/<top>.{def,v,cdl,odb}, route_drc.rpt
# and sta_<corner>.txt (worst paths and the clock arrival at every sink).

set t0 [clock milliseconds]
proc progress {msg} {
  global t0
  puts "jlc-block: $msg ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s)"
  flush stdout
}

# --- read the views ---------------------------------------------------------------
read_lef $tech_lef
foreach lef $cell_lefs { read_lef $lef }
define_corners {*}[dict keys $libs]
foreach {corner lib} $libs { read_liberty -corner $corner $lib }
read_verilog $netlist
link_design $top
source $sdc

# --- floorplan on the site, tracks from the tech LEF pitches ------------------------
initialize_floorplan -site $site -utilization $core_util -aspect_ratio 1 \
    -core_space $margin
# Metal1/3/5 horizontal 0.42 pitch, Metal2/4 vertical 0.48 pitch, as in the kit's tech LEF.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 1.0
progress "floorplan: [llength [[ord::get_db_block] getRows]] rows"

# --- power: Metal1 followpins on the cell rails, Metal4 straps over them ------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core
add_pdn_stripe -grid core -layer Metal1 -width $rail_w -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch $strap_pitch -offset 2.0 -extend_to_core_ring
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths 1.2 -spacings 0.6 -core_offsets 0.6
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen

# --- placement ---------------------------------------------------------------------
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
global_placement -density $place_density -skip_io
detailed_placement
progress "placed [llength [[ord::get_db_block] getInsts]] instances"

# --- taps by our policy, then fillers --------------------------------------------------
# Every logic cell carries its own taps; fillers do not.  A tap goes where a run of
# empty (soon filler) sites between tapped cells would exceed tap_run_max, and on the
# outermost site of a row that placement left empty: at a row end the ring's side adds
# its height to the latch-up path (LU.d/LU.d1 fire for a 12-site end run).
proc place_tap {block master row x n} {
  set inst [odb::dbInst_create $block $master "jlc_tap_$n"]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
}

proc row_spans {block row} {
  set ry [[$row getBBox] yMin]
  set spans {}
  foreach inst [$block getInsts] {
    set b [$inst getBBox]
    if {[$b yMin] == $ry} { lappend spans [list [$b xMin] [$b xMax]] }
  }
  return [lsort -integer -index 0 $spans]
}

proc place_policy_taps {} {
  global tap_master tap_run_max
  if {$tap_master eq ""} { return 0 }
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $tap_master]
  set n 0
  foreach row [$block getRows] {
    set w [[$row getSite] getWidth]
    set x0 [[$row getBBox] xMin]
    set x1 [[$row getBBox] xMax]
    set spans [row_spans $block $row]
    if {[llength $spans] == 0 || [lindex $spans 0 0] > $x0} {
      place_tap $block $master $row $x0 $n; incr n
      set spans [linsert $spans 0 [list $x0 [expr {$x0 + $w}]]]
    }
    if {[lindex $spans end 1] < $x1} {
      place_tap $block $master $row [expr {$x1 - $w}] $n; incr n
      lappend spans [list [expr {$x1 - $w}] $x1]
    }
    set x [lindex $spans 0 1]
    foreach s [lrange $spans 1 end] {
      # runs of empty sites between tapped cells: a tap after every tap_run_max sites
      while {([lindex $s 0] - $x) / $w > $tap_run_max} {
        set tx [expr {$x + $tap_run_max * $w}]
        place_tap $block $master $row $tx $n; incr n
        set x [expr {$tx + $w}]
      }
      set x [lindex $s 1]
    }
  }
  return $n
}
progress "tap cells: [place_policy_taps] (runs of at most $tap_run_max tapless sites, row ends tapped)"
# The placer caches its grid: fix the placed cells and let it legalise again so that
# filler_placement sees the taps (nothing moves: every cell is FIRM).
foreach inst [[ord::get_db_block] getInsts] { $inst setPlacementStatus FIRM }
detailed_placement
filler_placement $filler_masters
global_connect
check_placement -verbose
report_design_area
progress "fillers placed"

# --- routing -----------------------------------------------------------------------------
# The routers' loops end by iteration counts written here, never by seconds: a count gives
# the same routes on any host.  50 congestion rounds of the global router (its default,
# written out), at most 64 passes of the detailed router (the most it accepts).  Global
# placement stops at its overflow target or its built-in iteration cap (no option for it).
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion -congestion_iterations 50 -verbose
detailed_route -output_drc $out_dir/route_drc.rpt -droute_end_iter 64 -verbose 0
progress "detailed route: [detailed_route_num_drvs] violations (report route_drc.rpt)"

# --- outputs -----------------------------------------------------------------------------
write_def $out_dir/$top.def
write_verilog $out_dir/$top.v
write_cdl -masters $cell_cdls $out_dir/$top.cdl
write_db $out_dir/$top.odb

# --- timing after routing (parasitics estimated from the global routes) ------------------
estimate_parasitics -global_routing
foreach {corner lib} $libs {
  set rpt $out_dir/sta_$corner.txt
  report_checks -scene $corner -path_delay max -group_path_count 1 -digits 4 > $rpt
  report_checks -scene $corner -path_delay max -from [get_ports $data_inputs] -digits 4 >> $rpt
  foreach p $sinks {
    sta::redirect_file_append_begin $rpt
    puts "sink $p"
    report_arrival -scene $corner -digits 4 $p
    sta::redirect_file_end
  }
}
progress "done"
